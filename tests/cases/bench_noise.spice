* ---------------------------------------------------------------------------
* bench_noise.spice  stand-in of csa for the noise bench's known answers
* ---------------------------------------------------------------------------
* Not a design: out = 0.9 V + 20 (v(sp) - v(sn)) + v(nz), with nz the open
* end of one resistor of 400, 100 or 200 kOhm at trim codes 0, 16 and 31
* (the bench's code parameter), whose thermal noise is the only noise but
* that of the drive's 50 Ohm resistors on sp and sn. Referred to the input
* by the gain of 20: en^2 = 4 k T (R / 400 + 100 Ohm). k_bias draws the
* supply current.

.param k_bias=18k

.subckt csa sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd vss
rbias  vdd   vss  {k_bias}
rinp   sp    vss  1g
rinn   sn    vss  1g
rref   ref   vss  1g
rz     nz    vss  {code < 8 ? 400k : (code < 24 ? 100k : 200k)}
bout   out   vss  v = 0.9 + 20*(v(sp) - v(sn)) + v(nz)
.ends csa

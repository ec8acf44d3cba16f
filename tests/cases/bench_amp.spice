* ---------------------------------------------------------------------------
* bench_amp.spice  stand-in of csa for the known-answer tests of the benches
* ---------------------------------------------------------------------------
* Not a design: ideal sources with answers worked out by hand, in place of the
* three cells, so that the benches' own measurement lines run on it.
*   out = ref + k_off + 20 vd (1 + k_ga + k_gb vd / 25 mV), vd = v(sp) - v(sn),
*   + k_ps times vdd through a one-pole high-pass at k_fps,
*   + the DAC's level: 20 times the sum of k_wN over the trim bits set,
*   from node a through k_r into out, where the bench's 10 pF forms a pole
*   at 1 / (2 pi k_r 10 pF); a series inductor k_l adds a second-order step.
* k_bias draws the supply current (1.8 V / 18 kOhm = 100 uA at 1.8 V).

.param k_off=0 k_ga=0 k_gb=0 k_ps=0 k_fps=1meg k_r=1 k_l=1e-12 k_bias=18k
.param k_w0=600u k_w1=1200u k_w2=2400u k_w3=4800u k_w4=9600u k_dac0=-9600u

.subckt csa sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd vss
rbias  vdd   vss  {k_bias}
rinp   sp    vss  1g
rinn   sn    vss  1g
rref   ref   vss  1g
* supply ripple: high-pass of 1 pF into the resistor that puts its corner at k_fps
chp    vdd   hp   1p
rhp    hp    vss  {1 / (6.283185307179586 * k_fps * 1p)}
* trim bits, 1 above half the supply
bdac   dac   vss  v = k_dac0 + k_w0*u(v(trim0) - 0.5*v(vdd)) + k_w1*u(v(trim1) - 0.5*v(vdd)) + k_w2*u(v(trim2) - 0.5*v(vdd)) + k_w3*u(v(trim3) - 0.5*v(vdd)) + k_w4*u(v(trim4) - 0.5*v(vdd))
bamp   a     vss  v = v(ref) + k_off + 20*(v(sp) - v(sn))*(1 + k_ga + k_gb*(v(sp) - v(sn))/0.025) + k_ps*v(hp) + 20*v(dac)
rout   a     b    {k_r}
lout   b     out  {k_l}
.ends csa

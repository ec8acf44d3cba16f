* ---------------------------------------------------------------------------
* bench_network.spice  stand-in of csa for the network bench's known answers
* ---------------------------------------------------------------------------
* Not a design: Rin 30 and 31 kOhm, Rf 600 and 640 kOhm around an ideal
* op-amp of gain 1e6, so that benches/network.sp's own lines run on it.
* k_bias draws the supply current.

.param k_bias=18k

.subckt csa sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd vss
rbias  vdd   vss  {k_bias}
rinp   sp    inp  30k
rfp    inp   ref  600k
rinn   sn    inn  31k
rfn    inn   out  640k
eop    out   vss  inp  inn  1e6
.ends csa

* ---------------------------------------------------------------------------
* bench_loop.spice  stand-in cells for the loop bench's known answers
* ---------------------------------------------------------------------------
* Not a design: linear sources with answers worked out by hand, in place of
* csa_bias, csa_core and csa_network, so that benches/loop.sp's own lines
* run on it. The core is a transconductor k_gm1 into k_r1 || k_c1, a second
* one k_gm2 into k_r2 || k_c2, and a unity buffer behind k_ro; the network
* returns k_beta times out to inn with k_rl from out to ground, and holds inp
* at ref. With the bench's 10 pF on out the loop gain is
*   T(s) = k_gm1 k_r1 / (1 + s k_r1 k_c1) * k_gm2 k_r2 / (1 + s k_r2 k_c2)
*          * k_beta * Z / (k_ro + Z),   Z = k_rl || 1 / (s 10 pF).
* k_bias draws the supply current.

.param k_gm1=1m k_r1=1meg k_c1=159.15494p k_gm2=1m k_r2=2k k_c2=1e-21 k_ro=50k k_rl=50k k_beta=0.5 k_bias=18k

.subckt csa_bias ib_amp ib_dac en vdd vss
rbias  vdd   vss  {k_bias}
ramp   ib_amp vss 1meg
rdac   ib_dac vss 1meg
.ends csa_bias

.subckt csa_core inp inn out ib_amp ib_dac trim0 trim1 trim2 trim3 trim4 en vdd vss
g1     vss   n1   inp  inn  {k_gm1}
r1     n1    vss  {k_r1}
c1     n1    vss  {k_c1}
g2     vss   n2   n1   vss  {k_gm2}
r2     n2    vss  {k_r2}
c2     n2    vss  {k_c2}
ebuf   nb    vss  n2   vss  1
ro     nb    out  {k_ro}
.ends csa_core

.subckt csa_network sp sn ref inp inn out vss
einp   inp   vss  ref  vss  1
einn   inn   vss  out  vss  {k_beta}
rl     out   vss  {k_rl}
rsp    sp    vss  1g
rsn    sn    vss  1g
rref   ref   vss  1g
.ends csa_network

* ---------------------------------------------------------------------------
* sizing_standin_split.spice  behavioural two-stage with two real poles
* ---------------------------------------------------------------------------
* Known-answer stand-in for csa_opamp: an input transconductor clipped at
* +-sa_tail into foldb, an ideal cascode sa_g4 from x to foldb, an output
* transconductor sa_gm7 and Cc from out to foldb. Diodes keep x and out
* near the rails while slewing. The test reads the values from .param.

.param sa_gm1=150u sa_tail=20u sa_g4=5m sa_gm7=1.5m sa_cc=2p sa_cfold=0.2p sa_c1=1p sa_r1=10meg sa_r2=200k

.subckt csa_opamp inp inn out folda foldb ib en vdd vss
bin   foldb vss i = min(max({sa_gm1} * (v(inp) - v(inn)), -{sa_tail}), {sa_tail})
gfold x     foldb vss foldb {sa_g4}
cfold foldb vss {sa_cfold}
r1    x     vss {sa_r1}
c1    x     vss {sa_c1}
gout  out   mid x vss {sa_gm7}
emid  mid   vss vdd vss 0.5
r2    out   mid {sa_r2}
cc    foldb out {sa_cc}
dtop  out   vdd clamp
dbot  vss   out clamp
dxtop x     vdd clamp
dxbot vss   x   clamp
rfa   folda vss 1meg
rib   vdd   ib  100k
.model clamp d(is=1e-14)
.ends csa_opamp

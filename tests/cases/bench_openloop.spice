* ---------------------------------------------------------------------------
* bench_openloop.spice  stand-in cells for the open-loop bench's known answers
* ---------------------------------------------------------------------------
* Not a design: ideal sources with answers worked out by hand, in place of
* csa_bias, csa_core and csa_network, so that benches/openloop.sp's own lines
* run on it. The network holds inp at ref + vd (vd = v(sp) - v(sn)) and
* returns k_beta times out to inn, with the offsets that put out at
* ref + 20 vd + k_shift when the loop gain is large; k_rl loads out. The
* core is a transconductor gm into k_r1 || k_c1, a second one k_gm2 into
* k_r2, and a unity buffer behind k_ro, with
*   gm = k_gm1 (1 + k_tilt s - k_bow s^2),   s = (v(inp) - 0.9 V) / 25 mV,
* which is -1, 0 and +1 at the bench's three shunt levels. inp carries no
* signal, so gm is the small-signal transconductance. With the bench's 10 pF
*   A(f) = gm k_r1 / (1 + j f / fp) * k_gm2 k_r2 * Z / (k_ro + Z),
*   fp = 1 / (2 pi k_r1 k_c1),   Z = k_rl || 1 / (j 2 pi f 10 pF).
* k_bias draws the supply current.

.param k_gm1=1m k_r1=1meg k_c1=159.15494p k_gm2=1m k_r2=20k k_ro=50k k_rl=50k
.param k_tilt=0 k_bow=0 k_beta=0.032258065 k_shift=0 k_bias=18k

.subckt csa_bias ib_amp ib_dac en vdd vss
rbias  vdd   vss  {k_bias}
ramp   ib_amp vss 1meg
rdac   ib_dac vss 1meg
.ends csa_bias

.subckt csa_core inp inn out ib_amp ib_dac trim0 trim1 trim2 trim3 trim4 en vdd vss
b1     vss   n1   i = k_gm1 * (1 + k_tilt * (v(inp) - 0.9) / 0.025 - k_bow * ((v(inp) - 0.9) / 0.025) ** 2) * (v(inp) - v(inn))
r1     n1    vss  {k_r1}
c1     n1    vss  {k_c1}
g2     vss   n2   n1   vss  {k_gm2}
r2     n2    vss  {k_r2}
ebuf   nb    vss  n2   vss  1
ro     nb    out  {k_ro}
.ends csa_core

.subckt csa_network sp sn ref inp inn out vss
binp   inp   vss  v = v(ref) + (v(sp) - v(sn))
binn   inn   vss  v = k_beta * (v(out) - k_shift) + (1 - k_beta) * v(ref) + (1 - 20 * k_beta) * (v(sp) - v(sn))
rl     out   vss  {k_rl}
.ends csa_network

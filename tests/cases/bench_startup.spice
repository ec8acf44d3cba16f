* ---------------------------------------------------------------------------
* bench_startup.spice  stand-in of csa for the start-up bench's known answers
* ---------------------------------------------------------------------------
* Not a design: a time-driven output with answers worked out by hand, and the
* bias's nets that the bench holds by .ic, each on a resistor, so that
* benches/startup.sp's own lines run on it. The code comes from the trim
* pins. out is
*   L(code) + 0.5 V max(0, 1 - t / T(code)) + a triangle of k_bump high,
*   centred on k_tb and k_w wide at its foot, at code 16 only,
* with L(code) = 0.9 V + k_lsb (code - 16) and T = k_t0, k_t16, k_t31 at
* codes 0, 16, 31. A ramp from 0.5 V above L enters 15 mV of L at
* t = 0.97 T; a triangle of 30 mV leaves the band at k_tb - k_w / 4 and
* enters it again at k_tb + k_w / 4.

.param k_lsb=12m k_t0=30u k_t16=10u k_t31=40u k_bump=0 k_tb=60u k_w=8u k_drift=0 k_dead=0

.subckt csa_bias ib_amp ib_dac en vdd vss
rpg    pg    vdd  1meg
rpc    pc    vdd  1meg
rng    ng    vss  1meg
rnd    nd    vss  1meg
rvc    vcas  vss  1meg
rd     d     vss  1meg
rsu    su    vss  1meg
ramp   ib_amp vdd 1meg
rdac   ib_dac vdd 1meg
.ends csa_bias

.subckt csa sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd vss
xbias  ib_amp ib_dac en vdd vss csa_bias
bcode  code  vss  v = u(v(trim0) - 0.5*v(vdd)) + 2*u(v(trim1) - 0.5*v(vdd)) + 4*u(v(trim2) - 0.5*v(vdd)) + 8*u(v(trim3) - 0.5*v(vdd)) + 16*u(v(trim4) - 0.5*v(vdd))
bt     tc    vss  v = v(code) < 8 ? k_t0 : (v(code) < 24 ? k_t16 : k_t31)
bbump  tri   vss  v = v(code) > 8 && v(code) < 24 ? k_bump*max(0, 1 - abs(time - k_tb)/(k_w/2)) : 0
bout   out   vss  v = (1 - k_dead)*(0.9 + k_lsb*(v(code) - 16) + 0.5*max(0, 1 - time/v(tc)) + v(tri) + k_drift*time)
.ends csa

* ac.sp  closed-loop bandwidth, shunt to out
* ---------------------------------------------------------------------------
* The shunt is driven differentially, half on each terminal, and bw_khz is
* the -3 dB point against the gain at 100 Hz.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 dc {vdd}
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 vdd 0 csa
.control
alter vsp ac = 0.5
alter vsn ac = -0.5
ac dec 40 100 100meg
let gain_db = db(v(out))
meas ac g0_db find gain_db at=100
let g3 = g0_db - 3
meas ac bw when gain_db=g3 fall=1
meas ac peak_db max gain_db
let bw_khz = bw / 1k
let peaking_db = peak_db - g0_db
print bw_khz g0_db peaking_db
* curve for the datasheet: frequency (Hz), gain from the shunt to out (dB)
let curve_gain_db = db(v(out))
set wr_singlescale
wrdata curve_ac.txt curve_gain_db
.endc
.end

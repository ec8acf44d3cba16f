* ac.sp  closed-loop bandwidth, shunt to out
* ---------------------------------------------------------------------------
* The shunt is driven differentially, half on each terminal, and bw_khz is
* the -3 dB point against the gain at 100 Hz.
*
* Dead-bias guard: idd_op_ua is the supply current of the operating point
* the analysis rests on. The idle supply is about 108 uA at tt and 77 uA at
* ss_cold, the lowest corner (extracted core, 2026-12-25); a bias left
* in its zero-current state draws only the start-up chain (0.09..0.24 uA)
* and leakage. Below the 20 uA floor (the trim search's too) the figure is
* set to a value that fails its row, so a dead circuit cannot read as good.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 dc {vdd}
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa
.control
let idd_op_ua = 0
op
let idd_op_ua = abs(i(vdd)) * 1e6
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
* dead-bias guard
if idd_op_ua lt 20
  let bw_khz = 0
end
print bw_khz g0_db peaking_db
print idd_op_ua
* curve for the datasheet: frequency (Hz), gain from the shunt to out (dB)
let curve_gain_db = db(v(out))
set wr_singlescale
wrdata curve_ac.txt curve_gain_db
.endc
.end

* step.sp  the whole circuit from power-up through a -15 to +15 mV step
* ---------------------------------------------------------------------------
* The supply ramps from 0 V in 10 us with the shunt at -15 mV; at 60 us the
* shunt steps to +15 mV with 10 ns edges. Each settled level is held against
* 0.9 V + 20 Vshunt, and out_err_mv is the worse of the two. overshoot_pct is
* the peak past the final level as a share of the 0.6 V step.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 pwl(0 0 10u {vdd})
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa


.control
alter @vsp[pwl] = [ 0 -0.0075 60u -0.0075 60.01u 0.0075 ]
alter @vsn[pwl] = [ 0  0.0075 60u  0.0075 60.01u -0.0075 ]
tran 10n 100u
meas tran out_low  avg v(out) from=50u to=60u
meas tran out_high avg v(out) from=90u to=100u
meas tran out_peak max v(out) from=60u to=80u
let err_low  = abs(out_low  - (0.9 - 20 * 0.015)) * 1000
let err_high = abs(out_high - (0.9 + 20 * 0.015)) * 1000
let out_err_mv = max(err_low, err_high)
let overshoot_pct = max(out_peak - out_high, 0) / (out_high - out_low) * 100
print out_err_mv overshoot_pct err_low err_high
* curve for the datasheet: time (s), v(out) (V)
let curve_out = v(out)
set wr_singlescale
wrdata curve_step.txt curve_out
.endc
.end

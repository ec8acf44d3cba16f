* gain.sp  gain error across the shunt range
* ---------------------------------------------------------------------------
* gain_error_pct is the worst of abs((Vout(v) - Vout(0)) / (20 v) - 1) over
* v = +-12.5 and +-25 mV, swept on sp with sn at 0 V.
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
dc vsp -0.025 0.025 0.0125
let idd_op_ua = vecmin(abs(i(vdd))) * 1e6
meas dc out_m25  find v(out) at=-0.025
meas dc out_m125 find v(out) at=-0.0125
meas dc out_0    find v(out) at=0
meas dc out_p125 find v(out) at=0.0125
meas dc out_p25  find v(out) at=0.025
let err_m25  = abs((out_m25  - out_0) / (20 * -0.025)  - 1) * 100
let err_m125 = abs((out_m125 - out_0) / (20 * -0.0125) - 1) * 100
let err_p125 = abs((out_p125 - out_0) / (20 * 0.0125)  - 1) * 100
let err_p25  = abs((out_p25  - out_0) / (20 * 0.025)   - 1) * 100
let gain_error_pct = max(max(err_m25, err_m125), max(err_p125, err_p25))
let gain_vv = (out_p25 - out_m25) / 0.05
* dead-bias guard
if idd_op_ua lt 20
  let gain_error_pct = 100
end
print gain_error_pct gain_vv
print idd_op_ua
.endc
.end

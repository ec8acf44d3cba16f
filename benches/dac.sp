* dac.sp  trim DAC transfer at zero shunt, all 32 codes
* ---------------------------------------------------------------------------
* The input-referred offset (out - ref) / 20 is read at each code. The steps
* are code-to-code differences; the range ends are codes 31 and 0 against
* mid-code 16. A rising code must raise out, so dac_range_pos_uv and
* dac_range_neg_uv are both positive for a DAC of the right polarity.
*
* Dead-bias guard: idd_op_ua is the supply current of the operating point
* the analysis rests on. The idle supply is about 108 uA at tt and 77 uA at
* ss_cold, the lowest corner (extracted core, 2026-12-25); a bias left
* in its zero-current state draws only the start-up chain (0.09..0.24 uA)
* and leakage. Below the 20 uA floor (the trim search's too) the figure is
* set to a value that fails its row, so a dead circuit cannot read as good.
* Here it is the lowest over the 32 codes.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 dc {vdd}
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa

.control
let offset = vector(32)
let idd = vector(32)
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let offset[code] = (v(out) - v(ref)) / 20 * 1e6
  let idd[code] = abs(i(vdd)) * 1e6
  let code = code + 1
end
let step = offset[1, 31] - offset[0, 30]
let dac_step_min_uv = vecmin(step)
let dac_step_max_uv = vecmax(step)
if dac_step_min_uv > 0
  let dac_monotonic = 1
else
  let dac_monotonic = 0
end
let dac_range_pos_uv = offset[31] - offset[16]
let dac_range_neg_uv = offset[16] - offset[0]
let dac_mid_uv = offset[16]
let idd_op_ua = vecmin(idd)
* dead-bias guard
if idd_op_ua lt 20
  let dac_step_min_uv = 0
  let dac_step_max_uv = 10000
  let dac_monotonic = 0
  let dac_range_pos_uv = 0
  let dac_range_neg_uv = 0
end
print dac_step_min_uv dac_step_max_uv dac_monotonic dac_range_pos_uv dac_range_neg_uv dac_mid_uv
print idd_op_ua
* curve for the datasheet: code, input-referred offset (uV), in a plot whose scale is the code
setplot new
let curve_code = vector(32)
let curve_offset_uv = offset
setscale curve_code
set wr_singlescale
wrdata curve_dac.txt curve_offset_uv
.endc
.end

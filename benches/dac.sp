* dac.sp  trim DAC transfer at zero shunt, all 32 codes
* ---------------------------------------------------------------------------
* The input-referred offset (out - ref) / 20 is read at each code. The steps
* are code-to-code differences; the range ends are codes 31 and 0 against
* mid-code 16. A rising code must raise out, so dac_range_pos_uv and
* dac_range_neg_uv are both positive for a DAC of the right polarity.

.include ../spice/csa_bias.spice
.include ../spice/csa_core.spice
.include ../spice/csa_network.spice
.include ../spice/csa.spice
.include drive.inc

.param vdd=1.8
vdd    vdd   0 dc {vdd}
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 vdd 0 csa

.control
let offset = vector(32)
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let offset[code] = (v(out) - v(ref)) / 20 * 1e6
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
print dac_step_min_uv dac_step_max_uv dac_monotonic dac_range_pos_uv dac_range_neg_uv dac_mid_uv
* curve for the datasheet: code, input-referred offset (uV), in a plot whose scale is the code
setplot new
let curve_code = vector(32)
let curve_offset_uv = offset
setscale curve_code
set wr_singlescale
wrdata curve_dac.txt curve_offset_uv
.endc
.end

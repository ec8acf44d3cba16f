* psrr.sp  input-referred supply rejection at 1 MHz, at trim {code}
* ---------------------------------------------------------------------------
* psrr_1mhz_db = 20 log10(20 |vdd| / |out|): the supply ripple over the
* output ripple, referred to the input by the gain of 20.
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
vdd    vdd   0 dc {vdd} ac 1
xdut   sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa

.control
let idd_op_ua = 0
op
let idd_op_ua = abs(i(vdd)) * 1e6
ac dec 20 1k 10meg
let ripple = mag(v(out))
meas ac out_1mhz find ripple at=1meg
meas ac out_10khz find ripple at=10k
let psrr_1mhz_db = 20 * log10(20 / out_1mhz)
let psrr_10khz_db = 20 * log10(20 / out_10khz)
* dead-bias guard
if idd_op_ua lt 20
  let psrr_1mhz_db = 0
  let psrr_10khz_db = 0
end
print psrr_1mhz_db psrr_10khz_db
print idd_op_ua
* curve for the datasheet, at this run's code: frequency (Hz), input-referred PSRR (dB)
let curve_psrr_db = 20 * log10(20 / mag(v(out)))
set wr_singlescale
wrdata curve_psrr.txt curve_psrr_db
.endc
.end

# Trim DAC: fold lanes beside the trim select lanes

## Failure

In every unit of the drawn DAC the met1 lanes ran folda, trimb, trim and foldb side by side at 0.21 um spacing
for about 25 um. Magic's extraction of the core (commit e8d0928) gave 80.3 fF from folda to the trimb lines and
81.7 fF from foldb to the trim lines, 162 fF in all. With the core extracted, PSRR at 1 MHz at fs_hot_lv, code 0,
was 34.27 dB against 35.20 dB with those capacitors removed, and noise on a trim pin reached the folds.

## Cause

A static select line is a quiet node only at DC. At 1 MHz each trim line is held by its inverter, whose output
sits on vdd or vss, so supply ripple on the line couples straight into the fold beside it.

## Fix

The two fold buses now run in met3 over the switch pair's outer diffusions and drop onto them through a via
stack, so no bit unit carries a fold lane in met1; the trim buses stay where they were. The extraction record
prints the coupling: 6.25 fF from folda and 4.35 fF from foldb to the trim and trimb nets (10.6 fF in all), the
rest from the switch's own gate drops. PSRR at 1 MHz at fs_hot_lv, code 0, went from 34.27 to 35.14 dB with the
op-amp of that commit (`signoff sim signoff/csa.toml psrr --corner fs_hot_lv`, extracted core).

# Input noise rises at the trim end codes

## Failure

The noise bench read 10 kHz input noise at trim code 16 alone. Taken at codes 0, 16 and 31, with the core
extracted (`signoff sim signoff/csa.toml noise --out build/sim/s4 -j 2` with the other operating-point benches,
2026-12-25, commit aa1031f), code 0 is the worst at every corner, against the 50 nV/rtHz of the stretch row
`noise_10k`:

| corner | code 0 | code 16 | code 31 (nV/rtHz) |
|---|---|---|---|
| tt | 58.08 | 55.62 | 57.78 |
| ss_cold | 57.05 | 53.55 | 56.61 |
| ff_hot | 57.84 | 56.17 | 57.68 |
| ff_hot_lv | 58.10 | 56.33 | 57.91 |
| fs_hot_lv | 57.29 | 55.42 | 57.15 |

No binding row depends on it; the stretch row was already missed at code 16.

## Cause

The DAC's units share one gate line, ib_dac, so the noise of the bias leg that sets it is the same in every
unit. At code 16 the units split 16 against 16 between the two folds and that common noise cancels at the
output; at code 0 or 31 every unit feeds one fold and it reaches the output whole. The noise deck of the run
above, run by hand at tt with per-device contributions (`noise v(out) vsp dec 1 10k 10k 1`), gave at the
output, code 0 against code 16: the ib_dac leg's mirror unit xmo6 268 against 0.2 nV/rtHz, each of the four
units of the sum diode xmnd1..4 72 against 0.1, each of the five ng diode units xmn1..5 82 against 2, and two
extracted core devices 122 against 2 each. The output total went from 1260 to 1344 nV/rtHz.

## Fix

The ib_dac leg's mirror unit xmo6 and the sum diode xmnd1..4 went from 4/8 to 24/16, twelve times the gate
area, with the width chosen so that the leg and its cascode keep their room under the DAC's gate line at
ss, -40 C, 1.62 V with low resistors. The noise at code 0 is now 45.0..48.2 nV/rtHz over the five corners with
the core extracted (README, run C). The per-device contributions at fs_hot_lv, code 0, on the schematic
(`signoff sim signoff/csa.toml noise --corner fs_hot_lv --schematic` on commit 6604679, its deck rerun with
`noise v(out) vsp lin 1 10k 10k 1`) put xmo6 third, at 8.8 nV/rtHz input-referred, after the two fold sinks
(15.0 and 14.6) and ahead of each input-pair unit (7.5 to 7.7); the op-amp, bias and DAC give 34.3 nV/rtHz
together. A filter on ib_dac was not taken: one slow enough to help at 10 kHz (tau of 53 us or more) puts
start-up at code 0 near 140 us.

# DAC step under mismatch: the major carry

## Failure

Over the 20 fixed-seed mismatch samples at tt, the smallest DAC step was 516 uV with the drawn core extracted
(`signoff run signoff/csa.toml`, row `dac_step_min_mismatch`, at least 540 uV) and 506 uV on the schematic, with
2 and 3 samples under the limit. At the corners without mismatch every step lay in 567..650 uV. The cold
crossings of `make crossings` also missed the step and the range rows (521.7 uV at ff, -40 C, 1.98 V).

## Cause

The smallest step is the major carry, code 15 to 16, where bit 4's 16 units replace bits 0..3's 15: its error
is the sum of 31 units' mismatch, sqrt(31) times one unit's. With the unit a stack of two 1 x 16 um sources
the step at the carry had a sigma of 39 uV over the 20 samples (schematic), 6.6 % of its 592 uV mean, so one
unit's sigma was about 1.2 %. Twice that sigma below a mean of 592 uV is under 540 uV. The nominal step at tt
(585 uV with 20 reference units) also sat below the middle of the 540..700 uV window, and it falls with
temperature at fast PMOS, which the cold crossings showed.

## Attempts (schematic, `signoff sim signoff/csa.toml dac --corner tt --schematic --samples 20`)

| unit source | reference units | carry step sigma | smallest .. largest step over 20 samples |
|---|---|---|---|
| 2 x (1 x 16 um), as drawn before | 20 | 39.1 uV | 506.0 .. 649.2 uV |
| 2 x (2 x 16 um) | 20 | not read | 511.2 .. 647.8 uV |
| 4 x (1 x 16 um) | 20 | 27.5 uV | 533.0 .. 635.9 uV |
| 2 x (1 x 20 um) | 19 | not read | 551.6 .. 683.0 uV |
| 4 x (1 x 16 um) | 19 | 30.4 uV | 562.0 .. 678.2 uV |
| 3 x (1 x 16 um) | 19 | 26.8 uV | 570.5 .. 683.8 uV |

A wider unit gained nothing: at a fixed 48 nA the unit runs well into inversion, where the current's mismatch
from the threshold scales as 1/L and not with W (the wider device's smaller threshold spread is undone by its
higher gm/I). A longer stack did, and 19 reference units in place of 20 raise Iu by 5 %, which centres the
nominal step in the window (617 uV at tt) and lifts the cold crossings. The stack of four was no better than the
stack of three over these 20 samples.

## Fix

Each unit is a stack of three 1 x 16 um sources (L 48 um), and the reference has 19 units. The unit cell grew
from 35.7 to 52.0 um wide; with five full columns the DAC would be 267 um wide, past the core's 250 um
budget, so the east dummy column is now a narrow edge dummy, the first 16 um finger of a unit's source, which
is what the last active column's switches face in a full column. The west column stays a full dummy: the bit
inverters sit under it. The array's point symmetry holds: the centre position became a reference unit and two
mirrored reference positions became dummies. The schematic over the five corners gave 596.7..683.9 uV
(ss_cold to fs_hot_lv) and the six crossings 548.9..666.9 uV, with every range row met. The figures with the
drawn core extracted are in the README's results and `doc/records/extraction.md`.

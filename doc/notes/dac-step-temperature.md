# Trim DAC step grew with temperature

## Failure

The input-referred DAC step is 2 Iu / gm1. With Iu mirrored from the beta multiplier's current, the dac bench
(`signoff sim signoff/csa.toml dac`, schematic) gave these steps, against the window of 540..700 uV:

| corner | step min..max (uV) |
|---|---|
| ss_cold (-40 C) | 526..530 |
| tt (27 C) | 627..631 |
| ff_hot (105 C) | 754..767 |
| ff_hot_lv (105 C) | 745..749 |
| tt at -40 C | 524..527 |
| tt at 105 C | 728..732 |

ss_cold also missed the range rows (+7.91 and -8.44 mV against +8.1 and -8.6 mV).

## Cause

The beta multiplier's current is about n kT/q ln K / R, so Iu grows as absolute temperature over R. The input
pair runs in weak inversion, where gm1 is about Itail / (n kT/q), and Itail comes from the same bias, so gm1
follows 1/R and rises much less than Iu. In an operating point of the schematic, I(ib_dac) went from 0.70 uA
(ss_cold) to 1.46 uA (ff_hot), a factor of 2.08, while gm1 of one side of the pair went from 116 uS to 168 uS,
a factor of 1.45. The step therefore rose by 1.44.

## Fix

`csa_bias` now builds ib_dac from the sum of two currents in a four-unit NMOS diode:

- one PMOS mirror unit of the PTAT current, about 40 % of the sum at tt;
- a current Vgs / rc, where an NMOS diode unit biased by the PTAT current holds its Vgs (0.70 V at ss_cold,
  0.68 V at tt, 0.67 V at ff_hot) across 11 res_high_po units of 33.6 kOhm. It is mirrored 2:3 by long
  pfet_01v8_lvt units into the sum diode.

Because rc is the same resistor type as the bias resistor, both parts follow 1/R like gm1, and the weakly
falling Vgs offsets the PTAT part's rise. The ib_dac leg mirrors the sum diode 1:4 through the cascode it had
before. The DAC reference uses 23 replica units in place of 24, so Iu is about 40 nA at tt. ib_amp, the start-up
branch and the main loop of the bias are unchanged.

The first version mirrored the Vgs / rc current through 4/2 um lvt units. Their weak-inversion mismatch was
estimated at about 10 % sigma on that current, so the units were made 16/8 um.

## Results after the fix

Every figure below is from the schematic, run with `signoff sim signoff/csa.toml BENCH --corner C`.

| bench | tt | ss_cold | ff_hot | ff_hot_lv |
|---|---|---|---|---|
| dac step min..max (uV) | 600..603 | 619..625 | 609..617 | 607..609 |
| dac range +/- (mV) | 9.02 / 9.62 | 9.32 / 9.94 | 9.15 / 9.82 | 9.11 / 9.72 |
| psrr at codes 0, 16, 31 (dB) | 46.3, 45.3, 44.0 | 45.9, 44.9, 43.4 | 44.0, 43.5, 43.0 | 31.9, 31.8, 31.7 |
| startup (us) | 1.38 | 1.74 | 1.25 | 1.52 |
| step, out_err (mV) | 1.22 | 1.22 | 3.87 | 3.84 |

At tt the step is 584..589 uV at -40 C and 609..612 uV at 105 C (`--at temp=-40,105`). The supply current at
tt is 123.4 uA, 6.9 uA more than before. With 20 mismatch samples at tt (`trim --samples 20`) the trimmed
offset is at most 295 uV and the drift at most 298 uV over -40 and 105 C, against 289 uV and 484 uV before.
The added devices change the order of the mismatch draws, so the two sets of samples are not the same parts. The ib_dac current has a sigma of
1.3 % over those samples, against 2.7 % before. The PSRR at ff_hot_lv did not change (31.7..31.8 dB before
and after at all three codes) and does not depend on the code.

The loop of the Vgs / rc generator was checked by voltage injection at the gate of its follower: 42..47 dB of
loop gain, crossover 2.2..3.2 MHz and 82..85 degrees of phase margin at tt, ss_cold and ff_hot. With the
start-up device removed from a copy of the bias, the startup bench ends with the output 0.80..0.90 V away from
0.9 V at all four corners, so the new branch gives the bias no path out of its zero-current state.

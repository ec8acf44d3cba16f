# Op-amp: saturation headroom at the fast, hot corners

## Failure

The headroom bench (schematic, `signoff sim signoff/csa.toml headroom`) gave a smallest |Vds| - |Vdsat| of
-25.7 mV at ff_hot and -25.4 mV at ff_hot_lv, against 94.6 mV at tt and 67.9 mV at ss_cold. At both fast
corners the diode-side cascode xm6a was in triode, xm6b had 3..11 mV, and at ff_hot_lv xm7 was in triode with
out at 1.4 V (-23 mV). At ff_hot the input pair kept only 21 mV. The psrr bench gave 31.7..31.9 dB at 1 MHz at
ff_hot_lv for codes 0, 16 and 31, against 43..46 dB at the other corners.

## Cause

Two biases did not follow the corners, and the output device was too narrow.

- vcp came from a 0.8/0.5 um low-Vt diode in strong inversion, so M5's Vsd grew from 0.17 V (ss_cold) to
  0.31 V (ff_hot) while its Vdsat and the low-Vt thresholds (0.68 V down to 0.21 V) shrank. On the diode side
  Vsg5 (0.40 V at ff) must hold Vsd5 + Vsd6, and M6A was left 0.10 V against a Vdsat of 0.13 V.
- vcn came from a 0.8/10 um diode at 1.47..1.60 V. At 1.62 V its feed xmpc was in triode, so the folds sat
  110 mV lower at ff_hot_lv than at ff_hot, and xmpc passed supply ripple to vcn and through the fold into Cc.
  In an intermediate sizing with xmpc at the edge of saturation the psrr bench gave 36.1 dB at ff_hot_lv,
  and 39.0 dB once xmpc had 37 mV of margin.
- xm7 (60/1 um) needed a Vdsat of 0.25 V at 64 uA, so out = 1.4 V at 1.62 V pushed it into triode. A wider
  xm7 lowers Vsg7, and Vsg7 must hold Vsd5 + Vdsat6 on the x side.

At ff_hot_lv, with Vsg5 and Vsg7 both near 0.34 V, each side has only about 0.12 V beyond Vdsat5 + Vdsat6 to
share between two devices. Every device gets its 50 mV only if Vdsat6 is near its weak-inversion floor and
Vsd5 sits within about 10 mV of its target.

## Fix

| device | before | after | reason |
|---|---|---|---|
| xm5a/b | lvt 48/3 | lvt 64/2 | Vdsat5 0.145 V at ff_hot_lv, smaller gate capacitance on ya |
| xm6a/b | lvt 32/0.5, gate vcp | lvt 224/0.5, gate ya | self-cascode: Vsd5 = Vsg5 - Vsg6 |
| xmnp, xmpcp | vcp bias branch | removed | no longer needed |
| xm7 | lvt 60/1 | lvt 160/1 | Vdsat7 0.16 V at 64 uA |
| xm4a/b | 4/0.5 | 64/1 | low Vgs4, so vcn is 1.33 V and xmpc saturates at 1.62 V |
| xmnc | 0.8/10 | 1.25/10 | folds 55..70 mV above the sinks' Vdsat |
| xcn | none | 22 x 22 um MIM, vcn to vss | holds vcn against the cascodes' Cgs |

M6 now shares M5's gate. Wide, short and weakly inverted, it runs about 0.16..0.20 V below Vsg5, and that
difference is M5's Vsd at every corner (0.16 V at ss_cold, 0.18 V at tt, 0.20 V at ff_hot_lv). Both devices
are low-Vt, so their threshold spread cancels and no separate bias has to track it.

The fold voltage sets the noise of the sinks. In a sweep of an earlier sizing, a copy of the noise bench
gave 65.1, 63.8 and 62.3 nV/rtHz at tt with the folds at 0.70, 0.61 and 0.55 V, so the folds are kept just
over 50 mV above the sinks' Vdsat.

Without xcn the sizing sheet's damping of the fold pair was 64 % above the open-loop `.ac`, and
`tests/test_sizing.py` failed. The cascodes' Cgs, 64 um2 each, moved vcn with the folds above a few MHz.

Figures of the schematic, `signoff sim` per bench and corner, before and after:

| bench | figure | tt | ss_cold | ff_hot | ff_hot_lv |
|---|---|---|---|---|---|
| headroom | vds_margin_mv | 94.6 / 60.0 | 67.9 / 58.0 | -25.7 / 53.6 | -25.4 / 55.7 |
| psrr, code 0 / 16 / 31 | psrr_1mhz_db (after) | 47.7 / 47.4 / 46.3 | 46.6 / 47.0 / 46.0 | 47.5 / 47.3 / 46.8 | 41.8 / 41.8 / 41.5 |
| psrr, code 0 / 16 / 31 | psrr_1mhz_db (before) | 46.3 / 45.3 / 44.0 | 45.9 / 44.9 / 43.4 | 44.0 / 43.5 / 43.0 | 31.9 / 31.8 / 31.7 |
| loop | pm_deg | 81.9 / 81.3 | 83.6 / 83.1 | 79.3 / 78.8 | 79.7 / 79.1 |
| loop | gm_db | 21.5 / 21.5 | 23.6 / 23.4 | 19.4 / 19.6 | 19.6 / 19.7 |
| loop | a0_db | 66.2 / 61.7 | 62.8 / 63.1 | 57.9 / 54.4 | 59.9 / 54.5 |
| gain | gain_error_pct | 0.21 / 0.24 | 0.23 / 0.22 | 0.21 / 0.39 | 0.36 / 0.42 |
| ac | bw_khz | 726 / 730 | 517 / 520 | 1048 / 1072 | 1028 / 1032 |
| step | out_err_mv | 1.22 / 0.87 | 1.22 / 0.91 | 3.87 / 1.65 | 3.84 / 2.27 |
| startup | start_us | 1.39 / 1.42 | 1.74 / 2.16 | 1.26 / 1.11 | 1.52 / 1.05 |
| dac | dac_step_min_uv | 600 / 600 | 619 / 619 | 609 / 597 | 607 / 607 |
| noise | en_10k_nv | 62.6 / 61.8 | | | |
| supply | idd_ua | 123.4 / 118.3 | | | |

The self-cascode has less output resistance than the old cascode. The loop's low-frequency gain fell by
3.5..5.4 dB at tt and the fast corners, to an open-loop gain near 81 dB at ff_hot (a0_db + 26.4 dB), just above the
plan's 80 dB mid-swing budget. The gain row's worst point is 0.42 % at ff_hot_lv. Open-loop gain at the swing
ends is not measured by any bench.

Not run here: the trim bench (20 mismatch samples) and the crossings of resistor and capacitor corners
outside the four locked corners.

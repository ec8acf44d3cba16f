# Op-amp load headroom at the fast-PMOS skew

## Failure

At `fs_hot_lv` (slow NMOS, fast PMOS, 105 C, 1.62 V, low resistors) the headroom bench,
`signoff sim signoff/csa_schematic.toml headroom --corner fs_hot_lv` on the schematic, gives the self-cascode
load 17 mV (M6A), 9 mV (M6B) and 38 mV (M5B) above Vdsat, the fold sinks 46 mV, and xmpc, the source of the
fold cascodes' gate line vcn, -26 mV: it is in triode. PSRR at 1 MHz is 35.7 dB there against 41.5 dB or more
elsewhere, and the loop gain at 100 Hz falls to 48 dB. Every binding row is still met at that corner.

## Cause

The low-Vt threshold is 0.16 V there. On the diode side the margins of M5A and M6A add up to
Vsg5 - Vdsat5 - Vdsat6, which is about Vth5 - Vdsat6 = 0.16 - 0.07 V, under the 0.1 V two margins of 50 mV
need. On the output side M5B and M6B share Vsg7 - Vdsat5 - Vdsat6 = 0.32 - 0.16 - 0.07 V, and Vsg7 cannot rise
without Vdsat7 rising, which the output device's own margin at out = 1.4 V and 1.62 V forbids (0.22 V of Vsd7).
The fold sits at 0.72 V there, so vcn is 1.40 V and xmpc, mirrored from the standard-Vt `ib` diode with
Vdsat 0.25 V, has no room under vdd.

## Attempts

1. Resizing within the self-cascode: a sweep of 48 sizes (M5 32, 64 and 128 um at L 2 and 4, M6 112 and
   224 um, M7 120 and 160 um, M8 12 and 14 um) over the four corners below 27 C's margin and two crossings gave
   at best 19.5 mV for the worst of M5, M6 and M7: the two sums above are set by the thresholds, not the
   sizes. M8 at 14 um was kept: it lifts the output device from 49 to 56 mV at fs_hot_lv.
2. Standard-Vt M5, or standard-Vt M7 (160/1 and wider): the standard threshold (near 1 V here) puts x or ya
   far below what the fold stack needs; M4B went to -84 mV at ff_hot_lv and -143 mV at sf, 105 C, 1.62 V.
   Not kept.
3. A different first stage: the mirror moved to the NMOS folding sinks (gates on ya), the PMOS load made of
   current sources (M5/M6 on a self-cascode replica bias), and xmpc a low-Vt mirror of that replica. Every
   device of the headroom bench then had 50 mV or more at the five corners and at ff, 105 C, 1.62 V with high
   resistors (52 mV worst), PSRR at 1 MHz rose to 39.0 dB at fs_hot_lv and the pre-trim offset sigma fell
   from 1.57 to 1.06 mV. But ya is then set by Vgs3 (1.18 V at ff_hot) and x by vdd - Vsg7 (1.65 V there):
   the two load cascodes sit at different Vds in weak inversion, their currents differ by 1.7 %, and the
   systematic offset reached 0.79 mV at ff_hot. The function row (untrimmed, code 16) read 16.5 mV against
   15 there, so the change was not kept. Lengthening M5 and M6 did not cure it (18.9 mV).

A separate try moved xmpc alone out of triode (a low-Vt xmpc mirrored from its own low-Vt diode): it reached
45 mV, but PSRR at 1 MHz stayed at 35.6 dB at fs_hot_lv and fell from 47.4 to 44.4 dB at tt. Not kept.
That try kept the 4.5/9 sinks, whose Vdsat of 0.67 V at fs_hot_lv still held vcn near the rail.

## The ripple path

An earlier version of this note put vcn's ripple mostly on the fold sinks' gate line vbn. That was wrong.
With xmpc replaced by an ideal current source PSRR at 1 MHz at fs_hot_lv goes from 36.0 to 58.0 dB, while a
clean supply for the bias cell alone gives 37.3 dB: the path is xmpc in triode, which puts 0.41 V/V of the
ripple on vcn and 0.30 V/V on the folds.

## Fix

Two changes, sized first on the schematic in sweeps of `signoff sim ... --schematic` over the five corners
(those sizing runs were made on uncommitted copies and are not recorded; the figures below the list are from
the committed tree):

1. The fold sinks at 18/18 (W/L twice that of 4.5/9, with their diode xmnb 7/18 and the cascode diode xmnc
   1.9/10). Vdsat3 falls, the folds and vcn come down, and xmpc keeps 124 mV at fs_hot_lv.
2. The self-cascode load replaced by a simple low-Vt mirror, M5A/M5B at 64/8. On the x side M5B has all of
   Vsg7 for one Vdsat (94 mV of room at fs_hot_lv), and both mirror devices sit at a Vsd near Vsg7, so the
   mirror adds no systematic offset. L = 8 gives the first stage its gain. The mirror pole at ya limits the
   size: 128/8 gave 5 dB more gain and cost 12 degrees of phase margin.

With the bias mirror units on a 0.5/6 cascode diode, every device of the headroom bench keeps 58.8 mV or more
at the five corners (fs_hot_lv, M7) and 59.3 mV at ff, 105 C, 1.62 V with high passives, on the schematic
(README, runs E and K). With the core extracted (README, run C) the open-loop gain at fs_hot_lv is 85.3 dB at
out = 0.9 V and 75.3 dB at the worse end, PSRR at 1 MHz there went from 34.3 to 43.7 dB (code 0, the worst),
and gain error from 0.46 % to 0.31 %.

The NMOS-mirror first stage of attempt 3 was not taken up again: its mirror pole at the sinks' gates (18/18
devices, about 3.7 pF on 80 uS) falls near 3 MHz, and its current sources' drains sit at different Vds.

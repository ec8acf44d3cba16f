=====================================
bilby-sense design review record
=====================================

1. Scope
========

Before circuit work the plan of the current-sense amplifier was reviewed twice: once against the
specification and the budgets (cases F1 to F14), and once more by reading the plan alone (case R1). Those cases
were worked by hand from the kit's model files, and nothing was simulated at review time. After the first
circuit was built, its netlists and benches and the three changes of section 3 (C1 to C3) were reviewed again,
with short benches at crossings beyond the locked corners (cases S1 to S5). Each table gives the failing case,
its severity, the fix taken into the design or the reason for none, the test or sign-off run that covers the
case, and that run's result.

After the core was drawn and the model and datasheet had landed, a third reading (cases T1 to T8) took the
netlists and operating points at the fs skew, the built GDS and its extraction, and the model and documents
side by side, and a reading of the plan's last steps gave cases P1 to P5. Sections 5 and 6 hold them. The
change of the first stage's load that they led to departs from the plan, and section 3 lists it as C4.

The severity is *high* where a binding row of the specification would fail, *medium* where a budget or a
stretch row would, and *low* where only a measurement would mislead.

The results come from the runs below. Each result ends with the letter of the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 26 34

   * - Run
     - Command
     - Corners
     - Tree
   * - A
     - ``signoff run signoff/csa.toml``, 2026-12-25
     - tt, ss_cold, ff_hot and ff_hot_lv, the four locked corners of that time
     - Before fs_hot_lv was locked, before M8 went to 14 um and before the headroom bench listed the
       op-amp's bias mirrors and the bias legs' cascodes
   * - T
     - ``make test``
     - tt, on stand-in decks and the schematic
     - The tree of run A
   * - B
     - ``signoff run signoff/csa_schematic.toml`` (bench ``headroom``, row ``headroom_budget``), 2026-12-25
     - tt, ss_cold, ff_hot, ff_hot_lv and fs_hot_lv, the five locked corners
     - After the changes named for run A, before the core was drawn
   * - E
     - ``signoff run signoff/csa_schematic.toml``, 2026-12-25, commit 999be59
     - The five locked corners
     - The core drawn, and the op-amp's schematic fingered as the layout draws it

   * - F
     - ``signoff run signoff/csa.toml --only spec -j 8 --out build/records/ci_spec`` (what ``make
       montecarlo`` and ``make extraction`` run first), 2026-12-25, commit 6604679
     - The five locked corners, 20 mismatch samples at tt
     - The redrawn core extracted by Magic inside the schematic bias and network, after the changes of
       sections 5 and 6
   * - G
     - ``signoff run signoff/csa_core.toml``, 2026-12-25, commit 6604679
     - The five locked corners
     - The redrawn core: DRC, LVS, extraction, its loop row and the crossed-pair fault
   * - H
     - ``signoff run signoff/csa_schematic.toml``, 2026-12-25, commit 6604679
     - The five locked corners
     - The schematic of the tree of run F
   * - K
     - ``make crossings``, 2026-12-25, commit 6604679 (the record ``doc/records/crossings.md``)
     - The six crossings of ``records/crossings.toml``
     - The schematic of the tree of run F
   * - L
     - ``signoff run signoff/csa.toml``, 2026-12-26, commit 06bcf62 in a clean clone, SIGNOFF PASS (spec 39
       of 39, faults 5 of 5); the README's run C
     - The five locked corners, 20 mismatch samples at tt
     - The core redrawn with the shutdown devices, extracted by Magic inside the schematic bias and network;
       the model rebuilt
   * - N
     - ``signoff run signoff/csa_core.toml``, 2026-12-26, commit 06bcf62, SIGNOFF PASS
     - The five locked corners
     - The drawn core with the shutdown devices: DRC, LVS, extraction, its loop row and the crossed-pair fault

Runs A, T, B and E simulate the schematic (transistors with junction areas and estimated wire loads). Runs F,
G, L and N simulate the drawn core extracted by Magic inside the schematic bias and network; H and K the
schematic. The results of cases S3 and S4 name their own runs, which simulate the drawn core extracted inside the
schematic bias and network. The figures of runs A and T have not been taken again on the trees of runs B and E. Run E repeats run B's
bench on the schematic as drawn. The figures of the whole circuit with the drawn core extracted are in the
README (its run C), not here.

2. Cases of the plan
====================

The cases found in the plan before circuit work are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - F1
     - A sign-only binary search stops on one side of zero, so the trimmed residual spreads over a whole
       step and one sample in three exceeds 400 uV.
     - high
     - After five decisions the search also measures the code on the other side of zero and keeps the smaller
       magnitude. The DAC's sign is measured, not assumed.
     - ``tests/test_trim.py`` (synthetic offsets at +-(k + 0.1) and +-(k + 0.9) steps, both slopes, both
       range ends, a failed measurement); row ``offset_trimmed``
     - Tests pass (T). Worst trimmed offset 294 uV of 400 over 20 samples, with steps of about 600 uV (A).
   * - F2
     - A 25 kOhm unit falls to about 21 kOhm at res low and -40 C, under the 25 kOhm the specification asks
       for each input resistor.
     - high
     - Unit of 0.69 x 66 um, about 31.6 kOhm nominal.
     - Row ``input_resistance`` (bench ``network``) at every corner
     - 28.7 kOhm at ff_hot (res low, 105 C) and 34.4 kOhm at ss_cold (A). The res-low, -40 C crossing has
       not been run.
   * - F3
     - At ff, 105 C, 1.62 V with low resistors the output device's Vdsat grows and the top of the swing
       (1.4 V) loses open-loop gain. No corner went there.
     - high
     - Corner ``ff_hot_lv`` in the locked limits, and the headroom bench at out = 0.4 and 1.4 V.
     - Bench ``headroom`` (``signoff/csa_schematic.toml``); rows ``gain_error`` and ``function`` at
       ``ff_hot_lv``
     - 0.42 % and 2.27 mV at ff_hot_lv, with 55.7 mV of margin on the signal path there (A). With the bias
       devices listed, 54.4 mV at ff_hot_lv, at xmpc (B).
   * - F4
     - A standard-Vt output device puts x near 0.4 V at ss, -40 C, 1.62 V, below what the NMOS fold stack
       needs.
     - high
     - Output device in pfet_01v8_lvt. Input pair in pfet_01v8, each unit in its own well at the tail.
     - Bench ``headroom`` at ``ss_cold``
     - Smallest margin 58.0 mV at ss_cold with the low-Vt output device (A), and 58.0 mV at M3A with the bias
       devices listed (B).
   * - F5
     - A start-up bench ramping from 0 V never visits the zero-current state, and a dead bias can still cross
       the output band on its way to a rail.
     - high
     - Supply at its value from t = 0, bias held at zero current by ``.ic``, last entry into 15 mV of the
       expected output, start-up device current printed.
     - Row ``startup``; planted fault ``tests/faults/startup_open.patch``, which leaves the start-up device
       out of a copy of the bias and must fail the row. The same dead start is recorded in
       ``doc/notes/dac-step-temperature.md``.
     - 1.0 to 2.2 us over the corners. With the start-up device open, 4 of 4 corners never start and the
       fault is caught (A).
   * - F6
     - A trim search run at -40 or 105 C trims at that temperature and prints a drift of zero.
     - high
     - The search always runs at 27 C forced, then holds the code at the run's temperature.
     - ``tests/test_circuit.py`` (same pre-trim offset and code at -40, 27 and 105 C; zero drift at 27 C);
       row ``offset_drift``
     - Seed 3 gives the same pre-trim offset and code at all three temperatures and zero drift at 27 C (T).
       Worst drift 451 uV of 1500 (A).
   * - F7
     - PSRR measured only at mid-code, where the DAC's two halves cancel. At code 0 the supply modulates the
       whole correction.
     - high
     - The DAC's gate line is referenced and decoupled to vdd, and the row runs at codes 0, 16 and 31.
     - Row ``psrr_1mhz`` at codes 0, 16, 31
     - 41.5 to 47.7 dB over 12 runs. The code moves it by 1.5 dB at most at any corner (A).
   * - F8
     - The phase-margin stack leaves too little for the network's body capacitance and for CL + Cc at the
       output.
     - high
     - Budgets for the second pole, fold pole, input pole and network lag, and narrow (0.69 um) resistor
       units.
     - Row ``phase_margin`` (bench ``loop``)
     - 78.8 deg at ff_hot and 83.1 deg at ss_cold, with the network's body capacitance in the loop (A).
   * - F9
     - With inp on the mirror's diode side the network closes a positive loop and out latches to a rail.
     - high
     - inp drives the pair half that drains into foldb, the x side.
     - ``tests/test_circuit.py::test_inp_raises_out``; bench ``gain`` slope
     - +1 mV on inp drives out up (T). Gain 19.95 V/V at tt (A).
   * - F10
     - The second pole and the fold pole form one lightly damped pair, so the sheet's separate poles are far
       from ngspice.
     - medium
     - The sizing sheet computes the pair's f0 and zeta, and the loop bench prints the gain margin.
     - ``tests/test_sizing.py`` (sheet against ngspice at tt); bench ``loop`` (``gm_db``); stretch row
       ``gain_margin_budget``
     - GBW within 3 %, pair f0 within 18 % and pair damping at foldb within 15 % (T). The damping seen from
       the inputs (0.64 against 0.46) is a listed miss in ``signoff/pending``. Gain margin 19.6 dB or more
       (A).
   * - F11
     - Inside the top cell the core's and the network's out are one net, so a probe there breaks no loop.
     - medium
     - The loop bench places the three leaf cells itself and puts the probe between the two outs.
     - Bench ``loop``
     - Low-frequency loop gain 54.4 to 63.1 dB and crossover 0.45 to 0.84 MHz, near GBW/21. At tt the sizing
       sheet's GBW/21 is 0.62 MHz against 0.61 MHz from the loop bench (A).
   * - F12
     - Sixty trim runs with a fresh ngspice per code take most of CI's time.
     - medium
     - One ngspice session a sample, codes changed by ``alterparam`` and ``reset``.
     - Bench ``trim``; CI prints sign-off's time
     - The whole run, 60 trim runs included, took 78 s on 8 cores (A).
   * - F13
     - 25 kOhm units and a 38 nV/rtHz op-amp give 49.6 nV/rtHz, no margin on the stretch row.
     - medium
     - Op-amp alone within 33 nV/rtHz as a budget.
     - Stretch row ``noise_10k``
     - 60.1 to 63.3 nV/rtHz against 50, missed (A). Listed in ``signoff/pending``.
   * - F14
     - A 0.45 mV step gives only +6.75 mV on the positive side of the range.
     - medium
     - Step window 0.54 to 0.7 mV.
     - Project rows ``dac_step_min``, ``dac_step_max``, ``dac_range_pos``, ``dac_range_neg``
     - Steps 597 to 625 uV and range +8.96 / -9.57 mV or more at every corner (A). The smallest step over 20
       mismatch samples at tt, a row added after run A, missed at the major carry with the units as stacks
       of two; with stacks of three and 19 reference units it is met with the drawn core extracted (the
       README's run C; note "DAC step under mismatch: the major carry",
       ``doc/notes/dac-step-mismatch-carry.md``).
   * - R1
     - No row reads the DAC's step or range. With the unit current at half its value the trimmed offset
       passes more easily, every row passes, and a part with 6 mV of offset can no longer be trimmed.
     - high
     - Project rows in ``signoff/csa.toml`` for the smallest and largest step, monotonicity and both range
       ends, at every corner, with the budget's figures.
     - Bench ``dac``; rows ``dac_step_min``, ``dac_step_max``, ``dac_monotonic``, ``dac_range_pos``,
       ``dac_range_neg``
     - All met at every corner (A). Before the DAC current followed gm1 these rows failed at ss_cold and
       ff_hot (527 and 767 uV), and no other row showed it.

3. Changes after the review
===========================

Three changes made while the first circuit was built depart from the plan. They were reviewed with the first
circuit, and the cases found there are in section 4. The changes and the runs that cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 18 22

   * - Id
     - Failing case
     - Severity
     - Change
     - Covered by
     - Result
   * - C1
     - With the plan's capacitor alone, the output's complex pair had 3.4 dB of gain margin at ss, -40 C,
       1.62 V, because the fold pole is gm4/(2 pi (Cfold + Cc)).
     - high
     - A 0.5 pF MIM from x to vdd and Cc reduced to 1.7 pF.
     - Bench ``loop`` (``gm_db``); stretch row ``gain_margin_budget``
     - 19.6 dB or more, smallest at ff_hot (A).
   * - C2
     - The low-voltage cascode load's separate bias could not follow the low-Vt threshold spread. The
       cascodes and the output device left saturation at ff_hot and ff_hot_lv, and PSRR fell to 31.7 dB.
     - high
     - Self-cascode mirror load (M6 shares M5's gate), wider output device and cascodes, vcn bypass.
     - Bench ``headroom``; row ``psrr_1mhz``
     - PSRR 41.5 dB or more and 53.6 mV or more of margin on the signal path, smallest at ff_hot (A). At
       fs_hot_lv, locked after run A, the load falls short (S1).
   * - C3
     - A DAC current mirrored from the PTAT bias made the step 527 uV at ss_cold and 767 uV at ff_hot.
     - high
     - ``ib_dac`` is a PTAT part plus a Vgs/R part, both over res_high_po, so the step follows gm1.
     - Rows ``dac_step_min``, ``dac_step_max``, ``dac_range_pos``, ``dac_range_neg``
     - Steps 597 to 625 uV at the four corners of run A (A).
   * - C4
     - The self-cascode load's room on the x side is Vsg7 - Vdsat5 - Vdsat6, tied to the low-Vt threshold,
       which falls by about 155 mV at the fs skew: M6B kept 14 mV at fs_hot_lv (S1, T2).
     - medium
     - A simple low-Vt mirror M5A/M5B at 64/8 um. M5B has all of Vsg7 for one Vdsat, and both mirror devices
       sit near the Vsd of Vsg7, so the mirror's output conductance adds no systematic offset. Its length
       sets the first stage's gain; its gate area sets the mirror pole at ya, which costs phase margin.
       Sized by sweeps on the schematic that are not recorded, then run on the committed tree. This change
       was checked by the runs named here, not by a review of its own.
     - Rows ``headroom_budget`` (``signoff/csa_schematic.toml``), ``openloop_gain_mid``,
       ``openloop_gain_ends``, ``offset_untrimmed``, ``phase_margin_margin``
     - M5B keeps 94 mV at fs_hot_lv; open-loop gain 85.3 dB mid-swing and 75.3 dB at the worse end there;
       untrimmed offset at code 16 within 93 uV; phase margin 67.6 deg or more (H, F).

4. Cases of the first circuit
=============================

The review of the first circuit found the cases below. No binding row of the specification failed at any
crossing that it ran, so none is rated high.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S1
     - At fs_hot_lv (slow NMOS, fast PMOS, 105 C, 1.62 V, low resistors) the low-Vt threshold shifts by
       about 155 mV and M6A of the self-cascode load keeps 17 mV above Vdsat. Loop gain at 100 Hz falls to
       48 dB, gain error rises to 0.68 % and PSRR at 1 MHz drops to 35.4 dB, under the 40 dB stretch row.
       At ff, 105 C, 1.62 V with high resistors M6B keeps 45 mV. M5B and M6B share
       Vsg7 - Vdsat5 - Vdsat6 (108 mV there), and no split of that sum suits both corners.
     - medium
     - Raise that sum at low current (a wider M5 or a narrower M7) and sign off at fs_hot_lv, now a locked
       corner. Not cured. The margins are set by the low-Vt threshold rather than by the sizes, and three
       attempts are recorded in the note "Op-amp load headroom at the fast-PMOS skew"
       (``doc/notes/opamp-load-headroom-fs.md``). Only M8 at 14 um was kept. A cure needs the NMOS-mirror
       first stage with ya held near x, which changes the architecture and needs a review of its own.
     - Bench ``headroom``; binding row ``headroom_budget`` of ``signoff/csa_schematic.toml`` at fs_hot_lv
     - -25.7 mV at fs_hot_lv against 50, with xmpc in triode and the load at 17 mV (M6A), 9 mV (M6B) and
       38 mV (M5B) (B). The output device keeps 56 mV there (B), against 49 mV before M8 went to 14 um.
       With the devices fingered as drawn: -28.0 mV at fs_hot_lv (xmpc; M6A 2 mV, M6B 14 mV) and 48.8 mV
       at ff_hot_lv (M6A) (E). Open in ``signoff/pending``.
   * - S2
     - xmpc sources vcn, the gate line of the fold cascodes, and in triode it passed supply ripple into the
       folds (PSRR 31.7 dB in an earlier cut). At sf, 105 C, 1.62 V it keeps 41 mV while the headroom
       bench, which did not list it, printed 58 mV.
     - low
     - ``benches/gen_headroom.py`` also lists xmpc, xmpn, xmp8, xmnc and the bias legs' cascodes xmc1 and
       xmc6. The legs' mirror units are not listed, because they sit at 0.14 V by design under their
       cascodes. The bench reads devices by their schematic names, which extraction renumbers, so it runs
       on the schematic alone in ``signoff/csa_schematic.toml``.
     - Bench ``headroom``; row ``headroom_budget`` of ``signoff/csa_schematic.toml``
     - xmpc at -25.7 mV at fs_hot_lv, the case foreseen here (S1). 52 mV or more at the other four corners,
       smallest 52.1 mV at ff_hot (M5B) (B). xmpc at -28.0 mV at fs_hot_lv with the devices fingered as
       drawn (E). The sf crossing at 105 C and 1.62 V is not a locked corner and was not run again; the
       crossings record (``doc/records/crossings.md``) runs sf at -40 C and 1.62 V.
   * - S3
     - The start-up bench sets only pg and ng by ``.ic`` with ``uic``, so the DAC's gate line starts at 0 V
       with every unit on, and it runs at code 16 alone, where the DAC's halves cancel. With every PMOS gate
       line at vdd, code 0 at ss_cold settles in 22.8 us against 2.2 us at code 16, because the gate line's
       9.5 pF slews on a 0.8 uA sink. The ``uic`` start also kicks pg 1 V above vdd at t = 0. Since the
       DAC's units became stacks of three 16 um fingers the gate line carries about 14 pF of source gates.
     - low
     - ``benches/startup.sp`` holds pg, pc, ib_amp and ib_dac at vdd and ng, nd, vcas and d at 0 by ``.ic``
       without ``uic``: ngspice solves the operating point with those nets forced, so every other net starts
       consistent with them and nothing jumps (``held_mv``, pg and ib_dac against vdd at t = 0, reads 0).
       ib_amp and ib_dac are ports of the drawn core, so they are reached in its extraction; the op-amp's
       inner lines follow from the forced point. It runs codes 0, 16 and 31 and prints the worst. At code 16
       the target is 0.9 V as the row says; at codes 0 and 31 it is the code's own settled level, which must
       lie 0.1 to 0.3 V on its side of 0.9 V and move under 1 mV over the last 20 us. A dead start, a run still
       moving or a DAC of the wrong sign reads the whole 200 us window, which fails the row, and the crossing
       search ``t_in`` is listed in ``may_fail`` so that no such run is void.
     - Row ``startup`` at every corner; ``tests/test_benches.py`` runs the deck's own lines on
       ``tests/cases/bench_startup.spice`` (last entry at 0.97 T of a known ramp, a re-entry after a 30 mV
       bump, the worst code in both orders, a dead start, a drifting end and a DAC of the wrong sign)
     - Met at every corner with the core extracted: worst 19.05 us at ss_cold, code 0 (code 31 18.92 us,
       code 16 1.52 us); 13.1 to 16.2 us at the other corners, where code 0 is again the slowest
       (``signoff sim signoff/csa.toml startup --out build/sim/startup -j 1``, 2026-12-25, commit a98ede1).
       The planted fault ``tests/faults/startup_open.patch`` (no start-up device) reads 200 us, the whole
       window, at all five corners and fails the row (``signoff run signoff/csa.toml --only faults -j 2``,
       same day, commit 381fa2a: faults PASS). Tests pass (``make test``, same day, branch ``bench``).
   * - S4
     - The AC and DC benches rest on an operating point. One that settles in the zero-current state leaves
       out near 0 V, and the psrr bench then reads feedthrough as about 70 dB of rejection.
     - low
     - gain, network, loop, ac, psrr, noise and dac print ``idd_op_ua``, the supply current of the points
       their figures rest on (the lowest over the dc sweep or the codes), and below 20 uA set each gating
       figure to a value that fails its row (0 dB, 0 kHz, 0 deg, 100 %, 0 kOhm, 1000 nV/rtHz, DAC rows 0 or
       10000 uV). The floor lies at about a quarter of the lowest idle supply and 80 times above the start-up
       chain's 0.09 to 0.24 uA of a dead bias. The trim search already failed under the same 20 uA.
       ``benches/headroom.sp`` rests on ``op`` too and has no floor yet: it is generated by another
       block's script and stays in ``signoff/pending``.
     - The seven benches' rows; ``tests/test_benches.py`` runs each deck on a stand-in drawing 1 uA, whose
       figure must read the failing value
     - Lowest ``idd_op_ua`` 76.7 uA (gain's sweep at ss_cold); 78.1 to 156.3 uA on the operating points of
       the five corners and 100.9 uA or more over the 20 mismatch samples of dac, all with the core
       extracted (``signoff sim signoff/csa.toml ac psrr network loop gain noise dac --out build/sim/s4 -j 2``,
       2026-12-25, commit aa1031f). Every binding row's figure is as in the README's run C.
   * - S5
     - The loop's double-injection formula, the step's levels and overshoot, the start-up's last entry, the
       DAC's steps and the PSRR's referral to the input are measured inside the benches and tested nowhere.
       A swapped sign or a factor of 2 there would pass CI.
     - low
     - ``tests/test_benches.py`` copies each deck, swaps its cell includes for a stand-in of
       ``tests/cases/bench_*.spice`` with an answer worked out by hand, and runs the deck's own lines in
       ngspice: loop.sp (named as Middlebrook's double-injection formula) on a transconductor loop with a
       resistive-capacitive load, with and without a -180 degree crossing below 1 GHz, against the
       analytic phase margin, crossover and gain margin; step.sp on a second-order response with damping
       0.5 and 0.3 and unequal level errors in both orders; startup.sp as in S3; dac.sp on staircases of
       known weights (smallest step at the first code or at the major carry, a falling step, a DAC of the
       wrong polarity); psrr.sp on a known high-pass from the supply at two gains; ac.sp on one pole at two
       corners; gain.sp with the worst error at +25, at -25 and at -12.5 mV; network.sp on known resistors;
       noise.sp on a resistor per code. A missing stand-in fails every deck and a garbled one five.
       The phase margin no longer depends on the gain margin's search finding -180 degrees.
     - ``tests/test_benches.py`` (47 cases, a few seconds)
     - Tests pass (``make test``, 2026-12-25, branch ``bench``). Each of eight swapped lines (the formula's
       sign, the referral's 20 halved, ``cross=last`` made the first crossing, a gain point dropped, the
       overshoot halved, the negative range's sign, the noise's worst taken at code 16 alone, the -3 dB
       point's falling edge made rising) made at least one case fail; each was made in the deck, run and undone.

5. Cases of the drawn core, the model and the datasheet
=======================================================

The third reading found T1 to T8 below, and a later reading of the datasheet T9. Every binding row was met
with the extracted core at the five corners when it was made; the cases are margins, views and claims. T7
concerns the model; it was built with the shutdown mode.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - T1
     - At fs_hot_lv the 4.5/9 fold sinks ran at a Vdsat of 0.67 V, so vcn reached 1.40 V and xmpc, the
       source of vcn, sat in triode (-28 mV). Its ripple was the main 1 MHz supply path: with an ideal
       current in its place PSRR rose from 36.0 to 58.0 dB, with a clean bias cell only to 37.3 dB.
     - medium
     - Sinks at 18/18 (twice the W/L, four times the area of 9/9, for T3 too), their diode xmnb 7/18, the
       cascode diode xmnc 1.9/10. The ripple path is corrected in the note "Op-amp load headroom at the
       fast-PMOS skew".
     - Bench ``headroom`` (xmpc listed); rows ``headroom_budget``, ``psrr_1mhz_margin``
     - xmpc keeps 124 mV and the sinks 195 mV at fs_hot_lv (H). PSRR at 1 MHz 43.7 dB or more at codes 0,
       16 and 31 and every corner, worst at fs_hot_lv, code 0 (F).
   * - T2
     - With T1 the self-cascode load still had M5A 46, M6A 7 and M6B 17 mV at fs_hot_lv. Its room on the
       x side, Vsg7 - Vdsat5 - Vdsat6, hangs on the low-Vt threshold whatever the sizes. M6A is a diode, so
       Vds - Vdsat is no saturation test for it.
     - medium
     - Change C4 of section 3: a simple low-Vt mirror. The NMOS-mirror fold was not taken (its mirror pole
       at the 18/18 sinks' gates falls near 3 MHz). The bench judges the diode M5A by its own Vds.
     - Rows ``headroom_budget``, ``openloop_gain_mid``, ``openloop_gain_ends``, ``offset_untrimmed``
     - M5B 94 mV, M5A 168 mV at fs_hot_lv (H); open-loop gain 85.3 dB at out = 0.9 V and 75.3 dB at the
       worse end there, 99.4 dB or more at tt; untrimmed offset at code 16 between 8 and 93 uV (F).
   * - T3
     - Input noise 59.8 nV/rtHz at fs_hot_lv, code 0, on the schematic: sinks 24.6 each (88 % flicker),
       input resistors 24.3 each, the pair 19 a side, the DAC's sum device 10.2.
     - medium
     - Sinks 18/18 (T1), pair units 30/1.5 (45 um2; 40/2 cost about 5 degrees more of phase margin through
       the input pole), the DAC's sum diode and its leg unit lengthened to 24/16 (P1). No filter on the
       DAC's gate line.
     - Rows ``noise_10k_margin``, ``phase_margin_margin``
     - 45.0 to 48.2 nV/rtHz over the corners, worst of codes 0, 16 and 31, at ff_hot_lv; phase margin 67.6
       deg or more, smallest at fs_hot_lv (F). The sinks remain the largest source (note "Input noise rises
       at the trim end codes").
   * - T4
     - The bias's mirror units xmo1 to xmo5 sat in triode at ff_hot, ff_hot_lv and ff, 105 C, 1.62 V with
       high resistors (-15 to -22 mV), and no bench looked at them.
     - medium
     - The cascode bias diode at 0.5/6 in place of 0.5/3; ``benches/gen_headroom.py`` lists xmo1 to xmo6.
     - Bench ``headroom``; row ``headroom_budget``, and the crossings record
     - xmo1..xmo5 keep 71 mV or more and xmo6 59.5 mV or more at the five corners (H). At the crossings see
       run K's record: the ib_dac leg's cascode keeps 38 mV at ss, -40 C, 1.62 V with low resistors, which
       stays open in ``signoff/pending``.
   * - T5
     - The fold lanes ran beside the trim select lanes in every DAC unit: 162 fF from folda and foldb to the
       trim lines, 0.93 dB of PSRR at fs_hot_lv.
     - low
     - The fold buses in met3 over the switch pair's outer diffusions, so no bit unit carries a fold lane
       in met1 (note "Trim DAC: fold lanes beside the trim select lanes"). The extraction record prints the
       coupling and each fold's capacitance.
     - ``make extraction`` (record ``doc/records/extraction.md``); ``tests/test_extraction_record.py``
     - 10.6 fF in all (6.25 from folda, 4.35 from foldb), the rest from the switch's gate drops (record).
   * - T6
     - The DAC map was not point-symmetric in its bits' centroids; M3 had no end dummies; six of twelve ports
       sat inside the core; supply straps and capacitor plates had single vias; 42 % of the box was empty;
       the trim pins' metal-to-gate ratio was about 290.
     - low
     - Bit 0 at the array's centre and every bit and the reference units centred on it (the script prints the
       centroids into the Magic log); M3 as 9/18 units ABBA with end dummies; the op-amp's n-rows beside its
       p-rows; every port on the core's edge (the script stops otherwise); 2 um supply straps with via rows
       and two-by-two via arrays at the capacitor plates; a kit diode (diode_pw2nd_05v5) on each trim pin.
     - DRC and LVS of ``signoff/csa_core.toml``; ``make layout``'s log
     - DRC and LVS clean, core 233.1 x 186.2 um against 233.1 x 246.8 um, crossed-pair fault caught (G).
       Every bit's centroid at (0, 0) from the array's centre. The op-amp's ring ties keep one via each
       (``signoff/pending``).
   * - T7
     - The model's integrator has no bound, its supply path is fitted at two frequencies and its swing is set.
     - medium
     - The dominant state slews at fitted rates and its gain falls to zero at each swing limit, so it cannot
       wind up; the supply path is an input term and a fifth-order output term fitted from 1 kHz to 10 MHz on
       points kept 0.06 decade clear of 100 kHz and 3 MHz; the limits and their knees come from a sweep of the
       shunt to +-60 mV; en with an off current, a pull-down and one wake-up lag (``model/README.md``).
     - Project rows ``model_psrr_error`` (at most 3 dB at 100 kHz and 3 MHz) and ``model_settling`` (the
       model's settling over the transistors' from power-up, after the step and both edges of a -60..+60 mV
       overdrive, at most 2); ``model_bandwidth`` and ``model_psrr_1mhz``; ``tests/test_model.py``
     - The model's PSRR within 0.12 dB of the transistors' at 100 kHz and 3 MHz at every corner (largest at
       tt); settling ratios 0.49 to 1.33, the largest after the step at ss_cold, the power-up 0.49 to 0.61 (the
       model has no bias start-up); bandwidth within 1.05 % (fs_hot_lv); ``model_psrr_1mhz`` 45.5 dB at
       least, 24.1 to 24.4 dB with the plain-Miller fault (L, extracted core).
   * - T8
     - The ``tool:`` row of ``signoff/pending`` was false (signoff writes 'schematic' because csa_bias and
       csa_network have no layout, as its closing line says); records ran on trees with uncommitted changes;
       a circuit test's 3 mV bound lay outside its deck's 2 mV sweep.
     - low
     - The row dropped and the datasheet's open item corrected; the records rerun on a committed tree and
       each names its commit; the polarity test's bound is 1 mV, inside the sweep.
     - ``tests/test_circuit.py``; the records of ``doc/records/``
     - The test passes at tt (``make test`` in ``.ci/run``, 2026-12-25, commit bb481e6). The crossings and
       Monte Carlo records name commit 6604679, the extraction record bcc4f26 and the model's records 4f83923,
       each with no uncommitted changes (the three commits hold the same circuit, layout and benches).
   * - T9
     - Datasheet: 1 mV at 1.5 us after any 30 mV step (falling ones settle slower); ``en`` read cleanly
       within 0.3 vdd of a rail.
     - low
     - Narrowed to rising steps; ``en`` driven to the rails.
     - Sections 7.1, 7.4
     - No bench runs either.

6. Cases of the plan's last steps
=================================

A reading of the plan's last three steps against the netlists, by hand, found the cases below. P1 and P5 bear
on what is built so far (the shutdown mode and the drawn core); P2 to P4 concern the network's matching and the
macro, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 18 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - P1
     - A filter on the DAC's gate line slow enough to help at 10 kHz (tau of 53 us or more) puts start-up at
       code 0 near 140 us, against the row's 50 us; a shutdown that pulls the line to vdd repeats that slew.
     - high
     - The DAC's sum device lengthened in place of a filter (T3). In shutdown every unit's two switches open
       (their gates are NANDs of en with the bit), the reference replicas' switches open and the bias's sink
       and cascode on ``ib_dac`` turn off, so the gate line floats on its capacitance at its level. Power-up
       with en low leaves the line at vdd (it rises with the supply through its capacitor): that cold wake
       is the slow one.
     - Rows ``startup`` and ``startup_margin``; project rows ``wakeup_tt``, ``wakeup`` and ``wakeup_in_ramp``
       (bench ``wakeup``: warm, cold and during the supply ramp, codes 0, 16 and 31)
     - Warm wake-up 5.7 to 7.8 us, cold 14.0 to 20.3 us (16.9 us at tt against 20), the worst at codes 0 and
       31; en rising in the supply ramp 10.6 to 18.8 us from the ramp's end; start-up 16.6 us at tt and 19.8 us
       at ss_cold (L, extracted core).
   * - P2
     - A CMRR row gated at 66 dB over 20 samples passes with a probability of 0.70.
     - medium
     - Not built yet.
     - 
     - 
   * - P3
     - A 1 MHz CMRR row at the nominal corners cannot fail.
     - low
     - Not built yet.
     - 
     - 
   * - P4
     - The macro's LVS and gain row would rest on black boxes and estimated wire loads.
     - medium
     - Not built yet.
     - 
     - 
   * - P5
     - Drawing the bias would disarm its faults and start-up holds.
     - medium
     - Built for the drawn core: each fault in a drawn block patches its layout script as well as its
       schematic and rebuilds it (``build = "make layout"``): ``plain_miller`` and ``pulldown_on`` (the
       op-amp's output pull-down on in the on state). The bias is not drawn yet, so its faults
       (``startup_open``, ``startup_no_shutdown``) patch its schematic alone; labelling the held nets and a
       start-up bench that fails on a missing node come with the bias's layout.
     - ``[[fault]]`` entries of ``signoff/csa.toml``
     - ``pulldown_on`` caught by ``supply_current`` (532 uA at tt against 300), ``plain_miller`` by
       ``psrr_1mhz`` and ``model_psrr_1mhz`` (24.1 dB against 30), ``startup_open`` by ``startup``,
       ``startup_no_shutdown`` by ``off_current`` (156 uA against 1) (L).

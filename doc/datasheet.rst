=======================================================
bilby-sense: low-side current-sense amplifier datasheet
=======================================================

1. Description
==============

bilby-sense is a bidirectional low-side current-sense amplifier IP for the power-management chip of a buck
converter, on SKY130 (sky130A) at transistor level. It amplifies a shunt voltage of -25 to +25 mV by 20 V/V
around a 0.9 V reference, so its output spans 0.4 to 1.4 V, and drives the 10 pF input of an ADC. It runs from
a 1.62 to 1.98 V supply over -40 to 105 C. Five static pins trim the input offset through a 5-bit current DAC.

The gain is set by a ratio of res_high_po units around a two-stage op-amp: a PMOS-input folded cascode and a
PMOS common-source output stage. The compensation capacitor returns from the output to the source of the NMOS
folding cascode (cascode compensation), so the supply has no path through it to the output and there is no
right-half-plane zero. A constant-gm beta multiplier with a start-up branch biases the op-amp and the DAC. The
IP holds no clocked logic.

The transfer function is

.. code-block:: text

   Vout = Vref + 20 (V(sp) - V(sn))

2. Block diagram
================

The blocks and the nets between them are drawn below. The 50 ohm sources on the left and the 0.9 V source
on the right are the benches' drive, outside the IP.

.. code-block:: text

                          bench side | IP
     Vsp --50R--------------------- sp --[Rin, 1 unit]--+-- inp --[Rf, 20 units]-- ref --50R-- 0.9 V
     Vsn --50R--------------------- sn --[Rin, 1 unit]--+-- inn --[Rf, 20 units]--+
                                                        |                         |
                                        +---------------v-----------------+       |
                                        | csa_core                        |       |
                                        |   csa_opamp: PMOS pair, NMOS    |-------+------ out --- 10 pF
                                        |   fold, PMOS cascode load, lvt  |
                                        |   output stage, Cc out->foldb   |
                  trim4..trim0 -------->|   csa_trimdac: 32 units into    |
                                        |   folda / foldb                 |
                                        +---------------^-----------------+
                                                 ib_amp | ib_dac
                                        csa_bias: beta multiplier, start-up

The core (``csa_opamp`` and ``csa_trimdac``) is drawn in Magic. The bias and the resistor network are
simulated as schematics in every run of this datasheet.

3. Pins
=======

The top level is the subcircuit ``csa`` in ``spice/csa.spice``, with the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Pin
     - Kind
     - Function
   * - ``sp``, ``sn``
     - analog input
     - Shunt terminals, each into one res_high_po unit (28.2 kOhm at least, run S)
   * - ``ref``
     - analog input
     - 0.9 V output reference, reaching the op-amp's input ``inp`` through the network's 20-unit leg
   * - ``out``
     - analog output
     - 0.4 to 1.4 V for -25 to +25 mV, into 10 pF
   * - ``trim4`` .. ``trim0``
     - static digital input
     - Offset trim code, ``trim4`` the MSB; code 16 (10000) is zero correction and a rising code raises ``out``
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V
   * - ``vss``
     - ground
     -

4. Operating conditions
=======================

The part is specified over the conditions below, and every figure of section 5 is taken inside them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply ``vdd``
     - 1.62 to 1.98 V
     - 1.8 V typical
   * - Temperature
     - -40 to 105 C
     - 27 C typical
   * - Shunt voltage V(sp) - V(sn)
     - -25 to +25 mV
     - each terminal driven through 50 ohm
   * - Reference ``ref``
     - 0.9 V
     - driven through 50 ohm in every bench
   * - Load on ``out``
     - 10 pF
     - the ADC input, a fixed capacitor in every bench
   * - Trim pins
     - static, 0 V or ``vdd``
     - never switched while the output is in use

The figures are judged at five corners. ``tt`` is typical process at 1.8 V and 27 C. ``ss_cold`` is slow
process at 1.62 V and -40 C with high resistors and capacitors. ``ff_hot`` is fast process at 1.98 V and
105 C with low resistors and capacitors, and ``ff_hot_lv`` is the same at 1.62 V. ``fs_hot_lv`` is the kit's
fs skew (slow NMOS, fast PMOS) at 1.62 V and 105 C with low resistors and capacitors. Offset figures add 20
fixed-seed mismatch samples at ``tt``.

5. Electrical characteristics
=============================

5.1 Runs
--------

Every figure below names the run that made it, from the table that follows. In runs S and O the core is the
drawn layout extracted by Magic with its wiring capacitance, inside the schematic bias and network; this is
written *extraction* in the tables. signoff's ``values.csv`` writes 'schematic' for these runs as well (an open
item of section 8), so the netlist of each run was read from the cell files of its decks: all 146 decks of run S
and all 30 of run O hold Magic's extraction of the core, and none of the 5 decks of run T does. Figures marked
*model* come from the Verilog-A model (``model/csa.va``), which the bench ``model`` of run S fits at each corner
from block simulations of the transistors (the extracted core in the schematic bias and network) and runs in
the ac bench's circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Run
     - Command, date, commit
     - Netlist
   * - S
     - ``signoff sim signoff/csa.toml gain network loop ac psrr noise supply step startup dac trim model -j 4
       --out build/datasheet/extracted``, 2026-12-25, commit 54ce97f (what ``make datasheet JOBS=4`` runs first)
     - extraction, five corners, 20 samples at tt
   * - T
     - ``signoff sim signoff/csa.toml ac --schematic -j 4 --out build/datasheet/schematic``, 2026-12-25, commit
       54ce97f (what ``make datasheet JOBS=4`` runs second)
     - schematic, five corners
   * - O
     - ``signoff sim signoff/csa.toml dac --samples 0 --at vsh=-0.2,-0.05,-0.03,0.03,0.05,0.2 -j 2
       --out build/datasheet/overdrive``, 2026-12-25, the circuit and benches of commit 1d35090 (the circuit
       is that of run S; the dac bench has since gained its dead-bias guard)
     - extraction, five corners, shunt past its range
   * - X
     - ``make extraction``, 2026-12-25, commit 5f9ef8f (the record *Extraction's effect*)
     - schematic beside extraction
   * - D
     - ``signoff run signoff/csa_core.toml``, 2026-12-25, commit 5f9ef8f
     - drawn core: DRC, LVS, extraction
   * - E
     - ``signoff run signoff/csa_schematic.toml``, 2026-12-25, commit 5f9ef8f
     - schematic
   * - M
     - ``make montecarlo``, 2026-12-25, commit 5f9ef8f with uncommitted changes, as the record of the trim search
       over 200 samples gives it
     - extraction, 200 samples at tt

Runs X, D and E are the README's runs, and M is that of the README's Monte Carlo record. Run S gave the same
worst figure, at the same corner, as the README's run C for every row that both hold. Run X's benches predate
the start-up at the trim ends and the noise at three codes.

5.2 Specified rows
------------------

The table gives, for each row of the specification, its limit, the typical figure at ``tt``, the worst figure
over the five corners with the corner where it falls, and the worst figure of the same row with the core as a
schematic. Gain is taken over -25 to +25 mV with sn at 0 V, and PSRR at trim codes 0, 16 and 31.

.. list-table::
   :header-rows: 1
   :widths: 22 12 13 21 16 16

   * - Row
     - Limit
     - Typical (tt), extraction, run S
     - Worst, extraction, run S (corner)
     - Worst, schematic (run)
     - Met
   * - Gain error, -25 to +25 mV
     - at most 1.5 %
     - 0.20 % (19.959 V/V)
     - 0.46 % (fs_hot_lv)
     - 0.48 % (X)
     - yes
   * - Trimmed offset at 27 C, 20 samples
     - at most 400 uV
     - 
     - 278 uV (tt, sample 8)
     - 311 uV (X)
     - yes
   * - Offset drift from 27 C, at -40 and 105 C, 20 samples
     - at most 1500 uV
     - 
     - 245 uV (tt, -40 C, sample 14)
     - 401 uV (X)
     - yes
   * - PSRR at 1 MHz, input-referred
     - at least 30 dB
     - 43.4 / 45.8 / 48.4 dB at codes 0 / 16 / 31
     - 34.3 dB (fs_hot_lv, code 0)
     - 35.8 dB (X)
     - yes
   * - Loop phase margin, 10 pF
     - at least 60 deg
     - 79.2 deg at 685 kHz
     - 76.2 deg (fs_hot_lv)
     - 76.3 deg (X)
     - yes
   * - Closed-loop -3 dB bandwidth
     - at least 400 kHz
     - 864 kHz
     - 654 kHz (ss_cold)
     - 688 kHz (T, ss_cold)
     - yes
   * - Supply current, zero input
     - at most 300 uA at tt
     - 108 uA
     - tt only
     - 108 uA (X)
     - yes
   * - Input resistance, smaller of the two
     - at least 25 kOhm
     - 31.6 kOhm
     - 28.2 kOhm (fs_hot_lv)
     - 28.2 kOhm (X)
     - yes
   * - Settled output error, -15 to +15 mV step after power-up
     - at most 15 mV
     - 0.87 mV
     - 5.34 mV (fs_hot_lv)
     - 5.23 mV (X)
     - yes
   * - Start-up from the zero-current bias state, codes 0, 16 and 31
     - at most 50 us
     - 16.2 us
     - 19.05 us (ss_cold, code 0)
     - 2.33 us (X, code 16 alone)
     - yes
   * - DAC step, smallest and largest over 31 transitions
     - 540 to 700 uV
     - 616 / 619 uV
     - 600 uV (ss_cold) / 676 uV (fs_hot_lv)
     - 597 / 684 uV (X)
     - yes
   * - DAC step, 20 mismatch samples at tt
     - 540 to 700 uV, monotonic
     - 
     - 574 uV (sample 2) / 678 uV (sample 19), every sample monotonic
     - 571 / 684 uV (X)
     - yes
   * - DAC monotonic, every corner
     - every step positive
     - yes
     - yes at every corner
     - yes (X)
     - yes
   * - DAC range from code 16, up / down
     - at least 8100 / 8600 uV
     - 9256 / 9872 uV
     - 9028 / 9629 uV (ss_cold)
     - 8976 / 9573 uV (X)
     - yes
   * - Model's closed-loop bandwidth against the transistors
     - at most 10 %
     - 0.44 % (model 860 kHz, extraction 863 kHz)
     - 0.55 % (fs_hot_lv)
     - 
     - yes
   * - Model's PSRR at 1 MHz, code 16 (project row)
     - at least 30 dB
     - 45.8 dB (model)
     - 35.2 dB (fs_hot_lv, model)
     - 
     - yes
   * - Drawn core: DRC errors, LVS
     - zero, match
     - 
     - zero errors, LVS match (D)
     - 
     - yes

5.3 Reported, stretch and budget rows
-------------------------------------

The rows below gate nothing. They are printed by the same runs and are given here with their limits where
they have one.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 24 12

   * - Row
     - Limit
     - Typical (tt), run S
     - Worst, run S (corner)
     - Met
   * - Offset before trim, code 16, sigma of 20 samples
     - reported
     - 1409 uV
     - tt only; 1244 uV over 200 samples (run M)
     - reported
   * - Overshoot after the -15 to +15 mV step
     - reported
     - 0 %
     - 0 % at every corner
     - reported
   * - PSRR at 1 MHz, stretch
     - at least 40 dB
     - 45.8 dB (code 16)
     - 35.2 dB (fs_hot_lv, code 16)
     - no
   * - Input-referred noise at 10 kHz, ``.noise``, worst of codes 0, 16 and 31
     - at most 50 nV/rtHz
     - 58.1 nV/rtHz
     - 58.1 nV/rtHz (ff_hot_lv, code 0)
     - no
   * - Loop gain margin (plan's budget)
     - at least 10 dB
     - 18.0 dB
     - 16.7 dB (fs_hot_lv)
     - yes
   * - Op-amp headroom (plan's budget), schematic only
     - at least 50 mV
     - 
     - -28.0 mV (fs_hot_lv, run E)
     - no

5.4 Other figures
-----------------

The benches print more than their rows hold. These figures come from the same runs and carry no limit.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Figure
     - Typical (tt)
     - Range over the five corners, run S unless named
   * - Gain, -25 to +25 mV, the gain bench's ``gain_vv``
     - 19.959 V/V
     - 19.908 (fs_hot_lv) to 19.965 V/V (ss_cold)
   * - Output at zero shunt, code 16
     - 0.8997 V
     - 0.8959 (fs_hot_lv) to 0.8999 V (ss_cold)
   * - Loop gain at 100 Hz
     - 66.7 dB
     - 51.9 (fs_hot_lv) to 68.9 dB (ss_cold)
   * - Loop crossover frequency
     - 685 kHz
     - 541 (ss_cold) to 904 kHz (ff_hot)
   * - Closed-loop gain at 100 Hz
     - 26.00 dB
     - 25.98 to 26.01 dB, no peaking at any corner
   * - Settling after the step's edge to 1 mV of the final level (``doc/plots.py``)
     - 1210 ns
     - 843 (fs_hot_lv) to 1596 ns (ss_cold)
   * - Feedback resistor Rf, each leg
     - 632 kOhm
     - 564 (fs_hot_lv) to 688 kOhm (ss_cold)
   * - Trimmed offset with the 27 C code held, magnitude, 20 samples
     - 278 uV at 27 C
     - 334 uV at -40 C, 379 uV at 105 C (the trim bench's printed range at tt)
   * - Output with the shunt past its range (section 7.2)
     - 
     - at -200 mV 0.4 to 3.2 mV above ground, at +200 mV 2.2 to 5.2 mV below ``vdd`` (run O)

6. Typical curves
=================

The curves are drawn by ``doc/plots.py`` from the curve files that the benches write into their run folders
(``curve_ac.txt``, ``curve_psrr.txt``, ``curve_loop.txt``, ``curve_step.txt`` and ``curve_dac.txt``, one point a
line). The PSRR deck runs once per trim code, so each code's run folder (``CORNER_code_N``) holds its own
``curve_psrr.txt``. Before it draws a curve, the script reads from it the figure that its own run printed
(bandwidth, phase margin, PSRR at 1 MHz, settled error, DAC range and steps) and stops if the two disagree.
``make datasheet`` runs S and T and the script; each picture names its run folder, corners, netlist and commit
in small print. The curves below come from runs S and T on commit 54ce97f.

.. figure:: closed_loop.png

   Closed-loop gain from the shunt to ``out`` with 10 pF: extraction at every corner (run S), the schematic
   at tt (run T) and the Verilog-A model fitted at tt (model, run S). The model's -3 dB point lies within
   0.44 % of the extraction's at tt; above it the model falls faster than the extraction.

.. figure:: psrr.png

   Input-referred PSRR against frequency at trim codes 0, 16 and 31, every corner, extraction (run S). Code 0
   gives the lowest figure at 1 MHz at every corner, and ``fs_hot_lv`` the lowest of all.

.. figure:: loop_gain.png

   Loop gain and phase of the gain-of-20 loop with 10 pF, by Tian's double injection at the output, every
   corner, extraction (run S).

.. figure:: step.png

   Power-up with the supply ramped from 0 V in 10 us at a shunt of -15 mV, then a step to +15 mV at 60 us with
   10 ns edges, every corner, extraction (run S). The right-hand plot enlarges the step and gives each corner's
   time to within 1 mV of its final level.

.. figure:: dac.png

   Input-referred offset and step of the trim DAC against code at zero shunt, every corner and the 20 mismatch
   samples at tt in grey, extraction (run S).

.. figure:: offset_histogram.png

   Offset before trim and after the trim search at 27 C over 200 mismatch samples at tt, extraction (run M,
   drawn by ``records/histogram.py``).

.. figure:: csa_core_layout.png

   The drawn core, 233.1 x 246.8 um: the op-amp above, the trim DAC below (``make doc/csa_core_layout.png``,
   drawn by ``doc/layout_png.py`` from the layout that ``make layout`` builds).

7. Application notes
====================

7.1 Sampling the output with an ADC
------------------------------------

The output is referred to ``ref``, so any error of the 0.9 V reference appears one to one at ``out``. The
ADC should take the same 0.9 V as its mid-scale, or convert ``out`` against ``ref`` differentially, so that
this error cancels. The reference reaches ``inp`` through Rf and then ``sp`` through Rin, so it draws a DC
current of about 0.9 V / (Rf + Rin): 1.36 uA at tt from Rf = 632 kOhm and Rin = 31.6 kOhm (run S, network
bench). Every bench drives ``ref`` through 50 ohm.

Every figure of this datasheet is taken with a fixed 10 pF on ``out``. A sampling ADC also draws a charge
from ``out`` at each sample, which no bench simulates. After a shunt step of 30 mV (0.6 V at ``out``, 10 ns
edges) the output comes within 1 mV of its final level 843 to 1596 ns after the edge, the slowest at
``ss_cold``, with no overshoot at any corner (run S). A sample taken at least 1.6 us after a step of the shunt
current of that size is therefore settled to 1 mV; other step sizes were not simulated. The closed-loop
bandwidth is 654 kHz at least (run S), and shunt ripple above it reaches the ADC attenuated as the closed-loop
curve of section 6 shows, up to 100 MHz where the curve ends.

The output's settled level carries the error of the function row, 0.87 mV at tt and 5.34 mV at ``fs_hot_lv``
(run S, no mismatch, trim code 16), on top of any offset left by the trim.

7.2 Shunt voltage past its range
--------------------------------

Run O holds the shunt at -200, -50, -30, +30, +50 and +200 mV at code 16 and reads the output at its DC
operating point, as ``ref`` plus 20 times the dac bench's ``dac_mid_uv``, with ``ref`` taken as 0.9 V (its 50
ohm source drops about 70 uV). The bench's DAC rows fail in that run, because the output reaches a rail at
some or all codes; run O is not a sign-off. At +-30 mV the output stays
within 8.1 mV of 0.9 V +- 0.6 V at every corner. At -50 and -200 mV the output falls to 0.1 to 18.9 mV above
ground, the highest at ``fs_hot_lv`` and -50 mV. At +50 mV and +200 mV it stops 2.2 to 7.8 mV below ``vdd`` at
the 1.62 V corners and 3.7 and 2.9 mV below ``vdd`` at tt; at ``ff_hot`` (1.98 V) +50 mV still gives 1.894 V
and +200 mV stops 4.0 mV below ``vdd``.

The time that the output takes to return into range once the shunt comes back within +-25 mV is not yet
measured: no bench steps the shunt out of its range and back. The current drawn by ``sp`` and ``sn`` while the
loop is held at a rail is not yet measured either. Each terminal sees one res_high_po unit of 28.2 kOhm at
least (run S) before the op-amp's input; how far ``inp`` and ``inn`` move from their working level near 43 mV
once the loop has lost control was not simulated.

7.3 Power-up and trim
---------------------

During the supply ramp the output is not valid: the step curve of section 6 shows it leaving the 0.4 to 1.4 V
range before it settles at 0.6 V, and the ADC should discard samples until the supply is up and the output has
settled. No figure of the power-up time from 0 V is measured; the settled level at 50 to 60 us is within the
function row at every corner (run S). With the supply already present, the bias leaves its zero-current state
and the output enters 15 mV of its level within 19.05 us at every corner and trim code (run S, start-up row,
slowest at code 0 and ``ss_cold``, where the DAC's gate line, about 14 pF, slews from vdd).

The trim pins are static. The trim search (``make trim``, and the ``trim`` bench in runs S and M) measures the
27 C offset and picks the code; one code moves the input-referred offset by 600 to 676 uV over the corners
(run S), and the range from code 16 is at least +9.03 / -9.63 mV (``ss_cold``, run S). Over 200 samples the
search left at most 305 uV at 27 C and trimmed no sample to an end code (run M).

8. Open items
=============

The items below are open in ``signoff/pending`` and are printed by CI. They bear on this datasheet as
follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Op-amp headroom budget (schematic)
     - Missed: -28.0 mV at ``fs_hot_lv`` and 48.8 mV at ``ff_hot_lv`` against 50 mV (run E), three recorded
       attempts, none kept.
   * - PSRR at 1 MHz, 40 dB stretch
     - Missed at ``fs_hot_lv``: 35.2 dB (run S); met at the other corners.
   * - Noise at 10 kHz, 50 nV/rtHz stretch
     - Missed: 57.1 to 58.1 nV/rtHz over the corners, worst at code 0 (run S).
   * - Pre-trim offset budget and open-loop gain budget
     - The pre-trim sigma is 1409 uV against the plan's 1.0 mV (run S); no bench reads the open-loop gain at the
       output's ends.
   * - Sizing sheet's expected misses
     - The damping seen from the inputs and the rising slew rate differ from ngspice (listed misses of the
       sizing tests).
   * - Netlist label of ``signoff``
     - ``values.csv`` writes 'schematic' for a run with the extracted core; the records and ``doc/plots.py`` read
       the decks' cell files instead.

Beyond that list, two behaviours of section 7.2 are not yet measured: the recovery from a shunt voltage past
its range, and the input current while the output is held at a rail.

=======================================================
bilby-sense: low-side current-sense amplifier datasheet
=======================================================

1. Description
==============

bilby-sense is a bidirectional low-side current-sense amplifier IP for the power-management chip of a buck
converter, on SKY130 (sky130A) at transistor level. It amplifies a shunt voltage of -25 to +25 mV by 20 V/V
around a 0.9 V reference, so its output spans 0.4 to 1.4 V, and drives the 10 pF input of an ADC. It runs from
a 1.62 to 1.98 V supply over -40 to 105 C. Five static pins trim the input offset through a 5-bit current DAC.

The gain is set by a ratio of res_high_po units around a two-stage op-amp: a PMOS-input folded cascode with a
simple low-Vt PMOS mirror load, and a low-Vt PMOS common-source output stage. The compensation capacitor
returns from the output to the source of the NMOS folding cascode (cascode compensation), so the supply has no
path through it to the output and there is no right-half-plane zero. A constant-gm beta multiplier with a
start-up branch biases the op-amp and the DAC. The IP holds no clocked logic.

A static enable pin ``en`` shuts the amplifier down. With ``en`` low every branch of the bias stops, the
op-amp's gate lines are lifted to ``vdd`` and its output is pulled to ``vss``, and every unit of the DAC is
switched off; the supply then draws leakage only. The DAC's gate line is left at the level that it held, so a
wake-up after a short sleep does not wait for it.

The transfer function is

.. code-block:: text

   Vout = Vref + 20 (V(sp) - V(sn))        with en high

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
                                        |   fold, lvt mirror load, lvt    |
                                        |   output stage, Cc out->foldb;  |
             en ---+------------------->|   en low: ib and x to vdd, out  |
                   |                    |   pulled to vss                 |
                   |   trim4..trim0 --->|   csa_trimdac: 32 units into    |
                   |                    |   folda / foldb; en low: every  |
                   |                    |   unit's switches open          |
                   |                    +---------------^-----------------+
                   |                             ib_amp | ib_dac
                   +------------------> csa_bias: beta multiplier, start-up;
                                        en low: lines to the rails, start-up cut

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
     - 0.4 to 1.4 V for -25 to +25 mV, into 10 pF; held at ``vss`` while ``en`` is low
   * - ``trim4`` .. ``trim0``
     - static digital input
     - Offset trim code, ``trim4`` the MSB; code 16 (10000) is zero correction and a rising code raises ``out``;
       each pin's line carries a kit antenna diode (diode_pw2nd_05v5) to ``vss``
   * - ``en``
     - static digital input
     - Enable: ``vdd`` runs the amplifier, 0 V shuts it down and holds ``out`` at ``vss``; levels between the
       rails draw extra supply current and move the offset (section 7.4); the switching point lies at 44.9 to
       56.3 % of ``vdd`` (0.77 to 0.91 V) over the corners (run S, section 5.6); the line carries a kit
       antenna diode (diode_pw2nd_05v5) to ``vss``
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
   * - ``en``
     - 0 V or ``vdd``
     - the output is valid only once it has settled after ``en`` rises (section 7.4)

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
written *extraction* in the tables. signoff's ``table.md`` and ``values.csv`` write 'schematic' for these runs
too: it labels a row so when any cell of its bench has no layout, and ``csa_bias`` and ``csa_network`` have
none, as the run's closing line says ("Schematic of csa_bias, csa_network"). The netlist of each run was
therefore read from the cell files of its decks: all 166 decks of run S and all 30 of run O hold Magic's
extraction of the core, and none of the 5 decks of run T does. Figures marked *model* come from the Verilog-A
model (``model/csa.va``), which the benches ``model`` and ``model_time`` of run S fit at each corner from block
simulations of the transistors (the extracted core in the schematic bias and network) and run in the same
circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Run
     - Command, date, commit
     - Netlist
   * - S
     - ``signoff sim signoff/csa.toml gain network loop ac psrr noise supply step startup dac trim openloop
       shutdown wakeup model model_time -j 3 --out build/datasheet/extracted``, 2026-12-26, commit 06bcf62 in
       a clean clone (what ``make datasheet JOBS=3`` runs first)
     - extraction, five corners, 20 samples at tt
   * - T
     - ``signoff sim signoff/csa.toml ac --schematic -j 3 --out build/datasheet/schematic``, 2026-12-26, commit
       06bcf62 in the same clone (what ``make datasheet JOBS=3`` runs second)
     - schematic, five corners
   * - O
     - ``signoff sim signoff/csa.toml dac --samples 0 --at vsh=-0.2,-0.05,-0.03,0.03,0.05,0.2 -j 2
       --out build/datasheet/overdrive``, 2026-12-26, commit 06bcf62 in another clean clone with the layout
       built
     - extraction, five corners, shunt past its range
   * - X
     - The record *Extraction's effect*, 2026-12-26, commit 06bcf62: ``signoff sim signoff/csa.toml`` with every
       bench, ``model`` and ``model_time``, ``--schematic -j 3``, in a clean clone, beside the figures of
       ``signoff run signoff/csa.toml`` (the README's run C) on the same commit
     - schematic beside extraction
   * - D
     - ``signoff run signoff/csa_core.toml``, 2026-12-26, commit 06bcf62, SIGNOFF PASS
     - drawn core: DRC, LVS, extraction
   * - E
     - ``signoff run signoff/csa_schematic.toml``, 2026-12-26, commit 06bcf62, SIGNOFF PASS
     - schematic
   * - M
     - the steps of ``make montecarlo`` (``signoff sim signoff/csa.toml trim --corner tt --samples 200 -j 3``
       and ``records/montecarlo.py``, compared against run C's 20 samples), 2026-12-26, commit 06bcf62 in a
       clean clone (the record *Offset and trim over mismatch*)
     - extraction, 200 samples at tt

Runs X, D and E are the README's runs, and M is that of the README's Monte Carlo record. Run S's
``values.csv`` is the same, line for line, as that of the README's run C (``signoff run signoff/csa.toml``,
SIGNOFF PASS, on the same commit), so every worst figure below is also run C's. Run M is the only run here on
an older tree: its circuit has no shutdown devices, and it has not been repeated on commit 06bcf62.

5.2 Specified rows
------------------

The table gives, for each row of the specification and the model's project rows, its limit, the typical figure
at ``tt``, the worst figure over the five corners with the corner where it falls, and the worst figure of the
same row with the core as a schematic. Gain is taken over -25 to +25 mV, and PSRR at trim codes 0, 16 and 31.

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
     - 0.18 % (19.965 V/V)
     - 0.31 % (fs_hot_lv)
     - 0.33 % (X)
     - yes
   * - Trimmed offset at 27 C, 20 samples
     - at most 400 uV
     - 
     - 297 uV (tt, sample 9)
     - 293 uV (X)
     - yes
   * - Offset drift from 27 C, at -40 and 105 C, 20 samples
     - at most 1500 uV
     - 
     - 102 uV (tt, -40 C, sample 20)
     - 103 uV (X)
     - yes
   * - PSRR at 1 MHz, input-referred
     - at least 30 dB
     - 49.2 / 51.2 / 52.7 dB at codes 0 / 16 / 31
     - 43.8 dB (fs_hot_lv, code 0)
     - 43.8 dB (X)
     - yes
   * - Loop phase margin, 10 pF
     - at least 60 deg
     - 72.7 deg at 538 kHz
     - 67.4 deg (fs_hot_lv)
     - 67.6 deg (X)
     - yes
   * - Closed-loop -3 dB bandwidth
     - at least 400 kHz
     - 771 kHz
     - 569 kHz (ss_cold)
     - 595 kHz (T and X, ss_cold)
     - yes
   * - Supply current, zero input
     - at most 300 uA at tt
     - 107 uA
     - tt only
     - 107 uA (X)
     - yes
   * - Input resistance, smaller of the two
     - at least 25 kOhm
     - 31.6 kOhm
     - 28.2 kOhm (fs_hot_lv)
     - 28.2 kOhm (X)
     - yes
   * - Settled output error, -15 to +15 mV step after power-up
     - at most 15 mV
     - 0.78 mV
     - 2.69 mV (fs_hot_lv)
     - 3.04 mV (X)
     - yes
   * - Start-up from the zero-current bias state, codes 0, 16 and 31
     - at most 50 us
     - 16.6 us
     - 19.78 us (ss_cold, code 0)
     - 17.64 us (X, ss_cold)
     - yes
   * - DAC step, smallest and largest over 31 transitions
     - 540 to 700 uV
     - 606 / 609 uV
     - 591 uV (ss_cold) / 660 uV (fs_hot_lv)
     - 588 / 668 uV (X)
     - yes
   * - DAC step, 20 mismatch samples at tt
     - 540 to 700 uV, monotonic
     - 
     - 548.9 uV (sample 3) / 673.3 uV (sample 14), every sample monotonic
     - 557.8 / 669.4 uV (X)
     - yes
   * - DAC monotonic, every corner
     - every step positive
     - yes
     - yes at every corner
     - yes (X)
     - yes
   * - DAC range from code 16, up / down
     - at least 8100 / 8600 uV
     - 9110 / 9716 uV
     - 8889 / 9480 uV (ss_cold)
     - 8838 / 9426 uV (X)
     - yes
   * - Model's closed-loop bandwidth against the transistors
     - at most 10 %
     - 0.13 % (model 771.3 kHz, extraction 770.3 kHz)
     - 1.05 % (fs_hot_lv)
     - 0.81 % (X, model fitted to the schematic)
     - yes
   * - Model's PSRR at 1 MHz, code 16 (project row)
     - at least 30 dB
     - 51.2 dB (model)
     - 45.5 dB (fs_hot_lv, model)
     - 45.4 dB (X, model fitted to the schematic)
     - yes
   * - Model's PSRR error at 100 kHz and 3 MHz, the larger, code 16 (project row)
     - at most 3 dB
     - 0.12 dB (model against extraction)
     - 0.12 dB (tt)
     - 0.08 dB (X, tt)
     - yes
   * - Model's settling time over the transistors', largest of power-up, step and both overdrive edges
       (project row)
     - at most 2
     - 1.21 (after the step)
     - 1.33 (ss_cold, after the step)
     - 1.32 (X, ss_cold)
     - yes
   * - Drawn core: DRC errors, LVS
     - zero, match
     - 
     - no violation; 346 devices and 13 ports match (D)
     - 
     - yes

5.3 Margin rows
---------------

The project holds margin rows of its own beside the specification's, binding in sign-off: the plan's headroom
budget in ``signoff/csa_schematic.toml``, and in ``signoff/csa.toml`` the op-amp's open-loop gain, the
untrimmed offset, PSRR and noise at three codes, the phase margin, and the supply current and start-up at tt.
The open-loop gain is the op-amp's, with the network and 10 pF, at out = 0.9 V (mid) and at out = 0.4 and
1.4 V (ends, the lower of the two).

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 20 16 12

   * - Row
     - Limit
     - Typical (tt), extraction, run S
     - Worst, extraction, run S (corner)
     - Worst, schematic (run)
     - Met
   * - Op-amp headroom (plan's budget): smallest Vds - Vdsat over the devices whose saturation a row rests on,
       out at 0.4 and 1.4 V
     - at least 50 mV
     - 
     - schematic only
     - 58.8 mV (E, fs_hot_lv, M7)
     - yes
   * - Open-loop gain, mid
     - at least 80 dB
     - 101.1 dB
     - 85.3 dB (fs_hot_lv)
     - 84.5 dB (X)
     - yes
   * - Open-loop gain, ends
     - at least 70 dB
     - 99.4 dB (out at 0.4 V)
     - 75.3 dB (fs_hot_lv, out at 1.4 V)
     - 74.3 dB (X)
     - yes
   * - Untrimmed offset at code 16, no mismatch, signed
     - -300 to 300 uV
     - 15.9 uV
     - 93.3 uV (fs_hot_lv)
     - 109.2 uV (X)
     - yes
   * - PSRR at 1 MHz, codes 0, 16 and 31
     - at least 40 dB
     - 49.2 dB (code 0)
     - 43.8 dB (fs_hot_lv, code 0)
     - 43.8 dB (X)
     - yes
   * - Input-referred noise at 10 kHz, worst of codes 0, 16 and 31
     - at most 50 nV/rtHz
     - 46.9 nV/rtHz (code 0)
     - 48.2 nV/rtHz (ff_hot_lv, code 0)
     - 48.3 nV/rtHz (X)
     - yes
   * - Loop phase margin, 10 pF
     - at least 65 deg
     - 72.7 deg
     - 67.4 deg (fs_hot_lv)
     - 67.6 deg (X)
     - yes
   * - Supply current, zero input, tt
     - at most 150 uA
     - 107 uA
     - tt only
     - 107 uA (X)
     - yes
   * - Start-up, codes 0, 16 and 31, tt
     - at most 20 us
     - 16.6 us (code 0)
     - tt only
     - 14.9 us (X)
     - yes

5.4 Reported and stretch rows
-----------------------------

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
     - 535 uV
     - tt only; 702 uV over 200 samples (run M)
     - reported
   * - Overshoot after the -15 to +15 mV step
     - reported
     - 0.70 %
     - 3.44 % (fs_hot_lv)
     - reported
   * - PSRR at 1 MHz, stretch, code 16
     - at least 40 dB
     - 51.2 dB
     - 45.5 dB (fs_hot_lv)
     - yes
   * - Input-referred noise at 10 kHz, ``.noise``, stretch, worst of codes 0, 16 and 31
     - at most 50 nV/rtHz
     - 46.9 nV/rtHz
     - 48.2 nV/rtHz (ff_hot_lv, code 0)
     - yes
   * - Loop gain margin (plan's budget)
     - at least 10 dB
     - 21.0 dB
     - 20.5 dB (fs_hot_lv)
     - yes

5.5 Other figures
-----------------

The benches print more than their rows hold. These figures come from the same runs and carry no limit.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - Figure
     - Typical (tt)
     - Range over the five corners, run S unless named
   * - Gain, -25 to +25 mV, the gain bench's ``gain_vv``
     - 19.965 V/V
     - 19.938 (fs_hot_lv) to 19.967 V/V (ss_cold)
   * - Output at zero shunt, code 16
     - 0.90025 V
     - 0.9001 (ss_cold) to 0.9018 V (fs_hot_lv)
   * - Loop gain at 100 Hz
     - 71.8 dB
     - 58.8 (fs_hot_lv) to 71.8 dB (tt)
   * - Loop crossover frequency
     - 538 kHz
     - 430 (ss_cold) to 702 kHz (ff_hot)
   * - Closed-loop gain at 100 Hz
     - 26.005 dB
     - 25.996 to 26.006 dB, no peaking at any corner
   * - Settling after the rising step's edge to 1 mV of the final level (``doc/plots.py``)
     - 1438 ns
     - 1156 (ff_hot) to 1438 ns (tt)
   * - Feedback resistor Rf, each leg
     - 632 kOhm
     - 564 (fs_hot_lv) to 688 kOhm (ss_cold)
   * - Trimmed offset with the 27 C code held, magnitude, 20 samples
     - 297 uV at 27 C
     - 332 uV at -40 C, 344 uV at 105 C (the largest of the trim bench's 20 samples at each temperature, tt)
   * - Output with the shunt past its range (section 7.2)
     - 
     - at -200 mV 0.4 to 3.3 mV above ground, at +200 mV 2.1 to 5.1 mV below ``vdd`` (run O)

5.6 Shutdown
------------

The shutdown pin's rows are the project's own, in ``signoff/csa.toml``, from the plan's budgets for the
shutdown mode. They are judged with the extracted core at the five corners like every other row; the table
gives each row's figures from run S and the schematic's worst from run X.

.. list-table::
   :header-rows: 1
   :widths: 26 14 16 20 14 10

   * - Row
     - Limit
     - Typical (tt), extraction, run S
     - Worst, extraction, run S (corner)
     - Worst, schematic (run)
     - Met
   * - Supply current with ``en`` low, every trim code, shunt -25 to +25 mV
     - at most 1 uA at tt; at most 5 uA at every corner
     - 0.0098 uA
     - 1.43 uA (fs_hot_lv)
     - 0.0096 uA at tt, 1.42 uA (X, fs_hot_lv)
     - yes
   * - ``out`` with ``en`` low, magnitude
     - at most 20 mV
     - 0.021 mV
     - 2.26 mV (fs_hot_lv)
     - 2.24 mV (X)
     - yes
   * - Current drawn by the op-amp's input from the network with ``en`` low, magnitude
     - at most 10 nA
     - 0.18 nA
     - 0.23 nA (ff_hot_lv)
     - 0.30 nA (X)
     - yes
   * - ``en``'s switching point, rising, in % of ``vdd``
     - 30 to 70 %
     - 46.0 %
     - 56.3 % (fs_hot_lv); 44.9 % at ff_hot the lowest
     - 56.3 % (X)
     - yes
   * - Wake-up: ``out`` within 15 mV after ``en`` rises, warm and cold, codes 0, 16 and 31
     - at most 20 us at tt; at most 50 us at every corner
     - 16.9 us
     - 20.3 us (ss_cold, cold, code 0)
     - 15.5 us at tt, 18.4 us (X, ss_cold)
     - yes
   * - Wake-up with ``en`` rising during the supply ramp, from the ramp's end, codes 0, 16 and 31
     - at most 50 us
     - 14.4 us
     - 18.8 us (ss_cold, code 0)
     - 16.9 us (X, ss_cold)
     - yes

The bench ``shutdown`` reads the supply current, ``out`` and the input current after three ways into the off
state, each where it has settled: A, the supply ramped with ``en`` high and ``en`` falling at 40 us, read from
100 to 120 us, at codes 0, 16 and 31 and shunt voltages of -25, 0 and +25 mV; B, the same ramp with ``en`` low
throughout, at the three codes and zero shunt; C, every one of the 32 codes at the three shunt voltages, from
operating points with ``en`` low. Case A counts only if the circuit drew at least 20 uA before ``en`` fell, and
it did at every corner. The off current is the largest of the three, each given below by corner. The input
current is the current into the network's positive side that leaves neither by ``sp`` nor by ``ref``. The
switching point is taken on a 20 us ramp of ``en`` at code 16, where the bias's enable inverter crosses
``vdd``/2.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12 14

   * - Corner (run S)
     - Off current, nA
     - A: on, then off, nA
     - B: powered up off, nA
     - C: every code, nA
     - ``out`` off, mV
     - Input current, nA
     - ``en`` switching point
   * - tt
     - 9.84
     - 9.84
     - 1.18
     - 1.08
     - 0.021
     - 0.175
     - 46.0 %, 0.828 V
   * - ss_cold
     - 7.28
     - 7.28
     - 0.26
     - 0.19
     - 0.016
     - 0.143
     - 47.6 %, 0.771 V
   * - ff_hot
     - 545.5
     - 545.5
     - 534.7
     - 534.4
     - 0.626
     - 0.228
     - 44.9 %, 0.889 V
   * - ff_hot_lv
     - 492.2
     - 492.2
     - 481.2
     - 481.0
     - 0.691
     - 0.229
     - 47.8 %, 0.774 V
   * - fs_hot_lv
     - 1434.2
     - 1434.2
     - 1422.1
     - 1422.0
     - 2.264
     - 0.229
     - 56.3 %, 0.912 V

At every corner the circuit switched off after running (case A) draws the most. At the hot corners the three
ways lie within 2.5 % of each other and leakage sets the figure; at ``tt`` and ``ss_cold`` case A stays 8 to
38 times above the other two 60 to 80 us after ``en`` fell, and the bench does not follow it further. The off current
does not include the reference's: the network still passes 1.23 to 1.54 uA from ``ref`` to the shunt's drive
with ``en`` low (run S, the shutdown bench's current in the ``ref`` and ``sp`` sources, which agree), about
0.9 V / (Rf + Rin).

The bench ``wakeup`` ramps the supply from 0 V in 10 us and times ``out`` from ``en``'s edge to its last exit
from 15 mV of its settled level (taken at 130 us), in three cases a code: warm (``en`` low from 30 to 50 us,
after the amplifier has run, so the DAC's gate line has kept its level), cold (``en`` low from power-up and
high at 50 us, so the gate line rose with ``vdd``) and in the ramp (``en`` rising at 5 us, timed from the
ramp's end at 10 us; a case already inside its band at the ramp's end reads 0). The bench prints the worst of
each case and of each code; the table gives every case as warm / cold / ramp in us, taken from the same run's
log as the bench takes them (the last exit from the band less the edge's time), and its worst figures are
those printed.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner (run S)
     - Code 0: warm / cold / ramp
     - Code 16: warm / cold / ramp
     - Code 31: warm / cold / ramp
   * - tt
     - 6.56 / 16.84 / 14.41
     - 3.41 / 3.61 / 1.02
     - 6.47 / 16.89 / 14.37
   * - ss_cold
     - 7.78 / 20.25 / 18.83
     - 4.68 / 4.71 / 3.44
     - 7.83 / 20.20 / 18.62
   * - ff_hot
     - 5.74 / 13.97 / 10.64
     - 2.93 / 2.76 / 0
     - 5.62 / 13.93 / 10.54
   * - ff_hot_lv
     - 6.11 / 14.46 / 12.04
     - 2.50 / 2.61 / 0.14
     - 6.26 / 14.42 / 11.99
   * - fs_hot_lv
     - 6.57 / 14.04 / 11.45
     - 2.91 / 2.77 / 0.23
     - 6.22 / 14.11 / 11.40

The cold case is the slow one, at codes 0 and 31: there the gate line of the DAC, charged to ``vdd`` with the
supply, slews down on the small sink of the bias before the units carry their current, as in the start-up row
(16.6 us at tt, 19.8 us at ``ss_cold``, code 0). At code 16 the correction of the DAC is close to zero, so the
output reaches its level without waiting for the line, warm or cold. The warm case, after 20 us off, takes
7.8 us at most.

5.7 Model accuracy
------------------

The Verilog-A model is fitted at each corner by the benches ``model`` and ``model_time`` of run S, and the
table compares it with the extracted core where it was not fitted: the supply rejection at 100 kHz and 3 MHz,
which the supply fit keeps 0.06 decade clear of, the closed-loop bandwidth, which follows from the fitted loop,
and the settling times (from power-up, after the -15 to +15 mV step, and after each edge of a -60 to +60 to
-60 mV overdrive), as the model's over the transistors'. Only the warm wake-up at code 16 is fitted (through the
model's lag), and it is given last. The errors are the model's less the transistors'. The run of ``make
model-records`` on the same commit (``model/README.md``, section 3) gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 20 20 16

   * - Corner (run S)
     - Bandwidth error
     - PSRR at 100 kHz, dB: model / transistors / error
     - PSRR at 3 MHz, dB: model / transistors / error
     - Settling ratio: power-up / step / overdrive rising / falling
     - Warm wake-up, us: model / transistors
   * - tt
     - 0.13 %
     - 68.21 / 68.33 / -0.12
     - 53.15 / 53.17 / -0.02
     - 0.53 / 1.21 / 0.97 / 0.94
     - 3.40 / 3.35
   * - ss_cold
     - 0.28 %
     - 67.80 / 67.89 / -0.10
     - 51.96 / 51.97 / -0.02
     - 0.49 / 1.33 / 0.93 / 0.89
     - 4.22 / 4.12
   * - ff_hot
     - 0.88 %
     - 68.41 / 68.52 / -0.11
     - 53.45 / 53.47 / -0.01
     - 0.61 / 0.68 / 0.97 / 0.96
     - 2.87 / 2.85
   * - ff_hot_lv
     - 0.94 %
     - 65.54 / 65.61 / -0.07
     - 53.86 / 53.87 / -0.01
     - 0.55 / 0.70 / 1.05 / 0.93
     - 2.57 / 2.57
   * - fs_hot_lv
     - 1.05 %
     - 63.51 / 63.55 / -0.04
     - 54.78 / 54.79 / -0.00
     - 0.56 / 0.66 / 1.06 / 0.92
     - 2.69 / 2.67

The model cannot show what it does not carry (``model/README.md``, section 4). It has no bias start-up, so it
settles from power-up in 0.49 to 0.61 of the transistors' time, and the start-up rows are the transistors'
alone. Its one wake-up lag is fitted to the warm case at code 16; the cold wake-up's slow path through the
DAC's gate line and its dependence on the trim code are not in it, so the wake-up rows are the transistors'
alone. It holds a constant supply current plus the load's, where the transistors draw up to 192 uA while waking
cold at tt (the cold wake-up deck of ``model_time``, run S). It does not follow the transistors' soft low rail at the hot corners, nor the open-loop gain along
the swing beyond one exponential fall a side, and it has no temperature, noise, mismatch, unequal DAC steps or
common mode. Each corner has its own fit.

6. Typical curves
=================

The curves are drawn by ``doc/plots.py`` from the curve files that the benches write into their run folders
(``curve_ac.txt``, ``curve_psrr.txt``, ``curve_loop.txt``, ``curve_step.txt`` and ``curve_dac.txt``, one point a
line). The PSRR deck runs once per trim code, so each code's run folder (``CORNER_code_N``) holds its own
``curve_psrr.txt``. Before it draws a curve, the script reads from it the figure that its own run printed
(bandwidth, phase margin, PSRR at 1 MHz, settled error, DAC range and steps) and stops if the two disagree.
``make datasheet`` runs S and T and the script; each picture names its run folder, corners, netlist and commit
in small print. The curves below come from runs S and T on commit 06bcf62.

.. figure:: closed_loop.png

   Closed-loop gain from the shunt to ``out`` with 10 pF: extraction at every corner (run S), the schematic
   at tt (run T) and the Verilog-A model fitted at tt (model, run S). The model's -3 dB point lies within
   0.13 % of the extraction's at tt; above it the model falls faster than the extraction.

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

   The drawn core with the shutdown devices, 233.1 x 189.7 um by its GDS's bounding box (44,224 um2 in run
   D): the op-amp above, the trim DAC with its logic row below, the ports on the core's edges (``make
   doc/csa_core_layout.png`` on commit 06bcf62, drawn by ``doc/layout_png.py`` from the layout that ``make
   layout`` builds).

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
from ``out`` at each sample, which no bench simulates. After a rising shunt step of 30 mV, -15 to +15 mV (0.6 V
at ``out``, 10 ns edges), the output comes within 1 mV of its final level 1156 to 1438 ns after the edge, the
slowest at ``tt``, with an overshoot of 0.70 % at ``tt`` and 3.44 % at most, at ``fs_hot_lv`` (run S). A
falling step of the same size settles more slowly, and at ``ss_cold`` the output was still more than 1 mV from
its final level 1.5 us after the edge, so a wait of 1.5 us holds for rising steps only; other step sizes
were not simulated. The closed-loop bandwidth is 569 kHz at least (run S), and shunt ripple above it reaches
the ADC attenuated as the closed-loop curve of section 6 shows, up to 100 MHz where the curve ends.

The output's settled level carries the error of the function row, 0.78 mV at tt and 2.69 mV at ``fs_hot_lv``
(run S, no mismatch, trim code 16), on top of any offset left by the trim.

7.2 Shunt voltage past its range
--------------------------------

Run O holds the shunt at -200, -50, -30, +30, +50 and +200 mV at code 16 and reads the output at its DC
operating point, as ``ref`` plus 20 times the dac bench's ``dac_mid_uv``, with ``ref`` taken as 0.9 V (its 50
ohm source drops about 70 uV). The bench's DAC rows and the untrimmed-offset row fail in that run, because the
output reaches a rail at some or all codes; run O is not a sign-off. At +-30 mV the output stays within 3.8 mV
of 0.9 V +- 0.6 V at every corner. At -50 and -200 mV the output falls to 0.1 to 14.1 mV above ground, the
highest at ``fs_hot_lv`` and -50 mV. At +50 mV and +200 mV it stops 2.1 to 5.7 mV below ``vdd`` at the 1.62 V
corners and 3.0 and 2.7 mV below ``vdd`` at tt; at ``ff_hot`` (1.98 V) +50 mV still gives 1.898 V and +200 mV
stops 3.9 mV below ``vdd``.

The time that the output takes to return into range once the shunt comes back within +-25 mV is not measured:
no bench steps the shunt out of its range and back. The current drawn by ``sp`` and ``sn`` while the loop is
held at a rail is not measured either. Each terminal sees one res_high_po unit of 28.2 kOhm at least (run S)
before the op-amp's input; how far ``inp`` and ``inn`` move from their working level near 43 mV once the loop
has lost control was not simulated.

7.3 Power-up and trim
---------------------

During the supply ramp the output is not valid: the step curve of section 6 shows it leaving the 0.4 to 1.4 V
range before it settles at 0.6 V, and the ADC should discard samples until the supply is up and the output has
settled. The time deck of the bench ``model_time`` measures it on the transistors, at -15 mV and code 16: the
output enters 15 mV of its settled level 8.8 to 13.1 us after the supply starts to rise (10.8 us at tt, the
slowest at ``ss_cold``, run S), and no row bounds it. The settled level at 50 to 60 us is within the function
row at every corner (run S). With the supply already present, the bias leaves its zero-current state
and the output enters 15 mV of its level within 19.78 us at every corner and trim code (run S, start-up row,
slowest at code 0 and ``ss_cold``, where the DAC's gate line, about 14 pF, slews from vdd).

The trim pins are static. The trim search (``make trim``, and the ``trim`` bench in runs S and M) measures the
27 C offset and picks the code; one code moves the input-referred offset by 591 to 660 uV over the corners
(run S), and the range from code 16 is at least +8.89 / -9.48 mV (``ss_cold``, run S). Over the 20 samples of
run S the search left at most 297 uV at 27 C and the code held at 27 C drifted at most 102 uV at -40 and
105 C. Over 200 samples (run M) it left at most 312.9 uV, the drift was at most 145.6 uV, and no sample
trimmed to an end code.

7.4 Using the shutdown pin
--------------------------

``en`` is a static CMOS input like the trim pins: it should be driven to ``vdd`` to run the amplifier and to
0 V to shut it down, and never left floating. The bench takes the switching point on a slow ramp at 44.9 to
56.3 % of ``vdd`` (run S), and the project's row holds it between 30 and 70 %, but a level away from the
rails is not read cleanly: at 0.3 ``vdd`` the supply at ``ff_hot`` was seen to draw far more than the off
current given below, and at 0.7 ``vdd`` the offset moved, so ``en`` must be driven to 0 V or ``vdd``.

With ``en`` low the supply draws 9.8 nA at ``tt`` and 1.43 uA at most at ``fs_hot_lv`` (run S), ``out`` is held
within 2.3 mV of ground through its pull-down and the network's load, and the op-amp's inputs draw at most
0.23 nA. The reference still drives the network, about 1.4 uA from ``ref`` into the shunt's drive (1.23 to
1.54 uA over the corners, section 5.6); a system that must cut that current too has to switch off the source
of ``ref``.

After ``en`` rises the output is not valid until it has settled, and the ADC should discard samples until then.
The wake-up depends on how long the part was off. In the bench's warm case, ``en`` low for 20 us after the
amplifier has run, the output was within 15 mV of its level 7.8 us at most after ``en`` rose (``ss_cold``,
code 31), because the DAC's gate line kept its level. In the cold case, ``en`` high for the first time after
power-up, the gate line starts from ``vdd`` and the wake-up took 20.3 us at most (``ss_cold``, code 0), 16.9 us
at ``tt``. With ``en`` already high while the supply ramps, the output settled 18.8 us at most after the ramp's
end. At code 16, where the DAC corrects almost nothing, every case took 4.7 us at most.

While off, the DAC's gate line is held by nothing but its capacitance (about 14 pF) with every switch beside
it open, so leakage moves its level as the off time grows. No bench holds ``en`` low for longer than 20 us
after the amplifier has run, so how far the line drifts, and how the wake-up slows, over a longer sleep was not
simulated. A wake-up after a long sleep should be budgeted as the cold case: 20.3 us at most over the corners
at codes 0, 16 and 31 (run S), within the project's 50 us row and, at ``tt``, its 20 us row.

8. Open items
=============

The items below are open in ``signoff/pending`` and are printed by CI. Every row of the specification, every
margin row and every shutdown row is met at the five corners; the items bear on this datasheet as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Headroom budget at the crossing ss, -40 C, 1.62 V with low resistors
     - Missed on the schematic: the ``ib_dac`` leg's cascode (``xmc6``) keeps 38.3 mV against 50 mV where the
       DAC's gate line sits lowest (the record *Corner crossings*, ``make crossings`` on commit 06bcf62). The
       crossing is not a locked corner; the leg's unit and cascode share that room, and a narrower cascode
       moves the miss to the unit at ff and sf, -40 C. The crossings' run did not include the shutdown and
       wake-up benches.
   * - Balance of the folds' capacitance
     - Finding of the layout: in Magic's extraction of the core (run D, commit 06bcf62), ``foldb`` has 264.9 fF
       to other nets against 158.8 fF for ``folda`` (also in run X's record), of which 102.5 fF to ``out``
       beside Cc, and 23.4 against 12.4 fF to ``vdd`` (summed from run D's extracted netlist). PSRR at 1 MHz at
       ``fs_hot_lv``, code 0, is 43.84 dB with the core extracted (run S) against 43.82 dB on the schematic
       (run X), so no row moves; not mended yet.
   * - Ring ties of the op-amp
     - The op-amp's tap-ring ties and device strips keep one via each, the shutdown devices' as well, and its
       in-ring supply tracks are 0.32 um met2; the supply straps, channel tracks and capacitor plates have via
       arrays.
   * - Sizing sheet's expected misses
     - Three listed misses of the sizing tests against ngspice at tt with the simple mirror load: the damping
       of the non-dominant pair seen from the inputs (0.28 against 0.066), the damping of the pair at
       ``foldb`` (0.28 against 0.21; the sheet leaves out the mirror's pole at ``ya``), and the rising slew
       rate (5.77 against 2.50 V/us, not analysed yet).

Beyond that list, some behaviours are not measured: the recovery from a shunt voltage past its range and the
input current while the output is held at a rail (section 7.2), the wake-up after an off time longer than
20 us (section 7.4), and the shutdown and wake-up benches at the crossings beyond the five corners.

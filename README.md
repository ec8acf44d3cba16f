# bilby-sense

bilby-sense is a bidirectional low-side current-sense amplifier for the power-management chip of a buck
converter, designed at transistor level on SKY130 (sky130A). A shunt voltage of -25 to +25 mV becomes an output
of 0.4 to 1.4 V centred on a 0.9 V reference, at a gain of 20 V/V, from a 1.62 to 1.98 V supply and over
-40 to 105 C. The output drives a 10 pF ADC input. Five static pins trim the input offset.

The gain is set by a ratio of res_high_po units around a two-stage op-amp with a PMOS-input folded cascode and
a simple low-Vt mirror load, which keeps its room at the fast-PMOS skew where a cascoded load had none. The
compensation capacitor returns from the output to the low-impedance source of the NMOS folding cascode under the
first stage's output (indirect, or cascode, compensation), so the supply has no path through Cc to the output and
there is no right-half-plane zero. A 5-bit current DAC steers its units into the two folding nodes to cancel the
offset, and a constant-gm beta-multiplier with a start-up branch biases the whole.

A static pin `en` shuts the amplifier down. With `en` low the bias, the op-amp and the DAC stop, `out` is
held at vss, and the supply draws leakage only (1.4 uA at most over the corners, run C below). The DAC's gate
line keeps its level while off, so after 20 us off the output was back within 15 mV of its level 7.8 us at
most after `en` rose, against 20.3 us when `en` first rises after power-up (run C, codes 0, 16 and 31).

The IP has no clocked logic: the trim pins and `en` are static levels that drive switches through inverters
and gates inside each block. The sign-off check's logic items (a bench around a logic model, an Icarus reset
test, an OpenROAD flow, a logic fault) therefore do not apply.

## 1. Block diagram

```
                       bench side | IP
  Vsp --50R--------------------- sp --[Rin, 1 unit]--+-- inp --[Rf, 20 units]-- ref --50R-- 0.9 V
  Vsn --50R--------------------- sn --[Rin, 1 unit]--+-- inn --[Rf, 20 units]--+
                                                     |                         |
                                     +---------------v-----------------+       |
                                     | csa_core                        |       |
                                     |   csa_opamp: PMOS pair, NMOS    |-------+------ out --- 10 pF
                                     |   fold, low-Vt mirror load, lvt |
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
```

    Vout = Vref + 20 (V(sp) - V(sn))      with en high

## 2. Pins

The top level is the subcircuit `csa` in `spice/csa.spice`. Its pins are listed below.

| pin | kind | function |
|---|---|---|
| `sp`, `sn` | analog input | shunt terminals, each into one res_high_po unit of at least 25 kOhm |
| `ref` | analog input | 0.9 V output reference, reaching the op-amp through the network's small leg |
| `out` | analog output | 0.4 to 1.4 V for -25 to +25 mV, into 10 pF; held at vss with `en` low |
| `trim4` .. `trim0` | static digital input | offset trim code, `trim4` the MSB; code 16 (10000) is zero correction |
| `en` | static digital input | 1 (vdd) runs the amplifier, 0 (vss) shuts it down; switching point 44.9 to 56.3 % of vdd (run C) |
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | ground | |

A rising trim code raises `out`. One code step moves the input-referred offset by 0.59 to 0.66 mV over the
five corners, and the range is -9.48 to +8.89 mV at ss_cold and wider at the other corners (extracted core, run C
below). Each trim pin and `en` carries a kit antenna diode (diode_pw2nd_05v5) to vss inside the DAC.

## 3. Results

The datasheet, `doc/datasheet.rst`, gives every row's typical and worst figure with its run, the typical curves (`make datasheet`) and application notes.

The rows are judged by `signoff run` on the three configurations of `signoff/`. The whole circuit
(`signoff/csa.toml`) is simulated with the drawn core, extracted by Magic with its wiring capacitance, inside
the schematic bias and network; the drawn core alone (`signoff/csa_core.toml`) is checked for DRC and LVS and
its loop simulated the same way; the headroom bench, which reads devices by their schematic names, runs on the
schematic (`signoff/csa_schematic.toml`). The runs behind the figures below are these. Each ran in a clean clone
of its commit with no uncommitted change.

| run | command | netlist |
|---|---|---|
| C | `signoff run signoff/csa.toml`, 2026-12-26, commit 06bcf62: SIGNOFF PASS, spec 39 of 39, faults 5 of 5 | extracted core (all 166 decks), schematic bias and network |
| D | `signoff run signoff/csa_core.toml`, 2026-12-26, commit 06bcf62: SIGNOFF PASS, `csa_core.area_um2=44224` | extracted core |
| E | `signoff run signoff/csa_schematic.toml`, 2026-12-26, commit 06bcf62: SIGNOFF PASS | schematic |
| X | the record *Extraction's effect* (`doc/records/extraction.md`, `records/extraction.py`), 2026-12-26, commit 06bcf62: `signoff sim signoff/csa.toml` with every bench, `model` and `model_time`, `--schematic -j 3`, beside run C's figures | schematic beside extracted core |

The five locked corners are tt; ss at 1.62 V and -40 C with high resistors and capacitors (`ss_cold`); ff at
1.98 V and 105 C with low ones (`ff_hot`); ff at 1.62 V and 105 C with low ones (`ff_hot_lv`); and the kit's fs
skew (slow NMOS, fast PMOS) at 1.62 V and 105 C with low ones (`fs_hot_lv`). The table gives each row's worst
figure over them and where it falls. Offset rows use 20 fixed-seed mismatch samples at tt. The schematic column
is the worst figure of the same row with every cell as its schematic (run X). In run C the benches `model` and
`model_time` fit the Verilog-A model at each corner from block simulations of the transistors (the extracted
core in the schematic bias and network) and run it in the same circuits; the rows marked model judge the model
(`model/README.md`).

| row | limit | worst, extracted core | where | worst, schematic | run |
|---|---|---|---|---|---|
| `function_tt`: settled output error, -15 to +15 mV step | at most 15 mV | 0.78 mV | tt | 0.78 mV | C, X |
| `function`: the same at every corner | at most 15 mV | 2.69 mV | fs_hot_lv | 3.04 mV | C, X |
| `gain_error` over -25 to +25 mV | at most 1.5 % | 0.31 % | fs_hot_lv | 0.33 % | C, X |
| `offset_trimmed` | at most 400 uV | 297 uV | tt, sample 9 | 293 uV | C, X |
| `offset_drift`, -40 and 105 C | at most 1500 uV | 102 uV | tt, -40 C, sample 20 | 103 uV | C, X |
| `psrr_1mhz` at codes 0, 16, 31 | at least 30 dB | 43.8 dB | fs_hot_lv, code 0 | 43.8 dB | C, X |
| `phase_margin` with 10 pF | at least 60 deg | 67.4 deg | fs_hot_lv | 67.6 deg | C, D, X |
| `bandwidth`, closed loop | at least 400 kHz | 569 kHz | ss_cold | 595 kHz | C, X |
| `supply_current` | at most 300 uA | 107 uA | tt | 107 uA | C, X |
| `input_resistance` | at least 25 kOhm | 28.2 kOhm | fs_hot_lv | 28.2 kOhm | C, X |
| `startup` from the zero-current state, codes 0, 16 and 31 | at most 50 us | 19.8 us | ss_cold | 17.6 us | C, X |
| `model_bandwidth`: the model's closed-loop bandwidth against the transistors' | at most 10 % | 1.05 % (model against extracted core) | fs_hot_lv | 0.81 % (model against schematic) | C, X |
| `model_psrr_1mhz` (project row): the model's PSRR at 1 MHz, code 16 | at least 30 dB | 45.5 dB (model) | fs_hot_lv | 45.4 dB (model) | C, X |
| `model_psrr_error` (project row): the model's PSRR at 100 kHz and 3 MHz against the transistors', code 16 | at most 3 dB | 0.12 dB (model against extracted core) | tt | 0.08 dB (model against schematic) | C, X |
| `model_settling` (project row): the model's settling from power-up, after the step and after a -60..+60..-60 mV overdrive, over the transistors' | at most 2 | 1.33 (model against extracted core) | ss_cold, after the step | 1.32 (model against schematic) | C, X |
| `dac_step_min` / `dac_step_max` | 540 / 700 uV | 591 / 660 uV | ss_cold / fs_hot_lv | 588 / 668 uV | C, X |
| `dac_monotonic` | 1 | 1 | every corner | 1 | C, X |
| `dac_range_pos` / `dac_range_neg` | 8100 / 8600 uV | 8889 / 9480 uV | ss_cold | 8838 / 9426 uV | C, X |
| `dac_step_min_mismatch` (20 samples, tt) | at least 540 uV | 549 uV | sample 3 | 558 uV | C, X |
| `dac_step_max_mismatch`, `dac_monotonic_mismatch` | 700 uV, 1 | 673 uV, 1 | sample 14 | 669 uV, 1 | C, X |
| drawn core: DRC, LVS | zero errors, match | no violation; 346 devices and 13 ports match | | | D |

The shutdown pin's rows are the project's own, in `signoff/csa.toml`, from the plan's budgets for the shutdown
mode. The bench `shutdown` takes the supply current, `out` and the op-amp's input current with `en` low after
three ways into the off state (on and then off, powered up with `en` low, and every trim code from operating
points at shunt voltages of -25, 0 and +25 mV), and `en`'s switching point on a slow ramp. The bench `wakeup`
times `out` into 15 mV of its settled level after `en` rises, warm (off for 20 us after running), cold (off
from power-up) and with `en` rising during the supply ramp, at codes 0, 16 and 31.

| row | limit | worst, extracted core | where | worst, schematic | run |
|---|---|---|---|---|---|
| `off_current`: supply current with `en` low | at most 1 uA at tt | 0.0098 uA | tt, on and then off | 0.0096 uA | C, X |
| `off_current_budget`: the same at every corner | at most 5 uA | 1.43 uA | fs_hot_lv | 1.42 uA | C, X |
| `off_output`: out with `en` low, magnitude | at most 20 mV | 2.26 mV | fs_hot_lv | 2.24 mV | C, X |
| `off_input_current`: the op-amp's input current from the network with `en` low | at most 10 nA | 0.23 nA | ff_hot_lv | 0.30 nA | C, X |
| `en_threshold`: `en`'s switching point, rising | 30 to 70 % of vdd | 44.9 to 56.3 % | 56.3 % at fs_hot_lv | 56.3 % | C, X |
| `wakeup_tt`: `out` within 15 mV after `en` rises, warm and cold, codes 0, 16, 31 | at most 20 us at tt | 16.9 us | tt, cold, code 31 | 15.5 us | C, X |
| `wakeup`: the same at every corner | at most 50 us | 20.3 us | ss_cold, cold, code 0 | 18.4 us | C, X |
| `wakeup_in_ramp`: `en` rising during the supply ramp, from the ramp's end | at most 50 us | 18.8 us | ss_cold, code 0 | 16.9 us | C, X |

The design's margins are held as binding rows of the project beside the specification's: the plan's headroom
budget on the schematic (`signoff/csa_schematic.toml`), and in `signoff/csa.toml` the op-amp's open-loop gain,
the untrimmed offset, PSRR and noise at three codes, the phase margin, and the supply current and start-up at
tt. They are these.

| row | limit | worst, extracted core | where | worst, schematic | run |
|---|---|---|---|---|---|
| `headroom_budget`: smallest Vds - Vdsat over every device whose saturation a row rests on, out at 0.4 and 1.4 V | at least 50 mV | | | 58.8 mV (M7) | fs_hot_lv, E |
| `openloop_gain_mid`: the op-amp's gain with its load, out at 0.9 V | at least 80 dB | 85.3 dB | fs_hot_lv | 84.5 dB | C, X |
| `openloop_gain_ends`: the same at out = 0.4 and 1.4 V, the lower | at least 70 dB | 75.3 dB | fs_hot_lv | 74.3 dB | C, X |
| `offset_untrimmed`: input-referred offset at code 16, no mismatch | -300 to 300 uV | 93 uV | fs_hot_lv | 109 uV | C, X |
| `psrr_1mhz_margin` at codes 0, 16, 31 | at least 40 dB | 43.8 dB | fs_hot_lv, code 0 | 43.8 dB | C, X |
| `noise_10k_margin`, worst of codes 0, 16 and 31 | at most 50 nV/rtHz | 48.2 nV/rtHz | ff_hot_lv, code 0 | 48.3 nV/rtHz | C, X |
| `phase_margin_margin` | at least 65 deg | 67.4 deg | fs_hot_lv | 67.6 deg | C, X |
| `supply_current_margin`, tt | at most 150 uA | 107 uA | tt | 107 uA | C, X |
| `startup_margin`, tt, codes 0, 16 and 31 | at most 20 us | 16.6 us | tt | 14.9 us | C, X |

The reported and stretch rows of run C follow.

| row | limit | figure | where |
|---|---|---|---|
| `offset_pretrim_sigma` | reported | 535 uV | tt, 20 samples |
| `overshoot` | reported | 0.70 % at tt, 3.4 % worst | fs_hot_lv |
| `psrr_1mhz_40db`, code 16 | at least 40 dB | 45.5 dB, met | fs_hot_lv |
| `noise_10k`, worst of codes 0, 16 and 31 | at most 50 nV/rtHz | 48.2 nV/rtHz, met | ff_hot_lv |
| `gain_margin_budget` (plan) | at least 10 dB | 20.5 dB, met | fs_hot_lv |

Every row of the specification, the stretch rows included, is met with the drawn core extracted at all five
corners, and so is every margin and shutdown row. In CI (`.ci/run`) the three configurations end SIGNOFF PASS
with the planted faults caught. In run C these were the start-up device left out (`startup_open`, caught by
`startup`), plain Miller on the transistors' and on the model's PSRR (`plain_miller`, `plain_miller_model`,
24.1 dB against 30), the op-amp's output pull-down left on (`pulldown_on`, 532 uA of supply current against
300) and the start-up branch without its shutdown (`startup_no_shutdown`, 156 uA off against 1); in run D a
crossed input-pair unit in the layout (`pair_unit_crossed`, caught by LVS). What stays open is in
`signoff/pending`, which CI prints: the headroom budget at one crossing beyond the locked corners, two layout
findings, and three expected misses of the sizing sheet.

Four records longer than CI are kept under `doc/records/`, each naming its run and commit.

| record | command, commit | netlist | main figures |
|---|---|---|---|
| *Corner crossings* (`crossings.md`) | `make crossings JOBS=2`, 2026-12-26, commit 06bcf62 | schematic | the benches dac, gain, headroom, loop, network, psrr, startup and step at six crossings: every row met but the headroom budget at ss, -40 C, 1.62 V with low resistors, 38.3 mV, where the DAC's bias leg and its cascode share the room under the DAC's gate line; the smallest DAC step 540.7 uV at ff, -40 C, 1.98 V; the shutdown and wakeup benches were not run there |
| *Extraction's effect* (`extraction.md`) | run X above, 2026-12-26, commit 06bcf62 | schematic beside extracted core | each row's worst figure both ways (the schematic column above), and the folds' extracted capacitance with the DAC's trim and select lines |
| *Offset and trim over mismatch* (`montecarlo.md`, histogram `doc/offset_histogram.png`) | the steps of `make montecarlo` (`signoff sim signoff/csa.toml trim --corner tt --samples 200 -j 3` and `records/montecarlo.py`, compared against run C's 20 samples), 2026-12-26, commit 06bcf62 | extracted core | 200 samples: pre-trim sigma 702 uV, trimmed offset at most 312.9 uV, drift at most 145.6 uV, no sample past either limit and none trimmed to an end code |
| *Records by the Verilog-A model* (`model.md`) | `make model-records JOBS=4`, 2026-12-26, commit a6d2d4d (the circuit, the model and its bench's figures as on 06bcf62; its trim calibration draws from the Monte Carlo record on 06bcf62) | model fitted to the extracted core in the schematic bias and network | linearity over the shunt range, the output spectrum with a 1 MHz supply ripple, trim calibration over 1000 drawn offsets, and the model's errors where it was not fitted; every figure of the first three from the model |

## 4. Layout

The core (`csa_opamp` and `csa_trimdac`) is drawn by `layout/csa_core.tcl`, which sources one Magic script a block
(`layout/csa_opamp.tcl`, `layout/csa_trimdac.tcl`). Every device comes from the kit's generators and every wire is
painted at computed coordinates, with no router. The core is 233.1 x 189.7 um by the bounding box of its GDS
(44,224 um2 as `signoff run signoff/csa_core.toml` measures it in run D, commit 06bcf62, inside the 250 x 250 um
budget), the op-amp (228.6 x 80.0 um) above the DAC (233.1 x 99.1 um) across a 10.6 um routing channel. In the
op-amp the n-device rows (and the row of M7 and the bias mirrors) stand west of one bundle of met1 columns and the
mirror and the input pair east of it, each row's met2 tracks led into its own half of the bundle; a net used on
both sides is linked under the bundle. The shutdown devices stand at the west ends of the op-amp's rows (the `en`
inverter, the pull-down on `out`, and the switches that lift `ib` and `x` to vdd) and in a logic row under the
DAC's array (`en`'s inverter and antenna diode and, for each bit, the inverter, the two NAND gates that drive
`sela` and `selb`, and the pin's antenna diode). `en` enters on the core's south edge and rises to the op-amp
through the DAC's west dummy column and the channel. `make layout` writes `build/layout/csa_core.gds` (never
committed), and `make doc/csa_core_layout.png` draws the picture below from it with `doc/layout_png.py`.

![The drawn core: the op-amp above, the trim DAC below](doc/csa_core_layout.png)

| block | matching drawn |
|---|---|
| input pair | eight 30/1.5 units of two 15 um fingers in two rows, ABBA over BAAB, in one n-well tied to `tail`, dummy fingers at the row ends |
| fold sinks, cascodes, load | M3 as one-finger 9/18 units ABBA with a dummy unit at each end, each unit its own diffusion; M4 units ABBA with end dummies; M5 ABBA, two 16/8 fingers a unit, with a dummy finger at each end |
| fold nodes | `folda` and `foldb` on adjacent met1 columns of equal span on each side of the bundle, crossing the channel side by side |
| trim DAC | 32 units and 19 reference units in one 3 x 19 array in a ring of dummy units, bit 0 at the array's centre and every bit's units and the reference units with their centroid on it (the script prints each centroid into `build/layout.log`); each unit a stack of three 16 um fingers; the east dummy column is a one-finger edge dummy, the others full units; the fold buses run in met3 over the switch pairs' outer diffusions, so no select lane runs beside a fold lane; a kit diode (diode_pw2nd_05v5) on each trim pin's line and on `en`'s; vdd and vss on 2 um met2 straps with rows of vias |
| guard rings | a tap ring round every device row of the op-amp (p-tap on `vss` round the n rows, n-tap on `vdd` round the mirror and the M7 row, n-tap on `tail` round the pair), an n-tap ring round the DAC array and a p-tap ring round the DAC |
| capacitors | Cc (33 x 33 um) with its bottom plate (met3) on `out` and its top plate on `foldb`; Cn (22 x 22 um) and Cx (10 x 10 um); each plate reaches its stub through two-by-two via arrays |
| supplies | `vdd` and `vss` on 2 um met1 columns, a 2 um link and 2 um channel tracks, with via arrays at every hop between them; ring ties and device strips keep one via each |
| ports | `inp`, `inn`, `out`, `ib_amp`, `vdd` and `vss` on the core's north edge, `trim0`..`trim4` and `en` on its south edge, `ib_dac` on its west edge; `layout/csa_core.tcl` stops if a port pad leaves the edge |

## 5. Tools and commands

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command (`signoff help`); only its last line SIGNOFF PASS means signed off |
| ngspice 45 and libngspice | every bench, the trim search (one session a sample) and the sizing sheet |
| Magic 8.3 | draws the core from `layout/*.tcl`; signoff also runs it for DRC, extraction and LVS, with Netgen and KLayout |
| sky130A under `PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) and Magic's device generators |
| OpenVAF | compiles the Verilog-A model `model/csa.va` into `build/model/csa.osdi` for ngspice (`make model`) |
| Python 3.11 with numpy and pytest | trim search, model fit, sizing sheet, records, tests (`.ci/run` installs numpy and pytest) |
| GNU make | the commands below |

The main job, the whole circuit's power-up and -15 to +15 mV step at the typical corner, with the drawn core:

    make step

The tests of the project's own measurements (trim search, model fit, the benches' measurement lines on stand-ins
of known answer, sizing sheet, op-amp polarity, trim bookkeeping, records, plots):

    make test

Other targets: `make layout` draws the core into `build/layout/csa_core.gds`; `make model` compiles the Verilog-A
model; `make trim SEED=3 TEMP=105` runs
the trim search of one mismatch sample by hand and prints the 27 C pre-trim offset and code; `make sizing`
prints the sizing sheet against ngspice; `make signoff` runs the three configurations. `make crossings`,
`make montecarlo`, `make extraction` and `make model-records` write the records of `doc/records/` (`JOBS=3`
cores by default; `make montecarlo` installs matplotlib for its histogram); `make datasheet` runs the benches
and draws the datasheet's curves with `doc/plots.py`. `.ci/run` installs what it uses, rebuilds the generated
netlists, the layout and the model, runs the tests, runs `signoff run` on every configuration in `signoff/`,
then prints `signoff/pending` and sign-off's time.

## 6. Files

The design is held as hand-written SPICE, one block a file, and hand-written Magic scripts, with generated
files marked as such.

| file | contents |
|---|---|
| `spice/csa.spice` | top level `csa`: bias, core, network, and the shutdown pin `en` to all three blocks |
| `spice/csa_bias.spice` | beta-multiplier constant-gm bias with start-up and shutdown; legs `ib_amp` (5 uA) and `ib_dac` |
| `spice/csa_core.spice` | the core: `csa_opamp` and `csa_trimdac` |
| `spice/csa_opamp.spice` | folded-cascode op-amp with cascode compensation, fingered as drawn, with its shutdown switches and output pull-down |
| `spice/csa_trimdac.spice` | 5-bit current-steering trim DAC, 32 unit instances and 19 reference units, each bit's select gated by `en` |
| `spice/csa_network.spice` | 42 res_high_po units, generated by `spice/gen_network.py` |
| `layout/` | Magic scripts of the core (`csa_core.tcl`) and its two blocks |
| `benches/*.sp` | ngspice benches, one for each row family (`shutdown.sp` and `wakeup.sp` for the shutdown pin); `benches/headroom.sp` is generated by `benches/gen_headroom.py` |
| `trim/` | the trim search, a command bench of signoff and `make trim` |
| `model/` | the Verilog-A model `csa.va`, its fit from the transistors (`fit.py`), the command benches `model` and `model_time` (`bench.py --part frequency` and `--part full`) and the records by the model (`records.py`) |
| `sizing/` | the sizing sheet and its open-loop bench |
| `records/` | generators of the records and `records/crossings.toml`, the crossings' configuration |
| `signoff/csa.toml` | the whole circuit: cells, benches, the model's two benches, the project's own rows (the shutdown pin's among them) and five planted circuit faults; includes the locked `signoff/csa.limits.toml` |
| `signoff/csa_core.toml` | the drawn core, its loop row and the layout fault; includes the locked `signoff/csa_core.limits.toml` |
| `signoff/csa_schematic.toml` | the headroom bench on the schematic |
| `signoff/pending` | open items |
| `tests/` | pytest tests, stand-in decks and values in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/datasheet.rst` | the datasheet; its curves are drawn by `doc/plots.py` |
| `doc/design_review.rst` | each design review case with its fix, the test or run that covers it and its result |
| `doc/notes/` | one short note for each design failure met, with its cause and fix |
| `doc/records/` | records of runs too long for CI, each generated by a script in `records/` (the model's by `model/records.py`) |
| `doc/csa_core_layout.png`, `doc/offset_histogram.png` | plots generated by `doc/layout_png.py` and `records/histogram.py` |
| `doc/closed_loop.png`, `doc/psrr.png`, `doc/loop_gain.png`, `doc/step.png`, `doc/dac.png` | the datasheet's curves, generated by `doc/plots.py` (`make datasheet`) |

## 7. Design notes

The two references the design follows are "Op-amp design (gain, bandwidth, phase margin)" (Japanese) for the
two-stage op-amp, its PSRR through Cc and cascode compensation as the cure, and "Chapters 9-10: feedback and
two-stage op-amp design, from blocks to systems" (Chinese) for feedback, Miller compensation and the design
order. The sizing sheet applies GBW = gm1/(2 pi Cc), the second pole gm7 Cc/(2 pi C1 (CL + Cc)), the fold-node
pole gm4/(2 pi (Cfold + Cc)) and the complex pair they form, and the slew rates, and compares them with ngspice.

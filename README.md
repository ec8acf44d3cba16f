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

The IP has no clocked logic: the trim pins are static levels that drive the DAC's switches through inverters
inside the DAC cell. The sign-off check's logic items (a bench around a logic model, an Icarus reset test, an
OpenROAD flow, a logic fault) therefore do not apply.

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
                                     |   output stage, Cc out->foldb   |
               trim4..trim0 -------->|   csa_trimdac: 32 units into    |
                                     |   folda / foldb                 |
                                     +---------------^-----------------+
                                              ib_amp | ib_dac
                                     csa_bias: beta multiplier, start-up
```

    Vout = Vref + 20 (V(sp) - V(sn))

## 2. Pins

The top level is the subcircuit `csa` in `spice/csa.spice`. Its pins are listed below.

| pin | kind | function |
|---|---|---|
| `sp`, `sn` | analog input | shunt terminals, each into one res_high_po unit of at least 25 kOhm |
| `ref` | analog input | 0.9 V output reference, reaching the op-amp through the network's small leg |
| `out` | analog output | 0.4 to 1.4 V for -25 to +25 mV, into 10 pF |
| `trim4` .. `trim0` | static digital input | offset trim code, `trim4` the MSB; code 16 (10000) is zero correction |
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | ground | |

A rising trim code raises `out`. One code step moves the input-referred offset by 0.59 to 0.66 mV over the
five corners, and the range is -9.48 to +8.89 mV at ss_cold and wider at the other corners (extracted core, run C
below).

## 3. Results

The datasheet, `doc/datasheet.rst`, gives every row's typical and worst figure with its run, the typical curves (`make datasheet`) and application notes.

The rows are judged by `signoff run` on the three configurations of `signoff/`. The whole circuit
(`signoff/csa.toml`) is simulated with the drawn core, extracted by Magic with its wiring capacitance, inside
the schematic bias and network; the drawn core alone (`signoff/csa_core.toml`) is checked for DRC and LVS and
its loop simulated the same way; the headroom bench, which reads devices by their schematic names, runs on the
schematic (`signoff/csa_schematic.toml`). The runs behind the figures below are these.

| run | command | netlist |
|---|---|---|
| C | `signoff run signoff/csa.toml`, 2026-12-25, commit bcc4f26 | extracted core, schematic bias and network |
| D | `signoff run signoff/csa_core.toml`, 2026-12-25, commit 6604679 | extracted core |
| E | `signoff run signoff/csa_schematic.toml`, 2026-12-25, commit 6604679 | schematic |
| X | `make extraction`, 2026-12-25, commit bcc4f26 (`doc/records/extraction.md`) | schematic beside extracted core |
| M | `make model-records NETLIST=schematic JOBS=2` (`signoff sim signoff/csa.toml model --schematic`), 2026-12-26, commit dd6bf28 (`doc/records/model.md`, `model/README.md`) | schematic |

The five locked corners are tt; ss at 1.62 V and -40 C with high resistors and capacitors (`ss_cold`); ff at
1.98 V and 105 C with low ones (`ff_hot`); ff at 1.62 V and 105 C with low ones (`ff_hot_lv`); and the kit's fs
skew (slow NMOS, fast PMOS) at 1.62 V and 105 C with low ones (`fs_hot_lv`). The table gives each row's worst
figure over them and where it falls. Offset rows use 20 fixed-seed mismatch samples at tt. The schematic column
is the worst figure of the same row with the core as a schematic (run X). In run C the bench `model` fits the
Verilog-A model at each corner from block simulations of the transistors and runs it in the ac bench's circuit;
the rows marked model judge the model. The model gained the en pin and was refitted after run C, so its two
newer rows come from run M on the schematic. The drawn core has no en pin yet, so they have no extracted
figure.

| row | limit | worst, extracted core | where | worst, schematic | run |
|---|---|---|---|---|---|
| `function_tt`: settled output error, -15 to +15 mV step | at most 15 mV | 0.78 mV | tt | 0.78 mV | C |
| `function`: the same at every corner | at most 15 mV | 2.69 mV | fs_hot_lv | 3.04 mV | C |
| `gain_error` over -25 to +25 mV | at most 1.5 % | 0.31 % | fs_hot_lv | 0.33 % | C |
| `offset_trimmed` | at most 400 uV | 283 uV | tt, sample 5 | 276 uV | C |
| `offset_drift`, -40 and 105 C | at most 1500 uV | 108 uV | tt, -40 C, sample 8 | 145 uV | C |
| `psrr_1mhz` at codes 0, 16, 31 | at least 30 dB | 43.7 dB | fs_hot_lv, code 0 | 43.8 dB | C |
| `phase_margin` with 10 pF | at least 60 deg | 67.6 deg | fs_hot_lv | 67.6 deg | C, D |
| `bandwidth`, closed loop | at least 400 kHz | 567 kHz | ss_cold | 595 kHz | C |
| `supply_current` | at most 300 uA | 107 uA | tt | 107 uA | C |
| `input_resistance` | at least 25 kOhm | 28.2 kOhm | fs_hot_lv | 28.2 kOhm | C |
| `startup` from the zero-current state, codes 0, 16 and 31 | at most 50 us | 19.8 us | ss_cold | 17.6 us | C |
| `model_bandwidth`: the model's closed-loop bandwidth against the transistors' | at most 10 % | 1.08 % (model against extracted core) | fs_hot_lv | | C |
| `model_psrr_1mhz` (project row): the model's PSRR at 1 MHz, code 16 | at least 30 dB | 45.5 dB (model) | fs_hot_lv | | C |
| `model_psrr_error` (project row): the model's PSRR at 100 kHz and 3 MHz against the transistors', code 16 | at most 3 dB | not run yet | | 0.08 dB (model against schematic), tt | M |
| `model_settling` (project row): the model's settling from power-up, after the step and after a -60..+60..-60 mV overdrive, over the transistors' | at most 2 | not run yet | | 1.28 (model against schematic), ss_cold | M |
| `dac_step_min` / `dac_step_max` | 540 / 700 uV | 591 / 660 uV | ss_cold / fs_hot_lv | 588 / 668 uV | C |
| `dac_monotonic` | 1 | 1 | every corner | 1 | C |
| `dac_range_pos` / `dac_range_neg` | 8100 / 8600 uV | 8889 / 9480 uV | ss_cold | 8838 / 9426 uV | C |
| `dac_step_min_mismatch` (20 samples, tt) | at least 540 uV | 565 uV | sample 11 | 556 uV | C |
| `dac_step_max_mismatch`, `dac_monotonic_mismatch` | 700 uV, 1 | 662 uV, 1 | sample 20 | 661 uV, 1 | C |
| drawn core: DRC, LVS | zero errors, match | met | | | D |

The design's margins are held as binding rows of the project beside the specification's: the plan's headroom
budget on the schematic (`signoff/csa_schematic.toml`), and in `signoff/csa.toml` the op-amp's open-loop gain,
the untrimmed offset, PSRR and noise at three codes, the phase margin, and the supply current and start-up at
tt. They are these.

| row | limit | worst, extracted core | where | worst, schematic | run |
|---|---|---|---|---|---|
| `headroom_budget`: smallest Vds - Vdsat over every device whose saturation a row rests on, out at 0.4 and 1.4 V | at least 50 mV | | | 58.8 mV (M7) | fs_hot_lv, E |
| `openloop_gain_mid`: the op-amp's gain with its load, out at 0.9 V | at least 80 dB | 85.3 dB | fs_hot_lv | 84.5 dB | C |
| `openloop_gain_ends`: the same at out = 0.4 and 1.4 V, the lower | at least 70 dB | 75.3 dB | fs_hot_lv | 74.3 dB | C |
| `offset_untrimmed`: input-referred offset at code 16, no mismatch | -300 to 300 uV | 93 uV | fs_hot_lv | 109 uV | C |
| `psrr_1mhz_margin` at codes 0, 16, 31 | at least 40 dB | 43.7 dB | fs_hot_lv, code 0 | 43.8 dB | C |
| `noise_10k_margin`, worst of codes 0, 16 and 31 | at most 50 nV/rtHz | 48.2 nV/rtHz | ff_hot_lv | 48.3 nV/rtHz | C |
| `phase_margin_margin` | at least 65 deg | 67.6 deg | fs_hot_lv | 67.6 deg | C |
| `supply_current_margin`, tt | at most 150 uA | 107 uA | tt | 107 uA | C |
| `startup_margin`, tt, codes 0, 16 and 31 | at most 20 us | 16.6 us | tt | 14.8 us | C |

The reported and stretch rows of run C follow.

| row | limit | figure | where |
|---|---|---|---|
| `offset_pretrim_sigma` | reported | 668 uV | tt, 20 samples |
| `overshoot` | reported | 0.67 % at tt, 3.4 % worst | fs_hot_lv |
| `psrr_1mhz_40db`, code 16 | at least 40 dB | 45.5 dB, met | fs_hot_lv |
| `noise_10k`, worst of codes 0, 16 and 31 | at most 50 nV/rtHz | 48.2 nV/rtHz, met | ff_hot_lv |
| `gain_margin_budget` (plan) | at least 10 dB | 20.6 dB, met | fs_hot_lv |

Every row of the specification, the stretch rows included, is met with the drawn core extracted at all five
corners, and so is every margin row. In CI (`.ci/run`) the three configurations end SIGNOFF PASS with the
planted faults caught (the start-up device left out; plain Miller, on the transistors' and on the model's PSRR;
a crossed input-pair unit in the layout). What stays open is in `signoff/pending`, which CI prints: the headroom
budget at one crossing beyond the locked corners, two layout findings, and three expected misses of the sizing
sheet.

Four records longer than CI are kept under `doc/records/`, each naming its run: the crossings beyond the five
corners (`make crossings`, on the schematic: every row met at the six crossings but the headroom budget at ss,
-40 C, 1.62 V with low resistors, 38.3 mV, where the DAC's bias leg and its cascode share the room under the
DAC's gate line; the smallest DAC step there is 540.7 uV, at ff, -40 C, 1.98 V), the trim search over 200
mismatch samples (`make montecarlo`, on the extracted core: pre-trim sigma 701 uV, trimmed offset at most
318.5 uV, drift at most 130.3 uV, no sample past either limit and none trimmed to an end code) with the
histogram `doc/offset_histogram.png`, each
row's worst figure on the schematic beside the extracted core (`make extraction`, with the fold-to-trim
coupling of the drawn DAC), and the records by the Verilog-A model fitted at the five corners (`make
model-records`, `doc/records/model.md`: linearity over the shunt range, the output spectrum with a 1 MHz supply
ripple, and trim calibration over 1000 drawn offsets, every figure from the model; run M fitted the model to
the schematic, since the drawn core has no en pin yet).

## 4. Layout

The core (`csa_opamp` and `csa_trimdac`) is drawn by `layout/csa_core.tcl`, which sources one Magic script a
block (`layout/csa_opamp.tcl`, `layout/csa_trimdac.tcl`). Every device comes from the kit's generators and
every wire is painted at computed coordinates, with no router. The core is 233.1 x 186.2 um (43,406 um2 as
`signoff run signoff/csa_core.toml` measures it on commit 8ac6476, inside the 250 x 250 um budget), the op-amp
(227.0 x 77.5 um) above the DAC across a 9.6 um routing channel. In the op-amp the n-device rows (and the row
of M7 and the bias mirrors) stand west of one bundle of met1 columns and the mirror and the input pair east of
it, each row's met2 tracks led into its own half of the bundle; a net used on both sides is linked under the
bundle. `make layout` writes `build/layout/csa_core.gds` (never committed), and `make doc/csa_core_layout.png`
draws the picture below from it with `doc/layout_png.py`.

![The drawn core: the op-amp above, the trim DAC below](doc/csa_core_layout.png)

| block | matching drawn |
|---|---|
| input pair | eight 30/1.5 units of two 15 um fingers in two rows, ABBA over BAAB, in one n-well tied to `tail`, dummy fingers at the row ends |
| fold sinks, cascodes, load | M3 as one-finger 9/18 units ABBA with a dummy unit at each end, each unit its own diffusion; M4 units ABBA with end dummies; M5 ABBA, two 16/8 fingers a unit, with a dummy finger at each end |
| fold nodes | `folda` and `foldb` on adjacent met1 columns of equal span on each side of the bundle, crossing the channel side by side |
| trim DAC | 32 units and 19 reference units in one 3 x 19 array in a ring of dummy units, bit 0 at the array's centre and every bit's units and the reference units with their centroid on it (the script prints each centroid into `build/layout.log`); each unit a stack of three 16 um fingers; the east dummy column is a one-finger edge dummy, the others full units; the fold buses run in met3 over the switch pairs' outer diffusions, so no select lane runs beside a fold lane; a kit diode (diode_pw2nd_05v5) on each trim pin's line; vdd and vss on 2 um met2 straps with rows of vias |
| guard rings | a tap ring round every device row of the op-amp (p-tap on `vss` round the n rows, n-tap on `vdd` round the mirror and the M7 row, n-tap on `tail` round the pair), an n-tap ring round the DAC array and a p-tap ring round the DAC |
| capacitors | Cc (33 x 33 um) with its bottom plate (met3) on `out` and its top plate on `foldb`; Cn (22 x 22 um) and Cx (10 x 10 um); each plate reaches its stub through two-by-two via arrays |
| supplies | `vdd` and `vss` on 2 um met1 columns, a 2 um link and 2 um channel tracks, with via arrays at every hop between them; ring ties and device strips keep one via each |
| ports | `inp`, `inn`, `out`, `ib_amp`, `vdd` and `vss` on the core's north edge, `trim0`..`trim4` on its south edge, `ib_dac` on its west edge; `layout/csa_core.tcl` stops if a port pad leaves the edge |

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
| `spice/csa.spice` | top level `csa`: bias, core, network |
| `spice/csa_bias.spice` | beta-multiplier constant-gm bias with start-up; legs `ib_amp` (5 uA) and `ib_dac` |
| `spice/csa_core.spice` | the core: `csa_opamp` and `csa_trimdac` |
| `spice/csa_opamp.spice` | folded-cascode op-amp with cascode compensation, fingered as drawn |
| `spice/csa_trimdac.spice` | 5-bit current-steering trim DAC, 32 unit instances and 19 reference units |
| `spice/csa_network.spice` | 42 res_high_po units, generated by `spice/gen_network.py` |
| `layout/` | Magic scripts of the core (`csa_core.tcl`) and its two blocks |
| `benches/*.sp` | ngspice benches, one for each row family; `benches/headroom.sp` is generated by `benches/gen_headroom.py` |
| `trim/` | the trim search, a command bench of signoff and `make trim` |
| `model/` | the Verilog-A model `csa.va`, its fit from the transistors (`fit.py`), the command bench `model` (`bench.py`) and the records by the model (`records.py`) |
| `sizing/` | the sizing sheet and its open-loop bench |
| `records/` | generators of the records and `records/crossings.toml`, the crossings' configuration |
| `signoff/csa.toml` | the whole circuit: cells, benches, the model's bench, the project's own rows and two planted circuit faults; includes the locked `signoff/csa.limits.toml` |
| `signoff/csa_core.toml` | the drawn core, its loop row and the layout fault; includes the locked `signoff/csa_core.limits.toml` |
| `signoff/csa_schematic.toml` | the headroom bench on the schematic |
| `signoff/pending` | open items |
| `tests/` | pytest tests, stand-in decks and values in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/datasheet.rst` | the datasheet; its curves are drawn by `doc/plots.py` |
| `doc/design_review.rst` | each design review case with its fix, the test or run that covers it and its result |
| `doc/notes/` | one short note for each design failure met, with its cause and fix |
| `doc/records/` | records of runs too long for CI, each generated by a script in `records/` (the model's by `model/records.py`) |
| `doc/csa_core_layout.png`, `doc/offset_histogram.png` | plots generated by `doc/layout_png.py` and `records/histogram.py` |

## 7. Design notes

The two references the design follows are "Op-amp design (gain, bandwidth, phase margin)" (Japanese) for the
two-stage op-amp, its PSRR through Cc and cascode compensation as the cure, and "Chapters 9-10: feedback and
two-stage op-amp design, from blocks to systems" (Chinese) for feedback, Miller compensation and the design
order. The sizing sheet applies GBW = gm1/(2 pi Cc), the second pole gm7 Cc/(2 pi C1 (CL + Cc)), the fold-node
pole gm4/(2 pi (Cfold + Cc)) and the complex pair they form, and the slew rates, and compares them with ngspice.

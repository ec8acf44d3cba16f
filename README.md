# bilby-sense

bilby-sense is a bidirectional low-side current-sense amplifier for the power-management chip of a buck
converter, designed at transistor level on SKY130 (sky130A). A shunt voltage of -25 to +25 mV becomes an output
of 0.4 to 1.4 V centred on a 0.9 V reference, at a gain of 20 V/V, from a 1.62 to 1.98 V supply and over
-40 to 105 C. The output drives a 10 pF ADC input. Five static pins trim the input offset.

The gain is set by a ratio of res_high_po units around a two-stage op-amp with a PMOS-input folded cascode. The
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
                                     |   fold, PMOS cascode load, lvt  |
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

A rising trim code raises `out`. One code step moves the input-referred offset by about 0.6 mV, and the range
is about -9.6 to +9.0 mV.

## 3. Results

The table gives the worst figure over the four locked corners (tt; ss at 1.62 V and -40 C with high resistors
and capacitors; ff at 1.98 V and 105 C with low ones; ff at 1.62 V and 105 C with low ones) and the corner where
it occurs. Every figure comes from one run of `signoff run signoff/csa.toml` on 2026-12-25, on the schematic
(transistors with estimated wire loads); no layout is drawn yet, so no figure is from an extracted layout, and
no figure is from the model, which is not built yet. Offset rows use 20 fixed-seed mismatch samples at tt.

| row | limit | worst | where | source |
|---|---|---|---|---|
| `function_tt`: settled output error, -15 to +15 mV step | at most 15 mV | 0.87 mV | tt | schematic |
| `function`: the same at every corner | at most 15 mV | 2.27 mV | ff_hot_lv | schematic |
| `gain_error` over -25 to +25 mV | at most 1.5 % | 0.42 % | ff_hot_lv | schematic (limit set for the extracted core) |
| `offset_trimmed` | at most 400 uV | 294 uV | tt, sample 8 | schematic |
| `offset_drift`, -40 and 105 C | at most 1500 uV | 451 uV | tt, -40 C, sample 7 | schematic |
| `psrr_1mhz` at codes 0, 16, 31 | at least 30 dB | 41.5 dB | ff_hot_lv, code 31 | schematic (limit set for the extracted core) |
| `phase_margin` with 10 pF | at least 60 deg | 78.8 deg | ff_hot | schematic (limit set for the extracted core) |
| `bandwidth`, closed loop | at least 400 kHz | 520 kHz | ss_cold | schematic (limit set for the extracted core) |
| `supply_current` | at most 300 uA | 118 uA | tt | schematic |
| `input_resistance` | at least 25 kOhm | 28.7 kOhm | ff_hot | schematic |
| `startup` from the zero-current state | at most 50 us | 2.16 us | ss_cold | schematic |
| `model_bandwidth` | at most 10 % | not measured | | the model is not built |
| `dac_step_min` / `dac_step_max` | 540 / 700 uV | 597 / 625 uV | ff_hot / ss_cold | schematic |
| `dac_monotonic` | 1 | 1 | every corner | schematic |
| `dac_range_pos` / `dac_range_neg` | 8100 / 8600 uV | 8965 / 9566 uV | ff_hot | schematic |

The reported and stretch rows of the same run follow.

| row | limit | figure | where |
|---|---|---|---|
| `offset_pretrim_sigma` | reported | 1565 uV | tt, 20 samples |
| `overshoot` | reported | 0 % | every corner |
| `psrr_1mhz_40db` | at least 40 dB | 41.8 dB, met | ff_hot_lv |
| `noise_10k` | at most 50 nV/rtHz | 63.3 nV/rtHz, missed | ss_cold |
| `headroom_budget` (plan) | at least 50 mV | 53.6 mV, met | ff_hot |
| `gain_margin_budget` (plan) | at least 10 dB | 19.6 dB, met | ff_hot |

The run ends SIGNOFF OPEN: every check passes except the open items of `signoff/pending`, which CI prints.
Those are the Verilog-A model and its bandwidth row, the drawn core, two of the three planted faults, the
corner crossings, the missed noise stretch row and the plan budgets listed there.

## 4. Tools and commands

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command (`signoff help`); only its last line SIGNOFF PASS means signed off |
| ngspice 45 and libngspice | every bench, the trim search (one session a sample) and the sizing sheet |
| sky130A under `PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) |
| Python 3.11 with numpy and pytest | trim search, sizing sheet, tests (`.ci/run` installs numpy and pytest) |
| GNU make | the commands below |

The main job, the whole circuit's power-up and -15 to +15 mV step at the typical corner:

    make step

The tests of the project's own measurements (trim search, sizing sheet, op-amp polarity, trim bookkeeping):

    make test

Other targets: `make trim SEED=3 TEMP=105` runs the trim search of one mismatch sample by hand and prints the
27 C pre-trim offset and code; `make sizing` prints the sizing sheet against ngspice; `make signoff` runs the
whole sign-off. `.ci/run` installs what it uses, rebuilds the generated netlists, runs the tests, runs
`signoff run` on every configuration in `signoff/`, then prints `signoff/pending` and sign-off's time.

## 5. Files

The design is held as hand-written SPICE, one block a file, with generated files marked as such.

| file | contents |
|---|---|
| `spice/csa.spice` | top level `csa`: bias, core, network |
| `spice/csa_bias.spice` | beta-multiplier constant-gm bias with start-up; legs `ib_amp` (5 uA) and `ib_dac` |
| `spice/csa_core.spice` | the core: `csa_opamp` and `csa_trimdac` |
| `spice/csa_opamp.spice` | folded-cascode op-amp with cascode compensation |
| `spice/csa_trimdac.spice` | 5-bit current-steering trim DAC, 32 unit instances |
| `spice/csa_network.spice` | 42 res_high_po units, generated by `spice/gen_network.py` |
| `benches/*.sp` | ngspice benches, one for each row family; `benches/headroom.sp` is generated by `benches/gen_headroom.py` |
| `trim/` | the trim search, a command bench of signoff and `make trim` |
| `sizing/` | the sizing sheet and its open-loop bench |
| `signoff/csa.toml` | cells, benches, the project's own rows and planted faults; includes the locked `signoff/csa.limits.toml` |
| `signoff/pending` | open items |
| `tests/` | pytest tests, stand-in decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/design_review.rst` | each design review case with its fix, the test or run that covers it and its result |
| `doc/notes/` | one short note for each design failure met, with its cause and fix |

## 6. Design notes

The two references the design follows are "Op-amp design (gain, bandwidth, phase margin)" (Japanese) for the
two-stage op-amp, its PSRR through Cc and cascode compensation as the cure, and "Chapters 9-10: feedback and
two-stage op-amp design, from blocks to systems" (Chinese) for feedback, Miller compensation and the design
order. The sizing sheet applies GBW = gm1/(2 pi Cc), the second pole gm7 Cc/(2 pi C1 (CL + Cc)), the fold-node
pole gm4/(2 pi (Cfold + Cc)) and the complex pair they form, and the slew rates, and compares them with ngspice.

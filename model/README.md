# Verilog-A model of bilby-sense

`csa.va` is a behavioural model of the whole amplifier, with the ports of the transistor top cell `csa`
(`sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd vss`), so it stands in any bench's circuit in place of the
transistors. It is continuous-time only: OpenVAF compiles it (`make model` writes `build/model/csa.osdi`) and
ngspice loads it with `pre_osdi`. Two command benches of `signoff/csa.toml` run `model/bench.py`, which fits
the parameters at the corner from block simulations of the transistors that it runs itself, then runs the model
in the same decks and compares the two. The bench `model` (`--part frequency`) takes only the linear part of the
fit and judges the closed-loop bandwidth and the supply rejection. The bench `model_time` (`--part full`) takes
the whole fit, judges the settling and the wake-up, and its fitted parameters feed the records by the model
(`model/records.py`, `make model-records`). Benches share no results, so each refits at every run.

## 1. Equations

The model is the gain network, one op-amp with a bounded, slewing dominant state and a fitted non-dominant
pair, a supply path with an input and an output term, and an enable with one lag. The table gives each part.
All levels of the op-amp's states are above vss.

| part | equation | parameters |
|---|---|---|
| network | `sp -rin- inp -rf- ref`, `sn -rin- inn -rf- out`, `rf = ratio rin` | `rin`, `ratio` |
| offset | `vos = vos16 + dac_step (code - 16)`, referred to the shunt input; at the op-amp's input `vos ratio / (1 + ratio)` | `vos16`, `dac_step` |
| trim code | `code` = trim4..trim0, a pin above vdd/2 reads 1 | |
| enable | `don` follows `en` (1 above vdd/2 and 0.3 V) with the lag `t_wake` rising and `t_sleep` falling | `t_wake`, `t_sleep` |
| limits | `lo = don vsat_lo`, `hi = don (vdd - vsat_hi)` | `vsat_lo`, `vsat_hi` |
| op-amp input | `vd = V(inp, inn) + vos ratio / (1 + ratio) + psr_in u`, `u = vdd - vdd0` held within +-0.2 V | `psr_in`, `vdd0` |
| dominant state | `g dx/dt = g don sr tanh(wgbw vd / sr) - wp1 (x - rest) / don`, `wgbw = 2 pi gbw`, `wp1 = wgbw / a0`, `rest = vmid` held within `[lo, hi]`, `sr = sr_rise` for `vd > 0`, else `sr_fall` | `a0`, `gbw`, `sr_rise`, `sr_fall`, `vmid` |
| gain near the limits | for a rising drive `g = (1 - exp((x - hi) / vknee_hi)) / (1 - exp((rest - hi) / vknee_hi))`, 1 at most, 0 at `hi`, negative past it (a falling drive alike with `lo`, `vknee_lo`); the DC gain is `a0 g` and the gain-bandwidth holds | `vknee_lo`, `vknee_hi` |
| pair | `p2 = x / (1 + 2 zeta s / w0 + s^2 / w0^2)`, `w0 = 2 pi f0` | `f0`, `zeta` |
| supply, output term | `y = N(S) / D(S) u`, `S = s / (2 pi 1 MHz)`, `N = n0 + n1 S + .. + n5 S^5`, `D = 1 + d1 S + .. + d5 S^5` | `psr_n0`..`psr_n5`, `psr_d1`..`psr_d5` |
| output | `out` driven to `p2 + y` through `rout` with weight `don`, and to vss through `roff` with weight `1 - don` | `rout`, `roff` |
| supply current | `don idd0 + (1 - don) idd_off` from vdd to vss, and whatever `out` sources comes from vdd, whatever it sinks goes to vss | `idd0`, `idd_off` |

Because `g` falls to 0 at a limit and below it past the limit, the state `x` cannot wind up: an overdrive of
any length leaves it at the limit, and the output leaves the limit at the slew rate as soon as the input turns.
The closed-loop supply transfer is `(A psr_in + N / D) / (1 + A beta)`, with `A` the op-amp's gain and `beta`
the network's feedback factor: the input term carries the flat input-referred rejection at low frequency,
and the output term the rest. The state equation is written times `g` (not the leak over `g`) because ngspice
judges convergence by node voltages, and a leak over a `g` near 0 left it an operating point whose residual it
never saw.

Two parameters are set, not fitted: `rout` (10 Ohm, inside a loop that holds out) and `t_sleep` (10 ns; no
row times the output's fall, which `roff` and the load set).

## 2. Fit (`model/bench.py`)

At each corner, with the netlist that signoff gives, the bench runs these transistor decks, fits, and then runs
the model in the same drive. The bench `model` runs the loop deck, the closed deck without the swing sweep, and
the model's AC runs; `model_time` runs all of them:

1. loop deck: the gain-of-20 loop with 10 pF, broken between the core's output and the network's, by Tian's
   two injections; `T(f)` from 10 Hz up to three times the crossover is fitted by least squares on its
   complex logarithm to `t0 / ((1 + j f/fp1) (1 + 2 zeta j f/f0 - (f/f0)^2))`; then `a0 = t0 / beta` with
   `beta = (rin + 50) / (rin + 50 + rf)` and `gbw = a0 fp1`;
2. closed deck, the whole circuit in the ac bench's drive: the idle current averaged from 40 to 60 us after a
   supply ramp (`idd0`); `out` at codes 0, 16 and 31 (`vos16`, `dac_step`, `vmid`); one network leg at +20 mV
   (`rin`, `ratio`); with en low, the supply current (`idd_off`) and `out` with 0 and 10 uA into it (`roff`,
   the network's leg taken out); the shunt-to-out transfer (the transistors' bandwidth, used only for the
   comparison); the supply-to-out transfer from 100 Hz to 100 MHz, 40 points a decade, which fits `psr_in`,
   `N` and `D` by least squares of the relative error of the model's closed-loop curve, through the model's own
   loop, on the points from 1 kHz to 10 MHz that lie more than 0.06 decade from 100 kHz and 3 MHz
   (Sanathanan-Koerner iterations for `D`, with `psr_in` and `N` solved with `D` held; poles in the right
   half plane are mirrored into the left); and `out` against the shunt on sp from -60 to +60 mV in 1 mV steps,
   whose ends give the limits and whose departure from the central line near each rail gives the knee (the
   model's DC equation `1 / g = 1 + d a0 beta / (x - vmid)` and `x - hi = vknee_hi ln(1 - c g)`, by least
   squares, with each limit moved out by the gain left at the sweep's end);
3. time deck, the whole circuit from a 10 us supply ramp in four runs: the step bench's profile (-15 mV,
   +15 mV at 60 us, 100 us); an overdrive (-60 mV, +60 mV at 30 us, -60 mV at 45 us, 60 us), whose edges
   give `sr_rise` and `sr_fall` between 25 and 75 % of their swing; a warm wake-up (en low from 30 to 50 us,
   as `benches/wakeup.sp`) and a cold one (en low from power-up, high at 50 us), both at code 16 and zero
   shunt voltage. `t_wake` starts from the lag that puts the opening limit `hi` at the transistors' warm
   level less 15 mV at their warm wake-up time, and three model runs of the warm profile scale it by the
   transistors' time over the model's, since the loop's own rise adds to the lag;
4. the model in the closed deck's drive (its -3 dB bandwidth, its PSRR at 1 MHz, 100 kHz and 3 MHz, input
   referred as `benches/psrr.sp` refers it, its swing) and in the time deck's four runs.

The settling times are taken as in the function rows: from the start of a window (0, 60, 30 and 45 us; 50 us
for a wake-up) to the last exit from 15 mV of the transistors' settled level (their mean over the window's
last 10 us, 5 us for the overdrive and the wake-ups). A curve outside the band at the window's end reads the
whole window, so a model that does not settle reads a failing ratio. The rows `model_bandwidth` (locked),
`model_psrr_1mhz` and `model_psrr_error` (the larger PSRR error at 100 kHz and 3 MHz) read the figures of the
bench `model`, and `model_settling` (the largest of the four settling ratios) those of `model_time`. Both
benches fit the loop and the supply path from the same decks, and in run C (README) their common figures agreed
to the printed digits at every corner.

## 3. Errors where the model was not fitted

The figures below come from `make model-records JOBS=2`, which ran `signoff sim signoff/csa.toml model_time -j 2`
on commit 06bcf62 in a clean clone with no uncommitted change, 2026-12-26, exit status 0. The netlist is the drawn
core extracted by Magic (capacitance only) inside the schematic bias and network, so the transistors' figures come
from the extracted core and the model's from the model. `signoff run signoff/csa.toml` on the same commit (the
README's run C) gave every figure of `model` and `model_time` below unchanged at every corner, and all four model
rows were met at all five corners. The records by the model (`doc/records/model.md`) were generated again on
commit a6d2d4d, whose changes from 06bcf62 touch the records' script, documents, the Monte Carlo record (whose
offsets the record's trim calibration draws from) and a comment of `csa.va`, and gather the bench's AC figures in
one function (the same figures at tt), not the circuit or the model's equations; the record's errors, in its
section 4, are those below.

The model is fitted to the supply curve away from 100 kHz and 3 MHz and judged there. The bandwidth is not
fitted either, since the loop is fitted and the closed loop follows from it. The table gives both, with the PSRR
at 1 MHz, which lies on the fit points.

| corner | PSRR at 100 kHz, dB: transistors / model / error | PSRR at 3 MHz, dB: transistors / model / error | PSRR at 1 MHz, dB: transistors / model | bandwidth, kHz: transistors / model / error % |
|---|---|---|---|---|
| tt | 68.33 / 68.21 / -0.12 | 53.17 / 53.15 / -0.02 | 51.22 / 51.18 | 770.3 / 771.3 / 0.13 |
| ss_cold | 67.89 / 67.80 / -0.10 | 51.97 / 51.96 / -0.02 | 50.58 / 50.60 | 568.9 / 567.3 / 0.28 |
| ff_hot | 68.52 / 68.41 / -0.11 | 53.47 / 53.45 / -0.01 | 49.93 / 49.89 | 1079.2 / 1088.7 / 0.88 |
| ff_hot_lv | 65.61 / 65.54 / -0.07 | 53.87 / 53.86 / -0.01 | 47.56 / 47.53 | 1044.3 / 1054.1 / 0.94 |
| fs_hot_lv | 63.55 / 63.51 / -0.04 | 54.79 / 54.78 / -0.00 | 45.49 / 45.47 | 1056.6 / 1067.7 / 1.05 |

The settling times and the wake-ups follow, each as transistors / model in us, and each settling time with
the model's ratio. Only the warm wake-up's time is fitted, through `t_wake`. The slew rates come from the
overdrive's edges, but its settling times are not fitted.

| corner | power-up | step at 60 us | overdrive, rising | overdrive, falling | wake-up, warm | wake-up, cold |
|---|---|---|---|---|---|---|
| tt | 10.80 / 5.69 / 0.53 | 0.69 / 0.84 / 1.21 | 1.24 / 1.21 / 0.97 | 0.91 / 0.86 / 0.94 | 3.35 / 3.40 | 3.41 / 3.41 |
| ss_cold | 13.10 / 6.36 / 0.49 | 0.94 / 1.24 / 1.33 | 1.73 / 1.60 / 0.93 | 1.13 / 1.00 / 0.89 | 4.12 / 4.22 | 4.80 / 4.24 |
| ff_hot | 8.79 / 5.33 / 0.61 | 0.79 / 0.54 / 0.68 | 0.97 / 0.95 / 0.97 | 0.75 / 0.73 / 0.96 | 2.85 / 2.87 | 2.65 / 2.84 |
| ff_hot_lv | 10.00 / 5.48 / 0.55 | 0.80 / 0.56 / 0.70 | 0.77 / 0.81 / 1.05 | 0.72 / 0.68 / 0.93 | 2.57 / 2.57 | 2.69 / 2.59 |
| fs_hot_lv | 10.03 / 5.57 / 0.56 | 0.84 / 0.55 / 0.66 | 0.78 / 0.82 / 1.06 | 0.75 / 0.69 / 0.92 | 2.67 / 2.69 | 2.74 / 2.64 |

`model_settling` reads the largest ratio of the first four columns: 1.33, after the step at ss_cold. The
power-up ratios are below 1 at every corner for the reason given in section 4.

The fitted parameters of the same run are these. The supply fit's residual is the RMS over the fit points of
|ln(model / transistors)| of the closed-loop supply transfer, a complex ratio, so 0.01 stands for about 1 % in
magnitude and phase together.

| corner | a0 | gbw, MHz | f0, MHz | zeta | slew rise / fall, V/us | vsat_lo / vsat_hi, mV | vknee_lo / vknee_hi, mV | t_wake, us | roff, Ohm | off current, nA | idle, uA | supply fit residual |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 114305 | 11.76 | 5.61 | 1.541 | 1.83 / 3.23 | 0.00 / 2.83 | 142 / 147 | 3.72 | 1058 | 1.0 | 106.9 | 0.0073 |
| ss_cold | 115295 | 9.20 | 4.62 | 1.222 | 1.11 / 2.26 | 0.00 / 2.13 | 79 / 118 | 3.95 | 922 | 0.2 | 76.4 | 0.0057 |
| ff_hot | 38740 | 15.84 | 7.02 | 1.932 | 3.00 / 4.71 | 2.01 / 3.89 | 259 / 132 | 3.91 | 1243 | 503.1 | 155.0 | 0.0070 |
| ff_hot_lv | 38814 | 15.39 | 7.04 | 1.949 | 2.87 / 4.37 | 1.82 / 5.09 | 235 / 199 | 2.80 | 1505 | 457.7 | 150.5 | 0.0043 |
| fs_hot_lv | 18460 | 15.58 | 7.58 | 2.163 | 2.84 / 4.38 | 5.44 / 5.13 | 240 / 172 | 2.94 | 1671 | 1383.8 | 155.9 | 0.0027 |

The defaults of `csa.va` are still the tt fit of an earlier run on the schematic (commit dd6bf28); every bench
passes all fitted parameters, so the defaults enter no figure here.

In the same run C, the fault `plain_miller_model` (`tests/faults/plain_miller.patch`, which patches the op-amp's
schematic and its layout script alike) gave `model_psrr_1mhz` of 24.12 to 24.44 dB at the five corners, with
the transistors' figure within 0.005 dB at each, so the row fails as the fault's entry asks.

## 4. What the model cannot show

The transistors' figures in this section come from the curves of the run of section 3 (extracted core, commit
06bcf62), and the wake-up times by trim code from the bench `wakeup` of run C (README), also on the extracted
core.

- The wake-up shape. In the warm wake-up at tt the transistors' out stays below 0.2 V for 2.0 us after en
  rises while the bias starts, then overshoots to 1.69 V within 0.5 us and settles. The model's one lag
  opens the output's upper limit and out follows it up, so only the settling time of the warm wake-up at
  code 16 is fitted. The cold wake-up's slower path (the DAC's gate line, charged with the supply, slewing
  down on a small sink) is not in the model: at ss_cold the transistors take 4.80 us cold against 4.12 us
  warm at code 16, and the model 4.24 and 4.22 us. Nor is the dependence on the trim code: at codes 0 and 31
  the transistors take 13.9 to 20.3 us cold and 5.6 to 7.8 us warm over the corners, against 2.5 to 4.7 us at
  code 16. The wakeup rows, worst over codes 0, 16 and 31 and over warm and cold, are the transistors' alone.
  With en rising during the supply ramp, the model wakes as soon as en is above 0.3 V.
- The power-up. The model's limits open with the same lag from the start of the supply ramp, and it has no
  supply threshold for its bias. So it settles from power-up in 0.49 to 0.61 of the transistors' time. The
  start-up rows are the transistors' alone.
- The supply current in transients and at the rails. At tt the transistors draw up to 192 uA after en rises
  in the cold wake-up and 128 uA in the overdrive, against 106.9 uA idle. At the low rail (-60 mV) they draw
  67.0 uA, since the output device turns off. The model holds `idd0` plus the load current.
- The soft low rail at the hot corners. At fs_hot_lv the transistors' out is 32.8 mV at -45 mV, where the
  line meets vss, and still 6.2 mV at -60 mV, so it keeps falling slowly with overdrive. The model holds the
  limit that it reads at -60 mV.
- The open-loop gain along the swing. Near the rails the gain falls as one exponential a side, fitted to the
  closed-loop departure. The transistors' gain at 0.4 and 1.4 V (`openloop_gain_ends`) is not what the model
  gives there.
- Temperature, noise, mismatch, unequal DAC steps and the common mode. The model has none of them. Each
  corner has its own fit, and the supply path is fitted at code 16 and is linear within 0.2 V of the
  corner's supply.

## 5. Tests

`tests/test_model.py` tests each measurement and fit on a known answer:
- Tian's formula on a loop of known gain and output resistance.
- The loop fit on synthetic loops, in either order.
- The -3 dB point.
- The supply fit on a known fifth-order path with a notch and a peak, recovered at 100 kHz and 3 MHz within
  0.001 dB with `psr_in` within 0.01 %. It keeps its poles in the left half plane, and it refuses too few
  points and a zero transfer.
- The fit points clear of the judged frequencies.
- Settling on exponentials rising and falling; a curve that never settles reads the window, one that never
  leaves the band reads 0.
- The slew of edges either way; an edge of the wrong sign or one that never comes is refused.
- The wake lag, and the worst-of pick in both orders.
- The swing fit on curves from the model's own DC equation with unequal knees either way round, within 10 uV
  and 2 %.
- The off-state resistance.
- Offset, DAC step and network.
- Tables that are missing, short, garbled, with `nan`, a gap, out of order or with the wrong header must
  raise. The bench must exit 1 outside signoff, with a missing netlist and with cells that ngspice cannot run.

The compiled model is run in ngspice against its own equations:
- the closed-loop bandwidth, and the supply transfer at 1 kHz, 100 kHz, 1 MHz, 3 MHz and 10 MHz;
- the supply current with and without a 10 kOhm load;
- codes 0 and 31;
- the limits under a 0.2 V overdrive either way;
- leaving each limit after 40 us of overdrive at the slew rate (no wind-up);
- the off state (out at vss, the off current, `roff` from an injected current);
- the wake-up against its lag.

`tests/test_model_records.py` tests the records' measurements and that the records' instance takes en.

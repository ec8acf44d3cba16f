# Verilog-A model of bilby-sense

`csa.va` is a behavioural model of the whole amplifier, with the ports of the transistor top cell `csa`
(`sp sn ref out trim0 trim1 trim2 trim3 trim4 vdd vss`), so it stands in the `ac` bench's circuit. It is
continuous-time only: OpenVAF compiles it (`make model` writes `build/model/csa.osdi`) and ngspice loads it
with `pre_osdi`.

| part | equation | parameters |
|---|---|---|
| network | `sp -rin- inp -rf- ref`, `sn -rin- inn -rf- out`, `rf = ratio rin` | `rin`, `ratio` |
| offset | `vos = vos16 + dac_step (code - 16)`, referred to the shunt input; at the op-amp's input `vos ratio / (1 + ratio)` | `vos16`, `dac_step` |
| trim code | `code` = trim4..trim0, a pin above vdd/2 reads 1 | |
| op-amp | `A(s) = a0 / ((1 + s a0 / (2 pi gbw)) (1 + 2 zeta s / w0 + s^2 / w0^2))`, `w0 = 2 pi f0` | `a0`, `gbw`, `f0`, `zeta` |
| supply | `psr0 (vdd - vdd0) (1 + s / (2 pi psr_fz)) / (1 + s / (2 pi psr_fp))`, added at the op-amp's output, so the loop divides it by `1 + T` | `psr0`, `psr_fz`, `psr_fp`, `vdd0` |
| output | `vmid + A(s) vd + supply`, held between `vss + vsat_lo` and `vdd - vsat_hi` by a soft clamp of width `vknee`, through `rout` | `vmid`, `vsat_lo`, `vsat_hi`, `vknee`, `rout` |
| supply current | `idd0` from vdd to vss | `idd0` |

The output limits (`vsat_lo` 0.1 V, `vsat_hi` 0.15 V, `vknee` 20 mV) and `rout` (10 Ohm) are set, not
fitted: no bench measures the transistors' swing limits for the model, and the limits lie outside the 0.4 to
1.4 V range that the model's rows and records use.

The loop's 10 pF load and the op-amp's input capacitance are not separate elements: the fit measures the
loop with them in place, so they are inside `a0`, `gbw`, `f0` and `zeta`.

## Fit and comparison (`model/bench.py`, bench `model` of `signoff/csa.toml`)

At each corner, with the netlist that signoff gives (the extracted core in the schematic bias and network):

1. the loop gain of the gain-of-20 loop with 10 pF, broken between the core's output and the network's,
   by Tian's two injections; `T(f)` from 10 Hz up to three times the crossover is fitted by least squares on
   its complex logarithm to `t0 / ((1 + j f/fp1) (1 + 2 zeta j f/f0 - (f/f0)^2))`; then `a0 = t0 / beta`
   with `beta = (rin + 50) / (rin + 50 + rf)` and `gbw = a0 fp1`;
2. the whole circuit in the ac bench's drive: idle current averaged from 40 to 60 us after a supply ramp;
   `out` at codes 0, 16 and 31 gives `vos16 = (out16 - ref) / ratio` and `dac_step = (out31 - out0) / (31 ratio)`;
   one network leg at +20 mV gives `rin` and `ratio`; the supply-to-out transfer at 100 Hz and 1 MHz
   gives `psr0` and one pole or zero, through the fitted model's own `1 / (1 + T)`;
3. the model in the same circuit: its -3 dB bandwidth against the transistors' (the transistors' closed-loop
   bandwidth is measured in step 2 and used only for the comparison), and its PSRR at 1 MHz, referred to the
   input as `benches/psrr.sp` refers it. `curve_model_ac.txt` in the run's folder holds the model's
   closed-loop response (Hz, dB).

The model's PSRR at 1 MHz is fitted at that frequency, so it repeats the transistors' figure at code 16 by
construction; the row `model_psrr_1mhz` shows that the model carries it, and the plain-Miller fault moves it.

## Figures

Run `signoff sim signoff/csa.toml model --out build/sim/model -j 2`, 2026-12-25, on the commit that sets
`vmid` to the transistors' out at code 16 (extracted core inside the schematic bias and network; the
transistors' figures from that netlist, the model's from the model):

| corner | transistors' bandwidth, kHz | model's, kHz | error, % | a0 | gbw, MHz | f0, MHz | zeta | PSRR 1 MHz, dB (model) | offset code 16, uV (transistors / model) | DAC step, uV | idle, uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 863.5 | 859.7 | 0.44 | 47801 | 14.38 | 5.35 | 0.717 | 45.78 | -10.03 / -10.02 | 617.0 | 108.3 |
| ss_cold | 654.2 | 651.7 | 0.38 | 68170 | 11.36 | 4.95 | 0.714 | 45.51 | -3.31 / -3.30 | 601.9 | 78.9 |
| ff_hot | 1225.7 | 1220.2 | 0.45 | 16869 | 19.01 | 5.78 | 0.725 | 45.70 | -60.32 / -60.22 | 636.8 | 153.2 |
| ff_hot_lv | 1182.4 | 1176.1 | 0.53 | 17545 | 18.45 | 5.69 | 0.720 | 41.21 | -79.06 / -78.93 | 645.1 | 147.9 |
| fs_hot_lv | 1239.9 | 1233.1 | 0.55 | 8279 | 18.94 | 5.59 | 0.729 | 35.16 | -200.77 / -200.43 | 673.5 | 156.3 |

The whole configuration, `signoff run signoff/csa.toml -j 2` on commit 68e80ea (with `vmid` at vdd/2,
which moves only the model's DC output), ended SIGNOFF PASS with the same bandwidth and PSRR figures, and its
faults check caught both plain-Miller faults with the extracted core: psrr_1mhz 24.8 to 26.6 dB, worst at
ss_cold code 0, and model_psrr_1mhz 25.1 to 26.3 dB, worst at ss_cold (limit 30 dB).

## Tests

`tests/test_model.py`: Tian's formula on a loop of known gain and output resistance; the fit on synthetic
loops of known `t0`, `fp1`, `f0`, `zeta` (three sets, and two pairs in either order) within 0.1 %; the
-3 dB point of a one-pole and a peaked response; the supply fit's zero or pole; offset, DAC step and network
from known values, and their refusals (a falling code, a reversed current); tables that are missing, short,
garbled, with `nan`, a gap, out of order or with the wrong header must raise; the bench must exit 1 outside
signoff, with a missing netlist and with cells that ngspice cannot run; and the compiled model in ngspice
against its own equations (closed-loop bandwidth, supply transfer, idle current, codes 0 and 31, the
output limits).

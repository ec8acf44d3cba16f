# ------------------------------------------------------------------------------
# records.py  records too long for CI, by the Verilog-A model: linearity over
#             -25..+25 mV, the output spectrum with supply ripple, and the trim
#             calibration over drawn offsets, at every corner
# ------------------------------------------------------------------------------
# Reads the model's parameters at each corner from a run of the bench `model`
# (the .model card of model.sp in each corner's folder), runs the compiled
# model in ngspice, and writes doc/records/model.md. make model-records runs it.

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from trim.search import GAIN, MIDDLE, TOP, search  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_lv", "fs_hot_lv")
OSDI = ROOT / "build" / "model" / "csa.osdi"
SWEEP_MV = [k for k in range(-25, 26)]
RIPPLE_V, RIPPLE_HZ = 0.01, 1e6           # supply ripple
SHUNT_V, SHUNT_HZ = 0.02, 1e3             # slow shunt sine, peak
LIMITS_UV = (400.0, 1500.0)
PARAMETER = re.compile(r"^\+\s*(\w+)=(\S+)\s*$")
VDD = re.compile(r"^\.param\s+vdd=(\S+)\s*$", re.M)


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------

def read_parameters(deck):
    """The model's parameters and supply from a model.sp that model/bench.py wrote."""
    deck = Path(deck)
    if not deck.is_file():
        raise RecordError(f"no model deck {deck}")
    text = deck.read_text()
    parameters = {}
    for line in text.splitlines():
        found = PARAMETER.match(line)
        if found:
            try:
                parameters[found.group(1)] = float(found.group(2))
            except ValueError:
                raise RecordError(f"{deck}: unreadable '{line}'") from None
    needed = {"rin", "ratio", "a0", "gbw", "f0", "zeta", "sr_rise", "sr_fall", "vos16", "dac_step", "vdd0", "psr_in",
              "vmid", "vsat_lo", "vsat_hi", "vknee_lo", "vknee_hi", "idd0", "idd_off", "roff", "t_wake"}
    needed |= {f"psr_n{k}" for k in range(fit.SUPPLY_ORDER + 1)} | {f"psr_d{k}" for k in range(1, fit.SUPPLY_ORDER + 1)}
    if missing := sorted(needed - parameters.keys()):
        raise RecordError(f"{deck}: no {', '.join(missing)}")
    vdd = VDD.search(text)
    if not vdd:
        raise RecordError(f"{deck}: no supply")
    return parameters, float(vdd.group(1))


FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
ERROR_FIGURES = ("transistor_psrr_100khz_db", "model_psrr_100khz_db", "transistor_psrr_3mhz_db",
                 "model_psrr_3mhz_db", "transistor_bw_khz", "model_bw_khz", "bw_err_pct", "settle_powerup_ratio",
                 "settle_step_ratio", "settle_over_rise_ratio", "settle_over_fall_ratio", "transistor_wake_warm_us",
                 "model_wake_warm_us", "transistor_wake_cold_us", "model_wake_cold_us")


def read_figures(log):
    """The figures that the bench model_time printed ('name = value' lines of its command.log)."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"no bench output {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{log}: unreadable '{line.strip()}'") from None
    if missing := [name for name in ERROR_FIGURES if name not in found]:
        raise RecordError(f"{log}: no {', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in ERROR_FIGURES):
        raise RecordError(f"{log}: a figure is not a number")
    return found


def read_offsets(path):
    """Pre-trim offsets (uV) of the transistor record doc/records/montecarlo.csv."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no offset record {path}")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if "offset_pretrim_uv" not in (reader.fieldnames or []):
        raise RecordError(f"{path}: no column offset_pretrim_uv")
    try:
        values = [float(row["offset_pretrim_uv"]) for row in reader]
    except (TypeError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if len(values) < 20 or not all(math.isfinite(v) for v in values):
        raise RecordError(f"{path}: {len(values)} usable offsets")
    return np.array(values)


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------

def linearity(vsh, out):
    """Gain (least squares), its error against GAIN in %, and the largest deviation from that line, input-referred, uV."""
    vsh, out = np.asarray(vsh, dtype=float), np.asarray(out, dtype=float)
    if vsh.size < 3 or vsh.shape != out.shape:
        raise RecordError("linearity needs at least three points of each")
    slope, intercept = np.polyfit(vsh, out, 1)
    deviation = np.max(np.abs(out - (slope * vsh + intercept))) / slope * 1e6
    return slope, (slope / GAIN - 1) * 100, deviation


def tone(time, values, frequency):
    """Amplitude of one frequency over a whole number of its periods, by correlation."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    span = time[-1] - time[0]
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise RecordError(f"{span:g} s is not a whole number of periods of {frequency:g} Hz")
    if np.max(np.abs(np.diff(np.diff(time)))) > 1e-6 * (time[1] - time[0]):
        raise RecordError("the samples are not evenly spaced")
    phase = 2 * math.pi * frequency * time
    # one period drops the last sample so the sum covers whole periods exactly
    a = 2 * np.mean(values[:-1] * np.cos(phase[:-1]))
    b = 2 * np.mean(values[:-1] * np.sin(phase[:-1]))
    return math.hypot(a, b)


def trim_model(parameters, offset_uv):
    """Trim by the model's DC equation: out at each code, offset (out - ref) / GAIN as the trim search reads it.

    With the op-amp's input at (out - vmid) / a0 and the network of ratio r,
    out (1 + (1 + r) / a0) = ref + r vos + (1 + r) vmid / a0, for ref = 0.9 V.
    """
    r, a0, vmid, step = parameters["ratio"], parameters["a0"], parameters["vmid"], parameters["dac_step"]

    def measure(code):
        vos = offset_uv * 1e-6 + step * (code - MIDDLE)
        out = (0.9 + r * vos + (1 + r) * vmid / a0) / (1 + (1 + r) / a0)
        return (out - 0.9) / GAIN * 1e6

    return search(measure)


def calibration(parameters, offsets_uv):
    """Trimmed residuals (uV) and end-code count over the drawn offsets."""
    residuals, ends = [], 0
    for offset in offsets_uv:
        found = trim_model(parameters, offset)
        residuals.append(found.residual)
        ends += found.code in (0, TOP)
    return np.array(residuals), ends


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def model_lines(parameters):
    values = "\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items())
    return f""".model csa_va csa_model
{values}
nva sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa_va
"""


def trim_sources(vdd, code=MIDDLE):
    return "\n".join(f"vt{k} trim{k} 0 dc {vdd * ((code >> k) & 1):g}" for k in range(5))


def drive(vdd, supply, shunt_p, shunt_n):
    """The ac bench's drive around the model: supply, the two shunt halves and ref through 50 Ohm, the trim
    pins at code 16, en high and the 10 pF load. Each source's value is given as a SPICE source specification."""
    return f"""vdd vdd 0 {supply}
vsp vsp 0 {shunt_p}
vsn vsn 0 {shunt_n}
rsp vsp sp 50
rsn vsn sn 50
vref vrefs 0 dc 0.9
rref vrefs ref 50
{trim_sources(vdd)}
ven en 0 dc {vdd:g}
cload out 0 10p"""


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"error|aborted|too small", output, re.I):
        raise RecordError(f"{name}: ngspice failed; see {folder / (name + '.log')}")
    return output


def sweep(folder, parameters, vdd):
    """out at each shunt voltage of SWEEP_MV, code 16, through the 50 Ohm drive."""
    steps = []
    for k, mv in enumerate(SWEEP_MV):
        steps.append(f"alter vsp dc = {mv / 2000:.6g}\nalter vsn dc = {-mv / 2000:.6g}\nop\nlet lin_{k} = v(out)\nprint lin_{k}")
    text = f"""* model linearity
{model_lines(parameters)}
{drive(vdd, f"dc {vdd:g}", "dc 0", "dc 0")}
.control
pre_osdi {OSDI}
{chr(10).join(steps)}
.endc
.end
"""
    output = run(folder, "linearity", text)
    values = fit.read_values(output, [f"lin_{k}" for k in range(len(SWEEP_MV))])
    return np.array(SWEEP_MV) * 1e-3, np.array([values[f"lin_{k}"] for k in range(len(SWEEP_MV))])


def spectrum(folder, parameters, vdd):
    """Transient with a 1 MHz supply ripple and a 1 kHz shunt sine; tones at the output after 0.5 ms."""
    text = f"""* model spectrum
{model_lines(parameters)}
{drive(vdd, f"dc {vdd:g} sin({vdd:g} {RIPPLE_V:g} {RIPPLE_HZ:g})", f"dc 0 sin(0 {SHUNT_V / 2:g} {SHUNT_HZ:g})",
        f"dc 0 sin(0 {-SHUNT_V / 2:g} {SHUNT_HZ:g})")}
.control
pre_osdi {OSDI}
tran 10n 1.5m 0.5m 10n
linearize v(out)
set wr_singlescale
wrdata spectrum.txt v(out)
.endc
.end
"""
    run(folder, "spectrum", text)
    data = np.loadtxt(folder / "spectrum.txt")
    if data.ndim != 2 or data.shape[0] < 1000:
        raise RecordError("spectrum: too few samples")
    time, out = data[:, 0], data[:, 1]
    out = out - np.mean(out)
    fundamental = tone(time, out, SHUNT_HZ)
    ripple = tone(time, out, RIPPLE_HZ)
    harmonics = max(tone(time, out, n * SHUNT_HZ) for n in (2, 3))
    return fundamental, ripple, harmonics


# ------------------------------------------------------------------------------
# record
# ------------------------------------------------------------------------------

def write(path, rows, header):
    lines = [header, ""]
    lines += ["## 1. Linearity, -25 to +25 mV at code 16", "",
              "Shunt voltage in 1 mV steps through the 50 Ohm drive, an operating point each. Gain is the least-squares "
              "line; its error is against 20 V/V; the deviation is the largest distance from that line, referred to "
              "the input. Between 0.4 and 1.4 V the model's only nonlinear term is the fall of its open-loop gain "
              "towards the swing limits (g in model/csa.va), which moves out only through the loop's finite-gain "
              "error, so the deviation is small and the gain error is that of the finite loop gain and the 50 Ohm "
              "source against the network's input resistor: this record does not show the transistors' "
              "nonlinearity, which the gain bench (gain_error) measures.", "",
              "| corner | gain (V/V) | gain error (%) | largest deviation (uV) | out at -25 / +25 mV (V) |",
              "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['gain']:.5f} | {row['gain_err']:.4f} | {row['inl']:.3f} | "
                     f"{row['out_lo']:.4f} / {row['out_hi']:.4f} |")
    lines += ["", f"## 2. Output spectrum with {RIPPLE_V * 1e3:g} mV of {RIPPLE_HZ / 1e6:g} MHz supply ripple and a "
              f"{SHUNT_V * 1e3:g} mV peak {SHUNT_HZ / 1e3:g} kHz shunt sine", "",
              "Transient of 1.5 ms, the last 1 ms read on a 10 ns grid; each tone's amplitude by correlation over whole "
              "periods. The ripple's rejection is 20 log10(20 x ripple / ripple at out), referred to the input as "
              "benches/psrr.sp refers it. Inside its swing the model's only nonlinear term is the fall of its "
              "open-loop gain towards the limits, which the 0.4 V peak reaches in part. It acts through the loop's "
              "finite-gain error, so the harmonics below come from that term alone and do not show the transistors' "
              "distortion. The ripple at 1 MHz follows the supply path fitted to the transistors' curve from 1 kHz "
              "to 10 MHz, on whose fit points 1 MHz lies.", "",
              "| corner | fundamental at out (mV) | ripple at out (uV) | ripple rejection (dB) | 2nd and 3rd harmonics, largest (dBc) |",
              "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['fundamental'] * 1e3:.3f} | {row['ripple'] * 1e6:.1f} | "
                     f"{20 * math.log10(GAIN * RIPPLE_V / row['ripple']):.2f} | "
                     f"{20 * math.log10(max(row['harmonics'], 1e-30) / row['fundamental']):.1f} |")
    lines += ["", "## 3. Trim calibration", "",
              "Offsets drawn from a normal distribution with the mean and sigma of the pre-trim offsets of "
              "doc/records/montecarlo.csv (200 samples, extracted core, tt), trimmed by the trim search of "
              "trim/search.py on the model's DC equation (model/records.py, trim_model) with each corner's DAC step "
              "and loop gain; the drawn offset stands for the whole offset at code 16, in place of the corner's fitted "
              "vos16. The model has no temperature in it, so each corner's trim is held at that corner only: no drift "
              "is modelled, and its DAC steps are all equal (no step mismatch), so the residual is the code's "
              "quantisation, at most half a step. Yield is the share of samples whose trimmed offset lies within "
              "each limit.", "",
              "| corner | samples | trimmed, largest (uV) | within 400 uV | within 1.5 mV | at an end code |",
              "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['samples']} | {row['worst']:.1f} | {row['yield400'] * 100:.2f} % | "
                     f"{row['yield1500'] * 100:.2f} % | {row['ends']} |")
    lines += ["", "## 4. Errors where the model was not fitted", "",
              "The bench `model_time` of the same run prints these beside the fit: the model's input-referred PSRR "
              "at 100 kHz and 3 MHz, where the supply curve is not fitted, and its closed-loop bandwidth, which "
              "follows from the fitted loop, each against the transistors'; and the settling times from power-up, "
              "after the step and after each edge of the overdrive, as the model's over the transistors', none of "
              "which is fitted. Only the warm wake-up at code 16 is fitted (through t_wake); the cold one is not.",
              "",
              "| corner | PSRR 100 kHz, dB: transistors / model | PSRR 3 MHz, dB: transistors / model | "
              "bandwidth error (%) | settling ratio: power-up / step / overdrive rise / fall | "
              "wake-up, us: warm / cold, transistors against model |",
              "|---|---|---|---|---|---|"]
    for row in rows:
        f = row["figures"]
        lines.append(f"| {row['corner']} | {f['transistor_psrr_100khz_db']:.2f} / {f['model_psrr_100khz_db']:.2f} | "
                     f"{f['transistor_psrr_3mhz_db']:.2f} / {f['model_psrr_3mhz_db']:.2f} | {f['bw_err_pct']:.2f} | "
                     f"{f['settle_powerup_ratio']:.2f} / {f['settle_step_ratio']:.2f} / "
                     f"{f['settle_over_rise_ratio']:.2f} / {f['settle_over_fall_ratio']:.2f} | "
                     f"{f['transistor_wake_warm_us']:.2f} / {f['transistor_wake_cold_us']:.2f} against "
                     f"{f['model_wake_warm_us']:.2f} / {f['model_wake_cold_us']:.2f} |")
    lines += ["", "What the model cannot show: the wake-up's shape and its slower cold path at codes 0 and 31 (the "
              "DAC's gate line slewing from vdd), and its dependence on the trim code; the bias's start-up at "
              "power-up, so it settles from power-up in about half the transistors' time; the supply current in "
              "transients and with out at a rail; the transistors' soft low rail at the hot corners; the open-loop "
              "gain along the swing, which it carries only as one exponential fall a side (model/README.md)."]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Records by the model at every corner")
    parser.add_argument("--run", required=True, help="spec folder of a run of the bench model_time (holds model_time/CORNER)")
    parser.add_argument("--offsets", default=str(ROOT / "doc" / "records" / "montecarlo.csv"))
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", default=str(ROOT / "build" / "records" / "model_work"))
    parser.add_argument("--describe", required=True, help="the run's command, commit and date, for the header")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        if not OSDI.is_file():
            raise RecordError(f"no {OSDI}: make model builds it")
        offsets = read_offsets(options.offsets)
        drawn = np.random.default_rng(options.seed).normal(np.mean(offsets), np.std(offsets, ddof=1), options.samples)
        rows = []
        for corner in CORNERS:
            parameters, vdd = read_parameters(Path(options.run) / "model_time" / corner / "model.sp")
            folder = Path(options.work) / corner
            folder.mkdir(parents=True, exist_ok=True)
            vsh, out = sweep(folder, parameters, vdd)
            gain, gain_err, inl = linearity(vsh, out)
            fundamental, ripple, harmonics = spectrum(folder, parameters, vdd)
            residuals, ends = calibration(parameters, drawn)
            figures = read_figures(Path(options.run) / "model_time" / corner / "command.log")
            rows.append({"corner": corner, "gain": gain, "gain_err": gain_err, "inl": inl, "out_lo": out[0],
                         "out_hi": out[-1], "fundamental": fundamental, "ripple": ripple, "harmonics": harmonics,
                         "samples": options.samples, "worst": float(np.max(np.abs(residuals))),
                         "yield400": float(np.mean(np.abs(residuals) <= LIMITS_UV[0])),
                         "yield1500": float(np.mean(np.abs(residuals) <= LIMITS_UV[1])), "ends": ends,
                         "figures": figures})
            print(f"model-records {corner}: gain {gain:.5f}, deviation {inl:.3f} uV, ripple {ripple * 1e6:.1f} uV, "
                  f"trimmed worst {rows[-1]['worst']:.1f} uV")
        header = ("# Records by the Verilog-A model\n\nGenerated by model/records.py (make model-records). Every figure "
                  f"here is from the model, with its parameters fitted by the bench `model_time` at each corner: "
                  f"{options.describe}. Offsets drawn: {options.samples}, seed {options.seed}, normal with mean "
                  f"{np.mean(offsets):.1f} uV and sigma {np.std(offsets, ddof=1):.1f} uV.")
        write(options.out, rows, header)
    except (RecordError, fit.FitError, OSError, ValueError) as error:
        print(f"model-records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

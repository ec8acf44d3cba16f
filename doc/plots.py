# ------------------------------------------------------------------------------
# plots.py
# Typical curves of the datasheet from signoff run folders
# ------------------------------------------------------------------------------
# Each curve is held against the figure that its own run printed (bandwidth, phase margin, PSRR at 1 MHz,
# settled error, DAC range and steps) before it is drawn, so a curve of another run, a swapped column or a
# wrong scale stops the script. Reading and checking need numpy alone; matplotlib is imported to draw.

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if not __package__:
    sys.path.insert(0, str(ROOT))

from records.crossings import EXTRACTED, RecordError, read_values  # noqa: E402


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# curve files
# ------------------------------------------------------------------------------

# file name and columns of each curve
CURVES = {
    "ac": ("curve_ac.txt", ("frequency (Hz)", "gain (dB)")),
    "model": ("curve_model_ac.txt", ("frequency (Hz)", "gain (dB)")),
    "psrr": ("curve_psrr.txt", ("frequency (Hz)", "PSRR (dB)")),
    "loop": ("curve_loop.txt", ("frequency (Hz)", "loop gain (dB)", "loop phase (deg)")),
    "step": ("curve_step.txt", ("time (s)", "v(out) (V)")),
    "dac": ("curve_dac.txt", ("code", "offset (uV)")),
}


def read_curve(path, kind):
    """The curve file's columns as an (n, k) array; any line that is not k finite numbers fails."""
    columns = CURVES[kind][1]
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read the {kind} curve {path}: {error.strerror or error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns):
            raise PlotError(f"{path}:{number}: {len(words)} columns, not {len(columns)} "
                            f"({', '.join(columns)})")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: {line.strip()!r} is not {len(columns)} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: {line.strip()!r} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} points; a curve needs at least 2")
    curve = np.array(rows)
    scale = curve[:, 0]
    if np.any(np.diff(scale) <= 0):
        at = int(np.argmax(np.diff(scale) <= 0)) + 2
        raise PlotError(f"{path}: the {columns[0]} column does not rise at point {at}")
    if kind in ("ac", "model", "psrr", "loop") and scale[0] <= 0:
        raise PlotError(f"{path}: frequency {scale[0]:g} Hz is not positive")
    if kind == "dac" and not np.array_equal(scale, np.arange(32)):
        raise PlotError(f"{path}: the codes are not 0 to 31")
    return curve


def netlist_of(folder):
    """'extraction' or 'schematic', from the cells file that the deck of this run folder simulated."""
    cells = Path(folder) / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as error:
        raise PlotError(f"cannot tell the netlist of {folder}: {error.strerror or error} ({cells})") from None
    return "extraction" if EXTRACTED in text else "schematic"


FOLDER = re.compile(r"^(?P<corner>.+?)(?:_(?P<what>code|sample)_(?P<number>\d+))?$")


@dataclass
class Curve:
    kind: str
    corner: str
    condition: str          # "", "code=N" or "sample N", as values.csv writes it
    netlist: str            # model, schematic or extraction
    data: np.ndarray
    folder: Path


@dataclass
class Run:
    folder: Path
    values: dict
    curves: dict = field(default_factory=dict)     # kind -> [Curve]

    def figure(self, row, corner, condition=""):
        key = (row, corner, condition)
        if key not in self.values:
            where = " ".join(part for part in (corner, condition) if part)
            raise PlotError(f"{self.folder}/spec/values.csv has no {row} at {where}")
        return self.values[key]

    def of(self, kind, corner=None, condition=None):
        return [curve for curve in self.curves.get(kind, [])
                if (corner is None or curve.corner == corner) and (condition is None or curve.condition == condition)]

    def corners(self, kind):
        seen = []
        for curve in self.curves.get(kind, []):
            if curve.corner not in seen:
                seen.append(curve.corner)
        return seen


def read_run(folder, kinds):
    """A signoff run folder's values and the curves of the given benches; each bench must have one."""
    folder = Path(folder)
    try:
        values, _ = read_values(folder / "spec" / "values.csv")
    except RecordError as error:
        raise PlotError(str(error)) from None
    corners = []
    for row, corner, _ in values:
        if corner not in corners:
            corners.append(corner)
    run = Run(folder, values)
    for kind in kinds:
        name = CURVES[kind][0]
        found = []
        # the model's curve is the bench model's (model_time writes its own copy, not read here)
        for deck in sorted((folder / "spec" / kind).glob(f"*/{name}")):
            match = FOLDER.match(deck.parent.name)
            corner, what, number = match["corner"], match["what"], match["number"]
            condition = "" if not what else (f"code={number}" if what == "code" else f"sample {number}")
            netlist = "model" if kind == "model" else netlist_of(deck.parent)
            found.append(Curve(kind, corner, condition, netlist, read_curve(deck, kind), deck.parent))
        if not found and kind != "model":
            raise PlotError(f"{folder} holds no {name} (spec/{kind}/*/{name}); was the bench run with its wrdata "
                            f"lines?")
        # corners in the order values.csv gives them, then samples and codes by number
        order = {corner: index for index, corner in enumerate(corners)}
        found.sort(key=lambda curve: (order.get(curve.corner, len(order)), curve.condition.split(" ")[0],
                                      int(re.sub(r"\D", "", curve.condition) or -1)))
        run.curves[kind] = found
    return run


# ------------------------------------------------------------------------------
# figures read from the curves, held against those that the runs printed
# ------------------------------------------------------------------------------

def crossing(x, y, level, log=True):
    """First x where y falls through level, linear in y and in log10(x) when log is set."""
    below = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    if not len(below):
        raise PlotError(f"the curve never falls through {level:g}")
    i = below[0]
    share = (y[i] - level) / (y[i] - y[i + 1])
    if log:
        return 10 ** (math.log10(x[i]) + share * (math.log10(x[i + 1]) - math.log10(x[i])))
    return x[i] + share * (x[i + 1] - x[i])


def at(x, y, where, log=True):
    """y at x = where, interpolated (in log10(x) when log is set); where must lie on the curve."""
    if not x[0] <= where <= x[-1]:
        raise PlotError(f"{where:g} lies outside the curve's {x[0]:g} .. {x[-1]:g}")
    if log:
        return float(np.interp(math.log10(where), np.log10(x), y))
    return float(np.interp(where, x, y))


def bandwidth(curve):
    """-3 dB point against the gain at the curve's first frequency, as the ac deck measures it."""
    f, gain = curve[:, 0], curve[:, 1]
    return crossing(f, gain, gain[0] - 3)


def phase_margin(curve):
    """180 deg plus the loop phase where the loop gain first falls through 0 dB."""
    f, gain, phase = curve[:, 0], curve[:, 1], curve[:, 2]
    fc = crossing(f, gain, 0.0)
    return 180 + at(f, phase, fc), fc


def settled(curve, start, stop):
    """Mean of v(out) from start to stop, by the trapezoid rule over the curve's own points."""
    t, v = curve[:, 0], curve[:, 1]
    if not (t[0] <= start < stop <= t[-1]):
        raise PlotError(f"the step curve's {t[0]:g} .. {t[-1]:g} s does not hold {start:g} .. {stop:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    levels = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(times)) / (stop - start))


# the step deck: -15 mV settled over 50..60 us, +15 mV over 90..100 us, against 0.9 V + 20 Vshunt
STEP_LEVELS = ((50e-6, 60e-6, 0.9 - 20 * 0.015), (90e-6, 100e-6, 0.9 + 20 * 0.015))


def step_error_mv(curve):
    return max(abs(settled(curve, start, stop) - target) for start, stop, target in STEP_LEVELS) * 1000


STEP_AT = 60e-6         # the shunt's edge in the step deck
SETTLE_BAND = 1e-3      # an ADC's LSB over the 1 V span at 10 bits


def settling_time(curve, start=STEP_AT, band=SETTLE_BAND):
    """Time from start until v(out) last enters band of its level over 90..100 us."""
    t, v = curve[:, 0], curve[:, 1]
    final = settled(curve, *STEP_LEVELS[1][:2])
    outside = np.nonzero((t >= start) & (np.abs(v - final) > band))[0]
    if not len(outside):
        raise PlotError(f"v(out) never leaves {band * 1e3:g} mV of its final {final:.4f} V after {start * 1e6:g} us")
    i = outside[-1]
    if i + 1 >= len(t):
        raise PlotError(f"v(out) is still outside {band * 1e3:g} mV of {final:.4f} V at the curve's end")
    edge = final + band * np.sign(v[i] - final)
    share = (v[i] - edge) / (v[i] - v[i + 1])
    return float(t[i] + share * (t[i + 1] - t[i]) - start)


def dac_figures(curve):
    offset = curve[:, 1]
    steps = np.diff(offset)
    return {"range_pos": offset[31] - offset[16], "range_neg": offset[16] - offset[0], "step_min": steps.min(),
            "step_max": steps.max()}


def agree(what, curve, read, printed, tolerance):
    if not abs(read - printed) <= tolerance:
        raise PlotError(f"{curve.folder}: {what} read from the curve is {read:.6g} but the run printed {printed:.6g} "
                        f"(tolerance {tolerance:g}); the curve and values.csv do not come from the same run or the "
                        f"curve's columns are wrong")


def check(run):
    """Hold every curve of a run against the figure that its run printed; return the figures read."""
    read = {}
    for kind, curves in run.curves.items():
        for curve in curves:
            try:
                check_one(run, curve, read)
            except PlotError as error:
                text = str(error)
                raise PlotError(text if text.startswith(str(curve.folder)) else f"{curve.folder}: {text}") from None
    return read


def check_one(run, curve, read):
    if curve.kind == "ac":
        bw = bandwidth(curve.data) / 1e3
        agree("bandwidth (kHz)", curve, bw, run.figure("bandwidth", curve.corner), 0.02 * bw)
        read[("bandwidth", curve.corner)] = bw
    elif curve.kind == "loop":
        pm, fc = phase_margin(curve.data)
        agree("phase margin (deg)", curve, pm, run.figure("phase_margin", curve.corner), 0.5)
        read[("phase_margin", curve.corner)] = pm
        read[("crossover", curve.corner)] = fc
    elif curve.kind == "psrr" and curve.condition:
        # the folder without a code is the stretch row's run at the deck's default code 16, which the code=16
        # run repeats: it is neither checked nor drawn
        psrr = at(curve.data[:, 0], curve.data[:, 1], 1e6)
        agree("PSRR at 1 MHz (dB)", curve, psrr, run.figure("psrr_1mhz", curve.corner, curve.condition), 0.05)
        read[("psrr_1mhz", curve.corner, curve.condition)] = psrr
    elif curve.kind == "step":
        error = step_error_mv(curve.data)
        agree("settled output error (mV)", curve, error, run.figure("function", curve.corner), 0.2)
        read[("function", curve.corner)] = error
        read[("settling", curve.corner)] = settling_time(curve.data)
    elif curve.kind == "dac":
        figures = dac_figures(curve.data)
        if curve.condition:
            agree("smallest DAC step (uV)", curve, figures["step_min"],
                  run.figure("dac_step_min_mismatch", curve.corner, curve.condition), 0.5)
        else:
            for name in ("range_pos", "range_neg", "step_min"):
                agree(f"DAC {name} (uV)", curve, figures[name], run.figure(f"dac_{name}", curve.corner), 0.5)
        read[("dac", curve.corner, curve.condition)] = figures


# ------------------------------------------------------------------------------
# plots: each a title, axes of lines and a footnote, drawn by draw()
# ------------------------------------------------------------------------------

@dataclass
class Line:
    x: np.ndarray
    y: np.ndarray
    label: str | None
    style: str = "-"
    color: str | None = None
    width: float = 1.2
    size: float = 2.0       # marker size, for a style that is a marker


@dataclass
class Axes:
    xlabel: str
    ylabel: str
    lines: list
    log: bool = True
    marks: list = field(default_factory=list)       # ("h" or "v", level, text): a line across or up the axes
    xlim: tuple | None = None
    ylim: tuple | None = None


@dataclass
class Plot:
    name: str
    title: str
    axes: list
    footnote: str


COLORS = ["#1f4e79", "#c55a11", "#548235", "#7030a0", "#bf9000", "#2e75b6", "#833c0b"]
NETLIST_WORDS = {"extraction": "extracted core (Magic) in the schematic bias and network",
                 "schematic": "schematic", "model": "Verilog-A model"}


def relative(folder):
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def footnote(runs, commit, extra=""):
    """'Generated by doc/plots.py ...' naming each run folder, the corners drawn from it and its netlist;
    runs holds (run, kinds) or (run, kinds, corners drawn)."""
    parts = []
    for run, kinds, *drawn in runs:
        corners = list(drawn[0]) if drawn else []
        netlists = []
        for kind in kinds:
            for corner in ([] if drawn else run.corners(kind)):
                if corner not in corners:
                    corners.append(corner)
            for curve in run.of(kind):
                if curve.netlist not in netlists:
                    netlists.append(curve.netlist)
        parts.append(f"{relative(run.folder)} ({', '.join(netlists)}; {', '.join(corners)})")
    text = f"Generated by doc/plots.py from {'; '.join(parts)}; commit {commit}."
    return text + (f" {extra}" if extra else "")


def color(index):
    return COLORS[index % len(COLORS)]


def closed_loop(extracted, schematic, model, corner, commit):
    """Model, schematic and extraction at one corner, and the extraction at the other corners."""
    lines = []
    for index, other in enumerate(extracted.corners("ac")):
        if other == corner:
            continue
        for curve in extracted.of("ac", other, ""):
            label = f"{curve.netlist}, {other}: -3 dB at {bandwidth(curve.data) / 1e3:.0f} kHz"
            lines.append(Line(curve.data[:, 0], curve.data[:, 1], label, ":", color(index + 1), 0.9))
    marks = []
    for run, style, colour in ((schematic, "--", "0.35"), (extracted, "-", color(0))):
        curves = run.of("ac", corner, "")
        if not curves:
            raise PlotError(f"{run.folder} holds no ac curve at {corner}")
        curve = curves[0]
        bw = bandwidth(curve.data)
        lines.append(Line(curve.data[:, 0], curve.data[:, 1], f"{curve.netlist}, {corner}: -3 dB at {bw / 1e3:.0f} kHz",
                          style, colour, 1.6))
        marks.append(("v", bw, ""))
    if model is None:
        note = "Model: no curve_model_ac.txt in the runs read, so no model curve is drawn."
    else:
        curves = model.of("model", corner)
        if curves:
            curve = curves[0]
            lines.append(Line(curve.data[:, 0], curve.data[:, 1], f"model, {corner}", "-.", "k", 1.4))
            note = f"Model curve from {relative(curve.folder)}."
        else:
            note = f"Model: no curve_model_ac.txt at {corner} in {relative(model.folder)}, so no model curve is drawn."
    runs = [(extracted, ["ac"]), (schematic, ["ac"], [corner])]
    return Plot("closed_loop", "Closed-loop gain, shunt to out, 10 pF",
                [Axes("frequency (Hz)", "gain (dB)", lines, marks=marks, xlim=(1e3, 1e8), ylim=(-40, 32))],
                footnote(runs, commit, note))


def psrr_plot(extracted, commit):
    lines = []
    styles = {"code=0": "--", "code=16": "-", "code=31": ":"}
    for index, corner in enumerate(extracted.corners("psrr")):
        for curve in extracted.of("psrr", corner):
            if not curve.condition:
                continue
            style = styles.get(curve.condition, "-.")
            lines.append(Line(curve.data[:, 0], curve.data[:, 1], f"{corner}, {curve.condition}", style,
                              color(index), 1.1))
    if not lines:
        raise PlotError(f"{extracted.folder} holds no psrr curve at a trim code (spec/psrr/CORNER_code_N)")
    return Plot("psrr", "Input-referred PSRR (20 x supply ripple / output ripple)",
                [Axes("frequency (Hz)", "PSRR (dB)", lines,
                      marks=[("h", 30, "limit at 1 MHz: 30 dB"), ("v", 1e6, "")])],
                footnote([(extracted, ["psrr"])], commit))


def loop_plot(extracted, commit):
    magnitude, phase = [], []
    for index, corner in enumerate(extracted.corners("loop")):
        for curve in extracted.of("loop", corner, ""):
            magnitude.append(Line(curve.data[:, 0], curve.data[:, 1], corner, "-", color(index)))
            phase.append(Line(curve.data[:, 0], curve.data[:, 2], None, "-", color(index)))
    return Plot("loop_gain", "Loop gain, gain-of-20 network, 10 pF (Tian's probe)",
                [Axes("frequency (Hz)", "loop gain (dB)", magnitude, marks=[("h", 0, "")], xlim=(100, 1e8),
                      ylim=(-60, 80)),
                 Axes("frequency (Hz)", "loop phase (deg)", phase, marks=[("h", -180, "-180 deg")], xlim=(100, 1e8),
                      ylim=(-270, 0))],
                footnote([(extracted, ["loop"])], commit))


def step_plot(extracted, commit):
    whole, zoom = [], []
    for index, corner in enumerate(extracted.corners("step")):
        for curve in extracted.of("step", corner, ""):
            t, v = curve.data[:, 0], curve.data[:, 1]
            whole.append(Line(t * 1e6, v, None, "-", color(index)))
            near = (t >= 59e-6) & (t <= 66e-6)
            settle = settling_time(curve.data)
            zoom.append(Line(t[near] * 1e6, v[near], f"{corner}: within 1 mV {settle * 1e9:.0f} ns after the edge",
                             "-", color(index)))
    return Plot("step", "Power-up (0 to vdd in 10 us) and a -15 to +15 mV shunt step at 60 us",
                [Axes("time (us)", "v(out) (V)", whole, log=False),
                 Axes("time (us)", "v(out) (V)", zoom, log=False,
                      marks=[("h", 0.6, "0.9 V - 20 x 15 mV"), ("h", 1.2, "0.9 V + 20 x 15 mV")])],
                footnote([(extracted, ["step"])], commit))


def dac_plot(extracted, commit):
    lines, steps = [], []
    samples = [curve for curve in extracted.of("dac") if curve.condition]
    for curve in samples:
        lines.append(Line(curve.data[:, 0], curve.data[:, 1] / 1e3, None, "-", "0.75", 0.8))
        steps.append(Line(curve.data[1:, 0], np.diff(curve.data[:, 1]), None, ".", "0.6", 0.8))
    for index, corner in enumerate(extracted.corners("dac")):
        for curve in extracted.of("dac", corner, ""):
            lines.append(Line(curve.data[:, 0], curve.data[:, 1] / 1e3, corner, "-", color(index)))
            steps.append(Line(curve.data[1:, 0], np.diff(curve.data[:, 1]), None, "-", color(index)))
    extra = (f"Grey: {len(samples)} mismatch samples at {samples[0].corner}." if samples else
             "No mismatch samples in this run.")
    return Plot("dac", "Trim DAC: input-referred offset and step against code, zero shunt",
                [Axes("code", "offset (mV)", lines, log=False),
                 Axes("code (upper of the two)", "step (uV)", steps, log=False,
                      marks=[("h", 540, "limits 540 and 700 uV"), ("h", 700, "")])],
                footnote([(extracted, ["dac"])], commit, extra))


def plots(extracted, schematic, model, corner, commit):
    return [closed_loop(extracted, schematic, model, corner, commit), psrr_plot(extracted, commit),
            loop_plot(extracted, commit), step_plot(extracted, commit), dac_plot(extracted, commit)]


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------

def draw(plot, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, len(plot.axes), figsize=(3.6 * len(plot.axes) + 2.4, 3.3), dpi=80,
                                   squeeze=False)
    for axis, held in zip(axes[0], plot.axes):
        for line in held.lines:
            axis.plot(line.x, line.y, line.style, color=line.color, linewidth=line.width, markersize=line.size,
                      label=line.label)
        if held.log:
            axis.set_xscale("log")
        if held.xlim:
            axis.set_xlim(*held.xlim)
        if held.ylim:
            axis.set_ylim(*held.ylim)
        for how, level, text in held.marks:
            if how == "h":
                axis.axhline(level, color="0.55", linewidth=0.6)
                where, offset = (0.02, level), (0, 2)
                transform = axis.get_yaxis_transform()
            else:
                axis.axvline(level, color="0.55", linewidth=0.6)
                where, offset = (level, 0.03), (2, 0)
                transform = axis.get_xaxis_transform()
            if text:
                axis.annotate(text, where, xycoords=transform, fontsize=6, color="0.25", xytext=offset,
                              textcoords="offset points")
        axis.set_xlabel(held.xlabel, fontsize=8)
        axis.set_ylabel(held.ylabel, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, which="both" if held.log else "major", linewidth=0.5)
    handles, labels = [], []
    for axis in axes[0]:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            if label not in labels:
                handles.append(handle)
                labels.append(label)
    if labels:
        axes[0][-1].legend(handles, labels, fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    figure.suptitle(plot.title, fontsize=9)
    figure.text(0.01, 0.01, plot.footnote, fontsize=6, color="0.3", wrap=True)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    path = Path(out) / f"{plot.name}.png"
    figure.savefig(path)
    pyplot.close(figure)
    return path


def parse(arguments):
    parser = argparse.ArgumentParser(description="Typical curves of the datasheet from signoff run folders")
    parser.add_argument("--extracted", required=True, help="run folder with the extracted core")
    parser.add_argument("--schematic", required=True, help="run folder on the schematic, holding the ac bench")
    parser.add_argument("--model", help="run folder holding curve_model_ac.txt (default: the extracted run's)")
    parser.add_argument("--corner", default="tt", help="corner of the closed-loop comparison")
    parser.add_argument("--commit", required=True, help="commit that the runs simulated")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    parser.add_argument("--check-only", action="store_true", help="read and check the curves, draw nothing")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        extracted = read_run(options.extracted, ["ac", "psrr", "loop", "step", "dac", "model"])
        schematic = read_run(options.schematic, ["ac"])
        model = read_run(options.model, ["model"]) if options.model else extracted
        for run, kind in ((extracted, "extraction"), (schematic, "schematic")):
            wrong = {curve.netlist for kinds in run.curves.values() for curve in kinds} - {kind, "model"}
            if wrong:
                raise PlotError(f"{run.folder} is given as the {kind} run but holds curves of the {wrong.pop()}")
        for run in (extracted, schematic):
            read = check(run)
            for key, value in read.items():
                if key[0] == "dac":
                    value = ", ".join(f"{name} {number:.1f} uV" for name, number in value.items())
                elif key[0] in ("settling", "crossover"):
                    value = f"{value * (1e9 if key[0] == 'settling' else 1e-3):.1f} " + \
                        ("ns" if key[0] == "settling" else "kHz")
                else:
                    value = f"{value:.3f}"
                print(f"plots: {relative(run.folder)}: {' '.join(part for part in key if part)}: {value}")
        if not model.of("model"):
            print(f"plots: no curve_model_ac.txt in {relative(model.folder)}: the closed-loop plot has no model curve")
            model = None
        drawn = plots(extracted, schematic, model, options.corner, options.commit)
        if options.check_only:
            print(f"plots: {len(drawn)} plots checked, none drawn")
            return 0
        Path(options.out).mkdir(parents=True, exist_ok=True)
        for plot in drawn:
            path = draw(plot, options.out)
            print(f"plots: wrote {path}, {path.stat().st_size // 1024} kB")
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

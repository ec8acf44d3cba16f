# ------------------------------------------------------------------------------
# montecarlo.py
# Mismatch record of the trim search at typical
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
if not __package__:
    sys.path.insert(0, str(ROOT))

from records.crossings import RecordError, commit, load, netlist_of, read_values  # noqa: E402

CODES = 32
TEMPS = (-40, 105)
FOLDER = re.compile(r"^(?P<corner>\w+?)(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SEED = re.compile(r"(?m)^\s*\.option\s+seed\s*=\s*(\d+)\s*$")
COLUMNS = ("sample", "seed", "offset_pretrim_uv", "trim_code", "offset_trim27_uv",
           *(f"offset_drift_{temp}c_uv" for temp in TEMPS))
NAMES = ("offset_pretrim_uv", "trim_code", "offset_trimmed_uv", "offset_drift_uv", "offset_trim27_uv")


# ------------------------------------------------------------------------------
# one run's samples
# ------------------------------------------------------------------------------

def read_figures(path):
    """name -> value of a trim run's printed figures; every line must be one."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: not a figure: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match[1]} = {match[2]!r} is not finite")
        figures[match[1]] = value
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    if figures["trim_code"] != int(figures["trim_code"]) or not 0 <= figures["trim_code"] < CODES:
        raise RecordError(f"{path}: trim_code {figures['trim_code']:g} is not a code")
    return figures


def read_seed(path):
    try:
        seeds = SEED.findall(Path(path).read_text())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(seeds) != 1:
        raise RecordError(f"{path}: {len(seeds)} seed lines, not one")
    return int(seeds[0])


@dataclass
class Samples:
    seed: numpy.ndarray
    pretrim: numpy.ndarray
    code: numpy.ndarray
    trim27: numpy.ndarray
    drift: dict
    judged_sigma: float
    netlist: str = "schematic"

    @property
    def trimmed(self):
        return numpy.abs(self.trim27)


def collect(run, count, corner="tt", temps=TEMPS):
    """Every sample's figures from one `signoff sim ... trim --samples COUNT` folder, checked across its runs."""
    folder = Path(run) / "spec" / "trim"
    if not folder.is_dir():
        raise RecordError(f"no trim runs in {folder}")
    runs = {}
    for path in folder.iterdir():
        match = FOLDER.match(path.name)
        if not match or match["corner"] != corner:
            raise RecordError(f"{path}: not a run of corner {corner}")
        temp = None if match["temp"] is None else float(match["temp"])
        runs[temp, int(match["sample"])] = path

    expected = {(temp, sample) for temp in (None, *map(float, temps)) for sample in range(1, count + 1)}
    if set(runs) != expected:
        missing = sorted(expected - set(runs), key=str)[:5]
        extra = sorted(set(runs) - expected, key=str)[:5]
        raise RecordError(f"{folder}: runs missing {missing}, unexpected {extra}")

    values, _ = read_values(Path(run) / "spec" / "values.csv")
    netlist = netlist_of(run)

    table = {name: [] for name in ("seed", "pretrim", "code", "trim27")}
    drift = {temp: [] for temp in temps}
    for sample in range(1, count + 1):
        base = read_figures(runs[None, sample] / "command.log")
        seed = read_seed(runs[None, sample] / "header.spice")
        if seed != sample:
            raise RecordError(f"sample {sample} ran with seed {seed}")
        judged = values.get(("offset_trimmed", corner, f"sample {sample}"))
        if judged is None or abs(judged - base["offset_trimmed_uv"]) > 1e-6:
            raise RecordError(f"sample {sample}: offset_trimmed in values.csv is {judged}, the run printed "
                              f"{base['offset_trimmed_uv']}")

        # each temperature's run searches again at 27 C and must find the same code
        for temp in temps:
            held = read_figures(runs[float(temp), sample] / "command.log")
            if read_seed(runs[float(temp), sample] / "header.spice") != sample:
                raise RecordError(f"sample {sample} at {temp} C ran with another seed")
            for name in ("offset_pretrim_uv", "trim_code", "offset_trim27_uv"):
                if held[name] != base[name]:
                    raise RecordError(f"sample {sample}: {name} is {base[name]} at 27 C and {held[name]} in the "
                                      f"run at {temp} C")
            judged = values.get(("offset_drift", corner, f"temp={temp:g} sample {sample}"))
            if judged is None or abs(judged - held["offset_drift_uv"]) > 1e-6:
                raise RecordError(f"sample {sample}: offset_drift at {temp} C in values.csv is {judged}, the run "
                                  f"printed {held['offset_drift_uv']}")
            drift[temp].append(held["offset_drift_uv"])

        table["seed"].append(seed)
        table["pretrim"].append(base["offset_pretrim_uv"])
        table["code"].append(int(base["trim_code"]))
        table["trim27"].append(base["offset_trim27_uv"])

    # signoff's own sigma of the pre-trim offset, for the statistics to meet
    sigmas = [value for (name, _, _), value in values.items() if name == "offset_pretrim_sigma"]
    if len(sigmas) != 1:
        raise RecordError(f"values.csv gives {len(sigmas)} offset_pretrim_sigma figures, not one")

    return Samples(numpy.array(table["seed"]), numpy.array(table["pretrim"]), numpy.array(table["code"]),
                   numpy.array(table["trim27"]), {temp: numpy.array(values) for temp, values in drift.items()},
                   sigmas[0], netlist)


def compare(samples, other):
    """Samples 1..n of a shorter run must repeat figure by figure in a longer one."""
    count = len(other.seed)
    if other.netlist != samples.netlist:
        raise RecordError(f"the run compared against is of the {other.netlist}, this one of the {samples.netlist}")
    if count > len(samples.seed):
        raise RecordError(f"the run compared against has {count} samples, more than {len(samples.seed)}")
    pairs = [("seed", samples.seed, other.seed), ("pretrim", samples.pretrim, other.pretrim),
             ("code", samples.code, other.code), ("trim27", samples.trim27, other.trim27)]
    pairs += [(f"drift at {temp} C", samples.drift[temp], other.drift[temp]) for temp in other.drift]
    for name, longer, shorter in pairs:
        differ = numpy.flatnonzero(longer[:count] != shorter)
        if differ.size:
            index = differ[0]
            raise RecordError(f"sample {index + 1}: {name} is {longer[index]} here and {shorter[index]} in the "
                              f"{count}-sample run")
    return count


# ------------------------------------------------------------------------------
# statistics
# ------------------------------------------------------------------------------

def statistics(samples, trimmed_limit, drift_limit):
    count = len(samples.pretrim)
    if count < 2:
        raise RecordError(f"{count} samples: a sigma needs two")
    drift = numpy.vstack([samples.drift[temp] for temp in sorted(samples.drift)])
    worst_drift = drift.max(axis=0)
    sigma = float(numpy.std(samples.pretrim, ddof=1))
    if abs(sigma - samples.judged_sigma) > 0.01:
        raise RecordError(f"pre-trim sigma is {sigma:.3f} uV here and {samples.judged_sigma:.3f} uV in signoff's "
                          "offset_pretrim_sigma")
    return {
        "count": count,
        "pretrim_mean": float(numpy.mean(samples.pretrim)),
        "pretrim_sigma": sigma,
        "pretrim_min": float(numpy.min(samples.pretrim)),
        "pretrim_max": float(numpy.max(samples.pretrim)),
        "trimmed_mean": float(numpy.mean(samples.trim27)),
        "trimmed_sigma": float(numpy.std(samples.trim27, ddof=1)),
        "trimmed_worst": float(numpy.max(samples.trimmed)),
        "trimmed_worst_sample": int(numpy.argmax(samples.trimmed)) + 1,
        "drift_worst": float(worst_drift.max()),
        "drift_worst_sample": int(numpy.argmax(worst_drift)) + 1,
        "codes": numpy.bincount(samples.code, minlength=CODES),
        "beyond_trimmed": int(numpy.count_nonzero(samples.trimmed > trimmed_limit)),
        "beyond_drift": int(numpy.count_nonzero(worst_drift > drift_limit)),
        "end_codes": int(numpy.count_nonzero((samples.code == 0) | (samples.code == CODES - 1))),
    }


def limits(config):
    merged, _ = load(config)
    found = {spec["name"]: spec.get("max") for spec in merged["spec"]}
    if found.get("offset_trimmed") is None or found.get("offset_drift") is None:
        raise RecordError(f"{config} has no max for offset_trimmed or offset_drift")
    return found["offset_trimmed"], found["offset_drift"]


# netlist kinds of signoff's values.csv, as the record words them
NETLISTS = {
    "schematic": "on the schematic (transistors, without the drawn core's wiring capacitance)",
    "extracted": "with the drawn core extracted by Magic (capacitance only) inside the schematic bias and network",
}


# ------------------------------------------------------------------------------
# record
# ------------------------------------------------------------------------------

def table_text(samples, run):
    lines = [f"# generated by records/montecarlo.py: {run['command']}, commit {run['commit']}, {run['date']}, "
             f"{samples.netlist}, corner tt",
             ",".join(COLUMNS)]
    for index in range(len(samples.seed)):
        drifts = ",".join(f"{samples.drift[temp][index]:.3f}" for temp in sorted(samples.drift))
        lines.append(f"{index + 1},{samples.seed[index]},{samples.pretrim[index]:.3f},{samples.code[index]},"
                     f"{samples.trim27[index]:.3f},{drifts}")
    return "\n".join(lines) + "\n"


def read_table(path):
    """(label, column -> array) of a table written by table_text."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(lines) < 4 or not lines[0].startswith("# generated by records/montecarlo.py: "):
        raise RecordError(f"{path}: not a table of records/montecarlo.py with two samples or more")
    if lines[1] != ",".join(COLUMNS):
        raise RecordError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    return lines[0].split(": ", 1)[1], dict(zip(COLUMNS, data.T))


def page(figures, limit, run):
    trimmed_limit, drift_limit = limit
    count = figures["count"]
    lines = [
        "# Offset and trim over mismatch",
        "",
        f"This page is generated by `records/montecarlo.py` from `{run['command']}`, on commit {run['commit']} on "
        f"{run['date']}. The {count} mismatch samples are the fixed seeds 1 to {count} at the typical corner "
        f"(tt, 1.8 V), simulated {NETLISTS[run['netlist']]} through "
        f"`signoff sim signoff/csa.toml trim --corner tt --samples {count}`. Each sample's trim search runs at "
        f"27 C and the code is then held at 27, -40 and 105 C. The run took {run['seconds']} s of wall time on "
        f"{run['jobs']} cores, and `signoff sim` exited with status {run['status']}. Every sample's seed was read "
        f"from its run's header, and each temperature's run found the same code and 27 C offset as the 27 C run.",
        "",
        run["against"],
        "",
        "## 1. Offset before and after trim",
        "",
        "The pre-trim offset is taken at the middle code 16 and 27 C, and the trimmed offset with the chosen code "
        "at 27 C. Both are input-referred. Sigma is the sample standard deviation, and the pre-trim sigma equals that of "
        "signoff's reported row `offset_pretrim_sigma` for the same run within 0.01 uV.",
        "",
        "| offset | mean (uV) | sigma (uV) | min (uV) | max (uV) |",
        "|---|---|---|---|---|",
        f"| pre-trim, code 16 | {figures['pretrim_mean']:.0f} | {figures['pretrim_sigma']:.0f} "
        f"| {figures['pretrim_min']:.0f} | {figures['pretrim_max']:.0f} |",
        f"| trimmed, 27 C | {figures['trimmed_mean']:.1f} | {figures['trimmed_sigma']:.1f} | | |",
        "",
        "The rows that judge each sample give the following counts.",
        "",
        "| figure | limit | worst | sample | beyond the limit |",
        "|---|---|---|---|---|",
        f"| trimmed offset magnitude, 27 C | at most {trimmed_limit:g} uV | {figures['trimmed_worst']:.1f} uV "
        f"| {figures['trimmed_worst_sample']} | {figures['beyond_trimmed']} of {count} |",
        f"| drift from 27 C, at -40 and 105 C | at most {drift_limit:g} uV | {figures['drift_worst']:.1f} uV "
        f"| {figures['drift_worst_sample']} | {figures['beyond_drift']} of {count} |",
        "",
        "## 2. Trim codes",
        "",
        f"{figures['end_codes']} of {count} samples trim to an end code (0 or 31), where an offset beyond the "
        "range would also land, so that count measures how well the range covers the spread. The codes chosen "
        "are counted below (codes that no sample chose are left out).",
        "",
        "| code | samples |",
        "|---|---|",
    ]
    for code, found in enumerate(figures["codes"]):
        if found:
            lines.append(f"| {code} | {found} |")
    lines += ["", "The figure `doc/offset_histogram.png` plots the pre-trim and trimmed offsets of this run. "
              "Each sample's figures are in `doc/records/montecarlo.csv`."]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def parse(arguments):
    parser = argparse.ArgumentParser(description="Mismatch record of the trim search")
    parser.add_argument("--run", required=True, help="folder of `signoff sim ... trim --samples N --out`")
    parser.add_argument("--samples", required=True, type=int)
    parser.add_argument("--against", help="folder of a shorter run whose samples must repeat")
    parser.add_argument("--against-command", default="signoff run signoff/csa.toml --only spec",
                        help="the command that made the shorter run")
    parser.add_argument("--config", default="signoff/csa.toml")
    parser.add_argument("--out", default="doc/records/montecarlo.md")
    parser.add_argument("--table", default="doc/records/montecarlo.csv")
    parser.add_argument("--command", default="make montecarlo")
    parser.add_argument("--commit", help="commit of the run (default: git's HEAD)")
    parser.add_argument("--date", required=True)
    parser.add_argument("--seconds", required=True, type=int)
    parser.add_argument("--jobs", default=3, type=int)
    parser.add_argument("--status", default=0, type=int, help="exit status of signoff sim")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        limit = limits(ROOT / options.config)
        samples = collect(options.run, options.samples)
        if options.against:
            other = collect(options.against, len(list((Path(options.against) / "spec" / "trim").glob("*_sample_*")))
                            // (1 + len(TEMPS)))
            compared = compare(samples, other)
            against = (f"Samples 1 to {compared} repeat, figure by figure, those of `{options.against_command}` "
                       f"in `{options.against}`, which ran {compared} samples.")
        else:
            against = "No shorter run was compared with this one."
        figures = statistics(samples, *limit)
        run = {"command": options.command, "commit": options.commit or commit(), "date": options.date,
               "seconds": options.seconds, "jobs": options.jobs, "status": options.status, "against": against,
               "netlist": samples.netlist}
        for path, text in ((options.out, page(figures, limit, run)), (options.table, table_text(samples, run))):
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            Path(path).write_text(text)
    except RecordError as error:
        print(f"montecarlo: error: {error}", file=sys.stderr)
        return 1

    print(f"montecarlo: {figures['count']} samples, pre-trim mean {figures['pretrim_mean']:.0f} uV, "
          f"sigma {figures['pretrim_sigma']:.0f} uV, range {figures['pretrim_min']:.0f} to {figures['pretrim_max']:.0f} uV")
    print(f"montecarlo: trimmed worst {figures['trimmed_worst']:.1f} uV (sample {figures['trimmed_worst_sample']}), "
          f"{figures['beyond_trimmed']} beyond {limit[0]:g} uV; drift worst {figures['drift_worst']:.1f} uV "
          f"(sample {figures['drift_worst_sample']}), {figures['beyond_drift']} beyond {limit[1]:g} uV; "
          f"{figures['end_codes']} at code 0 or 31")
    print(f"montecarlo: {against}")
    print(f"montecarlo: wrote {options.out} and {options.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

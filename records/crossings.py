# ------------------------------------------------------------------------------
# crossings.py
# Crossing table from the runs' values against the limits
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Budgets of the plan: stretch rows that the table still holds to their limits.
BUDGETS = ("headroom_budget", "gain_margin_budget")


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    least: float | None
    most: float | None
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        """Distance inside the limit, negative when missed."""
        margins = []
        if self.least is not None:
            margins.append(value - self.least)
        if self.most is not None:
            margins.append(self.most - value)
        return min(margins)

    def limit_text(self):
        parts = []
        if self.least is not None:
            parts.append(f">= {self.least:g}")
        if self.most is not None:
            parts.append(f"<= {self.most:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def load(path, root=ROOT, seen=None):
    """The configuration's tables with its includes added, and the file's own corners apart."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise RecordError(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error

    merged = {"corner": [], "spec": []}
    if "include" in table:
        included, _ = load(root / table["include"], root, seen)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += table.get(key, [])
    return merged, table.get("corner", [])


def rows_of(specs, benches):
    """Rows held to a limit at every corner whose bench is among those run."""
    rows, left = [], []
    for spec in specs:
        bench = spec["figure"].split(".", 1)[0]
        limited = "min" in spec or "max" in spec
        if bench not in benches or not limited:
            continue
        if spec.get("stretch") and spec["name"] not in BUDGETS:
            continue
        if "corners" in spec or "samples" in spec:
            left.append(spec["name"])
            continue
        rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"),
                        bool(spec.get("stretch"))))
    missing = set(benches) - {row.bench for row in rows}
    if missing:
        raise RecordError(f"no limited row reads bench {', '.join(sorted(missing))}")
    return rows, left


# ------------------------------------------------------------------------------
# values
# ------------------------------------------------------------------------------

COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """(row, corner, condition) -> value, and the netlists seen, from signoff's spec/values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise RecordError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise RecordError(f"{path}: no values")

    values, netlists = {}, set()
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise RecordError(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
        row, where, text_value, _, netlist = line
        words = where.split()
        if not row or not words:
            raise RecordError(f"{path}:{number}: no row or corner")
        try:
            value = float(text_value)
        except ValueError:
            raise RecordError(f"{path}:{number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: value {text_value!r} is not finite")
        key = (row, words[0], " ".join(words[1:]))
        if key in values:
            raise RecordError(f"{path}:{number}: {row} at {where} is given twice")
        values[key] = value
        netlists.add(netlist)
    return values, netlists


EXTRACTED = "extracted by Magic"


def netlist_of(run):
    """'extracted' when every deck of a signoff run folder simulated Magic's extraction of the core, 'schematic'
    when none did. signoff's values.csv names both 'schematic' for a configuration of kind models, so the decks'
    own cell files are read instead."""
    files = sorted(Path(run).glob("spec/*/*/cells.spice"))
    if not files:
        raise RecordError(f"{run} holds no deck's cells.spice")
    kinds = {EXTRACTED in path.read_text() for path in files}
    if len(kinds) != 1:
        raise RecordError(f"{run} mixes decks with and without the extracted core")
    return "extracted" if kinds.pop() else "schematic"


@dataclass
class Cell:
    value: float | None
    condition: str
    missed: bool


def worst(row, values, corner):
    """The value nearest to or furthest past the row's limit at one corner, over its conditions."""
    found = [(condition, value) for (name, where, condition), value in values.items()
             if name == row.name and where == corner]
    if not found:
        return Cell(None, "", True)
    condition, value = min(found, key=lambda item: row.margin(item[1]))
    return Cell(value, condition, row.margin(value) < 0)


def table(rows, corners, values):
    return {(corner, row.name): worst(row, values, corner) for corner in corners for row in rows}


# ------------------------------------------------------------------------------
# page
# ------------------------------------------------------------------------------

def number(value, row=None):
    """Four figures, or as many more as it takes to keep the value on its side of the limit."""
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    for digits in range(4, 10):
        text = f"{value:.{digits}g}"
        if row is None or row.margin(float(text)) == 0 and row.margin(value) == 0:
            return text
        if row.margin(float(text)) * row.margin(value) > 0:
            return text
    return repr(value)


def page(rows, corners, cells, left, run):
    names = [corner["name"] for corner in corners]
    lines = [
        "# Corner crossings",
        "",
        f"This page is generated by `records/crossings.py` from `{run['command']}`, on commit {run['commit']} "
        f"on {run['date']}. Every figure comes from the schematic (transistors fingered as drawn, without the core's wiring "
        f"capacitance, which only its extraction carries), "
        f"through `signoff sim` with the configuration `records/crossings.toml`, which adds the crossings "
        f"below to the locked corners. The runs took {run['seconds']} s on {run['jobs']} cores, and "
        f"`signoff sim` exited with status {run['status']}.",
        "",
        "## 1. Crossings",
        "",
        "Each crossing lies beyond the five locked corners. Resistors and capacitors are typical where "
        "no skew is given.",
        "",
        "| crossing | process | vdd (V) | temp (C) | res | cap |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")

    lines += [
        "",
        "## 2. Figures",
        "",
        f"The benches {', '.join(sorted({row.bench for row in rows}))} were run once at each crossing. The "
        "table gives each row's worst figure at each crossing, over the row's own conditions (trim codes for "
        "PSRR), against the row's limit. A figure past its limit is marked MISS, and a figure that no run gave "
        "is marked NO FIGURE.",
        "",
        "| crossing | " + " | ".join(row.name for row in rows) + " |",
        "|---|" + "---|" * len(rows),
        "| limit | " + " | ".join(row.limit_text() for row in rows) + " |",
    ]
    for name in names:
        texts = []
        for row in rows:
            cell = cells[name, row.name]
            if cell.value is None:
                texts.append("**NO FIGURE**")
            else:
                texts.append(number(cell.value, row) + (" **MISS**" if cell.missed else ""))
        lines.append(f"| {name} | " + " | ".join(texts) + " |")

    lines += ["", "## 3. Misses", ""]
    misses = [(name, row) for name in names for row in rows if cells[name, row.name].missed]
    if not misses:
        lines.append("Every row meets its limit at every crossing.")
    else:
        lines += ["Each figure past its limit, or missing, is listed below.", "",
                  "| crossing | row | figure | limit | where |", "|---|---|---|---|---|"]
        for name, row in misses:
            cell = cells[name, row.name]
            figure = "no figure" if cell.value is None else f"{number(cell.value, row)} {row.unit}".strip()
            lines.append(f"| {name} | {row.name} | {figure} | {row.limit_text()} | {cell.condition or '-'} |")

    lines += ["", "Budgets of the plan (`" + "`, `".join(BUDGETS) + "`) are held to their limits here as the other "
              "rows are. In sign-off `headroom_budget` is a binding row of `signoff/csa_schematic.toml` and "
              "`gain_margin_budget` a stretch row of `signoff/csa.toml`."]
    if left:
        lines.append("Rows bound to fewer corners or to mismatch samples (`" + "`, `".join(left) + "`) are left "
                     "out, because the crossings are not theirs to judge.")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def commit():
    try:
        done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot name the commit: {error}") from error
    return done.stdout.strip() + (" (with uncommitted changes)" if dirty.stdout.strip() else "")


def parse(arguments):
    parser = argparse.ArgumentParser(description="Crossing table from signoff sim's values")
    parser.add_argument("--config", default="records/crossings.toml")
    parser.add_argument("--values", default="build/records/crossings/spec/values.csv")
    parser.add_argument("--commit-only", action="store_true", help="print the commit that a run would name, and stop")
    parser.add_argument("--benches", help="benches run, with commas between them")
    parser.add_argument("--out", default="doc/records/crossings.md")
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("--commit", help="commit of the run (default: git's HEAD)")
    parser.add_argument("--date")
    parser.add_argument("--seconds", type=int)
    parser.add_argument("--jobs", default=3, type=int)
    parser.add_argument("--status", default=0, type=int, help="exit status of signoff sim")
    options = parser.parse_args(arguments)
    if not options.commit_only:
        missing = [name for name in ("benches", "date", "seconds") if getattr(options, name) is None]
        if missing:
            parser.error("the arguments --" + ", --".join(missing) + " are required")
    return options


def main(arguments=None):
    options = parse(arguments)
    try:
        if options.commit_only:
            print(commit())
            return 0
        merged, corners = load(ROOT / options.config)
        if not corners:
            raise RecordError(f"{options.config} adds no corners of its own")
        benches = [bench for bench in options.benches.split(",") if bench]
        rows, left = rows_of(merged["spec"], benches)
        values, netlists = read_values(options.values)
        if netlists != {"schematic"}:
            raise RecordError(f"values come from {', '.join(sorted(netlists))}, not the schematic alone")
        cells = table(rows, [corner["name"] for corner in corners], values)
        run = {"command": options.command, "commit": options.commit or commit(), "date": options.date,
               "seconds": options.seconds, "jobs": options.jobs, "status": options.status}
        Path(options.out).parent.mkdir(parents=True, exist_ok=True)
        Path(options.out).write_text(page(rows, corners, cells, left, run))
    except RecordError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1

    # summary
    empty = [key for key, cell in cells.items() if cell.value is None]
    missed = [key for key, cell in cells.items() if cell.missed and cell.value is not None]
    for corner, name in missed:
        row = next(row for row in rows if row.name == name)
        print(f"crossings: miss: {name} at {corner}: {number(cells[corner, name].value, row)} {row.unit}, "
              f"limit {row.limit_text()}")
    for corner, name in empty:
        print(f"crossings: no figure: {name} at {corner}", file=sys.stderr)
    print(f"crossings: {len(cells)} figures, {len(missed)} missed, {len(empty)} not given; wrote {options.out}")
    return 1 if empty else 0


if __name__ == "__main__":
    sys.exit(main())

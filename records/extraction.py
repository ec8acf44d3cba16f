# ------------------------------------------------------------------------------
# extraction.py
# Each row's worst figure on the schematic and on the extracted core
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if not __package__:
    sys.path.insert(0, str(ROOT))

from records.crossings import BUDGETS, RecordError, Row, commit, load, netlist_of, number, read_values  # noqa: E402

# signoff run signoff/csa_core.toml writes the core's extraction here, with the schematic's net names
CORE = "build/signoff/csa_core/netlists/csa_core.spice"
FOLDS = ("folda", "foldb")
TRIM = re.compile(r"(?:^|_)(?:trimb?|sela|selb)[0-9]+$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


def rows_of(specs):
    """Every row held to a limit: binding rows and the plan's budgets."""
    rows = []
    for spec in specs:
        if "min" not in spec and "max" not in spec:
            continue
        if spec.get("stretch") and spec["name"] not in BUDGETS:
            continue
        rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("min"), spec.get("max"),
                        bool(spec.get("stretch"))))
    return rows


def worst(row, values):
    """The figure nearest to or furthest past the row's limit over every corner, sample and condition."""
    found = [(value, " ".join(part for part in (where, condition) if part))
             for (name, where, condition), value in values.items() if name == row.name]
    if not found:
        return None
    return min(found, key=lambda item: row.margin(item[0]))


def compare(rows, schematic, extracted):
    """(row, schematic worst, extracted worst) for every row that either run measured."""
    table = []
    for row in rows:
        before, after = worst(row, schematic), worst(row, extracted)
        if before is None and after is None:
            continue
        if before is None or after is None:
            raise RecordError(f"{row.name} is measured on the {'extracted core' if before is None else 'schematic'} "
                              f"alone")
        table.append((row, before, after))
    if not table:
        raise RecordError("no row is measured in both runs")
    return table


# ------------------------------------------------------------------------------
# fold lanes in the extracted core
# ------------------------------------------------------------------------------

def farads(text, where):
    """A SPICE value with its scale suffix, in farads."""
    match = VALUE.match(text)
    if not match:
        raise RecordError(f"{where}: {text!r} is not a capacitance")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def capacitors(text, where, cell="csa_core"):
    """(net, net, farads) of every capacitor of the cell's subcircuit. Devices (X lines, Cc's MIM capacitor
    among them) are not counted."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, inside = None, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            found, inside = [], True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise RecordError(f"{where}: capacitor line {line!r} has no value")
            found.append((words[1], words[2], farads(words[3], where)))
    if found is None:
        raise RecordError(f"{where} holds no subcircuit {cell}")
    if inside:
        raise RecordError(f"{where}: subcircuit {cell} has no .ends")
    return found


def folds(caps, where):
    """fold -> (fF to the trim, trimb, sela and selb nets, fF to every other net)."""
    figures = {}
    for fold in FOLDS:
        trim = total = 0.0
        seen = False
        for a, b, value in caps:
            if fold not in (a, b) or a == b:
                continue
            other = b if a == fold else a
            seen = True
            total += value * 1e15
            if TRIM.search(other):
                trim += value * 1e15
        if not seen:
            raise RecordError(f"{where}: no capacitor on {fold} (is it the extraction with the schematic's names?)")
        figures[fold] = (trim, total)
    return figures


def fold_figures(core, run):
    """The folds' figures from the core's extraction, which must be the one that the extracted run simulated:
    each of its decks holds the same number of capacitors with the same sum."""
    try:
        text = Path(core).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {core}: {error}") from error
    caps = capacitors(text, core)
    for deck in sorted(Path(run).glob("spec/*/*/cells.spice")):
        theirs = capacitors(deck.read_text(), deck)
        if len(theirs) != len(caps) or abs(sum(c for *_, c in theirs) - sum(c for *_, c in caps)) > 1e-18:
            raise RecordError(f"{core} is not the extraction that {deck} simulated")
    return folds(caps, core)


def fold_page(figures, core):
    (trim_a, total_a), (trim_b, total_b) = (figures[fold] for fold in FOLDS)
    return "\n".join([
        "## Fold lanes",
        "",
        f"From the core's extraction with the schematic's net names, `{core}`, the same extraction as the "
        f"extracted runs simulated. The first column sums the capacitors between each fold and any trim, trimb, "
        f"sela or selb net (the DAC's static lines); the second is the fold's whole extracted capacitance to "
        f"other nets (Cc's MIM capacitor is a device, not counted).",
        "",
        "| fold | to trim and select nets | to all other nets |",
        "|---|---|---|",
        f"| folda | {trim_a:.2f} fF | {total_a:.1f} fF |",
        f"| foldb | {trim_b:.2f} fF | {total_b:.1f} fF |",
        f"| both; foldb - folda | {trim_a + trim_b:.2f} fF | {total_b - total_a:+.1f} fF |",
        "",
    ])


def fold_line(figures):
    (trim_a, total_a), (trim_b, total_b) = (figures[fold] for fold in FOLDS)
    return (f"fold-to-trim coupling folda {trim_a:.2f} fF, foldb {trim_b:.2f} fF ({trim_a + trim_b:.2f} fF in all); "
            f"fold capacitance folda {total_a:.1f} fF, foldb {total_b:.1f} fF (foldb - folda {total_b - total_a:+.1f} fF)")


def cell(row, found):
    value, where = found
    mark = " **MISS**" if row.margin(value) < 0 else ""
    return f"{number(value, row)}{mark} ({where})"


def page(table, run, figures=None, core=CORE):
    lines = [
        "# Extraction's effect",
        "",
        f"This page is generated by `records/extraction.py` on commit {run['commit']} on {run['date']}. It sets "
        f"each row's worst figure over the corners (and mismatch samples, where the row has them) on the "
        f"schematic beside the same row's worst figure with the drawn core extracted by Magic (capacitance only) "
        f"inside the schematic bias and network. The schematic figures come from `{run['schematic_command']}`, "
        f"the extracted ones from `{run['extracted_command']}`. A figure past its limit is marked MISS.",
        "",
        "| row | limit | schematic, worst (where) | extracted core, worst (where) |",
        "|---|---|---|---|",
    ]
    for row, before, after in table:
        lines.append(f"| {row.name} | {row.limit_text()} | {cell(row, before)} | {cell(row, after)} |")
    if figures is not None:
        lines += ["", fold_page(figures, core)]
    return "\n".join(lines) + "\n"


def parse(arguments):
    parser = argparse.ArgumentParser(description="Rows' worst figures on the schematic and the extracted core")
    parser.add_argument("--config", default="signoff/csa.toml")
    parser.add_argument("--schematic", required=True, help="output folder of a run on the schematic")
    parser.add_argument("--extracted", required=True, help="output folder of a run with the extracted core")
    parser.add_argument("--schematic-command", required=True)
    parser.add_argument("--extracted-command", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--commit", help="commit of the runs (default: git's HEAD)")
    parser.add_argument("--core", default=CORE, help="the core's extraction with the schematic's net names")
    parser.add_argument("--out", default="doc/records/extraction.md")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        merged, _ = load(ROOT / options.config)
        for run, kind in ((options.schematic, "schematic"), (options.extracted, "extracted")):
            if netlist_of(run) != kind:
                raise RecordError(f"{run} is not a run on the {kind} core")
        schematic, _ = read_values(Path(options.schematic) / "spec" / "values.csv")
        extracted, _ = read_values(Path(options.extracted) / "spec" / "values.csv")
        table = compare(rows_of(merged["spec"]), schematic, extracted)
        figures = fold_figures(options.core, options.extracted)
        run = {"commit": options.commit or commit(), "date": options.date,
               "schematic_command": options.schematic_command, "extracted_command": options.extracted_command}
        Path(options.out).parent.mkdir(parents=True, exist_ok=True)
        Path(options.out).write_text(page(table, run, figures, options.core))
    except RecordError as error:
        print(f"extraction: error: {error}", file=sys.stderr)
        return 1
    print(f"extraction: {fold_line(figures)}")
    print(f"extraction: {len(table)} rows; wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

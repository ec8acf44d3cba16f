# ------------------------------------------------------------------------------
# test_records.py
# Crossing table and mismatch record: stand-in runs
# ------------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT
from records import crossings, montecarlo

BENCHES = "network,gain,psrr,headroom"
CONFIG = "tests/cases/records_crossings.toml"


def rows():
    merged, corners = crossings.load(ROOT / CONFIG)
    found, left = crossings.rows_of(merged["spec"], BENCHES.split(","))
    return {row.name: row for row in found}, left, corners


def cells(values="records_values.csv"):
    found, _, corners = rows()
    values, _ = crossings.read_values(CASES / values)
    return crossings.table(found.values(), [corner["name"] for corner in corners], values)


def run_main(tmp_path, values="records_values.csv", benches=BENCHES):
    out = tmp_path / "crossings.md"
    code = crossings.main(["--config", CONFIG, "--values", str(CASES / values), "--benches", benches,
                           "--out", str(out), "--commit", "0123abcd", "--date", "2026-12-25", "--seconds", "7"])
    return code, out


# ------------------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------------------

def test_included_rows_and_own_corners():
    found, left, corners = rows()

    # the included tt is not a crossing
    assert [corner["name"] for corner in corners] == ["cold", "hot"]
    assert sorted(found) == ["gain_error", "headroom_budget", "input_resistance", "psrr_1mhz"]
    assert left == ["supply_current"]
    assert (found["input_resistance"].least, found["input_resistance"].most) == (25, None)
    assert (found["gain_error"].least, found["gain_error"].most) == (None, 1.5)


def test_bench_without_a_row_fails():
    merged, _ = crossings.load(ROOT / CONFIG)
    with pytest.raises(crossings.RecordError, match="noise"):
        crossings.rows_of(merged["spec"], ["network", "noise"])


def test_missing_config_fails(tmp_path):
    with pytest.raises(crossings.RecordError, match="cannot read"):
        crossings.load(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, corner, value, missed", [
    ("input_resistance", "cold", 25.001, False),   # min, just inside
    ("input_resistance", "hot", 24.999, True),     # min, just outside
    ("gain_error", "cold", 1.4999, False),         # max, just inside, worst given first
    ("gain_error", "hot", 1.5001, True),           # max, just outside, worst given last
    ("psrr_1mhz", "cold", 29.0, True),             # min, worst given last
    ("psrr_1mhz", "hot", 29.5, True),              # min, worst given first
    ("headroom_budget", "cold", 50.0, False),      # on the limit meets it
    ("headroom_budget", "hot", 49.9, True),
])
def test_worst_against_limit(name, corner, value, missed):
    cell = cells()[corner, name]
    assert cell.value == pytest.approx(value, abs=1e-12)
    assert cell.missed is missed


def test_worst_names_its_condition():
    table = cells()
    assert table["cold", "psrr_1mhz"].condition == "code=31"
    assert table["hot", "psrr_1mhz"].condition == "code=0"
    assert table["hot", "gain_error"].condition == "temp=105"


@pytest.mark.parametrize("value, text", [(24.999, "24.999"), (25.0, "25"), (25.00004, "25.00004"),
                                         (45.598187, "45.6"), (1234.567, "1235")])
def test_number_keeps_its_side_of_the_limit(value, text):
    row = crossings.Row("input_resistance", "network.rin_kohm", "kOhm", 25, None, False)
    assert crossings.number(value, row) == text


@pytest.mark.parametrize("value, margin", [(0.5, -0.5), (1.2, 0.2), (1.9, 0.1), (2.4, -0.4)])
def test_margin_of_a_window(value, margin):
    row = crossings.Row("window", "gain.x", "V", 1.0, 2.0, False)
    assert row.margin(value) == pytest.approx(margin)


def test_worst_in_a_window_picks_the_nearer_edge():
    row = crossings.Row("window", "gain.x", "V", 1.0, 2.0, False)
    for order in ([1.1, 1.95], [1.95, 1.1]):
        values = {("window", "hot", f"code={index}"): value for index, value in enumerate(order)}
        assert crossings.worst(row, values, "hot").value == 1.95


# ------------------------------------------------------------------------------
# page
# ------------------------------------------------------------------------------

def test_page_marks_misses(tmp_path):
    code, out = run_main(tmp_path)
    text = out.read_text()

    assert code == 0
    assert "| cold | 25.001 | 1.4999 | 29 **MISS** | 50 |" in text
    assert "| hot | 24.999 **MISS** | 1.5001 **MISS** | 29.5 **MISS** | 49.9 **MISS** |" in text
    assert "| hot | input_resistance | 24.999 kOhm | >= 25 kOhm | - |" in text
    assert "| hot | gain_error | 1.5001 % | <= 1.5 % | temp=105 |" in text
    assert "| cold | psrr_1mhz | 29 dB | >= 30 dB | code=31 |" in text
    assert "0123abcd" in text and "2026-12-25" in text and "schematic" in text
    assert "supply_current" in text and "310" not in text


def test_page_column_order(tmp_path):
    _, out = run_main(tmp_path)
    header = next(line for line in out.read_text().splitlines() if line.startswith("| crossing | input"))
    assert header == "| crossing | input_resistance | gain_error | psrr_1mhz | headroom_budget |"


def test_run_without_a_figure_fails(tmp_path, capsys):
    code, out = run_main(tmp_path, "records_values_gap.csv")
    assert code == 1
    assert "**NO FIGURE**" in out.read_text()
    assert "no figure: input_resistance at hot" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# garbled values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("records_values_nan.csv", "not finite"),
    ("records_values_word.csv", "not a number"),
    ("records_values_short.csv", "fields"),
    ("records_values_header.csv", "header"),
    ("records_values_twice.csv", "twice"),
    ("records_values_empty.csv", "header"),
    ("records_values_none.csv", "cannot read"),
])
def test_garbled_values_fail(tmp_path, name, message):
    with pytest.raises(crossings.RecordError, match=message):
        crossings.read_values(CASES / name)
    code, out = run_main(tmp_path, name)
    assert code == 1
    assert not out.exists()


def test_extracted_values_fail(tmp_path):
    code, out = run_main(tmp_path, "records_values_extracted.csv")
    assert code == 1
    assert not out.exists()


# ------------------------------------------------------------------------------
# mismatch record
# ------------------------------------------------------------------------------

TEMPS = (-40, 105)


def stand_in_run(folder, count=None, seed_shift=0, netlist="schematic"):
    """A signoff sim trim folder built from the samples of records_trim_samples.csv."""
    lines = (CASES / "records_trim_samples.csv").read_text().splitlines()
    samples = [dict(zip(lines[0].split(","), map(float, line.split(",")))) for line in lines[1:]][:count]
    runs = folder / "spec" / "trim"
    values = ["row,where,value,unit,netlist"]
    for sample in samples:
        number = int(sample["sample"])
        for temp in (None, *TEMPS):
            name = f"tt_sample_{number}" if temp is None else f"tt_temp_{temp}_sample_{number}"
            drift = 0.0 if temp is None else sample[f"offset_drift_{temp}c_uv"]
            held = sample["offset_trim27_uv"] + drift
            run = runs / name
            run.mkdir(parents=True)
            core = "* csa_core, extracted by Magic\n" if netlist == "extracted" else "* csa_core\n"
            (run / "cells.spice").write_text(core + ".subckt csa_core inp inn out\n.ends csa_core\n")
            (run / "header.spice").write_text(f"* tt sample {number}\n.param mismatch_factor=1\n"
                                              f".option seed={number + seed_shift} \n")
            (run / "command.log").write_text(
                f"offset_pretrim_uv = {sample['offset_pretrim_uv']:.3f}\ntrim_code = {int(sample['trim_code'])}\n"
                f"offset_trimmed_uv = {abs(held):.3f}\noffset_drift_uv = {drift:.3f}\n"
                f"offset_trim27_uv = {sample['offset_trim27_uv']:.3f}\ndac_slope_uv = 620.000\n")
            if temp is None:
                values.append(f"offset_trimmed,tt sample {number},{abs(held):.3f},uV,schematic")
            else:
                values.append(f"offset_drift,tt temp={temp} sample {number},{drift:.3f},uV,schematic")
    sigma = {5: "1581.1388300841897", 3: "1000.0", 1: "0"}[len(samples)]
    values.append(f'offset_pretrim_sigma,"tt, sigma of {len(samples)} samples",{sigma},uV,schematic')
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    return folder


@pytest.fixture
def trim_run(tmp_path):
    return stand_in_run(tmp_path / "run")


def test_statistics_of_known_samples(trim_run):
    figures = montecarlo.statistics(montecarlo.collect(trim_run, 5), 400, 1500)

    assert figures["count"] == 5
    assert figures["pretrim_mean"] == pytest.approx(3000)
    assert figures["pretrim_sigma"] == pytest.approx(1581.1388, rel=1e-6)    # sample sigma, not 1414.2
    assert (figures["pretrim_min"], figures["pretrim_max"]) == (1000, 5000)
    assert figures["trimmed_mean"] == pytest.approx(32.16)
    assert figures["codes"][[0, 12, 16, 31]].tolist() == [1, 1, 1, 2]
    assert figures["codes"].sum() == 5
    assert figures["end_codes"] == 3


def test_counts_beyond_limits(trim_run):
    figures = montecarlo.statistics(montecarlo.collect(trim_run, 5), 400, 1500)

    # 399.9 and 1500 lie on the inside; sample 2 is beyond at both temperatures and counts once
    assert figures["beyond_trimmed"] == 2
    assert figures["beyond_drift"] == 2
    assert (figures["trimmed_worst"], figures["trimmed_worst_sample"]) == (401, 5)
    assert (figures["drift_worst"], figures["drift_worst_sample"]) == (1700, 2)


def test_worst_drift_in_both_orders(trim_run):
    samples = montecarlo.collect(trim_run, 5)
    assert samples.drift[-40][0] > samples.drift[105][0]
    assert samples.drift[-40][3] < samples.drift[105][3]
    figures = montecarlo.statistics(samples, 400, 1499.95)
    assert figures["beyond_drift"] == 3    # samples 2, 3 and 4, with sample 4's worst at 105 C


def test_limits_from_the_configuration():
    assert montecarlo.limits(ROOT / "signoff" / "csa.toml") == (400, 1500)


def test_record_and_table(trim_run, tmp_path):
    out, table = tmp_path / "montecarlo.md", tmp_path / "montecarlo.csv"
    shorter = stand_in_run(tmp_path / "shorter", count=3)
    code = montecarlo.main(["--run", str(trim_run), "--samples", "5", "--against", str(shorter), "--out", str(out),
                            "--table", str(table), "--commit", "0123abcd", "--date", "2026-12-25", "--seconds", "9"])
    text = out.read_text()

    assert code == 0
    assert "| pre-trim, code 16 | 3000 | 1581 | 1000 | 5000 |" in text
    assert "| 401.0 uV | 5 | 2 of 5 |" in text
    assert "| 1700.0 uV | 2 | 2 of 5 |" in text
    assert "3 of 5 samples trim to an end code" in text
    assert "Samples 1 to 3 repeat" in text
    assert "0123abcd" in text and "9 s" in text and "schematic" in text

    label, columns = montecarlo.read_table(table)
    assert "0123abcd" in label
    assert columns["offset_pretrim_uv"].tolist() == [1000, 2000, 3000, 4000, 5000]
    assert columns["offset_drift_105c_uv"].tolist() == [10, 1600, 30, 1500, 2]


def test_sigma_against_signoff_row(trim_run):
    edit(trim_run / "spec" / "values.csv", "1581.1388300841897", "1414.2135623730951")
    samples = montecarlo.collect(trim_run, 5)
    with pytest.raises(montecarlo.RecordError, match="1581.139 uV here and 1414.214"):
        montecarlo.statistics(samples, 400, 1500)


def test_shorter_run_that_differs_fails(trim_run, tmp_path):
    shorter = stand_in_run(tmp_path / "shorter", count=3)
    log = shorter / "spec" / "trim" / "tt_temp_105_sample_2" / "command.log"
    log.write_text(log.read_text().replace("offset_drift_uv = 1600.000", "offset_drift_uv = 1600.001"))
    values = shorter / "spec" / "values.csv"
    values.write_text(values.read_text().replace("sample 2,1600.000", "sample 2,1600.001"))
    with pytest.raises(montecarlo.RecordError, match="sample 2: drift at 105 C"):
        montecarlo.compare(montecarlo.collect(trim_run, 5), montecarlo.collect(shorter, 3))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("damage, message", [
    (lambda run: edit(run / "tt_sample_3" / "command.log", "3000.000", "nan"), "not finite"),
    (lambda run: edit(run / "tt_sample_3" / "command.log", "trim_code = 16", "trim_code = sixteen"), "not a number"),
    (lambda run: edit(run / "tt_sample_3" / "command.log", "trim_code = 16\n", ""), "no trim_code"),
    (lambda run: edit(run / "tt_sample_3" / "command.log", "trim_code = 16", "trim_code = 32"), "not a code"),
    (lambda run: edit(run / "tt_sample_3" / "command.log", "\ndac", "\ntrim: error: no file\ndac"), "not a figure"),
    (lambda run: edit(run / "tt_temp_105_sample_4" / "command.log", "trim_code = 12", "trim_code = 13"),
     "trim_code is 12.0 at 27 C and 13.0"),
    (lambda run: edit(run / "tt_sample_4" / "header.spice", "seed=4", "seed=7"), "ran with seed 7"),
    (lambda run: (run / "tt_temp_-40_sample_5" / "command.log").unlink(), "cannot read"),
    (lambda run: [path.unlink() for path in (run / "tt_temp_-40_sample_5").iterdir()]
     and (run / "tt_temp_-40_sample_5").rmdir(), "runs missing"),
    (lambda run: edit(run.parent / "values.csv", "tt sample 2,400.100", "tt sample 2,400.000"),
     "offset_trimmed in values.csv"),
    (lambda run: edit(run.parent / "values.csv", "tt temp=-40 sample 5,", "tt temp=-40 sample 55,"),
     "offset_drift at -40 C in values.csv is None"),
    (lambda run: (run.parent / "values.csv").unlink(), "cannot read"),
    (lambda run: edit(run.parent / "values.csv", "offset_pretrim_sigma", "offset_sigma"), "0 offset_pretrim_sigma"),
])
def test_garbled_run_fails(trim_run, tmp_path, damage, message):
    damage(trim_run / "spec" / "trim")
    with pytest.raises(montecarlo.RecordError, match=message):
        montecarlo.collect(trim_run, 5)
    out = tmp_path / "montecarlo.md"
    code = montecarlo.main(["--run", str(trim_run), "--samples", "5", "--out", str(out), "--table",
                            str(tmp_path / "montecarlo.csv"), "--commit", "0", "--date", "0", "--seconds", "0"])
    assert code == 1
    assert not out.exists()


def test_fewer_samples_than_asked_fails(trim_run):
    with pytest.raises(montecarlo.RecordError, match="runs missing"):
        montecarlo.collect(trim_run, 6)


def test_one_sample_has_no_sigma(tmp_path):
    samples = montecarlo.collect(stand_in_run(tmp_path / "one", count=1), 1)
    with pytest.raises(montecarlo.RecordError, match="sigma"):
        montecarlo.statistics(samples, 400, 1500)


@pytest.mark.parametrize("old, new, message", [
    ("\n3,3,3000.000", "\n3,3,3000.000,1", "fields"),
    ("\n3,3,3000.000", "\n3,3,three", "not a number"),
    ("\n3,3,3000.000", "\n3,3,inf", "not finite"),
    ("sample,seed", "sample,sead", "header"),
    ("# generated by records/montecarlo.py", "# made by hand", "not a table"),
])
def test_garbled_table_fails(trim_run, tmp_path, old, new, message):
    table = tmp_path / "montecarlo.csv"
    montecarlo.main(["--run", str(trim_run), "--samples", "5", "--out", str(tmp_path / "montecarlo.md"), "--table",
                     str(table), "--commit", "0", "--date", "0", "--seconds", "0"])
    edit(table, old, new)
    with pytest.raises(montecarlo.RecordError, match=message):
        montecarlo.read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(montecarlo.RecordError, match="cannot read"):
        montecarlo.read_table(tmp_path / "none.csv")


def test_record_of_the_extracted_core(tmp_path):
    out, table = tmp_path / "montecarlo.md", tmp_path / "montecarlo.csv"
    run = stand_in_run(tmp_path / "run", netlist="extracted")
    code = montecarlo.main(["--run", str(run), "--samples", "5", "--out", str(out), "--table", str(table),
                            "--commit", "0123abcd", "--date", "2026-12-25", "--seconds", "9"])
    assert code == 0
    assert "with the drawn core extracted by Magic" in out.read_text()
    assert "extracted, corner tt" in table.read_text().splitlines()[0]


def test_runs_of_different_netlists_do_not_compare(tmp_path):
    longer = montecarlo.collect(stand_in_run(tmp_path / "longer", netlist="extracted"), 5)
    shorter = montecarlo.collect(stand_in_run(tmp_path / "shorter", count=3), 3)
    with pytest.raises(montecarlo.RecordError, match="schematic"):
        montecarlo.compare(longer, shorter)

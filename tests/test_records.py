# ------------------------------------------------------------------------------
# test_records.py
# Crossing table and mismatch record: stand-in runs
# ------------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT
from records import crossings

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

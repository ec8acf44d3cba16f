# ------------------------------------------------------------------------------
# test_extraction_record.py
# Schematic against extracted core: stand-in runs of known worst figures
# ------------------------------------------------------------------------------

import pytest

from conftest import CASES, ROOT
from records import crossings, extraction

CONFIG = "tests/cases/records_limits.toml"


def table(schematic="records_extraction_schematic.csv", extracted="records_extraction_extracted.csv"):
    merged, _ = crossings.load(ROOT / CONFIG)
    before, _ = crossings.read_values(CASES / schematic)
    after, _ = crossings.read_values(CASES / extracted)
    return {row.name: (found_before, found_after)
            for row, found_before, found_after in extraction.compare(extraction.rows_of(merged["spec"]), before, after)}


def stand_in(folder, values, core):
    """A signoff run folder: its values and one deck's cell file holding the given core."""
    deck = folder / "spec" / "gain" / "tt"
    deck.mkdir(parents=True)
    (deck / "cells.spice").write_text(core)
    if (CASES / values).exists():
        (folder / "spec" / "values.csv").write_text((CASES / values).read_text())
    return folder


SCHEMATIC_CORE = "* cells\n.subckt csa_core inp inn out\n.ends csa_core\n"
BARE_CORE = "* cells\n* csa_core, extracted by Magic\n.subckt csa_core inp inn out\n.ends csa_core\n"
CORE = CASES / "extraction_core.spice"
EXTRACTED_CORE = "* cells\n" + CORE.read_text()


def run_main(tmp_path, schematic="records_extraction_schematic.csv", extracted="records_extraction_extracted.csv",
             schematic_core=SCHEMATIC_CORE, extracted_core=EXTRACTED_CORE, core=CORE):
    out = tmp_path / "extraction.md"
    before = stand_in(tmp_path / "before", schematic, schematic_core)
    after = stand_in(tmp_path / "after", extracted, extracted_core)
    code = extraction.main(["--config", CONFIG, "--schematic", str(before),
                            "--extracted", str(after), "--schematic-command", "run s",
                            "--extracted-command", "run e", "--date", "2026-12-25", "--commit", "0123abcd",
                            "--core", str(core), "--out", str(out)])
    return code, out


# ------------------------------------------------------------------------------
# worst figures
# ------------------------------------------------------------------------------

def test_min_row_picks_the_lowest_in_either_order():
    found = table()
    # worst second in the schematic file, first in the extracted one
    assert found["input_resistance"][0] == (26.0, "cold")
    assert found["input_resistance"][1] == (24.5, "cold")


def test_max_row_picks_the_highest_in_either_order():
    found = table()
    # worst second in the schematic file, first in the extracted one, at different corners
    assert found["gain_error"][0] == (0.45, "hot")
    assert found["gain_error"][1] == (0.60, "tt")


def test_condition_is_kept_and_min_picked_in_both_orders():
    found = table()
    # worst second in the schematic file, first in the extracted one
    assert found["psrr_1mhz"][0] == (38.0, "tt code=31")
    assert found["psrr_1mhz"][1] == (29.0, "tt code=31")


def test_stretch_rows_left_out_but_budgets_kept():
    merged, _ = crossings.load(ROOT / CONFIG)
    names = [row.name for row in extraction.rows_of(merged["spec"])]
    assert "psrr_1mhz_40db" not in names
    assert "overshoot" not in names
    assert "headroom_budget" in names


# ------------------------------------------------------------------------------
# page and failures
# ------------------------------------------------------------------------------

def test_page_marks_misses(tmp_path):
    code, out = run_main(tmp_path)
    assert code == 0
    text = out.read_text()
    assert "| input_resistance | >= 25 kOhm | 26 (cold) | 24.5 **MISS** (cold) |" in text
    assert "| psrr_1mhz | >= 30 dB | 38 (tt code=31) | 29 **MISS** (tt code=31) |" in text
    assert "| gain_error | <= 1.5 % | 0.45 (hot) | 0.6 (tt) |" in text


def test_row_measured_on_one_side_fails(tmp_path):
    code, out = run_main(tmp_path, extracted="records_extraction_onesided.csv")
    assert code == 1
    assert not out.exists()


def test_extracted_run_without_the_extraction_fails(tmp_path):
    code, out = run_main(tmp_path, extracted_core=SCHEMATIC_CORE)
    assert code == 1
    assert not out.exists()


def test_schematic_run_with_the_extraction_fails(tmp_path):
    code, _ = run_main(tmp_path, schematic_core=EXTRACTED_CORE)
    assert code == 1


def test_run_without_decks_fails(tmp_path):
    assert extraction.main(["--config", CONFIG, "--schematic", str(tmp_path), "--extracted", str(tmp_path),
                            "--schematic-command", "s", "--extracted-command", "e", "--date", "d",
                            "--out", str(tmp_path / "x.md")]) == 1


def test_missing_values_fail(tmp_path):
    code, _ = run_main(tmp_path, schematic="records_none.csv")
    assert code == 1


def test_garbled_values_fail(tmp_path):
    code, _ = run_main(tmp_path, extracted="records_values_word.csv")
    assert code == 1


# ------------------------------------------------------------------------------
# fold lanes
# ------------------------------------------------------------------------------

def figures(name="extraction_core.spice"):
    path = CASES / name
    return extraction.folds(extraction.capacitors(path.read_text(), path), path)


def test_fold_figures_known_answer():
    found = figures()
    # trim nets on either side of a line; xdac_trimmer, the MIM device and the bias cell's capacitor left out
    assert found["folda"] == (pytest.approx(3.5), pytest.approx(16.5))
    assert found["foldb"] == (pytest.approx(0.5), pytest.approx(9.5))


def test_fold_figures_count_select_lines():
    found = figures("extraction_core_select.spice")
    # sela and selb lines count, as trim lines do; en and xdac_selector do not
    assert found["folda"] == (pytest.approx(2.75), pytest.approx(8.75))
    assert found["foldb"] == (pytest.approx(0.25), pytest.approx(4.25))


def test_values_with_and_without_suffix():
    assert extraction.farads("2.5f", "x") == pytest.approx(2.5e-15)
    assert extraction.farads("1.5e-16", "x") == pytest.approx(1.5e-16)
    assert extraction.farads("3p", "x") == pytest.approx(3e-12)
    assert extraction.farads("2meg", "x") == pytest.approx(2e6)


def test_page_prints_fold_figures(tmp_path, capsys):
    code, out = run_main(tmp_path)
    assert code == 0
    text = out.read_text()
    assert "| folda | 3.50 fF | 16.5 fF |" in text
    assert "| foldb | 0.50 fF | 9.5 fF |" in text
    assert "| both; foldb - folda | 4.00 fF | -7.0 fF |" in text
    assert "folda 3.50 fF, foldb 0.50 fF (4.00 fF in all)" in capsys.readouterr().out


def test_garbled_capacitor_fails(tmp_path):
    garbled = CASES / "extraction_core_garbled.spice"
    code, out = run_main(tmp_path, extracted_core="* cells\n" + garbled.read_text(), core=garbled)
    assert code == 1
    assert not out.exists()


def test_unnamed_folds_fail(tmp_path):
    unnamed = CASES / "extraction_core_unnamed.spice"
    code, _ = run_main(tmp_path, extracted_core="* cells\n" + unnamed.read_text(), core=unnamed)
    assert code == 1


def test_missing_core_fails(tmp_path):
    code, _ = run_main(tmp_path, core=tmp_path / "none.spice")
    assert code == 1


def test_core_without_the_subcircuit_fails(tmp_path):
    core = tmp_path / "bias.spice"
    core.write_text(".subckt csa_bias folda trim0\nC0 folda trim0 1f\n.ends csa_bias\n")
    code, _ = run_main(tmp_path, core=core)
    assert code == 1


def test_core_other_than_the_simulated_one_fails(tmp_path):
    code, _ = run_main(tmp_path, extracted_core=BARE_CORE)
    assert code == 1

# ------------------------------------------------------------------------------
# test_trim.py
# Trim search: synthetic offsets and stand-in decks
# ------------------------------------------------------------------------------

import pytest

from conftest import CASES, trim
from trim.search import TrimError, search
from trim.session import SimulationError

STEP = 600.0
NAMES = {"offset_pretrim_uv", "trim_code", "offset_trimmed_uv", "offset_drift_uv", "offset_trim27_uv", "dac_slope_uv",
         "trim_bracket_step_uv"}


def linear(offset, slope):
    return lambda code: offset + slope * (code - 16)


# ------------------------------------------------------------------------------
# search on synthetic offsets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [-STEP, STEP])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("whole", [0, 1, 3, 7, 14])
@pytest.mark.parametrize("part", [0.1, 0.9])
def test_nearer_code_inside_range(slope, sign, whole, part):
    steps = sign * (whole + part)
    offset = steps * STEP

    # zero lies at 16 - steps * STEP / slope; the nearer code leaves 0.1 step
    zero = 16 - offset / slope
    expected = round(zero)
    found = search(linear(offset, slope))

    assert found.code == expected
    assert found.residual == pytest.approx(offset + slope * (expected - 16), abs=1e-9)
    assert abs(found.residual) == pytest.approx(0.1 * STEP, abs=1e-9)
    assert found.pretrim == offset
    assert found.slope == pytest.approx(slope, abs=1e-9)


@pytest.mark.parametrize("offset, slope, code, residual", [
    (1750.0, -600.0, 19, -50.0),     # one side 550 uV at 18, the other 50 uV at 19
    (1750.0, 600.0, 13, -50.0),
    (-1750.0, -600.0, 13, 50.0),
    (-1750.0, 600.0, 19, 50.0),
    (290.0, -600.0, 16, 290.0),      # 290 against 310 at code 17
    (310.0, -600.0, 17, -290.0),
    (-4350.0, 600.0, 23, -150.0),
    (0.0, 600.0, 16, 0.0),
])
def test_worked_cases(offset, slope, code, residual):
    found = search(linear(offset, slope))
    assert (found.code, found.residual) == (code, pytest.approx(residual, abs=1e-9))


@pytest.mark.parametrize("offset, slope, code, residual", [
    (12000.0, -600.0, 31, 3000.0),   # beyond the DAC's reach: the end code, never a wrap
    (-12000.0, -600.0, 0, -2400.0),
    (12000.0, 600.0, 0, 2400.0),
    (-12000.0, 600.0, 31, -3000.0),
    (9000.0, -600.0, 31, 0.0),       # exactly at the ends
    (-9600.0, -600.0, 0, 0.0),
    (9310.0, -600.0, 31, 310.0),     # inside by half a step or less
    (-9890.0, -600.0, 0, -290.0),
])
def test_ends_of_range(offset, slope, code, residual):
    found = search(linear(offset, slope))
    assert (found.code, found.residual) == (code, pytest.approx(residual, abs=1e-9))


def test_uneven_dac():
    # monotonic with steps from 400 to 800 uV: the nearer code still wins
    levels = [-9000.0]
    for code in range(1, 32):
        levels.append(levels[-1] + 400.0 + 400.0 * code / 31)
    found = search(lambda code: 1000.0 + levels[code])
    best = min(range(32), key=lambda code: abs(1000.0 + levels[code]))
    assert found.code == best
    assert found.residual == 1000.0 + levels[best]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("rising", [True, False])
def test_residual_within_half_the_local_step(sign, rising):
    # steps from 400 to 800 uV, rising or falling with the code: the search leaves at most half the step
    # of the two codes around zero, which is tighter than half the mean slope where the steps are small
    steps = [400.0 + 400.0 * k / 30 for k in range(31)]
    if not rising:
        steps.reverse()
    levels = [-9000.0]
    for step in steps:
        levels.append(levels[-1] + step)
    tighter = 0
    for offset in [-8800.0 + 137.0 * k for k in range(128)]:
        values = [sign * (offset + level) for level in levels]
        found = search(lambda code: values[code])
        # the two codes around zero, from the values themselves
        ordered = values if sign > 0 else values[::-1]
        if not ordered[0] <= 0 < ordered[-1]:
            continue
        low = max(code for code in range(32) if ordered[code] <= 0)
        local = ordered[low + 1] - ordered[low]
        assert abs(found.residual) <= local / 2 + 1e-9, (offset, found.code)
        # the search's own pair: its last code whose offset is not past zero, and the next
        last = max(code for code in range(32) if sign * values[code] <= 0)
        assert found.bracket == pytest.approx(abs(values[last + 1] - values[last]), abs=1e-9)
        assert abs(found.residual) <= found.bracket / 2 + 1e-9
        assert found.residual == min(values, key=abs)
        tighter += local / 2 < abs(found.slope) / 2
    assert tighter > 20


def test_codes_measured_once():
    calls = []
    found = search(lambda code: calls.append(code) or 1750.0 - 600.0 * (code - 16))
    # middle, ends, then bits 3..0 of the search (bit 4 is the middle)
    assert calls == [16, 31, 0, 24, 20, 18, 19]
    assert found.code == 19
    assert set(found.measured) == set(calls)


def test_failed_measurement_fails_search():
    def measure(code):
        if code == 24:
            raise SimulationError("no vector out")
        return 1750.0 - 600.0 * (code - 16)

    with pytest.raises(SimulationError):
        search(measure)


def test_dead_dac_fails_search():
    with pytest.raises(TrimError):
        search(lambda code: 1750.0)


# ------------------------------------------------------------------------------
# command on stand-in decks
# ------------------------------------------------------------------------------

def test_command_known_figures(signoff_run):
    run = signoff_run(CASES / "trim_cells_plus.spice", 27)
    assert run.code == 0, run.stderr
    assert set(run.figures) == NAMES
    assert run.figures["trim_code"] == 19
    assert run.figures["offset_pretrim_uv"] == pytest.approx(1750.0, abs=0.01)
    assert run.figures["offset_trim27_uv"] == pytest.approx(-50.0, abs=0.01)
    assert run.figures["offset_trimmed_uv"] == pytest.approx(50.0, abs=0.01)
    assert run.figures["dac_slope_uv"] == pytest.approx(-600.0, abs=0.01)
    assert run.figures["trim_bracket_step_uv"] == pytest.approx(600.0, abs=0.01)
    assert run.figures["offset_drift_uv"] == 0


def test_command_rising_dac(signoff_run):
    # -150 uV at 27 C, then -3 uV/C over 78 C: -384 uV
    run = signoff_run(CASES / "trim_cells_minus.spice", 105)
    assert run.code == 0, run.stderr
    assert run.figures["trim_code"] == 23
    assert run.figures["offset_pretrim_uv"] == pytest.approx(-4350.0, abs=0.01)
    assert run.figures["offset_trim27_uv"] == pytest.approx(-150.0, abs=0.01)
    assert run.figures["offset_trimmed_uv"] == pytest.approx(384.0, abs=0.01)
    assert run.figures["offset_drift_uv"] == pytest.approx(234.0, abs=0.01)
    assert run.figures["dac_slope_uv"] == pytest.approx(600.0, abs=0.01)


def test_search_stays_at_27_c(signoff_run):
    # 4 uV/C: code 19 leaves -50 uV at 27 C, -318 uV at -40 C and +262 uV at 105 C
    runs = {temp: signoff_run(CASES / "trim_cells_plus.spice", temp) for temp in (-40, 27, 105)}
    assert all(run.code == 0 for run in runs.values()), [run.stderr for run in runs.values()]
    for name in ("offset_pretrim_uv", "trim_code", "offset_trim27_uv", "dac_slope_uv"):
        assert len({run.figures[name] for run in runs.values()}) == 1, name
    assert runs[27].figures["offset_drift_uv"] == 0
    assert runs[-40].figures["offset_trimmed_uv"] == pytest.approx(318.0, abs=0.01)
    assert runs[-40].figures["offset_drift_uv"] == pytest.approx(268.0, abs=0.01)
    assert runs[105].figures["offset_trimmed_uv"] == pytest.approx(262.0, abs=0.01)
    assert runs[105].figures["offset_drift_uv"] == pytest.approx(312.0, abs=0.01)


def test_command_by_hand(tmp_path):
    # own header: the kit's tt_mm section, the seed and the run temperature
    work = tmp_path / "work"
    run = trim(["--seed", 2, "--temp", 105, "--work", work, "--netlist", CASES / "trim_cells_plus.spice",
                "--top", CASES / "trim_csa.spice"], {})
    assert run.code == 0, run.stderr
    header = (work / "header.spice").read_text()
    assert "sky130.lib.spice tt_mm" in header
    assert ".option seed=2" in header and ".temp 105" in header and ".param vdd=1.8" in header
    assert run.figures["trim_code"] == 19
    assert run.figures["offset_drift_uv"] == pytest.approx(312.0, abs=0.01)


# ------------------------------------------------------------------------------
# failures: non-zero exit and no figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cells, message", [
    ("trim_cells_dead.spice", "supply current"),
    ("trim_cells_garbled.spice", "ngspice"),
    ("trim_cells_unsolvable.spice", "ngspice"),
    ("trim_cells_transient.spice", "transient fallback"),
    ("trim_cells_absent.spice", "no file"),
])
def test_failed_run_prints_nothing(signoff_run, cells, message):
    run = signoff_run(CASES / cells, 27)
    assert run.code != 0
    assert run.figures == {}
    assert message in run.stderr


def test_missing_top_fails(signoff_run):
    run = signoff_run(CASES / "trim_cells_plus.spice", 27, top=CASES / "trim_absent.spice")
    assert run.code != 0
    assert run.figures == {}


def test_partial_environment_fails(tmp_path):
    run = trim(["--top", CASES / "trim_csa.spice"], {"SIGNOFF_NETLIST": str(CASES / "trim_cells_plus.spice"),
                                                    "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"})
    assert run.code != 0
    assert run.figures == {}
    assert "SIGNOFF_HEADER" in run.stderr

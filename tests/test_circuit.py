# ------------------------------------------------------------------------------
# test_circuit.py
# Polarity of the op-amp and trim bookkeeping on the real circuit
# ------------------------------------------------------------------------------

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, FIGURE, INIT, ROOT, trim


def ngspice(case, folder):
    """Run a case deck at tt behind the kit's model library; returns its printed figures."""
    (folder / ".spiceinit").write_text(INIT)
    kit = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice"
    body = case.read_text().split("\n", 1)[1].replace("../../spice/", f"{ROOT}/spice/")
    deck = folder / "deck.sp"
    deck.write_text(f"* {case.stem} at tt\n.lib {kit} tt\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


# ------------------------------------------------------------------------------
# open-loop polarity (design review F9)
# ------------------------------------------------------------------------------

def test_inp_raises_out(tmp_path):
    figures = ngspice(CASES / "polarity_openloop.sp", tmp_path)
    # balance within 1 mV of inn, inside the deck's 2 mV sweep, and +1 mV on inp drives out up towards vdd
    assert abs(figures["balance"] - 0.043) < 0.001
    assert figures["out_above"] > figures["out_below"] + 0.5
    assert figures["out_above"] > 0.9 > figures["out_below"]


# ------------------------------------------------------------------------------
# drift bookkeeping of the trim search on the real circuit (design review F6)
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sample_runs(tmp_path_factory):
    temps = (-40, 27, 105)
    works = [tmp_path_factory.mktemp(f"trim_{temp}") for temp in temps]
    with ThreadPoolExecutor(len(temps)) as pool:
        done = pool.map(lambda pair: trim(["--seed", 3, "--temp", pair[0], "--work", pair[1]], {}), zip(temps, works))
    runs = dict(zip(temps, done))
    for temp, run in runs.items():
        assert run.code == 0, run.stderr
    return runs


def test_drift_is_zero_at_27c(sample_runs):
    assert sample_runs[27].figures["offset_drift_uv"] == 0


def test_pretrim_and_code_equal_at_every_temperature(sample_runs):
    reference = sample_runs[27].figures
    for temp in (-40, 105):
        figures = sample_runs[temp].figures
        assert figures["offset_pretrim_uv"] == reference["offset_pretrim_uv"]
        assert figures["trim_code"] == reference["trim_code"]
        assert figures["offset_trim27_uv"] == reference["offset_trim27_uv"]


def test_hot_and_cold_runs_move_the_offset(sample_runs):
    # the run temperature reaches the circuit: the held code's offset differs from 27 C
    assert sample_runs[-40].figures["offset_drift_uv"] > 1
    assert sample_runs[105].figures["offset_drift_uv"] > 1


def test_trimmed_residual_within_half_a_step(sample_runs):
    # half the step between the two codes around zero, which the search guarantees (printed to 1 nV)
    figures = sample_runs[27].figures
    assert 0 < figures["trim_bracket_step_uv"] < 2 * abs(figures["dac_slope_uv"])
    assert abs(figures["offset_trim27_uv"]) <= figures["trim_bracket_step_uv"] / 2 + 0.001

# ------------------------------------------------------------------------------
# test_model_records.py
# The model's records: linearity, tones and trim calibration on known answers
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from model import records


def test_linearity_known_line_and_bow():
    vsh = np.linspace(-0.025, 0.025, 51)
    # a gain of 19.9 with a 2 mV output bow at the ends: 100 uV input-referred at most after the best line
    out = 0.9 + 19.9 * vsh + 0.002 * (vsh / 0.025) ** 2
    gain, gain_err, deviation = records.linearity(vsh, out)
    assert gain == pytest.approx(19.9, rel=1e-9)
    assert gain_err == pytest.approx(-0.5, rel=1e-9)
    # the best line of x^2 on [-1, 1] sits at its mean, 1/3 of the peak (sampled: 0.3467); the largest distance 2/3
    mean = np.mean((vsh / 0.025) ** 2)
    assert deviation == pytest.approx(0.002 * (1 - mean) / 19.9 * 1e6, rel=1e-6)


def test_linearity_needs_points():
    with pytest.raises(records.RecordError):
        records.linearity([0.0, 1.0], [0.9, 1.0])


@pytest.mark.parametrize("amplitude, frequency", [(0.4, 1e3), (20e-6, 1e6)])
def test_tone_amplitude(amplitude, frequency):
    time = np.arange(0, 1e-3 + 5e-9, 10e-9)
    values = 0.4 * np.sin(2 * math.pi * 1e3 * time) + 20e-6 * np.cos(2 * math.pi * 1e6 * time + 0.3)
    assert records.tone(time, values, frequency) == pytest.approx(amplitude, rel=1e-3)


def test_tone_refuses_a_partial_period():
    time = np.arange(0, 0.75e-3, 10e-9)
    with pytest.raises(records.RecordError, match="whole number"):
        records.tone(time, np.sin(2 * math.pi * 1e3 * time), 1e3)


def test_trim_model_finds_the_nearest_code():
    parameters, _ = records.read_parameters(CASES / "model_records.sp")
    # 2.0 mV of offset at a 673.5 uV step: three steps down leaves about -20 uV, less the loop's own error
    found = records.trim_model(parameters, 2000.0)
    assert found.code == 13
    assert abs(found.residual) < 0.5 * parameters["dac_step"] * 1e6


@pytest.mark.parametrize("offsets, within", [([100.0, 12000.0], [1, 0]), ([12000.0, 100.0], [0, 1])])
def test_calibration_both_orders(offsets, within):
    parameters, _ = records.read_parameters(CASES / "model_records.sp")
    residuals, ends = records.calibration(parameters, offsets)
    assert list(np.abs(residuals) <= 400) == [bool(w) for w in within]
    assert ends == 1


def test_read_parameters():
    parameters, vdd = records.read_parameters(CASES / "model_records.sp")
    assert vdd == 1.62 and parameters["a0"] == 8278.91 and parameters["psr_d5"] == 0.0071 and parameters["roff"] == 842.1


@pytest.mark.parametrize("case", ["model_records_noparam.sp", "model_records_garbled.sp", "model_records_missing.sp"])
def test_read_parameters_refuses(case):
    with pytest.raises(records.RecordError):
        records.read_parameters(CASES / case)


def test_read_offsets():
    offsets = records.read_offsets(ROOT / "doc" / "records" / "montecarlo.csv")
    assert offsets.size == 200
    with pytest.raises(records.RecordError):
        records.read_offsets(CASES / "model_offsets_short.csv")
    with pytest.raises(records.RecordError):
        records.read_offsets(CASES / "model_table_good.txt")


def test_model_instance_takes_en_high():
    # the model's port order is the top cell's, en before vdd, and the records drive en at vdd
    parameters, vdd = records.read_parameters(CASES / "model_records.sp")
    instance = [line for line in records.model_lines(parameters).splitlines() if line.startswith("nva")]
    assert instance == ["nva sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa_va"]
    assert "ven en 0 dc 1.62" in records.drive(vdd, "dc 1.62", "dc 0", "dc 0").splitlines()


# ------------------------------------------------------------------------------
# the bench's own figures for the errors off the fit points
# ------------------------------------------------------------------------------

def test_figures_read_by_name():
    found = records.read_figures(CASES / "model_time_figures.log")
    assert found["transistor_psrr_100khz_db"] == pytest.approx(68.3313)
    assert found["model_psrr_3mhz_db"] == pytest.approx(53.1518)
    assert found["settle_step_ratio"] == pytest.approx(1.21)
    # transistors' and model's figures kept apart, not swapped
    assert found["transistor_wake_warm_us"] < found["model_wake_warm_us"]


@pytest.mark.parametrize("name", ["model_time_figures_short.log", "model_time_figures_garbled.log",
                                  "model_time_none.log"])
def test_figures_missing_or_garbled_fail(name):
    with pytest.raises(records.RecordError):
        records.read_figures(CASES / name)

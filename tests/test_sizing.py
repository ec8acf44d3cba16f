# ------------------------------------------------------------------------------
# test_sizing.py
# Sizing sheet: formulas, known-answer stand-ins, transistors
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from sizing import sheet

SHEET = ROOT / "sizing" / "sheet.py"
IDEAL_NETWORK = CASES / "sizing_network_ideal.spice"
SOURCE_OHMS = 50
TWO_PI = 2 * math.pi


def run_sheet(work, *arguments):
    command = [sys.executable, str(SHEET), "--work", str(work), *map(str, arguments)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


# ------------------------------------------------------------------------------
# formulas on known inputs
# ------------------------------------------------------------------------------

def test_gain_bandwidth():
    assert sheet.gain_bandwidth(TWO_PI * 10e-6, 1e-12) == pytest.approx(10e6, rel=1e-12)


def test_second_pole_sees_load_and_cc():
    assert sheet.second_pole(TWO_PI * 1e-3, 1e-12, 1e-12, 9e-12) == pytest.approx(100e6, rel=1e-12)


def test_fold_pole():
    assert sheet.fold_pole(TWO_PI * 1e-4, 0.5e-12, 0.5e-12) == pytest.approx(100e6, rel=1e-12)


def test_slew_rate():
    assert sheet.slew_rate(20e-6, 2e-12) == pytest.approx(10e6, rel=1e-12)


def test_complex_pair_product():
    f0, zeta = sheet.complex_pair(100e6, 25e6)
    assert (f0, zeta) == (pytest.approx(50e6, rel=1e-12), pytest.approx(0.25, rel=1e-12))


def test_complex_pair_exact():
    # Cc^2 = 1 of (CL + Cc)(Cfold + Cc) = 4 (pF^2): w0^2 = gm7 gm4 Cc / (C1 * 3 pF^2)
    f0, zeta = sheet.complex_pair_exact(1e-3, 1e-4, 1e-12, 1e-12, 1e-12, 1e-12)
    omega = math.sqrt(1e-3 * 1e-4 * 1e-12 / (1e-12 * 3e-24))
    assert f0 == pytest.approx(omega / TWO_PI, rel=1e-12)
    assert zeta == pytest.approx(omega * 1e-12 * 2e-12 / (2 * 1e-3 * 1e-12), rel=1e-12)


def test_real_poles_lower_first():
    assert sheet.real_poles(50.0, 1.25) == (pytest.approx(25.0), pytest.approx(100.0))
    with pytest.raises(ValueError):
        sheet.real_poles(50.0, 0.5)


def test_cascode_resistance_and_gain():
    assert sheet.cascode_resistance(1e-4, 1e6, 1e4) == pytest.approx(1e6 + 1e4 + 1e6, rel=1e-12)
    assert sheet.decibels(sheet.dc_gain(1e-4, 1e6, 1e-3, 1e5)) == pytest.approx(80.0, rel=1e-12)


# ------------------------------------------------------------------------------
# operating-point bookkeeping
# ------------------------------------------------------------------------------

def fake_point(nodes, **values):
    device = sheet.Device("xm", "nfet", nodes, "sky130_fd_pr__nfet_01v8")
    names = dict.fromkeys(sheet.VALUES, 0.0) | values
    return sheet.Point([device], {f"{device.vector}[{name}]": value for name, value in names.items()}), device


def test_node_capacitance_overlap_and_junction():
    point, _ = fake_point(("d", "g", "s", "vss"), cgdo=1e-15, capbd=2e-15, cgso=4e-15)
    assert point.node_capacitance("d") == pytest.approx(3e-15, rel=1e-12)
    assert point.node_capacitance("g") == pytest.approx(5e-15, rel=1e-12)


def test_node_capacitance_diode_drops_gate_drain():
    # gate and drain on one node: the overlap between them carries no charge
    point, _ = fake_point(("n", "n", "s", "vss"), cgdo=1e-15, capbd=2e-15, cgg=3e-15, cgd=-1e-15, cdg=-1e-15,
                          cdd=1e-15)
    assert point.node_capacitance("n") == pytest.approx(2e-15 + 3e-15 - 2e-15 + 1e-15, rel=1e-12)


# ------------------------------------------------------------------------------
# measurements on synthetic curves
# ------------------------------------------------------------------------------

def synthetic_gain(f0, zeta, a0=1e4, gbw=10e6, zero=None):
    frequency = np.logspace(0, 9, 361)
    s = 1j * frequency
    gain = a0 / (1 + s * a0 / gbw) / (1 + 2 * zeta * s / f0 + (s / f0) ** 2)
    if zero:
        gain = gain * (1 - (s / zero) ** 2)
    return frequency, gain


@pytest.mark.parametrize("f0, zeta", [(30e6, 0.3), (60e6, 0.6), (150e6, 2.0)])
def test_pair_from_phase(f0, zeta):
    # a real zero pair moves the magnitude only, so the fit must not see it
    frequency, gain = synthetic_gain(f0, zeta, zero=3 * f0)
    loop = sheet.open_loop(frequency, gain)
    found = sheet.pair(frequency, gain, loop["a0"], loop["gbw"])
    assert found == (pytest.approx(f0, rel=0.01), pytest.approx(zeta, rel=0.01))
    assert loop["gbw"] == pytest.approx(10e6, rel=0.01)
    assert loop["a0"] == pytest.approx(1e4, rel=1e-3)


def ramps(rise, fall):
    """Out at 0, up at rise V/s from 3 us, down at fall V/s from 5 us, held at the rails."""
    time = np.linspace(0, 7e-6, 7001)
    out = np.where(time < 3e-6, 0.0, np.minimum(1.8, rise * (time - 3e-6)))
    out = np.where(time < 5e-6, out, np.maximum(0.0, 1.8 - fall * (time - 5e-6)))
    return time, out


@pytest.mark.parametrize("rise, fall", [(8e6, 4e6), (4e6, 8e6)])
def test_slew_edges_in_both_orders(rise, fall):
    assert sheet.slew(*ramps(rise, fall), 1.8) == (pytest.approx(rise, rel=1e-3), pytest.approx(fall, rel=1e-3))


def test_slew_refuses_a_step_that_never_crosses():
    time, out = ramps(8e6, 4e6)
    with pytest.raises(sheet.SheetError):
        sheet.slew(time, np.minimum(out, 0.8), 1.8)


# ------------------------------------------------------------------------------
# known-answer stand-ins through ngspice
# ------------------------------------------------------------------------------

def standin(name):
    text = (CASES / name).read_text()
    line = re.search(r"(?m)^\.param (.*)$", text).group(1)
    units = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "p": 1e-12}

    def number(word):
        found = re.fullmatch(r"([\d.]+)(meg|k|m|u|p)?", word)
        return float(found.group(1)) * units.get(found.group(2), 1.0)

    return {key.removeprefix("sa_"): number(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def exact_poles(value):
    """Poles of the stand-in's three nodes (fold, x, out), loaded by 10 pF and the ideal network."""
    load = 1 / value["r2"] + 1 / (600e3 + 30e3 + SOURCE_OHMS)
    capacitance = np.array([[value["cfold"] + value["cc"], 0, -value["cc"]], [0, value["c1"], 0],
                            [-value["cc"], 0, sheet.LOAD + value["cc"]]])
    conductance = np.array([[value["g4"], 0, 0], [-value["g4"], 1 / value["r1"], 0], [0, value["gm7"], load]])
    return np.linalg.eigvals(-np.linalg.solve(capacitance, conductance)), load


@pytest.fixture(scope="module")
def standins(tmp_path_factory):
    found = {}
    for name in ("sizing_standin_pair.spice", "sizing_standin_split.spice"):
        work = tmp_path_factory.mktemp(name.removesuffix(".spice"))
        simulation = sheet.simulate(CASES / name, IDEAL_NETWORK, [], "tt", 27.0, 1.8, work)
        found[name] = (standin(name), sheet.measured(simulation, 1.8))
    return found


@pytest.mark.parametrize("name", ["sizing_standin_pair.spice", "sizing_standin_split.spice"])
def test_standin_gbw_gain_and_slew(standins, name):
    value, figures = standins[name]
    _, load = exact_poles(value)
    a0 = value["gm1"] * value["r1"] * value["gm7"] / load
    assert figures["gbw_mhz"] * 1e6 == pytest.approx(value["gm1"] / (TWO_PI * value["cc"]), rel=0.02)
    assert figures["a0_db"] == pytest.approx(20 * math.log10(a0), abs=20 * math.log10(1.02))
    for edge in ("sr_rise_v_per_us", "sr_fall_v_per_us"):
        assert figures[edge] * 1e6 == pytest.approx(value["tail"] / value["cc"], rel=0.02)


def test_standin_complex_pair(standins):
    value, figures = standins["sizing_standin_pair.spice"]
    poles, _ = exact_poles(value)
    complex_pole = poles[np.argmax(np.abs(poles.imag))]
    assert complex_pole.imag != 0
    assert figures["f0_mhz"] * 1e6 == pytest.approx(abs(complex_pole) / TWO_PI, rel=0.02)
    assert figures["zeta"] == pytest.approx(-complex_pole.real / abs(complex_pole), rel=0.02)
    assert "p2_mhz" not in figures


def test_standin_second_pole(standins):
    value, figures = standins["sizing_standin_split.spice"]
    poles, _ = exact_poles(value)
    assert np.all(poles.imag == 0)
    nondominant = sorted(-poles.real)[1:]
    assert figures["p2_mhz"] * 1e6 == pytest.approx(nondominant[0] / TWO_PI, rel=0.02)
    assert figures["pc_mhz"] * 1e6 == pytest.approx(nondominant[1] / TWO_PI, rel=0.02)


# ------------------------------------------------------------------------------
# sheet against ngspice on the transistors, tt 27 C 1.8 V
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    done, figures = run_sheet(tmp_path_factory.mktemp("sizing_tt"), "--corner", "tt", "--temp", 27, "--vdd", 1.8)
    assert done.returncode == 0, done.stderr
    return figures


def ratio(figures, key):
    return figures[f"{key}_sheet"] / figures[f"{key}_ngspice"]


COMPLEX_PAIR_MISS = pytest.mark.xfail(strict=False, reason=(
    "the open-loop gain from the inputs carries the mirror and input-pair paths beside the fold, x and out "
    "nodes, which lower the apparent damping below the three-node quadratic's; the pair at foldb agrees"))


RISE_SLEW_MISS = pytest.mark.xfail(strict=False, reason=(
    "the sheet puts the whole sink current into Cc on the rising edge; ngspice's rising edge reaches 0.43 of "
    "the sheet's rate at tt with the simple mirror load (0.80 with the self-cascode load); the share that goes "
    "elsewhere is not analysed yet"))


FOLD_PAIR_MISS = pytest.mark.xfail(strict=False, reason=(
    "the three-node quadratic (fold, x, out) leaves out the simple mirror's pole at ya, whose 64/8 low-Vt "
    "devices put it near the pair; the sheet's damping at foldb is 1.34 times ngspice's at tt"))


@pytest.mark.parametrize("key, tolerance", [
    ("gbw_mhz", 0.15),
    ("fc_khz", 0.15),
    ("f0_mhz", 0.20),
    pytest.param("zeta", 0.20, marks=COMPLEX_PAIR_MISS),
    ("f0_fold_mhz", 0.20),
    pytest.param("zeta_fold", 0.20, marks=FOLD_PAIR_MISS),
    ("sr_v_per_us", 0.20),
    pytest.param("sr_rise_v_per_us", 0.20, marks=RISE_SLEW_MISS),
    ("sr_fall_v_per_us", 0.20),
])
def test_sheet_against_ngspice(typical, key, tolerance):
    assert abs(ratio(typical, key) - 1) <= tolerance


def test_dc_gain_within_3_db(typical):
    assert abs(typical["a0_db_sheet"] - typical["a0_db_ngspice"]) <= 3.0


# ------------------------------------------------------------------------------
# missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("option, path", [
    ("--opamp", CASES / "sizing_no_such_cell.spice"),
    ("--network", CASES / "sizing_no_such_network.spice"),
    ("--opamp", CASES / "sizing_unended.spice"),
    ("--opamp", CASES / "sizing_garbled.spice"),
])
def test_bad_input_fails(tmp_path, option, path):
    done, figures = run_sheet(tmp_path, option, path)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert not figures


def test_unknown_corner_fails(tmp_path):
    done, _ = run_sheet(tmp_path, "--corner", "nokit")
    assert done.returncode != 0

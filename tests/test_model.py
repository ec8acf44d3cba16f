# ------------------------------------------------------------------------------
# test_model.py
# The model's fit and bench: known answers, both orders, broken inputs, and the
# Verilog-A model itself in ngspice
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from model import fit

FREQUENCY = np.logspace(1, 9, 161)          # 10 Hz .. 1 GHz, 20 points a decade, as the loop deck
BENCH = ROOT / "model" / "bench.py"


# ------------------------------------------------------------------------------
# loop gain: Tian's formula and the fit
# ------------------------------------------------------------------------------

def probe_runs(gain, r_out, r_load):
    """The two injections of a break between an amplifier (gain -gain, output resistance r_out) and a load r_load
    that the amplifier's input senses: run 1 gives v_core, v_net; run 2 the current the core's side draws."""
    v_core = -(gain + r_out / r_load) / (1 + gain + r_out / r_load)
    v_net = 1 / (1 + gain + r_out / r_load)
    v = 1 / (1 / r_load + (1 + gain) / r_out)
    i_core = -(1 + gain) * v / r_out
    return v_core, v_net, i_core


@pytest.mark.parametrize("gain, r_out, r_load", [(1000.0, 1e3, 10e3), (1000.0, 10e3, 1e3), (50.0, 200.0, 30e3)])
def test_tian_known_loop(gain, r_out, r_load):
    # the loop gain is the amplifier's gain times the divider of its output resistance and the load
    v_core, v_net, i_core = probe_runs(gain, r_out, r_load)
    assert fit.tian(v_core, v_net, i_core) == pytest.approx(gain * r_load / (r_load + r_out), rel=1e-9)


def test_tian_sign_of_current_matters():
    v_core, v_net, i_core = probe_runs(1000.0, 1e3, 10e3)
    assert fit.tian(v_core, v_net, -i_core) != pytest.approx(1000.0 * 10 / 11, rel=0.05)


@pytest.mark.parametrize("t0, fp1, f0, zeta", [
    (2300.0, 300.0, 5.3e6, 0.72),       # near the tt fit
    (400.0, 2.5e3, 3.0e6, 0.35),        # lightly damped pair below twice the crossover
    (4000.0, 120.0, 12e6, 1.3),         # overdamped pair far out
])
def test_fit_loop_recovers_known_response(t0, fp1, f0, zeta):
    found = fit.fit_loop(FREQUENCY, fit.loop_response(FREQUENCY, t0, fp1, f0, zeta))
    assert found["t0"] == pytest.approx(t0, rel=1e-3)
    assert found["fp1"] == pytest.approx(fp1, rel=1e-3)
    assert found["f0"] == pytest.approx(f0, rel=1e-3)
    assert found["zeta"] == pytest.approx(zeta, rel=1e-3)
    assert found["rms"] < 1e-6


def test_fit_loop_tells_two_pairs_apart():
    # the same loop with f0 and zeta of two corners in either order: each fit finds its own
    a = fit.fit_loop(FREQUENCY, fit.loop_response(FREQUENCY, 2000.0, 400.0, 4e6, 0.5))
    b = fit.fit_loop(FREQUENCY, fit.loop_response(FREQUENCY, 2000.0, 400.0, 8e6, 1.0))
    assert a["f0"] == pytest.approx(4e6, rel=1e-3) and b["f0"] == pytest.approx(8e6, rel=1e-3)
    assert a["zeta"] == pytest.approx(0.5, rel=1e-3) and b["zeta"] == pytest.approx(1.0, rel=1e-3)


def test_fit_loop_refuses_positive_feedback():
    with pytest.raises(fit.FitError, match="negative-feedback"):
        fit.fit_loop(FREQUENCY, -fit.loop_response(FREQUENCY, 2000.0, 400.0, 4e6, 0.5))


def test_fit_loop_refuses_a_loop_that_never_crosses():
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.fit_loop(FREQUENCY[:60], fit.loop_response(FREQUENCY[:60], 2000.0, 400.0, 4e6, 0.5))


def test_opamp_parameters_from_loop():
    beta = fit.feedback_factor(30e3, 20.0)
    assert beta == pytest.approx(30050 / 630050, rel=1e-12)
    opamp = fit.opamp_parameters({"t0": 1000.0, "fp1": 500.0, "f0": 5e6, "zeta": 0.7}, beta)
    assert opamp["a0"] == pytest.approx(1000.0 / beta)
    assert opamp["gbw"] == pytest.approx(500.0 * 1000.0 / beta)


# ------------------------------------------------------------------------------
# closed loop and supply
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner_hz", [300e3, 1.2e6])
def test_bandwidth_of_one_pole(corner_hz):
    frequency = np.logspace(2, 8, 241)
    assert fit.bandwidth(frequency, 20 / (1 + 1j * frequency / corner_hz)) == pytest.approx(corner_hz, rel=5e-3)


def test_bandwidth_first_fall_after_a_peak():
    # a peaked second-order response: the -3 dB point is w0 sqrt(1 - 2 z^2 + sqrt((1 - 2 z^2)^2 + 1))
    frequency = np.logspace(2, 8, 2401)
    f0, zeta = 1e6, 0.4
    gain = 20 / (1 + 2j * zeta * frequency / f0 - (frequency / f0) ** 2)
    a = 1 - 2 * zeta ** 2
    assert fit.bandwidth(frequency, gain) == pytest.approx(f0 * math.sqrt(a + math.sqrt(a * a + 1)), rel=1e-3)


def test_psrr_referred_by_gain_of_20():
    frequency = np.logspace(3, 7, 81)
    # 10 mV of output for 1 V of ripple: 20 log10(20 / 0.01) = 66.02 dB
    assert fit.psrr_db(frequency, np.full(frequency.size, 0.01 + 0j), 1e6) == pytest.approx(66.0206, abs=1e-3)
    with pytest.raises(fit.FitError):
        fit.psrr_db(frequency, np.full(frequency.size, 0.01 + 0j), 20e6)


@pytest.mark.parametrize("psr0, fz, fp", [(0.5, 3e5, math.inf), (0.5, math.inf, 2e5), (2.0, math.inf, 8e5)])
def test_fit_supply_recovers_zero_or_pole(psr0, fz, fp):
    f1, f2 = 100.0, 1e6
    rejection = {f1: 1e-3, f2: 0.4}             # |1 / (1 + T)| at the two frequencies
    path = lambda f: psr0 * abs(1 + 1j * f / fz) / abs(1 + 1j * f / fp)
    h1, h2 = path(f1) * rejection[f1], path(f2) * rejection[f2]
    found = fit.fit_supply(h1, h2, rejection[f1], rejection[f2], f1, f2)
    assert found[0] == pytest.approx(psr0, rel=1e-9)
    for got, want in zip(found[1:], (fz, fp)):
        assert got == want if math.isinf(want) else got == pytest.approx(want, rel=1e-9)


def test_fit_supply_refuses_a_path_steeper_than_one_zero():
    with pytest.raises(fit.FitError, match="steeper"):
        fit.fit_supply(1e-3, 1e-3 * 300, 1.0, 1.0, 100.0, 10e3)


def test_loop_rejection_is_one_over_one_plus_t():
    opamp = {"a0": 21000.0, "gbw": 21000.0 * 500.0, "f0": 5e6, "zeta": 0.7}
    beta = 1 / 21
    t = fit.loop_response([100.0], 1000.0, 500.0, 5e6, 0.7)
    assert fit.loop_rejection([100.0], opamp, beta)[0] == pytest.approx(1 / (1 + t[0]), rel=1e-9)


# ------------------------------------------------------------------------------
# offset, DAC and network
# ------------------------------------------------------------------------------

def test_offset_and_step_known():
    # out = ref + 20 (vos + step (code - 16)) with vos = -150 uV, step = 620 uV
    out = {code: 0.9 + 20 * (-150e-6 + 620e-6 * (code - 16)) for code in (0, 16, 31)}
    vos, step = fit.offset_and_step(out[0], out[16], out[31], 0.9, 20.0)
    assert vos == pytest.approx(-150e-6, rel=1e-9)
    assert step == pytest.approx(620e-6, rel=1e-9)


def test_offset_and_step_refuse_a_falling_code():
    out = {code: 0.9 - 20 * 620e-6 * (code - 16) for code in (0, 16, 31)}
    with pytest.raises(fit.FitError, match="not rising"):
        fit.offset_and_step(out[0], out[16], out[31], 0.9, 20.0)


def test_network_leg_known():
    # 30 k and 600 k from a 10 mV source to a 0.9 V reference
    current = (0.01 - 0.9) / 630e3
    v_in = 0.01 - current * 30e3
    rin, ratio = fit.network(0.01, v_in, 0.9, current)
    assert rin == pytest.approx(30e3, rel=1e-9)
    assert ratio == pytest.approx(20.0, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.network(0.01, v_in, 0.9, -current)


# ------------------------------------------------------------------------------
# reading ngspice's output
# ------------------------------------------------------------------------------

def test_read_table_good():
    frequency, vectors = fit.read_table(CASES / "model_table_good.txt", ["v(out)"])
    assert frequency.size == 11 and frequency[0] == 100.0
    assert vectors["v(out)"][0] == pytest.approx(19.9528166 - 2.09063425e-3j)


@pytest.mark.parametrize("case", ["missing", "nan", "garbled", "header", "short", "gap", "order"])
def test_read_table_refuses(case):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / f"model_table_{case}.txt", ["v(out)"])


def test_read_table_refuses_the_wrong_vector():
    with pytest.raises(fit.FitError, match="header"):
        fit.read_table(CASES / "model_table_good.txt", ["v(outc)"])


def test_read_values():
    text = "No. of Data Rows : 1\nout_c0 = 8.81e-01\nidd_ua = 1.083e+02\n"
    assert fit.read_values(text, ["out_c0", "idd_ua"]) == {"out_c0": 0.881, "idd_ua": 108.3}
    with pytest.raises(fit.FitError, match="printed no"):
        fit.read_values(text, ["out_c0", "out_c31"])
    with pytest.raises(fit.FitError, match="unreadable"):
        fit.read_values("out_c0 = x8.81\n", ["out_c0"])


def test_curve_file(tmp_path):
    path = tmp_path / "curve.txt"
    fit.write_curve(path, [100.0, 1e6], [20.0, 20 / math.sqrt(2)])
    rows = [line.split() for line in path.read_text().splitlines()]
    assert len(rows) == 2 and all(len(row) == 2 for row in rows)
    assert float(rows[0][1]) == pytest.approx(26.0206, abs=1e-4)
    assert float(rows[1][1]) == pytest.approx(26.0206 - 3.0103, abs=1e-4)


# ------------------------------------------------------------------------------
# the bench as a command
# ------------------------------------------------------------------------------

def bench(environment):
    base = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "SPICE_USERINIT"))}
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=base | environment, capture_output=True,
                          text=True, timeout=60)


def test_bench_outside_signoff_fails():
    done = bench({})
    assert done.returncode == 1 and "not set" in done.stderr and "=" not in done.stdout


def test_bench_with_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    done = bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                  "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    assert done.returncode == 1 and "no file" in done.stderr


def test_bench_with_broken_cells_fails(tmp_path):
    # cells that ngspice cannot read: the loop deck must fail, and the bench with it
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt csa_core a b\nr1 a b\n.ends\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    if not (ROOT / "build" / "model" / "csa.osdi").is_file():
        pytest.fail("build/model/csa.osdi is missing: make model builds it")
    done = bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(tmp_path),
                  "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 1 and "model: error: loop" in done.stderr


# ------------------------------------------------------------------------------
# the Verilog-A model in ngspice, against its own equations
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path_factory.mktemp("osdi") / "csa.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "csa.va"), "-o", str(path)], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path


def run_model(folder, osdi, parameters, code=16, vsh=0.0, vdd=1.8):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    bits = "\n".join(f"vt{k} trim{k} 0 dc {vdd * ((code >> k) & 1):g}" for k in range(5))
    deck = folder / "model.sp"
    deck.write_text(f"""* the model alone
.model csa_va csa_model {values}
nva sp sn ref out trim0 trim1 trim2 trim3 trim4 vdd 0 csa_va
vdd vdd 0 dc {vdd:g} ac 0
vsp sp 0 dc {vsh / 2:g}
vsn sn 0 dc {-vsh / 2:g}
vref ref 0 dc 0.9
{bits}
cload out 0 10p
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
op
let out_dc = v(out)
let idd_ua = -i(vdd) * 1e6
print out_dc idd_ua
alter vsp ac = 0.5
alter vsn ac = -0.5
ac dec 40 100 100meg
wrdata model_ac.txt v(out)
alter vsp ac = 0
alter vsn ac = 0
alter vdd ac = 1
ac dec 40 100 100meg
wrdata model_psrr.txt v(out)
.endc
.end
""")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = fit.read_values(done.stdout, ["out_dc", "idd_ua"])
    f, ac = fit.read_table(folder / "model_ac.txt", ["v(out)"])
    _, ps = fit.read_table(folder / "model_psrr.txt", ["v(out)"])
    return values, f, ac["v(out)"], ps["v(out)"]


PARAMETERS = {"rin": 30e3, "ratio": 20.0, "a0": 20000.0, "gbw": 14e6, "f0": 5e6, "zeta": 0.7,
              "vos16": -200e-6, "dac_step": 620e-6, "psr0": 0.5, "psr_fz": 1e15, "psr_fp": 2e5,
              "vdd0": 1.8, "vmid": 0.9, "idd0": 108e-6}


def test_model_closed_loop_is_its_equations(osdi, tmp_path):
    values, f, ac, ps = run_model(tmp_path, osdi, PARAMETERS)
    beta = fit.feedback_factor(PARAMETERS["rin"], PARAMETERS["ratio"], rsource=0.0)
    opamp = {name: PARAMETERS[name] for name in ("a0", "gbw", "f0", "zeta")}
    a = fit.loop_response(f, opamp["a0"], opamp["gbw"] / opamp["a0"], opamp["f0"], opamp["zeta"])
    expected = PARAMETERS["ratio"] * a * beta / (1 + a * beta)
    assert fit.bandwidth(f, ac) == pytest.approx(fit.bandwidth(f, expected), rel=5e-3)
    assert abs(ac[0]) == pytest.approx(20.0, rel=2e-3)
    # supply: psr0 / (1 + j f/fp) through 1 / (1 + T)
    supply = PARAMETERS["psr0"] / (1 + 1j * f / PARAMETERS["psr_fp"]) / (1 + a * beta)
    assert fit.at(f, ps, 1e6) == pytest.approx(fit.at(f, supply, 1e6), rel=1e-2)
    assert fit.at(f, ps, 100.0) == pytest.approx(fit.at(f, supply, 100.0), rel=1e-2)
    assert values["idd_ua"] == pytest.approx(108.0, rel=1e-6)


@pytest.mark.parametrize("code", [0, 31])
def test_model_trim_code_moves_out_by_the_step(osdi, tmp_path, code):
    # out = 0.9 + 20 (vos16 + step (code - 16)) with an ideal op-amp; pins above vdd/2 read 1. With a0, at the
    # op-amp's input (out - vmid) / a0 = (0.9 - out) / 21 + 20 vos / 21, so
    # out = (0.9 + 20 vos + 21 vmid / a0) / (1 + 21 / a0), which differs by about 0.2 mV at code 0.
    values, *_ = run_model(tmp_path, osdi, PARAMETERS, code=code)
    vos = PARAMETERS["vos16"] + PARAMETERS["dac_step"] * (code - 16)
    a0, vmid = PARAMETERS["a0"], PARAMETERS["vmid"]
    assert values["out_dc"] == pytest.approx((0.9 + 20 * vos + 21 * vmid / a0) / (1 + 21 / a0), abs=20e-6)


def test_model_output_limits_near_the_rails(osdi, tmp_path):
    high, *_ = run_model(tmp_path, osdi, PARAMETERS, vsh=0.2)
    low, *_ = run_model(tmp_path, osdi, PARAMETERS, vsh=-0.2)
    assert 1.8 - 0.15 - 0.02 < high["out_dc"] < 1.8 - 0.15 + 0.001
    assert 0.1 - 0.001 < low["out_dc"] < 0.1 + 0.02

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


OPAMP = {"a0": 1e5, "gbw": 12e6, "f0": 7e6, "zeta": 1.8}
SUPPLY_F = np.logspace(2, 8, 241)           # 100 Hz .. 100 MHz, 40 points a decade, as the closed deck


def supply_path(poles_mhz, zeros_mhz, gain):
    """N and D (coefficients of S^0..S^5, S = j f / 1 MHz) of gain prod(1 - S/z) / prod(1 - S/p)."""
    numerator = np.real(np.poly(zeros_mhz))[::-1] / np.real(np.prod(-np.asarray(zeros_mhz)))
    denominator = np.real(np.poly(poles_mhz))[::-1] / np.real(np.prod(-np.asarray(poles_mhz)))
    return gain * numerator, denominator


# a path like the transistors' at tt: a notch near 2 MHz, a peak near 9 MHz
POLES = [-0.7, -1.2 + 0.3j, -1.2 - 0.3j, -2 + 9j, -2 - 9j]
ZEROS = [-0.25, 8.0, 0.02 + 1.96j, 0.02 - 1.96j, -120.0]


@pytest.mark.parametrize("psr_in, gain", [(5e-6, 0.04), (4e-5, 0.01)])
def test_fit_supply_recovers_a_known_path(psr_in, gain):
    numerator, denominator = supply_path(POLES, ZEROS, gain)
    beta = 1 / 21
    closed = fit.supply_curve(SUPPLY_F, psr_in, numerator, denominator, OPAMP, beta)
    keep = fit.fit_points(SUPPLY_F, (1e3, 1e7), (1e5, 3e6), 0.06)
    found_in, found_n, found_d, rms = fit.fit_supply(SUPPLY_F[keep], closed[keep], OPAMP, beta)
    assert found_in == pytest.approx(psr_in, rel=1e-4)
    assert rms < 1e-6
    # judged where it was not fitted
    again = fit.supply_curve(SUPPLY_F, found_in, found_n, found_d, OPAMP, beta)
    for target in (1e5, 3e6):
        assert fit.psrr_db(SUPPLY_F, again, target) == pytest.approx(fit.psrr_db(SUPPLY_F, closed, target), abs=1e-3)
    assert sorted(np.round(-np.roots(found_d[::-1]).real, 4)) == sorted(np.round(-np.array(POLES).real, 4))


def test_fit_supply_keeps_its_poles_stable():
    # one pole in the right half plane: the model's path must not grow, so the fit mirrors it
    numerator, denominator = supply_path([0.7, -1.2 + 0.3j, -1.2 - 0.3j, -2 + 9j, -2 - 9j], ZEROS, 0.04)
    closed = fit.supply_curve(SUPPLY_F, 5e-6, numerator, denominator, OPAMP, 1 / 21)
    keep = fit.fit_points(SUPPLY_F, (1e3, 1e7), (1e5, 3e6), 0.06)
    _, _, found_d, _ = fit.fit_supply(SUPPLY_F[keep], closed[keep], OPAMP, 1 / 21)
    assert np.all(np.roots(found_d[::-1]).real < 0)


def test_fit_supply_refuses_too_few_points_and_a_zero():
    numerator, denominator = supply_path(POLES, ZEROS, 0.04)
    closed = fit.supply_curve(SUPPLY_F, 5e-6, numerator, denominator, OPAMP, 1 / 21)
    with pytest.raises(fit.FitError, match="at least"):
        fit.fit_supply(SUPPLY_F[:10], closed[:10], OPAMP, 1 / 21)
    closed[50] = 0
    with pytest.raises(fit.FitError, match="zero"):
        fit.fit_supply(SUPPLY_F, closed, OPAMP, 1 / 21)


def test_fit_points_keep_clear_of_the_judged_frequencies():
    keep = fit.fit_points(SUPPLY_F, (1e3, 1e7), (1e5, 3e6), 0.06)
    kept = SUPPLY_F[keep]
    assert kept[0] == pytest.approx(1e3) and kept[-1] == pytest.approx(1e7)
    for target in (1e5, 3e6):
        assert np.min(np.abs(np.log10(kept) - math.log10(target))) > 0.06
    # 40 a decade over four decades, less five points within 0.06 decade of each judged frequency
    assert kept.size == 161 - 5 - 5


def test_loop_rejection_is_one_over_one_plus_t():
    opamp = {"a0": 21000.0, "gbw": 21000.0 * 500.0, "f0": 5e6, "zeta": 0.7}
    beta = 1 / 21
    t = fit.loop_response([100.0], 1000.0, 500.0, 5e6, 0.7)
    assert fit.loop_rejection([100.0], opamp, beta)[0] == pytest.approx(1 / (1 + t[0]), rel=1e-9)


# ------------------------------------------------------------------------------
# time domain: settling, slew, wake-up lag, worst of
# ------------------------------------------------------------------------------

TIME = np.linspace(0, 20e-6, 20001)


@pytest.mark.parametrize("start_level, level", [(0.0, 0.9), (1.8, 0.9), (0.6, 1.2)])
def test_settling_of_a_known_exponential(start_level, level):
    # from t = 2 us: level + (start - level) exp(-(t - 2 us) / 1 us) enters 15 mV at 1 us ln(|start - level| / 15 mV)
    tau = 1e-6
    values = np.where(TIME < 2e-6, start_level, level + (start_level - level) * np.exp(-(TIME - 2e-6) / tau))
    expected = tau * math.log(abs(start_level - level) / 0.015)
    assert fit.settling(TIME, values, 2e-6, 20e-6, level, 0.015) == pytest.approx(expected, rel=1e-3)


def test_settling_reads_the_window_when_it_never_settles():
    values = np.full(TIME.size, 1.65)
    assert fit.settling(TIME, values, 0.0, 20e-6, 0.6, 0.015) == pytest.approx(20e-6)
    # a curve that ends outside the band reads the window even if it passed through it
    ramp = np.linspace(0.0, 1.8, TIME.size)
    assert fit.settling(TIME, ramp, 0.0, 20e-6, 0.9, 0.015) == pytest.approx(20e-6)


def test_settling_of_a_curve_that_never_leaves_is_zero():
    assert fit.settling(TIME, np.full(TIME.size, 0.9), 1e-6, 20e-6, 0.905, 0.015) == 0.0
    with pytest.raises(fit.FitError):
        fit.settling(TIME, np.full(TIME.size, 0.9), 1e-6, 30e-6, 0.9, 0.015)


def test_mean_over_a_ramp():
    ramp = np.linspace(0.0, 2.0, TIME.size)         # 0.1 V/us
    assert fit.mean_over(TIME, ramp, 5e-6, 15e-6) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.mean_over(TIME, ramp, 15e-6, 25e-6)


@pytest.mark.parametrize("low, high", [(0.0, 1.8), (1.8, 0.0)])
def test_slew_of_a_known_edge(low, high):
    # 1.8 V in 0.9 us from 5 us: 2 V/us either way
    share = np.clip((TIME - 5e-6) / 0.9e-6, 0, 1)
    values = low + (high - low) * share
    assert fit.slew(TIME, values, 4e-6, 20e-6, low, high) == pytest.approx(2e6, rel=1e-3)


def test_slew_refuses_an_edge_that_does_not_come():
    values = np.full(TIME.size, 0.1)
    with pytest.raises(fit.FitError, match="never reaches"):
        fit.slew(TIME, values, 4e-6, 20e-6, 0.0, 1.8)
    # the edge of the wrong sign: falling where a rising one is asked for
    falling = 1.8 - 1.8 * np.clip((TIME - 5e-6) / 0.9e-6, 0, 1)
    with pytest.raises(fit.FitError):
        fit.slew(TIME, falling, 4e-6, 20e-6, 0.0, 1.8)


def test_wake_lag_known():
    # out follows top (1 - exp(-t / lag)) and enters 0.9 V - 15 mV when the limit reaches 0.885 V
    lag = fit.wake_lag(3e-6, 0.9, 1.8, 0.015)
    assert 1.8 * (1 - math.exp(-3e-6 / lag)) == pytest.approx(0.885, rel=1e-12)
    assert lag == pytest.approx(3e-6 / -math.log(1 - 0.885 / 1.8), rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.wake_lag(3e-6, 1.9, 1.8, 0.015)


@pytest.mark.parametrize("figures, name", [({"a": 1.2, "b": 0.4}, "a"), ({"a": 0.4, "b": 1.2}, "b")])
def test_worst_of_in_both_orders(figures, name):
    assert fit.worst(figures) == (name, figures[name])


def test_ratio_needs_a_transistor_time():
    assert fit.ratio(1.5e-6, 1e-6, "step") == pytest.approx(1.5)
    with pytest.raises(fit.FitError, match="step"):
        fit.ratio(1.5e-6, 0.0, "step")


# ------------------------------------------------------------------------------
# swing and shutdown
# ------------------------------------------------------------------------------

def swing_curve(shunt, lo, hi, knee_lo, knee_hi, a0=1e5, beta=1 / 21, vmid=0.9):
    """out of the model's DC equation: line - x = (x - vmid) / (a0 beta) (1 / g(x) - 1), by bisection."""
    line = vmid + 20 * shunt
    out = []
    for target in line:
        a, b = (vmid, hi) if target > vmid else (lo, vmid)
        for _ in range(200):
            x = (a + b) / 2
            gain = max(fit.swing_gain(x, lo, hi, knee_lo, knee_hi, vmid), 1e-300)
            miss = target - x - (x - vmid) / (a0 * beta) * (1 / gain - 1)
            if (miss > 0) == (target > vmid):
                a, b = (x, b) if target > vmid else (a, x)
            else:
                a, b = (a, x) if target > vmid else (x, b)
        out.append((a + b) / 2)
    return np.array(out)


@pytest.mark.parametrize("lo, hi, knee_lo, knee_hi", [(0.004, 1.79, 0.4, 0.15), (0.03, 1.60, 0.06, 0.3)])
def test_fit_swing_recovers_known_limits_and_knees(lo, hi, knee_lo, knee_hi):
    shunt = np.arange(-0.06, 0.0605, 0.001)
    out = swing_curve(shunt, lo, hi, knee_lo, knee_hi)
    vsat_lo, vsat_hi, found_lo, found_hi = fit.fit_swing(shunt, out, 1.8, 1e5, 1 / 21, 0.9)
    assert vsat_lo == pytest.approx(lo, abs=10e-6)
    assert vsat_hi == pytest.approx(1.8 - hi, abs=10e-6)
    # the central line still leans a little on a wide knee's tail
    assert found_lo == pytest.approx(knee_lo, rel=0.02)
    assert found_hi == pytest.approx(knee_hi, rel=0.02)


def test_swing_gain_is_one_at_vmid_and_zero_at_the_limits():
    for knees in ((0.1, 0.3), (0.3, 0.1)):
        assert fit.swing_gain(0.9, 0.01, 1.79, *knees, 0.9) == pytest.approx(1.0)
        assert fit.swing_gain(1.79, 0.01, 1.79, *knees, 0.9) == pytest.approx(0.0, abs=1e-12)
        assert fit.swing_gain(0.01, 0.01, 1.79, *knees, 0.9) == pytest.approx(0.0, abs=1e-12)
    # the high side follows knee_hi alone
    assert fit.swing_gain(1.6, 0.01, 1.79, 0.1, 0.3, 0.9) != pytest.approx(fit.swing_gain(1.6, 0.01, 1.79, 0.3, 0.1, 0.9))


def test_fit_swing_refuses_a_sweep_short_of_the_rails():
    shunt = np.arange(-0.025, 0.0255, 0.001)
    with pytest.raises(fit.FitError, match="rail"):
        fit.fit_swing(shunt, 0.9 + 20 * shunt, 1.8, 1e5, 1 / 21, 0.9)
    with pytest.raises(fit.FitError, match="falls"):
        fit.fit_swing(shunt, 0.9 - 20 * shunt, 1.8, 1e5, 1 / 21, 0.9)


def test_off_resistance_known():
    # 1 kOhm to vss beside the network's 21 x 30 k + 50 Ohm leg, 10 uA in
    network = 21 * 30e3 + 50
    out1 = 10e-6 / (1 / 1e3 + 1 / network)
    assert fit.off_resistance(20e-6, 20e-6 + out1, 10e-6, 30e3, 20.0) == pytest.approx(1e3, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.off_resistance(0.0, 0.0, 10e-6, 30e3, 20.0)
    with pytest.raises(fit.FitError, match="no pull-down"):
        fit.off_resistance(0.0, 10e-6 * network * 2, 10e-6, 30e3, 20.0)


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

def bench(environment, *arguments):
    base = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "SPICE_USERINIT"))}
    return subprocess.run([sys.executable, str(BENCH), *arguments], cwd=ROOT, env=base | environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("part", [(), ("--part", "frequency"), ("--part", "full")])
def test_bench_outside_signoff_fails(part):
    done = bench({}, *part)
    assert done.returncode == 1 and "not set" in done.stderr and "=" not in done.stdout


def test_bench_with_an_unknown_part_fails():
    done = bench({}, "--part", "time")
    assert done.returncode != 0 and "=" not in done.stdout


def test_bench_with_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    done = bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                  "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    assert done.returncode == 1 and "no file" in done.stderr


@pytest.mark.parametrize("part", ["frequency", "full"])
def test_bench_with_broken_cells_fails(tmp_path, part):
    # cells that ngspice cannot read: the loop deck must fail, and the bench with it
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt csa_core a b\nr1 a b\n.ends\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    if not (ROOT / "build" / "model" / "csa.osdi").is_file():
        pytest.fail("build/model/csa.osdi is missing: make model builds it")
    done = bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(tmp_path),
                  "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": str(tmp_path)}, "--part", part)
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


def model_card(parameters):
    return ".model csa_va csa_model " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


def ngspice(folder, text):
    deck = folder / "model.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def run_model(folder, osdi, parameters, code=16, vsh=0.0, vdd=1.8, en=1, load="", inject=0.0):
    bits = "\n".join(f"vt{k} trim{k} 0 dc {vdd * ((code >> k) & 1):g}" for k in range(5))
    output = ngspice(folder, f"""* the model alone
{model_card(parameters)}
nva sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa_va
vdd vdd 0 dc {vdd:g} ac 0
vsp sp 0 dc {vsh / 2:g}
vsn sn 0 dc {-vsh / 2:g}
vref ref 0 dc 0.9
ven en 0 dc {vdd * en:g}
iinj 0 out dc {inject:g}
{bits}
cload out 0 10p
{load}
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
    values = fit.read_values(output, ["out_dc", "idd_ua"])
    f, ac = fit.read_table(folder / "model_ac.txt", ["v(out)"])
    _, ps = fit.read_table(folder / "model_psrr.txt", ["v(out)"])
    return values, f, ac["v(out)"], ps["v(out)"]


def run_transient(folder, osdi, parameters, vsp_pwl, en_pwl, stop, vdd=1.8):
    """The model from a steady supply with a pwl shunt (on sp, sn at 0) and a pwl en; returns time and out."""
    bits = "\n".join(f"vt{k} trim{k} 0 dc {vdd * ((16 >> k) & 1):g}" for k in range(5))
    ngspice(folder, f"""* the model in time
{model_card(parameters)}
nva sp sn ref out trim0 trim1 trim2 trim3 trim4 en vdd 0 csa_va
vdd vdd 0 dc {vdd:g}
vsp sp 0 pwl({vsp_pwl})
vsn sn 0 dc 0
vref ref 0 dc 0.9
ven en 0 pwl({en_pwl})
{bits}
cload out 0 10p
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran 5n {stop:g}
wrdata model_tran.txt v(out)
.endc
.end
""")
    time, vectors = fit.read_table(folder / "model_tran.txt", ["v(out)"], "time", False)
    return time, vectors["v(out)"]


N, D = supply_path(POLES, ZEROS, 0.04)
PARAMETERS = {"rin": 30e3, "ratio": 20.0, "a0": 20000.0, "gbw": 14e6, "f0": 5e6, "zeta": 0.7,
              "sr_rise": 2e6, "sr_fall": 3e6, "vos16": -200e-6, "dac_step": 620e-6, "vdd0": 1.8, "psr_in": 5e-6,
              **{f"psr_n{k}": N[k] for k in range(6)}, **{f"psr_d{k}": D[k] for k in range(1, 6)},
              "vmid": 0.9, "vsat_lo": 0.02, "vsat_hi": 0.05, "vknee_lo": 0.1, "vknee_hi": 0.15, "rout": 10.0,
              "idd0": 108e-6, "idd_off": 1e-6, "roff": 1e3, "t_wake": 10e-6, "t_sleep": 10e-9}
OPAMP_OF = {name: PARAMETERS[name] for name in ("a0", "gbw", "f0", "zeta")}


def test_model_closed_loop_is_its_equations(osdi, tmp_path):
    values, f, ac, ps = run_model(tmp_path, osdi, PARAMETERS)
    beta = fit.feedback_factor(PARAMETERS["rin"], PARAMETERS["ratio"], rsource=0.0)
    a = fit.open_loop(f, OPAMP_OF)
    expected = PARAMETERS["ratio"] * a * beta / (1 + a * beta)
    assert fit.bandwidth(f, ac) == pytest.approx(fit.bandwidth(f, expected), rel=5e-3)
    assert abs(ac[0]) == pytest.approx(20.0, rel=2e-3)
    # supply: (A psr_in + N / D) / (1 + A beta), judged at the two frequencies and at 1 kHz and 10 MHz
    supply = fit.supply_curve(f, PARAMETERS["psr_in"], N, D, OPAMP_OF, beta)
    for target in (1e3, 1e5, 1e6, 3e6, 1e7):
        assert fit.at(f, ps, target) == pytest.approx(fit.at(f, supply, target), rel=1e-2)


def test_model_supply_current_follows_the_load(osdi, tmp_path):
    # idle, plus what out sources into the network to sn at 0 V, out / 21 rin, and into 10 kOhm to vss
    for load, resistance in (("", math.inf), ("rload out 0 10k", 10e3)):
        values, *_ = run_model(tmp_path, osdi, PARAMETERS, load=load)
        sourced = values["out_dc"] / ((1 + PARAMETERS["ratio"]) * PARAMETERS["rin"])
        sourced += values["out_dc"] / resistance
        assert values["idd_ua"] == pytest.approx(108.0 + sourced * 1e6, abs=0.01)


@pytest.mark.parametrize("code", [0, 31])
def test_model_trim_code_moves_out_by_the_step(osdi, tmp_path, code):
    # out = 0.9 + 20 (vos16 + step (code - 16)) with an ideal op-amp; pins above vdd/2 read 1. With a0, at the
    # op-amp's input (out - vmid) / a0 = (0.9 - out) / 21 + 20 vos / 21, so
    # out = (0.9 + 20 vos + 21 vmid / a0) / (1 + 21 / a0), which differs by about 0.2 mV at code 0.
    values, *_ = run_model(tmp_path, osdi, PARAMETERS, code=code)
    vos = PARAMETERS["vos16"] + PARAMETERS["dac_step"] * (code - 16)
    a0, vmid = PARAMETERS["a0"], PARAMETERS["vmid"]
    assert values["out_dc"] == pytest.approx((0.9 + 20 * vos + 21 * vmid / a0) / (1 + 21 / a0), abs=20e-6)


@pytest.mark.parametrize("vsh, limit, knee", [(0.2, 1.8 - 0.05, "vknee_hi"), (-0.2, 0.02, "vknee_lo")])
def test_model_output_limits(osdi, tmp_path, vsh, limit, knee):
    # deep past a limit the drive is the slew rate, and sr = wp1 (x - vmid) / g holds x where
    # g = (1 - exp(-|limit - x| / knee)) / (1 - exp(-|limit - vmid| / knee)); less rout times what out sources
    # into the network, to sn at -vsh / 2
    values, *_ = run_model(tmp_path, osdi, PARAMETERS, vsh=vsh)
    wp1 = 2 * math.pi * PARAMETERS["gbw"] / PARAMETERS["a0"]
    rate = PARAMETERS["sr_rise"] if vsh > 0 else PARAMETERS["sr_fall"]
    width = PARAMETERS[knee]
    gain = wp1 * abs(limit - PARAMETERS["vmid"]) / rate * (1 - math.exp(-abs(limit - PARAMETERS["vmid"]) / width))
    expected = limit - math.copysign(1, vsh) * width * -math.log(1 - gain)
    expected -= (expected + vsh / 2) / ((1 + PARAMETERS["ratio"]) * PARAMETERS["rin"]) * PARAMETERS["rout"]
    assert values["out_dc"] == pytest.approx(expected, abs=5e-6)


@pytest.mark.parametrize("start", [-0.2, 0.2])
def test_model_leaves_a_limit_at_its_slew_rate(osdi, tmp_path, start):
    # 40 us held past a limit, then back to zero shunt: no wind-up, so out leaves the limit at once and crosses
    # the middle of its way to 0.9 V after half the way over the slew rate, and the pair's delay 2 zeta / w0 on
    # a ramp. The slew rates are low against wgbw times the input there (21 mV), so the drive is saturated.
    parameters = PARAMETERS | {"sr_rise": 0.5e6, "sr_fall": 0.8e6}
    time, out = run_transient(tmp_path, osdi, parameters, f"0 {start} 40u {start} 40.01u 0", "0 1.8", 60e-6)
    held = np.interp(39e-6, time, out)
    rate = parameters["sr_rise"] if start < 0 else parameters["sr_fall"]
    half = (held + 0.9) / 2
    crossed = time[(time > 40e-6) & ((out - half) * np.sign(0.9 - held) > 0)][0] - 40e-6
    delay = 2 * parameters["zeta"] / (2 * math.pi * parameters["f0"])
    assert crossed == pytest.approx(abs(0.9 - held) / 2 / rate + delay, rel=0.05)
    assert fit.settling(time, out, 40e-6, 60e-6, 0.9, 0.015) < abs(0.9 - held) / rate + 1e-6


def test_model_off_state(osdi, tmp_path):
    # en low: out held to vss through roff, the off current from vdd; 10 uA into out reads roff beside the network
    values, *_ = run_model(tmp_path, osdi, PARAMETERS, en=0)
    assert abs(values["out_dc"]) < 1e-6
    assert values["idd_ua"] == pytest.approx(1.0, abs=0.01)
    values, *_ = run_model(tmp_path, osdi, PARAMETERS, en=0, inject=10e-6)
    network = 21 * PARAMETERS["rin"]
    assert values["out_dc"] == pytest.approx(10e-6 / (1 / 1e3 + 1 / network), rel=1e-3)


def test_model_wakes_with_its_lag(osdi, tmp_path):
    # en rises at 5 us; the upper limit opens as (vdd - vsat_hi) (1 - exp(-t / t_wake)), and out enters 15 mV of
    # its level when the limit reaches it. A slow lag, a fast loop and a sharp knee keep out on the limit.
    parameters = PARAMETERS | {"t_wake": 30e-6, "sr_rise": 20e6, "vknee_hi": 0.02}
    time, out = run_transient(tmp_path, osdi, parameters, "0 0 1 0", "0 0 5u 0 5.01u 1.8", 150e-6)
    level = np.interp(149e-6, time, out)
    expected = -parameters["t_wake"] * math.log(1 - (level - 0.015) / (1.8 - parameters["vsat_hi"]))
    assert fit.settling(time, out, 5e-6, 150e-6, level, 0.015) == pytest.approx(expected, rel=0.03)
    assert abs(np.interp(4.9e-6, time, out)) < 1e-6

# ------------------------------------------------------------------------------
# test_benches.py
# Known answers of the benches' own measurement lines
# ------------------------------------------------------------------------------
# Each test copies a deck of benches/ unchanged but for its cell includes, which
# become a stand-in of tests/cases/bench_*.spice with an answer worked out by
# hand, and runs it in ngspice. The measurement lines that run are the deck's
# own. A run fails on a non-zero exit or any ngspice error but the failed
# searches that signoff/csa.toml lists in the bench's may_fail.

import math
import os
import re
import subprocess
import tomllib

import numpy as np
import pytest

from conftest import CASES, FIGURE, INIT, ROOT

BENCHES = ROOT / "benches"
CONFIG = tomllib.loads((ROOT / "signoff" / "csa.toml").read_text())
MAY_FAIL = {bench["name"]: set(bench.get("may_fail", [])) for bench in CONFIG["bench"]}
CELLS = re.compile(r"(?m)^\.include\s+\.\./spice/\S+\.spice\s*$")
DRIVE = re.compile(r"(?m)^\.include\s+drive\.inc\s*$")


class DeckError(AssertionError):
    pass


def standin(name, folder, params):
    """The stand-in file with its .param defaults replaced by params."""
    text = (CASES / name).read_text()
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param\b.*\b{key}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, f"{key} is no parameter of {name}"
    path = folder / name
    path.write_text(text)
    return path


def run_deck(bench, case, folder, **params):
    """Run benches/BENCH.sp on a stand-in; the figures it printed, or DeckError."""
    deck = (BENCHES / f"{bench}.sp").read_text()
    cells = standin(case, folder, params) if (CASES / case).exists() else folder / case
    includes = CELLS.findall(deck)
    if not includes:
        raise DeckError(f"{bench}.sp includes no cells")
    deck = deck.replace(includes[0], f".include {cells}", 1)
    for line in includes[1:]:
        deck = deck.replace(line, "* cell include replaced by the stand-in", 1)
    deck, count = DRIVE.subn(f".include {BENCHES / 'drive.inc'}", deck)
    assert count <= 1
    (folder / ".spiceinit").write_text(INIT)
    path = folder / f"{bench}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    allowed = MAY_FAIL.get(bench, set())
    errors = [line for line in log.splitlines() if re.search(r"(?i)^\s*error\b|\berror:|failed!", line)
              and not any(re.search(rf"\b{name}\b", line) for name in allowed)]
    if done.returncode != 0 or errors:
        raise DeckError(f"{bench}: exit {done.returncode}; " + "; ".join(errors[:5]))
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


# ------------------------------------------------------------------------------
# ac.sp: the -3 dB point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner_khz", [300.0, 1200.0])
def test_ac_minus_3db_point(tmp_path, corner_khz):
    # one pole of k_r into the 10 pF load; |H| = 20 / sqrt(1 + (f/fp)^2) is 3 dB down at fp sqrt(10^0.3 - 1)
    r = 1 / (2 * math.pi * corner_khz * 1e3 * 10e-12)
    figures = run_deck("ac", "bench_amp.spice", tmp_path, k_r=f"{r:.6g}")
    assert figures["g0_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert figures["bw_khz"] == pytest.approx(corner_khz * math.sqrt(10**0.3 - 1), rel=0.005)
    assert figures["peaking_db"] == pytest.approx(0, abs=0.01)
    assert figures["idd_op_ua"] == pytest.approx(100, rel=1e-3)


def test_ac_dead_bias_fails_its_row(tmp_path):
    # 1.8 V over 1.8 MOhm: 1 uA, under the floor; the bandwidth reads 0
    figures = run_deck("ac", "bench_amp.spice", tmp_path, k_r="26.5k", k_bias="1.8meg")
    assert figures["idd_op_ua"] == pytest.approx(1, rel=1e-3)
    assert figures["bw_khz"] == 0


# ------------------------------------------------------------------------------
# psrr.sp: referral to the input at 1 MHz
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("k_ps", [0.01, 0.1])
def test_psrr_referred_to_the_input(tmp_path, k_ps):
    # out ripple = k_ps |H|, H a high-pass with its corner at 1 MHz: 1/sqrt(2) there, 0.01/sqrt(1.0001) at 10 kHz
    figures = run_deck("psrr", "bench_amp.spice", tmp_path, k_ps=k_ps, k_fps="1meg")
    assert figures["psrr_1mhz_db"] == pytest.approx(20 * math.log10(20 / (k_ps / math.sqrt(2))), abs=0.02)
    assert figures["psrr_10khz_db"] == pytest.approx(20 * math.log10(20 / (k_ps * 0.01 / math.sqrt(1.0001))), abs=0.02)


def test_psrr_dead_bias_fails_its_row(tmp_path):
    figures = run_deck("psrr", "bench_amp.spice", tmp_path, k_ps=0.001, k_bias="1.8meg")
    assert figures["psrr_1mhz_db"] == 0


# ------------------------------------------------------------------------------
# gain.sp: the worst point, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("k_gb, worst", [(0.006, "+25 mV"), (-0.006, "-25 mV")])
def test_gain_worst_point_both_orders(tmp_path, k_gb, worst):
    # error at v is |k_ga + k_gb v / 25 mV|: 0.8 % at the worst end, 0.4 % at the other, 0.5 and 0.1 % between
    figures = run_deck("gain", "bench_amp.spice", tmp_path, k_ga=0.002, k_gb=k_gb)
    assert figures["gain_error_pct"] == pytest.approx(0.8, abs=1e-4), worst
    # (out(+25) - out(-25)) / 50 mV = 20 (1 + k_ga)
    assert figures["gain_vv"] == pytest.approx(20 * 1.002, abs=1e-6)


def test_gain_inner_point_worst(tmp_path):
    # k_ga = -0.002, k_gb = 0.004: errors 0.2 % at +25, 0 at +12.5, 0.4 % at -12.5, 0.6 % at -25
    figures = run_deck("gain", "bench_amp.spice", tmp_path, k_ga=-0.002, k_gb=0.004)
    assert figures["gain_error_pct"] == pytest.approx(0.6, abs=1e-4)


def test_gain_dead_bias_fails_its_row(tmp_path):
    figures = run_deck("gain", "bench_amp.spice", tmp_path, k_bias="1.8meg")
    assert figures["gain_error_pct"] == 100


# ------------------------------------------------------------------------------
# network.sp: dead bias
# ------------------------------------------------------------------------------

def test_network_dead_bias_fails_its_row(tmp_path):
    figures = run_deck("network", "bench_network.spice", tmp_path, k_bias="1.8meg")
    assert figures["rin_kohm"] == 0


def test_network_resistors(tmp_path):
    # Rin 30 and 31 kOhm, Rf 600 and 640 kOhm: ratio errors 0 and 3.2 %
    figures = run_deck("network", "bench_network.spice", tmp_path)
    assert figures["rin_kohm"] == pytest.approx(30, rel=1e-4)
    assert figures["ratio_err_pct"] == pytest.approx(100 * (640 / 31 / 20 - 1), rel=1e-3)


# ------------------------------------------------------------------------------
# dac.sp: steps, ranges and monotonicity
# ------------------------------------------------------------------------------

def levels(weights, base):
    return [base + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(32)]


@pytest.mark.parametrize("weights", [
    (550e-6, 1250e-6, 2400e-6, 4800e-6, 9600e-6),     # smallest step 550 at codes 0..1, largest 700 at 1..2
    (650e-6, 1200e-6, 2350e-6, 4750e-6, 9660e-6),     # smallest at the major carry 15..16
])
def test_dac_steps_and_ranges(tmp_path, weights):
    base = -9000e-6
    params = {f"k_w{bit}": f"{w:.6g}" for bit, w in enumerate(weights)} | {"k_dac0": f"{base:.6g}"}
    figures = run_deck("dac", "bench_amp.spice", tmp_path, **params)
    level = np.array(levels(weights, base)) * 1e6
    steps = np.diff(level)
    assert figures["dac_step_min_uv"] == pytest.approx(steps.min(), abs=0.01)
    assert figures["dac_step_max_uv"] == pytest.approx(steps.max(), abs=0.01)
    assert figures["dac_monotonic"] == 1
    assert figures["dac_range_pos_uv"] == pytest.approx(level[31] - level[16], abs=0.01)
    assert figures["dac_range_neg_uv"] == pytest.approx(level[16] - level[0], abs=0.01)
    assert figures["dac_mid_uv"] == pytest.approx(level[16], abs=0.01)


@pytest.mark.parametrize("mid_uv", [-250.0, 250.0])
def test_dac_mid_code_offset_keeps_its_sign(tmp_path, mid_uv):
    # the offset at code 16 is k_dac0 + k_w4 = k_dac0 + 9600 uV, judged on both sides of zero
    figures = run_deck("dac", "bench_amp.spice", tmp_path, k_dac0=f"{(mid_uv - 9600) * 1e-6:.6g}")
    assert figures["dac_mid_uv"] == pytest.approx(mid_uv, abs=0.01)


def test_dac_non_monotonic(tmp_path):
    # bit 1 under bit 0: code 1 to 2 falls by 50 uV
    figures = run_deck("dac", "bench_amp.spice", tmp_path, k_w0="700u", k_w1="650u")
    assert figures["dac_monotonic"] == 0
    assert figures["dac_step_min_uv"] == pytest.approx(-50, abs=0.01)


def test_dac_falling_code_reads_negative_ranges(tmp_path):
    # every weight negative: a DAC of the wrong polarity
    params = {f"k_w{bit}": f"{-600e-6 * 2**bit:.6g}" for bit in range(5)} | {"k_dac0": "9600u"}
    figures = run_deck("dac", "bench_amp.spice", tmp_path, **params)
    assert figures["dac_range_pos_uv"] == pytest.approx(-9000, abs=0.01)
    assert figures["dac_range_neg_uv"] == pytest.approx(-9600, abs=0.01)
    assert figures["dac_monotonic"] == 0


def test_dac_dead_bias_fails_its_rows(tmp_path):
    figures = run_deck("dac", "bench_amp.spice", tmp_path, k_bias="1.8meg")
    assert (figures["dac_step_min_uv"], figures["dac_monotonic"], figures["dac_range_pos_uv"]) == (0, 0, 0)
    assert figures["dac_step_max_uv"] == 10000


# ------------------------------------------------------------------------------
# step.sp: levels and overshoot
# ------------------------------------------------------------------------------

# k_l with the 10 pF load rings at 1 MHz; k_r sets the damping
L_STEP = 1 / ((2 * math.pi * 1e6)**2 * 10e-12)


@pytest.mark.parametrize("k_ga, err_low, err_high", [(0.01, 1.0, 5.0), (-0.01, 5.0, 1.0)])
@pytest.mark.parametrize("zeta", [0.5, 0.3])
def test_step_levels_and_overshoot(tmp_path, k_ga, err_low, err_high, zeta):
    # out = 0.9 + 2 mV + 20 (1 + k_ga) vd: 0.6 V + 2 mV - 0.3 V k_ga and 1.2 V + 2 mV + 0.3 V k_ga
    r = 2 * zeta * math.sqrt(L_STEP / 10e-12)
    figures = run_deck("step", "bench_amp.spice", tmp_path, k_off="2m", k_ga=k_ga, k_l=f"{L_STEP:.6g}", k_r=f"{r:.6g}")
    assert figures["err_low"] == pytest.approx(err_low, abs=0.01)
    assert figures["err_high"] == pytest.approx(err_high, abs=0.01)
    assert figures["out_err_mv"] == pytest.approx(5.0, abs=0.01)
    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.3)


def test_step_no_overshoot_reads_zero(tmp_path):
    figures = run_deck("step", "bench_amp.spice", tmp_path, k_r="20k")
    assert figures["overshoot_pct"] == 0
    assert figures["out_err_mv"] == pytest.approx(0, abs=0.01)


# ------------------------------------------------------------------------------
# startup.sp: last entry into the band, worst of three codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("t0, t31", [(30e-6, 40e-6), (40e-6, 30e-6)])
def test_startup_last_entry_worst_code(tmp_path, t0, t31):
    # a ramp from 0.5 V above the level enters 15 mV at 0.97 T
    figures = run_deck("startup", "bench_startup.spice", tmp_path, k_t0=f"{t0:g}", k_t16="10u", k_t31=f"{t31:g}")
    assert figures["start_us_code0"] == pytest.approx(0.97 * t0 * 1e6, abs=0.05)
    assert figures["start_us_code16"] == pytest.approx(9.7, abs=0.05)
    assert figures["start_us_code31"] == pytest.approx(0.97 * t31 * 1e6, abs=0.05)
    assert figures["start_us"] == pytest.approx(38.8, abs=0.05)
    assert figures["held_mv"] == pytest.approx(0, abs=1e-6)


def test_startup_reentry_counts(tmp_path):
    # a 30 mV triangle at code 16, 8 us at its foot round 60 us, leaves the band at 58 us and is back at 62 us
    figures = run_deck("startup", "bench_startup.spice", tmp_path, k_bump="30m", k_tb="60u", k_w="8u")
    assert figures["start_us_code16"] == pytest.approx(62.0, abs=0.05)
    assert figures["start_us"] == pytest.approx(62.0, abs=0.05)


def test_startup_dead_reads_the_window(tmp_path):
    # out stays at 0 at every code
    figures = run_deck("startup", "bench_startup.spice", tmp_path, k_dead=1)
    assert figures["start_us"] == 200
    assert figures["start_us_code16"] == 200


def test_startup_still_moving_reads_the_window(tmp_path):
    # 100 V/s: 2 mV over the last 20 us, more than the 1 mV the deck accepts as settled
    figures = run_deck("startup", "bench_startup.spice", tmp_path, k_drift="100")
    assert figures["start_us"] == 200


def test_startup_wrong_dac_sign_reads_the_window(tmp_path):
    # code 0 settles above 0.9 V and code 31 below
    figures = run_deck("startup", "bench_startup.spice", tmp_path, k_lsb="-12m")
    assert figures["start_us_code0"] == 200
    assert figures["start_us_code31"] == 200
    assert figures["start_us_code16"] == pytest.approx(9.7, abs=0.05)


# ------------------------------------------------------------------------------
# loop.sp: Middlebrook's double-injection formula, phase and gain margins
# ------------------------------------------------------------------------------

LOOP = {"k_gm1": 1e-3, "k_r1": 1e6, "k_c1": 159.15494e-12, "k_gm2": 1e-3, "k_r2": 2e3, "k_ro": 50e3, "k_rl": 50e3,
        "k_beta": 0.5}


def loop_gain(f, c2):
    s = 2j * np.pi * f
    p = LOOP
    z = 1 / (1 / p["k_rl"] + s * 10e-12)
    return (p["k_gm1"] * p["k_r1"] / (1 + s * p["k_r1"] * p["k_c1"]) * p["k_gm2"] * p["k_r2"] / (1 + s * p["k_r2"] * c2)
            * p["k_beta"] * z / (p["k_ro"] + z))


def margins(c2):
    f = np.logspace(2, 9, 700001)
    t = loop_gain(f, c2)
    mag = 20 * np.log10(abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    k = np.argmax(mag < 0)
    fc = np.interp(0, mag[k::-1][:2], f[k::-1][:2])
    pm = 180 + np.interp(fc, f, phase)
    below = np.nonzero(phase < -180)[0]
    gm = -np.interp(np.interp(-180, phase[below[0]::-1][:2], f[below[0]::-1][:2]), f, mag) if below.size else -mag[-1]
    return fc, pm, gm, below.size > 0


@pytest.mark.parametrize("c2", [1e-21, 39.788736e-12])
def test_loop_margins(tmp_path, c2):
    fc, pm, gm, crosses = margins(c2)
    figures = run_deck("loop", "bench_loop.spice", tmp_path, k_c2=f"{c2:.8g}")
    assert figures["a0_db"] == pytest.approx(20 * math.log10(abs(loop_gain(100, c2))), abs=0.01)
    assert figures["fc_khz"] == pytest.approx(fc / 1e3, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert figures["gm_db"] == pytest.approx(gm, abs=0.1)
    # the two cases: no -180 crossing up to 1 GHz (two poles), and one (three)
    assert crosses == (c2 > 1e-15)


def test_loop_dead_bias_fails_its_rows(tmp_path):
    figures = run_deck("loop", "bench_loop.spice", tmp_path, k_bias="1.8meg")
    assert (figures["pm_deg"], figures["gm_db"]) == (0, 0)


# ------------------------------------------------------------------------------
# openloop.sp: open-loop gain at three output levels, beta measured
# ------------------------------------------------------------------------------

OPENLOOP = {"k_gm1": 1e-3, "k_r1": 1e6, "k_c1": 159.15494e-12, "k_gm2": 1e-3, "k_r2": 20e3, "k_ro": 50e3,
            "k_rl": 50e3}


def open_loop_gain(f, s, k_tilt=0.0, k_bow=0.0, k_c1=OPENLOOP["k_c1"], k_gm1=OPENLOOP["k_gm1"]):
    """A of the stand-in at f, at shunt level s (-1, 0, +1 for -25, 0, +25 mV)."""
    p = OPENLOOP
    w = 2j * np.pi * f
    gm = k_gm1 * (1 + k_tilt * s - k_bow * s**2)
    z = 1 / (1 / p["k_rl"] + w * 10e-12)
    return gm * p["k_r1"] / (1 + w * p["k_r1"] * k_c1) * p["k_gm2"] * p["k_r2"] * z / (p["k_ro"] + z)


def out_level(s, beta, k_tilt=0.0, k_bow=0.0):
    """The stand-in's DC out: ref + 20 vd held by a loop gain A beta, out = A beta (0.9 + 20 vd) / (1 + A beta)."""
    loop = open_loop_gain(0, s, k_tilt, k_bow).real * beta
    return loop * (0.9 + 0.5 * s) / (1 + loop)


@pytest.mark.parametrize("k_beta", [1 / 21, 1 / 31])
@pytest.mark.parametrize("pole_hz", [1e3, 10.0])
def test_openloop_gain_and_beta(tmp_path, k_beta, pole_hz):
    # 80 dB at DC with the load; a pole at 10 Hz reads 3.01 dB down, so the reading is at 10 Hz
    c1 = 1 / (2 * math.pi * OPENLOOP["k_r1"] * pole_hz)
    figures = run_deck("openloop", "bench_openloop.spice", tmp_path, k_beta=f"{k_beta:.9g}", k_c1=f"{c1:.9g}")
    expected = 20 * math.log10(abs(open_loop_gain(10, 0, k_c1=c1)))
    assert figures["aol_mid_db"] == pytest.approx(expected, abs=0.002)
    assert figures["aol_low_db"] == pytest.approx(expected, abs=0.002)
    assert figures["aol_high_db"] == pytest.approx(expected, abs=0.002)
    assert figures["aol_ends_db"] == pytest.approx(expected, abs=0.002)
    assert figures["beta_mid"] == pytest.approx(k_beta, rel=1e-6)
    for name, s in (("out_low_v", -1), ("out_mid_v", 0), ("out_high_v", 1)):
        assert figures[name] == pytest.approx(out_level(s, k_beta), abs=1e-6), name
    assert figures["idd_op_ua"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("k_tilt", [0.2, -0.2])
def test_openloop_ends_both_orders(tmp_path, k_tilt):
    # gm 1 - k_tilt - 0.3 at out = 0.4 V, 1 at 0.9 V, 1 + k_tilt - 0.3 at 1.4 V: 0.5 and 0.9, in both orders
    figures = run_deck("openloop", "bench_openloop.spice", tmp_path, k_tilt=k_tilt, k_bow=0.3)
    low, mid, high = (20 * math.log10(abs(open_loop_gain(10, s, k_tilt, 0.3))) for s in (-1, 0, 1))
    assert figures["aol_mid_db"] == pytest.approx(mid, abs=0.002)
    assert figures["aol_low_db"] == pytest.approx(low, abs=0.002)
    assert figures["aol_high_db"] == pytest.approx(high, abs=0.002)
    assert figures["aol_ends_db"] == pytest.approx(min(low, high), abs=0.002)
    assert abs(low - high) > 5


@pytest.mark.parametrize("k_gm1, k_beta", [(-1e-3, 1 / 31), (1e-3, -1 / 31), (-1e-3, -1 / 31)])
def test_openloop_wrong_sign_fails_its_rows(tmp_path, k_gm1, k_beta):
    # inputs swapped, feedback to the other input, and both: out still sits at its levels, but T or beta is negative
    figures = run_deck("openloop", "bench_openloop.spice", tmp_path, k_gm1=k_gm1, k_beta=f"{k_beta:.9g}")
    assert figures["out_mid_v"] == pytest.approx(0.9, abs=0.01)
    assert (figures["aol_mid_db"], figures["aol_low_db"], figures["aol_high_db"], figures["aol_ends_db"]) == (0, 0, 0, 0)


@pytest.mark.parametrize("k_shift, counts", [(40e-3, True), (-40e-3, True), (60e-3, False), (-60e-3, False)])
def test_openloop_out_level_band(tmp_path, k_shift, counts):
    # out moved by k_shift at every level: within 50 mV the gain still reads, beyond it the rows fail
    figures = run_deck("openloop", "bench_openloop.spice", tmp_path, k_shift=k_shift)
    assert figures["out_mid_v"] == pytest.approx(0.9 + k_shift, abs=0.005)
    if counts:
        assert figures["aol_mid_db"] == pytest.approx(20 * math.log10(abs(open_loop_gain(10, 0))), abs=0.002)
    else:
        assert (figures["aol_mid_db"], figures["aol_ends_db"]) == (0, 0)


def test_openloop_dead_bias_fails_its_rows(tmp_path):
    figures = run_deck("openloop", "bench_openloop.spice", tmp_path, k_bias="1.8meg")
    assert figures["idd_op_ua"] == pytest.approx(1, rel=1e-3)
    assert (figures["aol_mid_db"], figures["aol_ends_db"]) == (0, 0)


# ------------------------------------------------------------------------------
# noise.sp: worst of three codes, dead bias
# ------------------------------------------------------------------------------

def test_noise_worst_code(tmp_path):
    # a noiseless stand-in but one resistor whose value follows the code: the resistor at code 0 is the worst
    figures = run_deck("noise", "bench_noise.spice", tmp_path)
    en = [figures[f"en_code{code}_nv"] for code in (0, 16, 31)]
    # 4 k T R at 27 C referred to the input by the gain of 20, and the two 50 Ohm of the drive
    expected = [math.sqrt(4 * 1.380649e-23 * 300.15 * (r / 400 + 100)) * 1e9 for r in (400e3, 100e3, 200e3)]
    assert en == pytest.approx(expected, rel=0.01)
    assert figures["en_10k_nv"] == pytest.approx(max(expected), rel=0.01)


def test_noise_dead_bias_fails_its_row(tmp_path):
    figures = run_deck("noise", "bench_noise.spice", tmp_path, k_bias="1.8meg")
    assert figures["en_10k_nv"] == 1000


# ------------------------------------------------------------------------------
# garbled and missing inputs fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["ac", "psrr", "gain", "network", "dac", "step", "startup", "loop", "noise",
                                   "openloop"])
def test_missing_standin_fails(tmp_path, bench):
    with pytest.raises(DeckError):
        run_deck(bench, "bench_absent.spice", tmp_path)


@pytest.mark.parametrize("bench", ["ac", "psrr", "gain", "dac", "loop", "openloop"])
def test_garbled_standin_fails(tmp_path, bench):
    with pytest.raises(DeckError):
        run_deck(bench, "bench_garbled.spice", tmp_path)

# ------------------------------------------------------------------------------
# fit.py  the model's measurements: read ngspice's AC tables, fit the loop, the
#         supply path, the offset and DAC, and measure the -3 dB point
# ------------------------------------------------------------------------------
# Every function here takes numbers or tables and gives numbers; model/bench.py
# runs the simulations. Anything missing, garbled or out of its domain raises
# FitError, so the bench exits non-zero.

import math
from pathlib import Path

import numpy as np


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def read_table(path, names):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames) of complex AC vectors.

    Returns (frequency, {name: complex array}). The header must name the
    frequency and each of `names` twice (real and imaginary columns), in order.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    wanted = ["frequency"] + [name for name in names for _ in (0, 1)]
    if [word.lower() for word in header] != [name.lower() for name in wanted]:
        raise FitError(f"{path}: header {' '.join(header)} is not {' '.join(wanted)}")
    if len(rows) < 10:
        raise FitError(f"{path}: only {len(rows)} rows")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise FitError(f"{path}: rows of {sorted({len(row) for row in rows})} columns, not {len(wanted)}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies do not rise from above zero")
    vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return frequency, vectors


def read_values(text, names):
    """The values of 'name = number' lines that ngspice printed; each name must appear, with a finite number."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        if name in names:
            try:
                found[name] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise FitError(f"unreadable value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise FitError(f"{', '.join(bad)} not finite")
    return found


# ------------------------------------------------------------------------------
# loop gain
# ------------------------------------------------------------------------------

def tian(v_core, v_net, i_core):
    """Loop gain T from Tian's two injections at one break.

    Run 1, a unit voltage in series from the core's side (v_core) to the
    network's (v_net): Tv = -v_core / v_net. Run 2, a unit current into the
    network's side, with i_core the current the core's side draws through the
    series source: Ti = -i_core / (i_core + 1). T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = -np.asarray(v_core) / np.asarray(v_net)
    ti = -np.asarray(i_core) / (np.asarray(i_core) + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_response(frequency, t0, fp1, f0, zeta):
    """T(f) = t0 / ((1 + j f/fp1) (1 + 2 zeta j f/f0 - (f/f0)^2))."""
    s = 1j * np.asarray(frequency, dtype=float)
    return t0 / ((1 + s / fp1) * (1 + 2 * zeta * s / f0 + (s / f0) ** 2))


def crossover(frequency, gain):
    """First frequency where |gain| falls through 1, interpolated in log-log."""
    return falling_point(frequency, 20 * np.log10(np.abs(gain)), 0.0)


def falling_point(frequency, level_db, target_db):
    """First frequency where level_db falls through target_db, interpolated in log frequency."""
    level = np.asarray(level_db, dtype=float)
    below = np.nonzero(level < target_db)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError(f"the curve does not fall through {target_db:.3g} dB inside its range")
    k = below[0]
    f1, f2 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y1, y2 = level[k - 1], level[k]
    return 10 ** (f1 + (target_db - y1) / (y2 - y1) * (f2 - f1))


def fit_loop(frequency, loop, top=3.0):
    """Fit t0, fp1, f0, zeta of loop_response to a measured loop gain.

    The fit runs over every point up to `top` times the crossover, on the
    complex logarithm (gain in nepers and phase in radians alike), from a
    start at the low-frequency gain, its -3 dB point and a pair well above
    the crossover. Returns a dict with t0, fp1, f0, zeta, fc (the measured
    crossover) and rms (the fit's residual).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 10:
        raise FitError("loop gain and frequency differ in length, or are too short")
    if abs(np.angle(loop[0])) > math.radians(20) or abs(loop[0]) < 10:
        raise FitError(f"loop gain at {frequency[0]:g} Hz is {abs(loop[0]):.3g} at "
                       f"{math.degrees(np.angle(loop[0])):.1f} deg: not a negative-feedback loop above 20 dB")
    fc = crossover(frequency, loop)
    band = frequency <= top * fc
    f, data = frequency[band], np.log(loop[band])
    # unwrap the phase, so the log follows the loop past -180 deg
    data = data.real + 1j * np.unwrap(data.imag)

    t0 = abs(loop[0])
    fp1 = falling_point(frequency, 20 * np.log10(np.abs(loop)), 20 * math.log10(t0) - 3.0103)
    x = np.array([math.log(t0), math.log(fp1), math.log(3 * fc), 0.7])

    def residual(p):
        model = np.log(loop_response(f, math.exp(p[0]), math.exp(p[1]), math.exp(p[2]), p[3]))
        model = model.real + 1j * np.unwrap(model.imag)
        # the same branch of the phase as the data at the first point
        model += 1j * 2 * math.pi * round((data[0].imag - model[0].imag) / (2 * math.pi))
        diff = model - data
        return np.concatenate([diff.real, diff.imag])

    damping = 1e-3
    error = residual(x)
    for _ in range(200):
        jacobian = np.empty((error.size, x.size))
        for k in range(x.size):
            step = 1e-6 * max(1.0, abs(x[k]))
            moved = x.copy()
            moved[k] += step
            jacobian[:, k] = (residual(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = x + change
        if trial[3] <= 0:
            trial[3] = x[3] / 2
        trial_error = residual(trial)
        if trial_error @ trial_error < error @ error:
            x, error = trial, trial_error
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(change)) < 1e-10:
                break
        else:
            damping *= 10
            if damping > 1e9:
                break
    t0, fp1, f0, zeta = math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), x[3]
    if not all(math.isfinite(v) and v > 0 for v in (t0, fp1, f0, zeta)):
        raise FitError("the loop fit did not converge")
    return {"t0": t0, "fp1": fp1, "f0": f0, "zeta": zeta, "fc": fc,
            "rms": float(math.sqrt(error @ error / error.size))}


def feedback_factor(rin, ratio, rsource=50.0):
    """Share of out that reaches inn: (rin + rsource) / (rin + rsource + ratio rin)."""
    if rin <= 0 or ratio <= 0 or rsource < 0:
        raise FitError(f"network rin {rin:g}, ratio {ratio:g}, source {rsource:g} is not physical")
    return (rin + rsource) / (rin + rsource + ratio * rin)


def opamp_parameters(loop_fit, beta):
    """a0, gbw (Hz), f0, zeta of the op-amp from the fitted loop and the feedback factor."""
    a0 = loop_fit["t0"] / beta
    return {"a0": a0, "gbw": a0 * loop_fit["fp1"], "f0": loop_fit["f0"], "zeta": loop_fit["zeta"]}


# ------------------------------------------------------------------------------
# closed loop
# ------------------------------------------------------------------------------

def bandwidth(frequency, gain):
    """-3 dB point against the gain at the first frequency, as benches/ac.sp measures it."""
    level = 20 * np.log10(np.abs(np.asarray(gain)))
    return falling_point(np.asarray(frequency, dtype=float), level, level[0] - 3.0)


def at(frequency, values, target):
    """Magnitude of a curve at one frequency, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise FitError(f"{target:g} Hz is outside {frequency[0]:g}..{frequency[-1]:g} Hz")
    return float(10 ** np.interp(math.log10(target), np.log10(frequency), np.log10(np.abs(values))))


def psrr_db(frequency, supply_to_out, target, gain=20.0):
    """Input-referred PSRR, 20 log10(gain |vdd| / |out|), with a unit supply ripple, as benches/psrr.sp."""
    return 20 * math.log10(gain / at(frequency, supply_to_out, target))


def loop_rejection(frequency, opamp, beta):
    """Transfer from a voltage added at the op-amp's output, before the loop, to out: 1 / (1 + A beta)."""
    a = loop_response(frequency, opamp["a0"], opamp["gbw"] / opamp["a0"], opamp["f0"], opamp["zeta"])
    return 1 / (1 + a * beta)


def fit_supply(h1, h2, g1, g2, f1, f2):
    """psr0 and the one zero or pole of the supply's path to the op-amp's output.

    h1, h2: the transistors' |out / vdd| at f1 < f2, in closed loop; g1, g2:
    the model's loop rejection |1 / (1 + T)| there. The open-loop path is
    psr0 (1 + j f/fz) / (1 + j f/fp), with
    only a zero (fz, fp infinite) when the supply gets through more at f2 than
    the loop alone explains, or only a pole (fz infinite) when less.
    Returns (psr0, fz, fp) with math.inf for the unused one.
    """
    if not (0 < f1 < f2) or min(h1, h2, g1, g2) <= 0:
        raise FitError("supply fit needs 0 < f1 < f2 and positive magnitudes")
    r = (h2 / g2) / (h1 / g1)
    fz = fp = math.inf
    if r >= 1:
        u = (r * r - 1) / (f2 * f2 - r * r * f1 * f1)
        if u < 0:
            raise FitError(f"the supply path rises {r:.3g} times from {f1:g} to {f2:g} Hz: steeper than one zero")
        if u > 0:
            fz = 1 / math.sqrt(u)
        shape1 = math.sqrt(1 + (f1 / fz) ** 2)
    else:
        u = (1 / (r * r) - 1) / (f2 * f2 - f1 * f1 / (r * r))
        if u <= 0:
            raise FitError(f"the supply path falls {1 / r:.3g} times from {f1:g} to {f2:g} Hz: steeper than one pole")
        fp = 1 / math.sqrt(u)
        shape1 = 1 / math.sqrt(1 + (f1 / fp) ** 2)
    return h1 / (g1 * shape1), fz, fp


# ------------------------------------------------------------------------------
# offset and trim
# ------------------------------------------------------------------------------

def offset_and_step(out0, out16, out31, ref, ratio):
    """Input-referred offset at code 16 and the mean DAC step, from out at codes 0, 16 and 31."""
    if ratio <= 0:
        raise FitError(f"ratio {ratio:g}")
    if not out0 < out16 < out31:
        raise FitError(f"out at codes 0, 16, 31 is {out0:.4f}, {out16:.4f}, {out31:.4f} V: not rising with the code")
    return (out16 - ref) / ratio, (out31 - out0) / (31 * ratio)


def network(v_src, v_in, v_ref, current):
    """rin and ratio from one leg: source and inner node voltages and the leg's current."""
    if current == 0:
        raise FitError("no current in the network leg")
    rin = (v_src - v_in) / current
    rf = (v_in - v_ref) / current
    if rin <= 0 or rf <= 0:
        raise FitError(f"network leg gives rin {rin:g}, rf {rf:g} Ohm")
    return rin, rf / rin


# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------

def write_curve(path, frequency, gain):
    """Frequency in Hz and gain in dB, two whitespace columns, one line a point."""
    with open(path, "w") as handle:
        for f, g in zip(frequency, gain):
            handle.write(f"{f:.6e} {20 * math.log10(abs(g)):.6f}\n")

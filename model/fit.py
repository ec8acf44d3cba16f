# ------------------------------------------------------------------------------
# fit.py  the model's measurements and fits from ngspice's tables
# ------------------------------------------------------------------------------
# Every function here takes numbers or tables and gives numbers; model/bench.py
# runs the simulations. Anything missing, garbled or out of its domain raises
# FitError, so the bench exits non-zero.

import math
from pathlib import Path

import numpy as np


SUPPLY_REFERENCE = 1e6          # Hz, the S of the supply path's polynomials, as model/csa.va
SUPPLY_ORDER     = 5            # its poles and zeros, as model/csa.va


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def read_table(path, names, scale="frequency", complex_values=True):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames).

    Returns (scale, {name: array}). The header must name the scale and each of
    `names` in order, twice for complex AC vectors (real and imaginary
    columns), once for real ones (transient, dc). The scale must rise.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    copies = (0, 1) if complex_values else (0,)
    wanted = [scale] + [name for name in names for _ in copies]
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
    axis = data[:, 0]
    if complex_values and axis[0] <= 0:
        raise FitError(f"{path}: frequencies do not start above zero")
    if np.any(np.diff(axis) <= 0):
        raise FitError(f"{path}: the {scale} does not rise")
    if complex_values:
        vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    else:
        vectors = {name: data[:, 1 + k] for k, name in enumerate(names)}
    return axis, vectors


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


def open_loop(frequency, opamp):
    """The op-amp's A(f) = a0 / ((1 + j f a0/gbw) (1 + 2 zeta j f/f0 - (f/f0)^2))."""
    return loop_response(frequency, opamp["a0"], opamp["gbw"] / opamp["a0"], opamp["f0"], opamp["zeta"])


def fit_points(frequency, span, judged, guard):
    """Mask of the points inside span (Hz) and more than `guard` decades from every judged frequency."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency >= span[0] * (1 - 1e-9)) & (frequency <= span[1] * (1 + 1e-9))
    for target in judged:
        keep &= np.abs(np.log10(frequency) - math.log10(target)) > guard
    return keep


def supply_curve(frequency, psr_in, numerator, denominator, opamp, beta):
    """The model's closed-loop out / vdd: (A psr_in + N(S) / D(S)) / (1 + A beta), S = j f / SUPPLY_REFERENCE."""
    a = open_loop(frequency, opamp)
    s = 1j * np.asarray(frequency, dtype=float) / SUPPLY_REFERENCE
    path = np.polyval(np.asarray(numerator)[::-1], s) / np.polyval(np.asarray(denominator)[::-1], s)
    return (a * psr_in + path) / (1 + a * beta)


def fit_supply(frequency, closed, opamp, beta, order=SUPPLY_ORDER, iterations=40):
    """psr_in and the output path N(S) / D(S) of the supply, fitted to the transistors' out / vdd.

    The fit points are all of `frequency`; `closed` is the transistors'
    out / vdd there in closed loop. Through the model's own loop, out / vdd =
    (A psr_in + N / D) / (1 + A beta), so H = closed (1 + A beta) is fitted
    by least squares of the relative error: Sanathanan-Koerner iterations
    for D, each followed by a linear solve for psr_in and N with D held.
    Poles in the right half plane are mirrored into the left, since the
    model's supply path must be stable. Returns (psr_in, N, D) with N and D
    as coefficients of S^0..S^order, D[0] = 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    closed = np.asarray(closed, dtype=complex)
    if frequency.shape != closed.shape or frequency.size < 2 * order + 4:
        raise FitError(f"the supply fit needs at least {2 * order + 4} points, has {frequency.size}")
    if np.any(np.abs(closed) == 0):
        raise FitError("the supply transfer is zero at a fit point")
    a = open_loop(frequency, opamp)
    target = closed * (1 + a * beta)
    s = 1j * frequency / SUPPLY_REFERENCE
    powers = np.stack([s ** k for k in range(order + 1)], axis=1)

    def solve(matrix, rhs, weight):
        matrix, rhs = matrix * weight[:, None], rhs * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        found, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
        return found

    def numerator_for(denominator):
        # psr_in and N with D held: H D = A psr_in D + N
        d = powers @ denominator
        found = solve(np.hstack([(a * d)[:, None], powers]), target * d, 1 / np.abs(target * d))
        return found[0], found[1:]

    denominator = np.zeros(order + 1)
    denominator[0] = 1
    psr_in, numerator = numerator_for(denominator)
    for _ in range(iterations):
        # Sanathanan-Koerner: (H - A psr_in) D = N, weighted by the last D
        rest = target - a * psr_in
        weight = 1 / np.abs(target * (powers @ denominator))
        found = solve(np.hstack([powers, -rest[:, None] * powers[:, 1:]]), rest, weight)
        roots = np.roots(np.concatenate([[1.0], found[order + 1:]])[::-1])
        roots = np.where(roots.real > 0, -roots.conj(), roots)
        denominator = np.real(np.poly(roots))[::-1] / np.real(np.prod(-roots))
        psr_in, numerator = numerator_for(denominator)
    model = a * psr_in + (powers @ numerator) / (powers @ denominator)
    if not (np.all(np.isfinite(numerator)) and np.all(np.isfinite(denominator)) and math.isfinite(psr_in)):
        raise FitError("the supply fit did not converge")
    error = np.abs(np.log(model / target))
    return float(psr_in), numerator, denominator, float(np.sqrt(np.mean(error ** 2)))


# ------------------------------------------------------------------------------
# time domain
# ------------------------------------------------------------------------------

def mean_over(time, values, start, end):
    """Average of a transient curve over [start, end], by the trapezoid rule on its own time points."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise FitError(f"{start:g}..{end:g} s is outside the run's {time[0]:g}..{time[-1]:g} s")
    grid = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (end - start))


def settling(time, values, start, end, level, band):
    """Time from `start` until the curve last leaves level +- band, inside [start, end].

    A curve outside the band at `end` has not settled and reads the whole
    window, end - start; one that never leaves it reads 0.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if band <= 0 or not time[0] <= start < end <= time[-1]:
        raise FitError(f"settling window {start:g}..{end:g} s, band {band:g} V, run {time[0]:g}..{time[-1]:g} s")
    inside = (time >= start) & (time <= end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.interp(t, time, values)
    outside = np.abs(v - level) > band
    if outside[-1]:
        return end - start
    if not outside.any():
        return 0.0
    k = np.nonzero(outside)[0][-1]
    # interpolate the last entry into the band
    edge = level + band * np.sign(v[k] - level)
    fraction = (v[k] - edge) / (v[k] - v[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - start)


def slew(time, values, start, end, low, high):
    """Rate (V/s, positive) of an edge from `low` to `high` (rising or falling) between 25 and 75 % of the way."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if low == high:
        raise FitError("an edge needs two different levels")
    share = (values - low) / (high - low)
    window = (time >= start) & (time <= end)
    times = []
    for level in (0.25, 0.75):
        above = window & (share >= level)
        if not above.any():
            raise FitError(f"the edge after {start:g} s never reaches {level * 100:g} % of {low:.3g} -> {high:.3g} V")
        k = np.nonzero(above)[0][0]
        if k == 0 or not window[k - 1]:
            raise FitError(f"the edge after {start:g} s starts above {level * 100:g} % of the way")
        times.append(time[k - 1] + (level - share[k - 1]) / (share[k] - share[k - 1]) * (time[k] - time[k - 1]))
    if times[1] <= times[0]:
        raise FitError("the edge's 75 % point is not after its 25 % point")
    return 0.5 * abs(high - low) / (times[1] - times[0])


def worst(figures):
    """The largest of named figures, as (name, value)."""
    if not figures:
        raise FitError("no figures to pick from")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def ratio(model, transistors, name):
    """model / transistors of one settling time; the transistors' must be positive."""
    if not transistors > 0:
        raise FitError(f"{name}: the transistors' settling time is {transistors:g} s, so no ratio")
    return model / transistors


def wake_lag(wake, level, top, band):
    """Lag of the enable that puts the model's out into level +- band `wake` seconds after en rises.

    The model's upper limit opens as top (1 - exp(-t / lag)) and out follows
    it up to level, so out enters the band when the limit reaches level - band.
    """
    if not 0 < level - band < top or wake <= 0:
        raise FitError(f"wake-up {wake:g} s to {level:.4g} V under a limit of {top:.4g} V")
    return wake / -math.log(1 - (level - band) / top)


# ------------------------------------------------------------------------------
# swing and shutdown
# ------------------------------------------------------------------------------

def swing_gain(x, lo, hi, knee_lo, knee_hi, vmid):
    """The model's share g of its open-loop gain at out = x: 1 at vmid, 0 at lo and hi, as model/csa.va."""
    if x > vmid:
        return (1 - math.exp((x - hi) / knee_hi)) / (1 - math.exp((vmid - hi) / knee_hi))
    return (1 - math.exp((lo - x) / knee_lo)) / (1 - math.exp((lo - vmid) / knee_lo))
    # in the model the side follows the drive's sign, which at a DC point is the side of vmid that x is on


def fit_swing(shunt, out, vdd, a0, beta, vmid, inner=0.005, least=0.2e-3, most=0.9, rounds=30):
    """vsat_lo, vsat_hi and the two knees from out against the shunt voltage, swept past both rails in closed loop.

    The line is fitted over |shunt| <= inner, where g is 1. In the model the DC gain at
    out = x is a0 g(x) (swing_gain), so a point that lies d off the line has
    1 / g = 1 + d a0 beta / (x - vmid), and on the high side
    x - hi = knee ln(1 - c g), c = 1 - exp((vmid - hi) / knee), the low side
    alike: knee by least squares through the limit over the points whose
    departure exceeds `least` (V) and whose g is under `most`. The limit
    starts at out at the sweep's end and is moved out by the gain left
    there; c and the limit are renewed with each knee. vsat_lo below vss
    reads 0. Returns (vsat_lo, vsat_hi, knee_lo, knee_hi).
    """
    shunt, out = np.asarray(shunt, dtype=float), np.asarray(out, dtype=float)
    if shunt.shape != out.shape or shunt.size < 10 or np.any(np.diff(shunt) <= 0):
        raise FitError("the swing sweep needs at least ten rising shunt points")
    centre = np.abs(shunt) <= inner
    if centre.sum() < 3:
        raise FitError(f"fewer than three points within {inner * 1e3:g} mV")
    slope, intercept = np.polyfit(shunt[centre], out[centre], 1)
    if slope <= 0:
        raise FitError(f"out falls with the shunt voltage ({slope:.3g} V/V)")
    lo, hi = out[0], out[-1]
    if not lo < vmid < hi:
        raise FitError(f"out at the sweep's ends, {lo:.4g} and {hi:.4g} V, does not span vmid {vmid:.4g} V")
    departure = slope * shunt + intercept - out
    knees, limits = {}, {}
    for side, sign, limit in (("high", 1.0, hi), ("low", -1.0, lo)):
        pick = (np.sign(shunt) == sign) & (sign * departure > least) & (sign * (out - vmid) > 0)
        gain = 1 / (1 + departure[pick] * a0 * beta / (out[pick] - vmid))
        keep = gain < most
        if keep.sum() < 2:
            raise FitError(f"fewer than two points past the {side} knee: the sweep does not reach the rail")
        x, g = out[pick][keep], gain[keep]
        end = 0 if sign < 0 else -1
        end_gain = 1 / (1 + departure[end] * a0 * beta / (out[end] - vmid))
        knee = 0.1
        for _ in range(rounds):
            share = 1 - math.exp(-abs(limit - vmid) / knee)
            regressor = np.log(1 - share * g)
            knee = float(sign * np.sum(regressor * (x - limit)) / np.sum(regressor ** 2))
            if not knee > 0:
                raise FitError(f"the {side} knee fits {knee:.3g} V")
            # the sweep's end lies inside the limit by the gain left there
            limit = out[end] - sign * knee * math.log(1 - share * end_gain)
        knees[side], limits[side] = knee, limit
    return max(limits["low"], 0.0), vdd - limits["high"], knees["low"], knees["high"]


def off_resistance(out0, out1, current, rin, ratio, rsource=50.0):
    """Resistance from out to vss with en low, from out with no current and with `current` into out.

    The network's leg from out to the source, (1 + ratio) rin + rsource, is
    in parallel and is taken out, since the model holds its own network.
    """
    if current == 0 or out1 == out0:
        raise FitError("the off-state injection moved nothing")
    conductance = current / (out1 - out0) - 1 / ((1 + ratio) * rin + rsource)
    if conductance <= 0:
        raise FitError(f"out moved {out1 - out0:.3g} V for {current:.3g} A: no pull-down with en low")
    return 1 / conductance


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

# ------------------------------------------------------------------------------
# bench.py  fit the model at the corner, compare it with transistors
# ------------------------------------------------------------------------------
# A command bench of signoff (signoff/csa.toml, benches `model` and
# `model_time`). With --part frequency (bench `model`) it fits and compares
# only what the frequency rows need: loop, closed without the swing, and the
# model's AC runs; the whole fit (bench `model_time`, the default) adds the
# swing, the transients and the model in them. Its decks
# include $SIGNOFF_HEADER and $SIGNOFF_NETLIST (csa_bias, csa_core and
# csa_network at the corner) and run in $SIGNOFF_DIR; the transistors' decks
# are run here, every time, and nothing is read from another bench.
#
#   loop     the gain-of-20 loop broken at out (Tian) -> a0, gbw, f0, zeta
#   closed   the top cell in the ac bench's drive -> idle current, offset and
#            DAC step, the network, the off current and pull-down (en low),
#            shunt to out (bandwidth), supply to out (the supply path)
#   swing    out against the shunt past both rails -> vsat_lo, vsat_hi, vknee
#   time     power-up and -15..+15 mV step (the step bench's profile), the
#            -60..+60..-60 mV overdrive (slew rates), warm and cold wake-up
#   model    csa.va in the same decks -> the figures against the transistors
#
# Prints 'name = value' lines; exits 1 when a simulation fails or an output
# cannot be read.

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "csa.osdi"
F_PSRR = 1e6                    # the model_psrr_1mhz row
F_JUDGED = (1e5, 3e6)           # the supply path is judged here and fitted elsewhere
SUPPLY_SPAN = (1e3, 1e7)        # fit points, 20 a decade
SUPPLY_GUARD = 0.06             # decades kept clear of each judged frequency
SUPPLY_FLOOR_UA = 20.0          # a bias left in its zero-current state draws almost nothing
BAND = 0.015                    # V, the settling band of the function and wake-up rows
INJECT = 10e-6                  # A into out with en low
TIMEOUT_S = 600

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line|undefined parameter|unable to open|cannot open|could not find"
    r"|too (few|many) parameters for subcircuit|unknown subckt|no circuit loaded|there is no circuit"
    r"|transient op|measure .* failed|failed to|not found", re.I | re.M)

TRIM_PINS = "trim0 trim1 trim2 trim3 trim4"

# settling windows of the time deck: (name, run, start, end) in s; each level is the transistors' mean over the
# window's last 10 us (5 us for the overdrive)
WINDOWS = (("powerup", "step", 0.0, 60e-6, 10e-6),
           ("step", "step", 60e-6, 100e-6, 10e-6),
           ("over_rise", "over", 30e-6, 45e-6, 5e-6),
           ("over_fall", "over", 45e-6, 60e-6, 5e-6))
WAKES = (("warm", 50e-6, 80e-6), ("cold", 50e-6, 80e-6))
RUNS = ("step", "over", "warm", "cold")
LAG_ROUNDS = 3


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def ac_runs(prefix):
    """The two AC runs that both circuits share: shunt to out, then supply to out, into PREFIX_ac.txt and
    PREFIX_psrr.txt."""
    return f"""* shunt to out, half on each terminal
alter vsp ac = 0.5
alter vsn ac = -0.5
ac dec 40 100 100meg
wrdata {prefix}_ac.txt v(out)
* supply to out
alter vsp ac = 0
alter vsn ac = 0
alter vdd ac = 1
ac dec 40 100 100meg
wrdata {prefix}_psrr.txt v(out)"""


def swing_run(prefix):
    """out against the shunt on sp (sn held at 0 V), finely near both rails; PREFIX_swing.txt."""
    return f"""* swing: the shunt on sp alone, 1 mV steps near the rails
dc vsp -0.06 0.06 0.001
let idd_swing = -i(vdd)
wrdata {prefix}_swing.txt v(out) idd_swing"""


def time_runs(prefix, runs=RUNS):
    """The transients that both circuits share, each into PREFIX_RUN.txt. en follows drive.inc; the wake runs
    reset the circuit, which drops the shunt's pwl."""
    blocks = {
        "step": f"""* power-up at -15 mV, +15 mV at 60 us: the step bench's profile
alter @vsp[pwl] = [ 0 -0.0075 60u -0.0075 60.01u 0.0075 ]
alter @vsn[pwl] = [ 0  0.0075 60u  0.0075 60.01u -0.0075 ]
tran 20n 100u
wrdata {prefix}_step.txt v(out) i(vdd)""",
        "over": f"""* overdrive: power-up at -60 mV, +60 mV at 30 us, -60 mV at 45 us
alter @vsp[pwl] = [ 0 -0.03 30u -0.03 30.01u 0.03 45u 0.03 45.01u -0.03 ]
alter @vsn[pwl] = [ 0  0.03 30u  0.03 30.01u -0.03 45u -0.03 45.01u 0.03 ]
tran 20n 60u
wrdata {prefix}_over.txt v(out) i(vdd)""",
        "warm": f"""* warm wake-up: en low from 30 to 50 us, as benches/wakeup.sp
alterparam en0 = 1
alterparam en = 0
alterparam ten = 30u
alterparam ten2 = 50u
reset
tran 50n 80u
wrdata {prefix}_warm.txt v(out) i(vdd)""",
        "cold": f"""* cold wake-up: en low from power-up, high at 50 us
alterparam en0 = 0
alterparam en = 1
alterparam ten = 50u
alterparam ten2 = 1
reset
tran 50n 80u
wrdata {prefix}_cold.txt v(out) i(vdd)""",
    }
    return "\n".join(blocks[run] for run in runs)


def loop_deck(header, netlist):
    """The leaf cells in the gain-of-20 loop with a break at the output: core side outc, network side out."""
    return f"""* model fit: loop gain of the transistors, broken between the core's out and the network's out
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'benches' / 'drive.inc'}"
.param vac=1 iac=0
vdd    vdd   0 dc {{vdd}}
xbias  ib_amp ib_dac en vdd 0 csa_bias
xcore  inp inn outc ib_amp ib_dac {TRIM_PINS} en vdd 0 csa_core
xnet   sp sn ref inp inn out 0 csa_network
* the wire loads of the top cell
cwinp  inp 0 50f
cwinn  inn 0 50f
* break: a series voltage from outc to out, a shunt current into out
vinj   out   outc dc 0 ac {{vac}}
iinj   0     out  dc 0 ac {{iac}}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 1g
wrdata loop_v.txt v(outc) v(out)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 1g
wrdata loop_i.txt i(vinj)
.endc
.end
"""


def closed_deck(header, netlist, swing=True):
    """The top cell in the ac bench's drive: idle current, DC points, the off state, supply and shunt transfers."""
    return f"""* model fit: the whole circuit at the corner
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice' / 'csa.spice'}"
.include "{ROOT / 'benches' / 'drive.inc'}"
.param iout=0
vdd    vdd   0 dc {{vdd}} ac 0 pwl(0 0 10u {{vdd}})
xdut   sp sn ref out {TRIM_PINS} en vdd 0 csa
iout   0     out dc {{iout}}
.control
set wr_singlescale
set wr_vecnames
* idle current after a supply ramp from 0 V, averaged from 40 to 60 us
tran 100n 60u
meas tran idd_avg avg i(vdd) from=40u to=60u
let idd_ua = abs(idd_avg) * 1e6
print idd_ua
* en low: every line is pulled by a switch, so the operating point is the leakage state
alterparam en = 0
alterparam en0 = 0
reset
op
let idd_off_ua = abs(i(vdd)) * 1e6
let out_off = v(out)
print idd_off_ua out_off
alterparam iout = {INJECT:g}
reset
op
let out_off_inj = v(out)
print out_off_inj
alterparam iout = 0
alterparam en = 1
alterparam en0 = 1
* out at codes 0, 31, then 16, at zero shunt voltage
alterparam code=0
reset
op
let out_c0 = v(out)
print out_c0
alterparam code=31
reset
op
let out_c31 = v(out)
print out_c31
* one network leg at +20 mV
alterparam code=16
alterparam vsh=0.02
reset
op
let leg_src = v(sp)
let leg_in = v(xdut.inp)
let leg_ref = v(ref)
let leg_i = -i(vsp)
print leg_src leg_in leg_ref leg_i
alterparam vsh=0
reset
op
let out_c16 = v(out)
let ref_c16 = v(ref)
let idd_op_ua = abs(i(vdd)) * 1e6
print out_c16 ref_c16 idd_op_ua
{ac_runs('closed')}
{swing_run('closed') if swing else ''}
.endc
.end
"""


def transient_deck(header, netlist):
    """The top cell from power-up in the step bench's drive, four profiles."""
    return f"""* model fit: the transistors' transients
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice' / 'csa.spice'}"
.include "{ROOT / 'benches' / 'drive.inc'}"
vdd    vdd   0 pwl(0 0 10u {{vdd}})
xdut   sp sn ref out {TRIM_PINS} en vdd 0 csa
.control
set wr_singlescale
set wr_vecnames
{time_runs('time')}
.endc
.end
"""


def model_cell(vdd, temp, parameters):
    """The compiled model standing in for the top cell `csa`."""
    values = "\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items())
    return f""".param vdd={vdd:.6g}
.temp {temp:.6g}
.model csa_va csa_model
{values}
.subckt csa sp sn ref out {TRIM_PINS} en vdd vss
nva    sp sn ref out {TRIM_PINS} en vdd vss csa_va
.ends csa
.include "{ROOT / 'benches' / 'drive.inc'}\""""


def model_deck(vdd, temp, parameters, swing=True):
    """model/csa.va in the closed deck's drive: out at code 16, the two AC runs and the swing."""
    return f"""* model: csa.va in the ac bench's circuit
{model_cell(vdd, temp, parameters)}
vdd    vdd   0 dc {{vdd}} ac 0
xdut   sp sn ref out {TRIM_PINS} en vdd 0 csa
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
op
let model_out_c16 = v(out)
print model_out_c16
{ac_runs('model')}
{swing_run('model') if swing else ''}
.endc
.end
"""


def model_time_deck(vdd, temp, parameters, prefix, runs=RUNS):
    """model/csa.va in the transient deck's profiles."""
    return f"""* model: csa.va from power-up
{model_cell(vdd, temp, parameters)}
vdd    vdd   0 pwl(0 0 10u {{vdd}})
xdut   sp sn ref out {TRIM_PINS} en vdd 0 csa
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
{time_runs(prefix, runs)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def simulate(work, name, text):
    """Run one deck in ngspice batch mode in `work`; return its output. A failed run raises FitError."""
    deck = work / f"{name}.sp"
    deck.write_text(text)
    for table in work.glob(f"{name}_*.txt"):
        table.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise fit.FitError(f"{name}: ngspice did not run: {error}") from None
    output = done.stdout + done.stderr
    (work / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise fit.FitError(f"{name}: ngspice exited with {done.returncode}; see {work / (name + '.log')}")
    found = NGSPICE_ERROR.search(output)
    if found:
        line = output[output.rfind("\n", 0, found.start()) + 1:].split("\n")[0]
        raise fit.FitError(f"{name}: ngspice said '{line.strip()}'; see {work / (name + '.log')}")
    return output


def corner():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not environment.get(name)]
    if missing:
        raise fit.FitError(f"{', '.join(missing)} not set: the bench runs under signoff")
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist, OSDI):
        if not path.is_file():
            raise fit.FitError(f"no file {path}" + (" (make model builds it)" if path == OSDI else ""))
    return (header.resolve(), netlist.resolve(), Path(environment["SIGNOFF_DIR"]).resolve(),
            float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))


def transients(work, prefix, names=RUNS):
    """The transient tables of one circuit: {run: (time, out, idd)}."""
    runs = {}
    for run in names:
        time, vectors = fit.read_table(work / f"{prefix}_{run}.txt", ["v(out)", "i(vdd)"], "time", False)
        runs[run] = (time, vectors["v(out)"], -vectors["i(vdd)"])
    return runs


def swing(work, prefix):
    shunt, vectors = fit.read_table(work / f"{prefix}_swing.txt", ["v(out)", "idd_swing"], "v-sweep", False)
    return shunt, vectors["v(out)"], vectors["idd_swing"]


def levels(runs):
    """The transistors' settled level of each settling window and wake-up."""
    found = {}
    for name, run, start, end, tail in WINDOWS:
        time, out, _ = runs[run]
        found[name] = fit.mean_over(time, out, end - tail, end)
    for name, start, end in WAKES:
        time, out, _ = runs[name]
        found[name] = fit.mean_over(time, out, end - 5e-6, end)
    return found


def settling_times(runs, level):
    """Settling of each window and wake-up, against the transistors' levels."""
    found = {}
    for name, run, start, end, _ in WINDOWS:
        time, out, _ = runs[run]
        found[name] = fit.settling(time, out, start, end, level[name], BAND)
    for name, start, end in WAKES:
        time, out, _ = runs[name]
        found[name] = fit.settling(time, out, start, end, level[name], BAND)
    return found


def ac_figures(work, bw_transistors, f_ps, supply):
    """The model's closed-loop bandwidth and input-referred PSRR from its AC tables in `work`, each against the
    transistors'; writes the model's closed-loop curve."""
    f_m, model_ac = fit.read_table(work / "model_ac.txt", ["v(out)"])
    f_mp, model_ps = fit.read_table(work / "model_psrr.txt", ["v(out)"])
    bw_model = fit.bandwidth(f_m, model_ac["v(out)"])
    fit.write_curve(work / "curve_model_ac.txt", f_m, model_ac["v(out)"])
    psrr = {f: (fit.psrr_db(f_mp, model_ps["v(out)"], f), fit.psrr_db(f_ps, supply["v(out)"], f))
            for f in (F_PSRR, *F_JUDGED)}
    figures = {
        "bw_err_pct": abs(bw_model - bw_transistors) / bw_transistors * 100,
        "model_bw_khz": bw_model / 1e3,
        "transistor_bw_khz": bw_transistors / 1e3,
        "model_psrr_1mhz_db": psrr[F_PSRR][0],
        "transistor_psrr_1mhz_db": psrr[F_PSRR][1],
        "psrr_err_db": fit.worst({f: abs(psrr[f][0] - psrr[f][1]) for f in F_JUDGED})[1],
    }
    for f in F_JUDGED:
        tag = f"{f / 1e3:g}khz" if f < 1e6 else f"{f / 1e6:g}mhz"
        figures[f"model_psrr_{tag}_db"] = psrr[f][0]
        figures[f"transistor_psrr_{tag}_db"] = psrr[f][1]
    return figures


def linear_figures(opamp, vos16, step, model_out, value, ratio):
    """The fitted op-amp and the offset figures that both parts print."""
    return {
        "a_0": opamp["a0"],
        "gbw_mhz": opamp["gbw"] / 1e6,
        "f0_mhz": opamp["f0"] / 1e6,
        "zeta": opamp["zeta"],
        "dac_step_uv": step * 1e6,
        "offset_c16_uv": vos16 * 1e6,
        "model_offset_c16_uv": (model_out - value["ref_c16"]) / ratio * 1e6,
        "idle_current_ua": value["idd_ua"],
    }


def run(part="full"):
    header, netlist, work, vdd, temp = corner()
    work.mkdir(parents=True, exist_ok=True)

    # loop gain
    simulate(work, "loop", loop_deck(header, netlist))
    frequency, run1 = fit.read_table(work / "loop_v.txt", ["v(outc)", "v(out)"])
    frequency2, run2 = fit.read_table(work / "loop_i.txt", ["i(vinj)"])
    if frequency.shape != frequency2.shape or abs(frequency - frequency2).max() > 1e-6 * frequency.max():
        raise fit.FitError("the two loop runs have different frequencies")
    loop = fit.tian(run1["v(outc)"], run1["v(out)"], -run2["i(vinj)"])
    loop_fit = fit.fit_loop(frequency, loop)

    # the whole circuit: DC points, off state, AC, swing
    said = simulate(work, "closed", closed_deck(header, netlist, part == "full"))
    names = ["idd_ua", "idd_off_ua", "out_off", "out_off_inj", "out_c0", "out_c31", "leg_src", "leg_in", "leg_ref",
             "leg_i", "out_c16", "ref_c16", "idd_op_ua"]
    value = fit.read_values(said, names)
    if value["idd_ua"] < SUPPLY_FLOOR_UA or value["idd_op_ua"] < SUPPLY_FLOOR_UA:
        raise fit.FitError(f"supply current {value['idd_ua']:.3g} uA (transient), {value['idd_op_ua']:.3g} uA (op): "
                           f"under {SUPPLY_FLOOR_UA:g} uA, the bias is dead")
    rin, ratio = fit.network(value["leg_src"], value["leg_in"], value["leg_ref"], value["leg_i"])
    vos16, step = fit.offset_and_step(value["out_c0"], value["out_c16"], value["out_c31"], value["ref_c16"], ratio)
    beta = fit.feedback_factor(rin, ratio)
    opamp = fit.opamp_parameters(loop_fit, beta)
    roff = fit.off_resistance(value["out_off"], value["out_off_inj"], INJECT, rin, ratio)

    f_ac, closed = fit.read_table(work / "closed_ac.txt", ["v(out)"])
    f_ps, supply = fit.read_table(work / "closed_psrr.txt", ["v(out)"])
    bw_transistors = fit.bandwidth(f_ac, closed["v(out)"])
    keep = fit.fit_points(f_ps, SUPPLY_SPAN, F_JUDGED, SUPPLY_GUARD)
    psr_in, numerator, denominator, supply_rms = fit.fit_supply(f_ps[keep], supply["v(out)"][keep], opamp, beta)

    # the linear part of the fit; the frequency part leaves swing, slew and wake-up at csa.va's defaults, which no
    # AC figure reads
    parameters = {
        "rin": rin, "ratio": ratio, "a0": opamp["a0"], "gbw": opamp["gbw"], "f0": opamp["f0"], "zeta": opamp["zeta"],
        "vos16": vos16, "dac_step": step, "vdd0": vdd, "psr_in": psr_in,
        **{f"psr_n{k}": numerator[k] for k in range(fit.SUPPLY_ORDER + 1)},
        **{f"psr_d{k}": denominator[k] for k in range(1, fit.SUPPLY_ORDER + 1)},
        # vmid at the transistors' own out at code 16: their finite loop gain is already inside vos16
        "vmid": value["out_c16"], "idd0": value["idd_ua"] * 1e-6,
    }
    if part == "frequency":
        said = simulate(work, "model", model_deck(vdd, temp, parameters, swing=False))
        model_out = fit.read_values(said, ["model_out_c16"])["model_out_c16"]
        figures = ac_figures(work, bw_transistors, f_ps, supply)
        figures.update(linear_figures(opamp, vos16, step, model_out, value, ratio))
        return figures

    shunt, out_swing, idd_swing = swing(work, "closed")
    if idd_swing[np.argmin(np.abs(shunt))] * 1e6 < SUPPLY_FLOOR_UA:
        raise fit.FitError("the swing sweep's operating point has a dead bias")
    vsat_lo, vsat_hi, knee_lo, knee_hi = fit.fit_swing(shunt, out_swing, vdd, opamp["a0"], beta, value["out_c16"])

    # transients: slew rates, settling, wake-up
    simulate(work, "time", transient_deck(header, netlist))
    runs = transients(work, "time")
    level = levels(runs)
    transistors = settling_times(runs, level)
    time, out, _ = runs["over"]
    sr_rise = fit.slew(time, out, 30e-6, 45e-6, level["over_fall"], level["over_rise"])
    sr_fall = fit.slew(time, out, 45e-6, 60e-6, level["over_rise"], level["over_fall"])
    top = vdd - vsat_hi
    t_wake = fit.wake_lag(transistors["warm"], level["warm"], top, BAND)

    # the model in the same circuits, with the whole fit
    parameters.update({
        "sr_rise": sr_rise, "sr_fall": sr_fall, "vsat_lo": vsat_lo, "vsat_hi": vsat_hi, "vknee_lo": knee_lo,
        "vknee_hi": knee_hi, "idd_off": value["idd_off_ua"] * 1e-6, "roff": roff, "t_wake": t_wake,
    })
    # the lag's first value assumes out follows the opening limit at once; the loop's own rise adds to it, so
    # the model's warm wake-up scales the lag to the transistors' in a few runs
    for round in range(LAG_ROUNDS):
        simulate(work, "model_lag", model_time_deck(vdd, temp, parameters, "lag", ("warm",)))
        time, out, _ = transients(work, "lag", ("warm",))["warm"]
        woke = fit.settling(time, out, WAKES[0][1], WAKES[0][2], level["warm"], BAND)
        if woke <= 0:
            raise fit.FitError(f"the model woke at once with a lag of {parameters['t_wake']:.3g} s")
        parameters["t_wake"] *= transistors["warm"] / woke

    said = simulate(work, "model", model_deck(vdd, temp, parameters))
    model_out = fit.read_values(said, ["model_out_c16"])["model_out_c16"]
    figures = ac_figures(work, bw_transistors, f_ps, supply)
    shunt_m, out_m, _ = swing(work, "model")

    simulate(work, "model_time", model_time_deck(vdd, temp, parameters, "mtime"))
    model = settling_times(transients(work, "mtime"), level)

    ratios = {name: fit.ratio(model[name], transistors[name], name) for name, *_ in WINDOWS}
    figures["settle_ratio"] = fit.worst(ratios)[1]
    for name in ratios:
        figures[f"settle_{name}_ratio"] = ratios[name]
        figures[f"transistor_{name}_us"] = transistors[name] * 1e6
        figures[f"model_{name}_us"] = model[name] * 1e6
    for name, *_ in WAKES:
        figures[f"transistor_wake_{name}_us"] = transistors[name] * 1e6
        figures[f"model_wake_{name}_us"] = model[name] * 1e6
    figures.update({
        "supply_fit_rms": supply_rms,
        "loop_t0_db": 20 * math.log10(loop_fit["t0"]),
        "loop_fc_khz": loop_fit["fc"] / 1e3,
        "loop_fit_rms": loop_fit["rms"],
        "sr_rise_v_us": sr_rise / 1e6,
        "sr_fall_v_us": sr_fall / 1e6,
        "vsat_lo_mv": vsat_lo * 1e3,
        "vsat_hi_mv": vsat_hi * 1e3,
        "vknee_lo_mv": knee_lo * 1e3,
        "vknee_hi_mv": knee_hi * 1e3,
        "out_min_mv": float(np.min(out_swing)) * 1e3,
        "out_max_mv": float(np.max(out_swing)) * 1e3,
        "model_out_min_mv": float(np.min(out_m)) * 1e3,
        "model_out_max_mv": float(np.max(out_m)) * 1e3,
        "t_wake_us": parameters["t_wake"] * 1e6,
        "roff_kohm": roff / 1e3,
        "off_current_ua": value["idd_off_ua"],
        "rin_kohm": rin / 1e3,
        "ratio": ratio,
    })
    figures.update(linear_figures(opamp, vos16, step, model_out, value, ratio))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model at signoff's corner and compare it with "
                                                 "the transistors")
    parser.add_argument("--part", choices=("frequency", "full"), default="full",
                        help="frequency: the bandwidth and supply figures only; full: every figure (default)")
    options = parser.parse_args(arguments)
    try:
        figures = run(options.part)
    except (fit.FitError, OSError, ValueError, ZeroDivisionError, FloatingPointError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# bench.py  the model bench: fit model/csa.va at signoff's corner from block
#           simulations of the transistors, then compare closed-loop bandwidth
# ------------------------------------------------------------------------------
# A command bench of signoff (signoff/csa.toml, bench `model`): it includes
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST (csa_bias, csa_core, csa_network at the
# corner) in its decks and works in $SIGNOFF_DIR.
#
#   1. loop deck: the leaf cells in the gain-of-20 loop, broken between the
#      core's out and the network's out, two AC injections (Tian) -> T(f),
#      fitted to t0, fp1, f0, zeta; a0 = t0 / beta, gbw = a0 fp1.
#   2. closed deck: the top cell `csa` in the ac bench's drive (50 Ohm sources,
#      10 pF): idle supply current from a transient after a supply ramp; out at
#      codes 0, 16, 31 -> offset at code 16 and the DAC step; one network leg
#      -> rin and ratio; supply to out at 100 Hz and 1 MHz -> the supply path;
#      shunt to out -> the transistors' bandwidth (never used by the fit).
#   3. model deck: model/csa.va (build/model/csa.osdi) in the same circuit ->
#      the model's bandwidth, its PSRR at 1 MHz and curve_model_ac.txt.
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

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "csa.osdi"
F_LOW, F_PSRR = 100.0, 1e6
SUPPLY_FLOOR_UA = 20.0          # a bias left in its zero-current state draws almost nothing
TIMEOUT_S = 600

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line|undefined parameter|unable to open|cannot open|could not find"
    r"|too (few|many) parameters for subcircuit|unknown subckt|no circuit loaded|there is no circuit"
    r"|transient op|measure .* failed|failed to|not found", re.I | re.M)

TRIM_PINS = "trim0 trim1 trim2 trim3 trim4"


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


def closed_deck(header, netlist):
    """The top cell in the ac bench's drive: idle current, DC points, supply and shunt transfers."""
    return f"""* model fit: the whole circuit at the corner
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice' / 'csa.spice'}"
.include "{ROOT / 'benches' / 'drive.inc'}"
vdd    vdd   0 dc {{vdd}} ac 0 pwl(0 0 10u {{vdd}})
xdut   sp sn ref out {TRIM_PINS} en vdd 0 csa
.control
set wr_singlescale
set wr_vecnames
* idle current after a supply ramp from 0 V, averaged from 40 to 60 us
tran 100n 60u
meas tran idd_avg avg i(vdd) from=40u to=60u
let idd_ua = abs(idd_avg) * 1e6
print idd_ua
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
.endc
.end
"""


def model_deck(vdd, temp, parameters):
    """model/csa.va standing in for the top cell `csa`, in the same drive."""
    values = "\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items())
    return f"""* model: csa.va in the ac bench's circuit
.param vdd={vdd:.6g}
.temp {temp:.6g}
.model csa_va csa_model
{values}
.subckt csa sp sn ref out {TRIM_PINS} en vdd vss
nva    sp sn ref out {TRIM_PINS} vdd vss csa_va
.ends csa
.include "{ROOT / 'benches' / 'drive.inc'}"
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


def run():
    header, netlist, work, vdd, temp = corner()
    work.mkdir(parents=True, exist_ok=True)

    # 1. loop gain
    simulate(work, "loop", loop_deck(header, netlist))
    frequency, run1 = fit.read_table(work / "loop_v.txt", ["v(outc)", "v(out)"])
    frequency2, run2 = fit.read_table(work / "loop_i.txt", ["i(vinj)"])
    if frequency.shape != frequency2.shape or abs(frequency - frequency2).max() > 1e-6 * frequency.max():
        raise fit.FitError("the two loop runs have different frequencies")
    loop = fit.tian(run1["v(outc)"], run1["v(out)"], -run2["i(vinj)"])
    loop_fit = fit.fit_loop(frequency, loop)

    # 2. the whole circuit
    said = simulate(work, "closed", closed_deck(header, netlist))
    names = ["idd_ua", "out_c0", "out_c31", "leg_src", "leg_in", "leg_ref", "leg_i", "out_c16", "ref_c16", "idd_op_ua"]
    value = fit.read_values(said, names)
    if value["idd_ua"] < SUPPLY_FLOOR_UA or value["idd_op_ua"] < SUPPLY_FLOOR_UA:
        raise fit.FitError(f"supply current {value['idd_ua']:.3g} uA (transient), {value['idd_op_ua']:.3g} uA (op): "
                           f"under {SUPPLY_FLOOR_UA:g} uA, the bias is dead")
    rin, ratio = fit.network(value["leg_src"], value["leg_in"], value["leg_ref"], value["leg_i"])
    vos16, step = fit.offset_and_step(value["out_c0"], value["out_c16"], value["out_c31"], value["ref_c16"], ratio)
    beta = fit.feedback_factor(rin, ratio)
    opamp = fit.opamp_parameters(loop_fit, beta)

    f_ac, closed = fit.read_table(work / "closed_ac.txt", ["v(out)"])
    f_ps, supply = fit.read_table(work / "closed_psrr.txt", ["v(out)"])
    bw_transistors = fit.bandwidth(f_ac, closed["v(out)"])
    psrr_transistors = fit.psrr_db(f_ps, supply["v(out)"], F_PSRR)
    h1, h2 = fit.at(f_ps, supply["v(out)"], F_LOW), fit.at(f_ps, supply["v(out)"], F_PSRR)
    g = fit.loop_rejection([F_LOW, F_PSRR], opamp, beta)
    psr0, psr_fz, psr_fp = fit.fit_supply(h1, h2, abs(g[0]), abs(g[1]), F_LOW, F_PSRR)

    # 3. the model in the same circuit
    parameters = {
        "rin": rin, "ratio": ratio, "a0": opamp["a0"], "gbw": opamp["gbw"], "f0": opamp["f0"], "zeta": opamp["zeta"],
        "vos16": vos16, "dac_step": step, "psr0": psr0, "psr_fz": min(psr_fz, 1e15), "psr_fp": min(psr_fp, 1e15),
        # vmid at the transistors' own out at code 16: their finite loop gain is already inside vos16
        "vdd0": vdd, "vmid": value["out_c16"], "idd0": value["idd_ua"] * 1e-6,
    }
    said = simulate(work, "model", model_deck(vdd, temp, parameters))
    model_out = fit.read_values(said, ["model_out_c16"])["model_out_c16"]
    f_m, model_ac = fit.read_table(work / "model_ac.txt", ["v(out)"])
    f_mp, model_ps = fit.read_table(work / "model_psrr.txt", ["v(out)"])
    bw_model = fit.bandwidth(f_m, model_ac["v(out)"])
    psrr_model = fit.psrr_db(f_mp, model_ps["v(out)"], F_PSRR)
    fit.write_curve(work / "curve_model_ac.txt", f_m, model_ac["v(out)"])

    return {
        "bw_err_pct": abs(bw_model - bw_transistors) / bw_transistors * 100,
        "model_bw_khz": bw_model / 1e3,
        "transistor_bw_khz": bw_transistors / 1e3,
        "model_psrr_1mhz_db": psrr_model,
        "transistor_psrr_1mhz_db": psrr_transistors,
        "loop_t0_db": 20 * math.log10(loop_fit["t0"]),
        "loop_fc_khz": loop_fit["fc"] / 1e3,
        "loop_fit_rms": loop_fit["rms"],
        "a_0": opamp["a0"],
        "gbw_mhz": opamp["gbw"] / 1e6,
        "f0_mhz": opamp["f0"] / 1e6,
        "zeta": opamp["zeta"],
        "psr0_db": 20 * math.log10(psr0),
        **({"psr_fz_mhz": psr_fz / 1e6} if math.isfinite(psr_fz) else {}),
        **({"psr_fp_mhz": psr_fp / 1e6} if math.isfinite(psr_fp) else {}),
        "dac_step_uv": step * 1e6,
        "offset_c16_uv": vos16 * 1e6,
        "model_offset_c16_uv": (model_out - value["ref_c16"]) / ratio * 1e6,
        "idle_current_ua": value["idd_ua"],
        "rin_kohm": rin / 1e3,
        "ratio": ratio,
    }


def main(arguments=None):
    argparse.ArgumentParser(description="Fit the Verilog-A model at signoff's corner and compare bandwidths").parse_args(arguments)
    try:
        figures = run()
    except (fit.FitError, OSError, ValueError, ZeroDivisionError, FloatingPointError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# search.py
# Trim code search for one mismatch sample
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if not __package__:
    sys.path.insert(0, str(ROOT))

from trim.session import Session, SimulationError  # noqa: E402

BITS = 5
TOP = 2**BITS - 1
MIDDLE = 2**(BITS - 1)
GAIN = 20
SEARCH_TEMP = 27.0

SLOPE_FLOOR_UV = 1.0
SUPPLY_FLOOR_UA = 20.0
RAIL_MARGIN = 0.05


class TrimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Trim:
    pretrim: float
    slope: float
    code: int
    residual: float
    measured: dict
    bracket: float      # step between the two codes around zero, whose half bounds the residual (nan at code 31)


def search(measure):
    """The code whose offset is nearest zero, for a monotonic DAC of either sign.

    measure(code) gives the offset in uV. Each code is measured once.
    """
    measured = {}

    def offset(code):
        if code not in measured:
            measured[code] = float(measure(code))
        return measured[code]

    pretrim = offset(MIDDLE)

    # slope sign from the end codes
    slope = (offset(TOP) - offset(0)) / TOP
    if not abs(slope) >= SLOPE_FLOOR_UV:
        raise TrimError(f"the DAC moves the offset {slope:.3g} uV a step, under {SLOPE_FLOOR_UV:g}: no trim acts")
    sign = 1 if slope > 0 else -1

    # binary search: the largest code whose signed offset is not above zero
    code = 0
    for bit in reversed(range(BITS)):
        if sign * offset(code | 1 << bit) <= 0:
            code |= 1 << bit

    # nearer of the two codes around zero
    # The code above was tried by the search and found past zero, so this costs no run.
    bracket = abs(offset(code + 1) - offset(code)) if code < TOP else math.nan
    if code < TOP and abs(offset(code + 1)) < abs(offset(code)):
        code += 1
    return Trim(pretrim, slope, code, offset(code), measured, bracket)


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

class Bench:
    """The trim bench of one sample in one ngspice session."""

    def __init__(self, session, record):
        self.session = session
        self.record = record

    def offset(self, code, temp):
        """Input-referred offset in uV at zero shunt voltage."""
        session = self.session
        session.command(f"alterparam code={code}")
        session.command("reset")
        session.operating_point(temp)
        value = {name: session.vector(name) for name in ("out", "ref", "vdd", "vdd#branch")}
        pins = [session.vector(f"trim{bit}") for bit in range(BITS)]
        supply_ua = -value["vdd#branch"] * 1e6
        offset = (value["out"] - value["ref"]) / GAIN * 1e6
        self.record.write(f"{code:6d} {temp:8.2f} {value['out']:12.6f} {value['ref']:12.6f} {supply_ua:10.3f} {offset:14.4f}\n")

        # sanity of the point
        seen = sum(1 << bit for bit, volts in enumerate(pins) if volts > value["vdd"] / 2)
        if seen != code:
            raise TrimError(f"the trim pins carry code {seen}, not {code}: the bench ignored alterparam")
        if supply_ua < SUPPLY_FLOOR_UA:
            raise TrimError(f"supply current {supply_ua:.3g} uA at code {code}, {temp:g} C: the bias is dead")
        if not RAIL_MARGIN < value["out"] < value["vdd"] - RAIL_MARGIN:
            raise TrimError(f"out is {value['out']:.4f} V at code {code}, {temp:g} C: stuck at a rail")
        return offset


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def setup(options):
    """(header, netlist, work folder, run temperature, seed label) from signoff's variables or the options."""
    environment = os.environ
    if "SIGNOFF_HEADER" in environment or "SIGNOFF_NETLIST" in environment:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP") if not environment.get(name)]
        if missing:
            raise TrimError(f"{', '.join(missing)} not set")
        if options.seed is not None or options.temp is not None or options.work or options.netlist:
            raise TrimError("--seed, --temp, --work and --netlist are for runs by hand, and signoff's variables are set")
        work = Path(environment["SIGNOFF_DIR"])
        return (Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), work,
                float(environment["SIGNOFF_TEMP"]), environment.get("SIGNOFF_SEED", ""))

    seed = 1 if options.seed is None else options.seed
    temp = SEARCH_TEMP if options.temp is None else options.temp
    work = Path(options.work) if options.work else ROOT / "build" / "trim" / f"seed{seed}_temp{temp:g}"
    work.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    header = work / "header.spice"
    header.write_text(f"* models, seed, temperature and supply\n.lib {kit} tt_mm\n.option seed={seed}\n"
                      f".temp {temp:g}\n.param vdd=1.8\n")
    if options.netlist:
        netlist = Path(options.netlist)
    else:
        netlist = work / "cells.spice"
        cells = [ROOT / "spice" / f"{name}.spice" for name in ("csa_bias", "csa_core", "csa_network")]
        need(*cells)
        netlist.write_text("* cells\n" + "".join(f'.include "{path}"\n' for path in cells))

    # the same start-up lines as signoff's runs
    init = work / ".spiceinit"
    init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(work)
    return header, netlist, work, temp, str(seed)


def need(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise TrimError(f"no file {path}")
        Path(path).open().close()


def deck(work, header, netlist, top, circuit):
    need(header, netlist, top, circuit)
    path = work / "trim.sp"
    lines = ["* trim search of one sample", *(f'.include "{Path(file).resolve()}"' for file in (header, netlist, top, circuit)), ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def run(options):
    started = time.monotonic()
    header, netlist, work, temp, seed = setup(options)
    path = deck(work, header, netlist, options.top, options.circuit)

    with open(work / "trim.log", "w") as record, Session(work / "ngspice.log") as session:
        record.write(f"* seed {seed}, run at {temp:g} C, deck {path}\n*  code     temp        out          ref     idd_ua      offset_uv\n")
        session.load(path)
        bench = Bench(session, record)

        # search at 27 C, whatever the run's temperature
        trim = search(lambda code: bench.offset(code, SEARCH_TEMP))

        # held code at the run's temperature
        held = bench.offset(trim.code, temp)
        if abs(temp - SEARCH_TEMP) < 1e-9 and abs(held - trim.residual) > 0.01:
            raise TrimError(f"code {trim.code} at 27 C gave {trim.residual:.4f} uV, then {held:.4f} uV: the session does not repeat")
        record.write(f"* {time.monotonic() - started:.1f} s\n")

    figures = {
        "offset_pretrim_uv": f"{trim.pretrim:.3f}",
        "trim_code": f"{trim.code:d}",
        "offset_trimmed_uv": f"{abs(held):.3f}",
        "offset_drift_uv": f"{abs(held - trim.residual):.3f}",
        "offset_trim27_uv": f"{trim.residual:.3f}",
        "dac_slope_uv": f"{trim.slope:.3f}",
    }
    # At code 31 no code lies past zero, so there is no bracketing step, and 'nan' is no figure to print.
    if math.isfinite(trim.bracket):
        figures["trim_bracket_step_uv"] = f"{trim.bracket:.3f}"
    return figures


def parse(arguments):
    parser = argparse.ArgumentParser(description="Trim code search of one mismatch sample")
    parser.add_argument("--seed", type=int, help="mismatch seed when run by hand (default 1)")
    parser.add_argument("--temp", type=float, help="run temperature in C when run by hand (default 27)")
    parser.add_argument("--work", help="work folder when run by hand (default build/trim/seedN_tempT)")
    parser.add_argument("--netlist", help="cells netlist when run by hand (default the three leaf cells)")
    parser.add_argument("--top", default=str(ROOT / "spice" / "csa.spice"), help="top-level subcircuit csa")
    parser.add_argument("--circuit", default=str(ROOT / "benches" / "trim_circuit.sp"), help="bench circuit")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    try:
        figures = run(options)
    except (TrimError, SimulationError, OSError, ValueError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

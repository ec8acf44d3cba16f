# ------------------------------------------------------------------------------
# sheet.py
# Op-amp sizing sheet checked against ngspice
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OPAMP = ROOT / "spice" / "csa_opamp.spice"
NETWORK = ROOT / "spice" / "csa_network.spice"
BENCH = ROOT / "sizing" / "openloop.spice"

CELL = "csa_opamp"
PORTS = ("inp", "inn", "out", "folda", "foldb", "ib", "en", "vdd", "vss")
RAILS = ("vdd", "vss")
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# bench
LOAD = 10e-12
BIAS = 5e-6
REF = 0.9
BETA = 1 / 21
STEP = 0.3
RISE_EDGE = (3e-6, 5e-6)
FALL_EDGE = (5e-6, 7e-6)
WINDOW = (0.3, 0.7)

# BSIM4 operating-point values read for every transistor
CHARGES = [f"c{row}{column}" for row in "gdsb" for column in "gdsb"]
EXTRINSIC = ["cgso", "cgdo", "cgbo", "capbd", "capbs"]
VALUES = ["gm", "gmbs", "gds", "id", "vgs", "vds", "vdsat"] + CHARGES + EXTRINSIC

ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation interrupted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid|undefined parameter|unable to open|cannot open|could not find"
    r"|too (few|many) parameters|unknown subckt|no circuit loaded|there is no circuit|not available"
    r"|singular matrix|transient op|no simulations run|incomplete or empty netlist",
    re.I | re.M)
TABLES = {"ac.txt": (3, 40), "fold.txt": (3, 40), "tran.txt": (2, 100)}
PRINTED = re.compile(r"(?m)^\s*(\S+)\s+=\s+(\S+)\s*$")


class SheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Device:
    name: str
    kind: str        # nfet, pfet or cap
    nodes: tuple     # d g s b for a transistor, two plates for a capacitor
    model: str

    @property
    def vector(self):
        """The instance's name inside ngspice, below the op-amp instance xoa."""
        if self.kind == "cap" and self.model:
            return f"@c.xoa.{self.name}.c1"
        if self.kind == "cap":
            return f"@c.xoa.{self.name}"
        return f"@m.xoa.{self.name}.m{self.model}"


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]\s", raw.rstrip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SheetError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(path, cell=CELL):
    """The transistors and capacitors of one subcircuit, by connection."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"no netlist at {path}")
    lines = logical_lines(path.read_text(errors="replace"))
    heads = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(heads) != 1:
        raise SheetError(f"{path} holds {len(heads)} definitions of {cell}, not one")
    ports = tuple(lines[heads[0]].lower().split()[2:])
    if ports != PORTS:
        raise SheetError(f"{cell} in {path} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    ends = next((index for index in range(heads[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if ends is None:
        raise SheetError(f"{cell} in {path} has no .ends")

    devices = []
    for line in lines[heads[0] + 1:ends]:
        words = line.lower().split()
        name = words[0]
        if name.startswith("."):
            raise SheetError(f"{cell} holds a control line the sheet cannot read: {line}")
        positional = [word for word in words[1:] if "=" not in word]
        if name.startswith("x"):
            model = positional[-1] if positional else ""
            nodes = tuple(positional[:-1])
            found = re.fullmatch(r"sky130_fd_pr__([np])fet_\w+", model)
            if found and len(nodes) == 4:
                devices.append(Device(name, found.group(1) + "fet", nodes, model))
            elif model.startswith("sky130_fd_pr__cap_mim") and len(nodes) == 2:
                devices.append(Device(name, "cap", nodes, model))
            else:
                raise SheetError(f"{cell} holds an instance the sheet cannot read: {line}")
        elif name.startswith("c") and len(positional) >= 3:
            devices.append(Device(name, "cap", tuple(positional[:2]), ""))
        else:
            raise SheetError(f"{cell} holds an element the sheet cannot read: {line}")
    if not any(device.kind != "cap" for device in devices):
        raise SheetError(f"{cell} in {path} holds no transistor")
    return devices


# ------------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------------

def control(devices, ac_file, fold_file, tran_file):
    lines = [".control", "echo sheet_threads = $num_threads", "op",
             "print v(out) v(inp) v(inn) i(vprobe) i(vdd)"]
    for device in devices:
        if device.kind == "cap":
            lines.append(f"print {device.vector}[capacitance]")
        else:
            lines.append("print " + " ".join(f"{device.vector}[{value}]" for value in VALUES))
    lines += ["ac dec 40 1 1g", "let gain = v(out) / (v(inp) - v(inn))", f"wrdata {ac_file} gain",
              "alter @vdrive[acmag] = 0", "alter @iinj[acmag] = 1", "ac dec 40 1 1g", f"wrdata {fold_file} v(out)",
              "tran 2n 7u 0 2n", f"wrdata {tran_file} v(out)", ".endc"]
    return "\n".join(lines)


def deck(opamp, network, devices, corner, temp, vdd):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return "\n".join([
        "* sizing sheet: op-amp open loop in its network",
        f".lib {kit} {corner}",
        f".include {Path(opamp).resolve()}",
        f".include {Path(network).resolve()}",
        f".param vdd={vdd:g} ref={REF:g} load={LOAD:g} ibias={BIAS:g} step={STEP:g}",
        f".temp {temp:g}",
        f".include {BENCH}",
        control(devices, "ac.txt", "fold.txt", "tran.txt"),
        ".end", ""])


@dataclasses.dataclass
class Simulation:
    point: dict          # printed operating-point values
    frequency: np.ndarray
    gain: np.ndarray     # complex open-loop gain out / (inp - inn)
    fold: np.ndarray     # complex out per ampere into foldb
    time: np.ndarray
    out: np.ndarray


def simulate(opamp, network, devices, corner, temp, vdd, work):
    """One ngspice run: operating point, open-loop ac and the slew steps."""
    for path in (opamp, network, BENCH):
        if not Path(path).is_file():
            raise SheetError(f"no netlist at {path}")
    if corner not in CORNERS:
        raise SheetError(f"corner {corner} is none of {', '.join(CORNERS)}")
    program = shutil.which("ngspice")
    if not program:
        raise SheetError("ngspice is not on PATH")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for stale in TABLES:
        (work / stale).unlink(missing_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (work / "sheet.sp").write_text(deck(opamp, network, devices, corner, temp, vdd))
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    try:
        done = subprocess.run([program, "-b", "sheet.sp"], cwd=work, env=environment,
                              capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SheetError("ngspice ran over 600 s") from None
    said = done.stdout + done.stderr
    (work / "sheet.log").write_text(said)

    # errors and missing output
    if done.returncode != 0:
        raise SheetError(f"ngspice exited with {done.returncode}; see {work / 'sheet.log'}")
    if found := ERROR.search(said):
        line = said[said.rfind("\n", 0, found.start()) + 1:said.find("\n", found.end())].strip()
        raise SheetError(f"ngspice: {line}; see {work / 'sheet.log'}")
    point = {}
    for name, value in PRINTED.findall(done.stdout):
        try:
            point[name.lower()] = float(value)
        except ValueError:
            continue
    if point.get("sheet_threads") != 1:
        raise SheetError(f"the start-up file in {work} was not in effect (num_threads is not 1)")
    wanted = ["v(out)", "v(inp)", "v(inn)", "i(vprobe)", "i(vdd)"]
    for device in devices:
        wanted += [f"{device.vector}[capacitance]"] if device.kind == "cap" else \
                  [f"{device.vector}[{value}]" for value in VALUES]
    if missing := [name for name in wanted if name not in point]:
        raise SheetError(f"ngspice printed no {missing[0]} ({len(missing)} values missing)")
    if not all(math.isfinite(point[name]) for name in wanted):
        raise SheetError("ngspice printed a value that is not finite")
    tables = {}
    for table, (columns, rows) in TABLES.items():
        if not (work / table).is_file():
            raise SheetError(f"ngspice wrote no {table}")
        try:
            tables[table] = np.loadtxt(work / table, ndmin=2)
        except ValueError as error:
            raise SheetError(f"{table} does not read as numbers: {error}") from None
        if tables[table].shape[1] < columns or len(tables[table]) < rows:
            raise SheetError(f"ngspice wrote a short or garbled {table}")
        if not np.all(np.isfinite(tables[table])):
            raise SheetError(f"{table} holds a value that is not finite")
    ac, fold, tran = (tables[table] for table in TABLES)

    # a latched or dead op-amp gives no sheet
    if not 0.05 < point["v(out)"] < vdd - 0.05:
        raise SheetError(f"out sits at {point['v(out)']:.3f} V in the closed loop: the op-amp is at a rail")
    if not np.array_equal(ac[:, 0], fold[:, 0]):
        raise SheetError("the two ac sweeps differ in frequency")
    return Simulation(point, ac[:, 0], ac[:, 1] + 1j * ac[:, 2], fold[:, 1] + 1j * fold[:, 2], tran[:, 0], tran[:, 1])


# ------------------------------------------------------------------------------
# hand formulas
# ------------------------------------------------------------------------------

def gain_bandwidth(gm1, cc):
    return gm1 / (2 * math.pi * cc)


def second_pole(gm7, cc, c1, cl):
    """Output pole with indirect compensation; the output sees CL + Cc."""
    return gm7 * cc / (2 * math.pi * c1 * (cl + cc))


def fold_pole(gm4, cfold, cc):
    return gm4 / (2 * math.pi * (cfold + cc))


def slew_rate(current, cc):
    return current / cc


def complex_pair(p2, pc):
    """f0 and zeta of the pair formed by the second and fold poles."""
    return math.sqrt(p2 * pc), math.sqrt(pc / p2) / 2


def complex_pair_exact(gm7, gm4, cc, c1, cfold, cl):
    """f0 and zeta from the quadratic of the three-node model (fold, x, out).

    Its denominator is Cc gm7 gm4 + s gm4 C1 (CL + Cc) + s^2 C1 ((CL + Cc)(Cfold + Cc) - Cc^2),
    conductances at the nodes neglected; Cc^2 is what the product p2 pc leaves out.
    """
    omega = math.sqrt(gm7 * gm4 * cc / (c1 * ((cl + cc) * (cfold + cc) - cc**2)))
    return omega / (2 * math.pi), omega * c1 * (cl + cc) / (2 * gm7 * cc)


def real_poles(f0, zeta):
    """The two poles of a pair with zeta >= 1, lower first."""
    if zeta < 1:
        raise ValueError("the pair is complex")
    root = math.sqrt(zeta**2 - 1)
    return f0 * (zeta - root), f0 * (zeta + root)


def cascode_resistance(gm, ro, rs):
    """Looking into a drain with rs under the source; gm includes the body's gmb."""
    return ro + rs + gm * ro * rs


def dc_gain(gm1, r1, gm7, r2):
    return gm1 * r1 * gm7 * r2


def decibels(ratio):
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------

class Point:
    """The devices with their operating-point values, by node."""

    def __init__(self, devices, values):
        self.devices = devices
        self.values = values

    def value(self, device, name):
        return self.values[f"{device.vector}[{name}]"]

    def capacitance_matrix(self, device):
        """4 x 4 dQ/dV over d g s b: intrinsic charges, overlaps and junctions."""
        order = "dgsb"
        matrix = np.array([[self.value(device, f"c{row}{column}") for column in order] for row in order])
        for name, first, second in (("cgdo", "g", "d"), ("cgso", "g", "s"), ("cgbo", "g", "b"),
                                    ("capbd", "b", "d"), ("capbs", "b", "s")):
            value = abs(self.value(device, name))
            one, two = order.index(first), order.index(second)
            matrix[one, one] += value
            matrix[two, two] += value
            matrix[one, two] -= value
            matrix[two, one] -= value
        return matrix

    def node_capacitance(self, node, skip=()):
        """Capacitance of a node with every other node at ac ground."""
        total = 0.0
        for device in self.devices:
            if device in skip or node not in device.nodes:
                continue
            if device.kind == "cap":
                if device.nodes.count(node) == 1:
                    total += self.value(device, "capacitance")
                continue
            terminals = [index for index, each in enumerate(device.nodes) if each == node]
            matrix = self.capacitance_matrix(device)
            total += sum(matrix[one, two] for one in terminals for two in terminals)
        return total

    # devices by connection
    def transistors(self, drain=None, gate=None, source=None, kind=None):
        return [device for device in self.devices if device.kind != "cap"
                and (drain is None or device.nodes[0] == drain) and (gate is None or device.nodes[1] == gate)
                and (source is None or device.nodes[2] == source) and (kind is None or device.kind == kind)]

    def capacitors(self, one, two):
        return [device for device in self.devices if device.kind == "cap" and set(device.nodes) == {one, two}]

    def drain_conductance(self, device, seen=()):
        """1/R looking into a drain, through every cascode below it."""
        source = device.nodes[2]
        ro = 1 / self.value(device, "gds")
        behind = [each for each in self.transistors(drain=source) if each is not device and each not in seen]
        # The input pair's common source is a virtual ground to a differential signal.
        if source in RAILS or not behind or any(each.nodes[1] in ("inp", "inn") for each in self.transistors(source=source)):
            return 1 / ro
        rs = 1 / sum(self.drain_conductance(each, seen + (device,)) for each in behind)
        gm = self.value(device, "gm") + self.value(device, "gmbs")
        return 1 / cascode_resistance(gm, ro, rs)

    def total(self, devices, name):
        return sum(abs(self.value(device, name)) for device in devices)


def one(found, what):
    if not found:
        raise SheetError(f"the op-amp has no {what}")
    return found


def hand(devices, simulation, load=LOAD):
    """The sheet's figures from the operating point."""
    point = Point(devices, simulation.point)

    # devices by role
    pair_b = one(point.transistors(gate="inp"), "input device on inp")
    pair_a = one(point.transistors(gate="inn"), "input device on inn")
    tail = {device.nodes[2] for device in pair_a + pair_b}
    if len(tail) != 1:
        raise SheetError("the input devices share no source node")
    tail = tail.pop()
    tail_devices = one([device for device in point.transistors(drain=tail) if device not in pair_a + pair_b], "tail device")
    output = one(point.transistors(drain="out", source="vdd", kind="pfet"), "PMOS output device")
    x = {device.nodes[1] for device in output}
    if len(x) != 1:
        raise SheetError("the output devices share no gate node")
    x = x.pop()
    output_sink = one(point.transistors(drain="out", kind="nfet"), "NMOS output sink")
    cascode = one(point.transistors(drain=x, source="foldb"), "cascode from x to foldb")
    fold_sink = one(point.transistors(drain="foldb", source="vss", kind="nfet"), "NMOS fold sink on foldb")
    compensation = one(point.capacitors("foldb", "out"), "capacitor from foldb to out")
    load_side = [device for device in point.transistors(drain=x) if device not in cascode]
    mirror = [device for device in point.transistors() if device.nodes[0] in {each.nodes[2] for each in load_side}]

    # values
    gm1 = point.total(pair_b, "gm")
    gm7 = point.total(output, "gm")
    gm4 = point.total(cascode, "gm") + point.total(cascode, "gmbs")
    itail = point.total(tail_devices, "id")
    ifold = point.total(fold_sink, "id")
    isink = point.total(output_sink, "id")
    cc = point.total(compensation, "capacitance")
    cx = sum(point.value(device, "capacitance") for device in point.devices
             if device.kind == "cap" and x in device.nodes and device not in compensation)
    c1 = point.node_capacitance(x)
    cfold = point.node_capacitance("foldb", skip=compensation)
    cl = load + point.node_capacitance("out", skip=compensation)
    rnet = abs(simulation.point["v(out)"] / simulation.point["i(vprobe)"])
    r1 = 1 / sum(point.drain_conductance(device) for device in point.transistors(drain=x))
    r2 = 1 / (sum(point.drain_conductance(device) for device in point.transistors(drain="out")) + 1 / rnet)

    figures = {"gm1_us": gm1 * 1e6, "gm4_us": gm4 * 1e6, "gm7_us": gm7 * 1e6, "itail_ua": itail * 1e6,
               "ifold_ua": ifold * 1e6, "isink_ua": isink * 1e6, "cc_pf": cc * 1e12, "cx_pf": cx * 1e12,
               "c1_pf": c1 * 1e12, "cfold_pf": cfold * 1e12, "cl_pf": cl * 1e12, "r1_mohm": r1 / 1e6,
               "r2_kohm": r2 / 1e3, "rnet_kohm": rnet / 1e3}

    # mirror pole, beside the pair
    if mirror:
        diode_gate = {device.nodes[1] for device in mirror}
        if len(diode_gate) == 1:
            gate = diode_gate.pop()
            diode = [device for device in point.transistors(gate=gate) if device not in mirror]
            if diode:
                figures["mirror_pole_mhz"] = point.total(diode, "gm") / (2 * math.pi * point.node_capacitance(gate)) / 1e6

    # poles and pair
    gbw = gain_bandwidth(gm1, cc)
    p2 = second_pole(gm7, cc, c1, cl)
    pc = fold_pole(gm4, cfold, cc)
    f0_product, zeta_product = complex_pair(p2, pc)
    f0, zeta = complex_pair_exact(gm7, gm4, cc, c1, cfold, cl)
    rise = slew_rate(min(ifold, itail), cc)
    fall = min(slew_rate(itail, cc), isink / (cl + cc))
    a0 = dc_gain(gm1, r1, gm7, r2)
    figures |= {"gbw_mhz": gbw / 1e6, "fc_khz": gbw * BETA / 1e3, "p2_mhz": p2 / 1e6, "pc_mhz": pc / 1e6,
                "f0_product_mhz": f0_product / 1e6, "zeta_product": zeta_product, "f0_mhz": f0 / 1e6,
                "zeta": zeta, "f0_fold_mhz": f0 / 1e6, "zeta_fold": zeta, "sr_tail_v_per_us": slew_rate(itail, cc) / 1e6, "sr_rise_v_per_us": rise / 1e6,
                "sr_fall_v_per_us": fall / 1e6, "sr_v_per_us": min(rise, fall) / 1e6, "a0_db": decibels(a0)}
    return figures


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------

def falling_crossing(x, y, level):
    """First x where y falls through level, interpolated in log x."""
    below = np.nonzero(y < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise SheetError(f"the curve never falls through {level:g} inside the sweep")
    k = below[0]
    share = (y[k - 1] - level) / (y[k - 1] - y[k])
    return math.exp(math.log(x[k - 1]) + share * (math.log(x[k]) - math.log(x[k - 1])))


def open_loop(frequency, gain, beta=BETA):
    """DC gain, GBW (1/beta times the frequency where |A| = 1/beta), unity-gain frequency."""
    magnitude = np.abs(gain)
    if abs(np.degrees(np.angle(gain[0]))) > 5:
        raise SheetError("the open-loop phase is not near 0 at the first point: not a gain, or the sweep starts too high")
    a0 = magnitude[0]
    if a0 <= 1 / beta:
        raise SheetError(f"the open-loop gain {a0:.3g} is below the noise gain {1 / beta:g}")
    return {"a0": a0, "gbw": falling_crossing(frequency, magnitude, 1 / beta) / beta,
            "fu": falling_crossing(frequency, magnitude, 1.0)}


def pair(frequency, gain, a0, gbw, band=(0.5, 2.0)):
    """f0 and zeta of the non-dominant pair from the phase of A (1/A0 + s/(2 pi GBW)).

    f0 where that phase passes -90 degrees; zeta from a least-squares fit of
    tan(-phase) = 2 zeta u / (1 - u^2), u = f/f0, over the band. A real pair of
    zeros (as the fold-out feedthrough gives) moves the magnitude but not the
    phase, so the peaking is not used.
    """
    rest = gain * (1 / a0 + 1j * frequency / gbw)
    phase = np.unwrap(np.angle(rest))
    f0 = falling_crossing(frequency, phase, -math.pi / 2)
    u = frequency / f0
    inside = (u >= band[0]) & (u <= band[1])
    if np.count_nonzero(inside) < 8:
        raise SheetError("too few points around the pair")
    x = 2 * u[inside] * np.cos(phase[inside])
    y = (1 - u[inside] ** 2) * np.sin(-phase[inside])
    zeta = float(np.dot(x, y) / np.dot(x, x))
    if not zeta > 0:
        raise SheetError(f"the pair's damping fits to {zeta:.3g}")
    return f0, zeta


def edge_slope(time, out, start, stop, low, high):
    """Slope through [low, high] on one edge, signed."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], out[inside]
    if len(t) < 10:
        raise SheetError("the step run has too few points on an edge")
    rising = v[-1] > v[0]
    first, second = (low, high) if rising else (high, low)

    def cross(level, after):
        sign = 1 if rising else -1
        past = np.nonzero((sign * (v - level) >= 0) & (t >= after))[0]
        if len(past) == 0 or past[0] == 0:
            raise SheetError(f"out never passes {level:.3g} V on the edge at {start * 1e6:g} us")
        k = past[0]
        return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])

    begin = cross(first, start)
    end = cross(second, begin)
    return (second - first) / (end - begin)


def slew(time, out, vdd):
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    rise = edge_slope(time, out, *RISE_EDGE, low, high)
    fall = edge_slope(time, out, *FALL_EDGE, low, high)
    if not (rise > 0 and fall < 0):
        raise SheetError("the step run's edges go the wrong way")
    return rise, -fall


def measured(simulation, vdd):
    """The figures ngspice gives."""
    frequency = simulation.frequency
    loop = open_loop(frequency, simulation.gain)
    f0, zeta = pair(frequency, simulation.gain, loop["a0"], loop["gbw"])

    # pair at foldb: the transimpedance's own 1/(2 pi Cc) taken at the loop crossover
    fold = simulation.fold * np.sign(simulation.fold[0].real)
    near = int(np.argmin(np.abs(np.log(frequency * BETA / loop["gbw"]))))
    f0_fold, zeta_fold = pair(frequency, fold, abs(fold[0]), frequency[near] * abs(fold[near]))

    rise, fall = slew(simulation.time, simulation.out, vdd)
    figures = {"gbw_mhz": loop["gbw"] / 1e6, "fc_khz": loop["gbw"] * BETA / 1e3, "fu_mhz": loop["fu"] / 1e6,
               "f0_mhz": f0 / 1e6, "zeta": zeta, "f0_fold_mhz": f0_fold / 1e6, "zeta_fold": zeta_fold,
               "a0_db": decibels(loop["a0"]),
               "sr_rise_v_per_us": rise / 1e6, "sr_fall_v_per_us": fall / 1e6, "sr_v_per_us": min(rise, fall) / 1e6}
    if zeta >= 1:
        figures["p2_mhz"], figures["pc_mhz"] = (value / 1e6 for value in real_poles(f0, zeta))
    return figures


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

COMPARED = [("gbw_mhz", "GBW", "MHz"), ("fc_khz", "loop crossover", "kHz"), ("f0_mhz", "pair f0", "MHz"),
            ("zeta", "pair zeta", ""), ("f0_fold_mhz", "pair f0, foldb", "MHz"), ("zeta_fold", "pair zeta, foldb", ""),
            ("a0_db", "DC gain", "dB"), ("sr_v_per_us", "slew rate", "V/us"),
            ("sr_rise_v_per_us", "slew rate, rise", "V/us"), ("sr_fall_v_per_us", "slew rate, fall", "V/us")]


def report(sheet, spice, corner, temp, vdd):
    lines = [f"sizing sheet of {CELL} against ngspice: corner {corner}, {temp:g} C, vdd {vdd:g} V, "
             f"schematic, load {LOAD * 1e12:g} pF", "",
             f"{'figure':<18} {'unit':<5} {'sheet':>10} {'ngspice':>10} {'ratio':>8}"]
    for key, label, unit in COMPARED:
        difference = f"{sheet[key] - spice[key]:+.2f} dB" if unit == "dB" else f"{sheet[key] / spice[key]:.3f}"
        lines.append(f"{label:<18} {unit:<5} {sheet[key]:>10.4g} {spice[key]:>10.4g} {difference:>8}")
    lines.append("")
    for key, _, unit in COMPARED:
        lines.append(f"{key}_sheet = {sheet[key]:.6g}")
        lines.append(f"{key}_ngspice = {spice[key]:.6g}")
        lines.append(f"{key}_ratio = {sheet[key] / spice[key]:.6g}" if unit != "dB"
                     else f"{key}_difference = {sheet[key] - spice[key]:.6g}")
    for key in sorted(set(sheet) - {key for key, _, _ in COMPARED}):
        lines.append(f"{key}_sheet = {sheet[key]:.6g}")
    for key in sorted(set(spice) - {key for key, _, _ in COMPARED}):
        lines.append(f"{key}_ngspice = {spice[key]:.6g}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sizing sheet of csa_opamp against ngspice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--opamp", default=str(OPAMP))
    parser.add_argument("--network", default=str(NETWORK))
    parser.add_argument("--work")
    options = parser.parse_args(arguments)
    work = Path(options.work) if options.work else \
        ROOT / "build" / "sizing" / f"{options.corner}_{options.temp:g}C_{options.vdd:g}V"
    try:
        devices = read_cell(options.opamp)
        simulation = simulate(options.opamp, options.network, devices, options.corner, options.temp, options.vdd, work)
        sheet = hand(devices, simulation)
        spice = measured(simulation, options.vdd)
    except SheetError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 2
    print(report(sheet, spice, options.corner, options.temp, options.vdd))
    return 0


if __name__ == "__main__":
    sys.exit(main())

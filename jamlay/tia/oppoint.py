"""The amplifier's operating point, the saturation margins of its stack, and the move of out when vdd steps from 95% to 100%."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from .netlist import NMOS, PMOS

ROOT = Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "build" / "spice" / "tia.spice"
LIMITS = ROOT / "signoff" / "tia.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"

LOW, HIGH = 0.95, 1.0
MARGIN = 0.1       # V, least |Vds| - |Vdsat| of every device of the stack
STEP = 0.5e-3      # V, out must move by less than this from LOW to HIGH
GATED = ("tt", "slow", "fast", "ss_bcs")

NODES = ("in", "out", "tail", "p1", "p2", "d1", "n1", "n2", "vbp", "vcp", "vcn", "vref", "vref_f", "vcl", "nbg",
         "pbg", "ncas", "pcas", "sf", "q", "rv", "rb", "su")
PORTS = ("in", "out")

# device: instance in tia, its subcircuit, the prefix of its units there, kit device
STACK = {
    "M5": ("xtail", "tia_tail", "xo", PMOS),
    "M1": ("xpair", "tia_pair", "xa", PMOS),
    "M2": ("xpair", "tia_pair", "xb", PMOS),
    "M1c": ("xpair_cascode", "tia_pair_cascode", "xa", PMOS),
    "M2c": ("xpair_cascode", "tia_pair_cascode", "xb", PMOS),
    "M3c": ("xload_cascode", "tia_load_cascode", "xa", NMOS),
    "M4c": ("xload_cascode", "tia_load_cascode", "xb", NMOS),
    "M3": ("xload", "tia_load", "xr", NMOS),
    "M4": ("xload", "tia_load", "xo", NMOS),
}
CORE = f"@n.xdut.xcore_n.xa1.n{NMOS}[ids]"
# the bias core's live state, the same line in every bench that starts from .op
NODESET = ".nodeset v(xdut.nbg)=1.0 v(xdut.pbg)={vdd-1.4}"

# the benches' loads, fed from vdd alone; the AC on vsup is for the supply gain
CIRCUIT = """
.include {netlist}
vsup vdd 0 dc {{vdd*fraction}} ac 1
cpd in 0 1p
iph 0 in 0
cload out 0 0.5p
xdut in out out vdd 0 tia
""" + NODESET.replace("{", "{{").replace("}", "}}") + "\n"


class OppointError(RuntimeError):
    """A netlist, run or value that can't give the operating point in full."""


# Netlist

def units(netlist=NETLIST):
    """Instance paths below tia of every unit of each stack device."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise OppointError(f"{netlist}: {error}; write it with python -m jamlay.tia.netlist") from error
    bodies = dict(re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", text))
    found = {}
    for device, (instance, subcircuit, prefix, _) in STACK.items():
        if subcircuit not in bodies:
            raise OppointError(f"{netlist} has no subcircuit {subcircuit}, so {device} can't be found")
        names = re.findall(rf"(?im)^({prefix}\d+)\s", bodies[subcircuit])
        if not names:
            raise OppointError(f"{subcircuit} in {netlist} has no unit {prefix.upper()}n of {device}")
        found[device] = [f"{instance}.{name.lower()}" for name in names]
    return found


def probe(device, path, quantity):
    return f"@n.xdut.{path}.n{STACK[device][3]}[{quantity}]"


def key(what, device, path):
    return f"{what}_{device.lower()}_{path.split('.')[-1]}"


def voltage(name):
    return f"v({name})" if name in PORTS else f"v(xdut.{name})"


def batch(netlist=NETLIST, fractions=(LOW, HIGH), unit_paths=None):
    """An .op at each fraction of vdd: every node, every unit's margin and gm, Idd and MB1's current."""
    scalars = {f"v_{name}": voltage(name) for name in NODES}
    for device, paths in (unit_paths or units(netlist)).items():
        for path in paths:
            scalars[key("margin", device, path)] = f"abs({probe(device, path, 'vds')}) - abs({probe(device, path, 'vdss')})"
            scalars[key("gm", device, path)] = probe(device, path, "gm")
    scalars["idd"] = "-i(vsup)"
    scalars["core"] = CORE
    scalars["tail"] = " + ".join(f"abs({probe('M5', path, 'ids')})" for path in (unit_paths or units(netlist))["M5"])
    return ngspice.Batch("tia operating point", CIRCUIT.format(netlist=Path(netlist).resolve()), "op", {"fraction": LOW},
                         [{"fraction": fraction} for fraction in fractions], scalars=scalars)


# Figures

@dataclass(frozen=True)
class Device:
    name: str
    margin: float   # least over the units, V
    unit: str       # the unit that has it
    gm: float       # sum over the units, S
    count: int


@dataclass(frozen=True)
class Point:
    corner: str
    fraction: float
    vdd: float
    nodes: dict
    devices: dict
    idd: float
    core: float
    tail: float = 0.0   # M5's current, A


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OppointError(f"{what} is {value!r}, not a number")
    return float(value)


def device(name, paths, scalars):
    """One stack device from its units' scalars: the least margin and the summed gm."""
    if not paths:
        raise OppointError(f"{name} has no unit")
    margins = {path: number(scalars.get(key("margin", name, path)), f"the margin of {name} unit {path}")
               for path in paths}
    least = min(margins, key=margins.get)
    gm = sum(number(scalars.get(key("gm", name, path)), f"gm of {name} unit {path}") for path in paths)
    return Device(name, margins[least], least, gm, len(paths))


def point(corner, fraction, scalars, unit_paths):
    return Point(corner.name, fraction, corner.vdd * fraction,
                 {name: number(scalars.get(f"v_{name}"), f"v({name})") for name in NODES},
                 {name: device(name, paths, scalars) for name, paths in unit_paths.items()},
                 number(scalars.get("idd"), "Idd"), number(scalars.get("core"), "the core's current"),
                 number(scalars.get("tail", 0.0), "M5's current"))


def worst(devices):
    """The stack device with the least margin."""
    if not devices:
        raise OppointError("no stack device to compare")
    return min(devices.values(), key=lambda item: number(item.margin, f"the margin of {item.name}"))


def check(devices, least=MARGIN):
    """A message for each stack device with less than `least` of saturation margin."""
    missing = [name for name in STACK if name not in devices]
    if missing:
        raise OppointError(f"no margin for {', '.join(missing)}")
    misses = []
    for name in STACK:
        margin = number(devices[name].margin, f"the margin of {name}")
        if margin < least:
            misses.append(f"{name} keeps {margin:.4f} V of saturation margin at {devices[name].unit}, "
                          f"less than {least:g} V")
    return misses


@dataclass(frozen=True)
class Step:
    corner: str
    out: float      # V, from LOW to HIGH
    vref: float     # V, vref_f
    offset: float   # V, out - vref_f, which is the pair's input offset since no current flows in Rf


def step(low, high):
    if low.corner != high.corner or not low.fraction < high.fraction:
        raise OppointError(f"a supply step needs a lower and a higher fraction of one corner's vdd, not "
                           f"{low.corner} at {low.fraction:g} and {high.corner} at {high.fraction:g}")
    out = high.nodes["out"] - low.nodes["out"]
    vref = high.nodes["vref_f"] - low.nodes["vref_f"]
    return Step(low.corner, out, vref, out - vref)


def check_step(change, most=STEP):
    """A message when out moves by `most` or more over the supply step."""
    moved = number(change.out, f"the move of out at {change.corner}")
    if abs(moved) >= most:
        return [f"out moves by {moved * 1e3:+.4f} mV at {change.corner}, not less than {most * 1e3:g} mV"]
    return []


# Runs

def corners():
    """The corners of the specification, then the crossings."""
    found = ngspice.corners(LIMITS)
    missing = [name for name in GATED if name not in found]
    if missing:
        raise OppointError(f"{LIMITS} lacks the corners {', '.join(missing)}")
    return {**{name: found[name] for name in GATED}, **ngspice.corners(CROSSINGS)}


def run(corner_list, folder, fractions=(LOW, HIGH), netlist=NETLIST, jobs=1):
    """Every fraction of vdd at every corner, one ngspice run per corner. Returns the points by corner and fraction."""
    unit_paths = units(netlist)
    work = batch(netlist, fractions, unit_paths)
    by_name = {corner.name: corner for corner in corner_list}
    found = {}
    for name, results in ngspice.run_corners(work, corner_list, folder, jobs=jobs).items():
        found[name] = {result.point["fraction"]: point(by_name[name], result.point["fraction"], result.scalars,
                                                       unit_paths) for result in results}
    return found


# Report

def misses(points):
    """Every miss of one corner: the margins at LOW and the supply step."""
    found = check(points[LOW].devices)
    return found + check_step(step(points[LOW], points[HIGH]))


def table(points, fraction=LOW):
    """The operating point at `fraction` and the supply step of one corner."""
    here = points[fraction]
    change = step(points[LOW], points[HIGH])
    lines = [f"{here.corner}: vdd {here.vdd:.4g} V ({here.fraction:.0%}), Idd {here.idd * 1e3:.3f} mA, "
             f"MB1 {here.core * 1e6:.2f} uA", "", "node      V"]
    lines += [f"{name:<8}  {here.nodes[name]:.4f}" for name in NODES]
    lines += ["", "device  units  margin (V)  least at                 gm (mS)"]
    lines += [f"{item.name:<6}  {item.count:>5}  {item.margin:>10.4f}  {item.unit:<22}  {item.gm * 1e3:>7.3f}"
              for item in here.devices.values()]
    lines += ["", f"vdd from {points[LOW].vdd:.4g} to {points[HIGH].vdd:.4g} V: out {change.out * 1e3:+.4f} mV, "
                  f"vref_f {change.vref * 1e3:+.4f} mV, out - vref_f {change.offset * 1e3:+.4f} mV"]
    lines += [f"miss: {miss}" for miss in misses(points)] or [f"every margin at {LOW:.0%} and the supply step are met"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.tia.oppoint")
    parser.add_argument("--corner", action="append", help="a corner or crossing, repeatable; every one if not given")
    parser.add_argument("--fraction", type=float, default=LOW, help="of the corner's vdd, for the operating point")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(ROOT / "build" / "oppoint"), help="run folders")
    arguments = parser.parse_args(argv)
    try:
        every = corners()
        names = arguments.corner or list(every)
        unknown = [name for name in names if name not in every]
        if unknown:
            raise OppointError(f"unknown corner {', '.join(unknown)}; choose from {', '.join(every)}")
        if not 0 < arguments.fraction <= 1.2:
            raise OppointError(f"--fraction {arguments.fraction:g} is not a fraction of vdd")
        fractions = sorted({arguments.fraction, LOW, HIGH})
        found = run([every[name] for name in names], arguments.out, fractions, arguments.netlist)
        report = "\n\n".join(table(found[name], arguments.fraction) for name in names)
        missed = any(misses(found[name]) for name in names)
    except (OppointError, ngspice.NgspiceError) as error:
        print(f"jamlay: {error}", file=sys.stderr)
        return 1
    print(report)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

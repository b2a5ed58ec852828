"""The search's view of the amplifier: the primitives' netlist with every unit kind merged into one kit device."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..sizes import SizeError
from . import netlist

ROOT = Path(__file__).resolve().parent.parent.parent
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
# the sizes that the view carries over for each kit device; any other one would be lost in merging
KEYS = {"sg13_hv_nmos": {"w", "l", "ng"}, "sg13_hv_pmos": {"w", "l", "ng"}, "cap_cmim": {"w", "l"},
        "rppd": {"w", "l", "b"}}

SIZE = re.compile(r"(\w+)=(\S+)")
UNIT = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


class ViewError(ValueError):
    """A primitive that the view can't merge, or a point whose view differs from the batch's."""


def value(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([unpf]?)", text, re.I)
    if not found:
        raise ViewError(f"size {text!r} can't be read")
    return float(found.group(1)) * UNIT[found.group(2).lower()]


@dataclass
class Merged:
    """Every unit of one kind (the same model, nets, length, width and fingers) as one kit device with m
    set to the count. PSP scales the device's parasitic resistances by m exactly as it would the units in
    parallel, while one device of the summed width and fingers gave them 2.4 times the gate resistance
    noise on the input pair and 4.5% more integrated noise at tt."""

    key: str
    model: str
    nets: tuple
    l: float
    w: float
    ng: int
    count: int = 0

    def parameters(self):
        return {f"w_{self.key}": self.w, f"l_{self.key}": self.l, f"ng_{self.key}": self.ng,
                f"m_{self.key}": self.count}

    def line(self):
        sizes = " ".join(f"{name}={{{name}_{self.key}}}" for name in ("w", "l", "ng", "m"))
        return f"x{self.key} {' '.join(self.nets)} {self.model} {sizes}"


@dataclass
class Capacitor:
    """Units of one side in parallel, drawn as one device of the same area and perimeter."""

    key: str
    nets: tuple
    side: float
    count: int = 0

    def parameters(self):
        # w l = n s^2 and w + l = 2 n s keep the area and the perimeter of the n units
        n, side = self.count, self.side
        spread = side * math.sqrt(n * n - n)
        return {f"cw_{self.key}": side * n + spread, f"cl_{self.key}": side * n - spread}

    def line(self):
        return f"x{self.key} {' '.join(self.nets)} cap_cmim w={{cw_{self.key}}} l={{cl_{self.key}}}"


@dataclass
class Chain:
    """The segments of one rppd primitive. They stay in series, since merging them would drop the
    heads, whose resistance has its own temperature coefficient."""

    key: str
    w: float
    l: float
    segments: list = field(default_factory=list)   # nets of each segment

    def parameters(self):
        return {f"rw_{self.key}": self.w, f"rl_{self.key}": self.l}

    def lines(self):
        return [f"x{self.key}_{index} {' '.join(nets)} rppd w={{rw_{self.key}}} l={{rl_{self.key}}} b=0"
                for index, nets in enumerate(self.segments, 1)]


def instances(primitive, nets):
    """Each kit instance of a primitive's subcircuit: name, nets below tia, model and sizes."""
    text = primitive.subcircuit()
    lines = text.splitlines()
    header = lines[0].split()
    if header[0].lower() != ".subckt" or len(header[2:]) != len(nets):
        raise ViewError(f"{primitive.name}: {len(nets)} nets for the header {lines[0]!r}")
    prefix = primitive.name.removeprefix("tia_")
    mapping = dict(zip(header[2:], nets))
    found = []
    for line in lines[1:]:
        if not line.strip() or line.lower().startswith(".ends"):
            continue
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise ViewError(f"{primitive.name}: line {line!r} is not a kit instance")
        sizes = dict(SIZE.findall(line))
        plain = [word for word in words[1:] if "=" not in word]
        model, pins = plain[-1], plain[:-1]
        below = tuple(mapping.get(pin, f"{prefix}_{pin}") for pin in pins)
        found.append((words[0][1:].lower(), below, model, sizes))
    return prefix, found


def parts(design):
    """The merged devices, capacitors and chains of a whole design, in the netlist's order."""
    found = {}
    for primitive, nets in netlist.blocks(design):
        prefix, items = instances(primitive, nets)
        for name, below, model, sizes in items:
            if len(set(below)) == 1:
                continue   # a dummy or a ring tie with every pin on one net does nothing
            kind = re.sub(r"\d+$", "", name)
            if model in KEYS and (set(sizes) != KEYS[model] or sizes.get("b", "0") != "0"):
                raise ViewError(f"{primitive.name}: unit {name} has the sizes {' '.join(sorted(sizes))}"
                                f"{' with b=' + sizes['b'] if 'b' in sizes else ''}, not {' '.join(sorted(KEYS[model]))}"
                                f"{' with b=0' if model == 'rppd' else ''}")
            if model in MOS:
                ng, l, w = int(sizes["ng"]), value(sizes["l"]), value(sizes["w"])
                base = f"{prefix}_{kind}"
                key, index = base, 1
                while key in found and not (isinstance(found[key], Merged) and found[key].nets == below
                                            and found[key].model == model and math.isclose(found[key].l, l)
                                            and math.isclose(found[key].w, w) and found[key].ng == ng):
                    index += 1
                    key = f"{base}{index}"
                found.setdefault(key, Merged(key, model, below, l, w, ng)).count += 1
            elif model == "cap_cmim":
                side = value(sizes["w"])
                if not math.isclose(side, value(sizes["l"])):
                    raise ViewError(f"{primitive.name}: unit {name} is not square")
                key = f"{prefix}_{kind}"
                item = found.setdefault(key, Capacitor(key, below, side))
                if item.nets != below or not math.isclose(item.side, side):
                    raise ViewError(f"{primitive.name}: units {kind} differ in nets or side")
                item.count += 1
            elif model == "rppd":
                w, l = value(sizes["w"]), value(sizes["l"])
                key = prefix
                item = found.setdefault(key, Chain(key, w, l))
                if not (math.isclose(item.w, w) and math.isclose(item.l, l)):
                    raise ViewError(f"{primitive.name}: segments differ in size")
                item.segments.append(below)
            else:
                raise ViewError(f"{primitive.name}: {model} between {' '.join(below)} can't be merged")
    return list(found.values())


def parameters(design):
    """Every parameter of the view at one design point, in SI units. The sizes are taken as given;
    a search point gets its bias sizes from rules.derive first."""
    values = {}
    for part in parts(design):
        values.update(part.parameters())
    return values


def body(design):
    """The subcircuit tia of the view, with every size a parameter."""
    lines = []
    for part in parts(design):
        lines += part.lines() if isinstance(part, Chain) else [part.line()]
    return f".subckt tia {' '.join(netlist.PORTS)}\n" + "\n".join(lines) + "\n.ends tia\n"


def text(design, source="design/tia.toml"):
    """The view with its parameters set to the design's point."""
    values = parameters(design)
    defaults = [f".param {name}={number:.6g}" for name, number in values.items()]
    return (f"* tia view: written by jamlay/tia/view.py from {source}\n" + "\n".join(defaults) + "\n"
            + body(design))


def structure(design):
    """What must be the same at every point of one batch: the view's text without its values."""
    return body(design)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.tia.view")
    parser.add_argument("--design", default=str(netlist.DESIGN))
    parser.add_argument("--out", default=str(ROOT / "build" / "spice" / "tia_view.spice"))
    arguments = parser.parse_args(argv)
    try:
        written = text(netlist.read(arguments.design), arguments.design)
    except (netlist.DesignError, SizeError, ViewError) as error:
        print(f"jamlay: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

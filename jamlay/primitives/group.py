"""Matched transistors in one array that share only their bulk: cascode pairs, bias legs and multi-output mirrors."""

import re
from dataclasses import dataclass, field

from .. import sizes, tech
from ..sizes import SizeError
from . import array
from .guardring import GuardRing

KIND = re.compile(r"[A-Z]")
NET = re.compile(r"[a-z][a-z0-9_]*")


@dataclass(frozen=True)
class Group:
    """Units of `fingers` gates each, finger width `w` and length `l` in um.

    `nets` gives every unit kind (one capital letter other than D) its drain, gate and source
    net. `rows` gives the unit order of each row, D standing for a dummy whose four terminals
    sit on the bulk. The bulk is the port vss for NMOS and vdd for PMOS, and the level above
    may wire it to any net (a PMOS group in its own well).
    """

    name: str
    device: str
    w: float
    l: float
    fingers: int
    rows: tuple
    nets: dict = field(hash=False)

    def __post_init__(self):
        sizes.device(self.device)
        sizes.count("fingers", self.fingers, 1)
        sizes.transistor(self.device, self.w, self.l, self.fingers)
        if not isinstance(self.nets, dict) or not self.nets:
            raise SizeError("nets: give the drain, gate and source of at least one unit kind")
        for kind, terminals in self.nets.items():
            if not isinstance(kind, str) or not KIND.fullmatch(kind) or kind == "D":
                raise SizeError(f"nets: {kind!r} is not a unit kind (one capital letter other than D)")
            if (not isinstance(terminals, (list, tuple)) or len(terminals) != 3
                    or not all(isinstance(net, str) and NET.fullmatch(net) for net in terminals)):
                raise SizeError(f"nets: kind {kind} needs drain, gate and source net names in lower case, not {terminals!r}")
        rows = tuple(self.rows) if isinstance(self.rows, (list, tuple)) else ()
        if not rows or not all(isinstance(row, str) and row for row in rows):
            raise SizeError(f"rows: {self.rows!r} must be one or more strings of unit kinds")
        used = set("".join(rows))
        unknown = used - set(self.nets) - {"D"}
        if unknown:
            raise SizeError(f"rows: unit kinds {''.join(sorted(unknown))} have no nets")
        unplaced = set(self.nets) - used
        if unplaced:
            raise SizeError(f"rows: unit kinds {''.join(sorted(unplaced))} are not placed")
        object.__setattr__(self, "rows", rows)

    @property
    def bulk(self):
        return tech.DEVICES[self.device]["bulk"]

    @property
    def ports(self):
        """Every net of the units in the order of first use, then the bulk."""
        found = []
        for kind in self.nets:
            for net in self.nets[kind]:
                if net not in found and net != self.bulk:
                    found.append(net)
        return found + [self.bulk]

    def units(self, kind):
        return sum(row.count(kind) for row in self.rows)

    def subcircuit(self):
        bulk = self.bulk
        size = f"w={round(self.w * self.fingers, 4):g}u l={self.l:g}u ng={self.fingers}"
        lines, count = [], {}
        for row in self.rows:
            for kind in row:
                count[kind] = count.get(kind, 0) + 1
                drain, gate, source = self.nets[kind] if kind != "D" else (bulk, bulk, bulk)
                lines.append(f"X{kind}{count[kind]} {drain} {gate} {source} {bulk} {self.device} {size}")
        ring = GuardRing(self.name + "_ring", "ptap" if bulk == "vss" else "ntap", (0, 0, 10, 10))
        body = "\n".join(lines) + "\n" + ring.netlist()
        return f".subckt {self.name} {' '.join(self.ports)}\n{body}.ends {self.name}\n"

    # Layout
    def buses(self, row):
        """Buses under a row from the top down, and gate buses over it from the bottom up.

        Sources come first and drains after them, each in the order of the kinds. The bulk, when
        a dummy or a unit uses it, is the lowest bus, so it lies next to the gate buses of the
        row below.
        """
        kinds = [kind for kind in self.nets if kind in row]
        below = [self.nets[kind][2] for kind in kinds] + [self.nets[kind][0] for kind in kinds]
        above = [self.nets[kind][1] for kind in kinds]
        below = [net for net in dict.fromkeys(below) if net != self.bulk]
        if "D" in row or any(self.bulk in self.nets[kind][0::2] for kind in kinds):
            below.append(self.bulk)
        return below, list(dict.fromkeys(above))

    def straps(self):
        """Metal3 straps of every port but the bulk, as (side, track).

        A net of one kind leaves on the left for the first, third and so on kind and on the right
        for the others, and a net that kinds share leaves on both sides, inside the others.
        """
        order = list(self.nets)
        users = {}
        for kind, terminals in self.nets.items():
            for net in terminals:
                users.setdefault(net, set()).add(order.index(kind))
        nets = [net for net in self.ports if net != self.bulk]
        shared = [net for net in nets if len(users[net]) > 1]
        tracks = {"left": [], "right": []}
        for net in shared:
            tracks["left"].append(net)
            tracks["right"].append(net)
        for net in nets:
            if net not in shared:
                tracks["left" if min(users[net]) % 2 == 0 else "right"].append(net)
        return {net: [(side, tracks[side].index(net)) for side in ("left", "right") if net in tracks[side]]
                for net in nets}

    def build(self, layout, prefix=""):
        below, above = zip(*(self.buses(row) for row in self.rows))
        units = array.UnitArray(self.name, self.device, self.w, self.l, self.fingers, list(self.rows), self.nets,
                                list(below), list(above), self.straps(), dummy=self.bulk)
        return units.build(layout, prefix)

"""Differential pair: interdigitated (ABAB) or common-centroid (ABBA rows) in its own guard ring."""

from dataclasses import dataclass

from .. import sizes, tech
from ..sizes import SizeError
from .array import UnitArray
from .guardring import GuardRing

PORTS = ["d1", "d2", "g1", "g2", "s"]
NETS = {"A": ("d1", "g1"), "B": ("d2", "g2")}


@dataclass(frozen=True)
class DiffPair:
    """Units of `fingers` gates each; `units` units per side, finger width `w` and length `l` in um."""

    name: str
    device: str = "sg13_hv_nmos"
    w: float = 4.0
    l: float = 1.0
    fingers: int = 2
    units: int = 4
    style: str = "cc"

    def __post_init__(self):
        sizes.device(self.device)
        sizes.count("fingers", self.fingers, 2)
        if self.fingers % 2:
            raise SizeError(f"fingers: {self.fingers} is odd; a unit needs an even count so that its source is outermost")
        sizes.transistor(self.device, self.w * self.fingers, self.l, self.fingers)
        sizes.count("units", self.units, 1)
        if self.style not in ("cc", "id"):
            raise SizeError(f"style: {self.style!r} is not cc (common centroid) or id (interdigitated)")
        if self.style == "cc" and self.units % 2:
            raise SizeError(f"units: {self.units} is odd; a common-centroid pair needs an even count per side")

    @property
    def bulk(self):
        return tech.DEVICES[self.device]["bulk"]

    @property
    def ring_kind(self):
        return "ptap" if self.bulk == "vss" else "ntap"

    def rows(self):
        """Unit order in each row, dummies (D) at both ends."""
        if self.style == "id":
            return ["D" + "AB" * self.units + "D"]
        first = ("ABBA" * self.units)[: self.units]
        second = first.translate(str.maketrans("AB", "BA"))
        return ["D" + first + "D", "D" + second + "D"]

    # Netlist
    def devices(self):
        total = round(self.w * self.fingers, 4)
        size = f"w={total:g}u l={self.l:g}u ng={self.fingers}"
        lines, count = [], {"A": 0, "B": 0, "D": 0}
        for row in self.rows():
            for kind in row:
                count[kind] += 1
                if kind == "D":
                    lines.append(f"XD{count[kind]} s {self.bulk} s {self.bulk} {self.device} {size}")
                else:
                    drain, gate = NETS[kind]
                    lines.append(f"X{kind}{count[kind]} {drain} {gate} s {self.bulk} {self.device} {size}")
        return lines

    def subcircuit(self):
        ring = GuardRing(self.name + "_ring", self.ring_kind, (0, 0, 10, 10))
        body = "\n".join(self.devices()) + "\n" + ring.netlist()
        return f".subckt {self.name} {' '.join(PORTS)} {self.bulk}\n{body}.ends {self.name}\n"

    # Layout
    def build(self, layout, prefix=""):
        # Each drain bus runs between two source buses, so d1 and d2 see the same neighbours
        # and the lower row's gate buses never couple to a drain of the row above.
        below, above = ["s", "d1", "s", "d2", "s"], ["g1", "g2"]

        # Side A's nets leave on the left and side B's on the right, in mirrored order, so both
        # drains run the same length past the ring and cross the same straps. The source leaves
        # on both sides.
        straps = {"d1": [("left", 1)], "d2": [("right", 1)], "g1": [("left", 2)], "g2": [("right", 2)],
                  "s": [("left", 0), ("right", 0)]}
        array = UnitArray(self.name, self.device, self.w, self.l, self.fingers, self.rows(), NETS, below, above, straps)
        return array.build(layout, prefix)

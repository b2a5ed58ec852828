"""Differential pair: interdigitated (ABAB) or common-centroid (ABBA rows) in its own guard ring."""

from dataclasses import dataclass

from .. import sizes
from ..sizes import SizeError
from . import array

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
        sizes.transistor(self.device, self.w, self.l, self.fingers)
        sizes.count("units", self.units, 1)
        if self.style not in ("cc", "id"):
            raise SizeError(f"style: {self.style!r} is not cc (common centroid) or id (interdigitated)")
        if self.style == "cc" and self.units % 2:
            raise SizeError(f"units: {self.units} is odd; a common-centroid pair needs an even count per side")

    def rows(self):
        """Unit order in each row, dummies (D) at both ends."""
        if self.style == "id":
            return ["D" + "AB" * self.units + "D"]
        first = ("ABBA" * self.units)[: self.units]
        second = first.translate(str.maketrans("AB", "BA"))
        return ["D" + first + "D", "D" + second + "D"]

    def subcircuit(self):
        return array.subcircuit(self.name, self.device, self.w, self.l, self.fingers, self.rows(), NETS, PORTS)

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
        units = array.UnitArray(self.name, self.device, self.w, self.l, self.fingers, self.rows(), NETS, below, above, straps,
                                counted="units")
        return units.build(layout, prefix)

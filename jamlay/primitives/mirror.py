"""Ratioed current mirror: reference and output units interleaved about a common centre, in its own guard ring."""

from dataclasses import dataclass

from .. import sizes
from ..sizes import SizeError
from . import array

PORTS = ["dref", "dout", "g", "s"]
NETS = {"R": ("dref", "g"), "O": ("dout", "g")}
LARGEST_RATIO = 16


@dataclass(frozen=True)
class Mirror:
    """A 1:ratio mirror of units of `fingers` gates each, finger width `w` and length `l` in um."""

    name: str
    device: str = "sg13_hv_nmos"
    w: float = 2.0
    l: float = 2.0
    fingers: int = 2
    ratio: int = 4

    def __post_init__(self):
        sizes.device(self.device)
        sizes.count("fingers", self.fingers, 1)
        sizes.transistor(self.device, self.w, self.l, self.fingers)
        sizes.count("ratio", self.ratio, 1)
        if self.ratio > LARGEST_RATIO:
            raise SizeError(f"ratio: 1:{self.ratio} is above the largest of 1:{LARGEST_RATIO}")

    def rows(self):
        """Unit order in each row: R reference, O output, D dummy.

        An even ratio puts the one reference unit in the middle of one row. An odd ratio has no
        middle place, so the mirror doubles to two reference and 2N output units in two rows,
        the second the first reversed, and the two reference units sit either side of the centre.
        """
        half = self.ratio // 2
        if self.ratio % 2 == 0:
            return ["D" + "O" * half + "R" + "O" * half + "D"]
        first = "O" * half + "R" + "O" * (half + 1)
        return ["D" + first + "D", "D" + first[::-1] + "D"]

    def subcircuit(self):
        return array.subcircuit(self.name, self.device, self.w, self.l, self.fingers, self.rows(), NETS, PORTS)

    # Layout
    def build(self, layout, prefix=""):
        # Both drain buses lie between two source buses, so dref and dout see the same neighbours.
        below, above = ["s", "dref", "s", "dout", "s"], ["g"]

        # The reference drain leaves on the left and the output drain on the right, each between
        # a source strap and a gate strap, so both run the same length past the ring.
        straps = {"dref": [("left", 1)], "dout": [("right", 1)], "g": [("left", 2), ("right", 2)],
                  "s": [("left", 0), ("right", 0)]}
        units = array.UnitArray(self.name, self.device, self.w, self.l, self.fingers, self.rows(), NETS, below, above, straps,
                                counted="ratio")
        return units.build(layout, prefix)

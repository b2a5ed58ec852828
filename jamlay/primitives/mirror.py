"""Ratioed current mirror: reference and output units interleaved about a common centre, in its own guard ring."""

from dataclasses import dataclass

from .. import sizes, tech
from ..sizes import SizeError
from .array import UnitArray
from .guardring import GuardRing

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
        sizes.transistor(self.device, self.w * self.fingers, self.l, self.fingers)
        sizes.count("ratio", self.ratio, 1)
        if self.ratio > LARGEST_RATIO:
            raise SizeError(f"ratio: 1:{self.ratio} is above the largest of 1:{LARGEST_RATIO}")

    @property
    def bulk(self):
        return tech.DEVICES[self.device]["bulk"]

    @property
    def ring_kind(self):
        return "ptap" if self.bulk == "vss" else "ntap"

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

    # Netlist
    def devices(self):
        total = round(self.w * self.fingers, 4)
        size = f"w={total:g}u l={self.l:g}u ng={self.fingers}"
        lines, count = [], {"R": 0, "O": 0, "D": 0}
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
        # Both drain buses lie between two source buses, so dref and dout see the same neighbours.
        below, above = ["s", "dref", "s", "dout", "s"], ["g"]

        # The reference drain leaves on the left and the output drain on the right, each between
        # a source strap and a gate strap, so both run the same length past the ring.
        straps = {"dref": [("left", 1)], "dout": [("right", 1)], "g": [("left", 2), ("right", 2)],
                  "s": [("left", 0), ("right", 0)]}
        array = UnitArray(self.name, self.device, self.w, self.l, self.fingers, self.rows(), NETS, below, above, straps)
        return array.build(layout, prefix)

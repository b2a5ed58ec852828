"""Array of square cap_cmim units, in a ring of shorted dummies or without one, top plates on TopMetal1 and bottom plates on Metal5."""

import math
from dataclasses import dataclass

from .. import sizes, tech
from ..sizes import SizeError

PORTS = ["top", "bot"]
MODEL = "cap_cmim"

# A square unit needs MIM.a for its side and MIM.f for its area, which at 1.14 um it misses
# by 0.0004 um2, so the least side is 1.145 um. MIM.g caps the area at 75 x 75 um.
MIN_SIDE = round(max(tech.RULES["MIM.a"], math.ceil(math.sqrt(tech.RULES["MIM.f"]) / tech.GRID) * tech.GRID), 4)
MAX_SIDE = round(math.floor(math.sqrt(tech.RULES["MIM.g"]) / tech.GRID + 1e-6) * tech.GRID, 4)

OVERHANG = 0.10   # TopMetal1 beyond the MIM edges at the border of the top sheet and of the dummy ring

# The ring's TopVia1 keeps 0.8 um from the dummy MIM, which also clears Magic's own 1.17 um from
# Vmim to TopVia1. Metal5 and TopMetal1 end TV1.d past the via.
TIE_GAP = 0.80
MARGIN = TIE_GAP + tech.RULES["TV1.a"] + tech.RULES["TV1.d"]


@dataclass(frozen=True)
class CmimArray:
    """rows x columns units of side `side` (um), each a cap_cmim between top and bot, in a ring of
    dummies unless `dummies` is False."""

    name: str
    side: float = 6.4
    rows: int = 4
    columns: int = 4
    dummies: bool = True

    def __post_init__(self):
        sizes.number("side", self.side)
        if self.side < MIN_SIDE - 1e-9:
            raise SizeError(f"side: {self.side} um is below the minimum of {MIN_SIDE} um for a square unit "
                            f"(MIM.a {tech.RULES['MIM.a']} um, MIM.f {tech.RULES['MIM.f']} um2)")
        if self.side > MAX_SIDE + 1e-9:
            raise SizeError(f"side: {self.side} um is above the maximum of {MAX_SIDE} um for a square unit "
                            f"(MIM.g {tech.RULES['MIM.g']:g} um2)")
        if not tech.on_grid(self.side):
            raise SizeError(f"side: {self.side} um is not on the {tech.GRID * 1000:.0f} nm grid")
        sizes.count("rows", self.rows, 1)
        sizes.count("columns", self.columns, 1)
        if not isinstance(self.dummies, bool):
            raise SizeError(f"dummies: {self.dummies!r} must be true or false")

    @property
    def units(self):
        return self.rows * self.columns

    @property
    def overhang(self):
        """TopMetal1 beyond the MIM, widened on small units so that a one-unit sheet still meets TM1.a."""
        least = (tech.RULES["TM1.a"] - self.side) / 2
        return max(OVERHANG, math.ceil(round(least / tech.GRID, 6)) * tech.GRID)

    @property
    def gap(self):
        """MIM to MIM, the same everywhere. With dummies it lets the top sheet and the ring lie TM1.b
        apart, and without them it is MIM.b, since one sheet covers every gap."""
        if not self.dummies:
            return tech.RULES["MIM.b"]
        return tech.snap(tech.RULES["TM1.b"] + 2 * self.overhang)

    @property
    def pitch(self):
        return tech.snap(self.side + self.gap)

    def grid(self):
        """(row, column, active) of every unit, the dummy ring included, from the lower left."""
        if not self.dummies:
            return [(row, column, True) for row in range(self.rows) for column in range(self.columns)]
        return [(row, column, 0 < row <= self.rows and 0 < column <= self.columns)
                for row in range(self.rows + 2) for column in range(self.columns + 2)]

    # Netlist
    def subcircuit(self):
        size = f"w={self.side:g}u l={self.side:g}u"
        lines, count = [], {True: 0, False: 0}
        for _, _, active in self.grid():
            count[active] += 1
            if active:
                lines.append(f"XC{count[active]} top bot {MODEL} {size}")
            else:
                lines.append(f"XD{count[active]} bot bot {MODEL} {size}")
        body = "\n".join(lines)
        return f".subckt {self.name} {' '.join(PORTS)}\n{body}\n.ends {self.name}\n"

    # Layout
    def build(self, layout, prefix=""):
        from .. import pcells, route

        cell = layout.create_cell(self.name)
        unit = pcells.pcell(layout, "cmim", w=float(self.side), l=float(self.side))

        # The PCell's own TopMetal1 may reach past its MIM; the sheet and the ring must cover it.
        reach = pcells.bbox(unit, route.layer(layout, "TopMetal1"))
        spill = max(-reach.left, -reach.bottom, reach.right - self.side, reach.top - self.side)
        if spill > self.overhang + 1e-9:
            raise RuntimeError(f"the cmim PCell's TopMetal1 reaches {spill:.3f} um past its MIM, more than {self.overhang} um")

        for row, column, _ in self.grid():
            pcells.place(cell, unit, column * self.pitch, row * self.pitch)
        if self.dummies:
            self._ring(cell, prefix)
        else:
            self._sheets(cell, prefix)
        return cell

    def _sheets(self, cell, prefix):
        from .. import route

        width = (self.columns - 1) * self.pitch + self.side
        height = (self.rows - 1) * self.pitch + self.side
        edge = self.overhang

        # bottom plates: one Metal5 sheet, MIM.c past the outer units
        border = tech.RULES["MIM.c"]
        route.box(cell, "Metal5", -border, -border, width + border, height + border)

        # top plates: one TopMetal1 sheet
        route.box(cell, "TopMetal1", -edge, -edge, width + edge, height + edge)

        # bot in the border, clear of every MIM and of the top sheet, as in the ringed form
        route.label(cell, "TopMetal1", route.pin(prefix, "top"), width / 2, height / 2)
        route.label(cell, "Metal5", route.pin(prefix, "bot"), -border / 2, -border / 2)

    def _ring(self, cell, prefix):
        from .. import route

        pitch, side, edge = self.pitch, self.side, self.overhang
        width = (self.columns + 1) * pitch + side
        height = (self.rows + 1) * pitch + side

        # bottom plates: one Metal5 sheet under everything
        route.box(cell, "Metal5", -MARGIN, -MARGIN, width + MARGIN, height + MARGIN)

        # top plates: one TopMetal1 sheet over the active units
        sheet = (pitch - edge, pitch - edge, self.columns * pitch + side + edge, self.rows * pitch + side + edge)
        route.box(cell, "TopMetal1", *sheet)

        # dummy ring on TopMetal1, TM1.b clear of the sheet
        space = tech.RULES["TM1.b"]
        inner = (sheet[0] - space, sheet[1] - space, sheet[2] + space, sheet[3] + space)
        outer = (-MARGIN, -MARGIN, width + MARGIN, height + MARGIN)
        route.box(cell, "TopMetal1", outer[0], outer[1], outer[2], inner[1])
        route.box(cell, "TopMetal1", outer[0], inner[3], outer[2], outer[3])
        route.box(cell, "TopMetal1", outer[0], inner[1], inner[0], inner[3])
        route.box(cell, "TopMetal1", inner[2], inner[1], outer[2], inner[3])

        # ring tied down to Metal5 by one TopVia1 beside each outer dummy
        size = tech.RULES["TV1.a"]
        near, far = -TIE_GAP - size, -TIE_GAP
        for index in range(self.columns + 2):
            start = tech.snap(index * pitch + (side - size) / 2)
            for low, high in ((near, far), (height - far, height - near)):
                route.box(cell, "TopVia1", start, low, start + size, high)
        for index in range(self.rows + 2):
            start = tech.snap(index * pitch + (side - size) / 2)
            for low, high in ((near, far), (width - far, width - near)):
                route.box(cell, "TopVia1", low, start, high, start + size)

        route.label(cell, "TopMetal1", route.pin(prefix, "top"), (sheet[0] + sheet[2]) / 2, (sheet[1] + sheet[3]) / 2)
        route.label(cell, "Metal5", route.pin(prefix, "bot"), -MARGIN / 2, -MARGIN / 2)

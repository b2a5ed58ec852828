"""Closed ptap and ntap guard rings built from the kit's tap PCells."""

from dataclasses import dataclass

from .. import tech
from ..sizes import SizeError

KINDS = {"ptap": ("ptap1", "vss"), "ntap": ("ntap1", "vdd")}
WIDTH = {"ptap": tech.TAP_MIN, "ntap": tech.RULES["NBL.a"]}
CORNER_GAP = 0.30

# Tie sizes of every ring drawn in this process, by tie instance name. build.py writes them
# beside each netlist, because the kit's LVS deck compares a tie's area and perimeter and the
# hole of a ring is only known once its contents are drawn.
DRAWN_TIES = {}


@dataclass(frozen=True)
class GuardRing:
    """A ring whose inner Activ edge is the hole (left, bottom, right, top), in um."""

    name: str
    kind: str
    hole: tuple
    width: float = 0.0
    contents: tuple = None

    def __post_init__(self):
        from .. import sizes

        if self.kind not in KINDS:
            raise SizeError(f"kind: {self.kind!r} is not one of ptap, ntap")
        sizes.number("width", self.width)
        if not self.width:
            object.__setattr__(self, "width", WIDTH[self.kind])
        least = WIDTH[self.kind]
        if self.width < least - 1e-9:
            raise SizeError(f"width: {self.width} um is below the {least} um that {KINDS[self.kind][0]} needs")
        sizes.box("hole", self.hole)
        if self.contents:
            sizes.box("contents", self.contents)
        left, bottom, right, top = self.hole
        least = tech.TAP_MIN + 2 * CORNER_GAP
        if right - left < least - 1e-9 or top - bottom < least - 1e-9:
            raise SizeError(f"hole: {right - left:.3f} x {top - bottom:.3f} um is smaller than {least:.2f} x {least:.2f} um")
        if self.contents:
            inner_left, inner_bottom, inner_right, inner_top = self.contents
            if inner_left < left or inner_bottom < bottom or inner_right > right or inner_top > top:
                raise SizeError(f"hole: the ring's box {self.hole} is smaller than its contents {self.contents}")

    @property
    def net(self):
        return KINDS[self.kind][1]

    @property
    def outer(self):
        left, bottom, right, top = self.hole
        return (left - self.width, bottom - self.width, right + self.width, top + self.width)

    @property
    def tie_name(self):
        return f"X{self.name}_tie"

    def netlist(self, ports=None):
        """The tie as the kit's LVS deck extracts it; signoff reads it as a wire."""
        model = KINDS[self.kind][0]
        return f"{self.tie_name} {self.net} {self.net} {model}\n"

    def sides(self):
        """The four tap PCells as (width, length, x, y) in um, top and bottom running the full width."""
        left, bottom, right, top = self.hole
        outer_left, outer_bottom, outer_right, outer_top = self.outer
        span = outer_right - outer_left
        height = top - bottom - 2 * CORNER_GAP
        return [(span, self.width, outer_left, outer_bottom), (span, self.width, outer_left, top),
                (self.width, height, outer_left, bottom + CORNER_GAP), (self.width, height, right, bottom + CORNER_GAP)]

    def tie(self):
        """Area in um2 and perimeter in um of the tie as the kit's LVS deck measures it.

        The deck takes a ptap1 tie as the Activ of each PCell, under the PCell's own Substrate
        marker, so the plain diffusion at the corners is not part of it. An ntap1 tie is all the
        n+ Activ of the labelled NWell, which is the whole ring.
        """
        if self.kind == "ptap":
            return (sum(width * length for width, length, _, _ in self.sides()),
                    sum(2 * (width + length) for width, length, _, _ in self.sides()))
        left, bottom, right, top = self.hole
        outer_left, outer_bottom, outer_right, outer_top = self.outer
        outer_width, outer_height = outer_right - outer_left, outer_top - outer_bottom
        return (outer_width * outer_height - (right - left) * (top - bottom),
                2 * (outer_width + outer_height) + 2 * (right - left + top - bottom))

    def subcircuit(self):
        return f".subckt {self.name} {self.net}\n" + self.netlist() + f".ends {self.name}\n"

    def draw(self, cell, label=True, prefix=""):
        from .. import pcells, route

        layout = cell.layout()
        model = KINDS[self.kind][0]
        width = self.width
        left, bottom, right, top = self.hole
        outer_left, outer_bottom, outer_right, outer_top = self.outer

        # four sides, top and bottom full length; the sides stop short of them because the
        # PCells' contact arrays would come closer than Cnt.b at a corner
        gap = CORNER_GAP
        for side_width, side_length, x, y in self.sides():
            pcells.place(cell, pcells.tap(layout, model, side_width, side_length), x, y)

        # plain tap diffusion across the corner gaps
        for x0 in (outer_left, right):
            for y0 in (bottom, top - gap):
                route.box(cell, "Activ", x0, y0, x0 + width, y0 + gap)
                if self.kind == "ptap":
                    grow = tech.RULES["pSD.c1"]
                    route.box(cell, "pSD", x0 - grow, y0 - grow, x0 + width + grow, y0 + gap + grow)
                else:
                    grow = tech.RULES["NW.e"]
                    route.box(cell, "nBuLay", x0 - grow, y0 - grow, x0 + width + grow, y0 + gap + grow)

        # Metal1 joins the corners, which the PCells leave open; the inset is the PCells' own across the tap
        inset = 0.09 if self.kind == "ptap" else 0.08
        for x0, y0, x1, y1 in [(outer_left, outer_bottom, outer_right, outer_bottom + width),
                               (outer_left, top, outer_right, outer_top),
                               (outer_left, outer_bottom, outer_left + width, outer_top),
                               (right, outer_bottom, outer_right, outer_top)]:
            route.box(cell, "Metal1", x0 + inset, y0 + inset, x1 - inset, y1 - inset)

        if self.kind == "ntap":
            grow = tech.RULES["NW.e"]
            route.box(cell, "NWell", outer_left - grow, outer_bottom - grow, outer_right + grow, outer_top + grow)

        if label:
            route.label(cell, "Metal1", route.pin(prefix, self.net), (outer_left + outer_right) / 2, outer_bottom + width / 2)
        DRAWN_TIES[self.tie_name] = (model, *self.tie())
        return self.outer

    def build(self, layout, prefix=""):
        cell = layout.create_cell(self.name)
        self.draw(cell, prefix=prefix)
        return cell


@dataclass(frozen=True)
class RingedTransistor:
    """One small transistor inside its own ring, so that LVS sees the ring tie its body."""

    name: str
    kind: str = "ptap"
    w: float = 1.0
    l: float = 0.0

    def __post_init__(self):
        from .. import sizes

        if self.kind not in KINDS:
            raise SizeError(f"kind: {self.kind!r} is not one of ptap, ntap")
        sizes.number("l", self.l)
        sizes.transistor(self.model, self.w, self.length, 1)

    @property
    def model(self):
        return "sg13_hv_nmos" if self.kind == "ptap" else "sg13_hv_pmos"

    @property
    def length(self):
        return self.l or tech.DEVICES[self.model]["min_l"]

    def subcircuit(self):
        net = KINDS[self.kind][1]
        ring = GuardRing(self.name + "_ring", self.kind, (0, 0, 10, 10))
        return (f".subckt {self.name} d g s {net}\n"
                f"XM1 d g s {net} {self.model} w={self.w:g}u l={self.length:g}u ng=1\n"
                + ring.netlist() + f".ends {self.name}\n")

    def build(self, layout, prefix=""):
        import klayout.db as db

        from .. import pcells, route
        from . import unit

        cell = layout.create_cell(self.name)
        device = pcells.transistor(layout, self.model, self.w, self.length, 1)
        columns, gates, _ = unit.geometry(layout, device)
        pcells.place(cell, device, 0, 0)
        pad, _ = unit.strap(cell, gates, 0, 0, self.w)

        # A narrow finger leaves its contact columns under M1.d, so they are lengthened downwards,
        # away from the gate strap.
        least = tech.snap(tech.RULES["M1.d"] / columns[0].width() + tech.GRID)
        for column in columns:
            if column.height() < least:
                route.box(cell, "Metal1", column.left, column.top - least, column.right, column.top)
        route.label(cell, "Metal1", route.pin(prefix, "s"), columns[0].center().x, columns[0].center().y)

        # the drain goes up the whole via stack, so every sign-off run of the ring cells draws it
        drain = columns[-1].center()
        route.stack(cell, "Metal1", "TopMetal1", drain.x, drain.y)
        route.label(cell, "TopMetal1", route.pin(prefix, "d"), drain.x, drain.y)
        route.label(cell, "Metal1", route.pin(prefix, "g"), (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)

        inner = db.DBox()
        for name in ("Activ", "GatPoly", "ThickGateOx", "pSD", "NWell", "Metal1"):
            inner += pcells.bbox(cell, layout.layer(*tech.LAYERS[name]))
        hole = inner.enlarged(0.4, 0.4)

        # latch-up: the ring is the only tie
        active = pcells.bbox(device, layout.layer(*tech.LAYERS["Activ"]))
        unit.within_reach([(active.left, active.bottom, active.right, active.top)],
                          (hole.left, hole.bottom, hole.right, hole.top), KINDS[self.kind][1], 1, 1, "w")
        GuardRing(self.name + "_ring", self.kind, (hole.left, hole.bottom, hole.right, hole.top)).draw(cell, prefix=prefix)
        return cell

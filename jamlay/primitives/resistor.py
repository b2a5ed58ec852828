"""Serpentine rppd array: straight PCell segments in series on Metal1 straps, a dummy at each end, in a ptap ring."""

import math
import re
from dataclasses import dataclass

from .. import rppd, sizes, tech
from ..sizes import SizeError
from .guardring import GuardRing

# The PCells' SalBlocks reach 0.2 um past the body, so 1 um between bodies leaves 0.6 um
# between SalBlocks, over Sal.b, and keeps the pSD and EXTBlock of neighbours apart too.
SPACE = 1.0
LONGEST = 10.0
BAR = 0.3
BAR_GAP = 0.3
CLEARANCE = 0.5
NET = re.compile(r"[A-Za-z]\w*")
STRAP = re.compile(r"n\d+")


@dataclass(frozen=True)
class Serpentine:
    """Segments of w x l um in series from a to b.

    A target r (Ohm at tt and 27 C) sets l, and the segment count too when segments is not
    given, the count being the fewest segments of at most `longest` um. Otherwise segments and
    l are given directly. taps are segment numbers, a tap sitting on the strap after that
    segment, and are named t1, t2, ... unless tap_names says otherwise.
    """

    name: str
    w: float = 1.0
    r: float = None
    segments: int = None
    l: float = None
    taps: tuple = ()
    tap_names: tuple = ()
    dummy: str = "vss"
    longest: float = LONGEST

    def __post_init__(self):
        sizes.rppd_width(self.w)
        sizes.number("longest", self.longest)
        if self.segments is not None:
            sizes.count("segments", self.segments, 1)
        if self.r is None:
            if self.segments is None or self.l is None:
                raise SizeError("r: give a target resistance, or segments and l")
        else:
            self._size_from_target()
        sizes.rppd_length(self.l)
        self._check_taps()
        if not isinstance(self.dummy, str) or not NET.fullmatch(self.dummy) or self.dummy in ("a", "b", *self.tap_pins):
            raise SizeError(f"dummy: {self.dummy!r} must be a net name of its own")

    def _size_from_target(self):
        if self.l is not None:
            raise SizeError("l: give r or l, not both")
        sizes.number("r", self.r)
        if not self.r > 0:
            raise SizeError(f"r: {self.r!r} must be a resistance in Ohm above zero")
        shortest = tech.RULES["Rppd.e"]
        if self.longest < shortest:
            raise SizeError(f"longest: {self.longest} um is below the kit's minimum segment length of {shortest} um")

        kit = rppd.read()
        count = self.segments or max(1, math.ceil(self.r / kit.segment(self.w, self.longest)))
        least = count * kit.segment(self.w, shortest)
        if self.r < least * (1 - 1e-9):
            plural = "s" if count > 1 else ""
            raise SizeError(f"r: {self.r:g} Ohm is below {count} segment{plural} of the minimum length of "
                            f"{shortest} um, {least:.1f} Ohm at w = {self.w:g} um")
        length = max(shortest, round(tech.snap(kit.length(self.w, self.r / count)), 4))
        object.__setattr__(self, "segments", count)
        object.__setattr__(self, "l", length)

    def _check_taps(self):
        taps = tuple(self.taps)
        for tap in taps:
            if isinstance(tap, bool) or not isinstance(tap, int) or not 1 <= tap < self.segments:
                if self.segments == 1:
                    raise SizeError(f"taps: {tap!r} is outside the segment range, since one segment has no strap")
                raise SizeError(f"taps: {tap!r} is outside the segment range; a tap sits on the strap after "
                                f"one of segments 1 to {self.segments - 1}")
        if list(taps) != sorted(set(taps)):
            raise SizeError(f"taps: {taps} must rise, one tap to a strap")
        object.__setattr__(self, "taps", taps)

        names = tuple(self.tap_names) or tuple(f"t{index + 1}" for index in range(len(taps)))
        if len(names) != len(taps):
            raise SizeError(f"tap_names: {len(names)} names for {len(taps)} taps")
        for name in names:
            if not isinstance(name, str) or not NET.fullmatch(name) or STRAP.fullmatch(name) or name in ("a", "b", "vss"):
                raise SizeError(f"tap_names: {name!r} must be a net name other than a, b, vss and n<number>")
        if len(set(names)) != len(names):
            raise SizeError(f"tap_names: {names} repeat")
        object.__setattr__(self, "tap_names", names)

    @property
    def tap_pins(self):
        return tuple(self.tap_names) or tuple(f"t{index + 1}" for index in range(len(self.taps)))

    @property
    def ports(self):
        return ["a", "b", *self.tap_pins, "vss"] + ([self.dummy] if self.dummy != "vss" else [])

    def nodes(self):
        """The net at each end of every segment, from a (0) to b (segments)."""
        named = dict(zip(self.taps, self.tap_pins))
        return ["a"] + [named.get(index, f"n{index}") for index in range(1, self.segments)] + ["b"]

    # Netlist
    def subcircuit(self):
        size = f"w={round(self.w, 4):g}u l={round(self.l, 4):g}u b=0"
        nodes = self.nodes()
        lines = [f"XD1 {self.dummy} {self.dummy} vss rppd {size}"]
        lines += [f"XR{index} {nodes[index - 1]} {nodes[index]} vss rppd {size}" for index in range(1, self.segments + 1)]
        lines.append(f"XD2 {self.dummy} {self.dummy} vss rppd {size}")
        ring = GuardRing(self.name + "_ring", "ptap", (0, 0, 10, 10))
        body = "\n".join(lines) + "\n" + ring.netlist()
        return f".subckt {self.name} {' '.join(self.ports)}\n{body}.ends {self.name}\n"

    # Layout
    def build(self, layout, prefix=""):
        import klayout.db as db

        from .. import pcells, route

        cell = layout.create_cell(self.name)
        segment = pcells.pcell(layout, "rppd", w=float(self.w), l=float(self.l), b=0)
        metal = db.Region(segment.begin_shapes_rec(route.layer(layout, "Metal1"))).merged()
        heads = sorted((shape.bbox().to_dtype(layout.dbu) for shape in metal.each()), key=lambda box: box.bottom)
        if len(heads) != 2:
            raise RuntimeError(f"the rppd PCell drew {len(heads)} Metal1 heads, not 2")

        # columns: dummy, segments 1 to n, dummy
        pitch = self.w + SPACE
        columns = self.segments + 2
        for column in range(columns):
            pcells.place(cell, segment, column * pitch, 0)

        def head(column, end):
            return heads[end].moved(db.DVector(column * pitch, 0))

        # straps after odd segments at the top, after even ones at the bottom
        straps = {}
        for index in range(1, self.segments):
            end = 1 if index % 2 else 0
            left, right = head(index, end), head(index + 1, end)
            straps[index] = route.box(cell, "Metal1", left.left, left.bottom, right.right, right.top)

        # pins
        first, last = head(1, 0), head(self.segments, 1 if self.segments % 2 else 0)
        route.label(cell, "Metal1", route.pin(prefix, "a"), first.center().x, first.center().y)
        route.label(cell, "Metal1", route.pin(prefix, "b"), last.center().x, last.center().y)
        for tap, name in zip(self.taps, self.tap_pins):
            left, bottom, right, top = straps[tap]
            route.label(cell, "Metal1", route.pin(prefix, name), (left + right) / 2, (bottom + top) / 2)

        # dummy ties: a bar outside each dummy and one under the bottom heads, joined into a U
        under_top = heads[0].bottom - BAR_GAP
        under = (under_top - BAR, under_top)
        bars = []
        for column, outward in ((0, -1), (columns - 1, 1)):
            body_edge = column * pitch + (self.w if outward > 0 else 0)
            inner = body_edge + outward * BAR_GAP
            outer = inner + outward * BAR
            bars.append(sorted((inner, outer)))
            route.box(cell, "Metal1", inner, under[0], outer, heads[1].top)
            for end in (0, 1):
                pad = head(column, end)
                route.box(cell, "Metal1", inner, pad.bottom, pad.center().x, pad.top)
        route.box(cell, "Metal1", bars[0][0], under[0], bars[1][1], under[1])

        inner_box = db.DBox()
        for name in ("GatPoly", "pSD", "SalBlock", "EXTBlock", "PolyRes", "Metal1"):
            inner_box += pcells.bbox(cell, route.layer(layout, name))
        hole = inner_box.enlarged(CLEARANCE, CLEARANCE)
        ring = GuardRing(self.name + "_ring", "ptap", (hole.left, hole.bottom, hole.right, hole.top),
                         contents=(inner_box.left, inner_box.bottom, inner_box.right, inner_box.top))
        ring.draw(cell, prefix=prefix)

        if self.dummy == "vss":
            for left, right in bars:
                route.box(cell, "Metal1", left, hole.bottom - ring.width / 2, right, under[1])
        else:
            route.label(cell, "Metal1", route.pin(prefix, self.dummy), (bars[0][0] + bars[1][1]) / 2, sum(under) / 2)
        return cell

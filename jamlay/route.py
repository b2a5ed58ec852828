"""Wires, via stacks and labels on the SG13G2 metals."""

import math

import klayout.db as db

from . import tech

VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
               ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def span(centre, size):
    """Low and high edge, on the grid, of a shape `size` um long centred as near `centre` as the grid allows.

    Snapping both edges of a shape whose centre lies between grid points can round them in the
    same direction or apart, which draws it 5 nm narrower or wider; this keeps the size.
    """
    low = tech.snap(centre - size / 2)
    return low, tech.snap(low + size)


def centred(cell, name, x, y, width, height):
    """A rectangle of exactly width x height um centred as near (x, y) as the grid allows."""
    left, right = span(x, width)
    bottom, top = span(y, height)
    return box(cell, name, left, bottom, right, top)


def box(cell, name, left, bottom, right, top):
    """A rectangle in um, snapped to the grid."""
    left, right = sorted((tech.snap(left), tech.snap(right)))
    bottom, top = sorted((tech.snap(bottom), tech.snap(top)))
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(left, bottom, right, top))
    return (left, bottom, right, top)


def wire(cell, name, x0, y0, x1, y1, width):
    """A straight horizontal or vertical wire between two centre points."""
    half = width / 2
    if abs(y0 - y1) < 1e-9:
        bottom, top = span(y0, width)
        return box(cell, name, min(x0, x1) - half, bottom, max(x0, x1) + half, top)
    if abs(x0 - x1) < 1e-9:
        left, right = span(x0, width)
        return box(cell, name, left, min(y0, y1) - half, right, max(y0, y1) + half)
    raise ValueError("wire: only horizontal or vertical wires are drawn")


def via(cell, lower, upper, x, y):
    """One via between two adjacent metals, centred at (x, y), with end-of-line enclosures on both."""
    name = VIA_BETWEEN[(lower, upper)]
    if name == "TopVia1":
        size = tech.RULES["TV1.a"]
        left, bottom, _, _ = centred(cell, name, x, y, size, size)
        x, y = left + size / 2, bottom + size / 2
        low = size + 2 * tech.RULES["TV1.c"]
        high = max(size + 2 * tech.RULES["TV1.d"], tech.RULES["TM1.a"])
        centred(cell, lower, x, y, low, low)
        centred(cell, upper, x, y, high, high)
        return
    size = tech.RULES["V1.a"]
    left, bottom, _, _ = centred(cell, name, x, y, size, size)
    x, y = left + size / 2, bottom + size / 2
    pad = size + 2 * tech.RULES["V1.c1"]
    for metal in (lower, upper):
        centred(cell, metal, x, y, pad, pad)


def stack(cell, lower, upper, x, y):
    """Vias from one metal up to another at one point."""
    names = tech.METALS
    first, last = names.index(lower), names.index(upper)
    for index in range(first, last):
        via(cell, names[index], names[index + 1], x, y)

    # the metals in between carry nothing but the via pads, which are under Mn.d on their own
    side = 2 * tech.snap(math.sqrt(tech.RULES["Mn.d"]) / 2 + tech.GRID)
    for name in names[first + 1:last]:
        centred(cell, name, x, y, side, side)


def pin(prefix, net, substrate=True):
    """The label text of a net in a cell placed beside others, such as a sweep cell.

    vss keeps its name where it is the substrate, which joins every ptap ring of the chip
    anyway, since a prefixed copy would give one net two names. A cell whose vss is only a
    wire (a PMOS drain in an ntap ring) passes substrate=False, and its vss is prefixed.
    """
    return net if net == "vss" and substrate else prefix + net


def label(cell, metal, text, x, y):
    """A net label on a metal's label layer, with a small pin shape under it."""
    layout = cell.layout()
    x, y = tech.snap(x), tech.snap(y)
    cell.shapes(layer(layout, metal + ".label")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    half = 0.05
    cell.shapes(layer(layout, metal + ".pin")).insert(db.DBox(x - half, y - half, x + half, y + half))

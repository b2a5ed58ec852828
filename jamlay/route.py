"""Wires, via stacks and labels on the SG13G2 metals."""

import math

import klayout.db as db

from . import tech

VIA_BETWEEN = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
               ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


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
        return box(cell, name, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if abs(x0 - x1) < 1e-9:
        return box(cell, name, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError("wire: only horizontal or vertical wires are drawn")


def via(cell, lower, upper, x, y):
    """One via between two adjacent metals, centred at (x, y), with end-of-line enclosures on both."""
    name = VIA_BETWEEN[(lower, upper)]
    if name == "TopVia1":
        size = tech.RULES["TV1.a"]
        box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        low = size / 2 + tech.RULES["TV1.c"]
        high = max(size / 2 + tech.RULES["TV1.d"], tech.RULES["TM1.a"] / 2)
        box(cell, lower, x - low, y - low, x + low, y + low)
        box(cell, upper, x - high, y - high, x + high, y + high)
        return
    size = tech.RULES["V1.a"]
    half = size / 2
    box(cell, name, x - half, y - half, x + half, y + half)
    pad = half + tech.RULES["V1.c1"]
    for metal in (lower, upper):
        box(cell, metal, x - pad, y - pad, x + pad, y + pad)


def stack(cell, lower, upper, x, y):
    """Vias from one metal up to another at one point."""
    names = tech.METALS
    first, last = names.index(lower), names.index(upper)
    for index in range(first, last):
        via(cell, names[index], names[index + 1], x, y)

    # the metals in between carry nothing but the via pads, which are under Mn.d on their own
    half = tech.snap(math.sqrt(tech.RULES["Mn.d"]) / 2 + tech.GRID)
    for name in names[first + 1:last]:
        box(cell, name, x - half, y - half, x + half, y + half)


def pin(prefix, net):
    """The label text of a net in a cell placed beside others, such as a sweep cell.

    vss keeps its name because it is the substrate, which joins every ptap ring of the chip
    anyway; a prefixed copy would give one net two names.
    """
    return net if net == "vss" else prefix + net


def label(cell, metal, text, x, y):
    """A net label on a metal's label layer, with a small pin shape under it."""
    layout = cell.layout()
    x, y = tech.snap(x), tech.snap(y)
    cell.shapes(layer(layout, metal + ".label")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    half = 0.05
    cell.shapes(layer(layout, metal + ".pin")).insert(db.DBox(x - half, y - half, x + half, y + half))

"""One transistor PCell with its gates strapped above the active and contacted on Metal1."""

from .. import pcells, route, tech
from ..sizes import SizeError

STRAP_HEIGHT = 0.30


def geometry(layout, unit):
    """Source and drain columns (Metal1), gates (GatPoly) and the Activ width of a transistor PCell, in um."""
    import klayout.db as db

    def merged(name):
        region = db.Region(unit.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
        return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda box: box.left)

    width = pcells.bbox(unit, layout.layer(*tech.LAYERS["Activ"])).width()
    return merged("Metal1"), merged("GatPoly"), width


def strap(cell, gates, x, y, height):
    """Join the gates of a unit placed at (x, y) above its Activ and contact them; returns the Metal1 pad."""
    bottom = y + height + tech.RULES["Gat.c"]
    top = bottom + STRAP_HEIGHT
    left, right = gates[0].left + x, gates[-1].right + x
    route.box(cell, "GatPoly", left, bottom, right, top)

    size, space = tech.RULES["Cnt.a"], tech.RULES["Cnt.b"]
    usable = right - left - 2 * tech.RULES["Cnt.d"]
    contacts = max(1, int((usable + space) / (size + space) + 1e-9))
    start = tech.snap((left + right) / 2 - (contacts * size + (contacts - 1) * space) / 2)
    middle = (bottom + top) / 2
    for number in range(contacts):
        first = start + number * (size + space)
        route.box(cell, "Cont", first, middle - size / 2, first + size, middle + size / 2)

    enclosure = tech.RULES["M1.c1"]
    pad = [start - enclosure, middle - size / 2 - enclosure,
           start + contacts * size + (contacts - 1) * space + enclosure, middle + size / 2 + enclosure]
    shortfall = tech.RULES["M1.d"] / (pad[3] - pad[1]) - (pad[2] - pad[0])
    if shortfall > 0:
        widen = tech.snap(shortfall / 2 + tech.GRID)
        pad[0] -= widen
        pad[2] += widen
    pad = tuple(pad)
    route.box(cell, "Metal1", *pad)
    return pad, top


def reach(boxes, hole):
    """How far any point of the boxes lies from the nearest side of the hole, in um, at the farthest,
    and whether that distance runs up or down (True) rather than sideways.

    Across a box, the distance to the nearest side is the least of a term in x and one in y, so the
    farthest point takes each term at its own greatest.
    """
    if not boxes:
        raise ValueError("reach: no boxes to measure")
    left, bottom, right, top = hole

    def greatest(low, high, start, end):
        point = min(max((start + end) / 2, low), high)
        return min(point - start, end - point)

    found = (0.0, False)
    for box in boxes:
        sideways = greatest(box[0], box[2], left, right)
        upright = greatest(box[1], box[3], bottom, top)
        found = max(found, (min(sideways, upright), upright < sideways))
    return found


def within_reach(boxes, hole, bulk, rows, longest, counted):
    """Refuse units that lie farther from their ring than LU.a (PMOS) or LU.b (NMOS) allows.

    The refusal names `w` or `l` when one unit is too large across or along, and `counted`
    (the parameter that sets the number of rows or units) when there are too many.
    """
    farthest, upright = reach(boxes, hole)
    rule = "LU.a" if bulk == "vdd" else "LU.b"
    if farthest > tech.RULES[rule] + 1e-9:
        single = rows == 1 if upright else longest == 1
        parameter = counted if not single else "w" if upright else "l"
        raise SizeError(f"{parameter}: the units' Activ lies up to {farthest:.3f} um from the ring, past the "
                        f"{tech.RULES[rule]:g} um of {rule}; draw fewer or smaller units")

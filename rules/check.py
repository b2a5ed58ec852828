"""Our own layout rules on GDS files: the kit's LU.b and wide-line spacing, and the guard-ring rule."""

import math
import os
import re
import sys
import time
import tomllib
import traceback

import klayout.db as db

KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"

# layers under the names of the kit's DRC deck
NAMES = ["activ_drw", "gatpoly_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw",
         "metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw", "topmetal2_drw", "ind_drw"]

LU_B = 20.0

# rule, metal, wide above (um), run above (um), least space (um)
SPACING = [
    ("M1.e", "metal1_drw", 0.30, 1.0, 0.22),
    *[(f"M{n}.e", f"metal{n}_drw", 0.39, 1.0, 0.24) for n in range(2, 6)],
    ("M1.f", "metal1_drw", 10.0, 10.0, 0.60),
    *[(f"M{n}.f", f"metal{n}_drw", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TM2.bR", "topmetal2_drw", 5.0, 50.0, 5.0),
]

# Pairs are looked for out to this many times the least space, so that a passing cell still
# reports its closest pair.
SEARCH = 5.0

# largest gap in dbu between an arc of the disc polygon and its circle
ARC_ERROR = 0.25

PASS, FAIL = "pass", "FAIL"


class Unreadable(Exception):
    """A file, layer or configuration that can't be checked."""


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unreadable("PDK_ROOT is not set, so the kit's layer definitions can't be read")
    path = os.path.join(root, KIT_LAYERS)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from error

    found = {}
    for name, layer, datatype in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M):
        found.setdefault(name, set()).add((int(layer), int(datatype)))
    unresolved = [name for name in NAMES if len(found.get(name, ())) != 1]
    if unresolved:
        raise Unreadable(f"{path}: no single layer for {', '.join(unresolved)}")
    return {name: found[name].pop() for name in NAMES}


def read(path):
    if not os.path.isfile(path):
        raise Unreadable("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"not a readable layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable(f"{len(tops)} top cells ({names}), not one")
    return layout, tops[0]


class Place:
    def __init__(self, cell, dbu):
        self.cell = cell
        self.dbu = dbu

    def __call__(self, point):
        return f"{self.cell} ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"


def first(region):
    """The polygon with the lowest left and bottom edge, so that reports do not depend on shape order."""
    return min(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def convex_corners(region):
    """Corners at which the outside of a merged region turns through more than 180 degrees.

    Each comes with the directions, in radians, of the outward normals of the edges before and after it.
    """
    corners = []
    for polygon in region.each():
        contours = [(list(polygon.each_point_hull()), 1)]
        contours += [(list(polygon.each_point_hole(index)), -1) for index in range(polygon.holes())]
        for points, side in contours:
            area = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))
            outward = side if area > 0 else -side
            for before, here, after in zip(points[-1:] + points[:-1], points, points[1:] + points[:1]):
                turn = (here.x - before.x) * (after.y - here.y) - (here.y - before.y) * (after.x - here.x)
                if turn * area * side > 0:
                    corners.append((here, normal(before, here, outward), normal(here, after, outward)))
    return corners


def normal(start, end, outward):
    return math.atan2((start.x - end.x) * outward, (end.y - start.y) * outward)


def sector(radius, start, end):
    """The part of a disc about the origin between two directions, as a polygon inscribed in its arc."""
    sweep = (end - start + math.pi) % (2 * math.pi) - math.pi
    step = 2 * math.acos(1 - ARC_ERROR / radius) if radius > ARC_ERROR else math.pi / 8
    count = max(1, math.ceil(abs(sweep) / step))
    arc = [start + sweep * index / count for index in range(count + 1)]
    return db.Polygon([db.Point(0, 0)] + [db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                                          for angle in arc])


def grown(ties, radius):
    """The ties grown by radius: every edge swept outwards, and an inscribed sector on every convex corner."""
    region = ties + ties.edges().extended_out(radius)
    shapes = {}
    for corner, start, end in convex_corners(ties):
        key = (round(start, 9), round(end, 9))
        if key not in shapes:
            shapes[key] = sector(radius, start, end)
        region.insert(shapes[key].moved(corner.x, corner.y))
    return region


def farthest(nplus, ties, guess):
    """The largest distance in dbu from a point of nplus to the nearest tie, and a point that has it.

    The radius is doubled from guess until the grown ties cover nplus, and then bisected. Each step
    looks only at what the last uncovered radius left, and at the ties within reach of it. The
    sectors are inscribed polygons, so the figure can only come out high, by at most ARC_ERROR plus
    one dbu.
    """
    def uncovered(candidates, radius):
        near = ties.interacting(candidates.sized(radius))
        return candidates - grown(near, radius)

    box = (nplus + ties).bbox()
    bound = math.hypot(box.width(), box.height()) + 1
    candidates, low, high = nplus, 0, guess
    while True:
        left = uncovered(candidates, high)
        if left.is_empty():
            break
        if high > bound:
            raise RuntimeError("LU.b: ties grown past the whole extent still leave N+ Activ uncovered")
        candidates, low, high = left, high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(candidates, middle)
        if left.is_empty():
            high = middle
        else:
            candidates, low = left, middle
    return high, next(first(candidates).each_point_hull())


def lu_b(layers, place):
    nplus, ties = layers["nact_fet"], layers["ptap"]
    limit = round(LU_B / place.dbu)
    if nplus.is_empty():
        return PASS, "-", "no N+ Activ outside NWell"
    if ties.is_empty():
        return FAIL, "-", f"no substrate tie, N+ Activ at {place(first(nplus).bbox().center())}"
    distance, point = farthest(nplus, ties, limit)
    verdict = PASS if distance <= limit else FAIL
    return verdict, f"{distance * place.dbu:.3f} um", \
        f"farthest N+ Activ from a substrate tie, limit {LU_B:.3f} um, at {place(point)}"


def spacing(metal, wide_source, width, run, limit, place):
    dbu = place.dbu
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return PASS, "-", f"no line wider than {width:.3f} um"

    # the kit's Mn.e: space from any metal to the wide part, over a projection of more than the run
    reach = round(SEARCH * limit / dbu)
    pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, round(run / dbu) + 1, None, True)
    if pairs.is_empty():
        return PASS, "-", f"none closer than {reach * dbu:.3f} um beside a line wider than {width:.3f} um"
    closest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    space = closest.distance()
    verdict = PASS if space >= round(limit / dbu) else FAIL
    return verdict, f"{space * dbu:.3f} um", \
        f"least space beside a line wider than {width:.3f} um, limit {limit:.3f} um, at {place(closest.bbox().center())}"


def guard_rings(layers, place):
    activ, gatpoly, nwell = layers["activ_drw"], layers["gatpoly_drw"], layers["nwell_drw"]
    nmos = (gatpoly & activ) - nwell
    pmos = gatpoly & activ & nwell
    total = nmos.count() + pmos.count()

    outside = [("NMOS", polygon) for polygon in nmos.not_inside(layers["ptap"].holes()).each()]
    for well in nwell.each():
        inside = db.Region(well)
        rings = layers["ntap"] & inside
        outside += [("PMOS", polygon) for polygon in (pmos & inside).not_inside(rings.holes()).each()]

    counts = f"{nmos.count()} NMOS, {pmos.count()} PMOS"
    gates = f"{total} gate" + ("" if total == 1 else "s")
    if not outside:
        return PASS, gates, f"none outside a closed ring ({counts})"
    kind, gate = min(outside, key=lambda item: (item[1].bbox().left, item[1].bbox().bottom))
    return FAIL, gates, \
        f"{len(outside)} outside a closed ring ({counts}), first {kind} gate at {place(gate.bbox().center())}"


def derive(layout, top, numbers):
    layers = {}
    for name, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        region.merge()
        layers[name] = region

    # the kit's common derivations (ihp-sg13g2.drc)
    digisub = layers["digisub_drw"]
    pwell = db.Region(top.bbox()) - layers["pwell_block"] - layers["nwell_drw"] - (digisub - digisub.sized(-1))
    nactiv = layers["activ_drw"] - (layers["psd_drw"] + layers["nsd_block"])
    pactiv = layers["activ_drw"] & layers["psd_drw"]
    layers["ptap"] = pactiv & pwell
    layers["ntap"] = nactiv & layers["nwell_drw"]
    layers["nact_fet"] = nactiv & pwell
    return layers


def check(path, numbers):
    layout, top = read(path)
    place = Place(top.name, layout.dbu)
    layers = derive(layout, top, numbers)

    results = [("LU.b", *lu_b(layers, place))]
    for rule, metal, width, run, limit in SPACING:
        wide_source = layers[metal]
        if rule == "TM2.bR":
            wide_source = wide_source - layers["ind_drw"]
        results.append((rule, *spacing(layers[metal], wide_source, width, run, limit, place)))
    results.append(("ring", *guard_rings(layers, place)))
    return top.name, results


def library_files(config, chosen):
    try:
        with open(config, "rb") as handle:
            library = tomllib.load(handle)["library"]
        cells, pattern = list(library["cells"]), library["layout"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise Unreadable(f"{config}: no library.cells and library.layout ({error})") from error
    if chosen:
        unknown = [name for name in chosen if name not in cells]
        if unknown:
            raise Unreadable(f"{config}: {', '.join(unknown)} not in library.cells")
        cells = [name for name in cells if name in chosen]
    return [pattern.format(cell=name) for name in cells]


def arguments():
    """File names from klayout's -rd variables or from the command line."""
    names = globals()
    if "gds" in names or "library" in names:
        files = [name for name in str(names.get("gds", "")).split(",") if name]
        library, chosen = names.get("library", ""), str(names.get("cells", ""))
    else:
        words = sys.argv[1:]
        files, library, chosen = [], "", ""
        while words:
            word = words.pop(0)
            if word in ("--library", "--cells"):
                if not words:
                    raise Unreadable(f"{word} needs a value")
                value = words.pop(0)
                library, chosen = (value, chosen) if word == "--library" else (library, value)
            elif word.startswith("-"):
                raise Unreadable(f"unknown option {word}; give GDS files, or --library CONFIG [--cells A,B]")
            else:
                files.append(word)
    chosen = [name for name in chosen.replace(",", " ").split() if name]
    if library:
        files += library_files(library, chosen)
    if not files:
        raise Unreadable("no GDS file given")
    return files


def main():
    try:
        files = arguments()
        numbers = kit_layers()
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    broken = unreadable = 0
    for path in files:
        start = time.perf_counter()
        try:
            cell, results = check(path, numbers)
        except Unreadable as error:
            print(f"{path}: CANNOT CHECK: {error}")
            unreadable += 1
            continue
        except Exception as error:
            traceback.print_exc()
            print(f"{path}: CANNOT CHECK: {type(error).__name__}: {error}")
            unreadable += 1
            continue
        print(f"{path}: top cell {cell}, {time.perf_counter() - start:.2f} s")
        for rule, verdict, figure, text in results:
            print(f"  {rule:<7}{verdict:<6}{figure:>11}  {text}")
        broken += any(verdict != PASS for _, verdict, _, _ in results)

    print(f"rules: {len(files)} files, {broken} with a broken rule, {unreadable} that could not be checked")
    return 2 if unreadable else 1 if broken else 0


if __name__ == "__main__":
    status = main()
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(status)

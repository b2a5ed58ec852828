"""Layouts just inside and just past each of our own layout rules, written into a folder at test time."""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from jamlay import tech

LAYERS = dict(tech.LAYERS, TopMetal2=(134, 0), nSDblock=(7, 21))

# rule, metal, wide above, run above, least space and neighbour width (um), as the kit has them
SPACING = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22, 0.16),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24, 0.20),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24, 0.20),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24, 0.20),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24, 0.20),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60, 0.16),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60, 0.20),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60, 0.20),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60, 0.20),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60, 0.20),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 2.0),
]
STEP = 0.005


@dataclass
class Case:
    """One top cell; the rule it is about should give verdict and figure (um, gates, or None for none)."""

    name: str
    rule: str
    verdict: str
    figure: object = None
    shapes: list = field(default_factory=list)

    def add(self, layer, left, bottom, right, top):
        self.shapes.append((layer, (left, bottom, right, top), []))

    def ring(self, layer, outer, hole, gap=None):
        """The box outer without the box hole, and without the box gap if there is one."""
        self.shapes.append((layer, outer, [hole] + ([gap] if gap else [])))

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for layer, box, cuts in self.shapes:
            region = db.Region(db.DBox(*box).to_itype(layout.dbu))
            for cut in cuts:
                region -= db.Region(db.DBox(*cut).to_itype(layout.dbu))
            cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
        layout.write(str(path))


# LU.b: a tie 1 um wide and 10 um high at the origin, with N+ Activ to its right

def tie(case, left=0.0, bottom=0.0, right=1.0, top=10.0):
    case.add("Activ", left, bottom, right, top)
    case.add("pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)


def nplus(case, near, far, bottom=4.0, top=6.0):
    """N+ Activ from near to far um right of the tie's right edge."""
    case.add("Activ", 1.0 + near, bottom, 1.0 + far, top)


def latchup():
    cases = []
    for name, near, far, verdict in [
        ("lu_b_inside", 19.80, 19.95, "pass"),
        ("lu_b_at_limit", 19.85, 20.00, "pass"),
        ("lu_b_past", 19.90, 20.05, "FAIL"),
        ("lu_b_beyond", 20.05, 20.20, "FAIL"),
    ]:
        case = Case(name, "LU.b", verdict, far)
        tie(case)
        nplus(case, near, far)
        cases.append(case)

    # off a corner of the tie along a 3-4-5 triangle, so the distance is Euclidean
    for name, scale, verdict in [("lu_b_corner_inside", 0.9975, "pass"), ("lu_b_corner_past", 1.0025, "FAIL")]:
        case = Case(name, "LU.b", verdict, round(20.0 * scale, 3))
        tie(case)
        x, y = 1.0 + 12.0 * scale, 10.0 + 16.0 * scale
        case.add("Activ", x - 0.15, y - 0.15, x, y)
        cases.append(case)

    # two N+ areas past the limit by unequal amounts, in both orders
    for name, order in [("lu_b_two_near_first", (21.0, 23.0)), ("lu_b_two_far_first", (23.0, 21.0))]:
        case = Case(name, "LU.b", "FAIL", 23.0)
        tie(case)
        for far, bottom in zip(order, (1.0, 7.0)):
            nplus(case, far - 0.5, far, bottom, bottom + 1.0)
        cases.append(case)

    # Activ under nSD:block is neither N+ nor a tie
    case = Case("lu_b_nsd_block", "LU.b", "pass", 19.95)
    tie(case)
    nplus(case, 19.80, 19.95)
    case.add("Activ", 30.0, 4.0, 31.0, 6.0)
    case.add("nSDblock", 29.7, 3.7, 31.3, 6.3)
    cases.append(case)

    case = Case("lu_b_no_tie", "LU.b", "FAIL", None)
    nplus(case, 1.0, 2.0)
    cases.append(case)

    # N+ Activ inside NWell is a well tie, which LU.b leaves alone
    case = Case("lu_b_well_only", "LU.b", "pass", None)
    case.add("NWell", 0.0, 0.0, 5.0, 5.0)
    case.add("Activ", 1.0, 1.0, 4.0, 4.0)
    cases.append(case)
    return cases


def parallel(case, metal, width, run, space, neighbour, x=0.0, y=0.0):
    """A wide line 2 um longer than the run, and a narrow one beside it over exactly the run."""
    case.add(metal, x, y, x + run + 2.0, y + width)
    case.add(metal, x + 1.0, y + width + space, x + 1.0 + run, y + width + space + neighbour)


def spacing():
    cases = []
    for rule, metal, width, run, space, neighbour in SPACING:
        tag = rule.lower().replace(".", "_")
        wide, long = width + STEP, run + STEP
        for name, line, overlap, gap, verdict, figure in [
            (f"{tag}_past", wide, long, space - STEP, "FAIL", space - STEP),
            (f"{tag}_inside", wide, long, space + STEP, "pass", space + STEP),
            (f"{tag}_at_limit", wide, long, space, "pass", space),
            (f"{tag}_not_wide", width, long, space - STEP, "pass", None),
            (f"{tag}_short_run", wide, run, space - STEP, "pass", None),
        ]:
            case = Case(name, rule, verdict, round(figure, 3) if figure is not None else None)
            parallel(case, metal, line, overlap, gap, neighbour)
            cases.append(case)

    # two pairs too close by unequal amounts, in both orders along x and y
    for name, order in [("m1_e_two_closer_first", (0.200, 0.210)), ("m1_e_two_closer_last", (0.210, 0.200))]:
        case = Case(name, "M1.e", "FAIL", 0.200)
        for index, gap in enumerate(order):
            parallel(case, "Metal1", 0.5, 2.0, gap, 0.16, x=10.0 * index, y=5.0 * index)
        cases.append(case)
    return cases


# guard rings: a ptap ring is tie Activ under pSD, an ntap ring tie Activ in NWell

def nmos(case, x, y):
    case.add("Activ", x, y, x + 1.0, y + 2.0)
    case.add("GatPoly", x + 0.3, y - 0.2, x + 0.75, y + 2.2)


def pmos(case, x, y, well=True):
    case.add("Activ", x, y, x + 1.0, y + 2.0)
    case.add("pSD", x - 0.1, y - 0.1, x + 1.1, y + 2.1)
    case.add("GatPoly", x + 0.3, y - 0.2, x + 0.7, y + 2.2)
    if well:
        case.add("NWell", x - 0.62, y - 0.62, x + 1.62, y + 2.62)


HOLE = (-1.0, -1.0, 2.0, 3.0)


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def gap_in(outer, size):
    """A cut of the given height across the left side of a ring."""
    return (outer[0] - 0.1, 0.0, HOLE[0], size) if size else None


def ptap_ring(case, gap=0.0, psd_gap=0.0):
    outer = grown(HOLE, 0.78)
    case.ring("Activ", outer, HOLE, gap_in(outer, gap))
    case.ring("pSD", grown(outer, 0.03), grown(HOLE, -0.03), gap_in(outer, psd_gap))


def ntap_ring(case, gap=0.0, well_over_hole=True):
    outer = grown(HOLE, 1.0)
    case.ring("Activ", outer, HOLE, gap_in(outer, gap))
    well = grown(outer, 0.24)
    if well_over_hole:
        case.add("NWell", *well)
    else:
        case.ring("NWell", well, grown(HOLE, -0.24))


def guard_rings():
    cases = []
    case = Case("ring_nmos_closed", "ring", "pass", "1 gate")
    ptap_ring(case)
    nmos(case, 0.0, 0.0)
    cases.append(case)

    case = Case("ring_nmos_gap", "ring", "FAIL", "1 gate")
    ptap_ring(case, gap=STEP)
    nmos(case, 0.0, 0.0)
    cases.append(case)

    case = Case("ring_nmos_psd_gap", "ring", "FAIL", "1 gate")
    ptap_ring(case, psd_gap=STEP)
    nmos(case, 0.0, 0.0)
    cases.append(case)

    case = Case("ring_nmos_outside", "ring", "FAIL", "1 gate")
    ptap_ring(case)
    nmos(case, 6.0, 0.0)
    cases.append(case)

    # a tie beside the ntap ring keeps LU.b met
    case = Case("ring_nmos_in_ntap", "ring", "FAIL", "1 gate")
    ntap_ring(case, well_over_hole=False)
    nmos(case, 0.0, 0.0)
    tie(case, 6.0, -1.0, 7.0, 3.0)
    cases.append(case)

    case = Case("ring_pmos_closed", "ring", "pass", "1 gate")
    ntap_ring(case)
    pmos(case, 0.0, 0.0, well=False)
    cases.append(case)

    case = Case("ring_pmos_gap", "ring", "FAIL", "1 gate")
    ntap_ring(case, gap=STEP)
    pmos(case, 0.0, 0.0, well=False)
    cases.append(case)

    case = Case("ring_pmos_in_ptap", "ring", "FAIL", "1 gate")
    ptap_ring(case)
    pmos(case, 0.0, 0.0)
    cases.append(case)

    # the ring's NWell leaves the hole open, and the PMOS sits in a well of its own there
    case = Case("ring_pmos_other_well", "ring", "FAIL", "1 gate")
    ntap_ring(case, well_over_hole=False)
    pmos(case, 0.0, 0.0)
    cases.append(case)

    case = Case("ring_two_outside", "ring", "FAIL", "3 gates")
    ptap_ring(case)
    nmos(case, 0.0, 0.0)
    nmos(case, 6.0, 0.0)
    nmos(case, 9.0, 0.0)
    cases.append(case)
    return cases


def every():
    return latchup() + spacing() + guard_rings()


def together(name, verdict, *parts):
    """Several cases side by side in one cell, 100 um apart, for a tool that reports per rule only."""
    case = Case(name, " ".join(part.rule for part in parts), verdict)
    for index, part in enumerate(parts):
        def shift(box, by=100.0 * index):
            return (box[0] + by, box[1], box[2] + by, box[3])
        case.shapes += [(layer, shift(box), [shift(cut) for cut in cuts]) for layer, box, cuts in part.shapes]
    return case


def kit():
    """The LU.b and M1.e cases on which the kit's own deck is run as well.

    The kit's LU.b flags N+ Activ only when none of it lies within 20 um of a tie, so its just-past
    case has all of its N+ Activ beyond 20.05 um. lu_b_past, whose N+ Activ starts at 19.9 um, is
    the case where the two must differ.
    """
    named = {case.name: case for case in every()}
    return [together("kit_past", "FAIL", named["lu_b_beyond"], named["m1_e_past"]),
            together("kit_inside", "pass", named["lu_b_inside"], named["m1_e_inside"]),
            named["lu_b_past"]]


def write(folder, cases=None):
    """Write every case, or the ones given, to folder/NAME.gds and return them."""
    cases = every() if cases is None else cases
    for case in cases:
        case.write(f"{folder}/{case.name}.gds")
    return cases


if __name__ == "__main__":
    for case in write(sys.argv[1] if len(sys.argv) > 1 else "."):
        print(case.name)

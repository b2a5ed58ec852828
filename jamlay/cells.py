"""The library's reference instances, signed off alone, and primitives made from a case file."""

import tomllib

from .primitives.capacitor import CmimArray
from .primitives.diffpair import DiffPair
from .primitives.group import Group
from .primitives.guardring import GuardRing, RingedTransistor
from .primitives.mirror import Mirror
from .primitives.resistor import Serpentine
from .primitives.sweep import Sweep
from .sizes import SizeError

# finger width, length, fingers, units and style of the pairs in the size sweep
PAIR_SWEEP = tuple(
    DiffPair(f"pair_sweep_{index}", device, w=w, l=l, fingers=fingers, units=units, style=style)
    for index, (device, w, l, fingers, units, style) in enumerate([
        ("sg13_hv_nmos", 0.3, 0.45, 2, 2, "cc"),
        ("sg13_hv_nmos", 1.0, 0.5, 2, 1, "id"),
        ("sg13_hv_nmos", 2.0, 1.0, 4, 2, "cc"),
        ("sg13_hv_nmos", 5.0, 2.0, 2, 3, "id"),
        ("sg13_hv_nmos", 10.0, 0.45, 6, 2, "cc"),
        ("sg13_hv_nmos", 0.5, 5.0, 2, 4, "cc"),
        ("sg13_hv_pmos", 0.3, 0.4, 2, 2, "cc"),
        ("sg13_hv_pmos", 1.0, 0.4, 4, 1, "id"),
        ("sg13_hv_pmos", 2.5, 1.0, 2, 2, "id"),
        ("sg13_hv_pmos", 5.0, 0.5, 8, 2, "cc"),
        ("sg13_hv_pmos", 10.0, 2.0, 2, 1, "id"),
        ("sg13_hv_pmos", 0.8, 5.0, 2, 4, "cc"),
    ]))

# finger width and length of the ringed transistors in the size sweep
RING_SWEEP = tuple(
    RingedTransistor(f"ring_sweep_{index}", kind, w=w, l=l)
    for index, (kind, w, l) in enumerate([
        ("ptap", 0.3, 0.45), ("ptap", 1.0, 1.0), ("ptap", 5.0, 0.45), ("ptap", 10.0, 2.0),
        ("ptap", 20.0, 0.5), ("ptap", 2.0, 10.0),
        ("ntap", 0.3, 0.4), ("ntap", 1.0, 1.0), ("ntap", 5.0, 0.4), ("ntap", 10.0, 2.0),
        ("ntap", 20.0, 0.5), ("ntap", 2.0, 10.0),
    ]))

# unit side, rows and columns of the MIM arrays in the size sweep
CMIM_SWEEP = tuple(
    CmimArray(f"cmim_sweep_{index}", side=side, rows=rows, columns=columns)
    for index, (side, rows, columns) in enumerate([
        (1.145, 1, 1), (1.145, 2, 3), (1.5, 1, 5), (2.0, 3, 1), (3.0, 3, 3), (4.0, 2, 4),
        (5.0, 1, 1), (7.5, 2, 2), (10.0, 1, 3), (15.0, 2, 1), (25.0, 1, 1), (40.0, 1, 2), (75.0, 1, 1),
    ]))

# unit side, rows and columns of the MIM arrays without dummies; member 10 is C_filt's form
CMIM_PLAIN_SWEEP = tuple(
    CmimArray(f"cmim_plain_sweep_{index}", side=side, rows=rows, columns=columns, dummies=False)
    for index, (side, rows, columns) in enumerate([
        (1.145, 1, 1), (1.145, 2, 3), (1.5, 1, 5), (2.0, 3, 1), (3.0, 3, 3), (4.0, 2, 4),
        (5.0, 1, 1), (7.5, 2, 2), (10.0, 1, 3), (15.0, 2, 1), (25.0, 4, 5), (40.0, 1, 2), (75.0, 1, 1),
    ]))

# device, finger width, length, fingers and ratio of the mirrors in the size sweep
MIRROR_SWEEP = tuple(
    Mirror(f"mirror_sweep_{index}", device, w=w, l=l, fingers=fingers, ratio=ratio)
    for index, (device, w, l, fingers, ratio) in enumerate([
        ("sg13_hv_nmos", 0.3, 0.45, 1, 1),
        ("sg13_hv_nmos", 1.0, 1.0, 2, 2),
        ("sg13_hv_nmos", 2.0, 2.0, 3, 3),
        ("sg13_hv_nmos", 0.5, 5.0, 2, 4),
        ("sg13_hv_nmos", 5.0, 0.5, 4, 5),
        ("sg13_hv_nmos", 1.0, 1.0, 8, 8),
        ("sg13_hv_nmos", 0.3, 0.45, 1, 16),
        ("sg13_hv_pmos", 0.3, 0.4, 1, 1),
        ("sg13_hv_pmos", 2.5, 1.0, 2, 2),
        ("sg13_hv_pmos", 1.0, 0.5, 5, 3),
        ("sg13_hv_pmos", 4.0, 2.0, 4, 4),
        ("sg13_hv_pmos", 0.8, 5.0, 1, 5),
        ("sg13_hv_pmos", 0.5, 0.4, 8, 8),
        ("sg13_hv_pmos", 1.0, 1.5, 2, 16),
    ]))

# The bias core's NMOS: a diode (A), a 1:4 copy with its source on rb (B), single copies (P, S)
# and a second row of four more (T)
CORE_NETS = {"A": ("nbg", "nbg", "vss"), "B": ("b2", "nbg", "rb"), "P": ("pcas", "nbg", "vss"),
             "S": ("vcp", "nbg", "vss"), "T": ("bt", "nbg", "vss")}

# device, finger width, length, fingers, rows and nets of the groups in the size sweep
GROUP_SWEEP = tuple(
    Group(f"group_sweep_{index}", device, w, l, fingers, rows, nets)
    for index, (device, w, l, fingers, rows, nets) in enumerate([
        ("sg13_hv_nmos", 0.3, 0.45, 1, ("S",), {"S": ("d", "g", "s")}),
        ("sg13_hv_nmos", 1.0, 1.235, 1, ("DABABD",), {"A": ("d1", "g", "s1"), "B": ("d2", "g", "s2")}),
        ("sg13_hv_nmos", 2.0, 1.0, 2, ("DBBABBD", "DCCD"),
         {"A": ("g", "g", "vss"), "B": ("b", "g", "vss"), "C": ("c", "g", "vss")}),
        ("sg13_hv_nmos", 0.5, 5.0, 3, ("DAD", "DBD", "DAD"), {"A": ("x", "g1", "vss"), "B": ("y", "g2", "x")}),
        ("sg13_hv_nmos", 4.0, 0.5, 4, ("N",), {"N": ("n", "n", "vss")}),
        ("sg13_hv_nmos", 1.0, 2.0, 8, ("DADBD",), {"A": ("a", "ga", "vss"), "B": ("b", "vss", "s")}),
        ("sg13_hv_nmos", 0.6, 0.455, 1, ("DBBBABBBBPSD", "DTTTTD"),
         {"A": ("b1", "nbg", "vss"), "B": ("b2", "nbg", "rb"), "P": ("pcas", "nbg", "vss"),
          "S": ("vcp", "nbg", "vss"), "T": ("bt", "nbg", "vss")}),
        ("sg13_hv_pmos", 0.3, 0.4, 1, ("P",), {"P": ("d", "g", "s")}),
        ("sg13_hv_pmos", 1.0, 0.405, 1, ("DABBAD",), {"A": ("d1", "g", "vdd"), "B": ("d2", "g", "vdd")}),
        ("sg13_hv_pmos", 2.0, 1.235, 1, ("DABABD",), {"A": ("d1", "vc", "p1"), "B": ("d2", "vc", "p2")}),
        ("sg13_hv_pmos", 5.0, 2.0, 2, ("DAVBND", "DRRRD"),
         {"A": ("a1", "pbg", "vdd"), "B": ("a2", "pbg", "vdd"), "R": ("ar", "pbg", "vdd"),
          "V": ("vcn", "pbg", "vdd"), "N": ("ncas", "pbg", "vdd")}),
        ("sg13_hv_pmos", 0.8, 5.0, 5, ("C",), {"C": ("c", "c", "vdd")}),
        ("sg13_hv_pmos", 1.5, 1.0, 7, ("DTBD", "DBTD"), {"T": ("sm", "vcl", "vdd"), "B": ("su", "vcl", "sm")}),
        ("sg13_hv_pmos", 3.0, 0.5, 6, ("DFDCD",), {"F": ("f", "g", "q"), "C": ("q", "q", "vdd")}),
        ("sg13_hv_pmos", 7.5, 0.5, 1, ("F",), {"F": ("vss", "vref_f", "sf")}),
        ("sg13_hv_pmos", 5.0, 0.4, 4, ("CC",), {"C": ("vss", "vcl", "in")}),
    ]))

# Units whose gate centre lies between grid points: one or three fingers at an odd multiple of 5 nm
ODD_LENGTH_SWEEP = (
    Mirror("odd_mirror_0", "sg13_hv_nmos", w=5.64, l=1.235, fingers=1, ratio=8),
    Mirror("odd_mirror_1", "sg13_hv_pmos", w=5.64, l=1.235, fingers=1, ratio=8),
    Mirror("odd_mirror_2", "sg13_hv_nmos", w=5.64, l=1.235, fingers=1, ratio=2),
    Mirror("odd_mirror_3", "sg13_hv_nmos", w=1.0, l=0.455, fingers=3, ratio=3),
    Mirror("odd_mirror_4", "sg13_hv_pmos", w=0.3, l=0.405, fingers=1, ratio=4),
    DiffPair("odd_pair_0", "sg13_hv_nmos", w=2.0, l=0.455, fingers=2, units=2, style="cc"),
    DiffPair("odd_pair_1", "sg13_hv_pmos", w=1.0, l=1.235, fingers=4, units=1, style="id"),
    RingedTransistor("odd_ring_0", "ptap", w=1.0, l=0.455),
    RingedTransistor("odd_ring_1", "ntap", w=5.64, l=1.235),
    Group("odd_group_0", "sg13_hv_nmos", 5.64, 1.235, 1, ("DBBABBD", "DTTD"),
          {"A": ("a", "a", "vss"), "B": ("b", "a", "rb"), "T": ("t", "a", "vss")}),
    Group("odd_group_1", "sg13_hv_pmos", 0.3, 0.405, 1, ("DABABD",), {"A": ("d1", "vc", "p1"), "B": ("d2", "vc", "p2")}),
    Group("odd_group_2", "sg13_hv_nmos", 1.0, 0.455, 1, ("S",), {"S": ("d", "g", "s")}),
)

# width, segments, length and taps of the rppd arrays in the size sweep
RPPD_SIZES = [
    (0.5, 1, 0.5, ()),
    (0.5, 16, 0.5, (8,)),
    (0.5, 3, 20.0, (1, 2)),
    (0.75, 10, 3.0, (5,)),
    (1.0, 1, 40.0, ()),
    (1.0, 2, 2.0, (1,)),
    (1.0, 8, 5.0, (2, 4, 6)),
    (2.0, 4, 0.5, ()),
    (2.0, 5, 12.0, (3,)),
    (2.0, 16, 1.0, (4, 8, 12)),
    (3.0, 2, 50.0, (1,)),
    (4.0, 1, 0.5, ()),
    (4.0, 6, 8.0, (3,)),
]


def rppd_sweep():
    """The sweep's arrays. Two are sized by a target, which reads the kit's models, so none is made at import."""
    given = [Serpentine(f"rppd_sweep_{index}", w=w, segments=segments, l=l, taps=taps)
             for index, (w, segments, l, taps) in enumerate(RPPD_SIZES)]
    count = len(given)
    return tuple(given) + (
        Serpentine(f"rppd_sweep_{count}", w=0.5, r=50000.0, taps=(5,)),
        Serpentine(f"rppd_sweep_{count + 1}", w=4.0, r=2000.0, segments=3),
    )


CELLS = {
    "diffpair_cc_n": lambda: DiffPair("diffpair_cc_n", "sg13_hv_nmos", w=4.0, l=1.0, fingers=2, units=4, style="cc"),
    "diffpair_id_p": lambda: DiffPair("diffpair_id_p", "sg13_hv_pmos", w=3.0, l=0.5, fingers=2, units=4, style="id"),
    "ring_ptap": lambda: RingedTransistor("ring_ptap", "ptap", w=1.0),
    "ring_ntap": lambda: RingedTransistor("ring_ntap", "ntap", w=1.0),
    "rppd_serp_10k": lambda: Serpentine("rppd_serp_10k", w=1.0, r=10000.0, segments=4, taps=(2,), tap_names=("m",)),
    "pair_sweep": lambda: Sweep("pair_sweep", PAIR_SWEEP),
    "ring_sweep": lambda: Sweep("ring_sweep", RING_SWEEP),
    "cmim_array_1p": lambda: CmimArray("cmim_array_1p", side=6.4, rows=4, columns=4),
    "cmim_sweep": lambda: Sweep("cmim_sweep", CMIM_SWEEP),
    "cmim_plain_1p": lambda: CmimArray("cmim_plain_1p", side=6.4, rows=4, columns=4, dummies=False),
    "cmim_plain_sweep": lambda: Sweep("cmim_plain_sweep", CMIM_PLAIN_SWEEP),
    "mirror_n_1to4": lambda: Mirror("mirror_n_1to4", "sg13_hv_nmos", w=4.0, l=2.0, fingers=2, ratio=4),
    "mirror_sweep": lambda: Sweep("mirror_sweep", MIRROR_SWEEP),
    "rppd_sweep": lambda: Sweep("rppd_sweep", rppd_sweep()),
    "odd_length_sweep": lambda: Sweep("odd_length_sweep", ODD_LENGTH_SWEEP),
    "group_core_n": lambda: Group("group_core_n", "sg13_hv_nmos", 5.0, 4.0, 2, ("DBBABBPSD", "DTTTTD"), CORE_NETS),
    "group_cascode_p": lambda: Group("group_cascode_p", "sg13_hv_pmos", 5.0, 0.5, 2, ("DABABABABD",),
                                     {"A": ("d1", "vcp", "p1"), "B": ("out", "vcp", "p2")}),
    "group_sweep": lambda: Sweep("group_sweep", GROUP_SWEEP),
}

PRIMITIVES = {"DiffPair": DiffPair, "GuardRing": GuardRing, "RingedTransistor": RingedTransistor,
              "CmimArray": CmimArray, "Mirror": Mirror, "Serpentine": Serpentine, "Group": Group}


class CaseError(ValueError):
    """A case file that can't be read as a primitive and its parameters."""


def from_case(path, entry=""):
    """The primitive that one [[case]] of a TOML case file describes, picked by name."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"case {path}: {error}") from error

    cases = data.get("case")
    if not isinstance(cases, list) or set(data) != {"case"}:
        raise CaseError(f"case {path}: the file must hold [[case]] tables and nothing else")
    if entry:
        cases = [case for case in cases if isinstance(case, dict) and case.get("name") == entry]
    if len(cases) != 1:
        raise CaseError(f"case {path}: {len(cases)} entries match {entry!r}, not one")
    case = cases[0]
    if not isinstance(case, dict) or set(case) - {"name", "primitive", "parameters", "expect"}:
        raise CaseError(f"case {path}: an entry needs name, primitive and parameters and nothing else but expect")
    kind = PRIMITIVES.get(case.get("primitive"))
    parameters = case.get("parameters")
    if kind is None or not isinstance(parameters, dict) or not isinstance(case.get("name"), str):
        raise CaseError(f"case {path}: entry {case.get('name')!r} has no known primitive or no parameters")

    # tuples for the ring boxes, which arrive as lists
    values = {key: tuple(value) if isinstance(value, list) else value for key, value in parameters.items()}
    try:
        return kind(case["name"], **values)
    except TypeError as error:
        raise CaseError(f"case {path}: entry {case['name']!r}: {error}") from error


__all__ = ["CELLS", "PRIMITIVES", "CaseError", "Serpentine", "SizeError", "Sweep", "from_case", "rppd_sweep"]

"""The library's reference instances, signed off alone, and primitives made from a case file."""

import tomllib

from .primitives.diffpair import DiffPair
from .primitives.guardring import GuardRing, RingedTransistor
from .sizes import SizeError

CELLS = {
    "diffpair_cc_n": lambda: DiffPair("diffpair_cc_n", "sg13_hv_nmos", w=4.0, l=1.0, fingers=2, units=4, style="cc"),
    "diffpair_id_p": lambda: DiffPair("diffpair_id_p", "sg13_hv_pmos", w=3.0, l=0.5, fingers=2, units=4, style="id"),
    "ring_ptap": lambda: RingedTransistor("ring_ptap", "ptap", w=1.0),
    "ring_ntap": lambda: RingedTransistor("ring_ntap", "ntap", w=1.0),
}

PRIMITIVES = {"DiffPair": DiffPair, "GuardRing": GuardRing, "RingedTransistor": RingedTransistor}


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


__all__ = ["CELLS", "PRIMITIVES", "CaseError", "SizeError", "from_case"]

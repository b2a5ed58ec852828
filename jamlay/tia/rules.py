"""How the cascode bias and the reference follow the signal path's sizes, so that every search point is a whole amplifier."""

import copy
import math

from .. import devices, sizes, tech
from ..primitives.mirror import Mirror
from ..sizes import SizeError
from .netlist import NMOS, PMOS, DesignError, pick

# Currents are counted in units of the tail mirror's reference current, which the bias core sets and
# no search variable changes; tail_reference_ua in [rules] is its value at tt. Each replica's
# coefficient is its hand-set width over what its rule gives alone. The drops across r_vcp and r_vcn
# stand for the saturation voltage of M1 and of M4 plus a margin, so each rule has a length per volt
# and the margin in volts, both fitted at the hand-set point from the drop that .op gives there.
REPLICAS = ("vcp_follower", "vcp_diode", "vcn_diode", "ref_diode")
DROPS = ("r_vcp", "r_vcn")
COEFFICIENTS = (*REPLICAS, *DROPS, "r_vcp_margin_v", "r_vcn_margin_v", "tail_reference_ua")
DEVICES = {"vcp_follower": PMOS, "vcp_diode": PMOS, "vcn_diode": NMOS, "ref_diode": NMOS}
LONGEST_FINGER = 10.0   # um, the widest finger that the kit's model file covers
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19   # V, kT/q at 27 C


class RuleError(DesignError):
    """A rule that gives a size the kit can't draw, or a device outside the table of its parameters."""


def width(design, block):
    """Total width of one unit kind: finger width times fingers times units."""
    w, fingers = pick(design, block, "w", "fingers")
    units = pick(design, block, "units")[0] if "units" in design[block] else 1
    return w * fingers * units


def currents(design):
    """The pair's current per side and the vcp follower's, both in tail reference units."""
    tail_w, tail_l, tail_fingers, ratio = pick(design, "tail", "w", "l", "fingers", "ratio")
    feed_w, feed_l, feed_fingers = pick(design, "vcp_feed", "w", "l", "fingers")
    side = ratio / 2
    follower = (feed_w * feed_fingers / feed_l) / (tail_w * tail_fingers / tail_l)
    return side, follower


def load_width(design):
    """Total width of M3 (the load mirror's reference side)."""
    w, l, fingers = pick(design, "load", "w", "l", "fingers")
    rows = Mirror("tia_load", NMOS, w=w, l=l, fingers=fingers, ratio=1).rows()
    return w * fingers * sum(row.count("R") for row in rows)


def saturation(current, device, w, l):
    """EKV saturation voltage 2 U_T sqrt(IC + 1/4) + 3 U_T of a device at tt (V), its IC from the
    device table's technology current at that length."""
    try:
        i0 = devices.lookup(device, "tt", l).i0
    except devices.DeviceError as error:
        raise RuleError(f"{device} at L = {l:g} um: {error}") from error
    inversion = current / (i0 * w / l)
    return THERMAL * (2 * math.sqrt(inversion + 0.25) + 3)


def coefficient(design, name):
    table = design.get("rules")
    if not isinstance(table, dict):
        raise DesignError("design: [rules] is missing")
    if name not in table:
        raise DesignError(f"design: [rules] lacks {name}")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or \
            (value <= 0 if not name.endswith("_margin_v") else abs(value) > 1):
        raise DesignError(f"design: [rules] {name} = {value!r} is out of its range")
    return float(value)


def saturations(design, reference_ua):
    """The saturation voltages of M1 and M4 (V) at tt."""
    side, _ = currents(design)
    current = side * reference_ua * 1e-6
    pair_l = pick(design, "pair", "l")[0]
    load_l = pick(design, "load", "l")[0]
    return (saturation(current, PMOS, width(design, "pair"), pair_l),
            saturation(current, NMOS, load_width(design), load_l))


def raw(design):
    """What each replica's rule gives with a coefficient of 1 (a total width in um), and its length."""
    side, follower = currents(design)
    pair_l, cascode_l, load_cascode_l, load_l = (pick(design, block, "l")[0] for block in
                                                 ("pair", "pair_cascode", "load_cascode", "load"))
    found = {
        "vcp_follower": width(design, "pair") * follower / side,
        "vcp_diode": width(design, "pair_cascode") * follower / side,
        "vcn_diode": width(design, "load_cascode") / side,
        "ref_diode": load_width(design) / side,
    }
    return found, {"vcp_follower": pair_l, "vcp_diode": cascode_l, "vcn_diode": load_cascode_l, "ref_diode": load_l}


def anchor(design, drop_vcp, drop_vcn, reference_ua):
    """The coefficients that make the rules give the design's own bias sizes, from the drops across
    r_vcp and r_vcn (V) and the tail reference current (uA) that .op gives at tt."""
    found, _ = raw(design)
    coefficients = {name: width(design, name) / found[name] for name in REPLICAS}
    _, follower = currents(design)
    pair, load = saturations(design, reference_ua)
    coefficients["r_vcp"] = pick(design, "r_vcp", "l")[0] * follower / drop_vcp
    coefficients["r_vcp_margin_v"] = drop_vcp - pair
    coefficients["r_vcn"] = pick(design, "r_vcn", "l")[0] / drop_vcn
    coefficients["r_vcn_margin_v"] = drop_vcn - load
    coefficients["tail_reference_ua"] = reference_ua
    return coefficients


def derive(design):
    """A copy of the design whose bias sizes follow its signal path by the rules of [rules]."""
    # The sizes that the rules replace are read all the same, so that a garbled file fails here as in the netlist.
    for name in DROPS:
        pick(design, name, "w", "segments", "l")
    for name in REPLICAS:
        pick(design, name, "w", "l", "fingers")
    values = {name: coefficient(design, name) for name in COEFFICIENTS}
    found, lengths = raw(design)
    _, follower = currents(design)
    pair, load = saturations(design, values["tail_reference_ua"])
    result = copy.deepcopy(design)

    targets = {
        "r_vcp": values["r_vcp"] * (pair + values["r_vcp_margin_v"]) / follower,
        "r_vcn": values["r_vcn"] * (load + values["r_vcn_margin_v"]),
    }
    for name, target in targets.items():
        length = round(tech.snap(target), 3)
        try:
            sizes.rppd_length(length)
        except SizeError as error:
            raise RuleError(f"{name}: the rule gives segments of {target:.4f} um ({error})") from error
        result[name]["l"] = length

    for name in REPLICAS:
        target = values[name] * found[name]
        fingers = max(1, math.ceil(target / LONGEST_FINGER - 1e-9))
        finger = round(round(target / fingers / tech.FINGER_GRID) * tech.FINGER_GRID, 3)
        try:
            sizes.transistor(DEVICES[name], finger, lengths[name], fingers)
        except SizeError as error:
            raise RuleError(f"{name}: the rule gives {target:.4f} um, which the kit can't draw ({error})") from error
        result[name].update(w=finger, l=lengths[name], fingers=fingers)
    return result

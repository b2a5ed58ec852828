"""Input offset of a differential pair, ratio error of a current mirror and matching of a group's kinds from the kit's own mismatch parameters (Pelgrom)."""

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .ngspice import NUMBER, printed
from .ngspice import run as run_ngspice

PARAMETERS = ("delvto", "factuo", "dw", "dl")
DEVICES = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
VALUES_FILE = "sg13g2_moshv_mismatch.lib"
MODELS_FILE = "sg13g2_moshv_mod_mismatch.lib"

# How each parameter enters an instance in the kit's subcircuit. The hand model below rests on
# exactly these forms (area scaling for delvto and factuo, absolute sigma for w and l), so a kit
# that writes them differently is refused rather than read with the wrong scaling.
FORMS = {
    "delvto": r"delvto\s*=\s*'agauss\(\s*0\s*,\s*sg13g2_hv_{kind}_delvto_mm\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)",
    "factuo": r"factuo\s*=\s*'agauss\(\s*1\s*,\s*sg13g2_hv_{kind}_factuo_mm\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)",
    "dw": r"\bw\s*=\s*'agauss\(\s*w\s*,\s*sg13g2_hv_{kind}_dw_mm\s*,",
    "dl": r"\bl\s*=\s*'agauss\(\s*l\s*,\s*sg13g2_hv_{kind}_dl_mm\s*,",
}



class MismatchError(ValueError):
    """The kit's mismatch files are missing, or say something that the hand model can't read."""


@dataclass(frozen=True)
class Mismatch:
    """One device's parameters as the kit gives them, each a 1-sigma figure for one instance."""

    device: str
    delvto: float  # V um, threshold of a 1 um2 instance
    factuo: float  # um, relative mobility of a 1 um2 instance
    dw: float      # m, absolute, on the instance's total width
    dl: float      # m, absolute


@dataclass(frozen=True)
class Spread:
    """A 1-sigma figure by the parameter that causes it, combined as independent terms."""

    threshold: float
    mobility: float
    width: float
    length: float

    @property
    def sigma(self):
        return math.hypot(self.threshold, self.mobility, self.width, self.length)


class Offset(Spread):
    """1-sigma input offset of a pair, in V."""


class RatioError(Spread):
    """1-sigma error of a mirror's current ratio, as a fraction of the ratio."""


def kit_models(kit="ihp-sg13g2"):
    try:
        return ngspice.kit_models(kit)
    except ngspice.NgspiceError as error:
        raise MismatchError(str(error)) from error


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"can't read {path}: {error}") from error


def read_mismatch(device, folder=None):
    """The kit's mismatch parameters of sg13_hv_nmos or sg13_hv_pmos, after checking how they enter an instance."""
    if device not in DEVICES:
        raise MismatchError(f"{device!r} is not one of {', '.join(DEVICES)}")
    kind = DEVICES[device]
    folder = Path(folder) if folder else kit_models()

    # values
    values_path = folder / VALUES_FILE
    text = _text(values_path)
    found = {}
    for name in PARAMETERS:
        key = f"sg13g2_hv_{kind}_{name}_mm"
        lines = re.findall(rf"(?im)^\s*\.param\s+{key}\s*=\s*(\S+)\s*$", text)
        if len(lines) != 1:
            raise MismatchError(f"{values_path}: {key} is set {len(lines)} times, not once")
        if not re.fullmatch(NUMBER, lines[0]):
            raise MismatchError(f"{values_path}: {key} = {lines[0]!r} is not a number")
        value = float(lines[0])
        if not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{values_path}: {key} = {lines[0]} is not a positive sigma")
        found[name] = value

    # forms in the subcircuit
    models_path = folder / MODELS_FILE
    body = re.search(rf"(?ims)^\.subckt\s+{device}\b(.*?)^\.ends\b", _text(models_path))
    if not body:
        raise MismatchError(f"{models_path}: no subcircuit {device}")
    cards = len(re.findall(rf"(?im)^\s*N{device}\b", body[1]))
    if cards == 0:
        raise MismatchError(f"{models_path}: subcircuit {device} holds no device card")
    for name, form in FORMS.items():
        uses = len(re.findall(form.format(kind=kind), body[1], re.I))
        if uses != cards:
            raise MismatchError(f"{models_path}: {name} enters {uses} of the {cards} cards of {device} in the expected form")
    return Mismatch(device, **found)


def pair_offset(mismatch, width, length, units, gm_over_id, length_slope=None):
    """1-sigma offset of a pair with `units` instances of width x length (um) per side.

    gm_over_id is in 1/V. length_slope is dVGS/dL at constant current in V/m; without it only
    the current factor 1/L is counted, which leaves out the threshold's roll-off with length.
    """
    if min(width, length, gm_over_id) <= 0 or units < 1:
        raise ValueError("width, length, gm_over_id and units must be positive")
    area = width * length  # um2, as the kit's m*l*w*1e12 with m = 1
    # A side averages its units, and the pair is the difference of two sides.
    pair = math.sqrt(2 / units)
    slope = length_slope if length_slope is not None else 1 / (gm_over_id * length * 1e-6)
    return Offset(
        threshold=mismatch.delvto / math.sqrt(area) * pair,
        mobility=mismatch.factuo / math.sqrt(area) / gm_over_id * pair,
        width=mismatch.dw / (width * 1e-6) / gm_over_id * pair,
        length=abs(slope) * mismatch.dl * pair,
    )


def mirror_error(mismatch, width, length, references, outputs, gm_over_id, length_slope=None):
    """1-sigma ratio error of a mirror of `references` and `outputs` instances of width x length (um).

    Both drains sit at the same voltage, so each side's current is the mean of its own instances'
    and the ratio error is their difference. Every term therefore goes with 1/references + 1/outputs,
    which for the area terms is 1/A_ref + 1/A_out counted in instance areas. gm_over_id and
    length_slope as for pair_offset, here at the diode's own VGS.
    """
    if min(width, length, gm_over_id) <= 0 or min(references, outputs) < 1:
        raise ValueError("width, length, gm_over_id, references and outputs must be positive")
    area = width * length
    share = math.sqrt(1 / references + 1 / outputs)
    slope = length_slope if length_slope is not None else 1 / (gm_over_id * length * 1e-6)
    return RatioError(
        threshold=gm_over_id * mismatch.delvto / math.sqrt(area) * share,
        mobility=mismatch.factuo / math.sqrt(area) * share,
        width=mismatch.dw / (width * 1e-6) * share,
        length=gm_over_id * abs(slope) * mismatch.dl * share,
    )


def band_edge(values):
    """The larger end of mean +- 3 sigma in size, which a row with min = -L and max = +L holds to L."""
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def allowance(samples, coverage=0.99):
    """k such that |mean| + 3 s of `samples` normal draws stays under k sigma with this probability."""
    from scipy import integrate, optimize, stats

    spread = stats.chi(samples - 1, scale=1 / math.sqrt(samples - 1))

    def inside(k):
        # s and the mean are independent, and |mean| is half-normal with sigma / sqrt(samples)
        def given(s):
            return math.erf((k - 3 * s) * math.sqrt(samples / 2)) * spread.pdf(s)

        return integrate.quad(given, 0, k / 3, limit=200)[0] - coverage

    return optimize.brentq(inside, 3.0, 10.0, xtol=1e-6)


def offset_limit(offsets, samples=40, coverage=0.99):
    """Limit for the row's 3sigma band, from the largest of the given hand figures."""
    return allowance(samples, coverage) * max(offset.sigma for offset in offsets)


# Nominal operating point of one unit

def gm_and_length_slope(log, what, current, step, folder):
    """gm/ID (1/V) and dVGS/dL (V/m) from the printed gm and the currents at l, l - step and l + step."""
    gm, reference = printed(log, "gm"), printed(log, "idref")
    shorter, longer = printed(log, "idshort"), printed(log, "idlong")
    if not (gm > 0 and reference > 0):
        raise RuntimeError(f"{what} carries no current or has no gm in {folder}")
    if abs(reference - current) > 1e-3 * current:
        raise RuntimeError(f"{what} carries {reference:g} A, not {current:g} A")
    return gm / reference, (shorter - longer) / (2 * step * 1e-6) / gm


def unit_point(device, width, length, fingers, current, gate, drain, bulk, folder, step=5e-3):
    """gm/ID (1/V) and dVGS/dL (V/m) of one instance at the kit's typical corner and 27 C.

    The gate, drain and bulk are held at the given voltages and `current` (A) is forced into
    the source, as in the pair's testbench. Units at l - step and l + step (um) sit at the same
    source voltage, so the change in their currents over gm gives the length slope.
    """
    models = kit_models()
    size = f"w={width:g}u ng={fingers}"
    source = "sref 0" if DEVICES[device] == "nmos" else "0 sref"
    deck = f"""* unit operating point
.lib {models}/cornerMOShv.lib mos_tt
.temp 27
vg g 0 {gate}
vb b 0 {bulk}
xref dref g sref b {device} {size} l={length:g}u
vdref dref 0 {drain}
iref {source} {current}
es s 0 sref 0 1
xshort dshort g s b {device} {size} l={length - step:g}u
vdshort dshort 0 {drain}
xlong dlong g s b {device} {size} l={length + step:g}u
vdlong dlong 0 {drain}
.control
op
let gm = @n.xref.n{device}[gm]
let idref = abs(i(vdref))
let idshort = abs(i(vdshort))
let idlong = abs(i(vdlong))
print gm idref idshort idlong
.endc
.end
"""
    return gm_and_length_slope(run_ngspice(deck, folder), f"unit {device}", current, step, folder)


def diode_point(device, width, length, fingers, current, folder, step=5e-3):
    """gm/ID (1/V) and dVGS/dL (V/m) of one diode-connected instance, source on the bulk, at tt and 27 C.

    `current` (A) is forced into the diode's drain. Units at l - step and l + step (um) share its
    gate, and their drains follow it through controlled sources, so they sit at the same VGS and VDS.
    """
    if device not in DEVICES:
        raise MismatchError(f"{device!r} is not one of {', '.join(DEVICES)}")
    models = kit_models()
    size = f"w={width:g}u ng={fingers}"
    if DEVICES[device] == "nmos":
        rail, bias = "0", f"iref 0 g {current}"
    else:
        rail, bias = "b", f"vb b 0 3.3\niref g 0 {current}"
    deck = f"""* diode operating point
.lib {models}/cornerMOShv.lib mos_tt
.temp 27
{bias}
xref g g {rail} {rail} {device} {size} l={length:g}u
eshort dshort 0 g 0 1
xshort dshort g {rail} {rail} {device} {size} l={length - step:g}u
elong dlong 0 g 0 1
xlong dlong g {rail} {rail} {device} {size} l={length + step:g}u
.control
op
let gm = @n.xref.n{device}[gm]
let idref = abs(@n.xref.n{device}[ids])
let idshort = abs(i(eshort))
let idlong = abs(i(elong))
print gm idref idshort idlong
.endc
.end
"""
    return gm_and_length_slope(run_ngspice(deck, folder), f"diode {device}", current, step, folder)


# Reference pairs at their testbench bias
BIAS = {
    "diffpair_cc_n": {"side": 0.3e-3, "gate": 1.5, "drain": 3.3 - 1.0, "bulk": 0.0},
    "diffpair_id_p": {"side": 0.1e-3, "gate": 1.2, "drain": 1.0, "bulk": 3.3},
}


def reference(name, folder, split=False):
    """Hand offset of a reference pair at its testbench bias, for the schematic's instances or,
    with split, for one instance a finger as Magic extracts them."""
    from . import cells

    pair = cells.CELLS[name]()
    bias = BIAS[name]
    units, fingers = pair.units, pair.fingers
    width = pair.w * fingers
    if split:
        units, fingers, width = units * fingers, 1, pair.w
    gm_over_id, slope = unit_point(pair.device, width, pair.l, fingers, bias["side"] / units,
                                   bias["gate"], bias["drain"], bias["bulk"], folder)
    offset = pair_offset(read_mismatch(pair.device), width, pair.l, units, gm_over_id, slope)
    return offset, gm_over_id, slope


# Reference mirrors at their testbench bias, the current forced into dref
MIRROR_BIAS = {"mirror_n_1to4": 20e-6}


def mirror_reference(name, folder, split=False):
    """Hand ratio error of a reference mirror at its testbench bias, for the schematic's instances
    or, with split, for one instance a finger as Magic extracts them."""
    from . import cells

    mirror = cells.CELLS[name]()
    rows = "".join(mirror.rows())
    references, outputs = rows.count("R"), rows.count("O")
    fingers, width = mirror.fingers, mirror.w * mirror.fingers
    if split:
        references, outputs, fingers, width = references * fingers, outputs * fingers, 1, mirror.w
    gm_over_id, slope = diode_point(mirror.device, width, mirror.l, fingers, MIRROR_BIAS[name] / references, folder)
    error = mirror_error(read_mismatch(mirror.device), width, mirror.l, references, outputs, gm_over_id, slope)
    return error, gm_over_id, slope


# Reference groups at their testbench bias. A group with a current compares its two kinds as a
# mirror, the first a diode taking the current at its drain. A group with a side current, gate,
# drain and bulk compares them as a pair, the current forced into each kind's source.
GROUP_BIAS = {
    "group_core_n": {"kinds": ("A", "B"), "current": 18e-6},
    "group_cascode_p": {"kinds": ("A", "B"), "side": 0.1e-3, "gate": 1.2, "drain": 1.0, "bulk": 3.3},
}


def group_reference(name, folder, split=False):
    """Hand matching of a reference group's two kinds at its testbench bias: a RatioError for a
    mirror, an Offset for a pair. With split, one instance a finger as Magic extracts them."""
    from . import cells

    group = cells.CELLS[name]()
    bias = GROUP_BIAS[name]
    first, second = (group.units(kind) for kind in bias["kinds"])
    fingers, width = group.fingers, group.w * group.fingers
    if split:
        first, second, fingers, width = first * fingers, second * fingers, 1, group.w
    mismatch = read_mismatch(group.device)
    if "side" in bias:
        if first != second:
            raise ValueError(f"{name}: kinds {' and '.join(bias['kinds'])} have {first} and {second} instances, "
                             "and a pair needs as many on each side")
        gm_over_id, slope = unit_point(group.device, width, group.l, fingers, bias["side"] / first,
                                       bias["gate"], bias["drain"], bias["bulk"], folder)
        return pair_offset(mismatch, width, group.l, first, gm_over_id, slope), gm_over_id, slope
    gm_over_id, slope = diode_point(group.device, width, group.l, fingers, bias["current"] / first, folder)
    return mirror_error(mismatch, width, group.l, first, second, gm_over_id, slope), gm_over_id, slope


def ratio_limits(errors, samples=40, coverage=0.99):
    """Limits in percent of the mismatch row (k sigma) and of the nominal row ((k - 3) sigma), from the largest hand figure."""
    k = allowance(samples, coverage)
    sigma = 100 * max(error.sigma for error in errors)
    return k * sigma, (k - 3) * sigma


def main():
    import tempfile

    with tempfile.TemporaryDirectory() as scratch:
        for name in BIAS:
            figures = []
            for split in (False, True):
                offset, gm_over_id, slope = reference(name, Path(scratch) / f"{name}_{split}", split)
                figures.append(offset)
                terms = ", ".join(f"{part} {getattr(offset, part) * 1e3:.3f}" for part in ("threshold", "mobility", "width", "length"))
                print(f"{name} {'extracted' if split else 'schematic'}: gm/ID {gm_over_id:.3f} /V, "
                      f"dVGS/dL {slope * 1e-6:.4f} mV/nm; sigma {offset.sigma * 1e3:.3f} mV ({terms} mV)")
            print(f"{name}: limit {offset_limit(figures) * 1e3:.2f} mV (k = {allowance(40):.3f} for 40 samples at 99%)")
        for name in MIRROR_BIAS:
            errors = []
            for split in (False, True):
                error, gm_over_id, slope = mirror_reference(name, Path(scratch) / f"{name}_{split}", split)
                errors.append(error)
                terms = ", ".join(f"{part} {getattr(error, part) * 100:.3f}" for part in ("threshold", "mobility", "width", "length"))
                print(f"{name} {'extracted' if split else 'schematic'}: gm/ID {gm_over_id:.3f} /V, "
                      f"dVGS/dL {slope * 1e-6:.4f} mV/nm; sigma {error.sigma * 100:.3f} % ({terms} %)")
            spread, nominal = ratio_limits(errors)
            print(f"{name}: mismatch limit {spread:.2f} %, nominal limit {nominal:.2f} %")
        for name in GROUP_BIAS:
            figures = []
            for split in (False, True):
                figure, gm_over_id, slope = group_reference(name, Path(scratch) / f"{name}_{split}", split)
                figures.append(figure)
                scale, unit = (1e3, "mV") if isinstance(figure, Offset) else (100, "%")
                terms = ", ".join(f"{part} {getattr(figure, part) * scale:.3f}" for part in ("threshold", "mobility", "width", "length"))
                print(f"{name} {'extracted' if split else 'schematic'}: gm/ID {gm_over_id:.3f} /V, "
                      f"dVGS/dL {slope * 1e-6:.4f} mV/nm; sigma {figure.sigma * scale:.3f} {unit} ({terms} {unit})")
            if isinstance(figures[0], Offset):
                print(f"{name}: limit {offset_limit(figures) * 1e3:.2f} mV")
            else:
                spread, nominal = ratio_limits(figures)
                print(f"{name}: mismatch limit {spread:.2f} %, nominal limit {nominal:.2f} %")


if __name__ == "__main__":
    main()

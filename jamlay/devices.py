"""Hand-model parameters of sg13_hv_nmos and sg13_hv_pmos (n, I0, VT, IC_CRIT) from ngspice sweeps of single devices."""

import argparse
import csv
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import ngspice
from .noise import kelvin, thermal_voltage

ROOT = ngspice.ROOT
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS = {"sg13_hv_nmos": (0.45, 0.5, 1.0, 2.0, 5.0), "sg13_hv_pmos": (0.4, 0.5, 1.0, 2.0, 5.0)}  # um
WIDTH = 10.0  # um, one finger
VDS = 1.5     # V, |VDS|, bulk on source
TABLE = ROOT / "data" / "devices.csv"
CURVES = ROOT / "data" / "device_curves.csv"
FOLDER = ROOT / "build" / "devices"
CORNERS = ("tt", "slow", "fast")

# sweep of |VGS| in V
START, STOP, STEP = 0.0, 3.3, 0.002
COARSE = 0.05

# extraction
FIT_RANGE = (0.1, 100.0)   # IC
PLATEAU = 0.03             # the largest IC at which the peak of gm/ID counts as weak inversion
POINTS_PER_DECADE = 5      # measured points, at least
SAMPLES_PER_DECADE = 20    # of the fit, on a log grid of IC
NO_SATURATION = 1e6        # a fitted IC_CRIT above this is written as inf
VEFF_AT_ONE = 2 * math.log(math.e - 1)  # VEFF / (n U_T) at IC = 1

COLUMNS = ("device", "corner", "temp", "length", "width", "vds", "n", "i0", "vt", "ic_crit", "residual")
CURVE_COLUMNS = ("device", "corner", "length", "vgs", "id", "gm", "gds", "cgg")


class DeviceError(ValueError):
    """A sweep, curve or table that can't give the device parameters."""


def _positive_inversion(ic):
    if not (isinstance(ic, (int, float)) and math.isfinite(ic) and ic > 0):
        raise DeviceError(f"IC must be a positive number, not {ic!r}")


@dataclass(frozen=True)
class Parameters:
    """The hand model of one device at one corner and length, in the textbook excerpt's terms.

    IC = I_D / (I0 W/L), gm/I_D = 1 / (n U_T (sqrt(IC (1 + IC/IC_CRIT) + 0.25) + 0.5)) and
    VGS - VT = 2 n U_T ln(exp(sqrt(IC)) - 1). Voltages and currents are magnitudes for both devices.
    """

    device: str
    corner: str
    temp: float     # C
    length: float   # um
    width: float    # um
    vds: float      # V, magnitude
    n: float
    i0: float       # A, technology current
    vt: float       # V, magnitude
    ic_crit: float  # inf where the fit saw no velocity saturation
    residual: float  # rms relative error of the fitted gm/ID over the fitted range

    def _size(self, width, length):
        if not (width > 0 and length > 0):
            raise DeviceError(f"width and length must be positive, not {width!r} and {length!r}")
        return self.i0 * width / length

    def inversion(self, current, width, length):
        """IC of a W/L (um) device carrying |current| (A)."""
        return abs(current) / self._size(width, length)

    def current(self, ic, width, length):
        """|I_D| in A of a W/L (um) device at inversion coefficient `ic`."""
        return ic * self._size(width, length)

    def gm_over_id(self, ic):
        """gm/I_D in 1/V at `ic`, velocity saturation included."""
        _positive_inversion(ic)
        ut = thermal_voltage(kelvin(self.temp))
        return 1 / (self.n * ut * (math.sqrt(ic * (1 + ic / self.ic_crit) + 0.25) + 0.5))

    def gate_voltage(self, ic):
        """|VGS| in V at `ic`, from VEFF = 2 n U_T ln(exp(sqrt(IC)) - 1), which leaves out velocity saturation."""
        _positive_inversion(ic)
        ut = thermal_voltage(kelvin(self.temp))
        return self.vt + 2 * self.n * ut * math.log(math.expm1(math.sqrt(ic)))


@dataclass(frozen=True)
class Instance:
    """One device of a sweep: W and L in um, |VDS| in V."""

    device: str
    width: float
    length: float
    vds: float = VDS


@dataclass
class Curve:
    """One device swept over |VGS| at one corner: magnitudes in V, A, S and F."""

    device: str
    corner: str
    temp: float
    width: float
    length: float
    vds: float
    vgs: np.ndarray
    current: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    cgg: np.ndarray
    vdss: np.ndarray    # the kit's saturation voltage
    vth: np.ndarray     # the kit's threshold


def instances(lengths=None, width=WIDTH):
    lengths = LENGTHS if lengths is None else lengths
    return [Instance(device, width, length) for device in DEVICES for length in lengths[device]]


# Sweep

def batch(devices):
    """One dc sweep of every instance in parallel. NMOS gates follow vgate and PMOS gates its negative,
    and each drain has its own source, so every vector is a magnitude with the sweep as |VGS|."""
    if not devices:
        raise DeviceError("no instance to sweep")
    # The drain currents are branch currents, which the solver holds only to reltol and abstol, so
    # both are tightened to keep leakage-level currents to a few fA and each device independent of
    # the others in the deck.
    lines = [".options reltol=1e-6 abstol=1e-15", "vgate gate 0 0", "egate pgate 0 gate 0 -1"]
    saves = ["save all"]
    vectors = {}
    for index, instance in enumerate(devices):
        if instance.device not in DEVICES:
            raise DeviceError(f"{instance.device!r} is not one of {', '.join(DEVICES)}")
        if not (instance.width > 0 and instance.length > 0 and instance.vds > 0):
            raise DeviceError(f"{instance} needs a positive width, length and vds")
        nmos = instance.device == "sg13_hv_nmos"
        lines.append(f"vd{index} d{index} 0 {instance.vds if nmos else -instance.vds:g}")
        lines.append(f"x{index} d{index} {'gate' if nmos else 'pgate'} 0 0 {instance.device} "
                     f"w={instance.width:g}u l={instance.length:g}u ng=1")
        inner = f"@n.x{index}.n{instance.device}"
        vectors[f"id_{index}"] = f"{'-' if nmos else ''}i(vd{index})"
        for quantity in ("gm", "gds", "cgg", "vdss", "vth"):
            saves.append(f"save {inner}[{quantity}]")
            vectors[f"{quantity}_{index}"] = f"{inner}[{quantity}]"
    analysis = "\n".join([*saves, f"dc vgate {START:g} {STOP:g} {STEP:g}"])
    return ngspice.Batch("single-device sweep", "\n".join(lines), analysis, {}, [{}], vectors=vectors)


def measure(corners=CORNERS, folder=FOLDER, jobs=1, devices=None):
    """Curves of every instance at every corner, one deck per corner, at most `jobs` decks at a time."""
    if not 1 <= jobs <= 3:
        raise DeviceError(f"jobs must be 1, 2 or 3, not {jobs}")
    devices = instances() if devices is None else list(devices)
    known = ngspice.corners()
    unknown = [name for name in corners if name not in known]
    if unknown or not corners:
        raise DeviceError(f"unknown corner {', '.join(unknown) or '(none given)'}; the corners are {', '.join(known)}")
    chosen = [known[name] for name in corners]
    results = ngspice.run_corners(batch(devices), chosen, folder, jobs=jobs)
    grid = np.arange(round((STOP - START) / STEP) + 1) * STEP + START
    curves = []
    for corner in chosen:
        result, = results[corner.name]
        vectors = {name: np.array(values) for name, values in result.vectors.items()}
        if vectors["scale"].shape != grid.shape or np.abs(vectors["scale"] - grid).max() > 1e-9:
            raise DeviceError(f"the sweep at {corner.name} did not run from {START} to {STOP} V in {STEP} V steps")
        for index, instance in enumerate(devices):
            curves.append(Curve(instance.device, corner.name, corner.temp, instance.width, instance.length,
                                instance.vds, grid, *(vectors[f"{quantity}_{index}"]
                                                      for quantity in ("id", "gm", "gds", "cgg", "vdss", "vth"))))
    return curves


# Extraction

def _model(ic, n, ut, inverse_crit):
    return 1 / (n * ut * (np.sqrt(ic * (1 + ic * inverse_crit) + 0.25) + 0.5))


def extract(curve):
    """n, I0, VT and IC_CRIT of one curve.

    n comes from the peak of gm/ID, the top of the weak-inversion plateau. Below the peak gm/ID
    falls again, partly because n itself rises in deep weak inversion and partly from leakage
    (gate-induced drain leakage gives the PMOS a negative gm there at -40 C), so only the curve
    above the peak is used, and the peak has to lie at IC <= 0.03.

    I0 and 1/IC_CRIT are fitted by least squares to the relative error of gm/ID on a grid of
    20 points a decade over 0.1 <= IC <= 100, so that every decade counts the same, with the
    measured gm/ID interpolated in ln I_D. n is tied to the peak through the model's own factor
    sqrt(IC + 0.25) + 0.5 at the peak's IC, so that the model passes through the peak. 1/IC_CRIT
    is bounded at zero, and an IC_CRIT above 1e6 is given as inf. The residual is the rms
    relative error on that grid.

    VT is the |VGS| where the fitted IC is 1, less the model's VEFF = 2 n U_T ln(e - 1) there.
    Every measured point in the fitted range must be in saturation (the kit's VDSS below |VDS|),
    with gm/ID falling.
    """
    where = f"{curve.device} {curve.corner} L = {curve.length:g} um"
    arrays = [np.asarray(values, dtype=float) for values in (curve.vgs, curve.current, curve.gm, curve.vdss)]
    vgs, current, gm, vdss = arrays
    if len({array.shape for array in arrays}) != 1 or vgs.ndim != 1:
        raise DeviceError(f"{where}: the curve's columns differ in length")
    if vgs.size < 3 * POINTS_PER_DECADE:
        raise DeviceError(f"{where}: {vgs.size} points are too few")
    if not all(np.isfinite(array).all() for array in arrays):
        raise DeviceError(f"{where}: the curve holds a value that is not a number")
    if (np.diff(vgs) <= 0).any():
        raise DeviceError(f"{where}: VGS does not rise along the curve")
    if (current <= 0).any():
        raise DeviceError(f"{where}: the drain current is not positive everywhere")
    if not (curve.width > 0 and curve.length > 0):
        raise DeviceError(f"{where}: width and length must be positive")

    ut = thermal_voltage(kelvin(curve.temp))
    size = curve.width / curve.length
    ratio = gm / current
    peak = int(np.argmax(ratio))
    vgs, current, ratio, vdss = vgs[peak:], current[peak:], ratio[peak:], vdss[peak:]
    logs = np.log(current)
    if (np.diff(logs) <= 0).any():
        raise DeviceError(f"{where}: the drain current does not rise steadily above the peak of gm/ID")
    low, high = FIT_RANGE
    grid = np.geomspace(low, high, SAMPLES_PER_DECADE * round(math.log10(high / low)) + 1)

    def slope_factor(i0, inverse):
        at_peak = current[0] / (i0 * size)
        return 1 / (ut * ratio[0] * (math.sqrt(at_peak * (1 + at_peak * inverse) + 0.25) + 0.5))

    def errors(x):
        i0, inverse = math.exp(x[0]), x[1]
        measured = np.interp(np.log(grid * i0 * size), logs, ratio)
        return _model(grid, slope_factor(i0, inverse), ut, inverse) / measured - 1

    # start where the weak-inversion n puts IC = 1
    start = 1 / (math.sqrt(1.25) + 0.5)
    guess = current[int(np.argmin(np.abs(ratio / ratio[0] - start)))] / size
    solution = optimize.least_squares(errors, [math.log(guess), 0.0], bounds=([-np.inf, 0], [np.inf, np.inf]),
                                      x_scale=[1.0, 1e-3], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not solution.success:
        raise DeviceError(f"{where}: the fit did not converge ({solution.message})")
    i0, inverse = math.exp(solution.x[0]), float(solution.x[1])
    n = float(slope_factor(i0, inverse))
    residual = math.sqrt(float(np.mean(errors(solution.x) ** 2)))

    ic = current / (i0 * size)
    inside = (ic >= low) & (ic <= high)
    if ic[0] > PLATEAU:
        raise DeviceError(f"{where}: gm/ID peaks at IC = {ic[0]:.3g}, so the sweep shows no weak-inversion plateau")
    if ic[-1] < high:
        raise DeviceError(f"{where}: the sweep ends at IC = {ic[-1]:.3g}, below the fitted range")
    if inside.sum() < POINTS_PER_DECADE * math.log10(high / low):
        raise DeviceError(f"{where}: only {inside.sum()} points lie within {low:g} <= IC <= {high:g}")
    if (np.diff(ratio[inside]) >= 0).any():
        raise DeviceError(f"{where}: gm/ID does not fall steadily over the fitted range")
    if (vdss[inside] >= curve.vds).any():
        raise DeviceError(f"{where}: the device leaves saturation within the fitted range")
    vt = float(np.interp(math.log(i0 * size), logs, vgs)) - VEFF_AT_ONE * n * ut
    ic_crit = math.inf if inverse < 1 / NO_SATURATION else 1 / inverse
    return Parameters(curve.device, curve.corner, curve.temp, curve.length, curve.width, curve.vds,
                      n, i0, vt, ic_crit, residual)


def characterise(corners=CORNERS, folder=FOLDER, jobs=1, devices=None):
    """Parameters of every device and length at every corner, from a fresh sweep (see extract)."""
    return [extract(curve) for curve in measure(corners, folder, jobs, devices)]


# Tables

def write_table(rows, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.write(f"# generated by {command}\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.device, row.corner, *(f"{getattr(row, name):.6g}" for name in COLUMNS[2:])])


def _rows(path, columns):
    """Rows of a CSV file after its comment lines, as dicts, with the header checked."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DeviceError(f"can't read {path}: {error}") from error
    body = [line for line in lines if not line.startswith("#")]
    if not body or tuple(body[0].split(",")) != columns:
        raise DeviceError(f"{path} does not start with the columns {','.join(columns)}")
    rows = []
    for number, cells in enumerate(csv.reader(body[1:]), 2):
        if len(cells) != len(columns):
            raise DeviceError(f"row {number} of {path} has {len(cells)} cells, not {len(columns)}")
        rows.append((number, dict(zip(columns, cells))))
    if not rows:
        raise DeviceError(f"{path} has no rows")
    return rows


def _number(cells, name, where, infinite=False):
    try:
        value = float(cells[name])
    except ValueError as error:
        raise DeviceError(f"{where}: {name} is {cells[name]!r}, not a number") from error
    if math.isnan(value) or (math.isinf(value) and not (infinite and value > 0)):
        raise DeviceError(f"{where}: {name} is {cells[name]!r}")
    return value


def read_table(path=TABLE):
    rows, seen = [], set()
    for number, cells in _rows(path, COLUMNS):
        where = f"row {number} of {path}"
        if cells["device"] not in DEVICES:
            raise DeviceError(f"{where}: {cells['device']!r} is not one of {', '.join(DEVICES)}")
        values = {name: _number(cells, name, where, infinite=name == "ic_crit") for name in COLUMNS[2:]}
        for name in ("length", "width", "vds", "n", "i0", "vt", "ic_crit"):
            if values[name] <= 0:
                raise DeviceError(f"{where}: {name} must be positive, not {values[name]:g}")
        if values["residual"] < 0:
            raise DeviceError(f"{where}: residual must not be negative")
        key = (cells["device"], cells["corner"], values["length"])
        if key in seen:
            raise DeviceError(f"{where}: {key[0]} {key[1]} L = {key[2]:g} um is given twice")
        seen.add(key)
        rows.append(Parameters(cells["device"], cells["corner"], **values))
    return rows


def lookup(device, corner="tt", length=1.0, path=TABLE):
    """The table's row at a listed length, or between two listed lengths every parameter
    interpolated linearly in 1/L (IC_CRIT through 1/IC_CRIT, so that an infinite one counts as zero).

    A length outside the listed ones, an unknown device or corner, or a missing or garbled
    table raises DeviceError.
    """
    if device not in DEVICES:
        raise DeviceError(f"{device!r} is not one of {', '.join(DEVICES)}")
    table = read_table(path)
    rows = sorted((row for row in table if row.device == device and row.corner == corner), key=lambda row: row.length)
    if not rows:
        corners = sorted({row.corner for row in table if row.device == device})
        raise DeviceError(f"{path} has no row of {device} at corner {corner!r} (it has {', '.join(corners) or 'none'})")
    for row in rows:
        if math.isclose(row.length, length, rel_tol=1e-9):
            return row
    if not rows[0].length < length < rows[-1].length:
        raise DeviceError(f"L = {length:g} um lies outside the {rows[0].length:g} to {rows[-1].length:g} um of {path}")
    shorter = max((row for row in rows if row.length < length), key=lambda row: row.length)
    longer = min((row for row in rows if row.length > length), key=lambda row: row.length)
    for name in ("temp", "width", "vds"):
        if getattr(shorter, name) != getattr(longer, name):
            raise DeviceError(f"{path}: rows at L = {shorter.length:g} and {longer.length:g} um differ in {name}")
    share = (1 / length - 1 / shorter.length) / (1 / longer.length - 1 / shorter.length)

    def between(low, high):
        return low + share * (high - low)

    inverse = between(1 / shorter.ic_crit, 1 / longer.ic_crit)
    return Parameters(device, corner, shorter.temp, length, shorter.width, shorter.vds,
                      n=between(shorter.n, longer.n), i0=between(shorter.i0, longer.i0),
                      vt=between(shorter.vt, longer.vt), ic_crit=math.inf if inverse == 0 else 1 / inverse,
                      residual=between(shorter.residual, longer.residual))


def write_curves(curves, path, command, step=COARSE):
    """The curves at every multiple of `step` in |VGS|."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.write(f"# generated by {command}\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(CURVE_COLUMNS)
        for curve in curves:
            keep = np.abs(curve.vgs / step - np.round(curve.vgs / step)) < 1e-6
            for index in np.flatnonzero(keep):
                writer.writerow([curve.device, curve.corner, f"{curve.length:g}", f"{curve.vgs[index]:.6g}",
                                 *(f"{getattr(curve, name)[index]:.6g}" for name in ("current", "gm", "gds", "cgg"))])


def read_curves(path=CURVES):
    """The committed curves by (device, corner, length), each a dict of arrays by column."""
    found = {}
    for number, cells in _rows(path, CURVE_COLUMNS):
        where = f"row {number} of {path}"
        key = (cells["device"], cells["corner"], _number(cells, "length", where))
        columns = found.setdefault(key, {name: [] for name in CURVE_COLUMNS[3:]})
        for name in CURVE_COLUMNS[3:]:
            columns[name].append(_number(cells, name, where))
    return {key: {name: np.array(values) for name, values in columns.items()} for key, columns in found.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m jamlay.devices",
                                     description="Sweep single devices and write the hand model's parameter table.")
    parser.add_argument("--out", type=Path, default=TABLE, help="parameter table (CSV)")
    parser.add_argument("--curves", type=Path, help="coarsened curves (CSV), by default device_curves.csv beside --out")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at a time, at most 3")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folders")
    options = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "jamlay.devices", *argv])

    curves = measure(CORNERS, options.folder, options.jobs)
    rows = [extract(curve) for curve in curves]
    write_table(rows, options.out, command)
    write_curves(curves, options.curves or options.out.with_name("device_curves.csv"), command)
    for row in rows:
        print(f"{row.device} {row.corner:4} L {row.length:4g} um: n {row.n:.3f}, I0 {row.i0 * 1e9:.1f} nA, "
              f"VT {row.vt:.3f} V, IC_CRIT {row.ic_crit:.3g}, residual {100 * row.residual:.2f} %")


if __name__ == "__main__":
    main()

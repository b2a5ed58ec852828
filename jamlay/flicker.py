"""Flicker noise of single sg13_hv transistors: the textbook's K'F model fitted to ngspice .noise."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy import optimize

from . import devices, gatenoise, ngspice

ROOT = Path(__file__).resolve().parent.parent
DEVICES = gatenoise.DEVICES
TABLE = ROOT / "data" / "flicker.csv"
COMMAND = "python -m jamlay.flicker --out data/flicker.csv"

# fit grid and the point held out of it, W and L in um
INVERSIONS = (0.3, 1.0, 3.0, 10.0, 30.0)
SIZES = ((10.0, 0.5), (40.0, 0.5), (4.0, 1.0), (20.0, 2.0), (10.0, 5.0))
HELD_OUT = (15.0, 3.0, 5.0)  # width, length, IC
BAND = (1.0, 1e3)  # Hz


class FlickerError(ValueError):
    """Data that can't be fitted, a fit that failed, or a table that can't be read."""


def _finite(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise FlickerError(f"{name} must be a finite number, not {value!r}")


def _positive(**values):
    _finite(**values)
    for name, value in values.items():
        if value <= 0:
            raise FlickerError(f"{name} must be positive, not {value!r}")


@dataclass(frozen=True)
class FlickerModel:
    """S_VG(f) = K'F / (W L f^AF) with K'F = K'F0 (1 + VEFF/VKF)^2, W and L in um.

    VEFF = VGS - VT is taken as 0 below threshold, so K'F stays at K'F0 in weak inversion
    (IC below about 0.5 with the device table's VT). The square stands for the rise of K'F
    in moderate and strong inversion, and below threshold it would fall towards zero at
    VEFF = -VKF. The kit's own K'F falls a little towards weak inversion, so holding it errs
    on the noisy side. The fit covers IC = 0.3 to 30 at tt.
    """

    device: str
    kf0: float  # V^2 um^2
    vkf: float  # V, infinite when K'F does not rise with VEFF
    af: float
    rms: float = math.nan  # relative rms error of the fit over every PSD value used

    def kf(self, veff):
        """K'F in V^2 um^2 at an effective gate voltage `veff` (V, VGS - VT as a magnitude)."""
        _finite(veff=veff)
        return self.kf0 * (1 + max(veff, 0.0) / self.vkf) ** 2

    def svg(self, frequency, veff, width, length):
        """Gate-referred flicker PSD in V^2/Hz at `frequency` Hz of a W x L device (um)."""
        _positive(frequency=frequency, width=width, length=length)
        return self.kf(veff) / (width * length * frequency ** self.af)

    def density(self, frequency, veff, width, length):
        """The same as a voltage density in V/rtHz."""
        return math.sqrt(self.svg(frequency, veff, width, length))


@dataclass(frozen=True)
class Sample:
    """One gate-referred spectrum of one device at one bias."""

    device: str
    width: float      # um
    length: float     # um
    vgs: float        # V, magnitude
    vt: float         # V, magnitude
    inversion: float  # IC set by the drain current
    current: float    # A, magnitude
    frequency: tuple  # Hz
    svg: tuple        # V^2/Hz
    white: float      # V^2/Hz

    @property
    def veff(self):
        return self.vgs - self.vt

    @classmethod
    def of(cls, spectrum, vt, inversion):
        bias = spectrum.bias
        return cls(bias.device, bias.width, bias.length, bias.vgs, vt, inversion, spectrum.current,
                   spectrum.frequency, spectrum.svg, spectrum.split().white)


def threshold(device, length, corner="tt"):
    return devices.lookup(device, corner, length).vt


def effective_voltage(device, vgs, length, corner="tt"):
    """VEFF = |VGS| - VT in V, with VT from the device table at this length and corner."""
    return vgs - threshold(device, length, corner)


# Fit

def _flicker_band(sample, band):
    """Log frequency and log flicker PSD (the PSD less the white level) over the fit band,
    after checking the sample."""
    if sample.device not in DEVICES:
        raise FlickerError(f"{sample.device!r} is not one of {', '.join(DEVICES)}")
    _positive(width=sample.width, length=sample.length, white=sample.white)
    _finite(vgs=sample.vgs, vt=sample.vt, inversion=sample.inversion)
    where = f"{sample.device} {sample.width:g}/{sample.length:g} um at IC {sample.inversion:g}"
    frequency, svg = numpy.asarray(sample.frequency, float), numpy.asarray(sample.svg, float)
    if frequency.ndim != 1 or frequency.shape != svg.shape:
        raise FlickerError(f"{where}: frequency and PSD differ in length")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(svg)) and numpy.all(svg > 0)
            and numpy.all(numpy.diff(frequency) > 0)):
        raise FlickerError(f"{where}: the spectrum holds a value that is not a positive finite PSD, "
                           f"or its frequencies do not rise")
    chosen = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if chosen.sum() < 8 or frequency[chosen][-1] / frequency[chosen][0] < 100:
        raise FlickerError(f"{where}: {chosen.sum()} points between {band[0]:g} and {band[1]:g} Hz, too few for a fit")
    flicker = svg[chosen] - sample.white
    if not numpy.all(flicker > 0.1 * svg[chosen]):
        raise FlickerError(f"{where}: the white level reaches 90 % of the PSD inside the band")
    return numpy.log(frequency[chosen]), numpy.log(flicker)


def _check_spread(samples):
    if not samples:
        raise FlickerError("no sample to fit")
    kinds = {sample.device for sample in samples}
    if len(kinds) != 1:
        raise FlickerError(f"samples of {', '.join(sorted(kinds))} mixed in one fit")
    sizes = {(sample.width, sample.length) for sample in samples}
    widths = {width for width, _ in sizes}
    lengths = {length for _, length in sizes}
    biases = {sample.inversion for sample in samples}
    if len(sizes) < 3 or len(widths) < 2 or len(lengths) < 2:
        raise FlickerError(f"{len(sizes)} sizes with {len(widths)} widths and {len(lengths)} lengths; "
                           f"a fit needs three sizes at least, with both W and L varied")
    if len(biases) < 3:
        raise FlickerError(f"{len(biases)} biases; a fit needs three at least")


def fit(samples, band=BAND):
    """K'F0, VKF and AF of one device, by least squares in log PSD over `band`.

    Each sample's white level is taken off its PSD first, so the flicker part alone is fitted
    and a model error of one sample does not tilt AF. VKF is fitted as 1/VKF, which may reach 0.
    """
    samples = list(samples)
    _check_spread(samples)
    data = [(*_flicker_band(sample, band), math.log(sample.width * sample.length), max(sample.veff, 0.0))
            for sample in samples]

    def residuals(parameters):
        log_kf0, inverse, af = parameters
        return numpy.concatenate([log_kf0 + 2 * math.log1p(veff * inverse) - log_area - af * log_frequency - log_flicker
                                  for log_frequency, log_flicker, log_area, veff in data])

    # start from the data's own level at the lowest frequency, flat in VEFF, AF = 1
    start_level = float(numpy.median([log_flicker[0] + log_area + log_frequency[0]
                                      for log_frequency, log_flicker, log_area, _ in data]))
    found = optimize.least_squares(residuals, [start_level, 0.1, 1.0],
                                   bounds=([-200.0, 0.0, 0.3], [50.0, 1e3, 3.0]), x_scale="jac")
    if not found.success:
        raise FlickerError(f"the fit did not converge: {found.message}")
    log_kf0, inverse, af = found.x
    rms = float(numpy.sqrt(numpy.mean(numpy.expm1(found.fun) ** 2)))
    return FlickerModel(samples[0].device, math.exp(log_kf0), 1 / inverse if inverse > 0 else math.inf,
                        float(af), rms)


def measured_kf(sample, af, band=BAND):
    """A sample's own K'F in V^2 um^2: (S_VG - white) W L f^AF, averaged in log over `band`."""
    _finite(af=af)
    log_frequency, log_flicker = _flicker_band(sample, band)
    return float(numpy.exp(numpy.mean(log_flicker + math.log(sample.width * sample.length) + af * log_frequency)))


# Measurement

def measure(device, points, corner, folder):
    """.noise of `device` at every (width, length, IC) point, with the drain current that sets
    the IC from the device table. Two ngspice decks: the VGS sweep and the .noise batch."""
    points = list(points)
    if not points:
        raise FlickerError("no point to measure")
    parameters = [devices.lookup(device, corner.name, length) for _, length, _ in points]
    currents = [row.current(inversion, width, length) for row, (width, length, inversion) in zip(parameters, points)]
    sizes = [(width, length) for width, length, _ in points]
    voltages = gatenoise.gate_voltages(device, sizes, currents, corner, folder)
    spectra = gatenoise.measure([gatenoise.Bias(device, width, length, vgs) for (width, length), vgs in zip(sizes, voltages)],
                                corner, folder)
    samples = []
    for spectrum, row, current, (_, _, inversion) in zip(spectra, parameters, currents, points):
        if abs(spectrum.current / current - 1) > 0.01:
            raise FlickerError(f"{spectrum.bias} carries {spectrum.current:g} A, not the {current:g} A set for IC = {inversion:g}")
        samples.append(Sample.of(spectrum, row.vt, inversion))
    return samples


# Table

COLUMNS = ("kind", "device", "kf0", "vkf", "af", "rms", "width", "length", "inversion", "current",
           "vgs", "vt", "veff", "kf", "kf_model", "residual")
MODEL_COLUMNS = ("kf0", "vkf", "af", "rms")
POINT_COLUMNS = COLUMNS[6:]
KINDS = ("fit", "held_out")


@dataclass(frozen=True)
class Point:
    """One row of the table: a measured sample against the fitted model."""

    kind: str  # fit or held_out
    device: str
    width: float
    length: float
    inversion: float
    current: float   # A
    vgs: float       # V
    vt: float        # V
    veff: float      # V
    kf: float        # V^2 um^2, measured
    kf_model: float  # V^2 um^2
    residual: float  # kf_model / kf - 1, the model's error against the simulation

    @classmethod
    def of(cls, kind, sample, model, band=BAND):
        measured, predicted = measured_kf(sample, model.af, band), model.kf(sample.veff)
        return cls(kind, sample.device, sample.width, sample.length, sample.inversion, sample.current,
                   sample.vgs, sample.vt, sample.veff, measured, predicted, predicted / measured - 1)


def write_table(path, models, points, command=COMMAND):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for model in models:
            writer.writerow(["model", model.device, *(f"{getattr(model, name):.6g}" for name in MODEL_COLUMNS)]
                            + [""] * len(POINT_COLUMNS))
        for point in points:
            writer.writerow([point.kind, point.device, *[""] * len(MODEL_COLUMNS),
                             *(f"{getattr(point, name):.6g}" for name in POINT_COLUMNS)])


def _number(text, name, where):
    try:
        value = float(text)
    except ValueError as error:
        raise FlickerError(f"{where}: {name} is {text!r}, not a number") from error
    if math.isnan(value) or (math.isinf(value) and name != "vkf"):
        raise FlickerError(f"{where}: {name} is {text!r}")
    return value


def read_table(path=TABLE):
    """The fitted models by device and the table's points, in file order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlickerError(f"can't read the flicker table {path}: {error}") from error
    if not lines or not lines[0].startswith("# generated by "):
        raise FlickerError(f"{path} does not begin with its generated-file line")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise FlickerError(f"{path} does not have the columns {', '.join(COLUMNS)}")
    models, points = {}, []
    for number, row in enumerate(rows[1:], 3):
        where = f"line {number} of {path}"
        if len(row) != len(COLUMNS):
            raise FlickerError(f"{where} has {len(row)} fields, not {len(COLUMNS)}")
        cells = dict(zip(COLUMNS, row))
        if cells["device"] not in DEVICES:
            raise FlickerError(f"{where}: {cells['device']!r} is not one of {', '.join(DEVICES)}")
        if cells["kind"] == "model":
            if cells["device"] in models:
                raise FlickerError(f"{where}: a second model of {cells['device']}")
            values = {name: _number(cells[name], name, where) for name in MODEL_COLUMNS}
            if not (values["kf0"] > 0 and values["vkf"] > 0 and values["af"] > 0):
                raise FlickerError(f"{where}: K'F0, VKF and AF must be positive")
            models[cells["device"]] = FlickerModel(cells["device"], **values)
        elif cells["kind"] in KINDS:
            values = {name: _number(cells[name], name, where) for name in POINT_COLUMNS}
            points.append(Point(cells["kind"], cells["device"], **values))
        else:
            raise FlickerError(f"{where}: unknown kind {cells['kind']!r}")
    missing = [device for device in DEVICES if device not in models]
    if missing:
        raise FlickerError(f"{path} has no model of {', '.join(missing)}")
    return models, points


def model(device, path=TABLE):
    """The fitted model of one device from the committed table."""
    models, _ = read_table(path)
    if device not in models:
        raise FlickerError(f"{device!r} is not one of {', '.join(DEVICES)}")
    return models[device]


# Command line

def characterise(corner, folder):
    """Measure and fit both devices. Returns the models and every point, held-out ones last per device."""
    points = [(width, length, inversion) for width, length in SIZES for inversion in INVERSIONS]
    models, rows = [], []
    for device in DEVICES:
        samples = measure(device, [*points, HELD_OUT], corner, folder)
        used, held = samples[:-1], samples[-1]
        fitted = fit(used)
        models.append(fitted)
        rows += [Point.of("fit", sample, fitted) for sample in used]
        rows.append(Point.of("held_out", held, fitted))
    return models, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.flicker",
                                     description="Fit the flicker model of each sg13_hv device from ngspice .noise at tt.")
    parser.add_argument("--out", required=True, type=Path, help="table to write, normally data/flicker.csv")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "flicker", help="ngspice run folders")
    arguments = parser.parse_args(argv)
    corner = ngspice.corners()["tt"]
    models, rows = characterise(corner, arguments.folder)
    write_table(arguments.out, models, rows)
    for fitted in models:
        print(f"{fitted.device}: K'F0^1/2 = {math.sqrt(fitted.kf0) * 1e9:.0f} nV um, VKF = {fitted.vkf:.3g} V, "
              f"AF = {fitted.af:.3f}, fit rms {fitted.rms:.1%}")
    for row in rows:
        if row.kind == "held_out":
            print(f"{row.device} held out {row.width:g}/{row.length:g} um at IC {row.inversion:g}: "
                  f"model against .noise {row.residual:+.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Gate-referred noise of single sg13_hv transistors from ngspice .noise, split into its white and flicker parts."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy import optimize

from . import devices, ngspice, noise

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
VDS = 1.5  # V, magnitude
START, STOP, PER_DECADE = 1.0, 1e9, 10

# The drain sits on a 0 V source whose current a 1 Ohm transresistance turns into the output
# voltage, so the drain is held still and the gain from the gate source is gm. For the PMOS
# every voltage is negative, with source and bulk at ground as for the NMOS.
CIRCUIT = """
vd dd 0 {{sign * vds}}
vm d dd 0
hsense out 0 vm 1
vg g 0 {{sign * vgs}} ac 1
xm d g 0 0 {device} w={{width * 1e-6}} l={{length * 1e-6}} ng=1
"""


class GateNoiseError(ValueError):
    """A spectrum that can't be split, or a bias that can't be set."""


@dataclass(frozen=True)
class Bias:
    device: str
    width: float   # um
    length: float  # um
    vgs: float     # V, magnitude
    vds: float = VDS

    def __post_init__(self):
        if self.device not in DEVICES:
            raise GateNoiseError(f"{self.device!r} is not one of {', '.join(DEVICES)}")
        for name in ("width", "length", "vgs", "vds"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise GateNoiseError(f"{name} must be positive, not {value!r}")


@dataclass(frozen=True)
class Split:
    """S_VG(f) = flicker / f^slope + white, fitted over [low, high] Hz."""

    white: float    # V^2/Hz
    flicker: float  # V^2/Hz at 1 Hz
    slope: float
    low: float
    high: float
    residual: float  # rms of the fit's relative error over the band

    def at(self, frequency):
        return self.flicker / frequency ** self.slope + self.white

    def corner(self):
        """Frequency at which the flicker part equals the white part."""
        return (self.flicker / self.white) ** (1 / self.slope)


@dataclass(frozen=True)
class Spectrum:
    bias: Bias
    corner: str
    temp: float     # C
    current: float  # A, magnitude
    gm: float
    gds: float
    cgd: float      # F, intrinsic and overlap
    cgg: float      # F
    frequency: tuple
    svg: tuple      # V^2/Hz

    def transit(self):
        return self.gm / (2 * math.pi * self.cgg)

    def band(self, margin=0.01):
        """Highest frequency of the fit. The gate-drain capacitance must add less than `margin`
        to the gain magnitude, and the channel must act as one lumped transconductance, which
        we take as up to 1/20 of the transit frequency gm/(2 pi Cgg). Above that the spectrum
        falls away from its white level by more than 1 % in the kit's long devices."""
        return min(math.sqrt(2 * margin) * self.gm / (2 * math.pi * self.cgd), self.transit() / 20)

    def split(self, low=None, high=None):
        return split(self.frequency, self.svg, low or self.frequency[0], high or min(self.band(), self.frequency[-1]))


def split(frequency, svg, low, high):
    """Fit flicker / f^slope + white to a spectrum over [low, high] Hz, in log of the PSD."""
    frequency, svg = numpy.asarray(frequency, float), numpy.asarray(svg, float)
    if frequency.shape != svg.shape or frequency.ndim != 1:
        raise GateNoiseError("frequency and PSD differ in length")
    if not (numpy.all(numpy.isfinite(svg)) and numpy.all(svg > 0) and numpy.all(numpy.diff(frequency) > 0)):
        raise GateNoiseError("the spectrum holds a value that is not a positive finite PSD, or its frequencies do not rise")
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if chosen.sum() < 8 or high / low < 100:
        raise GateNoiseError(f"the band {low:g} to {high:g} Hz holds {chosen.sum()} points, too few for a fit")
    f, s = frequency[chosen], svg[chosen]

    def model(parameters):
        white, flicker, slope = numpy.exp(parameters[0]), numpy.exp(parameters[1]), parameters[2]
        return numpy.log(flicker / f ** slope + white) - numpy.log(s)

    start = [math.log(s[-1]), math.log(max(s[0] - s[-1], 1e-3 * s[-1]) * f[0]), 1.0]
    found = optimize.least_squares(model, start, bounds=([-200, -200, 0.5], [0, 0, 2.5]), x_scale="jac")
    if not found.success:
        raise GateNoiseError(f"the fit did not converge: {found.message}")
    white, flicker, slope = math.exp(found.x[0]), math.exp(found.x[1]), float(found.x[2])
    fitted = flicker / f ** slope + white
    residual = float(numpy.sqrt(numpy.mean((fitted / s - 1) ** 2)))
    return Split(white, flicker, slope, float(f[0]), float(f[-1]), residual)


def _batch(device, biases):
    points = [{"width": bias.width, "length": bias.length, "vgs": bias.vgs, "vds": bias.vds} for bias in biases]
    instance = f"@n.xm.n{device}"
    analysis = "\n".join([
        "op",
        f"let idrain = abs({instance}[ids])",
        f"let gmop = {instance}[gm]",
        f"let gdsop = {instance}[gds]",
        f"let cgdop = abs({instance}[cgd]) + abs({instance}[cgdol])",
        f"let cggop = {instance}[cgg]",
        f"noise v(out) vg dec {PER_DECADE} {START:g} {STOP:g}",
        "setplot previous",
    ])
    sign = 1 if device == "sg13_hv_nmos" else -1
    return ngspice.Batch(f"gate-referred noise of {device}", CIRCUIT.format(device=device), analysis,
                         {"sign": sign, "width": 10.0, "length": 1.0, "vgs": 1.0, "vds": VDS}, points,
                         scalars={"current": "op1.idrain", "gm": "op1.gmop", "gds": "op1.gdsop", "cgd": "op1.cgdop", "cgg": "op1.cggop"},
                         vectors={"density": "inoise_spectrum"})


def measure(biases, corner, folder):
    """.noise at every bias at one corner, one deck per device. Returns spectra in the order given."""
    biases = list(biases)
    if not biases:
        raise GateNoiseError("no bias to measure")
    spectra = [None] * len(biases)
    for device in DEVICES:
        chosen = [index for index, bias in enumerate(biases) if bias.device == device]
        if not chosen:
            continue
        results = ngspice.run_batch(_batch(device, [biases[index] for index in chosen]), corner,
                                    Path(folder) / device)
        for index, result in zip(chosen, results):
            values = result.scalars
            if not (values["current"] > 0 and values["gm"] > 0 and values["cgd"] > 0 and values["cgg"] > 0):
                raise GateNoiseError(f"{biases[index]} at {corner.name} carries no current or has no gm")
            spectra[index] = Spectrum(biases[index], corner.name, corner.temp, values["current"], values["gm"],
                                      values["gds"], values["cgd"], values["cgg"], tuple(result.vectors["scale"]),
                                      tuple(value ** 2 for value in result.vectors["density"]))
    return spectra


# Bias for a drain current

def _sweep(device, sizes):
    instance = f"@n.xm.n{device}"
    sign = 1 if device == "sg13_hv_nmos" else -1
    points = [{"width": width, "length": length} for width, length in sizes]
    return ngspice.Batch(f"drain current of {device}", CIRCUIT.format(device=device),
                         f"save {instance}[ids]\ndc vg 0 {sign * 3.3:g} {sign * 2e-3:g}",
                         {"sign": sign, "width": 10.0, "length": 1.0, "vgs": 1.0, "vds": VDS}, points,
                         vectors={"current": f"abs({instance}[ids])"})


def gate_voltages(device, sizes, currents, corner, folder):
    """|VGS| that sets each |I_D| (A) in each (width, length) device (um), at |VDS| = 1.5 V,
    interpolated in log current from a 2 mV sweep."""
    if len(sizes) != len(currents) or not sizes:
        raise GateNoiseError("give one current for each size")
    results = ngspice.run_batch(_sweep(device, sizes), corner, Path(folder) / f"sweep_{device}")
    voltages = []
    for (width, length), current, result in zip(sizes, currents, results):
        vgs = numpy.abs(numpy.asarray(result.vectors["scale"]))
        drain = numpy.asarray(result.vectors["current"])
        # leakage can make the lowest currents wander, so only the part above 1e-3 of the target must rise
        used = drain > 1e-3 * current
        if not (drain[0] < current < drain[-1]) or numpy.any(numpy.diff(drain[used]) <= 0):
            raise GateNoiseError(f"{current:g} A is outside the sweep of {device} {width:g}/{length:g} um, "
                                 f"or the current does not rise with VGS")
        voltages.append(float(numpy.interp(math.log(current), numpy.log(drain[used]), vgs[used])))
    return voltages


# Hand model against .noise

INVERSION = (0.1, 1.0, 10.0)
LENGTHS = (0.5, 1.0, 2.0)
WIDTH = 10.0  # um
LIMITS = {"gm": 0.10, "ic": 0.20}


@dataclass(frozen=True)
class Comparison:
    device: str
    length: float
    target: float      # IC asked for
    ic: float          # IC of the simulated current
    current: float     # A
    n: float
    simulated: float   # V^2/Hz, fitted white term
    gm_form: float     # V^2/Hz
    ic_form: float     # V^2/Hz

    def error(self, form):
        return (self.gm_form if form == "gm" else self.ic_form) / self.simulated - 1

    def name(self):
        return f"{self.device}_l{self.length:g}_ic{self.target:g}"


def compare_thermal(corner, folder, lookup=None, inversion=INVERSION, lengths=LENGTHS, width=WIDTH):
    """Both forms of the hand model against the white term of .noise, for every device, IC and L,
    with n, I0 and IC_CRIT from the device table at the same corner and length."""
    lookup = lookup or devices.lookup
    temp = noise.kelvin(corner.temp)
    rows = []
    for device in DEVICES:
        sizes, currents, parameters, targets = [], [], [], []
        for length in lengths:
            row = lookup(device, corner.name, length)
            for ic in inversion:
                sizes.append((width, length))
                currents.append(row.current(ic, width, length))
                parameters.append(row)
                targets.append(ic)
        voltages = gate_voltages(device, sizes, currents, corner, folder)
        spectra = measure([Bias(device, w, l, v) for (w, l), v in zip(sizes, voltages)], corner, folder)
        for spectrum, row, target in zip(spectra, parameters, targets):
            ic = row.inversion(spectrum.current, spectrum.bias.width, spectrum.bias.length)
            rows.append(Comparison(device, spectrum.bias.length, target, ic, spectrum.current, row.n,
                                   spectrum.split().white,
                                   noise.svg_from_gm(spectrum.gm, row.n, ic, temp),
                                   noise.svg_from_ic(ic, spectrum.current, row.n, temp, row.ic_crit)))
    return rows


def table(rows):
    """The comparison as an RST table, densities in nV/rtHz."""
    lines = ["=============  ======  =====  =====  ==========  =========  =========  =========  =========",
             "device         L (um)  IC     n      simulated   gm form    IC form    gm error   IC error",
             "=============  ======  =====  =====  ==========  =========  =========  =========  ========="]
    for row in rows:
        lines.append(f"{row.device:<13}  {row.length:<6g}  {row.ic:<5.3g}  {row.n:<5.3f}  "
                     f"{row.simulated ** 0.5 * 1e9:<10.3f}  {row.gm_form ** 0.5 * 1e9:<9.3f}  "
                     f"{row.ic_form ** 0.5 * 1e9:<9.3f}  {row.error('gm') * 100:+7.1f} %  {row.error('ic') * 100:+7.1f} %")
    lines.append(lines[0])
    return "\n".join(lines)


def main(arguments=None):
    import argparse

    parser = argparse.ArgumentParser(description="hand model of the thermal noise against .noise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/gatenoise")
    options = parser.parse_args(arguments)
    corner = ngspice.corners()[options.corner]
    print(table(compare_thermal(corner, Path(options.folder) / corner.name)))


if __name__ == "__main__":
    main()

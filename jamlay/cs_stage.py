"""Integrated output noise of a resistor-loaded common-source stage from ngspice's .noise, and its closed form."""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, ngspice, noise

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "tests" / "cases" / "cs_stage.cir"
DEVICE = "sg13_hv_nmos"

# Sizes in um. Sixteen fingers of 10 um are the characterised device's own finger, and the
# bias sits near IC = 0.1, where the flicker noise stays well under 2% of the integral.
SIZES = {"vgs": 0.55, "width": 160.0, "length": 1.0, "fingers": 16, "rppd_width": 1.0, "rppd_length": 80.0,
         "cmim_side": 15.0}
OFF = {"vgs": 0.0}

# Band
LOW = 1e3
HIGH = 10 ** 9.5
PER_DECADE = 20
FAR = 100         # the spectrum must reach this multiple of the pole
BELOW = 1000      # and start this far below it
FLICKER_TOP = 0.1  # the flicker fit reads the spectrum below this fraction of the pole
FIT_RESIDUAL = 0.05  # rms of that fit in ln(PSD)

# ac and noise step through the same frequencies only when the band is a whole number of
# steps long, so HIGH is 10^9.5 Hz, 130 steps above LOW. ngspice numbers its plots across
# analyses, so each plot is kept in a variable, and the spectrum is the plot before the total.
SWEEP = f"dec {PER_DECADE} {LOW:g} {HIGH:.12g}"
ANALYSIS = f"""alter vg acmag=0
alter iprobe acmag=1
ac {SWEEP}
set impedance = $curplot
alter vg acmag=1
alter iprobe acmag=0
ac {SWEEP}
set transfer = $curplot
noise v(out) vg {SWEEP}
set integrated = $curplot
setplot previous"""

TRANSISTOR = "@n.xm.nsg13_hv_nmos"
SCALARS = {
    "gm": f"{TRANSISTOR}[gm]",
    "gds": f"{TRANSISTOR}[gds]",
    "current": f"{TRANSISTOR}[ids]",
    "vds": f"{TRANSISTOR}[vds]",
    "vdss": f"{TRANSISTOR}[vdss]",
    # junction, gate overlap and intrinsic drain capacitance, all of them on the output
    "drain_capacitance": f"{TRANSISTOR}[cjd] + {TRANSISTOR}[cgdol] + {TRANSISTOR}[cdd]",
    "ngspice_total": "{$integrated}.onoise_total",
}
VECTORS = {
    "psd": "onoise_spectrum^2",
    "z_real": "real({$impedance}.out)",
    "z_imag": "imag({$impedance}.out)",
    "gain": "mag({$transfer}.out)",
    "ac_frequency": "real({$impedance}.frequency)",
}


class StageError(ValueError):
    """A spectrum or load response that is missing, garbled or too short for the integral."""


# Spectrum

def _columns(frequency, *columns):
    """The columns as float arrays, after checking that they describe one rising, positive band."""
    arrays = [np.asarray(column, dtype=float) for column in (frequency, *columns)]
    frequency = arrays[0]
    if frequency.ndim != 1 or len(frequency) < 2:
        raise StageError(f"a spectrum needs at least two frequencies, not {frequency.size}")
    for array in arrays[1:]:
        if array.shape != frequency.shape:
            raise StageError(f"a column of {array.size} values does not match {frequency.size} frequencies")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise StageError("a spectrum holds a value that is not a finite number")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise StageError("the frequencies must be positive and rise")
    return arrays


def _trapezoid(frequency, values):
    weighted = values * frequency
    return float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(np.log(frequency))))


def _spectrum(frequency, psd):
    frequency, psd = _columns(frequency, psd)
    if np.any(psd <= 0):
        raise StageError("a noise PSD must be positive at every frequency")
    return frequency, psd


def integrate(frequency, psd):
    """Integral of a PSD in V^2/Hz over its band, in V^2, by the trapezoid rule in ln f."""
    return _trapezoid(*_spectrum(frequency, psd))


def band(pole, low, high):
    """Share of a one-pole spectrum's integral from 0 to infinity that lies between low and high."""
    return (math.atan(high / pole) - math.atan(low / pole)) / (math.pi / 2)


@dataclass(frozen=True)
class Load:
    """R parallel C seen at the output: R at the lowest frequency, C from the -3 dB frequency."""

    resistance: float
    capacitance: float
    pole: float


def load(frequency, z_real, z_imag):
    """The output's one-pole load from its impedance, whose band must run from far below the pole to far above it."""
    frequency, z_real, z_imag = _columns(frequency, z_real, z_imag)
    admittance = 1 / (z_real + 1j * z_imag)
    resistance = 1 / admittance[0].real
    if not resistance > 0:
        raise StageError(f"the output resistance at {frequency[0]:g} Hz is {resistance:g} Ohm")
    magnitude = np.abs(z_real + 1j * z_imag)
    below = np.nonzero(magnitude < resistance / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise StageError(f"the impedance does not fall through R/sqrt(2) between {frequency[0]:g} and {frequency[-1]:g} Hz")
    # log-log interpolation between the two points either side of -3 dB
    upper = below[0]
    lower = upper - 1
    slope = (math.log(magnitude[upper]) - math.log(magnitude[lower])) / (math.log(frequency[upper]) - math.log(frequency[lower]))
    pole = float(frequency[lower] * math.exp((math.log(resistance / math.sqrt(2)) - math.log(magnitude[lower])) / slope))
    if frequency[0] > pole / BELOW or frequency[-1] < FAR * pole:
        raise StageError(f"the band {frequency[0]:g} to {frequency[-1]:g} Hz must run from {BELOW} times below the "
                         f"pole at {pole:g} Hz to {FAR} times above it")
    return Load(float(resistance), float(1 / (2 * math.pi * resistance * pole)), pole)


@dataclass(frozen=True)
class Flicker:
    """White level times (1 + ratio (f/top)^-slope) fitted below `top`, and that flicker part's integral in V^2."""

    white: float
    ratio: float
    slope: float
    top: float
    integral: float
    residual: float


def flicker(frequency, psd, pole):
    """Fit of the flicker part of an output spectrum with a single pole at `pole`, integrated over the whole band.

    Below FLICKER_TOP times the pole the spectrum times 1 + (f/pole)^2 is taken as a white
    level plus a power law. That power law, brought back through the pole, is then integrated
    over the same band as the spectrum, so that it can be set against the full integral.
    """
    from scipy import optimize

    frequency, psd = _spectrum(frequency, psd)
    top = FLICKER_TOP * pole
    inside = frequency <= top
    if inside.sum() < 10:
        raise StageError(f"only {inside.sum()} points lie below {top:g} Hz for the flicker fit")
    shape = 1 / (1 + (frequency / pole) ** 2)
    flat = psd[inside] / shape[inside]
    scaled = frequency[inside] / top

    def residuals(values):
        level, ratio, slope = values
        return np.log(math.exp(level) * (1 + ratio * scaled ** -slope)) - np.log(flat)

    start = [math.log(flat[-1]), max(flat[0] / flat[-1] - 1, 0.0) * scaled[0], 1.0]
    fit = optimize.least_squares(residuals, start, bounds=([-np.inf, 0, 0.5], [np.inf, np.inf, 2.5]))
    if not fit.success:
        raise StageError(f"the flicker fit did not converge: {fit.message}")
    level, ratio, slope = fit.x
    residual = float(np.sqrt(np.mean(fit.fun ** 2)))
    if residual > FIT_RESIDUAL:
        raise StageError(f"the low end of the spectrum is not a white level and a power law (rms {residual:.3f} in ln)")
    white = math.exp(level)
    integral = _trapezoid(frequency, white * ratio * (frequency / top) ** -slope * shape)
    return Flicker(white, float(ratio), float(slope), top, integral, residual)


# One simulated point

@dataclass(frozen=True)
class Stage:
    """One operating point of the stage and its output noise. Figures in SI units, temp in C."""

    corner: str
    temp: float
    load: Load
    gm: float
    gds: float
    current: float
    vds: float
    vdss: float
    drain_capacitance: float
    gain: float            # |v(out)/v(g)| at the lowest frequency
    integral: float        # V^2, our trapezoid over the band
    ngspice_integral: float  # V^2, ngspice's own onoise_total squared
    flicker: Flicker
    low: float
    high: float

    @property
    def flicker_share(self):
        return self.flicker.integral / self.integral

    def closed_form(self, n, gamma_factor):
        """kT/C (1 + nΓ gm R) over the simulated band, in V^2."""
        total = noise.cs_stage_output_noise(self.load.capacitance, self.load.resistance, self.gm, n, gamma_factor,
                                            noise.kelvin(self.temp))
        return total * band(self.load.pole, self.low, self.high)

    def white_closed_form(self, n, gamma_factor):
        """4kT R (1 + nΓ gm R), the low-frequency PSD in V^2/Hz whose one-pole integral is the closed form."""
        resistance = self.load.resistance
        return 4 * noise.BOLTZMANN * noise.kelvin(self.temp) * resistance * (1 + n * gamma_factor * self.gm * resistance)

    def resistor_alone(self):
        """kT/C over the simulated band, in V^2, for a stage whose transistor is off."""
        return noise.BOLTZMANN * noise.kelvin(self.temp) / self.load.capacitance * band(self.load.pole, self.low, self.high)


def read(result, temp):
    """A Stage from one point of the batch, at the corner's temperature `temp` in C."""
    vectors = result.vectors
    missing = [name for name in ("scale", *VECTORS) if name not in vectors]
    if missing:
        raise StageError(f"point {result.index} has no {', '.join(missing)}")
    frequency, ac_frequency, gain = _columns(vectors["scale"], vectors["ac_frequency"], vectors["gain"])
    if np.max(np.abs(ac_frequency / frequency - 1)) > 1e-6:
        raise StageError(f"point {result.index}: the ac and noise analyses ran at different frequencies")
    fitted = load(frequency, vectors["z_real"], vectors["z_imag"])
    psd = vectors["psd"]
    scalars = result.scalars
    return Stage(
        corner=result.corner, temp=temp, load=fitted, gm=scalars["gm"], gds=scalars["gds"], current=scalars["current"],
        vds=scalars["vds"], vdss=scalars["vdss"], drain_capacitance=scalars["drain_capacitance"],
        gain=float(gain[0]), integral=integrate(frequency, psd),
        ngspice_integral=scalars["ngspice_total"] ** 2, flicker=flicker(frequency, psd, fitted.pole),
        low=float(frequency[0]), high=float(frequency[-1]))


def batch(circuit=CIRCUIT, sizes=SIZES):
    """The bench at its operating point and with the transistor off, as one batch."""
    return ngspice.Batch("resistor-loaded common-source stage", Path(circuit).read_text(), ANALYSIS, dict(sizes),
                         [{}, dict(OFF)], scalars=SCALARS, vectors=VECTORS)


def run(corner_names, folder, circuit=CIRCUIT, sizes=SIZES):
    """The on and off Stage at each named corner, one deck per corner, one at a time."""
    corners = ngspice.corners()
    chosen = [corners[name] for name in corner_names]
    results = ngspice.run_corners(batch(circuit, sizes), chosen, folder)
    return {corner.name: tuple(read(result, corner.temp) for result in results[corner.name]) for corner in chosen}


def hand_model(stage, length=SIZES["length"], width=SIZES["width"]):
    """n, IC and Γ of the stage's transistor from the characterisation table."""
    parameters = devices.lookup(DEVICE, stage.corner, length)
    ic = parameters.inversion(stage.current, width, length)
    return parameters.n, ic, noise.gamma(ic)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "cs_stage"))
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    arguments = parser.parse_args()
    rows = []
    for name, (stage, off) in run(arguments.corners, arguments.folder).items():
        n, ic, gamma_factor = hand_model(stage)
        closed = stage.closed_form(n, gamma_factor)
        rows.append([name, f"{stage.load.resistance / 1e3:.3f}", f"{stage.load.capacitance * 1e15:.1f}",
                     f"{stage.load.pole / 1e6:.2f}", f"{stage.gm * 1e6:.1f}", f"{stage.current * 1e6:.2f}",
                     f"{n:.3f}", f"{ic:.3f}", f"{gamma_factor:.3f}", f"{stage.integral * 1e9:.3f}",
                     f"{stage.ngspice_integral * 1e9:.3f}", f"{closed * 1e9:.3f}", f"{stage.integral / closed:.3f}",
                     f"{stage.flicker.white / stage.white_closed_form(n, gamma_factor):.3f}",
                     f"{100 * stage.flicker_share:.2f}", f"{off.integral / off.resistor_alone():.4f}"])
    header = ["corner", "R kOhm", "C fF", "pole MHz", "gm uS", "ID uA", "n", "IC", "Gamma", "integral nV2",
              "ngspice nV2", "closed form nV2", "ratio", "white ratio", "flicker %", "off / kT/C"]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    for row in [header, *rows]:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


if __name__ == "__main__":
    main()

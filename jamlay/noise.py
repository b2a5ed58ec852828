"""Gate-referred thermal noise of a MOS transistor in terms of gm, or of IC, L and I_D."""

import math

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
KELVIN = 273.15


class NoiseModelError(ValueError):
    """A figure outside the range where the model holds, such as a negative current."""


def kelvin(celsius):
    return celsius + KELVIN


def thermal_voltage(temp):
    """U_T = kT/q in V at `temp` K."""
    return BOLTZMANN * temp / CHARGE


def _positive(**values):
    for name, value in values.items():
        # IC_CRIT alone may be infinite, for a device without velocity saturation
        finite = name == "ic_crit" or math.isfinite(value) if isinstance(value, (int, float)) else False
        if not (finite and not math.isnan(value) and value > 0):
            raise NoiseModelError(f"{name} must be a positive number, not {value!r}")


def charge(ic):
    """Normalised inversion charge at the source in saturation, from IC = q^2 + q."""
    _positive(ic=ic)
    return (math.sqrt(1 + 4 * ic) - 1) / 2


def gamma(ic):
    """Γ, the channel noise factor, from 1/2 in weak inversion to 2/3 in strong inversion.

    The channel's inversion charge, integrated along a saturated channel with no charge at the
    drain, gives S_ID = 4kT nΓ gm with Γ = (1/2 + 2q/3) / (1 + q).
    """
    q = charge(ic)
    return (0.5 + 2 * q / 3) / (1 + q)


def effective_inversion(ic, ic_crit=math.inf):
    """IC (1 + IC/IC_CRIT), which stands for IC where velocity saturation lowers gm/ID."""
    _positive(ic=ic, ic_crit=ic_crit)
    return ic * (1 + ic / ic_crit)


def gm_over_id(ic, n, temp, ic_crit=math.inf):
    """gm/I_D in 1/V from the inversion coefficient, in all regions of inversion."""
    _positive(n=n, temp=temp)
    return 1 / (n * thermal_voltage(temp) * (math.sqrt(effective_inversion(ic, ic_crit) + 0.25) + 0.5))


def svg_from_gm(gm, n, ic, temp):
    """S_VG = 4kT nΓ / gm in V^2/Hz, with Γ taken at `ic`."""
    _positive(gm=gm, n=n, temp=temp)
    return 4 * BOLTZMANN * temp * n * gamma(ic) / gm


def svg_from_ic(ic, current, n, temp, ic_crit=math.inf):
    """S_VG = 4kT nΓ (sqrt(IC' + 0.25) + 0.5) n U_T / I_D in V^2/Hz, with IC' = IC (1 + IC/IC_CRIT).

    Γ is taken at IC itself, since Table 3.30 of the textbook excerpt on MOS noise leaves
    velocity saturation out of Γ.
    """
    _positive(current=current, n=n, temp=temp)
    root = math.sqrt(effective_inversion(ic, ic_crit) + 0.25) + 0.5
    return 4 * BOLTZMANN * temp * n * gamma(ic) * root * n * thermal_voltage(temp) / current


def density(svg):
    """Voltage density in V/rtHz from a PSD in V^2/Hz."""
    return math.sqrt(svg)


# The textbook's convenient forms at 300 K, for the constants' own check

def convenient_gm_density(temp=300.0, gm=1e-3):
    """The density that Table 3.30 writes as 4.07 nV/rtHz: sqrt(4kT / gm) at 1000 uS and 300 K."""
    return math.sqrt(4 * BOLTZMANN * temp / gm)


def convenient_ic_density(temp=300.0, current=100e-6):
    """The density that Table 3.30 writes as 2.069 nV/rtHz: sqrt(4kT U_T / I_D) at 100 uA and 300 K."""
    return math.sqrt(4 * BOLTZMANN * temp * thermal_voltage(temp) / current)


# Resistor-loaded common-source stage

def cs_stage_output_noise(capacitance, resistance, gm, n, gamma_factor, temp):
    """Integrated output noise in V^2 of a common-source stage loaded by R parallel C:
    kT/C (1 + nΓ gm R), the resistor's kT/C plus the channel's 4kT nΓ gm R^2 over the
    noise bandwidth 1/(4RC)."""
    _positive(capacitance=capacitance, resistance=resistance, gm=gm, n=n, gamma_factor=gamma_factor, temp=temp)
    return BOLTZMANN * temp / capacitance * (1 + n * gamma_factor * gm * resistance)

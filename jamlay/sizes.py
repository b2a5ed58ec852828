"""Size checks that every primitive makes before it draws anything."""

import math
import numbers

from . import tech


class SizeError(ValueError):
    """A size that the kit can't draw, naming the parameter and its limit."""


def number(parameter, value):
    """A length, width or value: a finite real number. A bool is refused, although Python counts it as one."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizeError(f"{parameter}: {value!r} is not a number")
    if not math.isfinite(value):
        raise SizeError(f"{parameter}: {value!r} is not a finite number")
    return value


def whole(parameter, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizeError(f"{parameter}: {value!r} must be a whole number")
    return value


def count(parameter, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizeError(f"{parameter}: {value!r} must be a whole number of at least {least}")


def device(name):
    if not isinstance(name, str) or name not in tech.DEVICES:
        raise SizeError(f"device: {name!r} is not one of {', '.join(sorted(tech.DEVICES))}")
    return tech.DEVICES[name]


def transistor(name, w, l, fingers):
    """Finger width w and length l in um of a device with `fingers` gates."""
    limits = device(name)
    count("fingers", fingers, 1)
    number("w", w)
    number("l", l)
    if w < limits["min_w"] - 1e-9:
        raise SizeError(f"w: finger width {w:.3f} um is below the minimum of {limits['min_w']} um for {name}")
    if not tech.on_grid(w, tech.FINGER_GRID):
        raise SizeError(f"w: finger width {w:.4f} um is not a multiple of {tech.FINGER_GRID * 1000:.0f} nm")
    if l < limits["min_l"] - 1e-9:
        raise SizeError(f"l: {l} um is below the minimum of {limits['min_l']} um for {name}")
    if not tech.on_grid(l):
        raise SizeError(f"l: {l} um is not on the {tech.GRID * 1000:.0f} nm grid")


def rppd_width(w):
    number("w", w)
    least = tech.RULES["Rppd.a"]
    if w < least - 1e-9:
        raise SizeError(f"w: {w} um is below the kit's minimum of {least} um for rppd")
    if not tech.on_grid(w):
        raise SizeError(f"w: {w} um is not on the {tech.GRID * 1000:.0f} nm grid")


def rppd_length(l):
    number("l", l)
    least = tech.RULES["Rppd.e"]
    if l < least - 1e-9:
        raise SizeError(f"l: {l} um is below the kit's minimum segment length of {least} um for rppd")
    if not tech.on_grid(l):
        raise SizeError(f"l: {l} um is not on the {tech.GRID * 1000:.0f} nm grid")


def box(parameter, value):
    """(left, bottom, right, top) in um."""
    if not isinstance(value, (tuple, list)) or len(value) != 4:
        raise SizeError(f"{parameter}: {value!r} is not a box of four numbers (left, bottom, right, top)")
    for side in value:
        number(parameter, side)

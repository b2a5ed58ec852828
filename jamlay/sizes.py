"""Size checks that every primitive makes before it draws anything."""

from . import tech


class SizeError(ValueError):
    """A size that the kit can't draw, naming the parameter and its limit."""


def device(name):
    if name not in tech.DEVICES:
        raise SizeError(f"device: {name!r} is not one of {', '.join(sorted(tech.DEVICES))}")
    return tech.DEVICES[name]


def transistor(name, w, l, fingers):
    limits = device(name)
    if not isinstance(fingers, int) or fingers < 1:
        raise SizeError(f"fingers: {fingers!r} must be a whole number of at least 1")
    finger = w / fingers
    if finger < limits["min_w"] - 1e-9:
        raise SizeError(f"w: finger width {finger:.3f} um is below the minimum of {limits['min_w']} um for {name}")
    if not tech.on_grid(finger, tech.FINGER_GRID):
        raise SizeError(f"w: finger width {finger:.4f} um is not a multiple of {tech.FINGER_GRID * 1000:.0f} nm")
    if l < limits["min_l"] - 1e-9:
        raise SizeError(f"l: {l} um is below the minimum of {limits['min_l']} um for {name}")
    if not tech.on_grid(l):
        raise SizeError(f"l: {l} um is not on the {tech.GRID * 1000:.0f} nm grid")


def count(parameter, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise SizeError(f"{parameter}: {value!r} must be a whole number of at least {least}")


def rppd_width(w):
    least = tech.RULES["Rppd.a"]
    if w < least - 1e-9:
        raise SizeError(f"w: {w} um is below the kit's minimum of {least} um for rppd")
    if not tech.on_grid(w):
        raise SizeError(f"w: {w} um is not on the {tech.GRID * 1000:.0f} nm grid")


def rppd_length(l):
    least = tech.RULES["Rppd.e"]
    if l < least - 1e-9:
        raise SizeError(f"l: {l} um is below the kit's minimum segment length of {least} um for rppd")
    if not tech.on_grid(l):
        raise SizeError(f"l: {l} um is not on the {tech.GRID * 1000:.0f} nm grid")

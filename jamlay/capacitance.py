"""Capacitance of a cap_cmim array by hand, from the kit's area and perimeter figures and its corner spread."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ngspice

MODELS_FILE = "capacitors_mod.lib"
CORNERS_FILE = "cornerCAP.lib"
CORNERS = ("typ", "wcs", "bcs")

# the reference arrays, one in each form, and the corners they are signed off at
REFERENCE = ("cmim_array_1p", "cmim_plain_1p")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "primitives.limits.toml"

# Share of the typical figure that the limit leaves for the extracted wiring from top to bot
WIRING = 0.05

NUMBER = ngspice.NUMBER

# How the kit's cap_cmim hands its size to cmim_core. The hand figure below takes w and l in um
# against CJ per um2 and CJSW per um, which holds only for exactly this form.
FORM = r"\bcmim_core\s+l\s*=\s*l/sf\s+w\s*=\s*w/sf\b[^\n]*\bscale\s*=\s*1\b"


class CapacitanceError(ValueError):
    """The kit's capacitor files are missing, or say something that the hand figure can't read."""


@dataclass(frozen=True)
class Model:
    """cmim_core as the kit gives it: CJ per corner in F/um2, CJSW in F/um, and its temperature terms."""

    area: dict
    perimeter: float
    tc1: float
    tc2: float
    tnom: float


def kit_models(kit="ihp-sg13g2"):
    try:
        return ngspice.kit_models(kit)
    except ngspice.NgspiceError as error:
        raise CapacitanceError(str(error)) from error


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CapacitanceError(f"can't read {path}: {error}") from error


def _number(path, name, text):
    if not re.fullmatch(NUMBER, text):
        raise CapacitanceError(f"{path}: {name} = {text!r} is not a number")
    return float(text)


def _core(path, text):
    cards = re.findall(r"(?im)^\s*\.model\s+cmim_core\s+c\s*\((.*)\)\s*$", text)
    if len(cards) != 1:
        raise CapacitanceError(f"{path}: the model cmim_core is given {len(cards)} times, not once")
    values = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", cards[0]):
        if key.upper() in values:
            raise CapacitanceError(f"{path}: cmim_core sets {key} twice")
        values[key.upper()] = value
    if values.get("CJ", "").lower() != "cap_carea":
        raise CapacitanceError(f"{path}: cmim_core takes CJ = {values.get('CJ')!r}, not the corner's cap_carea")
    found = {}
    for key in ("CJSW", "TC1", "TC2", "TNOM"):
        if key not in values:
            raise CapacitanceError(f"{path}: cmim_core has no {key}")
        found[key] = _number(path, key, values[key])
    if found["CJSW"] < 0:
        raise CapacitanceError(f"{path}: CJSW = {found['CJSW']} is negative")
    return found


def _form(path, text):
    body = re.search(r"(?ims)^\.subckt\s+cap_cmim\b(.*?)^\.ends\b", text)
    if not body:
        raise CapacitanceError(f"{path}: no subcircuit cap_cmim")
    scale = re.findall(rf"(?im)^\s*\.param\s+sf\s*=\s*({NUMBER})\s*$", body[1])
    if len(scale) != 1 or float(scale[0]) != 1e-6:
        raise CapacitanceError(f"{path}: cap_cmim sets sf to {scale}, not once to 1e-6")
    cards = re.findall(r"(?im)^\s*C\w*\s+\S+\s+\S+\s+cmim_core\b.*$", body[1])
    if not cards:
        raise CapacitanceError(f"{path}: cap_cmim holds no cmim_core card")
    for card in cards:
        if not re.search(FORM, card, re.I):
            raise CapacitanceError(f"{path}: cap_cmim passes its size to cmim_core in another form: {card.strip()}")


def _corner_area(path, text, corner):
    section = re.search(rf"(?ims)^\.lib\s+cap_{corner}\s*$(.*?)^\.endl\s+cap_{corner}\s*$", text)
    if not section:
        raise CapacitanceError(f"{path}: no section cap_{corner}")
    includes = re.findall(r"(?im)^\s*\.include\s+(\S+)\s*$", section[1])
    if includes != [MODELS_FILE]:
        raise CapacitanceError(f"{path}: cap_{corner} includes {includes}, not {MODELS_FILE} alone")
    lines = re.findall(r"(?im)^\s*\.param\s+cap_carea\s*=\s*(.*?)\s*$", section[1])
    if len(lines) != 1:
        raise CapacitanceError(f"{path}: cap_{corner} sets cap_carea {len(lines)} times, not once")
    if not re.fullmatch(rf"{NUMBER}(?:\s*\*\s*{NUMBER})*", lines[0]):
        raise CapacitanceError(f"{path}: cap_{corner} sets cap_carea = {lines[0]!r}, not a product of numbers")
    value = math.prod(float(factor) for factor in lines[0].split("*"))
    if not value > 0:
        raise CapacitanceError(f"{path}: cap_{corner} sets cap_carea to {value}, not a positive figure")
    return value


def read_model(folder=None):
    """The kit's cmim_core at every corner, after checking how cap_cmim sizes it."""
    folder = Path(folder) if folder else kit_models()
    models_path = folder / MODELS_FILE
    text = _text(models_path)
    core = _core(models_path, text)
    _form(models_path, text)

    corners_path = folder / CORNERS_FILE
    text = _text(corners_path)
    area = {corner: _corner_area(corners_path, text, corner) for corner in CORNERS}
    return Model(area, core["CJSW"], core["TC1"], core["TC2"], core["TNOM"])


def unit(model, corner, width, length, temp):
    """One cap_cmim of width x length (um) at a cap corner (typ, wcs, bcs) and temperature (C), in F."""
    if corner not in model.area:
        raise CapacitanceError(f"corner: {corner!r} is not one of {', '.join(model.area)}")
    if min(width, length) <= 0:
        raise ValueError("width and length must be positive")
    rise = temp - model.tnom
    drift = 1 + model.tc1 * rise + model.tc2 * rise ** 2
    return (model.area[corner] * width * length + 2 * model.perimeter * (width + length)) * drift


def array(model, cell, corner, temp):
    """Top to bot of a CmimArray in either form, in F. Only the active units count, since a dummy
    has both plates on bot."""
    return cell.units * unit(model, corner, cell.side, cell.side, temp)


def corner_figures(model, cell, corners):
    """Hand figure in F at each corner of a limits file, whose cap key names the kit's corner (typ when absent)."""
    return {corner["name"]: array(model, cell, corner.get("cap", "typ"), corner["temp"]) for corner in corners}


def limits(figures, typical):
    """min and max in pF: the least figure, and the greatest plus WIRING of the typical one, to 10 fF outwards."""
    least = min(figures.values()) * 1e12
    greatest = (max(figures.values()) + WIRING * typical) * 1e12
    return math.floor(round(least * 100, 6)) / 100, math.ceil(round(greatest * 100, 6)) / 100


def form(cell):
    dummies = len(cell.grid()) - cell.units
    return f"in a ring of {dummies} dummies" if dummies else "without dummies"


def main(argv=None):
    import argparse
    import sys
    import tomllib

    from . import cells
    from .primitives.capacitor import CmimArray

    parser = argparse.ArgumentParser(prog="python -m jamlay.capacitance")
    parser.add_argument("cells", nargs="*", default=list(REFERENCE))
    arguments = parser.parse_args(argv)
    chosen = []
    for name in arguments.cells:
        cell = cells.CELLS[name]() if name in cells.CELLS else None
        if not isinstance(cell, CmimArray):
            print(f"jamlay: {name!r} is not a reference MIM array ({', '.join(REFERENCE)})", file=sys.stderr)
            return 1
        chosen.append(cell)

    try:
        with open(LIMITS, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        model = read_model()
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"jamlay: can't read the corners of {LIMITS}: {error}", file=sys.stderr)
        return 1
    except CapacitanceError as error:
        print(f"jamlay: {error}", file=sys.stderr)
        return 1

    print(f"cmim_core: CJ {', '.join(f'{corner} {value * 1e15:.4g}' for corner, value in model.area.items())} fF/um2, "
          f"CJSW {model.perimeter * 1e15:.4g} fF/um, TC1 {model.tc1:g}, TC2 {model.tc2:g}, TNOM {model.tnom:g}")
    for cell in chosen:
        unit_tt = unit(model, "typ", cell.side, cell.side, 27)
        print(f"{cell.name}: {cell.units} units of {cell.side:g} x {cell.side:g} um {form(cell)}, "
              f"{unit_tt * 1e15:.3f} fF each at typ, 27 C")
        figures = corner_figures(model, cell, corners)
        for corner in corners:
            print(f"  {corner['name']} (cap {corner.get('cap', 'typ')}, {corner['temp']} C): "
                  f"{figures[corner['name']] * 1e12:.4f} pF")
        typical = figures["tt"]
        low, high = limits(figures, typical)
        print(f"  limits: {low:.2f} to {high:.2f} pF (wiring allowance {WIRING * typical * 1e15:.1f} fF)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

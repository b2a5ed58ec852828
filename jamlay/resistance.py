"""Resistance and matching of straight rppd segments at the corners, from the kit's own model files."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import rppd
from .rppd import CORNERS_FILE, MODELS_FILE, KitError  # noqa: F401

MISMATCH_FILE = "resistors_mod_mismatch.lib"
SECTIONS = ("typ", "bcs", "wcs")
NOMINAL = 27.0  # r3_cmc's default tnom, which the kit's card leaves alone

MISMATCH_DRAW = "gauss(1,1,(mm_ok!=1?0:1))"


@dataclass(frozen=True)
class Rppd:
    """rppd as the kit models it. Lengths in um, sheet resistance in Ohm/sq, contacts in Ohm um."""

    sheet: dict        # by corner section: typ, bcs, wcs
    instance_gain: float  # the subcircuit's W = w + instance_gain
    model_gain: float     # the card's xw, added again inside r3_cmc
    contact: float     # each end, divided by the drawn width
    tc1: float
    tc2: float
    contact_tc1: float
    mismatch_sheet: float   # % um, relative, over sqrt(l w)
    mismatch_width: float   # um^1.5, absolute, over sqrt(l)
    mismatch_length: float  # um^1.5, absolute, over sqrt(w)

    @property
    def typical(self):
        """The figures at tt and 27 C that a serpentine is sized with."""
        return rppd.Typical(self.sheet["typ"], self.instance_gain, self.model_gain, self.contact)

    def width(self, w):
        """Effective width of a segment drawn w um wide."""
        return self.typical.width(w)

    def body(self, w, l, section="typ", temp=NOMINAL):
        """Resistance of the poly between the contacts, in Ohm."""
        if section not in self.sheet:
            raise KitError(f"{section!r} is not one of {', '.join(self.sheet)}")
        rise = temp - NOMINAL
        return self.sheet[section] * l / self.width(w) * (1 + rise * (self.tc1 + rise * self.tc2))

    def contacts(self, w, temp=NOMINAL):
        """Both ends together, in Ohm."""
        return 2 * self.contact / w * (1 + (temp - NOMINAL) * self.contact_tc1)

    def segment(self, w, l, section="typ", temp=NOMINAL):
        return self.body(w, l, section, temp) + self.contacts(w, temp)

    def length(self, w, ohms):
        """Length in um of one segment of `ohms` at the typical corner and 27 C."""
        return self.typical.length(w, ohms)

    def spread(self, w, l):
        """Relative 1-sigma of one segment's body from the kit's local variation.

        r3_cmc scales the sheet term by the instance's area and the width and length terms by the
        other side, each with the instance's own W (w plus the subcircuit's gain) and L.
        """
        wide, long = w + self.instance_gain, l
        sheet = 0.01 * self.mismatch_sheet / math.sqrt(wide * long)
        width = self.mismatch_width / math.sqrt(long) / self.width(w)
        length = self.mismatch_length / math.sqrt(wide) / l
        return math.sqrt(sheet**2 + width**2 + length**2)


def kit_models(kit=rppd.KIT):
    return rppd.models_folder(kit)


def read_rppd(folder=None):
    """rppd's sheet, contact and temperature terms and its local variation, after checking their forms."""
    folder = Path(folder) if folder else kit_models()
    typical = rppd.read(folder)
    sheets = {section: typical.sheet if section == "typ" else rppd.sheet(folder, section) for section in SECTIONS}

    # temperature terms of the nominal card
    path = folder / MODELS_FILE
    _, card, _ = rppd.subcircuit(path)
    values = {key: rppd.number(path, key, card.get(key)) for key in ("tc1", "tc2", "tc1rc")}

    # mismatch model, which must describe the same device
    path = folder / MISMATCH_FILE
    mismatch_parameters, mismatch_card, device = rppd.subcircuit(path)
    if (rppd.geometry(path, mismatch_parameters, mismatch_card) != typical.instance_gain
            or rppd.contact(path, mismatch_parameters) != typical.contact):
        raise KitError(f"{path}: rppd's geometry differs from {MODELS_FILE}")
    if device.get("sw_mman") != "1":
        raise KitError(f"{path}: rppd does not switch on its local variation (sw_mman = 1)")
    for key in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        if device.get(key) != MISMATCH_DRAW:
            raise KitError(f"{path}: {key} = {device.get(key)!r} is not the draw that the hand model reads")
    spreads = {}
    for key in ("smm_rsh", "smm_w", "smm_l"):
        spreads[key] = rppd.number(path, key, mismatch_card.get(key))
        if spreads[key] <= 0:
            raise KitError(f"{path}: {key} = {spreads[key]} is not a positive sigma")

    return Rppd(sheet=sheets, instance_gain=typical.instance_gain, model_gain=typical.model_gain,
                contact=typical.contact, tc1=values["tc1"], tc2=values["tc2"], contact_tc1=values["tc1rc"],
                mismatch_sheet=spreads["smm_rsh"], mismatch_width=spreads["smm_w"], mismatch_length=spreads["smm_l"])


def halves(kit, w, l, per_half):
    """1-sigma of (R_am - R_mb)/R_half in percent, for two halves of `per_half` segments each.

    Every segment draws its own variation and the contacts draw none. The kit's draw is
    1 + N(0, 1) standard deviations, so each segment also shifts by one sigma, but the shift
    is the same in both halves and leaves the difference alone.
    """
    if per_half < 1:
        raise ValueError("per_half must be at least 1")
    body, whole = kit.body(w, l), kit.segment(w, l)
    return 100 * kit.spread(w, l) * math.sqrt(2 / per_half) * body / whole


def band(figures, allowance):
    """(least, greatest) of the figures, widened by the relative allowance."""
    return min(figures) * (1 - allowance), max(figures) * (1 + allowance)


# Reference instance at the corners of the library's specification

ALLOWANCE = 0.01  # the LVS tolerance on a resistor's length


def corners(root=None):
    import tomllib

    root = Path(root or Path(__file__).resolve().parent.parent)
    with open(root / "signoff" / "primitives.limits.toml", "rb") as handle:
        return [(corner["name"], corner.get("res", "typ"), float(corner["temp"])) for corner in tomllib.load(handle)["corner"]]


def main():
    from . import cells, pelgrom

    kit = read_rppd()
    array = cells.CELLS["rppd_serp_10k"]()
    print(f"rppd: sheet {kit.sheet} Ohm/sq, width + {kit.instance_gain:.4f} + {kit.model_gain:.4f} um, "
          f"contact {kit.contact:.1f} Ohm um per end, tc1 {kit.tc1:g}, tc2 {kit.tc2:g}, contact tc1 {kit.contact_tc1:g}")
    print(f"{array.name}: {array.segments} segments of {array.w:g} x {array.l:g} um")
    figures = []
    for name, section, temp in corners():
        body, contacts = kit.body(array.w, array.l, section, temp), kit.contacts(array.w, temp)
        total = array.segments * (body + contacts)
        figures.append(total / 1000)
        print(f"  {name} (res_{section}, {temp:g} C): segment body {body:.2f} Ohm, contacts {contacts:.2f} Ohm, "
              f"array {total / 1000:.4f} kOhm")
    least, greatest = band(figures, ALLOWANCE)
    print(f"  limits {math.floor(least * 100) / 100:.2f} to {math.ceil(greatest * 100) / 100:.2f} kOhm")

    sigma = halves(kit, array.w, array.l, array.segments // 2)
    k = pelgrom.allowance(40)
    print(f"  halves: segment spread {kit.spread(array.w, array.l) * 100:.4f}%, match sigma {sigma:.4f}%, "
          f"k {k:.3f}, limit {k * sigma:.3f}%")


if __name__ == "__main__":
    main()

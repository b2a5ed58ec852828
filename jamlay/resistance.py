"""Resistance and matching of straight rppd segments from the kit's own model files."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ngspice

CORNERS_FILE = "cornerRES.lib"
MODELS_FILE = "resistors_mod.lib"
MISMATCH_FILE = "resistors_mod_mismatch.lib"
SECTIONS = ("typ", "bcs", "wcs")
NOMINAL = 27.0  # r3_cmc's default tnom, which the kit's card leaves alone

NUMBER = ngspice.NUMBER

# The hand model rests on exactly these forms in the kit's rppd subcircuit: a straight segment
# (b = 0) is l long, the instance is drawn w plus a fixed gain wide, and each end adds rzspec/w.
FORMS = {
    "leff": r"\(b\+1\)\*l\+\(2/kappa\*weff\+ps\)\*b",
    "rz": r"rzspec/w-\(postsim>0\)\*rqrc/w",
}
DEVICE = r"(?im)^NR1\s+1\s+bn\s+2\s+dt\s+res_rppd\s+L\s*=\s*leff\s+W\s*=\s*weff\s+m\s*=\s*m\b"
MISMATCH_DRAW = "gauss(1,1,(mm_ok!=1?0:1))"

# r3_cmc parameters that would change the hand model if the card set them
UNREAD = ("tnom", "xl", "xlw", "nwxw", "wexw", "fdxwinf", "rcw", "tc2rc", "tc1l", "tc2l", "tc1w", "tc2w",
          "tc1wl", "tc2wl", "sw_mmgeo", "sig_rsh", "sig_w", "sig_l", "nsig_rsh", "nsig_w", "nsig_l")


class KitError(ValueError):
    """The kit's resistor files are missing, or say something that the hand model can't read."""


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

    def width(self, w):
        """Effective width of a segment drawn w um wide."""
        return w + self.instance_gain + self.model_gain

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
        return (ohms - self.contacts(w)) * self.width(w) / self.sheet["typ"]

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


def kit_models(kit="ihp-sg13g2"):
    try:
        return ngspice.kit_models(kit)
    except ngspice.NgspiceError as error:
        raise KitError(str(error)) from error


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"can't read {path}: {error}") from error


def _number(path, key, text):
    if not re.fullmatch(NUMBER, text or ""):
        raise KitError(f"{path}: {key} = {text!r} is not a number")
    return float(text)


def _statements(body):
    """The subcircuit's lines with continuations joined and ; comments dropped."""
    lines = []
    for line in body.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def _assignments(statement):
    """name=value pairs of one statement, with the spaces inside quoted values removed."""
    found = {}
    for name, quoted, plain in re.findall(r"(\w+)\s*=\s*(?:'([^']*)'|(\S+))", statement):
        found[name.lower()] = re.sub(r"\s+", "", quoted or plain)
    return found


def _subcircuit(path):
    match = re.search(r"(?ims)^\.subckt\s+rppd\s+1\s+2\s+bn\s*$(.*?)^\.ends\s+rppd\b", _text(path))
    if not match:
        raise KitError(f"{path}: no subcircuit rppd with the ports 1 2 bn")
    statements = _statements(match[1])
    parameters = [line for line in statements if line.lower().startswith(".param")]
    cards = [line for line in statements if line.lower().startswith(".model res_rppd ")]
    if len(parameters) != 1 or len(cards) != 1:
        raise KitError(f"{path}: rppd holds {len(parameters)} .param and {len(cards)} res_rppd cards, not one each")
    devices = [line for line in statements if re.match(DEVICE, line)]
    if len(devices) != 1:
        raise KitError(f"{path}: rppd does not place res_rppd once as NR1 1 bn 2 dt with L=leff W=weff m=m")
    return _assignments(parameters[0]), _assignments(cards[0].split(None, 3)[-1]), _assignments(devices[0])


def _geometry(path, parameters, card):
    for key, form in FORMS.items():
        if not re.fullmatch(form, parameters.get(key, "")):
            raise KitError(f"{path}: {key} = {parameters.get(key)!r} is not in the form that the hand model reads")
    gain = re.fullmatch(rf"w\+({NUMBER})", parameters.get("weff", ""))
    if not gain:
        raise KitError(f"{path}: weff = {parameters.get('weff')!r} is not w plus a number")
    if card.get("rc") != "rz" or card.get("rsh") != "rsh_rppd":
        raise KitError(f"{path}: the res_rppd card does not take rsh = rsh_rppd and rc = rz")
    unread = sorted(set(card) & set(UNREAD))
    if unread:
        raise KitError(f"{path}: the res_rppd card sets {', '.join(unread)}, which the hand model leaves out")
    return float(gain[1]) * 1e6


def _sheets(folder):
    path = folder / CORNERS_FILE
    text = _text(path)
    sheets = {}
    for section in SECTIONS:
        match = re.search(rf"(?ims)^\.lib\s+res_{section}\s*$(.*?)^\.endl\s+res_{section}\b", text)
        if not match:
            raise KitError(f"{path}: no section res_{section}")
        found = re.findall(r"(?im)^\s*\.param\s+rsh_rppd\s*=\s*(\S+)\s*$", match[1])
        if len(found) != 1:
            raise KitError(f"{path}: rsh_rppd is set {len(found)} times in res_{section}, not once")
        value = _number(path, f"rsh_rppd in res_{section}", found[0])
        if not math.isfinite(value) or value <= 0:
            raise KitError(f"{path}: rsh_rppd = {found[0]} in res_{section} is not a positive sheet resistance")
        sheets[section] = value
    return sheets


def read_rppd(folder=None):
    """rppd's sheet, contact and temperature terms and its local variation, after checking their forms."""
    folder = Path(folder) if folder else kit_models()
    sheets = _sheets(folder)

    # nominal model
    path = folder / MODELS_FILE
    parameters, card, _ = _subcircuit(path)
    gain = _geometry(path, parameters, card)
    values = {key: _number(path, key, card.get(key)) for key in ("xw", "tc1", "tc2", "tc1rc")}
    contact = _number(path, "rzspec", parameters.get("rzspec"))
    if contact <= 0:
        raise KitError(f"{path}: rzspec = {contact} is not a positive contact resistance")

    # mismatch model, which must describe the same device
    path = folder / MISMATCH_FILE
    mismatch_parameters, mismatch_card, device = _subcircuit(path)
    if _geometry(path, mismatch_parameters, mismatch_card) != gain or mismatch_parameters.get("rzspec") != parameters.get("rzspec"):
        raise KitError(f"{path}: rppd's geometry differs from {MODELS_FILE}")
    if device.get("sw_mman") != "1":
        raise KitError(f"{path}: rppd does not switch on its local variation (sw_mman = 1)")
    for key in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        if device.get(key) != MISMATCH_DRAW:
            raise KitError(f"{path}: {key} = {device.get(key)!r} is not the draw that the hand model reads")
    spreads = {}
    for key in ("smm_rsh", "smm_w", "smm_l"):
        spreads[key] = _number(path, key, mismatch_card.get(key))
        if spreads[key] <= 0:
            raise KitError(f"{path}: {key} = {spreads[key]} is not a positive sigma")

    return Rppd(sheet=sheets, instance_gain=gain, model_gain=values["xw"], contact=contact * 1e6,
                tc1=values["tc1"], tc2=values["tc2"], contact_tc1=values["tc1rc"],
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

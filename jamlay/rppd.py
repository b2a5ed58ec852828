"""rppd at tt and 27 C from the kit's model files, as the serpentine sizes a segment."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ngspice

KIT = ngspice.KIT
CORNERS_FILE = "cornerRES.lib"
MODELS_FILE = "resistors_mod.lib"

NUMBER = ngspice.NUMBER

# The hand model rests on exactly these forms in the kit's rppd subcircuit: a straight segment
# (b = 0) is l long, the instance is drawn w plus a fixed gain wide, and each end adds rzspec/w.
FORMS = {
    "leff": r"\(b\+1\)\*l\+\(2/kappa\*weff\+ps\)\*b",
    "rz": r"rzspec/w-\(postsim>0\)\*rqrc/w",
}
DEVICE = r"(?im)^NR1\s+1\s+bn\s+2\s+dt\s+res_rppd\s+L\s*=\s*leff\s+W\s*=\s*weff\s+m\s*=\s*m\b"

# r3_cmc parameters that would change the hand model if the card set them
UNREAD = ("tnom", "xl", "xlw", "nwxw", "wexw", "fdxwinf", "rcw", "tc2rc", "tc1l", "tc2l", "tc1w", "tc2w",
          "tc1wl", "tc2wl", "sw_mmgeo", "sig_rsh", "sig_w", "sig_l", "nsig_rsh", "nsig_w", "nsig_l")


class KitError(ValueError):
    """The kit's resistor files are missing, or say something that the hand model can't read."""


@dataclass(frozen=True)
class Typical:
    """rppd at tt and 27 C. Lengths in um, sheet resistance in Ohm/sq, contacts in Ohm um."""

    sheet: float
    instance_gain: float  # the subcircuit's W = w + instance_gain
    model_gain: float     # the card's xw, added again inside r3_cmc
    contact: float        # each end, divided by the drawn width

    def width(self, w):
        """Effective width of a segment drawn w um wide."""
        return w + self.instance_gain + self.model_gain

    def segment(self, w, l):
        """One straight segment with both ends, in Ohm."""
        return self.sheet * l / self.width(w) + 2 * self.contact / w

    def length(self, w, ohms):
        """Length in um of one segment of `ohms`."""
        return (ohms - 2 * self.contact / w) * self.width(w) / self.sheet


def models_folder(kit=KIT):
    try:
        return ngspice.kit_models(kit)
    except ngspice.NgspiceError as error:
        raise KitError(str(error)) from error


# Reading the kit's files

def text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"can't read {path}: {error}") from error


def number(path, key, text):
    if not re.fullmatch(NUMBER, text or ""):
        raise KitError(f"{path}: {key} = {text!r} is not a number")
    return float(text)


def statements(body):
    """The subcircuit's lines with continuations joined and ; comments dropped."""
    lines = []
    for line in body.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def assignments(statement):
    """name=value pairs of one statement, with the spaces inside quoted values removed."""
    found = {}
    for name, quoted, plain in re.findall(r"(\w+)\s*=\s*(?:'([^']*)'|(\S+))", statement):
        found[name.lower()] = re.sub(r"\s+", "", quoted or plain)
    return found


def subcircuit(path):
    """The .param, the res_rppd card and the device line of rppd, each as name=value pairs."""
    match = re.search(r"(?ims)^\.subckt\s+rppd\s+1\s+2\s+bn\s*$(.*?)^\.ends\s+rppd\b", text(path))
    if not match:
        raise KitError(f"{path}: no subcircuit rppd with the ports 1 2 bn")
    found = statements(match[1])
    parameters = [line for line in found if line.lower().startswith(".param")]
    cards = [line for line in found if line.lower().startswith(".model res_rppd ")]
    if len(parameters) != 1 or len(cards) != 1:
        raise KitError(f"{path}: rppd holds {len(parameters)} .param and {len(cards)} res_rppd cards, not one each")
    devices = [line for line in found if re.match(DEVICE, line)]
    if len(devices) != 1:
        raise KitError(f"{path}: rppd does not place res_rppd once as NR1 1 bn 2 dt with L=leff W=weff m=m")
    return assignments(parameters[0]), assignments(cards[0].split(None, 3)[-1]), assignments(devices[0])


def geometry(path, parameters, card):
    """The subcircuit's width gain in um, after checking the forms that the hand model reads."""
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


def contact(path, parameters):
    """rzspec in Ohm um."""
    value = number(path, "rzspec", parameters.get("rzspec"))
    if value <= 0:
        raise KitError(f"{path}: rzspec = {value} is not a positive contact resistance")
    return value * 1e6


def sheet(folder, section):
    """rsh_rppd of one section of the corner library, in Ohm/sq."""
    path = Path(folder) / CORNERS_FILE
    match = re.search(rf"(?ims)^\.lib\s+res_{section}\s*$(.*?)^\.endl\s+res_{section}\b", text(path))
    if not match:
        raise KitError(f"{path}: no section res_{section}")
    found = re.findall(r"(?im)^\s*\.param\s+rsh_rppd\s*=\s*(\S+)\s*$", match[1])
    if len(found) != 1:
        raise KitError(f"{path}: rsh_rppd is set {len(found)} times in res_{section}, not once")
    value = number(path, f"rsh_rppd in res_{section}", found[0])
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{path}: rsh_rppd = {found[0]} in res_{section} is not a positive sheet resistance")
    return value


def read(folder=None):
    """rppd's sheet resistance at typ, its width gains and its contact resistance."""
    folder = Path(folder) if folder else models_folder()
    typical = sheet(folder, "typ")
    path = folder / MODELS_FILE
    parameters, card, _ = subcircuit(path)
    gain = geometry(path, parameters, card)
    return Typical(sheet=typical, instance_gain=gain, model_gain=number(path, "xw", card.get("xw")),
                   contact=contact(path, parameters))

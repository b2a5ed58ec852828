"""The sizing search's score of one candidate from its figures at the corners of the specification and the crossings."""

import math
import numbers
from dataclasses import dataclass, field

CORNERS = ("tt", "slow", "fast", "ss_bcs", "slow_cold", "fast_hot", "ff_wcs")

# figure: (least, most), None where there is no bound on that side
BOUNDS = {
    "zt_1meg_kohm": (8.2, 11.8),
    "bw_mhz": (60.0, None),
    "peaking_db": (None, 0.5),
    "pm_deg": (50.0, None),
    "t_real_100k": (1.0, None),
    "in_1meg_pa": (None, 3.0),
    "noise_factor": (None, 1.3),
    "psrr_1meg_db": (30.0, None),
    "idd_ma": (None, 3.0),
    "margin_v": (0.1, None),
}
STEP = 0.5      # mV, the move of out over the supply step, either sign
LIVE = 0.2      # fraction of the corner's nominal allowed to the bias core's current and the .op supply current
PENALTY = 10.0  # per missing or garbled figure

# figure: key of the nominal it is held to
NOMINAL = {"ib_ua": "ib_ua", "idd_op_ma": "idd_ma"}
SCORED = tuple(BOUNDS) + ("step_mv",) + tuple(NOMINAL)


class ScoreError(ValueError):
    """Inputs the score can't be taken from at all: no nominal for a corner, or an area that is not a number."""


@dataclass(frozen=True)
class Score:
    feasible: bool
    shortfall: float
    supply_ma: float | None
    area_um2: float
    misses: tuple = ()
    least: dict = field(default_factory=dict)
    missing: int = 0        # figures that were missing or garbled

    def key(self):
        # A figure that was never measured ranks below any measured miss, however large.
        if self.feasible:
            return (0, 0, self.supply_ma, self.area_um2)
        return (1, self.missing, self.shortfall, self.area_um2)


def number(value):
    """The value as a float, or None when it is not a finite real number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        return None
    value = float(value)
    return value if math.isfinite(value) else None


def text(value):
    return f"{value:.6g}"


# Bounds

def judge(name, value, nominal):
    """Signed margin to the bound (positive inside), shortfall past it, and the bound in words."""
    if name in BOUNDS:
        least, most = BOUNDS[name]
        sides = []
        if least is not None:
            sides.append((value - least, (least - value) / abs(least), f"at least {text(least)}"))
        if most is not None:
            sides.append((most - value, (value - most) / abs(most), f"at most {text(most)}"))
        return min(sides)

    if name == "step_mv":
        return STEP - abs(value), (abs(value) - STEP) / STEP, f"at most {text(STEP)} either way"

    # The live check's margin is a fraction of the nominal, not in the figure's unit.
    deviation = abs(value / nominal - 1)
    return LIVE - deviation, (deviation - LIVE) / LIVE, f"within {LIVE:.0%} of {text(nominal)}"


def nominals(nominal, corners):
    found = {}
    for corner in corners:
        entry = nominal.get(corner) if isinstance(nominal, dict) else None
        if not isinstance(entry, dict):
            raise ScoreError(f"no nominal for {corner}")
        for name, key in NOMINAL.items():
            value = number(entry.get(key))
            if value is None or value == 0:
                raise ScoreError(f"the nominal {key} at {corner} is {entry.get(key)!r}, not a nonzero number")
            found[corner, name] = value
    return found


# Score

def score(figures, nominal, area_um2, corners=CORNERS):
    corners = tuple(corners)
    if not corners:
        raise ScoreError("no corners to score")
    area = number(area_um2)
    if area is None or area < 0:
        raise ScoreError(f"area {area_um2!r} is not a number of um2")
    if not isinstance(figures, dict):
        raise ScoreError(f"figures must be a dict by corner, not {type(figures).__name__}")
    held = nominals(nominal, corners)

    misses = []
    shortfall = 0.0
    missing = 0
    least = {}
    supply = []
    for corner in corners:
        entry = figures.get(corner)
        if not isinstance(entry, dict):
            misses.append(f"{corner} has no figures")
            shortfall += PENALTY * len(SCORED)
            missing += len(SCORED)
            continue
        if "error" in entry:
            misses.append(f"{corner} failed: {entry['error']}")
            shortfall += PENALTY * len(SCORED)
            missing += len(SCORED)
            continue

        for name in SCORED:
            if name not in entry:
                misses.append(f"{name} is missing at {corner}")
                shortfall += PENALTY
                missing += 1
                continue
            value = number(entry[name])
            if value is None:
                misses.append(f"{name} is {entry[name]!r} at {corner}, not a number")
                shortfall += PENALTY
                missing += 1
                continue

            margin, past, bound = judge(name, value, held.get((corner, name)))
            if margin < 0:
                misses.append(f"{name} is {text(value)} at {corner}, {bound}")
                shortfall += past
            if name not in least or margin < least[name][2]:
                least[name] = (corner, value, margin)
            if name == "idd_ma":
                supply.append(value)

    feasible = not misses
    supply_ma = max(supply) if len(supply) == len(corners) else None
    return Score(feasible, 0.0 if feasible else shortfall, supply_ma, area, tuple(misses), least, missing)


def best(scores):
    """Index of the best score, the first one on a tie."""
    scores = list(scores)
    if not scores:
        raise ScoreError("no scores to choose from")
    for index, entry in enumerate(scores):
        if not isinstance(entry, Score):
            raise ScoreError(f"entry {index} is a {type(entry).__name__}, not a Score")
    return min(range(len(scores)), key=lambda index: scores[index].key())

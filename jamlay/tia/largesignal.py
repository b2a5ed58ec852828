"""Figures of the amplifier's large-signal benches, from the waveforms and values that each deck writes.

signoff runs `python -m jamlay.tia.largesignal BENCH` after each run of the deck (the bench's post),
in the project's root, with the run's folder in SIGNOFF_DIR and its corner in SIGNOFF_CORNER. The
deck prints its operating point into run.log and writes its waveforms with wrdata (one time or sweep
column, then one column a vector). Every bench that starts from .op is held to the live operating
point: Idd and v(rb) (I_B times R_B, a fixed resistor at each corner) within 20% of the corner's
nominal in design/tia_nominal.toml. A file, column, value or corner that is missing or can't be read
stops the script with a message and a non-zero exit, which signoff counts as a failed run.
"""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
NOMINAL = ROOT / "design" / "tia_nominal.toml"

LIVE = 0.2          # .op's Idd and v(rb) within this fraction of the corner's nominal
DEAD = 0.5          # Idd at the end of a ramp below this fraction of nominal is a core that did not start
WINDOW = 1e-3       # V, out within this of its target counts as settled (startup, overload)
STEP_SHARE = 0.01   # pulse: within this share of the output step
LINEAR = 0.1        # dc: the transimpedance within this share of its value at zero input
VDD_MARK = 0.9      # startup: settling is counted from vdd at this share of its final value
# startup: each ramp's file, figure and the stop time of its tran in benches/startup.sp
RAMPS = (("ramp_1us.txt", "settle_us", 121e-6), ("ramp_1ms.txt", "settle_slow_us", 1.12e-3))

# ngspice falls back to a short transient when gmin and source stepping both fail; 10 us of it leaves
# the 4 us reference filter short of its operating point
OPTRAN = "Transient op started"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A run whose files or values can't give its figures."""


# Reading

def printed(log, names):
    """The values that the deck printed as `name = value` into its log, one each."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise BenchError(f"can't read {log}: {error}") from error
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if len(values) != 1:
            raise BenchError(f"{log}: {name} printed {len(values)} times, not once")
        found[name] = float(values[0])
        if not math.isfinite(found[name]):
            raise BenchError(f"{log}: {name} is {values[0]}")
    return found


def table(path, columns):
    """The columns of a wrdata file (with vector names, one scale) by name, the scale first."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from error
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path} lacks the columns {', '.join(missing)} (it has {', '.join(names)})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: {len(values)} values for {len(names)} columns, or one not finite")
        rows.append(values)
    if len(rows) < 3:
        raise BenchError(f"{path} holds {len(rows)} rows, too few for a waveform")
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise BenchError(f"{path}: the scale {names[0]} does not rise at every row")
    return {name: data[:, names.index(name)] for name in columns}


def nominal(corner, path=None):
    """The corner's nominal Idd (mA) and v(rb) (V)."""
    path = NOMINAL if path is None else path
    try:
        with open(path, "rb") as handle:
            every = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"nominal {path}: {error}") from error
    entry = every.get(corner)
    if not isinstance(entry, dict):
        raise BenchError(f"{path} has no nominal for corner {corner!r}; write it with python -m jamlay.tia.nominal")
    try:
        return float(entry["idd_ma"]), float(entry["vrb_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: corner {corner} lacks a number for {error}") from error


# Measures

def live(idd, vrb, nominal_idd, nominal_vrb, share=LIVE):
    """What is wrong with an operating point whose Idd or v(rb) is away from the nominal; empty when live."""
    misses = []
    for what, value, expected in (("Idd", idd, nominal_idd), ("v(rb)", vrb, nominal_vrb)):
        if not abs(value - expected) <= share * abs(expected):
            misses.append(f"{what} {value:.4g} is not within {share:.0%} of its nominal {expected:.4g}")
    return misses


def crossing(t, y, level, rising=True, after=None):
    """The first time after `after` at which y passes `level` in the given sense, by linear interpolation."""
    start = 0 if after is None else int(np.searchsorted(t, after))
    above = y >= level if rising else y <= level
    for k in range(max(start, 1), len(t)):
        if above[k] and not above[k - 1]:
            instant = float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))
            if after is None or instant > after:
                return instant
    raise BenchError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g}")


def settle(t, y, target, window, start):
    """Seconds from `start` until y stays within `window` of `target`, 0 if it already does by then.

    None when the last point is still outside, so a run that never settles can't read as fast.
    """
    outside = np.abs(y - target) > window
    if outside[-1]:
        return None
    late = np.nonzero(outside)[0]
    if not len(late):
        return 0.0
    k = late[-1]
    # the instant between the last point outside and the next one at which |y - target| falls to window
    edge = target + math.copysign(window, y[k] - target)
    instant = t[k] + (edge - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    return max(0.0, float(instant - start))


def reported(value, run_span, scale):
    """A settling time in the row's unit; a run that never settled reports its whole span after the start."""
    return (run_span if value is None else value) * scale


def stress(gate, source, drain):
    """The largest |Vgs| or |Vgd| over the run, and which it was."""
    vgs, vgd = np.max(np.abs(gate - source)), np.max(np.abs(gate - drain))
    return (float(vgs), "vgs") if vgs >= vgd else (float(vgd), "vgd")


def swing(current, out, share=LINEAR):
    """The output range, for input current from zero upwards, over which -dout/dI stays within `share`
    of its value at zero, with that value. Returns (swing, zt0, lowest out, bounded by the sweep)."""
    zero = int(np.argmin(np.abs(current)))
    if not abs(current[zero]) <= 0.01 * float(np.median(np.diff(current))):
        raise BenchError("the sweep has no point at zero input")
    if zero == 0 or zero == len(current) - 1:
        raise BenchError("the sweep must reach past zero on both sides")
    zt = -np.gradient(out, current)
    zt0 = zt[zero]
    if not zt0 > 0:
        raise BenchError(f"the transimpedance at zero input is {zt0:.4g} Ohm, not positive")
    inside = np.abs(zt - zt0) <= share * zt0
    last = zero
    while last + 1 < len(current) and inside[last + 1]:
        last += 1
    return float(out[zero] - out[last]), float(zt0), float(out[last]), last == len(current) - 1


# Benches

@dataclass
class Run:
    folder: Path
    corner: str

    def log(self, names):
        return printed(self.folder / "run.log", names)

    def wave(self, name, columns):
        return table(self.folder / name, columns)

    def check_live(self, idd_ma, vrb_v):
        try:
            text = (self.folder / "run.log").read_text()
        except OSError as error:
            raise BenchError(f"can't read {self.folder / 'run.log'}: {error}") from error
        if OPTRAN in text:
            raise BenchError(f".op at {self.corner} came from ngspice's transient fallback, so it is not settled")
        expected = nominal(self.corner)
        misses = live(idd_ma, vrb_v, *expected)
        if misses:
            raise BenchError(f".op at {self.corner} is not the live operating point: {'; '.join(misses)}")


def startup(run):
    op = run.log(("out_op_v", "idd_op_ma", "vrb_op_v", "out_95_v"))
    run.check_live(op["idd_op_ma"], op["vrb_op_v"])
    idd_nominal = nominal(run.corner)[0]
    figures = {"step_95_mv": (op["out_op_v"] - op["out_95_v"]) * 1e3}
    for file, name, stop in RAMPS:
        wave = run.wave(file, ("time", "v(vdd)", "v(out)", "i(vsup)"))
        t, vdd = wave["time"], wave["v(vdd)"]
        # a transient that ngspice gave up on leaves a shorter file, which would read as settled
        if t[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{file} ends at {t[-1] * 1e6:.6g} us, before the run's {stop * 1e6:g} us, "
                             f"so the transient stopped early")
        final = float(vdd[-1])
        mark = crossing(t, vdd, VDD_MARK * final)
        idd_end = -float(wave["i(vsup)"][-1]) * 1e3
        time = settle(t, wave["v(out)"], op["out_op_v"], WINDOW, mark)
        if idd_end < DEAD * idd_nominal:
            time = None     # a core that did not start can't count as settled, however flat out is
        figures[name] = reported(time, float(t[-1] - mark), 1e6)
        figures[name.replace("settle", "idd_end").replace("_us", "_ma")] = idd_end
        figures["settled_" + ("fast" if name == "settle_us" else "slow")] = 0 if time is None else 1
    return figures


def overload(run):
    op = run.log(("out_rest_v", "idd_op_ma", "vrb_op_v"))
    run.check_live(op["idd_op_ma"], op["vrb_op_v"])
    wave = run.wave("overload.txt", ("time", "v(in)", "v(out)", "v(xdut.tail)", "v(xdut.p2)", "@iph[current]"))
    t, drive = wave["time"], wave["@iph[current]"]
    high = float(np.max(drive))
    end = crossing(t, drive, high / 2, rising=False, after=crossing(t, drive, high / 2))
    time = settle(t, wave["v(out)"], op["out_rest_v"], WINDOW, end)
    worst, kind = stress(wave["v(in)"], wave["v(xdut.tail)"], wave["v(xdut.p2)"])
    return {"recover_ns": reported(time, float(t[-1] - end), 1e9), "recovered": 0 if time is None else 1,
            "stress_v": worst, "stress_is_vgd": 1 if kind == "vgd" else 0, "in_max_v": float(np.max(wave["v(in)"]))}


def pulse(run):
    op = run.log(("out_rest_v", "out_final_v", "idd_op_ma", "vrb_op_v"))
    run.check_live(op["idd_op_ma"], op["vrb_op_v"])
    wave = run.wave("pulse.txt", ("time", "v(out)", "@iph[current]"))
    t, drive = wave["time"], wave["@iph[current]"]
    start = crossing(t, drive, float(np.max(drive)) / 2)
    change = op["out_final_v"] - op["out_rest_v"]
    if not abs(change) > 0:
        raise BenchError("the output does not move between the two operating points")
    time = settle(t, wave["v(out)"], op["out_final_v"], STEP_SHARE * abs(change), start)
    return {"settle_ns": reported(time, float(t[-1] - start), 1e9), "settled": 0 if time is None else 1,
            "step_mv": change * 1e3}


def dc(run):
    op = run.log(("idd_op_ma", "vrb_op_v"))
    run.check_live(op["idd_op_ma"], op["vrb_op_v"])
    wave = run.wave("dc.txt", ("i-sweep", "v(out)"))
    value, zt0, lowest, bounded = swing(wave["i-sweep"], wave["v(out)"])
    return {"swing_v": value, "zt_dc_kohm": zt0 / 1e3, "out_low_v": lowest, "swing_at_sweep_end": int(bounded)}


def op_only(run):
    op = run.log(("idd_op_ma", "vrb_op_v"))
    run.check_live(op["idd_op_ma"], op["vrb_op_v"])
    return {"live": 1}


BENCHES = {"startup": startup, "overload": overload, "pulse": pulse, "dc": dc, "live": op_only}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.tia.largesignal")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="the run's corner (SIGNOFF_CORNER)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir or not arguments.corner:
            raise BenchError("the run's folder and corner are not given (SIGNOFF_DIR, SIGNOFF_CORNER)")
        figures = BENCHES[arguments.bench](Run(Path(arguments.dir), arguments.corner))
    except BenchError as error:
        print(f"jamlay: {arguments.bench} bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

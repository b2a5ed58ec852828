"""What the search's evaluator costs per candidate and corner, batch against one process per candidate."""

import argparse
import copy
import datetime
import json
import math
import os
import re
import shutil
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import ngspice, tech
from ..sizes import SizeError
from . import evaluate, netlist, rules, view

ROOT = Path(__file__).resolve().parent.parent.parent

# goals
SPEEDUP = 1.5     # one process per candidate over the batch, at least
OVERHEAD = 1.25   # the batch over its analyses alone, at most

# candidates around the committed design, every one with the view's structure
TAIL_RATIOS = (14, 15, 16)
PAIR_UNITS = (14, 16, 18)
RF_LENGTHS = (9.5, 9.8)   # um

STAMPS = ("start", "reset", "end")
FIGURES = ("batch", "single", "analyses", "setup", "single_analyses", "netlist", "loading")
RATIOS = ("speedup", "overhead")
LABELS = {"batch": "(a) batch, wall / K", "single": "(b) one process per candidate",
          "analyses": "(c) analyses alone, reset to end", "setup": "alterparam and reset, start to reset",
          "single_analyses": "analyses, reset to end in (b)", "netlist": "primitives' netlist, one process",
          "loading": "model loading alone", "speedup": "(b)/(a)", "overhead": "(a)/(c)"}


class TimingError(RuntimeError):
    """A run that failed or a record that can't be reduced to a time."""


@dataclass
class Process:
    """One ngspice process: its wall time, and the figures and stamps of each point by index."""

    wall: float
    figures: dict = field(default_factory=dict)
    stamps: dict = field(default_factory=dict)


@dataclass
class Round:
    """Every mode once at one corner."""

    loading: Process
    batch: Process
    singles: list
    netlist: Process


# Candidates

def candidates(design, count):
    """`count` design points that differ in the tail ratio, the pair's units and the length of Rf."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise TimingError(f"{count!r} candidates: give a whole number of at least 1")
    low, high = RF_LENGTHS
    found = []
    for index in range(count):
        point = copy.deepcopy(design)
        point["tail"]["ratio"] = TAIL_RATIOS[index % len(TAIL_RATIOS)]
        point["pair"]["units"] = PAIR_UNITS[index // len(TAIL_RATIOS) % len(PAIR_UNITS)]
        length = low + (high - low) * index / (count - 1) if count > 1 else low
        point["rf"]["l"] = round(tech.snap(length), 3)
        found.append(point)
    lengths = [point["rf"]["l"] for point in found]
    if len(set(lengths)) != count:
        raise TimingError(f"{count} candidates don't fit on the 5 nm grid from {low} to {high} um")
    return found


# Runs

def stamped(text, points):
    """The deck, after checking that every point carries its three stamps, ngspice's own echo of a
    backquoted date, which stays in order with the rest of the log."""
    count = len(re.findall(rf"(?m)^echo {evaluate.STAMP} \w+ `date \+%s\.%N`$", text))
    if count != len(STAMPS) * len(points):
        raise TimingError(f"the deck has {count} stamp lines for {len(points)} points")
    return text


def measure(circuit, corner, models, allowance, points, folder):
    """Run one deck of the given points and read its wall time, every point's figures and its stamps."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    text = stamped(evaluate.deck(circuit, corner, models, allowance, points, stamps=True), points)

    # no timeout, so that no time limit decides which runs count
    log, finished, wall = evaluate.launch(text, folder, None)
    where = folder / "run.log"
    if not finished:
        raise TimingError(f"ngspice did not finish {folder / 'run.sp'} (see {where})")
    parts = re.split(rf"(?m)^{evaluate.MARK} (\d+)\s*$", log)
    marks = [int(mark) for mark in parts[1::2]]
    if marks != list(points):
        raise TimingError(f"{where} reached points {marks}, not {list(points)}")
    found = evaluate.first_error(parts[0])
    if found:
        raise TimingError(f"{where}: {found} before the first point")
    process = Process(wall)
    for index, section in zip(marks, parts[2::2]):
        process.figures[index] = evaluate.section_figures(section, circuit)
        process.stamps[index] = evaluate.stamps_of(section)
    return process


def run_round(views, singles, net, corner, models, allowance, folder):
    """Every mode once. Each single-candidate deck holds its point in the view's defaults, so it runs
    no alterparam and no reset, as an evaluator of one candidate a process would."""
    points = list(range(len(views.parameters)))
    folder = Path(folder)
    loading = measure(views, corner, models, allowance, [], folder / "loading")
    batch = measure(views, corner, models, allowance, points, folder / "batch")
    alone = [measure(singles[index], corner, models, allowance, [0], folder / f"single_{index}") for index in points]
    for index, process in zip(points, alone):
        process.figures = {index: process.figures.pop(0)}
        process.stamps = {index: process.stamps.pop(0)}
    whole = measure(net, corner, models, allowance, [0], folder / "netlist")
    return Round(loading, batch, alone, whole)


def single_circuits(points, folder):
    """One view a candidate, written with the candidate's own sizes."""
    found = []
    for index, design in enumerate(points):
        circuit = evaluate.view_circuit([design], Path(folder) / f"single_{index}")
        circuit.parameters = [{}]
        found.append(circuit)
    return found


# Reduction

def wall(process, what):
    seconds = getattr(process, "wall", None)
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) \
            or seconds <= 0:
        raise TimingError(f"{what}: wall time {seconds!r} is not a positive number of seconds")
    return float(seconds)


def spans(process, points, what):
    """Start to reset and reset to end of every point, after checking its figures and its stamps."""
    if sorted(process.figures) != sorted(points):
        raise TimingError(f"{what}: figures of points {sorted(process.figures)}, not {sorted(points)}")
    found = []
    for index in points:
        figures = process.figures[index]
        if "error" in figures:
            raise TimingError(f"{what}: point {index} failed ({figures['error']})")
        stamps = process.stamps.get(index, {})
        missing = [name for name in STAMPS if name not in stamps]
        if missing:
            raise TimingError(f"{what}: point {index} has no {', '.join(missing)} stamp")
        start, reset, end = (stamps[name] for name in STAMPS)
        if not (math.isfinite(start) and start <= reset <= end):
            raise TimingError(f"{what}: point {index} has the stamps {start}, {reset}, {end} out of order")
        found.append((reset - start, end - reset))
    return found


def reduce(record, points):
    """Seconds per candidate of every mode, and the two ratios, for one round."""
    if not points:
        raise TimingError("a round without candidates")
    points = list(points)
    count = len(points)

    loading = wall(record.loading, "model loading")
    if record.loading.figures:
        raise TimingError(f"model loading: the deck ran points {sorted(record.loading.figures)}")

    batch = wall(record.batch, "batch")
    batch_spans = spans(record.batch, points, "batch")

    if len(record.singles) != count:
        raise TimingError(f"{len(record.singles)} single-point processes for {count} candidates")
    single_walls, single_spans = [], []
    for index, process in zip(points, record.singles):
        single_walls.append(wall(process, f"single point {index}"))
        single_spans += spans(process, [index], f"single point {index}")

    whole = wall(record.netlist, "primitives' netlist")
    spans(record.netlist, [0], "primitives' netlist")

    figures = {"batch": batch / count, "single": statistics.fmean(single_walls),
               "analyses": statistics.fmean(analyses for _, analyses in batch_spans),
               "setup": statistics.fmean(setup for setup, _ in batch_spans),
               "single_analyses": statistics.fmean(analyses for _, analyses in single_spans),
               "netlist": whole, "loading": loading}
    if figures["analyses"] <= 0:
        raise TimingError("batch: the analyses took no time between their stamps")
    figures["speedup"] = figures["single"] / figures["batch"]
    figures["overhead"] = figures["batch"] / figures["analyses"]
    return figures


def summary(rounds):
    """The median, least and greatest of every figure over the rounds."""
    if not rounds:
        raise TimingError("no round to summarize")
    found = {}
    for name in FIGURES + RATIOS:
        values = [figures[name] for figures in rounds]
        found[name] = (statistics.median(values), min(values), max(values))
    return found


def goals(summarized):
    """Whether the median of each ratio meets its goal."""
    return {"speedup": summarized["speedup"][0] >= SPEEDUP, "overhead": summarized["overhead"][0] <= OVERHEAD}


# Report

def table(corner, count, repeats, summarized):
    lines = [f"{corner}, {count} candidates, {repeats} rounds, s per candidate and corner",
             f"{'':40} {'median':>8} {'least':>8} {'greatest':>8}"]
    for name in FIGURES:
        middle, low, high = summarized[name]
        lines.append(f"{LABELS[name]:40} {middle:8.3f} {low:8.3f} {high:8.3f}")
    met = goals(summarized)
    for name, goal in (("speedup", f"at least {SPEEDUP:.2f}"), ("overhead", f"at most {OVERHEAD:.2f}")):
        middle, low, high = summarized[name]
        lines.append(f"{LABELS[name]:40} {middle:8.3f} {low:8.3f} {high:8.3f}   goal {goal}, "
                     f"{'met' if met[name] else 'missed'}")
    return "\n".join(lines)


def cores():
    found = sorted(os.sched_getaffinity(0))
    return ",".join(str(core) for core in found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.tia.timing")
    parser.add_argument("--design", default=str(netlist.DESIGN))
    parser.add_argument("--points", type=int, default=8)
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--corner", action="append", help="repeatable; tt if not given")
    parser.add_argument("--out", default=str(ROOT / "build" / "timing"))
    arguments = parser.parse_args(argv)
    names = arguments.corner or ["tt"]
    out = Path(arguments.out)
    try:
        if arguments.repeats < 1:
            raise TimingError(f"{arguments.repeats} rounds: give at least 1")
        design = netlist.read(arguments.design)
        allowance = evaluate.allowances(design)
        corner_list = evaluate.corners_named(names)
        models = ngspice.kit_models()
        points_list = candidates(design, arguments.points)
        views = evaluate.view_circuit(points_list, out / "view")
        singles = single_circuits(points_list, out / "views")
        net = evaluate.netlist_circuit(design, out / "netlist")
        print(f"{datetime.datetime.now().astimezone():%Y-%m-%d %H:%M %Z}, {os.cpu_count()} cores, "
              f"running on cores {cores()}, one ngspice at a time", flush=True)

        # rounds of every mode, one corner after the other within a round
        points = list(range(arguments.points))
        rounds = {corner.name: [] for corner in corner_list}
        for number in range(arguments.repeats):
            for corner in corner_list:
                record = run_round(views, singles, net, corner, models, allowance,
                                   out / corner.name / f"round_{number}")
                rounds[corner.name].append(reduce(record, points))
                print(f"round {number} at {corner.name}: " + ", ".join(
                    f"{name} {value:.3f}" for name, value in rounds[corner.name][-1].items()), flush=True)
    except (TimingError, evaluate.EvaluateError, netlist.DesignError, view.ViewError, rules.RuleError, SizeError,
            ngspice.NgspiceError, OSError) as error:
        print(f"jamlay: {error}", file=sys.stderr)
        return 1

    (out / "rounds.json").write_text(json.dumps(rounds, indent=1) + "\n")
    for name, found in rounds.items():
        print("\n" + table(name, arguments.points, arguments.repeats, summary(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

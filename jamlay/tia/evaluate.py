"""The search's evaluator: many design points of the amplifier in one batch ngspice process per corner.

Each process loads the kit's start-up file and corner libraries once, then steps through the points
with alterparam and reset on the view (jamlay.tia.view). For every point it runs the operating point
at 95% and 100% of vdd, the transimpedance, the noise, the loop gain from a Tian probe and the supply
rejection, with the extraction allowances at in and out, and prints every figure. A point whose
analyses fail is marked with its error, and a point that stops the process is marked and the rest
run again in a fresh process.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import ngspice
from ..sizes import SizeError
from . import netlist, oppoint, rules, score, view
from .largesignal import NOMINAL, OPTRAN

ROOT = Path(__file__).resolve().parent.parent.parent
MARK = "jamlay point"
STAMP = "jamlay stamp"
BOLTZMANN = 1.380649e-23

# stack devices as the view names them, and MB1 of the bias core
VIEW_STACK = {"M5": "xtail_o", "M1": "xpair_a", "M2": "xpair_b", "M1c": "xpair_cascode_a",
              "M2c": "xpair_cascode_b", "M3c": "xload_cascode_a", "M4c": "xload_cascode_b",
              "M3": "xload_r", "M4": "xload_o"}
VIEW_CORE = "xcore_n_a"
NETLIST_CORE = "xcore_n.xa1"

# agreement of the view with the primitives' netlist
AGREE = 0.02        # of the larger of the two figures and the score's bound
AGREE_PM = 0.5      # deg
COMPARED = ("zt_1meg_kohm", "bw_mhz", "peaking_db", "in_1meg_pa", "noise_factor", "in_rms_na", "pm_deg",
            "t_real_100k", *(f"margin_{device.lower()}" for device in oppoint.STACK),
            "crossover_mhz", "psrr_1meg_db", "idd_ma", "ib_ua", "margin_v", "step_mv")
BOUND = {name: max(abs(side) for side in sides if side is not None) for name, sides in score.BOUNDS.items()}
BOUND["step_mv"] = score.STEP
BOUND.update({f"margin_{device.lower()}": BOUND["margin_v"] for device in oppoint.STACK})


class EvaluateError(RuntimeError):
    """An evaluation that can't be made at all: no view, a corner that is not known, or disagreement."""


@dataclass
class Circuit:
    """What a deck includes for the amplifier and where its stack devices and MB1 sit."""

    include: str                 # path of the netlist or view file
    stack: dict                  # device -> instance paths below xdut
    core: str                    # path of MB1 below xdut
    parameters: list = field(default_factory=list)   # one dict of view parameters per point, or [{}]


def probe(device, path, quantity):
    return f"@n.xdut.{path}.n{oppoint.STACK[device][3]}[{quantity}]"


def allowances(design):
    """The capacitance added at in and at out (pF) that the design is scored with."""
    in_pf, out_pf = netlist.pick(design, "allowance", "in_pf", "out_pf")
    for name, value in (("in_pf", in_pf), ("out_pf", out_pf)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 10:
            raise netlist.DesignError(f"design: [allowance] {name} = {value!r} is not a capacitance in pF")
    return float(in_pf), float(out_pf)


# Decks

def point_lines(circuit, corner, index, stamps=False):
    """The control lines of one point."""
    low = corner.vdd * oppoint.LOW
    lines = [f"echo {MARK} {index}"]
    if stamps:
        lines.append(f"echo {STAMP} start `date +%s.%N`")
    for name, value in circuit.parameters[index].items():
        lines.append(f"alterparam {name}={value:.9g}")
    if circuit.parameters[index]:
        lines.append("reset")
    if stamps:
        lines.append(f"echo {STAMP} reset `date +%s.%N`")

    # operating point at 95% of vdd: the margins of the stack
    lines += [f"alter @vsup[dc] = {low:.6g}", "op"]
    for device, paths in circuit.stack.items():
        for number, path in enumerate(paths):
            name = f"margin_{device.lower()}_{number}"
            lines += [f"let {name} = abs({probe(device, path, 'vds')}) - abs({probe(device, path, 'vdss')})",
                      f"print {name}"]
    lines += ["let out_low_v = v(out)", "let vref_low_v = v(xdut.vref_f)", "print out_low_v vref_low_v"]

    # operating point at vdd: current, the core and the live state
    lines += [f"alter @vsup[dc] = {corner.vdd:.6g}", "op",
              "let idd_ma = -i(vsup)*1000", f"let ib_ua = @n.xdut.{circuit.core}.nsg13_hv_nmos[ids]*1e6",
              "let vrb_v = v(xdut.rb)", "let out_v = v(out)", "let vref_v = v(xdut.vref_f)",
              "print idd_ma ib_ua vrb_v out_v vref_v"]

    # transimpedance, 1 A into in
    lines += ["alter @iph[acmag] = 1", "ac dec 50 10k 10g",
              "let ztmag = mag(-v(out))", "meas ac zt1 find ztmag at=1e6", "let corner_level = zt1/sqrt(2)",
              "meas ac f3 when ztmag=$&corner_level fall=1",
              "let zt_1meg_kohm = zt1/1000", "let bw_mhz = f3/1e6", "let peaking_db = 20*log10(vecmax(ztmag)/zt1)",
              "print zt_1meg_kohm bw_mhz peaking_db"]

    # noise over the band in one run: 1 MHz is point 100 of the sweep, read from the spectrum plot,
    # which is the one before the totals that the run leaves current
    kelvin = corner.temp + 273.15
    lines += ["noise v(out) iph dec 50 10k 50meg", "set total_run = $curplot", "setplot previous",
              "let spot_hz = frequency[100]", "let spot_in = inoise_spectrum[100]",
              "let ztnoise = onoise_spectrum[100]/spot_in", "let in_1meg_pa = spot_in*1e12",
              f"let noise_factor = spot_in^2*ztnoise/(4*{BOLTZMANN}*{kelvin:.2f})",
              "let in_rms_na = {$total_run}.onoise_total/ztnoise*1e9",
              "print spot_hz in_1meg_pa noise_factor in_rms_na"]

    # loop gain from the Tian probe between out and fb
    lines += ["alter @iph[acmag] = 0", "alter @vprobe[acmag] = 1", "ac dec 50 10k 10g",
              "let tv = -v(out)/v(fb)", "set voltage_run = $curplot",
              "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", "ac dec 50 10k 10g",
              "let ti = i(vprobe)/(1 - i(vprobe))", "let tv = {$voltage_run}.tv",
              "let t = (tv*ti - 1)/(tv + ti + 2)", "let tmag = mag(t)", "let tphase = 180*cph(t)/pi",
              "let treal = real(t)", "meas ac crossover when tmag=1 fall=1",
              "meas ac phase_at find tphase at=$&crossover", "meas ac t_re find treal at=1e5",
              "let pm_deg = 180 + phase_at", "let crossover_mhz = crossover/1e6", "let t_real_100k = t_re",
              "print pm_deg crossover_mhz t_real_100k"]

    # supply rejection at 1 MHz
    lines += ["alter @iprobe[acmag] = 0", "alter @vsup[acmag] = 1", "ac lin 1 1meg 1meg",
              "let psrr_1meg_db = -20*log10(mag(v(out)))", "print psrr_1meg_db",
              "alter @vsup[acmag] = 0"]
    if stamps:
        lines.append(f"echo {STAMP} end `date +%s.%N`")
    lines.append("destroy all")
    return lines


def deck(circuit, corner, models, allowance, points, stamps=False):
    """One deck for the given point indices at one corner."""
    in_pf, out_pf = allowance
    lines = [f"* tia evaluator at {corner.name}", *corner.libraries(models), f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", f".include {circuit.include}",
             "vsup vdd 0 dc {vdd} ac 0", "cpd in 0 1p", "iph 0 in dc 0 ac 0", "cload out 0 0.5p",
             f"cextra_in in 0 {in_pf:g}p", f"cextra_out out 0 {out_pf:g}p",
             "xdut in out fb vdd 0 tia", "vprobe fb out dc 0 ac 0", "iprobe 0 fb dc 0 ac 0",
             oppoint.NODESET, ".option noopiter", ".control", "set num_threads=1", "set numdgt=10"]
    for index in points:
        lines += point_lines(circuit, corner, index, stamps)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Reading a log

def section_figures(text, circuit):
    """The figures of one point from its part of the log, or an error message."""
    found = first_error(text)
    if found:
        return {"error": f"ngspice: {found}"}
    if OPTRAN in text:
        return {"error": "an operating point came from ngspice's transient fallback, which leaves the reference "
                         "filter unsettled"}
    values = {}
    for name, number in re.findall(rf"(?im)^\s*(?:\w+\.)?([a-z_][a-z0-9_]*)\s*=\s*({ngspice.NUMBER})\s*$", text):
        if name in values:
            return {"error": f"{name} was printed twice"}
        values[name] = float(number)
    expected = ["out_low_v", "vref_low_v", "idd_ma", "ib_ua", "vrb_v", "out_v", "vref_v", "spot_hz",
                "zt_1meg_kohm", "bw_mhz", "peaking_db", "in_1meg_pa", "noise_factor", "in_rms_na",
                "pm_deg", "crossover_mhz", "t_real_100k", "psrr_1meg_db"]
    margins = {device: [f"margin_{device.lower()}_{number}" for number in range(len(paths))]
               for device, paths in circuit.stack.items()}
    missing = [name for name in expected + [name for names in margins.values() for name in names]
               if name not in values]
    if missing:
        return {"error": f"ngspice printed no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}"}
    bad = [name for name, number in values.items() if not math.isfinite(number)]
    if bad:
        return {"error": f"{', '.join(bad)} is not finite"}
    if not math.isclose(values["spot_hz"], 1e6, rel_tol=1e-6):
        return {"error": f"the noise spectrum's point 100 is at {values['spot_hz']:g} Hz, not 1 MHz"}

    figures = {name: values[name] for name in expected}
    figures["idd_op_ma"] = values["idd_ma"]
    for device, names in margins.items():
        figures[f"margin_{device.lower()}"] = min(values[name] for name in names)
    least = min(oppoint.STACK, key=lambda device: figures[f"margin_{device.lower()}"])
    figures["margin_v"] = figures[f"margin_{least.lower()}"]
    figures["step_mv"] = (values["out_v"] - values["out_low_v"]) * 1e3
    return figures


def stamps_of(text):
    found = dict(re.findall(rf"(?m)^{STAMP} (\w+) ([\d.]+)\s*$", text))
    return {name: float(value) for name, value in found.items()}


@dataclass
class Run:
    """One corner's results: figures (or an error) by point index, and the processes it took."""

    corner: str
    figures: dict = field(default_factory=dict)
    processes: list = field(default_factory=list)   # (points asked, wall seconds)
    stamps: dict = field(default_factory=dict)


def launch(text, folder, timeout):
    """Run one deck in its own folder with one thread. Returns the log, whether ngspice finished, and the
    wall time. ngspice writes its errors to stderr and buffers stdout, so stdout is unbuffered and
    both go to one pipe, to keep every error inside the section of the point that caused it."""
    program, unbuffered = shutil.which("ngspice"), shutil.which("stdbuf")
    if not program or not unbuffered:
        raise EvaluateError(f"{'ngspice' if not program else 'stdbuf'} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.kit_spiceinit().read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK=ngspice.KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    start = time.perf_counter()
    try:
        done = subprocess.run([unbuffered, "-o0", "-e0", program, "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
        log, finished = done.stdout, done.returncode == 0
    except subprocess.TimeoutExpired as error:
        log = error.stdout.decode(errors="replace") if isinstance(error.stdout, bytes) else (error.stdout or "")
        log += f"\nngspice did not finish in {timeout} s\n"
        finished = False
    (folder / "run.log").write_text(log)
    return log, finished, time.perf_counter() - start


def first_error(text):
    """The whole line of the first ngspice error in a log, or None."""
    found = ngspice.ERRORS.search(text)
    if not found:
        return None
    start = text.rfind("\n", 0, found.start()) + 1
    end = text.find("\n", found.end())
    return text[start:end if end >= 0 else len(text)].strip()


def run_corner(circuit, corner, folder, models, allowance, stamps=False, timeout=None):
    """Every point at one corner. A point that stops ngspice is marked and the rest go on in a new process.
    Without a timeout each process gets 120 s and 30 s a point, only to end a hung ngspice."""
    result = Run(corner.name)
    remaining = list(range(len(circuit.parameters)))
    attempt = 0
    while remaining:
        where = Path(folder) / f"{corner.name}_{attempt}"
        if where.exists():
            shutil.rmtree(where)
        log, finished, seconds = launch(deck(circuit, corner, models, allowance, remaining, stamps), where,
                                        timeout or 120 + 30 * len(remaining))
        result.processes.append((len(remaining), seconds))
        parts = re.split(rf"(?m)^{MARK} (\d+)\s*$", log)
        marks = [int(mark) for mark in parts[1::2]]
        if marks != remaining[:len(marks)]:
            raise EvaluateError(f"{where / 'run.log'} reached points {marks}, not {remaining}")
        # an error while the deck loads, or a stop before the first point, fails every point the same way
        before = first_error(parts[0])
        if before or (not marks and not finished):
            why = before or "no point was reached"
            for index in remaining:
                result.figures[index] = {"error": f"ngspice: {why} (see {where / 'run.log'})"}
            break
        for position, (index, text) in enumerate(zip(marks, parts[2::2])):
            last = position == len(marks) - 1
            if last and not finished:
                result.figures[index] = {"error": f"ngspice stopped during this point (see {where / 'run.log'})"}
            else:
                result.figures[index] = section_figures(text, circuit)
            if stamps:
                result.stamps[index] = stamps_of(text)
        if finished and len(marks) != len(remaining):
            for index in remaining[len(marks):]:
                result.figures[index] = {"error": f"ngspice finished without reaching this point ({where / 'run.log'})"}
        remaining = [index for index in remaining if index not in result.figures]
        attempt += 1
    return result


def run(circuit, corner_list, folder, allowance, jobs=1, stamps=False, models=None, timeout=None):
    """Every point at every corner, one process per corner, at most `jobs` at a time."""
    models = models or ngspice.kit_models()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner.name: pool.submit(run_corner, circuit, corner, folder, models, allowance, stamps, timeout)
                   for corner in corner_list}
        return {name: future.result() for name, future in futures.items()}


# Circuits

def view_circuit(designs, folder):
    """The view of a batch of design points, written once; every point must share its structure."""
    if not designs:
        raise EvaluateError("no design point to evaluate")
    derived = [rules.derive(design) for design in designs]
    first = view.structure(derived[0])
    for number, design in enumerate(derived[1:], 1):
        if view.structure(design) != first:
            raise EvaluateError(f"point {number} changes the view's structure (a count of segments, a unit kind "
                                f"or a net), so it can't share a batch with point 0")
    path = Path(folder) / "tia_view.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(view.text(derived[0]))
    keys = [part.key for part in view.parts(derived[0]) if isinstance(part, view.Merged)]
    stack = {}
    for device, name in VIEW_STACK.items():
        stack[device] = [f"x{key}" for key in keys if re.fullmatch(rf"{name[1:]}\d*", key)]
        if not stack[device]:
            raise EvaluateError(f"the view has no device {name} for {device}")
    return Circuit(str(path.resolve()), stack, VIEW_CORE, [view.parameters(design) for design in derived])


def buildable(designs):
    """The points whose rules and primitives give a whole amplifier, and an error for each other one."""
    good, errors = [], {}
    for index, design in enumerate(designs):
        try:
            view.parameters(rules.derive(design))
        except (netlist.DesignError, SizeError, view.ViewError) as error:
            errors[index] = f"the point can't be built: {error}"
            continue
        good.append(index)
    return good, errors


def netlist_circuit(design, folder):
    """The primitives' netlist of one design point."""
    path = Path(folder) / "tia.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* tia: written by jamlay/tia/evaluate.py through jamlay/tia/netlist.py\n"
                    + netlist.netlist(rules.derive(design)))
    return Circuit(str(path.resolve()), oppoint.units(path), NETLIST_CORE, [{}])


def nominals(corner_list, path=None):
    """The live operating point of each corner from the nominal file, and the tail ratio it was written at."""
    path = Path(path) if path else NOMINAL
    try:
        every = tomllib.loads(path.read_text())
        ratio = every["tail_ratio"]
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not ratio > 0:
            raise ValueError(f"tail_ratio = {ratio!r} is not a positive number")
        ratio = float(ratio)
        found = {corner.name: {key: float(every[corner.name][key]) for key in ("idd_ma", "ib_ua", "tail_ma")}
                 for corner in corner_list}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise EvaluateError(f"nominal {path}: {error!r}; write it with python -m jamlay.tia.nominal") from error
    return found, ratio


def expected(design, held):
    """The nominal of one point: I_B as written, Idd moved by M5's share for the point's tail ratio."""
    found, ratio = held
    share = netlist.pick(design, "tail", "ratio")[0] / ratio - 1
    return {name: {"ib_ua": entry["ib_ua"], "idd_ma": entry["idd_ma"] + entry["tail_ma"] * share}
            for name, entry in found.items()}


def area(design):
    """Sum of the gate, resistor and MIM areas of the view (um2), until the drawn areas exist."""
    total = 0.0
    for part in view.parts(rules.derive(design)):
        values = part.parameters()
        if isinstance(part, view.Merged):
            total += values[f"w_{part.key}"] * values[f"l_{part.key}"] * values[f"m_{part.key}"]
        elif isinstance(part, view.Capacitor):
            total += values[f"cw_{part.key}"] * values[f"cl_{part.key}"]
        else:
            total += values[f"rw_{part.key}"] * values[f"rl_{part.key}"] * len(part.segments)
    return total * 1e12


def disagreements(first, second, names=COMPARED):
    """A message for every figure on which two evaluations of one point differ by more than allowed."""
    found = []
    for name in names:
        if name not in first or name not in second:
            found.append(f"{name} is missing from {'the first' if name not in first else 'the second'}")
            continue
        a, b = first[name], second[name]
        if not (math.isfinite(a) and math.isfinite(b)):
            found.append(f"{name} is {a} against {b}")
            continue
        allowed = AGREE_PM if name == "pm_deg" else AGREE * max(abs(a), abs(b), BOUND.get(name, 0.0))
        if abs(a - b) > allowed:
            found.append(f"{name}: {a:.5g} against {b:.5g}, more than {allowed:.3g} apart")
    return found


def corners_named(names):
    every = oppoint.corners()
    unknown = [name for name in names if name not in every]
    if unknown:
        raise EvaluateError(f"unknown corner {', '.join(unknown)}; choose from {', '.join(every)}")
    return [every[name] for name in names]


def evaluate(designs, corner_names=score.CORNERS, folder=ROOT / "build" / "evaluate", jobs=1, allowance=None,
             nominal_path=None):
    """Scores and figures of design points. Returns a list of (Score, figures by corner) in point order.
    A point that can't be built carries its error at every corner, and the rest run as one batch."""
    corner_list = corners_named(corner_names)
    if not designs:
        raise EvaluateError("no design point to evaluate")
    allowance = allowance or allowances(designs[0])
    held = nominals(corner_list, nominal_path)
    good, errors = buildable(designs)
    runs = {}
    if good:
        circuit = view_circuit([designs[index] for index in good], folder)
        runs = run(circuit, corner_list, folder, allowance, jobs)
    results = []
    for index, design in enumerate(designs):
        if index in errors:
            figures = {corner.name: {"error": errors[index]} for corner in corner_list}
            results.append((score.score(figures, expected_or_written(held), 0.0, corner_names), figures))
            continue
        position = good.index(index)
        figures = {name: runs[name].figures[position] for name in runs}
        results.append((score.score(figures, expected(design, held), area(design), corner_names), figures))
    return results


def expected_or_written(held):
    """The nominal as written, for a point too broken to move it by its own tail ratio."""
    return {name: {"ib_ua": entry["ib_ua"], "idd_ma": entry["idd_ma"]} for name, entry in held[0].items()}


def agree(design, corner_names, folder, jobs=1, allowance=None):
    """The view and the primitives' netlist at one point: their figures by corner and every disagreement."""
    corner_list = corners_named(corner_names)
    allowance = allowance or allowances(design)
    views = run(view_circuit([design], Path(folder) / "view"), corner_list, Path(folder) / "view", allowance, jobs)
    nets = run(netlist_circuit(design, Path(folder) / "netlist"), corner_list, Path(folder) / "netlist", allowance,
               jobs)
    report, misses = {}, []
    for corner in corner_list:
        a, b = views[corner.name].figures[0], nets[corner.name].figures[0]
        report[corner.name] = (a, b)
        if "error" in a or "error" in b:
            misses.append(f"{corner.name}: {a.get('error') or b.get('error')}")
            continue
        misses += [f"{corner.name}: {miss}" for miss in disagreements(a, b)]
    return report, misses


# Report

FORMAT = {"zt_1meg_kohm": ".3f", "bw_mhz": ".2f", "peaking_db": ".3f", "pm_deg": ".2f", "t_real_100k": ".1f",
          "in_1meg_pa": ".3f", "noise_factor": ".4f", "in_rms_na": ".2f", "psrr_1meg_db": ".2f", "idd_ma": ".4f",
          "ib_ua": ".3f", "margin_v": ".4f", "step_mv": ".4f", "crossover_mhz": ".1f"}


def table(figures_by_corner, names=tuple(FORMAT)):
    corner_names = list(figures_by_corner)
    lines = ["figure         " + " ".join(f"{name:>10}" for name in corner_names)]
    for name in names:
        cells = []
        for corner in corner_names:
            entry = figures_by_corner[corner]
            value = entry.get(name) if "error" not in entry else None
            cells.append(f"{value:>10{FORMAT[name]}}" if isinstance(value, float) else f"{'-':>10}")
        lines.append(f"{name:<14} " + " ".join(cells))
    errors = [f"{corner}: {entry['error']}" for corner, entry in figures_by_corner.items() if "error" in entry]
    return "\n".join(lines + errors)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.tia.evaluate")
    parser.add_argument("--design", default=str(netlist.DESIGN))
    parser.add_argument("--corner", action="append", help="repeatable; the score's seven if not given")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--agree", action="store_true", help="also simulate the primitives' netlist and compare")
    parser.add_argument("--no-allowance", action="store_true", help="as the specification's benches, without "
                                                                    "the extraction allowance")
    parser.add_argument("--out", default=str(ROOT / "build" / "evaluate"))
    arguments = parser.parse_args(argv)
    names = tuple(arguments.corner or score.CORNERS)
    try:
        design = netlist.read(arguments.design)
        allowance = (0.0, 0.0) if arguments.no_allowance else allowances(design)
        misses = []
        if arguments.agree:
            report, misses = agree(design, names, arguments.out, arguments.jobs, allowance)
            figures = {name: pair[0] for name, pair in report.items()}
            print("view\n" + table(figures))
            print("\nprimitives' netlist\n" + table({name: pair[1] for name, pair in report.items()}))
            held = expected(design, nominals(corners_named(names)))
            result = score.score(figures, held, area(design), names)
        else:
            (result, figures), = evaluate([design], names, arguments.out, arguments.jobs, allowance)
            print(table(figures))
    except (EvaluateError, netlist.DesignError, SizeError, view.ViewError, ngspice.NgspiceError,
            score.ScoreError) as error:
        print(f"jamlay: {error}", file=sys.stderr)
        return 1
    if arguments.agree:
        print("\n" + ("the view disagrees with the netlist:\n" + "\n".join(misses) if misses
                      else "the view agrees with the netlist on every figure"))
    print(f"\nallowance {allowance[0]:g} pF at in, {allowance[1]:g} pF at out; device area {result.area_um2:.0f} um2")
    partial = set(names) != set(score.CORNERS)
    if partial:
        print(f"scored at {', '.join(names)} only, not at the seven corners of a search score")
    if result.feasible:
        print(f"feasible{' there' if partial else ''}, supply current {result.supply_ma:.4f} mA at the worst corner")
    else:
        print("infeasible, shortfall {:.4f}:\n".format(result.shortfall) + "\n".join(result.misses))
    return 1 if misses or partial or not result.feasible else 0


if __name__ == "__main__":
    sys.exit(main())

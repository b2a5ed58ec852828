"""Batch ngspice runs on the kit's models: one deck per corner, many points in each deck."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
SECTIONS = {"cornerMOShv.lib": "mos_{process}", "cornerRES.lib": "res_{res}", "cornerCAP.lib": "cap_{cap}"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such vector|unable to open|could not find|can't find|"
                    r"\bmeas\w*\b.*\bfailed\b|not a valid .* line|\bignored\b|undefined (parameter|subcircuit|model)|unknown (subckt|model)")
MARK = "jamlay point"
NAME = re.compile(r"[a-z_][a-z0-9_]*")


class NgspiceError(RuntimeError):
    """A deck that did not run cleanly, or whose output can't be read in full."""


def kit_models(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's model folder can't be found")
    folder = Path(root) / kit / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise NgspiceError(f"{folder} does not exist")
    return folder


def kit_spiceinit(kit=KIT):
    path = kit_models(kit).parent / ".spiceinit"
    if not path.is_file():
        raise NgspiceError(f"{path} does not exist")
    return path


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def libraries(self, models):
        """The three .lib lines of this corner, after checking that each file is there."""
        lines = []
        for name, section in SECTIONS.items():
            path = Path(models) / name
            if not path.is_file():
                raise NgspiceError(f"model file {path} does not exist")
            lines.append(f".lib {path} {section.format(process=self.process, res=self.res, cap=self.cap)}")
        return lines


def corners(path=LIMITS):
    """The corners of a limits file, by name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NgspiceError(f"can't read corners from {path}: {error}") from error
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise NgspiceError(f"corner {entry!r} in {path} is incomplete: {error}") from error
        found[corner.name] = corner
    if not found:
        raise NgspiceError(f"{path} has no corner")
    return found


# One deck

def run(deck, folder, timeout=600):
    """Run a deck in batch in its own folder with the kit's start-up file and one thread. Returns the log."""
    program = shutil.which("ngspice")
    if not program:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_spiceinit().read_text() + "\nset num_threads=1\n")
    path = folder / "run.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"ngspice did not finish {path} in {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        what = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise NgspiceError(f"ngspice failed on {path} ({what}); see run.log beside it")
    return log


def printed(log, name, where="the log"):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise NgspiceError(f"{name} was printed {len(found)} times in {where}, not once")
    return float(found[0])


# Many points in one deck

@dataclass
class Batch:
    """A circuit run at many points of its .param values, each with the same analysis.

    `scalars` maps a name to an ngspice expression that is printed after each point, and
    `vectors` maps a name to a real vector that is written to a table after each point.
    Every parameter that a point sets must have a default in `parameters`.
    """

    title: str
    circuit: str
    analysis: str
    parameters: dict
    points: list
    scalars: dict = field(default_factory=dict)
    vectors: dict = field(default_factory=dict)

    def check(self):
        if not self.points:
            raise NgspiceError(f"{self.title}: no point to run")
        if not (self.scalars or self.vectors):
            raise NgspiceError(f"{self.title}: nothing to read back")
        for name in [*self.parameters, *self.scalars, *self.vectors]:
            if not NAME.fullmatch(name):
                raise NgspiceError(f"{self.title}: {name!r} is not a plain lower-case name")
        for point in self.points:
            unknown = set(point) - set(self.parameters)
            if unknown:
                raise NgspiceError(f"{self.title}: {', '.join(sorted(unknown))} has no default in the parameters")

    def deck(self, corner, models, first=0, count=None):
        points = self.points[first:first + count if count else None]
        lines = [f"* {self.title} at {corner.name}", *corner.libraries(models), f".temp {corner.temp:g}",
                 f".param vdd={corner.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in self.parameters.items()]
        lines += [self.circuit.strip(), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "set numdgt=10"]
        for offset, point in enumerate(points):
            index = first + offset
            lines.append(f"* point {index}")
            # every parameter is set at every point, so that no value is left over from the point before
            lines += [f"alterparam {name}={value:g}" for name, value in {**self.parameters, **point}.items()]
            lines.append("reset")
            lines.append(self.analysis.strip())
            lines.append(f"echo {MARK} {index}")
            for name, expression in self.scalars.items():
                lines.append(f"let {name} = {expression}")
                lines.append(f"print {name}")
            if self.vectors:
                names = " ".join(f"{name}" for name in self.vectors)
                for name, expression in self.vectors.items():
                    lines.append(f"let {name} = {expression}")
                lines.append(f"wrdata point_{index}.dat {names}")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)


@dataclass
class Result:
    corner: str
    index: int
    point: dict
    scalars: dict
    vectors: dict


def _table(path, names):
    """Columns of a wrdata file with one scale and the named real vectors."""
    try:
        rows = path.read_text().splitlines()
    except OSError as error:
        raise NgspiceError(f"table {path} is missing: {error}") from error
    if not rows:
        raise NgspiceError(f"table {path} is empty")
    header = rows[0].split()
    if header[1:] != names:
        raise NgspiceError(f"table {path} has the columns {header}, not a scale and {names}")
    columns = [[] for _ in header]
    for number, row in enumerate(rows[1:], 2):
        cells = row.split()
        if len(cells) != len(header):
            raise NgspiceError(f"line {number} of {path} has {len(cells)} values, not {len(header)}")
        for column, cell in zip(columns, cells):
            try:
                value = float(cell)
            except ValueError as error:
                raise NgspiceError(f"line {number} of {path} holds {cell!r}") from error
            if not math.isfinite(value):
                raise NgspiceError(f"line {number} of {path} holds {cell!r}")
            column.append(value)
    if not columns[0]:
        raise NgspiceError(f"table {path} has no rows")
    return {name: column for name, column in zip(["scale", *names], columns)}


def _read(batch, corner, folder, log, first, count):
    sections = re.split(rf"(?m)^{MARK} (\d+)\s*$", log)
    marks = [int(mark) for mark in sections[1::2]]
    expected = list(range(first, first + count))
    if marks != expected:
        raise NgspiceError(f"{folder / 'run.sp'} finished points {marks}, not {expected}")
    results = []
    for index, text in zip(marks, sections[2::2]):
        where = f"point {index} of {folder / 'run.log'}"
        scalars = {name: printed(text, name, where) for name in batch.scalars}
        for name, value in scalars.items():
            if not math.isfinite(value):
                raise NgspiceError(f"{name} is {value} at {where}")
        vectors = _table(folder / f"point_{index}.dat", list(batch.vectors)) if batch.vectors else {}
        results.append(Result(corner.name, index, dict(batch.points[index]), scalars, vectors))
    return results


def run_batch(batch, corner, folder, first=0, count=None, models=None, timeout=600):
    """Run some points of a batch at one corner in one ngspice process. `folder` is emptied
    first, so no table of an earlier run can be read back as this one's."""
    batch.check()
    count = count if count is not None else len(batch.points) - first
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    deck = batch.deck(corner, models or kit_models(), first, count)
    log = run(deck, folder, timeout)
    return _read(batch, corner, folder, log, first, count)


def run_corners(batch, corner_list, folder, jobs=1, chunks=1, models=None, timeout=600):
    """Every point of a batch at every corner, a corner's points split into `chunks` decks, at most
    `jobs` processes at a time. Each deck has its own run folder. Returns the results by corner."""
    batch.check()
    if jobs < 1 or chunks < 1:
        raise NgspiceError("jobs and chunks must be at least 1")
    size = -(-len(batch.points) // chunks)
    tasks = []
    for corner in corner_list:
        for part, first in enumerate(range(0, len(batch.points), size)):
            count = min(size, len(batch.points) - first)
            tasks.append((corner, Path(folder) / f"{corner.name}_{part}", first, count))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_batch, batch, corner, where, first, count, models, timeout)
                   for corner, where, first, count in tasks]
        done = [future.result() for future in futures]
    by_corner = {corner.name: [] for corner in corner_list}
    for (corner, *_), results in zip(tasks, done):
        by_corner[corner.name].extend(results)
    return by_corner

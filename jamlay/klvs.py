"""The kit's own KLayout LVS deck on our cells, with the verdict read from the deck's log."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
FINISHED = re.compile(r"LVS Total Run time [0-9.]+ seconds\s*$")

# The kit's own substrate name. Every tie and bulk in the p-substrate lands on it.
SUBSTRATE = "sub!"

# kit model: the element letter that the deck's reader wants, and the tie whose far side holds its bulk
KIT = {
    "sg13_hv_nmos": ("M", "ptap1"),
    "sg13_hv_pmos": ("M", "ntap1"),
    "rppd": ("R", "ptap1"),
    "cap_cmim": ("C", None),
    "ptap1": ("R", None),
    "ntap1": ("R", None),
}
TIES = ("ptap1", "ntap1")
BULK = {"M": 3, "R": 2}


class DeckError(ValueError):
    """A netlist or tie file that can't be put into the form the kit's deck reads."""


@dataclass(frozen=True)
class Verdict:
    cell: str
    passed: bool
    reason: str
    log: Path = None
    seconds: float = 0.0

    def line(self):
        text = f"klvs {self.cell}: " + ("match" if self.passed else f"FAIL, {self.reason}")
        if self.seconds:
            text += f" in {self.seconds:.1f} s"
        if self.log:
            text += f", log {self.log}"
        return text


# Result of the deck
def result(log):
    """(passed, reason) from the deck's own log: a pass needs exactly one match line and the closing run time."""
    log = Path(log)
    try:
        text = log.read_text(encoding="utf-8")
    except FileNotFoundError:
        return False, f"the deck wrote no log {log}"
    except (OSError, UnicodeDecodeError) as error:
        return False, f"the log {log} can't be read ({error})"

    lines = [line.rstrip() for line in text.splitlines()]
    matches = [index for index, line in enumerate(lines) if line.endswith(MATCH)]
    mismatches = [index for index, line in enumerate(lines) if line.endswith(MISMATCH)]
    if mismatches and matches:
        return False, "the log holds both a match and a mismatch line"
    if mismatches:
        return False, "netlists don't match"
    if not matches:
        return False, "the log has no result line"
    if len(matches) > 1:
        return False, f"the log holds {len(matches)} match lines, so it is not from one run"
    if not any(FINISHED.search(line) for line in lines[matches[0]:]):
        return False, "the log stops before the deck's closing run time line"
    return True, "netlists match"


# Netlist in the deck's form
@dataclass
class Element:
    name: str
    nets: list
    model: str
    parameters: list


def parse(text):
    """Subcircuits of one of our netlists, by name: (ports, elements). Anything else is refused."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))

    circuits, current = {}, None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise DeckError(f"line {number}: .subckt inside a subcircuit or without a name")
            if words[1] in circuits:
                raise DeckError(f"line {number}: subcircuit {words[1]} is defined twice")
            current = words[1]
            circuits[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise DeckError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif keyword.startswith("x") and current is not None:
            positional = [word for word in words if "=" not in word]
            parameters = words[len(positional):]
            if words[:len(positional)] != positional or len(positional) < 3:
                raise DeckError(f"line {number}: can't read {line!r}")
            circuits[current][1].append(Element(positional[0], positional[1:-1], positional[-1], parameters))
        else:
            raise DeckError(f"line {number}: can't read {line!r}")
    if current is not None:
        raise DeckError(f"subcircuit {current} has no .ends")
    return circuits


def split_bodies(elements, ties):
    """Elements in the deck's form: each tie written as tie net to body, and the bulks it ties moved to that body.

    Our netlists write a ring's tie with both ends on the ring's net, as signoff reads it. The deck
    extracts the tie as a device from the ring's net to the substrate or to the well, and puts every
    bulk in it on that far side, so the copy does the same within each subcircuit.
    """
    bodies = {}
    for element in elements:
        if element.model not in TIES:
            continue
        if element.parameters:
            raise DeckError(f"tie {element.name} carries parameters; its size comes from the .ties file")
        if len(element.nets) != 2:
            raise DeckError(f"tie {element.name} has {len(element.nets)} nets, not 2")
        if element.name not in ties:
            raise DeckError(f"tie {element.name} has no size in the .ties file")
        model, area, perimeter = ties[element.name]
        if model != element.model:
            raise DeckError(f"tie {element.name} is {element.model} in the netlist and {model} in the .ties file")
        tie, far = element.nets
        if tie == far:
            far = SUBSTRATE if element.model == "ptap1" else f"{element.name}.well"
            if (tie, element.model) in bodies and element.model == "ntap1":
                raise DeckError(f"net {tie} ties two wells, so its PMOS bulks can't be given to either")
            bodies[(tie, element.model)] = far
        element.nets = [tie, far]
        element.parameters = [f"A={area:.12g}p", f"P={perimeter:.12g}u"]

    for element in elements:
        letter, tie_model = KIT.get(element.model, (None, None))
        if tie_model is None:
            continue
        index = BULK[letter]
        if len(element.nets) <= index:
            raise DeckError(f"{element.name} has no bulk terminal")
        element.nets[index] = bodies.get((element.nets[index], tie_model), element.nets[index])
    return elements


def flatten(circuits, name, nets, path, out, callers=()):
    ports, elements = circuits[name]
    if len(nets) != len(ports):
        raise DeckError(f"subcircuit {name} has {len(ports)} ports and is called with {len(nets)} nets")
    mapping = dict(zip(ports, nets))

    def net(local):
        if local == SUBSTRATE:
            return SUBSTRATE
        return mapping.get(local, path + local)

    for element in elements:
        if element.model in circuits:
            if element.model in callers + (name,):
                raise DeckError(f"subcircuit {element.model} calls itself")
            flatten(circuits, element.model, [net(local) for local in element.nets], f"{path}{element.name}.", out,
                    callers + (name,))
        elif element.model in KIT:
            out.append(Element(path + element.name, [net(local) for local in element.nets], element.model, element.parameters))
        else:
            raise DeckError(f"{element.name} is a {element.model}, which is neither a kit device nor a subcircuit here")


def deck_netlist(text, ties, top, source="the netlist"):
    """The deck's copy of one of our netlists, flat, and the nets to name in --implicit_nets."""
    circuits = parse(text)
    if top not in circuits:
        raise DeckError(f"{source} has no subcircuit {top}")
    for _, elements in circuits.values():
        split_bodies(elements, ties)

    flat = []
    flatten(circuits, top, circuits[top][0], "", flat)

    # The deck's extraction leaves out a MIM whose plates are one net, such as a dummy of the
    # array, so the copy leaves it out too. Any other device stays, shorted or not.
    flat = [element for element in flat if not (element.model == "cap_cmim" and element.nets[0] == element.nets[1])]

    # Rings on one net that only the substrate joins, such as the members of a sweep cell, are
    # separate nets in the deck, which calls the tie a device. Their labels are joined by name.
    counts = {}
    for element in flat:
        if element.model == "ptap1":
            counts[element.nets[0]] = counts.get(element.nets[0], 0) + 1
    implicit = [net for net in circuits[top][0] if counts.get(net, 0) > 1]

    lines = [f"* {top}: the kit's LVS deck's copy, written by jamlay/klvs.py from {source}",
             f".subckt {top} {' '.join(circuits[top][0])}"]
    for element in flat:
        letter = KIT[element.model][0]
        lines.append(" ".join([letter + element.name, *element.nets, element.model, *element.parameters]))
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", implicit


def read_ties(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError as error:
        raise DeckError(f"no tie file {path}") from error
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DeckError(f"tie file {path}: {error}") from error
    ties = {}
    for name, entry in data.items():
        if (not isinstance(entry, dict) or set(entry) != {"model", "area", "perimeter"} or entry["model"] not in TIES
                or not all(isinstance(entry[key], (int, float)) and entry[key] > 0 for key in ("area", "perimeter"))):
            raise DeckError(f"tie file {path}: entry {name!r} needs model, area and perimeter, both sizes above 0")
        ties[name] = (entry["model"], float(entry["area"]), float(entry["perimeter"]))
    return ties


# Running the deck
def run_lvs_script():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set, so the kit's deck can't be found")
    script = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise DeckError(f"the kit's deck {script} does not exist")
    return script


def check(cell, layout, schematic, ties, folder, mode="flat", timeout=300.0, python=sys.executable):
    """Run the deck on one cell in its own fresh folder and return the verdict."""
    layout, schematic, ties, folder = Path(layout), Path(schematic), Path(ties), Path(folder)
    if not layout.is_file():
        return Verdict(cell, False, f"no layout {layout}")
    if not schematic.is_file():
        return Verdict(cell, False, f"no netlist {schematic}")
    try:
        script = run_lvs_script()
        if not shutil.which("klayout"):
            raise DeckError("klayout is not on PATH")
        text, implicit = deck_netlist(schematic.read_text(), read_ties(ties), cell, str(schematic))
    except (DeckError, OSError, UnicodeDecodeError) as error:
        return Verdict(cell, False, str(error))

    # The deck appends to a log that is already there, so every run starts in an empty folder.
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / f"{cell}.cdl"
    netlist.write_text(text)
    command = [python, str(script), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}", f"--run_mode={mode}"]
    if implicit:
        command.append(f"--implicit_nets={','.join(implicit)}")

    # run_lvs.py starts klayout through a shell, so a time-out ends the whole process group
    start = time.monotonic()
    with open(folder / "run_lvs.out", "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, NO_COLOR="1"), start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return Verdict(cell, False, f"the deck did not finish within {timeout:g} s", folder / "run_lvs.out",
                           time.monotonic() - start)
    seconds = time.monotonic() - start

    log = folder / f"{cell}.log"
    if code != 0:
        return Verdict(cell, False, f"run_lvs.py exited with {code}", folder / "run_lvs.out", seconds)
    passed, reason = result(log)
    return Verdict(cell, passed, reason, log, seconds)


def library(config):
    """Cells, layout pattern and netlist pattern of a signoff configuration's [library] table."""
    with open(config, "rb") as handle:
        table = tomllib.load(handle).get("library")
    if not isinstance(table, dict) or not isinstance(table.get("cells"), list):
        raise DeckError(f"{config} has no [library] table with a cells list")
    return table["cells"], table.get("layout", "build/gds/{cell}.gds"), table.get("schematic", "build/spice/{cell}.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.klvs", description="Run the kit's KLayout LVS deck on our cells.")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell of --config)")
    parser.add_argument("--config", help="signoff configuration whose [library] lists the cells")
    parser.add_argument("--layout", default="build/gds/{cell}.gds")
    parser.add_argument("--schematic", default="build/spice/{cell}.spice")
    parser.add_argument("--out", default="build/klvs", help="one run folder per cell goes here")
    parser.add_argument("--mode", choices=["flat", "deep"], default="flat")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--timeout", type=float, default=300.0, help="seconds for one cell")
    arguments = parser.parse_args(argv)

    cells, layout, schematic = list(arguments.cells), arguments.layout, arguments.schematic
    if arguments.config:
        try:
            listed, layout, schematic = library(arguments.config)
        except (DeckError, OSError, tomllib.TOMLDecodeError) as error:
            print(f"klvs: {error}", file=sys.stderr)
            return 1
        cells = cells or listed
    if not cells:
        print("klvs: no cells given", file=sys.stderr)
        return 1

    def one(cell):
        netlist = Path(schematic.format(cell=cell))
        return check(cell, layout.format(cell=cell), netlist, netlist.with_suffix(".ties"),
                     Path(arguments.out) / cell, arguments.mode, arguments.timeout)

    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        verdicts = []
        for verdict in pool.map(one, cells):
            print(verdict.line(), flush=True)
            verdicts.append(verdict)
    passed = sum(verdict.passed for verdict in verdicts)
    print(f"klvs: {passed} of {len(verdicts)} cells match in the kit's deck ({arguments.mode})")
    return 0 if passed == len(verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())

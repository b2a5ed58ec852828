"""The amplifier's return ratio recovered from the ac bench, held against the loop bench's Tian probe."""

import argparse
import bisect
import cmath
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/tia.toml"
LIMITS = ROOT / "signoff" / "tia.limits.toml"
NETLIST = ROOT / "build" / "spice" / "tia.spice"
FREQUENCY_TOLERANCE = 0.10
MARGIN_TOLERANCE = 3.0
FEEDBACK_CELLS = ("tia_rf", "tia_cf")
FEEDBACK_NETS = {"in", "fb", "vss"}


class ReturnRatioError(RuntimeError):
    """Bench output that can't be read in full, or a return ratio that disagrees with the probe's."""


@dataclass(frozen=True)
class Crossing:
    frequency: float
    margin: float


@dataclass(frozen=True)
class Check:
    recovered: Crossing
    probe: Crossing
    bias: float
    zt_file: Path
    loop_log: Path

    def problems(self, frequency_tolerance=FREQUENCY_TOLERANCE, margin_tolerance=MARGIN_TOLERANCE):
        found = []
        ratio = self.recovered.frequency / self.probe.frequency
        if abs(ratio - 1) > frequency_tolerance:
            found.append(f"crossover {self.recovered.frequency / 1e6:.2f} MHz from {self.zt_file} against "
                         f"{self.probe.frequency / 1e6:.2f} MHz from {self.loop_log} ({100 * (ratio - 1):+.1f}%)")
        difference = self.recovered.margin - self.probe.margin
        if abs(difference) > margin_tolerance:
            found.append(f"phase margin {self.recovered.margin:.2f} deg from {self.zt_file} against "
                         f"{self.probe.margin:.2f} deg from {self.loop_log} ({difference:+.2f} deg)")
        return found


# Tables

def read_table(path):
    """Frequencies and complex values of a file written by wrdata with one complex vector.

    ngspice repeats the frequency before the imaginary part unless wr_singlescale is set, so
    rows of four (f, re, f, im) and of three (f, re, im) are read, but every row alike.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReturnRatioError(f"{path} can't be read: {error.strerror or error}") from error
    frequencies, values, width = [], [], None
    for number, line in enumerate(lines, 1):
        cells = line.split()
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise ReturnRatioError(f"{path}, line {number}: {line.strip()!r} is not a row of numbers") from None
        if len(row) not in (3, 4) or (width and len(row) != width):
            raise ReturnRatioError(f"{path}, line {number}: {len(row)} values, not {width or '3 or 4'}")
        width = len(row)
        if not all(math.isfinite(value) for value in row):
            raise ReturnRatioError(f"{path}, line {number}: {line.strip()!r} holds a value that is not finite")
        if width == 4 and row[2] != row[0]:
            raise ReturnRatioError(f"{path}, line {number}: the two frequencies {cells[0]} and {cells[2]} differ")
        if row[0] <= 0 or (frequencies and row[0] <= frequencies[-1]):
            raise ReturnRatioError(f"{path}, line {number}: frequency {cells[0]} does not rise from the row before")
        frequencies.append(row[0])
        values.append(complex(row[1], row[-1]))
    if len(frequencies) < 2:
        raise ReturnRatioError(f"{path} holds {len(frequencies)} rows, too few for a crossing")
    return frequencies, values


def interpolate(frequencies, values, frequency):
    """The value at `frequency`, linear in log frequency between the two rows around it."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ReturnRatioError(f"{frequency:g} Hz lies outside the table's {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    index = bisect.bisect_left(frequencies, frequency)
    if frequencies[index] == frequency:
        return values[index]
    low, high = index - 1, index
    share = math.log(frequency / frequencies[low]) / math.log(frequencies[high] / frequencies[low])
    return values[low] + share * (values[high] - values[low])


def unwrapped_phase(values):
    """Phase in radians from the first row on, as ngspice's cph gives it."""
    phases = [cmath.phase(values[0])]
    for before, after in zip(values, values[1:]):
        phases.append(phases[-1] + cmath.phase(after / before))
    return phases


def crossing(frequencies, ratios, where):
    """Where |T| falls through 1 and the phase margin there, both interpolated on log frequency.
    T must cross 1 exactly once, falling."""
    magnitudes = [abs(ratio) for ratio in ratios]
    if 0 in magnitudes:
        raise ReturnRatioError(f"{where}: T is zero at {frequencies[magnitudes.index(0)]:g} Hz")
    above = [magnitude > 1 for magnitude in magnitudes]
    changes = [index for index in range(len(above) - 1) if above[index] != above[index + 1]]
    if not changes:
        raise ReturnRatioError(f"{where}: |T| never crosses 1 (from {magnitudes[0]:.4g} at {frequencies[0]:g} Hz "
                               f"to {magnitudes[-1]:.4g} at {frequencies[-1]:g} Hz)")
    if len(changes) > 1:
        near = ", ".join(f"{frequencies[index]:.4g}" for index in changes)
        raise ReturnRatioError(f"{where}: |T| crosses 1 {len(changes)} times, near {near} Hz")
    index = changes[0]
    if not above[index]:
        raise ReturnRatioError(f"{where}: |T| rises through 1 near {frequencies[index]:.4g} Hz and never falls")

    phases = unwrapped_phase(ratios)
    low, high = math.log(magnitudes[index]), math.log(magnitudes[index + 1])
    share = low / (low - high)
    frequency = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
    phase = phases[index] + share * (phases[index + 1] - phases[index])
    return Crossing(frequency, 180 + math.degrees(phase))


def return_ratio(transimpedance, feedback):
    """T from Zt and Zf at the same frequencies."""
    # 1 A into in leaves through Rf and pulls out below in, so -v(out) tends to +Zf as T grows:
    # Zt = Zf T/(1 + T) with both positive at DC.
    if len(transimpedance) != len(feedback):
        raise ReturnRatioError(f"{len(transimpedance)} values of Zt against {len(feedback)} of Zf")
    ratios = []
    for zt, zf in zip(transimpedance, feedback):
        if zf == zt:
            raise ReturnRatioError(f"Zt equals Zf ({zt:g} Ohm), so T is unbounded")
        ratios.append(zt / (zf - zt))
    return ratios


# Zf alone

def feedback_instances(netlist):
    """The instances of tia_rf and tia_cf in the subcircuit tia, as lines of the netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ReturnRatioError(f"{netlist} can't be read ({error.strerror}); "
                               "run python -m jamlay.tia.netlist") from error
    body = re.search(r"(?ims)^\.subckt\s+tia\s.*?$(.*?)^\.ends\s+tia\s*$", text)
    if not body:
        raise ReturnRatioError(f"{netlist} has no subcircuit tia")
    found = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if words and words[-1] in FEEDBACK_CELLS:
            if words[-1] in found:
                raise ReturnRatioError(f"{netlist}: tia holds more than one {words[-1]}")
            if not set(words[1:-1]) <= FEEDBACK_NETS:
                raise ReturnRatioError(f"{netlist}: {line.strip()!r} reaches beyond in, fb and vss")
            found[words[-1]] = line.strip()
    missing = [name for name in FEEDBACK_CELLS if name not in found]
    if missing:
        raise ReturnRatioError(f"{netlist}: tia holds no {', '.join(missing)}")
    return [found[name] for name in FEEDBACK_CELLS]


def feedback_impedance(frequencies, bias, corner, folder, netlist=NETLIST):
    """Zf from in to fb at `frequencies`, both ends held at `bias`.

    Zf is v(in) over the current that reaches fb, so the substrate capacitance of the rppd
    ends loads in and fb as it does in the amplifier and does not count as feedback.
    """
    netlist = Path(netlist).resolve()
    circuit = "\n".join([f".include {netlist}", "vin in 0 dc {vbias} ac 1", "vfb fb 0 dc {vbias}", "vsub vss 0 0",
                         *feedback_instances(netlist)])
    # a 1% margin each side, so that the sweep's rounding never leaves an end outside it
    sweep = f"ac dec 100 {frequencies[0] / 1.01:.6g} {frequencies[-1] * 1.01:.6g}"
    batch = ngspice.Batch("tia feedback network alone", circuit, sweep, {"vbias": bias}, [{}],
                          vectors={"zf_real": "real(1/i(vfb))", "zf_imaginary": "imag(1/i(vfb))"})
    try:
        result, = ngspice.run_batch(batch, corner, folder)
    except ngspice.NgspiceError as error:
        raise ReturnRatioError(f"Zf alone: {error}") from error
    grid = result.vectors["scale"]
    values = [complex(real, imaginary) for real, imaginary in
              zip(result.vectors["zf_real"], result.vectors["zf_imaginary"])]
    return [interpolate(grid, values, frequency) for frequency in frequencies]


# Runs of signoff sim

def bias_deck(ac_deck):
    """The ac bench with its control block replaced by an operating point that prints v(in)."""
    try:
        text = Path(ac_deck).read_text()
    except OSError as error:
        raise ReturnRatioError(f"{ac_deck} can't be read: {error.strerror or error}") from error
    blocks = re.findall(r"(?ims)^\.control\s*$.*?^\.endc\s*$", text)
    if len(blocks) != 1:
        raise ReturnRatioError(f"{ac_deck} holds {len(blocks)} control blocks, not one")
    rest = text.partition("\n")[2]
    control = ".control\nop\nlet vin_bias = v(in)\nprint vin_bias\n.endc"
    return f"tia operating point of in, from {Path(ac_deck).name}\n" + rest.replace(blocks[0], control)


def simulate(root, folder, corner="tt", at=(), cores=None, benches=("ac", "loop", "bias")):
    """Run the ac and loop benches and the operating point of in with signoff sim at one corner on the
    schematic. Returns the folder of the runs, one BENCH/CORNER folder each."""
    for setting in at:
        if setting.partition("=")[0] in ("vdd", "temp") or "," in setting:
            raise ReturnRatioError(f"--at {setting}: Zf alone runs at the corner's own vdd and temperature, "
                                   "and at one point")
    root, folder = Path(root).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bias.sp"
    deck.write_text(bias_deck(root / "benches" / "ac.sp"))
    config = folder / "returnratio.toml"
    config.write_text(f'include = "{CONFIG}"\n\n[[bench]]\nname = "bias"\ndeck = "{deck}"\n')
    out = folder / "signoff"
    command = ["signoff", "sim", str(config), *benches, "--corner", corner, "--schematic",
               "--samples", "0", "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    if cores:
        command += ["-j", str(cores)]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReturnRatioError(f"{' '.join(command)}: {error}") from error
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    # exit 1 only says that a row failed or went unmeasured, which the readers below judge for themselves
    if done.returncode not in (0, 1):
        raise ReturnRatioError(f"signoff sim ended with exit code {done.returncode}; see {folder / 'signoff.log'}")
    return out / "spec"


def run_folder(spec, bench):
    """The one run folder of a bench under signoff sim's spec folder."""
    folders = sorted(path for path in (Path(spec) / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise ReturnRatioError(f"{Path(spec) / bench} holds {len(folders)} run folders, not one")
    return folders[0]


def log_figure(log, name):
    """A figure printed once in a clean ngspice log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ReturnRatioError(f"{log} can't be read: {error.strerror or error}") from error
    fault = ngspice.ERRORS.search(text)
    if fault:
        start = text.rfind("\n", 0, fault.start()) + 1
        end = text.find("\n", fault.end())
        raise ReturnRatioError(f"{log} reports {text[start:end if end >= 0 else None].strip()!r}")
    try:
        return ngspice.printed(text, name, str(log))
    except ngspice.NgspiceError as error:
        raise ReturnRatioError(str(error)) from error


def cross_check(spec, corner, work, netlist=NETLIST):
    """Recover T from the ac run under `spec` and read the probe's figures from the loop run."""
    loop_log = run_folder(spec, "loop") / "run.log"
    probe = Crossing(1e6 * log_figure(loop_log, "crossover_mhz"), log_figure(loop_log, "pm_deg"))
    ac = run_folder(spec, "ac")
    zt_file = ac / "zt.txt"
    frequencies, transimpedance = read_table(zt_file)
    log_figure(ac / "run.log", "bw_mhz")
    bias = log_figure(run_folder(spec, "bias") / "run.log", "vin_bias")

    feedback = feedback_impedance(frequencies, bias, corner, Path(work) / "zf", netlist)
    recovered = crossing(frequencies, return_ratio(transimpedance, feedback), f"T from {zt_file}")
    return Check(recovered, probe, bias, zt_file, loop_log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.tia.returnratio")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out", default=str(ROOT / "build" / "returnratio"))
    parser.add_argument("-j", dest="cores", type=int)
    arguments = parser.parse_args(argv)
    try:
        corner = ngspice.corners(LIMITS)[arguments.corner]
    except KeyError:
        print(f"jamlay: {LIMITS} has no corner {arguments.corner}", file=sys.stderr)
        return 1
    try:
        spec = simulate(ROOT, arguments.out, arguments.corner, arguments.at, arguments.cores)
        check = cross_check(spec, corner, arguments.out)
    except (ReturnRatioError, ngspice.NgspiceError) as error:
        print(f"jamlay: {error}", file=sys.stderr)
        return 1

    print(f"{'':24}{'crossover MHz':>15}{'phase margin deg':>18}")
    for name, found in (("T = Zt/(Zf - Zt)", check.recovered), ("Tian probe", check.probe)):
        print(f"{name:24}{found.frequency / 1e6:15.2f}{found.margin:18.2f}")
    print(f"in at {check.bias:.4f} V, corner {arguments.corner}")
    problems = check.problems()
    for problem in problems:
        print(f"disagree: {problem}")
    print("agree within 10% and 3 deg" if not problems else "DISAGREE")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

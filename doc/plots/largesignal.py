"""Figures of the large-signal benches (startup, overload, pulse, dc) for the documentation."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from jamlay.tia import largesignal  # noqa: E402
from jamlay.tia.largesignal import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "tia" / "spec"
OUT = ROOT / "doc" / "figures"
CORNERS = ("tt", "slow", "fast", "ss_bcs")
COLORS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red", "ss_bcs": "tab:green"}

SIZE = (5, 3)
TALL = (5, 3.6)     # three stacked axes
DPI = 120
BAND_MV = largesignal.WINDOW * 1e3
ZOOM_MV = 5
OVERLOAD_US = (0.5, 4)
PULSE_NS = (-10, 40)     # around the step's 50% point
DASHES = ("-", "--", "-.", ":")

# ngspice writes what it had so far when a transient aborts, so a file from such a run reads as a
# complete but shorter waveform. The log is checked, and every corner must end where the others do.
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)


# Reading

def folder(runs, bench, corner):
    path = runs / bench / corner
    if not path.is_dir():
        raise BenchError(f"no run of {bench} at {corner} ({path} is missing)")
    log = path / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise BenchError(f"can't read {log}: {error}") from error
    if ABORTED.search(text):
        raise BenchError(f"the run of {bench} at {corner} was aborted by ngspice, see {log}")
    return path


def waves(runs, bench, file, columns, corners, values=()):
    """Each corner's columns of one wrdata file, with the values the deck printed, by corner."""
    found = {}
    for corner in corners:
        path = folder(runs, bench, corner)
        wave = largesignal.table(path / file, columns)
        if values:
            wave.update(largesignal.printed(path / "run.log", values))
        found[corner] = wave

    spans = {corner: (wave[columns[0]][0], wave[columns[0]][-1]) for corner, wave in found.items()}
    end = max(last for _, last in spans.values())
    for corner, (first, last) in spans.items():
        if last < end - 1e-3 * abs(end - first):
            raise BenchError(f"{bench} at {corner}: {file} stops at {last:.4g}, the other corners at {end:.4g}")
    return found


def color(corner, index):
    return COLORS.get(corner, f"C{index}")


# Figures

def startup(data, scale, unit):
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=TALL, layout="constrained")
    for index, (corner, wave) in enumerate(data.items()):
        t = wave["time"] * scale
        style = {"color": color(corner, index), "linewidth": 1}
        # corners at the same supply would hide one another, so each gets its own dashes here
        top.plot(t, wave["v(vdd)"], label=corner, linestyle=DASHES[index % len(DASHES)], **style)
        middle.plot(t, wave["v(out)"], **style)
        bottom.plot(t, (wave["v(out)"] - wave["out_op_v"]) * 1e3, **style)

    if "tt" in data:
        middle.axhline(data["tt"]["out_op_v"], color="0.5", linestyle=":", linewidth=1, label="tt .op")
        middle.legend(loc="lower right")
    bottom.axhspan(-BAND_MV, BAND_MV, color="0.85", label=f"±{BAND_MV:g} mV")
    bottom.set_ylim(-ZOOM_MV, ZOOM_MV)
    bottom.legend(loc="lower right")

    top.set_ylabel("v(vdd) (V)")
    middle.set_ylabel("v(out) (V)")
    bottom.set_ylabel("out − .op (mV)")
    bottom.set_xlabel(f"time ({unit})")
    bottom.set_xlim(0, max(wave["time"][-1] for wave in data.values()) * scale)
    top.legend(loc="lower right", ncol=2)
    return figure


def overload(data):
    figure, (top, middle, bottom) = plt.subplots(
        3, 1, sharex=True, figsize=TALL, layout="constrained", height_ratios=(0.6, 1.2, 1))
    for index, (corner, wave) in enumerate(data.items()):
        t = wave["time"] * 1e6
        shade = color(corner, index)
        top.plot(t, wave["@iph[current]"] * 1e6, color=shade, linewidth=1)
        middle.plot(t, wave["v(in)"], color=shade, linewidth=1, label=corner)
        middle.plot(t, wave["v(out)"], color=shade, linewidth=1, linestyle="--")
        bottom.plot(t, (wave["v(out)"] - wave["out_rest_v"]) * 1e3, color=shade, linewidth=1)

    # the two line styles get a legend of their own, the corners go with the zoom
    styles = [middle.plot([], [], color="0.4", linewidth=1, linestyle=dash)[0] for dash in ("-", "--")]
    middle.legend(styles, ("v(in)", "v(out)"), loc="upper right", ncol=2)
    band = bottom.axhspan(-BAND_MV, BAND_MV, color="0.85", label=f"±{BAND_MV:g} mV")
    bottom.add_artist(bottom.legend(handles=[band], loc="lower right"))
    bottom.legend(*middle.get_legend_handles_labels(), loc="upper right", ncol=len(data))
    bottom.set_ylim(-ZOOM_MV, ZOOM_MV)

    top.set_ylabel("drive (uA)")
    middle.set_ylabel("voltage (V)")
    bottom.set_ylabel("out − rest (mV)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(*OVERLOAD_US)
    return figure


def pulse(data):
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for index, (corner, wave) in enumerate(data.items()):
        axes.plot(wave["time"] * 1e9, wave["v(out)"], color=color(corner, index), linewidth=1, label=corner)
    first = next(iter(data.values()))
    start = largesignal.crossing(first["time"], first["@iph[current]"], float(first["@iph[current]"].max()) / 2)
    axes.set_xlim(start * 1e9 + PULSE_NS[0], start * 1e9 + PULSE_NS[1])
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(out) (V)")
    axes.legend(loc="upper right", ncol=2)
    return figure


def dc(data):
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for index, (corner, wave) in enumerate(data.items()):
        axes.plot(wave["i-sweep"] * 1e6, wave["v(out)"], color=color(corner, index), linewidth=1, label=corner)
    axes.set_xlabel("input current into in (uA)")
    axes.set_ylabel("v(out) (V)")
    axes.grid(color="0.9")
    axes.legend(loc="upper right")
    return figure


def figures(runs, corners):
    """Each figure's file name with the function that draws it from the runs."""
    return {
        "startup_1us": lambda: startup(
            waves(runs, "startup", "ramp_1us.txt", ("time", "v(vdd)", "v(out)"), corners, ("out_op_v",)), 1e6, "us"),
        "startup_1ms": lambda: startup(
            waves(runs, "startup", "ramp_1ms.txt", ("time", "v(vdd)", "v(out)"), corners, ("out_op_v",)), 1e3, "ms"),
        "overload": lambda: overload(
            waves(runs, "overload", "overload.txt", ("time", "v(in)", "v(out)", "@iph[current]"), corners,
                  ("out_rest_v",))),
        "pulse": lambda: pulse(waves(runs, "pulse", "pulse.txt", ("time", "v(out)", "@iph[current]"), corners)),
        "dc": lambda: dc(waves(runs, "dc", "dc.txt", ("i-sweep", "v(out)"), corners)),
    }


def main(argv=None):
    names = tuple(figures(None, ()))
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", metavar="FIGURE", help=f"some of {', '.join(names)} (all by default)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the runs, as BENCH/CORNER folders")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the PNG files")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.names if name not in names]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}; there are {', '.join(names)}")

    plt.rcParams.update({"font.size": 8, "legend.fontsize": 7, "legend.frameon": False})
    draw = figures(arguments.runs, list(dict.fromkeys(arguments.corners)))

    # Every figure is drawn before any is written, so a missing run leaves the old files as they were.
    try:
        made = {name: draw[name]() for name in arguments.names or names}
    except BenchError as error:
        print(f"largesignal plots: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, figure in made.items():
        path = arguments.out / f"{name}.png"
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

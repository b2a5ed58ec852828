"""The amplifier's nominal operating point at each corner: Idd and v(rb), written to design/tia_nominal.toml.

The large-signal benches hold each run's .op to these within 20% (jamlay.tia.largesignal), so that a
bias core that lands in its zero-current state can't pass as the target. They come from .op with the
bias core's nodeset (oppoint.NODESET) at the full vdd of every corner of the specification and every
crossing, and are written only when MB1 carries 10 to 40 uA there, the live state of the core.
"""

import argparse
import sys
from pathlib import Path

from .. import ngspice
from . import oppoint
from .netlist import DESIGN, DesignError, pick, read

ROOT = Path(__file__).resolve().parent.parent.parent
OUT = ROOT / "design" / "tia_nominal.toml"
CORE = (10e-6, 40e-6)   # A, MB1's current in the live state
HEADER = "# written by python -m jamlay.tia.nominal from design/tia.toml; do not edit by hand"


class NominalError(RuntimeError):
    """A corner whose operating point is not the core's live state."""


def entries(points):
    """Idd, v(rb) and MB1's current for each corner, in order; refuses a core outside CORE."""
    found = {}
    for name, here in points.items():
        if not CORE[0] < here.core < CORE[1]:
            raise NominalError(f"MB1 carries {here.core * 1e6:.3g} uA at {name}, outside {CORE[0] * 1e6:g} to "
                               f"{CORE[1] * 1e6:g} uA, so .op did not land on the live state")
        found[name] = {"idd_ma": here.idd * 1e3, "vrb_v": here.nodes["rb"], "ib_ua": here.core * 1e6,
                       "tail_ma": here.tail * 1e3}
    return found


def text(found, ratio):
    lines = [HEADER, "# Idd (mA) and v(rb) (V, I_B times R_B) are held within 20% by the large-signal benches.",
             "# The search's evaluator holds ib_ua (MB1) and Idd there, the latter moved by tail_ma (M5) times",
             "# the change of the tail mirror's ratio from tail_ratio.", "", f"tail_ratio = {ratio}"]
    for name, entry in found.items():
        lines += ["", f"[{name}]"] + [f"{key} = {value:.5g}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.tia.nominal")
    parser.add_argument("--netlist", default=str(oppoint.NETLIST))
    parser.add_argument("--design", default=str(DESIGN), help="the size file the netlist was written from")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--runs", default=str(ROOT / "build" / "nominal"), help="run folders")
    arguments = parser.parse_args(argv)
    try:
        every = oppoint.corners()
        runs = oppoint.run(list(every.values()), arguments.runs, (oppoint.HIGH,), arguments.netlist, jobs=2)
        found = entries({name: runs[name][oppoint.HIGH] for name in every})
        ratio = pick(read(arguments.design), "tail", "ratio")[0]
    except (NominalError, oppoint.OppointError, ngspice.NgspiceError, DesignError) as error:
        print(f"jamlay: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text(found, ratio))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The amplifier's netlist from design/tia.toml, built from the primitives' own subcircuits."""

import argparse
import sys
import tomllib
from pathlib import Path

from .. import sizes
from ..primitives.capacitor import CmimArray
from ..primitives.diffpair import DiffPair
from ..primitives.group import Group
from ..primitives.mirror import Mirror
from ..primitives.resistor import Serpentine
from ..sizes import SizeError

ROOT = Path(__file__).resolve().parent.parent.parent
DESIGN = ROOT / "design" / "tia.toml"
PORTS = ["in", "out", "fb", "vdd", "vss"]
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# Counts go into string repeats and unit rows before any primitive sees them, so a float is refused here.
COUNTS = ("fingers", "units", "ratio", "segments", "rows", "columns", "tail_units", "reference_units")


class DesignError(ValueError):
    """A size file that can't be read or lacks a size."""


def read(path=DESIGN):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"design {path}: {error}") from error


def pick(design, block, *keys):
    """The sizes of one block, each a whole number if it is a count and a finite number otherwise."""
    table = design.get(block)
    if not isinstance(table, dict):
        raise DesignError(f"design: [{block}] is missing")
    missing = [key for key in keys if key not in table]
    if missing:
        raise DesignError(f"design: [{block}] lacks {', '.join(missing)}")
    for key in keys:
        try:
            if key in COUNTS:
                sizes.whole(key, table[key])
            else:
                sizes.number(key, table[key])
        except SizeError as error:
            raise DesignError(f"design: [{block}] {error}") from error
    return [table[key] for key in keys]


def unit(design, block):
    return dict(zip(("w", "l", "fingers"), pick(design, block, "w", "l", "fingers")))


def interleaved(kinds, units):
    """One row of `units` units of each kind in turn, a dummy at each end."""
    return ("D" + "".join(kinds) * units + "D",)


def blocks(design):
    """Every primitive of the amplifier and the nets of its instance, in the order of the netlist."""
    found = []

    def add(primitive, *nets):
        found.append((primitive, list(nets)))

    def group(primitive, bulk=None):
        """A group's nets carry the amplifier's net names already; only its bulk may move."""
        found.append((primitive, primitive.ports[:-1] + [bulk or primitive.bulk]))

    # signal path
    w, l, fingers, ratio = pick(design, "tail", "w", "l", "fingers", "ratio")
    add(Mirror("tia_tail", PMOS, w=w, l=l, fingers=fingers, ratio=ratio), "vbp", "tail", "vbp", "vdd", "vdd")

    w, l, fingers, units = pick(design, "pair", "w", "l", "fingers", "units")
    add(DiffPair("tia_pair", PMOS, w=w, l=l, fingers=fingers, units=units, style="cc"),
        "p1", "p2", "vref_f", "in", "tail", "tail")

    w, l, fingers, units = pick(design, "pair_cascode", "w", "l", "fingers", "units")
    group(Group("tia_pair_cascode", PMOS, w, l, fingers, interleaved("AB", units),
              {"A": ("d1", "vcp", "p1"), "B": ("out", "vcp", "p2")}), "tail")

    w, l, fingers, units = pick(design, "load_cascode", "w", "l", "fingers", "units")
    group(Group("tia_load_cascode", NMOS, w, l, fingers, interleaved("AB", units),
              {"A": ("d1", "vcn", "n1"), "B": ("out", "vcn", "n2")}))

    add(Mirror("tia_load", NMOS, ratio=1, **unit(design, "load")), "n1", "n2", "d1", "vss", "vss")

    w, segments, l = pick(design, "rf", "w", "segments", "l")
    add(Serpentine("tia_rf", w=w, segments=segments, l=l), "fb", "in", "vss")

    side, rows, columns = pick(design, "cf", "side", "rows", "columns")
    add(CmimArray("tia_cf", side=side, rows=rows, columns=columns), "in", "fb")

    # bias core: MB1 and MB2 with R_B under MB2 and the PMOS copies above. The copies that feed the
    # core, the tail and the reference are cascoded, so that vdd barely reaches their current.
    ratio, tail_units, reference_units = pick(design, "core_n", "ratio", "tail_units", "reference_units")
    group(Group("tia_core_n", NMOS, rows=("D" + "B" * (ratio // 2) + "A" + "B" * (ratio - ratio // 2) + "PSD",
                                        "D" + "T" * tail_units + "D"),
                nets={"A": ("b1", "nbg", "vss"), "B": ("b2", "nbg", "rb"), "P": ("pcas", "nbg", "vss"),
                      "S": ("vcp", "nbg", "vss"), "T": ("bt", "nbg", "vss")}, **unit(design, "core_n")))
    group(Group("tia_core_n_cascode", NMOS, rows=("DABD", "D" + "T" * tail_units + "D"),
                nets={"A": ("nbg", "ncas", "b1"), "B": ("pbg", "ncas", "b2"), "T": ("vbp", "ncas", "bt")},
                **unit(design, "core_n_cascode")))
    group(Group("tia_core_p", PMOS, rows=("DAVBND", "D" + "R" * reference_units + "D"),
                nets={"A": ("a1", "pbg", "vdd"), "B": ("a2", "pbg", "vdd"), "R": ("ar", "pbg", "vdd"),
                      "V": ("vcn", "pbg", "vdd"), "N": ("ncas", "pbg", "vdd")},
                **unit(design, "core_p")))
    group(Group("tia_core_p_cascode", PMOS, rows=("DABD", "D" + "R" * reference_units + "D"),
                nets={"A": ("nbg", "pcas", "a1"), "B": ("pbg", "pcas", "a2"), "R": ("vref", "pcas", "ar")},
                **unit(design, "core_p_cascode")))

    w, segments, l = pick(design, "r_b", "w", "segments", "l")
    add(Serpentine("tia_r_b", w=w, segments=segments, l=l), "rb", "vss", "vss")

    group(Group("tia_ncas_diode", NMOS, rows=("N",), nets={"N": ("ncas", "ncas", "vss")},
                **unit(design, "ncas_diode")))
    group(Group("tia_pcas_diode", PMOS, rows=("P",), nets={"P": ("pcas", "pcas", "vdd")},
                **unit(design, "pcas_diode")))

    # start-up: the pull-up holds su high until the core's current turns the sense device on,
    # and until then the injector pulls pbg towards nbg. The pull-up is two devices in series with
    # their gates on vcl, which is 0 V while the core is off. Once it runs, the wide lower device
    # sits near its threshold and the narrow upper one takes the rest of vdd, so neither sees the
    # whole supply at 3.6 V.
    inject_w, inject_l, sense_w, sense_l, pullup_w, pullup_l, lower_w = pick(
        design, "startup", "inject_w", "inject_l", "sense_w", "sense_l", "pullup_w", "pullup_l", "pullup_lower_w")
    group(Group("tia_startup_inject", NMOS, inject_w, inject_l, 1, ("S",), {"S": ("pbg", "su", "nbg")}))
    group(Group("tia_startup_sense", NMOS, sense_w, sense_l, 1, ("S",), {"S": ("su", "nbg", "vss")}))
    group(Group("tia_startup_pullup", PMOS, pullup_w, pullup_l, 1, ("T",), {"T": ("sm", "vcl", "vdd")}))
    group(Group("tia_startup_pullup_lower", PMOS, lower_w, pullup_l, 1, ("B",), {"B": ("su", "vcl", "sm")}))

    # reference: a replica of M3 at the bias current, I r_ref above it; the replica's gate is the clamp's
    group(Group("tia_ref_diode", NMOS, rows=("R",), nets={"R": ("vcl", "vcl", "vss")}, **unit(design, "ref_diode")))
    w, segments, l = pick(design, "r_ref", "w", "segments", "l")
    add(Serpentine("tia_r_ref", w=w, segments=segments, l=l), "vref", "vcl", "vss")

    w, segments, l = pick(design, "r_filt", "w", "segments", "l")
    add(Serpentine("tia_r_filt", w=w, segments=segments, l=l), "vref", "vref_f", "vss")
    side, rows, columns = pick(design, "c_filt", "side", "rows", "columns")
    add(CmimArray("tia_c_filt", side=side, rows=rows, columns=columns), "vref_f", "vss")

    # vcp: a follower on vref_f copies the tail, and a replica of M1c under r_vcp hangs below it,
    # both in a well on sf as the pair and its cascodes sit in one on the tail. The follower's feed
    # hangs on the tail mirror's gate, since sf sits as high as the tail and leaves a core copy
    # no headroom at 95% of the lowest supply.
    group(Group("tia_vcp_feed", PMOS, rows=("F",), nets={"F": ("sf", "vbp", "vdd")}, **unit(design, "vcp_feed")))
    follower, cascode = unit(design, "vcp_follower"), unit(design, "vcp_diode")
    group(Group("tia_vcp_follower", PMOS, rows=("F",), nets={"F": ("vss", "vref_f", "sf")}, **follower), "sf")
    group(Group("tia_vcp_diode", PMOS, rows=("C",), nets={"C": ("vcp", "vcp", "q")}, **cascode), "sf")
    w, segments, l = pick(design, "r_vcp", "w", "segments", "l")
    add(Serpentine("tia_r_vcp", w=w, segments=segments, l=l), "sf", "q", "vss")

    # vcn: a replica of M4c over r_vcn, which stands for Vdsat of M4 and the margin
    group(Group("tia_vcn_diode", NMOS, rows=("V",), nets={"V": ("vcn", "vcn", "rv")}, **unit(design, "vcn_diode")))
    w, segments, l = pick(design, "r_vcn", "w", "segments", "l")
    add(Serpentine("tia_r_vcn", w=w, segments=segments, l=l), "rv", "vss", "vss")

    # input clamp, off at rest, in its own well on in
    w, l, fingers, units = pick(design, "clamp", "w", "l", "fingers", "units")
    group(Group("tia_clamp", PMOS, w, l, fingers, ("C" * units,), {"C": ("vss", "vcl", "in")}), "in")
    return found


def netlist(design):
    """The subcircuit tia and every primitive subcircuit that it uses."""
    parts = blocks(design)
    for primitive, nets in parts:
        ports = primitive.subcircuit().splitlines()[0].split()[2:]
        if len(ports) != len(nets):
            raise DesignError(f"{primitive.name}: {len(nets)} nets for ports {' '.join(ports)}")

    text = [primitive.subcircuit() for primitive, _ in parts]
    body = [f"x{primitive.name.removeprefix('tia_')} {' '.join(nets)} {primitive.name}" for primitive, nets in parts]
    text.append(f".subckt tia {' '.join(PORTS)}\n" + "\n".join(body) + "\n.ends tia\n")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jamlay.tia.netlist")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--out", default=str(ROOT / "build" / "spice" / "tia.spice"))
    arguments = parser.parse_args(argv)
    from .view import ViewError, text as view_text

    # both texts are made before either file is written, so a refused size leaves nothing
    try:
        design = read(arguments.design)
        text = netlist(design)
        written = view_text(design, arguments.design)
    except (DesignError, SizeError, ViewError) as error:
        print(f"jamlay: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* tia: written by jamlay/tia/netlist.py from {arguments.design}\n" + text)
    print(f"wrote {out}")

    # the search's view of the same sizes, beside it
    beside = out.with_name(out.stem + "_view.spice")
    beside.write_text(written)
    print(f"wrote {beside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Build cells into GDS and SPICE under klayout -zz; see the README for the command line."""

import os
import sys
import traceback

root = os.path.abspath(globals().get("root", "."))
sys.path.insert(0, root)

from jamlay import cells as catalogue  # noqa: E402
from jamlay.primitives import guardring  # noqa: E402
from jamlay.sizes import SizeError  # noqa: E402


def draw(primitive):
    import klayout.db as db

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    guardring.DRAWN_TIES.clear()
    cell = primitive.build(layout)
    ties = dict(guardring.DRAWN_TIES)

    # copy the tree into a clean layout, so the PCell library cells go in as plain geometry
    cell_layout = db.Layout()
    cell_layout.dbu = layout.dbu
    target = cell_layout.create_cell(primitive.name)
    target.copy_tree(cell)
    return cell_layout, primitive.subcircuit(), ties


def write(name, cell_layout, netlist, ties, out, source):
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "spice"), exist_ok=True)
    cell_layout.write(os.path.join(out, "gds", name + ".gds"))
    with open(os.path.join(out, "spice", name + ".spice"), "w") as handle:
        handle.write(f"* {name}: written by jamlay/build.py from {source}\n")
        handle.write(netlist)

    # the rings' tie sizes, which jamlay/klvs.py puts into its copy of the netlist for the kit's deck
    with open(os.path.join(out, "spice", name + ".ties"), "w") as handle:
        handle.write(f"# {name}: tie sizes written by jamlay/build.py from {source}, area in um2, perimeter in um\n")
        for tie, (model, area, perimeter) in sorted(ties.items()):
            handle.write(f'\n["{tie}"]\nmodel = "{model}"\narea = {round(area, 6)!r}\nperimeter = {round(perimeter, 6)!r}\n')


def primitives():
    case = globals().get("case", "")
    if case:
        entries = globals().get("entry", "").split(",")
        return [catalogue.from_case(case, entry) for entry in entries], case
    names = [name for name in globals().get("cells", "").split(",") if name] or list(catalogue.CELLS)
    for name in names:
        if name not in catalogue.CELLS:
            raise catalogue.CaseError(f"cells: {name!r} is not a reference cell ({', '.join(catalogue.CELLS)})")
    return [catalogue.CELLS[name]() for name in names], "jamlay/cells.py"


def main():
    out = os.path.abspath(globals().get("out", os.path.join(root, "build")))

    # every cell is drawn before the first file is written, so a refused size leaves nothing
    try:
        chosen, source = primitives()
        drawn = [(primitive.name, *draw(primitive)) for primitive in chosen]
        for name, cell_layout, netlist, ties in drawn:
            write(name, cell_layout, netlist, ties, out, source)
            print(f"built {name}")
    except SizeError as error:
        print(f"jamlay: {error}", file=sys.stderr)
        os._exit(2)
    except catalogue.CaseError as error:
        print(f"jamlay: {error}", file=sys.stderr)
        os._exit(1)
    except Exception:
        traceback.print_exc()
        os._exit(1)
    sys.stdout.flush()
    os._exit(0)


main()

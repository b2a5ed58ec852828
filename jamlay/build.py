"""Build reference cells into GDS and SPICE; run as klayout -zz -r jamlay/build.py -rd root=. -rd cells=a,b."""

import os
import sys
import traceback

root = os.path.abspath(globals().get("root", "."))
sys.path.insert(0, root)

from jamlay import cells as catalogue  # noqa: E402
from jamlay.sizes import SizeError  # noqa: E402


def write(name, out):
    import klayout.db as db

    primitive = catalogue.CELLS[name]()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = primitive.build(layout)
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "spice"), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_all_cells()
    cell_layout = db.Layout()
    cell_layout.dbu = layout.dbu
    target = cell_layout.create_cell(name)
    target.copy_tree(cell)
    cell_layout.write(os.path.join(out, "gds", name + ".gds"))
    with open(os.path.join(out, "spice", name + ".spice"), "w") as handle:
        handle.write(f"* {name}: written by jamlay/build.py from jamlay/cells.py\n")
        handle.write(primitive.subcircuit())


def main():
    out = os.path.abspath(globals().get("out", os.path.join(root, "build")))
    names = [name for name in globals().get("cells", "").split(",") if name] or list(catalogue.CELLS)
    try:
        for name in names:
            if name not in catalogue.CELLS:
                raise SizeError(f"cells: {name!r} is not a reference cell ({', '.join(catalogue.CELLS)})")
            write(name, out)
            print(f"built {name}")
    except SizeError as error:
        print(f"jamlay: {error}", file=sys.stderr)
        os._exit(2)
    except Exception:
        traceback.print_exc()
        os._exit(1)


main()

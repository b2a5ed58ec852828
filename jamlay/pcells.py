"""Placement of the kit's SG13_dev PCells."""

import klayout.db as db

LIBRARY = "SG13_dev"


def um(value):
    """A PCell parameter as the kit wants it, a string in um such as '2u'."""
    return f"{round(value, 4):g}u"


def pcell(layout, name, **parameters):
    cell = layout.create_cell(name, LIBRARY, {key: (um(value) if isinstance(value, float) else str(value))
                                             for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"the {LIBRARY} PCell {name} could not be made: is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def place(parent, child, x, y, mirror=False):
    transform = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    return parent.insert(db.DCellInstArray(child.cell_index(), transform))


def transistor(layout, model, w, l, fingers):
    name = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
    return pcell(layout, name, w=float(w), l=float(l), ng=fingers)


def tap(layout, kind, width, length):
    """ptap1 or ntap1; width runs along x, length along y."""
    return pcell(layout, kind, w=float(width), l=float(length))


def bbox(cell, layer_index):
    """The bounding box in um of one layer of a cell, hierarchy included."""
    region = db.Region(cell.begin_shapes_rec(layer_index))
    return region.bbox().to_dtype(cell.layout().dbu)

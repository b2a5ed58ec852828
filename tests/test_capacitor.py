"""The MIM array's drawn geometry in both forms, read back from the GDS that build.py writes."""

import pytest

from jamlay import cells, tech
from jamlay.primitives.capacitor import CmimArray
from jamlay.sizes import SizeError

MIM = (36, 0)
VMIM = (129, 0)
NAMES = ["cmim_array_1p", "cmim_plain_1p", "cmim_plain_sweep"]


@pytest.fixture(scope="module")
def built(klayout, tmp_path_factory):
    out = tmp_path_factory.mktemp("mim")
    result = klayout(out, cells=",".join(NAMES))
    assert result.returncode == 0, result.stderr
    return out


def read(built, name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.top_cell()

    def region(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    def texts(name):
        index = layout.find_layer(*tech.LAYERS[name + ".label"])
        found = {}
        for shape in top.shapes(index).each():
            found[shape.text.string] = db.Point(shape.text.x, shape.text.y)
        return found

    return layout, region, texts


def microns(value):
    return round(value * 1000)


# plain form

def test_plain_sheets_end_at_the_rules(built):
    import klayout.db as db

    _, region, _ = read(built, "cmim_plain_1p")
    array = cells.CELLS["cmim_plain_1p"]()
    mims = region(*MIM)
    assert mims.count() == 16
    assert region(*tech.LAYERS["TopVia1"]).is_empty()

    # one Metal5 sheet MIM.c past the units, one TopMetal1 sheet the overhang past them
    metal5 = region(*tech.LAYERS["Metal5"]).merged()
    top = region(*tech.LAYERS["TopMetal1"]).merged()
    assert (metal5.count(), top.count()) == (1, 1)
    assert metal5.bbox() == mims.bbox().enlarged(microns(tech.RULES["MIM.c"]))
    assert top.bbox() == mims.bbox().enlarged(microns(array.overhang))
    assert metal5.bbox() == db.Box(-600, -600, 4 * 6400 + 3 * 600 + 600, 4 * 6400 + 3 * 600 + 600)


def test_plain_units_lie_mim_b_apart(built):
    _, region, _ = read(built, "cmim_plain_1p")
    mims = region(*MIM)
    space = microns(tech.RULES["MIM.b"])
    assert mims.space_check(space).is_empty()
    assert not mims.space_check(space + 5).is_empty()


@pytest.mark.parametrize("name, prefix", [("cmim_plain_1p", ""), ("cmim_plain_sweep", "m10_")])
def test_plain_labels(built, name, prefix):
    _, region, texts = read(built, name)
    mims, top = region(*MIM), region(*tech.LAYERS["TopMetal1"])
    metal5 = region(*tech.LAYERS["Metal5"])
    bot = texts("Metal5")[prefix + "bot"]
    assert metal5.interacting(_dot(bot)).count() == 1
    assert mims.interacting(_dot(bot)).is_empty() and top.interacting(_dot(bot)).is_empty()
    assert top.interacting(_dot(texts("TopMetal1")[prefix + "top"])).count() == 1


def _dot(point):
    import klayout.db as db

    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def test_c_filt_form_in_the_sweep(built):
    member = cells.CMIM_PLAIN_SWEEP[10]
    assert (member.side, member.rows, member.columns, member.dummies) == (25.0, 4, 5, False)
    assert min(member.side for member in cells.CMIM_PLAIN_SWEEP) == 1.145
    _, region, _ = read(built, "cmim_plain_sweep")
    assert region(*MIM).count() == sum(member.units for member in cells.CMIM_PLAIN_SWEEP)
    assert region(*tech.LAYERS["TopVia1"]).is_empty()


# ringed form

def test_ring_keeps_its_dummies_and_ties(built):
    _, region, _ = read(built, "cmim_array_1p")
    assert region(*MIM).count() == 36
    # one TopVia1 beside each outer dummy, six on each side
    assert region(*tech.LAYERS["TopVia1"]).count() == 24
    assert region(*tech.LAYERS["TopMetal1"]).merged().count() == 2


def test_plain_cell_is_smaller():
    plain, ringed = cells.CELLS["cmim_plain_1p"](), cells.CELLS["cmim_array_1p"]()
    assert (plain.gap, ringed.gap) == (0.6, 1.84)
    assert len(plain.grid()) == plain.units == ringed.units == 16
    assert len(ringed.grid()) == 36


# the parameter itself

@pytest.mark.parametrize("value", [0, 1, "false", None, 1.0])
def test_dummies_must_be_a_bool(value):
    with pytest.raises(SizeError, match=r"^dummies: .* must be true or false"):
        CmimArray("c", side=6.4, rows=2, columns=2, dummies=value)


def test_plain_subcircuit():
    netlist = CmimArray("c", side=2.0, rows=2, columns=3, dummies=False).subcircuit()
    assert netlist.splitlines() == [".subckt c top bot"] + [f"XC{index} top bot cap_cmim w=2u l=2u"
                                                            for index in range(1, 7)] + [".ends c"]

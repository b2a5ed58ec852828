"""rppd at tt and 27 C as the serpentine reads it, against the characterisation's full reading."""

import pytest

from jamlay import cells, resistance, rppd
from jamlay.primitives.resistor import Serpentine


@pytest.fixture(scope="module")
def kit():
    return resistance.read_rppd()


def test_typical_is_the_characterisations_typ(kit):
    typical = rppd.read()
    assert typical == kit.typical
    assert (typical.sheet, typical.instance_gain, typical.model_gain, typical.contact) == \
        pytest.approx((260.0, 0.006, 0.006, 35.0))


@pytest.mark.parametrize("w, l", [(0.5, 0.5), (1.0, 9.46), (4.0, 50.0), (0.75, 3.0)])
def test_same_figures_as_the_characterisation_at_typ(kit, w, l):
    # exactly equal, so a serpentine sized from a target draws as it did before the split
    typical = rppd.read()
    assert typical.segment(w, l) == kit.segment(w, l, "typ", resistance.NOMINAL)
    assert typical.length(w, 2500.0) == kit.length(w, 2500.0)
    assert typical.width(w) == kit.width(w)


def test_reference_array_keeps_its_size():
    array = cells.CELLS["rppd_serp_10k"]()
    assert (array.segments, array.l) == (4, 9.46)


@pytest.fixture
def kit_root(tmp_path, monkeypatch):
    """A PDK_ROOT with a copy of the two files that rppd reads, and no mismatch file."""
    folder = tmp_path / rppd.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    for name in (rppd.CORNERS_FILE, rppd.MODELS_FILE):
        (folder / name).write_text((rppd.models_folder() / name).read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def test_serpentine_needs_only_the_typical_files(kit_root):
    assert rppd.read() == rppd.read(kit_root)
    assert Serpentine("rf", w=1.0, r=10000.0, segments=4).l == 9.46
    with pytest.raises(rppd.KitError, match="can't read"):
        resistance.read_rppd()


@pytest.mark.parametrize("name, old, new, says", [
    (rppd.CORNERS_FILE, ".param rsh_rppd  = 260.0", ".param rsh_rppd  = 0", "not a positive sheet resistance"),
    (rppd.MODELS_FILE, "+rzspec=35e-6", "+rzspec=-35e-6", "not a positive contact resistance"),
    (rppd.MODELS_FILE, "+xw=0.006", "+xw=O.006", "xw"),
    (rppd.MODELS_FILE, "+weff=w+0.006e-6", "+weff=w", "not w plus a number"),
])
def test_garbled_kit_stops_a_target(kit_root, name, old, new, says):
    path = kit_root / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(rppd.KitError, match=says):
        Serpentine("rf", w=1.0, r=10000.0)


def test_missing_file_stops_a_target(kit_root):
    (kit_root / rppd.MODELS_FILE).unlink()
    with pytest.raises(rppd.KitError, match="can't read"):
        Serpentine("rf", w=1.0, r=10000.0)


def test_given_length_needs_no_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert Serpentine("divider", w=2.0, segments=6, l=5.0).l == 5.0
    with pytest.raises(rppd.KitError, match="PDK_ROOT is not set"):
        Serpentine("rf", w=1.0, r=10000.0)


def test_wrong_kit():
    with pytest.raises(rppd.KitError, match="does not exist"):
        rppd.models_folder("nokit")

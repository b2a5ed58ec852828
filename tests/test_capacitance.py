"""The hand capacitance of the MIM array against ngspice, the row's limits, and how the kit files are read."""

import itertools
import re
import tomllib
from pathlib import Path

import pytest

from jamlay import capacitance, cells, ngspice
from jamlay.primitives.capacitor import CmimArray

ROOT = Path(__file__).resolve().parent.parent

# The simulation uses the same model as the hand figure, so both agree to rounding. 1% still
# catches a lost perimeter term (1.6% of a 6.4 um unit), a wrong corner or a factor of 2.
TOLERANCE = 0.01


def corners():
    with open(ROOT / "signoff" / "primitives.limits.toml", "rb") as handle:
        return tomllib.load(handle)["corner"]


def deck(name, corner):
    models = capacitance.kit_models()
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    return "\n".join([
        f"* {name} at {corner['name']}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        cells.CELLS[name]().subcircuit(),
        body,
        ".end",
        "",
    ])


# hand figure against ngspice

@pytest.mark.parametrize("name", capacitance.REFERENCE)
@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner["name"])
def test_hand_matches_simulation(corner, name, tmp_path):
    cell = cells.CELLS[name]()
    hand = capacitance.array(capacitance.read_model(), cell, corner.get("cap", "typ"), corner["temp"]) * 1e12
    log = ngspice.run(deck(name, corner), tmp_path)
    simulated = ngspice.printed(log, "cap_pf")
    print(f"{name} {corner['name']}: {simulated:.5f} pF simulated, {hand:.5f} pF by hand")
    assert abs(simulated / hand - 1) <= TOLERANCE, f"{simulated:.5f} pF simulated against {hand:.5f} pF by hand"


def test_reference_is_about_one_picofarad():
    cell = cells.CELLS["cmim_array_1p"]()
    figure = capacitance.array(capacitance.read_model(), cell, "typ", 27)
    assert figure == pytest.approx(16 * (1.5e-15 * 6.4 ** 2 + 2 * 40e-18 * 12.8))
    assert 0.95e-12 < figure < 1.05e-12


def test_plain_reference_by_area_and_perimeter():
    # 16 units of 6.4 um: 655.36 um2 at 1.5 fF/um2 and 409.6 um of edge at 0.04 fF/um, 999.424 fF
    cell = cells.CELLS["cmim_plain_1p"]()
    area, perimeter = 16 * 6.4 * 6.4, 16 * 4 * 6.4
    assert (area, perimeter) == pytest.approx((655.36, 409.6))
    figure = capacitance.array(capacitance.read_model(), cell, "typ", 27)
    assert figure == pytest.approx(area * 1.5e-15 + perimeter * 0.04e-15, rel=1e-9)
    assert figure == pytest.approx(999.424e-15, rel=1e-9)


def test_plain_form_counts_only_its_units():
    model = capacitance.read_model()
    plain = CmimArray("plain", side=25.0, rows=4, columns=5, dummies=False)
    ringed = CmimArray("ringed", side=25.0, rows=4, columns=5)
    figure = capacitance.array(model, plain, "typ", 27)
    assert figure == capacitance.array(model, ringed, "typ", 27)
    assert figure == pytest.approx(20 * (625 * 1.5e-15 + 100 * 0.04e-15), rel=1e-9)
    assert (capacitance.form(plain), capacitance.form(ringed)) == ("without dummies", "in a ring of 22 dummies")


@pytest.mark.parametrize("name", capacitance.REFERENCE)
def test_row_limits_follow_the_kit(name):
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    row = rows[f"{name}_cap"]
    assert (row["figure"], row["cell"]) == (f"{name}.cap_pf", name)
    figures = capacitance.corner_figures(capacitance.read_model(), cells.CELLS[name](), corners())
    assert (row["min"], row["max"]) == capacitance.limits(figures, figures["tt"])
    assert row["reason"] == rows["cmim_array_1p_cap"]["reason"]


def test_benches_differ_only_in_the_cell():
    ringed = (ROOT / "benches" / "cmim_array_1p.sp").read_text()
    plain = (ROOT / "benches" / "cmim_plain_1p.sp").read_text()
    assert plain == ringed.replace("cmim_array_1p", "cmim_plain_1p")


# the command line

def test_main_prints_both_references(capsys):
    assert capacitance.main([]) == 0
    out = capsys.readouterr().out
    assert "cmim_array_1p: 16 units of 6.4 x 6.4 um in a ring of 20 dummies" in out
    assert "cmim_plain_1p: 16 units of 6.4 x 6.4 um without dummies" in out
    assert out.count("limits: 0.90 to 1.15 pF") == 2


@pytest.mark.parametrize("name", ["ring_ptap", "nosuch", ""])
def test_main_refuses_a_cell_that_is_no_mim_array(name, capsys):
    assert capacitance.main([name]) == 1
    assert "is not a reference MIM array" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "[[corner]\nname = ", "kind = \"analog\"\n"])
def test_main_fails_on_a_bad_limits_file(text, tmp_path, monkeypatch, capsys):
    path = tmp_path / "primitives.limits.toml"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(capacitance, "LIMITS", path)
    assert capacitance.main(["cmim_plain_1p"]) == 1
    assert "can't read the corners" in capsys.readouterr().err


def test_main_fails_without_the_kit(monkeypatch, capsys):
    def missing():
        raise capacitance.CapacitanceError("the kit's models folder does not exist")

    monkeypatch.setattr(capacitance, "read_model", missing)
    assert capacitance.main(["cmim_plain_1p"]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_kit_values():
    model = capacitance.read_model()
    assert model.area == {"typ": pytest.approx(1.5e-15), "wcs": pytest.approx(1.65e-15), "bcs": pytest.approx(1.35e-15)}
    assert (model.perimeter, model.tc1, model.tc2, model.tnom) == (40e-18, 3.6e-6, 2e-9, 27.0)


def test_temperature_terms():
    model = capacitance.Model({"typ": 1e-15}, 0.0, 1e-3, 1e-5, 27.0)
    assert capacitance.unit(model, "typ", 1.0, 1.0, 37) == pytest.approx(1e-15 * (1 + 1e-2 + 1e-3))
    assert capacitance.unit(model, "typ", 1.0, 1.0, 17) == pytest.approx(1e-15 * (1 - 1e-2 + 1e-3))


def test_unknown_corner():
    with pytest.raises(capacitance.CapacitanceError, match="corner"):
        capacitance.unit(capacitance.read_model(), "fff", 1.0, 1.0, 27)


# least and greatest, in every order

@pytest.mark.parametrize("order", list(itertools.permutations(["tt", "slow", "fast"])))
def test_limits_take_least_and_greatest(order):
    values = {"tt": 1.0e-12, "slow": 1.098e-12, "fast": 0.9009e-12}
    figures = {name: values[name] for name in order}
    assert capacitance.limits(figures, 1.0e-12) == (0.90, 1.15)


@pytest.mark.parametrize("least, greatest, expected", [
    (0.9e-12, 1.1e-12, (0.90, 1.15)),        # on the 10 fF steps already
    (0.8999e-12, 1.1001e-12, (0.89, 1.16)),  # just past them, rounded outwards
])
def test_limits_round_outwards(least, greatest, expected):
    assert capacitance.limits({"a": least, "b": greatest}, 1.0e-12) == expected


# kit files that can't be read

@pytest.fixture
def kit_copy(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in (capacitance.MODELS_FILE, capacitance.CORNERS_FILE):
        (folder / name).write_text((capacitance.kit_models() / name).read_text())
    return folder


def test_copy_reads_like_the_kit(kit_copy):
    assert capacitance.read_model(kit_copy) == capacitance.read_model()


@pytest.mark.parametrize("name", [capacitance.MODELS_FILE, capacitance.CORNERS_FILE])
def test_missing_file(kit_copy, name):
    (kit_copy / name).unlink()
    with pytest.raises(capacitance.CapacitanceError, match="can't read"):
        capacitance.read_model(kit_copy)


@pytest.mark.parametrize("name, old, new, says", [
    (capacitance.MODELS_FILE, "CJSW=40E-18", "CJSW=4OE-18", "not a number"),
    (capacitance.MODELS_FILE, " CJSW=40E-18", "", "no CJSW"),
    (capacitance.MODELS_FILE, "CJ=cap_carea", "CJ=1.5E-15", "not the corner's cap_carea"),
    (capacitance.MODELS_FILE, "TC1=3.6E-6 ", "TC1=3.6E-6 TC1=3.6E-6 ", "twice"),
    (capacitance.MODELS_FILE, ".model cmim_core C", "* .model cmim_core C", "0 times"),
    (capacitance.MODELS_FILE, "C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1", "C1 1 MINUS cmim_core l=l w=w scale=1", "another form"),
    (capacitance.MODELS_FILE, ".param sf=1E-6", ".param sf=1E-3", "sf"),
    (capacitance.MODELS_FILE, ".subckt cap_cmim PLUS MINUS", ".subckt cap_cmim_old PLUS MINUS", "no subcircuit"),
    (capacitance.CORNERS_FILE, ".param cap_carea = 0.9*1.5E-15", ".param cap_carea = 0.9*1.5E-1S", "product of numbers"),
    (capacitance.CORNERS_FILE, ".param cap_carea = 1.1*1.5E-15", ".param cap_carea = -1.1*1.5E-15", "positive"),
    (capacitance.CORNERS_FILE, ".LIB cap_wcs\n", ".LIB cap_worst\n", "no section cap_wcs"),
    (capacitance.CORNERS_FILE, ".param cap_cpara  = 0.9\n", ".param cap_cpara  = 0.9\n.param cap_carea = 1E-15\n", "2 times"),
])
def test_garbled(kit_copy, name, old, new, says):
    path = kit_copy / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(capacitance.CapacitanceError, match=says):
        capacitance.read_model(kit_copy)


def test_section_with_other_models(kit_copy):
    path = kit_copy / capacitance.CORNERS_FILE
    text = path.read_text()
    changed = re.sub(r"(\.LIB cap_bcs\n.*?)\.include capacitors_mod\.lib", r"\1.include capacitors_mod_mismatch.lib",
                     text, count=1, flags=re.S)
    assert changed != text
    path.write_text(changed)
    with pytest.raises(capacitance.CapacitanceError, match="cap_bcs includes"):
        capacitance.read_model(kit_copy)


def test_wrong_kit():
    with pytest.raises(capacitance.CapacitanceError, match="does not exist"):
        capacitance.kit_models("nokit")

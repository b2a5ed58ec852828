"""Arrays tied only by their own ring are refused past LU.a and LU.b, and the measure agrees with our rule deck."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jamlay import cells
from jamlay.primitives import unit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "latchup.toml"
ENTRIES = tomllib.loads(CASES.read_text())["case"]
ACCEPTED = [case for case in ENTRIES if case["expect"] == "accepted"]
REFUSED = [case for case in ENTRIES if case["expect"] != "accepted"]


# the measure

def test_reach_of_a_centred_box():
    assert unit.reach([(4, 4, 6, 6)], (0, 0, 10, 10)) == (5, False)


def test_reach_takes_the_farthest_box_in_either_order():
    near, far = (0.5, 0.5, 1, 1), (3, 3, 4, 4)
    assert unit.reach([near, far], (0, 0, 10, 10)) == (4, False)
    assert unit.reach([far, near], (0, 0, 10, 10)) == (4, False)


def test_reach_says_which_way_it_runs():
    assert unit.reach([(1, 4, 9, 6)], (0, 0, 10, 30)) == (5, False)
    assert unit.reach([(4, 1, 6, 9)], (0, 0, 30, 10)) == (5, True)


def test_reach_of_a_box_off_centre():
    # the point of the box nearest the hole's middle is the farthest from every side
    assert unit.reach([(1, 1, 2, 9)], (0, 0, 10, 10)) == (2, False)


def test_reach_of_nothing_fails():
    with pytest.raises(ValueError):
        unit.reach([], (0, 0, 10, 10))


# the arrays

@pytest.fixture(scope="module")
def accepted(klayout, tmp_path_factory):
    out = tmp_path_factory.mktemp("latchup")
    result = klayout(out, case=CASES, entry=",".join(case["name"] for case in ACCEPTED))
    assert result.returncode == 0, result.stderr
    return out


@pytest.mark.parametrize("case", ENTRIES, ids=[case["name"] for case in ENTRIES])
def test_sizes_are_accepted_when_made(case):
    assert cells.from_case(CASES, case["name"]).name == case["name"]


@pytest.mark.parametrize("case", REFUSED, ids=[case["name"] for case in REFUSED])
def test_refused_when_drawn(case, klayout, tmp_path):
    result = klayout(tmp_path, case=CASES, entry=case["name"])
    assert result.returncode == 2, result.stdout + result.stderr
    message = result.stderr.strip().splitlines()[-1]
    assert message.startswith(f"jamlay: {case['expect']['refused']}: "), message
    assert case["expect"]["limit"] in message, message
    if "figure" in case["expect"]:
        assert case["expect"]["figure"] in message, message
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def lu_b(path):
    result = subprocess.run([sys.executable, str(ROOT / "rules" / "check.py"), str(path)], capture_output=True,
                            text=True, timeout=300)
    found = re.search(r"^\s+LU\.b\s+\w+\s+([\d.]+) um", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    return float(found.group(1))


def measured(path):
    """The array's own measure, taken again from the drawn Activ: units against the ring's hole."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes()]
    assert len(rings) == 1, f"{len(rings)} Activ shapes with a hole"
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox().to_dtype(layout.dbu)
    units = [polygon.bbox().to_dtype(layout.dbu) for polygon in activ.each() if not polygon.holes()]
    boxes = [(box.left, box.bottom, box.right, box.top) for box in units]
    return unit.reach(boxes, (hole.left, hole.bottom, hole.right, hole.top))[0]


@pytest.mark.parametrize("name", [case["name"] for case in ACCEPTED if "_n_" in case["name"]])
def test_measure_agrees_with_the_rule_deck(name, accepted):
    path = accepted / "gds" / f"{name}.gds"
    deck = lu_b(path)
    assert deck <= 20.0
    assert measured(path) == pytest.approx(deck, abs=0.006)

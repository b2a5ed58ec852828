"""Sizes just past each limit are refused with no file written; sizes just inside are drawn."""

import tomllib
from pathlib import Path

import numpy
import pytest

from jamlay import cells, sizes
from jamlay.primitives.capacitor import CmimArray
from jamlay.primitives.diffpair import DiffPair
from jamlay.primitives.group import Group
from jamlay.primitives.guardring import GuardRing, RingedTransistor
from jamlay.primitives.mirror import Mirror
from jamlay.primitives.resistor import Serpentine
from jamlay.sizes import SizeError

CASES = Path(__file__).parent / "cases" / "sizes.toml"
ENTRIES = tomllib.loads(CASES.read_text())["case"]


def written(out):
    return sorted(path.name for path in Path(out).rglob("*") if path.is_file())


@pytest.mark.parametrize("case", ENTRIES, ids=[case["name"] for case in ENTRIES])
def test_constructor(case):
    if case["expect"] == "accepted":
        assert cells.from_case(CASES, case["name"]).name == case["name"]
        return
    with pytest.raises(SizeError) as error:
        cells.from_case(CASES, case["name"])
    message = str(error.value)
    assert message.startswith(case["expect"]["refused"] + ":"), message
    assert case["expect"]["limit"] in message, message


ACCEPTED = [case for case in ENTRIES if case["expect"] == "accepted"]
REFUSED = [case for case in ENTRIES if case["expect"] != "accepted"]


@pytest.fixture(scope="module")
def accepted(klayout, tmp_path_factory):
    # The accepted sizes are drawn in one KLayout run, because each run spends about 3 s loading the kit.
    out = tmp_path_factory.mktemp("accepted")
    result = klayout(out, case=CASES, entry=",".join(case["name"] for case in ACCEPTED))
    assert result.returncode == 0, result.stderr
    return out


@pytest.mark.parametrize("case", ACCEPTED, ids=[case["name"] for case in ACCEPTED])
def test_build_accepted(case, accepted):
    name = case["name"]
    assert [path.name for path in sorted(accepted.rglob(name + ".*"))] == [name + ".gds", name + ".spice", name + ".ties"]
    netlist = (accepted / "spice" / (name + ".spice")).read_text()
    assert " m=" not in netlist
    assert f".subckt {name} " in netlist


def test_accepted_run_writes_only_its_cells(accepted):
    assert len(written(accepted)) == 3 * len(ACCEPTED)


@pytest.mark.parametrize("case", REFUSED, ids=[case["name"] for case in REFUSED])
def test_build_refused(case, klayout, tmp_path):
    result = klayout(tmp_path, case=CASES, entry=case["name"])
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"jamlay: {case['expect']['refused']}:" in result.stderr
    assert case["expect"]["limit"] in result.stderr
    assert written(tmp_path) == []


def test_refused_among_accepted_writes_nothing(klayout, tmp_path):
    entries = [ACCEPTED[0]["name"], REFUSED[0]["name"], ACCEPTED[-1]["name"]]
    result = klayout(tmp_path, case=CASES, entry=",".join(entries))
    assert result.returncode == 2
    assert written(tmp_path) == []


def test_every_limit_has_both_sides():
    refused = [case for case in ENTRIES if case["expect"] != "accepted"]
    accepted = [case for case in ENTRIES if case["expect"] == "accepted"]
    assert len(refused) >= 7 and len(accepted) >= 7


def test_refusal_among_good_cells_writes_nothing(klayout, tmp_path):
    # a bad case after good reference cells: nothing of either may land
    result = klayout(tmp_path, cells="diffpair_cc_n,ring_ptap,nosuchcell")
    assert result.returncode == 1
    assert "nosuchcell" in result.stderr
    assert written(tmp_path) == []


def test_garbled_case_file(klayout, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[case]\nname = 'pair'\n")
    result = klayout(tmp_path / "out", case=garbled, entry="pair")
    assert result.returncode == 1
    assert "garbled.toml" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_case_file(klayout, tmp_path):
    result = klayout(tmp_path / "out", case=tmp_path / "absent.toml", entry="pair")
    assert result.returncode == 1
    assert "absent.toml" in result.stderr
    assert not (tmp_path / "out").exists()


def test_unknown_entry(klayout, tmp_path):
    result = klayout(tmp_path / "out", case=CASES, entry="no_such_case")
    assert result.returncode == 1
    assert not (tmp_path / "out").exists()


def test_unknown_parameter(tmp_path):
    case = tmp_path / "extra.toml"
    case.write_text('[[case]]\nname = "p"\nprimitive = "DiffPair"\n'
                    'parameters = { device = "sg13_hv_nmos", w = 1.0, l = 1.0, colour = "red" }\n')
    with pytest.raises(cells.CaseError):
        cells.from_case(case, "p")


# Sizes of the wrong kind through the Python API, None included, which TOML can't hold

NAN, INF = float("nan"), float("inf")
PAIR = {"device": "sg13_hv_nmos", "w": 4.0, "l": 1.0, "fingers": 2, "units": 2, "style": "cc"}
MIRROR = {"device": "sg13_hv_nmos", "w": 2.0, "l": 2.0, "fingers": 2, "ratio": 4}
GROUP = {"device": "sg13_hv_nmos", "w": 2.0, "l": 1.0, "fingers": 2, "rows": ("DAD",), "nets": {"A": ("d", "g", "s")}}
RING = {"kind": "ptap", "hole": (0, 0, 5, 5)}
RINGED = {"kind": "ptap", "w": 1.0}
CMIM = {"side": 6.4, "rows": 1, "columns": 1}
LISTED = {"w": 1.0, "segments": 2, "l": 2.0}
TARGET = {"w": 1.0, "r": 10000.0}

WRONG_KIND = [
    ("pair", DiffPair, PAIR, "w", "2", "not a number"),
    ("pair", DiffPair, PAIR, "w", True, "not a number"),
    ("pair", DiffPair, PAIR, "w", None, "not a number"),
    ("pair", DiffPair, PAIR, "l", None, "not a number"),
    ("pair", DiffPair, PAIR, "l", NAN, "not a finite number"),
    ("pair", DiffPair, PAIR, "fingers", None, "whole number"),
    ("pair", DiffPair, PAIR, "units", None, "whole number"),
    ("pair", DiffPair, PAIR, "device", None, "not one of"),
    ("pair", DiffPair, PAIR, "device", ["sg13_hv_nmos"], "not one of"),
    ("mirror", Mirror, MIRROR, "l", NAN, "not a finite number"),
    ("mirror", Mirror, MIRROR, "w", None, "not a number"),
    ("mirror", Mirror, MIRROR, "l", None, "not a number"),
    ("mirror", Mirror, MIRROR, "ratio", None, "whole number"),
    ("group", Group, GROUP, "w", "2", "not a number"),
    ("group", Group, GROUP, "w", True, "not a number"),
    ("group", Group, GROUP, "l", NAN, "not a finite number"),
    ("group", Group, GROUP, "l", INF, "not a finite number"),
    ("group", Group, GROUP, "w", None, "not a number"),
    ("group", Group, GROUP, "fingers", 2.0, "whole number"),
    ("group", Group, GROUP, "fingers", None, "whole number"),
    ("ring", GuardRing, RING, "width", None, "not a number"),
    ("ring", GuardRing, RING, "hole", None, "four numbers"),
    ("ring", GuardRing, RING, "hole", (0, 0, None, 5), "not a number"),
    ("ring", GuardRing, RING, "contents", (0, 0, 5, None), "not a number"),
    ("ringed", RingedTransistor, RINGED, "w", None, "not a number"),
    ("ringed", RingedTransistor, RINGED, "l", None, "not a number"),
    ("cmim", CmimArray, CMIM, "side", None, "not a number"),
    ("cmim", CmimArray, CMIM, "columns", None, "whole number"),
    ("rppd", Serpentine, LISTED, "w", None, "not a number"),
    ("rppd", Serpentine, LISTED, "l", INF, "not a finite number"),
    ("rppd", Serpentine, LISTED, "segments", "2", "whole number"),
    ("rppd", Serpentine, TARGET, "longest", None, "not a number"),
    ("rppd", Serpentine, TARGET, "r", "10000", "not a number"),
]


@pytest.mark.parametrize("name, kind, base, parameter, value, says", WRONG_KIND,
                         ids=[f"{entry[0]}_{entry[3]}_{entry[4]!r}" for entry in WRONG_KIND])
def test_wrong_kind_is_refused(name, kind, base, parameter, value, says):
    with pytest.raises(SizeError) as error:
        kind(name, **{**base, parameter: value})
    message = str(error.value)
    assert message.startswith(parameter + ":"), message
    assert says in message, message


@pytest.mark.parametrize("name, kind, base", [
    ("pair", DiffPair, PAIR), ("mirror", Mirror, MIRROR), ("group", Group, GROUP), ("ring", GuardRing, RING),
    ("ringed", RingedTransistor, RINGED), ("cmim", CmimArray, CMIM), ("rppd", Serpentine, LISTED),
    ("rppd", Serpentine, TARGET)])
def test_right_kind_is_accepted(name, kind, base):
    assert kind(name, **base).name == name


def test_whole_and_numpy_lengths_are_accepted():
    assert DiffPair("pair", **{**PAIR, "w": 4, "l": 1}).subcircuit() == DiffPair("pair", **PAIR).subcircuit()
    assert Group("group", **{**GROUP, "w": numpy.float64(2.0), "l": numpy.int64(1)}).subcircuit() \
        == Group("group", **GROUP).subcircuit()


def test_group_at_its_limits():
    assert Group("group", **{**GROUP, "w": 0.30, "l": 0.45, "fingers": 1}).name == "group"
    for parameter, value, says in (("w", 0.29, "0.3 um"), ("l", 0.445, "0.45 um"), ("fingers", 0, "at least 1")):
        with pytest.raises(SizeError, match=rf"^{parameter}: .*{says}"):
            Group("group", **{**GROUP, parameter: value})


# the shared checks themselves

@pytest.mark.parametrize("value", [0, 1, 2.5, -3.0, 1e300])
def test_number_takes_a_finite_real(value):
    assert sizes.number("w", value) == value


@pytest.mark.parametrize("value, says", [("1", "not a number"), (True, "not a number"), (False, "not a number"),
                                         (None, "not a number"), ([1.0], "not a number"), (NAN, "not a finite"),
                                         (INF, "not a finite"), (-INF, "not a finite"), (complex(1, 0), "not a number")])
def test_number_refuses_the_rest(value, says):
    with pytest.raises(SizeError, match=f"^side: .*{says}"):
        sizes.number("side", value)


def test_whole_refuses_what_is_not_an_int():
    assert sizes.whole("rows", 3) == 3
    for value in (3.0, True, "3", None):
        with pytest.raises(SizeError, match="^rows: .*whole number"):
            sizes.whole("rows", value)


def test_transistor_takes_the_finger_width():
    # 0.3 um fingers pass whatever their count; the old call passed w times fingers
    sizes.transistor("sg13_hv_nmos", 0.30, 0.45, 4)
    with pytest.raises(SizeError, match="^w: finger width 0.290 um"):
        sizes.transistor("sg13_hv_nmos", 0.29, 0.45, 4)
    with pytest.raises(SizeError, match="^fingers:"):
        sizes.transistor("sg13_hv_nmos", 0.30, 0.45, 2.0)

"""Sizes just past each limit are refused with no file written; sizes just inside are drawn."""

import tomllib
from pathlib import Path

import pytest

from jamlay import cells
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

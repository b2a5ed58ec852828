"""The kit's LVS deck through jamlay.klvs: the log reader, the deck's copy of a netlist, and whole runs."""

from pathlib import Path

import pytest

from jamlay import klvs
from jamlay.primitives.guardring import GuardRing

LOGS = Path(__file__).parent / "cases" / "klvs"


# Result reader
@pytest.mark.parametrize("name, passed, reason", [
    ("match", True, "netlists match"),
    ("mismatch", False, "netlists don't match"),
    ("neither", False, "no result line"),
    ("empty", False, "no result line"),
    ("truncated", False, "no result line"),
    ("unfinished", False, "stops before"),
    ("both", False, "both a match and a mismatch"),
    ("twice", False, "2 match lines"),
    ("garbled", False, "can't be read"),
    ("missing", False, "wrote no log"),
])
def test_result(name, passed, reason):
    verdict = klvs.result(LOGS / f"{name}.log")
    assert verdict[0] is passed
    assert reason in verdict[1]


# Deck copy of a netlist
PAIR = """* written by hand
.subckt pair d1 d2 g s vss
XA d1 g s vss sg13_hv_nmos w=2u l=1u ng=2
XB d2 g s vss sg13_hv_nmos w=2u l=1u ng=2
XC d2 g s s sg13_hv_nmos w=2u l=1u ng=2
Xpair_ring_tie vss vss ptap1
.ends pair
"""
LOAD = """.subckt load d g vdd
XP d g vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
Xload_ring_tie vdd vdd ntap1
.ends load
"""
TIES = {"Xpair_ring_tie": ("ptap1", 12.5, 40.25), "Xload_ring_tie": ("ntap1", 18.0, 36.0)}


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "MRC"]


def test_ptap_tie_goes_to_the_substrate():
    text, implicit = klvs.deck_netlist(PAIR, TIES, "pair")
    rows = devices(text)
    assert text.splitlines()[1] == ".subckt pair d1 d2 g s vss"
    assert rows[0] == ["MXA", "d1", "g", "s", "sub!", "sg13_hv_nmos", "w=2u", "l=1u", "ng=2"]
    # a bulk that is not the ring's net stays where the netlist puts it, so the deck still sees it
    assert rows[2][1:5] == ["d2", "g", "s", "s"]
    assert rows[3] == ["RXpair_ring_tie", "vss", "sub!", "ptap1", "A=12.5p", "P=40.25u"]
    assert implicit == []


def test_ntap_tie_goes_to_its_own_well():
    rows = devices(klvs.deck_netlist(LOAD, TIES, "load")[0])
    assert rows[0][4] == "Xload_ring_tie.well"
    assert rows[1] == ["RXload_ring_tie", "vdd", "Xload_ring_tie.well", "ntap1", "A=18p", "P=36u"]


def test_shorted_mim_is_left_out():
    array = ".subckt array top bot\nXC1 top bot cap_cmim w=2u l=2u\nXD1 bot bot cap_cmim w=2u l=2u\n.ends array\n"
    rows = devices(klvs.deck_netlist(array, {}, "array")[0])
    assert rows == [["CXC1", "top", "bot", "cap_cmim", "w=2u", "l=2u"]]

    # a shorted transistor is a dummy that the deck does extract, so it stays
    assert len(devices(klvs.deck_netlist(PAIR, TIES, "pair")[0])) == 4


def test_sweep_is_flattened_and_shares_the_substrate():
    top = ".subckt both a_d1 a_d2 a_g a_s vss b_d b_g b_vdd c_d1 c_d2 c_g c_s\n" \
          "X0 a_d1 a_d2 a_g a_s vss pair\nX1 b_d b_g b_vdd load\nX2 c_d1 c_d2 c_g c_s vss pair\n.ends both\n"
    text, implicit = klvs.deck_netlist(PAIR + LOAD + top, TIES, "both")
    rows = devices(text)
    assert ["MX0.XA", "a_d1", "a_g", "a_s", "sub!"] == rows[0][:5]
    assert ["MX2.XA", "c_d1", "c_g", "c_s", "sub!"] == rows[6][:5]
    assert ["RX1.Xload_ring_tie", "b_vdd", "X1.Xload_ring_tie.well"] == rows[5][:3]
    # two rings on vss are joined only through the substrate, so their labels are joined by name
    assert implicit == ["vss"]


@pytest.mark.parametrize("netlist, ties, message", [
    (PAIR, {}, "no size"),
    (PAIR, {"Xpair_ring_tie": ("ntap1", 1.0, 4.0)}, "is ptap1 in the netlist and ntap1"),
    (PAIR.replace("ptap1", "ptap1 w=1u"), TIES, "carries parameters"),
    (PAIR.replace("sg13_hv_nmos w=2u l=1u ng=2\nXB", "nokit w=2u\nXB"), TIES, "neither a kit device"),
    (PAIR.replace("XC d2", "R1 d2 s 1k\nXC d2"), TIES, "can't read"),
    (PAIR.replace("XA d1 g s", "XA d1 g w=2u s"), TIES, "can't read"),
    (PAIR.replace(".ends pair\n", ""), TIES, "has no .ends"),
    (PAIR + LOAD.replace("Xload_ring_tie", "Xsecond vdd vdd ntap1\nXload_ring_tie"),
     {**TIES, "Xsecond": ("ntap1", 1.0, 4.0)}, "ties two wells"),
    (PAIR.replace("pair", "other"), TIES, "no subcircuit pair"),
])
def test_netlist_refused(netlist, ties, message):
    with pytest.raises(klvs.DeckError, match=message):
        klvs.deck_netlist(netlist, ties, "pair")


def test_ring_tie_size_by_hand():
    # ptap: four PCells, 5.56 x 0.78 top and bottom, 0.78 x 2.4 at the sides
    area, perimeter = GuardRing("r", "ptap", (0, 0, 4, 3)).tie()
    assert area == pytest.approx(2 * 5.56 * 0.78 + 2 * 0.78 * 2.4, rel=1e-12)
    assert area == pytest.approx(12.4176, rel=1e-12)
    assert perimeter == pytest.approx(38.08, rel=1e-12)

    # ntap: the whole ring of 6 x 5 around a 4 x 3 hole
    area, perimeter = GuardRing("r", "ntap", (0, 0, 4, 3)).tie()
    assert (area, perimeter) == pytest.approx((18.0, 36.0), rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ('["X"]\nmodel = "ptap1"\narea = 1.0\n', "needs model, area and perimeter"),
    ('["X"]\nmodel = "ptap1"\narea = 0.0\nperimeter = 4.0\n', "above 0"),
    ('["X"]\nmodel = "nokit"\narea = 1.0\nperimeter = 4.0\n', "needs model"),
    ('["X"\nmodel', "tie file"),
])
def test_tie_file_refused(tmp_path, text, message):
    path = tmp_path / "cell.ties"
    path.write_text(text)
    with pytest.raises(klvs.DeckError, match=message):
        klvs.read_ties(path)
    with pytest.raises(klvs.DeckError, match="no tie file"):
        klvs.read_ties(tmp_path / "none.ties")


# Whole runs of the deck
@pytest.fixture(scope="module")
def built(klayout, tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    result = klayout(out, cells="ring_ptap,diffpair_cc_n,cmim_plain_1p")
    assert result.returncode == 0, result.stderr
    return out


def paths(built, cell):
    return built / "gds" / f"{cell}.gds", built / "spice" / f"{cell}.spice", built / "spice" / f"{cell}.ties"


def test_matching_cell_passes(built, tmp_path, capsys):
    code = klvs.main(["ring_ptap", "--layout", str(built / "gds" / "{cell}.gds"),
                      "--schematic", str(built / "spice" / "{cell}.spice"), "--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, lines
    assert lines[0].startswith("klvs ring_ptap: match in ")
    assert lines[0].endswith(f"log {tmp_path / 'ring_ptap' / 'ring_ptap.log'}")
    assert (tmp_path / "ring_ptap" / "ring_ptap.lvsdb").is_file()


def test_swapped_drains_fail(built, tmp_path):
    layout, netlist, ties = paths(built, "diffpair_cc_n")
    original = netlist.read_text()
    swapped = original.replace("XA1 d1 g1 s", "XA1 d2 g1 s")
    assert swapped != original
    copy = tmp_path / "diffpair_cc_n.spice"
    copy.write_text(swapped)
    verdict = klvs.check("diffpair_cc_n", layout, copy, ties, tmp_path / "run")
    assert not verdict.passed
    assert verdict.reason == "netlists don't match"


def test_mim_array_without_dummies(built, tmp_path):
    layout, netlist, ties = paths(built, "cmim_plain_1p")
    assert klvs.check("cmim_plain_1p", layout, netlist, ties, tmp_path / "match").passed

    # one unit short, and one unit of another size
    original = netlist.read_text()
    for index, changed in enumerate([original.replace("XC16 top bot cap_cmim w=6.4u l=6.4u\n", ""),
                                     original.replace("XC16 top bot cap_cmim w=6.4u l=6.4u", "XC16 top bot cap_cmim w=6.3u l=6.4u")]):
        assert changed != original
        copy = tmp_path / f"{index}" / "cmim_plain_1p.spice"
        copy.parent.mkdir()
        copy.write_text(changed)
        verdict = klvs.check("cmim_plain_1p", layout, copy, ties, tmp_path / f"run{index}")
        assert not verdict.passed
        assert verdict.reason == "netlists don't match"


def test_wrong_tie_size_fails(built, tmp_path):
    layout, netlist, ties = paths(built, "ring_ptap")
    model, area, perimeter = next(iter(klvs.read_ties(ties).values()))
    wrong = tmp_path / "ring_ptap.ties"
    wrong.write_text(f'["Xring_ptap_ring_tie"]\nmodel = "{model}"\narea = {area * 1.01}\nperimeter = {perimeter}\n')
    verdict = klvs.check("ring_ptap", layout, netlist, wrong, tmp_path / "run")
    assert not verdict.passed
    assert verdict.reason == "netlists don't match"


def test_missing_files_fail(built, tmp_path, capsys):
    layout, netlist, ties = paths(built, "ring_ptap")
    assert klvs.check("ring_ptap", tmp_path / "none.gds", netlist, ties, tmp_path / "a").reason.startswith("no layout")
    assert klvs.check("ring_ptap", layout, tmp_path / "none.spice", ties, tmp_path / "b").reason.startswith("no netlist")
    assert klvs.check("ring_ptap", layout, netlist, tmp_path / "none.ties", tmp_path / "c").reason.startswith("no tie file")

    code = klvs.main(["mirror_n_1to4", "--layout", str(tmp_path / "{cell}.gds"), "--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines[0] == f"klvs mirror_n_1to4: FAIL, no layout {tmp_path / 'mirror_n_1to4.gds'}"
    assert lines[1] == "klvs: 0 of 1 cells match in the kit's deck (flat)"


def test_broken_layout_fails(built, tmp_path):
    _, netlist, ties = paths(built, "ring_ptap")
    broken = tmp_path / "ring_ptap.gds"
    broken.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds file")
    verdict = klvs.check("ring_ptap", broken, netlist, ties, tmp_path / "run")
    assert not verdict.passed
    assert "exited with" in verdict.reason or "log" in verdict.reason


def test_time_out_fails(built, tmp_path):
    verdict = klvs.check("ring_ptap", *paths(built, "ring_ptap"), tmp_path / "run", timeout=0.5)
    assert not verdict.passed
    assert verdict.reason == "the deck did not finish within 0.5 s"


def test_missing_kit_fails(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    verdict = klvs.check("ring_ptap", *paths(built, "ring_ptap"), tmp_path / "run")
    assert not verdict.passed
    assert "does not exist" in verdict.reason

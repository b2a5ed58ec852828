"""The amplifier's netlist generator and the group primitive."""

import copy
import re

import pytest

from jamlay.primitives.group import Group
from jamlay.sizes import SizeError
from jamlay.tia import netlist

KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "ptap1", "ntap1"}
NETS = "in out fb vdd vss tail p1 p2 d1 n1 n2 vbp vcp vcn vref vref_f vcl nbg pbg ncas pcas sf q rv rb su".split()


@pytest.fixture(scope="module")
def design():
    return netlist.read()


@pytest.fixture(scope="module")
def text(design):
    return netlist.netlist(design)


def subcircuits(text):
    """Ports and body lines of every subcircuit, by name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            assert name not in found, f"{name} is defined twice"
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        else:
            assert name, f"a line outside any subcircuit: {line}"
            found[name][1].append(words)
    return found


def test_top_cell_and_pins(text):
    found = subcircuits(text)
    assert found["tia"][0] == ["in", "out", "fb", "vdd", "vss"]


def test_only_kit_devices_and_own_subcircuits(text):
    found = subcircuits(text)
    for name, (_, body) in found.items():
        for words in body:
            assert words[0][0] in "Xx", f"{name}: {' '.join(words)} is not a subcircuit instance"
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            assert model in KIT_DEVICES or model in found, f"{name}: unknown model {model}"
            ports = found[model][0] if model in found else None
            if ports is not None:
                assert len(positional) - 1 == len(ports), f"{name}: {words[0]} has the wrong node count"


def test_no_multiplier_on_own_subcircuits(text):
    assert not re.search(r"\bm\s*=", text)


def test_every_named_net_is_used(text):
    body = subcircuits(text)["tia"][1]
    used = {word for words in body for word in words[1:-1]}
    assert set(NETS) <= used, f"nets missing from the top cell: {sorted(set(NETS) - used)}"


def test_sizes_follow_the_design_file(design):
    changed = copy.deepcopy(design)
    changed["pair"]["w"] = 2.35
    found = subcircuits(netlist.netlist(changed))
    widths = {word for words in found["tia_pair"][1] for word in words if word.startswith("w=")}
    fingers = changed["pair"]["fingers"]
    assert widths == {f"w={round(2.35 * fingers, 4):g}u"}

    changed["rf"]["l"] = 5.0
    found = subcircuits(netlist.netlist(changed))
    lengths = {word for words in found["tia_rf"][1] for word in words if word.startswith("l=")}
    assert lengths == {"l=5u"}


@pytest.mark.parametrize("block, key", [("pair", "w"), ("r_filt", "segments"), ("startup", "inject_w")])
def test_missing_size_fails(design, block, key):
    changed = copy.deepcopy(design)
    del changed[block][key]
    with pytest.raises(netlist.DesignError, match=rf"\[{block}\] lacks {key}"):
        netlist.netlist(changed)


def test_missing_block_fails(design):
    changed = copy.deepcopy(design)
    del changed["clamp"]
    with pytest.raises(netlist.DesignError, match=r"\[clamp\] is missing"):
        netlist.netlist(changed)


def test_refused_size_fails(design):
    changed = copy.deepcopy(design)
    changed["pair"]["l"] = 0.35
    with pytest.raises(SizeError, match="l: 0.35 um is below"):
        netlist.netlist(changed)


def test_garbled_or_missing_file_fails(tmp_path):
    garbled = tmp_path / "tia.toml"
    garbled.write_text("[pair\nw = 1\n")
    with pytest.raises(netlist.DesignError):
        netlist.read(garbled)
    with pytest.raises(netlist.DesignError):
        netlist.read(tmp_path / "none.toml")


def test_command_line_writes_the_netlist(tmp_path):
    out = tmp_path / "tia.spice"
    assert netlist.main(["--out", str(out)]) == 0
    assert out.read_text().splitlines()[0].startswith("* tia: written by jamlay/tia/netlist.py")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[pair]\nw = \n")
    assert netlist.main(["--design", str(garbled), "--out", str(tmp_path / "other.spice")]) == 1
    assert not (tmp_path / "other.spice").exists()


def test_view_refused_writes_neither_file(tmp_path, monkeypatch):
    from jamlay.tia import view

    def refuse(design, source):
        raise view.ViewError("tia_pair: size key as is not carried over")

    monkeypatch.setattr(view, "text", refuse)
    out = tmp_path / "tia.spice"
    assert netlist.main(["--out", str(out)]) == 1
    assert list(tmp_path.iterdir()) == []


# group primitive

def test_group_ports_dummies_and_units():
    group = Group("casc", "sg13_hv_nmos", 8.0, 0.5, 2, ("DABABD",), {"A": ("d1", "vcn", "n1"), "B": ("out", "vcn", "n2")})
    assert group.ports == ["d1", "vcn", "n1", "out", "n2", "vss"]
    assert group.units("A") == 2 and group.units("B") == 2
    lines = group.subcircuit().splitlines()
    assert lines[0] == ".subckt casc d1 vcn n1 out n2 vss"
    assert lines[1] == "XD1 vss vss vss vss sg13_hv_nmos w=16u l=0.5u ng=2"
    assert lines[2] == "XA1 d1 vcn n1 vss sg13_hv_nmos w=16u l=0.5u ng=2"
    assert sum(line.startswith("XB") for line in lines) == 2
    assert lines[-2] == "Xcasc_ring_tie vss vss ptap1"


def test_group_source_on_the_bulk_is_not_a_second_port():
    group = Group("copy", "sg13_hv_pmos", 5.0, 2.0, 2, ("AB",), {"A": ("a1", "pbg", "vdd"), "B": ("a2", "pbg", "vdd")})
    assert group.ports == ["a1", "pbg", "a2", "vdd"]


@pytest.mark.parametrize("rows, nets, message", [
    (("DAD",), {"D": ("a", "b", "c")}, "not a unit kind"),
    (("DAD",), {"a": ("a", "b", "c")}, "not a unit kind"),
    (("DAD",), {"A": ("a", "b")}, "needs drain, gate and source"),
    (("DAD",), {"A": ("a", "B", "c")}, "needs drain, gate and source"),
    (("DABD",), {"A": ("out", "g", "vss"), "B": ("oUt", "g", "vss")}, "in lower case"),
    (("DAD",), {"A": ("a-b", "g", "vss")}, "in lower case"),
    (("DABD",), {"A": ("a", "b", "c")}, "kinds B have no nets"),
    (("DAD",), {"A": ("a", "b", "c"), "B": ("d", "b", "c")}, "kinds B are not placed"),
    ((), {"A": ("a", "b", "c")}, "rows"),
    (("",), {"A": ("a", "b", "c")}, "rows"),
    (("DAD",), {}, "nets"),
])
def test_group_refuses_bad_nets(rows, nets, message):
    with pytest.raises(SizeError, match=message):
        Group("bad", "sg13_hv_nmos", 1.0, 1.0, 1, rows, nets)


def test_group_refuses_bad_sizes():
    with pytest.raises(SizeError, match="finger width"):
        Group("bad", "sg13_hv_nmos", 0.29, 1.0, 1, ("A",), {"A": ("a", "b", "c")})
    with pytest.raises(SizeError, match="device"):
        Group("bad", "nokit_nmos", 1.0, 1.0, 1, ("A",), {"A": ("a", "b", "c")})

"""The reference cells' subcircuits: ports, device counts and sizes, and no m= on our own cells."""

import re

import pytest

from jamlay import cells

PORTS = {
    "diffpair_cc_n": "d1 d2 g1 g2 s vss",
    "diffpair_id_p": "d1 d2 g1 g2 s vdd",
    "ring_ptap": "d g s vss",
    "ring_ntap": "d g s vdd",
    "cmim_array_1p": "top bot",
    "cmim_plain_1p": "top bot",
    "mirror_n_1to4": "dref dout g s vss",
    "rppd_serp_10k": "a b m vss",
}


def instances(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_and_no_multiplier(name):
    netlist = cells.CELLS[name]().subcircuit()
    assert netlist.splitlines()[0] == f".subckt {name} {PORTS[name]}"
    assert netlist.rstrip().endswith(f".ends {name}")
    assert not re.search(r"\bm\s*=", netlist)


@pytest.mark.parametrize("name, device, size, tie", [
    ("diffpair_cc_n", "sg13_hv_nmos", ["w=8u", "l=1u", "ng=2"], ["vss", "vss", "ptap1"]),
    ("diffpair_id_p", "sg13_hv_pmos", ["w=6u", "l=0.5u", "ng=2"], ["vdd", "vdd", "ntap1"]),
])
def test_pair_units(name, device, size, tie):
    rows = instances(cells.CELLS[name]().subcircuit())
    units = [row for row in rows if len(row) > 5 and row[5] == device]
    sides = {"d1 g1": 0, "d2 g2": 0}
    for row in units:
        assert row[6:] == size, row
        pins = " ".join(row[1:3])
        if pins in sides:
            sides[pins] += 1
        else:
            # a dummy has its gate at the bulk and its drain on the shared source
            assert row[1] == row[3] == "s" and row[2] == row[4], row
    assert sides == {"d1 g1": 4, "d2 g2": 4}
    assert len(units) == 8 + (4 if name.endswith("cc_n") else 2)
    assert [row[1:] for row in rows if row[-1].endswith("tap1")] == [tie]


def test_cmim_units():
    rows = instances(cells.CELLS["cmim_array_1p"]().subcircuit())
    assert all(row[3:] == ["cap_cmim", "w=6.4u", "l=6.4u"] for row in rows), rows
    # 4 x 4 units between the plates, the ring of 6 x 6 - 16 dummies shorted to bot
    assert sum(row[1:3] == ["top", "bot"] for row in rows) == 16
    assert sum(row[1:3] == ["bot", "bot"] for row in rows) == 20
    assert len(rows) == 36


def test_cmim_plain_units():
    rows = instances(cells.CELLS["cmim_plain_1p"]().subcircuit())
    # the same 16 units as cmim_array_1p, and no dummy
    assert rows == [[f"XC{index}", "top", "bot", "cap_cmim", "w=6.4u", "l=6.4u"] for index in range(1, 17)]


def test_cmim_plain_sweep_has_no_dummy():
    netlist = cells.CELLS["cmim_plain_sweep"]().subcircuit()
    units = [row for row in instances(netlist) if row[-3:-2] == ["cap_cmim"]]
    assert len(units) == sum(member.units for member in cells.CMIM_PLAIN_SWEEP) == 65
    assert all(row[1:3] == ["top", "bot"] for row in units), units


def test_mirror_units():
    rows = instances(cells.CELLS["mirror_n_1to4"]().subcircuit())
    units = [row for row in rows if len(row) > 5 and row[5] == "sg13_hv_nmos"]
    drains = {"dref": 0, "dout": 0}
    for row in units:
        assert row[6:] == ["w=8u", "l=2u", "ng=2"], row
        if row[1] in drains:
            # the gate is its own pin, never tied to dref inside the cell
            assert row[2:5] == ["g", "s", "vss"], row
            drains[row[1]] += 1
        else:
            assert row[1:5] == ["s", "vss", "s", "vss"], row
    assert drains == {"dref": 1, "dout": 4}
    assert len(units) == 7
    assert [row[1:] for row in rows if row[-1].endswith("tap1")] == [["vss", "vss", "ptap1"]]


def test_rppd_serp_10k_segments():
    array = cells.CELLS["rppd_serp_10k"]()
    rows = instances(array.subcircuit())
    segments = [row for row in rows if len(row) > 4 and row[4] == "rppd"]
    assert (array.segments, array.l) == (4, 9.46)
    assert [row[5:] for row in segments] == [["w=1u", "l=9.46u", "b=0"]] * 6

    # a to b through m after the second segment, and a dummy shorted to vss at each end
    assert [row[:4] for row in segments] == [
        ["XD1", "vss", "vss", "vss"],
        ["XR1", "a", "n1", "vss"], ["XR2", "n1", "m", "vss"], ["XR3", "m", "n3", "vss"], ["XR4", "n3", "b", "vss"],
        ["XD2", "vss", "vss", "vss"],
    ]
    assert [row[1:] for row in rows if row[-1] == "ptap1"] == [["vss", "vss", "ptap1"]]


def test_rppd_dummies_on_another_net():
    array = cells.Serpentine("tied", w=1.0, segments=3, l=2.0, taps=(1, 2), tap_names=("x", "y"), dummy="vdd")
    netlist = array.subcircuit()
    assert netlist.splitlines()[0] == ".subckt tied a b x y vss vdd"
    rows = instances(netlist)
    assert [row[1:4] for row in rows if row[0].startswith("XD")] == [["vdd", "vdd", "vss"]] * 2
    assert [row[1:3] for row in rows if row[0].startswith("XR")] == [["a", "x"], ["x", "y"], ["y", "b"]]


@pytest.mark.parametrize("name", sorted(name for name in cells.CELLS if name.endswith("_sweep")))
def test_sweep(name):
    sweep = cells.CELLS[name]()
    netlist = sweep.subcircuit()
    assert len(sweep.members) >= 12
    assert not re.search(r"\bm\s*=", netlist)

    # one instance of every member, its pins prefixed by its place, the substrate shared
    top = netlist[netlist.index(f".subckt {name} "):]
    rows = instances(top)
    assert [row[-1] for row in rows] == [member.name for member in sweep.members]
    for index, row in enumerate(rows):
        assert all(net == "vss" or net.startswith(f"m{index}_") for net in row[1:-1]), row
    assert top.splitlines()[0].split()[2:] == sweep.pins()
    assert len(set(sweep.pins())) == len(sweep.pins())


def test_sweep_refuses_repeated_names():
    pair = cells.PAIR_SWEEP[0]
    with pytest.raises(cells.SizeError):
        cells.Sweep("twice", (pair, pair))
    with pytest.raises(cells.SizeError):
        cells.Sweep("empty", ())

"""The group's buses, straps and drawn ports, its cells in the kit's LVS deck, and its matching rows against hand figures."""

import math
import re
import statistics
import tomllib
from pathlib import Path

import pytest

from jamlay import cells, klvs, ngspice, pelgrom
from jamlay.primitives import array
from jamlay.primitives.group import Group

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 40
SEEDS = range(3001, 3001 + SAMPLES)

# As for the pair and the mirror: three times the 11% relative spread of a sample sigma from 40 draws.
TOLERANCE = 0.35

TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
FIGURE = {"group_core_n": "ratio_err_pct", "group_cascode_p": "offset_mv"}
BUILT = ["group_core_n", "group_cascode_p", "group_sweep", "odd_length_sweep"]


def corners():
    with open(ROOT / "signoff" / "primitives.limits.toml", "rb") as handle:
        return tomllib.load(handle)["corner"]


def rows_of(name):
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        return {spec["name"]: spec for spec in tomllib.load(handle)["spec"] if spec["cell"] == name}


def deck(name, seed=None, corner=TT, lift=None, probes=()):
    """The testbench with the kit's models at a corner, with mismatch when a seed is given."""
    models = pelgrom.kit_models()
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    if lift is not None:
        body = re.sub(r"(?m)^(\.param .*\blift=)\S+", rf"\g<1>{lift}", body)
    if probes:
        body = body.replace(f"print {FIGURE[name]}", f"print {FIGURE[name]} " + " ".join(probes))
    header = [f"* {name} at {corner['name']}",
              f".lib {models}/cornerMOShv.lib mos_{corner['process']}{'_mismatch' if seed else ''}",
              f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}"]
    if seed:
        header.append(f".option seed={seed}")
    return "\n".join(header + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
                               cells.CELLS[name]().subcircuit(), body, ".end", ""])


def bench_parameters(name):
    line = re.search(r"(?m)^\.param (.*)$", (ROOT / "benches" / f"{name}.sp").read_text())[1]
    return dict(re.findall(r"(\w+)=(\S+)", line))


# buses and straps

def test_core_buses():
    group = cells.CELLS["group_core_n"]()
    # sources, then drains, then the bulk at the bottom; the diode's nbg has a bus on each side
    assert group.buses(group.rows[0]) == (["rb", "nbg", "b2", "pcas", "vcp", "vss"], ["nbg"])
    assert group.buses(group.rows[1]) == (["bt", "vss"], ["nbg"])


def test_bulk_bus_only_where_used():
    group = Group("g", "sg13_hv_nmos", 1.0, 1.0, 1, ("S",), {"S": ("pbg", "su", "nbg")})
    assert group.buses("S") == (["nbg", "pbg"], ["su"])
    group = Group("g", "sg13_hv_pmos", 1.0, 1.0, 1, ("T",), {"T": ("sm", "vcl", "vdd")})
    assert group.buses("T") == (["sm", "vdd"], ["vcl"])
    group = Group("g", "sg13_hv_nmos", 1.0, 1.0, 1, ("DA",), {"A": ("a", "b", "c")})
    assert group.buses("DA") == (["c", "a", "vss"], ["b"])


def test_cascode_straps_mirror_each_other():
    straps = cells.CELLS["group_cascode_p"]().straps()
    assert straps == {"vcp": [("left", 0), ("right", 0)], "d1": [("left", 1)], "p1": [("left", 2)],
                      "out": [("right", 1)], "p2": [("right", 2)]}


def test_core_straps():
    straps = cells.CELLS["group_core_n"]().straps()
    # every port but the bulk, nbg shared by all kinds on both sides
    assert set(straps) == {"nbg", "b2", "rb", "pcas", "vcp", "bt"}
    assert straps["nbg"] == [("left", 0), ("right", 0)]
    assert [side for net in ("pcas", "bt") for side, _ in straps[net]] == ["left", "left"]
    assert [side for net in ("b2", "rb", "vcp") for side, _ in straps[net]] == ["right"] * 3


def test_per_row_buses():
    assert array.per_row(["s", "d"], ["DAD", "DBD"]) == [["s", "d"], ["s", "d"]]
    assert array.per_row([["s"], ["d"]], ["DAD", "DBD"]) == [["s"], ["d"]]
    with pytest.raises(ValueError, match="2 lists for 3 rows"):
        array.per_row([["s"], ["d"]], ["DAD", "DBD", "DAD"])


def test_bus_without_a_strap_is_refused():
    import klayout.db as db

    units = array.UnitArray("a", "sg13_hv_nmos", 1.0, 1.0, 1, ["DAD"], {"A": ("d", "g", "x")},
                            ["x", "d", "vss"], ["g"], {"d": [("left", 0)], "g": [("right", 0)]}, dummy="vss")
    with pytest.raises(ValueError, match="buses of x have no strap"):
        units.build(db.Layout())


def test_source_of():
    assert array.source_of(("d", "g")) == "s"
    assert array.source_of(("d", "g", "x")) == "x"


# subcircuits

@pytest.mark.parametrize("name, ports", [
    ("group_core_n", "nbg b2 rb pcas vcp bt vss"),
    ("group_cascode_p", "d1 vcp p1 out p2 vdd"),
])
def test_reference_ports(name, ports):
    netlist = cells.CELLS[name]().subcircuit()
    assert netlist.splitlines()[0] == f".subckt {name} {ports}"
    assert not re.search(r"\bm\s*=", netlist)


def test_core_sources_per_kind():
    rows = [line.split() for line in cells.CELLS["group_core_n"]().subcircuit().splitlines() if line.startswith("X")]
    units = {}
    for row in rows[:-1]:
        assert row[5:] == ["sg13_hv_nmos", "w=10u", "l=4u", "ng=2"], row
        units.setdefault(re.match(r"X([A-Z])", row[0])[1], set()).add(tuple(row[1:5]))
    assert units == {"A": {("nbg", "nbg", "vss", "vss")}, "B": {("b2", "nbg", "rb", "vss")},
                     "P": {("pcas", "nbg", "vss", "vss")}, "S": {("vcp", "nbg", "vss", "vss")},
                     "T": {("bt", "nbg", "vss", "vss")}, "D": {("vss", "vss", "vss", "vss")}}
    counts = {kind: sum(row[0].startswith("X" + kind) for row in rows) for kind in "ABPSTD"}
    assert counts == {"A": 1, "B": 4, "P": 1, "S": 1, "T": 4, "D": 4}
    assert rows[-1] == ["Xgroup_core_n_ring_tie", "vss", "vss", "ptap1"]


# drawn cells

@pytest.fixture(scope="module")
def built(klayout, tmp_path_factory):
    out = tmp_path_factory.mktemp("groups")
    result = klayout(out, cells=",".join(BUILT))
    assert result.returncode == 0, result.stderr
    return out


def labels(path):
    """Label texts of the top cell by layer name, and each label's place in um."""
    import klayout.db as db

    from jamlay import tech

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert len(top) == 1
    found = {}
    for name, (number, datatype) in tech.LAYERS.items():
        if not name.endswith(".label"):
            continue
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top[0].shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((name.removesuffix(".label"), shape.text_dpos))
    return found


@pytest.mark.parametrize("name", BUILT)
def test_labelled_ports_are_the_subcircuit_ports(built, name):
    primitive = cells.CELLS[name]()
    ports = primitive.pins() if hasattr(primitive, "pins") else primitive.ports
    found = labels(built / "gds" / f"{name}.gds")
    assert set(found) == set(ports)


def test_reference_labels_by_metal(built):
    for name in ("group_core_n", "group_cascode_p"):
        group = cells.CELLS[name]()
        found = labels(built / "gds" / f"{name}.gds")
        # the bulk on the ring's Metal1, every other port on its Metal3 straps, one label per strap
        assert [metal for metal, _ in found[group.bulk]] == ["Metal1"]
        for net, places in group.straps().items():
            assert [metal for metal, _ in found[net]] == ["Metal3"] * len(places), net


def test_rows_are_centred(built):
    import klayout.db as db

    from jamlay import tech

    layout = db.Layout()
    layout.read(str(built / "gds" / "group_core_n.gds"))
    top = layout.top_cells()[0]
    units = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS["Activ"]))).merged()
    group = cells.CELLS["group_core_n"]()
    boxes = [shape.bbox().to_dtype(layout.dbu) for shape in units.each()]
    rows = {}
    for box in boxes:
        if box.height() == pytest.approx(group.w):
            rows.setdefault(round(box.bottom, 3), []).append(box)
    assert sorted(len(row) for row in rows.values()) == sorted(len(row) for row in group.rows)
    centres = [statistics.fmean([min(box.left for box in row), max(box.right for box in row)]) for row in rows.values()]
    assert abs(centres[0] - centres[1]) <= tech.GRID + 1e-9


# the kit's LVS deck

def swapped(built, tmp_path, name, old, new):
    netlist = built / "spice" / f"{name}.spice"
    text = netlist.read_text()
    changed = text.replace(old, new)
    assert changed != text
    copy = tmp_path / f"{name}.spice"
    copy.write_text(changed)
    return klvs.check(name, built / "gds" / f"{name}.gds", copy, netlist.with_suffix(".ties"), tmp_path / "run")


@pytest.mark.parametrize("name", ["group_core_n", "group_cascode_p"])
def test_reference_group_matches(built, tmp_path, name):
    netlist = built / "spice" / f"{name}.spice"
    verdict = klvs.check(name, built / "gds" / f"{name}.gds", netlist, netlist.with_suffix(".ties"), tmp_path)
    assert verdict.passed, verdict.line()


def test_source_on_the_bulk_is_not_rb(built, tmp_path):
    # B's sources are drawn on rb, apart from the others on vss, so moving them to vss fails
    verdict = swapped(built, tmp_path, "group_core_n", "nbg rb vss sg13", "nbg vss vss sg13")
    assert not verdict.passed and verdict.reason == "netlists don't match"


def test_sources_of_each_kind_are_apart(built, tmp_path):
    verdict = swapped(built, tmp_path, "group_cascode_p", "XA1 d1 vcp p1", "XA1 d1 vcp p2")
    assert not verdict.passed and verdict.reason == "netlists don't match"


def test_dummies_are_on_the_bulk(built, tmp_path):
    verdict = swapped(built, tmp_path, "group_core_n", "XD1 vss vss vss vss", "XD1 bt vss vss vss")
    assert not verdict.passed and verdict.reason == "netlists don't match"


# hand figures

def test_bias_matches_benches():
    core = bench_parameters("group_core_n")
    assert float(core["iref"].rstrip("u")) * 1e-6 == pytest.approx(pelgrom.GROUP_BIAS["group_core_n"]["current"])
    assert float(core["lift"]) == 0
    cascode, bias = bench_parameters("group_cascode_p"), pelgrom.GROUP_BIAS["group_cascode_p"]
    assert float(cascode["vgate"]) == bias["gate"]
    assert float(cascode["iside"].rstrip("m")) * 1e-3 == pytest.approx(bias["side"])
    text = (ROOT / "benches" / "group_cascode_p.sp").read_text()
    assert re.search(rf"(?m)^vd1 d1 0 {bias['drain']}$", text) and re.search(rf"(?m)^vd2 out 0 {bias['drain']}$", text)


def test_pair_needs_equal_kinds(tmp_path, monkeypatch):
    # B has four units and A one, so they can't be compared as the two sides of a pair
    monkeypatch.setitem(pelgrom.GROUP_BIAS, "group_core_n", dict(pelgrom.GROUP_BIAS["group_cascode_p"]))
    with pytest.raises(ValueError, match="1 and 4 instances"):
        pelgrom.group_reference("group_core_n", tmp_path)


def test_unknown_reference(tmp_path):
    with pytest.raises(KeyError):
        pelgrom.group_reference("nokit_group", tmp_path)


def test_split_fingers_keep_the_area_terms(tmp_path):
    for name in pelgrom.GROUP_BIAS:
        joined = pelgrom.group_reference(name, tmp_path / f"{name}_joined")[0]
        split = pelgrom.group_reference(name, tmp_path / f"{name}_split", split=True)[0]
        assert split.threshold == pytest.approx(joined.threshold, rel=1e-3)
        assert split.mobility == pytest.approx(joined.mobility, rel=1e-3)
        assert split.width == pytest.approx(joined.width * math.sqrt(2), rel=1e-3)
        assert split.length == pytest.approx(joined.length / math.sqrt(2), rel=1e-3)


def test_limits_follow_the_hand_figures(tmp_path):
    # Each limit is the hand figure's multiple rounded to 0.1, the larger of the two netlists' figures
    k = pelgrom.allowance(SAMPLES)
    errors = [pelgrom.group_reference("group_core_n", tmp_path / f"core_{split}", split)[0] for split in (False, True)]
    spread, nominal = pelgrom.ratio_limits(errors)
    core = rows_of("group_core_n")
    assert core["group_core_n_ratio_mc"]["max"] == -core["group_core_n_ratio_mc"]["min"] == pytest.approx(spread, abs=0.05)
    assert core["group_core_n_ratio"]["max"] == -core["group_core_n_ratio"]["min"] == pytest.approx(nominal, abs=0.05)
    offsets = [pelgrom.group_reference("group_cascode_p", tmp_path / f"cascode_{split}", split)[0] for split in (False, True)]
    cascode = rows_of("group_cascode_p")["group_cascode_p_offset"]
    assert cascode["max"] == -cascode["min"] == pytest.approx(k * 1e3 * max(offset.sigma for offset in offsets), abs=0.05)
    assert all(row["samples"] == SAMPLES and row["statistic"] == "3sigma"
               for row in [core["group_core_n_ratio_mc"], cascode])


# testbenches

@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner["name"])
def test_core_equal_drains_have_no_systematic_error(corner, tmp_path):
    probes = [f"@n.xdut.xa1.nsg13_hv_nmos[{what}]" for what in ("vth", "vdss", "gm")]
    log = ngspice.run(deck("group_core_n", corner=corner, probes=["v(nbg)"] + probes), tmp_path)
    figure = ngspice.printed(log, "ratio_err_pct")
    vgs = ngspice.printed(log, "v(nbg)")
    vth, vdsat, gm = (ngspice.printed(log, probe) for probe in probes)
    current = pelgrom.GROUP_BIAS["group_core_n"]["current"]
    print(f"group_core_n {corner['name']}: ratio error {figure:.3e} %, 0 by hand; diode VGS {vgs:.3f} V, "
          f"VTH {vth:.3f} V, VDSAT {vdsat:.3f} V, gm/ID {gm / current:.2f} /V")
    assert abs(figure) < 1e-3


def test_core_lifted_drain_against_output_conductance(tmp_path):
    # With the B drains 0.1 V above the diode, they carry gds/ID x 0.1 V more, which holds the
    # bench's sign and its division by the four units.
    probes = ["@n.xdut.xb1.nsg13_hv_nmos[gds]", "@n.xdut.xb1.nsg13_hv_nmos[ids]"]
    figures = []
    for lift in (0, 0.1):
        log = ngspice.run(deck("group_core_n", lift=lift, probes=probes), tmp_path / f"lift_{lift}")
        figures.append([ngspice.printed(log, probe) for probe in ["ratio_err_pct"] + probes])
    hand = 100 * 0.1 * statistics.fmean(gds / ids for _, gds, ids in figures)
    measured = figures[1][0]
    print(f"group_core_n at tt, B drains 0.1 V up: ratio error {measured:.4f} %, {hand:.4f} % from gds/ID")
    assert hand > 0
    assert measured == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner["name"])
def test_cascodes_stay_saturated(corner, tmp_path):
    # 0.1 V over VDSAT, as for the pairs, and no offset without mismatch
    probes = [f"@n.xdut.x{kind}1.nsg13_hv_pmos[{what}]" for kind in "ab" for what in ("vds", "vdss")]
    log = ngspice.run(deck("group_cascode_p", corner=corner, probes=["v(p1)"] + probes), tmp_path)
    offset = ngspice.printed(log, "offset_mv")
    print(f"group_cascode_p {corner['name']}: offset {offset:.2e} mV, source at {ngspice.printed(log, 'v(p1)'):.3f} V")
    assert abs(offset) < 0.01
    for kind in "ab":
        vds = abs(ngspice.printed(log, f"@n.xdut.x{kind}1.nsg13_hv_pmos[vds]"))
        vdsat = abs(ngspice.printed(log, f"@n.xdut.x{kind}1.nsg13_hv_pmos[vdss]"))
        print(f"group_cascode_p {corner['name']} x{kind}1: VDS {vds:.3f} V, VDSAT {vdsat:.3f} V")
        assert vds - vdsat >= 0.1


@pytest.mark.parametrize("name", sorted(pelgrom.GROUP_BIAS))
def test_hand_figure_matches_mismatch_runs(name, tmp_path):
    figure = pelgrom.group_reference(name, tmp_path / "unit")[0]
    scale, unit = (1e3, "mV") if isinstance(figure, pelgrom.Offset) else (100, "%")
    values = []
    for seed in SEEDS:
        log = ngspice.run(deck(name, seed=seed), tmp_path / f"sample_{seed}")
        values.append(ngspice.printed(log, FIGURE[name]))

    assert len(set(values)) == SAMPLES, "samples repeat, so mismatch is not acting"
    measured = 3 * statistics.stdev(values)
    hand = 3 * figure.sigma * scale
    print(f"{name}: 3 sigma of {SAMPLES} samples {measured:.3f} {unit}, hand {hand:.3f} {unit}, "
          f"mean {statistics.fmean(values):.3f} {unit}")
    assert abs(measured / hand - 1) <= TOLERANCE, f"{name}: {measured:.3f} {unit} measured against {hand:.3f} {unit} by hand"


# case files

def test_group_from_a_case_file(tmp_path):
    case = tmp_path / "group.toml"
    case.write_text('[[case]]\nname = "g"\nprimitive = "Group"\n'
                    'parameters = {device = "sg13_hv_pmos", w = 1.0, l = 0.5, fingers = 2, rows = ["DABD"], '
                    'nets = {A = ["d1", "g", "vdd"], B = ["d2", "g", "s"]}}\n')
    group = cells.from_case(case, "g")
    assert group.rows == ("DABD",) and group.ports == ["d1", "g", "d2", "s", "vdd"]
    case.write_text(case.read_text().replace('B = ["d2", "g", "s"]', 'B = ["d2", "g"]'))
    with pytest.raises(cells.SizeError, match="kind B needs drain, gate and source"):
        cells.from_case(case, "g")


def test_vss_of_a_pmos_group_is_its_own_in_a_sweep():
    from jamlay.primitives.sweep import Sweep, on_substrate

    nmos = Group("n", "sg13_hv_nmos", 0.3, 0.45, 1, ("S",), {"S": ("d", "g", "vss")})
    pmos = Group("p", "sg13_hv_pmos", 0.3, 0.4, 1, ("F",), {"F": ("vss", "g", "s")})
    assert on_substrate(nmos.subcircuit()) and not on_substrate(pmos.subcircuit())
    for members, pins in (((nmos, pmos), ["m0_d", "m0_g", "vss", "m1_vss", "m1_g", "m1_s", "m1_vdd"]),
                          ((pmos, nmos), ["m0_vss", "m0_g", "m0_s", "m0_vdd", "m1_d", "m1_g", "vss"])):
        assert Sweep("both", members).pins() == pins

"""The search's view and its bias rules against the committed sizes and the primitives' own netlist."""

import copy
import math
import re

import pytest

from jamlay import devices, tech
from jamlay.tia import evaluate, netlist, oppoint, rules, score, view

from test_largesignal_hand import figures, sim
from test_return_ratio import copy_project

DESIGN = netlist.read()
KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}

# misses of the score that the committed sizes are known to have, each a row of signoff/pending
KNOWN = {("noise_factor", "ss_bcs")}


def changed(block, **values):
    design = copy.deepcopy(DESIGN)
    design[block].update(values)
    return design


# Rules

def test_the_rules_give_back_every_hand_set_size():
    assert rules.derive(DESIGN) == DESIGN


@pytest.fixture(scope="module")
def hand_point(tmp_path_factory):
    """The drops across r_vcp and r_vcn and the tail reference current from .op at tt."""
    corner = oppoint.corners()["tt"]
    here = oppoint.run([corner], tmp_path_factory.mktemp("op"), (oppoint.HIGH,))["tt"][oppoint.HIGH]
    return here.nodes["sf"] - here.nodes["q"], here.nodes["rv"], here.tail / DESIGN["tail"]["ratio"] * 1e6


def test_the_coefficients_are_those_of_the_hand_set_point(hand_point):
    for name, value in rules.anchor(DESIGN, *hand_point).items():
        assert DESIGN["rules"][name] == pytest.approx(value, rel=1e-4, abs=1e-5), name


def ekv(current, device, w, l):
    """Saturation voltage by hand: IC from the device table, then 2 U_T sqrt(IC + 1/4) + 3 U_T."""
    inversion = current / (devices.lookup(device, "tt", l).i0 * w / l)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    return thermal * (2 * math.sqrt(inversion + 0.25) + 3)


def total(block):
    return block["w"] * block["fingers"]


def drop_lengths(design):
    """The segment lengths of r_vcp and r_vcn by hand from the EKV saturation voltages of M1 and M4."""
    table = design["rules"]
    side = design["tail"]["ratio"] / 2 * table["tail_reference_ua"] * 1e-6
    pair = design["pair"]
    pair_w = pair["w"] * pair["fingers"] * pair["units"]
    load = design["load"]
    follower = (8.0 * 2 / 1.0) / (10.0 * 4 / 1.0)
    return (table["r_vcp"] * (ekv(side, "sg13_hv_pmos", pair_w, pair["l"]) + table["r_vcp_margin_v"]) / follower,
            table["r_vcn"] * (ekv(side, "sg13_hv_nmos", 2 * load["w"] * load["fingers"], load["l"])
                              + table["r_vcn_margin_v"]))


def test_the_hand_set_drops_are_the_saturation_voltage_and_the_margin():
    assert drop_lengths(DESIGN) == (pytest.approx(9.0, abs=0.003), pytest.approx(11.4, abs=0.003))


def test_a_wider_pair_widens_the_follower_and_shortens_r_vcp():
    design = changed("pair", units=32)
    derived = rules.derive(design)
    assert total(derived["vcp_follower"]) == pytest.approx(2 * total(DESIGN["vcp_follower"]), abs=0.02)
    assert derived["r_vcp"]["l"] == pytest.approx(drop_lengths(design)[0], abs=0.003)
    assert derived["r_vcp"]["l"] < DESIGN["r_vcp"]["l"]
    assert derived["vcn_diode"] == DESIGN["vcn_diode"]
    assert derived["r_vcn"] == DESIGN["r_vcn"]


def test_half_the_tail_current_doubles_the_replicas_of_the_load_side():
    design = changed("tail", ratio=8)
    derived = rules.derive(design)
    for name in ("vcn_diode", "ref_diode", "vcp_follower", "vcp_diode"):
        assert total(derived[name]) == pytest.approx(2 * total(DESIGN[name]), abs=0.02), name
    vcp, vcn = drop_lengths(design)
    assert (derived["r_vcp"]["l"], derived["r_vcn"]["l"]) == (pytest.approx(vcp, abs=0.003),
                                                              pytest.approx(vcn, abs=0.003))
    assert derived["r_vcn"]["l"] < DESIGN["r_vcn"]["l"]


def test_a_longer_pair_lengthens_its_replica_at_the_same_width():
    design = changed("pair", l=0.6)
    derived = rules.derive(design)
    assert derived["vcp_follower"]["l"] == 0.6
    assert derived["vcp_follower"]["w"] == DESIGN["vcp_follower"]["w"]
    assert derived["r_vcp"]["l"] == pytest.approx(drop_lengths(design)[0], abs=0.003)
    assert derived["r_vcp"]["l"] > DESIGN["r_vcp"]["l"]


def test_a_wide_replica_is_split_into_fingers_the_model_covers():
    derived = rules.derive(changed("pair", units=64))
    follower = derived["vcp_follower"]
    assert follower["w"] <= rules.LONGEST_FINGER < follower["w"] * follower["fingers"]
    assert follower["w"] * follower["fingers"] == pytest.approx(4 * 7.5, abs=0.02)


def test_a_length_outside_the_device_table_stops():
    with pytest.raises(rules.RuleError, match="L = 6"):
        rules.derive(changed("load", l=6.0))


@pytest.mark.parametrize("ratio", [13, 14, 15, 16])
@pytest.mark.parametrize("units", [12, 15, 18])
def test_derived_sizes_lie_on_the_grids(ratio, units):
    design = copy.deepcopy(DESIGN)
    design["tail"]["ratio"] = ratio
    design["pair"]["units"] = units
    derived = rules.derive(design)
    for name in (*rules.REPLICAS, *rules.DROPS):
        if name in rules.DROPS:
            assert tech.on_grid(derived[name]["l"]), (name, derived[name])
        else:
            assert tech.on_grid(derived[name]["w"], tech.FINGER_GRID), (name, derived[name])


def test_a_rule_below_the_kits_least_width_stops():
    design = changed("rules", vcn_diode=0.01)
    with pytest.raises(rules.RuleError, match="vcn_diode"):
        rules.derive(design)


def test_a_rule_below_the_least_segment_stops():
    design = changed("rules", r_vcn=0.1)
    with pytest.raises(rules.RuleError, match="r_vcn"):
        rules.derive(design)


@pytest.mark.parametrize("bad", [0, -0.5, "0.5", True, float("nan")])
def test_a_garbled_coefficient_stops(bad):
    with pytest.raises(netlist.DesignError, match="vcp_diode"):
        rules.derive(changed("rules", vcp_diode=bad))


@pytest.mark.parametrize("bad, ok", [(1.01, False), (-1.01, False), ("0.1", False), (0.99, True), (-0.05, True)])
def test_a_margin_must_be_a_voltage_under_one_volt(bad, ok):
    design = changed("rules", r_vcn_margin_v=bad)
    if ok:
        rules.derive(design)
    else:
        with pytest.raises(netlist.DesignError, match="r_vcn_margin_v"):
            rules.derive(design)


def test_a_missing_coefficient_or_table_stops():
    design = copy.deepcopy(DESIGN)
    del design["rules"]["ref_diode"]
    with pytest.raises(netlist.DesignError, match="ref_diode"):
        rules.derive(design)
    del design["rules"]
    with pytest.raises(netlist.DesignError, match=r"\[rules\]"):
        rules.derive(design)


# The view as written

def test_the_view_holds_only_kit_devices():
    body = view.body(DESIGN)
    lines = [line for line in body.splitlines()[1:-1]]
    assert lines
    for line in lines:
        plain = [word for word in line.split()[1:] if "=" not in word]
        assert plain[-1] in KIT, line
        if " m=" in line:
            assert plain[-1] in ("sg13_hv_nmos", "sg13_hv_pmos"), line


def units_of(text):
    """Total gate width (um) by kit model and (drain, gate, source, bulk) nets, from a flattened netlist."""
    bodies = {name: (ports.split(), body) for name, ports, body in
              re.findall(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends\b", text)}
    _, top = bodies["tia"]
    totals = {}
    for line in top.splitlines():
        words = line.split()
        if not words:
            continue
        ports, body = bodies[words[-1]]
        mapping = dict(zip(ports, words[1:-1]))
        for inner in body.splitlines():
            parts = inner.split()
            if len(parts) < 6 or parts[5] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
                continue
            nets = tuple(mapping.get(pin, pin) for pin in parts[1:5])
            if len(set(nets)) == 1:
                continue
            w = float(re.search(r"w=([\d.]+)u", inner).group(1))
            totals[(parts[5], nets)] = totals.get((parts[5], nets), 0.0) + w
    return totals


def test_the_view_carries_the_netlists_gate_width_net_by_net():
    expected = units_of(netlist.netlist(DESIGN))
    found = {}
    values = view.parameters(DESIGN)
    for part in view.parts(DESIGN):
        if isinstance(part, view.Merged):
            key = (part.model, part.nets)
            found[key] = found.get(key, 0.0) + values[f"w_{part.key}"] * values[f"m_{part.key}"] * 1e6
    assert set(found) == set(expected)
    for key, total in expected.items():
        assert found[key] == pytest.approx(total, rel=1e-9), key


def test_points_of_another_structure_are_told_apart():
    assert view.structure(DESIGN) == view.structure(changed("pair", units=18))
    assert view.structure(DESIGN) != view.structure(changed("rf", segments=5))


# The view against the primitives' netlist at the hand-set point, with the allowances

@pytest.fixture(scope="module")
def agreement(tmp_path_factory):
    return evaluate.agree(DESIGN, score.CORNERS, tmp_path_factory.mktemp("agree"), jobs=2)


@pytest.mark.parametrize("corner", score.CORNERS)
def test_the_view_agrees_with_the_netlist(agreement, corner):
    report, misses = agreement
    ours, theirs = report[corner]
    assert "error" not in ours and "error" not in theirs, (ours, theirs)
    assert not [miss for miss in misses if miss.startswith(f"{corner}:")]


def committed_score(agreement, corners=("tt", "ss_bcs")):
    report, _ = agreement
    held = evaluate.expected(DESIGN, evaluate.nominals(evaluate.corners_named(corners)))
    return score.score({name: report[name][0] for name in corners}, held, evaluate.area(DESIGN), corners)


def test_the_committed_sizes_keep_every_margin_but_the_listed_ones(agreement):
    result = committed_score(agreement)
    found = {tuple(re.match(r"(\w+) is \S+ at (\w+)", miss).groups()) for miss in result.misses}
    assert found <= KNOWN, result.misses


@pytest.mark.xfail(strict=True, reason="listed miss: the noise factor is 1.313 at ss_bcs with the "
                                       "allowances, past the score's 1.3 (jamlay:misses:score_noise_factor)")
def test_the_committed_sizes_are_feasible(agreement):
    result = committed_score(agreement)
    assert result.feasible, result.misses


# The evaluator's deck against the specification's own testbenches, on the primitives' netlist at tt

SPEC_FIGURES = {"op": ("idd_ma",), "ac": ("zt_1meg_kohm", "bw_mhz"), "noise": ("in_1meg_pa", "noise_factor",
                                                                             "in_rms_na"),
                "loop": ("pm_deg", "crossover_mhz"), "psrr": ("psrr_1meg_db",)}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    root = copy_project(tmp_path_factory.mktemp("project"))
    spec = sim(root, root / "signoff" / "tia.toml", tuple(SPEC_FIGURES), root / "build" / "runs")
    return {bench: figures(spec, bench) for bench in SPEC_FIGURES}


def test_the_evaluator_reads_as_the_testbenches_do(benches, tmp_path):
    corner = evaluate.corners_named(("tt",))
    runs = evaluate.run(evaluate.netlist_circuit(DESIGN, tmp_path), corner, tmp_path, (0.0, 0.0))
    ours = runs["tt"].figures[0]
    assert "error" not in ours, ours
    for bench, names in SPEC_FIGURES.items():
        for name in names:
            allowed = 0.05 if name == "pm_deg" else 0.002 * abs(benches[bench][name])
            assert ours[name] == pytest.approx(benches[bench][name], abs=allowed), (bench, name)
    assert ours["peaking_db"] == pytest.approx(benches["ac"]["peaking_db"], abs=0.005)


class Fake:
    """A primitive whose subcircuit carries a size that the view can't carry over."""

    name = "tia_fake"

    def __init__(self, line):
        self.line = line

    def subcircuit(self):
        return f".subckt tia_fake a b c\n{self.line}\n.ends tia_fake\n"


@pytest.mark.parametrize("line, ok", [
    ("XA1 a b c c sg13_hv_nmos w=2u l=1u ng=2", True),
    ("XA1 a b c c sg13_hv_nmos w=2u l=1u ng=2 m=2", False),
    ("XA1 a b c c sg13_hv_nmos w=2u l=1u ng=2 as=1p", False),
    ("XA1 a b c c sg13_hv_nmos w=2u l=1u", False),
    ("XR1 a b c rppd w=1u l=5u b=0", True),
    ("XR1 a b c rppd w=1u l=5u b=1", False),
    ("XC1 a b cap_cmim w=10u l=10u", True),
    ("XC1 a b cap_cmim w=10u l=10u m=2", False),
])
def test_the_view_refuses_a_size_it_would_lose(monkeypatch, line, ok):
    monkeypatch.setattr(netlist, "blocks", lambda design: [(Fake(line), ["a", "b", "c"])])
    if ok:
        assert view.parts(DESIGN)
    else:
        with pytest.raises(view.ViewError, match="tia_fake"):
            view.parts(DESIGN)


@pytest.mark.parametrize("dummies", [True, False])
def test_the_view_counts_only_the_active_mim_units(monkeypatch, dummies):
    from jamlay.primitives.capacitor import CmimArray

    array = CmimArray("tia_c_filt", side=25.0, rows=4, columns=5, dummies=dummies)
    monkeypatch.setattr(netlist, "blocks", lambda design: [(array, ["vref_f", "vss"])])
    (part,) = view.parts(DESIGN)
    assert isinstance(part, view.Capacitor)
    assert (part.key, part.nets, part.count) == ("c_filt_c", ("vref_f", "vss"), 20)
    assert part.side == pytest.approx(25e-6)

    # one device of the 20 units' area and perimeter, 12500 um2 and 2000 um
    values = part.parameters()
    w, l = values["cw_c_filt_c"], values["cl_c_filt_c"]
    assert w * l == pytest.approx(20 * 25e-6 ** 2, rel=1e-9)
    assert 2 * (w + l) == pytest.approx(20 * 4 * 25e-6, rel=1e-9)


def test_both_mim_forms_give_one_view(monkeypatch):
    from jamlay.primitives.capacitor import CmimArray

    texts = []
    for dummies in (True, False):
        array = CmimArray("tia_c_filt", side=25.0, rows=4, columns=5, dummies=dummies)
        monkeypatch.setattr(netlist, "blocks", lambda design, array=array: [(array, ["vref_f", "vss"])])
        texts.append(view.text(DESIGN))
    assert texts[0] == texts[1]

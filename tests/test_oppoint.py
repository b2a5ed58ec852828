"""The amplifier's operating point: margins and the supply step at the four corners of the specification, second estimates at tt, and the checks."""

import fcntl
import functools
import json
from dataclasses import replace

import pytest

from jamlay import ngspice, resistance
from jamlay.tia import netlist, oppoint

CORNERS = oppoint.corners()
LOW, HIGH = oppoint.LOW, oppoint.HIGH

# the reference leg, read in the same runs for the hand estimate of the step
REFERENCE = "@n.xdut.xref_diode.xr1.nsg13_hv_nmos"
EXTRA = {"iref": f"{REFERENCE}[ids]", "gmref": f"{REFERENCE}[gm]"}


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "tia.spice"
    assert netlist.main(["--out", str(path)]) == 0
    return path


@pytest.fixture(scope="session")
def shared(tmp_path_factory, worker_id):
    base = tmp_path_factory.getbasetemp()
    return base if worker_id == "master" else base.parent


@pytest.fixture(scope="module")
def runs(spice, shared):
    """Both supply points of a corner from one ngspice run, by corner and fraction, with the raw scalars."""
    unit_paths = oppoint.units(spice)
    folder = shared / "oppoint"
    folder.mkdir(exist_ok=True)

    # The pytest workers share one run per corner through a file under a lock, because a
    # module fixture is set up again in every worker that gets one of its tests.
    @functools.cache
    def at(name):
        with open(folder / f"{name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            cache = folder / f"{name}.json"
            if not cache.exists():
                work = oppoint.batch(spice, unit_paths=unit_paths)
                work.scalars.update(EXTRA)
                results = ngspice.run_batch(work, CORNERS[name], folder / name)
                cache.write_text(json.dumps([[result.point["fraction"], result.scalars] for result in results]))
            found = json.loads(cache.read_text())
        return {fraction: (oppoint.point(CORNERS[name], fraction, scalars, unit_paths), scalars)
                for fraction, scalars in found}

    return at


def points(runs, name):
    return {fraction: found for fraction, (found, _) in runs(name).items()}


# Gated corners

@pytest.mark.parametrize("name", oppoint.GATED)
def test_every_stack_device_keeps_its_margin_at_95_percent(runs, name):
    assert oppoint.check(points(runs, name)[LOW].devices) == []


@pytest.mark.parametrize("name", oppoint.GATED)
def test_the_bias_core_runs_and_its_start_up_is_off(runs, name):
    # .op may land on the core's zero-current state; the design's 18 uA must be found instead
    found = points(runs, name)[LOW]
    assert 10e-6 < found.core < 40e-6, f"MB1 carries {found.core * 1e6:.2f} uA at {name}"
    assert found.nodes["su"] < 0.1, f"the start-up injector's gate su is at {found.nodes['su']:.3f} V at {name}"


@pytest.mark.parametrize("name", oppoint.GATED)
def test_out_moves_less_than_half_a_millivolt_over_the_supply_step(runs, name):
    found = points(runs, name)
    assert oppoint.check_step(oppoint.step(found[LOW], found[HIGH])) == []


def test_units_follow_the_design(spice):
    design = netlist.read()
    pair, pair_cascode, load_cascode = (design[block]["units"] for block in ("pair", "pair_cascode", "load_cascode"))
    counts = {name: len(paths) for name, paths in oppoint.units(spice).items()}
    assert counts == {"M5": design["tail"]["ratio"], "M1": pair, "M2": pair, "M1c": pair_cascode, "M2c": pair_cascode,
                      "M3c": load_cascode, "M4c": load_cascode, "M3": 2, "M4": 2}


# Second estimates at tt

def rppd(block):
    w, segments, l = netlist.pick(netlist.read(), block, "w", "segments", "l")
    return segments * resistance.read_rppd().segment(w, l, "typ", CORNERS["tt"].temp)


def test_step_against_the_supply_gain_from_a_separate_ac_run(spice, runs, tmp_path):
    """Two .op points against the small-signal gain from vdd to out at each end, by the trapezoid rule."""
    gain = ngspice.Batch("tia supply gain", oppoint.CIRCUIT.format(netlist=spice), "ac lin 1 1 1", {"fraction": LOW},
                         [{"fraction": LOW}, {"fraction": HIGH}], scalars={"gain": "real(v(out))"})
    low, high = (result.scalars["gain"] for result in ngspice.run_batch(gain, CORNERS["tt"], tmp_path))
    estimate = (low + high) / 2 * (HIGH - LOW) * CORNERS["tt"].vdd

    found = points(runs, "tt")
    change = oppoint.step(found[LOW], found[HIGH])
    assert change.out == pytest.approx(estimate, rel=0.03)
    assert change.out > 1e-6


def test_step_against_the_reference_leg_by_hand(runs):
    """out follows vref_f with no current in Rf, and vref_f moves by the reference current's change
    through r_ref and the diode's 1/gm. The pair's offset is left out, and it is well under 5%."""
    (low, low_scalars), (high, high_scalars) = runs("tt")[LOW], runs("tt")[HIGH]
    moved = high_scalars["iref"] - low_scalars["iref"]
    estimate = moved * (rppd("r_ref") + 2 / (low_scalars["gmref"] + high_scalars["gmref"]))
    assert oppoint.step(low, high).out == pytest.approx(estimate, rel=0.05)


def test_reference_and_core_current_against_the_resistors_by_hand(runs):
    """vref sits I_ref r_ref above vcl, and MB2 carries MB1's current through R_B."""
    here, scalars = runs("tt")[LOW]
    assert here.nodes["vref"] - here.nodes["vcl"] == pytest.approx(scalars["iref"] * rppd("r_ref"), rel=0.01)
    assert here.core == pytest.approx(here.nodes["rb"] / rppd("r_b"), rel=0.01)
    assert 0 < here.idd < 3e-3


def test_m2_against_one_unit_simulated_alone(runs, tmp_path):
    """gm by a 1 mV step of the gate times the unit count, and the margin from the node voltages."""
    here = points(runs, "tt")[LOW]
    nodes = here.nodes
    w, l, fingers = netlist.pick(netlist.read(), "pair", "w", "l", "fingers")
    circuit = (f"vs s 0 {nodes['tail']}\nvg g 0 {{gate}}\nvd d 0 {nodes['p2']}\n"
               f"xm d g s s sg13_hv_pmos w={w * fingers}u l={l}u ng={fingers}\n")
    unit = ngspice.Batch("M2 unit", circuit, "op", {"gate": nodes["in"]},
                         [{"gate": nodes["in"] - 1e-3}, {"gate": nodes["in"] + 1e-3}, {}],
                         scalars={"current": "i(vd)", "vdss": "@n.xm.nsg13_hv_pmos[vdss]"})
    below, above, middle = (result.scalars for result in ngspice.run_batch(unit, CORNERS["tt"], tmp_path))
    gm = abs(above["current"] - below["current"]) / 2e-3

    device = here.devices["M2"]
    assert device.gm == pytest.approx(device.count * gm, rel=0.02)
    assert device.margin == pytest.approx(nodes["tail"] - nodes["p2"] - abs(middle["vdss"]), abs=2e-3)


# The checks

def stack(**margins):
    return {name: oppoint.Device(name, margins.get(name, 0.3), f"{name.lower()}.x1", 1e-3, 1) for name in oppoint.STACK}


def test_a_margin_just_short_of_the_limit_is_named():
    misses = oppoint.check(stack(M4=0.0999))
    assert len(misses) == 1 and "M4 keeps 0.0999 V" in misses[0]


@pytest.mark.parametrize("margin", [0.1001, 0.1])
def test_a_margin_at_or_just_above_the_limit_passes(margin):
    assert oppoint.check(stack(M4=margin)) == []


def test_every_short_device_is_named():
    misses = oppoint.check(stack(M5=0.05, M3c=-0.2))
    assert [miss.split()[0] for miss in misses] == ["M5", "M3c"]


@pytest.mark.parametrize("first, second", [(0.2, 0.15), (0.15, 0.2)])
def test_the_worst_device_is_the_least_margin_in_either_order(first, second):
    devices = stack(M1=first, M3=second)
    assert oppoint.worst(devices).margin == 0.15
    assert oppoint.worst(dict(reversed(devices.items()))).name == ("M3" if second < first else "M1")


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_a_device_takes_its_least_unit_and_sums_gm(first, second):
    paths = ["xload.xr1", "xload.xr2"]
    scalars = {"margin_m3_xr1": first, "margin_m3_xr2": second, "gm_m3_xr1": 1e-3, "gm_m3_xr2": 2e-3}
    found = oppoint.device("M3", paths, scalars)
    assert found.margin == 0.2 and found.unit == paths[[first, second].index(0.2)]
    assert found.gm == pytest.approx(3e-3) and found.count == 2


@pytest.mark.parametrize("value", [None, float("nan"), "0.2", True])
def test_a_missing_or_garbled_unit_value_fails(value):
    scalars = {"margin_m3_xr1": 0.2, "gm_m3_xr1": 1e-3, "margin_m3_xr2": value, "gm_m3_xr2": 1e-3}
    if value is None:
        del scalars["margin_m3_xr2"]
    with pytest.raises(oppoint.OppointError, match="xload.xr2"):
        oppoint.device("M3", ["xload.xr1", "xload.xr2"], scalars)


def test_a_missing_device_or_a_garbled_margin_fails():
    devices = stack()
    del devices["M2c"]
    with pytest.raises(oppoint.OppointError, match="M2c"):
        oppoint.check(devices)
    with pytest.raises(oppoint.OppointError, match="M1"):
        oppoint.check(stack(M1=float("nan")))


def step(out):
    return oppoint.Step("tt", out, out, 0.0)


@pytest.mark.parametrize("out", [0.4999e-3, -0.4999e-3, 0.0])
def test_a_step_just_inside_passes(out):
    assert oppoint.check_step(step(out)) == []


@pytest.mark.parametrize("out", [0.5001e-3, -0.5001e-3, 0.5e-3])
def test_a_step_at_or_past_the_limit_is_named(out):
    misses = oppoint.check_step(step(out))
    assert len(misses) == 1 and misses[0].startswith(f"out moves by {out * 1e3:+.4f} mV at tt")


@pytest.mark.parametrize("out", [float("nan"), None])
def test_a_missing_step_fails(out):
    with pytest.raises(oppoint.OppointError, match="tt"):
        oppoint.check_step(step(out))


def test_a_step_needs_both_points_of_one_corner_in_order():
    nodes = dict.fromkeys(oppoint.NODES, 1.2)
    low = oppoint.Point("tt", LOW, 3.135, nodes, stack(), 1e-3, 2e-5)
    high = replace(low, fraction=HIGH, vdd=3.3, nodes={**nodes, "out": 1.2001})
    assert oppoint.step(low, high).out == pytest.approx(1e-4)
    with pytest.raises(oppoint.OppointError):
        oppoint.step(high, low)
    with pytest.raises(oppoint.OppointError):
        oppoint.step(low, replace(high, corner="slow"))


def test_a_netlist_without_a_stack_device_fails(spice, tmp_path):
    broken = tmp_path / "tia.spice"
    broken.write_text(spice.read_text().replace(".subckt tia_load ", ".subckt tia_other "))
    with pytest.raises(oppoint.OppointError, match="tia_load"):
        oppoint.units(broken)
    with pytest.raises(oppoint.OppointError, match="python -m jamlay.tia.netlist"):
        oppoint.units(tmp_path / "absent.spice")
    units = tmp_path / "renamed.spice"
    units.write_text(spice.read_text().replace("XO1 dout g s vss", "XQ1 dout g s vss").replace("XO2 dout g s vss", "XQ2 dout g s vss"))
    with pytest.raises(oppoint.OppointError, match="M4"):
        oppoint.units(units)


def test_the_corners_are_the_four_gated_ones_then_the_crossings():
    assert list(CORNERS) == ["tt", "slow", "fast", "ss_bcs", "slow_cold", "fast_hot", "ff_wcs"]


def test_a_relative_netlist_is_included_by_its_full_path(spice, monkeypatch):
    monkeypatch.chdir(spice.parent)
    work = oppoint.batch(spice.name)
    assert f".include {spice.resolve()}\n" in work.circuit

"""Device characterisation: the extraction on model curves, each figure against a hand figure or a second device, and the table."""

import math
import re

import numpy as np
import pytest

from jamlay import devices, ngspice, noise
from jamlay.devices import DeviceError, Parameters

NMOS, PMOS = devices.DEVICES


# Curves made from the model itself

def model_curve(n=1.35, i0=300e-9, vt=0.6, ic_crit=50.0, temp=27.0, width=10.0, length=1.0, first=1e-6,
                last=1e3, per_decade=60, leakage=0.0, vdss=0.2):
    """A curve that follows the hand model exactly, with a leakage floor that falls with VGS (as
    gate-induced drain leakage does) added to the drain current and its negative slope to gm."""
    ut = noise.thermal_voltage(noise.kelvin(temp))
    ic = np.geomspace(first, last, round(per_decade * math.log10(last / first)) + 1)
    ratio = 1 / (n * ut * (np.sqrt(ic * (1 + ic / ic_crit) + 0.25) + 0.5))
    logs = np.log(ic)
    # dVGS = d ln I_D / (gm/I_D), with VGS - VT = 2 n U_T ln(e - 1) at IC = 1
    steps = np.diff(logs) * (1 / ratio[1:] + 1 / ratio[:-1]) / 2
    vgs = np.concatenate([[0.0], np.cumsum(steps)])
    vgs += vt + 2 * n * ut * math.log(math.e - 1) - np.interp(0.0, logs, vgs)
    channel = ic * i0 * width / length
    floor = leakage * (1 + np.exp(-vgs / 0.1))
    current = channel + floor
    gm = channel * ratio - leakage / 0.1 * np.exp(-vgs / 0.1)
    zeros = np.zeros_like(vgs)
    return devices.Curve(NMOS, "tt", temp, width, length, 1.5, vgs, current, gm, zeros, zeros,
                         np.full_like(vgs, vdss), zeros)


def test_the_extraction_recovers_the_model_values():
    row = devices.extract(model_curve())
    assert row.n == pytest.approx(1.35, rel=1e-3)
    assert row.i0 == pytest.approx(300e-9, rel=1e-3)
    assert row.vt == pytest.approx(0.6, abs=1e-3)
    assert row.ic_crit == pytest.approx(50.0, rel=1e-2)
    assert row.residual < 1e-3
    assert (row.device, row.corner, row.temp, row.width, row.length, row.vds) == (NMOS, "tt", 27.0, 10.0, 1.0, 1.5)


def test_other_values_at_another_temperature_and_size():
    row = devices.extract(model_curve(n=1.55, i0=100e-9, vt=0.68, ic_crit=400.0, temp=-40.0, width=4.0, length=5.0))
    assert (row.n, row.i0) == pytest.approx((1.55, 100e-9), rel=1e-3)
    assert row.ic_crit == pytest.approx(400.0, rel=1e-2)
    assert row.vt == pytest.approx(0.68, abs=1e-3)


def test_without_velocity_saturation_ic_crit_is_infinite():
    row = devices.extract(model_curve(ic_crit=math.inf))
    assert row.ic_crit == math.inf
    assert (row.n, row.i0) == pytest.approx((1.35, 300e-9), rel=1e-3)


def test_a_leakage_floor_leaves_n_alone():
    clean = devices.extract(model_curve())
    leaky = devices.extract(model_curve(leakage=1e-13))
    assert leaky.n == pytest.approx(clean.n, rel=2e-3)
    assert leaky.i0 == pytest.approx(clean.i0, rel=2e-3)


@pytest.mark.parametrize("side", ["below", "above"])
def test_a_lower_local_peak_of_gm_over_id_on_either_side_is_not_taken(side):
    curve = model_curve(leakage=1e-13)
    ratio = curve.gm / curve.current
    peak = int(np.argmax(ratio))
    if side == "below":
        index = peak // 2
    else:
        index = peak + int(np.argmax(ratio[peak:] < ratio[peak] * 0.99))
    curve.gm = curve.gm.copy()
    # a single point above both neighbours and still below the peak
    curve.gm[index] = curve.current[index] * (max(ratio[index - 1], ratio[index + 1]) + ratio[peak]) / 2
    assert ratio[index - 1] < curve.gm[index] / curve.current[index] < ratio[peak]
    assert devices.extract(curve) == devices.extract(model_curve(leakage=1e-13))


# Limits of the extraction, just inside and just past

def test_the_peak_must_lie_in_weak_inversion():
    assert devices.extract(model_curve(first=0.029)).n == pytest.approx(1.35, rel=1e-3)
    with pytest.raises(DeviceError, match="no weak-inversion plateau"):
        devices.extract(model_curve(first=0.031))


def test_the_sweep_must_reach_the_top_of_the_fitted_range():
    assert devices.extract(model_curve(last=101)).i0 == pytest.approx(300e-9, rel=1e-3)
    with pytest.raises(DeviceError, match="below the fitted range"):
        devices.extract(model_curve(last=99))


def test_every_fitted_point_must_be_saturated():
    assert devices.extract(model_curve(vdss=1.499)).n == pytest.approx(1.35, rel=1e-3)
    with pytest.raises(DeviceError, match="saturation"):
        devices.extract(model_curve(vdss=1.5))


def test_the_fitted_range_needs_five_points_a_decade():
    assert devices.extract(model_curve(per_decade=5.2)).n == pytest.approx(1.35, rel=2e-2)
    with pytest.raises(DeviceError, match="points lie within"):
        devices.extract(model_curve(per_decade=4.5))


def garbled(change):
    curve = model_curve()
    change(curve)
    return curve


def set_value(name, index, value):
    def change(curve):
        array = getattr(curve, name).copy()
        array[index] = value
        setattr(curve, name, array)
    return change


@pytest.mark.parametrize("change, message", [
    (lambda curve: setattr(curve, "current", curve.current[:-1]), "differ in length"),
    (lambda curve: [setattr(curve, name, getattr(curve, name)[:10]) for name in ("vgs", "current", "gm", "vdss")],
     "too few"),
    (set_value("current", 200, math.nan), "not a number"),
    (set_value("gm", 300, math.inf), "not a number"),
    (set_value("current", 5, -1e-12), "not positive"),
    (set_value("vgs", 100, 0.0), "does not rise"),
    (lambda curve: set_value("current", 400, curve.current[399])(curve), "does not rise steadily"),
    (lambda curve: setattr(curve, "gm", np.where(np.abs(np.log(curve.current / 3e-6) - 0.3) < 0.05,
                                                 curve.gm * 1.02, curve.gm)), "does not fall steadily"),
    (lambda curve: setattr(curve, "length", 0.0), "positive"),
])
def test_a_garbled_curve_fails(change, message):
    with pytest.raises(DeviceError, match=message):
        devices.extract(garbled(change))


def test_a_curve_of_strong_inversion_only_fails():
    with pytest.raises(DeviceError):
        devices.extract(model_curve(first=5.0))


# Parameters

ROW = Parameters(PMOS, "tt", 27.0, 1.0, 10.0, 1.5, n=1.5, i0=100e-9, vt=0.65, ic_crit=400.0, residual=0.01)


def test_inversion_and_current_are_inverse_and_take_the_magnitude():
    assert ROW.inversion(-2e-6, 10.0, 1.0) == pytest.approx(2.0)
    assert ROW.inversion(2e-6, 20.0, 2.0) == pytest.approx(2.0)
    assert ROW.inversion(2e-6, 5.0, 1.0) == pytest.approx(4.0)
    assert ROW.current(ROW.inversion(3e-6, 7.0, 0.5), 7.0, 0.5) == pytest.approx(3e-6)
    with pytest.raises(DeviceError):
        ROW.inversion(1e-6, 0.0, 1.0)
    with pytest.raises(DeviceError):
        ROW.current(1.0, 10.0, -1.0)


def test_gm_over_id_and_gate_voltage_follow_the_textbook_forms():
    assert ROW.gm_over_id(3.0) == pytest.approx(noise.gm_over_id(3.0, 1.5, noise.kelvin(27.0), 400.0), rel=1e-12)
    ut = noise.thermal_voltage(noise.kelvin(27.0))
    assert ROW.gate_voltage(1.0) == pytest.approx(0.65 + 2 * 1.5 * ut * 0.5413, abs=1e-4)
    # deep weak inversion: a decade of current is n U_T ln 10 of gate voltage
    assert ROW.gate_voltage(1e-3) - ROW.gate_voltage(1e-4) == pytest.approx(1.5 * ut * math.log(10), rel=1e-2)
    for ic in (0.0, -1.0, math.nan):
        with pytest.raises(DeviceError, match="IC must be"):
            ROW.gm_over_id(ic)
        with pytest.raises(DeviceError, match="IC must be"):
            ROW.gate_voltage(ic)


# Each figure of the kit's devices at one point, from one deck at tt

SIZES = [devices.Instance(NMOS, 10.0, 5.0), devices.Instance(PMOS, 10.0, 5.0),
         devices.Instance(NMOS, 20.0, 5.0), devices.Instance(PMOS, 20.0, 5.0),
         devices.Instance(NMOS, 10.0, 5.0, 1.45), devices.Instance(NMOS, 10.0, 5.0, 1.55),
         devices.Instance(PMOS, 10.0, 5.0, 1.45), devices.Instance(PMOS, 10.0, 5.0, 1.55)]


@pytest.fixture(scope="module")
def curves(tmp_path_factory):
    found = devices.measure(("tt",), tmp_path_factory.mktemp("devices"), devices=SIZES)
    return {(curve.device, curve.width, curve.vds): curve for curve in found}


@pytest.mark.parametrize("device", devices.DEVICES)
def test_a_fresh_row_matches_the_committed_table(curves, device):
    fresh = devices.extract(curves[device, 10.0, 1.5])
    committed = devices.lookup(device, "tt", 5.0)
    # the table holds six digits, so anything beyond that is a stale table or a changed extraction
    for name in ("n", "i0", "residual"):
        assert getattr(fresh, name) == pytest.approx(getattr(committed, name), rel=1e-4), name
    assert 1 / fresh.ic_crit == pytest.approx(1 / committed.ic_crit, rel=1e-4, abs=1e-9)
    assert fresh.vt == pytest.approx(committed.vt, abs=1e-4)
    assert (fresh.temp, fresh.width, fresh.vds) == (committed.temp, committed.width, committed.vds)


@pytest.mark.parametrize("device", devices.DEVICES)
def test_a_fresh_curve_matches_the_committed_curves(curves, device):
    fresh = curves[device, 10.0, 1.5]
    committed = devices.read_curves()[device, "tt", 5.0]
    indices = np.searchsorted(fresh.vgs, committed["vgs"] - 1e-9)
    assert fresh.vgs[indices] == pytest.approx(committed["vgs"], abs=1e-9)
    assert len(committed["vgs"]) == 67
    for name, column in (("current", "id"), ("gm", "gm"), ("gds", "gds"), ("cgg", "cgg")):
        assert getattr(fresh, name)[indices] == pytest.approx(committed[column], rel=1e-4), name


def at_inversion(curve, row, ic):
    """Index of the sweep point nearest to `ic`."""
    return int(np.argmin(np.abs(np.log(curve.current / row.current(ic, curve.width, curve.length)))))


@pytest.mark.parametrize("device", devices.DEVICES)
def test_n_against_the_subthreshold_slope(curves, device):
    curve, row = curves[device, 10.0, 1.5], devices.lookup(device, "tt", 5.0)
    low, high = (row.current(ic, curve.width, curve.length) for ic in (1e-3, 1e-2))
    rise = np.interp(math.log(high), np.log(curve.current), curve.vgs) - np.interp(math.log(low), np.log(curve.current), curve.vgs)
    ut = noise.thermal_voltage(noise.kelvin(27.0))
    assert rise / (ut * math.log(10)) == pytest.approx(row.n, rel=3e-2)


def kit_oxide(device):
    """The kit's oxide thickness in m at tt, from its model card and the tt section of its corner file."""
    models = ngspice.kit_models()
    kind = device.split("_")[-1]
    values = set(re.findall(rf"toxo\s*=\s*'({ngspice.NUMBER})\*sg13g2_hv_{kind}_toxo'", (models / "sg13g2_moshv_parm.lib").read_text()))
    assert len(values) == 1, values
    section = re.search(r"(?ims)^\.lib\s+mos_tt\b(.*?)^\.endl", (models / "cornerMOShv.lib").read_text())
    factor = re.findall(rf"(?im)^\s*\.param\s+sg13g2_hv_{kind}_toxo\s*=\s*({ngspice.NUMBER})", section[1])
    assert len(factor) == 1, factor
    return float(values.pop()) * float(factor[0])


@pytest.mark.parametrize("device", devices.DEVICES)
def test_cgg_in_strong_inversion_against_two_thirds_of_w_l_cox(curves, device):
    curve, row = curves[device, 10.0, 1.5], devices.lookup(device, "tt", 5.0)
    index = at_inversion(curve, row, 30.0)
    assert curve.vdss[index] < 0.5 * curve.vds
    cox = 3.9 * 8.8541878128e-12 / kit_oxide(device)
    assert curve.cgg[index] == pytest.approx(2 / 3 * cox * curve.width * curve.length * 1e-12, rel=0.1)


@pytest.mark.parametrize("device", devices.DEVICES)
def test_gm_against_the_slope_of_the_drain_current(curves, device):
    curve, row = curves[device, 10.0, 1.5], devices.lookup(device, "tt", 5.0)
    for ic in (0.1, 1.0, 10.0):
        index = at_inversion(curve, row, ic)
        slope = (curve.current[index + 1] - curve.current[index - 1]) / (curve.vgs[index + 1] - curve.vgs[index - 1])
        assert curve.gm[index] == pytest.approx(slope, rel=1e-3), ic


@pytest.mark.parametrize("device", devices.DEVICES)
def test_gds_against_the_drain_current_at_two_drain_voltages(curves, device):
    curve, row = curves[device, 10.0, 1.5], devices.lookup(device, "tt", 5.0)
    lower, higher = curves[device, 10.0, 1.45], curves[device, 10.0, 1.55]
    for ic in (1.0, 10.0):
        index = at_inversion(curve, row, ic)
        slope = (higher.current[index] - lower.current[index]) / 0.1
        assert curve.gds[index] == pytest.approx(slope, rel=1e-2), ic


@pytest.mark.parametrize("device", devices.DEVICES)
def test_i0_against_a_device_twice_as_wide(curves, device):
    row, wide = devices.lookup(device, "tt", 5.0), curves[device, 20.0, 1.5]
    measured = np.exp(np.interp(row.gate_voltage(1.0), wide.vgs, np.log(wide.current)))
    assert measured == pytest.approx(row.current(1.0, 20.0, 5.0), rel=5e-2)


@pytest.mark.parametrize("device", devices.DEVICES)
def test_vt_against_the_kit_threshold(curves, device):
    curve, row = curves[device, 10.0, 1.5], devices.lookup(device, "tt", 5.0)
    assert row.vt == pytest.approx(curve.vth[at_inversion(curve, row, 1.0)], abs=0.05)


def test_a_sweep_with_an_unknown_corner_or_device_or_too_many_jobs_is_refused(tmp_path):
    with pytest.raises(DeviceError, match="unknown corner"):
        devices.measure(("typical",), tmp_path)
    with pytest.raises(DeviceError, match="jobs"):
        devices.measure(("tt",), tmp_path, jobs=4)
    with pytest.raises(DeviceError, match="is not one of"):
        devices.measure(("tt",), tmp_path, devices=[devices.Instance("sg13_lv_nmos", 10.0, 1.0)])
    assert not any(tmp_path.iterdir())


# The committed table

def test_the_committed_table_holds_every_device_corner_and_length():
    rows = devices.read_table()
    keys = [(row.device, row.corner, row.length) for row in rows]
    assert sorted(keys) == sorted((device, corner, length) for device in devices.DEVICES
                                  for corner in ("tt", "slow", "fast") for length in devices.LENGTHS[device])
    temps = {name: corner.temp for name, corner in ngspice.corners().items()}
    assert all(row.temp == temps[row.corner] and row.width == devices.WIDTH and row.vds == devices.VDS for row in rows)
    first = devices.TABLE.read_text().splitlines()[0]
    assert first == "# generated by python -m jamlay.devices --out data/devices.csv --jobs 3"
    assert devices.CURVES.read_text().splitlines()[0] == first


# Lookup

def table(path, rows):
    devices.write_table(rows, path, "test")
    return path


def row_at(length, **values):
    fields = dict(device=NMOS, corner="tt", temp=27.0, length=length, width=10.0, vds=1.5, n=1.3, i0=300e-9,
                  vt=0.6, ic_crit=100.0, residual=0.01)
    return Parameters(**{**fields, **values})


NEIGHBOURS = [row_at(0.5, n=1.2, i0=400e-9, vt=0.65, ic_crit=50.0, residual=0.02),
              row_at(1.0, n=1.3, i0=300e-9, vt=0.6, ic_crit=100.0, residual=0.01),
              row_at(2.0, n=1.4, i0=240e-9, vt=0.55, ic_crit=math.inf, residual=0.04)]


def test_lookup_returns_a_listed_row_as_written():
    row = devices.lookup(PMOS, "slow", 1.0)
    assert row in devices.read_table() and (row.device, row.corner, row.length) == (PMOS, "slow", 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_lookup_interpolates_in_one_over_l_between_the_nearest_lengths(tmp_path, order):
    path = table(tmp_path / "devices.csv", NEIGHBOURS[::order])
    row = devices.lookup(NMOS, "tt", 1.5, path)
    # 1/L = 2/3 lies two thirds of the way from 1/1 to 1/2
    share = 2 / 3
    assert row.length == 1.5
    assert row.n == pytest.approx(1.3 + share * 0.1)
    assert row.i0 == pytest.approx(300e-9 - share * 60e-9)
    assert row.vt == pytest.approx(0.6 - share * 0.05)
    assert row.residual == pytest.approx(0.01 + share * 0.03)
    assert row.ic_crit == pytest.approx(1 / ((1 - share) / 100.0))
    shorter = devices.lookup(NMOS, "tt", 0.75, path)
    assert shorter.n == pytest.approx(1.2 + (1 / 0.75 - 2) / (1 - 2) * 0.1)
    assert devices.lookup(NMOS, "tt", 1.0, path) == NEIGHBOURS[1]


def test_lookup_just_inside_and_just_outside_the_listed_lengths(tmp_path):
    path = table(tmp_path / "devices.csv", NEIGHBOURS)
    assert devices.lookup(NMOS, "tt", 0.5001, path).n == pytest.approx(1.2, rel=1e-3)
    assert devices.lookup(NMOS, "tt", 1.9999, path).ic_crit > 1e6
    for length in (0.4999, 2.0001):
        with pytest.raises(DeviceError, match="outside"):
            devices.lookup(NMOS, "tt", length, path)
    for length in (0.449, 5.001):
        with pytest.raises(DeviceError, match="outside"):
            devices.lookup(NMOS, "tt", length)


def test_lookup_refuses_an_unknown_corner_or_device():
    with pytest.raises(DeviceError, match="no row"):
        devices.lookup(NMOS, "typical", 1.0)
    with pytest.raises(DeviceError, match="is not one of"):
        devices.lookup("sg13_lv_nmos", "tt", 1.0)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(DeviceError, match="can't read"):
        devices.lookup(NMOS, "tt", 1.0, tmp_path / "none.csv")


def test_the_table_reads_back_as_written(tmp_path):
    rows = [*NEIGHBOURS, row_at(1.0, device=PMOS, corner="fast", temp=-40.0)]
    assert devices.read_table(table(tmp_path / "devices.csv", rows)) == rows


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("1.3,3e-07", "garbled,3e-07"), "not a number"),
    (lambda text: text.replace(",0.6,100,0.01", ",0.6,100"), "cells"),
    (lambda text: text.replace("device,corner", "device,process"), "columns"),
    (lambda text: text.replace(",1.3,3e-07", ",-1.3,3e-07"), "positive"),
    (lambda text: text.replace(",1.3,3e-07", ",nan,3e-07"), "'nan'"),
    (lambda text: text.replace("0.6,100,", "0.6,inf,").replace("sg13_hv_nmos,tt,27,1,", "sg13_hv_nmos,tt,27,inf,"),
     "'inf'"),
    (lambda text: text.replace("sg13_hv_nmos,tt,27,2,", "sg13_hv_nmos,tt,27,1,"), "twice"),
    (lambda text: text.replace("sg13_hv_nmos,tt,27,2,", "sg13_xx_nmos,tt,27,2,"), "is not one of"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows"),
    (lambda text: "", "columns"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    path = table(tmp_path / "devices.csv", NEIGHBOURS)
    path.write_text(change(path.read_text()))
    with pytest.raises(DeviceError, match=message):
        devices.lookup(NMOS, "tt", 1.5, path)

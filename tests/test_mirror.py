"""The mirror's unit order, its Pelgrom hand figure, and its testbench against hand numbers and mismatch runs."""

import math
import re
import statistics
import tomllib
from pathlib import Path

import pytest

from jamlay import cells, ngspice, pelgrom
from jamlay.primitives.mirror import LARGEST_RATIO, Mirror

ROOT = Path(__file__).resolve().parent.parent
NAME = "mirror_n_1to4"
SAMPLES = 40
SEEDS = range(2001, 2001 + SAMPLES)

# As for the pair: three times the 11% relative spread of a sample sigma from 40 draws.
TOLERANCE = 0.35


TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}


def corners():
    with open(ROOT / "signoff" / "primitives.limits.toml", "rb") as handle:
        return tomllib.load(handle)["corner"]


def deck(seed=None, lift=None, probes=(), corner=TT):
    """The testbench with the kit's models at a corner, with mismatch when a seed is given."""
    models = pelgrom.kit_models()
    lines = (ROOT / "benches" / f"{NAME}.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    if lift is not None:
        body = re.sub(r"(?m)^(\.param .*\blift=)\S+", rf"\g<1>{lift}", body)
    if probes:
        body = body.replace("print ratio_err_pct", "print ratio_err_pct " + " ".join(probes))
    header = [f"* {NAME} at {corner['name']}",
              f".lib {models}/cornerMOShv.lib mos_{corner['process']}{'_mismatch' if seed else ''}",
              f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}"]
    if seed:
        header.append(f".option seed={seed}")
    return "\n".join(header + [f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
                               cells.CELLS[NAME]().subcircuit(), body, ".end", ""])


# unit order

@pytest.mark.parametrize("ratio", range(1, LARGEST_RATIO + 1))
def test_common_centre(ratio):
    rows = Mirror("m", ratio=ratio).rows()
    assert len(rows) == (1 if ratio % 2 == 0 else 2)
    assert len({len(row) for row in rows}) == 1
    places = {"R": [], "O": []}
    for y, row in enumerate(rows):
        assert row[0] == row[-1] == "D" and "D" not in row[1:-1], row
        for x, kind in enumerate(row):
            if kind in places:
                places[kind].append((x, y))
    references, outputs = len(places["R"]), len(places["O"])
    assert outputs == ratio * references
    for axis in (0, 1):
        centre = statistics.fmean(place[axis] for place in places["R"])
        assert statistics.fmean(place[axis] for place in places["O"]) == pytest.approx(centre)
    assert statistics.fmean(place[0] for place in places["R"]) == pytest.approx((len(rows[0]) - 1) / 2)


def test_odd_ratio_rows():
    assert Mirror("m", ratio=1).rows() == ["DROD", "DORD"]
    assert Mirror("m", ratio=3).rows() == ["DOROOD", "DOOROD"]
    assert Mirror("m", ratio=4).rows() == ["DOOROOD"]


# hand model

def nmos():
    return pelgrom.read_mismatch("sg13_hv_nmos")


def test_mirror_error_by_hand():
    error = pelgrom.mirror_error(nmos(), 8.0, 2.0, 1, 4, 6.0)
    share = math.sqrt(1 + 1 / 4)
    assert error.threshold == pytest.approx(6.0 * 0.007 / 4.0 * share)
    assert error.mobility == pytest.approx(0.005 / 4.0 * share)
    assert error.width == pytest.approx(3e-9 / 8e-6 * share)
    assert error.length == pytest.approx(3e-9 / 2e-6 * share)

    # the area terms in the form (sigma_VT^2 (gm/ID)^2 + sigma_beta^2) (1/A_ref + 1/A_out)
    area = 8.0 * 2.0
    expected = (0.007 ** 2 * 6.0 ** 2 + 0.005 ** 2) * (1 / area + 1 / (4 * area))
    assert error.threshold ** 2 + error.mobility ** 2 == pytest.approx(expected)


def test_mirror_error_both_orders():
    assert pelgrom.mirror_error(nmos(), 8.0, 2.0, 1, 4, 6.0) == pelgrom.mirror_error(nmos(), 8.0, 2.0, 4, 1, 6.0)


@pytest.mark.parametrize("width, length, references, outputs, gm_over_id", [
    (0.0, 2.0, 1, 4, 6.0),
    (8.0, -2.0, 1, 4, 6.0),
    (8.0, 2.0, 0, 4, 6.0),
    (8.0, 2.0, 1, 0, 6.0),
    (8.0, 2.0, 1, 4, 0.0),
])
def test_mirror_error_refuses(width, length, references, outputs, gm_over_id):
    with pytest.raises(ValueError):
        pelgrom.mirror_error(nmos(), width, length, references, outputs, gm_over_id)


def test_ratio_limits_take_the_larger_figure():
    small = pelgrom.RatioError(0.01, 0.0, 0.0, 0.0)
    large = pelgrom.RatioError(0.02, 0.0, 0.0, 0.0)
    k = pelgrom.allowance(SAMPLES)
    for errors in ([small, large], [large, small]):
        spread, nominal = pelgrom.ratio_limits(errors)
        assert spread == pytest.approx(k * 2.0)
        assert nominal == pytest.approx((k - 3) * 2.0)


def test_split_fingers_keep_the_area_terms(tmp_path):
    joined = pelgrom.mirror_reference(NAME, tmp_path / "joined")[0]
    split = pelgrom.mirror_reference(NAME, tmp_path / "split", split=True)[0]
    assert split.threshold == pytest.approx(joined.threshold, rel=1e-3)
    assert split.mobility == pytest.approx(joined.mobility, rel=1e-9)
    assert split.width == pytest.approx(joined.width * math.sqrt(2), rel=1e-3)
    assert split.length == pytest.approx(joined.length / math.sqrt(2), rel=1e-3)


def test_diode_point_pmos(tmp_path):
    # gm/ID of the 8/2 um diode falls several times from 0.2 uA to 20 uA, and never exceeds 1/UT
    weak, weak_slope = pelgrom.diode_point("sg13_hv_pmos", 8.0, 2.0, 2, 0.2e-6, tmp_path / "weak")
    strong, strong_slope = pelgrom.diode_point("sg13_hv_pmos", 8.0, 2.0, 2, 20e-6, tmp_path / "strong")
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert strong < weak < 1 / thermal
    assert weak > 3 * strong
    assert weak_slope > 0 and strong_slope > 0


def test_diode_point_unknown_device(tmp_path):
    with pytest.raises(pelgrom.MismatchError, match="not one of"):
        pelgrom.diode_point("sg13_lv_nmos", 8.0, 2.0, 2, 20e-6, tmp_path)


# testbench

def test_bias_matches_bench():
    line = re.search(r"(?m)^\.param (.*)$", (ROOT / "benches" / f"{NAME}.sp").read_text())[1]
    values = dict(re.findall(r"(\w+)=(\S+)", line))
    assert float(values["iref"].rstrip("u")) * 1e-6 == pytest.approx(pelgrom.MIRROR_BIAS[NAME])
    assert float(values["lift"]) == 0


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner["name"])
def test_equal_drains_have_no_systematic_error(corner, tmp_path):
    # Identical units at the same VGS and VDS carry the same current, so by hand the error is 0.
    probes = [f"@n.xdut.xr1.nsg13_hv_nmos[{what}]" for what in ("vth", "vdss", "gm")]
    log = ngspice.run(deck(corner=corner, probes=["v(dref)"] + probes), tmp_path)
    figure = ngspice.printed(log, "ratio_err_pct")
    vgs = ngspice.printed(log, "v(dref)")
    vth, vdsat, gm = (ngspice.printed(log, probe) for probe in probes)
    print(f"{NAME} {corner['name']}: ratio error {figure:.3e} %, 0 by hand; reference VGS {vgs:.3f} V, "
          f"VTH {vth:.3f} V, VDSAT {vdsat:.3f} V, gm/ID {gm / pelgrom.MIRROR_BIAS[NAME]:.2f} /V")
    assert abs(figure) < 1e-3


def test_lifted_drain_against_output_conductance(tmp_path):
    # With the output drain 0.1 V above the reference drain, the outputs carry gds/ID x 0.1 V
    # more, which holds the bench's sign and its division by the ratio.
    probes = ["@n.xdut.xo1.nsg13_hv_nmos[gds]", "@n.xdut.xo1.nsg13_hv_nmos[ids]"]
    figures = []
    for lift in (0, 0.1):
        log = ngspice.run(deck(lift=lift, probes=probes), tmp_path / f"lift_{lift}")
        figures.append([ngspice.printed(log, probe) for probe in ["ratio_err_pct"] + probes])
    # the conductance ratio at both ends of the step, averaged
    hand = 100 * 0.1 * statistics.fmean(gds / ids for _, gds, ids in figures)
    measured = figures[1][0]
    print(f"{NAME} at tt, output drain 0.1 V up: ratio error {measured:.4f} %, {hand:.4f} % from gds/ID")
    assert hand > 0
    assert measured == pytest.approx(hand, rel=0.05)


def test_hand_error_matches_mismatch_runs(tmp_path):
    error = pelgrom.mirror_reference(NAME, tmp_path / "unit")[0]
    figures = []
    for seed in SEEDS:
        log = ngspice.run(deck(seed=seed), tmp_path / f"sample_{seed}")
        figures.append(ngspice.printed(log, "ratio_err_pct"))

    assert len(set(figures)) == SAMPLES, "samples repeat, so mismatch is not acting"
    measured = 3 * statistics.stdev(figures)
    hand = 3 * error.sigma * 100
    print(f"{NAME}: 3 sigma of {SAMPLES} samples {measured:.3f} %, hand {hand:.3f} %, mean {statistics.fmean(figures):.3f} %")
    assert abs(measured / hand - 1) <= TOLERANCE, f"{NAME}: {measured:.3f} % measured against {hand:.3f} % by hand"

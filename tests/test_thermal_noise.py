"""Both forms of the thermal noise model against .noise on single devices, in weak, moderate and strong inversion."""

import pytest

from jamlay import gatenoise, ngspice

CORNERS = ngspice.corners()

# Points that miss their limit, with the figure of the run that found them. Each is also a
# jamlay:misses row of signoff/pending.
MISSES = {}

POINTS = [(corner, device, length, ic) for corner in CORNERS for device in gatenoise.DEVICES
          for length in gatenoise.LENGTHS for ic in gatenoise.INVERSION]


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    found = {}
    for corner in CORNERS.values():
        for row in gatenoise.compare_thermal(corner, tmp_path_factory.mktemp(corner.name)):
            found[(corner.name, row.device, row.length, row.target)] = row
    return found


def case(corner, device, length, ic, form):
    name = f"{corner}_{device}_l{length:g}_ic{ic:g}_{form}"
    marks = [pytest.mark.xfail(strict=True, reason=MISSES[name])] if name in MISSES else []
    return pytest.param(corner, device, length, ic, form, marks=marks, id=name)


@pytest.mark.parametrize("corner, device, length, ic, form", [case(*point, form) for point in POINTS for form in ("gm", "ic")])
def test_the_hand_model_meets_noise_analysis(rows, corner, device, length, ic, form):
    row = rows[(corner, device, length, ic)]
    print(f"{corner} {row.name()} {form}: IC {row.ic:.3g}, {row.current * 1e6:.3g} uA, "
          f"simulated {row.simulated ** 0.5 * 1e9:.3f} nV/rtHz, error {row.error(form) * 100:+.1f} %")
    assert abs(row.error(form)) <= gatenoise.LIMITS[form]


def test_every_point_lands_near_its_inversion_coefficient(rows):
    for key, row in rows.items():
        assert row.ic == pytest.approx(row.target, rel=0.01), key


def test_the_limits_catch_a_point_just_past_them():
    row = gatenoise.Comparison("sg13_hv_nmos", 1.0, 1.0, 1.0, 1e-6, 1.3, 1.0, 1.101, 0.79)
    assert row.error("gm") > gatenoise.LIMITS["gm"] and abs(row.error("ic")) > gatenoise.LIMITS["ic"]
    row = gatenoise.Comparison("sg13_hv_nmos", 1.0, 1.0, 1.0, 1e-6, 1.3, 1.0, 0.901, 1.199)
    assert abs(row.error("gm")) < gatenoise.LIMITS["gm"] and row.error("ic") < gatenoise.LIMITS["ic"]

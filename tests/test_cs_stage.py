"""The common-source stage's integrated output noise against kT/C (1 + nΓ gm R), and the integral's own checks."""

import math

import numpy as np
import pytest

from jamlay import capacitance, cs_stage, ngspice, noise, resistance

CORNERS = ("tt", "slow", "fast")
TOLERANCE = 0.10
FLICKER_SHARE = 0.02

# Corners that miss the closed form, with the figure of the run that found them. Each is also
# a jamlay:misses row of signoff/pending.
MISSES = {}


@pytest.fixture(scope="module")
def stages(tmp_path_factory):
    return cs_stage.run(CORNERS, tmp_path_factory.mktemp("cs_stage"))


# Against the closed form

def corner_case(corner):
    marks = [pytest.mark.xfail(strict=True, reason=MISSES[corner])] if corner in MISSES else []
    return pytest.param(corner, marks=marks, id=corner)


@pytest.mark.parametrize("corner", [corner_case(corner) for corner in CORNERS])
def test_integral_matches_the_closed_form(stages, corner):
    stage, _ = stages[corner]
    n, ic, gamma_factor = cs_stage.hand_model(stage)
    assert stage.integral == pytest.approx(stage.closed_form(n, gamma_factor), rel=TOLERANCE)


def test_the_closed_form_tells_weak_from_strong_inversion(stages):
    # The transistor's share is about 70%, so Γ = 2/3 instead of about 1/2 moves it by about 20%.
    stage, _ = stages["tt"]
    n, ic, gamma_factor = cs_stage.hand_model(stage)
    assert ic < 1 and gamma_factor < 0.55
    assert stage.integral != pytest.approx(stage.closed_form(n, 2 / 3), rel=TOLERANCE)
    assert stage.integral != pytest.approx(stage.closed_form(2 * n, gamma_factor), rel=TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_flicker_adds_less_than_two_percent(stages, corner):
    stage, _ = stages[corner]
    assert 0 < stage.flicker_share < FLICKER_SHARE
    assert 0.8 < stage.flicker.slope < 1.2


@pytest.mark.parametrize("corner", CORNERS)
def test_the_transistor_off_leaves_kt_over_c(stages, corner):
    _, off = stages[corner]
    assert off.gm < 1e-9
    assert off.integral == pytest.approx(off.resistor_alone(), rel=0.02)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_transistor_is_saturated(stages, corner):
    stage, _ = stages[corner]
    assert stage.vds - stage.vdss > 0.5


# Each figure against a second one

def test_our_integral_matches_ngspice_total(stages):
    stage, off = stages["tt"]
    assert stage.integral == pytest.approx(stage.ngspice_integral, rel=5e-3)
    assert off.integral == pytest.approx(off.ngspice_integral, rel=5e-3)


def test_load_against_the_kit(stages):
    corner = ngspice.corners()["tt"]
    stage, off = stages["tt"]
    sizes = cs_stage.SIZES
    rppd = resistance.read_rppd().segment(sizes["rppd_width"], sizes["rppd_length"], corner.res, corner.temp)
    assert off.load.resistance == pytest.approx(rppd, rel=1e-3)
    assert stage.load.resistance == pytest.approx(1 / (1 / rppd + stage.gds), rel=1e-3)

    # the impact-ionisation current to the bulk, about 1.5% at 3.2 V, also flows in the rppd
    assert stage.current == pytest.approx((corner.vdd - stage.vds) / rppd, rel=0.03)

    # the rppd's own capacitance, a few fF, is the rest
    cmim = capacitance.unit(capacitance.read_model(), corner.cap, sizes["cmim_side"], sizes["cmim_side"], corner.temp)
    assert cmim + stage.drain_capacitance < stage.load.capacitance
    assert stage.load.capacitance == pytest.approx(cmim + stage.drain_capacitance, rel=0.03)


def test_the_white_level_integrates_to_the_closed_form(stages):
    stage, _ = stages["tt"]
    n, ic, gamma_factor = cs_stage.hand_model(stage)
    load = stage.load
    through_pole = stage.white_closed_form(n, gamma_factor) * load.pole * math.pi / 2
    assert through_pole * cs_stage.band(load.pole, stage.low, stage.high) == pytest.approx(
        stage.closed_form(n, gamma_factor), rel=1e-9)


def test_gain_is_gm_times_r(stages):
    stage, _ = stages["tt"]
    assert stage.gain == pytest.approx(stage.gm * stage.load.resistance, rel=1e-2)


# Synthetic spectra

RESISTANCE = 20e3
CAPACITANCE = 0.4e-12
POLE = 1 / (2 * math.pi * RESISTANCE * CAPACITANCE)
TEMP = 300.0
WHITE = 4 * noise.BOLTZMANN * TEMP * RESISTANCE * 3


def grid(low=cs_stage.LOW, high=cs_stage.HIGH):
    count = round(math.log10(high / low) * cs_stage.PER_DECADE) + 1
    return np.geomspace(low, high, count)


def one_pole(frequency, flicker=0.0):
    """PSD of a white level and a 1/f part, each through the pole; flicker is the 1/f level at 1 Hz."""
    return (WHITE + flicker / frequency) / (1 + (frequency / POLE) ** 2)


def impedance(frequency):
    z = RESISTANCE / (1 + 1j * frequency / POLE)
    return z.real, z.imag


def result(frequency, psd, **changes):
    z_real, z_imag = impedance(frequency)
    vectors = {"scale": list(frequency), "psd": list(psd), "z_real": list(z_real), "z_imag": list(z_imag),
               "gain": [3.0] * len(frequency), "ac_frequency": list(frequency)}
    vectors.update(changes)
    scalars = {"gm": 1.5e-4, "gds": 1e-6, "current": 6e-6, "vds": 3.0, "vdss": 0.1, "drain_capacitance": 5e-14,
               "ngspice_total": 1e-4}
    return ngspice.Result("tt", 0, {}, scalars, vectors)


def test_trapezoid_meets_the_one_pole_integral():
    frequency = grid()
    exact = WHITE * POLE * (math.atan(frequency[-1] / POLE) - math.atan(frequency[0] / POLE))
    assert cs_stage.integrate(frequency, one_pole(frequency)) == pytest.approx(exact, rel=1e-3)
    assert cs_stage.band(POLE, frequency[0], frequency[-1]) * WHITE * POLE * math.pi / 2 == pytest.approx(exact, rel=1e-12)


def test_load_is_read_back():
    frequency = grid()
    load = cs_stage.load(frequency, *impedance(frequency))
    assert load.resistance == pytest.approx(RESISTANCE, rel=1e-9)
    assert load.pole == pytest.approx(POLE, rel=1e-3)
    assert load.capacitance == pytest.approx(CAPACITANCE, rel=1e-3)


def test_flicker_fit_meets_the_hand_integral():
    frequency = grid()
    level = WHITE * 2e4
    psd = one_pole(frequency, level)
    low, high = frequency[0], frequency[-1]

    def antiderivative(f):
        return math.log(f) - 0.5 * math.log(1 + (f / POLE) ** 2)

    hand = level * (antiderivative(high) - antiderivative(low)) / cs_stage.integrate(frequency, psd)
    fit = cs_stage.flicker(frequency, psd, POLE)
    assert fit.integral / cs_stage.integrate(frequency, psd) == pytest.approx(hand, rel=0.02)
    assert fit.slope == pytest.approx(1, abs=0.01)
    assert 0.005 < hand < 0.05


def test_a_white_spectrum_has_no_flicker():
    frequency = grid()
    psd = one_pole(frequency)
    assert cs_stage.flicker(frequency, psd, POLE).integral < 1e-6 * cs_stage.integrate(frequency, psd)


def test_a_synthetic_point_is_read_in_full():
    frequency = grid()
    stage = cs_stage.read(result(frequency, one_pole(frequency)), 27)
    assert stage.load.resistance == pytest.approx(RESISTANCE, rel=1e-9)
    assert stage.gain == 3.0 and stage.low == frequency[0] and stage.high == frequency[-1]


# Limits of the band

@pytest.mark.parametrize("high, message", [(0.5, "does not fall through"), (10, "times above"), (99, "times above"),
                                           (101, None)])
def test_a_spectrum_must_reach_far_above_the_pole(high, message):
    frequency = np.geomspace(POLE / 2000, POLE * high, 400)
    if message:
        with pytest.raises(cs_stage.StageError, match=message):
            cs_stage.load(frequency, *impedance(frequency))
    else:
        cs_stage.load(frequency, *impedance(frequency))


@pytest.mark.parametrize("low, fails", [(999, True), (1001, False)])
def test_a_spectrum_must_start_far_below_the_pole(low, fails):
    frequency = np.geomspace(POLE / low, POLE * 200, 400)
    if fails:
        with pytest.raises(cs_stage.StageError, match="times below"):
            cs_stage.load(frequency, *impedance(frequency))
    else:
        cs_stage.load(frequency, *impedance(frequency))


def test_a_spectrum_that_stops_below_the_pole_fails_on_read():
    frequency = grid(high=POLE / 2)
    with pytest.raises(cs_stage.StageError, match="does not fall through"):
        cs_stage.read(result(frequency, one_pole(frequency)), 27)


@pytest.mark.parametrize("wobble, fails", [(0.06, True), (0.04, False)])
def test_a_low_end_that_is_no_power_law_fails(wobble, fails):
    frequency = grid()
    psd = one_pole(frequency, WHITE * 2e4) * np.exp(wobble * (-1.0) ** np.arange(len(frequency)))
    if fails:
        with pytest.raises(cs_stage.StageError, match="not a white level"):
            cs_stage.flicker(frequency, psd, POLE)
    else:
        cs_stage.flicker(frequency, psd, POLE)


# Garbled and missing spectra

def garbled(frequency):
    psd = one_pole(frequency)
    nan = psd.copy()
    nan[40] = math.nan
    negative = psd.copy()
    negative[40] = -psd[40]
    return {
        "not a number": (frequency, nan),
        "negative": (frequency, negative),
        "zero": (frequency, psd * 0),
        "falling frequency": (frequency[::-1], psd),
        "short column": (frequency, psd[:-1]),
        "empty": ([], []),
        "one point": (frequency[:1], psd[:1]),
    }


@pytest.mark.parametrize("case", list(garbled(grid())))
def test_a_garbled_spectrum_fails(case):
    frequency, psd = garbled(grid())[case]
    with pytest.raises(cs_stage.StageError):
        cs_stage.integrate(frequency, psd)
    with pytest.raises(cs_stage.StageError):
        cs_stage.flicker(frequency, psd, POLE)


@pytest.mark.parametrize("name", ["psd", "z_real", "gain", "ac_frequency"])
def test_a_missing_vector_fails_on_read(name):
    frequency = grid()
    point = result(frequency, one_pole(frequency))
    del point.vectors[name]
    with pytest.raises(cs_stage.StageError, match=name):
        cs_stage.read(point, 27)


def test_a_garbled_vector_fails_on_read():
    frequency = grid()
    psd = one_pole(frequency)
    psd[3] = math.inf
    with pytest.raises(cs_stage.StageError, match="finite"):
        cs_stage.read(result(frequency, psd), 27)
    with pytest.raises(cs_stage.StageError, match="different frequencies"):
        cs_stage.read(result(frequency, one_pole(frequency), ac_frequency=list(frequency * 1.001)), 27)


def test_a_garbled_table_fails_before_it_is_read(tmp_path):
    path = tmp_path / "point_0.dat"
    path.write_text(" frequency psd z_real\n 1000 1e-15 2e4\n 1100 garbled 2e4\n")
    with pytest.raises(ngspice.NgspiceError, match="line 3"):
        ngspice._table(path, ["psd", "z_real"])
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice._table(tmp_path / "none.dat", ["psd", "z_real"])

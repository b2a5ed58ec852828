"""The flicker fit: known values from synthetic spectra, the committed table against ngspice, and the held-out point."""

import dataclasses
import math

import numpy
import pytest

from jamlay import devices, flicker, gatenoise, ngspice

TT = ngspice.corners()["tt"]
FREQUENCY = tuple(float(value) for value in numpy.logspace(0, 6, 61))
SIZES = ((10.0, 0.5), (40.0, 0.5), (4.0, 1.0), (20.0, 2.0), (10.0, 5.0))
VEFFS = {0.3: -0.06, 1.0: 0.0, 3.0: 0.08, 10.0: 0.21, 30.0: 0.42}  # IC to VEFF in V
WHITE = 1e-16  # V^2/Hz
CHECKED = (20.0, 2.0, 3.0)  # fit point re-simulated against the table


def synthetic(kf0, vkf, af, device="sg13_hv_pmos", sizes=SIZES, inversions=tuple(VEFFS), white=WHITE):
    truth = flicker.FlickerModel(device, kf0, vkf, af)
    samples = []
    for width, length in sizes:
        for inversion in inversions:
            veff = VEFFS[inversion]
            svg = tuple(truth.svg(f, veff, width, length) + white for f in FREQUENCY)
            samples.append(flicker.Sample(device, width, length, 0.7 + veff, 0.7, inversion, 1e-6,
                                          FREQUENCY, svg, white))
    return samples


# The model

def test_svg_by_hand():
    model = flicker.FlickerModel("sg13_hv_pmos", 1e-9, 0.5, 1.0)
    # 1e-9 (1 + 0.25/0.5)^2 / (10 um * 2 um * 100 Hz)
    assert model.svg(100.0, 0.25, 10.0, 2.0) == pytest.approx(1.125e-12, rel=1e-12)
    assert model.density(100.0, 0.25, 10.0, 2.0) == pytest.approx(math.sqrt(1.125e-12), rel=1e-12)


def test_kf_is_held_at_kf0_below_threshold():
    model = flicker.FlickerModel("sg13_hv_pmos", 1e-9, 0.5, 1.1)
    assert model.kf(-0.1) == model.kf(0.0) == 1e-9
    assert model.kf(0.1) == pytest.approx(1e-9 * 1.2 ** 2)
    assert model.kf(0.2) > model.kf(0.1) > model.kf(-0.2)


def test_a_flat_model_has_no_bias_dependence():
    model = flicker.FlickerModel("sg13_hv_nmos", 4e-10, math.inf, 1.0)
    assert model.kf(0.5) == model.kf(0.0) == 4e-10


@pytest.mark.parametrize("call", [
    lambda model: model.svg(0.0, 0.1, 10, 1),
    lambda model: model.svg(10.0, 0.1, -10, 1),
    lambda model: model.svg(10.0, math.nan, 10, 1),
    lambda model: model.svg(10.0, 0.1, 10, math.inf),
    lambda model: model.kf("0.1"),
])
def test_the_model_refuses_a_figure_outside_its_range(call):
    with pytest.raises(flicker.FlickerError):
        call(flicker.FlickerModel("sg13_hv_nmos", 4e-10, 3.0, 1.0))


# The fit on synthetic spectra

@pytest.mark.parametrize("kf0, vkf, af", [(4e-10, 3.0, 1.0), (6e-10, 0.5, 1.15), (2e-11, 0.2, 0.85)])
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_the_fit_recovers_known_values(kf0, vkf, af, order):
    samples = synthetic(kf0, vkf, af)
    if order == "reversed":
        samples = samples[::-1]
    found = flicker.fit(samples)
    assert found.kf0 == pytest.approx(kf0, rel=1e-4)
    assert found.vkf == pytest.approx(vkf, rel=1e-3)
    assert found.af == pytest.approx(af, abs=1e-4)
    assert found.rms < 1e-5
    assert found.device == "sg13_hv_pmos"


def test_the_fit_finds_no_bias_dependence_in_a_flat_kf():
    found = flicker.fit(synthetic(4e-10, math.inf, 1.0))
    assert found.kf0 == pytest.approx(4e-10, rel=1e-4)
    assert found.vkf > 1e3


def test_the_fit_sees_through_a_white_level_inside_the_band():
    # 1e-15 V^2/Hz is a fifth of the flicker part of 10/5 um at 1 kHz
    found = flicker.fit(synthetic(6e-10, 0.5, 1.15, white=1e-15))
    assert found.kf0 == pytest.approx(6e-10, rel=1e-4)
    assert found.vkf == pytest.approx(0.5, rel=1e-3)


def test_measured_kf_of_one_sample():
    sample = synthetic(6e-10, 0.5, 1.15)[3]  # 10/0.5 um at VEFF = 0.21 V
    assert flicker.measured_kf(sample, 1.15) == pytest.approx(6e-10 * (1 + 0.21 / 0.5) ** 2, rel=1e-9)


@pytest.mark.parametrize("sizes, inversions, match", [
    (SIZES, (1.0, 10.0), "biases"),
    (SIZES[:2], tuple(VEFFS), "sizes"),
    (((4.0, 1.0), (10.0, 1.0), (40.0, 1.0)), tuple(VEFFS), "lengths"),
    (((10.0, 0.5), (10.0, 2.0), (10.0, 5.0)), tuple(VEFFS), "widths"),
])
def test_a_fit_with_too_little_spread_is_refused(sizes, inversions, match):
    with pytest.raises(flicker.FlickerError, match=match):
        flicker.fit(synthetic(6e-10, 0.5, 1.15, sizes=sizes, inversions=inversions))


def test_the_least_spread_that_fits():
    found = flicker.fit(synthetic(6e-10, 0.5, 1.15, sizes=((10.0, 0.5), (40.0, 0.5), (4.0, 1.0)),
                                  inversions=(1.0, 3.0, 30.0)))
    assert found.vkf == pytest.approx(0.5, rel=1e-3)


def test_mixed_devices_and_no_samples_are_refused():
    samples = synthetic(6e-10, 0.5, 1.15)
    samples[0] = dataclasses.replace(samples[0], device="sg13_hv_nmos")
    with pytest.raises(flicker.FlickerError, match="mixed"):
        flicker.fit(samples)
    with pytest.raises(flicker.FlickerError, match="no sample"):
        flicker.fit([])


@pytest.mark.parametrize("change", ["nan", "negative", "falling", "short", "device", "band", "white"])
def test_a_garbled_sample_is_refused(change):
    samples = synthetic(6e-10, 0.5, 1.15)
    sample = samples[7]
    svg, frequency = list(sample.svg), list(sample.frequency)
    if change == "nan":
        svg[5] = math.nan
    elif change == "negative":
        svg[5] = -svg[5]
    elif change == "falling":
        frequency[5], frequency[6] = frequency[6], frequency[5]
    elif change == "short":
        svg = svg[:-1]
    samples[7] = dataclasses.replace(sample, svg=tuple(svg), frequency=tuple(frequency))
    if change == "device":
        samples = [dataclasses.replace(each, device="nokit_pmos") for each in samples]
    if change == "white":
        samples[7] = dataclasses.replace(sample, white=math.nan)
    band = (1e3, 3e4) if change == "band" else flicker.BAND
    with pytest.raises(flicker.FlickerError):
        flicker.fit(samples, band)


@pytest.mark.parametrize("top, fits", [(100.0, True), (90.0, False)])
def test_the_band_must_span_two_decades(top, fits):
    samples = synthetic(6e-10, 0.5, 1.15)
    if fits:
        assert flicker.fit(samples, (1.0, top)).vkf == pytest.approx(0.5, rel=1e-3)
    else:
        with pytest.raises(flicker.FlickerError, match="too few"):
            flicker.fit(samples, (1.0, top))


@pytest.mark.parametrize("share, fits", [(0.89, True), (0.91, False)])
def test_the_white_level_may_reach_nine_tenths_of_the_psd(share, fits):
    samples = synthetic(6e-10, 0.5, 1.15)
    samples[7] = dataclasses.replace(samples[7], white=share * samples[7].svg[FREQUENCY.index(1e3)])
    if fits:
        flicker.fit(samples)
    else:
        with pytest.raises(flicker.FlickerError, match="white level"):
            flicker.fit(samples)


# The table

def test_the_table_round_trips(tmp_path):
    models = [flicker.FlickerModel("sg13_hv_nmos", 4e-10, math.inf, 1.0, 0.05),
              flicker.FlickerModel("sg13_hv_pmos", 6e-10, 0.5, 1.15, 0.1)]
    sample = synthetic(6e-10, 0.5, 1.15)[3]
    points = [flicker.Point.of("fit", sample, models[1])]
    path = tmp_path / "flicker.csv"
    flicker.write_table(path, models, points)
    read_models, read_points = flicker.read_table(path)
    assert read_models["sg13_hv_nmos"].vkf == math.inf
    assert read_models["sg13_hv_pmos"].af == pytest.approx(1.15)
    assert read_points[0].residual == pytest.approx(0, abs=1e-6)
    assert read_points[0].veff == pytest.approx(0.21)


@pytest.mark.parametrize("change", ["missing", "empty", "first line", "column", "number", "kind", "model", "twice", "short row"])
def test_a_missing_or_garbled_table_is_refused(tmp_path, change):
    lines = flicker.TABLE.read_text().splitlines()
    path = tmp_path / "flicker.csv"
    if change == "empty":
        lines = []
    elif change == "first line":
        lines = lines[1:]
    elif change == "column":
        lines[1] = lines[1].replace("kf_model", "kf_fit")
    elif change == "number":
        lines[5] = lines[5].replace(",0.", ",O.", 1)
    elif change == "kind":
        lines[5] = lines[5].replace("fit,", "fitted,", 1)
    elif change == "model":
        lines = [line for line in lines if not line.startswith("model,sg13_hv_pmos")]
    elif change == "twice":
        lines.insert(3, lines[2])
    elif change == "short row":
        lines[5] = lines[5].rsplit(",", 1)[0]
    if change != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(flicker.FlickerError):
        flicker.read_table(path)


def test_the_committed_table_holds_the_whole_grid():
    models, points = flicker.read_table()
    assert set(models) == set(flicker.DEVICES)
    for device in flicker.DEVICES:
        used = {(point.width, point.length, point.inversion) for point in points if point.device == device and point.kind == "fit"}
        held = [(point.width, point.length, point.inversion) for point in points if point.device == device and point.kind == "held_out"]
        assert used == {(width, length, inversion) for width, length in flicker.SIZES for inversion in flicker.INVERSIONS}
        assert held == [flicker.HELD_OUT] and flicker.HELD_OUT not in used
        assert flicker.HELD_OUT[:2] not in flicker.SIZES and flicker.HELD_OUT[2] not in flicker.INVERSIONS


def test_the_table_takes_its_thresholds_from_the_device_table():
    _, points = flicker.read_table()
    for point in points:
        assert point.vt == pytest.approx(devices.lookup(point.device, "tt", point.length).vt, abs=1e-5), point
        assert point.veff == pytest.approx(point.vgs - point.vt, abs=1e-5)


# Against ngspice

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The held-out point and one fit point of each device, re-simulated at the table's VGS."""
    models, points = flicker.read_table()
    chosen = [point for point in points if point.kind == "held_out"
              or (point.width, point.length, point.inversion) == CHECKED]
    spectra = gatenoise.measure([gatenoise.Bias(point.device, point.width, point.length, point.vgs) for point in chosen],
                                TT, tmp_path_factory.mktemp("flicker"))
    return models, {(point.device, point.kind): (point, spectrum) for point, spectrum in zip(chosen, spectra)}


@pytest.mark.parametrize("device", flicker.DEVICES)
def test_a_resimulated_point_matches_the_table(simulated, device):
    models, found = simulated
    point, spectrum = found[(device, "fit")]
    sample = flicker.Sample.of(spectrum, point.vt, point.inversion)
    assert spectrum.current == pytest.approx(point.current, rel=5e-3)
    assert flicker.measured_kf(sample, models[device].af) == pytest.approx(point.kf, rel=0.01)
    # AF against the slope of a fit over the whole spectrum, white part included
    assert spectrum.split().slope == pytest.approx(models[device].af, abs=0.005)


@pytest.mark.parametrize("device", flicker.DEVICES)
def test_the_held_out_point_sits_at_its_inversion(simulated, device):
    _, found = simulated
    point, spectrum = found[(device, "held_out")]
    width, length, inversion = flicker.HELD_OUT
    expected = devices.lookup(device, "tt", length).current(inversion, width, length)
    assert spectrum.current == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("device", flicker.DEVICES)
def test_the_model_predicts_the_held_out_point(simulated, device):
    # The gate: the fitted model against .noise at a size and a bias left out of the fit.
    models, found = simulated
    point, spectrum = found[(device, "held_out")]
    veff = flicker.effective_voltage(device, point.vgs, point.length)
    frequency, svg = numpy.asarray(spectrum.frequency), numpy.asarray(spectrum.svg)
    errors = []
    for f in (1.0, 10.0, 100.0):
        simulated_svg = float(numpy.interp(math.log(f), numpy.log(frequency), svg))
        errors.append(models[device].svg(f, veff, point.width, point.length) / simulated_svg - 1)
    assert max(abs(error) for error in errors) <= 0.25, errors


def test_kf_by_hand_at_one_kilohertz(simulated):
    # PMOS 20/2 um at IC = 3: K'F = (S_VG(1 kHz) - white) W L (1000 Hz)^AF, with W and L in um
    models, found = simulated
    point, spectrum = found[("sg13_hv_pmos", "fit")]
    index = list(spectrum.frequency).index(pytest.approx(1e3, rel=1e-9))
    flicker_part = spectrum.svg[index] - spectrum.split().white
    af = models["sg13_hv_pmos"].af
    assert 1.1 < af < 1.2
    by_hand = flicker_part * 20.0 * 2.0 * 1e3 ** af
    assert by_hand == pytest.approx(point.kf, rel=0.02)
    # a slope of 1 or the area in m^2 would miss it by far more
    assert abs(flicker_part * 40.0 * 1e3 / point.kf - 1) > 0.5
    assert flicker_part * 40e-12 * 1e3 ** af < 1e-6 * point.kf

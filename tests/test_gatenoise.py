"""Single-device .noise and the split of its spectrum into white and flicker parts."""

import math

import numpy
import pytest

from jamlay import gatenoise, ngspice, noise

TT = ngspice.corners()["tt"]
FREQUENCY = numpy.logspace(0, 8, 81)


def synthetic(white=1e-16, flicker=1e-10, slope=1.0):
    return FREQUENCY, flicker / FREQUENCY ** slope + white


# Split

@pytest.mark.parametrize("white, flicker, slope", [(1e-16, 1e-10, 1.0), (3e-17, 4e-10, 1.15), (1e-15, 1e-12, 0.9)])
def test_split_recovers_a_known_spectrum(white, flicker, slope):
    found = gatenoise.split(*synthetic(white, flicker, slope), 1, 1e8)
    assert found.white == pytest.approx(white, rel=1e-4)
    assert found.flicker == pytest.approx(flicker, rel=1e-3)
    assert found.slope == pytest.approx(slope, abs=1e-4)
    assert found.corner() == pytest.approx((flicker / white) ** (1 / slope), rel=1e-3)
    assert found.residual < 1e-6


def test_split_keeps_to_its_band():
    frequency, svg = synthetic()
    svg = svg.copy()
    svg[frequency > 2e7] *= 0.5
    assert gatenoise.split(frequency, svg, 1, 1e7).white == pytest.approx(1e-16, rel=1e-4)
    assert gatenoise.split(frequency, svg, 1, 1e8).white < 0.9e-16


@pytest.mark.parametrize("change", ["nan", "negative", "zero", "falling", "short"])
def test_split_refuses_a_garbled_spectrum(change):
    frequency, svg = synthetic()
    frequency, svg = frequency.copy(), svg.copy()
    if change == "nan":
        svg[10] = math.nan
    elif change == "negative":
        svg[10] = -svg[10]
    elif change == "zero":
        svg[10] = 0
    elif change == "falling":
        frequency[10], frequency[11] = frequency[11], frequency[10]
    else:
        svg = svg[:-1]
    with pytest.raises(gatenoise.GateNoiseError):
        gatenoise.split(frequency, svg, 1, 1e8)


def test_split_refuses_a_band_too_narrow():
    with pytest.raises(gatenoise.GateNoiseError, match="too few"):
        gatenoise.split(*synthetic(), 1e3, 5e4)


def test_a_bias_outside_its_range_is_refused():
    with pytest.raises(gatenoise.GateNoiseError):
        gatenoise.Bias("nokit_nmos", 10, 1, 0.8)
    with pytest.raises(gatenoise.GateNoiseError):
        gatenoise.Bias("sg13_hv_nmos", 10, -1, 0.8)
    with pytest.raises(gatenoise.GateNoiseError):
        gatenoise.Bias("sg13_hv_pmos", 10, 1, math.nan)


# Against ngspice

@pytest.fixture(scope="module")
def weak(tmp_path_factory):
    folder = tmp_path_factory.mktemp("weak")
    sizes, currents = [(10, 2.0), (10, 2.0)], [20e-9, 200e-9]
    spectra = []
    for device in gatenoise.DEVICES:
        voltages = gatenoise.gate_voltages(device, sizes, currents, TT, folder)
        spectra += gatenoise.measure([gatenoise.Bias(device, w, l, v) for (w, l), v in zip(sizes, voltages)], TT, folder)
    return spectra


def test_the_bias_sets_the_asked_current(weak):
    assert [spectrum.current for spectrum in weak] == pytest.approx([20e-9, 200e-9] * 2, rel=2e-3)


def test_weak_inversion_white_noise_is_shot_noise(weak):
    # Deep in weak inversion the channel's noise is 2qI_D, so S_VG = 2qI_D / gm^2 by hand.
    temp = noise.kelvin(TT.temp)
    for spectrum in weak[::2]:
        shot = 2 * noise.CHARGE * spectrum.current / spectrum.gm ** 2
        white = spectrum.split().white
        assert abs(white / shot - 1) < 0.05, spectrum.bias
        # and not 4kT/gm, which a swapped factor of n or of 2 would give
        assert abs(white / (4 * noise.BOLTZMANN * temp / spectrum.gm) - 1) > 0.2


def test_the_white_term_falls_as_the_current_rises(weak):
    for low, high in (weak[0:2], weak[2:4]):
        assert high.split().white < low.split().white / 3


def test_gate_voltages_refuses_a_current_outside_the_sweep(tmp_path):
    with pytest.raises(gatenoise.GateNoiseError, match="outside the sweep"):
        gatenoise.gate_voltages("sg13_hv_nmos", [(1, 1)], [1.0], TT, tmp_path)

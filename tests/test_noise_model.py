"""The gate-referred thermal noise model: the textbook's constants and the limits of each form."""

import math

import pytest

from jamlay import noise


# Constants of Table 3.30, recomputed from k and q

def test_the_gm_constant_is_the_printed_one():
    assert noise.convenient_gm_density() * 1e9 == pytest.approx(4.07, rel=1e-3)


def test_the_current_constant_is_the_printed_one():
    assert noise.convenient_ic_density() * 1e9 == pytest.approx(2.069, rel=1e-3)


def test_the_constants_would_catch_a_wrong_temperature_or_a_factor_of_two():
    assert noise.convenient_gm_density(temp=300.15 + 3) * 1e9 != pytest.approx(4.07, rel=1e-3)
    assert noise.convenient_gm_density(gm=0.5e-3) * 1e9 != pytest.approx(4.07, rel=1e-3)
    assert noise.convenient_ic_density(current=50e-6) * 1e9 != pytest.approx(2.069, rel=1e-3)


def test_thermal_voltage_at_300_k():
    assert noise.thermal_voltage(300) == pytest.approx(25.852e-3, rel=1e-4)


# Γ and the two forms

def test_gamma_runs_from_one_half_to_two_thirds():
    assert noise.gamma(1e-6) == pytest.approx(0.5, rel=1e-5)
    assert noise.gamma(1e8) == pytest.approx(2 / 3, rel=1e-3)
    values = [noise.gamma(ic) for ic in (0.01, 0.1, 1, 10, 100)]
    assert values == sorted(values) and len(set(values)) == len(values)


def test_gamma_at_ic_of_one_by_hand():
    # q = (sqrt(5) - 1)/2 = 0.618, so Γ = (0.5 + 0.412)/1.618
    assert noise.gamma(1.0) == pytest.approx(0.5637, abs=1e-4)


def test_the_ic_form_meets_the_table_in_weak_inversion():
    n, temp, current = 1.3, 300.0, 1e-6
    weak = 4 * noise.BOLTZMANN * temp * 0.5 * n ** 2 * noise.thermal_voltage(temp) / current
    assert noise.svg_from_ic(1e-5, current, n, temp) == pytest.approx(weak, rel=1e-3)


def test_the_ic_form_meets_the_table_in_strong_inversion():
    n, temp, current, ic = 1.3, 300.0, 1e-3, 1e6
    strong = 4 * noise.BOLTZMANN * temp * (2 / 3) * n ** 2 * noise.thermal_voltage(temp) * math.sqrt(ic) / current
    assert noise.svg_from_ic(ic, current, n, temp) == pytest.approx(strong, rel=1e-2)


def test_the_ic_form_meets_the_table_with_full_velocity_saturation():
    n, temp, current, ic = 1.3, 300.0, 1e-3, 1e5
    length, critical_field = 0.5e-6, 4e6
    ut = noise.thermal_voltage(temp)
    ic_crit = (length * critical_field / (4 * n * ut)) ** 2
    saturated = 4 * noise.BOLTZMANN * temp * (8 / 3) * n ** 3 * ut * (ut / (length * critical_field)) * ic / current
    assert noise.svg_from_ic(ic, current, n, temp, ic_crit) == pytest.approx(saturated, rel=2e-2)


def test_the_two_forms_agree_when_gm_follows_the_inversion_coefficient():
    n, temp, current, ic_crit = 1.25, 358.15, 40e-6, 30.0
    for ic in (0.1, 1, 10):
        gm = current * noise.gm_over_id(ic, n, temp, ic_crit)
        assert noise.svg_from_gm(gm, n, ic, temp) == pytest.approx(noise.svg_from_ic(ic, current, n, temp, ic_crit), rel=1e-12)


def test_velocity_saturation_only_raises_the_noise():
    plain = noise.svg_from_ic(10, 1e-4, 1.3, 300)
    assert noise.svg_from_ic(10, 1e-4, 1.3, 300, ic_crit=50) > plain
    assert noise.svg_from_ic(10, 1e-4, 1.3, 300, ic_crit=5) > noise.svg_from_ic(10, 1e-4, 1.3, 300, ic_crit=50)


def test_gm_form_by_hand():
    # 4kT/gm at 300 K and 1 mS is (4.07 nV)^2, times nΓ = 1.3 * 0.5637
    svg = noise.svg_from_gm(1e-3, 1.3, 1.0, 300.0)
    assert math.sqrt(svg) * 1e9 == pytest.approx(4.0704 * math.sqrt(1.3 * 0.56366), rel=1e-4)


@pytest.mark.parametrize("call", [
    lambda: noise.svg_from_gm(0.0, 1.3, 1.0, 300),
    lambda: noise.svg_from_gm(-1e-3, 1.3, 1.0, 300),
    lambda: noise.svg_from_gm(1e-3, 1.3, float("nan"), 300),
    lambda: noise.svg_from_ic(1.0, -1e-6, 1.3, 300),
    lambda: noise.svg_from_ic(1.0, 1e-6, 1.3, 300, ic_crit=0),
    lambda: noise.svg_from_ic("1", 1e-6, 1.3, 300),
    lambda: noise.gamma(-0.1),
    lambda: noise.gamma(math.inf),
    lambda: noise.svg_from_gm(math.inf, 1.3, 1.0, 300),
    lambda: noise.cs_stage_output_noise(0, 1e4, 1e-3, 1.3, 0.6, 300),
])
def test_figures_outside_the_model_are_refused(call):
    with pytest.raises(noise.NoiseModelError):
        call()


def test_cs_stage_closed_form_by_hand():
    # kT/C at 300 K and 1 pF is 4.142e-9 V^2; nΓ gm R = 1.3 * 0.6 * 1 mS * 10 kOhm = 7.8
    total = noise.cs_stage_output_noise(1e-12, 1e4, 1e-3, 1.3, 0.6, 300.0)
    assert total == pytest.approx(4.1419e-9 * 8.8, rel=1e-4)

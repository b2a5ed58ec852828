"""The loop and ac benches on a stand-in tia of ideal elements, against the stand-in's closed form."""

import cmath
import math
from pathlib import Path

import pytest

from jamlay import ngspice
from jamlay.tia import returnratio

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "tia_standin.spice"

# stand-in values, and the photodiode and load capacitance of every bench
GM, R1, C1, RO, RF, CF = 10e-3, 100e3, 3e-12, 500.0, 10e3, 0.25e-12
CPD, CLOAD = 1e-12, 0.5e-12


def parallel(first, second):
    return first * second / (first + second)


def stage(s):
    return parallel(R1, 1 / (s * C1))


def feedback(s):
    return parallel(RF, 1 / (s * CF))


def loop_gain(frequency):
    """Return ratio of gamp: the current it would pull, over the current put in its place."""
    s = 2j * math.pi * frequency
    photodiode, load = 1 / (s * CPD), 1 / (s * CLOAD)
    below = parallel(load, feedback(s) + photodiode)
    divider = below / (RO + below) * photodiode / (feedback(s) + photodiode)
    return GM * stage(s) * divider


def transimpedance(frequency):
    """-v(out) for 1 A into in, from the node equations of in and out."""
    s = 2j * math.pi * frequency
    admittance = 1 / feedback(s)
    a11, a12 = s * CPD + admittance, -admittance
    a21, a22 = -admittance + GM * stage(s) / RO, 1 / RO + s * CLOAD + admittance
    return a21 / (a11 * a22 - a12 * a21)


def falling_through(function, level, low, high):
    """Bisection on log frequency for the one frequency where |function| falls through level."""
    assert abs(function(low)) > level > abs(function(high))
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(function(middle)) > level else (low, middle)
    return math.sqrt(low * high)


def bench_on_standin(name, folder):
    title, _, rest = (ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    deck = f"{title}\n.param vdd=3.3\n.include {STANDIN}\n{rest}"
    return ngspice.run(deck, folder)


@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin_loop")
    return folder, bench_on_standin("loop", folder)


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin_ac")
    return folder, bench_on_standin("ac", folder)


# The loop bench

def test_hand_return_ratio_is_a_plain_negative_feedback_loop():
    low = loop_gain(1e3)
    assert low.real == pytest.approx(GM * R1, rel=0.01) and abs(low.imag) < 0.1 * low.real
    crossover = falling_through(loop_gain, 1, 1e6, 1e10)
    assert 100e6 < crossover < 130e6


def test_phase_margin_and_crossover_match_the_hand_values(loop_run):
    _, log = loop_run
    crossover = falling_through(loop_gain, 1, 1e6, 1e10)
    margin = 180 + math.degrees(cmath.phase(loop_gain(crossover)))
    assert ngspice.printed(log, "crossover_mhz") == pytest.approx(crossover / 1e6, rel=0.01)
    assert ngspice.printed(log, "pm_deg") == pytest.approx(margin, abs=0.5)
    assert ngspice.printed(log, "t_real_100k") == pytest.approx(loop_gain(1e5).real, rel=0.01)


def test_loop_table_matches_the_hand_return_ratio(loop_run):
    folder, _ = loop_run
    frequencies, ratios = returnratio.read_table(folder / "loop.txt")
    for frequency, ratio in list(zip(frequencies, ratios))[::25]:
        assert abs(ratio / loop_gain(frequency) - 1) < 1e-3, frequency


# The ac bench

def test_transimpedance_and_bandwidth_match_the_closed_form(ac_run):
    _, log = ac_run
    level = abs(transimpedance(1e6))
    assert ngspice.printed(log, "zt_1meg_kohm") == pytest.approx(level / 1e3, rel=1e-3)
    bandwidth = falling_through(transimpedance, level / math.sqrt(2), 1e7, 1e10)
    assert ngspice.printed(log, "bw_mhz") == pytest.approx(bandwidth / 1e6, rel=0.01)


def test_recovered_return_ratio_tracks_the_hand_one(ac_run):
    """T = Zt/(Zf - Zt) leaves out what passes through Rf Cf with the amplifier dead, so it is
    close to the true T only where that is small against Zf T, near the crossover."""
    folder, _ = ac_run
    frequencies, values = returnratio.read_table(folder / "zt.txt")
    feedback_values = [feedback(2j * math.pi * frequency) for frequency in frequencies]
    recovered = returnratio.crossing(frequencies, returnratio.return_ratio(values, feedback_values), "stand-in")
    crossover = falling_through(loop_gain, 1, 1e6, 1e10)
    margin = 180 + math.degrees(cmath.phase(loop_gain(crossover)))
    assert recovered.frequency == pytest.approx(crossover, rel=0.01)
    assert recovered.margin == pytest.approx(margin, abs=1.5)

"""The return ratio recovered from the ac bench against the loop bench's Tian probe, and the reader's own checks."""

import cmath
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from jamlay import ngspice
from jamlay.tia import netlist, returnratio
from jamlay.tia.returnratio import Check, Crossing, ReturnRatioError

ROOT = Path(__file__).resolve().parent.parent
CORNER = ngspice.corners(returnratio.LIMITS)["tt"]
SWAPPED_PROBE = ROOT / "tests" / "faults" / "loop_probe_swapped.patch"


def copy_project(root):
    shutil.copytree(ROOT / "benches", root / "benches")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    # the benches' post runs the project's own Python
    (root / ".venv").symlink_to(ROOT / ".venv")
    assert netlist.main(["--out", str(root / "build" / "spice" / "tia.spice")]) == 0
    return root


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return copy_project(tmp_path_factory.mktemp("project"))


@pytest.fixture(scope="module")
def clean(project):
    work = project / "build" / "returnratio"
    spec = returnratio.simulate(project, work, cores=1)
    check = returnratio.cross_check(spec, CORNER, work, project / "build" / "spice" / "tia.spice")
    return spec, check


# The amplifier at tt

def test_recovered_crossover_and_margin_agree_with_the_probe(clean):
    _, check = clean
    assert check.recovered.frequency == pytest.approx(check.probe.frequency, rel=0.10)
    assert check.recovered.margin == pytest.approx(check.probe.margin, abs=3)
    assert check.problems() == []


def test_finder_reads_the_probe_table_as_the_loop_bench_does(clean):
    spec, check = clean
    frequencies, ratios = returnratio.read_table(returnratio.run_folder(spec, "loop") / "loop.txt")
    found = returnratio.crossing(frequencies, ratios, "loop.txt")
    assert found.frequency == pytest.approx(check.probe.frequency, rel=0.005)
    assert found.margin == pytest.approx(check.probe.margin, abs=0.2)


def test_feedback_network_against_the_kit_values(clean, project, tmp_path):
    spec, check = clean
    low, high = returnratio.feedback_impedance([1e4, 1e7], check.bias, CORNER, tmp_path,
                                              project / "build" / "spice" / "tia.spice")
    # Rf's squares at 260 Ohm each, and Cf's unit at 1.5 fF/um2 with 40 aF/um along its edge
    design = netlist.read()
    squares = design["rf"]["segments"] * design["rf"]["l"] / design["rf"]["w"]
    side = design["cf"]["side"]
    assert 1 / (1 / low).real == pytest.approx(squares * 260, rel=0.03)
    assert (1 / high).imag / (2 * math.pi * 1e7) == pytest.approx(1.5e-15 * side ** 2 + 40e-18 * 4 * side, rel=0.02)

    # Zt takes the sign of Zf at low frequency, a little below it for the finite loop gain
    frequencies, values = returnratio.read_table(returnratio.run_folder(spec, "ac") / "zt.txt")
    assert frequencies[0] == 1e4
    assert 0.95 < values[0].real / low.real < 1


def test_a_probe_with_its_sense_swapped_fails(tmp_path):
    root = copy_project(tmp_path / "project")
    done = subprocess.run(["patch", "-p1", "-i", str(SWAPPED_PROBE)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "vprobe out fb" in (root / "benches" / "loop.sp").read_text()

    # the probe's figures are read first, so the loop bench alone is run
    spec = returnratio.simulate(root, root / "build" / "returnratio", cores=1, benches=("loop",))
    with pytest.raises(ReturnRatioError, match=r"loop/tt/run\.log reports 'Error: measure +crossover"):
        returnratio.cross_check(spec, CORNER, tmp_path, root / "build" / "spice" / "tia.spice")


# Missing and garbled bench output, on a run folder written by hand

def closed_loop(frequency):
    """Zt of 10 kOhm and 0.25 pF around an integrator of 1 GHz."""
    loop = 1e9 / (1j * frequency)
    return 10e3 / (1 + 2j * math.pi * frequency * 10e3 * 0.25e-12) * loop / (1 + loop)


@pytest.fixture
def written(tmp_path):
    spec = tmp_path / "spec"
    for bench in ("ac", "loop", "bias"):
        (spec / bench / "tt").mkdir(parents=True)
    rows = [(frequency, closed_loop(frequency)) for frequency in grid(1e4, 1e10)]
    (spec / "ac/tt/zt.txt").write_text("".join(f" {f:.10e}  {z.real:.10e}  {f:.10e}  {z.imag:.10e} \n"
                                               for f, z in rows))
    (spec / "ac/tt/run.log").write_text("zt_1meg_kohm = 1.0e+01\nbw_mhz = 8.0e+01\npeaking_db = 0.0e+00\n")
    (spec / "loop/tt/run.log").write_text("pm_deg = 9.0e+01\ncrossover_mhz = 1.0e+03\nt_real_100k = 1.0e+04\n")
    (spec / "bias/tt/run.log").write_text("vin_bias = 1.2e+00\n")
    return spec


def spoil_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def drop_figure(path, name):
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(name)))


SPOILS = {
    "zt_missing": (lambda spec: (spec / "ac/tt/zt.txt").unlink(), r"zt\.txt can't be read"),
    "zt_garbled": (lambda spec: spoil_line(spec / "ac/tt/zt.txt", 100, lambda line: line.replace("e+0", "e+x", 1)),
                   r"zt\.txt, line 101: .* not a row of numbers"),
    "zt_short_row": (lambda spec: spoil_line(spec / "ac/tt/zt.txt", 7, lambda line: " ".join(line.split()[:2])),
                     r"zt\.txt, line 8: 2 values"),
    "zt_empty": (lambda spec: (spec / "ac/tt/zt.txt").write_text(""), r"zt\.txt holds 0 rows"),
    "zt_not_rising": (lambda spec: spoil_line(spec / "ac/tt/zt.txt", 50, lambda line: line.replace("e+05", "e+04")),
                      r"zt\.txt, line 51: frequency .* does not rise"),
    "loop_log_missing": (lambda spec: (spec / "loop/tt/run.log").unlink(), r"loop/tt/run\.log can't be read"),
    "loop_without_margin": (lambda spec: drop_figure(spec / "loop/tt/run.log", "pm_deg"),
                            r"pm_deg was printed 0 times in .*loop/tt/run\.log"),
    "loop_margin_twice": (lambda spec: (spec / "loop/tt/run.log").write_text(
        (spec / "loop/tt/run.log").read_text() + "pm_deg = 4.0e+01\n"), r"pm_deg was printed 2 times"),
    "bias_missing": (lambda spec: shutil.rmtree(spec / "bias"), r"bias holds 0 run folders"),
    "bias_twice": (lambda spec: shutil.copytree(spec / "bias/tt", spec / "bias/tt_cextra_1e-13"),
                   r"bias holds 2 run folders"),
    "ac_log_with_error": (lambda spec: (spec / "ac/tt/run.log").write_text(
        (spec / "ac/tt/run.log").read_text() + "Error: no such vector zt\n"),
                          r"ac/tt/run\.log reports 'Error: no such vector zt'"),
}


def test_written_run_folder_is_read_up_to_zf(written, tmp_path):
    # every figure is read, so the first thing missing is the netlist for Zf alone
    with pytest.raises(ReturnRatioError, match="nokit.spice can't be read"):
        returnratio.cross_check(written, CORNER, tmp_path, tmp_path / "nokit.spice")


@pytest.mark.parametrize("name", sorted(SPOILS))
def test_spoiled_bench_output_fails_and_names_the_file(written, tmp_path, name):
    spoil, message = SPOILS[name]
    spoil(written)
    with pytest.raises(ReturnRatioError, match=message):
        returnratio.cross_check(written, CORNER, tmp_path, tmp_path / "nokit.spice")


# Tables

def write(path, *rows):
    path.write_text("".join(row + "\n" for row in rows))
    return path


def test_rows_of_three_and_of_four_give_the_same_table(tmp_path):
    three = write(tmp_path / "three.txt", "1e4 2 -3", "2e4 4 -5")
    four = write(tmp_path / "four.txt", " 1.0e+04  2.0e+00  1.0e+04 -3.0e+00 ", " 2e4 4 2e4 -5")
    assert returnratio.read_table(three) == returnratio.read_table(four) == ([1e4, 2e4], [2 - 3j, 4 - 5j])


@pytest.mark.parametrize("rows, message", [
    (["1e4 1 1e4 0", "2e4 1 2.1e4 0"], "line 2: the two frequencies"),
    (["1e4 1 0", "2e4 1 2e4 0"], "line 2: 4 values, not 3"),
    (["1e4 1 0", "2e4 nan 0"], "line 2: .* not finite"),
    (["1e4 1 0", "1e4 1 0"], "line 2: frequency 1e4 does not rise"),
    (["0 1 0", "1e4 1 0"], "line 1: frequency 0 does not rise"),
    (["1e4 1 0", ""], "line 2: 0 values"),
    (["1e4 1 0 0 0", "2e4 1 0 0 0"], "line 1: 5 values"),
    (["1e4 1 0"], "1 rows, too few"),
])
def test_bad_tables_fail(tmp_path, rows, message):
    path = write(tmp_path / "table.txt", *rows)
    with pytest.raises(ReturnRatioError, match=f"{path}.*{message}"):
        returnratio.read_table(path)


def test_interpolation_is_linear_in_log_frequency():
    frequencies, values = [1e3, 1e5, 1e6], [1 + 1j, 3 - 1j, 7]
    assert returnratio.interpolate(frequencies, values, 1e4) == pytest.approx(2 + 0j)
    assert returnratio.interpolate(frequencies, values, 1e5) == 3 - 1j
    assert returnratio.interpolate(frequencies, values, 1e3) == 1 + 1j
    assert returnratio.interpolate(frequencies, values, 1e6) == 7
    for outside in (1e3 * 0.999, 1e6 * 1.001):
        with pytest.raises(ReturnRatioError, match="outside"):
            returnratio.interpolate(frequencies, values, outside)


# Crossings

def grid(low, high, per_decade=50):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_integrator_crosses_at_its_unity_frequency_with_90_degrees():
    frequencies = grid(1e4, 1e10)
    found = returnratio.crossing(frequencies, [1e8 / (1j * frequency) for frequency in frequencies], "integrator")
    assert found.frequency == pytest.approx(1e8, rel=1e-9)
    assert found.margin == pytest.approx(90, abs=1e-9)


def test_two_poles_match_the_hand_crossing():
    # T = (fu/jf)/(1 + jf/fu): |T| = 1 at x = f/fu with x^2 (1 + x^2) = 1, margin 90 - atan(x)
    unity = 1e8
    frequencies = grid(1e4, 1e10)
    ratios = [(unity / (1j * frequency)) / (1 + 1j * frequency / unity) for frequency in frequencies]
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    found = returnratio.crossing(frequencies, ratios, "two poles")
    assert found.frequency == pytest.approx(x * unity, rel=1e-3)
    assert found.margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.05)
    assert found.margin == pytest.approx(51.83, abs=0.01)


def test_phase_past_minus_180_gives_a_negative_margin():
    # T = 27/(1 + jf/f1)^3 crosses at x = sqrt(8), with a phase of -3 atan(x) = -211.6 degrees
    frequencies = grid(1e4, 1e10)
    ratios = [27 / (1 + 1j * frequency / 1e6) ** 3 for frequency in frequencies]
    found = returnratio.crossing(frequencies, ratios, "three poles")
    assert found.frequency == pytest.approx(math.sqrt(8) * 1e6, rel=1e-3)
    assert found.margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(8))), abs=0.05)


def test_last_row_just_below_one_is_a_crossing_and_just_above_is_none():
    frequencies = [1e6, 1e7, 1e8]
    found = returnratio.crossing(frequencies, [10, 2, 0.999], "table")
    assert 1e7 < found.frequency < 1e8 and found.frequency == pytest.approx(1e8, rel=0.01)
    with pytest.raises(ReturnRatioError, match="never crosses 1"):
        returnratio.crossing(frequencies, [10, 2, 1.001], "table")


def test_first_row_just_above_one_is_a_crossing_and_just_below_is_none():
    frequencies = [1e6, 1e7, 1e8]
    found = returnratio.crossing(frequencies, [1.001, 0.5, 0.1], "table")
    assert found.frequency == pytest.approx(1e6, rel=0.01)
    with pytest.raises(ReturnRatioError, match="never crosses 1"):
        returnratio.crossing(frequencies, [0.999, 0.5, 0.1], "table")


@pytest.mark.parametrize("magnitudes", [[5, 0.5, 2, 0.2], [0.5, 2, 0.5, 0.2]])
def test_more_than_one_crossing_fails_in_either_order(magnitudes):
    with pytest.raises(ReturnRatioError, match="table: .*crosses 1 (3|2) times"):
        returnratio.crossing([1e5, 1e6, 1e7, 1e8], magnitudes, "table")


def test_a_single_rise_fails():
    with pytest.raises(ReturnRatioError, match="rises through 1"):
        returnratio.crossing([1e5, 1e6, 1e7], [0.2, 0.5, 3], "table")


def test_a_zero_ratio_fails():
    with pytest.raises(ReturnRatioError, match="zero at 1e"):
        returnratio.crossing([1e5, 1e6, 1e7], [3, 0, 0.1], "table")


def test_sign_of_the_low_frequency_ratio_sets_the_margin():
    frequencies = grid(1e4, 1e10)
    negative = returnratio.crossing(frequencies, [-1e8 / (1j * frequency) for frequency in frequencies], "table")
    assert abs(negative.margin - 90) > 170


# Return ratio and the comparison

def test_return_ratio_inverts_the_closed_loop():
    feedback = [10e3, 8e3 - 4e3j]
    loop = [1000, 1.2 * cmath.exp(-2j)]
    closed = [zf * t / (1 + t) for zf, t in zip(feedback, loop)]
    assert returnratio.return_ratio(closed, feedback) == pytest.approx(loop, rel=1e-9)
    with pytest.raises(ReturnRatioError, match="Zt equals Zf"):
        returnratio.return_ratio([10e3], [10e3])
    with pytest.raises(ReturnRatioError, match="2 values of Zt against 1 of Zf"):
        returnratio.return_ratio(closed, feedback[:1])


@pytest.mark.parametrize("frequency, margin, kinds", [
    (109.9e6, 60, []), (110.1e6, 60, ["crossover"]),
    (90.1e6, 60, []), (89.9e6, 60, ["crossover"]),
    (100e6, 62.9, []), (100e6, 63.1, ["phase margin"]),
    (100e6, 57.1, []), (100e6, 56.9, ["phase margin"]),
    (111e6, 53, ["crossover", "phase margin"]),
])
def test_limits_of_the_comparison_in_both_directions(frequency, margin, kinds):
    check = Check(Crossing(frequency, margin), Crossing(100e6, 60), 1.2, Path("zt.txt"), Path("run.log"))
    problems = check.problems()
    assert [problem.split(" ")[0] for problem in problems] == [kind.split(" ")[0] for kind in kinds]


# Netlist and decks

TIA = """.subckt tia_rf a b vss
.ends tia_rf
.subckt tia in out fb vdd vss
xpair p1 p2 vref_f in tail tail tia_pair
{body}
.ends tia
"""


@pytest.mark.parametrize("body, message", [
    ("xrf fb in vss tia_rf", "tia holds no tia_cf"),
    ("xrf fb in vss tia_rf\nxcf in out tia_cf", "reaches beyond in, fb and vss"),
    ("xrf fb in vss tia_rf\nxcf in fb tia_cf\nxcf2 in fb tia_cf", "more than one tia_cf"),
])
def test_feedback_instances_must_be_one_each_between_in_and_fb(tmp_path, body, message):
    path = tmp_path / "tia.spice"
    path.write_text(TIA.format(body=body))
    with pytest.raises(ReturnRatioError, match=message):
        returnratio.feedback_instances(path)


def test_feedback_instances_of_the_amplifier(tmp_path):
    path = tmp_path / "tia.spice"
    path.write_text(TIA.format(body="xcf in fb tia_cf\nxrf fb in vss tia_rf"))
    assert returnratio.feedback_instances(path) == ["xrf fb in vss tia_rf", "xcf in fb tia_cf"]
    with pytest.raises(ReturnRatioError, match="can't be read"):
        returnratio.feedback_instances(tmp_path / "nokit.spice")
    path.write_text(TIA.replace(".subckt tia ", ".subckt tia2 ").format(body=""))
    with pytest.raises(ReturnRatioError, match="no subcircuit tia"):
        returnratio.feedback_instances(path)


def test_bias_deck_keeps_the_ac_circuit(tmp_path):
    ac = (ROOT / "benches" / "ac.sp").read_text()
    deck = returnratio.bias_deck(ROOT / "benches" / "ac.sp")
    circuit = ac.partition("\n")[2].partition(".control")[0]
    assert circuit.strip() and circuit in deck
    assert "\nop\n" in deck and "print vin_bias" in deck and "\nac " not in deck
    twice = tmp_path / "twice.sp"
    twice.write_text(ac + ".control\nop\n.endc\n")
    with pytest.raises(ReturnRatioError, match="2 control blocks"):
        returnratio.bias_deck(twice)
    with pytest.raises(ReturnRatioError, match="none.sp can't be read"):
        returnratio.bias_deck(tmp_path / "none.sp")


@pytest.mark.parametrize("setting", ["vdd=3.0", "temp=85", "cextra=0,1e-13"])
def test_settings_that_zf_would_miss_are_refused(tmp_path, setting):
    with pytest.raises(ReturnRatioError, match=f"--at {setting}"):
        returnratio.simulate(ROOT, tmp_path, at=[setting])


def test_a_configuration_signoff_cannot_read_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "ac.sp", tmp_path / "benches")
    with pytest.raises(ReturnRatioError, match="exit code 2"):
        returnratio.simulate(tmp_path, tmp_path / "work", cores=1)


def test_a_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReturnRatioError, match="signoff sim"):
        returnratio.simulate(ROOT, tmp_path / "work")

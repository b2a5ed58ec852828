"""The search's evaluator: a point's log, agreement, nominals, allowances, the batch's view, a stopped ngspice and one run at tt."""

import copy
import json
import math
import os
import re
import sys
import tomllib

import pytest

from jamlay import ngspice
from jamlay.tia import evaluate, netlist, oppoint, score
from jamlay.tia.evaluate import Circuit, EvaluateError

TT = ngspice.Corner("tt", "tt", 3.3, 27.0)

# tt of the committed design as ngspice printed it
PRINTED = {
    "out_low_v": 1.1714157097, "vref_low_v": 1.1714680607, "idd_ma": 1.7272318917, "ib_ua": 18.104803006,
    "vrb_v": 0.16147670155, "out_v": 1.1715127658, "vref_v": 1.1715650521, "zt_1meg_kohm": 9.971182,
    "bw_mhz": 84.2468, "peaking_db": 0.0023909192033, "in_1meg_pa": 1.4361820794, "noise_factor": 1.2407493249,
    "in_rms_na": 12.262073018, "pm_deg": 55.8424, "crossover_mhz": 110.8598, "t_real_100k": 1254.178,
    "psrr_1meg_db": 66.694271823, "spot_hz": 1e6,
}
MARGINS = {"M5": 0.802, "M1": 0.13398, "M2": 0.13319, "M1c": 0.39243, "M2c": 0.30708, "M3c": 0.28708,
           "M4c": 0.37124, "M3": 0.17842, "M4": 0.18065}
TT_NOMINAL = {"idd_ma": 1.7272, "ib_ua": 18.105}


def circuit(units=None, points=1):
    """The view's stack, with more units for the devices named in `units`."""
    stack = {device: [path] for device, path in evaluate.VIEW_STACK.items()}
    for device, count in (units or {}).items():
        stack[device] = [f"{stack[device][0]}{number}" for number in range(count)]
    return Circuit("tia_view.spice", stack, evaluate.VIEW_CORE, [{"m_pair_a": 16 + number} for number in range(points)])


def printed_names(layout):
    lines = evaluate.point_lines(layout, TT, 0)
    return [name for line in lines if line.startswith("print ") for name in line.split()[1:]]


def values(layout, **changes):
    """Every printed name with its value: each unit of a device at its margin, then the changes."""
    found = {}
    for name in printed_names(layout):
        if name.startswith("margin_"):
            device = next(device for device in layout.stack if name.startswith(f"margin_{device.lower()}_"))
            found[name] = MARGINS[device]
        else:
            found[name] = PRINTED[name]
    found.update(changes)
    return found


def section(found):
    """A point's part of the log as ngspice prints it, with some of its chatter."""
    lines = ["Reset re-loads circuit * tia evaluator at tt", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "", "No. of Data Rows : 1"]
    for name, value in found.items():
        if name == "zt_1meg_kohm":
            lines.append(f"zt1                 =  {value * 1e3:e}")
        lines.append(f"{name} = {value:.10e}")
    return "\n".join(lines) + "\n"


# Reading one point

def test_a_whole_section_gives_every_figure():
    layout = circuit()
    assert set(printed_names(layout)) == set(values(layout))
    figures = evaluate.section_figures(section(values(layout)), layout)
    assert "error" not in figures, figures
    for name, value in PRINTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-9)
    assert figures["idd_op_ma"] == figures["idd_ma"]
    assert figures["margin_v"] == pytest.approx(MARGINS["M2"])
    assert figures["step_mv"] == pytest.approx((PRINTED["out_v"] - PRINTED["out_low_v"]) * 1e3)
    assert figures["step_mv"] == pytest.approx(0.0970561)


@pytest.mark.parametrize("name", printed_names(circuit()))
def test_a_missing_figure_is_an_error(name):
    layout = circuit()
    found = values(layout)
    del found[name]
    figures = evaluate.section_figures(section(found), layout)
    assert list(figures) == ["error"]
    assert name in figures["error"]


@pytest.mark.parametrize("printed", ["nan", "-nan", "inf", "-inf", "1e999"])
@pytest.mark.parametrize("name", ["bw_mhz", "margin_m3_0", "out_v"])
def test_a_figure_that_is_not_finite_is_an_error(name, printed):
    layout = circuit()
    text = re.sub(rf"(?m)^{name} = .*$", f"{name} = {printed}", section(values(layout)))
    assert f"{name} = {printed}" in text
    figures = evaluate.section_figures(text, layout)
    assert list(figures) == ["error"]
    assert name in figures["error"]


def test_a_figure_printed_twice_is_an_error():
    layout = circuit()
    text = section(values(layout)) + f"pm_deg = {PRINTED['pm_deg']:.10e}\n"
    assert evaluate.section_figures(text, layout) == {"error": "pm_deg was printed twice"}


ERROR_LINES = ["Error: no such vector f3", "doAnalyses: Timestep too small; cause unrecorded.",
               " meas ac f3 when ztmag=7.0507e3 fall=1 failed!", "op simulation(s) aborted"]


@pytest.mark.parametrize("line", ERROR_LINES)
def test_an_ngspice_error_in_a_whole_section_is_an_error(line):
    layout = circuit()
    text = section(values(layout)).replace("No. of Data Rows : 1\n", f"No. of Data Rows : 1\n{line}\n")
    figures = evaluate.section_figures(text, layout)
    assert list(figures) == ["error"]
    assert figures["error"].startswith("ngspice: ")


def test_an_ngspice_error_is_quoted():
    layout = circuit()
    text = section(values(layout)) + "Error: no such vector f3\n"
    assert "no such vector f3" in evaluate.section_figures(text, layout)["error"]


@pytest.mark.parametrize("unit_margins", [(0.11, 0.12), (0.12, 0.11)], ids=["least first", "least last"])
def test_a_device_takes_its_least_unit_in_either_order(unit_margins):
    layout = circuit({"M2": 2})
    changes = {f"margin_m2_{number}": margin for number, margin in enumerate(unit_margins)}
    figures = evaluate.section_figures(section(values(layout, **changes)), layout)
    assert figures["margin_m2"] == 0.11
    assert figures["margin_v"] == 0.11


@pytest.mark.parametrize("least, other", [("m5", "m4"), ("m4", "m5")], ids=["first device", "last device"])
def test_the_stack_takes_its_least_device_in_either_order(least, other):
    layout = circuit()
    changes = {f"margin_{least}_0": 0.105, f"margin_{other}_0": 0.107}
    figures = evaluate.section_figures(section(values(layout, **changes)), layout)
    assert figures["margin_v"] == 0.105


# Agreement of two evaluations

BOTH = {"zt_1meg_kohm": 9.97, "bw_mhz": 84.25, "peaking_db": 0.0, "in_1meg_pa": 1.436, "noise_factor": 1.2407,
        "in_rms_na": 12.26, "pm_deg": 55.84, "crossover_mhz": 110.9, "psrr_1meg_db": 66.69, "idd_ma": 1.7272,
        "ib_ua": 18.105, "margin_v": 0.1332, "step_mv": 0.0971, "t_real_100k": 1254.2,
        "margin_m5": 0.25, "margin_m1": 0.1336, "margin_m2": 0.1332, "margin_m1c": 0.3, "margin_m2c": 0.3,
        "margin_m3c": 0.2, "margin_m4c": 0.25, "margin_m3": 0.1783, "margin_m4": 0.1806}


def test_equal_figures_agree():
    assert set(BOTH) == set(evaluate.COMPARED)
    assert evaluate.disagreements(BOTH, dict(BOTH)) == []


# figure and the larger value, each above its score's bound or without one
APART = [("bw_mhz", 100.0), ("in_rms_na", 12.0), ("crossover_mhz", 110.0), ("psrr_1meg_db", 66.0)]


@pytest.mark.parametrize("larger", ["first", "second"])
@pytest.mark.parametrize("name, value", APART, ids=[name for name, _ in APART])
def test_two_percent_of_the_larger_figure(name, value, larger):
    def compare(other):
        pair = (BOTH | {name: value}, BOTH | {name: other})
        return evaluate.disagreements(*(pair if larger == "first" else reversed(pair)))

    assert len(compare(value * (1 - 0.021))) == 1
    assert compare(value * (1 - 0.021))[0].startswith(f"{name}: ")
    assert compare(value * (1 - 0.019)) == []


@pytest.mark.parametrize("larger", ["first", "second"])
@pytest.mark.parametrize("apart, agrees", [(0.51, False), (0.49, True)])
def test_phase_margin_within_half_a_degree(apart, agrees, larger):
    low, high = BOTH | {"pm_deg": 55.0}, BOTH | {"pm_deg": 55.0 + apart}
    found = evaluate.disagreements(high, low) if larger == "first" else evaluate.disagreements(low, high)
    assert (found == []) == agrees


# figure, its value, and others just inside and just past 2% of its score's bound
BOUNDED = [("peaking_db", 0.0, 0.009, 0.011), ("idd_ma", 1.7272, 1.7272 + 0.059, 1.7272 + 0.061),
           ("step_mv", 0.0971, 0.0971 - 0.0099, 0.0971 - 0.0101)]


@pytest.mark.parametrize("larger", ["first", "second"])
@pytest.mark.parametrize("name, value, near, far", BOUNDED, ids=[entry[0] for entry in BOUNDED])
def test_a_small_figure_is_held_to_two_percent_of_its_bound(name, value, near, far, larger):
    def compare(other):
        pair = (BOTH | {name: value}, BOTH | {name: other})
        return evaluate.disagreements(*(pair if larger == "first" else reversed(pair)))

    assert compare(near) == []
    assert len(compare(far)) == 1


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("side", ["first", "second"])
def test_a_figure_that_is_not_finite_disagrees(value, side):
    odd = BOTH | {"bw_mhz": value}
    found = evaluate.disagreements(odd, BOTH) if side == "first" else evaluate.disagreements(BOTH, odd)
    assert len(found) == 1
    assert found[0].startswith("bw_mhz is ")


@pytest.mark.parametrize("side", ["first", "second"])
def test_a_missing_figure_disagrees(side):
    short = {name: value for name, value in BOTH.items() if name != "margin_v"}
    found = evaluate.disagreements(short, BOTH) if side == "first" else evaluate.disagreements(BOTH, short)
    assert found == [f"margin_v is missing from the {side}"]


# Nominals

HELD = ({"tt": {"idd_ma": 1.7272, "ib_ua": 18.105, "tail_ma": 1.4536},
         "ss_bcs": {"idd_ma": 2.4594, "ib_ua": 26.06, "tail_ma": 2.068}}, 16.0)


@pytest.mark.parametrize("ratio", [12, 16, 20])
def test_idd_moves_by_the_tail_share_and_ib_stays(ratio):
    found = evaluate.expected({"tail": {"ratio": ratio}}, HELD)
    for corner, entry in HELD[0].items():
        assert found[corner]["ib_ua"] == entry["ib_ua"]
        assert found[corner]["idd_ma"] == pytest.approx(entry["idd_ma"] + entry["tail_ma"] * (ratio / 16 - 1))
    assert found["tt"]["idd_ma"] == pytest.approx({12: 1.3638, 16: 1.7272, 20: 2.0906}[ratio])


def test_a_point_without_a_tail_ratio_has_no_nominal():
    with pytest.raises(netlist.DesignError):
        evaluate.expected({"tail": {"w": 10.0}}, HELD)


def test_the_committed_nominals_are_read_at_their_tail_ratio():
    corner_list = evaluate.corners_named(score.CORNERS)
    found, ratio = evaluate.nominals(corner_list)
    assert ratio == 16
    assert found["tt"] == {"idd_ma": 1.7272, "ib_ua": 18.105, "tail_ma": 1.4536}
    assert found["ff_wcs"]["idd_ma"] == 1.2343
    assert list(found) == list(score.CORNERS)


def nominal_file(tmp_path, text):
    path = tmp_path / "tia_nominal.toml"
    path.write_text(text)
    return path


TT_ENTRY = "[tt]\nidd_ma = 1.7272\nvrb_v = 0.16148\nib_ua = 18.105\ntail_ma = 1.4536\n"
SLOW = ngspice.Corner("slow", "ss", 3.0, 27.0)

BROKEN_NOMINALS = {
    "no tail_ratio": TT_ENTRY,
    "no corner": "tail_ratio = 16\n" + TT_ENTRY.replace("[tt]", "[fast]"),
    "no tail_ma": "tail_ratio = 16\n" + TT_ENTRY.replace("tail_ma = 1.4536\n", ""),
    "words": "tail_ratio = 'sixteen'\n" + TT_ENTRY,
    "not TOML": "tail_ratio = \n" + TT_ENTRY,
}


def test_a_missing_nominal_file_is_refused(tmp_path):
    with pytest.raises(EvaluateError, match="jamlay.tia.nominal"):
        evaluate.nominals([TT], tmp_path / "tia_nominal.toml")


@pytest.mark.parametrize("text", BROKEN_NOMINALS.values(), ids=BROKEN_NOMINALS.keys())
def test_a_broken_nominal_file_is_refused(tmp_path, text):
    with pytest.raises(EvaluateError):
        evaluate.nominals([TT], nominal_file(tmp_path, text))


def test_a_corner_missing_from_the_nominal_file_is_refused(tmp_path):
    with pytest.raises(EvaluateError, match="slow"):
        evaluate.nominals([TT, SLOW], nominal_file(tmp_path, "tail_ratio = 16\n" + TT_ENTRY))


# The tail ratio divides the point's own ratio, so it must be a positive number.
@pytest.mark.parametrize("ratio", ["0", "-16", "true"])
def test_a_tail_ratio_that_is_not_a_positive_number_is_refused(tmp_path, ratio):
    with pytest.raises(EvaluateError):
        evaluate.nominals([TT], nominal_file(tmp_path, f"tail_ratio = {ratio}\n" + TT_ENTRY))


# Allowances

def with_allowance(**changes):
    design = copy.deepcopy(netlist.read())
    design["allowance"].update(changes)
    return design


def test_the_committed_allowances():
    assert evaluate.allowances(netlist.read()) == (0.1, 0.15)


@pytest.mark.parametrize("value", [0, 0.0, 9.99])
def test_an_allowance_just_inside_is_read(value):
    assert evaluate.allowances(with_allowance(in_pf=value, out_pf=value)) == (value, value)


BROKEN_ALLOWANCES = {
    "negative": {"in_pf": -0.001},
    "ten pF": {"out_pf": 10.0},
    "string": {"out_pf": "0.15"},
    "bool": {"in_pf": True},
    "NaN": {"out_pf": math.nan},
}


@pytest.mark.parametrize("changes", BROKEN_ALLOWANCES.values(), ids=BROKEN_ALLOWANCES.keys())
def test_a_broken_allowance_is_refused(changes):
    with pytest.raises(netlist.DesignError, match=next(iter(changes))):
        evaluate.allowances(with_allowance(**changes))


@pytest.mark.parametrize("drop", ["section", "in_pf", "out_pf"])
def test_a_missing_allowance_is_refused(drop):
    design = copy.deepcopy(netlist.read())
    if drop == "section":
        del design["allowance"]
    else:
        del design["allowance"][drop]
    with pytest.raises(netlist.DesignError, match="allowance"):
        evaluate.allowances(design)


# The batch's view

def test_a_batch_whose_points_differ_in_a_segment_count_is_refused(tmp_path):
    design = netlist.read()
    longer = copy.deepcopy(design)
    longer["rf"]["segments"] = 5
    with pytest.raises(EvaluateError, match="point 1"):
        evaluate.view_circuit([design, longer], tmp_path)


def test_a_batch_whose_points_differ_in_the_pair_units_shares_one_view(tmp_path):
    design = netlist.read()
    wider = copy.deepcopy(design)
    wider["pair"]["units"] = 18
    layout = evaluate.view_circuit([design, wider], tmp_path)
    assert [point["m_pair_a"] for point in layout.parameters] == [16, 18]
    assert set(layout.parameters[0]) == set(layout.parameters[1])
    assert (tmp_path / "tia_view.spice").is_file()


def test_an_empty_batch_is_refused(tmp_path):
    with pytest.raises(EvaluateError):
        evaluate.view_circuit([], tmp_path)


# A stopped ngspice

FAKE = """\
import json, os, re, signal, sys
from pathlib import Path

plan_path = Path(os.environ["JAMLAY_FAKE_PLAN"])
plan = json.loads(plan_path.read_text())
counter = plan_path.with_name("launches")
launch = int(counter.read_text()) if counter.exists() else 0
counter.write_text(str(launch + 1))
step = plan["launches"][min(launch, len(plan["launches"]) - 1)]
whole = Path(plan["section"]).read_text()
points = [int(mark) for mark in re.findall(r"(?m)^echo jamlay point (\\d+)$", Path("run.sp").read_text())]


def stop(how):
    sys.stdout.flush()
    if how == "kill":
        os.kill(os.getpid(), signal.SIGKILL)
    sys.exit(1)


print("Circuit: * tia evaluator at tt")
if step.get("preamble"):
    print(step["preamble"])
if step.get("before"):
    print("Error: unknown subckt: xdut in out fb vdd 0 tia", file=sys.stderr)
    stop(step["before"])
for index in points:
    if index == step.get("quit"):
        break
    print(f"jamlay point {index}")
    if index == step.get("stop"):
        print(whole[:len(whole) // 2])
        stop(step["how"])
    print(whole, end="")
    if str(index) in step.get("stderr", {}):
        print(step["stderr"][str(index)], file=sys.stderr)
print("ngspice-45 done")
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """An ngspice on PATH that follows a plan per launch, and a kit of empty files for it."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n" + FAKE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    models = tmp_path / "kit" / ngspice.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ngspice.SECTIONS:
        (models / name).write_text("")
    (models.parent / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))

    layout = circuit(points=3)
    (tmp_path / "section.txt").write_text(section(values(layout)))
    plan_path = tmp_path / "plan.json"
    monkeypatch.setenv("JAMLAY_FAKE_PLAN", str(plan_path))

    def run(*launches):
        plan_path.write_text(json.dumps({"section": str(tmp_path / "section.txt"), "launches": list(launches)}))
        result = evaluate.run_corner(layout, TT, tmp_path / "runs", models, (0.1, 0.15), timeout=60)
        count = int((tmp_path / "launches").read_text())
        return result, count

    return run


def scored(figures):
    """One point's tt figures scored with a roomy set at every other corner."""
    roomy = evaluate.section_figures(section(values(circuit())), circuit())
    found = {corner: dict(roomy) for corner in score.CORNERS} | {"tt": figures}
    return score.score(found, {corner: TT_NOMINAL for corner in score.CORNERS}, 15958.0)


def decked_points(folder):
    return [int(mark) for mark in re.findall(r"(?m)^echo jamlay point (\d+)$", (folder / "run.sp").read_text())]


def check_scores(result, failed):
    for index, figures in result.figures.items():
        if index in failed:
            assert list(figures) == ["error"], (index, figures)
            assert not scored(figures).feasible
        else:
            assert "error" not in figures, (index, figures)
            assert figures["zt_1meg_kohm"] == pytest.approx(PRINTED["zt_1meg_kohm"])
            assert scored(figures).feasible


@pytest.mark.parametrize("how", ["exit", "kill"])
def test_a_point_that_stops_ngspice_is_marked_and_the_rest_run_again(fake, tmp_path, how):
    result, launches = fake({"stop": 1, "how": how}, {})
    assert launches == 2
    assert sorted(result.figures) == [0, 1, 2]
    assert "stopped during this point" in result.figures[1]["error"]
    check_scores(result, failed={1})
    assert [points for points, _ in result.processes] == [3, 1]
    assert decked_points(tmp_path / "runs" / "tt_0") == [0, 1, 2]
    assert decked_points(tmp_path / "runs" / "tt_1") == [2]


# ngspice goes on after some errors while it loads the deck, and every point then runs on a circuit
# that is not the one written
def test_an_error_before_the_first_point_fails_every_point_even_when_ngspice_finishes(fake):
    result, launches = fake({"preamble": "Error: unknown parameter (wx)"})
    assert launches == 1
    assert sorted(result.figures) == [0, 1, 2]
    check_scores(result, failed={0, 1, 2})
    assert "unknown parameter" in result.figures[0]["error"]


@pytest.mark.parametrize("how", ["exit", "kill"])
def test_ngspice_that_stops_before_the_first_point_fails_every_point(fake, how):
    result, launches = fake({"before": how})
    assert launches == 1
    assert sorted(result.figures) == [0, 1, 2]
    check_scores(result, failed={0, 1, 2})


def test_an_error_before_the_first_point_is_quoted(fake):
    result, _ = fake({"before": "exit"})
    for figures in result.figures.values():
        assert "unknown subckt: xdut" in figures["error"]


def test_ngspice_that_finishes_short_of_the_last_point_fails_it(fake):
    result, launches = fake({"quit": 2})
    assert launches == 1
    assert "finished without reaching" in result.figures[2]["error"]
    check_scores(result, failed={2})


def test_every_point_of_a_clean_run_is_read(fake):
    result, launches = fake({})
    assert launches == 1
    check_scores(result, failed=set())


# ngspice writes its errors to stderr, apart from the point's figures on stdout. A skipped alterparam
# leaves the point's figures at the sizes of the point before, so the error must still mark this point.
def test_an_error_on_stderr_marks_its_own_point(fake):
    skipped = "Error: parameter 'm_pair_a' not found,\n   command 'alterparam' skipped"
    result, launches = fake({"stderr": {"1": skipped}})
    assert launches == 1
    check_scores(result, failed={1})


# One real run

# the committed design at tt, with the allowance
AT_TT = {"zt_1meg_kohm": 9.971, "bw_mhz": 84.25, "pm_deg": 55.84, "noise_factor": 1.2407, "idd_ma": 1.7272}


def test_the_committed_design_is_feasible_at_tt(tmp_path):
    design = netlist.read()
    (result, figures), = evaluate.evaluate([design], ("tt",), tmp_path)
    assert result.feasible, result.misses
    assert list(figures) == ["tt"]
    for name, value in AT_TT.items():
        assert figures["tt"][name] == pytest.approx(value, rel=0.005), name
    assert figures["tt"]["margin_v"] >= oppoint.MARGIN
    nominal = tomllib.loads(evaluate.NOMINAL.read_text())["tt"]
    assert figures["tt"]["ib_ua"] == pytest.approx(nominal["ib_ua"], rel=0.005)


def test_a_point_that_cant_be_built_leaves_the_rest_of_its_batch(tmp_path):
    design = netlist.read()
    broken = copy.deepcopy(design)
    broken["pair"]["fingers"] = 3          # 9.4 um over 3 fingers is off the 10 nm grid
    results = evaluate.evaluate([design, broken, design], ("tt",), tmp_path)
    assert len(results) == 3
    (first, first_figures), (middle, middle_figures), (last, last_figures) = results
    assert "can't be built" in middle_figures["tt"]["error"]
    assert not middle.feasible and middle.missing > 0
    assert first.feasible and last.feasible
    assert first_figures["tt"]["zt_1meg_kohm"] == pytest.approx(AT_TT["zt_1meg_kohm"], rel=0.005)


def test_a_score_at_fewer_than_seven_corners_is_no_pass(tmp_path, capsys):
    assert evaluate.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "scored at tt only" in printed
    assert "feasible there" in printed


def test_the_view_names_every_stack_device(tmp_path):
    built = evaluate.view_circuit([netlist.read()], tmp_path)
    assert set(built.stack) == set(oppoint.STACK)
    assert {device: paths for device, paths in built.stack.items()} == \
        {device: [name] for device, name in evaluate.VIEW_STACK.items()}


@pytest.mark.parametrize("chatter, ok", [("Note: Dynamic gmin stepping completed", True),
                                         ("Warning: source stepping failed\nNote: Transient op started\n"
                                          "Note: Transient op finished successfully", False)])
def test_an_operating_point_from_the_transient_fallback_is_refused(chatter, ok):
    """At fast, with gmin stepping off, ngspice's fallback left vref_f 43 mV short and out moving 2.66 mV."""
    layout = circuit()
    figures = evaluate.section_figures(chatter + "\n" + section(values(layout)), layout)
    assert ("error" not in figures) == ok
    if not ok:
        assert "transient fallback" in figures["error"]


@pytest.mark.parametrize("hertz, ok", [(1e6, True), (1.000002e6, False), (0.999998e6, False)])
def test_the_spot_noise_must_be_read_at_one_megahertz(hertz, ok):
    layout = circuit()
    figures = evaluate.section_figures(section(values(layout, spot_hz=hertz)), layout)
    assert ("error" not in figures) == ok

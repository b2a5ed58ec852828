"""The evaluator's timing: walls and stamps to seconds per candidate, the rounds' median, the goals and bad records."""

import math

import pytest

from jamlay.ngspice import Corner
from jamlay.tia import evaluate, netlist
from jamlay.tia.timing import (OVERHEAD, SPEEDUP, Process, Round, TimingError, candidates, goals, reduce, stamped,
                               summary)

POINTS = [0, 1]
FINE = {"zt_1meg_kohm": 9.9}


def stamps(start, setup, analyses):
    return {"start": start, "reset": start + setup, "end": start + setup + analyses}


def record():
    """Two candidates: a 2.4 s batch, single processes of 1.5 and 1.7 s, the netlist 3 s, loading 0.2 s."""
    batch = Process(2.4, {0: FINE, 1: FINE}, {0: stamps(100.0, 0.1, 0.9), 1: stamps(101.1, 0.2, 1.1)})
    singles = [Process(1.5, {0: FINE}, {0: stamps(200.0, 0.1, 1.0)}),
               Process(1.7, {1: FINE}, {1: stamps(300.0, 0.1, 1.2)})]
    whole = Process(3.0, {0: FINE}, {0: stamps(400.0, 0.0, 2.5)})
    return Round(Process(0.2), batch, singles, whole)


# Reduction

def test_hand_made_round_gives_the_known_figures():
    figures = reduce(record(), POINTS)
    expected = {"batch": 1.2, "single": 1.6, "analyses": 1.0, "setup": 0.15, "single_analyses": 1.1,
                "netlist": 3.0, "loading": 0.2, "speedup": 1.6 / 1.2, "overhead": 1.2}
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert math.isclose(figures[name], value, rel_tol=1e-9), name


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_median_of_unequal_rounds_in_any_order(order):
    rounds = []
    for scale in (1.0, 1.1, 1.5):
        found = reduce(record(), POINTS)
        rounds.append({name: value * scale for name, value in found.items()})
    middle, least, greatest = summary([rounds[index] for index in order])["batch"]
    assert (middle, least, greatest) == pytest.approx((1.32, 1.2, 1.8))


def test_median_of_two_rounds_is_their_mean():
    low, high = reduce(record(), POINTS), {name: 2 * value for name, value in reduce(record(), POINTS).items()}
    assert summary([high, low])["single"] == pytest.approx((2.4, 1.6, 3.2))
    assert summary([low, high])["single"] == pytest.approx((2.4, 1.6, 3.2))


def test_no_round_fails():
    with pytest.raises(TimingError):
        summary([])


@pytest.mark.parametrize("name", ["start", "reset", "end"])
def test_a_point_without_a_stamp_fails(name):
    broken = record()
    del broken.batch.stamps[1][name]
    with pytest.raises(TimingError, match=f"point 1 has no {name}"):
        reduce(broken, POINTS)


def test_a_single_point_without_stamps_fails():
    broken = record()
    broken.singles[0].stamps = {}
    with pytest.raises(TimingError, match="single point 0"):
        reduce(broken, POINTS)


def test_stamps_out_of_order_fail():
    broken = record()
    broken.batch.stamps[0]["end"] = broken.batch.stamps[0]["reset"] - 0.001
    with pytest.raises(TimingError, match="out of order"):
        reduce(broken, POINTS)


@pytest.mark.parametrize("seconds", [-0.5, 0.0, None, math.nan, "1.2"])
@pytest.mark.parametrize("where", ["batch", "single", "netlist", "loading"])
def test_a_negative_or_missing_wall_fails(seconds, where):
    broken = record()
    target = broken.singles[1] if where == "single" else getattr(broken, where)
    target.wall = seconds
    with pytest.raises(TimingError, match="wall time"):
        reduce(broken, POINTS)


def test_a_wall_just_above_zero_is_a_time():
    held = record()
    held.loading.wall = 1e-6
    assert reduce(held, POINTS)["loading"] == 1e-6


@pytest.mark.parametrize("where", ["batch", "single", "netlist"])
def test_a_failed_point_fails(where):
    broken = record()
    target = {"batch": broken.batch, "single": broken.singles[0], "netlist": broken.netlist}[where]
    target.figures[0] = {"error": "ngspice: timestep too small"}
    with pytest.raises(TimingError, match="failed"):
        reduce(broken, POINTS)


def test_a_point_the_batch_did_not_reach_fails():
    broken = record()
    del broken.batch.figures[1]
    with pytest.raises(TimingError, match="figures of points"):
        reduce(broken, POINTS)


def test_a_missing_single_process_fails():
    broken = record()
    broken.singles.pop()
    with pytest.raises(TimingError, match="1 single-point processes for 2"):
        reduce(broken, POINTS)


# Goals

@pytest.mark.parametrize("speedup, met", [(SPEEDUP, True), (SPEEDUP - 1e-4, False)])
def test_speedup_goal_at_and_just_past(speedup, met):
    assert goals({"speedup": (speedup, 0, 0), "overhead": (1.0, 0, 0)}) == {"speedup": met, "overhead": True}


@pytest.mark.parametrize("overhead, met", [(OVERHEAD, True), (OVERHEAD + 1e-4, False)])
def test_overhead_goal_at_and_just_past(overhead, met):
    assert goals({"speedup": (2.0, 0, 0), "overhead": (overhead, 0, 0)}) == {"speedup": True, "overhead": met}


# Decks and candidates

def test_the_stamps_are_ngspice_echoes():
    circuit = evaluate.Circuit("tia_view.spice", {}, "xcore_n_a", [{"rw_rf": 1e-6}])
    lines = evaluate.point_lines(circuit, Corner("tt", "mos_tt", 3.3, 27.0), 0, stamps=True)
    text = stamped("\n".join(lines), [0])
    assert "$(date" not in text and "shell" not in text
    assert text.count("echo jamlay stamp ") == 3


def test_a_deck_without_its_stamps_fails():
    with pytest.raises(TimingError, match="0 stamp lines for 1 points"):
        stamped("echo jamlay point 0\nop\n", [0])


def test_eight_candidates_differ_and_share_the_view(tmp_path):
    points = candidates(netlist.read(), 8)
    assert len({(point["tail"]["ratio"], point["pair"]["units"], point["rf"]["l"]) for point in points}) == 8
    circuit = evaluate.view_circuit(points, tmp_path)
    assert len({tuple(sorted(values.items())) for values in circuit.parameters}) == 8


@pytest.mark.parametrize("count, fits", [(61, True), (62, False), (0, False)])
def test_candidates_fit_the_grid_of_rf(count, fits):
    bare = {"tail": {}, "pair": {}, "rf": {}}
    if fits:
        assert len(candidates(bare, count)) == count
    else:
        with pytest.raises(TimingError):
            candidates(bare, count)

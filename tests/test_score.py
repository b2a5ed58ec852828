"""The sizing search's score: each bound just past and just held, worst corners in either order, ranking, and garbled figures."""

import math

import pytest

from jamlay.tia.score import BOUNDS, CORNERS, LIVE, PENALTY, Score, ScoreError, best, score

NOMINAL_IDD = 1.73   # mA
NOMINAL_IB = 18.0    # uA
AREA = 4200.0        # um2

ROOMY = {
    "zt_1meg_kohm": 9.97,
    "bw_mhz": 83.0,
    "peaking_db": 0.0,
    "pm_deg": 56.7,
    "t_real_100k": 100.0,
    "in_1meg_pa": 1.44,
    "noise_factor": 1.24,
    "in_rms_na": 11.0,
    "psrr_1meg_db": 66.0,
    "idd_ma": NOMINAL_IDD,
    "margin_v": 0.2,
    "step_mv": 0.1,
    "ib_ua": NOMINAL_IB,
    "idd_op_ma": NOMINAL_IDD,
}
NOMINAL = {corner: {"idd_ma": NOMINAL_IDD, "ib_ua": NOMINAL_IB} for corner in CORNERS}


def figures(**changes):
    """The roomy set at every corner, with changes given as figure={corner: value}."""
    found = {corner: dict(ROOMY) for corner in CORNERS}
    for name, values in changes.items():
        for corner, value in values.items():
            found[corner][name] = value
    return found


def scored(found=None, area=AREA, corners=CORNERS):
    return score(figures() if found is None else found, NOMINAL, area, corners)


# Roomy set

def test_the_roomy_set_is_feasible_at_every_corner():
    result = scored()
    assert result.feasible, result.misses
    assert result.shortfall == 0
    assert result.misses == ()
    assert result.supply_ma == NOMINAL_IDD
    assert result.key() == (0, 0, NOMINAL_IDD, AREA)


def test_every_scored_figure_has_its_least_margin():
    result = scored()
    assert set(result.least) == set(BOUNDS) | {"step_mv", "ib_ua", "idd_op_ma"}
    assert all(margin > 0 for _, _, margin in result.least.values())


def test_the_integrated_noise_is_reported_but_not_scored():
    assert scored(figures(in_rms_na={"tt": 1e6})).feasible


# Bounds just past and just held

# figure, value, shortfall when it misses (None where it holds)
EDGES = [
    ("zt_1meg_kohm", 8.19, 0.01 / 8.2),
    ("zt_1meg_kohm", 8.2, None),
    ("zt_1meg_kohm", 11.8, None),
    ("zt_1meg_kohm", 11.81, 0.01 / 11.8),
    ("bw_mhz", 59.99, 0.01 / 60),
    ("bw_mhz", 60.0, None),
    ("peaking_db", 0.51, 0.01 / 0.5),
    ("peaking_db", 0.5, None),
    ("pm_deg", 49.99, 0.01 / 50),
    ("pm_deg", 50.0, None),
    ("t_real_100k", 0.99, 0.01),
    ("t_real_100k", 1.0, None),
    ("in_1meg_pa", 3.01, 0.01 / 3),
    ("in_1meg_pa", 3.0, None),
    ("noise_factor", 1.31, 0.01 / 1.3),
    ("noise_factor", 1.3, None),
    ("psrr_1meg_db", 29.99, 0.01 / 30),
    ("psrr_1meg_db", 30.0, None),
    ("idd_ma", 3.01, 0.01 / 3),
    ("idd_ma", 3.0, None),
    ("margin_v", 0.099, 0.01),
    ("margin_v", 0.1, None),
    ("step_mv", 0.51, 0.02),
    ("step_mv", -0.51, 0.02),
    ("step_mv", 0.5, None),
    ("step_mv", -0.5, None),
    ("ib_ua", 1.21 * NOMINAL_IB, 0.05),
    ("ib_ua", 0.79 * NOMINAL_IB, 0.05),
    ("ib_ua", 1.19 * NOMINAL_IB, None),
    ("ib_ua", 0.81 * NOMINAL_IB, None),
    ("idd_op_ma", 1.21 * NOMINAL_IDD, 0.05),
    ("idd_op_ma", 0.79 * NOMINAL_IDD, 0.05),
    ("idd_op_ma", 1.19 * NOMINAL_IDD, None),
    ("idd_op_ma", 0.81 * NOMINAL_IDD, None),
]


@pytest.mark.parametrize("corner", ["tt", "ss_bcs", "ff_wcs"])
@pytest.mark.parametrize("name, value, past", EDGES, ids=[f"{name}={value:.6g}" for name, value, _ in EDGES])
def test_each_bound_just_past_and_just_held(name, value, past, corner):
    result = scored(figures(**{name: {corner: value}}))
    if past is None:
        assert result.feasible, result.misses
        assert result.shortfall == 0
        return
    assert not result.feasible
    assert result.shortfall == pytest.approx(past, rel=1e-6)
    assert len(result.misses) == 1
    assert result.misses[0].startswith(f"{name} is {value:.6g} at {corner}, "), result.misses[0]
    assert result.least[name][0] == corner
    assert result.least[name][2] < 0


def test_a_miss_reads_plainly():
    result = scored(figures(bw_mhz={"ss_bcs": 57.21}))
    assert result.misses == ("bw_mhz is 57.21 at ss_bcs, at least 60",)


def test_shortfalls_add_over_figures_and_corners():
    result = scored(figures(bw_mhz={"tt": 54.0, "ff_wcs": 57.0}, step_mv={"slow": -0.75}))
    assert result.shortfall == pytest.approx(6 / 60 + 3 / 60 + 0.5)
    assert len(result.misses) == 3


# Greatest and least in either order

@pytest.mark.parametrize("corner", ["tt", "ff_wcs"])
def test_the_supply_is_the_greatest_idd_wherever_it_is(corner):
    assert scored(figures(idd_ma={corner: 2.5})).supply_ma == 2.5


# figure, worst value and its margin, a second value nearer than roomy but with more margin
LEAST = [
    ("bw_mhz", 61.0, 1.0, 62.0),
    ("in_1meg_pa", 2.9, 0.1, 2.8),
    ("zt_1meg_kohm", 11.75, 0.05, 8.3),
    ("zt_1meg_kohm", 8.25, 0.05, 11.7),
    ("step_mv", -0.45, 0.05, 0.4),
    ("ib_ua", 0.85 * NOMINAL_IB, LIVE - 0.15, 1.1 * NOMINAL_IB),
    ("bw_mhz", 58.0, -2.0, 59.0),
]


@pytest.mark.parametrize("worst, other", [("tt", "ff_wcs"), ("ff_wcs", "tt")], ids=["worst first", "worst last"])
@pytest.mark.parametrize("name, value, margin, second", LEAST, ids=[f"{entry[0]}={entry[1]:.6g}" for entry in LEAST])
def test_least_finds_the_worst_corner_in_either_order(name, value, margin, second, worst, other):
    found = figures(**{name: {worst: value, other: second}})
    corner, held, least = scored(found).least[name]
    assert (corner, held) == (worst, value)
    assert least == pytest.approx(margin)


@pytest.mark.parametrize("order", [CORNERS, tuple(reversed(CORNERS))], ids=["given", "reversed"])
def test_least_does_not_depend_on_the_order_of_the_corners(order):
    found = figures(pm_deg={"slow": 52.0, "fast_hot": 51.0, "ss_bcs": 53.0})
    assert scored(found, corners=order).least["pm_deg"] == ("fast_hot", 51.0, pytest.approx(1.0))


# Ranking

def test_less_current_wins_among_feasible_in_either_order():
    low = scored(figures(idd_ma={"fast": 1.9}), area=9000.0)
    high = scored(figures(idd_ma={"fast": 2.4}), area=1000.0)
    assert low.feasible and high.feasible
    assert best([low, high]) == 0
    assert best([high, low]) == 1


def test_equal_current_goes_to_the_smaller_area_in_either_order():
    small = scored(area=3000.0)
    large = scored(area=3100.0)
    assert best([small, large]) == 0
    assert best([large, small]) == 1


def test_infeasible_rank_by_shortfall_in_either_order():
    near = scored(figures(bw_mhz={"ss_bcs": 59.0}), area=9000.0)
    far = scored(figures(bw_mhz={"ss_bcs": 55.0}), area=1000.0)
    assert near.shortfall < far.shortfall
    assert best([near, far]) == 0
    assert best([far, near]) == 1


def test_every_infeasible_ranks_below_every_feasible():
    feasible = [scored(figures(idd_ma={"fast_hot": 2.99}), area=1e6), scored()]
    infeasible = [scored(figures(bw_mhz={"tt": 59.99}), area=1.0), scored(figures(step_mv={"tt": 3.0})),
                  scored({}, area=1.0)]
    for good in feasible:
        for bad in infeasible:
            assert good.key() < bad.key()
            assert best([good, bad]) == 0
            assert best([bad, good]) == 1


def test_a_missing_figure_ranks_below_a_measured_candidate():
    # A step of 10 mV at one corner is a large miss (shortfall 19) but it was measured.
    measured = scored(figures(step_mv={"tt": 10.0}))
    missing = scored(figures(bw_mhz={"tt": None}))
    assert best([measured, missing]) == 0
    assert best([missing, measured]) == 1


# Missing and garbled figures

def without(corner, name):
    found = figures()
    del found[corner][name]
    return found


def without_corner(corner):
    found = figures()
    del found[corner]
    return found


GARBLED = {
    "error at ss_bcs": figures() | {"ss_bcs": {"error": "ngspice: timestep too small"}},
    "no fast_hot": without_corner("fast_hot"),
    "fast_hot is None": figures() | {"fast_hot": None},
    "no pm_deg at tt": without("tt", "pm_deg"),
    "no ib_ua at ff_wcs": without("ff_wcs", "ib_ua"),
    "None": figures(bw_mhz={"slow": None}),
    "NaN": figures(pm_deg={"fast": math.nan}),
    "inf": figures(psrr_1meg_db={"tt": math.inf}),
    "-inf": figures(step_mv={"slow_cold": -math.inf}),
    "string": figures(zt_1meg_kohm={"ss_bcs": "9.97"}),
    "bool": figures(margin_v={"fast_hot": True}),
    "empty": {},
}


@pytest.mark.parametrize("found", GARBLED.values(), ids=GARBLED.keys())
def test_a_missing_or_garbled_figure_is_infeasible(found):
    result = scored(found)
    assert not result.feasible
    assert result.shortfall >= PENALTY
    assert result.misses


def test_an_error_keeps_its_message_and_counts_every_figure():
    result = scored(GARBLED["error at ss_bcs"])
    assert any("timestep too small" in miss for miss in result.misses)
    assert result.shortfall == (len(BOUNDS) + 3) * PENALTY


@pytest.mark.parametrize("value", [None, math.nan, "1.73", False], ids=["None", "NaN", "string", "bool"])
def test_the_supply_is_unknown_when_an_idd_is_garbled(value):
    assert scored(figures(idd_ma={"slow": value})).supply_ma is None


# Misuse

def test_no_nominal_for_a_corner_is_refused():
    nominal = {corner: entry for corner, entry in NOMINAL.items() if corner != "ff_wcs"}
    with pytest.raises(ScoreError, match="ff_wcs"):
        score(figures(), nominal, AREA)


@pytest.mark.parametrize("entry", [{"idd_ma": NOMINAL_IDD}, {"idd_ma": 0.0, "ib_ua": NOMINAL_IB},
                                   {"idd_ma": NOMINAL_IDD, "ib_ua": math.nan}], ids=["no ib_ua", "zero", "NaN"])
def test_a_garbled_nominal_is_refused(entry):
    with pytest.raises(ScoreError, match="slow"):
        score(figures(), NOMINAL | {"slow": entry}, AREA)


@pytest.mark.parametrize("area", [None, "4200", math.nan, math.inf, True, -1.0])
def test_an_area_that_is_not_a_number_is_refused(area):
    with pytest.raises(ScoreError):
        scored(area=area)


def test_best_of_nothing_is_refused():
    with pytest.raises(ScoreError):
        best([])


def test_figures_that_are_not_by_corner_are_refused():
    with pytest.raises(ScoreError):
        score([ROOMY], NOMINAL, AREA)


def test_a_score_is_frozen():
    result = scored()
    assert isinstance(result, Score)
    with pytest.raises(AttributeError):
        result.feasible = False

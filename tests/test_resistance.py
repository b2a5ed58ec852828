"""The rppd hand model against the kit's own simulations, and how the kit's resistor files are read."""

import json
import os
import re
import statistics
from pathlib import Path

import pytest

from jamlay import cells, ngspice, resistance, tech

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 40
SEEDS = range(1001, 1001 + SAMPLES)

# As for the pairs: the sample sigma of 40 draws spreads by about 11%, and 35% is three of
# those, while a hand figure off by a factor of two lands far outside either way.
TOLERANCE = 0.35

# Well inside the 2x that a wrong sheet resistance or a lost segment would give, and wide
# enough for the array's bias nonlinearity, which the hand model leaves out.
HAND_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def kit():
    return resistance.read_rppd()


@pytest.fixture(scope="module")
def array():
    return cells.CELLS["rppd_serp_10k"]()


def bench_body():
    lines = (ROOT / "benches" / "rppd_serp_10k.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def deck(section, temp, seed=None):
    models = resistance.kit_models()
    header = [f"* rppd_serp_10k at res_{section}, {temp:g} C" + (f", mismatch sample {seed}" if seed else "")]
    if seed:
        header += [f".lib {models}/cornerRES.lib res_{section}_mismatch", f".option seed={seed}"]
    else:
        header += [f".lib {models}/cornerRES.lib res_{section}"]
    return "\n".join(header + [f".temp {temp:g}", cells.CELLS["rppd_serp_10k"]().subcircuit(), bench_body(), ".end", ""])


# hand figures against the kit's model

@pytest.mark.parametrize("corner", resistance.corners(), ids=lambda corner: corner[0])
def test_hand_resistance_matches_bench(corner, kit, array, tmp_path):
    name, section, temp = corner
    log = ngspice.run(deck(section, temp), tmp_path)
    simulated = ngspice.printed(log, "r_kohm")
    hand = array.segments * kit.segment(array.w, array.l, section, temp) / 1000
    print(f"rppd_serp_10k {name}: {simulated:.5f} kOhm simulated, {hand:.5f} kOhm by hand")
    assert abs(simulated / hand - 1) <= HAND_TOLERANCE, f"{name}: {simulated:.4f} kOhm against {hand:.4f} kOhm by hand"
    # the halves sit at different voltages, and the model's bias dependence parts them by about 2e-5 %
    assert abs(ngspice.printed(log, "match_pct")) < 1e-3


def test_hand_matching_against_mismatch_runs(kit, array, tmp_path):
    values, totals = [], []
    for seed in SEEDS:
        log = ngspice.run(deck("typ", 27, seed), tmp_path / f"sample_{seed}")
        values.append(ngspice.printed(log, "match_pct"))
        totals.append(ngspice.printed(log, "r_kohm"))

    assert len(set(values)) == SAMPLES, "samples repeat, so mismatch is not acting"
    measured = 3 * statistics.stdev(values)
    hand = 3 * resistance.halves(kit, array.w, array.l, array.segments // 2)
    print(f"rppd_serp_10k: 3 sigma of {SAMPLES} samples {measured:.4f}%, hand {hand:.4f}%, mean {statistics.fmean(values):.4f}%; "
          f"r_kohm mean {statistics.fmean(totals):.5f}, sigma {statistics.stdev(totals):.5f}")
    assert abs(measured / hand - 1) <= TOLERANCE, f"{measured:.4f}% measured against {hand:.4f}% by hand"


def test_kit_values(kit):
    assert kit.sheet == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    assert (kit.instance_gain, kit.model_gain, kit.contact) == pytest.approx((0.006, 0.006, 35.0))
    assert (kit.tc1, kit.tc2, kit.contact_tc1) == (170e-6, 0.4e-6, -950e-6)
    assert (kit.mismatch_sheet, kit.mismatch_width, kit.mismatch_length) == (1.5, 0.01, 0.01)


def test_minimum_sizes_are_the_kits():
    values = json.loads((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
                         / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())["techParams"]
    assert tech.RULES["Rppd.a"] == values["Rppd_a"] == float(values["rppd_minW"].rstrip("u"))
    assert tech.RULES["Rppd.e"] == values["Rppd_e"] == float(values["rppd_minL"].rstrip("u"))


# sizing from a target

def test_target_sets_the_length(kit, array):
    total = array.segments * kit.segment(array.w, array.l)
    # l is rounded to the 5 nm grid, which is 0.05% of 9.46 um
    assert total == pytest.approx(10000.0, rel=5e-4)
    assert kit.segment(1.0, kit.length(1.0, 2500.0)) == pytest.approx(2500.0, rel=1e-12)


def test_target_sets_the_count(kit):
    # the fewest segments of at most 10 um: just at and just past four full segments
    four = 4 * kit.segment(1.0, 10.0)
    assert cells.Serpentine("four", w=1.0, r=four - 1).segments == 4
    assert cells.Serpentine("five", w=1.0, r=four + 1).segments == 5


def test_spread_of_one_segment(kit):
    # the kit's three terms for a 1 x 10 um segment, each with the instance's own w + 0.006 um
    sheet = 0.015 / (10 * 1.006) ** 0.5
    width = 0.01 / 10**0.5 / 1.012
    length = 0.01 / 1.006**0.5 / 10
    assert kit.spread(1.0, 10.0) == pytest.approx((sheet**2 + width**2 + length**2) ** 0.5)


def test_halves_need_a_segment(kit):
    with pytest.raises(ValueError):
        resistance.halves(kit, 1.0, 10.0, 0)


@pytest.mark.parametrize("figures", [[8.9, 10.0, 11.1], [11.1, 10.0, 8.9], [10.0, 11.1, 8.9]])
def test_band_takes_the_extremes(figures):
    least, greatest = resistance.band(figures, 0.01)
    assert (least, greatest) == pytest.approx((8.9 * 0.99, 11.1 * 1.01))


def test_unknown_section(kit):
    with pytest.raises(resistance.KitError, match="not one of"):
        kit.segment(1.0, 10.0, "fast")


# kit files that can't be read

@pytest.fixture
def kit_copy(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in (resistance.CORNERS_FILE, resistance.MODELS_FILE, resistance.MISMATCH_FILE):
        (folder / name).write_text((resistance.kit_models() / name).read_text())
    return folder


def change(path, old, new, within_rppd=False):
    text = path.read_text()
    if within_rppd:
        start = text.index(".subckt rppd ")
        end = text.index(".ends rppd", start)
        part = text[start:end]
        assert old in part
        text = text[:start] + part.replace(old, new, 1) + text[end:]
    else:
        assert old in text
        text = text.replace(old, new, 1)
    path.write_text(text)


def test_copy_reads_like_the_kit(kit_copy, kit):
    assert resistance.read_rppd(kit_copy) == kit


@pytest.mark.parametrize("name", [resistance.CORNERS_FILE, resistance.MODELS_FILE, resistance.MISMATCH_FILE])
def test_missing_file(kit_copy, name):
    (kit_copy / name).unlink()
    with pytest.raises(resistance.KitError, match="can't read"):
        resistance.read_rppd(kit_copy)


@pytest.mark.parametrize("old, new, says", [
    (".param rsh_rppd  = 260.0", ".param rsh_rppd  = 2x60.0", "not a number"),
    (".param rsh_rppd  = 234.0", ".param rsh_rppd  = -234.0", "not a positive sheet resistance"),
    (".param rsh_rppd  = 286.0", "", "set 0 times"),
    (".param rsh_rppd  = 260.0", ".param rsh_rppd  = 260.0\n  .param rsh_rppd  = 250.0", "set 2 times"),
    (".LIB res_bcs\n", ".LIB res_best\n", "no section res_bcs"),
])
def test_garbled_corners(kit_copy, old, new, says):
    change(kit_copy / resistance.CORNERS_FILE, old, new)
    with pytest.raises(resistance.KitError, match=says):
        resistance.read_rppd(kit_copy)


@pytest.mark.parametrize("old, new, says", [
    ("+weff=w+0.006e-6", "+weff=w*1.006", "not w plus a number"),
    ("+leff=(b+1)*l+(2/kappa*weff+ps)*b", "+leff=(b+1)*l*1.01+(2/kappa*weff+ps)*b", "leff"),
    ("+rz=rzspec/w-(postsim>0)*rqrc/w", "+rz=rzspec/(w*w)", "rz"),
    ("+rzspec=35e-6", "+rzspec=3S5e-6", "rzspec"),
    ("+xw=0.006", "+xw=0.0o6", "xw"),
    ("+tc1=170e-6", "+tc1=170e-6\n+tnom=25", "tnom"),
    ("+tc1=170e-6", "", "tc1"),
    ("NR1 1 bn 2 dt res_rppd L=leff W=weff", "NR1 1 bn 2 dt res_rppd L=l W=weff", "does not place"),
    (".model res_rppd r3_cmc", ".model res_rppd2 r3_cmc", "res_rppd cards"),
])
def test_garbled_models(kit_copy, old, new, says):
    change(kit_copy / resistance.MODELS_FILE, old, new, within_rppd=True)
    with pytest.raises(resistance.KitError, match=says):
        resistance.read_rppd(kit_copy)


@pytest.mark.parametrize("old, new, says", [
    ("+sw_mman=1", "+sw_mman=0", "sw_mman"),
    ("+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'", "+nsmm_rsh='agauss(0, 1, 1)'", "nsmm_rsh"),
    ("+smm_rsh=1.5", "+smm_rsh=-1.5", "not a positive sigma"),
    ("+smm_w=0.01", "", "smm_w"),
    ("+weff=w+0.006e-6", "+weff=w+0.01e-6", "geometry differs"),
])
def test_garbled_mismatch(kit_copy, old, new, says):
    change(kit_copy / resistance.MISMATCH_FILE, old, new, within_rppd=True)
    with pytest.raises(resistance.KitError, match=says):
        resistance.read_rppd(kit_copy)


def test_missing_subcircuit(kit_copy):
    path = kit_copy / resistance.MODELS_FILE
    path.write_text(re.sub(r"(?m)^\.subckt rppd\b", ".subckt rppd_old", path.read_text()))
    with pytest.raises(resistance.KitError, match="no subcircuit rppd"):
        resistance.read_rppd(kit_copy)


def test_wrong_kit():
    with pytest.raises(resistance.KitError, match="does not exist"):
        resistance.kit_models("nokit")


def test_no_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(resistance.KitError, match="PDK_ROOT is not set"):
        resistance.read_rppd()

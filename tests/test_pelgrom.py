"""The Pelgrom hand figure against the kit's own mismatch runs, and how the kit files are read."""

import math
import random
import re
import statistics
import tomllib
from pathlib import Path

import pytest

from jamlay import cells, ngspice, pelgrom

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 40
SEEDS = range(1001, 1001 + SAMPLES)

# The sample sigma of 40 draws has a relative spread of 1/sqrt(2*39), about 11%, so 35% is
# three of those. A hand figure off by a factor of two lands far outside either way.
TOLERANCE = 0.35


def bench_body(name):
    """The testbench without its title line and .end, so that a header can go in front."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def mismatch_deck(name, seed):
    models = pelgrom.kit_models()
    return "\n".join([
        f"* {name} mismatch sample {seed}",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ",
        f".option seed={seed}",
        ".temp 27",
        ".param vdd=3.3",
        cells.CELLS[name]().subcircuit(),
        bench_body(name),
        ".end",
        "",
    ])


def corners():
    with open(ROOT / "signoff" / "primitives.limits.toml", "rb") as handle:
        return tomllib.load(handle)["corner"]


def nominal_deck(name, corner, probes):
    models = pelgrom.kit_models()
    body = bench_body(name).replace("print offset_mv gm_us", "op\nprint " + " ".join(probes))
    return "\n".join([
        f"* {name} at {corner['name']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        cells.CELLS[name]().subcircuit(),
        body,
        ".end",
        "",
    ])


# bias

@pytest.mark.parametrize("name", sorted(pelgrom.BIAS))
def test_bias_matches_bench(name):
    line = re.search(r"(?m)^\.param (.*)$", (ROOT / "benches" / f"{name}.sp").read_text())[1]
    values = dict(re.findall(r"(\w+)=(\S+)", line))
    assert float(values["vcm"]) == pelgrom.BIAS[name]["gate"]
    assert float(values["itail"].rstrip("m")) * 1e-3 == pytest.approx(2 * pelgrom.BIAS[name]["side"])


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner["name"])
@pytest.mark.parametrize("name", ["diffpair_cc_n", "diffpair_id_p"])
def test_pairs_stay_saturated(name, corner, tmp_path):
    # 0.1 V over VDSAT, the margin that the amplifier's search holds on its load and tail
    kind = pelgrom.DEVICES[cells.CELLS[name]().device]
    probes = [f"@n.xdut.x{unit}1.nsg13_hv_{kind}[{what}]" for unit in "ab" for what in ("vds", "vdss")]
    log = ngspice.run(nominal_deck(name, corner, probes + ["v(s)"]), tmp_path)
    print(f"{name} {corner['name']}: source at {ngspice.printed(log, 'v(s)'):.3f} V")
    for unit in "ab":
        vds = abs(ngspice.printed(log, f"@n.xdut.x{unit}1.nsg13_hv_{kind}[vds]"))
        vdsat = abs(ngspice.printed(log, f"@n.xdut.x{unit}1.nsg13_hv_{kind}[vdss]"))
        print(f"{name} {corner['name']} x{unit}1: VDS {vds:.3f} V, VDSAT {vdsat:.3f} V")
        assert vds - vdsat >= 0.1, f"{name} at {corner['name']}: x{unit}1 has VDS {vds:.3f} V against VDSAT {vdsat:.3f} V"


# offset hand check

@pytest.mark.parametrize("name", ["diffpair_cc_n", "diffpair_id_p"])
def test_hand_offset_matches_mismatch_runs(name, tmp_path):
    offset, _, _ = pelgrom.reference(name, tmp_path / "unit")
    offsets = []
    for seed in SEEDS:
        log = ngspice.run(mismatch_deck(name, seed), tmp_path / f"sample_{seed}")
        offsets.append(ngspice.printed(log, "offset_mv"))

    assert len(set(offsets)) == SAMPLES, "samples repeat, so mismatch is not acting"
    measured = 3 * statistics.stdev(offsets)
    hand = 3 * offset.sigma * 1e3
    print(f"{name}: 3 sigma of {SAMPLES} samples {measured:.3f} mV, hand {hand:.3f} mV")
    assert abs(measured / hand - 1) <= TOLERANCE, f"{name}: {measured:.3f} mV measured against {hand:.3f} mV by hand"


def test_split_fingers_keep_the_area_terms(tmp_path):
    joined = pelgrom.reference("diffpair_cc_n", tmp_path / "joined")[0]
    split = pelgrom.reference("diffpair_cc_n", tmp_path / "split", split=True)[0]
    # gm/ID and the length slope come from two different unit runs, so they agree only closely
    assert split.threshold == pytest.approx(joined.threshold, rel=1e-9)
    assert split.mobility == pytest.approx(joined.mobility, rel=1e-3)
    assert split.width == pytest.approx(joined.width * math.sqrt(2), rel=1e-3)
    assert split.length == pytest.approx(joined.length / math.sqrt(2), rel=1e-3)


def test_kit_values():
    nmos = pelgrom.read_mismatch("sg13_hv_nmos")
    pmos = pelgrom.read_mismatch("sg13_hv_pmos")
    assert (nmos.delvto, nmos.factuo, nmos.dw, nmos.dl) == (0.007, 0.005, 3e-9, 3e-9)
    assert (pmos.delvto, pmos.factuo, pmos.dw, pmos.dl) == (0.0045, 0.004, 3e-9, 3e-9)


# kit files that can't be read

@pytest.fixture
def kit_copy(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in (pelgrom.VALUES_FILE, pelgrom.MODELS_FILE):
        (folder / name).write_text((pelgrom.kit_models() / name).read_text())
    return folder


def test_copy_reads_like_the_kit(kit_copy):
    assert pelgrom.read_mismatch("sg13_hv_nmos", kit_copy) == pelgrom.read_mismatch("sg13_hv_nmos")


@pytest.mark.parametrize("name", [pelgrom.VALUES_FILE, pelgrom.MODELS_FILE])
def test_missing_file(kit_copy, name):
    (kit_copy / name).unlink()
    with pytest.raises(pelgrom.MismatchError, match="can't read"):
        pelgrom.read_mismatch("sg13_hv_nmos", kit_copy)


@pytest.mark.parametrize("old, new, says", [
    ("sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mm  = 0.0o7", "not a number"),
    ("sg13g2_hv_nmos_factuo_mm  = 0.005", "sg13g2_hv_nmos_factuo_mm  =", "set 0 times"),
    (".param sg13g2_hv_nmos_dl_mm      = 3e-9", "", "set 0 times"),
    ("sg13g2_hv_nmos_dw_mm      = 3e-9", "sg13g2_hv_nmos_dw_mm      = -3e-9", "not a positive sigma"),
    (".param sg13g2_hv_pmos_delvto_mm", ".param sg13g2_hv_nmos_dl_mm = 4e-9\n.param sg13g2_hv_pmos_delvto_mm", "set 2 times"),
])
def test_garbled_values(kit_copy, old, new, says):
    path = kit_copy / pelgrom.VALUES_FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(pelgrom.MismatchError, match=says):
        pelgrom.read_mismatch("sg13_hv_nmos", kit_copy)


def test_changed_scaling_in_models(kit_copy):
    path = kit_copy / pelgrom.MODELS_FILE
    text = path.read_text()
    changed = text.replace("sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_nmos_delvto_mm/sqrt(m*l*1e6)", 1)
    assert changed != text
    path.write_text(changed)
    with pytest.raises(pelgrom.MismatchError, match="delvto enters"):
        pelgrom.read_mismatch("sg13_hv_nmos", kit_copy)


def test_missing_subcircuit(kit_copy):
    path = kit_copy / pelgrom.MODELS_FILE
    path.write_text(re.sub(r"(?m)^\.subckt sg13_hv_pmos\b", ".subckt sg13_hv_pmos_old", path.read_text()))
    with pytest.raises(pelgrom.MismatchError, match="no subcircuit"):
        pelgrom.read_mismatch("sg13_hv_pmos", kit_copy)


def test_wrong_kit():
    with pytest.raises(pelgrom.MismatchError, match="does not exist"):
        pelgrom.kit_models("nokit")


def test_unknown_device(kit_copy):
    with pytest.raises(pelgrom.MismatchError, match="not one of"):
        pelgrom.read_mismatch("sg13_lv_nmos", kit_copy)


# largest values, in both orders

@pytest.mark.parametrize("values", [
    [1.0, 2.0, 6.0],
    [6.0, 2.0, 1.0],
    [-1.0, -2.0, -6.0],
    [-6.0, -2.0, -1.0],
])
def test_band_edge_takes_the_larger_end(values):
    # mean +-3 and sigma sqrt(7), so the far end is 3 + 3 sqrt(7) in size on either side
    assert pelgrom.band_edge(values) == pytest.approx(3 + 3 * math.sqrt(7))


def test_limit_takes_the_larger_figure():
    small = pelgrom.Offset(1e-3, 0.0, 0.0, 0.0)
    large = pelgrom.Offset(2e-3, 0.0, 0.0, 0.0)
    k = pelgrom.allowance(SAMPLES)
    assert pelgrom.offset_limit([small, large]) == pytest.approx(k * 2e-3)
    assert pelgrom.offset_limit([large, small]) == pytest.approx(k * 2e-3)


def test_allowance_against_drawn_samples():
    # Fixed seed and count: 20000 sets of 40 normal draws, whose 99th percentile of
    # |mean| + 3 s has a spread well under 1%.
    draws = random.Random(7)
    edges = []
    for _ in range(20000):
        values = [draws.gauss(0.0, 1.0) for _ in range(SAMPLES)]
        edges.append(abs(statistics.fmean(values)) + 3 * statistics.stdev(values))
    edges.sort()
    assert pelgrom.allowance(SAMPLES) == pytest.approx(edges[int(0.99 * len(edges))], rel=0.01)

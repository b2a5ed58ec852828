"""Each kind of large-signal figure at tt against a hand calculation or a second simulation."""

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from jamlay import capacitance, ngspice, resistance
from jamlay.tia import largesignal, netlist, oppoint

from test_return_ratio import ROOT, copy_project

CORNER = ngspice.corners(oppoint.LIMITS)["tt"]
BENCHES = ("startup", "overload", "pulse", "dc", "ac")
PULSE_END = 2.0015e-6       # the 50% point of the overload pulse's falling edge, from its source line


def sim(root, config, benches, out):
    command = ["signoff", "sim", str(config), *benches, "--corner", "tt", "--schematic", "--samples", "0",
               "--out", str(out), "-j", "1"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=1200)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    # exit 1 only says that a row went unmeasured or failed here; the figures are judged below
    assert done.returncode in (0, 1), done.stdout + done.stderr
    return out / "spec"


def figures(spec, bench):
    text = (spec / bench / "tt" / "run.log").read_text()
    post = (spec / bench / "tt" / "post.log").read_text()
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({ngspice.NUMBER})\s*$", text + "\n" + post):
        found[name] = float(value)
    return found


def control(deck, block):
    """A bench's deck with its control block replaced."""
    text = (ROOT / "benches" / deck).read_text()
    return re.sub(r"(?ms)^\.control$.*?^\.endc$", block.strip(), text)


# the overload again with a four times finer step, its recovery measured by ngspice itself
OVERLOAD_FINE = f"""
.control
op
let rest = v(out)
tran 0.2n 6u 0 0.5n
let miss = abs(v(out) - op1.rest)
meas tran back when miss=1e-3 fall=last
let recover_fine_ns = (back - {PULSE_END})*1e9
print recover_fine_ns
.endc
"""

# the small-signal transimpedance at 10 kHz at zero input and at the end of the swing
SWING_AC = """
.control
alterparam iend=0
reset
ac lin 1 10k 10k
let zt_zero = mag(v(out))
alterparam iend={iend}
reset
ac lin 1 10k 10k
let zt_end = mag(v(out))
let zt_ratio = zt_end/ac1.zt_zero
print zt_ratio
.endc
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = copy_project(tmp_path_factory.mktemp("project"))
    return root, sim(root, root / "signoff" / "tia.toml", BENCHES, root / "build" / "runs")


@pytest.fixture(scope="module")
def second(runs):
    """The overload with a finer step and the AC transimpedance at the swing's end, in one signoff sim."""
    root, spec = runs
    wave = largesignal.table(spec / "dc" / "tt" / "dc.txt", ("i-sweep", "v(out)"))
    low = figures(spec, "dc")["out_low_v"]
    current, out = wave["i-sweep"], wave["v(out)"]
    rising = current >= 0
    end = float(np.interp(low, out[rising][::-1], current[rising][::-1]))
    swing_deck = control("dc.sp", SWING_AC.replace("{iend}", f"{end:.6e}"))
    swing_deck = swing_deck.replace("iph 0 in dc 0\n", "iph 0 in dc {iend} ac 1\n.param iend=0\n")
    (root / "benches" / "overload_fine.sp").write_text(control("overload.sp", OVERLOAD_FINE))
    (root / "benches" / "swing_ac.sp").write_text(swing_deck)
    config = root / "signoff" / "hand.toml"
    config.write_text('include = "signoff/tia.limits.toml"\n\n[library]\ncells = ["tia"]\nlayout = ""\n'
                      'schematic = "build/spice/tia.spice"\n\n'
                      '[[bench]]\nname = "overload_fine"\ndeck = "benches/overload_fine.sp"\n\n'
                      '[[bench]]\nname = "swing_ac"\ndeck = "benches/swing_ac.sp"\n')
    out = sim(root, config, ("overload_fine", "swing_ac"), root / "build" / "second")
    return {name: float(value) for bench in ("overload_fine", "swing_ac")
            for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({ngspice.NUMBER})\s*$",
                                          (out / bench / "tt" / "run.log").read_text())}


def test_fast_ramp_settles_as_the_reference_filter_does(runs):
    """vref_f starts near 0 V and charges through R_filt into C_filt, so out enters its 1 mV window
    about tau ln(out / 1 mV) after the reference comes up, which is close to the ramp's 90% mark."""
    _, spec = runs
    design = netlist.read()
    r_filt, c_filt = design["r_filt"], design["c_filt"]
    rppd, cmim = resistance.read_rppd(), capacitance.read_model()
    ohms = r_filt["segments"] * rppd.segment(r_filt["w"], r_filt["l"], "typ", CORNER.temp)
    farads = c_filt["rows"] * c_filt["columns"] * capacitance.unit(cmim, "typ", c_filt["side"], c_filt["side"],
                                                                     CORNER.temp)
    found = figures(spec, "startup")
    hand = ohms * farads * math.log(found["out_op_v"] / largesignal.WINDOW) * 1e6
    assert 150e3 < ohms < 250e3 and 15e-12 < farads < 25e-12
    assert found["settle_us"] == pytest.approx(hand, rel=0.15)


def test_supply_step_against_the_operating_point_runs(runs, tmp_path):
    _, spec = runs
    found = figures(spec, "startup")
    points = oppoint.run([CORNER], tmp_path, (oppoint.LOW, oppoint.HIGH))["tt"]
    change = oppoint.step(points[oppoint.LOW], points[oppoint.HIGH])
    assert found["step_95_mv"] == pytest.approx(change.out * 1e3, rel=0.05, abs=0.002)


def test_both_ramps_end_at_the_operating_point_current(runs):
    _, spec = runs
    found = figures(spec, "startup")
    assert found["idd_end_ma"] == pytest.approx(found["idd_op_ma"], rel=0.01)
    assert found["idd_end_slow_ma"] == pytest.approx(found["idd_op_ma"], rel=0.01)


def test_stress_against_the_node_voltages_at_the_top_of_the_pulse(runs):
    _, spec = runs
    found = figures(spec, "overload")
    hand = max(abs(found["in_top_v"] - found["tail_top_v"]), abs(found["in_top_v"] - found["p2_top_v"]))
    assert hand - 1e-4 <= found["stress_v"] <= 1.1 * hand


def test_recovery_against_a_finer_run_measured_by_ngspice(runs, second):
    _, spec = runs
    assert figures(spec, "overload")["recover_ns"] == pytest.approx(second["recover_fine_ns"], rel=0.1, abs=2)


def test_step_settling_against_the_bandwidth(runs):
    """A single pole at the -3 dB frequency enters 1% of its step after ln(100)/(2 pi f)."""
    _, spec = runs
    hand = math.log(100) / (2 * math.pi * figures(spec, "ac")["bw_mhz"] * 1e6) * 1e9
    assert figures(spec, "pulse")["settle_ns"] == pytest.approx(hand, rel=0.25)


def test_the_swing_ends_where_the_small_signal_transimpedance_has_moved_by_a_tenth(second):
    assert abs(second["zt_ratio"] - 1) == pytest.approx(0.1, abs=0.02)

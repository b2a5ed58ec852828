"""The amplifier's benches as written: the same nodeset and live check everywhere, and runs long enough to fail."""

import re
import tomllib
from pathlib import Path

import pytest

from jamlay import ngspice
from jamlay.tia import largesignal, netlist, oppoint

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "tia.toml", ROOT / "signoff" / "crossings.toml"]
LIMITS = ROOT / "signoff" / "tia.limits.toml"


def benches(config):
    with open(config, "rb") as handle:
        return tomllib.load(handle)["bench"]


def limit(row):
    with open(LIMITS, "rb") as handle:
        return next(entry["max"] for entry in tomllib.load(handle)["spec"] if entry["name"] == row)


EVERY = [(config.name, entry) for config in CONFIGS for entry in benches(config)]


@pytest.mark.parametrize("config,entry", EVERY, ids=[f"{name}:{entry['name']}" for name, entry in EVERY])
def test_every_bench_starts_from_the_live_point(config, entry):
    deck = (ROOT / entry["deck"]).read_text()
    assert oppoint.NODESET in deck.splitlines()
    assert re.search(r"(?m)^print idd_op_ma vrb_op_v$|^print out_\w+ idd_op_ma vrb_op_v$", deck)
    command = entry["post"].split()
    assert command[:3] == [".venv/bin/python", "-m", "jamlay.tia.largesignal"]
    assert command[3] in largesignal.BENCHES


SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def seconds(word):
    number, suffix = re.fullmatch(r"([0-9.]+)([munp]?)", word.lower()).groups()
    return float(number) * SCALE.get(suffix, 1)


def tran_stops(deck):
    """The stop time of each tran line of a deck, in seconds."""
    text = (ROOT / "benches" / deck).read_text()
    return [seconds(stop) for stop in re.findall(r"(?m)^tran \S+ (\S+)", text)]


def test_number_reader():
    assert tran_stops("pulse.sp") == [pytest.approx(0.6e-6)]


# A run that never settles reports its whole span after the mark, which must fail the row.

def test_both_ramps_run_past_the_start_up_limit():
    fast, slow = tran_stops("startup.sp")
    assert (fast - 0.9e-6) * 1e6 > 2 * limit("startup")
    assert (slow - 0.9e-3) * 1e6 > 2 * limit("startup_slow")


def test_the_post_expects_the_ramps_to_stop_where_the_deck_stops_them():
    assert tran_stops("startup.sp") == [pytest.approx(stop, rel=1e-9) for _, _, stop in largesignal.RAMPS]


def test_overload_runs_past_the_recovery_limit():
    (stop,) = tran_stops("overload.sp")
    assert (stop - 2e-6) * 1e9 > 2 * limit("overload_recovery")


def test_the_step_runs_past_the_settling_limit():
    (stop,) = tran_stops("pulse.sp")
    assert (stop - 0.2e-6) * 1e9 > 2 * limit("settling")


def test_the_nominal_file_covers_every_corner_and_crossing():
    text = largesignal.NOMINAL.read_text()
    assert text.startswith("# written by python -m jamlay.tia.nominal")
    for name in oppoint.corners():
        idd, vrb = largesignal.nominal(name)
        assert idd > 0 and vrb > 0


def test_the_nominal_file_is_the_design_at_tt(tmp_path):
    """The nominal file must follow design/tia.toml: .op at tt, again, within 1%."""
    corner = ngspice.corners(LIMITS)["tt"]
    spice = tmp_path / "tia.spice"
    assert netlist.main(["--out", str(spice)]) == 0
    here = oppoint.run([corner], tmp_path / "runs", (oppoint.HIGH,), spice)["tt"][oppoint.HIGH]
    idd, vrb = largesignal.nominal("tt")
    assert here.idd * 1e3 == pytest.approx(idd, rel=0.01)
    assert here.nodes["rb"] == pytest.approx(vrb, rel=0.01)

"""Sizes of the wrong kind in the design file are refused by every reader of it, and nothing is written."""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jamlay.sizes import SizeError
from jamlay.tia import evaluate, netlist, rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "design_sizes.toml"
ENTRIES = tomllib.loads(CASES.read_text())["case"]
READERS = ("netlist", "rules", "evaluator")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value + '"'
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    return repr(value)


def edited(text, block, key, value):
    """The design file with one size of one block replaced; the key must be set there exactly once."""
    section = re.search(rf"(?ms)^\[{re.escape(block)}\][^\n]*\n(.*?)(?=^\[|\Z)", text)
    assert section, f"no [{block}] in the design file"
    body, count = re.subn(rf"(?m)^{re.escape(key)}\s*=.*$", f"{key} = {toml_value(value)}", section[1])
    assert count == 1, f"[{block}] sets {key} {count} times"
    return text[:section.start(1)] + body + text[section.end(1):]


def same(a, b):
    return type(a) is type(b) and (a == b or (isinstance(a, float) and math.isnan(a) and math.isnan(b)))


def run(module, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file())


@pytest.fixture
def copy(tmp_path, request):
    case = request.param
    path = tmp_path / "design" / "tia.toml"
    path.parent.mkdir()
    path.write_text(edited(netlist.DESIGN.read_text(), case["block"], case["key"], case["value"]))
    design = netlist.read(path)
    assert same(design[case["block"]][case["key"]], case["value"]), "the edit did not land"
    return case, path, design


REFUSED = [case for case in ENTRIES if case["expect"] == "refused"]
ACCEPTED = [case for case in ENTRIES if case["expect"] == "accepted"]


@pytest.mark.parametrize("copy", REFUSED, ids=[case["name"] for case in REFUSED], indirect=True)
def test_refused_edit(copy, tmp_path):
    case, path, design = copy
    readers = case.get("readers", READERS)
    assert set(readers) <= set(READERS) and "netlist" in readers and "evaluator" in readers
    named = f"[{case['block']}] {case['key']}:"

    out = tmp_path / "out"
    result = run("jamlay.tia.netlist", "--design", str(path), "--out", str(out / "tia.spice"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert named in result.stderr and "Traceback" not in result.stderr, result.stderr
    assert not out.exists()

    if "rules" in readers:
        with pytest.raises(netlist.DesignError, match=re.escape(named)):
            rules.derive(design)

    good, errors = evaluate.buildable([design])
    assert good == [] and named in errors[0], errors
    with pytest.raises((netlist.DesignError, SizeError), match=re.escape(named)):
        evaluate.view_circuit([design], out)
    assert not out.exists()

    # the search's evaluator on the file scores the point as unbuildable without running ngspice
    result = run("jamlay.tia.evaluate", "--design", str(path), "--out", str(out))
    assert result.returncode == 1, result.stdout + result.stderr
    assert named in result.stdout + result.stderr and "Traceback" not in result.stderr, result.stderr
    assert not out.exists()


@pytest.mark.parametrize("copy", ACCEPTED, ids=[case["name"] for case in ACCEPTED], indirect=True)
def test_accepted_edit(copy, tmp_path):
    case, path, design = copy
    out = tmp_path / "out"
    result = run("jamlay.tia.netlist", "--design", str(path), "--out", str(out / "tia.spice"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert written(out) == ["tia.spice", "tia_view.spice"]
    derived = rules.derive(design)
    assert evaluate.buildable([design]) == ([0], {})
    evaluate.view_circuit([design], out / "view")
    assert written(out / "view") == ["tia_view.spice"]
    assert derived[case["block"]][case["key"]] == case["value"]


def test_both_kinds_of_case():
    assert len(REFUSED) >= 10 and len(ACCEPTED) >= 3
    assert {"pair_w_string", "rf_l_string"} <= {case["name"] for case in REFUSED}


# the edit helper itself

def test_edit_changes_one_line():
    text = netlist.DESIGN.read_text()
    changed = edited(text, "rf", "l", "9.65")
    difference = [(old, new) for old, new in zip(text.splitlines(), changed.splitlines()) if old != new]
    assert difference == [("l = 9.65", 'l = "9.65"')]


@pytest.mark.parametrize("block, key", [("rf", "ratio"), ("no_block", "w")])
def test_edit_of_a_size_not_there_fails(block, key):
    with pytest.raises(AssertionError):
        edited(netlist.DESIGN.read_text(), block, key, 1.0)


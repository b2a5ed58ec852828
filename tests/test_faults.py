"""The amplifier's planted faults: each patch applies to a copy, the copy builds, and the netlist shows the fault."""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tia.toml"

with open(CONFIG, "rb") as handle:
    FAULTS = {entry["name"]: entry for entry in tomllib.load(handle)["fault"]}


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends {name}\b", text)
    return found[0] if found else None


def top(text):
    return subcircuit(text, "tia")


# what each faulted netlist must show, against the netlist as drawn
EFFECTS = {
    "startup_removed": lambda text: "tia_startup_inject" not in top(text) and "tia_startup_sense" in top(text),
    "clamp_removed": lambda text: "tia_clamp" not in top(text) and "tia_rf" in top(text),
    "rf_halved": lambda text: re.search(r"rppd w=1u l=4\.825u", subcircuit(text, "tia_rf")) is not None,
    "pair_quartered": lambda text: re.search(r"sg13_hv_pmos w=4\.7u l=0\.5u ng=2", subcircuit(text, "tia_pair"))
    is not None,
}


def build(root):
    """The netlist of a copy of the project, written by the copy's own generator."""
    out = root / "build" / "spice" / "tia.spice"
    done = subprocess.run([sys.executable, "-m", "jamlay.tia.netlist", "--out", str(out)], cwd=root,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return out.read_text()


def copy(root):
    for name in ("jamlay", "design"):
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    return root


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return build(copy(tmp_path_factory.mktemp("drawn")))


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_each_fault_applies_builds_and_shows(name, tmp_path, drawn):
    entry = FAULTS[name]
    patch = ROOT / entry["patch"]
    assert patch.read_text().startswith("Deliberate test bug:")
    root = copy(tmp_path)
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    faulted = build(root)
    effect = EFFECTS[Path(entry["patch"]).stem]
    assert effect(faulted), f"{name}: the faulted netlist does not show the fault"
    assert not effect(drawn), f"{name}: the netlist as drawn already shows the fault"


def test_every_patch_in_the_folder_has_an_entry_or_its_own_test():
    used = {Path(entry["patch"]).name for entry in FAULTS.values()}
    # the swapped Tian probe is applied by the return-ratio test
    assert {path.name for path in (ROOT / "tests" / "faults").glob("*.patch")} == used | {"loop_probe_swapped.patch"}


def test_the_start_up_and_clamp_faults_sit_on_the_rows_they_guard():
    assert FAULTS["startup_removed"]["fails"].startswith("spec:startup/")
    assert FAULTS["startup_removed_slow"]["fails"].startswith("spec:startup_slow/")
    assert FAULTS["clamp_removed"]["fails"].startswith("spec:input_stress/")

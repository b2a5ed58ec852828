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
    # the swapped Tian probe is applied by the return-ratio test, the cut core by its own test below
    own = {"loop_probe_swapped.patch", "core_cut.patch"}
    assert {path.name for path in (ROOT / "tests" / "faults").glob("*.patch")} == used | own


def test_the_start_up_and_clamp_faults_sit_on_the_rows_they_guard():
    assert FAULTS["startup_removed"]["fails"].startswith("spec:startup/")
    assert FAULTS["startup_removed_slow"]["fails"].startswith("spec:startup_slow/")
    assert FAULTS["clamp_removed"]["fails"].startswith("spec:input_stress/")


# The cut bias core: R_B off vss, the start-up injector still in

CORE_CUT = ROOT / "tests" / "faults" / "core_cut.patch"
LIMITS = ROOT / "signoff" / "tia.limits.toml"


def r_b_nets(text):
    found = re.search(r"(?m)^xr_b (\S+) (\S+) (\S+) tia_r_b$", top(text))
    assert found, "the netlist has no instance of tia_r_b"
    return found.groups()


def instances_on(text, net):
    return [line for line in top(text).splitlines()[1:-1] if net in line.split()[1:-1]]


def plant_core_cut(root):
    root = copy(root)
    check = subprocess.run(["git", "apply", "--check", str(CORE_CUT)], cwd=root, capture_output=True, text=True)
    assert check.returncode == 0, check.stderr
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(CORE_CUT)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return root, build(root)


def test_core_cut_applies_builds_and_leaves_r_b_off_vss(tmp_path, drawn):
    assert CORE_CUT.read_text().startswith("Deliberate test bug:")
    _, faulted = plant_core_cut(tmp_path)

    assert r_b_nets(drawn)[:2] == ("rb", "vss")
    upper, lower, bulk = r_b_nets(faulted)
    assert (upper, bulk) == ("rb", "vss")
    assert lower != "vss"
    assert [line.split()[0] for line in instances_on(faulted, lower)] == ["xr_b"]

    # the rest of the core and the start-up are as drawn
    changed = set(top(faulted).splitlines()) ^ set(top(drawn).splitlines())
    assert {line.split()[0] for line in changed} == {"xr_b"}
    for name in ("tia_startup_inject", "tia_startup_sense", "tia_core_n", "tia_r_b"):
        assert subcircuit(faulted, name) == subcircuit(drawn, name)


def test_core_cut_fails_the_startup_bench_at_tt(tmp_path, monkeypatch):
    from test_largesignal_hand import sim

    root, _ = plant_core_cut(tmp_path)
    shutil.copytree(ROOT / "benches", root / "benches")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    (root / ".venv").symlink_to(ROOT / ".venv")
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    spec = sim(root, root / "signoff" / "tia.toml", ("startup",), root / "build" / "runs")

    monkeypatch.setenv("SIGNOFF_DIR", str(spec / "startup" / "tt"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    post = subprocess.run([".venv/bin/python", "-m", "jamlay.tia.largesignal", "startup"], cwd=root,
                          capture_output=True, text=True, timeout=120)
    if post.returncode:
        assert re.search(r"(?m)^jamlay: startup bench: \.op at tt is not the live operating point: ", post.stderr), \
            post.stdout + post.stderr
        return

    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", post.stdout))
    for row in ("startup", "startup_slow"):
        figure = rows[row]["figure"].removeprefix("startup.")
        assert figure in printed, f"the post printed no {figure}: {post.stdout}"
        assert float(printed[figure]) > rows[row]["max"], f"{figure} = {printed[figure]} passes row {row}"

"""Our own layout rules (rules/check.py) on cases just inside and just past each limit."""

import importlib.util
import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "check.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rules_cases  # noqa: E402

CASES = rules_cases.every()


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=300, env=environment)


def report(stdout):
    """Each file's rules as {rule: (verdict, figure and text)}, and the files that could not be checked."""
    files, unreadable, current = {}, {}, None
    for line in stdout.splitlines():
        if line.startswith("  ") and current is not None:
            rule, verdict, rest = line.split(None, 2)
            files[current][rule] = (verdict, rest)
        elif ": CANNOT CHECK: " in line:
            path, reason = line.split(": CANNOT CHECK: ", 1)
            unreadable[Path(path).stem] = reason
            current = None
        elif ": top cell " in line:
            current = Path(line.split(": top cell ")[0]).stem
            files[current] = {}
    return files, unreadable


def figure(rest):
    first = rest.split()[0]
    return None if first == "-" else float(first)


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    rules_cases.write(folder)
    result = run(*sorted(folder.glob("*.gds")))
    files, unreadable = report(result.stdout)
    assert not unreadable, unreadable
    return folder, result, files


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_case(case, checked):
    _, _, files = checked
    rules = files[case.name]
    verdict, rest = rules[case.rule]
    assert verdict == case.verdict, rest
    if isinstance(case.figure, str):
        assert rest.startswith(case.figure + " "), rest
    elif case.figure is None:
        assert figure(rest) is None, rest
    else:
        # only the LU.b arcs may read high, by at most 0.25 nm and one dbu
        assert 0 <= figure(rest) - case.figure <= 0.0015, rest

    # a case is about one rule and meets all the others
    assert [rule for rule, (verdict, _) in rules.items() if verdict != "pass" and rule != case.rule] == []


def test_every_rule_is_met_and_broken(checked):
    _, _, files = checked
    rules = set(next(iter(files.values())))
    assert rules == {"LU.b", "ring", "TM2.bR"} | {f"M{n}.{kind}" for n in range(1, 6) for kind in "ef"}
    for rule in rules:
        verdicts = {case.verdict for case in CASES if case.rule == rule}
        assert verdicts == {"pass", "FAIL"}, rule


def test_worst_is_reported_in_either_order(checked):
    _, _, files = checked
    # the worse N+ area ends 23 um right of the tie's edge at x = 1 um, the closer pair lies at x = 2 or 12 um
    for name in ("lu_b_two_near_first", "lu_b_two_far_first"):
        assert " at " + name + " (23.999, " in files[name]["LU.b"][1]
    assert " at m1_e_two_closer_first (2.000, 0.600)" in files["m1_e_two_closer_first"]["M1.e"][1]
    assert " at m1_e_two_closer_last (12.000, 5.600)" in files["m1_e_two_closer_last"]["M1.e"][1]


def test_status(checked):
    folder, result, _ = checked
    assert result.returncode == 1
    assert run(folder / "lu_b_inside.gds").returncode == 0
    assert run(folder / "lu_b_past.gds").returncode == 1


def test_klayout_runs_it_alike(checked):
    folder, _, _ = checked
    program = shutil.which("klayout")
    assert program, "klayout is not on PATH"
    paths = [folder / "m1_e_inside.gds", folder / "ring_nmos_gap.gds"]
    result = subprocess.run([program, "-zz", "-r", str(SCRIPT), "-rd", "gds=" + ",".join(map(str, paths))],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1, result.stdout + result.stderr
    files = report(result.stdout)[0]
    assert files == report(run(*paths).stdout)[0]
    assert files["m1_e_inside"]["M1.e"][0] == "pass" and files["ring_nmos_gap"]["ring"][0] == "FAIL"


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds: CANNOT CHECK: " in result.stdout and "no such file" in result.stdout


def test_garbled_files(checked, tmp_path):
    folder, _, _ = checked
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 8)
    whole = (folder / "ring_nmos_closed.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    result = run(noise, cut, folder / "lu_b_inside.gds")
    assert result.returncode == 2
    files, unreadable = report(result.stdout)
    assert set(unreadable) == {"noise", "cut"}
    assert "lu_b_inside" in files


def test_no_top_cell_or_two(tmp_path):
    import klayout.db as db

    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    two = tmp_path / "two.gds"
    layout.write(str(two))
    result = run(empty, two)
    assert result.returncode == 2
    _, unreadable = report(result.stdout)
    assert "0 top cells" in unreadable["empty"]
    assert "2 top cells" in unreadable["two"]


def fake_kit(folder, drop):
    """A copy of the kit's layer definitions without one layer, under a PDK_ROOT of its own."""
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
    target = folder / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
    target.parent.mkdir(parents=True)
    lines = source.read_text().splitlines(keepends=True)
    target.write_text("".join(line for line in lines if not line.startswith(drop + " ")))
    return dict(os.environ, PDK_ROOT=str(folder))


def test_layer_that_cannot_be_resolved(checked, tmp_path):
    folder, _, _ = checked
    result = run(folder / "lu_b_inside.gds", environment=fake_kit(tmp_path, "psd_drw"))
    assert result.returncode == 2
    assert "psd_drw" in result.stderr

    unset = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(folder / "lu_b_inside.gds", environment=unset)
    assert result.returncode == 2
    assert "PDK_ROOT" in result.stderr


def library(tmp_path, cells, layout):
    config = tmp_path / "library.toml"
    config.write_text(f"[library]\ncells = {json.dumps(cells)}\nlayout = \"{layout}\"\n")
    return config


def test_library_with_a_missing_cell(checked, tmp_path):
    folder, _, _ = checked
    config = library(tmp_path, ["lu_b_inside", "not_drawn", "m1_e_inside"], f"{folder}/{{cell}}.gds")
    result = run("--library", config)
    assert result.returncode == 2
    files, unreadable = report(result.stdout)
    assert set(files) == {"lu_b_inside", "m1_e_inside"}
    assert set(unreadable) == {"not_drawn"}

    result = run("--library", config, "--cells", "lu_b_inside m1_e_inside")
    assert result.returncode == 0, result.stdout
    assert set(report(result.stdout)[0]) == {"lu_b_inside", "m1_e_inside"}

    result = run("--library", config, "--cells", "nosuchcell")
    assert result.returncode == 2
    assert "nosuchcell" in result.stderr


def test_garbled_library(tmp_path):
    config = tmp_path / "library.toml"
    config.write_text("[library\ncells = [\n")
    result = run("--library", config)
    assert result.returncode == 2
    assert "library.toml" in result.stderr

    config.write_text("[library]\nlayout = \"{cell}.gds\"\n")
    assert run("--library", config).returncode == 2


def test_limits_are_the_kits():
    specification = importlib.util.spec_from_file_location("check", SCRIPT)
    check = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(check)
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    values = json.loads(deck.read_text())["drc_rules"]

    assert check.LU_B == values["LU_b"]
    for rule, _, width, run_length, space in check.SPACING:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(rule, "Mn_" + rule[-1])
        assert (width, run_length, space) == (values[key + "_w"], values[key + "_cr"], values[key]), rule
    assert [(rule, width, run_length, space) for rule, _, width, run_length, space, _ in rules_cases.SPACING] == \
        [(rule, width, run_length, space) for rule, _, width, run_length, space in check.SPACING]


def kit_verdicts(case, folder):
    """The rules that the kit's own DRC deck flags on one case, from its report database."""
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    run_folder = folder / case.name
    result = subprocess.run([python, str(deck), f"--path={folder / case.name}.gds", f"--run_dir={run_folder}",
                             "--table=latchup", "--table=metal1"],
                            capture_output=True, text=True, timeout=300, cwd=folder)
    databases = list(run_folder.glob("*.lyrdb"))
    assert len(databases) == 1, result.stdout + result.stderr
    items = ElementTree.parse(databases[0]).getroot().find("items")
    return {item.findtext("category").strip("'") for item in items}


def test_kit_deck_flags_the_same_cases(tmp_path):
    cases = rules_cases.write(tmp_path, rules_cases.kit())
    ours, _ = report(run(*[tmp_path / f"{case.name}.gds" for case in cases]).stdout)

    for case in cases:
        kit = kit_verdicts(case, tmp_path)
        flagged = {rule for rule in ("LU.b", "M1.e") if ours[case.name][rule][0] == "FAIL"}
        if case.name == "lu_b_past":
            # The kit's LU.b drops N+ Activ that reaches within 20 um of a tie anywhere, so it misses
            # the 50 nm beyond the limit.
            assert flagged == {"LU.b"} and "LU.b" not in kit
            continue
        assert flagged == ({"LU.b", "M1.e"} if case.verdict == "FAIL" else set()), case.name
        assert flagged == kit & {"LU.b", "M1.e"}, case.name

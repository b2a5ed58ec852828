"""Shared set-up: the kit's KLayout folder and the build command line."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def kit_klayout():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit can't be found"
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert folder.is_dir(), f"{folder} does not exist"
    return folder


@pytest.fixture(scope="session")
def klayout():
    program = shutil.which("klayout")
    assert program, "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit_klayout()))

    def run(out, **values):
        command = [program, "-zz", "-r", str(ROOT / "jamlay" / "build.py"), "-rd", f"root={ROOT}", "-rd", f"out={out}"]
        for key, value in values.items():
            command += ["-rd", f"{key}={value}"]

        # Each run gets its own TMPDIR, because the kit's PCell library writes, loads and removes a
        # file of a fixed name there while it starts, and two runs started together break each other.
        with tempfile.TemporaryDirectory() as scratch:
            return subprocess.run(command, env=dict(environment, TMPDIR=scratch), capture_output=True, text=True,
                                  timeout=300)

    return run

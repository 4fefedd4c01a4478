"""CI (.ci/run) prints the unmet list whatever the tests gave, and fails when the tests or `irtad unmet` fail.

The script runs from a copy in a temporary folder, with stand-ins written for this test: `make` and
`.venv/bin/irtad` exit with the status each case sets, and the tools CI looks for are empty scripts.
"""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from irtad import REPO_DIR
from irtad.unmet import EXIT_ONCE_MET_MISSED, EXIT_UNREADABLE


def ci_copy(tmp_path: Path, make_status: int, unmet_status: int) -> tuple[Path, dict]:
    root = tmp_path / "clone"
    (root / ".ci").mkdir(parents=True)
    shutil.copy(REPO_DIR / ".ci" / "run", root / ".ci" / "run")
    stubs = tmp_path / "bin"
    stubs.mkdir()
    for tool in ("magic", "netgen", "ngspice", "klayout", "python3.11", "git", "kpython"):
        (stubs / tool).write_text("#!/bin/sh\nexit 0\n")
    (stubs / "make").write_text(f"#!/bin/sh\necho \"make $*\"\nexit {make_status}\n")
    (root / ".venv" / "bin").mkdir(parents=True)
    (root / ".venv" / "bin" / "irtad").write_text(
        f"#!/bin/sh\necho 'IRTAD UNMET LIST (stand-in)'\nexit {unmet_status}\n")
    for f in [*stubs.iterdir(), root / ".venv" / "bin" / "irtad"]:
        f.chmod(0o755)
    for kit in KITS:
        (tmp_path / "pdk" / kit).mkdir(parents=True)
    env = {"PATH": f"{stubs}:/usr/bin:/bin", "HOME": str(tmp_path / "home"), "PDK_ROOT": str(tmp_path / "pdk"),
           "PYTHON_EXE": str(stubs / "kpython")}     # a stand-in for the Python with the klayout module
    return root, env


def run_ci(tmp_path, make_status, unmet_status):
    root, env = ci_copy(tmp_path, make_status, unmet_status)
    return subprocess.run(["bash", str(root / ".ci" / "run")], cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=60)


def test_ci_passes_when_tests_and_unmet_pass(tmp_path):
    p = run_ci(tmp_path, 0, 0)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "make test" in p.stdout and "IRTAD UNMET LIST (stand-in)" in p.stdout


@pytest.mark.parametrize("make_status,unmet_status,says", [
    (2, 0, "make test failed (exit 2)"),
    (0, EXIT_ONCE_MET_MISSED, "a row once met is missed now"),
    (0, EXIT_UNREADABLE, "cannot be read"),
    (2, EXIT_ONCE_MET_MISSED, "a row once met is missed now"),
    (0, 1, "irtad unmet failed (exit 1)"),
])
def test_ci_prints_the_list_and_fails(tmp_path, make_status, unmet_status, says):
    p = run_ci(tmp_path, make_status, unmet_status)
    assert p.returncode != 0, p.stdout + p.stderr
    assert "IRTAD UNMET LIST (stand-in)" in p.stdout, p.stdout + p.stderr
    assert says in p.stderr, p.stderr


KITS = ("sky130A", "ihp-sg13g2")


@pytest.mark.parametrize("kit", KITS)
def test_ci_fails_naming_a_missing_kit(tmp_path, kit):
    root, env = ci_copy(tmp_path, 0, 0)
    (tmp_path / "pdk" / kit).rmdir()
    p = subprocess.run(["bash", str(root / ".ci" / "run")], cwd=root, env=env, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 1
    assert f"kit {kit} not found" in p.stderr



@pytest.mark.parametrize("status", [1, 127])
def test_ci_fails_without_a_python_that_has_the_klayout_module(tmp_path, status):
    """PYTHON_EXE names a Python whose `import klayout.db` fails: CI stops before any test, naming it."""
    root, env = ci_copy(tmp_path, 0, 0)
    Path(env["PYTHON_EXE"]).write_text(f"#!/bin/sh\nexit {status}\n")
    p = subprocess.run(["bash", str(root / ".ci" / "run")], cwd=root, env=env, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 1
    assert "no Python with the klayout module" in p.stderr and "make test" not in p.stdout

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


TOPOLOGIES = ("cifb", "ciff")
TABLE = ("integrator on {kit} (extracted view, {topo} load), written for this test\nfigure  tt  ss  ff\n"
         "row 1: stand-in verdict of {kit} {topo}\ncross corners: row 1 at each: stand-in of {kit} {topo}\n")


def ci_copy(tmp_path: Path, make_status: int, unmet_status: int, missing_table: str | None = None,
            garbled_table: str | None = None) -> tuple[Path, dict]:
    """A copy of .ci/run with its stand-ins; the flow's figure tables are written (stand-ins) except `missing_table`
    (kit/topology), and `garbled_table` without its verdict lines."""
    root = tmp_path / "clone"
    (root / ".ci").mkdir(parents=True)
    for kit in KITS:
        for topo in TOPOLOGIES:
            if f"{kit}/{topo}" != missing_table:
                t = root / "build" / kit / "integrator" / "reports" / f"figures_{topo}.txt"
                t.parent.mkdir(parents=True, exist_ok=True)
                text = TABLE.format(kit=kit, topo=topo)
                if f"{kit}/{topo}" == garbled_table:
                    text = "".join(ln for ln in text.splitlines(True) if not ln.startswith(("row ", "cross ")))
                t.write_text(text)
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


def run_ci(tmp_path, make_status, unmet_status, missing_table=None, garbled_table=None):
    root, env = ci_copy(tmp_path, make_status, unmet_status, missing_table, garbled_table)
    return subprocess.run(["bash", str(root / ".ci" / "run")], cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=60)


def test_ci_passes_when_tests_and_unmet_pass(tmp_path):
    p = run_ci(tmp_path, 0, 0)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "make test" in p.stdout and "IRTAD UNMET LIST (stand-in)" in p.stdout
    # each figure table's verdict lines: at the corners, and at each cross corner in a table of the full check
    for kit in KITS:
        for topo in TOPOLOGIES:
            assert f"row 1: stand-in verdict of {kit} {topo}" in p.stdout
            assert f"cross corners: row 1 at each: stand-in of {kit} {topo}" in p.stdout
    assert "written for this test" not in p.stdout       # the table's other lines are not printed


@pytest.mark.parametrize("missing", ["sky130A/cifb", "ihp-sg13g2/ciff"])
def test_ci_fails_naming_a_missing_figure_table(tmp_path, missing):
    """The tests and the list pass, one figure table is missing: CI fails naming it, after printing the others."""
    p = run_ci(tmp_path, 0, 0, missing_table=missing)
    kit, topo = missing.split("/")
    assert p.returncode != 0, p.stdout + p.stderr
    assert f"figure table build/{kit}/integrator/reports/figures_{topo}.txt is missing" in p.stderr
    assert sum(1 for ln in p.stdout.splitlines() if ln.startswith("row 1: stand-in verdict")) == 3


def test_ci_fails_naming_a_figure_table_without_verdict_lines(tmp_path):
    p = run_ci(tmp_path, 0, 0, garbled_table="ihp-sg13g2/cifb")
    assert p.returncode != 0, p.stdout + p.stderr
    assert "figure table build/ihp-sg13g2/integrator/reports/figures_cifb.txt has no verdict lines" in p.stderr
    assert sum(1 for ln in p.stdout.splitlines() if ln.startswith("row 1: stand-in verdict")) == 3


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

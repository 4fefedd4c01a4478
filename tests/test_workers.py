"""How `make test` shares the tests among its worker processes (tests/conftest.py: worker_group, _rank), and which
tests it leaves to the full check (the cross_corners mark), on test items written for this test."""

from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import pytest

import os
import subprocess
import sys

from conftest import CROSS_MARK, SPLIT, _rank, check_groups, worker_group


def _item(nodeid: str, module_fixtures: dict | None = None, function_params: dict | None = None):
    """A stand-in for a collected test: its node id, the module-scoped fixtures it uses with their values (None for
    an unparametrised one) and its own parameters."""
    module_fixtures = module_fixtures or {}
    function_params = function_params or {}
    defs = {n: [SimpleNamespace(scope="module")] for n in module_fixtures}
    defs.update({n: [SimpleNamespace(scope="function")] for n in function_params})
    params = {n: v for n, v in {**module_fixtures, **function_params}.items() if v is not None}
    item = SimpleNamespace(nodeid=nodeid, fixturenames=list(module_fixtures) + list(function_params),
                           _fixtureinfo=SimpleNamespace(name2fixturedefs=defs))
    if params:
        item.callspec = SimpleNamespace(params=params)
    return item


def test_split_files_are_the_flow_and_fault_files():
    assert SPLIT == ("test_cells.py", "test_faults.py")


def test_tests_of_one_flow_run_share_a_group_and_the_two_kits_do_not():
    sky = [_item("tests/test_cells.py::test_drc_is_clean[integrator-sky130A]", {"flow_run": ("integrator", "sky130A")}),
           _item("tests/test_cells.py::test_x[integrator-sky130A-cifb]", {"flow_run": ("integrator", "sky130A")},
                 {"topo": "cifb"})]
    sg = _item("tests/test_cells.py::test_drc_is_clean[integrator-ihp-sg13g2]",
               {"flow_run": ("integrator", "ihp-sg13g2")})
    assert worker_group(sky[0]) == worker_group(sky[1]) != worker_group(sg)
    assert all(_rank(i) == 0 for i in (*sky, sg))


def test_a_split_files_test_without_a_module_fixture_is_a_group_of_its_own():
    a = _item("tests/test_faults.py::test_mim_spacing_cut_fails_drc[sky130A]", function_params={"kit": "sky130A"})
    b = _item("tests/test_faults.py::test_mim_spacing_cut_fails_drc[ihp-sg13g2]", function_params={"kit": "ihp-sg13g2"})
    assert worker_group(a) != worker_group(b)
    assert "[" not in worker_group(a) and "]" not in worker_group(a) and "@" not in worker_group(a)
    assert _rank(a) == 1


def test_only_parametrised_module_fixtures_make_the_group():
    """A test of one flow run that also uses an unparametrised module fixture stays in that flow run's group."""
    a = _item("tests/test_cells.py::test_a[integrator-sky130A]", {"flow_run": ("integrator", "sky130A")})
    b = _item("tests/test_cells.py::test_b[integrator-sky130A]", {"flow_run": ("integrator", "sky130A"),
                                                                  "other": None})
    assert worker_group(a) == worker_group(b)
    check_groups([a, b])


def test_one_fixture_value_in_two_groups_stops_the_run():
    """Two tests sharing a flow run's value but differing in another parametrised module fixture would put that flow
    run in two processes: refused."""
    a = _item("tests/test_cells.py::test_a[x-sky130A]", {"flow_run": ("integrator", "sky130A"), "other": "x"})
    b = _item("tests/test_cells.py::test_a[y-sky130A]", {"flow_run": ("integrator", "sky130A"), "other": "y"})
    with pytest.raises(pytest.UsageError, match="several worker groups"):
        check_groups([a, b])


def test_the_tests_of_any_other_file_are_one_group_queued_after_the_split_files():
    a = _item("tests/test_antenna.py::test_klayout_antenna_inside_passes[inside]", {"klayout_results": None})
    b = _item("tests/test_antenna.py::test_magic_antenna_inside_passes[diode]", {"magic_cells": None})
    assert worker_group(a) == worker_group(b) == "tests/test_antenna.py"
    assert _rank(a) == 2


@pytest.mark.parametrize("name", ["test_cross_corner_case", "test_cmfb_corner_case"])
def test_the_cross_corner_cases_carry_the_mark_the_check_leaves_out(name):
    import test_cells

    marks = [m.name for m in getattr(getattr(test_cells, name), "pytestmark", [])]
    assert CROSS_MARK in marks


def test_a_run_in_two_workers_names_the_cross_corner_tests_it_leaves_out(tmp_path):
    """pytest in two worker processes (as `make test` runs it) on this file and the cross-corner cases of the flow
    test: the cases are not run, and the end of the run names each of them."""
    env = dict(os.environ, IRTAD_TESTS_LEFT_OUT=str(tmp_path / "left_out.txt"))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-n", "2", "--dist", "loadgroup",
                        "tests/test_workers.py::test_split_files_are_the_flow_and_fault_files",
                        "tests/test_cells.py::test_cross_corner_case", "tests/test_cells.py::test_cmfb_corner_case"],
                       cwd=Path(__file__).resolve().parent.parent, env=env, capture_output=True, text=True,
                       timeout=600)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "1 passed" in out, out
    assert "not run here: 4 tests of the cross corners" in out, out
    for kit in ("sky130A", "ihp-sg13g2"):
        for name in ("test_cross_corner_case", "test_cmfb_corner_case"):
            assert f"  tests/test_cells.py::{name}[integrator-{kit}]" in out, out

"""Planted faults: each a patch under tests/faults/ applied to a copy of the project; the named check must catch it.

The list is fixed (FAULTS below); every fault runs on every CI run. A patch that no longer applies fails its test.
"""

from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from copies import FAULTS_DIR, make_copy, run_irtad
from verdicts import FaultNotCaught

KIT, CELL = "sky130A", "integrator"
pytestmark = pytest.mark.flow


def _copy(tmp_path: Path, name: str | None) -> Path:
    return make_copy(tmp_path / "copy", FAULTS_DIR / f"{name}.patch" if name else None)


def _run(copy: Path, step: str, *extra: str):
    # a build folder relative to the copy, as `make run` gives it (the flow must not depend on the working folder)
    p = run_irtad(copy, step, "--pdk", KIT, "--cell", CELL, "--build", "build", *extra)
    return p, p.stdout + p.stderr


def _schematic(copy: Path) -> str:
    return (copy / "build" / KIT / CELL / f"{CELL}.spice").read_text()


def test_every_patch_is_listed_and_says_it_is_a_deliberate_test_bug():
    listed = {"mim_spacing_cut", "resistor_opened", "net_shorted", "ports_swapped", "w_past_tolerance",
              "w_inside_tolerance", "input_pair_w_quartered"}
    found = {p.stem for p in FAULTS_DIR.glob("*.patch")}
    assert found == listed
    for p in FAULTS_DIR.glob("*.patch"):
        first = p.read_text().splitlines()[0]
        assert first.startswith("DELIBERATE TEST"), p.name


def test_mim_spacing_cut_fails_drc(tmp_path):
    copy = _copy(tmp_path, "mim_spacing_cut")
    p, out = _run(copy, "drc")
    assert p.returncode == 1, out
    report = (copy / "build" / KIT / CELL / "reports" / "drc.txt").read_text()
    assert re.search(r"capm\.", report), report


def test_resistor_opened_fails_lvs(tmp_path):
    copy = _copy(tmp_path, "resistor_opened")
    p, out = _run(copy, "lvs")
    assert p.returncode == 1, out
    assert "lvs: FAIL" in out


def test_net_shorted_fails_lvs(tmp_path):
    copy = _copy(tmp_path, "net_shorted")
    p, out = _run(copy, "lvs")
    assert p.returncode == 1, out
    assert "lvs: FAIL" in out
    assert "xamp_zp" not in (copy / "build" / KIT / CELL / f"{CELL}_layout.tcl").read_text()


def test_ports_swapped_fails_lvs_alone(tmp_path):
    copy = _copy(tmp_path, "ports_swapped")
    p, out = _run(copy, "lvs")
    assert p.returncode == 1, out
    assert "lvs: FAIL" in out and "port order" in out
    assert re.search(r"^\.subckt integrator inp inn sump sumn outn outp ", _schematic(copy), re.M)
    p, out = _run(copy, "drc")
    assert p.returncode == 0, out


def test_w_just_past_tolerance_fails_lvs_alone(tmp_path):
    copy = _copy(tmp_path, "w_past_tolerance")
    p, out = _run(copy, "lvs")
    assert p.returncode == 1, out
    assert "w=5.0503 " in _schematic(copy)
    assert "propert" in out.lower()
    p, out = _run(copy, "drc")
    assert p.returncode == 0, out


def test_w_just_inside_tolerance_passes_lvs(tmp_path):
    copy = _copy(tmp_path, "w_inside_tolerance")
    p, out = _run(copy, "lvs")
    assert "w=5.0502 " in _schematic(copy)
    assert p.returncode == 0, out


@pytest.fixture(scope="module")
def quartered(tmp_path_factory):
    """Fault a: the copy's figures after extraction at the specification's corners (measure must have run and
    exited 0: a crash or a disagreeing independent check is an error of this fixture, never the listed miss)."""
    copy = _copy(tmp_path_factory.mktemp("quartered"), "input_pair_w_quartered")
    p, out = _run(copy, "measure", "--corners", "tt,ss,ff")
    assert p.returncode == 0, out
    path = copy / "build" / KIT / CELL / "results.json"
    assert path.is_file(), out
    results = json.loads(path.read_text())
    assert results["view"] == "extracted"
    assert results["cross_checks_passed"] is True, results["cross_checks"]
    assert re.search(r"^xamp_xm1 xamp_o1a sump xamp_tail vss sky130_fd_pr__nfet_01v8 w=1\.25 ", _schematic(copy), re.M)
    return results


def _row(results, rid):
    from irtad.check import check_row
    from irtad.spec import row

    return check_row(row(rid), results["corners"], ["tt", "ss", "ff"])


def test_input_pair_w_quartered_fails_row_2(quartered):
    v = _row(quartered, "2")
    if v.passed:
        raise FaultNotCaught(f"row 2 met with the input pair W quartered: {v.summary()}")


def test_input_pair_w_quartered_fails_row_1(quartered):
    v = _row(quartered, "1")
    if v.passed:
        raise FaultNotCaught(f"row 1 met with the input pair W quartered: {v.summary()}")

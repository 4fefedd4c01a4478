"""Planted faults: each a patch under tests/faults/ applied to a copy of the project; the named check must catch it.

The list is fixed (BUGS and NOT_BUGS below); every patch runs on every CI run. A patch that no longer applies fails
its test. A patch that plants a bug says "DELIBERATE TEST BUG" on its first line; a just-inside twin is not a bug
and says "NOT A BUG" there instead.

The LVS tolerance cases (TOLERANCE) change the schematic netlist only. They share one layout, drawn once from an
unpatched copy and checked by DRC once (the `drawn` fixture); each patched copy writes its own schematic and layout
script (`irtad gen`), its layout script must equal the drawn one, and its own sign-off code runs LVS of its
schematic against the drawn layout (`python -m irtad.signoff.netgen_lvs`).
"""

from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from copies import FAULTS_DIR, make_copy, run_irtad
from lvs_edge import check_written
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


# LVS tolerance cases: patch -> (device, property, side of the layout's value, past or inside the tolerance)
TOLERANCE = {
    "w_past_tolerance": ("xamp_xm1", "w", "above", "past"),
    "w_inside_tolerance": ("xamp_xm1", "w", "above", "inside"),
    "w_narrow_past_tolerance": ("xamp_xm1", "w", "below", "past"),
    "w_narrow_inside_tolerance": ("xamp_xm1", "w", "below", "inside"),
    "l_long_past_tolerance": ("xamp_xm1", "l", "above", "past"),
    "l_long_inside_tolerance": ("xamp_xm1", "l", "above", "inside"),
    "l_short_past_tolerance": ("xamp_xm1", "l", "below", "past"),
    "l_short_inside_tolerance": ("xamp_xm1", "l", "below", "inside"),
    "res_l_long_past_tolerance": ("xrip", "l", "above", "past"),
    "res_l_long_inside_tolerance": ("xrip", "l", "above", "inside"),
    "res_l_short_past_tolerance": ("xrip", "l", "below", "past"),
    "res_l_short_inside_tolerance": ("xrip", "l", "below", "inside"),
}
# synth_dac_sign_flipped is applied by tests/test_synth_faults.py (the mapping and stability checks of synth),
# sim_dac_polarity_swapped by tests/test_sim_faults.py (the row-4 estimator's check and the ideal loop's stability).
BUGS = {"mim_spacing_cut", "resistor_opened", "net_shorted", "ports_swapped", "input_pair_w_quartered",
        "synth_dac_sign_flipped", "sim_dac_polarity_swapped"} | {
    n for n, c in TOLERANCE.items() if c[3] == "past"}
NOT_BUGS = {n for n, c in TOLERANCE.items() if c[3] == "inside"}


def _header(path: Path) -> str:
    text = path.read_text()
    assert "\ndiff --git " in text, path.name
    return text.split("\ndiff --git ", 1)[0]


def test_every_patch_is_listed_and_says_whether_it_is_a_deliberate_test_bug():
    found = {p.stem for p in FAULTS_DIR.glob("*.patch")}
    assert found == BUGS | NOT_BUGS and not BUGS & NOT_BUGS
    for name in BUGS:
        head = _header(FAULTS_DIR / f"{name}.patch")
        assert "DELIBERATE TEST BUG" in head.splitlines()[0], name
        assert "NOT A BUG" not in head, name
    for name in NOT_BUGS:
        head = _header(FAULTS_DIR / f"{name}.patch")
        first = head.splitlines()[0]
        assert "DELIBERATE TEST BUG" not in head and "NOT A BUG" in first, name
        twin = name.replace("_inside_", "_past_")
        assert twin in BUGS and f"twin of {twin}" in " ".join(head.split()), name


def test_mim_spacing_cut_fails_drc(tmp_path):
    copy = _copy(tmp_path, "mim_spacing_cut")
    p, out = _run(copy, "drc")
    assert p.returncode == 1, out
    report = (copy / "build" / KIT / CELL / "reports" / "drc.txt").read_text()
    assert re.search(r"^rule\tcapm\.11\t[1-9]", report, re.M), report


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


def _run_module(copy: Path, module: str, *args: str) -> subprocess.CompletedProcess:
    """Run one of the copy's own modules as `python -m <module> ...` in the copy."""
    env = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", module, *args], cwd=copy, env=env, capture_output=True, text=True,
                          timeout=1800)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """An unpatched copy with the integrator drawn once and its DRC run once (exit 0 required)."""
    copy = make_copy(tmp_path_factory.mktemp("drawn") / "copy")
    p, out = _run(copy, "layout")
    assert p.returncode == 0, out
    d = copy / "build" / KIT / CELL
    p = _run_module(copy, "irtad.signoff.magic_drc", str(d / "layout"), CELL, str(d / "reports" / "drc.txt"))
    assert p.returncode == 0, p.stdout + p.stderr
    assert "DRC PASS integrator: 0 DRC errors" in p.stdout
    return copy


@pytest.mark.parametrize("name", sorted(TOLERANCE))
def test_lvs_tolerance_edge(drawn, tmp_path, name):
    """Past the tolerance LVS alone fails (on the property check); just inside it passes. DRC: the layout is the
    drawn one (same layout script), whose DRC passed in the fixture."""
    dev, par, side, where = TOLERANCE[name]
    copy = _copy(tmp_path, name)
    p, out = _run(copy, "gen")
    assert p.returncode == 0, out
    d, d0 = copy / "build" / KIT / CELL, drawn / "build" / KIT / CELL
    assert (d / f"{CELL}_layout.tcl").read_text() == (d0 / f"{CELL}_layout.tcl").read_text()

    # the schematic differs from the unpatched one in this one property of this one device, just past / inside
    new, old = _schematic(copy).splitlines(), _schematic(drawn).splitlines()
    assert len(new) == len(old)
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(changed) == 1 and changed[0][0].split()[0] == dev, changed
    wa, wb = changed[0][0].split(), changed[0][1].split()
    diff = [(x, y) for x, y in zip(wa, wb) if x != y]
    assert len(wa) == len(wb) and len(diff) == 1 and diff[0][0].startswith(f"{par}="), diff
    a, b = diff[0][0].split("=")[1], diff[0][1].split("=")[1]
    t = tomllib.loads((copy / "irtad" / "kits" / f"{KIT}.toml").read_text())["signoff"]["lvs_tolerance"]
    check_written(a, b, t, side, where)
    # the patch header's numbers are those of the value written today
    assert f"{par}={b}" in " ".join(_header(FAULTS_DIR / f"{name}.patch").split()), (name, b)

    p = _run_module(copy, "irtad.signoff.netgen_lvs", str(d0 / "layout"), CELL, str(d / f"{CELL}.spice"),
                    str(d / "reports" / "lvs"))
    out = p.stdout + p.stderr
    if where == "past":
        # netgen resolves the symmetric input pair by property value, so a property error on xamp_xm1 also
        # fails its top-level pin matching (term netgen); no net, device or port is unmatched
        failed = "netgen, property_errors, properties" if dev == "xamp_xm1" else "property_errors, properties"
        assert p.returncode == 1, out
        assert "LVS FAIL integrator" in out and f"[failed: {failed}]" in out, out
    else:
        assert p.returncode == 0, out
        assert "LVS PASS integrator" in out, out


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

"""Planted faults: each a patch under tests/faults/ applied to a copy of the project; the named check must catch it.

The list is fixed (BUGS and NOT_BUGS below) and every fault of the cell flow runs on every kit the cell is built
for (KITS), on every CI run. A fault's patch is tests/faults/<name>.<kit>.patch where the change has to be written
for one kit (the LVS tolerance cases: the two kits' netlists write sizes differently and their LVS tools compare
them to different tolerances), else tests/faults/<name>.patch, one patch for every kit. A patch that no longer
applies fails its test. A patch that plants a bug says "DELIBERATE TEST BUG" on its first line; a just-inside twin
is not a bug and says "NOT A BUG" there instead.

The LVS tolerance cases (TOLERANCE) change the schematic netlist only. They share one layout per kit, drawn once
from an unpatched copy and checked by DRC once (the `drawn` fixture); each patched copy writes its own schematic
and layout script (`irtad gen`), its layout script must equal the drawn one, and its own sign-off code runs LVS of
its schematic against the drawn layout (`python -m <the kit's LVS module>`).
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

from copies import FAULTS_DIR, make_copy, run_irtad, run_module
from lvs_edge import check_written
from verdicts import FaultNotCaught

from irtad.flow import SIGNOFF_TOOLS
from irtad.kit import load_kit

CELL = "integrator"
# The kits the cell flow is built for; every fault of the list runs on each.
KITS = ("sky130A", "ihp-sg13g2")
pytestmark = pytest.mark.flow

# LVS tolerance cases: name -> (device, property, side of the layout's value, past or inside the tolerance)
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
    "cap_w_past_tolerance": ("xcfp", "w", "above", "past"),
    "cap_w_inside_tolerance": ("xcfp", "w", "above", "inside"),
}
# The faults of the cell flow, each run on every kit of KITS.
FLOW_BUGS = {"mim_spacing_cut", "resistor_opened", "net_shorted", "ports_swapped", "input_pair_w_quartered",
             "cmfb_pair_m12", "noise_drive_halved"} | {n for n, c in TOLERANCE.items() if c[3] == "past"}
# synth_dac_sign_flipped is applied by tests/test_synth_faults.py (the mapping and stability checks of synth),
# sim_dac_polarity_swapped by tests/test_sim_faults.py (the row-4 estimator's check and the ideal loop's stability),
# lvs_units_merged by tests/test_lvs_units.py (SKY130's per-unit LVS comparison, against the case
# c-lvs-chain-segment), antenna_check_without_path and antenna_deck_off by tests/test_antenna.py (the antenna part
# of each kit's DRC step, on the antenna test cells): they change no cell, and have one patch each.
# mim_jumper_removed, also applied by tests/test_antenna.py, changes the SG13G2 layout writer alone (the TopMetal2
# jumper of the MIM top plates, which only that writer draws): one patch. noise_drive_one_side is applied by
# tests/test_noise_referral.py (the noise bench's checks, on a cell written for that test), as is
# noise_drive_halved, which also runs here on each kit's cell: one patch each.
BUGS = FLOW_BUGS | {"synth_dac_sign_flipped", "sim_dac_polarity_swapped", "lvs_units_merged",
                    "antenna_check_without_path", "antenna_deck_off", "mim_jumper_removed", "noise_drive_one_side"}
NOT_BUGS = {n for n, c in TOLERANCE.items() if c[3] == "inside"}
# The rule each kit's DRC must name on the MIM spacing cut (the kits' decks: SKY130 capm.11, MIM cap spacing to
# unrelated metal3; SG13G2 MIM.b and MIM.e, spacing between MIM devices and to unrelated metal, extra rules).
MIM_RULE = {"sky130A": r"capm\.11", "ihp-sg13g2": r"MIM\.[be]"}
# The terms of the LVS verdict a just-past tolerance case must fail on, per kit: netgen's property errors (and, where
# netgen then resolves the cell's symmetric halves by property value and pairs them crosswise, its top-level pin
# matching: seen with the project's per-unit set-up on xrip and xcfp, not on xamp_xm1); KLayout's own verdict and
# the .lvsdb's device cross-reference. No case may fail on the pin-order check ("pins").
PAST_TERMS = {
    "sky130A": lambda dev: ("property_errors, properties" if dev == "xamp_xm1"
                            else "netgen, property_errors, properties"),
    "ihp-sg13g2": lambda dev: None,     # checked below: klayout and xref among the terms, never pins
}


def patch_path(name: str, kit: str) -> Path:
    """The patch of fault `name` on `kit`: the kit's own if there is one, else the one for every kit."""
    own = FAULTS_DIR / f"{name}.{kit}.patch"
    return own if own.is_file() else FAULTS_DIR / f"{name}.patch"


def _copy(tmp_path: Path, name: str | None, kit: str) -> Path:
    return make_copy(tmp_path / "copy", patch_path(name, kit) if name else None)


def _run(copy: Path, kit: str, step: str, *extra: str):
    # a build folder relative to the copy, as `make run` gives it (the flow must not depend on the working folder)
    p = run_irtad(copy, step, "--pdk", kit, "--cell", CELL, "--build", "build", *extra)
    return p, p.stdout + p.stderr


def _dir(copy: Path, kit: str) -> Path:
    return copy / "build" / kit / CELL


def _schematic(copy: Path, kit: str) -> str:
    return (_dir(copy, kit) / f"{CELL}.spice").read_text()


def _module(kit: str, key: str) -> str:
    """The module of the kit's tool for a sign-off step (drc_tool, lvs_tool), as `python -m` takes it."""
    return SIGNOFF_TOOLS[key][load_kit(kit)["signoff"][key]]


def _layout_script(copy: Path, kit: str) -> Path:
    return next(_dir(copy, kit).glob(f"{CELL}_layout.*"))


def _header(path: Path) -> str:
    text = path.read_text()
    assert "\ndiff --git " in text, path.name
    return text.split("\ndiff --git ", 1)[0]


def _all_patches() -> set[Path]:
    out = set()
    for name in BUGS | NOT_BUGS:
        kits = KITS if name in FLOW_BUGS | NOT_BUGS else (None,)
        for kit in kits:
            out.add(patch_path(name, kit) if kit else FAULTS_DIR / f"{name}.patch")
    return out


def test_every_patch_is_listed_and_says_whether_it_is_a_deliberate_test_bug():
    found = set(FAULTS_DIR.glob("*.patch"))
    assert found == _all_patches() and not BUGS & NOT_BUGS
    for path in found:
        name = path.name.split(".")[0]
        assert path.is_file(), path
        head = _header(path)
        if name in BUGS:
            assert "DELIBERATE TEST BUG" in head.splitlines()[0], path.name
            assert "NOT A BUG" not in head, path.name
        else:
            first = head.splitlines()[0]
            assert "DELIBERATE TEST BUG" not in head and "NOT A BUG" in first, path.name
            twin = name.replace("_inside_", "_past_")
            assert twin in BUGS and f"twin of {twin}" in " ".join(head.split()), path.name


@pytest.mark.parametrize("name", sorted(FLOW_BUGS | NOT_BUGS))
def test_every_fault_of_the_flow_has_a_patch_for_every_kit(name):
    for kit in KITS:
        path = patch_path(name, kit)
        assert path.is_file(), (name, kit)
        # a kit's own patch names its kit in the header; a shared one names none or both
        if path.name.endswith(f".{kit}.patch"):
            assert kit in _header(path), path.name


@pytest.mark.parametrize("kit", KITS)
def test_mim_spacing_cut_fails_drc(tmp_path, kit):
    copy = _copy(tmp_path, "mim_spacing_cut", kit)
    p, out = _run(copy, kit, "drc")
    assert p.returncode == 1, out
    report = (_dir(copy, kit) / "reports" / "drc.txt").read_text()
    assert re.search(rf"^rule\t{MIM_RULE[kit]}\t[1-9]", report, re.M), report


@pytest.mark.parametrize("kit", KITS)
def test_resistor_opened_fails_lvs(tmp_path, kit):
    copy = _copy(tmp_path, "resistor_opened", kit)
    p, out = _run(copy, kit, "lvs")
    assert p.returncode == 1, out
    assert "lvs: FAIL" in out


@pytest.mark.parametrize("kit", KITS)
def test_net_shorted_fails_lvs(tmp_path, kit):
    copy = _copy(tmp_path, "net_shorted", kit)
    p, out = _run(copy, kit, "lvs")
    assert p.returncode == 1, out
    assert "lvs: FAIL" in out
    assert "xamp_zp" not in _layout_script(copy, kit).read_text()


@pytest.mark.parametrize("kit", KITS)
def test_ports_swapped_fails_lvs_alone(tmp_path, kit):
    copy = _copy(tmp_path, "ports_swapped", kit)
    p, out = _run(copy, kit, "lvs")
    assert p.returncode == 1, out
    assert "lvs: FAIL" in out and "port order" in out
    assert re.search(r"^\.subckt integrator inp inn sump sumn outn outp ", _schematic(copy, kit), re.M)
    p, out = _run(copy, kit, "drc")
    assert p.returncode == 0, out


@pytest.fixture(scope="module", params=KITS)
def drawn(request, tmp_path_factory):
    """An unpatched copy with the integrator drawn once on the kit and its DRC run once (exit 0 required)."""
    kit = request.param
    copy = make_copy(tmp_path_factory.mktemp(f"drawn-{kit}") / "copy")
    p, out = _run(copy, kit, "layout")
    assert p.returncode == 0, out
    d = _dir(copy, kit)
    p = run_module(copy, _module(kit, "drc_tool"), str(d / "layout"), CELL, str(d / "reports" / "drc.txt"))
    assert p.returncode == 0, p.stdout + p.stderr
    assert "DRC PASS integrator: 0 DRC errors" in p.stdout
    return kit, copy


def _number(value: str, kit: str) -> str:
    """A size as written on a device line, without the kit's unit suffix (SG13G2 writes micrometres as `5u`)."""
    unit = load_kit(kit)["kit"]["netlist_length_unit"]
    if unit == "m":
        assert value.endswith("u"), value
        return value[:-1]
    return value


@pytest.mark.parametrize("name", sorted(TOLERANCE))
def test_lvs_tolerance_edge(drawn, tmp_path, name):
    """Past the tolerance LVS alone fails (on the property check); just inside it passes. DRC: the layout is the
    drawn one (same layout script), whose DRC passed in the fixture."""
    kit, drawn_copy = drawn
    dev, par, side, where = TOLERANCE[name]
    copy = _copy(tmp_path, name, kit)
    p, out = _run(copy, kit, "gen")
    assert p.returncode == 0, out
    d, d0 = _dir(copy, kit), _dir(drawn_copy, kit)
    assert _layout_script(copy, kit).read_text() == _layout_script(drawn_copy, kit).read_text()

    # the schematic differs from the unpatched one in this one property of this one device, just past / inside
    new, old = _schematic(copy, kit).splitlines(), _schematic(drawn_copy, kit).splitlines()
    assert len(new) == len(old)
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(changed) == 1 and changed[0][0].split()[0] == dev, changed
    wa, wb = changed[0][0].split(), changed[0][1].split()
    diff = [(x, y) for x, y in zip(wa, wb) if x != y]
    assert len(wa) == len(wb) and len(diff) == 1 and diff[0][0].startswith(f"{par}="), diff
    a, b = (_number(v.split("=")[1], kit) for v in diff[0])
    signoff = tomllib.loads((copy / "irtad" / "kits" / f"{kit}.toml").read_text())["signoff"]
    check_written(a, b, signoff["lvs_tolerance"], side, where, slack=signoff.get("lvs_tolerance_slack", 0))
    # the patch header's numbers are those of the value written today
    assert f"{par}={diff[0][1].split('=')[1]}" in " ".join(_header(patch_path(name, kit)).split()), (name, b)

    p = run_module(copy, _module(kit, "lvs_tool"), str(d0 / "layout"), CELL, str(d / f"{CELL}.spice"),
                    str(d / "reports" / "lvs"))
    out = p.stdout + p.stderr
    if where == "past":
        assert p.returncode == 1, out
        assert "LVS FAIL integrator" in out, out
        failed = re.search(r"\[failed: ([^\]]*)\]", out)
        assert failed, out
        terms = [t.strip() for t in failed.group(1).split(",")]
        want = PAST_TERMS[kit](dev)
        if want is not None:
            assert failed.group(1) == want, out
        else:
            assert "klayout" in terms and "xref" in terms and "pins" not in terms, out
    else:
        assert p.returncode == 0, out
        assert "LVS PASS integrator" in out, out


# The topology whose load the measured copies (the quartered pair, the CMFB pair at m = 12) are measured with: the one
# at whose load the product meets rows 1 and 2 on both kits (records/met.toml).
FAULT_TOPOLOGY = "cifb"


# Runs the benches of rows 1 and 2 in a copy, with the copy's own code (its docstring says what it writes).
ROWS_AT_CORNERS = Path(__file__).parent / "rows_at_corners.py"
# The view the measured copies are judged on. A mis-sized device is in the copy's schematic and its layout alike
# (LVS passes it; the LVS tolerance cases above hold LVS to the sizes), so the figures the specification's rows are
# checked on change on either view; the schematic's need no layout or extraction and run much faster (after
# extraction each of the four measured copies took 3 to 5 minutes in the 2-core CI run of commit 2175243; on their
# schematics the four took 57 s together in a run of their tests on 4 cores with the changes of commit 1778a6c; each
# SG13G2 extracted bench spends most of its time finding the operating point), which keeps CI within its time
# (README, "Tests and gates"). The product itself is judged on its extracted view by the flow test.
FAULT_VIEW = "schematic"


def _measured(tmp_path_factory, name: str, kit: str) -> tuple[Path, dict]:
    """A copy with fault `name` measured on FAULT_VIEW at the specification's corners with the CIFB load
    (FAULT_TOPOLOGY): the copy and its results. The copy's own code writes its netlist and runs the benches of rows
    1 and 2 (the cell's row_benches, as `irtad measure` runs them at the cross corners; tests/rows_at_corners.py),
    not those of the other rows, which the faults here are not judged on. The run must have exited 0 and every
    independent check agreed: a crash or a disagreeing check is an error of the fixture, never the listed miss."""
    copy = _copy(tmp_path_factory.mktemp(f"{name}-{kit}"), name, kit)
    path = _dir(copy, kit) / f"rows_{FAULT_VIEW}_{FAULT_TOPOLOGY}.json"
    env = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    p = subprocess.run([sys.executable, str(copy / "tests" / ROWS_AT_CORNERS.name), kit, CELL, "build", FAULT_VIEW,
                        FAULT_TOPOLOGY, "tt,ss,ff", str(path)], cwd=copy, env=env, capture_output=True, text=True,
                       timeout=1800)   # as run_irtad's; a time-out is an error of the fixture
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert path.is_file(), out
    results = json.loads(path.read_text())
    assert results["view"] == FAULT_VIEW and results["topology"] == FAULT_TOPOLOGY
    assert results["netlist"] == str((_dir(copy, kit) / f"{CELL}.spice").resolve())
    assert sorted(results["corners"]) == ["ff", "ss", "tt"]   # written with its keys sorted
    assert results["cross_checks_passed"] is True, results["cross_checks"]
    return copy, results


@pytest.fixture(scope="module", params=KITS)
def quartered(request, tmp_path_factory):
    """Fault a: the copy's figures of rows 1 and 2 on its schematic at the specification's corners (_measured).
    Measured with the CIFB load (FAULT_TOPOLOGY) only: at CIFF's load the product itself misses row 2, so a miss
    there would not tell the fault from the product. The cross corners are not run on the copy: the fault is to fail
    rows 1 and 2 at the specification's corners, where the product meets both; at the cross corners the product
    itself misses row 2 (README, section "Corners")."""
    kit = request.param
    copy, results = _measured(tmp_path_factory, "input_pair_w_quartered", kit)
    # the pair's W on the copy is a quarter of the product's
    product = load_kit(kit)
    from irtad.cells.integrator import generator

    text = generator.schematic(product)
    w0 = re.search(r"^xamp_xm1 .* w=([0-9.]+)u? ", text, re.M)
    w1 = re.search(r"^xamp_xm1 .* w=([0-9.]+)u? ", _schematic(copy, kit), re.M)
    assert w0 and w1 and float(w1.group(1)) == pytest.approx(float(w0.group(1)) / 4, rel=1e-9), (w0, w1)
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


# --- the CMFB loop's phase margin (case c-cmfb-margin) ------------------------------------------------------

CMFB_CASE = Path(__file__).parent / "fixtures" / "c-cmfb-margin" / "README.md"


@pytest.fixture(scope="module", params=KITS)
def cmfb_m12(request, tmp_path_factory):
    """The CMFB error pair drawn with m = 12: the copy's figures of rows 1 and 2 on its schematic at the
    specification's corners, with the CIFB load and without the cross corners (as the quartered pair's, above)."""
    kit = request.param
    copy, results = _measured(tmp_path_factory, "cmfb_pair_m12", kit)
    from irtad.cells.integrator import generator

    # the copy's schematic differs from the product's in the error pair's m alone: 1 on the product, 12 on the copy
    old, new = generator.schematic(load_kit(kit)).splitlines(), _schematic(copy, kit).splitlines()
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new) and len(changed) == 2, changed
    for a, b in changed:
        assert a.split()[0] in ("xamp_xmc1", "xamp_xmc2") and a.replace(" m=1", " m=12") == b, (a, b)
    return kit, results


def test_cmfb_pair_m12_fails_row_2_on_the_cmfb_margin(cmfb_m12):
    """Row 2 fails on its cmfb_pm term at one corner at least; its UGF and differential PM stay met and row 1 too,
    so the verdict comes from the CMFB loop's margin alone. The copy's cmfb_pm is Tian's, and agreed with
    Middlebrook's at the same break (the fixture requires every independent check to agree)."""
    kit, results = cmfb_m12
    v = _row(results, "2")
    terms = {t.term.quantity: t for t in v.terms}
    if v.passed or not terms["cmfb_pm"].failing_corners:
        raise FaultNotCaught(f"row 2 met on its CMFB margin with the CMFB pair at m = 12 ({kit}): {v.summary()}")
    assert terms["ugf"].passed and terms["pm"].passed and terms["cm_all_pm"].passed, v.summary()
    assert _row(results, "1").passed
    for c in ("tt", "ss", "ff"):
        checks = results["cross_checks"][c]
        assert checks["cmfb_pm: Middlebrook vs Tian"][0] is True, checks


def test_cmfb_pair_m12_is_the_case():
    """The SKY130 patch makes the case's change: XMC1/XMC2 of 4 / 0.5 um from m = 1 to m = 12, in the generator's
    default sizes and in the stored SKY130 schematic; the SG13G2 patch makes the same change to that kit's pair."""
    case = " ".join(CMFB_CASE.read_text().split())
    assert "(XMC1/XMC2, 4 / 0.5 um, m = 1 in the generator's default sizes) drawn with m = 12" in case
    sky = patch_path("cmfb_pair_m12", "sky130A").read_text()
    assert "-    cmfb_pair: Fet = Fet(4, 0.5, 1, 1)\n+    cmfb_pair: Fet = Fet(4, 0.5, 1, 12)\n" in sky
    assert "+++ b/tests/cases/integrator/schematic_sky130A.spice" in sky
    minus = [ln[1:] for ln in sky.splitlines() if ln.startswith("-xamp_xmc")]
    plus = [ln[1:] for ln in sky.splitlines() if ln.startswith("+xamp_xmc")]
    assert len(minus) == len(plus) == 2 and [a.replace(" m=1", " m=12") for a in minus] == plus
    assert all(" w=4 l=0.5 " in a and a.endswith(" m=1") for a in minus)
    sg = patch_path("cmfb_pair_m12", "ihp-sg13g2").read_text()
    assert "-    cmfb_pair=Fet(4, 1, 1, 1),\n+    cmfb_pair=Fet(4, 1, 1, 12),\n" in sg


# --- the noise bench's input referral (case c-noise-referral) -------------------------------------------------

NOISE_CASE = Path(__file__).parent / "fixtures" / "c-noise-referral" / "README.md"
# The noise bench's independent checks (irtad/cells/integrator/measure.py cross_checks)
NOISE_CHECKS = ("vn_1k: .noise input referral vs output noise over the AC transfer",
                "vn_1M: .noise input referral vs output noise over the AC transfer",
                "vn_int_25k: ngspice inoise_total vs trapezoid of output noise over the AC transfer")


@pytest.fixture(scope="module", params=KITS)
def noise_halved(request, tmp_path_factory):
    """The noise bench's drive at half its gain: the copy measured on the schematic view at tt with the CIFB load
    (how the bench refers its noise does not depend on the view or the corner, and the schematic needs no
    extraction). measure exits 1 when a check disagrees, and writes the results file first."""
    kit = request.param
    copy = _copy(tmp_path_factory.mktemp(f"noise_drive_halved-{kit}"), "noise_drive_halved", kit)
    p, out = _run(copy, kit, "measure", "--view", "schematic", "--corners", "tt", "--topology", FAULT_TOPOLOGY)
    path = _dir(copy, kit) / f"results_schematic_{FAULT_TOPOLOGY}.json"
    assert path.is_file(), out
    return kit, p, out, json.loads(path.read_text())


def test_noise_drive_halved_fails_the_noise_checks(noise_halved):
    """Every noise check disagrees, by the factor of 2 the drive makes, and no other check does; measure exits 1."""
    kit, p, out, results = noise_halved
    checks = results["cross_checks"]["tt"]
    failed = [n for n in NOISE_CHECKS if checks[n][0] is not True]
    if p.returncode == 0 or sorted(failed) != sorted(NOISE_CHECKS):
        raise FaultNotCaught(f"the noise drive at half its gain passed the noise checks on {kit} (exit "
                             f"{p.returncode}): " + "; ".join(f"{n}: {checks[n][1]}" for n in NOISE_CHECKS))
    assert "independent checks disagree" in out, out
    assert sorted(n for n, (ok, _) in checks.items() if not ok) == sorted(NOISE_CHECKS), checks
    nz = results["raw"]["tt"]["noise"]
    for fig, vout, h in (("vn_1k", "vout_1k", "h_1k"), ("vn_1M", "vout_1M", "h_1M")):
        assert nz[fig] / (nz[vout] / nz[h]) == pytest.approx(2.0, rel=0.01), (fig, nz)


def test_noise_drive_halved_is_the_case():
    """The patch makes the case's change, Ep and En of the noise bench from gain 0.5 to 0.25, and nothing else."""
    case = " ".join(NOISE_CASE.read_text().split())
    assert "(`Ep ... 0.5` and `En ... 0.5` become `0.25`)" in case
    text = patch_path("noise_drive_halved", "sky130A").read_text()
    minus = [ln for ln in text.splitlines() if ln.startswith("-") and not ln.startswith("---")]
    plus = [ln for ln in text.splitlines() if ln.startswith("+") and not ln.startswith("+++")]
    assert minus == ["-Ep inp vcm vdn 0 0.5", "-En vcm3 inn vdn 0 0.5"]
    assert plus == ["+Ep inp vcm vdn 0 0.25", "+En vcm3 inn vdn 0 0.25"]
    assert "+++ b/irtad/cells/integrator/benches/noise.cir" in text

"""Every cell on every kit it is built for, from generator to post-layout figures (one parametrised test).

The flow runs once per (cell, kit) into the project's build/ folder (so that `irtad unmet` afterwards reads the
figures). Sign-off must pass (DRC zero errors, LVS match with pins, extraction), every bench must run on both the
schematic and the extracted view with each topology's load on the cell's outputs, and every figure must agree with
its independent check. The specification's rows are judged per topology on the extracted view and printed; a row
recorded in records/met.toml fails here when it is missed, any other unmet row stands on the unmet list. A cell that
carries row 1 must also hold row 1's gain with its outputs at the swing `irtad synth` scales to (the kit file's
[synth] swing_diff_peak), on the extracted view with each topology's load, through its swing benches
(tests/test_synth_swing.py tests their functions and runs them on the schematic view of both kits with each load,
which this file then does not repeat).

The case c-row2-load (tests/fixtures/c-row2-load/loads.toml: each topology's load on each kit, the row-2 verdict
expected with it and an independent probe's figures) is held against the flow's own runs: its loads must be the
project's, and the project's benches at each load must give its verdict and agree with its figures.
"""

from __future__ import annotations

import dataclasses
import json
import tomllib

import pytest

from irtad import REPO_DIR, flow
from readme_swing import swing_table, table_problems
from irtad.cells import get_cell, known_cells
from irtad.cells.integrator import measure as integrator_measure
from irtad.kit import load_kit, pdk_root
from irtad.check import check_row
from irtad.spec import load_spec, row
from irtad.unmet import cell_checks, load_met, once_met_missed

# Cells and the kits each is built for.
BUILT = {"integrator": ["sky130A", "ihp-sg13g2"]}
BUILD = REPO_DIR / "build"
VIEWS = ["schematic", "extracted"]
TOPOLOGIES = list(load_spec()["topologies"])
ROW2_CASE = REPO_DIR / "tests" / "fixtures" / "c-row2-load" / "loads.toml"
CROSS_CASE = REPO_DIR / "tests" / "fixtures" / "c-cross-corner" / "corners.toml"
CMFB_CASE = REPO_DIR / "tests" / "fixtures" / "c-cmfb-corner" / "corners.toml"
NOISE_CASE = REPO_DIR / "tests" / "fixtures" / "c-noise-referral" / "reference.toml"
# The case c-noise-referral's figures: extracted view, CIFB load (its header), at the specification's corners in
# order. The flow's figures are held to them within the noise checks' own tolerance (NOISE_REL_TOL, 2 %): the case
# integrates from 1 Hz at 100 points per decade, the flow from 0.995 Hz at 400, a few tenths of a per cent apart.
NOISE_CASE_TOPOLOGY = "cifb"
NOISE_CASE_FIGURES = (("vn_1k", "vn_1k", 1e-9), ("vn_1M", "vn_1M", 1e-9), ("vn_int_25k", "vn_int_1_25k", 1e-6))
# The case c-cmfb-corner's figures were taken on the CIFB load (its header).
CMFB_CASE_TOPOLOGY = "cifb"
# The project's CMFB margin at a case entry is held to the case's project figure (the same benches on an extraction
# of the same layout, which the flow writes in canonical order) within this many degrees, and to the case's own
# Middlebrook probe within the figures' own check tolerance (PM_DEG_TOL). The least CMFB margin the flow prints for
# row 2 on the kit may exceed the case's least project figure by no more than CMFB_CASE_PM_DEG.
CMFB_CASE_PM_DEG = 0.3
# The topology whose results the cross-corner case is compared with: the case's benches loaded the outputs with
# 400 kOhm per side, the project's with each topology's load; CIFB's (a resistor, 87.2 kOhm on SKY130, 66.1 kOhm on
# SG13G2) is the one at which row 2 is met at the corners, as the case's verdicts are about the amplifier's loop.
CROSS_CASE_TOPOLOGY = "cifb"
# A case load within this relative difference of the project's is the project's (the case prints 7 digits of the
# resistor and 5 of the capacitor); the project's results at that load are then the case's bench set.
CASE_LOAD_REL = 1e-3
# Cells whose amplifier is held at the stated swing, and the module holding their swing benches.
SWING = {"integrator": integrator_measure}

pytestmark = pytest.mark.flow


def test_every_cell_folder_is_listed():
    assert sorted(BUILT) == known_cells()


def _cross_measured(config, kit_name: str, view: str) -> list[str]:
    """The cross corners the flow test measures on a view: the specification's, on the extracted view, in the full
    check (--full, make test-full); none in CI's check (make test), nor on the schematic view."""
    from conftest import full_check
    from irtad.spec import cross_corner_names

    return cross_corner_names(kit_name) if view == "extracted" and full_check(config) else []


@pytest.fixture(scope="module", params=[(c, k) for c, ks in BUILT.items() for k in ks], ids=lambda p: f"{p[0]}-{p[1]}")
def flow_run(request):
    cell_name, kit_name = request.param
    kit, cell = load_kit(kit_name), get_cell(cell_name)
    out = {"kit": kit, "cell": cell, "cross": {v: _cross_measured(request.config, kit_name, v) for v in VIEWS}}
    flow.layout(kit, cell, BUILD)
    out["drc"] = flow.drc(kit, cell, BUILD, fresh=False)
    out["lvs"] = flow.lvs(kit, cell, BUILD, fresh=False)
    out["pex"] = flow.pex(kit, cell, BUILD, fresh=False)
    # each view at each topology's load, each into its own results file (the extracted view's are those
    # `irtad unmet` reads afterwards)
    for view in VIEWS:
        for topo in TOPOLOGIES:
            try:
                out[f"results_{view}_{topo}"] = flow.measure(kit, cell, BUILD, list(load_spec()["corners"]),
                                                             view=view, topology=topo,
                                                             cross_corners=out["cross"][view])
            except flow.FlowError as e:
                out[f"measure_error_{view}_{topo}"] = str(e)
    return out


def test_drc_is_clean(flow_run):
    assert flow_run["drc"].passed and flow_run["drc"].errors == 0, flow_run["drc"].by_rule


def test_lvs_matches_with_pins(flow_run):
    assert flow_run["lvs"].passed, flow_run["lvs"].reason


@pytest.mark.parametrize("topo", TOPOLOGIES)
@pytest.mark.parametrize("view", VIEWS)
def test_benches_ran_and_agree_with_independent_checks(flow_run, view, topo):
    assert f"measure_error_{view}_{topo}" not in flow_run, flow_run.get(f"measure_error_{view}_{topo}")
    res = flow_run[f"results_{view}_{topo}"]
    assert res["view"] == view and res["topology"] == topo
    # the load the benches ran with is the topology's, as synth's coefficient file gives it now
    assert res["load"] == flow.topology_load(flow_run["kit"], flow_run["cell"], topo).as_dict()
    assert list(res["cross_checks"]) == list(load_spec()["corners"])
    for corner, checks in res["cross_checks"].items():
        assert checks
        for name, (ok, msg) in checks.items():
            assert ok, f"{corner}: {name}: {msg}"
    # the cross corners: the benches of rows 1 and 2 on the extracted view only, in the full check only
    assert list(res["cross_corner_checks"]) == flow_run["cross"][view]
    for corner, checks in res["cross_corner_checks"].items():
        assert checks
        for name, (ok, msg) in checks.items():
            assert ok, f"cross corner {corner}: {name}: {msg}"


def test_rows_once_met_are_still_met(flow_run):
    """The CI gate on records/met.toml, through the same functions `irtad unmet` uses (extracted view, each
    topology's load)."""
    for topo in TOPOLOGIES:
        assert f"measure_error_extracted_{topo}" not in flow_run, flow_run.get(f"measure_error_extracted_{topo}")
    kit = flow_run["kit"]["kit"]["name"]
    checks = cell_checks(BUILD, [kit])
    for c in checks:
        print(f"{c.kit} {c.cell}, {c.load}: {c.text}")
    missed = once_met_missed(checks, [m for m in load_met() if m["kit"] == kit])
    assert not missed, missed


@pytest.mark.parametrize("topo", TOPOLOGIES)
@pytest.mark.parametrize("view", ["extracted"])   # the schematic view: tests/test_synth_swing.py
def test_gain_holds_row_1_at_the_stated_swing(flow_run, view, topo):
    """Row 1's gain with the outputs held at +-swing/2 per side and the topology's load on them, at every corner of
    the specification and both signs, on the netlist of the view the flow measured; every independent check of the
    swing benches agrees."""
    cell, kit = flow_run["cell"], flow_run["kit"]
    if cell.NAME not in SWING:
        assert "1" not in cell.ROWS, f"{cell.NAME} carries row 1 but has no swing benches"
        return
    m = SWING[cell.NAME]
    p = flow.paths(BUILD, kit, cell)
    netlist = p["pex"] if view == "extracted" else p["schematic"]
    corners = list(load_spec()["corners"])
    swing = m.stated_swing(kit)
    load = flow.topology_load(kit, cell, topo)
    raw = m.run_swing(kit, netlist, p["dir"] / "runs" / "swing" / view / topo, corners, load, swing=swing)
    gains = {}
    for c in corners:
        for name, (ok, msg) in m.swing_checks(raw[c], swing).items():
            print(f"{view} {c}: {name}: {msg}")
            assert ok, f"{view} {c}: {name}: {msg}"
        f = m.swing_figures(raw[c])
        gains[c] = {s: f[f"dc_gain_swing_{s}"] for s in m.SWING_SIGNS}
    verdict = m.swing_verdict(row("1"), gains)
    print(f"{cell.NAME} on {kit['kit']['name']} ({view} view, {load.text()}) at a swing of {swing:g} V: "
          f"{verdict.summary()}")
    assert verdict.passed, verdict.summary()
    # the README's table of these figures (tests/readme_swing.py) is today's: the least gain and its corner
    problems = table_problems(swing_table(), kit["kit"]["name"], topo, swing, gains)
    assert not problems, problems


def _case_entries(kit: str) -> dict:
    """The case's entries for the kit: one per topology of the specification, each with its load, the verdict
    expected and the independent probe's figures at tt, ss, ff."""
    case = tomllib.loads(ROW2_CASE.read_text())
    assert set(case) <= set(load_spec()["kits"]), sorted(case)
    entries = case[kit]
    assert sorted(entries) == sorted(TOPOLOGIES), sorted(entries)
    for e in entries.values():
        assert e["expect_row2"] in ("met", "missed"), e
        assert len(e["checker_ugf_mhz"]) == len(e["checker_pm_deg"]) == len(load_spec()["corners"]), e
    return entries


def _same(a: float, b: float) -> bool:
    return a == b == 0 or (b != 0 and abs(a / b - 1) <= CASE_LOAD_REL)


def test_noise_referral_case(flow_run):
    """Case c-noise-referral: the flow's input-referred noise figures (extracted view, CIFB load, each corner) are
    those of the case's independent .noise bench, its drive built two ways, within 2 %: a figure a factor of 2 off
    (the case's damaged copy reported each doubled, with its own checks agreeing) fails here. The case's load must be
    the project's."""
    kit, cell = flow_run["kit"], flow_run["cell"]
    name = kit["kit"]["name"]
    case = tomllib.loads(NOISE_CASE.read_text())[name]
    ours = flow.topology_load(kit, cell, NOISE_CASE_TOPOLOGY)
    assert _same(case["load_r_ohm"], ours.r_ohm), (case["load_r_ohm"], ours.r_ohm)
    key = f"results_extracted_{NOISE_CASE_TOPOLOGY}"
    assert key in flow_run, flow_run.get(f"measure_error_extracted_{NOISE_CASE_TOPOLOGY}")
    figures = flow_run[key]["corners"]
    corners = list(load_spec()["corners"])
    problems = []
    for ours_name, case_name, unit in NOISE_CASE_FIGURES:
        assert len(case[case_name]) == len(corners), case
        for c, ref in zip(corners, case[case_name]):
            got = figures[c][ours_name] / unit
            rel = abs(got / ref - 1)
            print(f"{name} {c} {ours_name}: {got:.4g} against the case's {ref} (rel {rel:.4f})")
            if rel > integrator_measure.NOISE_REL_TOL:
                problems.append(f"{c} {ours_name}: {got:.4g} against the case's {ref} (rel {rel:.3f})")
    assert not problems, problems


def test_row_2_load_case(flow_run, tmp_path):
    """Case c-row2-load: the project measures each topology with the load the case names (the project's own load,
    from synth's coefficient files) and comes to the case's row-2 verdict; its Middlebrook figures agree with the
    case's probe within the tolerances of the figures' own independent checks. A case load that is not the
    project's fails here (the benches would measure another circuit than the one the rows are judged on) and is
    then run once with the case's load, so that the failure also shows the verdict at that load."""
    from irtad.cells.integrator.load import Load

    kit, cell = flow_run["kit"], flow_run["cell"]
    name, corners = kit["kit"]["name"], list(load_spec()["corners"])
    problems = []
    for topo, e in sorted(_case_entries(name).items()):
        ours = flow.topology_load(kit, cell, topo)
        if _same(e["r_load_ohm"], ours.r_ohm) and _same(e["c_load_f"], ours.c_f):
            key = f"results_extracted_{topo}"
            assert key in flow_run, flow_run.get(f"measure_error_extracted_{topo}")
            figures = flow_run[key]["corners"]
        else:
            problems.append(f"{topo}: the case's load {e['r_load_ohm']} ohm || {e['c_load_f']} F is not the "
                            f"project's {ours.r_ohm} ohm || {ours.c_f} F")
            load = Load(topo, float(e["r_load_ohm"]), float(e["c_load_f"]), f"case c-row2-load {name}.{topo}")
            netlist = flow.paths(BUILD, kit, cell)["pex"].resolve()
            duts = cell.prepare(netlist, tmp_path / topo)
            raw = flow.run_benches(kit, cell, cell.benches(load), corners, duts, tmp_path / topo)
            figures = {c: cell.figures(raw[c]) for c in corners}
        verdict = check_row(row("2"), figures, corners)
        print(f"{name} {topo}: {verdict.summary()}")
        if ("met" if verdict.passed else "missed") != e["expect_row2"]:
            problems.append(f"{topo}: row 2 {'met' if verdict.passed else 'missed'}, the case expects "
                            f"{e['expect_row2']}: {verdict.summary()}")
        for c, ugf_mhz, pm in zip(corners, e["checker_ugf_mhz"], e["checker_pm_deg"]):
            f = figures[c]
            rel, d = abs(f["ugf"] / (ugf_mhz * 1e6) - 1), abs(f["pm"] - pm)
            print(f"  {c}: ugf {f['ugf'] / 1e6:.2f} MHz against the case's {ugf_mhz} (rel {rel:.3f}), pm "
                  f"{f['pm']:.2f} deg against {pm} (|diff| {d:.2f})")
            if rel > integrator_measure.UGF_REL_TOL or d > integrator_measure.PM_DEG_TOL:
                problems.append(f"{topo} {c}: ugf {f['ugf'] / 1e6:.2f} MHz, pm {f['pm']:.2f} deg against the "
                                f"case's {ugf_mhz} MHz, {pm} deg")
    assert not problems, problems


def _case_corner(entry: dict, kit: dict) -> str | None:
    """The specification's cross corner whose conditions, as the kit realises them, are the case entry's (FET, R
    and C sections or files, supply and temperature); None when there is none."""
    from irtad.corners import corner_conditions, corner_def
    from irtad.spec import cross_corner_names

    for name in cross_corner_names(kit["kit"]["name"]):
        vdd, temp = corner_conditions(kit, name)
        if (corner_def(kit, name) == {k: entry[k] for k in ("fet", "res", "cap")}
                and abs(vdd - entry["vdd"]) <= 1e-9 and abs(temp - entry["temp"]) <= 1e-9):
            return name
    return None


# The terms of row 2 that the case c-cross-corner judged: its probe is the differential loop gain at the input pair's
# gates (its header), so its row-2 verdicts are of the differential loop's UGF and PM. The row's common-mode margins
# (cmfb_pm, cm_all_pm) are judged by the flow and the unmet list at the same cross corners, and printed here.
CROSS_CASE_TERMS = ("ugf", "pm")


@pytest.mark.cross_corners
def test_cross_corner_case(flow_run):
    """Case c-cross-corner: each of the case's corners on this kit is one of the specification's cross corners, which
    the flow measured on the extracted view (the CIFB load); the verdict of row 2's differential terms there
    (CROSS_CASE_TERMS) is the case's, and the UGF and PM agree with the case's probe within the tolerances of the
    figures' own independent checks. The case's DC gain is not compared: it was taken with 400 kOhm per side, and the
    gain moves with the load (the row-1 verdict is printed, and the whole row 2's)."""
    kit = flow_run["kit"]
    name = kit["kit"]["name"]
    entries = {k: e for k, e in tomllib.loads(CROSS_CASE.read_text()).items() if e["kit"] == name}
    assert entries, f"the case has no corner on {name}"
    key = f"results_extracted_{CROSS_CASE_TOPOLOGY}"
    assert key in flow_run, flow_run.get(f"measure_error_extracted_{CROSS_CASE_TOPOLOGY}")
    figures = flow_run[key]["cross_corners"]
    problems = []
    for case_name, e in sorted(entries.items()):
        corner = _case_corner(e, kit)
        if corner is None:
            problems.append(f"{case_name}: no cross corner of the specification has the case's conditions")
            continue
        f = figures[corner]
        v1 = check_row(row("1"), {corner: f}, [corner])
        whole = check_row(row("2"), {corner: f}, [corner])
        diff_terms = tuple(t for t in row("2").terms if t.quantity in CROSS_CASE_TERMS)
        assert [t.quantity for t in diff_terms] == list(CROSS_CASE_TERMS)
        v2 = check_row(dataclasses.replace(row("2"), terms=diff_terms), {corner: f}, [corner])
        print(f"{name} {case_name} = cross corner {corner}: {v1.summary()}; {whole.summary()}")
        b = e["checker_gate_break"]
        rel, d = abs(f["ugf"] / (b["ugf_mhz"] * 1e6) - 1), abs(f["pm"] - b["pm_deg"])
        print(f"  ugf {f['ugf'] / 1e6:.2f} MHz against the case's {b['ugf_mhz']} (rel {rel:.3f}), pm {f['pm']:.2f} deg "
              f"against {b['pm_deg']} (|diff| {d:.2f})")
        if ("met" if v2.passed else "missed") != e["expect_row2"]:
            problems.append(f"{case_name}: row 2 {'met' if v2.passed else 'missed'}, the case expects "
                            f"{e['expect_row2']}: {v2.summary()}")
        if rel > integrator_measure.UGF_REL_TOL or d > integrator_measure.PM_DEG_TOL:
            problems.append(f"{case_name}: ugf {f['ugf'] / 1e6:.2f} MHz, pm {f['pm']:.2f} deg against the case's "
                            f"{b['ugf_mhz']} MHz, {b['pm_deg']} deg")
    assert not problems, problems


def _grid_name(entry: dict, kit: dict) -> str | None:
    """The survey grid's combination whose conditions, as the kit realises them, are the case entry's (FET, R and C
    sections or files, supply and temperature); None when there is none."""
    from irtad.corners import CornerError, corner_conditions, corner_def
    from irtad.spec import survey_names

    for name in survey_names():
        try:
            sections = corner_def(kit, name)
        except CornerError:
            continue
        vdd, temp = corner_conditions(kit, name)
        if (sections == {k: entry[k] for k in ("fet", "res", "cap")}
                and abs(vdd - entry["vdd"]) <= 1e-9 and abs(temp - entry["temp"]) <= 1e-9):
            return name
    return None


@pytest.mark.cross_corners
def test_cmfb_corner_case(flow_run, tmp_path):
    """Case c-cmfb-corner: the CMFB loop's margin at each of the case's combinations on this kit (CIFB load,
    extracted view) is the case's, and the least CMFB margin the flow prints for row 2 on the kit (over the corners
    and cross corners, each topology's load) is no greater than the case's least. An entry that is a corner or cross
    corner is read from the flow's results; any other is run here with the CMFB loop's two benches (Tian's and
    Middlebrook's probe, which must agree as the flow's independent check asks)."""
    from irtad.survey import judged_name

    kit, cell = flow_run["kit"], flow_run["cell"]
    name = kit["kit"]["name"]
    entries = {k: e for k, e in tomllib.loads(CMFB_CASE.read_text()).items() if e["kit"] == name}
    assert entries, f"the case has no entry on {name}"
    for topo in TOPOLOGIES:
        assert f"results_extracted_{topo}" in flow_run, flow_run.get(f"measure_error_extracted_{topo}")
    res = flow_run[f"results_extracted_{CMFB_CASE_TOPOLOGY}"]
    load = flow.topology_load(kit, cell, CMFB_CASE_TOPOLOGY)
    problems = []
    for case_name, e in sorted(entries.items()):
        grid = _grid_name(e, kit)
        assert grid is not None, f"{case_name}: no combination of the survey grid has the case's conditions"
        judged = judged_name(grid, name)
        if judged is not None:
            table = res["corners"] if judged in res["corners"] else res["cross_corners"]
            pm, pm_mb = table[judged]["cmfb_pm"], res["raw" if judged in res["corners"] else "raw_cross"][judged][
                "cmfb_middlebrook"]["cmfb_pm_mb"]
            where = f"the flow's {judged}"
        else:
            netlist = flow.paths(BUILD, kit, cell)["pex"].resolve()
            duts = cell.prepare(netlist, tmp_path / grid)
            benches = [b for b in cell.row_benches(load) if b.name in ("cmfb_tian", "cmfb_middlebrook")]
            raw = flow.run_benches(kit, cell, benches, [grid], duts, tmp_path / grid)[grid]
            pm, pm_mb = raw["cmfb_tian"]["cmfb_pm"], raw["cmfb_middlebrook"]["cmfb_pm_mb"]
            where = f"run here at {grid}"
        print(f"{name} {case_name}: cmfb_pm {pm:.2f} deg (Middlebrook {pm_mb:.2f}; {where}) against the case's "
              f"project {e['project_cmfb_pm_deg']} and probe {e['checker_cmfb_pm_deg']}")
        if abs(pm - pm_mb) > integrator_measure.PM_DEG_TOL:
            problems.append(f"{case_name}: the two probes disagree: {pm:.2f} and {pm_mb:.2f} deg")
        if abs(pm - e["project_cmfb_pm_deg"]) > CMFB_CASE_PM_DEG:
            problems.append(f"{case_name}: cmfb_pm {pm:.2f} deg, the case's project figure {e['project_cmfb_pm_deg']}")
        if abs(pm - e["checker_cmfb_pm_deg"]) > integrator_measure.PM_DEG_TOL:
            problems.append(f"{case_name}: cmfb_pm {pm:.2f} deg, the case's probe {e['checker_cmfb_pm_deg']}")
    least_case = min(e["project_cmfb_pm_deg"] for e in entries.values())
    printed = [(r[c]["cmfb_pm"], f"{topo} {c}") for topo in TOPOLOGIES
               for r in (flow_run[f"results_extracted_{topo}"]["corners"],
                         flow_run[f"results_extracted_{topo}"]["cross_corners"]) for c in r]
    worst = min(printed)
    print(f"{name}: least cmfb_pm the flow prints for row 2: {worst[0]:.2f} deg at {worst[1]}; the case's least "
          f"{least_case}")
    if worst[0] > least_case + CMFB_CASE_PM_DEG:
        problems.append(f"the least cmfb_pm the flow prints, {worst[0]:.2f} deg at {worst[1]}, is above the case's "
                        f"least {least_case}")
    assert not problems, problems


def test_survey_agrees_with_the_flow(flow_run):
    """The recorded survey's figures (records/survey/<kit>.toml) at each corner the flow measured (the
    specification's corners; in the full check its cross corners too) equal the flow's at the same conditions
    (irtad.survey.tie_problems), for each topology's load: a record of another design (or another load) fails here,
    and the reference run `irtad survey --record` is then due. A corner or cross corner the survey left without a
    figure fails too. In CI's check the unmet list takes the cross corners' figures from this record
    (irtad.unmet.recorded_cross, on the same tie)."""
    from irtad.spec import all_corner_names
    from irtad.survey import grid_names, load_record, record_figures, record_path, tie_problems

    kit, cell = flow_run["kit"], flow_run["cell"]
    name = kit["kit"]["name"]
    rec = load_record(record_path(name))
    assert rec["cell"] == cell.NAME
    grid = grid_names(name)
    assert sorted(grid) == sorted(all_corner_names(kit=name))
    problems = []
    for topo in TOPOLOGIES:
        key = f"results_extracted_{topo}"
        assert key in flow_run, flow_run.get(f"measure_error_extracted_{topo}")
        res = flow_run[key]
        assert rec[topo]["load"] == json.dumps(res["load"], sort_keys=True), topo
        assert list(res["corners"]) == list(load_spec()["corners"])
        assert sorted(res["cross_corners"]) == sorted(flow_run["cross"]["extracted"])
        problems += tie_problems(rec, topo, {**res["corners"], **res["cross_corners"]}, name)
        # every corner and cross corner has its figure in the record, whether measured here or not
        problems += [f"{topo} {c} ({g}): no figure in the survey record" for c, g in grid.items()
                     if g not in record_figures(rec)[topo]]
    assert not problems, problems


def test_survey_command_on_a_small_grid(flow_run, monkeypatch):
    """flow.survey (`irtad survey`) on a grid of three combinations: tt's (decided, its figures the flow's at tt),
    one the kit's libraries may not compose (nominal R with high C: SKY130's combined library has no legacy rescap
    set for it), and one whose benches are reported as failed without being run (undecided, its failure written)."""
    import irtad.survey as survey_module
    from irtad.spec import survey_names

    kit, cell = flow_run["kit"], flow_run["cell"]
    grid = ["tt_nn_nv_room", "tt_nh_nv_room", "ff_ll_hv_cold"]
    assert set(grid) <= set(survey_names())
    monkeypatch.setattr(flow, "survey_names", lambda spec=None: grid)
    monkeypatch.setattr(survey_module, "survey_names", lambda spec=None: grid)
    real = flow.run_bench_jobs

    def planted(kit_, cell_, benches, corners, duts, run_root):
        # ff_ll_hv_cold is not run: its benches are reported as failed, as a failed run reports them
        raw, errors = real(kit_, cell_, benches, [c for c in corners if c != "ff_ll_hv_cold"], duts, run_root)
        errors["ff_ll_hv_cold"] = [f"planted: a bench failed [run folder {run_root / 'lg'}]"]
        return raw, errors

    monkeypatch.setattr(flow, "run_bench_jobs", planted)
    out, problems = flow.survey(kit, cell, BUILD)
    rec = tomllib.loads(out.read_text())
    assert out == flow.paths(BUILD, kit, cell)["dir"] / "survey.toml"
    name = kit["kit"]["name"]
    composed_nh = name != "sky130A"
    assert list(rec["not_composed"]) == ([] if composed_nh else ["tt_nh_nv_room"])
    assert "ff_ll_hv_cold" in rec["cifb"]["undecided"] and "planted" in rec["cifb"]["undecided"]["ff_ll_hv_cold"]
    # the record names no folder of this machine: run folders under <build>, the kit's files under $PDK_ROOT
    reason = rec["cifb"]["undecided"]["ff_ll_hv_cold"]
    assert "[run folder <build>/" in reason and str(BUILD.resolve()) not in reason, reason
    for why in rec["not_composed"].values():
        assert why.startswith("$PDK_ROOT/") and str(pdk_root()) not in why, why
    tt = dict(zip(rec["terms"], rec["cifb"]["figures"]["tt_nn_nv_room"]))
    f = flow_run["results_extracted_cifb"]["corners"]["tt"]
    assert tt == pytest.approx({q: f[q] for q in tt}, rel=1e-4)
    assert ("tt_nh_nv_room" in rec["cifb"]["figures"]) == composed_nh

"""Every cell on every kit it is built for, from generator to post-layout figures (one parametrised test).

The flow runs once per (cell, kit) into the project's build/ folder (so that `irtad unmet` afterwards reads the
figures). Sign-off must pass (DRC zero errors, LVS match with pins, extraction), every bench must run on both the
schematic and the extracted view and every figure must agree with its independent check. The specification's rows
are judged on the extracted view and printed; a row recorded in records/met.toml fails here when it is missed, any
other unmet row stands on the unmet list. A cell that carries row 1 must also hold row 1's gain with its outputs at
the swing `irtad synth` scales to (the kit file's [synth] swing_diff_peak), on both views, through its swing
benches (tests/test_synth_swing.py tests their functions and runs them on the schematic alone).
"""

from __future__ import annotations

import pytest

from irtad import REPO_DIR, flow
from irtad.cells import get_cell, known_cells
from irtad.cells.integrator import measure as integrator_measure
from irtad.kit import load_kit
from irtad.spec import load_spec, row
from irtad.unmet import cell_checks, load_met, once_met_missed

# Cells and the kits each is built for.
BUILT = {"integrator": ["sky130A", "ihp-sg13g2"]}
BUILD = REPO_DIR / "build"
VIEWS = ["schematic", "extracted"]   # in this order: measure writes the results file of the last view run
# Cells whose amplifier is held at the stated swing, and the module holding their swing benches.
SWING = {"integrator": integrator_measure}

pytestmark = pytest.mark.flow


def test_every_cell_folder_is_listed():
    assert sorted(BUILT) == known_cells()


@pytest.fixture(scope="module", params=[(c, k) for c, ks in BUILT.items() for k in ks], ids=lambda p: f"{p[0]}-{p[1]}")
def flow_run(request):
    cell_name, kit_name = request.param
    kit, cell = load_kit(kit_name), get_cell(cell_name)
    out = {"kit": kit, "cell": cell}
    flow.layout(kit, cell, BUILD)
    out["drc"] = flow.drc(kit, cell, BUILD, fresh=False)
    out["lvs"] = flow.lvs(kit, cell, BUILD, fresh=False)
    out["pex"] = flow.pex(kit, cell, BUILD, fresh=False)
    # the schematic view first: the extracted view's results file is the one `irtad unmet` reads afterwards
    for view in VIEWS:
        try:
            out[f"results_{view}"] = flow.measure(kit, cell, BUILD, list(load_spec()["corners"]), view=view)
        except flow.FlowError as e:
            out[f"measure_error_{view}"] = str(e)
    return out


def test_drc_is_clean(flow_run):
    assert flow_run["drc"].passed and flow_run["drc"].errors == 0, flow_run["drc"].by_rule


def test_lvs_matches_with_pins(flow_run):
    assert flow_run["lvs"].passed, flow_run["lvs"].reason


@pytest.mark.parametrize("view", VIEWS)
def test_benches_ran_and_agree_with_independent_checks(flow_run, view):
    assert f"measure_error_{view}" not in flow_run, flow_run.get(f"measure_error_{view}")
    res = flow_run[f"results_{view}"]
    assert res["view"] == view
    assert list(res["cross_checks"]) == list(load_spec()["corners"])
    for corner, checks in res["cross_checks"].items():
        assert checks
        for name, (ok, msg) in checks.items():
            assert ok, f"{corner}: {name}: {msg}"


def test_rows_once_met_are_still_met(flow_run):
    """The CI gate on records/met.toml, through the same functions `irtad unmet` uses (extracted view)."""
    assert "measure_error_extracted" not in flow_run, flow_run.get("measure_error_extracted")
    kit = flow_run["kit"]["kit"]["name"]
    checks = cell_checks(BUILD, [kit])
    for c in checks:
        print(f"{c.kit} {c.cell}: {c.text}")
    missed = once_met_missed(checks, [m for m in load_met() if m["kit"] == kit])
    assert not missed, missed


@pytest.mark.parametrize("view", VIEWS)
def test_gain_holds_row_1_at_the_stated_swing(flow_run, view):
    """Row 1's gain with the outputs held at +-swing/2 per side, at every corner of the specification and both
    signs, on the netlist of the view the flow measured; every independent check of the swing benches agrees."""
    cell, kit = flow_run["cell"], flow_run["kit"]
    if cell.NAME not in SWING:
        assert "1" not in cell.ROWS, f"{cell.NAME} carries row 1 but has no swing benches"
        return
    m = SWING[cell.NAME]
    p = flow.paths(BUILD, kit, cell)
    netlist = p["pex"] if view == "extracted" else p["schematic"]
    corners = list(load_spec()["corners"])
    swing = m.stated_swing(kit)
    raw = m.run_swing(kit, netlist, p["dir"] / "runs" / "swing" / view, corners, swing=swing)
    gains = {}
    for c in corners:
        for name, (ok, msg) in m.swing_checks(raw[c], swing).items():
            print(f"{view} {c}: {name}: {msg}")
            assert ok, f"{view} {c}: {name}: {msg}"
        f = m.swing_figures(raw[c])
        gains[c] = {s: f[f"dc_gain_swing_{s}"] for s in m.SWING_SIGNS}
    verdict = m.swing_verdict(row("1"), gains)
    print(f"{cell.NAME} on {kit['kit']['name']} ({view} view) at a swing of {swing:g} V: {verdict.summary()}")
    assert verdict.passed, verdict.summary()

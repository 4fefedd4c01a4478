"""Every cell on every kit it is built for, from generator to post-layout figures (one parametrised test).

The flow runs once per (cell, kit) into the project's build/ folder (so that `irtad unmet` afterwards reads the
figures). Sign-off must pass (DRC zero errors, LVS match with pins, extraction), every bench must run and every
figure must agree with its independent check. The specification's rows are judged and printed; a row recorded in
records/met.toml fails here when it is missed, any other unmet row stands on the unmet list.
"""

from __future__ import annotations

import pytest

from irtad import REPO_DIR, flow
from irtad.cells import get_cell, known_cells
from irtad.kit import load_kit
from irtad.spec import load_spec
from irtad.unmet import cell_checks, load_met, once_met_missed

# Cells and the kits each is built for.
BUILT = {"integrator": ["sky130A"]}
BUILD = REPO_DIR / "build"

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
    try:
        out["results"] = flow.measure(kit, cell, BUILD, list(load_spec()["corners"]), view="extracted")
    except flow.FlowError as e:
        out["measure_error"] = str(e)
    return out


def test_drc_is_clean(flow_run):
    assert flow_run["drc"].passed and flow_run["drc"].errors == 0, flow_run["drc"].by_rule


def test_lvs_matches_with_pins(flow_run):
    assert flow_run["lvs"].passed, flow_run["lvs"].reason


def test_benches_ran_and_agree_with_independent_checks(flow_run):
    assert "measure_error" not in flow_run, flow_run.get("measure_error")
    res = flow_run["results"]
    assert res["view"] == "extracted"
    for corner, checks in res["cross_checks"].items():
        for name, (ok, msg) in checks.items():
            assert ok, f"{corner}: {name}: {msg}"


def test_rows_once_met_are_still_met(flow_run):
    """The CI gate on records/met.toml, through the same functions `irtad unmet` uses."""
    assert "measure_error" not in flow_run, flow_run.get("measure_error")
    kit = flow_run["kit"]["kit"]["name"]
    checks = cell_checks(BUILD, [kit])
    for c in checks:
        print(f"{c.kit} {c.cell}: {c.text}")
    missed = once_met_missed(checks, [m for m in load_met() if m["kit"] == kit])
    assert not missed, missed

"""The unmet list and the record of rows once met."""

import json
import tomllib

from irtad import REPO_DIR
from irtad.unmet import CellCheck, cell_checks, load_inventory, once_met_missed, unmet_lines

GOOD = {"dc_gain": 60.0, "ugf": 70e6, "pm": 65.0}


def write_results(build, view="extracted", **over):
    corners = {c: dict(GOOD) for c in ("tt", "ss", "ff")}
    for c, figs in over.items():
        corners[c].update(figs)
    d = build / "sky130A" / "integrator"
    d.mkdir(parents=True, exist_ok=True)
    (d / "results.json").write_text(json.dumps(
        {"kit": "sky130A", "cell": "integrator", "view": view, "corners": corners}))


def test_met_rows_are_not_listed_and_missed_rows_are(tmp_path):
    write_results(tmp_path)
    checks = cell_checks(tmp_path, ["sky130A"])
    assert [(c.row, c.met) for c in checks] == [("1", True), ("2", True)]
    write_results(tmp_path, ss={"pm": 54.99})
    checks = cell_checks(tmp_path, ["sky130A"])
    assert [(c.row, c.met) for c in checks] == [("1", True), ("2", False)]
    assert "ss" in checks[1].text


def test_schematic_view_does_not_meet_a_row(tmp_path):
    write_results(tmp_path, view="schematic")
    assert not any(c.met for c in cell_checks(tmp_path, ["sky130A"]))


def test_missing_results_leave_rows_unmet(tmp_path):
    checks = cell_checks(tmp_path, ["sky130A"])
    assert checks and not any(c.met for c in checks)
    assert all("undecided" in c.text for c in checks)


def test_once_met_row_missed_is_named():
    met = [{"kit": "sky130A", "cell": "integrator", "row": "2"}]
    ok = [CellCheck("sky130A", "integrator", "2", True, "row 2: met")]
    bad = [CellCheck("sky130A", "integrator", "2", False, "row 2: pm MISSED")]
    assert once_met_missed(ok, met) == []
    assert len(once_met_missed(bad, met)) == 1
    assert len(once_met_missed([], met)) == 1


def test_list_names_every_unbuilt_item_and_every_binding_row(tmp_path):
    lines, _ = unmet_lines(tmp_path)
    text = "\n".join(lines)
    for item in load_inventory():
        assert (item["text"] in text) == (not item["built"])
    for rid in ("1", "2", "3", "4", "5", "6"):
        for topo in ("cifb", "ciff"):
            for kit in ("sky130A", "ihp-sg13g2"):
                assert f"row {rid} (" in text and f". {topo} . {kit}" in text
    for rid in ("S1", "S2", "S3"):
        assert f"row {rid} (" in text
    from irtad.unmet import load_misses
    for m in load_misses():
        assert m["test"] in text


def test_inventory_items_marked_built_have_their_evidence():
    for item in load_inventory():
        if item["built"]:
            assert item.get("evidence"), f"{item['id']} is marked built without evidence"
            for path in item["evidence"]:
                assert (REPO_DIR / path).exists(), f"{item['id']}: {path} is missing"


def test_met_record_names_known_rows():
    path = REPO_DIR / "records" / "met.toml"
    with open(path, "rb") as f:
        met = tomllib.load(f).get("met", [])
    for m in met:
        assert m["kit"] == "sky130A" and m["cell"] == "integrator" and str(m["row"]) in ("1", "2")


def test_count_leaves_out_met_cell_checks_only():
    from irtad.unmet import count_entries
    lines = ["Binding rows:", "  - row 1 . cifb . sky130A: not met", "Cell checks:",
             "  - sky130A integrator: met: row 1: dc_gain worst 60 dB", "  - sky130A integrator: NOT MET: row 2: ..."]
    assert count_entries(lines) == 2

"""The unmet list, the record of rows once met, and the gate that prints a row as met only from current results.

Results files here are written by `write_results` below from the stored raw bench outputs of an extracted run
(tests/cases/integrator/raw_extracted.json on SKY130, its tt outputs standing in for ff too;
raw_extracted_ihp-sg13g2.json on SG13G2, every corner its own), with the figures and the independent checks computed
by the integrator's own functions, the provenance of the tree as it is now and the topology's load as synth's
coefficient files give it now (the stored outputs were measured with another load: only the load entry, which the
gate compares, is the topology's).
The netlist beside them is a stand-in written for this test; only its sha256 is compared.
"""

from __future__ import annotations

import copy
import hashlib
import json
import tomllib

import pytest

from irtad import REPO_DIR, cli, flow, unmet
from irtad.cells.integrator import load as load_module
from irtad.cells.integrator import measure
from irtad.cells.integrator.load import topology_load
from irtad.spec import cross_corner_names, load_spec, rows
from irtad.survey import record_path
from irtad.unmet import (EXIT_ONCE_MET_MISSED, EXIT_UNREADABLE, CellCheck, RecordError, cell_checks, load_inventory,
                         load_met, load_misses, once_met_missed, unmet_lines)

KIT, CELL = "sky130A", "integrator"
TOPOLOGIES = ["cifb", "ciff"]      # the requirements' topologies (the specification's, compared in test_kit_spec)
RAW_CASE = REPO_DIR / "tests" / "cases" / "integrator" / "raw_extracted.json"
RAW_CASES = {KIT: RAW_CASE, "ihp-sg13g2": REPO_DIR / "tests" / "cases" / "integrator" / "raw_extracted_ihp-sg13g2.json"}


def stored_raw(kit: str = KIT) -> dict:
    raw = json.loads(RAW_CASES[kit].read_text())["raw"]
    if kit == KIT:
        return {"tt": copy.deepcopy(raw["tt"]), "ss": copy.deepcopy(raw["ss"]), "ff": copy.deepcopy(raw["tt"])}
    return {c: copy.deepcopy(raw[c]) for c in ("tt", "ss", "ff")}


def stored_raw_cross(raw: dict | None = None, kit: str = KIT) -> dict:
    """Raw outputs of the row benches at each cross corner of the specification: the stored corners' outputs (of
    the benches of rows 1 and 2 only) standing in for them in turn, tt, ss, ff, tt, ..."""
    raw = raw if raw is not None else stored_raw(kit)
    main = list(raw)
    return {c: {b: copy.deepcopy(v) for b, v in raw[main[i % len(main)]].items() if b in measure.ROW_BENCHES}
            for i, c in enumerate(cross_corner_names(kit))}


def cell_dir(build, kit: str = KIT):
    return build / kit / CELL


def write_all(build) -> None:
    """Current results files on every kit and topology whose rows the met record holds."""
    for kit in RAW_CASES:
        for topo in TOPOLOGIES:
            write_results(build, kit=kit, topology=topo)


def write_results(build, raw=None, kit: str = KIT, topology: str = "cifb", raw_cross=None, **over) -> dict:
    """A results file as `irtad measure` writes it at the topology's load, current in every respect unless `over`
    replaces an entry; raw_cross: the row benches' outputs at each cross corner (default: stored_raw_cross of the
    kit's stored outputs, whatever `raw` is)."""
    raw = raw if raw is not None else stored_raw(kit)
    raw_cross = raw_cross if raw_cross is not None else stored_raw_cross(kit=kit)
    d = cell_dir(build, kit)
    d.mkdir(parents=True, exist_ok=True)
    netlist = d / f"{CELL}_pex.spice"
    netlist.write_text("* stand-in for the extracted netlist, written for this test\n.end\n")
    cross = {c: measure.cross_checks(raw[c]) for c in raw}
    res = {
        "kit": kit, "cell": CELL, "view": "extracted",
        "netlist": str(netlist), "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
        "commit": flow.commit_id(), "sources_sha256": flow.sources_hash(),
        "command": "written for this test",
        "topology": topology, "load": topology_load(kit, topology).as_dict(),
        "corners": {c: measure.figures(raw[c]) for c in raw},
        "cross_checks": cross,
        "cross_checks_passed": all(ok for c in cross.values() for ok, _ in c.values()),
        "raw": raw,
        "cross_corners": {c: measure.row_figures(raw_cross[c]) for c in raw_cross},
        "cross_corner_checks": {c: measure.row_cross_checks(raw_cross[c]) for c in raw_cross},
        "raw_cross": raw_cross,
    }
    res.update(over)
    # written as flow.measure writes it, its keys sorted (so the cross corners are not in the specification's order)
    (d / f"results_{topology}.json").write_text(json.dumps(res, indent=1, sort_keys=True))
    return res


def checks_of(build, topology: str = "cifb", kit: str = KIT, scope: str = unmet.CORNERS) -> list:
    return [c for c in cell_checks(build, [kit]) if c.topology == topology and c.scope == scope]


def rows_met(build, topology: str = "cifb"):
    return [(c.row, c.met) for c in checks_of(build, topology)]


def test_current_results_meet_rows_1_and_2(tmp_path):
    write_results(tmp_path)
    checks = [c for c in cell_checks(tmp_path, [KIT]) if c.scope == unmet.CORNERS]
    assert [(c.topology, c.row, c.met, c.decided) for c in checks] == [
        ("cifb", "1", True, True), ("cifb", "2", True, True), ("ciff", "1", False, False), ("ciff", "2", False, False)]
    # the other topology's rows are not met by this topology's figures: its own results file is missing
    assert all("results_ciff.json is missing" in c.text for c in checks if c.topology == "ciff")
    assert {c.load for c in checks} == {topology_load(KIT, t).text() for t in TOPOLOGIES}


def _pm_at(raw: dict, corner: str, pm: float) -> dict:
    """raw with the phase margin at `corner` set to `pm` by both probes (so that the independent check agrees)."""
    raw = copy.deepcopy(raw)
    raw[corner]["lg_middlebrook"]["pm_mb"] = pm
    raw[corner]["lg_tian"]["pm"] = pm
    return raw


def test_met_rows_are_not_listed_and_missed_rows_are(tmp_path):
    # PM just past 55 deg at ss
    write_results(tmp_path, _pm_at(stored_raw(), "ss", 54.99))
    checks = checks_of(tmp_path)
    assert [(c.row, c.met, c.decided) for c in checks] == [("1", True, True), ("2", False, True)]
    assert "pm worst 54.99 deg at ss" in checks[1].text


@pytest.mark.parametrize("missed", TOPOLOGIES)
def test_each_topology_is_judged_on_its_own_loads_results(tmp_path, missed):
    """One topology's results miss row 2 (PM just past the limit at ss), the other's meet it: each topology's
    verdict, list line and cell check is its own (run once with each topology missing, so that swapping the two
    fails)."""
    met = next(t for t in TOPOLOGIES if t != missed)
    write_results(tmp_path, _pm_at(stored_raw(), "ss", 54.99), topology=missed)
    write_results(tmp_path, topology=met)
    assert rows_met(tmp_path, missed) == [("1", True), ("2", False)]
    assert rows_met(tmp_path, met) == [("1", True), ("2", True)]
    lines, _ = unmet_lines(tmp_path)
    for topo, word in ((missed, "MISSED"), (met, "met")):
        line = next(ln for ln in lines if ln.startswith("  - row 2 (") and f". {topo} . {KIT}:" in ln)
        at_corners, at_cross = line.split("; last run's worst cross corner, ")
        assert f"; pm worst {'54.99' if word == 'MISSED' else ''}" in at_corners, line
        assert at_corners.split("; pm worst ")[1].split("; cmfb_pm worst ")[0].endswith(
            f"(limit >= 55.00 deg): {word}"), line
        assert at_corners.endswith("(limit >= 55.00 deg): met") and at_cross.endswith("(limit >= 55.00 deg): met"), line
        assert f"integrator cell (extracted, {topology_load(KIT, topo).text()})" in line
        # one line at its corners and one at its cross corners (whose stand-in outputs are the same corners')
        assert sum(1 for ln in lines if ln.startswith(f"  - {KIT} integrator, {topo} load ")
                   and ": met: row 1: " in ln) == 2
    assert sum(1 for ln in lines if ln.startswith(f"  - {KIT} integrator, {missed} load ")
               and ": NOT MET: row 2: " in ln and "pm worst 54.99 deg at ss (limit" in ln) == 1
    assert sum(1 for ln in lines if ln.startswith(f"  - {KIT} integrator, {met} load ")
               and ": met: row 2: " in ln) == 2
    entry = [{"kit": KIT, "topology": t, "cell": CELL, "row": "2"} for t in TOPOLOGIES]
    checks = cell_checks(tmp_path, [KIT])
    assert once_met_missed(checks, [e for e in entry if e["topology"] == met]) == []
    assert once_met_missed(checks, [e for e in entry if e["topology"] == missed]) == [
        f"{KIT} {CELL} at the {missed} load, row 2: recorded as met, now "
        + next(c.text for c in checks if c.topology == missed and c.row == "2" and c.scope == unmet.CORNERS)]


def test_schematic_view_does_not_meet_a_row(tmp_path):
    write_results(tmp_path, view="schematic")
    assert rows_met(tmp_path) == [("1", False), ("2", False)]


def test_missing_results_leave_rows_unmet(tmp_path):
    checks = cell_checks(tmp_path, [KIT])
    assert [(c.topology, c.row, c.scope, c.met, c.decided) for c in checks] == [
        (t, r, s, False, False) for t in TOPOLOGIES for r in ("1", "2") for s in (unmet.CORNERS, unmet.CROSS)]
    assert all("undecided" in c.text and "missing" in c.text for c in checks)


def test_results_measured_with_a_load_the_topology_no_longer_has_meet_no_row(tmp_path, monkeypatch):
    """The load is read again from synth's coefficient file: after a synth run that changed r2 (here a copy of the
    files with r2 of CIFB 0.1 % higher), the results measured before are of another circuit."""
    write_results(tmp_path)
    assert rows_met(tmp_path) == [("1", True), ("2", True)]
    synth = tmp_path / "synth"
    synth.mkdir()
    for t in TOPOLOGIES:
        text = (load_module.SYNTH_DIR / f"{t}.toml").read_text()
        if t == "cifb":
            r2 = topology_load(KIT, "cifb").r_ohm
            head, sep, tail = text.partition('[kit.sky130A.components]')
            assert sep and f"r2 = {r2!r}" in tail
            text = head + sep + tail.replace(f"r2 = {r2!r}", f"r2 = {r2 * 1.001!r}", 1)
        (synth / f"{t}.toml").write_text(text)
    monkeypatch.setattr(load_module, "SYNTH_DIR", synth)
    checks = checks_of(tmp_path)
    assert [(c.row, c.met, c.decided) for c in checks] == [("1", False, False), ("2", False, False)]
    assert all("was measured with the load" in c.text and "measure again" in c.text for c in checks)


def _drop(key):
    def change(res, d):
        del res[key]
    return change


def _set(key, value):
    def change(res, d):
        res[key] = value
    return change


def _netlist_changed(res, d):
    with open(d / f"{CELL}_pex.spice", "a") as f:
        f.write("* one line more\n")


def _netlist_missing(res, d):
    (d / f"{CELL}_pex.spice").unlink()


def _stored_check_failed(res, d):
    name = sorted(res["cross_checks"]["ff"])[0]
    res["cross_checks"]["ff"][name] = [False, "stored as failed"]


def _check_missing(res, d):
    del res["cross_checks"]["tt"][sorted(res["cross_checks"]["tt"])[0]]


def _raw_disagrees_checks_forged(res, d):
    # Middlebrook's UGF doubled at ss (row 2 still met by it); the stored checks forged as agreeing
    res["raw"]["ss"]["lg_middlebrook"]["ugf_mb"] *= 2
    res["corners"]["ss"] = measure.figures(res["raw"]["ss"])
    res["cross_checks"]["ss"] = {k: [True, m] for k, (_, m) in measure.cross_checks(res["raw"]["ss"]).items()}


def _figure_differs_from_raw(res, d):
    res["corners"]["ss"]["dc_gain"] = res["corners"]["ss"]["dc_gain"] + 10.0


def _raw_value_text(res, d):
    res["raw"]["tt"]["dc_gain"]["dc_gain"] = str(res["raw"]["tt"]["dc_gain"]["dc_gain"])


def _raw_value_nan(res, d):
    res["raw"]["tt"]["noise"]["vn_1k"] = float("nan")


def _raw_key_missing(res, d):
    del res["raw"]["ff"]["lg_tian"]["ugf"]


def _raw_bench_missing(res, d):
    del res["raw"]["ss"]["op"]


def _raw_corner_missing(res, d):
    del res["raw"]["ff"]


def _load_changed(key, value):
    def change(res, d):
        res["load"][key] = value
    change.__name__ = f"load_{key}_changed"
    return change


@pytest.mark.parametrize("change,why", [
    (_set("commit", "0000000"), "commit 0000000"),
    (_set("commit", "unknown"), "commit unknown"),
    (_drop("commit"), "no 'commit'"),
    (_set("sources_sha256", "0" * 64), "other sources"),
    (_drop("sources_sha256"), "no 'sources_sha256'"),
    (_netlist_changed, "differs from the one measured"),
    (_netlist_missing, "is missing"),
    (_drop("netlist_sha256"), "no 'netlist_sha256'"),
    (_stored_check_failed, "stored as failed"),
    (_check_missing, "not the cell's"),
    (_drop("cross_checks"), "no 'cross_checks'"),
    (_raw_disagrees_checks_forged, "independent checks disagree: ugf: Middlebrook vs Tian"),
    (_figure_differs_from_raw, "differ from those recomputed"),
    (_raw_value_text, "not finite numbers"),
    (_raw_value_nan, "not finite numbers"),
    (_raw_key_missing, "cannot be recomputed"),
    (_raw_bench_missing, "cannot be recomputed"),
    (_raw_corner_missing, "corners of raw, figures and checks differ"),
    (_drop("raw"), "no 'raw'"),
    (_set("kit", "nokit"), "on nokit"),
    (_drop("topology"), "no 'topology'"),
    (_set("topology", "ciff"), "is of the 'ciff' load, not the cifb one"),
    (_drop("load"), "no 'load'"),
    (_load_changed("r_ohm", 400e3), "was measured with the load"),
    (_load_changed("c_f", 1e-15), "was measured with the load"),
    (_load_changed("topology", "ciff"), "was measured with the load"),
], ids=lambda v: getattr(v, "__name__", None) if callable(v) else None)
def test_results_not_current_or_not_agreeing_never_meet_a_row(tmp_path, change, why):
    res = write_results(tmp_path)
    change(res, cell_dir(tmp_path))
    (cell_dir(tmp_path) / "results_cifb.json").write_text(json.dumps(res))
    checks = checks_of(tmp_path)
    assert [(c.row, c.met, c.decided) for c in checks] == [("1", False, False), ("2", False, False)]
    assert all("undecided" in c.text and why in c.text for c in checks), [c.text for c in checks]
    lines, _ = unmet_lines(tmp_path)
    assert not any(": met: " in ln for ln in lines)


def test_no_row_met_when_the_current_commit_cannot_be_read(tmp_path, monkeypatch):
    write_results(tmp_path, commit="unknown")
    monkeypatch.setattr(flow, "commit_id", lambda: "unknown")
    checks = checks_of(tmp_path)
    assert not any(c.met for c in checks)
    assert all("cannot be read" in c.text for c in checks)


def test_once_met_row_missed_is_named():
    met = [{"kit": KIT, "topology": "cifb", "cell": CELL, "row": "2"}]
    ok = [CellCheck(KIT, "cifb", CELL, "2", True, "row 2: met")]
    bad = [CellCheck(KIT, "cifb", CELL, "2", False, "row 2: pm MISSED")]
    assert once_met_missed(ok, met) == []
    assert once_met_missed(bad, met) == [f"{KIT} {CELL} at the cifb load, row 2: recorded as met, now row 2: pm MISSED"]
    assert once_met_missed([], met) == [f"{KIT} {CELL} at the cifb load, row 2: recorded as met, not measured now"]
    # the other topology's check does not stand for this one's, met or not
    assert once_met_missed([CellCheck(KIT, "ciff", CELL, "2", True, "row 2: met")], met) == [
        f"{KIT} {CELL} at the cifb load, row 2: recorded as met, not measured now"]


# --- the cross corners -------------------------------------------------------------------------------------------

# Each term of rows 1 and 2 as its two benches write it: (bench, output) of the figure and of its independent check.
TERM_OUTPUTS = {
    "dc_gain": (("dc_gain", "dc_gain"), ("dc_gain_slope", "dc_gain_slope")),
    "ugf": (("lg_middlebrook", "ugf_mb"), ("lg_tian", "ugf")),
    "pm": (("lg_middlebrook", "pm_mb"), ("lg_tian", "pm")),
    "cmfb_pm": (("cmfb_tian", "cmfb_pm"), ("cmfb_middlebrook", "cmfb_pm_mb")),
    "cm_all_pm": (("cm_all_tian", "cm_pm"), ("cm_all_middlebrook", "cm_pm_mb")),
}


def test_term_outputs_are_every_term_of_rows_1_and_2():
    assert sorted(TERM_OUTPUTS) == sorted(t.quantity for r in rows(load_spec()) if r.id in ("1", "2") for t in r.terms)


def _cross_set(raw_cross: dict, corner: str, term: str, value: float) -> dict:
    """raw_cross (or a raw table of the corners) with one term of rows 1 and 2 set to `value` at one corner, by both
    of its benches (so that its independent check agrees): dc_gain (dB), ugf (Hz), or a phase margin (deg)."""
    raw_cross = copy.deepcopy(raw_cross)
    for bench, output in TERM_OUTPUTS[term]:
        raw_cross[corner][bench][output] = value
    return raw_cross


def _cross_check(build, row: str, kit: str = KIT):
    return next(c for c in checks_of(build, kit=kit, scope=unmet.CROSS) if c.row == row)


# (row, term, just past, just inside): every term of rows 1 and 2 has a '>=' limit, so one side each
CROSS_TERMS = [("1", "dc_gain", 49.99, 50.0), ("2", "ugf", 49.99e6, 50e6), ("2", "pm", 54.99, 55.0),
               ("2", "cmfb_pm", 54.99, 55.0), ("2", "cm_all_pm", 54.99, 55.0)]


@pytest.mark.parametrize("corner", [cross_corner_names(KIT)[0], cross_corner_names(KIT)[-1]])
@pytest.mark.parametrize("row_id,term,past,inside", CROSS_TERMS)
def test_one_cross_corner_just_past_misses_the_row_there_only(tmp_path, row_id, term, past, inside, corner):
    """One term just past its limit at one cross corner, every other corner and cross corner met: the row is missed
    at the cross corners, naming that corner, and still met at the corners; just inside, it is met at both. Run at
    the first and the last cross corner."""
    raw_cross = stored_raw_cross()
    write_results(tmp_path, raw_cross=_cross_set(raw_cross, corner, term, past))
    c = _cross_check(tmp_path, row_id)
    assert c.decided and not c.met and f"{term} worst" in c.text and f"at {corner} (limit" in c.text, c.text
    assert next(c for c in checks_of(tmp_path) if c.row == row_id).met
    write_results(tmp_path, raw_cross=_cross_set(raw_cross, corner, term, inside))
    assert _cross_check(tmp_path, row_id).met


@pytest.mark.parametrize("row_id,term,past,inside", CROSS_TERMS)
def test_a_corner_just_past_does_not_miss_the_row_at_the_cross_corners(tmp_path, row_id, term, past, inside):
    """The twin: the term just past at ss (a corner), the cross corners' outputs unchanged; each scope is judged on
    its own figures."""
    raw = stored_raw()
    cross = stored_raw_cross(raw)
    write_results(tmp_path, raw=_cross_set(raw, "ss", term, past) if term != "dc_gain" else _row_1_just_past(KIT),
                  raw_cross=cross)
    assert not next(c for c in checks_of(tmp_path) if c.row == row_id).met
    assert _cross_check(tmp_path, row_id).met


def _cross_values(raw_cross: dict, term: str, values: list[float]) -> dict:
    for corner, v in zip(cross_corner_names(KIT), values):
        raw_cross = _cross_set(raw_cross, corner, term, v)
    return raw_cross


@pytest.mark.parametrize("term", ["pm", "cmfb_pm", "cm_all_pm"])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_the_cross_corners_worst_is_the_least_in_either_order(tmp_path, order, term):
    """Unequal phase margins over the cross corners, rising and falling, for each loop: the verdict names the least
    and its corner (max in place of min would name the greatest)."""
    names = cross_corner_names(KIT)
    values = [56.0 + 2.0 * i for i in range(len(names))]
    values = values if order == "rising" else values[::-1]
    write_results(tmp_path, raw_cross=_cross_values(stored_raw_cross(), term, values))
    least = names[values.index(56.0)]
    assert f"; {term} worst 56.00 deg at {least} (limit" in _cross_check(tmp_path, "2").text


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("term", ["cmfb_pm", "cm_all_pm"])
def test_a_common_mode_margin_just_past_at_one_corner_fails_the_row_once_met(tmp_path, capsys, term, corner):
    """Row 2 is recorded as met (records/met.toml); one common-mode loop's margin just past 55 deg at one corner, the
    rest met: `irtad unmet` exits EXIT_ONCE_MET_MISSED naming the term and corner. Just inside (55.0): exit 0."""
    write_all(tmp_path)
    write_results(tmp_path, _cross_set(stored_raw(), corner, term, 54.99))
    status, out, _ = _unmet(capsys, tmp_path)
    assert status == EXIT_ONCE_MET_MISSED, out
    missed = [ln for ln in out.split("Rows once met and now missed (these fail CI):")[1].splitlines() if ln.strip()]
    assert len(missed) == 1 and missed[0].startswith(f"  - {KIT} {CELL} at the cifb load, row 2: recorded as met")
    assert f"{term} worst 54.99 deg at {corner} (limit >= 55.00 deg): MISSED" in missed[0]
    others = [t for t in ("ugf", "pm", "cmfb_pm", "cm_all_pm") if t != term]
    assert all(f"; {t} worst " in missed[0] or f"row 2: {t} worst " in missed[0] for t in others)
    assert missed[0].count("MISSED") == 1
    write_results(tmp_path, _cross_set(stored_raw(), corner, term, 55.0))
    status, out, _ = _unmet(capsys, tmp_path)
    assert status == 0, out


@pytest.mark.parametrize("change,why", [
    (lambda r: r.pop("raw_cross"), "has no 'raw_cross'"),
    (lambda r: r.pop("cross_corners"), "has no 'cross_corners'"),
    (lambda r: r.pop("cross_corner_checks"), "has no 'cross_corner_checks'"),
    (lambda r: r["cross_corners"].pop(cross_corner_names(KIT)[0]), "holds the cross corners"),
    (lambda r: r["raw_cross"][cross_corner_names(KIT)[1]]["lg_tian"].pop("ugf"), "cannot be recomputed"),
    (lambda r: r["raw_cross"][cross_corner_names(KIT)[1]].pop("op"), "cannot be recomputed"),
    (lambda r: r["raw_cross"][cross_corner_names(KIT)[5]].pop("cmfb_tian"), "cannot be recomputed"),
    (lambda r: r["raw_cross"][cross_corner_names(KIT)[6]]["cm_all_middlebrook"].pop("cm_pm_mb"), "cannot be recomputed"),
    (lambda r: (r["raw_cross"][cross_corner_names(KIT)[2]]["cmfb_tian"].update(cmfb_pm=30.0),
                r["cross_corners"][cross_corner_names(KIT)[2]].update(cmfb_pm=30.0)), "independent checks disagree"),
    (lambda r: r["raw_cross"][cross_corner_names(KIT)[2]]["dc_gain"].update(dc_gain="high"), "not finite numbers"),
    (lambda r: r["cross_corners"][cross_corner_names(KIT)[3]].update(pm=90.0), "differ from those recomputed"),
    (lambda r: (r["raw_cross"][cross_corner_names(KIT)[3]]["lg_tian"].update(pm=30.0),
                r["cross_corners"][cross_corner_names(KIT)[3]].update(pm_tian=30.0)), "independent checks disagree"),
    (lambda r: r["cross_corner_checks"][cross_corner_names(KIT)[4]].update(
        {"dc_gain: AC ratio vs DC transfer slope": [False, "stored as failed"]}), "stored as failed"),
])
def test_cross_corner_results_missing_or_garbled_leave_the_cross_check_undecided(tmp_path, change, why):
    """A results file whose cross corners are missing, not the specification's, or do not recompute: the rows are
    undecided (so not met) at the cross corners, saying why; at the corners they are judged as before."""
    res = write_results(tmp_path)
    change(res)
    (cell_dir(tmp_path) / "results_cifb.json").write_text(json.dumps(res, sort_keys=True))
    for row_id in ("1", "2"):
        c = _cross_check(tmp_path, row_id)
        assert not c.met and not c.decided and why in c.text, c.text
        assert next(c for c in checks_of(tmp_path) if c.row == row_id).met


def test_a_row_once_met_at_the_cross_corners_fails_when_missed_there():
    """An entry with corners = "cross" is held by the cross corners' check only; an entry without it by the
    corners' check only."""
    cross_entry = [{"kit": KIT, "topology": "cifb", "cell": CELL, "row": "1", "corners": "cross"}]
    main_entry = [{"kit": KIT, "topology": "cifb", "cell": CELL, "row": "1"}]
    main_ok = CellCheck(KIT, "cifb", CELL, "1", True, "row 1: met")
    cross_bad = CellCheck(KIT, "cifb", CELL, "1", False, "row 1: dc_gain MISSED", scope=unmet.CROSS)
    cross_ok = CellCheck(KIT, "cifb", CELL, "1", True, "row 1: met", scope=unmet.CROSS)
    main_bad = CellCheck(KIT, "cifb", CELL, "1", False, "row 1: dc_gain MISSED")
    assert once_met_missed([main_ok, cross_bad], cross_entry) == [
        f"{KIT} {CELL} at the cifb load, row 1 at the cross corners: recorded as met, now row 1: dc_gain MISSED"]
    assert once_met_missed([main_ok, cross_bad], main_entry) == []
    assert once_met_missed([main_bad, cross_ok], cross_entry) == []
    assert once_met_missed([main_bad, cross_ok], main_entry) != []
    assert once_met_missed([main_ok], cross_entry) == [
        f"{KIT} {CELL} at the cifb load, row 1 at the cross corners: recorded as met, not measured now"]


# --- the cross corners from the survey record (results measured without them, as CI's flow test) -----------------

def tied_record(tmp_path, kit: str = KIT, edit=None) -> Path:
    """The kit's survey record (records/survey/<kit>.toml) with its figures at the specification's corners set to
    those of the stored raw outputs (so that it ties with the results write_results gives), each topology's figures
    then changed by edit(figures, grid) (figures: {combination: [values]}; grid: {corner or cross corner:
    combination}), and its bounds written anew; its path."""
    from irtad.cells import get_cell
    from irtad.survey import bound, grid_names, judged_terms, load_record, render

    rec = load_record(record_path(kit))
    raw, grid, terms = stored_raw(kit), grid_names(kit), rec["terms"]
    for topo in rec["topologies"]:
        figs = rec[topo]["figures"]
        for c in raw:
            f = measure.figures(raw[c])
            figs[grid[c]] = [float(f[q]) for q in terms]
        if edit:
            edit(figs, grid)
        named = {n: dict(zip(terms, v)) for n, v in figs.items()}
        rec[topo]["bounds"] = {q: bound(named, q, sense)[0] for q, sense in judged_terms(get_cell(CELL))}
    path = tmp_path / "record" / f"{kit}.toml"
    path.parent.mkdir(exist_ok=True)
    path.write_text(render(rec))
    return path


def _set_term(corner: str, term: str, value):
    """An edit for tied_record: one term at one corner or cross corner set to value (a number, or a function of the
    recorded one)."""
    def edit(figs, grid):
        i = load_record(record_path(KIT))["terms"].index(term)
        figs[grid[corner]][i] = float(value(figs[grid[corner]][i]) if callable(value) else value)
    return edit


def _not_measured(tmp_path, monkeypatch, record: Path, kit: str = KIT) -> None:
    """Results at the cifb load measured without the cross corners, and the unmet list reading `record`."""
    write_results(tmp_path, kit=kit, raw_cross={})
    monkeypatch.setattr(unmet, "record_path", lambda k: record if k == kit else record_path(k))


from irtad.survey import load_record  # noqa: E402  (the helpers above read the record's terms)


def test_cross_corners_not_measured_are_judged_on_the_tied_survey_record(tmp_path, monkeypatch):
    """Results measured without the cross corners (`--cross-corners none`): rows 1 and 2 at the cross corners are
    judged on the survey record's figures there, once the record's figures at the corners are the results'; the
    check says where its figures come from, and names the least over the cross corners as the record has it."""
    from irtad.survey import cross_corner_figures

    record = tied_record(tmp_path)
    _not_measured(tmp_path, monkeypatch, record)
    rec = load_record(record)
    figs = cross_corner_figures(rec, "cifb", KIT)
    for row_id in ("1", "2"):
        c = _cross_check(tmp_path, row_id)
        assert c.decided and unmet.RECORDED in c.text, c.text
    least = min(figs, key=lambda n: figs[n]["dc_gain"])
    assert f"dc_gain worst {figs[least]['dc_gain']:.2f} dB at {least}" in _cross_check(tmp_path, "1").text
    assert _cross_check(tmp_path, "1").met == all(f["dc_gain"] >= 50.0 for f in figs.values())


@pytest.mark.parametrize("corner", [cross_corner_names(KIT)[0], cross_corner_names(KIT)[-1]])
@pytest.mark.parametrize("row_id,term,past,inside", CROSS_TERMS)
def test_one_recorded_cross_corner_just_past_misses_the_row_there(tmp_path, monkeypatch, row_id, term, past, inside,
                                                                  corner):
    """Every recorded cross-corner figure of the row's terms set inside its limit, then one term at one cross corner
    just past it: the row is missed at the cross corners, naming that corner; just inside, met."""
    names = cross_corner_names(KIT)
    row_terms = [q for r_id, q, _, _ in CROSS_TERMS if r_id == row_id]
    good = {"dc_gain": 60.0, "ugf": 80e6, "pm": 70.0, "cmfb_pm": 70.0, "cm_all_pm": 70.0}

    def edit(value):
        def ed(figs, grid):
            for q in row_terms:
                for n in names:
                    _set_term(n, q, good[q])(figs, grid)
            _set_term(corner, term, value)(figs, grid)
        return ed

    _not_measured(tmp_path, monkeypatch, tied_record(tmp_path, edit=edit(past)))
    c = _cross_check(tmp_path, row_id)
    assert c.decided and not c.met and f"at {corner} (limit" in c.text and "MISSED" in c.text, c.text
    _not_measured(tmp_path, monkeypatch, tied_record(tmp_path, edit=edit(inside)))
    assert _cross_check(tmp_path, row_id).met


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_the_recorded_cross_corners_worst_is_the_least_in_either_order(tmp_path, monkeypatch, order):
    """Unequal recorded DC gains over the cross corners, rising and falling: the verdict names the least and its
    corner (max in place of min would name the greatest)."""
    names = cross_corner_names(KIT)
    values = [56.0 + 0.5 * i for i in range(len(names))]
    values = values if order == "rising" else values[::-1]

    def edit(figs, grid):
        for n, v in zip(names, values):
            _set_term(n, "dc_gain", v)(figs, grid)

    _not_measured(tmp_path, monkeypatch, tied_record(tmp_path, edit=edit))
    least = names[values.index(56.0)]
    assert f"dc_gain worst 56.00 dB at {least} (limit" in _cross_check(tmp_path, "1").text


# (term, change of the recorded figure at a corner just past the tie, just inside it): each side of each kind
TIE_CASES = [("dc_gain", lambda v: v + 0.021, lambda v: v + 0.019), ("dc_gain", lambda v: v - 0.021, lambda v: v - 0.019),
             ("ugf", lambda v: v * 1.0021, lambda v: v * 1.0019), ("ugf", lambda v: v * 0.9979, lambda v: v * 0.9981),
             ("pm", lambda v: v + 0.11, lambda v: v + 0.09), ("cmfb_pm", lambda v: v - 0.11, lambda v: v - 0.09),
             ("cm_all_pm", lambda v: v + 0.11, lambda v: v + 0.09)]


@pytest.mark.parametrize("corner", ["tt", "ff"])
@pytest.mark.parametrize("term,past,inside", TIE_CASES)
def test_a_record_not_of_the_design_measured_leaves_the_cross_corners_undecided(tmp_path, monkeypatch, corner, term,
                                                                                past, inside):
    """The record's figure at one corner just past the tie with the results (irtad.survey.TIE_DB, TIE_REL,
    TIE_DEG), every other the results': rows 1 and 2 at the cross corners are undecided, naming that corner and
    term; just inside, decided."""
    _not_measured(tmp_path, monkeypatch, tied_record(tmp_path, edit=_set_term(corner, term, past)))
    for row_id in ("1", "2"):
        c = _cross_check(tmp_path, row_id)
        assert not c.decided and not c.met and "not of the design measured" in c.text and f"{corner} (" in c.text \
            and f") {term}: survey" in c.text, c.text
    _not_measured(tmp_path, monkeypatch, tied_record(tmp_path, edit=_set_term(corner, term, inside)))
    assert all(_cross_check(tmp_path, r).decided for r in ("1", "2"))


@pytest.mark.parametrize("text,why", [(None, "is missing"), ("garbled = [\n", "cannot be read"),
                                      ('format = "irtad-survey 0"\n', "format")])
def test_a_missing_or_garbled_record_leaves_the_unmeasured_cross_corners_undecided(tmp_path, monkeypatch, text, why):
    record = tmp_path / "record" / f"{KIT}.toml"
    record.parent.mkdir()
    if text is not None:
        record.write_text(text)
    _not_measured(tmp_path, monkeypatch, record)
    for row_id in ("1", "2"):
        c = _cross_check(tmp_path, row_id)
        assert not c.decided and "survey record cannot stand for them" in c.text and why in c.text, c.text
        assert next(c for c in checks_of(tmp_path) if c.row == row_id).met


def test_row_1_once_met_at_the_cross_corners_fails_on_a_recorded_figure_just_past(tmp_path, capsys, monkeypatch):
    """Row 1 is recorded as met at the cross corners (records/met.toml); the results do not measure them and the
    record's DC gain at one cross corner is just past 50 dB: `irtad unmet` exits EXIT_ONCE_MET_MISSED naming it.
    At 50.0 dB: exit 0."""
    assert any(m["kit"] == KIT and m["topology"] == "cifb" and m["row"] == "1" and m.get("corners") == "cross"
               for m in load_met())
    corner = cross_corner_names(KIT)[2]
    write_all(tmp_path)
    _not_measured(tmp_path, monkeypatch, tied_record(tmp_path, edit=_set_term(corner, "dc_gain", 49.99)))
    status, out, _ = _unmet(capsys, tmp_path)
    assert status == EXIT_ONCE_MET_MISSED, out
    missed = out.split("Rows once met and now missed (these fail CI):")[1]
    assert f"row 1 at the cross corners: recorded as met, now row 1: dc_gain worst 49.99 dB at {corner}" in missed
    _not_measured(tmp_path, monkeypatch, tied_record(tmp_path, edit=_set_term(corner, "dc_gain", 50.0)))
    status, out, _ = _unmet(capsys, tmp_path)
    assert status == 0, out


# --- the list itself -----------------------------------------------------------------------------------------

# The binding rows, topologies and kits as the requirements name them; the titles come from the specification.
BINDING = ["1", "2", "3", "4", "5", "6"]
KITS = ["sky130A", "ihp-sg13g2"]


def test_list_has_each_row_topology_kit_line_whole_and_once(tmp_path):
    """SKY130: CIFB's results meet rows 1 and 2, CIFF's miss row 2 (the PM at ff 20 deg, as at CIFF's load);
    SG13G2: no results."""
    res = {"cifb": write_results(tmp_path, topology="cifb"),
           "ciff": write_results(tmp_path, _pm_at(stored_raw(), "ff", 20.0), topology="ciff")}
    lines, checks = unmet_lines(tmp_path)
    title = {r.id: r.title for r in rows(load_spec())}

    def one(figures, what):
        """Rows 1 and 2 held at the corners of `figures` (in their order), written out here."""
        worst_gain = min(((c, f["dc_gain"]) for c, f in figures.items()), key=lambda p: p[1])
        worst_ugf = min(((c, f["ugf"]) for c, f in figures.items()), key=lambda p: p[1])
        where = f"; last run's worst {what}, integrator cell (extracted, {topology_load(KIT, topo).text()})"
        margins = []
        for q in ("pm", "cmfb_pm", "cm_all_pm"):
            c, v = min(((c, f[q]) for c, f in figures.items()), key=lambda p: p[1])
            margins.append(f"{q} worst {v:.2f} deg at {c} (limit >= 55.00 deg): " + ("met" if v >= 55 else "MISSED"))
        return {
            "1": f"{where}: row 1: dc_gain worst {worst_gain[1]:.2f} dB at {worst_gain[0]} (limit >= 50.00 dB): met",
            "2": f"{where}: row 2: ugf worst {worst_ugf[1] / 1e6:.3g} MHz at {worst_ugf[0]} (limit >= 50 MHz): met; "
                 + "; ".join(margins),
        }

    def fig(topo):
        """The integrator's figures of a topology's results file at its corners, then at its cross corners."""
        main = one(res[topo]["corners"], "corner")
        cross = one(res[topo]["cross_corners"], "cross corner")
        return {rid: main[rid] + cross[rid] for rid in main}
    topo = "ciff"
    assert "; pm worst 20.00 deg at ff (limit >= 55.00 deg): MISSED; cmfb_pm worst " in one(res["ciff"]["corners"],
                                                                                           "corner")["2"]
    assert "row 1: dc_gain worst" in one(res["cifb"]["corners"], "corner")["1"]
    topo = "cifb"
    assert one(res["cifb"]["corners"], "corner")["1"].endswith(" at ss (limit >= 50.00 dB): met")
    assert one(res["cifb"]["corners"], "corner")["2"].endswith("(limit >= 55.00 deg): met")
    # SG13G2: the integrator's rows on it are undecided, saying why: its kit file's flow_steps have no measure step
    # (no cell flow), or they have one and its results file is missing
    from irtad.kit import load_kit

    sg_steps = load_kit("ihp-sg13g2")["kit"]["flow_steps"]

    def no_flow(topo, rid):
        sg_results = tmp_path / "ihp-sg13g2" / "integrator" / f"results_{topo}.json"
        out = ""
        for at in ("", f", {unmet.CROSS}"):
            cell = f"; integrator cell ({topology_load('ihp-sg13g2', topo).text()}{at})"
            out += (f"{cell}: row {rid}: undecided (results file {sg_results} is missing)" if "measure" in sg_steps
                    else f"{cell}: row {rid}: undecided (kit ihp-sg13g2 has no cell flow yet: its kit file's "
                         f"flow_steps are {sg_steps})")
        return out
    # row 4: the provisional estimate of `irtad sim` (its committed summaries), written out here from their entries
    def estimate(topo, kit):
        s = unmet.load_sim_summary(topo)
        if kit != s["estimate"]["kit"]:
            return f"; no provisional estimate: `irtad sim` has amplifier figures on {s['estimate']['kit']} only"
        peaks = ", ".join(f"{c} {s['estimate'][c]['peak_sndr_db']:.2f} dB" for c in ("tt", "ss", "ff"))
        return ("; provisional estimate of `irtad sim` (behavioural loop with synth's components and the "
                f"integrator's measured amplifier, not an extracted modulator): peak SNDR {peaks} (limit >= 80 dB; "
                f"commit {s['provenance']['commit']}, seed {s['provenance']['seed']}; its amplifier figures were "
                f"measured with the benches' former 400 kOhm per side on the outputs, not the {topo} load)")
    expected = []
    for rid in BINDING:
        for topo in TOPOLOGIES:
            for kit in KITS:
                cell = "" if rid not in ("1", "2") else fig(topo)[rid] if kit == KIT else no_flow(topo, rid)
                expected.append(f"  - row {rid} ({title[rid]}) . {topo} . {kit}: not met, the {topo} modulator is "
                                f"not built on {kit}" + (estimate(topo, kit) if rid == "4" else "") + cell)
    start = lines.index("Binding rows not yet met (row . topology . kit):")
    end = next(i for i, ln in enumerate(lines) if i > start and not ln.startswith("  - "))
    assert lines[start + 1:end] == expected
    assert len(expected) == 24
    # the cell checks: one line per kit, topology and row, each with the topology's load
    start = next(i for i, ln in enumerate(lines) if ln.startswith("Cell checks of binding rows"))
    end = next(i for i, ln in enumerate(lines) if i > start and not ln.startswith("  - "))
    cells = lines[start + 1:end]
    assert len(cells) == 16
    order = unmet._kits_checked()
    assert sorted(order) == sorted(KITS)
    assert [ln.split(": ")[0] for ln in cells] == [f"  - {k} integrator, {topology_load(k, t).text()}{at}"
                                                   for k in order for t in TOPOLOGIES for _ in ("1", "2")
                                                   for at in ("", f", {unmet.CROSS}")]
    # SKY130: CIFB meets rows 1 and 2 at its corners and cross corners; CIFF meets row 1 at both and misses row 2 at
    # its corners (PM 20 deg at ff) while its cross corners' outputs (the stored ones) meet it
    assert [": met: " in ln for ln in cells if ln.startswith(f"  - {KIT} ")] == [True] * 6 + [False, True]


def test_the_estimates_amplifier_file_is_the_one_its_load_note_names():
    """The row-4 estimate says its amplifier figures were taken with 400 kOhm per side: true of the committed
    amplifier file only while its run is the one of commit 5ea971c, made before the benches took each topology's
    load (no --topology in its command). A file written from a later run must change the note."""
    amp = tomllib.loads((REPO_DIR / "tests" / "cases" / "sim" / "integrator_sky130A.toml").read_text())
    assert amp["provenance"]["commit"] == "5ea971c"
    assert "--topology" not in amp["provenance"]["command"]
    assert "400 kOhm" in unmet.AMP_LOAD_NOTE


def test_list_line_without_results_says_why_there_is_no_figure(tmp_path):
    lines, _ = unmet_lines(tmp_path)
    line = next(ln for ln in lines if ln.startswith("  - row 1 (") and ". cifb . sky130A:" in ln)
    why = f"row 1: undecided (results file {cell_dir(tmp_path) / 'results_cifb.json'} is missing)"
    assert line.endswith(f"; integrator cell ({topology_load(KIT, 'cifb').text()}): {why}"
                         f"; integrator cell ({topology_load(KIT, 'cifb').text()}, {unmet.CROSS}): {why}")
    assert "worst corner" not in line and "best" not in line


def test_list_names_every_unbuilt_item_stretch_row_and_listed_miss(tmp_path):
    lines, _ = unmet_lines(tmp_path)
    for item in load_inventory():
        assert (f"  - {item['kind']}: {item['text']}" in lines) == (not item["built"]), item["id"]
    for rid in ("S1", "S2", "S3"):
        assert sum(1 for ln in lines if ln.startswith(f"  - row {rid} (")) == 1
    for m in load_misses():
        assert f"  - {m['test']}: {' '.join(m['reason'].split())}" in lines


def test_inventory_items_marked_built_have_their_evidence():
    for item in load_inventory():
        if item["built"]:
            assert item.get("evidence"), f"{item['id']} is marked built without evidence"
            for path in item["evidence"]:
                assert (REPO_DIR / path).exists(), f"{item['id']}: {path} is missing"


def test_inventory_holds_the_requirements_items_not_built():
    items = {i["id"]: i for i in load_inventory()}
    for rid in ("release-rule", "faults-each-modulator", "density-fill",
                "pin-order-across-kits", "ci-short-benches", "make-s2", "input-pair-w-quartered-row-1",
                "xhigh-po-temperature"):
        assert rid in items and items[rid]["built"] is False, rid
    # the SG13G2 integrator's whole flow and its planted faults (issue 8); the antenna rules in DRC
    for rid in ("sg13g2-layout-writer", "signoff-ihp", "integrator-ihp-sg13g2", "faults-ihp-sg13g2", "antenna-rules"):
        assert rid in items and items[rid]["built"] is True, rid
    assert "three recorded attempts" in items["release-rule"]["text"]
    assert "60 minutes" in items["ci-short-benches"]["text"]
    assert "16384" in items["make-s2"]["text"]
    assert "SG13_dev" in items["sg13g2-layout-writer"]["text"]
    assert "PDK=ihp-sg13g2" in items["signoff-ihp"]["text"]
    # the planted input-pair fault is built for row 2 only: row 1 is a listed miss
    assert items["input-pair-w-quartered-row-2"]["built"] is True
    assert "row 1" not in items["input-pair-w-quartered-row-2"]["text"]
    for kit in ("sky130A", "ihp-sg13g2"):
        assert f"tests/test_faults.py::test_input_pair_w_quartered_fails_row_1[{kit}]" in {m["test"] for m in load_misses()}


def test_count_leaves_out_met_cell_checks_only():
    from irtad.unmet import count_entries
    lines = ["Binding rows:", "  - row 1 . cifb . sky130A: not met", "Cell checks:",
             "  - sky130A integrator, cifb load 87.21 kOhm per side: met: row 1: dc_gain worst 60 dB",
             "  - sky130A integrator, cifb load 87.21 kOhm per side: NOT MET: row 2: ..."]
    assert count_entries(lines) == 2


# --- the record of rows once met -----------------------------------------------------------------------------

GOOD_MET = ('[[met]]\nkit = "sky130A"\ntopology = "cifb"\ncell = "integrator"\nrow = "1"\n\n'
            '[[met]]\nkit = "sky130A"\ntopology = "cifb"\ncell = "integrator"\nrow = "2"\n')


def test_the_project_met_record_loads():
    """Rows 1 and 2 at the CIFB load and row 1 at the CIFF load, on both kits; row 2 at the CIFF load was never met
    (the CIFF feed-forward capacitor on the outputs: docs/integrator.md). At the cross corners row 1 only."""
    met = load_met()
    assert {(m["kit"], m["topology"], m["cell"], m["row"]) for m in met if "corners" not in m} == {
        (k, t, CELL, r) for k in RAW_CASES for t, r in (("cifb", "1"), ("cifb", "2"), ("ciff", "1"))}
    # at the cross corners: row 1 at both loads, on both kits; row 2 is missed there at both loads
    assert {(m["kit"], m["topology"], m["cell"], m["row"]) for m in met if m.get("corners") == "cross"} == {
        (k, t, CELL, "1") for k in RAW_CASES for t in TOPOLOGIES}


def test_a_good_met_record_loads(tmp_path):
    p = tmp_path / "met.toml"
    p.write_text(GOOD_MET)
    assert load_met(p) == [{"kit": KIT, "topology": "cifb", "cell": CELL, "row": "1"},
                           {"kit": KIT, "topology": "cifb", "cell": CELL, "row": "2"}]
    # the same row at the other topology's load is another entry
    p.write_text(GOOD_MET.replace('topology = "cifb"', 'topology = "ciff"', 1).replace('row = "2"', 'row = "1"'))
    assert [m["topology"] for m in load_met(p)] == ["ciff", "cifb"]
    # and so is the same row at the cross corners
    p.write_text(GOOD_MET.replace('row = "2"', 'row = "1"\ncorners = "cross"'))
    assert load_met(p)[1] == {"kit": KIT, "topology": "cifb", "cell": CELL, "row": "1", "corners": "cross"}


@pytest.mark.parametrize("text,why", [
    (None, "is missing"),
    ("", "no [[met]] entries"),
    ("# nothing here\n", "no [[met]] entries"),
    ("met = []\n", "holds no entry"),
    (GOOD_MET.replace("[[met]]", "[[mett]]"), "unknown table or key mett"),
    (GOOD_MET.replace("[[met]]", "[[rows_met]]", 1), "unknown table or key rows_met"),
    (GOOD_MET + "\n[extra]\nx = 1\n", "unknown table or key extra"),
    (GOOD_MET.replace('kit = "sky130A"\n', "", 1), "entry 1 has keys"),
    (GOOD_MET.replace('cell = "integrator"\n', "", 1), "entry 1 has keys"),
    (GOOD_MET.replace('topology = "cifb"\n', "", 1), "entry 1 has keys"),
    (GOOD_MET.replace('topology = "cifb"', 'topology = "notopo"', 1), "topology 'notopo' is not one of"),
    (GOOD_MET.replace('topology = "cifb"', 'topology = ""', 1), "not a non-empty string"),
    (GOOD_MET.replace('row = "2"\n', ""), "entry 2 has keys"),
    (GOOD_MET.replace('row = "2"', 'rows = "2"'), "entry 2 has keys"),
    (GOOD_MET.replace('row = "2"', 'row = "2"\nnote = "x"'), "entry 2 has keys"),
    (GOOD_MET.replace('row = "2"', "row = 2"), "not a non-empty string"),
    (GOOD_MET.replace('row = "2"', 'row = ""'), "not a non-empty string"),
    (GOOD_MET.replace('row = "2"', 'row = "7"'), "not a row of the specification"),
    (GOOD_MET.replace('row = "2"', 'row = "3"'), "carries rows"),
    (GOOD_MET.replace('kit = "sky130A"', 'kit = "nokit"', 1), "not one of the specification's"),
    (GOOD_MET.replace('cell = "integrator"', 'cell = "comparator"', 1), "not a cell of the project"),
    (GOOD_MET.replace('row = "2"', 'row = "1"'), "listed twice"),
    (GOOD_MET.replace('row = "2"', 'row = "2'), "not readable TOML"),
    (GOOD_MET.replace('row = "2"', 'row = "2"\ncorners = "main"'), "the only value is 'cross'"),
    (GOOD_MET.replace('row = "2"', 'row = "2"\ncorners = ""'), "not a non-empty string"),
    (GOOD_MET.replace('row = "2"', 'row = "2"\ncorners = true'), "not a non-empty string"),
    (GOOD_MET.replace('row = "2"', 'row = "1"\ncorners = "cross"') * 2, "listed twice"),
    ("met = 3\n", "not a list of tables"),
])
def test_missing_empty_or_garbled_met_record_is_refused(tmp_path, text, why):
    p = tmp_path / "met.toml"
    if text is not None:
        p.write_text(text)
    with pytest.raises(RecordError, match=why.replace("[", r"\[").replace("]", r"\]")):
        load_met(p)


# --- exit status of `irtad unmet` ------------------------------------------------------------------------------

def _unmet(capsys, build):
    status = cli.main(["unmet", "--build", str(build)])
    out = capsys.readouterr()
    return status, out.out, out.err


def _row_1_just_past(kit: str) -> dict:
    """The kit's stored raw outputs with row 1 just past at ss (49.99 dB; the DC slope agrees within 1 dB)."""
    raw = stored_raw(kit)
    raw["ss"]["dc_gain"]["dc_gain"] = 49.99
    raw["ss"]["dc_gain_slope"]["dc_gain_slope"] = 49.99
    return raw


def test_unmet_exits_0_when_every_once_met_row_is_met(tmp_path, capsys):
    write_all(tmp_path)
    status, out, err = _unmet(capsys, tmp_path)
    assert status == 0, out + err
    assert "Rows once met and now missed" not in out


def test_unmet_exits_once_met_missed_after_printing_the_whole_list(tmp_path, capsys):
    write_all(tmp_path)
    write_results(tmp_path, _row_1_just_past(KIT))
    status, out, err = _unmet(capsys, tmp_path)
    assert status == EXIT_ONCE_MET_MISSED == 3
    lines = out.splitlines()
    assert lines[0].startswith("IRTAD UNMET LIST (")
    assert "Not yet built (requirements items):" in lines
    head = lines.index("Rows once met and now missed (these fail CI):")
    assert head > lines.index("Not yet built (requirements items):")
    assert lines[head + 1:] == [f"  - {KIT} {CELL} at the cifb load, row 1: recorded as met, now row 1: dc_gain worst "
                                "49.99 dB at ss (limit >= 50.00 dB): MISSED"]


def test_unmet_exits_once_met_missed_without_results(tmp_path, capsys):
    status, out, _ = _unmet(capsys, tmp_path)
    assert status == EXIT_ONCE_MET_MISSED
    assert f"  - {KIT} {CELL} at the cifb load, row 2: recorded as met, now row 2: undecided" in out


@pytest.mark.parametrize("what", ["MET_PATH", "MISSES_PATH", "INVENTORY_PATH"])
@pytest.mark.parametrize("text", [None, "garbled = [\n", '[[other]]\nx = "1"\n'])
def test_unmet_exits_unreadable_when_a_record_is_missing_or_garbled(tmp_path, capsys, monkeypatch, what, text):
    write_results(tmp_path)
    p = tmp_path / "record.toml"
    if text is not None:
        p.write_text(text)
    monkeypatch.setattr(unmet, what, p)
    status, out, err = _unmet(capsys, tmp_path)
    assert status == EXIT_UNREADABLE == 4
    assert str(p) in err
    if what == "MET_PATH":   # the list is made without the met record, and printed first
        assert out.startswith("IRTAD UNMET LIST (")


def _other_kits_record(kit: str) -> str:
    other = next(k for k in load_spec()["kits"] if k != kit)
    return record_path(other).read_text()


@pytest.mark.parametrize("text", [None, "garbled = [\n", 'format = "irtad-survey 0"\n', "other kit", "cut"],
                         ids=["missing", "garbled", "other format", "other kit", "cut"])
def test_unmet_exits_unreadable_when_a_survey_record_is_missing_garbled_or_not_the_kits(tmp_path, capsys,
                                                                                       monkeypatch, text):
    """The unmet list reads each kit's survey record (its combinations without a figure) through
    unmet.survey_record, which holds it against the specification: a record that is missing, garbled, of another
    format or kit, or cut after its first topology, makes the list unreadable (exit 4), naming the file."""
    write_results(tmp_path)
    p = tmp_path / "survey.toml"
    if text == "other kit":
        p.write_text(_other_kits_record(KIT))
    elif text == "cut":
        full = record_path(KIT).read_text()
        p.write_text(full[:full.index("[ciff]")])
    elif text is not None:
        p.write_text(text)
    real = unmet.record_path
    monkeypatch.setattr(unmet, "record_path", lambda kit: p if kit == KIT else real(kit))
    status, out, err = _unmet(capsys, tmp_path)
    assert status == EXIT_UNREADABLE == 4
    assert str(p) in err


def test_unmet_help_names_its_exit_codes(capsys):
    with pytest.raises(SystemExit):
        cli.main(["unmet", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert f"exit {EXIT_ONCE_MET_MISSED} when a row once met" in text
    assert f"exit {EXIT_UNREADABLE} when the met record" in text
    assert f"\n{EXIT_ONCE_MET_MISSED} when a row recorded" in cli.__doc__
    assert f"\n{EXIT_UNREADABLE} when the met record" in cli.__doc__


# --- exit status of `irtad run`: the rows once met of its own kit and cell -----------------------------------------

OTHER = {KIT: "ihp-sg13g2", "ihp-sg13g2": KIT}
NOT_RUN_HEAD = "Rows once met of a kit or cell this run did not measure"
MISSED_HEAD = "Rows once met and now missed (these fail CI):"


def _met_keys(kit: str, scope: str | None = None) -> list[tuple[str, str]]:
    """The kit's integrator entries of the met record (of one scope, unmet.CORNERS or unmet.CROSS, or of both)."""
    return [(m["topology"], m["row"]) for m in load_met() if m["kit"] == kit and m["cell"] == CELL
            and scope in (None, unmet.met_scope(m))]


def _write_kit(build, kit: str, raw=None) -> None:
    for topo in TOPOLOGIES:
        write_results(build, raw if topo == "cifb" else None, kit=kit, topology=topo)


def _section(out: str, head: str) -> list[str]:
    """The entries under a heading of the printed list (none when the heading is not printed)."""
    lines = out.splitlines()
    i = next((i for i, ln in enumerate(lines) if ln.startswith(head)), None)
    if i is None:
        return []
    rest = lines[i + 1:]
    end = next((j for j, ln in enumerate(rest) if not ln.startswith("  - ")), len(rest))
    return rest[:end]


@pytest.mark.parametrize("kit", [KIT, "ihp-sg13g2"])
def test_a_run_of_one_kit_is_not_failed_by_the_other_kits_missing_results(tmp_path, capsys, kit):
    """`irtad run` of one kit on a fresh build folder (only that kit's results): 0, the other kit's rows once met
    printed as not measured by this run; `irtad unmet` on the same folder (CI's gate) still exits 3 on them. Each kit
    in turn, so that neither kit's rows are always the ones judged."""
    assert _met_keys(kit) and _met_keys(OTHER[kit])
    _write_kit(tmp_path, kit)
    status = unmet.main(tmp_path, kits=[kit], cells=[CELL])
    out = capsys.readouterr().out
    assert status == 0, out
    assert MISSED_HEAD not in out
    others = _section(out, NOT_RUN_HEAD)
    assert [ln.split(" at the ")[0] for ln in others] == [f"  - {OTHER[kit]} {CELL}"] * len(_met_keys(OTHER[kit]))
    assert all("results_" in ln and "is missing" in ln for ln in others), others
    assert f"`irtad run --pdk {OTHER[kit]} --cell {CELL}`" in out
    assert f"`irtad run --pdk {kit} " not in out       # only a kit with a row not measured is named
    status, out, _ = _unmet(capsys, tmp_path)
    assert status == EXIT_ONCE_MET_MISSED
    assert NOT_RUN_HEAD not in out
    assert [ln.split(" at the ")[0] for ln in _section(out, MISSED_HEAD)] == \
        [f"  - {OTHER[kit]} {CELL}"] * len(_met_keys(OTHER[kit]))


@pytest.mark.parametrize("kit", [KIT, "ihp-sg13g2"])
def test_a_run_of_one_kit_fails_on_its_own_row_missed_and_not_on_the_others(tmp_path, capsys, kit):
    """Row 1 of the run's kit just past (49.99 dB at ss): exit 3 naming that row only under the failing heading,
    while the other kit's results, present with the same row just past, stay under their own heading. Its
    twin: the other kit's row missed while the run's own are met exits 0."""
    _write_kit(tmp_path, kit, _row_1_just_past(kit))
    _write_kit(tmp_path, OTHER[kit], _row_1_just_past(OTHER[kit]))
    status = unmet.main(tmp_path, kits=[kit], cells=[CELL])
    out = capsys.readouterr().out
    assert status == EXIT_ONCE_MET_MISSED
    assert _section(out, MISSED_HEAD) == [f"  - {kit} {CELL} at the cifb load, row 1: recorded as met, now row 1: "
                                          "dc_gain worst 49.99 dB at ss (limit >= 50.00 dB): MISSED"]
    assert _section(out, NOT_RUN_HEAD) == [f"  - {OTHER[kit]} {CELL} at the cifb load, row 1: recorded as met, now "
                                           "row 1: dc_gain worst 49.99 dB at ss (limit >= 50.00 dB): MISSED"]
    # the twin: the run of the other kit, whose own row is missed, fails; a run of this kit with its row met passes
    status = unmet.main(tmp_path, kits=[OTHER[kit]], cells=[CELL])
    assert status == EXIT_ONCE_MET_MISSED
    capsys.readouterr()
    _write_kit(tmp_path, kit)
    status = unmet.main(tmp_path, kits=[kit], cells=[CELL])
    out = capsys.readouterr().out
    assert status == 0, out
    assert len(_section(out, NOT_RUN_HEAD)) == 1


def test_the_cell_term_of_a_runs_scope(tmp_path, capsys):
    """A run whose cell carries no entry of the record (cells=[] stands for it) judges none: 0 on an empty folder,
    every entry printed as not measured by it; the same folder judged for the integrator exits 3."""
    assert unmet.main(tmp_path, kits=[KIT], cells=[]) == 0
    out = capsys.readouterr().out
    assert len(_section(out, NOT_RUN_HEAD)) == len(load_met())
    assert unmet.main(tmp_path, kits=[KIT], cells=[CELL]) == EXIT_ONCE_MET_MISSED


def _stand_in_steps(monkeypatch, corners_written=None):
    """flow.run_all with its steps replaced by stand-ins that write current results (as `irtad measure` would) for
    the kit run, at `corners_written` (default: the specification's)."""
    from types import SimpleNamespace

    calls = []

    def measure_topologies(kit, cell, build, corners, view="extracted", topologies=None):
        calls.append(list(corners))
        name = kit["kit"]["name"]
        raw = stored_raw(name)
        raw = {c: raw[c] for c in (corners_written or raw)}
        for topo in TOPOLOGIES:
            write_results(build, raw, kit=name, topology=topo)

    monkeypatch.setattr(flow, "layout", lambda kit, cell, build: {})
    monkeypatch.setattr(flow, "drc", lambda kit, cell, build, fresh=True: SimpleNamespace(passed=True))
    monkeypatch.setattr(flow, "lvs", lambda kit, cell, build, fresh=True: SimpleNamespace(passed=True))
    monkeypatch.setattr(flow, "pex", lambda kit, cell, build, fresh=True: build)
    monkeypatch.setattr(flow, "measure_topologies", measure_topologies)
    return calls


@pytest.mark.parametrize("kit", [KIT, "ihp-sg13g2"])
def test_irtad_run_on_a_fresh_build_folder_exits_0_for_either_kit(tmp_path, capsys, monkeypatch, kit):
    """The README's `make run` (and `make run PDK=ihp-sg13g2`) on a fresh clone: `irtad run` with its steps standing
    in, so that only its own kit's results are in the folder, exits 0; `irtad unmet` afterwards exits 3 on the other
    kit's rows. A run of a kit whose own rows are then missed still exits 3 (the stand-in writes results lacking a
    corner, so each row is undecided)."""
    calls = _stand_in_steps(monkeypatch)
    status = cli.main(["run", "--pdk", kit, "--build", str(tmp_path)])
    out = capsys.readouterr().out
    assert calls == [["tt", "ss", "ff"]]
    assert status == 0, out
    assert len(_section(out, NOT_RUN_HEAD)) == len(_met_keys(OTHER[kit]))
    assert "irtad run: this run measured corners" not in out
    assert _unmet(capsys, tmp_path)[0] == EXIT_ONCE_MET_MISSED


@pytest.mark.parametrize("kit", [KIT, "ihp-sg13g2"])
def test_irtad_run_of_fewer_corners_says_its_rows_are_undecided_and_exits_3(tmp_path, capsys, monkeypatch, kit):
    _stand_in_steps(monkeypatch, corners_written=["tt"])
    status = cli.main(["run", "--pdk", kit, "--corners", "tt", "--build", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == EXIT_ONCE_MET_MISSED
    assert f"irtad run: this run measured corners tt, not ss,ff: the rows are held at the specification's corners " \
           f"tt,ss,ff, so each row of {kit} {CELL} is undecided by this run" in out
    # the rows once met at the corners are undecided; the cross corners were measured whole (the run's default)
    missed = _section(out, MISSED_HEAD)
    assert len(missed) == len(_met_keys(kit, unmet.CORNERS)) and all(
        f"  - {kit} {CELL} at the " in ln and "undecided" in ln and "cross corners" not in ln for ln in missed), missed


# --- a kit without a cell flow --------------------------------------------------------------------------------

def _sg13g2_flow_steps(tmp_path, monkeypatch, steps) -> None:
    """Copies of the kit files in tmp_path/kits with SG13G2's flow_steps set to `steps`, irtad.kit pointed at them."""
    import re

    from irtad import kit as kit_module
    from irtad.kit import known_kits

    kits = tmp_path / "kits"
    kits.mkdir(exist_ok=True)
    for k in known_kits():
        text = (kit_module.KITS_DIR / f"{k}.toml").read_text()
        if k == "ihp-sg13g2":
            new = re.sub(r"(?m)^flow_steps = \[.*\]$", f"flow_steps = {list(steps)!r}".replace("'", '"'), text)
            assert new.count("flow_steps = ") == 1
            text = new
        (kits / f"{k}.toml").write_text(text)
    monkeypatch.setattr(kit_module, "KITS_DIR", kits)


def test_a_kit_without_a_cell_flow_lists_each_cell_row_undecided_saying_why(tmp_path, monkeypatch):
    """A kit file listing no flow step (SG13G2's, set so here): each row of each cell on it is undecided for that
    reason (not skipped, not judged). Its twin: the same kit file listing every step names the missing results
    instead."""
    from irtad.kit import FLOW_STEPS

    _sg13g2_flow_steps(tmp_path, monkeypatch, [])
    checks = cell_checks(tmp_path, ["ihp-sg13g2"])
    assert [(c.kit, c.topology, c.cell, c.row, c.scope, c.met, c.decided) for c in checks] == [
        ("ihp-sg13g2", t, CELL, r, s, False, False) for t in TOPOLOGIES for r in ("1", "2")
        for s in (unmet.CORNERS, unmet.CROSS)]
    assert all("kit ihp-sg13g2 has no cell flow yet" in c.text for c in checks), [c.text for c in checks]
    lines, _ = unmet_lines(tmp_path)
    assert sum(1 for ln in lines if ln.startswith("  - ihp-sg13g2 integrator, ") and ": NOT MET: " in ln
               and "no cell flow yet" in ln) == 8
    _sg13g2_flow_steps(tmp_path, monkeypatch, FLOW_STEPS)
    checks = cell_checks(tmp_path, ["ihp-sg13g2"])
    assert all(not c.decided and "results file" in c.text and "is missing" in c.text for c in checks), \
        [c.text for c in checks]


# --- `irtad sim`'s summaries: the provisional row-4 estimate and row S1's figures --------------------------------

def _sim_dir(tmp_path, edit=None, topo="cifb"):
    """A copy of the committed summaries in tmp_path, `edit` (text -> text, which must change it) applied to
    topo's."""
    d = tmp_path / "sim"
    d.mkdir()
    for t in TOPOLOGIES:
        text = (unmet.SIM_DIR / f"{t}.toml").read_text()
        if t == topo and edit is not None:
            new = edit(text)
            assert new != text
            text = new
        (d / f"{t}.toml").write_text(text)
    return d


def test_row_s1_line_shows_each_topologys_figures(tmp_path):
    lines, _ = unmet_lines(tmp_path)
    line = next(ln for ln in lines if ln.startswith("  - row S1 ("))
    assert "measured by `irtad sim` on the behavioural loop" in line
    for t in TOPOLOGIES:
        s = unmet.load_sim_summary(t)
        assert unmet.s1_text(s) in line
        k = s["rc"]["s1_kit"]
        assert (f"least SQNR {k['least_sqnr_db']:.2f} dB" if k["stable"] else "unstable at") in unmet.s1_text(s)


def test_an_unstable_corner_of_the_estimate_is_shown_as_such(tmp_path, monkeypatch):
    def edit(text):
        head, _, tail = text.partition("[estimate.ss]")
        return head + "[estimate.ss]" + tail.replace("stable = true", "stable = false", 1)
    monkeypatch.setattr(unmet, "SIM_DIR", _sim_dir(tmp_path, edit))
    lines, _ = unmet_lines(tmp_path / "nobuild")
    line = next(ln for ln in lines if ln.startswith("  - row 4 (") and ". cifb . sky130A:" in ln)
    assert "ss unstable" in line and "tt " in line and "ff " in line


@pytest.mark.parametrize("edit, why", [
    (lambda t: "garbled = [\n", "not readable TOML"),
    (lambda t: t.replace('topology = "cifb"', 'topology = "ciff"'), "holds topology"),
    (lambda t: t.replace("provisional = true", "provisional = false"), "provisional"),
    (lambda t: t.replace("[estimate.tt]", "[estimate.tx]"), "garbled entry"),
    (lambda t: t.replace("peak_sndr_db = ", "peak_sndr_db_x = ", 1), "peak_sndr_db"),
    (lambda t: t.replace("[rc.s1_kit]", "[rc.s1_other]"), "garbled entry"),
])
def test_a_garbled_sim_summary_is_refused(tmp_path, monkeypatch, capsys, edit, why):
    monkeypatch.setattr(unmet, "SIM_DIR", _sim_dir(tmp_path, edit))
    with pytest.raises(RecordError, match=why):
        unmet.load_sim_summary("cifb")
    status, _, err = _unmet(capsys, tmp_path / "nobuild")
    assert status == EXIT_UNREADABLE
    assert "sim summary" in err


def test_a_missing_sim_summary_is_refused(tmp_path, monkeypatch, capsys):
    d = _sim_dir(tmp_path)
    (d / "ciff.toml").unlink()
    monkeypatch.setattr(unmet, "SIM_DIR", d)
    status, _, err = _unmet(capsys, tmp_path / "nobuild")
    assert status == EXIT_UNREADABLE
    assert "ciff.toml is missing" in err


# --- a summary of a run that is not the reference run: every line drawn from it names the options that differ ----

def test_the_committed_summaries_are_the_reference_runs():
    for t in TOPOLOGIES:
        s = unmet.load_sim_summary(t)
        assert unmet.not_reference(s) == [], t
        assert "NOT the reference run" not in unmet.run_text(s)


# (edit of the options record, what the lines must name)
OTHER_RUNS = [
    (lambda t: t.replace("samples = 65536", "samples = 32768"), "--samples 32768 (reference: 65536)"),
    (lambda t: t.replace("rc_step = 0.05", "rc_step = 0.1"), "--rc-spread step 0.1 (reference: 0.05)"),
    (lambda t: t.replace("levels_dbfs = [-100.0, 0.0, 2.0]", "levels_dbfs = [-10.0, 0.0, 5.0]"),
     "--levels -10:0:5 (reference: -100:0:2)"),
    (lambda t: t.replace("jitter = 0.0", "jitter = 0.001"), "--jitter 0.001 (reference: 0)"),
    (lambda t: t.replace('coeffs = "tests/cases/synth/', 'coeffs = "/tmp/mine/'), "--coeffs /tmp/mine/"),
]


@pytest.mark.parametrize("edited", TOPOLOGIES)
@pytest.mark.parametrize("edit, named", OTHER_RUNS, ids=[n.split(" (")[0] for _, n in OTHER_RUNS])
def test_a_line_from_another_run_names_its_options_and_the_others_do_not(tmp_path, monkeypatch, edit, named, edited):
    """One topology's summary from another run, the other's the reference run's, each way round."""
    monkeypatch.setattr(unmet, "SIM_DIR", _sim_dir(tmp_path, edit, topo=edited))
    lines, _ = unmet_lines(tmp_path / "nobuild")
    other = next(t for t in TOPOLOGIES if t != edited)
    row4 = {t: next(ln for ln in lines if ln.startswith("  - row 4 (") and f". {t} . sky130A:" in ln)
            for t in TOPOLOGIES}
    assert "NOT the reference run `irtad sim --model behav`" in row4[edited] and named in row4[edited]
    assert "NOT the reference run" not in row4[other]
    s1 = next(ln for ln in lines if ln.startswith("  - row S1 ("))
    part = {t: s1.split(f"{t}: the design loop", 1)[1].split("; ciff: the design loop")[0] for t in TOPOLOGIES}
    assert named in part[edited] and "NOT the reference run" not in part[other]


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("[provenance.options]", "[provenance.other]"), "options"),
    (lambda t: t.replace("samples = 65536\n", ""), "no 'samples'"),
    (lambda t: t.replace('pdk = "sky130A"\n', ""), "no 'pdk'"),
    (lambda t: t.replace("seed = 7\n", "seed = 8\n", 2).replace("seed = 8\n", "seed = 7\n", 1), "seed"),
])
def test_a_garbled_options_record_is_refused(tmp_path, monkeypatch, capsys, edit, why):
    monkeypatch.setattr(unmet, "SIM_DIR", _sim_dir(tmp_path, edit))
    with pytest.raises(RecordError, match=why):
        unmet.load_sim_summary("cifb")
    status, _, err = _unmet(capsys, tmp_path / "nobuild")
    assert status == EXIT_UNREADABLE and "sim summary" in err

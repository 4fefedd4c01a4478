"""The survey that chooses the cross corners (irtad/survey.py, flow.survey, `irtad survey`).

The gate: for each kit, each topology's load and each judged term of rows 1 and 2, the combination that bounds
the term in the recorded survey (records/survey/<kit>.toml, written by the reference run `irtad survey --record`)
is a corner or cross corner of the specification (cover_problems). The record itself is held against the
specification (its grid, terms and topologies, each bound recomputed from its figures); a missing or garbled record
fails. Planted records: one combination outside the judged corners moved just past the bound of one term, on one
topology, must be the only one named; moved just inside, none. The survey's figures at the corners and cross
corners are compared with the flow's own in tests/test_cells.py (test_survey_agrees_with_the_flow), so that a record
of another design fails there.
"""

from __future__ import annotations

import copy
import math
import tomllib
from pathlib import Path

import pytest

from irtad import REPO_DIR
from irtad.cells import get_cell
from irtad.kit import known_kits, pdk_root
from irtad.spec import SPEC_PATH, all_corner_names, conditions, load_spec, survey_names
from irtad.survey import (TIE_DB, TIE_DEG, TIE_REL, SurveyError, bound, check_record, cover_problems,
                          cross_corner_figures, grid_names, judged_name, judged_terms, load_record, record_figures,
                          record_path, render, tie_problems, without_figure)

CELL = get_cell("integrator")
SPEC = load_spec()
TERMS = judged_terms(CELL, SPEC)


def _key(name: str) -> tuple:
    c = conditions(name, SPEC)
    return (c.fet, c.res, c.cap, c.vdd_factor, c.temp)


def test_judged_terms_are_rows_1_and_2s():
    want = [(t["quantity"], t["sense"]) for r in tomllib.loads(SPEC_PATH.read_text())["rows"]
            if str(r["id"]) in ("1", "2") for t in r["terms"]]
    assert TERMS == want and len(TERMS) == 5


def test_grid_is_the_product_of_its_codes():
    sv = tomllib.loads(SPEC_PATH.read_text())["survey"]
    names = survey_names(SPEC)
    assert len(names) == len(set(names)) == len(sv["fet"]) * len(sv["rc"]) ** 2 * len(sv["pairs"]) == 225
    for n in names:
        c = conditions(n, SPEC)
        fet, rc, pair = n.split("_", 2)
        supply, temp = pair.split("_")
        assert (c.fet, c.res, c.cap, c.vdd_factor, c.temp) == (
            sv["fet"][fet], sv["rc"][rc[0]], sv["rc"][rc[1]], sv["supply"][supply], sv["temp"][temp])
    # every corner and cross corner is a combination of the grid (by conditions)
    keys = {_key(n) for n in names}
    for c in all_corner_names(SPEC):
        assert _key(c) in keys, c


# ---- bound: the least for ">=", the greatest for "<=", in either order ----

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_bound_takes_the_least_or_greatest_in_either_order(order):
    vals = {"a": {"x": 1.0}, "b": {"x": 2.0}}
    figures = {k: vals[k] for k in order}
    assert bound(figures, "x", ">=") == ("a", 1.0)
    assert bound(figures, "x", "<=") == ("b", 2.0)


def test_bound_without_figures_or_sense_raises():
    with pytest.raises(SurveyError):
        bound({}, "x", ">=")
    with pytest.raises(SurveyError):
        bound({"a": {"x": 1.0}}, "x", "report")


# ---- the gate on the recorded surveys ----

@pytest.mark.parametrize("kit", known_kits())
def test_recorded_survey_bounds_are_judged_corners(kit):
    rec = load_record(record_path(kit))
    bounds = check_record(rec, CELL, kit, SPEC)
    for topo, b in bounds.items():
        for q, (name, v) in b.items():
            print(f"{kit} {topo} {q}: bound {v:.6g} at {name}")
    for line in without_figure(rec):
        print(f"{kit}: {line}")
    assert cover_problems(bounds, record_figures(rec), kit, SPEC) == []


@pytest.mark.parametrize("kit", known_kits())
def test_recorded_survey_names_no_folder_of_this_machine(kit):
    """A committed record names the build folder as <build> and the kit root as $PDK_ROOT (flow._portable)."""
    text = record_path(kit).read_text()
    for folder in {str(pdk_root()), str(Path(pdk_root()).resolve()), str(REPO_DIR), "/work/", "/tmp/"}:
        assert folder not in text, f"records/survey/{kit}.toml names {folder}"


@pytest.mark.parametrize("kit", known_kits())
def test_recorded_not_composed_combinations_are_those_the_kit_refuses_now(kit):
    """The combinations the record has as not composed are those irtad.corners refuses on the kit file as it is:
    a kit file change that composes one (or refuses one) makes the record stale."""
    from irtad.corners import CornerError, corner_lib
    from irtad.kit import load_kit

    k = load_kit(kit)
    refused = []
    for name in survey_names(SPEC):
        try:
            corner_lib(k, name, pdk_root())
        except CornerError:
            refused.append(name)
    assert sorted(load_record(record_path(kit))["not_composed"]) == sorted(refused)


@pytest.mark.parametrize("kit", known_kits())
def test_recorded_survey_was_written_by_the_reference_run(kit):
    rec = load_record(record_path(kit))
    assert rec["command"] == f"irtad survey --pdk {kit} --cell {CELL.NAME} --record"
    assert render(rec) == record_path(kit).read_text()


# ---- planted records ----

def _record(kit="sky130A") -> dict:
    """A record over the whole grid with figures well inside every limit, each combination's figures unequal, and
    the bound of every term at tt."""
    names = survey_names(SPEC)
    rec = {"format": "irtad-survey 1", "kit": kit, "cell": CELL.NAME, "command": "irtad survey", "commit": "c",
           "sources_sha256": "s", "netlist_sha256": "n", "terms": [q for q, _ in TERMS],
           "topologies": list(SPEC["topologies"]), "not_composed": {}}
    for topo in SPEC["topologies"]:
        figs = {}
        for i, n in enumerate(names):
            figs[n] = [(100.0 + i if s == ">=" else -100.0 - i) for _, s in TERMS]
        tt = next(n for n in names if _key(n) == _key("tt"))
        figs[tt] = [(50.0 if s == ">=" else -50.0) for _, s in TERMS]
        named = {n: dict(zip((q for q, _ in TERMS), v)) for n, v in figs.items()}
        rec[topo] = {"load": "{}", "figures": figs, "undecided": {},
                     "bounds": {q: bound(named, q, s)[0] for q, s in TERMS}}
    return tomllib.loads(render(rec))


def _rebound(rec: dict) -> dict:
    for topo in rec["topologies"]:
        named = {n: dict(zip(rec["terms"], v)) for n, v in rec[topo]["figures"].items()}
        rec[topo]["bounds"] = {q: bound(named, q, s)[0] for q, s in TERMS}
    return rec


OUTSIDE = next(n for n in survey_names(SPEC) if n.startswith("sf_nh_"))
PLANTS = [(topo, i) for topo in SPEC["topologies"] for i in range(len(TERMS))]


def test_planted_record_with_every_bound_at_a_corner_passes():
    rec = _record()
    assert cover_problems(check_record(rec, CELL, "sky130A", SPEC), record_figures(rec), "sky130A", SPEC) == []


@pytest.mark.parametrize("topo, i", PLANTS)
@pytest.mark.parametrize("past", [True, False])
def test_one_combination_just_past_the_bound_is_the_one_named(topo, i, past):
    """One term of one topology at a combination outside the corners and cross corners: just past the bound at tt
    (below it for ">=") it alone is named; just inside, nothing."""
    assert OUTSIDE not in all_corner_names(SPEC)
    rec = _record()
    sense = TERMS[i][1]
    worst = 50.0 if sense == ">=" else -50.0
    d = 1e-9 * (-1 if sense == ">=" else 1)
    rec[topo]["figures"][OUTSIDE][i] = worst + (d if past else -d)
    rec = _rebound(rec)
    probs = cover_problems(check_record(rec, CELL, "sky130A", SPEC), record_figures(rec), "sky130A", SPEC)
    if past:
        assert len(probs) == 1 and probs[0].startswith(f"{topo} {TERMS[i][0]}: {OUTSIDE}"), probs
    else:
        assert probs == []


TIE = next(n for n in survey_names(SPEC) if n.startswith("sf_nl_"))


@pytest.mark.parametrize("topo, i", PLANTS)
@pytest.mark.parametrize("first", ["judged", "outside"])
@pytest.mark.parametrize("judged", [True, False])
def test_a_bound_tied_with_a_judged_corner_is_attained_there_in_either_order(topo, i, first, judged):
    """Two combinations equal at the bound, named in either order in the record: the bound is attained at a judged
    corner when either is one (tt, or none of them when tt is moved inside the bound), whichever bound() names."""
    rec = _record()
    sense = TERMS[i][1]
    worst = 50.0 if sense == ">=" else -50.0
    tt = next(n for n in survey_names(SPEC) if _key(n) == _key("tt"))
    assert TIE not in all_corner_names(SPEC) and OUTSIDE not in all_corner_names(SPEC)
    pair = [tt, OUTSIDE] if judged else [TIE, OUTSIDE]
    if not judged:      # tt inside the bound, the two outside combinations tie at it
        rec[topo]["figures"][tt][i] = worst + (1.0 if sense == ">=" else -1.0)
    order = pair if first == "judged" else pair[::-1]
    figs = rec[topo]["figures"]
    for n in order:
        figs[n][i] = worst
    rec[topo]["figures"] = {**{n: figs[n] for n in order}, **{n: v for n, v in figs.items() if n not in order}}
    rec = _rebound(rec)
    assert rec[topo]["bounds"][TERMS[i][0]] == order[0]
    probs = cover_problems(check_record(rec, CELL, "sky130A", SPEC), record_figures(rec), "sky130A", SPEC)
    if judged:
        assert probs == []
    else:
        assert len(probs) == 1 and f"{order[0]} ({worst:.6g}) (tied with {order[1]})" in probs[0], probs


@pytest.mark.parametrize("edit, match", [
    (lambda r: r["cifb"]["figures"].pop("tt_nn_nv_room"), "each combination of the grid once"),
    (lambda r: r["not_composed"].update(tt_nn_nv_room="x"), "each combination of the grid once"),
    (lambda r: r["ciff"]["undecided"].update(tt_xx_nv_room="x"), "each combination of the grid once"),
    (lambda r: r["cifb"]["figures"]["ss_hl_lv_cold"].__setitem__(3, math.nan), "finite numbers"),
    (lambda r: r["cifb"]["figures"]["ss_hl_lv_cold"].pop(), "finite numbers"),
    (lambda r: r["cifb"]["figures"].update(ss_hl_lv_cold=[1, 2, 3, 4, 5]), "finite numbers"),
    (lambda r: r["cifb"]["bounds"].update(pm="ss_hl_lv_cold"), "its figures give"),
    (lambda r: r["ciff"]["bounds"].pop("cmfb_pm"), "its figures give"),
    (lambda r: r.update(terms=r["terms"][:-1]), "judged terms"),
    (lambda r: r.update(topologies=["cifb"]), "topologies"),
    (lambda r: r.pop("ciff"), "lacks"),
    (lambda r: r.update(kit="ihp-sg13g2"), "of kit"),
    (lambda r: r.pop("commit"), "'commit' missing"),
    (lambda r: r.pop("not_composed"), "not_composed"),
])
def test_garbled_record_raises(edit, match):
    rec = _record()
    edit(rec)
    with pytest.raises(SurveyError, match=match):
        check_record(rec, CELL, "sky130A", SPEC)


def test_missing_or_unreadable_record_raises(tmp_path):
    with pytest.raises(SurveyError, match="missing"):
        load_record(tmp_path / "nokit.toml")
    (tmp_path / "cut.toml").write_text(record_path("sky130A").read_text()[:-400] + "\nx = [")
    with pytest.raises(SurveyError, match="cannot be read"):
        load_record(tmp_path / "cut.toml")
    (tmp_path / "fmt.toml").write_text(record_path("sky130A").read_text().replace("irtad-survey 1", "irtad-survey 0"))
    with pytest.raises(SurveyError, match="format"):
        load_record(tmp_path / "fmt.toml")


def test_without_figure_lists_undecided_and_not_composed():
    rec = _record()
    assert without_figure(rec) == []
    rec["not_composed"]["tt_nh_nv_room"] = "no rescap"
    rec["ciff"]["undecided"]["ff_ll_hv_hot"] = "railed"
    rec["ciff"]["figures"].pop("ff_ll_hv_hot")
    lines = without_figure(rec)
    assert len(lines) == 2 and "tt_nh_nv_room" in lines[0] and "ciff" in lines[1] and "ff_ll_hv_hot" in lines[1]


def test_survey_figures_are_row_figures_terms():
    """The survey takes each judged term from the same bench output as row_figures (stored raw outputs of an
    extracted run, tests/cases/integrator)."""
    import json
    from pathlib import Path

    raw = json.loads((Path(__file__).parent / "cases" / "integrator" / "raw_extracted.json").read_text())["raw"]
    assert raw
    for corner, r in raw.items():
        sf = CELL.survey_figures(r)
        rf = CELL.row_figures(r)
        assert sf == {q: rf[q] for q, _ in TERMS}, corner
        assert set(CELL.measure.SURVEY_BENCHES) <= set(r)


def test_survey_command_exit_status(monkeypatch, tmp_path, capsys):
    """`irtad survey` exits 2 on an unknown kit, 1 when a bound is not a judged corner (naming it), 0 otherwise;
    flow.survey is stood in for here (tests/test_cells.py runs it on the flow's extraction)."""
    from irtad import cli, flow

    assert cli.main(["survey", "--pdk", "nokit"]) == 2
    monkeypatch.setattr(flow, "survey", lambda kit, cell, build, record=False: (tmp_path / "s.toml", ["cifb pm: x"]))
    assert cli.main(["survey", "--pdk", "sky130A", "--build", str(tmp_path)]) == 1
    assert "cifb pm: x" in capsys.readouterr().err
    monkeypatch.setattr(flow, "survey", lambda kit, cell, build, record=False: (tmp_path / "s.toml", []))
    assert cli.main(["survey", "--pdk", "sky130A", "--build", str(tmp_path)]) == 0


def test_reasons_written_to_a_record_name_no_folder_of_this_machine(tmp_path):
    """flow._portable, which the survey applies to each undecided and not-composed reason: the build folder (as
    given and resolved) becomes <build>, the kit root $PDK_ROOT; other text is left as it is."""
    from irtad.flow import _portable
    from irtad.kit import pdk_root

    build = tmp_path / "b"
    build.mkdir()
    root = pdk_root()
    text = (f"bench dc_gain at tt: railed [run folder {build.resolve()}/sky130A/integrator/runs/x]; "
            f"{root}/sky130A/libs.tech/combined/sky130.lib.spice: no single set; /elsewhere/kept")
    got = _portable(text, build)
    assert got == ("bench dc_gain at tt: railed [run folder <build>/sky130A/integrator/runs/x]; "
                   "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice: no single set; /elsewhere/kept")


# ---- the README's survey figures against the records ----

README = REPO_DIR / "README.md"
README_TERMS = {"DC gain": ("dc_gain", "dB", 1.0), "UGF": ("ugf", "MHz", 1e6), "PM": ("pm", "deg", 1.0),
                "CMFB loop PM": ("cmfb_pm", "deg", 1.0), "all-CM loops PM": ("cm_all_pm", "deg", 1.0)}
README_COLUMNS = [("sky130A", "cifb"), ("sky130A", "ciff"), ("ihp-sg13g2", "cifb"), ("ihp-sg13g2", "ciff")]


def _readme_bounds_table() -> dict[str, list[str]]:
    lines = README.read_text().splitlines()
    head = lines.index("| least | SKY130 CIFB | SKY130 CIFF | SG13G2 CIFB | SG13G2 CIFF |")
    table = {}
    for line in lines[head + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        table[cells[0]] = cells[1:]
    return table


def test_readme_bounds_table_is_the_records():
    """Each cell of the README's table of the survey's least figures ("Corners") is the record's bound of that kit,
    load and term: the figure as printed there, at the combination named or one tied with it exactly."""
    table = _readme_bounds_table()
    assert sorted(table) == sorted(README_TERMS)
    for label, (term, unit, scale) in README_TERMS.items():
        for cell, (kit, topo) in zip(table[label], README_COLUMNS):
            rec = load_record(record_path(kit))
            bounds = check_record(rec, CELL, kit, SPEC)
            name, value = bounds[topo][term]
            figs = record_figures(rec)[topo]
            tied = {n for n, f in figs.items() if f[term] == value}
            digits = 1 if unit == "MHz" else 2
            want_value = f"{value / scale:.{digits}f} {unit}"
            got_value, _, got_name = cell.partition(" at ")
            assert got_value == want_value and got_name in tied, (label, kit, topo, cell, want_value, sorted(tied))


def test_readme_survey_counts_are_the_records():
    """The counts the README gives (composed, not composed, decided, undecided) are the records'."""
    text = " ".join(README.read_text().split())
    sky = load_record(record_path("sky130A"))
    sg = load_record(record_path("ihp-sg13g2"))
    grid = len(survey_names(SPEC))
    n_sky_not = len(sky["not_composed"])
    und = {t: len(sky[t]["undecided"]) for t in sky["topologies"]}
    union = len(set(sky["cifb"]["undecided"]) | set(sky["ciff"]["undecided"]))
    dec = {t: len(sky[t]["figures"]) for t in sky["topologies"]}
    assert not sg["not_composed"] and all(not sg[t]["undecided"] for t in sg["topologies"])
    for phrase in (f"composes {grid - n_sky_not} of the {grid} combinations", f"The other {n_sky_not} are",
                   f"{union} SKY130 combinations gave no figure ({und['cifb']} at the CIFB load, {und['ciff']} at the "
                   f"CIFF load)",
                   f"SKY130: {dec['cifb']} of {grid} at the CIFB load, {dec['ciff']} at the CIFF load; SG13G2: all "
                   f"{grid}"):
        assert phrase in text, phrase


# --- the record against a measurement (the tie), and its figures at the cross corners ------------------------------

@pytest.mark.parametrize("kit", known_kits())
def test_grid_names_are_judged_name_in_reverse(kit):
    """Each corner and cross corner of the kit names the grid combination whose conditions are its own (the first
    in the grid's order), as judged_name maps each combination back."""
    grid = grid_names(kit)
    assert sorted(grid) == sorted(all_corner_names(SPEC, kit))
    for corner, g in grid.items():
        assert judged_name(g, kit) == corner and _key(g) == _key(corner)
    assert grid["tt"] == "tt_nn_nv_room"


def _measured(rec: dict, topo: str, kit: str, corners) -> dict:
    grid = grid_names(kit)
    return {c: dict(record_figures(rec)[topo][grid[c]]) for c in corners}


# (term, just past the tie, just inside it), on each side: an absolute step for dB and degrees, a factor for the UGF
TIES = [("dc_gain", TIE_DB * 1.05, TIE_DB * 0.95), ("dc_gain", -TIE_DB * 1.05, -TIE_DB * 0.95),
        ("ugf", 1 + TIE_REL * 1.05, 1 + TIE_REL * 0.95), ("ugf", 1 - TIE_REL * 1.05, 1 - TIE_REL * 0.95),
        ("pm", TIE_DEG * 1.05, TIE_DEG * 0.95), ("cmfb_pm", -TIE_DEG * 1.05, -TIE_DEG * 0.95),
        ("cm_all_pm", TIE_DEG * 1.05, TIE_DEG * 0.95)]


@pytest.mark.parametrize("term,past,inside", TIES)
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_tie_names_one_measured_figure_just_past_only(corner, term, past, inside):
    """A measurement equal to the record at tt, ss, ff but for one term at one corner just past the tie: that one is
    named, with both values; just inside, none."""
    kit = "sky130A"
    rec = load_record(record_path(kit))
    for change, n in ((past, 1), (inside, 0)):
        m = _measured(rec, "cifb", kit, ["tt", "ss", "ff"])
        m[corner][term] = m[corner][term] * change if term == "ugf" else m[corner][term] + change
        problems = tie_problems(rec, "cifb", m, kit)
        assert len(problems) == n, problems
        if n:
            assert problems[0].startswith(f"cifb {corner} (") and f") {term}: survey " in problems[0], problems


def test_tie_names_a_corner_without_a_recorded_figure():
    kit = "sky130A"
    rec = copy.deepcopy(load_record(record_path(kit)))
    m = _measured(rec, "ciff", kit, ["tt", "ff"])
    del rec["ciff"]["figures"][grid_names(kit)["ff"]]
    assert tie_problems(rec, "ciff", m, kit) == [f"ciff ff ({grid_names(kit)['ff']}): no figure in the survey record"]


@pytest.mark.parametrize("kit", known_kits())
def test_cross_corner_figures_are_the_records_at_each_cross_corner(kit):
    from irtad.spec import cross_corner_names

    rec = load_record(record_path(kit))
    for topo in rec["topologies"]:
        figs = cross_corner_figures(rec, topo, kit)
        assert list(figs) == cross_corner_names(kit)
        for c, f in figs.items():
            assert f == record_figures(rec)[topo][grid_names(kit)[c]]
    rec = copy.deepcopy(rec)
    first = cross_corner_names(kit)[0]
    del rec["cifb"]["figures"][grid_names(kit)[first]]
    with pytest.raises(SurveyError, match=f"no figure at the cross corner {first} at the cifb load"):
        cross_corner_figures(rec, "cifb", kit)

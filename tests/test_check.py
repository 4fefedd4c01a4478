"""Gate tests of the specification check (rows 1 and 2 over corners)."""

import json
import math

import pytest

from irtad.check import UndecidedError, best, check_row, load_results, meets, worst
from irtad.spec import row

CORNERS = ["tt", "ss", "ff"]
R1, R2 = row("1"), row("2")
LIM = {"dc_gain": 50.0, "ugf": 50e6, "pm": 55.0, "cmfb_pm": 55.0, "cm_all_pm": 55.0}
GOOD = {"dc_gain": 60.0, "ugf": 70e6, "pm": 65.0, "cmfb_pm": 65.0, "cm_all_pm": 90.0}
# Each term of rows 1 and 2: row 2 holds the phase margin of the differential loop, the output CMFB loop and all
# common-mode loops at once.
TERMS = [(R1, "dc_gain"), (R2, "ugf"), (R2, "pm"), (R2, "cmfb_pm"), (R2, "cm_all_pm")]


def test_terms_are_the_rows_terms():
    assert [(r.id, q) for r, q in TERMS] == [(r.id, t.quantity) for r in (R1, R2) for t in r.terms]
    assert {q: t.limit for r in (R1, R2) for t in r.terms for q in [t.quantity]} == LIM


def res(**over):
    """Figures at every corner passing comfortably, with per-corner overrides like ss={'pm': 54.9}."""
    out = {c: dict(GOOD) for c in CORNERS}
    for c, figs in over.items():
        out[c].update(figs)
    return out


@pytest.mark.parametrize("values,sense,expect", [
    ({"a": 1.0, "b": 2.0}, ">=", ("a", 1.0)),
    ({"b": 2.0, "a": 1.0}, ">=", ("a", 1.0)),
    ({"a": 1.0, "b": 2.0}, "<=", ("b", 2.0)),
    ({"b": 2.0, "a": 1.0}, "<=", ("b", 2.0)),
])
def test_worst_on_unequal_inputs_both_orders(values, sense, expect):
    assert worst(values, sense) == expect


@pytest.mark.parametrize("values,sense,expect", [
    ({"a": 1.0, "b": 2.0}, ">=", ("b", 2.0)),
    ({"b": 2.0, "a": 1.0}, ">=", ("b", 2.0)),
    ({"a": 1.0, "b": 2.0}, "<=", ("a", 1.0)),
    ({"b": 2.0, "a": 1.0}, "<=", ("a", 1.0)),
])
def test_best_on_unequal_inputs_both_orders(values, sense, expect):
    assert best(values, sense) == expect


def test_meets_just_inside_and_just_past_each_side():
    assert meets(50.0, ">=", 50.0) and meets(50.001, ">=", 50.0)
    assert not meets(49.999, ">=", 50.0)
    assert meets(600e-6, "<=", 600e-6) and meets(599.9e-6, "<=", 600e-6)
    assert not meets(600.1e-6, "<=", 600e-6)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "60"])
def test_worst_refuses_non_numbers(bad):
    with pytest.raises(UndecidedError):
        worst({"tt": 60.0, "ss": bad}, ">=")


def test_all_corners_inside_pass():
    assert check_row(R1, res(), CORNERS).passed
    assert check_row(R2, res(), CORNERS).passed


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rw,q", TERMS)
def test_single_corner_just_past_fails_rest_pass(corner, rw, q):
    lim = LIM[q]
    past = lim * (1 - 1e-4)
    v = check_row(rw, res(**{corner: {q: past}}), CORNERS)
    assert not v.passed
    t = next(t for t in v.terms if t.term.quantity == q)
    assert t.failing_corners == [corner] and t.worst_corner == corner and t.worst_value == past
    others = [t for t in v.terms if t.term.quantity != q]
    assert all(o.passed for o in others)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rw,q", TERMS)
def test_single_corner_just_inside_passes(corner, rw, q):
    v = check_row(rw, res(**{corner: {q: LIM[q] * (1 + 1e-4)}}), CORNERS)
    assert v.passed
    v = check_row(rw, res(**{corner: {q: LIM[q]}}), CORNERS)
    assert v.passed


@pytest.mark.parametrize("q", ["pm", "cmfb_pm", "cm_all_pm"])
def test_worst_corner_named_on_unequal_figures_both_orders(q):
    a = check_row(R2, res(tt={q: 60.0}, ss={q: 58.0}), CORNERS)
    b = check_row(R2, res(ss={q: 60.0}, tt={q: 58.0}), CORNERS)
    pa = next(t for t in a.terms if t.term.quantity == q)
    pb = next(t for t in b.terms if t.term.quantity == q)
    assert (pa.worst_corner, pa.worst_value) == ("ss", 58.0)
    assert (pb.worst_corner, pb.worst_value) == ("tt", 58.0)


def test_missing_corner_or_figure_is_undecided():
    r = res()
    del r["ff"]
    with pytest.raises(UndecidedError):
        check_row(R1, r, CORNERS)
    for q in ("pm", "cmfb_pm", "cm_all_pm"):
        r = res()
        del r["ss"][q]
        with pytest.raises(UndecidedError):
            check_row(R2, r, CORNERS)
    with pytest.raises(UndecidedError):
        check_row(R2, res(ff={"ugf": math.nan}), CORNERS)
    with pytest.raises(UndecidedError):
        check_row(R1, res(), [])


def test_results_file_missing_or_garbled_is_undecided(tmp_path):
    with pytest.raises(UndecidedError):
        load_results(tmp_path / "none.json")
    p = tmp_path / "r.json"
    p.write_text('{"kit": "sky130A", "cell": "integrator", "view": "extracted", "corn')
    with pytest.raises(UndecidedError):
        load_results(p)
    p.write_text(json.dumps({"kit": "sky130A", "cell": "integrator", "corners": {}}))
    with pytest.raises(UndecidedError):
        load_results(p)

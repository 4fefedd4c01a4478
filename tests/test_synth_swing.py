"""The swing `irtad synth` scales to is one the amplifier holds with row 1's gain.

`irtad synth` scales each integrator's output to a stated differential peak per kit (the kit file's [synth]
swing_diff_peak). Here the integrator's amplifier is measured with its outputs held at +-swing/2 per side about
their common mode, at both signs, at every corner of the specification, on each kit's schematic view with each
topology's load (the flow test, tests/test_cells.py, holds the same on the extracted view of both kits): the gain at the swing
must meet row 1's limit, read from the specification, at every corner and sign (irtad.cells.integrator.measure:
run_swing, swing_figures, swing_checks, swing_verdict).

The other tests here hold those functions on bench results written for this test (values invented): the least of
the two signs in both orders, each independent check just inside and just past its tolerance on each side, a
missing or garbled result, and the verdict with a single corner and sign just below the limit.
"""

from __future__ import annotations

import copy
import re
import tomllib

import pytest

from irtad.cells import Bench, get_cell
from irtad.cells.integrator import measure
from irtad.cells.integrator.load import topology_load
from irtad.check import UndecidedError
from irtad.kit import KITS_DIR, load_kit
from irtad.spec import corner_names, load_spec, row

KIT = load_kit("sky130A")
SWING = measure.stated_swing(KIT)
LOAD = topology_load("sky130A", "cifb")
ROW1 = row("1")
LIMIT = next(t.limit for t in ROW1.terms if t.quantity == "dc_gain")
CORNERS = corner_names()
SIGNS = list(measure.SWING_SIGNS)
AC, DC = "dc_gain_swing", "dc_gain_swing_slope"


# --- the swing and the benches --------------------------------------------------------------------------------

def test_swing_is_the_kit_files():
    with open(KITS_DIR / "sky130A.toml", "rb") as f:
        stated = tomllib.load(f)["synth"]["swing_diff_peak"]
    assert SWING == stated and SWING > 0


@pytest.mark.parametrize("change", [
    lambda k: k.pop("synth"),
    lambda k: k["synth"].pop("swing_diff_peak"),
    lambda k: k["synth"].update(swing_diff_peak=0.0),
    lambda k: k["synth"].update(swing_diff_peak=-0.8),
    lambda k: k["synth"].update(swing_diff_peak=float("nan")),
    lambda k: k["synth"].update(swing_diff_peak=float("inf")),
    lambda k: k["synth"].update(swing_diff_peak="0.8"),
    lambda k: k["synth"].update(swing_diff_peak=True),
    lambda k: k.update(synth="0.8"),
], ids=["no table", "no entry", "zero", "negative", "nan", "inf", "string", "bool", "not a table"])
def test_stated_swing_refuses_a_missing_or_garbled_entry(change):
    kit = copy.deepcopy(KIT)
    change(kit)
    with pytest.raises(measure.MeasureError, match="swing"):
        measure.stated_swing(kit)


@pytest.mark.parametrize("bad", [0.0, -0.8, float("nan"), float("inf"), "0.8", None])
def test_swing_benches_refuse_a_swing_that_is_not_a_positive_number(bad):
    with pytest.raises(measure.MeasureError):
        measure.swing_benches(bad, LOAD)


def _deck(bench: Bench) -> str:
    return bench.render(kit=KIT, corner_lib="* corner library", duts={"": "* dut"}, vdd=1.8, temp=27.0)


def test_benches_hold_the_outputs_at_half_the_swing_per_side_at_both_signs():
    benches = {b.name: b for b in measure.swing_benches(SWING, LOAD)}
    assert sorted(benches) == sorted(f"{n}_{s}" for n in (AC, DC) for s in SIGNS)
    for sign, k in measure.SWING_SIGNS.items():
        ac = _deck(benches[f"{AC}_{sign}"])
        assert "${" not in ac
        half = float(re.search(r"^Vsw1 outp fb1 DC (\S+)$", ac, re.M).group(1))
        assert half == float(re.search(r"^Vsw2 fb2 outn DC (\S+)$", ac, re.M).group(1))
        assert half == pytest.approx(k * SWING / 2, rel=1e-12)
        assert f'echo "IRTAD target_outdm {2 * half:.12g}"' in ac
        # the series sources carry the DC feedback: each inductor now ends on the source, not on the output
        assert re.search(r"^Lfb1 fb1 sumn 1e12$", ac, re.M) and re.search(r"^Lfb2 fb2 sump 1e12$", ac, re.M)
        dc = _deck(benches[f"{DC}_{sign}"])
        assert "${" not in dc
        assert f"- ({k * SWING:.12g})" in dc and f'echo "IRTAD target_outdm {k * SWING:.12g}"' in dc
    # the closed-loop AC bench is judged railed 10 % of the supply from a rail; the open-loop one only past it
    assert benches[f"{AC}_pos"].op_check({"op_outcm": 0.9, "op_outdm": 1.7}, 1.8) is not None
    assert benches[f"{DC}_pos"].op_check({"op_outcm": 0.9, "op_outdm": 1.7}, 1.8) is None
    assert benches[f"{DC}_pos"].op_check({"op_outcm": 0.9, "op_outdm": 1.81}, 1.8) is not None


def test_every_file_of_the_swing_folder_is_a_swing_bench_and_names_files_that_exist():
    files = sorted(p.name for p in measure.SWING_DIR.iterdir())
    assert files == sorted(f"{n}.cir" for n, _, _ in measure.SWING_BENCHES)
    roots = [measure.SWING_DIR, measure.BENCH_DIR, measure.BENCH_DIR.parent, measure.BENCH_DIR.parents[3]]
    for name in files:
        comments = "\n".join(ln for ln in (measure.SWING_DIR / name).read_text().splitlines() if ln.startswith("*"))
        for f in set(re.findall(r"\b([\w/]+\.(?:py|cir))\b", comments)):
            assert any((r / f).is_file() for r in roots), f"{name} names {f}, which does not exist"


# --- the schematic view at every corner --------------------------------------------------------------------------

@pytest.fixture(scope="module", params=[(k, t) for k in ("sky130A", "ihp-sg13g2") for t in load_spec()["topologies"]],
                ids=lambda p: f"{p[0]}-{p[1]}")
def schematic_run(request, tmp_path_factory):
    """The swing benches on each kit's schematic netlist at the specification's corners, at the kit file's swing, with
    each topology's load (12 ngspice runs per kit and load, about 6 s on SKY130 and 3 s on SG13G2)."""
    name, topo = request.param
    kit = load_kit(name)
    load = topology_load(name, topo)
    d = tmp_path_factory.mktemp(f"swing_schematic_{name}_{topo}")
    netlist = d / "integrator.spice"
    netlist.write_text(get_cell("integrator").schematic(kit))
    return {"kit": kit, "swing": measure.stated_swing(kit), "netlist": netlist, "dir": d, "load": load,
            "raw": measure.run_swing(kit, netlist, d / "runs", CORNERS, load)}


def test_gain_holds_row_1_at_the_stated_swing_on_the_schematic(schematic_run):
    raw = schematic_run["raw"]
    assert sorted(raw) == sorted(CORNERS)
    gains = {}
    for c in CORNERS:
        checks = measure.swing_checks(raw[c], schematic_run["swing"])
        for name, (ok, msg) in checks.items():
            print(f"{c}: {name}: {msg}")
            assert ok, f"{c}: {name}: {msg}"
        f = measure.swing_figures(raw[c])
        gains[c] = {s: f[f"dc_gain_swing_{s}"] for s in SIGNS}
    verdict = measure.swing_verdict(ROW1, gains)
    print(verdict.summary())
    assert verdict.passed, verdict.summary()
    assert sorted(verdict.terms[0].values) == sorted(f"{c} {s}" for c in CORNERS for s in SIGNS)


def test_swing_bench_at_zero_swing_gives_dc_gain_benchs_figure(schematic_run):
    """The series sources at 0 V leave dc_gain.cir's figure as it is (both benches run here, at every corner)."""
    from irtad import flow

    cell = get_cell("integrator")
    duts = measure.prepare(schematic_run["netlist"].resolve(), schematic_run["dir"] / "zero")
    load = schematic_run["load"]
    dc_gain = next(b for b in measure.benches(load) if b.name == "dc_gain")
    zero = Bench(name="dc_gain_swing_zero", template=measure.SWING_DIR / f"{AC}.cir",
                 outputs=("op_outcm", "op_outdm", "target_outdm", AC),
                 extra=(("ibias", f"{measure.IntegratorParams().ibias:g}"), ("half", "0"), ("target", "0"),
                        *measure.load_values(load)),
                 op_check=measure.railed)
    for c in CORNERS:
        kit = schematic_run["kit"]
        a = flow._run_bench(kit, cell, dc_gain, c, duts, schematic_run["dir"] / "zero" / c / "dc_gain")
        b = flow._run_bench(kit, cell, zero, c, duts, schematic_run["dir"] / "zero" / c / "zero")
        assert abs(b[AC] - a["dc_gain"]) <= 0.01, (c, a["dc_gain"], b[AC])


def test_a_netlist_without_the_cell_is_no_figure(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(get_cell("integrator").schematic(KIT).split(".subckt integrator")[0])
    with pytest.raises(measure.MeasureError, match="swing benches failed"):
        measure.run_swing(KIT, netlist, tmp_path / "runs", ["tt"], LOAD)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.run_swing(KIT, tmp_path / "none.spice", tmp_path / "runs", ["tt"], LOAD)
    with pytest.raises(measure.MeasureError, match="no corners"):
        measure.run_swing(KIT, netlist, tmp_path / "runs", [], LOAD)


# --- the functions on bench results written for this test (values invented) --------------------------------------

def planted(pos=(60.0, 60.0), neg=(60.0, 60.0), swing=SWING) -> dict:
    """One corner's results of the four swing benches: (AC ratio, DC slope) in dB at each sign, each bench at the
    swing it was given."""
    raw = {}
    for sign, (g_ac, g_dc) in (("pos", pos), ("neg", neg)):
        want = measure.SWING_SIGNS[sign] * swing
        raw[f"{AC}_{sign}"] = {"op_outcm": 0.9, "op_outdm": want, "target_outdm": want, AC: g_ac}
        raw[f"{DC}_{sign}"] = {"op_outcm": 0.9, "op_outdm": 0.0, "target_outdm": want, DC: g_dc,
                               "slope_outdm": want, "vin_swing": want / 1e3}
    return raw


def failed(raw, swing=SWING) -> list[str]:
    return [name for name, (ok, _) in measure.swing_checks(raw, swing).items() if not ok]


@pytest.mark.parametrize("pos,neg,least", [(60.0, 55.0, 55.0), (55.0, 60.0, 55.0)], ids=["neg less", "pos less"])
def test_least_over_signs_both_orders(pos, neg, least):
    f = measure.swing_figures(planted(pos=(pos, pos), neg=(neg, neg)))
    assert f == {"dc_gain_swing": least, "dc_gain_swing_pos": pos, "dc_gain_swing_neg": neg}


def test_planted_results_pass_every_check():
    assert failed(planted()) == []
    assert len(measure.swing_checks(planted(), SWING)) == 6


REACH = [(f"{AC}_{s}", "op_outdm") for s in SIGNS] + [(f"{DC}_{s}", "slope_outdm") for s in SIGNS]


@pytest.mark.parametrize("bench,key", REACH)
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_reached_swing_just_inside_passes_just_past_fails(bench, key, side):
    name = f"{bench}: output differential mode reached the stated swing"
    for frac, fails in ((0.99, False), (1.01, True)):
        raw = planted()
        raw[bench][key] += side * frac * measure.SWING_REACH_TOL
        assert failed(raw) == ([name] if fails else [])


@pytest.mark.parametrize("bench,key", REACH)
def test_bench_at_the_balanced_point_or_the_other_sign_did_not_reach_the_swing(bench, key):
    name = f"{bench}: output differential mode reached the stated swing"
    for value in (0.0, -planted()[bench][key]):
        raw = planted()
        raw[bench][key] = value
        assert failed(raw) == [name]


@pytest.mark.parametrize("bench", [b for b, _ in REACH])
def test_bench_given_another_swing_than_the_stated_one_fails(bench):
    raw = planted()
    raw[bench]["target_outdm"] *= 0.5
    assert failed(raw) == [f"{bench}: output differential mode reached the stated swing"]
    # the whole run at half the swing: every bench was given and reached a swing that is not the stated one
    assert len(failed(planted(swing=SWING / 2))) == 4


@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("side", [+1, -1], ids=["AC above", "AC below"])
def test_ac_ratio_against_slope_just_inside_passes_just_past_fails(sign, side):
    name = f"dc_gain_swing_{sign}: AC ratio vs DC transfer slope"
    for frac, fails in ((0.99, False), (1.01, True)):
        raw = planted()
        raw[f"{AC}_{sign}"][AC] += side * frac * measure.GAIN_DB_TOL
        assert failed(raw) == ([name] if fails else [])
    raw = planted()
    raw[f"{DC}_{sign}"][DC] -= 6.02      # a factor of 2 in the slope
    assert failed(raw) == [name]


@pytest.mark.parametrize("change", [
    lambda r: r.pop(f"{AC}_neg"),
    lambda r: r.pop(f"{DC}_pos"),
    lambda r: r[f"{AC}_pos"].pop(AC),
    lambda r: r[f"{DC}_neg"].pop("slope_outdm"),
    lambda r: r[f"{AC}_neg"].pop("target_outdm"),
    lambda r: r[f"{AC}_pos"].update({AC: float("nan")}),
    lambda r: r[f"{DC}_pos"].update({DC: float("inf")}),
    lambda r: r[f"{AC}_neg"].update(op_outdm="-0.8"),
    lambda r: r.update({f"{AC}_pos": None}),
], ids=["no AC neg", "no slope pos", "no gain", "no slope_outdm", "no target", "nan", "inf", "string", "none"])
def test_missing_or_garbled_result_is_an_error(change):
    raw = planted()
    change(raw)
    with pytest.raises(measure.MeasureError):
        measure.swing_checks(raw, SWING)


@pytest.mark.parametrize("change", [
    lambda r: r.pop(f"{AC}_neg"),
    lambda r: r[f"{AC}_pos"].pop(AC),
    lambda r: r[f"{AC}_neg"].update({AC: float("nan")}),
    lambda r: r[f"{AC}_pos"].update({AC: "60"}),
], ids=["no bench", "no gain", "nan", "string"])
def test_figures_of_a_missing_or_garbled_gain_are_an_error(change):
    raw = planted()
    change(raw)
    with pytest.raises(measure.MeasureError):
        measure.swing_figures(raw)


# --- the verdict over corners and signs ----------------------------------------------------------------------

ITEMS = [(c, s) for c in CORNERS for s in SIGNS]


def gains(**at) -> dict:
    """Every corner and sign comfortably above the limit, except those given as at={"ss_neg": value}."""
    out = {c: {s: LIMIT + 10.0 for s in SIGNS} for c in CORNERS}
    for key, v in at.items():
        c, s = key.split("_")
        out[c][s] = v
    return out


def test_limit_is_row_1s():
    assert ROW1.terms[0].quantity == "dc_gain" and ROW1.terms[0].sense == ">=" and len(ROW1.terms) == 1
    assert LIMIT == ROW1.terms[0].limit


@pytest.mark.parametrize("corner,sign", ITEMS)
def test_one_corner_and_sign_just_below_the_limit_fails_alone(corner, sign):
    v = measure.swing_verdict(ROW1, gains(**{f"{corner}_{sign}": LIMIT - 1e-3}))
    t = v.terms[0]
    assert not v.passed and t.failing_corners == [f"{corner} {sign}"]
    assert t.worst_corner == f"{corner} {sign}" and t.worst_value == LIMIT - 1e-3


@pytest.mark.parametrize("corner,sign", ITEMS)
def test_one_corner_and_sign_just_above_or_at_the_limit_passes(corner, sign):
    for value in (LIMIT + 1e-3, LIMIT):
        v = measure.swing_verdict(ROW1, gains(**{f"{corner}_{sign}": value}))
        assert v.passed and v.terms[0].worst_corner == f"{corner} {sign}" and v.terms[0].worst_value == value


@pytest.mark.parametrize("first,second", [("tt_pos", "ss_neg"), ("ss_neg", "tt_pos")])
def test_verdict_names_the_least_item_both_orders(first, second):
    v = measure.swing_verdict(ROW1, gains(**{first: LIMIT + 1.0, second: LIMIT + 2.0}))
    assert v.terms[0].worst_corner == first.replace("_", " ") and v.terms[0].worst_value == LIMIT + 1.0


@pytest.mark.parametrize("change", [
    lambda g: g["ss"].pop("neg"),
    lambda g: g["ff"].update(other=60.0),
    lambda g: g["tt"].update(pos=float("nan")),
    lambda g: g["tt"].update(pos="60"),
    lambda g: g.update(ss=60.0),
], ids=["sign missing", "unknown sign", "nan", "string", "not a table"])
def test_verdict_on_a_missing_or_garbled_gain_is_undecided(change):
    g = gains()
    change(g)
    with pytest.raises(UndecidedError):
        measure.swing_verdict(ROW1, g)


def test_verdict_refuses_a_row_that_is_not_the_gain_alone():
    with pytest.raises(UndecidedError, match="not the DC gain alone"):
        measure.swing_verdict(row("2"), gains())


def test_verdict_of_no_corner_is_undecided():
    with pytest.raises(UndecidedError):
        measure.swing_verdict(ROW1, {})


# --- the README's table of the gain at the swing (tests/readme_swing.py; the flow test holds its figures) ----------

def test_readme_swing_table_names_each_kit_and_load_at_its_stated_swing():
    from readme_swing import TOPOLOGIES, swing_table

    table = swing_table()
    kits = list(load_spec()["kits"])
    assert sorted(table) == sorted((k, t) for k in kits for t in TOPOLOGIES)
    assert list(TOPOLOGIES) == list(load_spec()["topologies"])
    for (kit, _), (swing, gain, corner) in table.items():
        assert swing == measure.stated_swing(load_kit(kit)) and corner in CORNERS
        assert gain >= ROW1.terms[0].limit, (kit, gain)


@pytest.mark.parametrize("change,why", [
    (lambda t: t.replace("| gain at the swing (extracted view", "| gain at swing (extracted view"), "head"),
    (lambda t: t.replace("|---|---|---|\n  | sky130A", "|---|---|\n  | sky130A"), "rule"),
    (lambda t: t.replace("57.57 dB at ss", "57.57 at ss"), "is not '<dB> dB at <corner>'"),
    (lambda t: t.replace("57.57 dB at ss", "57.6 dB at ss"), "is not '<dB> dB at <corner>'"),
    (lambda t: t.replace("| sky130A, 0.8 V differential peak", "| sky130A 0.8 V"), "is not '| <kit>"),
    (lambda t: t.replace("| ihp-sg13g2, 0.5 V", "| sky130A, 0.5 V"), "twice"),
])
def test_a_garbled_readme_swing_table_is_refused(change, why):
    from readme_swing import README, swing_table

    text = README.read_text()
    garbled = change(text)
    assert garbled != text
    with pytest.raises(ValueError, match=re.escape(why) if "'" in why else why):
        swing_table(garbled)


def _gains(tt: float, ss: float, ff: float) -> dict:
    return {"tt": {"pos": tt, "neg": tt + 0.5}, "ss": {"pos": ss + 0.5, "neg": ss}, "ff": {"pos": ff, "neg": ff + 0.5}}


@pytest.mark.parametrize("past,inside", [(0.021, 0.019), (-0.021, -0.019)])
def test_the_readme_swing_entry_just_past_the_measured_least_is_named(past, inside):
    """An entry of 57.57 dB at ss against a measured least just past and just inside 0.02 dB of it, on each side."""
    from readme_swing import TABLE_DB, table_problems

    assert TABLE_DB == 0.02
    table = {("sky130A", "cifb"): (0.8, 57.57, "ss")}
    assert table_problems(table, "sky130A", "cifb", 0.8, _gains(59.0, 57.57 + inside, 59.5)) == []
    problems = table_problems(table, "sky130A", "cifb", 0.8, _gains(59.0, 57.57 + past, 59.5))
    assert len(problems) == 1 and "the table gives 57.57 dB at ss" in problems[0], problems


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_the_readme_swing_entry_is_held_to_the_least_in_either_order(order):
    """Unequal gains over the corners: the entry must name the least and its corner (the greatest fails)."""
    from readme_swing import table_problems

    values = [57.0, 58.0, 59.0] if order == "rising" else [59.0, 58.0, 57.0]
    gains = {c: {"pos": v, "neg": v} for c, v in zip(("tt", "ss", "ff"), values)}
    least_at = ("tt", "ss", "ff")[values.index(57.0)]
    most_at = ("tt", "ss", "ff")[values.index(59.0)]
    assert table_problems({("k", "cifb"): (0.8, 57.0, least_at)}, "k", "cifb", 0.8, gains) == []
    assert table_problems({("k", "cifb"): (0.8, 59.0, most_at)}, "k", "cifb", 0.8, gains) != []


def test_the_readme_swing_entry_at_another_corner_swing_or_missing_is_named():
    from readme_swing import table_problems

    table = {("sky130A", "cifb"): (0.8, 57.57, "tt")}
    assert "measured 57.5700 dB at ss" in table_problems(table, "sky130A", "cifb", 0.8, _gains(59.0, 57.57, 59.5))[0]
    assert "the table's swing 0.8 V, measured at 0.5 V" in table_problems(
        {("sky130A", "cifb"): (0.8, 57.57, "ss")}, "sky130A", "cifb", 0.5, _gains(59.0, 57.57, 59.5))[0]
    assert "no entry for sky130A at the ciff load" in table_problems(table, "sky130A", "ciff", 0.8, _gains(1, 2, 3))[0]

"""What `flow.measure` writes (per view and topology's load, with provenance), the sources hash, what `flow.layout`
writes, and the provenance line the sign-off steps are given.

No simulator runs here: a small cell written for this test stands in for a real one, and the bench runner
(`flow._run_bench`) is replaced by one that returns invented outputs.
"""

from __future__ import annotations

import hashlib
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from irtad import flow
from irtad.cells.integrator.load import Load
from irtad.kit import load_kit
from irtad.spec import cross_corner_names

KIT = load_kit("sky130A")
# Loads written for this test (a fake cell's loads(); the real ones come from synth's coefficient files).
FAKE_LOADS = {"cifb": Load("cifb", 90e3, 0.0, "written for this test"),
              "ciff": Load("ciff", 80e3, 5e-12, "written for this test")}


def _bench(name):
    return SimpleNamespace(name=name)


def fake_cell(agree=True):
    """A cell carrying row 1, with two benches whose outputs give dc_gain; its check compares the two."""

    def figures(raw):
        return {"dc_gain": raw["a"]["g"]}

    def cross_checks(raw):
        d = abs(raw["a"]["g"] - raw["b"]["g2"])
        ok = d <= 1.0 if agree else False
        return {"dc_gain: a vs b": (ok, f"|diff| {d:.2f} dB")}

    def benches(load):
        assert load in FAKE_LOADS.values()
        return [_bench("a"), _bench("b")]

    def row_benches(load):
        assert load in FAKE_LOADS.values()
        return [_bench("a"), _bench("b")]

    return SimpleNamespace(
        NAME="integrator", ROWS=["1"], FIGURES=[("dc_gain", "dB", ">=")], ROW_FIGURES=[("dc_gain", "dB", ">=")],
        loads=lambda kit, topologies: {t: FAKE_LOADS[t] for t in topologies},
        benches=benches, row_benches=row_benches,
        prepare=lambda netlist, run_root: {"": f'.include "{netlist}"'},
        figures=figures, cross_checks=cross_checks, row_figures=figures, row_cross_checks=cross_checks)


GAIN = {"tt": 60.0, "ss": 58.0, "ff": 61.0}
# at the specification's cross corners: 57.0, 57.1, ... in their order
CROSS_NAMES = cross_corner_names("sky130A")   # KIT's
CROSS_GAIN = {c: 57.0 + 0.1 * i for i, c in enumerate(CROSS_NAMES)}


def fake_run_bench(kit, cell, bench, corner, duts, run_dir):
    g = GAIN[corner] if corner in GAIN else CROSS_GAIN[corner]
    return {"g": g} if bench.name == "a" else {"g2": g + 0.5}


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "_run_bench", fake_run_bench)
    d = tmp_path / "build" / "sky130A" / "integrator"
    d.mkdir(parents=True)
    (d / "integrator_pex.spice").write_text("* extracted stand-in, written for this test\n.end\n")
    (d / "integrator.spice").write_text("* schematic stand-in, written for this test\n.end\n")
    return tmp_path / "build"


def _sha(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()


def test_each_view_writes_its_own_results_and_table(build):
    d = build / "sky130A" / "integrator"
    ext = flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], view="extracted", topology="cifb")
    first = (d / "results_cifb.json").read_text()
    sch = flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], view="schematic", topology="cifb")
    assert (d / "results_cifb.json").read_text() == first
    assert json.loads(first)["view"] == "extracted" and ext["view"] == "extracted"
    stored = json.loads((d / "results_schematic_cifb.json").read_text())
    assert stored["view"] == "schematic" and sch["view"] == "schematic"
    assert stored["netlist"].endswith("integrator.spice") and json.loads(first)["netlist"].endswith("_pex.spice")
    assert "(extracted view, cifb load)" in (d / "reports" / "figures_cifb.txt").read_text()
    assert "(schematic view, cifb load)" in (d / "reports" / "figures_schematic_cifb.txt").read_text()


def test_each_topology_writes_its_own_results_with_its_load(build):
    d = build / "sky130A" / "integrator"
    out = flow.measure_topologies(KIT, fake_cell(), build, ["tt", "ss", "ff"])
    assert sorted(out) == ["cifb", "ciff"]
    for topo, load in FAKE_LOADS.items():
        stored = json.loads((d / f"results_{topo}.json").read_text())
        assert stored["topology"] == topo and stored["load"] == load.as_dict()
        assert f"--topology {topo} " in stored["command"]
        table = (d / "reports" / f"figures_{topo}.txt").read_text()
        assert f"({'extracted'} view, {topo} load)" in table
        assert f"load per side to an AC ground at vcm: {load.r_ohm / 1e3:.4g} kOhm" in table
    assert "in parallel with 5 pF" in (d / "reports" / "figures_ciff.txt").read_text()
    assert "in parallel with" not in (d / "reports" / "figures_cifb.txt").read_text()


def test_unknown_topology_or_unreadable_load_is_refused_before_any_bench(build):
    cell = fake_cell()
    with pytest.raises(flow.FlowError, match="unknown topology 'notopo'"):
        flow.measure(KIT, cell, build, ["tt"], topology="notopo")

    def unreadable(kit, topologies):
        raise ValueError("coefficient file garbled (written for this test)")

    cell.loads = unreadable
    with pytest.raises(flow.FlowError, match="cifb load of integrator on sky130A cannot be read"):
        flow.measure(KIT, cell, build, ["tt"], topology="cifb")
    assert not list((build / "sky130A" / "integrator").glob("results*.json"))


def test_results_name_commit_sources_and_the_netlist_measured(build):
    d = build / "sky130A" / "integrator"
    res = flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], topology="cifb")
    stored = json.loads((d / "results_cifb.json").read_text())
    assert stored["commit"] == flow.commit_id() and stored["commit"] != "unknown"
    assert stored["sources_sha256"] == flow.sources_hash()
    assert stored["netlist_sha256"] == _sha(d / "integrator_pex.spice")
    assert stored["raw"]["ss"] == {"a": {"g": 58.0}, "b": {"g2": 58.5}}
    assert stored["corners"] == {"tt": {"dc_gain": 60.0}, "ss": {"dc_gain": 58.0}, "ff": {"dc_gain": 61.0}}
    assert stored["cross_checks"]["ss"] == {"dc_gain: a vs b": [True, "|diff| 0.50 dB"]}
    assert stored["cross_checks_passed"] is True
    assert res["netlist_sha256"] == stored["netlist_sha256"] and res["corners"] == stored["corners"]
    table = (d / "reports" / "figures_cifb.txt").read_text()
    assert stored["sources_sha256"] in table and stored["netlist_sha256"] in table
    assert "independent checks: all 3 agree" in table


def test_disagreeing_check_is_stored_failed_and_measure_raises(build):
    d = build / "sky130A" / "integrator"
    with pytest.raises(flow.FlowError, match="independent checks disagree"):
        flow.measure(KIT, fake_cell(agree=False), build, ["tt", "ss", "ff"], topology="cifb")
    stored = json.loads((d / "results_cifb.json").read_text())
    assert stored["cross_checks_passed"] is False
    assert stored["cross_checks"]["tt"]["dc_gain: a vs b"][0] is False
    assert "independent checks that disagree" in (d / "reports" / "figures_cifb.txt").read_text()


def test_the_extracted_view_measures_the_cross_corners_and_the_schematic_view_does_not(build):
    d = build / "sky130A" / "integrator"
    ext = flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], view="extracted", topology="cifb")
    assert list(ext["cross_corners"]) == CROSS_NAMES
    assert ext["cross_corners"] == {c: {"dc_gain": g} for c, g in CROSS_GAIN.items()}
    assert list(ext["cross_corner_checks"]) == CROSS_NAMES and list(ext["raw_cross"]) == CROSS_NAMES
    assert f"--cross-corners {','.join(CROSS_NAMES)} " in ext["command"]
    table = (d / "reports" / "figures_cifb.txt").read_text()
    first = CROSS_NAMES[0]
    assert f"cross corners (benches of rows 1 only): {', '.join(CROSS_NAMES)}" in table
    assert f"cross corners: row 1: dc_gain worst 57.00 dB at {first} (limit >= 50.00 dB): met" in table
    assert "cross corners: row 1 at each: " + ", ".join(f"{c} met" for c in CROSS_NAMES) in table
    sch = flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], view="schematic", topology="cifb")
    assert sch["cross_corners"] == {} and "--cross-corners none " in sch["command"]
    assert "cross corners" not in (d / "reports" / "figures_schematic_cifb.txt").read_text()
    # asked for none on the extracted view
    none = flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], view="extracted", topology="cifb",
                        cross_corners=[])
    assert none["cross_corners"] == {} and none["raw_cross"] == {}


def test_a_disagreeing_check_at_one_cross_corner_fails_measure(build, monkeypatch):
    """The corners agree; one cross corner's two benches differ by 1.5 dB (the fake cell's check allows 1 dB)."""
    last = CROSS_NAMES[-1]

    def run(kit, cell, bench, corner, duts, run_dir):
        out = fake_run_bench(kit, cell, bench, corner, duts, run_dir)
        if corner == last and bench.name == "b":
            out["g2"] += 1.0
        return out

    monkeypatch.setattr(flow, "_run_bench", run)
    d = build / "sky130A" / "integrator"
    with pytest.raises(flow.FlowError, match=f"cross corner {last}: dc_gain: a vs b"):
        flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], topology="cifb")
    stored = json.loads((d / "results_cifb.json").read_text())
    assert stored["cross_checks_passed"] is False
    assert stored["cross_corner_checks"][last]["dc_gain: a vs b"][0] is False
    assert all(v[0] for c in CROSS_NAMES[:-1] for v in stored["cross_corner_checks"][c].values())
    assert "independent checks at the cross corners that disagree" in (d / "reports" / "figures_cifb.txt").read_text()


@pytest.mark.parametrize("cross, why", [(["nocorner"], "unknown cross corner 'nocorner'"),
                                        (["ss"], "asked for both as a corner and as a cross corner")])
def test_an_unknown_or_repeated_cross_corner_is_refused_before_any_bench(build, cross, why):
    with pytest.raises(flow.FlowError, match=why):
        flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], topology="cifb", cross_corners=cross)
    assert not list((build / "sky130A" / "integrator").glob("results*.json"))


def test_a_failed_run_leaves_no_results_of_an_earlier_run(build, monkeypatch):
    d = build / "sky130A" / "integrator"
    flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], topology="cifb")
    assert (d / "results_cifb.json").is_file()

    def crash(kit, cell, bench, corner, duts, run_dir):
        raise RuntimeError("bench crashed (written for this test)")

    monkeypatch.setattr(flow, "_run_bench", crash)
    with pytest.raises(flow.FlowError, match="benches failed"):
        flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], topology="cifb")
    assert not (d / "results_cifb.json").exists() and not (d / "reports" / "figures_cifb.txt").exists()


def test_a_netlist_changed_while_the_benches_ran_is_refused(build, monkeypatch):
    d = build / "sky130A" / "integrator"

    def changes_netlist(kit, cell, bench, corner, duts, run_dir):
        with open(d / "integrator_pex.spice", "a") as f:
            f.write("* changed during the run\n")
        return fake_run_bench(kit, cell, bench, corner, duts, run_dir)

    monkeypatch.setattr(flow, "_run_bench", changes_netlist)
    with pytest.raises(flow.FlowError, match="changed while the benches ran"):
        flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], topology="cifb")
    assert not (d / "results_cifb.json").exists()


def test_checks_that_cannot_be_computed_fail_measure_and_leave_no_results(build):
    """A bench output the cell's figures or checks cannot read (here: a missing key) is a FlowError, never a
    traceback past the flow and never a results file."""
    d = build / "sky130A" / "integrator"
    flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], topology="cifb")
    cell = fake_cell()

    def cross_checks(raw):
        raise ValueError("written spectrum point missing (written for this test)")

    cell.cross_checks = cross_checks
    with pytest.raises(flow.FlowError, match="could not be computed: ValueError"):
        flow.measure(KIT, cell, build, ["tt", "ss", "ff"], topology="cifb")
    assert not (d / "results_cifb.json").exists() and not (d / "reports" / "figures_cifb.txt").exists()


def test_unknown_view_is_refused(build):
    with pytest.raises(flow.FlowError, match="unknown view"):
        flow.measure(KIT, fake_cell(), build, ["tt"], view="layout", topology="cifb")


# --- the sources hash ----------------------------------------------------------------------------------------

def _tree(root: Path) -> Path:
    (root / "cells" / "x" / "benches").mkdir(parents=True)
    (root / "a.py").write_text("A = 1\n")
    (root / "spec.toml").write_text("x = 1\n")
    (root / "cells" / "x" / "benches" / "b.cir").write_text("* b\n")
    (root / "cells" / "x" / "l.tcl").write_text("# l\n")
    (root / "cells" / "x" / "n.spice").write_text("* n\n")
    return root


def test_sources_hash_follows_every_source_file_and_nothing_else(tmp_path):
    root = _tree(tmp_path / "pkg")
    h0 = flow.sources_hash(root)
    assert [f.relative_to(root).as_posix() for f in flow.source_files(root)] == [
        "a.py", "cells/x/benches/b.cir", "cells/x/l.tcl", "cells/x/n.spice", "spec.toml"]
    # not sources: caches, other suffixes
    (root / "__pycache__").mkdir()
    (root / "__pycache__" / "a.cpython-311.py").write_text("junk\n")
    (root / "notes.txt").write_text("junk\n")
    (root / "cells" / "x" / "l.mag").write_text("junk\n")
    assert flow.sources_hash(root) == h0
    # the same files written in another order hash alike
    other = _tree(tmp_path / "other_order")
    assert flow.sources_hash(other) == h0
    # each kind of source changes it: content, a new file, a rename
    for name in ("a.py", "spec.toml", "cells/x/benches/b.cir", "cells/x/l.tcl", "cells/x/n.spice"):
        f = root / name
        text = f.read_text()
        f.write_text(text + "\n")
        assert flow.sources_hash(root) != h0, name
        f.write_text(text)
        assert flow.sources_hash(root) == h0
    (root / "c.py").write_text("")
    assert flow.sources_hash(root) != h0
    (root / "c.py").unlink()
    (root / "a.py").rename(root / "a2.py")
    assert flow.sources_hash(root) != h0


def test_sources_hash_of_nothing_is_refused(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.sources_hash(tmp_path)


def test_the_package_hash_covers_the_cells_benches_and_kit_files():
    names = {f.relative_to(flow.PACKAGE_DIR).as_posix() for f in flow.source_files()}
    assert {"flow.py", "specification.toml", "kits/sky130A.toml", "cells/integrator/measure.py",
            "cells/integrator/benches/lg_tian.cir"} <= names
    assert not any("__pycache__" in n for n in names)


# --- layout info and the sign-off steps' provenance -----------------------------------------------------------

def test_layout_info_holds_magics_and_the_plans_bounding_box(tmp_path, monkeypatch):
    import irtad.layout.magic as magic
    from irtad.cells import get_cell

    monkeypatch.setattr(magic, "run_layout", lambda script, out_dir: {
        "bbox_um": [0.0, 0.0, 150.0, 140.0], "planned_bbox_um": [0.0, 0.0, 150.0, 140.0]})
    flow.layout(KIT, get_cell("integrator"), tmp_path)
    info = json.loads((tmp_path / "sky130A" / "integrator" / "layout" / "layout_info.json").read_text())
    assert info["bbox_um"] == [0.0, 0.0, 150.0, 140.0]
    assert info["planned_bbox_um"] == [0.0, 0.0, 150.0, 140.0]
    assert info["area_mm2"] == pytest.approx(150.0 * 140.0 * 1e-6, rel=1e-12)


def test_signoff_steps_are_given_their_command_and_commit(tmp_path, monkeypatch):
    import irtad.signoff.magic_drc as drc
    import irtad.signoff.netgen_lvs as lvs
    import irtad.signoff.magic_pex as pex

    seen = {}

    def catch(step, result):
        def run(*args, **kw):
            seen[step] = kw.get("provenance")
            return result
        return run

    monkeypatch.setattr(drc, "run_drc", catch("drc", SimpleNamespace(errors=0, by_rule={}, passed=True)))
    monkeypatch.setattr(lvs, "run_lvs", catch("lvs", SimpleNamespace(passed=True, reason="")))
    monkeypatch.setattr(pex, "run_pex", catch("pex", SimpleNamespace(passed=True, reason="", n_r=1, n_c=1,
                                                                     total_c=1e-15)))
    cell = SimpleNamespace(NAME="integrator")
    flow.drc(KIT, cell, tmp_path, fresh=False)
    flow.lvs(KIT, cell, tmp_path, fresh=False)
    flow.pex(KIT, cell, tmp_path, fresh=False)
    commit = flow.commit_id()
    for step in ("drc", "lvs", "pex"):
        assert seen[step] == f"irtad {step} --pdk sky130A --cell integrator --build {tmp_path}; commit {commit}"


@pytest.mark.parametrize("unmet_status,drc_ok,expect", [(0, True, 0), (3, True, 3), (4, True, 4), (0, False, 1)])
def test_run_returns_unmet_status_when_signoff_passes(tmp_path, monkeypatch, unmet_status, drc_ok, expect):
    import irtad.unmet as unmet

    monkeypatch.setattr(flow, "layout", lambda *a, **k: None)
    monkeypatch.setattr(flow, "drc", lambda *a, **k: SimpleNamespace(passed=drc_ok))
    monkeypatch.setattr(flow, "lvs", lambda *a, **k: SimpleNamespace(passed=True))
    monkeypatch.setattr(flow, "pex", lambda *a, **k: None)
    monkeypatch.setattr(flow, "measure_topologies", lambda *a, **k: None)
    scopes = []

    def unmet_main(build, kits=None, cells=None):
        scopes.append((kits, cells))
        return unmet_status

    monkeypatch.setattr(unmet, "main", unmet_main)
    assert flow.run_all(KIT, SimpleNamespace(NAME="integrator"), tmp_path, ["tt"]) == expect
    assert scopes == [([KIT["kit"]["name"]], ["integrator"])]     # the run judges its own kit and cell only


@pytest.mark.parametrize("arg, want", [(None, None), ("none", []), ("ss_ll_lv_hot,ff_hh_hv_cold",
                                                                     ["ss_ll_lv_hot", "ff_hh_hv_cold"])])
def test_measure_cli_passes_the_cross_corners_asked_for(monkeypatch, tmp_path, arg, want):
    from irtad import cli

    seen = {}

    def stand_in(kit, cell, build, corners, view="extracted", topologies=None, cross_corners=None):
        seen.update(corners=corners, cross=cross_corners)
        return {}

    monkeypatch.setattr(flow, "measure_topologies", stand_in)
    argv = ["measure", "--pdk", "sky130A", "--cell", "integrator", "--build", str(tmp_path)]
    assert cli.main(argv + ([] if arg is None else ["--cross-corners", arg])) == 0
    assert seen == {"corners": ["tt", "ss", "ff"], "cross": want}


def test_the_cross_corner_table_names_each_corner_that_misses(build, monkeypatch):
    """One cross corner just past row 1's limit (49.99 dB), the rest met: the row is missed there, and only that corner
    is named MISSED on the line of each corner; at 50.0 dB it is met."""
    target = CROSS_NAMES[2]
    for gain, word in ((49.99, "MISSED"), (50.0, "met")):
        monkeypatch.setitem(CROSS_GAIN, target, gain)
        flow.measure(KIT, fake_cell(), build, ["tt", "ss", "ff"], topology="cifb")
        table = (build / "sky130A" / "integrator" / "reports" / "figures_cifb.txt").read_text()
        line = next(ln for ln in table.splitlines() if ln.startswith("cross corners: row 1 at each: "))
        assert line == "cross corners: row 1 at each: " + ", ".join(
            f"{c} {word if c == target else 'met'}" for c in CROSS_NAMES)

"""The load each topology puts on the integrator's outputs (irtad.cells.integrator.load) and how the benches carry it.

The loads are held against synth's coefficient files read here directly and against the stored case c-row2-load
(tests/fixtures/c-row2-load/loads.toml); a missing or garbled file, table or component is refused; every bench deck,
the swing benches' too, carries the load it was given and no other.
"""

from __future__ import annotations

import math
import re
import tomllib

import pytest

from irtad import REPO_DIR, cli
from irtad.cells.integrator import measure
from irtad.cells.integrator.load import LOAD_COMPONENTS, SYNTH_DIR, Load, LoadError, loads, topology_load
from irtad.spec import load_spec

KITS = list(load_spec()["kits"])
TOPOLOGIES = list(load_spec()["topologies"])
CASE = REPO_DIR / "tests" / "fixtures" / "c-row2-load" / "loads.toml"


def _components(topo: str, kit: str) -> dict:
    return tomllib.loads((SYNTH_DIR / f"{topo}.toml").read_text())["kit"][kit]["components"]


def test_every_topology_of_the_specification_has_its_load():
    assert sorted(LOAD_COMPONENTS) == sorted(TOPOLOGIES)


@pytest.mark.parametrize("kit", KITS)
def test_loads_are_synths_components(kit):
    cifb, ciff = topology_load(kit, "cifb"), topology_load(kit, "ciff")
    assert (cifb.r_ohm, cifb.c_f) == (_components("cifb", kit)["r2"], 0.0)
    assert (ciff.r_ohm, ciff.c_f) == (_components("ciff", kit)["r2"], _components("ciff", kit)["c_ff1"])
    assert cifb.topology == "cifb" and ciff.topology == "ciff"
    assert "r2" in cifb.source and "c_ff1" not in cifb.source and "r2 || c_ff1" in ciff.source
    assert loads(kit, TOPOLOGIES) == {"cifb": cifb, "ciff": ciff}


@pytest.mark.parametrize("kit", KITS)
def test_loads_equal_the_stored_case(kit):
    """The case's values, printed to 7 digits (R) and 5 (C): the project's loads within that."""
    case = tomllib.loads(CASE.read_text())[kit]
    for topo in TOPOLOGIES:
        got = topology_load(kit, topo)
        assert got.r_ohm == pytest.approx(case[topo]["r_load_ohm"], rel=1e-6, abs=0)
        assert got.c_f == pytest.approx(case[topo]["c_load_f"], rel=1e-4, abs=0)
    assert case["ciff"]["c_load_f"] > 1e-11 and case["cifb"]["c_load_f"] == 0


def test_text_names_topology_and_values():
    assert Load("cifb", 87.2e3, 0.0, "s").text() == "cifb load 87.2 kOhm per side"
    assert Load("ciff", 90.1e3, 14.25e-12, "s").text() == "ciff load 90.1 kOhm || 14.25 pF per side"


def _synth_copy(tmp_path, topo: str, edit) -> None:
    for t in TOPOLOGIES:
        text = (SYNTH_DIR / f"{t}.toml").read_text()
        if t == topo:
            new = edit(text)
            assert new != text
            text = new
        (tmp_path / f"{t}.toml").write_text(text)


def _component(topo, key, value):
    """Replace the SKY130 value of `key` in the topology's components table."""
    def edit(text):
        head, sep, tail = text.partition("[kit.sky130A.components]")
        assert sep
        table, rest = tail.split("\n\n", 1)
        new, n = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}" if value is not None else "", table, count=1)
        assert n == 1
        return head + sep + new + "\n\n" + rest
    return edit


@pytest.mark.parametrize("topo, edit, why", [
    ("cifb", _component("cifb", "r2", "0.0"), "r2 = 0.0 is not a positive"),
    ("cifb", _component("cifb", "r2", "-87209.6"), "is not a positive"),
    ("cifb", _component("cifb", "r2", "nan"), "is not a positive"),
    ("cifb", _component("cifb", "r2", "inf"), "is not a positive"),
    ("cifb", _component("cifb", "r2", '"87.2k"'), "is not a positive"),
    ("cifb", _component("cifb", "r2", "true"), "is not a positive"),
    ("cifb", _component("cifb", "r2", None), "r2 = None"),
    ("ciff", _component("ciff", "c_ff1", "-1e-12"), "c_ff1 = -1e-12 is not a non-negative"),
    ("ciff", _component("ciff", "c_ff1", "nan"), "is not a non-negative"),
    ("ciff", _component("ciff", "c_ff1", None), "c_ff1 = None"),
    ("ciff", lambda t: t.replace("[kit.sky130A.components]", "[kit.sky130A.parts]"), "no \\[kit.\"sky130A\".components\\]"),
    ("ciff", lambda t: (SYNTH_DIR / "cifb.toml").read_text(), "holds topology 'cifb', not 'ciff'"),
    ("cifb", lambda t: "garbled = [\n", "cannot be read"),
    # a file synthesised for another modulator (a run at another fs or bw), each entry just off the specification's
    ("cifb", lambda t: t.replace("fs = 6400000.0", "fs = 6400000.1", 1), "fs = 6400000.1, the specification's"),
    ("ciff", lambda t: t.replace("bw = 25000.0", "bw = 20000.0", 1), "bw = 20000.0, the specification's"),
    ("cifb", lambda t: t.replace("scr_tau = 0.05", "scr_tau = 0.051", 1), "scr_tau = 0.051"),
    ("ciff", lambda t: t.replace("scr_delay = 0.2", "scr_delay = 0.21", 1), "scr_delay = 0.21"),
    ("cifb", lambda t: t.replace("scr_pulse_width = 0.5", "scr_pulse_width = 0.49", 1), "scr_pulse_width = 0.49"),
    ("ciff", lambda t: t.replace("[modulator]", "[modulator_x]", 1), "no \\[modulator\\] table"),
], ids=lambda v: v if isinstance(v, str) and len(v) < 6 else None)
def test_a_garbled_coefficient_file_is_no_load(tmp_path, topo, edit, why):
    _synth_copy(tmp_path, topo, edit)
    with pytest.raises(LoadError, match=why):
        topology_load("sky130A", topo, tmp_path)
    # the other topology's load still reads
    other = next(t for t in TOPOLOGIES if t != topo)
    assert topology_load("sky130A", other, tmp_path) == topology_load("sky130A", other)


def test_a_missing_file_kit_or_topology_is_no_load(tmp_path):
    with pytest.raises(LoadError, match="cannot be read"):
        topology_load("sky130A", "cifb", tmp_path)
    with pytest.raises(LoadError, match="no \\[kit.\"nokit\".components\\]"):
        topology_load("nokit", "cifb")
    with pytest.raises(LoadError, match="no load is known for topology 'notopo'"):
        topology_load("sky130A", "notopo")


# --- the benches carry the load they are given ----------------------------------------------------------------

def _deck(bench) -> str:
    return bench.render(kit={}, corner_lib="* lib", duts={"": "* dut", "lg": "* dut lg"}, vdd=1.8, temp=27.0)


def _load_lines(deck: str) -> dict[str, float]:
    out = {}
    for name in ("RLp outp", "RLn outn", "CLp outp", "CLn outn"):
        m = re.findall(rf"^{name} lcm (\S+)$", deck, re.M)
        assert len(m) == 1, (name, m)
        out[name.split()[0]] = float(m[0])
    return out


def _all_benches(load: Load) -> list:
    return measure.benches(load) + measure.swing_benches(0.8, load)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("topo", TOPOLOGIES)
def test_every_bench_deck_carries_the_topologys_load(kit, topo):
    load = topology_load(kit, topo)
    benches = _all_benches(load)
    assert len(benches) == len(measure.BENCHES) + 2 * len(measure.SWING_BENCHES)
    for b in benches:
        deck = _deck(b)
        assert "${" not in deck and "400k" not in deck, b.name
        got = _load_lines(deck)
        assert got == pytest.approx({"RLp": load.r_ohm, "RLn": load.r_ohm, "CLp": load.c_f, "CLn": load.c_f},
                                    rel=1e-11, abs=0), b.name
        assert load.text() in deck and load.source in deck, b.name


def test_the_two_topologies_give_different_decks():
    for kit in KITS:
        a, b = (_load_lines(_deck(measure.benches(topology_load(kit, t))[0])) for t in ("cifb", "ciff"))
        assert a["CLp"] == 0 and b["CLp"] > 1e-11 and a["RLp"] != b["RLp"]


def test_every_bench_file_has_the_load_placeholders_and_no_fixed_load():
    files = sorted(measure.BENCH_DIR.glob("*.cir")) + sorted(measure.SWING_DIR.glob("*.cir"))
    for f in files:
        if f.name in {p.name for _, p in measure.FRAGMENTS}:      # control-script fragments, not benches
            continue
        text = f.read_text()
        for line in ("RLp outp lcm ${r_load}", "RLn outn lcm ${r_load}", "CLp outp lcm ${c_load}",
                     "CLn outn lcm ${c_load}"):
            assert text.count(line) == 1, (f.name, line)
        # nothing else on the outputs to the load's AC ground
        assert sorted(re.findall(r"(?m)^\S+ (?:outp|outn) lcm (\S+)$", text)) == ["${c_load}"] * 2 + ["${r_load}"] * 2


@pytest.mark.parametrize("bad", [None, (87e3, 0.0), "cifb", {"r_ohm": 87e3}])
def test_benches_refuse_anything_but_a_load(bad):
    with pytest.raises(measure.MeasureError, match="needs a topology's load"):
        measure.benches(bad)
    with pytest.raises(measure.MeasureError, match="needs a topology's load"):
        measure.swing_benches(0.8, bad)


def test_measure_refuses_an_unknown_topology(capsys):
    assert cli.main(["measure", "--pdk", "sky130A", "--topology", "notopo", "--build", "/nonexistent"]) == 2
    assert "unknown topology 'notopo'" in capsys.readouterr().err


def test_loads_are_finite_and_positive_on_every_kit():
    for kit in KITS:
        for topo in TOPOLOGIES:
            ld = topology_load(kit, topo)
            assert math.isfinite(ld.r_ohm) and ld.r_ohm > 0 and math.isfinite(ld.c_f) and ld.c_f >= 0


# --- a cell that cannot be built from its inputs: one line, no traceback ------------------------------------------

def _drop_kit(kit: str):
    def edit(text: str) -> str:
        out, skip = [], False
        for line in text.splitlines(keepends=True):
            if line.startswith("["):
                skip = line.startswith((f'[kit."{kit}"', f"[kit.{kit}"))
            if not skip:
                out.append(line)
        return "".join(out)
    return edit


@pytest.mark.parametrize("edit, kit, why", [
    (_drop_kit("ihp-sg13g2"), "ihp-sg13g2", 'no [kit."ihp-sg13g2".components]'),
    (lambda t: t.replace("fs = 6400000.0", "fs = 3200000.0", 1), "ihp-sg13g2", "fs = 3200000.0"),
    (lambda t: "garbled = [\n", "ihp-sg13g2", "cannot be read"),
], ids=["kit part missing", "another fs", "garbled"])
def test_gen_on_a_coefficient_file_it_cannot_use_exits_1_with_one_line(tmp_path, edit, kit, why):
    """The SG13G2 cell takes R and C from synth's CIFB file: a copy of the project with that file damaged (as a
    one-kit or other-fs synth run written over it would leave it) fails `irtad gen` with one line naming it."""
    from copies import make_copy, run_irtad

    copy = make_copy(tmp_path / "copy")
    f = copy / "tests" / "cases" / "synth" / "cifb.toml"
    text = f.read_text()
    assert edit(text) != text
    f.write_text(edit(text))
    p = run_irtad(copy, "gen", "--pdk", kit, "--cell", "integrator", "--build", str(tmp_path / "b"), timeout=300)
    assert p.returncode == 1, (p.stdout, p.stderr)
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and lines[0].startswith("irtad gen: cannot build the integrator on ihp-sg13g2"), p.stderr
    assert why in lines[0] and "Traceback" not in p.stderr
    assert not list((tmp_path / "b").rglob("*.spice"))

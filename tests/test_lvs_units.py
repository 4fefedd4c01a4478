"""LVS on SKY130 compares each unit and each segment on its own, within the kit file's tolerance.

The kit's netgen set-up merges series resistors (adding L) and parallel devices (adding W) before it compares them,
so one segment of a ten-segment chain drawn 1.2 % long passed LVS (the case c-lvs-chain-segment of tests/fixtures/,
whose damages d1-d4 passed and d5 failed). The project's set-up (irtad/signoff/netgen_per_unit.tcl, read after the
kit's) turns series merging off and merges parallel devices only when they are equal within the tolerance.

What runs here, each through the product's own LVS step (`python -m irtad.signoff.netgen_lvs <layout folder>
integrator <schematic> <report folder>`) against one SKY130 integrator layout drawn from the undamaged schematic:
- the five damages of the case, as its README lists them: each must FAIL;
- on every resistor chain of the schematic (resistors named <prefix><n>, two or more per prefix): one segment just
  past the tolerance on each side (FAIL) and just inside it (PASS); on one chain, each segment in turn just past
  (FAIL); and on every chain two segments at +20 % and -20 %, whose sum is unchanged (FAIL);
- on one multi-unit nfet, pfet and MIM cap (a schematic line with m > 1), the line written as one line per unit:
  undamaged (PASS), and one unit's W or L just past (FAIL) or just inside (PASS) on each side;
- the undamaged schematic: PASS.
A past case must fail on netgen's property check, never on the project's pin-order check. The values past and
inside are computed from the kit file's tolerance (tests/lvs_edge.py).

Also here: a garbled or truncated kit set-up and a garbled, truncated or removed project set-up make the step an
error (exit 2), never a verdict; and the planted fault lvs_units_merged (the project's set-up left without its
changes) lets d1-d4 pass again, which the case's test above catches.
"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from copies import FAULTS_DIR, REPO, make_copy, run_irtad, run_module
from lvs_edge import SIDES, WHERE, check_written, planted
from verdicts import FaultNotCaught

from irtad.signoff import SignoffError, magic
from irtad.signoff import netgen_lvs

pytestmark = pytest.mark.flow

KIT = "sky130A"
CELL = "integrator"
CASE = Path(__file__).parent / "fixtures" / "c-lvs-chain-segment" / "README.md"
MODULE = "irtad.signoff.netgen_lvs"
# The case's damages as its README's table gives them: | dN | <dev> l <a> -> <b> [and <dev> l <a> -> <b>] ... |
ROW = re.compile(r"^\|\s*(d\d+)\s*\|([^|]*)\|\s*(fail|pass)\s*\|", re.M)
CHANGE = re.compile(r"(\w+) l ([0-9.]+) -> ([0-9.]+)")


def tolerance() -> float:
    return magic.load_kit(KIT).lvs_tolerance


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The product's SKY130 integrator: its schematic netlist and the layout drawn from it (irtad layout)."""
    build = tmp_path_factory.mktemp("lvs-units") / "build"
    p = run_irtad(REPO, "layout", "--pdk", KIT, "--cell", CELL, "--build", str(build))
    assert p.returncode == 0, p.stdout + p.stderr
    d = build / KIT / CELL
    assert (d / "layout" / f"{CELL}.mag").is_file()
    return d / "layout", (d / f"{CELL}.spice").read_text()


# ---------------------------------------------------------------- netlist edits
def device_lines(text: str) -> dict[str, str]:
    out = {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0][0] in "xX" and not line.startswith("+"):
            out[w[0]] = line
    return out


def set_value(text: str, dev: str, par: str, value: str, old: str | None = None) -> str:
    """The netlist with `par=` of device `dev` (one line) set to value; `old`, when given, must be the value now."""
    lines = text.splitlines(keepends=True)
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [dev]]
    assert len(hits) == 1, dev
    words = lines[hits[0]].split()
    where = [k for k, w in enumerate(words) if w.startswith(f"{par}=")]
    assert len(where) == 1, (dev, par)
    if old is not None:
        assert words[where[0]] == f"{par}={old}", (dev, words[where[0]], old)
    words[where[0]] = f"{par}={value}"
    lines[hits[0]] = " ".join(words) + "\n"
    return "".join(lines)


def expand_units(text: str, dev: str, unit: int | None = None, par: str | None = None, value: str | None = None):
    """The line of `dev` (m = N) written as N lines of m = 1, named <dev>_u<k>; unit `unit` gets par=value."""
    lines = text.splitlines(keepends=True)
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [dev]]
    assert len(hits) == 1, dev
    words = lines[hits[0]].split()
    mult = [k for k, w in enumerate(words) if w.startswith("m=")]
    assert len(mult) == 1, dev
    n = int(words[mult[0]][2:])
    assert n > 1, dev
    new = []
    for k in range(n):
        w = list(words)
        w[0] = f"{dev}_u{k}"
        w[mult[0]] = "m=1"
        if k == unit:
            at = [j for j, x in enumerate(w) if x.startswith(f"{par}=")]
            assert len(at) == 1
            w[at[0]] = f"{par}={value}"
        new.append(" ".join(w) + "\n")
    return "".join(lines[:hits[0]] + new + lines[hits[0] + 1:])


def value_of(text: str, dev: str, par: str) -> str:
    words = device_lines(text)[dev].split()
    return next(w.split("=", 1)[1] for w in words if w.startswith(f"{par}="))


def chains(text: str) -> dict[str, list[str]]:
    """Resistor chains of the schematic: resistor lines named <prefix><n>, two or more per prefix, each pair of
    neighbours sharing a node (in series)."""
    lines = device_lines(text)
    groups: dict[str, list[tuple[int, str]]] = {}
    for name, line in lines.items():
        m = re.fullmatch(r"(\w*?)(\d+)", name)
        if m and "__res_" in line:
            groups.setdefault(m.group(1), []).append((int(m.group(2)), name))
    out = {}
    for prefix, members in groups.items():
        if len(members) < 2:
            continue
        names = [n for _, n in sorted(members)]
        for a, b in zip(names, names[1:]):
            assert set(lines[a].split()[1:3]) & set(lines[b].split()[1:3]), (a, b)
        out[prefix] = names
    return out


def multi_unit(text: str, model_part: str) -> str:
    """The first device line with m > 1 whose model name contains model_part."""
    for name, line in device_lines(text).items():
        m = re.search(r"\bm=(\d+)\b", line)
        if m and int(m.group(1)) > 1 and model_part in line:
            return name
    raise AssertionError(f"no multi-unit {model_part} line")


# ---------------------------------------------------------------- the product's own LVS step
def lvs(layout: Path, schematic_text: str, where: Path, root: Path = REPO) -> tuple[int, str, list[str]]:
    where.mkdir(parents=True, exist_ok=True)
    sch = where / f"{CELL}.spice"
    sch.write_text(schematic_text)
    p = run_module(root, MODULE, str(layout), CELL, str(sch), str(where / "lvs"), timeout=600)
    out = p.stdout + p.stderr
    failed = re.search(r"\[failed: ([^\]]*)\]", out)
    return p.returncode, out, [t.strip() for t in failed.group(1).split(",")] if failed else []


def must_fail(rc: int, out: str, terms: list[str]) -> None:
    if rc == 0:
        raise FaultNotCaught(f"LVS passed a damaged schematic:\n{out}")
    assert rc == 1 and "LVS FAIL integrator" in out, out
    # caught by netgen's property check (and, as netgen then resolves the symmetric halves by property value, at
    # times its top-level pin matching), never by the project's pin-order check alone
    assert "property_errors" in terms and "properties" in terms and "pins" not in terms, out
    assert set(terms) <= {"netgen", "property_errors", "properties"}, out


def must_pass(rc: int, out: str) -> None:
    assert rc == 0 and "LVS PASS integrator" in out, out


def case_damages() -> dict[str, tuple[list[tuple[str, str, str]], str]]:
    text = CASE.read_text()
    out = {}
    for name, change, verdict in ROW.findall(text):
        out[name] = (CHANGE.findall(change), verdict)
    return out


def test_case_lists_five_damages_all_to_fail():
    d = case_damages()
    assert sorted(d) == ["d1", "d2", "d3", "d4", "d5"]
    assert all(v == "fail" and ch for ch, v in d.values())
    assert len(d["d4"][0]) == 2


def test_undamaged_passes(drawn, tmp_path):
    layout, text = drawn
    must_pass(*lvs(layout, text, tmp_path)[:2])


@pytest.mark.parametrize("name", ["d1", "d2", "d3", "d4", "d5"])
def test_case_damage_fails(drawn, tmp_path, name):
    layout, text = drawn
    changes, verdict = case_damages()[name]
    assert verdict == "fail"
    damaged = text
    for dev, old, new in changes:
        damaged = set_value(damaged, dev, "l", new, old=old)
    must_fail(*lvs(layout, damaged, tmp_path))


def test_the_schematic_has_chains_and_the_case_names_them(drawn):
    _, text = drawn
    found = chains(text)
    assert len(found) >= 2 and all(len(v) >= 2 for v in found.values())
    named = {dev for changes, _ in case_damages().values() for dev, _, _ in changes}
    members = {n for v in found.values() for n in v}
    assert named <= members, named - members


def _chain_edge_cases():
    return [(side, where) for side in SIDES for where in WHERE]


@pytest.mark.parametrize("side,where", _chain_edge_cases())
def test_one_segment_of_every_chain_at_the_tolerance(drawn, tmp_path, side, where):
    layout, text = drawn
    t = tolerance()
    for prefix, names in sorted(chains(text).items()):
        dev = names[len(names) * 2 // 3]
        a = value_of(text, dev, "l")
        b = planted(float(a), t, side, where)
        check_written(a, b, t, side, where)
        rc, out, terms = lvs(layout, set_value(text, dev, "l", b), tmp_path / prefix)
        if where == "past":
            must_fail(rc, out, terms)
        else:
            must_pass(rc, out)


def test_each_segment_of_one_chain_just_past(drawn, tmp_path):
    layout, text = drawn
    t = tolerance()
    prefix, names = sorted(chains(text).items())[-1]
    for dev in names:
        a = value_of(text, dev, "l")
        must_fail(*lvs(layout, set_value(text, dev, "l", planted(float(a), t, "above", "past")), tmp_path / dev))


def test_two_segments_of_every_chain_at_plus_and_minus_20_percent(drawn, tmp_path):
    """The sum of the chain is unchanged: only a per-segment comparison catches it."""
    layout, text = drawn
    for prefix, names in sorted(chains(text).items()):
        a = float(value_of(text, names[3], "l"))
        b = float(value_of(text, names[4], "l"))
        up, down = round(a * 1.2, 2), round(b * 0.8, 2)
        assert abs((up + down) - (a + b)) / (a + b) < tolerance() / 2
        damaged = set_value(set_value(text, names[3], "l", f"{up:.2f}"), names[4], "l", f"{down:.2f}")
        must_fail(*lvs(layout, damaged, tmp_path / prefix))


UNIT_DEVICES = {"nfet": ("nfet_01v8", ("w", "l")), "pfet": ("pfet_01v8", ("w", "l")),
                "mim": ("cap_mim_m3_1", ("w", "l"))}


@pytest.mark.parametrize("kind", sorted(UNIT_DEVICES))
def test_multi_unit_line_written_per_unit_passes(drawn, tmp_path, kind):
    layout, text = drawn
    dev = multi_unit(text, UNIT_DEVICES[kind][0])
    must_pass(*lvs(layout, expand_units(text, dev), tmp_path)[:2])


@pytest.mark.parametrize("kind,par,side,where",
                         [(k, p, s, w) for k in sorted(UNIT_DEVICES) for p in UNIT_DEVICES[k][1]
                          for s in SIDES for w in WHERE])
def test_one_unit_at_the_tolerance(drawn, tmp_path, kind, par, side, where):
    layout, text = drawn
    t = tolerance()
    dev = multi_unit(text, UNIT_DEVICES[kind][0])
    n = int(re.search(r"\bm=(\d+)", device_lines(text)[dev]).group(1))
    a = value_of(text, dev, par)
    b = planted(float(a), t, side, where)
    check_written(a, b, t, side, where)
    rc, out, terms = lvs(layout, expand_units(text, dev, n // 2, par, b), tmp_path)
    if where == "past":
        must_fail(rc, out, terms)
    else:
        must_pass(rc, out)


# ---------------------------------------------------------------- set-ups that cannot be read
def _kit_setup_copy(tmp_path, monkeypatch, edit) -> None:
    """The kit file's netgen set-up copied, `edit` applied to it, and a copy of the kit file pointing at it."""
    k = magic.load_kit(KIT)
    text = k.netgen_setup.read_text()
    new = edit(text)
    assert new != text
    (tmp_path / "setup.tcl").write_text(new)
    kits = tmp_path / "kits"
    kits.mkdir()
    for f in magic.KITS_DIR.glob("*.toml"):
        body = f.read_text()
        if f.stem == KIT:
            old = 'netgen_setup = "sky130A/libs.tech/netgen/sky130A_setup.tcl"'
            assert old in body
            body = body.replace(old, f'netgen_setup = "{tmp_path / "setup.tcl"}"')
        (kits / f.name).write_text(body)
    monkeypatch.setattr(magic, "KITS_DIR", kits)


def _garble_middle(text: str) -> str:
    i = text.index("# MRM (metal) resistors")
    return text[:i] + "irtad_no_such_command garbled\n" + text[i:]


def _truncate_in_a_loop(text: str) -> str:
    i = text.index("property \"-circuit1 $dev\" series enable")
    return text[:i]


@pytest.mark.parametrize("edit", [_garble_middle, _truncate_in_a_loop], ids=["garbled", "truncated"])
def test_kit_setup_unreadable_is_an_error(drawn, tmp_path, monkeypatch, edit):
    layout, text = drawn
    _kit_setup_copy(tmp_path, monkeypatch, edit)
    sch = tmp_path / "sch.spice"
    sch.write_text(text)
    with pytest.raises(SignoffError, match="set-up"):
        netgen_lvs.run_lvs(layout, CELL, sch, tmp_path / "rep", provenance="pytest", kit=KIT)
    assert not (tmp_path / "rep" / "lvs_summary.txt").exists()


PER_UNIT = Path("irtad") / "signoff" / "netgen_per_unit.tcl"


@pytest.mark.parametrize("how", ["garbled", "truncated", "removed"])
def test_project_setup_unreadable_is_an_error(drawn, tmp_path, how):
    """The copy's own LVS step, its per-unit set-up garbled, cut in the middle of its loop, or removed: exit 2."""
    layout, text = drawn
    copy = make_copy(tmp_path / "copy")
    f = copy / PER_UNIT
    body = f.read_text()
    if how == "garbled":
        f.write_text(body.replace("property \"-circuit$irtad_c $irtad_dev\" series disable",
                                  "property \"-circuit$irtad_c $irtad_dev\" series disable\n        irtad_garbled", 1))
    elif how == "truncated":
        f.write_text(body[:body.index("series disable")])
    else:
        f.unlink()
    assert f.exists() == (how != "removed") and (not f.exists() or f.read_text() != body)
    rc, out, _ = lvs(layout, text, tmp_path / "run", root=copy)
    assert rc == 2, out
    assert "LVS FAIL" not in out and "LVS PASS" not in out, out
    assert "set-up" in out, out


# ---------------------------------------------------------------- the planted fault
FAULT = "lvs_units_merged"


def test_planted_fault_merged_units_lets_the_case_pass_again(drawn, tmp_path):
    """lvs_units_merged: the project's set-up is read but changes nothing, so the kit's merging stands. The copy's
    LVS passes d1-d4 (the fault the case reported), so test_case_damage_fails catches it; d5 still fails."""
    layout, text = drawn
    copy = make_copy(tmp_path / "copy", FAULTS_DIR / f"{FAULT}.patch")
    damages = case_damages()
    for name, (changes, _) in sorted(damages.items()):
        damaged = text
        for dev, old, new in changes:
            damaged = set_value(damaged, dev, "l", new, old=old)
        rc, out, terms = lvs(layout, damaged, tmp_path / name, root=copy)
        if name == "d5":
            must_fail(rc, out, terms)
        else:
            must_pass(rc, out)

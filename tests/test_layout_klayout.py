"""Layout writer irtad.layout.klayout (SG13G2): pure functions and the script text (fast), run_layout against a
stand-in for KLayout, and one real KLayout run of a tiny cell (a few seconds)."""

from __future__ import annotations

import os
import re
import struct
import tomllib
from pathlib import Path

import pytest

from irtad.layout import klayout as K
from irtad.layout.plan import flatten, spacing_conflicts

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_klayout"
KIT = tomllib.loads((ROOT / "irtad" / "kits" / "ihp-sg13g2.toml").read_text())
TINY = (CASES / "tiny.spice").read_text()
INTEG = (CASES / "integrator_sg13g2.spice").read_text()


def integ_hints() -> dict:
    from irtad.cells.integrator.layout import CENTROID, PAIRS
    return {"pairs": PAIRS, "common_centroid": CENTROID}


# ------------------------------------------------------------------ netlist and cells

def test_flatten_reads_metre_sizes():
    pins, devs = flatten(TINY, "tiny", KIT, length_unit="m")
    assert pins == ["a", "b", "out", "vdd", "vss"]
    m1 = next(d for d in devs if d.name == "xm1")
    assert (m1.params["w"], m1.params["l"], m1.params["m"]) == (1.0, 0.5, 2)
    c1 = next(d for d in devs if d.name == "xc1")
    assert c1.nets == {"plus": "out", "minus": "b"}


def test_off_grid_and_unsupported_sizes_refused():
    with pytest.raises(ValueError, match="grid"):
        K.plan(TINY.replace("w=1u l=0.5u ng=1 m=2\nxm2", "w=1.002u l=0.5u ng=1 m=2\nxm2"), "tiny", KIT)
    with pytest.raises(ValueError, match="ng=2"):
        K.plan(TINY.replace("l=0.35u ng=1", "l=0.35u ng=2"), "tiny", KIT)
    odd = TINY.replace("xm2 vdd b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2",
                       "xm2 out b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=3")
    odd = odd.replace("xm1 out a vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2",
                      "xm1 out a vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=3")
    with pytest.raises(ValueError, match="even m"):
        K.plan(odd, "tiny", KIT, {"common_centroid": [["xm1", "xm2"]]})
    # FET width: 0.3 um (one contact across the Activ) is drawn, 0.295 um refused
    K.plan(TINY.replace("w=2u l=0.35u", "w=0.3u l=0.35u"), "tiny", KIT)
    with pytest.raises(ValueError, match="< 0.3 um"):
        K.plan(TINY.replace("w=2u l=0.35u", "w=0.295u l=0.35u"), "tiny", KIT)


def test_resistor_chains_keep_segments():
    _, devs = flatten(INTEG, "integrator", KIT, length_unit="m")
    chains = {d.name: d for d in K.res_chains(devs, ["inp", "inn", "sump", "sumn", "outp", "outn"])
              if d.kind == "hres"}
    ch = chains["xamp_xrca0"]
    assert len(ch.segments) == 10 and ch.params["nseg"] == 10
    assert ch.nets["1"] == "xamp_o1a" and ch.nets["2"] == "xamp_cm1"
    assert ch.inner == [f"xamp_rca_{i}" for i in range(1, 10)]
    assert len(chains["xrip"].segments) == 1
    # the two chains meeting at xamp_cm1 stay two chains (the node has three terminals... and a PMOS gate)
    assert chains["xamp_xrcb0"].nets["2"] == "xamp_cm1"


def test_cap_columns():
    assert K.cap_columns(5) == [3, 2]
    assert K.cap_columns(5, 5) == [5]
    assert K.cap_columns(4, 1) == [1, 1, 1, 1]


# ------------------------------------------------------------------ the script

def _insts(text: str) -> list[str]:
    return re.findall(r"^inst\('(\w+)'", text, re.M)


def test_script_is_deterministic_and_draws_every_unit(tmp_path):
    a = K.layout_py(INTEG, "integrator", KIT, str(tmp_path), integ_hints())
    b = K.layout_py(INTEG, "integrator", KIT, str(tmp_path / "x"), integ_hints())
    assert a == b
    _, devs = flatten(INTEG, "integrator", KIT, length_unit="m")
    want = {"nmos": 0, "pmos": 0, "rhigh": 0, "cmim": 0}
    for d in devs:
        want[{"nmos": "nmos", "pmos": "pmos", "hres": "rhigh", "mimcap": "cmim"}[d.kind]] += int(d.params["m"])
    got = {k: _insts(a).count(k) for k in want}
    assert got == want
    assert want == {"nmos": 55, "pmos": 25, "rhigh": 44, "cmim": 12}
    # each drawn PCell has the netlist's sizes
    sizes = set(re.findall(r"^inst\('nmos', \{'l': '([\d.]+)u', 'ng': '1', 'w': '([\d.]+)u'\}", a, re.M))
    assert sizes == {("2", "2"), ("1", "5"), ("1", "2"), ("0.5", "4")}
    assert "ptap1" not in a and "ntap1" not in a


def test_ports_in_pin_order():
    text = K.layout_py(INTEG, "integrator", KIT, "out", integ_hints())
    ports = re.findall(r"^pin\('(\w+)', .*# pin (\d+)$", text, re.M)
    assert [p for p, _ in ports] == ["inp", "inn", "sump", "sumn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]
    assert [int(i) for _, i in ports] == list(range(1, 11))


def test_common_centroid_and_pairs_symmetric():
    lay = K.plan(INTEG, "integrator", KIT, integ_hints())
    cc = sorted((c for c in lay.cells if c.cc is not None), key=lambda c: c.X)
    assert [c.name for c in cc] == ["xamp_xm1_h0", "xamp_xm2_h0", "xamp_xm2_h1", "xamp_xm1_h1"]

    def centre(c):
        r = c.grect(c.ext)
        return (r[0] + r[2]) / 2
    assert centre(cc[0]) + centre(cc[3]) == pytest.approx(0, abs=10)
    assert centre(cc[1]) + centre(cc[2]) == pytest.approx(0, abs=10)
    by = {c.name: c for c in lay.cells}
    for a, b in (("xamp_xm5", "xamp_xm6"), ("xrip", "xrin"), ("xamp_xm3b", "xamp_xm4b")):
        assert by[a].Y == by[b].Y and by[a].X == -by[b].X and by[b].mirror and not by[a].mirror


def _routing_conflicts(lay) -> list:
    """Shapes of different nets on one routing layer closer than the layer's minimum space (M1 0.18, Mn 0.21,
    TopMetal1 1.64 um), or overlapping: the plan's own rectangles and via pads (the PCells' shapes not modelled)."""
    space = {"metal1": 180, "metal2": 210, "metal3": 210, "metal4": 210, "metal5": 210, "topmetal1": 1640}
    shapes = [(l, r, n) for l, r, n in lay.rects if l in space]
    for kind, x, y, net in lay.vias:
        for layer, hx, hy in K.VIA_STACK[kind]:
            if layer in space:
                shapes.append((layer, (x - hx, y - hy, x + hx, y + hy), net))
    return spacing_conflicts(shapes, space)


def test_integrator_routing_keeps_nets_apart():
    lay = K.plan(INTEG, "integrator", KIT, integ_hints())
    assert _routing_conflicts(lay) == []
    # the check sees a planted short: a Metal3 stripe of another net across the first track
    x1, x2, y, w = lay.channels[1].lines[0][0][1], lay.channels[1].lines[0][0][2], lay.channels[1].line_y[0], 300
    lay.rects.append(("metal3", (x1, y + w // 2 + 100, x2, y + w // 2 + 400), "planted"))
    assert _routing_conflicts(lay)


def test_cap_column_default_is_the_smallest_box():
    areas = {}
    for k in range(1, 6):
        b = K.plan(INTEG, "integrator", KIT, {**integ_hints(), "cap_column": k}).bbox
        areas[k] = (b[2] - b[0]) * (b[3] - b[1])
    b = K.plan(INTEG, "integrator", KIT, integ_hints()).bbox
    assert (b[2] - b[0]) * (b[3] - b[1]) == min(areas.values())


def test_mim_column_gap_sets_the_mim_spacing():
    """The planted fault mim_spacing_cut shrinks MIM_COLUMN_GAP: neighbouring columns' MIMs stand the gap plus
    twice the TopMetal1 margin apart."""
    lay = K.plan(INTEG, "integrator", KIT, integ_hints())
    caps = sorted((c for c in lay.cells if c.dev.kind == "mimcap"), key=lambda c: c.X)
    for a, b in zip(caps, caps[1:]):
        wa = K.nm(a.dev.params["w"])
        assert b.X - (a.X + wa) == K.MIM_COLUMN_GAP + 2 * K.MIM_TM1 >= 600


# ------------------------------------------------------------------ bbox check

@pytest.mark.parametrize("edge", range(4))
@pytest.mark.parametrize("move,ok", [(0, True), (-0.001, False), (0.001, False)])
def test_check_bbox_exact_to_the_nanometre(edge, move, ok):
    planned = (-10.0, 0.0, 10.0, 20.0)
    drawn = list(planned)
    drawn[edge] = round(drawn[edge] + move, 3)
    if ok:
        K.check_bbox(tuple(drawn), planned)
    else:
        with pytest.raises(RuntimeError, match="differs from the planned"):
            K.check_bbox(tuple(drawn), planned)


# ------------------------------------------------------------------ run_layout with a stand-in for KLayout

def gds_record(rt: int, dt: int, body: bytes = b"") -> bytes:
    return struct.pack(">HBB", 4 + len(body), rt, dt) + body


def gds_real(x: float) -> bytes:
    if x == 0:
        return bytes(8)
    e = 64
    while x >= 1:
        x /= 16
        e += 1
    while x < 1 / 16:
        x *= 16
        e -= 1
    return bytes([e]) + int(x * (1 << 56)).to_bytes(7, "big")


def make_gds(cells: dict[str, list[tuple[int, int, int, int]]], dbu_m: float = 1e-9, sref: bool = False) -> bytes:
    """A small GDSII stream: one structure per cell holding its boxes as BOUNDARY elements."""
    out = gds_record(0x00, 0x02, struct.pack(">h", 600)) + gds_record(0x01, 0x02, bytes(24))
    out += gds_record(0x02, 0x06, b"LIB\0") + gds_record(0x03, 0x05, gds_real(dbu_m * 1e6) + gds_real(dbu_m))
    for name, boxes in cells.items():
        sname = name.encode() + (b"\0" if len(name) % 2 else b"")
        out += gds_record(0x05, 0x02, bytes(24)) + gds_record(0x06, 0x06, sname)
        for x1, y1, x2, y2 in boxes:
            xy = struct.pack(">10i", x1, y1, x2, y1, x2, y2, x1, y2, x1, y1)
            out += gds_record(0x08, 0x00) + gds_record(0x0D, 0x02, struct.pack(">h", 8))
            out += gds_record(0x0E, 0x02, struct.pack(">h", 0)) + gds_record(0x10, 0x03, xy) + gds_record(0x11, 0x00)
        if sref:
            out += gds_record(0x0A, 0x00) + gds_record(0x11, 0x00)
        out += gds_record(0x07, 0x00)
    return out + gds_record(0x04, 0x00)


BOX = (-5000, 0, 5000, 20000)
GOOD_LINES = [f"{K.BBOX_TAG} -5.000 0.000 5.000 20.000", f"{K.PLANNED_TAG} -5.000 0.000 5.000 20.000", K.SENTINEL]


def run_fake(tmp_path, monkeypatch, lines=None, rc=0, gds: bytes | None = None, script="# cell: demo\n",
             stale: bool = False):
    """run_layout on `script` with a stand-in `klayout` that prints `lines`, writes `gds` as demo.gds (none if
    gds is b'') and exits with rc."""
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    data = tmp_path / "fake.gds"
    data.write_bytes(make_gds({"demo": [BOX]}) if gds is None else gds)
    out = tmp_path / "out.txt"
    out.write_text("\n".join(GOOD_LINES if lines is None else lines) + "\n")
    tool = bindir / "klayout"
    copy = "" if gds == b"" else f"cp {data} demo.gds\n"
    tool.write_text(f"#!/bin/sh\n{copy}cat {out}\nexit {rc}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    sp = tmp_path / "demo_layout.py"
    sp.write_text(script)
    od = tmp_path / "layout"
    od.mkdir(exist_ok=True)
    if stale:
        (od / "demo.gds").write_bytes(make_gds({"demo": [BOX]}))
    return K.run_layout(str(sp), str(od))


def test_run_layout_stand_in_passes(tmp_path, monkeypatch):
    r = run_fake(tmp_path, monkeypatch)
    assert r["bbox_um"] == (-5.0, 0.0, 5.0, 20.0) == r["planned_bbox_um"]


def test_run_layout_nonzero_exit_raises(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError, match="exited 1"):
        run_fake(tmp_path, monkeypatch, rc=1)


@pytest.mark.parametrize("lines", [GOOD_LINES[:2], GOOD_LINES + ["more output"], [K.SENTINEL] + GOOD_LINES[:2]])
def test_run_layout_sentinel_must_end_the_output(tmp_path, monkeypatch, lines):
    with pytest.raises(RuntimeError, match="did not finish"):
        run_fake(tmp_path, monkeypatch, lines=lines)


@pytest.mark.parametrize("script", ["no cell line\n", "# cell: a\n# cell: b\n", "# cell: 9x\n"])
def test_run_layout_needs_one_cell_line(tmp_path, monkeypatch, script):
    with pytest.raises(RuntimeError, match="cell: NAME"):
        run_fake(tmp_path, monkeypatch, script=script)


@pytest.mark.parametrize("gds,msg", [
    (b"", "wrote no"),
    (b"garbage that is not a GDSII stream", "not a GDSII stream|garbled"),
    (b"\x00\x06\x01\x02\x02\x58" + bytes(8), "not a GDSII stream"),
    (make_gds({"demo": [BOX]})[:-10], "truncated|garbled"),
    (make_gds({"demo": [BOX]}, dbu_m=1e-8), "database unit"),
    (make_gds({"demo": [BOX], "other": [BOX]}), "structures"),
    (make_gds({"other": [BOX]}), "structures"),
    (make_gds({"demo": [BOX]}, sref=True), "cell reference"),
    (make_gds({"demo": []}), "no shapes"),
])
def test_run_layout_missing_or_garbled_gds_raises(tmp_path, monkeypatch, gds, msg):
    with pytest.raises(RuntimeError, match=msg):
        run_fake(tmp_path, monkeypatch, gds=gds)


def test_run_layout_stale_gds_removed(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError, match="wrote no"):
        run_fake(tmp_path, monkeypatch, gds=b"", stale=True)


@pytest.mark.parametrize("edge", range(4))
@pytest.mark.parametrize("move,ok", [(0, True), (1, False), (-1, False)])
def test_run_layout_gds_box_against_the_plan(tmp_path, monkeypatch, edge, move, ok):
    box = list(BOX)
    box[edge] += move
    lines = [f"{K.BBOX_TAG} " + " ".join(f"{v / 1000:.3f}" for v in box), GOOD_LINES[1], K.SENTINEL]
    if ok:
        run_fake(tmp_path, monkeypatch, lines=lines, gds=make_gds({"demo": [tuple(box)]}))
    else:
        with pytest.raises(RuntimeError, match="differs from the planned"):
            run_fake(tmp_path, monkeypatch, lines=lines, gds=make_gds({"demo": [tuple(box)]}))


def test_run_layout_printed_box_must_match_the_gds(tmp_path, monkeypatch):
    lines = [f"{K.BBOX_TAG} -5.000 0.000 5.001 20.000", GOOD_LINES[1], K.SENTINEL]
    with pytest.raises(RuntimeError, match="read-back"):
        run_fake(tmp_path, monkeypatch, lines=lines)


@pytest.mark.parametrize("lines", [
    GOOD_LINES[1:],
    GOOD_LINES[:1] + GOOD_LINES,
    [f"{K.BBOX_TAG} -5.000 0.000 5.000", GOOD_LINES[1], K.SENTINEL],
    [f"{K.BBOX_TAG} -5.000 0.000 five 20.000", GOOD_LINES[1], K.SENTINEL],
    [GOOD_LINES[0], f"{K.PLANNED_TAG} 5.000 0.000 -5.000 20.000", K.SENTINEL],
])
def test_run_layout_bbox_lines_missing_or_garbled_raise(tmp_path, monkeypatch, lines):
    with pytest.raises(RuntimeError, match="lines, expected 1|garbled"):
        run_fake(tmp_path, monkeypatch, lines=lines)


# ------------------------------------------------------------------ one real KLayout run

def test_tiny_cell_through_klayout(tmp_path):
    """The tiny cell drawn by KLayout with the kit's PCells: the GDS is flat, one cell, its box the plan's."""
    sp = tmp_path / "tiny_layout.py"
    sp.write_text(K.layout_py(TINY, "tiny", KIT, str(tmp_path / "layout")))
    r = K.run_layout(str(sp), str(tmp_path / "layout"))
    assert r["bbox_um"] == r["planned_bbox_um"]
    assert (tmp_path / "layout" / "tiny.gds").stat().st_size > 1000
    assert K.gds_bbox(r["gds"], "tiny") == r["bbox_um"]
    # the declared pin order, read back the way the LVS pin-order check reads it
    from irtad.layout.plan import flatten
    from irtad.signoff.klayout_run import declared_pins

    pins, _ = flatten(TINY, "tiny", KIT, length_unit=KIT["kit"]["netlist_length_unit"])
    assert declared_pins(Path(r["gds"]), "tiny") == pins


def test_gds_reader_reads_past_klayouts_meta_info_structure_only(tmp_path):
    """A second structure other than KLayout's meta-info one, or two of those, is refused."""
    import struct

    def rec(rt, dt, body=b""):
        return struct.pack(">HBB", 4 + len(body), rt, dt) + body

    def name(n):
        b = n.encode()
        return b + b"\0" * (len(b) % 2)

    real = lambda v: bytes([0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0]) if v == 1e-3 else bytes(
        [0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54])
    box = rec(0x08, 0) + rec(0x0D, 2, b"\0\1") + rec(0x0E, 2, b"\0\0") + rec(
        0x10, 3, struct.pack(">10i", 0, 0, 2000, 0, 2000, 1000, 0, 1000, 0, 0)) + rec(0x11, 0)
    sref = rec(0x0A, 0) + rec(0x12, 6, name("x")) + rec(0x10, 3, struct.pack(">2i", 0, 0)) + rec(0x11, 0)

    def lib(structs):
        out = rec(0x00, 2, b"\x02\x58") + rec(0x01, 2, b"\0" * 24) + rec(0x02, 6, name("LIB")) + rec(
            0x03, 5, real(1e-3) + real(1e-9))
        for n, body in structs:
            out += rec(0x05, 2, b"\0" * 24) + rec(0x06, 6, name(n)) + body + rec(0x07, 0)
        return out + rec(0x04, 0)

    ctx = "$$$CONTEXT_INFO$$$"
    cases = {"plain": ([("top", box)], True), "with_meta": ([("top", box), (ctx, sref)], True),
             "meta_first": ([(ctx, sref), ("top", box)], True),
             "two_meta": ([("top", box), (ctx, sref), (ctx, sref)], False),
             "other_cell": ([("top", box), ("x", box)], False), "sref_in_top": ([("top", box + sref)], False)}
    for case, (structs, ok) in cases.items():
        f = tmp_path / f"{case}.gds"
        f.write_bytes(lib(structs))
        if ok:
            assert K.gds_bbox(str(f), "top") == (0.0, 0.0, 2.0, 1.0), case
        else:
            with pytest.raises(RuntimeError):
                K.gds_bbox(str(f), "top")


def test_internal_nets_named_without_pins():
    """Internal nets with a track carry a text of their name (no pin shape); chain inner nodes and pins none."""
    text = K.layout_py(INTEG, "integrator", KIT, "out", integ_hints())
    named = re.findall(r"^label\('(\w+)', 'metal3_text', ", text, re.M)
    assert named == sorted(named) and "xamp_scm" in named and "xamp_tail" in named
    assert not any(n.startswith("xamp_rca_") for n in named)
    assert not set(named) & {"inp", "inn", "sump", "sumn", "outp", "outn", "vcm", "ibias", "vdd", "vss"}
    assert len(re.findall(r"^pin\(", text, re.M)) == 10


def test_substrate_nets_must_agree():
    with pytest.raises(ValueError, match="substrate"):
        K.plan(TINY.replace("xr3 b out vss rhigh", "xr3 b out a rhigh"), "tiny", KIT)

"""Layout generator irtad.layout.magic: pure functions (fast), plus one Magic+netgen run
of the demo cell (marker signoff_tools)."""

import os
import re
import tomllib
from pathlib import Path

import pytest

from irtad.layout import magic as M

ROOT = Path(__file__).resolve().parents[1]
KIT = tomllib.loads((ROOT / "irtad" / "kits" / "sky130A.toml").read_text())
DEMO = (ROOT / "tests" / "cases" / "layout_demo.spice").read_text()
DEMO_PINS = ["inp", "inn", "outp", "outn", "vbn", "vbp", "vdd", "vss"]


def dev(name, kind, nets, **params):
    model = KIT["devices"][kind]["model"]
    return M.Device(name, kind, model, nets, params, 0)


# ------------------------------------------------------------------ parsing

def test_parse_value():
    assert M.parse_value("2") == 2.0
    assert M.parse_value("0.5") == 0.5
    assert M.parse_value("1e3") == 1000.0
    assert M.parse_value("10k") == 1.0e4
    assert M.parse_value("2meg") == 2.0e6
    assert M.parse_value("'3'") == 3.0
    with pytest.raises(ValueError):
        M.parse_value("abc")


def test_parse_subckts_continuation_and_comments():
    text = """* comment
.subckt A p q
XM1 p q p vss
+ sky130_fd_pr__nfet_01v8 w=1 l=0.5 ; trailing comment
.ends
"""
    subs = M.parse_subckts(text)
    assert subs["a"].pins == ["p", "q"]
    assert subs["a"].lines == ["xm1 p q p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5"]


def test_parse_subckts_unterminated():
    with pytest.raises(ValueError):
        M.parse_subckts(".subckt a p\nXR1 p q vss sky130_fd_pr__res_xhigh_po_0p35 l=5\n")


def test_flatten_prefixes_inner_nets_and_names():
    text = """.subckt inner a b vss
XR1 a mid vss sky130_fd_pr__res_xhigh_po_0p35 l=5
XR2 mid b vss sky130_fd_pr__res_xhigh_po_0p35 l=5
.ends
.subckt top x y vss
XU1 x y vss inner
XC1 x y sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
.ends
"""
    pins, devs = M.flatten(text, "top", KIT)
    assert pins == ["x", "y", "vss"]
    names = [d.name for d in devs]
    assert names == ["xu1_xr1", "xu1_xr2", "xc1"]
    assert devs[0].nets == {"r0": "x", "r1": "xu1_mid", "sub": "vss"}
    assert devs[1].nets == {"r0": "xu1_mid", "r1": "y", "sub": "vss"}
    assert devs[2].kind == "mimcap" and devs[2].nets == {"c0": "x", "c1": "y"}


def test_flatten_rejects_unit_suffix_and_unknown_model():
    bad = ".subckt t a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 w=2u l=0.5\n.ends\n"
    with pytest.raises(ValueError, match="suffix"):
        M.flatten(bad, "t", KIT)
    unk = ".subckt t a b\nXM1 a b a b nokit_nfet w=2 l=0.5\n.ends\n"
    with pytest.raises(ValueError, match="unknown"):
        M.flatten(unk, "t", KIT)


def test_flatten_missing_cell():
    with pytest.raises(ValueError):
        M.flatten(DEMO, "nocell", KIT)


# ------------------------------------------------------------------ device cells

def test_fet_cell_width_per_finger_and_pins():
    d = dev("xm1", "nmos", {"d": "dn", "g": "gn", "s": "sn", "b": "vss"}, w=4.0, l=0.5, nf=2, m=2)
    c = M.fet_cell(d)
    p = dict(c.gparams)
    # schematic w is the total width of one m unit: 4 um over 2 fingers -> 2 um per finger,
    # and nf*m = 4 fingers drawn in one device
    assert p["w"] == "2" and p["nf"] == "4" and p["m"] == "1"
    strips = [q for q in c.pins if q.net in ("dn", "sn")]
    assert len(strips) == 5
    xs = [q.x for q in strips]
    assert all(b - a == M.g(0.5 + 0.29) for a, b in zip(xs, xs[1:]))   # finger pitch l + 0.29
    assert [q.net for q in strips] == ["dn", "sn", "dn", "sn", "dn"]
    gx = c.fixed[2]
    gate = [q for q in c.pins if q.net == "gn"]
    body = [q for q in c.pins if q.net == "vss"]
    assert gate[0].x == gx and body[0].x == -gx     # gate on the right ring column, body left
    assert all(q.side == "up" for q in c.pins)


def test_pfet_pins_leave_downwards():
    d = dev("xp", "pmos", {"d": "o", "g": "g", "s": "vdd", "b": "vdd"}, w=2.0, l=0.5, nf=1, m=1)
    c = M.fet_cell(d)
    assert all(q.side == "down" for q in c.pins)
    assert dict(c.gparams)["botc"] == "1" and dict(c.gparams)["topc"] == "0"
    assert c.well == "nwell"


def test_fet_short_gate_with_fingers_rejected():
    d = dev("xm", "nmos", {"d": "a", "g": "b", "s": "c", "b": "vss"}, w=2.0, l=0.15, nf=2)
    with pytest.raises(ValueError):
        M.fet_cell(d)


def test_res_segments_and_chain_pins():
    d = dev("xr", "hres", {"r0": "a", "r1": "b", "sub": "vss"}, l=60.0)
    c = M.res_cell(d, 25.0)
    assert dict(c.gparams) == {"l": "20", "nx": "3", "m": "1", "guard": "1"}
    r0 = [q for q in c.pins if q.net == "a"][0]
    r1 = [q for q in c.pins if q.net == "b"][0]
    assert r0.side == "down" and r1.side == "up"      # 3 segments: ends on opposite sides
    jumpers = [s for s in c.shapes if s[0] == "metal1"]
    assert len(jumpers) == 2


def test_cap_columns():
    assert M.cap_columns(1) == [1]
    assert M.cap_columns(4) == [2, 2]
    assert M.cap_columns(5) == [3, 2]
    assert M.cap_columns(5, 2) == [2, 2, 1]
    assert sum(M.cap_columns(7)) == 7


def test_cap_cells_pins_on_met4_risers():
    d = dev("xc", "mimcap", {"c0": "top", "c1": "bot"}, w=10.0, l=10.0, m=5)
    cells = M.cap_cells(d)
    assert [1 + len(c.insts) for c in cells] == [3, 2]
    for c in cells:
        nets = [r[0] for r in c.risers]
        assert nets == ["top", "bot"]
        (_, a1, a2, _), (_, b1, b2, _) = c.risers
        assert b1 - a2 >= M.g(0.3)                      # met4 spacing between the risers
    with pytest.raises(ValueError):
        M.cap_cells(dev("xc2", "mimcap", {"c0": "a", "c1": "b"}, w=40.0, l=10.0))


# ------------------------------------------------------------------ pairs and chains

def test_pair_names_rule():
    assert M._pair_names("xm1", "xm2") == 1
    assert M._pair_names("xm2", "xm1") == -1
    assert M._pair_names("xm3", "xm4") == 1
    assert M._pair_names("xm4", "xm5") == 0
    assert M._pair_names("xrip", "xrin") == 1
    assert M._pair_names("xm7b", "xm8b") == 1
    assert M._pair_names("xm12", "xm22") == 0
    assert M._pair_names("xm1", "xm1") == 0


def test_find_pairs_needs_equal_sizes():
    a = dev("xm1", "nmos", {"d": "a", "g": "b", "s": "c", "b": "vss"}, w=2.0, l=0.5, nf=2)
    b = dev("xm2", "nmos", {"d": "a", "g": "b", "s": "c", "b": "vss"}, w=2.0, l=0.5, nf=2)
    c = dev("xm3", "nmos", {"d": "a", "g": "b", "s": "c", "b": "vss"}, w=2.0, l=0.5, nf=2)
    d = dev("xm4", "nmos", {"d": "a", "g": "b", "s": "c", "b": "vss"}, w=3.0, l=0.5, nf=2)
    pairs = [(x.name, y.name) for x, y in M.find_pairs([a, b, c, d])]
    assert pairs == [("xm1", "xm2")]
    hinted = [(x.name, y.name) for x, y in M.find_pairs([a, b, c, d], [["xm3", "xm1"]])]
    assert hinted[0] == ("xm3", "xm1")


def test_merge_series_res_chain():
    r = [dev(f"xr{i}", "hres", {"r0": f"n{i}", "r1": f"n{i + 1}", "sub": "vss"}, l=10.0, m=1)
         for i in range(4)]
    out = M.merge_series_res(r, ["n0", "n4", "vss"])
    assert len(out) == 1
    assert out[0].params["l"] == pytest.approx(40.0) and out[0].params["nseg"] == 4
    assert {out[0].nets["r0"], out[0].nets["r1"]} == {"n0", "n4"}
    # a tapped node (pin) stops the merge
    out2 = M.merge_series_res(r, ["n0", "n2", "n4", "vss"])
    assert len(out2) == 2


# ------------------------------------------------------------------ common centroid

def _finger_xs(c):
    """Global x of each gate finger of a FET cell (midway between neighbouring d/s strips)."""
    strips = sorted(c.gx(q.x) for q in c.pins if q.net in (c.dev.nets["d"], c.dev.nets["s"])
                    and q.x not in (c.fixed[0], c.fixed[2]))
    return [(a + b) / 2 for a, b in zip(strips, strips[1:])]


def _row_of(lay, name):
    return next(rc for _, _, rc in lay.rows if any(c.name == name for c in rc))


def test_centroid_halves_split_m_else_nf():
    a = dev("xm1", "nmos", {"d": "a", "g": "b", "s": "c", "b": "vss"}, w=5.0, l=1.0, nf=1, m=6)
    h0, h1 = M.centroid_halves(a)
    assert (h0.name, h1.name) == ("xm1_h0", "xm1_h1")
    assert h0.params["m"] == 3 and h0.params["w"] == 5.0 and h0.nets == a.nets and h1.params == h0.params
    b = dev("xm2", "nmos", {"d": "a", "g": "b", "s": "c", "b": "vss"}, w=4.0, l=0.5, nf=4, m=1)
    h0, _ = M.centroid_halves(b)
    assert h0.params["nf"] == 2 and h0.params["w"] == 2.0 and h0.params["m"] == 1   # same width per finger
    odd = dev("xm3", "nmos", {"d": "a", "g": "b", "s": "c", "b": "vss"}, w=5.0, l=1.0, nf=1, m=5)
    with pytest.raises(ValueError, match="even"):
        M.centroid_halves(odd)


def test_common_centroid_abba_order_and_equal_centroids():
    lay = M.plan(DEMO, "layout_demo", KIT, {"common_centroid": [["xm1", "xm2"]]})
    byname = {c.name: c for c in lay.cells}
    assert "xm1" not in byname and "xm2" not in byname
    row = [c.name for c in _row_of(lay, "xm1_h0")]
    i = row.index("xm1_h0")
    assert row[i:i + 4] == ["xm1_h0", "xm2_h0", "xm2_h1", "xm1_h1"]           # A B B A, adjacent
    a = _finger_xs(byname["xm1_h0"]) + _finger_xs(byname["xm1_h1"])
    b = _finger_xs(byname["xm2_h0"]) + _finger_xs(byname["xm2_h1"])
    assert len(a) == len(b) == 2                                               # nf=2 -> 1 finger per half
    assert sum(a) / len(a) == sum(b) / len(b) == 0                             # common centroid on the axis
    assert byname["xm1_h1"].mirror and byname["xm2_h1"].mirror
    assert not byname["xm1_h0"].mirror and not byname["xm2_h0"].mirror
    assert byname["xm1_h0"].X == -byname["xm1_h1"].X and byname["xm2_h0"].X == -byname["xm2_h1"].X
    # the remaining pairs stay mirror-symmetric about x = 0
    for p, q in [("xmlp", "xmln"), ("xr1", "xr2")]:
        assert byname[p].X == -byname[q].X and byname[q].mirror
    assert M.wire_conflicts(lay) == []
    # cells of one row do not overlap
    for _, _, rc in lay.rows:
        spans = sorted(c.grect(c.ext)[::2] for c in rc)
        assert all(s1[1] <= s2[0] for s1, s2 in zip(spans, spans[1:]))


def test_common_centroid_integrator_input_pair():
    """The integrator's input pair (6 fingers of w=5 l=1 each) as drawn from its own layout hints."""
    from irtad.cells.integrator import layout as IL

    text = """.subckt cc a b o1 o2 t g1 g2 bias vss
XMB0 bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=4
XM0 t bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=12
XM1 o1 g1 t vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=6
XM2 o2 g2 t vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=6
XM7B o1 bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=9
XM8B o2 bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=9
XR1 a o1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 m=1
.ends
"""
    assert ["xamp_xm1", "xamp_xm2"] in IL.CENTROID
    lay = M.plan(text, "cc", KIT, {"common_centroid": [["xm1", "xm2"]], "pairs": [["xm7b", "xm8b"]]})
    byname = {c.name: c for c in lay.cells}
    row = [c.name for c in _row_of(lay, "xm1_h0")]
    i = row.index("xm1_h0")
    assert row[i:i + 4] == ["xm1_h0", "xm2_h0", "xm2_h1", "xm1_h1"]
    a = _finger_xs(byname["xm1_h0"]) + _finger_xs(byname["xm1_h1"])
    b = _finger_xs(byname["xm2_h0"]) + _finger_xs(byname["xm2_h1"])
    assert len(a) == len(b) == 6
    assert sum(a) / 6 == pytest.approx(sum(b) / 6, abs=1e-9) and sum(a) == 0
    # singles of unequal widths beside the block: the pair further out stays symmetric (gap on one side)
    assert byname["xm7b"].X == -byname["xm8b"].X and byname["xm8b"].mirror
    assert M.wire_conflicts(lay) == []


def test_common_centroid_groups_nest_in_one_row():
    text = """.subckt nest o1 o2 o3 o4 g1 g2 t vss
XM1 o1 g1 t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=2
XM2 o2 g2 t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=2
XM5 o3 g1 t vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4
XM6 o4 g2 t vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4
XM0 t g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=1
.ends
"""
    lay = M.plan(text, "nest", KIT, {"common_centroid": [["xm1", "xm2"], ["xm5", "xm6"]]})
    row = [c.name for c in lay.rows[0][2]]
    cc = [n for n in row if "_h" in n]
    assert cc == ["xm5_h0", "xm6_h0", "xm1_h0", "xm2_h0", "xm2_h1", "xm1_h1", "xm6_h1", "xm5_h1"]
    byname = {c.name: c for c in lay.cells}
    for d in ("xm1", "xm2", "xm5", "xm6"):
        xs = _finger_xs(byname[d + "_h0"]) + _finger_xs(byname[d + "_h1"])
        assert sum(xs) == 0, d


def test_common_centroid_hint_errors():
    with pytest.raises(ValueError, match="no device"):
        M.plan(DEMO, "layout_demo", KIT, {"common_centroid": [["xm1", "xm9"]]})
    with pytest.raises(ValueError, match="differ"):
        M.plan(DEMO, "layout_demo", KIT, {"common_centroid": [["xm1", "xm3"]]})
    with pytest.raises(ValueError, match="not a FET"):
        M.plan(DEMO, "layout_demo", KIT, {"common_centroid": [["xr1", "xr2"]]})
    with pytest.raises(ValueError, match="two groups"):
        M.plan(DEMO, "layout_demo", KIT, {"common_centroid": [["xm1", "xm2"], ["xm2", "xm1"]]})


def test_without_centroid_hint_the_plan_is_unchanged():
    """Rows without a common-centroid group are arranged exactly as before (singles in the middle)."""
    lay = M.plan(DEMO, "layout_demo", KIT)
    row = [c.name for c in _row_of(lay, "xm3")]
    assert row == ["xm1", "xm3", "xm2"]
    assert all(c.cc is None for c in lay.cells)


# ------------------------------------------------------------------ whole plan and Tcl text

def test_demo_plan_symmetric_pairs():
    lay = M.plan(DEMO, "layout_demo", KIT)
    byname = {c.name: c for c in lay.cells}
    # diff pair, loads and resistors mirror-symmetric about x = 0
    for a, b in [("xm1", "xm2"), ("xmlp", "xmln"), ("xr1", "xr2")]:
        assert byname[a].X == -byname[b].X and byname[a].Y == byname[b].Y
        assert byname[b].mirror and not byname[a].mirror
    assert byname["xm3"].X == 0


def test_demo_routing_has_no_spacing_conflicts():
    lay = M.plan(DEMO, "layout_demo", KIT)
    assert M.wire_conflicts(lay) == []


def test_wire_conflicts_sees_a_planted_short():
    lay = M.plan(DEMO, "layout_demo", KIT)
    stubs = [r for r in lay.rects if r[0] == "metal2"]
    layer, rect, net = stubs[0]
    other = next(r for r in stubs if r[2] != net)
    lay.rects.append(("metal2", (other[1][0] - 10, rect[1], other[1][2] + 10, rect[1] + 40), net))
    assert M.wire_conflicts(lay)


def test_layout_tcl_ports_in_pin_order_and_deterministic(tmp_path):
    tcl = M.layout_tcl(DEMO, "layout_demo", KIT, str(tmp_path))
    assert tcl == M.layout_tcl(DEMO, "layout_demo", KIT, str(tmp_path))
    labels = re.findall(r"^label (\S+) c metal3\nport make (\d+)$", tcl, re.M)
    assert [n for n, _ in labels] == DEMO_PINS
    assert [int(i) for _, i in labels] == list(range(1, 9))
    gen = re.findall(r"^magic::gencell sky130::(\S+) (\S+) ", tcl, re.M)
    assert sorted(n for _, n in gen) == sorted(["xm1", "xm2", "xm3", "xmlp", "xmln", "xc1", "xr1", "xr2"])
    lines = tcl.strip().splitlines()
    assert lines[-1] == "quit -noprompt"
    assert 'puts "IRTAD_LAYOUT_DONE"' in lines[-2]
    assert "gds write layout_demo.gds" in tcl
    assert "IRTAD_LAYOUT_BBOX" in tcl


def test_internal_nets_labelled_without_port():
    tcl = M.layout_tcl(DEMO, "layout_demo", KIT, ".")
    ports = re.findall(r"^label (\S+) c metal3\nport make \d+$", tcl, re.M)
    assert ports == DEMO_PINS
    body = tcl.split("# ---- labels of internal nets")[1]
    plain = re.findall(r"^label (\S+) c (\S+)$", body, re.M)
    assert plain == [("sum", "metal3"), ("tail", "metal3")]
    assert "port make" not in body


def test_merged_chain_inner_nodes_keep_schematic_names():
    text = """.subckt rc a b vss
XR0 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 m=1
XR1 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 m=1
XR2 n2 b vss sky130_fd_pr__res_xhigh_po_0p35 l=10 m=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
.ends
"""
    lay = M.plan(text, "rc", KIT)
    inner = [lb for lb in lay.labels if lb[1] == 0]
    assert sorted(lb[0] for lb in inner) == ["n1", "n2"]
    assert all(lb[3] == "metal1" for lb in inner)      # on the series jumpers
    # with segments split further, only jumpers at schematic nodes are named
    lay2 = M.plan(text, "rc", KIT, {"res_max_seg": 6})
    jumpers = [r[2] for r in lay2.rects if r[0] == "metal1"]     # 3 x 2 segments: 5 jumpers
    assert len(jumpers) == 5
    assert sorted(n for n in jumpers if ":" not in n) == ["n1", "n2"]
    assert sorted(lb[0] for lb in lay2.labels if lb[1] == 0) == ["n1", "n2"]


def test_run_layout_raises_without_sentinel(tmp_path):
    tcl = tmp_path / "broken.tcl"
    tcl.write_text("# cell: broken\nthis_is_not_a_command\nquit -noprompt\n")
    with pytest.raises(RuntimeError, match="did not finish"):
        M.run_layout(str(tcl), str(tmp_path / "out"))


# ------------------------------------------------------------------ run_layout with a stand-in for Magic
#
# A `magic` script first on PATH that prints the given lines, copies the given files into the folder it
# runs in and exits with the given code: the demo cell's numbers (Magic's box -5.93 0 5.97 57.325), the
# rest written for these tests.

GOOD_BBOX = (-5.93, 0.0, 5.97, 57.325)
SUB = "sky130_fd_pr__nfet_01v8_TEST01"
MAG_HEAD = "magic\ntech sky130A\nmagscale 1 2\n"


def fake_files():
    return {"demo.mag": MAG_HEAD + f"use {SUB}  xm1\n<< end >>\n", f"{SUB}.mag": MAG_HEAD + "<< end >>\n",
            "demo.gds": b"\x00\x06\x00\x02\x02\x58"}


def bbox_lines(magic=GOOD_BBOX, planned=GOOD_BBOX):
    return [f"{M.BBOX_TAG} " + " ".join(M.fmt_num(v) for v in magic),
            f"{M.PLANNED_TAG} " + " ".join(f"{v:.3f}" for v in planned)]


def run_fake(tmp_path, monkeypatch, lines=None, rc=0, files=None, script="# cell: demo\n", before=None):
    """run_layout on `script` with the stand-in Magic; before: files already in the output folder."""
    stage = tmp_path / "stage"
    stage.mkdir()
    for name, data in (fake_files() if files is None else files).items():
        (stage / name).write_bytes(data if isinstance(data, bytes) else data.encode())
    out_lines = bbox_lines() + [M.SENTINEL] if lines is None else lines
    (tmp_path / "stdout.txt").write_text("".join(ln + "\n" for ln in out_lines))
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "magic"
    exe.write_text(f"#!/bin/sh\ncat '{tmp_path / 'stdout.txt'}'\ncp -R '{stage}/.' .\nexit {rc}\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    out = tmp_path / "out"
    out.mkdir()
    for name, text in (before or {}).items():
        (out / name).write_text(text)
    tcl = tmp_path / "demo.tcl"
    tcl.write_text(script)
    return M.run_layout(str(tcl), str(out))


def test_run_layout_stand_in_passes(tmp_path, monkeypatch):
    """The twin of the failing cases below: every line and file as Magic writes them."""
    r = run_fake(tmp_path, monkeypatch)
    assert r["bbox_um"] == GOOD_BBOX and r["planned_bbox_um"] == GOOD_BBOX and r["cell"] == "demo"
    assert r["returncode"] == 0


def test_run_layout_nonzero_exit_raises(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError, match="exited 1"):
        run_fake(tmp_path, monkeypatch, rc=1)


@pytest.mark.parametrize("script", ["drc off\n", "# cell:\n", "# cell: demo\n# cell: demo\n"],
                         ids=["no_cell_line", "empty_cell_line", "two_cell_lines"])
def test_run_layout_without_one_cell_line_raises(tmp_path, monkeypatch, script):
    with pytest.raises(RuntimeError, match="# cell: NAME"):
        run_fake(tmp_path, monkeypatch, script=script)


def test_run_layout_write_error_in_log_raises(tmp_path, monkeypatch):
    # Magic's own words when a cell cannot be written (seen with a folder in the way of a cell's .mag)
    lines = ["Could not write file.  Cell not written."] + bbox_lines() + [M.SENTINEL]
    with pytest.raises(RuntimeError, match="could not write"):
        run_fake(tmp_path, monkeypatch, lines=lines)


def test_run_layout_missing_subcell_raises(tmp_path, monkeypatch):
    files = fake_files()
    del files[f"{SUB}.mag"]
    with pytest.raises(RuntimeError, match=SUB):
        run_fake(tmp_path, monkeypatch, files=files)


def test_run_layout_stale_subcell_removed(tmp_path, monkeypatch):
    """A generator cell's .mag left from an earlier run does not stand in for one this run did not write."""
    files = fake_files()
    del files[f"{SUB}.mag"]
    with pytest.raises(RuntimeError, match=SUB):
        run_fake(tmp_path, monkeypatch, files=files, before={f"{SUB}.mag": MAG_HEAD + "<< end >>\n"})


@pytest.mark.parametrize("name,data", [("demo.mag", None), ("demo.gds", None), ("demo.gds", b"not a gds"),
                                       ("demo.mag", "tech sky130A\n")],
                         ids=["no_mag", "no_gds", "garbled_gds", "garbled_mag"])
def test_run_layout_missing_or_garbled_output_raises(tmp_path, monkeypatch, name, data):
    files = fake_files()
    if data is None:
        del files[name]
    else:
        files[name] = data
    with pytest.raises(RuntimeError, match="demo"):
        run_fake(tmp_path, monkeypatch, files=files)


def _shift(box, edge, units):
    """box (um) with one edge moved outwards (units > 0) or inwards (units < 0) by grid units."""
    i = ("left", "bottom", "right", "top").index(edge)
    sign = -1 if i < 2 else 1
    b = list(box)
    b[i] = round(b[i] + sign * units / M.U, 3)
    return tuple(b)


# The tolerance as stated in irtad.layout.magic (not read from it, so that a changed constant fails the
# edge cases): the 0.4 / 0.3 um footprint margin less the generators' 0.265 um well overhang, in 5 nm
# grid units: 0.135 um left and right, 0.035 um bottom and top.
TOL_X, TOL_Y = 27, 7
EDGE_TOL = {"left": TOL_X, "bottom": TOL_Y, "right": TOL_X, "top": TOL_Y}


@pytest.mark.parametrize("edge", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("move,ok", [("tol", True), ("tol+1", False), ("out1", False)],
                         ids=["inside_by_tol", "inside_by_tol_plus_1", "outside_by_1"])
def test_run_layout_bbox_edge(tmp_path, monkeypatch, edge, move, ok):
    """The planned box moved on one edge: Magic's edge inside it by the tolerance passes, by one grid unit
    (5 nm) more fails; Magic's edge outside the planned one by one grid unit fails."""
    units = {"tol": EDGE_TOL[edge], "tol+1": EDGE_TOL[edge] + 1, "out1": -1}[move]
    planned = _shift(GOOD_BBOX, edge, units)
    lines = bbox_lines(planned=planned) + [M.SENTINEL]
    if ok:
        r = run_fake(tmp_path, monkeypatch, lines=lines)
        assert r["planned_bbox_um"] == planned and r["bbox_um"] == GOOD_BBOX
    else:
        with pytest.raises(RuntimeError, match=edge):
            run_fake(tmp_path, monkeypatch, lines=lines)


@pytest.mark.parametrize("magic,planned", [
    (GOOD_BBOX, (-5.93, 0.0, 5.97 + 11.9, 57.325)),            # planned area twice Magic's
    ((-5.93, 0.0, 5.97 + 11.9, 57.325), GOOD_BBOX),            # Magic's area twice the plan's
    ((-5.93, 57.325, 5.97, 0.0), GOOD_BBOX),                   # Magic's bottom and top swapped
    (GOOD_BBOX, (5.97, 0.0, -5.93, 57.325)),                   # planned left and right swapped
    (GOOD_BBOX, (-5.97, 0.0, 5.93, 57.325)),                   # planned box mirrored about x = 0
], ids=["planned_x2", "magic_x2", "magic_swapped", "planned_swapped", "planned_mirrored"])
def test_run_layout_bbox_gross_errors_raise(tmp_path, monkeypatch, magic, planned):
    with pytest.raises(RuntimeError):
        run_fake(tmp_path, monkeypatch, lines=bbox_lines(magic, planned) + [M.SENTINEL])


@pytest.mark.parametrize("drop,extra", [
    (M.PLANNED_TAG, None),
    (M.BBOX_TAG, None),
    (M.PLANNED_TAG, f"{M.PLANNED_TAG} -5.930 0.000 5.970"),
    (M.PLANNED_TAG, f"{M.PLANNED_TAG} -5.930 0.000 5.970 57.3x5"),
    (M.PLANNED_TAG, f"{M.PLANNED_TAG} -5.930 0.000 5.970 57.3251"),
    (M.BBOX_TAG, f"{M.BBOX_TAG} -5.93 0 5.97 nan"),
    (None, f"{M.PLANNED_TAG} -5.930 0.000 5.970 57.325"),
], ids=["no_planned", "no_magic", "planned_3_numbers", "planned_garbled", "planned_off_grid", "magic_nan",
        "planned_twice"])
def test_run_layout_bbox_lines_missing_or_garbled_raise(tmp_path, monkeypatch, drop, extra):
    lines = [ln for ln in bbox_lines() if drop is None or not ln.startswith(drop + " ")]
    lines += [extra] if extra else []
    with pytest.raises(RuntimeError, match="BBOX"):
        run_fake(tmp_path, monkeypatch, lines=lines + [M.SENTINEL])


# ------------------------------------------------------------------ Magic + netgen

@pytest.mark.signoff_tools
@pytest.mark.parametrize("hints", [None, {"common_centroid": [["xm1", "xm2"]]}], ids=["mirrored", "centroid"])
def test_demo_drc_and_lvs_clean(tmp_path, hints):
    """Also with the input pair split in halves A B B A: netgen merges the halves back into the
    schematic's devices (the schematic is unchanged)."""
    from irtad.signoff.magic_drc import run_drc
    from irtad.signoff.netgen_lvs import run_lvs

    out = tmp_path / "lay"
    out.mkdir()
    tcl = out / "layout_demo.tcl"
    tcl.write_text(M.layout_tcl(DEMO, "layout_demo", KIT, str(out), hints))
    res = M.run_layout(str(tcl), str(out))
    assert (out / "layout_demo.mag").is_file() and (out / "layout_demo.gds").is_file()
    assert res["bbox_um"] is not None
    prov = "pytest tests/test_layout_magic.py (the demo cell)"
    drc = run_drc(out, "layout_demo", tmp_path / "drc.txt", provenance=prov)
    assert drc.errors == 0, drc.reason
    sch = tmp_path / "layout_demo.spice"
    sch.write_text(DEMO)
    lvs = run_lvs(out, "layout_demo", sch, tmp_path / "lvs", provenance=prov)
    assert lvs.passed, lvs.reason
    assert not lvs.property_errors and lvs.badnets == 0 and lvs.badelements == 0 and lvs.properties == 0
    assert lvs.layout_ports == DEMO_PINS
    # internal nets keep their schematic names in the extracted netlist
    ext = "\n".join(f.read_text() for f in (tmp_path / "lvs").rglob("*.spice"))
    assert re.search(r"\btail\b", ext) and re.search(r"\bsum\b", ext)



@pytest.mark.signoff_tools
def test_demo_lvs_compares_each_finger(tmp_path):
    """XM3 (w=4 nf=2: two fingers of 2 um) written in the schematic as two nf=1 lines of 2 um, one of them one
    printed digit past or just inside the LVS tolerance on each side: past fails on netgen's property check, inside
    passes (so one finger of a multi-finger device is compared on its own, not summed with the others)."""
    from irtad.signoff.netgen_lvs import run_lvs
    from irtad.signoff.magic import load_kit
    from lvs_edge import SIDES, WHERE, check_written, planted

    out = tmp_path / "lay"
    out.mkdir()
    tcl = out / "layout_demo.tcl"
    tcl.write_text(M.layout_tcl(DEMO, "layout_demo", KIT, str(out), None))
    M.run_layout(str(tcl), str(out))
    t = load_kit("sky130A").lvs_tolerance
    line = next(ln for ln in DEMO.splitlines() if ln.startswith("XM3 "))
    assert line.endswith(" w=4 l=1 nf=2 m=1")
    prov = "pytest tests/test_layout_magic.py (the demo cell, one finger)"
    for side in SIDES:
        for where in WHERE:
            b = planted(2.0, t, side, where)
            check_written("2", b, t, side, where)
            fingers = (line.replace("XM3 ", "XM3a ").replace(" w=4 l=1 nf=2 ", " w=2 l=1 nf=1 ") + "\n"
                       + line.replace("XM3 ", "XM3b ").replace(" w=4 l=1 nf=2 ", f" w={b} l=1 nf=1 "))
            sch = tmp_path / f"{side}_{where}.spice"
            sch.write_text(DEMO.replace(line, fingers))
            r = run_lvs(out, "layout_demo", sch, tmp_path / f"lvs_{side}_{where}", provenance=prov)
            if where == "past":
                assert not r.passed and "property_errors" in r.failed and "pins" not in r.failed, r.reason
            else:
                assert r.passed, r.reason


@pytest.mark.signoff_tools
def test_long_resistor_drawn_in_segments_passes_lvs_only_with_its_segments_in_the_schematic(tmp_path):
    """XR1 at l=40 (past res_max_seg, 25) is drawn as two segments of 20: LVS against the one 40 um line fails
    (segments are compared one by one, and two segments have two pairs of end heads); against the schematic with
    XR1 written as two 20 um segments in series it passes."""
    from irtad.signoff.netgen_lvs import run_lvs

    line = next(ln for ln in DEMO.splitlines() if ln.startswith("XR1 "))
    assert line == "XR1 outp sum vss sky130_fd_pr__res_xhigh_po_0p35 l=20 m=1"
    long_one = DEMO.replace(line, line.replace("l=20", "l=40"))
    assert M.res_segments(40, 25) == (2, 20.0)
    out = tmp_path / "lay"
    out.mkdir()
    tcl = out / "layout_demo.tcl"
    tcl.write_text(M.layout_tcl(long_one, "layout_demo", KIT, str(out), None))
    M.run_layout(str(tcl), str(out))
    prov = "pytest tests/test_layout_magic.py (the demo cell, a long resistor)"
    sch = tmp_path / "one_line.spice"
    sch.write_text(long_one)
    r = run_lvs(out, "layout_demo", sch, tmp_path / "lvs_one", provenance=prov)
    assert not r.passed and "pins" not in r.failed, r.reason
    segments = ("XR1a outp xr1_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=20 m=1\n"
                "XR1b xr1_mid sum vss sky130_fd_pr__res_xhigh_po_0p35 l=20 m=1")
    sch = tmp_path / "segments.spice"
    sch.write_text(DEMO.replace(line, segments))
    r = run_lvs(out, "layout_demo", sch, tmp_path / "lvs_segments", provenance=prov)
    assert r.passed, r.reason

def _drawn_extent(mag_text):
    """Extent (grid units) of the paint of a .mag text (the checkpaint area is not paint)."""
    box, layer = None, None
    for ln in mag_text.splitlines():
        if ln.startswith("<< "):
            layer = ln.split()[1]
        elif ln.startswith("rect ") and layer != "checkpaint":
            r = [int(v) for v in ln.split()[1:5]]
            box = r if box is None else [min(box[0], r[0]), min(box[1], r[1]), max(box[2], r[2]), max(box[3], r[3])]
    return tuple(box)


@pytest.mark.signoff_tools
def test_demo_bbox_planned_against_magic(tmp_path):
    """Magic run on the demo cell: both boxes returned; they differ only at the top (PMOS row), by the
    0.035 um the plan keeps beyond the generators' well; every FET and resistor generator cell draws its
    well GEN_OVERHANG beyond its FIXED_BBOX on all four sides."""
    lay = M.plan(DEMO, "layout_demo", KIT)
    tcl = tmp_path / "layout_demo.tcl"
    tcl.write_text(M.emit_tcl(lay))
    out = tmp_path / "lay"
    res = M.run_layout(str(tcl), str(out))
    assert res["planned_bbox_um"] == tuple(v / M.U for v in lay.bbox)
    top = (lay.bbox[3] - 7) / M.U                     # 0.035 um below the plan's top
    assert res["bbox_um"] == pytest.approx(res["planned_bbox_um"][:3] + (top,), abs=1e-9)
    uses = dict((inst, c) for c, inst in re.findall(r"^use (\S+)\s+(\S+)", (out / "layout_demo.mag").read_text(), re.M))
    kinds = set()
    for c in lay.cells:
        text = (out / f"{uses[c.name]}.mag").read_text()
        fixed = tuple(int(v) for v in re.search(r"^string FIXED_BBOX (.+)$", text, re.M).group(1).split())
        assert fixed == c.fixed, c.name
        drawn = _drawn_extent(text)
        kinds.add(c.dev.kind)
        if c.dev.kind == "mimcap":
            assert drawn == c.ext, c.name          # the MIM cap's footprint is what it draws
        else:
            o = M.GEN_OVERHANG
            assert drawn == (fixed[0] - o, fixed[1] - o, fixed[2] + o, fixed[3] + o), c.name
    assert kinds == {"nmos", "pmos", "hres", "mimcap"}


@pytest.mark.signoff_tools
def test_run_layout_write_error_raises(tmp_path):
    """A folder in the way of one generator cell's .mag: Magic prints its write error and goes on to the
    end; run_layout must fail. The cell's name is taken from a clean run first."""
    tcl = tmp_path / "layout_demo.tcl"
    tcl.write_text(M.layout_tcl(DEMO, "layout_demo", KIT, "."))
    clean = tmp_path / "clean"
    M.run_layout(str(tcl), str(clean))
    sub = sorted(re.findall(r"^use (\S+)", (clean / "layout_demo.mag").read_text(), re.M))[0]
    blocked = tmp_path / "blocked"
    (blocked / f"{sub}.mag").mkdir(parents=True)
    with pytest.raises(RuntimeError, match="write"):
        M.run_layout(str(tcl), str(blocked))

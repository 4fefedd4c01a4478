"""Magic's extraction of SG13G2 layouts (irtad.signoff.magic_pex on a GDS; irtad.signoff.magic_pex_kits).

The test layouts are drawn at test time by tests/cases/pex_sg13g2/make_layouts.py (KLayout, the kit's SG13_dev
PCells; wires, taps and pins from layers), and extracted by run_pex on the ihp-sg13g2 kit. Their capacitances are
held against closed forms whose coefficients are read from the kit's Magic extract file (ihp-sg13g2-extract.tech,
its nominal `variants ()` section, aF/um2 and aF/um):

- a lone Metal1 plate over substrate: area x areacap + perimeter x perimeter cap;
- two parallel Metal1 wires: sidewall x length / (spacing + offset), the offset on Magic's 0.01 um grid (Magic
  holds the file's -0.057 um as -0.05 um: 1512.37 aF is seen, -0.057 would give 1523.6); each wire's ground C is
  area + outer perimeter + the facing side's fringe times the fraction Magic lets through to the substrate,
  0.6366 atan(0.02 x areacap x spacing) (Magic's fringe-halo model: exts_overlapMult = 0.02 x the area cap, in
  extRemoveSubcap of magic's extract/ExtCouple.c; the values below agree to 1e-5);
- the MIM cap_cmim (10 x 10 um): TopMetal1 overhangs the MIM by 0.04 um over the Metal5 bottom plate, which
  reaches 0.6 um beyond the MIM: the plates couple by the ring's overlap cap plus the TopMetal1 edge's fringe
  onto the Metal5 rim, 0.6366 atan(0.02 x overlap x 0.56 um) of it. Nothing couples the plates over the MIM area
  (the cap1 plane lies between Metal5 and TopMetal1 in the deck's plane order and shields them): 100 um2 of
  TopMetal1 over Metal5 would add 4.27 fF. The bottom plate's ground C is Metal5's area and perimeter cap.

Each closed form is held to 0.1 % (a factor of 2 or a missing term fails). What the tests show about the
corrections (module docstring of irtad.signoff.magic_pex, README's extraction section):
- extresist's double count (coupling added again to ground) occurs with this deck as with sky130A: Magic's rnode
  capacitances of a net sum to its coupling; the correction is applied and logged on the summary.
- MIM: no area coupling; the edge coupling of the device cell alone (0.823 fF at 10 x 10 um, 0.54 % of the
  model's 151.6 fF) is taken off as the device's own, as on sky130A; an ngspice AC run shows the device's
  capacitance neither dropped nor duplicated.
- rhigh: extracted w, l as drawn, body on the substrate node; the resistor body is a floating node of its own
  (its C, 0.66 fF, acts on nothing) while the model keeps its own body capacitance (0.58 fF at postsim=0):
  no correction.
Real runs (KLayout, Magic, ngspice) are marked signoff_tools; each takes about a second.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from irtad.signoff.errors import SignoffError
from irtad.signoff.magic_pex import (CORRECTIONS, FLAT_SUFFIX, PexResult, correction_totals, device_size,
                                     format_summary, netlist_caps, ngspice_load_check, parse_pex_netlist,
                                     parse_summary, restore_killed_coupling, run_pex)
from irtad.signoff.magic_pex_kits import PexKit, compare_units, device_units, draw_mim_references, order_ports, pex_kit

CASES = Path(__file__).parent / "cases" / "pex_sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
KIT = "ihp-sg13g2"
CELLS = ("pexw", "pexm", "pexr")
REL = 1e-3
tools = pytest.mark.signoff_tools


# ---------------------------------------------------------------------------------------------------------------
# the kit's coefficients, from its Magic extract file


def tech_value(kind: str, *types: str) -> list[float]:
    """The numbers of the line `<kind> <types...> <numbers>` of the nominal `variants ()` section."""
    text = TECH.read_text()
    parts = text.split("\nvariants ()\n")
    assert len(parts) == 2, f"{TECH}: expected one nominal `variants ()` section"
    block = parts[1].split("\nvariants ")[0]
    hits = [ln.split() for ln in block.splitlines() if ln.split()[:1 + len(types)] == [kind, *types]]
    assert len(hits) == 1, f"{TECH}: {len(hits)} lines {kind} {' '.join(types)}"
    return [float(v) for v in hits[0][1 + len(types):]]


def shield(coef: float, d: float) -> float:
    """Magic's fraction of a fringe seen across d um: 0.6366 atan(0.02 x coef x d) (coef an area cap, aF/um2)."""
    return 0.6366 * math.atan(0.02 * coef * d)


def closed_forms() -> dict[str, float]:
    """Farad per quantity of the test layouts (make_layouts.py's sizes)."""
    a1, = tech_value("defaultareacap", "allm1", "metal1")
    p1, = tech_value("defaultperimeter", "allm1", "metal1")
    sw1, off1 = tech_value("defaultsidewall", "allm1", "metal1")
    a5, = tech_value("defaultareacap", "allm5", "metal5")
    p5, = tech_value("defaultperimeter", "allm5", "metal5")
    a6, = tech_value("defaultareacap", "allm6", "metal6")
    p6, = tech_value("defaultperimeter", "allm6", "metal6")
    ov65, = tech_value("defaultoverlap", "allm6", "metal6", "allm5", "metal5")
    so65, = tech_value("defaultsideoverlap", "allm6,mimcc/m6", "metal6", "allm5", "metal5")
    off1_grid = math.trunc(off1 / 0.01) * 0.01          # Magic's 0.01 um grid (module docstring)
    length, width, space = 50.0, 1.0, 1.0               # the wires a, b
    top, rim = 10.0 + 2 * 0.04, 0.6 - 0.04              # TopMetal1 side; Metal5 beyond it
    aF = 1e-18
    return {
        "p_ground": (400.0 * a1 + 80.0 * p1) * aF,
        "ab_coupling": sw1 * length / (space + off1_grid) * aF,
        "a_ground": (length * width * a1 + (2 * length + 2 * width - length) * p1
                     + length * p1 * shield(a1, space)) * aF,
        "tbot_coupling": ((top ** 2 - 100.0) * ov65 + 4 * top * so65 * shield(ov65, rim)) * aF,
        "tbot_area_if_unshielded": 100.0 * ov65 * aF,
        "t_ground": 4 * top * p6 * (1 - shield(a6, rim)) * aF,
        "bot_ground": ((10.0 + 1.2) ** 2 * a5 + 4 * (10.0 + 1.2) * p5) * aF,
    }


def test_closed_forms_read_from_the_tech_file():
    c = closed_forms()
    # the numbers seen in Magic's extraction of the test layouts (aF): the forms reproduce them
    seen = {"p_ground": 17172.8, "ab_coupling": 1512.37, "a_ground": 4578.93, "tbot_coupling": 822.82,
            "t_ground": 1446.65, "bot_ground": 2128.35}
    for k, v in seen.items():
        assert c[k] == pytest.approx(v * 1e-18, rel=1e-4), k


# ---------------------------------------------------------------------------------------------------------------
# real runs: layouts drawn by KLayout, extracted by Magic, loaded by ngspice


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    exe = shutil.which("klayout")
    if exe is None:
        raise SignoffError("klayout not found on PATH")
    out = tmp_path_factory.mktemp("pex_sg13g2_gds")
    env = dict(os.environ, KLAYOUT_PATH=str(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"))
    proc = subprocess.run([exe, "-zz", "-r", str(CASES / "make_layouts.py"), "-rd", f"out={out}"],
                          env=env, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert (out / "done.txt").read_text().split() == list(CELLS), proc.stdout + proc.stderr
    return out


@pytest.fixture(scope="module")
def extracted(layouts, tmp_path_factory):
    """{cell: (PexResult, netlist text, run folder)} of run_pex on each test layout."""
    base = tmp_path_factory.mktemp("pex_sg13g2_out")
    out = {}
    for cell in CELLS:
        res = run_pex(layouts, cell, base / f"{cell}_pex.spice", CASES / f"{cell}.spice", kit=KIT,
                      provenance=f"tests/test_signoff_pex_sg13g2.py {cell}")
        assert res.passed, res.reason
        out[cell] = (res, (base / f"{cell}_pex.spice").read_text(), base / f"{cell}_pex.spice.d")
    return out


def caps(text: str):
    return netlist_caps(text, {"vss"})


@tools
def test_plate_over_substrate(extracted):
    _, text, rd = extracted["pexw"]
    c = closed_forms()
    assert caps(text).ground["p"] == pytest.approx(c["p_ground"], rel=REL)


@tools
def test_parallel_wires(extracted):
    _, text, rd = extracted["pexw"]
    c, n = closed_forms(), caps(text)
    assert n.couple["a"]["b"] == pytest.approx(c["ab_coupling"], rel=REL)
    for w in ("a", "b"):
        assert n.ground[w] == pytest.approx(c["a_ground"], rel=REL)


@tools
def test_extresist_double_count_found_and_corrected(extracted):
    """Magic's own .res.ext gives each resistively extracted net its coupling once more as rnode capacitance
    (the wires: a's rnode sum is its coupling to b); the corrected netlist holds the lumped ground C, and the
    summary logs the correction."""
    res, text, rd = extracted["pexw"]
    raw = (rd / "ext" / f"pexw{FLAT_SUFFIX}.res.ext.magic").read_text()
    rnode_a = sum(float(ln.split()[3]) for ln in raw.splitlines() if re.match(r'rnode "a(\.[tn]\d+)?"', ln))
    c = closed_forms()
    assert rnode_a * 1e-18 == pytest.approx(c["ab_coupling"], rel=REL)
    lumped = caps((rd / "lumped" / f"pexw{FLAT_SUFFIX}_lumped.spice").read_text())
    assert caps(text).ground["a"] == pytest.approx(lumped.ground["a"], rel=1e-4)
    s = parse_summary((rd.parent / "pexw_pex.spice.summary").read_text())
    count, farad = s["corrections"]["extresist_coupling_to_ground"]
    assert count >= 2 and farad >= 2 * c["ab_coupling"] * (1 - REL)
    assert s["corrections"]["mim_device_plate_coupling"] == (0, 0.0)


@tools
def test_mim_device_and_plate_coupling(extracted):
    res, text, rd = extracted["pexm"]
    c = closed_forms()
    dev = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert len(dev) == 1
    w = dev[0].split()
    assert [x.split(".")[0] for x in w[1:3]] == ["t", "bot"]       # PLUS = top plate, MINUS = bottom plate
    assert w[3] == "cap_cmim" and sorted(w[4:]) == ["l=10u", "w=10u"]
    lumped = caps((rd / "lumped" / f"pexm{FLAT_SUFFIX}_lumped.spice").read_text())
    # the plates couple by the edge only: no area term over the MIM
    assert lumped.couple["t"]["bot"] == pytest.approx(c["tbot_coupling"], rel=REL)
    assert lumped.couple["t"]["bot"] < 0.25 * c["tbot_area_if_unshielded"]
    assert lumped.ground["bot"] == pytest.approx(c["bot_ground"], rel=REL)
    assert lumped.ground["t"] == pytest.approx(c["t_ground"], rel=REL)
    # the device cell's own plate coupling is taken off (the whole of it here: the pins add none)
    n = caps(text)
    assert n.couple.get("t", {}).get("bot", 0.0) == pytest.approx(0.0, abs=1e-20)
    s = parse_summary((rd.parent / "pexm_pex.spice.summary").read_text())
    count, farad = s["corrections"]["mim_device_plate_coupling"]
    assert count == 1 and farad == pytest.approx(c["tbot_coupling"], rel=REL)


@tools
def test_mim_capacitance_in_ngspice(extracted, tmp_path):
    """The extracted pexm in ngspice (tt): C at t with bot and vss at ground is the model's 1.5 fF/um2 x 100 um2
    + 40 aF/um x 40 um (capacitors_mod.lib, cmim_core) plus t's ground C: the device is neither dropped nor
    doubled, and no plate coupling is left beside it."""
    from irtad.corners import corner_lib
    from irtad.ngspice import run_deck
    _, text, rd = extracted["pexm"]
    net = tmp_path / "pexm_pex.spice"
    net.write_text(text)
    deck = f"""* extracted pexm, C at t
{corner_lib(KIT, "tt")}
.include {net}
.option rshunt=1e12
Xdut t 0 0 pexm
V1 t 0 dc 0 ac 1
.control
ac lin 1 1e6 1e6
let ct = -imag(i(V1))/(2*pi*1e6)
echo "IRTAD ct $&ct"
echo "IRTAD_END"
.endc
.end
"""
    ct = run_deck(deck, tmp_path / "ng", KIT, ["ct"])["ct"]
    model = 1.5e-15 * 100 + 40e-18 * 40
    assert ct == pytest.approx(model + closed_forms()["t_ground"], rel=2e-4)


@tools
def test_rhigh_devices_and_bodies(extracted):
    res, text, rd = extracted["pexr"]
    dev = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert len(dev) == 2 and res.devices == {"rhigh": 2}
    ends = []
    for w in dev:
        nodes, model, params = [x.split(".")[0] for x in w[1:4]], w[4], sorted(w[5:])
        assert model == "rhigh" and params == ["l=5u", "w=0.5u"]
        assert nodes[2] == "vss"                     # 1 2 bn: the body on the substrate node (the tap's vss)
        ends.append(sorted(nodes[:2]))
    mid = next(n for n in ends[0] if n in ends[1])   # the unlabelled middle net joins the two
    assert mid.startswith("a_") and sorted(ends, key=str) == sorted([sorted(["r1", mid]), sorted([mid, "r2"])], key=str)
    # each resistor body is a node of its own that only capacitors touch (Magic marks it floating)
    floating = [ln.split() for ln in text.splitlines() if ln.startswith("C") and "**FLOATING" in ln]
    assert res.floating_c == 2 and all(f[1].startswith("a_") and f[2] == "vss" for f in floating)


@tools
def test_killed_net_coupling_put_back(extracted):
    """extresist kills the unlabelled middle net of pexr (a_<x>_<y>#) and ext2spice then writes none of its
    coupling capacitors; run_pex puts them back (restore_killed_coupling), and the R+C netlist's coupling of that
    net equals the lumped extraction's."""
    res, text, rd = extracted["pexr"]
    res_ext = (rd / "ext" / f"pexr{FLAT_SUFFIX}.res.ext").read_text()
    killed = re.findall(r'^killnode "([^"]+)"', res_ext, re.M)
    assert len(killed) == 1 and killed[0].endswith("#")
    mid = killed[0][:-1]
    magic_raw = (rd / f"pexr{FLAT_SUFFIX}.spice").read_text()     # ext2spice's own output
    assert not [ln for ln in magic_raw.splitlines() if ln.startswith("C") and mid in ln and "vss" not in ln]
    lumped = caps((rd / "lumped" / f"pexr{FLAT_SUFFIX}_lumped.spice").read_text())
    n = caps(text)
    assert lumped.couple[mid] and set(n.couple[mid]) == set(lumped.couple[mid])
    for other, c in lumped.couple[mid].items():
        assert n.couple[mid][other] == pytest.approx(c, rel=1e-4)
    s = parse_summary((rd.parent / "pexr_pex.spice.summary").read_text())
    count, farad = s["corrections"]["extresist_killed_net_coupling"]
    assert count == len(lumped.couple[mid]) and farad == pytest.approx(sum(lumped.couple[mid].values()), rel=1e-4)


@tools
def test_nmos_fingers_round_trip(extracted):
    """The PCell's w=2u ng=2 comes out as two devices of w=1u (one per finger), in the model's pin order
    d g s b (the gate on g, the body on the tap's vss)."""
    res, text, rd = extracted["pexw"]
    dev = [ln.split() for ln in text.splitlines() if ln.startswith("X")]
    assert len(dev) == 2 and res.devices == {"sg13_lv_nmos": 2}
    for w in dev:
        nodes = [x.split(".")[0] for x in w[1:5]]
        assert nodes[1] == "g" and nodes[3] == "vss" and sorted([nodes[0], nodes[2]]) == ["d", "s"]
        params = dict(x.split("=") for x in w[6:])
        assert w[5] == "sg13_lv_nmos" and params["w"] == "1u" and params["l"] == "0.5u"


@tools
def test_ports_in_schematic_order(extracted):
    for cell in CELLS:
        res, text, _ = extracted[cell]
        sch = next(ln for ln in (CASES / f"{cell}.spice").read_text().splitlines() if ln.startswith(".subckt"))
        assert res.ports == sch.split()[2:]
        assert next(ln for ln in text.splitlines() if ln.startswith(".subckt")) == sch


@tools
def test_load_check_ran(extracted):
    for cell in CELLS:
        res, _, rd = extracted[cell]
        assert res.load_checked and res.cap_check == "pass"
        assert "IRTAD-NGSPICE-END" in (rd / "ngspice" / "load_check.log").read_text()


# garbled or missing input: each must raise or fail, never pass


def _run(layout_dir, cell, tmp_path, schematic=None):
    return run_pex(layout_dir, cell, tmp_path / "out" / f"{cell}_pex.spice", schematic or CASES / f"{cell}.spice",
                   kit=KIT, provenance="tests/test_signoff_pex_sg13g2.py garbled")


@tools
def test_missing_gds_raises(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        _run(tmp_path, "pexw", tmp_path)


@tools
def test_not_a_gds_raises(tmp_path):
    (tmp_path / "pexw.gds").write_text("magic\ntech ihp-sg13g2\n")
    with pytest.raises(SignoffError, match="HEADER"):
        _run(tmp_path, "pexw", tmp_path)


@tools
def test_truncated_gds_raises(layouts, tmp_path):
    data = (layouts / "pexw.gds").read_bytes()
    (tmp_path / "pexw.gds").write_bytes(data[: len(data) // 2])
    with pytest.raises(SignoffError):
        _run(tmp_path, "pexw", tmp_path)
    assert not (tmp_path / "out" / "pexw_pex.spice").exists()


@tools
def test_gds_without_the_cell_raises(layouts, tmp_path):
    shutil.copy(layouts / "pexw.gds", tmp_path / "other.gds")
    sch = tmp_path / "other.spice"
    sch.write_text((CASES / "pexw.spice").read_text().replace(".subckt pexw", ".subckt other"))
    with pytest.raises(SignoffError, match="holds no cell other|other"):
        _run(tmp_path, "other", tmp_path, sch)
    assert not (tmp_path / "out" / "other_pex.spice").exists()


@tools
@pytest.mark.parametrize("edit", ["extra", "missing", "renamed"])
def test_ports_not_the_schematics_fail(layouts, tmp_path, edit):
    """A schematic port the layout has no label for (or a label the schematic lacks) fails the port check: the
    netlist is kept as .rejected, never at the output."""
    sch = tmp_path / "pexr.spice"
    line = {"extra": ".subckt pexr r1 r2 vss x", "missing": ".subckt pexr r1 r2",
            "renamed": ".subckt pexr r1 r3 vss"}[edit]
    sch.write_text((CASES / "pexr.spice").read_text().replace(".subckt pexr r1 r2 vss", line))
    res = _run(layouts, "pexr", tmp_path, sch)
    assert not res.passed
    assert not (tmp_path / "out" / "pexr_pex.spice").exists()
    assert (tmp_path / "out" / "pexr_pex.spice.rejected").exists()
    assert parse_summary((tmp_path / "out" / "pexr_pex.spice.summary").read_text())["passed"] is False


@tools
@pytest.mark.parametrize("edit,ok", [
    (lambda t: t.replace("XR2 mid r2 vss rhigh w=0.5u l=5u", "XR2 mid r2 vss rhigh w=0.5u l=5.004u"), True),
    (lambda t: t.replace("XR2 mid r2 vss rhigh w=0.5u l=5u", "XR2 mid r2 vss rhigh w=0.5u l=5.006u"), False),
    (lambda t: t.replace("XR2 mid r2 vss rhigh w=0.5u l=5u m=1", "XR2 mid r2 vss rhigh w=0.5u l=5u m=2"), False),
    (lambda t: t.replace("XR2 mid r2 vss rhigh w=0.5u l=5u m=1\n", ""), False),
], ids=["l-just-inside", "l-just-past", "m-2", "one-missing"])
def test_devices_against_the_schematic(layouts, tmp_path, edit, ok):
    """The extracted devices must be the schematic's, unit by unit (w and l within 1e-3 relative): a schematic
    whose second resistor is 0.08 % longer passes, 0.12 % longer, doubled or missing fails (netlist rejected)."""
    sch = tmp_path / "pexr.spice"
    text = (CASES / "pexr.spice").read_text()
    sch.write_text(edit(text))
    assert sch.read_text() != text
    res = _run(layouts, "pexr", tmp_path, sch)
    assert res.passed is ok, res.reason
    assert (tmp_path / "out" / "pexr_pex.spice").exists() is ok
    if not ok:
        assert "devices differ" in res.reason and (tmp_path / "out" / "pexr_pex.spice.rejected").exists()


def _kit_with(edit) -> PexKit:
    import copy
    pk = pex_kit(KIT)
    data = copy.deepcopy(pk.data)
    edit(data)
    return PexKit(pk.name, pk.layout, pk.length_unit, pk.models_style, data)


@tools
def test_mim_reference_drawn_by_klayout(tmp_path):
    gds = draw_mim_references(pex_kit(KIT), PDK_ROOT, [("10.000", "10.000")], tmp_path, "irtad_mimref")
    assert gds.is_file() and gds.read_bytes()[:4] == bytes((0, 6, 0, 2))


@pytest.mark.parametrize("edit", [lambda d: d["signoff"].pop("pex_pcells"),
                                  lambda d: d["signoff"]["pex_pcells"].pop("library"),
                                  lambda d: d["devices"]["mimcap"].pop("pcell")], ids=["table", "library", "pcell"])
def test_mim_reference_without_kit_settings_raises(tmp_path, edit):
    with pytest.raises(SignoffError, match="MIM reference"):
        draw_mim_references(_kit_with(edit), PDK_ROOT, [("10.000", "10.000")], tmp_path, "irtad_mimref")


@tools
def test_mim_reference_unknown_pcell_raises(tmp_path):
    pk = _kit_with(lambda d: d["devices"]["mimcap"].update(pcell="nocell"))
    with pytest.raises(SignoffError, match="did not draw"):
        draw_mim_references(pk, PDK_ROOT, [("10.000", "10.000")], tmp_path, "irtad_mimref")


@tools
def test_load_check_refuses_a_netlist_ngspice_cannot_run(tmp_path):
    net = tmp_path / "c.spice"
    net.write_text(".subckt c a b vss\nX0 a b vss rhigh_nosuch w=0.5u l=5u\nC0 a vss 1f\n.ends\n")
    with pytest.raises(SignoffError, match="ngspice load check"):
        ngspice_load_check(net, "c", ["a", "b", "vss"], tmp_path / "ng", kit=KIT)
    net.write_text(".subckt c a b vss\nX0 a b vss rhigh w=0.5u l=5u\nC0 a vss 1f\n.ends\n")
    ngspice_load_check(net, "c", ["a", "b", "vss"], tmp_path / "ng2", kit=KIT)


# ---------------------------------------------------------------------------------------------------------------
# no tools: the per-kit table, port order, SI sizes, the correction log


def test_kit_table():
    sg, sky = pex_kit("ihp-sg13g2"), pex_kit("sky130A")
    assert (sg.layout, sg.length_unit, sg.models_style) == ("gds", "m", "sections")
    assert (sky.layout, sky.length_unit, sky.models_style) == ("mag", "um", "combined")
    with pytest.raises(SignoffError):
        pex_kit("nokit")


def test_order_ports():
    text = "* x\n.subckt c b a\n+ d\nR0 a b 1\n.ends\n"
    assert order_ports(text, "c", ["a", "b", "d"]) == "* x\n.subckt c a b d\nR0 a b 1\n.ends\n"
    for sch in (["a", "b"], ["a", "b", "d", "e"], ["a", "b", "x"]):
        assert order_ports(text, "c", sch) == text        # left for the port check to reject
    with pytest.raises(SignoffError):
        order_ports("R0 a b 1\n", "c", ["a"])


@pytest.mark.parametrize("value,ok", [("1u", True), ("0.5u", True), ("1e-6", True), ("10n", True), ("1m", True),
                                      ("9n", False), ("1", False), ("1.01m", False), ("1x", False), ("u", False)])
def test_device_size_in_metres(value, ok):
    if ok:
        assert device_size("X0", "w", value, "m") == pytest.approx(float(value.replace("u", "e-6")
                                                                          .replace("n", "e-9").replace("m", "e-3")))
    else:
        with pytest.raises(SignoffError):
            device_size("X0", "w", value, "m")


def test_device_size_in_micrometres_unchanged():
    assert device_size("X0", "w", "0.5", "um") == 0.5
    for bad in ("0.5u", "1e-6", "2000"):
        with pytest.raises(SignoffError):
            device_size("X0", "w", bad, "um")


NETLIST = """* irtad: test
.subckt c a b vss
X0 a b vss rhigh l=5u w=0.5u
C0 a vss 1f
.ends
"""


def test_parse_si_netlist():
    res = parse_pex_netlist(NETLIST, "c", ["rhigh"], ["a", "b", "vss"], "m")
    assert res.passed and res.devices == {"rhigh": 1}
    with pytest.raises(SignoffError, match="not a plain micrometre"):
        parse_pex_netlist(NETLIST, "c", ["rhigh"], ["a", "b", "vss"], "um")
    with pytest.raises(SignoffError, match="unit slip"):
        parse_pex_netlist(NETLIST.replace("l=5u", "l=5"), "c", ["rhigh"], ["a", "b", "vss"], "m")


REPORT = ["# extresist ground capacitance (aF): ...", "a\t2\t1512.37\t1512.37\t4578.93", "vss\t1\t0\t0\t0",
          "# MIM device-internal c0-c1 coupling taken off (aF): ...", "bot\tt\t822.82\t822.82\t0"]


def test_correction_totals():
    t = correction_totals(REPORT)
    assert t["extresist_coupling_to_ground"] == (1, pytest.approx(1512.37e-18))
    assert t["mim_device_plate_coupling"] == (1, pytest.approx(822.82e-18))
    for bad in (["a\t2\t1\t1\t1"], REPORT + ["x\ty"], REPORT[:1] + ["a\t2\tx\t1\t1"]):
        with pytest.raises(SignoffError):
            correction_totals(bad)


def _summary(**kw):
    r = PexResult(cell="c", passed=False, reason="r", ports=["a"], devices={"rhigh": 1}, provenance="p",
                  corrections={"extresist_coupling_to_ground": (3, 1.5e-15), "mim_device_plate_coupling": (0, 0.0),
                               "extresist_killed_net_coupling": (2, 0.25e-15)})
    return format_summary(r)


def test_summary_correction_lines_round_trip():
    s = parse_summary(_summary())
    assert s["corrections"] == {"extresist_coupling_to_ground": (3, pytest.approx(1.5e-15)),
                                "mim_device_plate_coupling": (0, 0.0),
                                "extresist_killed_net_coupling": (2, pytest.approx(0.25e-15))}
    assert set(s["corrections"]) == set(CORRECTIONS)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("correction\textresist_coupling_to_ground\t3", "correction\textresist_coupling_to_ground\tx"),
    lambda t: t.replace("correction\tmim_device_plate_coupling", "correction\tmim_whatever"),
    lambda t: t.replace("\t1.50000\n", "\t-1.50000\n"),
    lambda t: t.replace("correction\tmim_device_plate_coupling\t0\t0.00000\n",
                        "correction\tmim_device_plate_coupling\t0\t0.00000\n"
                        "correction\tmim_device_plate_coupling\t0\t0.00000\n"),
], ids=["count", "name", "negative", "twice"])
def test_summary_garbled_correction_line_raises(garble):
    text = garble(_summary())
    assert text != _summary()
    with pytest.raises(SignoffError):
        parse_summary(text)


KILLED_EXT = """node "a_1_2#" 0 0 1 2 m1
node "b" 0 5 0 0 m1
cap "a_1_2#" "b" 40
cap "b" "c" 7
"""
KILLED_RES = """killnode "a_1_2#"
rnode "a_1_2.t0" 0 3 1 2 0
rnode "a_1_2.t1" 0 9 5 2 0
resist "a_1_2.t0" "a_1_2.t1" 10
"""
KILLED_NET = """.subckt c_flat b c
X0 a_1_2.t0 b rhigh l=5u w=0.5u
R0 a_1_2.t0 a_1_2.t1 10
C0 b c 0.007f
.ends
"""


def test_restore_killed_coupling():
    text, n, farad = restore_killed_coupling(KILLED_NET, KILLED_EXT, KILLED_RES)
    assert n == 1 and farad == pytest.approx(40e-18)
    assert "C_irtad0 a_1_2.t1 b 0.04f" in text.splitlines()      # at the rnode of largest C
    assert text.split("\n")[-3:] == ["C_irtad0 a_1_2.t1 b 0.04f", ".ends", ""]
    assert restore_killed_coupling(KILLED_NET, KILLED_EXT, "") == (KILLED_NET, 0, 0.0)


@pytest.mark.parametrize("net,res,match", [
    (KILLED_NET.replace("C0 b c", "C0 a_1_2# c"), KILLED_RES, "not the pattern"),
    (KILLED_NET, 'killnode "a_1_2#"\n', "no rnode"),
    (KILLED_NET.replace(".ends\n", ""), KILLED_RES, ".ends"),
], ids=["magic-wrote-it", "no-rnode", "no-ends"])
def test_restore_killed_coupling_refuses(net, res, match):
    with pytest.raises(SignoffError, match=match):
        restore_killed_coupling(net, KILLED_EXT, res)


UNITS_SCH = """.subckt c a b g vss
XM1 a g b vss sg13_lv_nmos w=2u l=0.5u ng=2 m=3
XR1 a b vss rhigh w=0.5u l=5u
.ends
"""
UNITS_EXT = """.subckt c a b g vss
""" + "".join(f"X{i} a.t{i} g b vss sg13_lv_nmos ad=1p as=1p w=1u l=0.5u\n" for i in range(6)) + """X9 a b vss rhigh l=5u w=0.5u
R0 a a.t0 1
.ends
"""
MODELS = ("sg13_lv_nmos", "rhigh", "cap_cmim")


def test_device_units():
    sch = device_units(UNITS_SCH, "c", MODELS, "m")
    assert sch == {"sg13_lv_nmos": [pytest.approx((1e-6, 0.5e-6))] * 6, "rhigh": [pytest.approx((0.5e-6, 5e-6))]}
    assert compare_units(sch, device_units(UNITS_EXT, "c", MODELS, "m")) == []


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("ng=2 m=3", "ng=2 m=2"),
    lambda t: t.replace("ng=2 m=3", "ng=1 m=3"),
    lambda t: t.replace("l=5u", "l=5.01u"),
    lambda t: t.replace("XR1", "XC1").replace("rhigh w=0.5u l=5u", "cap_cmim w=5u l=5u"),
], ids=["m", "fingers", "l", "model"])
def test_device_units_differ(edit):
    sch = device_units(edit(UNITS_SCH), "c", MODELS, "m")
    assert compare_units(sch, device_units(UNITS_EXT, "c", MODELS, "m"))


@pytest.mark.parametrize("bad", ["m=x", "ng=0", "l=5"])
def test_device_units_garbled_raises(bad):
    with pytest.raises(SignoffError):
        device_units(UNITS_SCH.replace("m=3", bad) if bad != "l=5" else UNITS_SCH.replace("l=5u", bad), "c", MODELS, "m")

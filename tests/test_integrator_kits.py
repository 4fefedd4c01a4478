"""The integrator generator on both kits: one generator, per-kit parameters (irtad.cells.integrator.generator),
the same pins in the same order, and the SG13G2 schematic's conventions (u-suffixed sizes, ng=1 with m for
multiplicity, unit sizes the layout writer draws). No simulation here: the figures come from `irtad measure`."""

from __future__ import annotations

import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest

from irtad.cells.integrator import generator, measure, probe
from irtad.cells.integrator.load import topology_load
from irtad.kit import load_kit

CASES = Path(__file__).parent / "cases"
SKY, SG = load_kit("sky130A"), load_kit("ihp-sg13g2")
SKY_SCHEM, SG_SCHEM = generator.schematic(SKY), generator.schematic(SG)


def _device_lines(text: str) -> list[list[str]]:
    return [ln.split() for ln in text.splitlines() if ln and not ln.startswith(("*", "."))]


def _params(toks: list[str]) -> dict[str, str]:
    return dict(t.split("=", 1) for t in toks if "=" in t)


def test_both_kits_write_the_same_subckt_line():
    lines = {k: re.findall(r"^\.subckt .*$", t, re.M) for k, t in (("sky130A", SKY_SCHEM), ("ihp-sg13g2", SG_SCHEM))}
    assert lines["sky130A"] == lines["ihp-sg13g2"] == [
        ".subckt integrator inp inn sump sumn outp outn vcm ibias vdd vss"]


def test_sky130_schematic_is_unchanged():
    # The planted faults patch exact lines of this schematic; it is the one the SKY130 records were made on.
    assert SKY_SCHEM == (CASES / "integrator" / "schematic_sky130A.spice").read_text()


def test_sg13g2_device_lines_use_the_kit_convention():
    assert re.search(r"^xamp_xm1 xamp_d1a sump xamp_tail vss sg13_lv_nmos w=5u l=0.5u ng=1 m=6$", SG_SCHEM, re.M)
    assert re.search(r"^xamp_xm1c xamp_o1a xamp_vcas xamp_d1a vss sg13_lv_nmos ", SG_SCHEM, re.M)
    models = {d["model"]: d for d in SG["devices"].values()}
    for toks in _device_lines(SG_SCHEM):
        model = [t for t in toks if "=" not in t][-1]
        assert model in models, toks
        d = models[model]
        assert len([t for t in toks if "=" not in t]) == len(d["pins"]) + 2, toks
        p = _params(toks)
        assert list(p) == d["params"], toks
        for k in ("w", "l"):
            assert re.fullmatch(r"\d+(\.\d+)?u", p[k]), toks
        w, l = float(p["w"][:-1]), float(p["l"][:-1])
        if model.startswith("sg13_lv_"):
            assert p["ng"] == "1" and w <= 10, toks          # one finger per unit, m for multiplicity
        elif model == "rhigh":
            assert p["w"] == "0.5u" and l <= 40 and p["m"] == "1", toks
        else:
            assert w == l <= 75, toks                         # square MIM units of the DRC deck's size


def test_sg13g2_r_and_c_come_from_synth_cifb_file():
    r, c = generator._synth_rc("ihp-sg13g2")
    assert r == pytest.approx(66.07e3, rel=2e-3) and c == pytest.approx(34.22e-12, rel=2e-3)
    prm = generator.params_for(SG)
    assert (prm.r, prm.c) == (r, c)
    rl = generator.res_length(SG, r)
    side = generator.mim_side(SG, c, prm.c_units)
    assert re.search(rf"^xrip inp sump vss rhigh w=0.5u l={rl:g}u m=1$", SG_SCHEM, re.M)
    assert re.search(rf"^xcfp sump outn cap_cmim w={side:g}u l={side:g}u m={prm.c_units}$", SG_SCHEM, re.M)
    # the sizes give back the file's values at the kit's sizing constants within the sizes' rounding
    s = SG["sizing"]
    assert s["hres"]["r_ends"] + s["hres"]["ohm_per_um"] * rl == pytest.approx(r, rel=1e-3)
    assert prm.c_units * s["mimcap"]["f_per_um2"] * (side + s["mimcap"]["dw"]) ** 2 == pytest.approx(c, rel=1e-3)


@pytest.mark.parametrize("edit,msg", [
    (lambda t: t.replace("r_in = 66070.", "r_in = -66070."), "r_in"),
    (lambda t: re.sub(r'(\[kit\."ihp-sg13g2"\.components\]\n)r_in = [^\n]*\n', r"\1", t), "r_in"),
    (lambda t: t.replace('[kit."ihp-sg13g2".components]', '[kit."ihp-sg13g2".parts]'), "components"),
    (lambda t: t.replace("c1 = 3.42", "c1 = 'x3.42", 1), "cannot be read"),
], ids=["negative R", "R missing", "no components table", "garbled TOML"])
def test_garbled_synth_file_is_refused(tmp_path, edit, msg):
    text = generator.SYNTH_FILE.read_text()
    changed = edit(text)
    assert changed != text
    bad = tmp_path / "cifb.toml"
    bad.write_text(changed)
    with pytest.raises(Exception, match=msg):
        generator._synth_rc("ihp-sg13g2", bad)


def test_unknown_kit_has_no_parameters():
    kit = copy.deepcopy(SG)
    kit["kit"]["name"] = "otherkit"
    with pytest.raises(ValueError, match="otherkit"):
        generator.params_for(kit)


def test_benches_bias_current_is_each_kits():
    # The flow builds the benches without the kit's parameters (measure.benches(load)): each kit's ibias must be
    # the default.
    for kit in (SKY, SG):
        load = topology_load(kit["kit"]["name"], "cifb")
        default = dict(measure.benches(load)[0].extra)
        assert dict(measure.benches(load, generator.params_for(kit))[0].extra) == default
        assert default["ibias"] == f"{generator.params_for(kit).ibias:g}"


def test_probe_takes_fet_models_from_every_kit():
    assert probe.fet_models() >= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sg13_lv_nmos",
                                   "sg13_lv_pmos"}
    v = probe.variant(SG_SCHEM)
    assert "'sump': 1, 'sumn': 1, 'outp': 2, 'outn': 2, 'scm': 1" in v.splitlines()[0]
    assert re.search(r"^xamp_xm1 xamp_d1a sumpg ", v, re.M)
    assert re.search(r"^xamp_xm5 outpd xamp_o1a ", v, re.M)
    # with the FET models not named, no FET terminal is found and the variant is refused
    with pytest.raises(probe.ProbeError, match="no FET terminal"):
        probe.variant(SG_SCHEM, fets=frozenset({"sky130_fd_pr__nfet_01v8"}))


def test_cells_read_synth_without_an_import_cycle():
    # irtad.synth.checks (the reader the generator uses) must not import cells or flow
    code = ("import sys, irtad.synth.checks; bad = [m for m in sys.modules if m.startswith('irtad.cells') "
            "or m == 'irtad.flow']; print(bad); sys.exit(1 if bad else 0)")
    p = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_sg13g2_topology_options_are_parameters_of_the_one_generator():
    # The SKY130 sizes draw none of the options; SG13G2's draw each one, from the same amplifier().
    for opt, names in (("pair_cascode", ("xamp_xm1c", "xamp_xm2c", "xamp_xmcd", "xamp_xmcp")),
                       ("nulling_fet", ("xamp_xmza", "xamp_xmzb")),
                       ("tail_cascode", ("xamp_xm0c", "xamp_xmtd", "xamp_xmtp")),
                       ("cm1_bypass", ("xamp_xcba", "xamp_xcbb")), ("out_bypass", ("xamp_xcsa", "xamp_xcsb"))):
        assert getattr(generator.AmpSizes(), opt) is None
        assert getattr(generator.SG13G2_AMP, opt) is not None
        for n in names:
            assert re.search(rf"^{n} ", SG_SCHEM, re.M), n
            assert not re.search(rf"^{n} ", SKY_SCHEM, re.M), n
    bad = generator.replace(generator.SG13G2_AMP, cas_diode=None)
    with pytest.raises(ValueError, match="cas_diode"):
        generator.schematic(SG, generator.replace(generator.params_for(SG), amp=bad))


def test_sg13g2_amp_current_mirrors_share_units():
    # Every nfet mirrored from the ibias diode has its L; the second stage mirrors the first-stage loads.
    a = generator.SG13G2_AMP
    assert a.tail.l == a.vbp_n.l == a.bias_diode.l
    assert (a.cs_p.w, a.cs_p.l) == (a.load_cm.w, a.load_cm.l)

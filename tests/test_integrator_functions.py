"""The integrator cell's functions against stored reference data: figures, independent checks, the loop-probe
variant, the generator's sizing and netlist."""

from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest

from irtad.cells.integrator import generator, measure, probe
from irtad.kit import load_kit

CASES = Path(__file__).parent / "cases" / "integrator"
REF = json.loads((CASES / "raw_extracted.json").read_text())
KIT = load_kit("sky130A")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_figures_equal_stored_reference(corner):
    assert measure.figures(REF["raw"][corner]) == REF["figures"][corner]


def test_reported_ugf_and_pm_are_middlebrooks_and_differ_from_tians():
    raw = REF["raw"]["tt"]
    f = measure.figures(raw)
    assert f["ugf"] == raw["lg_middlebrook"]["ugf_mb"] and f["pm"] == raw["lg_middlebrook"]["pm_mb"]
    assert f["ugf_tian"] == raw["lg_tian"]["ugf"] and f["pm_tian"] == raw["lg_tian"]["pm"]


def test_pm_min_is_the_least_of_both_methods_both_orders():
    raw = copy.deepcopy(REF["raw"]["tt"])
    raw["lg_middlebrook"]["pm_min_mb"], raw["lg_tian"]["pm_min"] = 40.0, 50.0
    assert measure.figures(raw)["pm_min"] == 40.0
    raw["lg_middlebrook"]["pm_min_mb"], raw["lg_tian"]["pm_min"] = 50.0, 40.0
    assert measure.figures(raw)["pm_min"] == 40.0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cross_checks_pass_on_stored_reference(corner):
    checks = measure.cross_checks(REF["raw"][corner])
    assert checks and all(ok for ok, _ in checks.values()), checks


def _with(corner, bench, key, value):
    raw = copy.deepcopy(REF["raw"][corner])
    raw[bench][key] = value(raw[bench][key]) if callable(value) else value
    return raw


def _failed(raw):
    return [name for name, (ok, _) in measure.cross_checks(raw).items() if not ok]


@pytest.mark.parametrize("bench,key,change,failing", [
    ("lg_middlebrook", "ugf_mb", lambda v: 2 * v, "ugf: Middlebrook vs Tian"),
    ("lg_middlebrook", "ugf_mb", lambda v: v / 2, "ugf: Middlebrook vs Tian"),
    ("lg_middlebrook", "pm_mb", lambda v: -v, "pm: Middlebrook vs Tian"),
    ("dc_gain_slope", "dc_gain_slope", lambda v: v - 6.02, "dc_gain: AC ratio vs DC transfer slope"),
    ("op", "idd_kcl", lambda v: 2 * v, "idd: supply pin vs sum of the other pins' currents"),
    ("op", "idd_kcl", lambda v: -v, "idd: supply pin vs sum of the other pins' currents"),
    ("cmfb_middlebrook", "cmfb_ugf_mb", lambda v: 2 * v, "cmfb_ugf: Middlebrook vs Tian"),
    ("cmfb_middlebrook", "cmfb_pm_mb", lambda v: -v, "cmfb_pm: Middlebrook vs Tian"),
    ("cm_all_middlebrook", "cm_ugf_mb", lambda v: v / 2, "cm_all_ugf: Middlebrook vs Tian"),
    ("cm_all_middlebrook", "cm_pm_mb", lambda v: -v, "cm_all_pm: Middlebrook vs Tian"),
    ("noise", "h_1k", lambda v: 2 * v, "vn_1k: .noise input referral vs output noise over the AC transfer"),
    ("noise", "vout_1k", lambda v: v / 2, "vn_1k: .noise input referral vs output noise over the AC transfer"),
    ("noise", "op_outcm", lambda v: v + 0.5, "operating point of bench noise"),
    ("noise", "op_outdm", lambda v: 48.0, "operating point of bench noise"),
])
def test_cross_checks_catch_factor_two_sign_and_far_operating_point(bench, key, change, failing):
    assert _failed(_with("tt", bench, key, change)) == [failing]


@pytest.mark.parametrize("bench,key,tol,kind", [
    ("dc_gain_slope", "dc_gain_slope", measure.GAIN_DB_TOL, "abs"),
    ("lg_middlebrook", "pm_mb", measure.PM_DEG_TOL, "abs"),
    ("lg_middlebrook", "ugf_mb", measure.UGF_REL_TOL, "rel"),
])
@pytest.mark.parametrize("side", [+1, -1])
def test_cross_check_just_inside_passes_just_past_fails(bench, key, tol, kind, side):
    raw = REF["raw"]["tt"]
    ref = {"dc_gain_slope": raw["dc_gain"]["dc_gain"], "pm_mb": raw["lg_tian"]["pm"],
           "ugf_mb": raw["lg_tian"]["ugf"]}[key]
    if kind == "abs":
        inside, past = ref + side * tol * 0.99, ref + side * tol * 1.01
    else:
        inside, past = ref * (1 + side * tol * 0.99), ref * (1 + side * tol * 1.01)
    assert _failed(_with("tt", bench, key, inside)) == []
    assert len(_failed(_with("tt", bench, key, past))) == 1


def test_dc_slope_bench_may_rail_its_outputs_but_not_move_the_cm():
    assert _failed(_with("tt", "dc_gain_slope", "op_outdm", 1.5)) == []
    assert _failed(_with("tt", "dc_gain_slope", "op_outcm", lambda v: v + 0.1)) != []


def test_missing_bench_output_is_an_error():
    raw = copy.deepcopy(REF["raw"]["tt"])
    del raw["lg_tian"]["pm"]
    with pytest.raises(KeyError):
        measure.cross_checks(raw)
    with pytest.raises(KeyError):
        measure.figures(raw)


# --- the loop-probe variant -------------------------------------------------------------------------------

SCHEM = generator.schematic(KIT)
EXTRACTED_CASE = (CASES / "extracted_excerpt.spice").read_text()


def test_variant_of_schematic_moves_exactly_the_loop_terminals():
    v = probe.variant(SCHEM)
    head = v.splitlines()[0]
    assert "'sump': 1, 'sumn': 1, 'outp': 2, 'outn': 2, 'scm': 1" in head
    assert re.search(r"^\.subckt integrator_lg inp inn sump sumn outp outn vcm ibias vdd vss "
                     r"sumpg sumng outpd outnd scm scmg$", v, re.M)
    assert re.search(r"^xamp_xm1 xamp_o1a sumpg ", v, re.M)
    assert re.search(r"^xamp_xmc1 xamp_ca scmg ", v, re.M)
    assert re.search(r"^xamp_xrsa9 xamp_rsa_9 scm vss", v, re.M)
    assert re.search(r"^xcfp sump outn ", v, re.M)   # the integrating cap stays on the summing node


def test_variant_of_extracted_netlist_takes_every_node_of_a_net():
    v = probe.variant(EXTRACTED_CASE)
    assert "'sump': 2, 'sumn': 1, 'outp': 1, 'outn': 1, 'scm': 1" in v.splitlines()[0]
    assert re.search(r"^X3 xamp_o1a\.t2 sumpg ", v, re.M) and re.search(r"^X7 xamp_o1a\.t3 sumpg ", v, re.M)
    assert re.search(r"^R9 scm xamp_scm\.t1 ", v, re.M)          # first node of the sense net becomes the pin
    assert re.search(r"^C1 sump\.t1 vss ", v, re.M)              # parasitics stay on their nodes


@pytest.mark.parametrize("drop,msg", [("xamp_scm", "CM sense net"), ("sumn", "sumn")])
def test_variant_refuses_a_netlist_it_cannot_break(drop, msg):
    text = "\n".join(ln for ln in EXTRACTED_CASE.splitlines()
                     if not (ln.startswith(("X", "R", "C")) and re.search(rf"\b{drop}(\.t\d+)?\b", ln)))
    with pytest.raises(probe.ProbeError, match=msg):
        probe.variant(text)


def test_variant_refuses_a_netlist_without_the_cell():
    with pytest.raises(probe.ProbeError):
        probe.variant(".subckt other a b\n.ends other\n")


# --- the generator -----------------------------------------------------------------------------------------

def test_schematic_is_one_subckt_with_the_declared_pins():
    subckts = re.findall(r"^\.subckt (\S+) (.*)$", SCHEM, re.M)
    assert subckts == [("integrator", " ".join(generator.PINS))]
    assert generator.PINS == ["inp", "inn", "sump", "sumn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]
    assert SCHEM.rstrip().endswith(".ends integrator")


def test_schematic_devices_are_kit_devices_only():
    models = {d["model"] for d in KIT["devices"].values()}
    for line in SCHEM.splitlines():
        if line.startswith(("*", ".")):
            continue
        toks = line.split()
        model = [t for t in toks if "=" not in t][-1]
        assert model in models, line
        assert not re.search(r"\b[wl]=[0-9.]+[a-z]", line), line


def test_resistor_and_cap_sizing_against_the_model_values():
    # 100 kOhm and 7.5 pF per side, from the kit's nominal model constants (values read off the tt model).
    assert generator.res_length(KIT, 100e3) == 13.59
    assert generator.mim_side(KIT, 7.5e-12, 5) == 27.24
    assert generator.res_length(KIT, 200e3) == pytest.approx((200e3 - 223.9) / 7375.9 + 0.0592, abs=0.006)
    with pytest.raises(ValueError):
        generator.mim_side(KIT, 7.5e-12, 1)      # one unit would be 61 um, past the generator's 30 um


def test_integrator_r_and_c_lines():
    assert re.search(r"^xrip inp sump vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1$", SCHEM, re.M)
    assert re.search(r"^xrin inn sumn vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1$", SCHEM, re.M)
    assert re.search(r"^xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=5$", SCHEM, re.M)
    assert re.search(r"^xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=5$", SCHEM, re.M)


def test_input_pair_is_the_sized_pair():
    p = generator.AmpSizes().pair
    for name, gate in (("xamp_xm1", "sump"), ("xamp_xm2", "sumn")):
        m = re.search(rf"^{name} xamp_o1[ab] {gate} xamp_tail vss sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) "
                      rf"nf=(\d+) m=(\d+)$", SCHEM, re.M)
        assert m and (float(m[1]), float(m[2]), int(m[3]), int(m[4])) == (p.w, p.l, p.nf, p.m)

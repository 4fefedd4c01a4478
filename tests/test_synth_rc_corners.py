"""irtad.synth.rc_corners: each kit's RC corners and densities, measured by ngspice with the kit's corner models.

Held against: the specification's words for each corner (ss: high R and C, ff: low, tt: the reference); the
model files' own parameters, read here with regular expressions and no code of the module (an independent
method: it catches a swapped corner and a factor of 2); a probe deck of this file's own at one temperature (the
kit's corner sections alone, with a FET current too); the kit file's [sizing.*] constants; and a stored
reference written by the module. Nothing expected is typed: the expected numbers come from the model files, the
specification or the measurement.

Figures measured for this file (`.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_synth_rc_corners.py`
on commit 7ab54b3, ngspice 45; the stored reference tests/cases/synth/rc_corners.toml holds them in full):
  sky130A, xhigh_po_0p35 l = 50 um (0.1 V) and cap_mim_m3_1 20 x 20 um:
    tt 27 C: 368.584 kOhm, 812.045 fF; ss 125 C: R +14.99 %, C +12.55 %, RC +29.42 %;
    ff -40 C: R -15.00 %, C -11.84 %, RC -25.06 %.
    The model card's body temperature coefficient (tc1 = -1.47e-3 - 5e-7 rs per K, tc2 = 2.7e-6, tnom 25 C) is not
    applied by ngspice: with it the file implies R -11.6 % at ss and -0.8 % at ff (listed misses).
  ihp-sg13g2, rhigh w = 0.5 um l = 50 um and cap_cmim 20 x 20 um:
    tt 27 C: 162.225 kOhm, 603.200 fF; ss 125 C: R -0.69 %, C +9.99 %, RC +9.23 %;
    ff -40 C: R -12.68 %, C -9.97 %, RC -21.38 %. rhigh's tc1 = -2300 ppm/K cancels res_wcs's +25 % at 125 C
    (listed miss: ss R is not high).
  Densities at tt 27 C: sky130A 7375.9 ohm/um at w 0.35 (2581.6 ohm per drawn square), ends -213 ohm
  (r_ends - ohm_per_um * dl), MIM 2.000 fF/um2, dw 0.150 um; ihp-sg13g2 3238.1 ohm/um at w 0.5 (1619.1 ohm per
  drawn square), ends 320 ohm, MIM 1.500 fF/um2, 0.040 fF/um of perimeter (dw 0.0533 um).
"""

from __future__ import annotations

import copy
import math
import os
import re
import stat
import tomllib
from pathlib import Path

import pytest

from copies import kit_files_copy
from irtad.corners import corner_conditions, corner_def, corner_lib
from irtad.kit import known_kits, load_kit, pdk_root
from irtad.ngspice import run_deck
from irtad.spec import load_spec
from irtad.synth import rc_corners
from irtad.synth.rc_corners import RCCornerError, densities, measure_rc, rc_window
from verdicts import ChecksDisagree, CornerNotShown

SPEC = load_spec()
KITS = list(SPEC["kits"])
CORNERS = list(SPEC["corners"])
CONDITIONS = SPEC["corner_conditions"]
REFERENCE = Path(__file__).parent / "cases" / "synth" / "rc_corners.toml"

# The specification's words against the typical corner: "high"/"fast" at least STEP above, "low"/"slow" at least
# STEP below, "nominal"/"typical" equal to SAME (the typical corner is the reference itself).
STEP = 0.05
SAME = 1e-12
WORDS = {"typical": 0, "nominal": 0, "fast": +1, "high": +1, "slow": -1, "low": -1}
QUANTITIES = {"res": "r", "cap": "c"}        # the specification's key -> the quantity measured
FILE_TOL = 0.02          # measured corner ratio against the ratio the model files imply
SIZING_TOL = 0.01        # the kit file's sizing constants against the measured densities
PROBE_TOL = 1e-5         # two decks with the same models at the same temperature (ngspice prints 6 digits)
REF_REL = 1e-6           # the stored reference against a new measurement


def word_ok(ratio: float, word: str) -> bool:
    sense = WORDS[word]
    if sense == 0:
        return abs(ratio - 1) <= SAME
    return ratio >= 1 + STEP if sense > 0 else ratio <= 1 - STEP


# ---- fixtures: the measurements ----

@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    base = tmp_path_factory.mktemp("rc")
    return {k: measure_rc(k, run_dir=base) for k in KITS}


@pytest.fixture(scope="module")
def dens(tmp_path_factory):
    base = tmp_path_factory.mktemp("dens")
    return {k: densities(k, run_dir=base) for k in KITS}


# This file's own probe: one deck per kit and corner at the typical corner's temperature, so that only the
# corner's models differ; the resistor and capacitor of the module's sizes and an n-FET at the kit's nominal supply.
FET_SIZES_UM = {"nmos": {"w": 1.0, "l": 0.15}}


def _size(kit: dict, um: float) -> str:
    return f"{um:g}" if kit["kit"]["netlist_length_unit"] == "um" else f"{um:g}u"


def _probe_deck(kit: dict, corner: str, temp: float) -> str:
    d = kit["devices"]
    vdd = SPEC["nominal_vdd"][kit["kit"]["name"]]
    w_res = kit["sizing"]["hres"]["w"]
    res_w = f" w={_size(kit, w_res)}" if "w" in d["hres"]["params"] else ""
    fet = {p: _size(kit, v) for p, v in FET_SIZES_UM["nmos"].items()}
    fingers = "nf" if "nf" in d["nmos"]["params"] else "ng"
    return "\n".join([
        f"* probe of the corner sections: {kit['kit']['name']} {corner}",
        corner_lib(kit, corner).rstrip("\n"),
        f".temp {temp}",
        f"vr r 0 dc {rc_corners.RES_V}",
        f"xr r 0 0 {d['hres']['model']}{res_w} l={_size(kit, rc_corners.RES_L_UM)} m=1",
        "vc c 0 dc 0 ac 1",
        f"xc c 0 {d['mimcap']['model']} w={_size(kit, rc_corners.MIM_SIDE_UM)} "
        f"l={_size(kit, rc_corners.MIM_SIDE_UM)} m=1",
        f"vd d 0 dc {vdd}",
        f"vg g 0 dc {vdd}",
        f"xm d g 0 0 {d['nmos']['model']} w={fet['w']} l={fet['l']} {fingers}=1 m=1",
        ".control", "op",
        f"let rr = {rc_corners.RES_V}/(-i(vr))", "echo IRTAD r $&rr",
        "let idn = -i(vd)", "echo IRTAD fet $&idn",
        "ac lin 1 1e6 1e6", "let cc = mag(i(vc))/(2*pi*1e6)", "echo IRTAD c $&cc",
        "echo IRTAD_END", ".endc", ".end", ""])


@pytest.fixture(scope="module")
def library_probe(tmp_path_factory):
    """{kit: {corner: {"r", "c", "fet"}}} at the typical corner's temperature."""
    base = tmp_path_factory.mktemp("probe")
    out = {}
    for k in KITS:
        kit = load_kit(k)
        temp = corner_conditions(kit, "tt")[1]
        out[k] = {c: run_deck(_probe_deck(kit, c, temp), base / k / c, kit, ["r", "c", "fet"], timeout_s=300)
                  for c in CORNERS}
    return out


def test_every_kit_of_the_specification_is_measured(rc, dens):
    """Each kit file is a kit of the specification and the other way round; both are measured, none skipped."""
    assert sorted(known_kits()) == sorted(KITS)
    assert set(rc) == set(dens) == set(KITS)
    for k in KITS:
        assert set(rc[k]) == set(CORNERS)
        for c in CORNERS:
            assert set(rc[k][c]) == set(rc_corners.RC_KEYS)
            assert all(math.isfinite(v) for v in rc[k][c].values())


# ---- the specification's words ----

def word_mismatches(ratios: dict[str, dict[str, float]], conditions: dict) -> list[tuple[str, str]]:
    """(corner, "res"/"cap"/"fet") of each measured ratio to typical that does not show the specification's word."""
    return [(c, key) for c in ratios for key, ratio in ratios[c].items() if not word_ok(ratio, conditions[c][key])]


CASES_WORDS = [(k, c, key) for k in KITS for c in CORNERS for key in QUANTITIES]


@pytest.mark.parametrize("kit_name, corner, key", CASES_WORDS, ids=[f"{k}-{c}-{key}" for k, c, key in CASES_WORDS])
def test_measured_corner_shows_the_specifications_word(rc, kit_name, corner, key):
    """At the corner's own models and temperature (measure_rc): R and C high by at least 5 % at ss, low by at
    least 5 % at ff, the typical corner the reference."""
    ratio = 1 + rc[kit_name][corner][f"{QUANTITIES[key]}_rel"]
    word = CONDITIONS[corner][key]
    if not word_ok(ratio, word):
        raise CornerNotShown(f"{kit_name} {corner}: {key} ratio to typical {ratio:.5f}, the specification says "
                             f"'{word}' (at least {STEP:.0%} away, or the reference itself)")


CASES_SECTIONS = [(k, c, key) for k in KITS for c in CORNERS for key in ("fet", "res", "cap")]


@pytest.mark.parametrize("kit_name, corner, key", CASES_SECTIONS,
                         ids=[f"{k}-{c}-{key}" for k, c, key in CASES_SECTIONS])
def test_kit_corner_sections_show_the_words_at_one_temperature(library_probe, kit_name, corner, key):
    """The kit file's realisation of each corner, its models alone (all corners at the typical temperature): the
    FET current slow or fast, R and C high or low. On SG13G2 this shows which of res_wcs/res_bcs raises rhigh and
    which of cap_wcs/cap_bcs raises cap_cmim."""
    q = {"fet": "fet", "res": "r", "cap": "c"}[key]
    p = library_probe[kit_name]
    ratio = p[corner][q] / p["tt"][q]
    if not word_ok(ratio, CONDITIONS[corner][key]):
        raise CornerNotShown(f"{kit_name} {corner} at one temperature: {key} ratio {ratio:.5f}, "
                             f"the specification says '{CONDITIONS[corner][key]}'")


CASES_PLANT = [(c, key, side) for c in CORNERS for key in QUANTITIES for side in (+1, -1)]


@pytest.mark.parametrize("corner, key, side", CASES_PLANT)
def test_word_check_just_past_and_just_inside(corner, key, side):
    """Planted ratios, one item of one corner moved while the rest show their words. For the reference word:
    just past 1 + side*SAME fails, just inside passes. For a moving word: side +1 puts the item just short of its
    STEP bound (fails) and just beyond it (passes); side -1 puts it on the other side of typical (fails)."""
    good = {c: {k: 1 + 1.5 * STEP * WORDS[CONDITIONS[c][k]] for k in QUANTITIES} for c in CORNERS}
    assert word_mismatches(good, CONDITIONS) == []
    sense = WORDS[CONDITIONS[corner][key]]
    d = 1e-6
    if sense == 0:
        cases = [(1 + side * SAME * 2, [(corner, key)]), (1 + side * SAME * 0.5, [])]
    elif side > 0:
        bound = 1 + sense * STEP
        cases = [(bound - sense * d, [(corner, key)]), (bound + sense * d, [])]
    else:
        cases = [(1 - sense * (STEP + d), [(corner, key)]), (1 - sense * d, [(corner, key)])]
    for ratio, want in cases:
        planted = copy.deepcopy(good)
        planted[corner][key] = ratio
        assert word_mismatches(planted, CONDITIONS) == want, (ratio, want)


# ---- the model files' own parameters (read here, independently of irtad.synth.rc_corners) ----

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _read(path: Path) -> str:
    if not path.is_file():
        raise AssertionError(f"model file not found: {path}")
    return path.read_text()


def _one(pattern: str, text: str, where: str, flags: int = re.MULTILINE) -> re.Match:
    found = list(re.finditer(pattern, text, flags))
    assert len(found) == 1, f"{where}: {len(found)} matches of {pattern!r}"
    return found[0]


def _product(expr: str) -> float:
    """A number or a product of numbers ('0.9*1.5E-15')."""
    parts = expr.split("*")
    assert all(re.fullmatch(_NUM, p.strip()) for p in parts), expr
    return math.prod(float(p) for p in parts)


def _section(text: str, name: str, where: str) -> str:
    m = _one(rf"^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl\b", text.replace("\r", ""), where,
             re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return m.group(1)


def _sky130_param(path: Path, name: str, corner_factor: float) -> float:
    m = _one(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{({_NUM})\+corner_factor\*({_NUM})\}}", _read(path), str(path))
    return float(m.group(1)) + corner_factor * float(m.group(2))


def file_values(kit_name: str, corner: str) -> dict:
    """What the model files give for the corner: {"rsh": sheet resistance, "tc": (tc1, tc2, tnom) of the resistor
    body, "carea": F/um2, "cperim": F/um of perimeter, "ctc": (tc1, tc2, tnom) of the capacitor, and for the
    densities "ohm_per_um", "r_end", "dw_um"} at the kit's probe width."""
    kit = load_kit(kit_name)
    c = corner_def(kit, corner)
    w = kit["sizing"]["hres"]["w"]
    root = pdk_root()
    if kit["models"]["style"] == "combined":
        lib = root / kit["models"]["library"]
        cont = root / kit["models"]["continuous_dir"]
        cf = float(_one(rf"^\.param corner_factor=({_NUM})\s*$", _section(_read(lib), c["fet"], str(lib)),
                        str(lib)).group(1))
        rs = _sky130_param(cont / f"parameters_res_{c['res']}.spice", "sw_sky130_fd_pr__res_xhigh_po_rs", cf)
        ca = _sky130_param(cont / f"parameters_cap_{c['cap']}.spice", "sw_cap_mim_ca", cf)
        dw_m = _sky130_param(cont / f"parameters_cap_{c['cap']}.spice", "sw_cap_mim_dw", cf)
        polycd = _sky130_param(cont / f"parameters_fet_{c['fet']}.spice", "sw_polycd", cf)
        res_file = cont / "models_resistors.spice"
        block = _one(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends sky130_fd_pr__res_xhigh_po\s*$",
                     _read(res_file).replace("\r", ""), str(res_file), re.MULTILINE | re.DOTALL).group(0)
        tc = _one(rf"^\.model resbody r tc1 = \{{({_NUM})({_NUM})\*sw_sky130_fd_pr__res_xhigh_po_rs\}} "
                  rf"tc2 = ({_NUM}) tnom = ({_NUM})\s*$", block, "resbody")
        tc1 = float(tc.group(1)) + float(tc.group(2)) * rs
        dl = float(_one(rf"leff = \{{l-({_NUM})\}}", block, "leff").group(1))
        wd = float(_one(rf"weff = \{{w-({_NUM})\+2\*sw_polycd\}}", block, "weff").group(1))
        crowd = _one(rf"rbody0 = \{{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-({_NUM})\*max\(({_NUM})-w,0\)\)\}}",
                     block, "rbody0")
        head = _one(rf"rhead0 = \{{({_NUM})/\(weff-{_NUM}\*max\({_NUM}-w,0\)\+({_NUM})\)\}}", block, "rhead0")
        weff = w - wd + 2 * polycd
        weffc = weff - float(crowd.group(1)) * max(float(crowd.group(2)) - w, 0)
        rhead = float(head.group(1)) / (weffc + float(head.group(2)))
        cap_file = cont / "models_capacitors.spice"
        mim = _one(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s.*?^\.ends sky130_fd_pr__cap_mim_m3_1\s*$",
                   _read(cap_file).replace("\r", ""), str(cap_file), re.MULTILINE | re.DOTALL).group(0)
        # the model's capacitance: ca * (w + dw) * (l + dw) with dw in um; no temperature coefficient
        _one(r"wc = \{w\+sw_cap_mim_dw\*1e6\}", mim, "mim wc")
        assert not re.search(r"\btc[12]?\s*=", mim, re.IGNORECASE), "the MIM model has a temperature coefficient"
        return {"rsh": rs, "tc": (tc1, float(tc.group(3)), float(tc.group(4))), "carea": ca,
                "cperim": ca * dw_m * 1e6 / 2, "ccorner": ca * (dw_m * 1e6) ** 2, "ctc": (0.0, 0.0, 27.0),
                "ohm_per_um": rs / weffc, "r_end": 2 * rhead - rs * dl / weffc, "dw_um": dw_m * 1e6}
    # sections style (ihp-sg13g2)
    res_lib, cap_lib = root / kit["models"]["res_library"], root / kit["models"]["cap_library"]
    rsh = float(_one(rf"^\s*\.param rsh_rhigh\s*=\s*({_NUM})\s*$", _section(_read(res_lib), c["res"], str(res_lib)),
                     str(res_lib)).group(1))
    carea = _product(_one(r"^\s*\.param cap_carea\s*=\s*(\S+)\s*$", _section(_read(cap_lib), c["cap"], str(cap_lib)),
                          str(cap_lib)).group(1))
    res_mod = res_lib.parent / "resistors_mod.lib"
    rhigh = _one(r"^\.subckt rhigh\s.*?^\.ends rhigh\s*$", _read(res_mod).replace("\r", ""), str(res_mod),
                 re.MULTILINE | re.DOTALL).group(0)
    tc1 = float(_one(rf"^\+tc1=({_NUM})\s*$", rhigh, "rhigh tc1").group(1))
    tc2 = float(_one(rf"^\+tc2=({_NUM})\s*$", rhigh, "rhigh tc2").group(1))
    assert "tnom" not in rhigh.lower()   # then ngspice's nominal temperature, 27 C (printed as TNOM in each run)
    wd = float(_one(rf"^\+weff=w-({_NUM})\s*$", rhigh, "rhigh weff").group(1))
    xw = float(_one(rf"^\+xw=({_NUM})\s*$", rhigh, "rhigh xw").group(1))
    rzspec = float(_one(rf"^\+rzspec=({_NUM})\s*$", rhigh, "rhigh rzspec").group(1))
    _one(r"^\+leff=\(b\+1\)\*l\+", rhigh, "rhigh leff")       # leff = l at b = 0 (no bends)
    cap_mod = cap_lib.parent / "capacitors_mod.lib"
    core = _one(rf"^\.model cmim_core C \(TC1=({_NUM}) TC2=({_NUM}) TNOM=({_NUM}) CJ=cap_carea CJSW=({_NUM})\)\s*$",
                _read(cap_mod), str(cap_mod))
    weff_um = w - wd * 1e6 + xw
    cjsw = float(core.group(4))
    return {"rsh": rsh, "tc": (tc1, tc2, 27.0), "carea": carea, "cperim": cjsw, "ccorner": 0.0,
            "ctc": (float(core.group(1)), float(core.group(2)), float(core.group(3))),
            "ohm_per_um": rsh / weff_um, "r_end": 2 * rzspec / (w * 1e-6), "dw_um": 2 * cjsw / carea}


def _tfac(tc: tuple[float, float, float], temp: float) -> float:
    t1, t2, tnom = tc
    return 1 + t1 * (temp - tnom) + t2 * (temp - tnom) ** 2


def file_ratio(kit_name: str, corner: str, key: str, temp: float, temp_tt: float) -> float:
    """The corner's R (C) over the typical corner's, as the model files give it: the sheet resistance (area
    capacitance) ratio times the temperature factors. The resistor's ends (under 0.2 % of the 50 um resistor on
    either kit) are left out; the capacitor is carea s^2 + cperim 4 s + ccorner for the probe's side s."""
    v, t = file_values(kit_name, corner), file_values(kit_name, "tt")
    if key == "res":
        return v["rsh"] * _tfac(v["tc"], temp) / (t["rsh"] * _tfac(t["tc"], temp_tt))
    s = rc_corners.MIM_SIDE_UM

    def cap(x):
        return x["carea"] * s * s + x["cperim"] * 4 * s + x["ccorner"]
    return cap(v) * _tfac(v["ctc"], temp) / (cap(t) * _tfac(t["ctc"], temp_tt))


def ratio_mismatches(measured: dict, implied: dict, tol: float = FILE_TOL) -> list:
    """Keys whose measured ratio differs from the implied one by more than tol (relative)."""
    return [k for k in measured if abs(measured[k] / implied[k] - 1) > tol]


CASES_FILE = [(k, c, key) for k in KITS for c in CORNERS if c != "tt" for key in QUANTITIES]
IDS_FILE = [f"{k}-{c}-{key}" for k, c, key in CASES_FILE]


@pytest.mark.parametrize("kit_name, corner, key", CASES_FILE, ids=IDS_FILE)
def test_corner_ratio_equals_the_model_files_at_one_temperature(library_probe, kit_name, corner, key):
    """The kit's corner sections alone (this file's probe, all at the typical temperature) against the ratio of
    the files' sheet resistance (area capacitance): within 2 %."""
    temp = corner_conditions(kit_name, "tt")[1]
    q = QUANTITIES[key]
    measured = library_probe[kit_name][corner][q] / library_probe[kit_name]["tt"][q]
    implied = file_ratio(kit_name, corner, key, temp, temp)
    if ratio_mismatches({key: measured}, {key: implied}):
        raise ChecksDisagree(f"{kit_name} {corner} {key} at {temp} C: ngspice {measured:.5f}, files {implied:.5f}")


@pytest.mark.parametrize("kit_name, corner, key", CASES_FILE, ids=IDS_FILE)
def test_corner_ratio_equals_the_model_files_at_the_corners_temperature(rc, kit_name, corner, key):
    """measure_rc's ratio (the corner's models at its temperature) against the files' process ratio times their
    temperature coefficients: within 2 %."""
    temp, temp_tt = corner_conditions(kit_name, corner)[1], corner_conditions(kit_name, "tt")[1]
    measured = 1 + rc[kit_name][corner][f"{QUANTITIES[key]}_rel"]
    implied = file_ratio(kit_name, corner, key, temp, temp_tt)
    if ratio_mismatches({key: measured}, {key: implied}):
        raise ChecksDisagree(f"{kit_name} {corner} {key} at {temp} C: ngspice {measured:.5f}, model files "
                             f"{implied:.5f}")


def test_file_ratio_check_catches_a_swapped_corner_and_a_factor_of_two():
    """Planted: the files' ratios of ss and ff swapped, or one doubled, are named; moved just past 2 % named,
    just inside not."""
    implied = {"ss": 1.15, "ff": 0.85}
    assert ratio_mismatches(dict(implied), implied) == []
    assert ratio_mismatches({"ss": implied["ff"], "ff": implied["ss"]}, implied) == ["ss", "ff"]
    assert ratio_mismatches({"ss": 2 * implied["ss"], "ff": implied["ff"]}, implied) == ["ss"]
    for side in (+1, -1):
        assert ratio_mismatches({"ss": implied["ss"] * (1 + side * FILE_TOL * 1.001), "ff": implied["ff"]},
                                implied) == ["ss"]
        assert ratio_mismatches({"ss": implied["ss"] * (1 + side * FILE_TOL * 0.999), "ff": implied["ff"]},
                                implied) == []


@pytest.mark.parametrize("kit_name", KITS)
def test_measure_rc_typical_equals_this_files_probe(rc, library_probe, kit_name):
    """Two decks (the module's and this file's), the same models at the same temperature: the same R and C."""
    assert rc[kit_name]["tt"]["r_ohm"] == pytest.approx(library_probe[kit_name]["tt"]["r"], rel=PROBE_TOL)
    assert rc[kit_name]["tt"]["c_f"] == pytest.approx(library_probe[kit_name]["tt"]["c"], rel=PROBE_TOL)


@pytest.mark.parametrize("kit_name", KITS)
def test_rc_rel_is_the_product_of_r_and_c(rc, kit_name):
    for c in CORNERS:
        v = rc[kit_name][c]
        assert v["r_rel"] == pytest.approx(v["r_ohm"] / rc[kit_name]["tt"]["r_ohm"] - 1, abs=1e-15)
        assert v["c_rel"] == pytest.approx(v["c_f"] / rc[kit_name]["tt"]["c_f"] - 1, abs=1e-15)
        assert v["rc_rel"] == pytest.approx((1 + v["r_rel"]) * (1 + v["c_rel"]) - 1, abs=1e-15)
    assert rc[kit_name]["tt"]["r_rel"] == rc[kit_name]["tt"]["c_rel"] == rc[kit_name]["tt"]["rc_rel"] == 0.0


# ---- the least and greatest RC corner ----

def _corner_with(res: str, cap: str) -> str:
    found = [c for c in CORNERS if (CONDITIONS[c]["res"], CONDITIONS[c]["cap"]) == (res, cap)]
    assert len(found) == 1, (res, cap, found)
    return found[0]


@pytest.mark.parametrize("kit_name", KITS)
def test_rc_window_of_the_measured_corners(rc, kit_name):
    """The least RC is the measured low-R-low-C corner's, the greatest the high-R-high-C corner's (values from the
    measurement), whichever order the corners come in."""
    low, high = _corner_with("low", "low"), _corner_with("high", "high")
    r = rc[kit_name]
    want = ((r[low]["rc_rel"], low), (r[high]["rc_rel"], high))
    assert r[low]["rc_rel"] < 0 < r[high]["rc_rel"]
    assert rc_window(r) == want
    assert rc_window(dict(reversed(list(r.items())))) == want


def test_rc_window_on_unequal_inputs_in_both_orders():
    """Planted values, written for this test: the least and greatest with their corners, in both orders of the
    input and with the values moved to the other corner names (a min taken for a max fails)."""
    a = {"ss": {"rc_rel": 0.3}, "tt": {"rc_rel": 0.0}, "ff": {"rc_rel": -0.2}}
    assert rc_window(a) == ((-0.2, "ff"), (0.3, "ss"))
    assert rc_window(dict(reversed(list(a.items())))) == ((-0.2, "ff"), (0.3, "ss"))
    b = {"ss": {"rc_rel": -0.2}, "tt": {"rc_rel": 0.0}, "ff": {"rc_rel": 0.3}}
    assert rc_window(b) == ((-0.2, "ss"), (0.3, "ff"))
    assert rc_window(dict(reversed(list(b.items())))) == ((-0.2, "ss"), (0.3, "ff"))


@pytest.mark.parametrize("bad", [{}, {"tt": {"rc_rel": float("nan")}}, {"tt": {}}, {"tt": {"rc_rel": "0.1"}},
                                 {"tt": {"rc_rel": True}}], ids=["empty", "nan", "missing", "string", "bool"])
def test_rc_window_of_garbled_input_raises(bad):
    with pytest.raises(RCCornerError):
        rc_window(bad)


# ---- densities ----

def sizing_mismatches(d: dict, sizing: dict, tol: float = SIZING_TOL) -> list[str]:
    """The kit file's constants that differ from the measured densities by more than tol (relative):
    ohm_per_um; the ends, r_ends - ohm_per_um * dl (what R(l) = r_ends + ohm_per_um (l - dl) gives at l = 0);
    f_per_um2; dw."""
    hres, mim = sizing["hres"], sizing["mimcap"]
    pairs = {
        "ohm_per_um": (hres["ohm_per_um"], d["hres"]["ohm_per_um"]),
        "ends": (hres["r_ends"] - hres["ohm_per_um"] * hres["dl"], d["hres"]["r_end_ohm"]),
        "f_per_um2": (mim["f_per_um2"], d["mimcap"]["f_per_um2"]),
        "dw": (mim["dw"], d["mimcap"]["dw_um"]),
    }
    return [k for k, (kit_v, meas) in pairs.items() if abs(kit_v / meas - 1) > tol]


@pytest.mark.parametrize("kit_name", KITS)
def test_kit_sizing_constants_hold_the_measured_densities(dens, kit_name):
    """The kit file's [sizing.hres] (at its width w) and [sizing.mimcap] within 1 % of ngspice at tt."""
    kit = load_kit(kit_name)
    d = dens[kit_name]
    assert d["hres"]["w_um"] == kit["sizing"]["hres"]["w"] and d["temp_c"] == corner_conditions(kit, "tt")[1]
    bad = sizing_mismatches(d, kit["sizing"])
    if bad:
        raise ChecksDisagree(f"{kit_name}: kit sizing constants {bad} differ from the measured densities "
                             f"{d['hres']} {d['mimcap']}")


SIZING_PLANTS = [("hres", "ohm_per_um", "ohm_per_um"), ("hres", "r_ends", "ends"), ("mimcap", "f_per_um2", "f_per_um2"),
                 ("mimcap", "dw", "dw")]


@pytest.mark.parametrize("table, key, name", SIZING_PLANTS, ids=[p[1] for p in SIZING_PLANTS])
@pytest.mark.parametrize("side", [+1, -1])
def test_sizing_check_just_past_and_just_inside(table, key, name, side):
    """Planted: sizing constants equal to a density table written for this test (values invented), then one moved
    just past 1 % (named alone) and just inside (nothing named)."""
    d = {"hres": {"ohm_per_um": 1000.0, "r_end_ohm": 300.0}, "mimcap": {"f_per_um2": 2e-15, "dw_um": 0.1}}
    sizing = {"hres": {"ohm_per_um": 1000.0, "dl": 0.0, "r_ends": 300.0},
              "mimcap": {"f_per_um2": 2e-15, "dw": 0.1}}
    assert sizing_mismatches(d, sizing) == []
    for factor, want in ((1 + side * SIZING_TOL * 1.001, [name]), (1 + side * SIZING_TOL * 0.999, [])):
        s = copy.deepcopy(sizing)
        s[table][key] *= factor
        assert sizing_mismatches(d, s) == want, (factor, want)


CASES_DENS = [(k, q) for k in KITS for q in ("ohm_per_um", "r_end", "f_per_um2", "f_per_um", "dw_um")]


@pytest.mark.parametrize("kit_name, quantity", CASES_DENS, ids=[f"{k}-{q}" for k, q in CASES_DENS])
def test_densities_equal_the_model_files(dens, kit_name, quantity):
    """The measured densities against the model equations read from the files (tt): within 1 %."""
    f = file_values(kit_name, "tt")
    d = dens[kit_name]
    measured = {"ohm_per_um": d["hres"]["ohm_per_um"], "r_end": d["hres"]["r_end_ohm"],
                "f_per_um2": d["mimcap"]["f_per_um2"], "f_per_um": d["mimcap"]["f_per_um"],
                "dw_um": d["mimcap"]["dw_um"]}[quantity]
    implied = {"ohm_per_um": f["ohm_per_um"], "r_end": f["r_end"], "f_per_um2": f["carea"],
               "f_per_um": f["cperim"], "dw_um": f["dw_um"]}[quantity]
    if abs(measured / implied - 1) > SIZING_TOL:
        raise ChecksDisagree(f"{kit_name} {quantity}: ngspice {measured:.6g}, model files {implied:.6g}")


@pytest.mark.parametrize("kit_name", KITS)
def test_densities_fit_every_measured_size(dens, kit_name):
    """The fitted terms give back each measured size (three for C, two for R)."""
    d = dens[kit_name]
    h, m = d["hres"], d["mimcap"]
    for l_um, r in zip(h["lengths_um"], h["r_ohm"]):
        assert h["r_end_ohm"] + h["ohm_per_um"] * l_um == pytest.approx(r, rel=1e-9)
    for s, c in zip(m["sides_um"], m["c_f"]):
        assert m["f_per_um2"] * s * s + m["f_per_um"] * 4 * s + m["c_corner_f"] == pytest.approx(c, rel=1e-9)
    assert h["ohm_per_sq"] == pytest.approx(h["ohm_per_um"] * h["w_um"], rel=1e-12)


# ---- failures raise ----

def test_unknown_kit_raises():
    with pytest.raises(RCCornerError, match="nokit"):
        measure_rc("nokit")
    with pytest.raises(RCCornerError, match="nokit"):
        densities("nokit")


def test_corners_without_the_typical_one_raise():
    with pytest.raises(RCCornerError, match="typical"):
        measure_rc(KITS[0], corners=["ss", "ff"])
    with pytest.raises(RCCornerError):
        measure_rc(KITS[0], corners=["tt", "xx"])


# The folder of each kit's ngspice models, copied whole for the missing-file cases, and the folders its files
# include from outside it (linked).
MODEL_FOLDERS = {"sky130A": ("sky130A/libs.tech/combined", ("sky130A/libs.ref",)),
                 "ihp-sg13g2": ("ihp-sg13g2/libs.tech/ngspice", ())}


def _pdk_copy(tmp_path: Path, kit_name: str, missing: str | None) -> Path:
    """A PDK_ROOT under tmp_path holding a copy of the kit's model folder without `missing` (a path relative to
    PDK_ROOT; None: nothing missing). Files are copied, not linked: ngspice resolves an include relative to the
    real place of a linked file, which would find the original."""
    import shutil

    folder, linked = MODEL_FOLDERS[kit_name]
    src_root, root = pdk_root(), tmp_path / "pdk"
    shutil.copytree(src_root / folder, root / folder, symlinks=False)
    for other in linked:
        (root / other).parent.mkdir(parents=True, exist_ok=True)
        (root / other).symlink_to(src_root / other, target_is_directory=True)
    if missing is not None:
        target = root / missing
        assert target.is_file() and not target.is_symlink(), f"{missing} is not a file of the kit's model folder"
        target.unlink()
    return root


# (kit, the file missing, whether the typical corner reads it: densities runs at the typical corner only)
MISSING = [
    ("sky130A", "sky130A/libs.tech/combined/sky130.lib.spice", True),
    ("sky130A", "sky130A/libs.tech/combined/continuous/parameters_res_high.spice", False),
    ("sky130A", "sky130A/libs.tech/combined/continuous/models_capacitors.spice", True),
    ("ihp-sg13g2", "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib", True),
    ("ihp-sg13g2", "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib", True),
    ("ihp-sg13g2", "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib", True),
    ("ihp-sg13g2", "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi", True),
]


@pytest.mark.parametrize("kit_name, missing, tt_reads", MISSING, ids=[Path(m).name for _, m, _ in MISSING])
def test_missing_model_file_raises(tmp_path, monkeypatch, dens, kit_name, missing, tt_reads):
    """One model file missing from a copy of the kit (a library, a file a section includes, a file included
    inside a subcircuit, an OSDI model): measure_rc raises; densities raises when its typical corner reads the
    file, and otherwise measures as on the kit."""
    root = _pdk_copy(tmp_path, kit_name, missing)
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(RCCornerError):
        measure_rc(kit_name, run_dir=tmp_path / "runs")
    if tt_reads:
        with pytest.raises(RCCornerError):
            densities(kit_name, run_dir=tmp_path / "runs")
    else:
        assert densities(kit_name, run_dir=tmp_path / "runs") == dens[kit_name]


@pytest.mark.parametrize("kit_name", KITS)
def test_unchanged_pdk_copy_measures(tmp_path, monkeypatch, rc, kit_name):
    """The twin of the missing-file cases: the same copy with nothing missing measures as the kit does."""
    root = _pdk_copy(tmp_path, kit_name, None)
    monkeypatch.setenv("PDK_ROOT", str(root))
    again = measure_rc(kit_name, run_dir=tmp_path / "runs")
    for c in CORNERS:
        for key in rc_corners.RC_KEYS:
            assert again[c][key] == rc[kit_name][c][key], (c, key)


def _fake_ngspice(tmp_path: Path, sed: str) -> Path:
    """A folder with an `ngspice` that runs the real one and passes its stdout through `sed` (and keeps its exit
    code): a garbled output, written for these tests."""
    import shutil

    real = shutil.which("ngspice")
    assert real
    d = tmp_path / "fakebin"
    d.mkdir()
    exe = d / "ngspice"
    exe.write_text(f"#!/bin/sh\n{real} \"$@\" > .out 2>&1\nrc=$?\nsed {sed} .out\nexit $rc\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return d


GARBLES = {
    "value not a number": "-e 's/^IRTAD c_probe \\(.*\\)$/IRTAD c_probe \\1x/'",
    "result line dropped": "-e '/^IRTAD r_probe /d'",
    "sentinel dropped": "-e '/^IRTAD_END/d'",
    "temperature changed": "-e 's/^IRTAD temp_c .*$/IRTAD temp_c 26.5/'",
    "error line added": "-e '1i Error: garbled for this test'",
    "value negative": "-e 's/^IRTAD r_probe .*$/IRTAD r_probe -1/'",
}


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_ngspice_output_raises(tmp_path, monkeypatch, kit_name, garble):
    fake = _fake_ngspice(tmp_path, GARBLES[garble])
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(RCCornerError):
        measure_rc(kit_name, corners=["tt"], run_dir=tmp_path / "runs")


@pytest.mark.parametrize("kit_name", KITS)
def test_pass_through_ngspice_measures(tmp_path, monkeypatch, rc, kit_name):
    """The twin of the garbled cases: the same wrapper with a sed that changes nothing gives the kit's figures."""
    fake = _fake_ngspice(tmp_path, "-e 's/^$//'")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    again = measure_rc(kit_name, corners=["tt"], run_dir=tmp_path / "runs")
    assert again["tt"]["r_ohm"] == rc[kit_name]["tt"]["r_ohm"]
    assert again["tt"]["c_f"] == rc[kit_name]["tt"]["c_f"]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("edit", [
    lambda t: re.sub(r"\[devices\.hres\]\n", "[devices.hres_gone]\n", t),
    lambda t: re.sub(r"\[devices\.mimcap\]\n", "[devices.mimcap_gone]\n", t),
    lambda t: re.sub(r"(\[sizing\.hres\]\n)w = \S+\n", r"\1", t),
    lambda t: t.replace("[models]\n", "[models]\nenv = { PDK = 1 }\n", 1) if "env = " not in t
    else re.sub(r"env = \{[^}]*\}", "env = { PDK = 1 }", t),
], ids=["no hres device", "no MIM device", "no resistor width", "garbled model environment"])
def test_kit_file_without_what_the_probe_needs_raises(tmp_path, monkeypatch, kit_name, edit):
    kit_files_copy(tmp_path, monkeypatch, edit, kit_name)
    with pytest.raises(RCCornerError):
        measure_rc(kit_name, corners=["tt"], run_dir=tmp_path / "runs")


def test_sg13g2_without_its_model_environment_raises(tmp_path, monkeypatch):
    """The kit file's [models] env (PDK) is what lets the kit's .spiceinit load the OSDI models: without it the
    run fails (ngspice prints 'PDK: no such variable' and cannot load the libraries), also with PDK set to another
    kit in the caller's environment."""
    kit_files_copy(tmp_path, monkeypatch, lambda t: re.sub(r"env = \{[^}]*\}\n", "", t), "ihp-sg13g2")
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(RCCornerError):
        measure_rc("ihp-sg13g2", corners=["tt"], run_dir=tmp_path / "runs")
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(RCCornerError):
        measure_rc("ihp-sg13g2", corners=["tt"], run_dir=tmp_path / "runs")


# ---- the stored reference ----

def _flatten(d: dict, prefix: str = "") -> dict[str, object]:
    out = {}
    for k, v in d.items():
        key = f"{prefix}.{k}" if prefix else k
        if isinstance(v, dict):
            out.update(_flatten(v, key))
        else:
            out[key] = v
    return out


def _measured_reference(rc: dict, dens: dict) -> dict:
    """What the reference holds, from this run's measurements."""
    out = {}
    for k in KITS:
        kit = load_kit(k)
        out[k] = {"res_model": kit["devices"]["hres"]["model"], "cap_model": kit["devices"]["mimcap"]["model"],
                  "res_w_um": kit["sizing"]["hres"]["w"], "res_l_um": rc_corners.RES_L_UM,
                  "mim_side_um": rc_corners.MIM_SIDE_UM, "corners": rc[k],
                  "densities": {dev: {key: v for key, v in dens[k][dev].items() if key != "model"}
                                for dev in ("hres", "mimcap")}}
    return out


def reference_mismatches(stored: dict, measured: dict, rel: float = REF_REL) -> list[str]:
    """Keys missing on either side, or whose values differ by more than rel (numbers) or at all (text)."""
    a, b = _flatten(stored), _flatten(measured)
    bad = sorted(set(a) ^ set(b))
    for key in sorted(set(a) & set(b)):
        x, y = a[key], b[key]
        if isinstance(y, list):
            if not isinstance(x, list) or len(x) != len(y) or any(abs(p - q) > rel * abs(q) for p, q in zip(x, y)):
                bad.append(key)
        elif isinstance(y, str) or isinstance(x, str):
            if x != y:
                bad.append(key)
        elif abs(x - y) > rel * abs(y) + (1e-15 if y == 0 else 0):
            bad.append(key)
    return bad


def test_stored_reference_equals_a_new_measurement(rc, dens):
    text = REFERENCE.read_text()
    head = [ln for ln in text.splitlines() if ln.startswith("#")]
    assert any(ln.startswith("# Written by the project") for ln in head)
    assert any(re.match(r"# Command: python -m irtad\.synth\.rc_corners \S+", ln) for ln in head)
    assert any(re.fullmatch(r"# Commit: [0-9a-f]{7,}", ln) for ln in head)    # a clean tree, not "-dirty"
    stored = tomllib.loads(text)
    assert reference_mismatches(stored, _measured_reference(rc, dens)) == []


def test_reference_check_just_past_and_just_inside(rc, dens):
    """Planted on the reference as read: one corner value moved by 2e-6 relative is named alone, by 0.5e-6
    nothing; a value removed is named."""
    stored = tomllib.loads(REFERENCE.read_text())
    measured = _measured_reference(rc, dens)
    k = KITS[-1]
    for factor, want in ((1 + 2 * REF_REL, [f"{k}.corners.ss.r_ohm"]), (1 - 2 * REF_REL, [f"{k}.corners.ss.r_ohm"]),
                         (1 + 0.5 * REF_REL, [])):
        s = copy.deepcopy(stored)
        s[k]["corners"]["ss"]["r_ohm"] *= factor
        assert reference_mismatches(s, measured) == want, factor
    s = copy.deepcopy(stored)
    del s[k]["densities"]["mimcap"]["dw_um"]
    assert reference_mismatches(s, measured) == [f"{k}.densities.mimcap.dw_um"]


def test_reference_text_is_what_write_reference_writes(rc, dens, monkeypatch, tmp_path):
    """write_reference writes reference_text of the measurement with its command and commit (the measurement
    replaced here by this run's, so that only the writing is tested)."""
    monkeypatch.setattr(rc_corners, "measure_rc", lambda k, **kw: rc[k])
    monkeypatch.setattr(rc_corners, "densities", lambda k, **kw: dens[k])
    path = rc_corners.write_reference(tmp_path / "ref.toml")
    text = path.read_text()
    assert f"# Command: python -m irtad.synth.rc_corners {path}" in text
    assert reference_mismatches(tomllib.loads(text), _measured_reference(rc, dens)) == []

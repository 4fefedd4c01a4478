"""irtad.corners against the specification file: the supply and temperature each corner gives the benches, the
kit's realisation of each corner (composed library text), and ngspice runs that show the FET, R and C corners
the specification names took effect.

The specification file is read here with tomllib directly (not through irtad.spec), and every expected value
comes from it; nothing below types a corner's supply, temperature or FET/R/C corner. Each comparison has
planted cases: one item of one corner moved just past its tolerance, on each side, must be the only one named;
moved just inside, nothing is named.
"""

from __future__ import annotations

import copy
import re
import tomllib
from pathlib import Path

import pytest

from irtad.cells import Bench, get_cell
from irtad.cells.integrator.load import topology_load
from irtad.corners import CornerError, corner_conditions, corner_def, corner_lib
from irtad.kit import KitError, load_kit, pdk_root
from irtad.ngspice import run_deck
from irtad.spec import SPEC_PATH, all_corner_names, load_spec

CASES = Path(__file__).parent / "cases" / "corners"
SPEC_FILE = tomllib.loads(SPEC_PATH.read_text())
# the specification's corners, then its cross corners (realised and composed alike)
KIT = "sky130A"
# the specification's corners, then the kit's cross corners (realised and composed alike)
CROSS = tuple(SPEC_FILE["cross_corners"][KIT])
CORNERS = tuple(SPEC_FILE["corners"]) + CROSS

# The code rounds a corner's supply to 1 nV; its supply and temperature must equal the file's to 1 uV and 1 uC.
TOL = 1e-6
# A bench writes supply and temperature with 12 significant digits (irtad.cells.Bench.render, "%.12g"): the deck
# check allows a relative 1e-9. ngspice echoes a value with 6 to 7 significant digits: its read-back is held to a
# relative 1e-5.
DECK_REL = 1e-9
ECHO_REL = 1e-5
# The combined library's legacy rescap file names for the kit's R/C file names (a fact of the library).
RESCAP_NAME = {"nom": "typical", "high": "high", "low": "low"}


@pytest.fixture(scope="module")
def kit():
    return load_kit(KIT)


def file_corner_conditions(spec_file: dict, kit_name: str = KIT) -> dict[str, dict]:
    """{corner: {fet, res, cap, vdd_factor, temp}} from the specification file's own entries: a corner's
    [corner_conditions] table, a cross corner's name read through the file's [survey] codes."""
    out = {c: dict(spec_file["corner_conditions"][c]) for c in spec_file["corners"]}
    sv = spec_file["survey"]
    for c in spec_file["cross_corners"][kit_name]:
        fet, rc, supply, temp = c.split("_")
        out[c] = {"fet": sv["fet"][fet], "res": sv["rc"][rc[0]], "cap": sv["rc"][rc[1]],
                  "vdd_factor": sv["supply"][supply], "temp": sv["temp"][temp]}
    return out


def file_conditions(spec_file: dict, kit_name: str) -> dict[str, tuple[float, float]]:
    """{corner: (supply in V, temperature in C)} from the specification file's own entries."""
    nominal = spec_file["nominal_vdd"][kit_name]
    cc = file_corner_conditions(spec_file, kit_name)
    return {c: (nominal * cc[c]["vdd_factor"], cc[c]["temp"]) for c in cc}


def condition_mismatches(got: dict[str, tuple[float, float]], want: dict[str, tuple[float, float]],
                         abs_tol: float = 0.0, rel_tol: float = 0.0) -> list[tuple[str, str]]:
    """(corner, "vdd" or "temp") of each condition in `got` that differs from `want` beyond the tolerance."""
    if set(got) != set(want):
        return [(c, "corner") for c in sorted(set(got) ^ set(want))]
    out = []
    for c in want:
        for i, q in enumerate(("vdd", "temp")):
            if abs(got[c][i] - want[c][i]) > abs_tol + rel_tol * abs(want[c][i]):
                out.append((c, q))
    return out


def test_kit_realises_exactly_the_specifications_corner_words(kit):
    """The kit file maps each FET, R and C word the specification may use, and no other, to a section."""
    words = {w for c in file_corner_conditions(SPEC_FILE).values() for w in (c["fet"], c["res"], c["cap"])}
    words |= set(SPEC_FILE["survey"]["fet"].values()) | set(SPEC_FILE["survey"]["rc"].values())
    mapped = {w for key in ("fet", "res", "cap") for w in kit["corner_sections"][key]}
    assert mapped == words
    assert set(kit["corner_sections"]) == {"fet", "res", "cap"}
    assert tuple(all_corner_names(load_spec(), KIT)) == CORNERS
    for c in CORNERS:
        assert corner_def(kit, c) == {k: kit["corner_sections"][k][file_corner_conditions(SPEC_FILE)[c][k]]
                                      for k in ("fet", "res", "cap")}


def test_corner_conditions_equal_the_specification_file(kit):
    got = {c: corner_conditions(kit, c) for c in CORNERS}
    assert condition_mismatches(got, file_conditions(SPEC_FILE, KIT), abs_tol=TOL) == []
    # the same through the kit's name, as the flow may call it
    assert {c: corner_conditions(KIT, c) for c in CORNERS} == got


def _shifted(corner: str, quantity: str, delta: float) -> dict:
    """A copy of the specification file with one corner's supply or temperature moved by delta (V or C)."""
    spec = copy.deepcopy(SPEC_FILE)
    if quantity == "vdd":
        spec["corner_conditions"][corner]["vdd_factor"] += delta / spec["nominal_vdd"][KIT]
    else:
        spec["corner_conditions"][corner]["temp"] += delta
    return spec


# the corners; a cross corner's conditions are its name's survey codes (test_a_survey_code_moved_...)
CASES_PAST = [(c, q, s) for c in SPEC_FILE["corners"] for q in ("vdd", "temp") for s in (+1, -1)]
SURVEY_CODES = ([("supply", code, "vdd") for code in SPEC_FILE["survey"]["supply"]]
                + [("temp", code, "temp") for code in SPEC_FILE["survey"]["temp"]])


@pytest.mark.parametrize("table, code, quantity", SURVEY_CODES)
@pytest.mark.parametrize("sign", [+1, -1])
def test_a_survey_code_moved_just_past_names_the_cross_corners_that_use_it(kit, table, code, quantity, sign):
    """A survey supply factor (temperature) code moved by 2 uV (2 uC): exactly the cross corners whose name uses
    the code differ from the file, in that item; moved by 0.5 uV (0.5 uC), none."""
    want = file_conditions(SPEC_FILE, KIT)
    users = [c for c in CROSS if c.split("_")[2 if table == "supply" else 3] == code]
    for factor, named in ((2, [(c, quantity) for c in users]), (0.5, [])):
        spec = copy.deepcopy(SPEC_FILE)
        d = sign * factor * TOL
        spec["survey"][table][code] += d / spec["nominal_vdd"][KIT] if table == "supply" else d
        got = {c: corner_conditions(kit, c, spec=spec) for c in CORNERS}
        assert sorted(condition_mismatches(got, want, abs_tol=TOL)) == sorted(named), factor


@pytest.mark.parametrize("corner, quantity, sign", CASES_PAST)
def test_a_corner_condition_moved_just_past_is_the_one_named(kit, corner, quantity, sign):
    """The code given a specification whose one corner's supply (or temperature) is moved 2 uV (2 uC) differs
    from the file in that item alone; moved 0.5 uV (0.5 uC), in nothing."""
    want = file_conditions(SPEC_FILE, KIT)
    past = _shifted(corner, quantity, sign * 2 * TOL)
    got = {c: corner_conditions(kit, c, spec=past) for c in CORNERS}
    assert condition_mismatches(got, want, abs_tol=TOL) == [(corner, quantity)]
    inside = _shifted(corner, quantity, sign * 0.5 * TOL)
    got = {c: corner_conditions(kit, c, spec=inside) for c in CORNERS}
    assert condition_mismatches(got, want, abs_tol=TOL) == []


def test_nominal_supply_moves_every_corner(kit):
    spec = copy.deepcopy(SPEC_FILE)
    spec["nominal_vdd"][KIT] += 2 * TOL
    got = {c: corner_conditions(kit, c, spec=spec) for c in CORNERS}
    assert condition_mismatches(got, file_conditions(SPEC_FILE, KIT), abs_tol=TOL) == [(c, "vdd") for c in CORNERS]


def test_corner_conditions_are_not_swapped(kit):
    # ss is the low-supply hot corner, ff the high-supply cold one (the specification's choice).
    assert corner_conditions(kit, "ss")[0] < corner_conditions(kit, "tt")[0] < corner_conditions(kit, "ff")[0]
    assert corner_conditions(kit, "ff")[1] < corner_conditions(kit, "tt")[1] < corner_conditions(kit, "ss")[1]


@pytest.mark.parametrize("edit", [
    lambda s: s["nominal_vdd"].pop(KIT),
    lambda s: s["corner_conditions"]["ss"].pop("vdd_factor"),
    lambda s: s["corner_conditions"]["ff"].update(temp="-40"),
    lambda s: s["corner_conditions"].pop("tt"),
    lambda s: s.pop("corner_conditions"),
    lambda s: s.update(corners=["tt", "ss"]),
    lambda s: s.pop("cross_corners"),
    lambda s: s["cross_corners"]["sky130A"].append("ss"),
    lambda s: s["corner_conditions"].update({CROSS[0]: dict(s["corner_conditions"]["ss"])}),
    lambda s: s["cross_corners"]["ihp-sg13g2"].append("ss_xl_lv_cold"),
    lambda s: s["cross_corners"].pop("ihp-sg13g2"),
    lambda s: s["survey"]["supply"].pop("lv"),
    lambda s: s["survey"]["temp"].update(cold="-40"),
    lambda s: s["survey"]["fet"].update(xx="slowish"),
    lambda s: s.pop("survey"),
], ids=["no nominal supply", "no supply factor", "temperature a string", "no tt conditions",
        "no conditions table", "ff not a corner", "no cross corners", "a cross corner that is a corner",
        "conditions of a cross corner", "a cross corner not of the grid", "a kit without cross corners",
        "a supply code missing",
        "a survey temperature a string", "an unknown FET word", "no survey table"])
def test_garbled_or_missing_specification_entry_raises(kit, edit):
    spec = copy.deepcopy(SPEC_FILE)
    edit(spec)
    with pytest.raises(CornerError):
        for c in CORNERS:
            corner_conditions(kit, c, spec=spec)


def test_supply_or_temperature_in_the_kit_raises(kit):
    for key, value in (("vdd", {"low": 1.62}), ("temp", {"hot": 125.0})):
        bad = copy.deepcopy(kit)
        bad["corner_sections"][key] = value
        with pytest.raises(CornerError, match="belong there"):
            corner_conditions(bad, "ss")
        with pytest.raises(CornerError, match="belong there"):
            corner_lib(bad, "ss")


# ---- the conditions reach the benches unchanged ----

def _deck_conditions(deck: str) -> tuple[float, float]:
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", deck, re.MULTILINE)
    # a DC supply `Vsup n 0 V`, or a power-up ramp `Vsup n 0 PWL(0 0 t V)` that settles at its last value
    supplies = re.findall(r"^Vsup\s+\S+\s+0\s+(?:PWL\(0 0 \S+ (\S+)\)|(\S+))\s*$", deck, re.MULTILINE)
    supplies = [a or b for a, b in supplies]
    assert len(temps) == 1 and len(supplies) == 1, (temps, supplies)
    return float(supplies[0]), float(temps[0])


def _render_all(kit, spec=None) -> dict[str, dict[str, tuple[float, float]]]:
    """{bench: {corner: (supply, temperature) written in the deck}} for every integrator bench."""
    out: dict[str, dict[str, tuple[float, float]]] = {}
    for b in get_cell("integrator").benches(topology_load("sky130A", "cifb")):
        for c in CORNERS:
            vdd, temp = corner_conditions(kit, c, spec=spec)
            deck = b.render(kit=kit, corner_lib="* corner library\n", duts={b.variant: "* dut\n"}, vdd=vdd, temp=temp)
            out.setdefault(b.name, {})[c] = _deck_conditions(deck)
    return out


def test_integrator_bench_decks_hold_the_specifications_conditions(kit):
    want = file_conditions(SPEC_FILE, KIT)
    decks = _render_all(kit)
    assert len(decks) == len(get_cell("integrator").benches(topology_load("sky130A", "cifb"))) >= 1
    for bench, got in decks.items():
        assert condition_mismatches(got, want, rel_tol=DECK_REL) == [], bench


@pytest.mark.parametrize("corner, quantity, sign", CASES_PAST)
def test_bench_deck_check_names_the_one_corner_moved(kit, corner, quantity, sign):
    want = file_conditions(SPEC_FILE, KIT)
    v = want[corner][0 if quantity == "vdd" else 1]
    past = _render_all(kit, spec=_shifted(corner, quantity, sign * 2 * DECK_REL * abs(v)))
    inside = _render_all(kit, spec=_shifted(corner, quantity, sign * 0.5 * DECK_REL * abs(v)))
    for bench in past:
        assert condition_mismatches(past[bench], want, rel_tol=DECK_REL) == [(corner, quantity)], bench
        assert condition_mismatches(inside[bench], want, rel_tol=DECK_REL) == [], bench


@pytest.fixture(scope="module")
def echoed(kit, tmp_path_factory):
    """ngspice's own reading of each corner's supply and temperature, through Bench.render and run_deck."""
    bench = Bench(name="conditions", template=CASES / "conditions.cir", outputs=("vdd", "temp"))
    base = tmp_path_factory.mktemp("conditions")
    out = {}
    for c in CORNERS:
        vdd, temp = corner_conditions(kit, c)
        deck = bench.render(kit=kit, corner_lib="", duts={"": ""}, vdd=vdd, temp=temp)
        res = run_deck(deck, base / c, kit, list(bench.outputs), timeout_s=60)
        out[c] = (res["vdd"], res["temp"])
    return out


def test_ngspice_runs_at_the_specifications_conditions(echoed):
    assert condition_mismatches(echoed, file_conditions(SPEC_FILE, KIT), rel_tol=ECHO_REL) == []


# ---- the kit's realisation: composed library text ----

@pytest.mark.parametrize("name", CORNERS)
def test_corner_lib_matches_stored_reference(kit, name):
    ref = (CASES / f"{name}.lib").read_text().replace("{PDK_ROOT}", str(pdk_root()))
    assert corner_lib(kit, name) == ref


@pytest.mark.parametrize("name", CORNERS)
def test_corner_lib_includes_the_corner_files(kit, name):
    """The FET, R, C and legacy rescap files of the kit's realisation of the corner, one of each kind."""
    want = corner_def(kit, name)
    cond = file_corner_conditions(SPEC_FILE)[name]
    assert set(want) == {"fet", "res", "cap"} and want == {k: kit["corner_sections"][k][cond[k]] for k in want}
    text = corner_lib(kit, name, pdk_root=pdk_root())
    incs = [l.split()[1] for l in text.splitlines() if l.startswith(".include")]
    names = [Path(i).name for i in incs]
    assert f"parameters_fet_{want['fet']}.spice" in names
    assert f"parameters_res_{want['res']}.spice" in names
    assert f"parameters_cap_{want['cap']}.spice" in names
    rc = f"res_{RESCAP_NAME[want['res']]}__cap_{RESCAP_NAME[want['cap']]}"
    assert f"{rc}.spice" in names and f"{rc}__lin.spice" in names
    assert f"{want['fet']}.spice" in names
    # exactly one file of each kind, nothing of another corner
    assert sum(n.startswith("parameters_fet_") for n in names) == 1
    assert sum(n.startswith("parameters_res_") for n in names) == 1
    assert sum(n.startswith("parameters_cap_") for n in names) == 1
    assert sum(n.startswith("res_") for n in names) == 2
    for i in incs:
        assert Path(i).is_absolute() and Path(i).is_file(), i


def test_unknown_corner_and_kit_raise(kit):
    with pytest.raises(CornerError, match="not a corner or cross corner of the specification"):
        corner_lib(kit, "sf")
    with pytest.raises(CornerError, match="nor a combination of its survey grid"):
        corner_lib(kit, "ss_xl_lv_cold")
    with pytest.raises(KitError):
        corner_lib("nokit", "tt")
    # a word of the specification that the kit does not realise
    bad = copy.deepcopy(kit)
    bad["corner_sections"]["fet"].pop("slow")
    with pytest.raises(CornerError, match="has no corner section for the fet word 'slow'"):
        corner_conditions(bad, "ss")
    assert corner_conditions(bad, "tt") == corner_conditions(kit, "tt")


def test_corner_without_library_rescap_set_raises(kit):
    # nominal R with high C (a combination of the survey grid): the library has no legacy rescap file pair for it,
    # so it cannot be composed; the survey writes it as not composed.
    with pytest.raises(CornerError, match="rescap"):
        corner_lib(kit, "tt_nh_nv_room")
    bad = copy.deepcopy(kit)
    bad["corner_sections"]["cap"]["nominal"] = "high"
    with pytest.raises(CornerError, match="rescap"):
        corner_lib(bad, "tt")


def test_missing_library_raises(kit, tmp_path):
    with pytest.raises(CornerError, match="not found"):
        corner_lib(kit, "tt", pdk_root=tmp_path)


# ---- ngspice: the corners the specification names took effect ----
# One run per corner at the same temperature and supply, so that only the corner models differ:
# an xhigh_po_0p35 resistor (l=50), a MIM cap (w=l=20), an nfet at fixed bias.
PROBE = """
.temp 27
vr r 0 dc 1
xr1 r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50 m=1
vc c 0 dc 0 ac 1
xc1 c 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
vd d 0 dc 1.8
vg g 0 dc 1.8
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1
.control
op
let rr = 1/(-i(vr))
echo IRTAD r_ohm $&rr
let idn = -i(vd)
echo IRTAD id_n $&idn
ac lin 1 1e6 1e6
let cc = mag(i(vc))/(2*pi*1e6)
echo IRTAD c_f $&cc
echo IRTAD_END
.endc
.end
"""
PROBE_NAMES = ["r_ohm", "id_n", "c_f"]
# What a FET, R or C corner word means against the library's typical section (typical FETs, nominal R and C):
# "typical"/"nominal" equal to 1e-5; "fast"/"high" at least 5 % more (FET current, R, C); "slow"/"low" at least
# 5 % less. The three corners of the kit move by 11 to 15 % (runs of this test).
SAME = 1e-5
STEP = 0.05
# The FET current probed is an nfet's: the skew words move it as their nfet part ("slow_fast": slow nfets).
WORDS = {"typical": 0, "nominal": 0, "fast": +1, "high": +1, "slow": -1, "low": -1, "slow_fast": -1, "fast_slow": +1}
MEASURED = (("fet", "id_n"), ("res", "r_ohm"), ("cap", "c_f"))


def realisation_mismatches(probed: dict, typical: dict, conditions: dict) -> list[tuple[str, str]]:
    """(corner, "fet"/"res"/"cap") of each measured item that does not show the specification's word."""
    out = []
    for corner, cond in conditions.items():
        for key, q in MEASURED:
            ratio = probed[corner][q] / typical[q]
            sense = WORDS[cond[key]]
            ok = (abs(ratio - 1) <= SAME if sense == 0 else ratio >= 1 + STEP if sense > 0 else ratio <= 1 - STEP)
            if not ok:
                out.append((corner, key))
    return out


def _probe(models: str, run_dir) -> dict[str, float]:
    return run_deck(f"* corner probe\n{models}{PROBE}", run_dir, KIT, PROBE_NAMES, timeout_s=300)


@pytest.fixture(scope="module")
def probed(kit, tmp_path_factory):
    base = tmp_path_factory.mktemp("corners")
    return {c: _probe(corner_lib(kit, c), base / c) for c in CORNERS}


@pytest.fixture(scope="module")
def sections(kit, tmp_path_factory):
    """The library's own sections: tt (typical FETs, nominal R and C), ss and ff (FET corners with nominal R and
    C), hh and ll (typical FETs with high and low R and C)."""
    base = tmp_path_factory.mktemp("sections")
    lib = pdk_root() / kit["models"]["library"]
    return {sec: _probe(f".lib {lib} {sec}\n", base / sec) for sec in ("tt", "hh", "ss", "ll", "ff")}


def test_composed_corners_show_the_specifications_fet_r_and_c_corners(probed, sections):
    assert realisation_mismatches(probed, sections["tt"], file_corner_conditions(SPEC_FILE)) == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", ["fet", "res", "cap"])
def test_specification_corner_changed_is_caught(probed, sections, corner, key):
    """A specification whose one corner names another FET (R, C) corner than the kit realises: that item alone."""
    words = tuple(SPEC_FILE["survey"]["fet" if key == "fet" else "rc"].values())
    mine = file_corner_conditions(SPEC_FILE)[corner][key]
    assert mine in words
    for other in words:
        if other == mine or WORDS[other] == WORDS[mine]:
            continue    # a word with the same sense on the probed quantity is not told apart by this probe
        conditions = copy.deepcopy(file_corner_conditions(SPEC_FILE))
        conditions[corner][key] = other
        assert realisation_mismatches(probed, sections["tt"], conditions) == [(corner, key)], other


CASES_RATIO = [(c, k, s) for c in CORNERS for k in ("fet", "res", "cap") for s in (+1, -1)]


@pytest.mark.parametrize("corner, key, side", CASES_RATIO)
def test_realisation_check_just_past_and_just_inside(corner, key, side):
    """Planted measurements, one item of one corner moved while the rest show their words. For "typical" or
    "nominal" (equal to SAME): just past 1 + side*SAME fails, just inside passes. For a moving word (at least STEP
    away from typical): side +1 puts the item just short of its STEP bound (fails) and just beyond it (passes);
    side -1 puts it on the other side of typical by as much (the opposite word: fails)."""
    conditions = file_corner_conditions(SPEC_FILE)
    typical = {"id_n": 1e-3, "r_ohm": 3e5, "c_f": 8e-13}
    good = {c: {q: typical[q] * (1 + 1.5 * STEP * WORDS[conditions[c][k]]) for k, q in MEASURED} for c in CORNERS}
    assert realisation_mismatches(good, typical, conditions) == []
    q = dict(MEASURED)[key]
    sense = WORDS[conditions[corner][key]]
    d = 1e-6
    if sense == 0:
        cases = [(1 + side * SAME * (1 + d), [(corner, key)]), (1 + side * SAME * (1 - d), [])]
    elif side > 0:
        bound = 1 + sense * STEP
        cases = [(bound - sense * d, [(corner, key)]), (bound + sense * d, [])]
    else:
        cases = [(1 - sense * (STEP + d), [(corner, key)]), (1 - sense * SAME, [(corner, key)])]
    for ratio, want in cases:
        planted = copy.deepcopy(good)
        planted[corner][q] = typical[q] * ratio
        assert realisation_mismatches(planted, typical, conditions) == want, (ratio, want)


def test_r_and_c_corners_order(probed):
    r = {c: probed[c]["r_ohm"] for c in CORNERS}
    cap = {c: probed[c]["c_f"] for c in CORNERS}
    assert r["ss"] > r["tt"] > r["ff"], r
    assert cap["ss"] > cap["tt"] > cap["ff"], cap
    # the MIM cap is near 2 fF/um^2 x 400 um^2 at tt
    assert 0.7e-12 < cap["tt"] < 0.95e-12


def test_fet_corner_order(probed):
    i = {c: probed[c]["id_n"] for c in CORNERS}
    assert i["ff"] > i["tt"] > i["ss"], i


def test_composed_corners_equal_library_sections(kit, probed, sections):
    """Cross-check against the library's own sections: tt equals `.lib tt`; the ss corner's R and C equal
    `.lib hh` (tt FETs, high R/C) and its FET current `.lib ss` (nominal R/C); likewise ff with ll and ff."""
    for k in PROBE_NAMES:
        assert probed["tt"][k] == pytest.approx(sections["tt"][k], rel=1e-5), k
    for corner, rc_sec in (("ss", "hh"), ("ff", "ll")):
        assert probed[corner]["r_ohm"] == pytest.approx(sections[rc_sec]["r_ohm"], rel=1e-5)
        assert probed[corner]["c_f"] == pytest.approx(sections[rc_sec]["c_f"], rel=1e-5)
        assert probed[corner]["id_n"] == pytest.approx(sections[corner]["id_n"], rel=1e-5)


# ---- the "sections" style (ihp-sg13g2): one `.lib <file> <section>` line per corner library ----
# ngspice runs of these corners (R, C and FET current against the specification's words, and R and C against
# the model files' parameters) are in tests/test_synth_rc_corners.py.

SG13G2 = "ihp-sg13g2"
SG13G2_CORNERS = tuple(SPEC_FILE["corners"]) + tuple(SPEC_FILE["cross_corners"][SG13G2])
SECTION_KEYS = (("fet", "fet_library"), ("res", "res_library"), ("cap", "cap_library"))


@pytest.mark.parametrize("name", SG13G2_CORNERS)
def test_sections_corner_lib_is_one_lib_line_per_library(name):
    kit = load_kit(SG13G2)
    assert kit["models"]["style"] == "sections"
    text = corner_lib(kit, name)
    libs = [l for l in text.splitlines() if not l.startswith("*")]
    want = [f".lib {pdk_root() / kit['models'][lib_key]} {corner_def(kit, name)[key]}" for key, lib_key in SECTION_KEYS]
    assert libs == want
    assert all(l.startswith("*") for l in text.splitlines() if l not in want)
    assert text.endswith("\n")


def _sections_copy(tmp_path, drop: str | None = None) -> Path:
    """A PDK_ROOT under tmp_path holding copies of SG13G2's model files, without `drop` (a file name)."""
    import shutil

    kit = load_kit(SG13G2)
    src = pdk_root() / Path(kit["models"]["fet_library"]).parent
    dst = tmp_path / "pdk" / Path(kit["models"]["fet_library"]).parent
    shutil.copytree(src, dst)
    if drop is not None:
        (dst / drop).unlink()
    return tmp_path / "pdk"


def test_sections_copy_composes_like_the_kit(tmp_path):
    root = _sections_copy(tmp_path)
    for name in SG13G2_CORNERS:
        assert corner_lib(SG13G2, name, pdk_root=root) == corner_lib(SG13G2, name).replace(str(pdk_root()), str(root))


@pytest.mark.parametrize("drop, match", [
    ("cornerMOSlv.lib", "model library not found"),
    ("cornerCAP.lib", "model library not found"),
    ("resistors_mod.lib", "included model file not found"),
    ("sg13g2_moslv_mod.lib", "included model file not found"),
])
def test_sections_missing_file_raises(tmp_path, drop, match):
    root = _sections_copy(tmp_path, drop)
    with pytest.raises(CornerError, match=match):
        for name in SG13G2_CORNERS:
            corner_lib(SG13G2, name, pdk_root=root)


@pytest.mark.parametrize("key, section", [("fet", "mos_xx"), ("res", "res_typ_x"), ("cap", "cap")])
def test_sections_unknown_section_raises(key, section):
    bad = copy.deepcopy(load_kit(SG13G2))
    bad["corner_sections"][key][file_corner_conditions(SPEC_FILE)["ss"][key]] = section
    with pytest.raises(CornerError, match=f"no section '{section}'"):
        corner_lib(bad, "ss")
    assert corner_lib(bad, "tt") == corner_lib(SG13G2, "tt")


@pytest.mark.parametrize("kit_name", ["sky130A", SG13G2])
def test_unknown_model_style_or_library_key_raises(kit_name):
    bad = copy.deepcopy(load_kit(kit_name))
    bad["models"]["style"] = "mixed"
    with pytest.raises(CornerError, match="style"):
        corner_lib(bad, "tt")
    if kit_name == SG13G2:
        for _, lib_key in SECTION_KEYS:
            bad = copy.deepcopy(load_kit(kit_name))
            del bad["models"][lib_key]
            with pytest.raises(CornerError, match=lib_key):
                corner_lib(bad, "tt")


# ---- the skew FET words: nfets and pfets move apart ----
SKEW_PROBE = """
.temp 27
vd d 0 dc -{vdd}
vg g 0 dc -{vdd}
xp d g 0 0 {pmos} {size}
vn dn 0 dc {vdd}
vgn gn 0 dc {vdd}
xn dn gn 0 0 {nmos} {size}
.control
op
echo "IRTAD id_p $&i(vd)"
echo "IRTAD id_n $&i(vn)"
echo IRTAD_END
.endc
.end
"""
# A skew word moves each FET kind by at least this fraction from typical, in its own direction (the kits' skew
# sections move them by 5.3 to 13.2 %: this test at commit 7db36de, `pytest tests/test_corners.py -k skew -s`).
SKEW_STEP = 0.02


@pytest.mark.parametrize("kit_name", ["sky130A", SG13G2])
def test_skew_words_move_nfets_and_pfets_apart(kit_name, tmp_path):
    """"slow_fast" (slow nfets, fast pfets) and "fast_slow" against typical, by the drain current of an nfet and a
    pfet at full gate and drain bias, with nominal R and C: each FET kind moves the way its word says. This holds the
    kit file's mapping of the words to library sections against what the sections do (SKY130's are named the
    other way round)."""
    kit = load_kit(kit_name)
    dev = kit["devices"]
    size = "w=2 l=0.5 nf=1" if kit_name == "sky130A" else "w=2u l=0.5u ng=1"
    vdd = load_spec()["nominal_vdd"][kit_name]
    sv = SPEC_FILE["survey"]
    code = {w: c for c, w in sv["fet"].items()}
    nominal = next(c for c, w in sv["rc"].items() if w == "nominal")
    pair = next(p for p in sv["pairs"] if sv["supply"][p.split("_")[0]] == 1.0)
    cur = {}
    for word in ("typical", "slow_fast", "fast_slow"):
        name = f"{code[word]}_{nominal}{nominal}_{pair}"
        deck = corner_lib(kit, name) + SKEW_PROBE.format(vdd=vdd, pmos=dev["pmos"]["model"], nmos=dev["nmos"]["model"],
                                                        size=size)
        r = run_deck(f"* skew probe\n{deck}", tmp_path / name, kit_name, ["id_p", "id_n"], timeout_s=300)
        cur[word] = (abs(r["id_n"]), abs(r["id_p"]))
    print(kit_name, cur)
    (n0, p0) = cur["typical"]
    assert cur["slow_fast"][0] <= n0 * (1 - SKEW_STEP) and cur["slow_fast"][1] >= p0 * (1 + SKEW_STEP), cur
    assert cur["fast_slow"][0] >= n0 * (1 + SKEW_STEP) and cur["fast_slow"][1] <= p0 * (1 - SKEW_STEP), cur

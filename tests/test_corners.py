"""irtad.corners: corner definitions against the specification, composed library text, and ngspice runs that
show the FET, R and C corners took effect."""

from __future__ import annotations

import copy
from pathlib import Path

import pytest

from irtad.corners import CornerError, corner_conditions, corner_def, corner_lib
from irtad.kit import KitError, load_kit, pdk_root
from irtad.ngspice import run_deck
from irtad.spec import load_spec

CASES = Path(__file__).parent / "cases" / "corners"
CORNERS = ("tt", "ss", "ff")

# The specification's corners (irtad requirements, issue 2), written here as the specification gives them:
# tt = tt FETs, nominal R and C, 1.80 V, 27 C; ss = ss FETs, high R, high C, 1.62 V, 125 C;
# ff = ff FETs, low R, low C, 1.98 V, -40 C.
SPEC_CORNERS = {
    "tt": {"fet": "tt", "res": "nom", "cap": "nom", "vdd": 1.80, "temp": 27.0},
    "ss": {"fet": "ss", "res": "high", "cap": "high", "vdd": 1.62, "temp": 125.0},
    "ff": {"fet": "ff", "res": "low", "cap": "low", "vdd": 1.98, "temp": -40.0},
}
# The combined library's legacy rescap file names for an R/C corner pair.
RESCAP_NAME = {"nom": "typical", "high": "high", "low": "low"}


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def test_specification_lists_these_corners():
    assert tuple(load_spec()["corners"]) == CORNERS


@pytest.mark.parametrize("name", CORNERS)
def test_corner_definition_matches_specification(kit, name):
    c = corner_def(kit, name)
    want = SPEC_CORNERS[name]
    assert (c["fet"], c["res"], c["cap"]) == (want["fet"], want["res"], want["cap"])
    vdd, temp = corner_conditions(kit, name)
    assert vdd == pytest.approx(want["vdd"], abs=1e-9)
    assert temp == pytest.approx(want["temp"], abs=1e-9)


def test_corner_conditions_are_not_swapped(kit):
    # ss is the low-supply hot corner, ff the high-supply cold one.
    assert corner_conditions(kit, "ss")[0] < corner_conditions(kit, "tt")[0] < corner_conditions(kit, "ff")[0]
    assert corner_conditions(kit, "ff")[1] < corner_conditions(kit, "tt")[1] < corner_conditions(kit, "ss")[1]


@pytest.mark.parametrize("name", CORNERS)
def test_corner_lib_matches_stored_reference(kit, name):
    ref = (CASES / f"{name}.lib").read_text().replace("{PDK_ROOT}", str(pdk_root()))
    assert corner_lib(kit, name) == ref


@pytest.mark.parametrize("name", CORNERS)
def test_corner_lib_includes_the_corner_files(kit, name):
    """Independent of the stored text: the FET, R, C and legacy rescap files named by the spec's corner."""
    want = SPEC_CORNERS[name]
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
    with pytest.raises(CornerError):
        corner_lib(kit, "sf")
    with pytest.raises(KitError):
        corner_lib("nokit", "tt")


def test_corner_without_library_rescap_set_raises(kit):
    # nominal R with high C: the library has no legacy rescap file pair for it, so it cannot be composed.
    bad = copy.deepcopy(kit)
    bad["corners"]["odd"] = {"fet": "tt", "res": "nom", "cap": "high", "vdd": 1.8, "temp": 27.0}
    with pytest.raises(CornerError, match="rescap"):
        corner_lib(bad, "odd")


def test_missing_library_raises(kit, tmp_path):
    with pytest.raises(CornerError, match="not found"):
        corner_lib(kit, "tt", pdk_root=tmp_path)


# ---- ngspice: the corners took effect ----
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


def _probe(models: str, run_dir) -> dict[str, float]:
    return run_deck(f"* corner probe\n{models}{PROBE}", run_dir, "sky130A", PROBE_NAMES, timeout_s=300)


@pytest.fixture(scope="module")
def probed(kit, tmp_path_factory):
    base = tmp_path_factory.mktemp("corners")
    return {c: _probe(corner_lib(kit, c), base / c) for c in CORNERS}


def test_r_and_c_corners_order(probed):
    r = {c: probed[c]["r_ohm"] for c in CORNERS}
    cap = {c: probed[c]["c_f"] for c in CORNERS}
    assert r["ss"] > r["tt"] > r["ff"], r
    assert cap["ss"] > cap["tt"] > cap["ff"], cap
    # and by a corner's amount, not by noise: at least 5 % each way
    assert r["ss"] > 1.05 * r["tt"] and r["ff"] < 0.95 * r["tt"], r
    assert cap["ss"] > 1.05 * cap["tt"] and cap["ff"] < 0.95 * cap["tt"], cap
    # the MIM cap is near 2 fF/um^2 x 400 um^2 at tt
    assert 0.7e-12 < cap["tt"] < 0.95e-12


def test_fet_corner_order(probed):
    i = {c: probed[c]["id_n"] for c in CORNERS}
    assert i["ff"] > i["tt"] > i["ss"], i


def test_composed_corners_equal_library_sections(kit, probed, tmp_path):
    """Cross-check against the library's own sections: tt equals `.lib tt`; the ss corner's R and C equal
    `.lib hh` (tt FETs, high R/C) and its FET current `.lib ss` (nominal R/C); likewise ff with ll and ff."""
    lib = pdk_root() / kit["models"]["library"]
    ref = {sec: _probe(f".lib {lib} {sec}\n", tmp_path / sec) for sec in ("tt", "hh", "ss", "ll", "ff")}
    for k in PROBE_NAMES:
        assert probed["tt"][k] == pytest.approx(ref["tt"][k], rel=1e-5), k
    for corner, rc_sec in (("ss", "hh"), ("ff", "ll")):
        assert probed[corner]["r_ohm"] == pytest.approx(ref[rc_sec]["r_ohm"], rel=1e-5)
        assert probed[corner]["c_f"] == pytest.approx(ref[rc_sec]["c_f"], rel=1e-5)
        assert probed[corner]["id_n"] == pytest.approx(ref[corner]["id_n"], rel=1e-5)

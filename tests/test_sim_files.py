"""The input files of `irtad sim` refused when missing or garbled: the coefficient file (irtad.sim.coeffs.load),
the amplifier-figure file (irtad.sim.ampfile.load_figures, the cases tests/test_sim_ampfile.py does not hold) and
the noise table of a run (irtad.sim.runs.Density). Each garbling raises SimError in one line naming the file or the
field; each garbled copy is checked to load before it is garbled, and the cases just inside a limit load."""

from __future__ import annotations

import copy
import tomllib
from pathlib import Path

import pytest

from irtad.sim import SimError
from irtad.sim.ampfile import load_figures
from irtad.sim.coeffs import load
from irtad.sim.params import synth_settings
from irtad.sim.runs import Density
from tomledit import deleter, setter, toml_text

CASES = Path(__file__).resolve().parent / "cases"
SYNTH = CASES / "synth"
FIG = CASES / "sim" / "integrator_sky130A.toml"
MOD, _METH = synth_settings()


# ---- writing the edited copies (tests/tomledit.py) ----------------------------------------------------------------

def _write(tmp_path: Path, doc: dict, name: str) -> Path:
    p = tmp_path / name
    p.write_text(toml_text(doc))
    return p


def _one_line(e: pytest.ExceptionInfo) -> str:
    msg = str(e.value)
    assert msg and "\n" not in msg, msg
    return msg


# ---- the coefficient file -----------------------------------------------------------------------------------------

def _set(*path_and_value):
    return setter(path_and_value[:-1], path_and_value[-1])


def _del(*path):
    return deleter(path)


def _peaks(n):
    def f(d):
        pk = d["scaling"]["peaks_at_0dbfs_unscaled"]
        d["scaling"]["peaks_at_0dbfs_unscaled"] = (pk * 2)[:n]
    return f


def _spec_times(key, factor):
    def f(d):
        d["modulator"][key] = d["modulator"][key] * factor
    return f


KIT = ("kit", "sky130A")
# (name, topology of the committed file garbled, the garbling, a word the message must hold)
COEFF_GARBLED = [
    ("no [scaling]", "cifb", _del("scaling"), "[scaling]"),
    ("peaks two numbers", "cifb", _peaks(2), "peaks_at_0dbfs_unscaled"),
    ("peaks four numbers", "cifb", _peaks(4), "peaks_at_0dbfs_unscaled"),
    ("peaks a number", "ciff", _set("scaling", "peaks_at_0dbfs_unscaled", 0.5), "peaks_at_0dbfs_unscaled"),
    ("peaks missing", "cifb", _del("scaling", "peaks_at_0dbfs_unscaled"), "peaks_at_0dbfs_unscaled"),
    ("peak nan", "cifb", _set("scaling", "peaks_at_0dbfs_unscaled", [0.16, float("nan"), 0.85]),
     "peaks_at_0dbfs_unscaled"),
    ("peak zero", "ciff", _set("scaling", "peaks_at_0dbfs_unscaled", [0.16, 0.5, 0.0]), "peaks_at_0dbfs_unscaled"),
    ("peak as text", "cifb", _set("scaling", "peaks_at_0dbfs_unscaled", [0.16, "0.5", 0.85]),
     "peaks_at_0dbfs_unscaled"),
    ("component nan", "cifb", _set(*KIT, "components", "c1", float("nan")), "'c1'"),
    ("component inf", "ciff", _set(*KIT, "components", "r3", float("inf")), "'r3'"),
    ("component negative", "cifb", _set(*KIT, "components", "r2", -87209.6), "'r2'"),
    ("component zero", "cifb", _set(*KIT, "components", "c_dac3", 0.0), "'c_dac3'"),
    ("component as text", "cifb", _set(*KIT, "components", "r_in", "87k"), "'r_in'"),
    ("component missing r_dac2", "cifb", _del(*KIT, "components", "r_dac2"), "'r_dac2'"),
    ("component missing c3", "cifb", _del(*KIT, "components", "c3"), "'c3'"),
    ("component missing c_ff1", "ciff", _del(*KIT, "components", "c_ff1"), "'c_ff1'"),
    ("no [components]", "ciff", _del(*KIT, "components"), "[components]"),
    ("modulator missing fs", "cifb", _del("modulator", "fs"), "'fs'"),
    ("modulator fs as text", "cifb", _set("modulator", "fs", "6.4e6"), "'fs'"),
    ("no [modulator]", "ciff", _del("modulator"), "[modulator]"),
    ("topology garbage", "cifb", _set("topology", "nokit"), "topology"),
    ("topology missing", "ciff", _del("topology"), "topology"),
    ("rc corner ss missing", "cifb", _del(*KIT, "rc_corners", "ss"), "[ss]"),
    ("rc corner tt missing", "ciff", _del(*KIT, "rc_corners", "tt"), "[tt]"),
    ("no [rc_corners]", "cifb", _del(*KIT, "rc_corners"), "[rc_corners]"),
    ("r_rel missing", "cifb", _del(*KIT, "rc_corners", "ff", "r_rel"), "'r_rel'"),
    ("c_rel nan", "ciff", _set(*KIT, "rc_corners", "ss", "c_rel", float("nan")), "'c_rel'"),
    ("r_rel -1", "cifb", _set(*KIT, "rc_corners", "ff", "r_rel", -1.0), "rc_corners.ff"),
    ("r_rel -1.5", "ciff", _set(*KIT, "rc_corners", "ss", "r_rel", -1.5), "rc_corners.ss"),
    ("c_rel -1", "cifb", _set(*KIT, "rc_corners", "tt", "c_rel", -1.0), "rc_corners.tt"),
    ("no kit part", "cifb", _del("kit"), "kit"),
    ("swing missing", "cifb", _del(*KIT, "swing_diff_peak"), "'swing_diff_peak'"),
    ("dac level zero", "ciff", _set(*KIT, "dac_level_diff", 0.0), "'dac_level_diff'"),
    ("centring factor negative", "cifb", _set(*KIT, "centring_factor", -1.4), "'centring_factor'"),
    ("full scale missing", "cifb", _del("input_range", "scr", "full_scale_db_re_dac"), "full_scale_db_re_dac"),
    ("no [input_range]", "ciff", _del("input_range"), "[input_range]"),
    ("window sqnr90 missing", "cifb", _del("rc_window", "sqnr90"), "[sqnr90]"),
    ("window lo_open not bool", "cifb", _set("rc_window", "stable", "lo_open", 0), "'lo_open'"),
    ("window hi nan", "ciff", _set("rc_window", "sqnr80", "hi", float("nan")), "'hi'"),
    ("mapping k1 nan", "cifb", _set("mapping", "scr", "k1", float("nan")), "k1"),
    ("mapping nrz missing", "ciff", _del("mapping", "nrz"), "[mapping]"),
    ("mapping l short", "cifb", lambda d: d["mapping"]["nrz"]["l"].pop(), "l must be 64 numbers"),
]
# every [modulator] entry the reader compares with the specification, moved by a part in 1e9 (and by a part in
# 1e9 the other way): a file written under other settings is refused however small the difference
SPEC_KEYS = ["fs", "bw", "scr_tau", "scr_delay", "scr_pulse_width", "full_scale_vpp_diff"]
COEFF_GARBLED += [(f"modulator {k} x{f}", "cifb", _spec_times(k, f), k) for k in SPEC_KEYS
                  for f in (1 + 1e-9, 1 - 1e-9)]


def _coeff_doc(topo: str) -> dict:
    return tomllib.loads((SYNTH / f"{topo}.toml").read_text())


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_committed_coefficient_files_and_their_rewritten_copies_load(tmp_path, topo):
    cf = load(SYNTH / f"{topo}.toml", topo, MOD)
    assert cf.topology == topo and len(cf.peaks) == 3 and "sky130A" in cf.kits
    again = load(_write(tmp_path, _coeff_doc(topo), "copy.toml"), topo, MOD)
    assert list(again.peaks) == list(cf.peaks) and again.kits == cf.kits


@pytest.mark.parametrize("name,topo,garble,word", COEFF_GARBLED, ids=[c[0] for c in COEFF_GARBLED])
def test_garbled_coefficient_file_is_refused_naming_the_file_and_the_field(tmp_path, name, topo, garble, word):
    doc = _coeff_doc(topo)
    load(_write(tmp_path, doc, "ok.toml"), topo, MOD)      # the copy loads before it is garbled
    garble(doc)
    p = _write(tmp_path, doc, "garbled.toml")
    with pytest.raises(SimError) as e:
        load(p, topo, MOD)
    msg = _one_line(e)
    assert str(p) in msg and word in msg, msg


def test_missing_coefficient_file_is_refused(tmp_path):
    p = tmp_path / "none.toml"
    with pytest.raises(SimError) as e:
        load(p, "cifb", MOD)
    assert str(p) in _one_line(e)


@pytest.mark.parametrize("how", ["unclosed string", "unclosed table", "not toml", "not utf-8"])
def test_coefficient_file_that_is_not_toml_is_refused(tmp_path, how):
    text = (SYNTH / "cifb.toml").read_text()
    p = tmp_path / "bad.toml"
    if how == "unclosed string":
        p.write_text(text.replace('topology = "cifb"', 'topology = "cifb', 1))
    elif how == "unclosed table":
        p.write_text(text.replace("[scaling]", "[scaling", 1))
    elif how == "not toml":
        p.write_text("this is not a coefficient file\n")
    else:
        p.write_bytes(text.encode()[:200] + b"\xff\xfe\n" + text.encode()[200:])
    with pytest.raises(SimError) as e:
        load(p, "cifb", MOD)
    assert str(p) in _one_line(e)


def test_a_file_of_the_other_topology_is_refused(tmp_path):
    for held, asked in (("cifb", "ciff"), ("ciff", "cifb")):
        with pytest.raises(SimError) as e:
            load(SYNTH / f"{held}.toml", asked, MOD)
        msg = _one_line(e)
        assert f"topology {held!r}, not {asked!r}" in msg and str(SYNTH / f"{held}.toml") in msg


@pytest.mark.parametrize("key,value", [("r_rel", -0.999), ("c_rel", -0.999), ("r_rel", 5.0)])
def test_rc_corner_just_inside_the_readers_limit_loads(tmp_path, key, value):
    doc = _coeff_doc("cifb")
    doc["kit"]["sky130A"]["rc_corners"]["ss"][key] = value
    cf = load(_write(tmp_path, doc, "inside.toml"), "cifb", MOD)
    assert cf.kits["sky130A"].rc["ss"][key] == value


def test_modulator_equal_to_the_specifications_loads_also_as_integers(tmp_path):
    """fs and bw written as integers equal the specification's floats: the comparison is of values."""
    doc = _coeff_doc("cifb")
    doc["modulator"]["fs"] = 6400000
    doc["modulator"]["bw"] = 25000
    assert load(_write(tmp_path, doc, "ints.toml"), "cifb", MOD).topology == "cifb"


# ---- the amplifier-figure file ------------------------------------------------------------------------------------
# tests/test_sim_ampfile.py already refuses: a missing file; a TOML syntax error; a missing pm_deg, dc_gain_db,
# rc_s, vn_1M, freqs_hz, density_v_rthz, r_cell_ohm, corners list, corner table or kit; the schematic view; a NaN
# gain or density; an infinite frequency; a negative, zero or textual density; unsorted or repeated frequencies;
# tables of unequal length or of two points; a table reaching 1 MHz; phase margins 0, 180 and negative (and Tian's
# at 180); a DC gain of 0 dB or below; a zero UGF; a negative power; a zero vn_1M; a negative rc_s; a zero c_cell_f;
# a gain written as a boolean; and a requested corner the file lacks. The cases below are the ones it does not hold.

def _fig_doc() -> dict:
    return tomllib.loads(FIG.read_text())


FIG_GARBLED = [
    ("corners empty", _set("corners", []), "corners"),
    ("corners a name, not a list", _set("corners", "tt"), "corners"),
    ("corner table a number", _set("corner", "ss", 3.0), "corner ss"),
    ("freqs a string", _set("corner", "tt", "freqs_hz", "1, 10, 100"), "freqs_hz"),
    ("density a number", _set("corner", "ff", "density_v_rthz", 1e-7), "density_v_rthz"),
    ("provenance not a table", _set("provenance", "irtad measure"), "provenance"),
    ("cell empty", _set("cell", ""), "cell"),
    ("ugf_tian missing", _del("corner", "ss", "ugf_tian_hz"), "ugf_tian_hz"),
]


@pytest.mark.parametrize("name,garble,word", FIG_GARBLED, ids=[c[0] for c in FIG_GARBLED])
def test_garbled_amplifier_figure_file_is_refused(tmp_path, name, garble, word):
    doc = _fig_doc()
    load_figures(_write(tmp_path, doc, "ok.toml"), ("tt", "ss", "ff"))
    garble(doc)
    p = _write(tmp_path, doc, "garbled.toml")
    with pytest.raises(SimError) as e:
        load_figures(p, ("tt", "ss", "ff"))
    msg = _one_line(e)
    assert str(p) in msg and word in msg, msg


@pytest.mark.parametrize("how", ["empty", "not utf-8", "a folder"])
def test_amplifier_figure_file_that_cannot_be_read_is_refused(tmp_path, how):
    p = tmp_path / "fig.toml"
    if how == "empty":
        p.write_text("")
    elif how == "not utf-8":
        p.write_bytes(b"\xff\xfe" + FIG.read_bytes())
    else:
        p.mkdir()
    with pytest.raises(SimError) as e:
        load_figures(p)
    assert str(p) in _one_line(e)


def test_a_figure_file_without_a_corner_the_estimator_needs_is_refused_when_those_corners_are_asked(tmp_path):
    doc = _fig_doc()
    doc["corners"] = ["tt", "ff"]
    del doc["corner"]["ss"]
    p = _write(tmp_path, doc, "two.toml")
    assert set(load_figures(p).corners) == {"tt", "ff"}
    with pytest.raises(SimError) as e:
        load_figures(p, ("tt", "ss", "ff"))
    msg = _one_line(e)
    assert str(p) in msg and "corner ss" in msg


# ---- the noise table of a run (irtad.sim.runs.Density) ------------------------------------------------------------

GOOD_F = (1.0, 10.0, 100.0, 1000.0)
GOOD_V = (4e-12, 1e-12, 3e-13, 2e-13)

DENSITY_GARBLED = [
    ("unsorted", (1.0, 100.0, 10.0, 1000.0), GOOD_V),
    ("repeated", (1.0, 10.0, 10.0, 1000.0), GOOD_V),
    ("falling", tuple(reversed(GOOD_F)), GOOD_V),
    ("negative value", GOOD_F, (4e-12, -1e-12, 3e-13, 2e-13)),
    ("zero value", GOOD_F, (4e-12, 1e-12, 0.0, 2e-13)),
    ("negative frequency", (-1.0, 10.0, 100.0, 1000.0), GOOD_V),
    ("zero frequency", (0.0, 10.0, 100.0, 1000.0), GOOD_V),
    ("nan value", GOOD_F, (4e-12, float("nan"), 3e-13, 2e-13)),
    ("nan frequency", (1.0, float("nan"), 100.0, 1000.0), GOOD_V),
    ("inf value", GOOD_F, (4e-12, 1e-12, float("inf"), 2e-13)),
    ("length mismatch, fewer values", GOOD_F, GOOD_V[:3]),
    ("length mismatch, more values", GOOD_F[:3], GOOD_V),
    ("one point", (1.0,), (1e-12,)),
    ("empty", (), ()),
]


@pytest.mark.parametrize("name,freqs,values", DENSITY_GARBLED, ids=[c[0] for c in DENSITY_GARBLED])
def test_garbled_noise_table_is_refused(name, freqs, values):
    with pytest.raises(SimError) as e:
        Density(freqs, values)
    assert "noise density" in _one_line(e)


def test_noise_table_of_two_points_loads_and_interpolates_log_log():
    d = Density((10.0, 1000.0), (1e-12, 1e-14))
    assert d(100.0) == pytest.approx(1e-13, rel=1e-12)
    assert d(1.0) == pytest.approx(1e-12, rel=1e-12) and d(1e5) == pytest.approx(1e-14, rel=1e-12)
    good = Density(GOOD_F, GOOD_V)
    assert [good(f) for f in GOOD_F] == pytest.approx(list(GOOD_V), rel=1e-12)
    # a copy of the good table is unchanged by the checks
    assert copy.deepcopy(good) == good

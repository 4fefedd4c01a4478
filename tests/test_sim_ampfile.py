"""The amplifier-figure file (irtad.sim.ampfile): the committed SKY130 file, its regeneration from the trimmed
results file, every garbling the reader refuses, the conversion to the amplifier's own input-referred density,
density_at inside, above and below the table, and the two-pole fit against an independent complex evaluation."""

from __future__ import annotations

import cmath
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from irtad.sim import SimError
from irtad.sim.ampfile import density_at, load_figures, pm_range, two_pole, write_figures
from tomledit import deleter, setter, toml_text

CASES = Path(__file__).resolve().parent / "cases" / "sim"
FIG = CASES / "integrator_sky130A.toml"
RESULTS = CASES / "integrator_results_sky130A.json"
CORNERS = ("tt", "ss", "ff")


# ---- writing the garbled copies (tests/tomledit.py) ---------------------------------------------------------

emit = toml_text


def committed() -> dict:
    return tomllib.loads(FIG.read_text())


def write(tmp_path: Path, doc: dict, name: str = "fig.toml") -> Path:
    p = tmp_path / name
    p.write_text(emit(doc))
    return p


# A file of chosen values: unequal densities, a falling low end and a top below 1 MHz.
SYN_F = [1.0, 10.0, 100.0, 1000.0, 25000.0]
SYN_VN = [1.0e-6, 3.0e-7, 1.0e-7, 5.0e-8, 4.0e-8]
SYN_RC = 7.5e-7


def synthetic(freqs=SYN_F, vn=SYN_VN, vn_1m=1.2e-7, rc=SYN_RC) -> dict:
    corner = {"dc_gain_db": 64.0, "ugf_hz": 7.0e7, "pm_deg": 70.0, "ugf_tian_hz": 7.1e7, "pm_tian_deg": 71.0,
              "power_w": 1.2e-4, "vn_1M": vn_1m, "rc_s": rc, "freqs_hz": list(freqs), "density_v_rthz": list(vn)}
    return {"kit": "sky130A", "cell": "integrator", "view": "extracted", "corners": ["tt"],
            "r_cell_ohm": 1.0e5, "c_cell_f": 7.5e-12,
            "provenance": {"command": "test", "commit": "none", "date": "2026-01-01"},
            "corner": {"tt": corner}}


# ---- the committed file ----------------------------------------------------------------------------------------

def test_committed_file_loads_with_every_corner():
    figs = load_figures(FIG, CORNERS)
    assert (figs.kit, figs.cell, figs.view) == ("sky130A", "integrator", "extracted")
    assert list(figs.corners) == list(CORNERS)
    for c in CORNERS:
        cf = figs[c]
        assert len(cf.freqs) == len(cf.density) == len(cf.vn_in) >= 3
        assert cf.freqs[0] < 1.0 and abs(cf.freqs[-1] / 25e3 - 1) < 1e-5
        assert 0 < cf.pm_deg < 90 and cf.dc_gain_db > 0 and cf.ugf_hz > 0
        # the amplifier's own density is below the integrator-input-referred one, by the factor |1 + j w RC|
        assert all(e < v for e, v in zip(cf.density, cf.vn_in)) and cf.white_floor < cf.vn_1M
    assert figs.r_cell == 1e5 and figs.c_cell == 7.5e-12


def test_regenerated_from_the_trimmed_results_equals_the_committed_file(tmp_path):
    out = write_figures(RESULTS, tmp_path / "fig.toml")
    assert out.read_text() == FIG.read_text()


def test_committed_table_is_the_results_files_output_noise_over_its_transfer():
    """Each point of the committed table against the trimmed results file, by the noise bench's keys."""
    raw = json.loads(RESULTS.read_text())["raw"]
    doc = committed()
    for c in CORNERS:
        nz = raw[c]["noise"]
        t = doc["corner"][c]
        assert len(t["freqs_hz"]) == int(nz["nz_n"])
        for k in (0, int(nz["nz_n"]) // 2, int(nz["nz_n"]) - 1):
            assert t["freqs_hz"][k] == pytest.approx(nz[f"nz_f_{k}"], rel=1e-6)
            assert t["density_v_rthz"][k] == pytest.approx(nz[f"nz_on_{k}"] / nz[f"nz_h_{k}"], rel=1e-6)
        assert t["pm_deg"] == pytest.approx(raw[c]["lg_middlebrook"]["pm_mb"], rel=1e-6)
        assert t["ugf_hz"] == pytest.approx(raw[c]["lg_middlebrook"]["ugf_mb"], rel=1e-6)


# ---- garbled files --------------------------------------------------------------------------------------------

_set = setter
_del = deleter


def _swap_freqs(d):
    fr = d["corner"]["ss"]["freqs_hz"]
    fr[10], fr[11] = fr[11], fr[10]


def _repeat_freq(d):
    fr = d["corner"]["tt"]["freqs_hz"]
    fr[30] = fr[29]


def _drop_density(d):
    d["corner"]["ff"]["density_v_rthz"].pop()


def _two_points(d):
    t = d["corner"]["tt"]
    t["freqs_hz"], t["density_v_rthz"] = t["freqs_hz"][:2], t["density_v_rthz"][:2]


def _nan_density(d):
    d["corner"]["tt"]["density_v_rthz"][7] = float("nan")


def _neg_density(d):
    d["corner"]["ss"]["density_v_rthz"][40] = -abs(d["corner"]["ss"]["density_v_rthz"][40])


def _zero_density(d):
    d["corner"]["ff"]["density_v_rthz"][0] = 0.0


def _inf_freq(d):
    d["corner"]["tt"]["freqs_hz"][-1] = float("inf")


def _top_at_floor(d):
    d["corner"]["tt"]["freqs_hz"][-1] = 1e6


def _text_density(d):
    d["corner"]["tt"]["density_v_rthz"][3] = "2e-7"


GARBLED = [
    ("missing pm_deg", _del(["corner", "tt", "pm_deg"])),
    ("missing dc_gain_db", _del(["corner", "ss", "dc_gain_db"])),
    ("missing rc_s", _del(["corner", "ff", "rc_s"])),
    ("missing vn_1M", _del(["corner", "tt", "vn_1M"])),
    ("missing freqs", _del(["corner", "ss", "freqs_hz"])),
    ("missing density", _del(["corner", "ff", "density_v_rthz"])),
    ("missing r_cell", _del(["r_cell_ohm"])),
    ("missing corners list", _del(["corners"])),
    ("missing corner table", _del(["corner", "ff"])),
    ("missing kit", _del(["kit"])),
    ("schematic view", _set(["view"], "schematic")),
    ("nan dc gain", _set(["corner", "tt", "dc_gain_db"], float("nan"))),
    ("nan density", _nan_density),
    ("inf frequency", _inf_freq),
    ("negative density", _neg_density),
    ("zero density", _zero_density),
    ("density as text", _text_density),
    ("unsorted freqs", _swap_freqs),
    ("repeated freq", _repeat_freq),
    ("length mismatch", _drop_density),
    ("two points", _two_points),
    ("table top at 1 MHz", _top_at_floor),
    ("pm 0", _set(["corner", "tt", "pm_deg"], 0.0)),
    ("pm 180", _set(["corner", "ss", "pm_deg"], 180.0)),
    ("pm negative", _set(["corner", "ff", "pm_deg"], -10.0)),
    ("pm tian 180", _set(["corner", "tt", "pm_tian_deg"], 180.0)),
    ("dc gain 0 dB", _set(["corner", "tt", "dc_gain_db"], 0.0)),
    ("dc gain negative", _set(["corner", "ss", "dc_gain_db"], -3.0)),
    ("ugf 0", _set(["corner", "ff", "ugf_hz"], 0.0)),
    ("power negative", _set(["corner", "tt", "power_w"], -1e-4)),
    ("vn_1M 0", _set(["corner", "ss", "vn_1M"], 0.0)),
    ("rc negative", _set(["corner", "tt", "rc_s"], -7.5e-7)),
    ("c_cell 0", _set(["c_cell_f"], 0.0)),
    ("gain as bool", _set(["corner", "tt", "dc_gain_db"], True)),
]


@pytest.mark.parametrize("name,garble", GARBLED, ids=[g[0] for g in GARBLED])
def test_garbled_file_is_refused(tmp_path, name, garble):
    doc = committed()
    load_figures(write(tmp_path, doc, "ok.toml"), CORNERS)      # the copy loads before it is garbled
    garble(doc)
    with pytest.raises(SimError) as e:
        load_figures(write(tmp_path, doc), CORNERS)
    assert "\n" not in str(e.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(SimError, match="missing"):
        load_figures(tmp_path / "none.toml")


def test_syntax_error_is_refused(tmp_path):
    text = FIG.read_text().replace('view = "extracted"', 'view = "extracted', 1)
    p = tmp_path / "bad.toml"
    p.write_text(text)
    with pytest.raises(SimError, match="syntax"):
        load_figures(p)


def test_requested_corner_not_in_the_file_is_refused():
    with pytest.raises(SimError, match="corner sf"):
        load_figures(FIG, ["tt", "sf"])


@pytest.mark.parametrize("key,value", [("pm_deg", 1e-6), ("pm_deg", 180 - 1e-6), ("dc_gain_db", 1e-6)])
def test_values_just_inside_the_readers_limits_load(tmp_path, key, value):
    doc = committed()
    doc["corner"]["tt"][key] = value
    assert getattr(load_figures(write(tmp_path, doc))["tt"], key) == value


def test_table_top_just_below_1mhz_loads(tmp_path):
    doc = committed()
    doc["corner"]["tt"]["freqs_hz"][-1] = 999999.0
    assert load_figures(write(tmp_path, doc))["tt"].freqs[-1] == 999999.0


def test_three_points_load(tmp_path):
    doc = committed()
    t = doc["corner"]["tt"]
    t["freqs_hz"], t["density_v_rthz"] = t["freqs_hz"][:3], t["density_v_rthz"][:3]
    assert len(load_figures(write(tmp_path, doc))["tt"].freqs) == 3


# ---- the conversion to the amplifier's own density ------------------------------------------------------------

def test_conversion_against_a_hand_calculation(tmp_path):
    cf = load_figures(write(tmp_path, synthetic()))["tt"]
    # |1 + j 2 pi f RC| with RC = 7.5e-7 s: at 1 kHz x = 2 pi 1e3 7.5e-7 = 0.00471238898, sqrt(1 + x^2) =
    # 1.0000111032; at 25 kHz x = 0.117809725, sqrt(1 + 0.0138791312) = 1.0069156525; at 1 MHz x = 4.71238898,
    # sqrt(1 + 22.2066099) = 4.8173239358
    assert cf.density[3] == pytest.approx(5.0e-8 / 1.0000111032, rel=1e-9)
    assert cf.density[4] == pytest.approx(4.0e-8 / 1.0069156525, rel=1e-9)
    assert cf.white_floor == pytest.approx(1.2e-7 / 4.8173239358, rel=1e-9)


def test_conversion_on_the_committed_file_at_two_frequencies():
    cf = load_figures(FIG)["ss"]
    for k in (0, len(cf.freqs) - 1):
        x = 2 * math.pi * cf.freqs[k] * cf.rc
        assert cf.density[k] == pytest.approx(cf.vn_in[k] / math.sqrt(1 + x * x), rel=1e-12)


def test_conversion_uses_the_corners_rc(tmp_path):
    """The same table under two RC products: the larger RC gives the lower en at 1 MHz, by the ratio of the
    factors (both orders of the two files)."""
    lo = load_figures(write(tmp_path, synthetic(rc=5.0e-7), "lo.toml"))["tt"]
    hi = load_figures(write(tmp_path, synthetic(rc=1.0e-6), "hi.toml"))["tt"]
    g = lambda rc: math.hypot(1, 2 * math.pi * 1e6 * rc)  # noqa: E731
    assert hi.white_floor < lo.white_floor
    assert lo.white_floor / hi.white_floor == pytest.approx(g(1.0e-6) / g(5.0e-7), rel=1e-12)


# ---- density_at -------------------------------------------------------------------------------------------------

@pytest.fixture
def syn(tmp_path):
    return load_figures(write(tmp_path, synthetic()))["tt"]


def test_density_at_table_points_and_between(syn):
    for f, e in zip(syn.freqs, syn.density):
        assert density_at(syn, f) == pytest.approx(e, rel=1e-12)
    # log-log: at the geometric mean of two neighbours, the geometric mean of their densities
    for k in range(len(syn.freqs) - 1):
        fm = math.sqrt(syn.freqs[k] * syn.freqs[k + 1])
        assert density_at(syn, fm) == pytest.approx(math.sqrt(syn.density[k] * syn.density[k + 1]), rel=1e-12)
    # a quarter of the way in log f from 1 to 10 Hz: 1e-6 * 0.3^0.25 (the factor at 1-10 Hz is 1 within 2e-9)
    assert density_at(syn, 10 ** 0.25) == pytest.approx(1e-6 * 0.3 ** 0.25, rel=1e-8)


def test_density_at_between_table_top_and_1mhz(syn):
    top, etop, floor = syn.freqs[-1], syn.density[-1], syn.white_floor
    fm = math.sqrt(top * 1e6)
    assert density_at(syn, fm) == pytest.approx(math.sqrt(etop * floor), rel=1e-12)
    assert density_at(syn, 1e6) == pytest.approx(floor, rel=1e-12)


def test_density_at_above_1mhz_is_the_floor(syn):
    for f in (1.0000001e6, 3e6, 1e9):
        assert density_at(syn, f) == pytest.approx(syn.white_floor, rel=1e-12)


def test_density_at_below_the_table_carries_the_lowest_decade_slope(syn):
    s = math.log(syn.density[1] / syn.density[0]) / math.log(10.0)
    assert s == pytest.approx(math.log10(0.3), rel=1e-8)
    for f in (0.5, 0.1, 1e-3):
        assert density_at(syn, f) == pytest.approx(syn.density[0] * f ** s, rel=1e-12)
    assert density_at(syn, 0.1) == pytest.approx(1e-6 / 0.3, rel=1e-8)


def test_density_at_below_a_rising_table(tmp_path):
    """The same on a table that rises at its low end (the other order of its first two values)."""
    cf = load_figures(write(tmp_path, synthetic(vn=[3.0e-7, 1.0e-6, 1.0e-7, 5.0e-8, 4.0e-8])))["tt"]
    assert density_at(cf, 0.1) == pytest.approx(3.0e-7 * 0.3, rel=1e-8)


def test_density_at_below_a_table_shorter_than_a_decade(tmp_path):
    cf = load_figures(write(tmp_path, synthetic(freqs=[100.0, 200.0, 400.0], vn=[4e-7, 3e-7, 1e-7])))["tt"]
    s = math.log(cf.density[2] / cf.density[0]) / math.log(4.0)
    assert density_at(cf, 10.0) == pytest.approx(cf.density[0] * 0.1 ** s, rel=1e-12)


def test_density_at_below_uses_a_point_one_decade_up_inside_the_table(tmp_path):
    """The decade's end falls between table points: the slope is taken to the interpolated density there."""
    cf = load_figures(write(tmp_path, synthetic(freqs=[2.0, 10.0, 40.0, 1000.0], vn=[8e-7, 4e-7, 2e-7, 1e-7])))["tt"]
    e20 = math.exp(np.interp(math.log(20.0), np.log(cf.freqs), np.log(cf.density)))
    s = math.log(e20 / cf.density[0]) / math.log(10.0)
    assert density_at(cf, 0.2) == pytest.approx(cf.density[0] * 0.1 ** s, rel=1e-12)


def test_density_at_takes_arrays(syn):
    f = np.array([0.1, 3.0, 5e4, 2e6])
    got = density_at(syn, f)
    assert isinstance(got, np.ndarray)
    assert list(got) == [density_at(syn, x) for x in f]


@pytest.mark.parametrize("f", [0.0, -1.0, float("nan"), float("inf")])
def test_density_at_refuses_a_bad_frequency(syn, f):
    with pytest.raises(SimError):
        density_at(syn, f)


# ---- two_pole ---------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("a0_db,ugf,pm", [(64.0, 7.38e7, 73.7), (40.0, 1e6, 45.0), (80.0, 5e7, 88.0),
                                          (65.3, 8.26e7, 30.0)])
def test_two_pole_crossing_and_margin(a0_db, ugf, pm):
    a0, w1, w2 = two_pole(a0_db, ugf, pm)
    assert a0 == pytest.approx(10 ** (a0_db / 20), rel=1e-12)
    assert 0 < w1 <= w2
    s = 1j * 2 * math.pi * ugf
    a = a0 / ((1 + s / w1) * (1 + s / w2))
    assert abs(abs(a) - 1) < 1e-9
    assert abs(180 + math.degrees(cmath.phase(a)) - pm) < 1e-9
    assert abs(a0 / ((1 + 0 / w1) * (1 + 0 / w2)) - 10 ** (a0_db / 20)) < 1e-9 * a0    # the DC gain is a0


def test_two_pole_on_the_committed_figures():
    for c, cf in load_figures(FIG).corners.items():
        a0, w1, w2 = two_pole(cf.dc_gain_db, cf.ugf_hz, cf.pm_deg)
        s = 1j * 2 * math.pi * cf.ugf_hz
        a = a0 / ((1 + s / w1) * (1 + s / w2))
        assert abs(abs(a) - 1) < 1e-9 and abs(180 + math.degrees(cmath.phase(a)) - cf.pm_deg) < 1e-9, c


def test_two_pole_range_edges():
    lo, hi = pm_range(64.0)
    a0 = 10 ** (64 / 20)
    assert lo == pytest.approx(180 - math.degrees(math.acos(2 / a0 - 1)), rel=1e-12)
    assert hi == pytest.approx(90 + math.degrees(math.asin(1 / a0)), rel=1e-12)
    for pm in (lo + 1e-6, hi - 1e-6):           # just inside: a fit that holds
        a0, w1, w2 = two_pole(64.0, 1e7, pm)
        s = 1j * 2 * math.pi * 1e7
        a = a0 / ((1 + s / w1) * (1 + s / w2))
        assert abs(abs(a) - 1) < 1e-9 and abs(180 + math.degrees(cmath.phase(a)) - pm) < 1e-9
    for pm in (lo - 1e-6, hi + 1e-6):           # just past
        with pytest.raises(SimError):
            two_pole(64.0, 1e7, pm)


@pytest.mark.parametrize("args", [(64.0, 1e7, 0.0), (64.0, 1e7, -5.0), (64.0, 1e7, 95.0), (64.0, 1e7, 180.0),
                                  (0.0, 1e7, 60.0), (-6.0, 1e7, 60.0), (64.0, 0.0, 60.0), (64.0, -1e7, 60.0),
                                  (float("nan"), 1e7, 60.0), (64.0, float("inf"), 60.0)])
def test_two_pole_refuses(args):
    with pytest.raises(SimError):
        two_pole(*args)


# ---- write_figures on a garbled results file ----------------------------------------------------------------------

def _results() -> dict:
    return json.loads(RESULTS.read_text())


@pytest.mark.parametrize("garble", [
    lambda r: r["raw"]["ss"]["lg_middlebrook"].pop("pm_mb"),
    lambda r: r["raw"]["tt"]["noise"].pop("nz_on_17"),
    lambda r: r["raw"]["ff"]["noise"].pop("vn_1M"),
    lambda r: r["raw"]["ff"]["op"].pop("power"),
    lambda r: r["raw"].pop("ss"),
    lambda r: r.pop("commit"),
    lambda r: r["raw"]["tt"]["noise"].__setitem__("nz_h_3", 0.0),
    lambda r: r["raw"]["tt"]["dc_gain"].__setitem__("dc_gain", float("nan")),
    lambda r: r.__setitem__("cross_checks_passed", False),
    lambda r: r.__setitem__("view", "schematic"),
], ids=["pm_mb", "nz_on_17", "vn_1M", "power", "corner ss", "commit", "zero |H|", "nan gain", "checks failed",
        "schematic"])
def test_write_figures_refuses_a_garbled_results_file(tmp_path, garble):
    r = _results()
    garble(r)
    src = tmp_path / "results.json"
    src.write_text(json.dumps(r))
    out = tmp_path / "fig.toml"
    with pytest.raises(SimError):
        write_figures(src, out)
    assert not out.exists()


def test_write_figures_refuses_a_missing_or_unreadable_results_file(tmp_path):
    with pytest.raises(SimError, match="missing"):
        write_figures(tmp_path / "none.json", tmp_path / "fig.toml")
    bad = tmp_path / "bad.json"
    bad.write_text('{"raw": ')
    with pytest.raises(SimError, match="not JSON"):
        write_figures(bad, tmp_path / "fig.toml")


def test_write_figures_on_an_unchanged_copy_of_the_results(tmp_path):
    """The control of the garbled cases: the same copy, unchanged, writes the committed file."""
    src = tmp_path / "results.json"
    src.write_text(json.dumps(_results()))
    assert write_figures(src, tmp_path / "fig.toml").read_text() == FIG.read_text()

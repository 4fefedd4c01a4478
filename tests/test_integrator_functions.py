"""The integrator cell's functions against stored bench outputs: figures, independent checks, the railed operating
point, the loop-probe variant, the generator's sizing and netlist.

The stored bench outputs (tests/cases/integrator/raw_extracted.json) are the raw results of the run named in the
file: `irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff --view extracted` from a clean tree of
commit cf0a79e. The expected figures below are written in this file, read off those stored outputs.
"""

from __future__ import annotations

import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from irtad.cells.integrator import generator, measure, probe
from irtad.cells.integrator.load import topology_load
from irtad.kit import load_kit

CASES = Path(__file__).parent / "cases" / "integrator"
REF = json.loads((CASES / "raw_extracted.json").read_text())
KIT = load_kit("sky130A")
LOAD = topology_load("sky130A", "cifb")


# --- the stored run ----------------------------------------------------------------------------------------

def test_stored_run_is_named_and_from_a_clean_tree():
    run = REF["run"]
    assert run["command"] == "irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff --view extracted"
    assert run["corners"] == ["tt", "ss", "ff"] and sorted(REF["raw"]) == sorted(run["corners"])
    assert re.fullmatch(r"[0-9a-f]{7,40}", run["commit"]), run["commit"]     # no '-dirty'
    assert run["view"] == "extracted"
    for corner in run["corners"]:
        assert sorted(REF["raw"][corner]) == sorted(b for b, _, _ in measure.BENCHES)


# Figures of the stored run, written here from the stored bench outputs (bench: output); pm_min is the lesser of
# lg_middlebrook: pm_min_mb and lg_tian: pm_min, both written in the comment.
EXPECTED = {
    "tt": {"dc_gain": 65.1303,          # dc_gain: dc_gain
           "ugf": 73800200.0,           # lg_middlebrook: ugf_mb
           "pm": 73.7168,               # lg_middlebrook: pm_mb
           "pm_min": 73.7168,           # min(pm_min_mb 73.7168, pm_min 75.042)
           "ugf_tian": 73588000.0,      # lg_tian: ugf
           "pm_tian": 75.042,           # lg_tian: pm
           "dc_gain_slope": 65.1359,    # dc_gain_slope: dc_gain_slope
           "cmfb_ugf": 6557780.0,       # cmfb_tian: cmfb_ugf
           "cmfb_pm": 65.1296,          # cmfb_tian: cmfb_pm
           "cm_all_ugf": 101770000.0,   # cm_all_tian: cm_ugf
           "cm_all_pm": 85.2989,        # cm_all_tian: cm_pm
           "idd": 6.43143e-05,          # op: idd
           "power": 0.000124766,        # op: power
           "outcm": 0.892118,           # op: outcm
           "vn_1k": 2.58232e-07,        # noise: vn_1k
           "vn_1M": 1.20862e-07,        # noise: vn_1M
           "vn_int_25k": 2.42231e-05},  # noise: vn_int_25k
    "ss": {"dc_gain": 63.8786, "ugf": 56322500.0, "pm": 83.5996,
           "pm_min": 83.5996,           # min(pm_min_mb 83.5996, pm_min 84.872)
           "ugf_tian": 56051400.0, "pm_tian": 84.872, "dc_gain_slope": 63.9728, "cmfb_ugf": 4890020.0,
           "cmfb_pm": 70.7681, "cm_all_ugf": 88932400.0, "cm_all_pm": 85.3631, "idd": 7.09303e-05,
           "power": 0.000123007, "outcm": 0.818839, "vn_1k": 2.84093e-07, "vn_1M": 1.92894e-07,
           "vn_int_25k": 2.6771e-05},
    "ff": {"dc_gain": 65.3138, "ugf": 82592400.0, "pm": 63.1213,
           "pm_min": 63.1213,           # min(pm_min_mb 63.1213, pm_min 64.3459)
           "ugf_tian": 82344500.0, "pm_tian": 64.3459, "dc_gain_slope": 65.3401, "cmfb_ugf": 8326030.0,
           "cmfb_pm": 57.9479, "cm_all_ugf": 110518000.0, "cm_all_pm": 87.988, "idd": 5.6446e-05,
           "power": 0.000121663, "outcm": 0.967627, "vn_1k": 2.49221e-07, "vn_1M": 7.86539e-08,
           "vn_int_25k": 2.32922e-05},
}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_figures_equal_those_written_from_the_stored_run(corner):
    assert measure.figures(REF["raw"][corner]) == EXPECTED[corner]


ROW_FIGURE_NAMES = ["dc_gain", "ugf", "pm", "pm_min", "ugf_tian", "pm_tian", "dc_gain_slope", "cmfb_ugf", "cmfb_pm",
                    "cm_all_ugf", "cm_all_pm"]
ROW_BENCH_NAMES = ["cm_all_middlebrook", "cm_all_tian", "cmfb_middlebrook", "cmfb_tian", "dc_gain", "dc_gain_slope",
                   "lg_middlebrook", "lg_tian", "op"]


def _row_raw(corner: str) -> dict:
    """The stored run's outputs of the benches run at a cross corner (measure.ROW_BENCHES) only."""
    return {b: copy.deepcopy(v) for b, v in REF["raw"][corner].items() if b in measure.ROW_BENCHES}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_row_figures_from_the_row_benches_alone_equal_those_written_from_the_stored_run(corner):
    """The figures of rows 1 and 2 and their checks' figures, from the nine benches the cross corners run: the
    values written above for the full set of benches."""
    assert sorted(measure.ROW_BENCHES) == ROW_BENCH_NAMES
    assert measure.row_figures(_row_raw(corner)) == {k: EXPECTED[corner][k] for k in ROW_FIGURE_NAMES}
    assert [f[0] for f in measure.ROW_FIGURES] == ROW_FIGURE_NAMES


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_row_checks_are_the_full_checks_of_rows_1_and_2(corner):
    """Each check of the row benches is the full set's check of the same name with the same verdict and message: the
    DC gain against its slope, Middlebrook's UGF and PM against Tian's for each of the three loops, pm_min
    recomputed, and the operating point of each of the nine benches."""
    rows = measure.row_cross_checks(_row_raw(corner))
    full = measure.cross_checks(REF["raw"][corner])
    assert sorted(rows) == sorted(
        ["dc_gain: AC ratio vs DC transfer slope", "pm_min: bench reduction vs recomputed from the written loop gains"]
        + [f"{loop}{q}: Middlebrook vs Tian" for loop in ("", "cmfb_", "cm_all_") for q in ("ugf", "pm")]
        + [f"operating point of bench {b}" for b in ROW_BENCH_NAMES])
    assert all(rows[k] == full[k] for k in rows)
    assert all(ok for ok, _ in rows.values())


@pytest.mark.parametrize("bench", ROW_BENCH_NAMES)
def test_row_figures_refuse_a_missing_row_bench(bench):
    raw = _row_raw("tt")
    del raw[bench]
    with pytest.raises((measure.MeasureError, KeyError)):
        measure.row_figures(raw)
        measure.row_cross_checks(raw)


@pytest.mark.parametrize("check,bench,key", [
    ("ugf: Middlebrook vs Tian", "lg_middlebrook", "ugf_mb"), ("pm: Middlebrook vs Tian", "lg_middlebrook", "pm_mb"),
    ("dc_gain: AC ratio vs DC transfer slope", "dc_gain", "dc_gain"),
    ("cmfb_ugf: Middlebrook vs Tian", "cmfb_tian", "cmfb_ugf"), ("cmfb_pm: Middlebrook vs Tian", "cmfb_tian", "cmfb_pm"),
    ("cmfb_ugf: Middlebrook vs Tian", "cmfb_middlebrook", "cmfb_ugf_mb"),
    ("cmfb_pm: Middlebrook vs Tian", "cmfb_middlebrook", "cmfb_pm_mb"),
    ("cm_all_ugf: Middlebrook vs Tian", "cm_all_tian", "cm_ugf"), ("cm_all_pm: Middlebrook vs Tian", "cm_all_tian", "cm_pm"),
    ("cm_all_ugf: Middlebrook vs Tian", "cm_all_middlebrook", "cm_ugf_mb"),
    ("cm_all_pm: Middlebrook vs Tian", "cm_all_middlebrook", "cm_pm_mb")])
def test_row_checks_catch_a_factor_of_two_or_a_swapped_probe(check, bench, key):
    """One probe's figure doubled (a gain: +6.02 dB; a PM: the ff corner's, 10 deg lower): its check against the other
    method fails, and the row checks pass without the change."""
    raw = _row_raw("tt")
    assert measure.row_cross_checks(raw)[check][0] is True
    if "ugf" in check:
        raw[bench][key] *= 2
    elif "pm" in check:
        raw[bench][key] = REF["raw"]["ff"][bench][key] - 10.0
    else:
        raw[bench][key] += 6.02
    assert measure.row_cross_checks(raw)[check][0] is False


def test_reported_ugf_and_pm_are_middlebrooks_and_differ_from_tians():
    raw = REF["raw"]["tt"]
    f = measure.figures(raw)
    assert f["ugf"] == raw["lg_middlebrook"]["ugf_mb"] and f["pm"] == raw["lg_middlebrook"]["pm_mb"]
    assert f["ugf_tian"] == raw["lg_tian"]["ugf"] and f["pm_tian"] == raw["lg_tian"]["pm"]
    assert f["ugf"] != f["ugf_tian"] and f["pm"] != f["pm_tian"]


def test_pm_min_is_the_least_of_both_methods_both_orders():
    raw = copy.deepcopy(REF["raw"]["tt"])
    raw["lg_middlebrook"]["pm_min_mb"], raw["lg_tian"]["pm_min"] = 40.0, 50.0
    assert measure.figures(raw)["pm_min"] == 40.0
    raw["lg_middlebrook"]["pm_min_mb"], raw["lg_tian"]["pm_min"] = 50.0, 40.0
    assert measure.figures(raw)["pm_min"] == 40.0


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cross_checks_pass_on_the_stored_run(corner):
    checks = measure.cross_checks(REF["raw"][corner])
    assert checks and all(ok for ok, _ in checks.values()), checks


def test_noise_integral_check_against_numpy_on_the_stored_spectrum():
    """The trapezoid of (output noise / |H|)^2 over the stored points, by numpy here, against measure's."""
    nz = REF["raw"]["tt"]["noise"]
    n = int(nz["nz_n"])
    f = np.array([nz[f"nz_f_{k}"] for k in range(n)])
    vn = np.array([nz[f"nz_on_{k}"] / nz[f"nz_h_{k}"] for k in range(n)])
    by_numpy = math.sqrt(np.trapezoid(vn ** 2, f))
    assert measure.trapezoid_rms(measure.noise_spectrum(nz)) == pytest.approx(by_numpy, rel=1e-12)
    assert f[0] == pytest.approx(0.995268) and f[-1] == 25000.0 and n == 89
    # ngspice's figure (400 points per decade) and this 20-per-decade integral: within 0.2 %
    assert by_numpy == pytest.approx(nz["vn_int_25k"], rel=2e-3)


def test_trapezoid_of_a_flat_and_a_1_over_f_spectrum():
    # input-referred density 1e-7 V/rtHz flat from 1 to 101 Hz: sqrt(1e-14 * 100) = 1e-6 V
    flat = [(1.0 + k, 2e-7, 2.0) for k in range(101)]
    assert measure.trapezoid_rms(flat) == pytest.approx(1e-6, rel=1e-12)
    # density^2 = 1e-12/f on 1, 2: trapezoid (1e-12 + 0.5e-12)/2 = 0.75e-12
    assert measure.trapezoid_rms([(1.0, 1e-6, 1.0), (2.0, math.sqrt(0.5e-12), 1.0)]) == pytest.approx(
        math.sqrt(0.75e-12), rel=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.trapezoid_rms([(2.0, 1e-6, 1.0), (1.0, 1e-6, 1.0)])


@pytest.mark.parametrize("change,msg", [
    (lambda nz: nz.pop("nz_h_40"), "missing"),
    (lambda nz: nz.pop("nz_on_88"), "missing"),
    (lambda nz: nz.update(nz_n=90.0), "missing"),
    (lambda nz: nz.update(nz_n=88.5), "count"),
    (lambda nz: nz.update(nz_n=1.0), "count"),
    (lambda nz: nz.update(nz_n=float("nan")), "count"),
])
def test_noise_spectrum_with_a_missing_or_garbled_point_is_an_error(change, msg):
    raw = copy.deepcopy(REF["raw"]["tt"])
    change(raw["noise"])
    with pytest.raises(measure.MeasureError, match=msg):
        measure.cross_checks(raw)


def test_loop_points_with_a_missing_point_are_an_error():
    raw = copy.deepcopy(REF["raw"]["tt"])
    del raw["lg_tian"]["lp_im_57"]
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.cross_checks(raw)


# --- unity crossings recomputed in Python, on loop gains written for this test ------------------------------

def _synthetic(g, phase_deg, n_per_dec=10, decades=6):
    """points (f, T) with log10|T| = g(x) and phase(T) = phase_deg(x), x = log10 f, f = 10^(k/n_per_dec)"""
    out = []
    for k in range(decades * n_per_dec + 1):
        x = k / n_per_dec
        out.append((10 ** x, 10 ** g(x) * complex(math.cos(math.radians(phase_deg(x))),
                                                  math.sin(math.radians(phase_deg(x))))))
    return out


def _relu(u):
    return max(u, 0.0)


def _g_two_peaks(x):
    # -0.55 at x = 0, up to 0.45 at 1, down to -0.55 at 2, up to 0.45 at 3, then down: unity at
    # x = 0.55 (rise), 1.45 (fall), 2.55 (rise), 3.45 (fall)
    return -0.55 + x - 2 * _relu(x - 1) + 2 * _relu(x - 2) - 2 * _relu(x - 3)


@pytest.mark.parametrize("phase,margins", [
    (lambda x: -100 - 20 * x, [69.0, 51.0, 29.0, 11.0]),     # margins falling with frequency
    (lambda x: -170 + 20 * x, [21.0, 39.0, 61.0, 79.0]),     # margins rising with frequency
])
def test_unity_crossings_on_a_loop_gain_with_four_crossings_both_orders(phase, margins):
    got = measure.unity_crossings(_synthetic(_g_two_peaks, phase))
    assert [fall for _, _, fall in got] == [False, True, False, True]
    assert [f for f, _, _ in got] == pytest.approx([10 ** 0.55, 10 ** 1.45, 10 ** 2.55, 10 ** 3.45], rel=1e-9)
    assert [pm for _, pm, _ in got] == pytest.approx(margins, abs=1e-9)


def test_unity_crossings_wrap_the_margin():
    got = measure.unity_crossings(_synthetic(_g_two_peaks, lambda x: -200.0))
    assert [pm for _, pm, _ in got] == pytest.approx([-20.0] * 4, abs=1e-9)
    got = measure.unity_crossings(_synthetic(_g_two_peaks, lambda x: 0.0))
    assert [pm for _, pm, _ in got] == pytest.approx([-180.0] * 4, abs=1e-9)


def test_pm_min_check_uses_every_crossing_of_both_loop_gains():
    """A second crossing with a lower margin in Tian's written loop gain only: the check must fail."""
    raw = copy.deepcopy(REF["raw"]["tt"])
    t = raw["lg_tian"]
    n = int(t["lp_n"])
    # the last point of the sweep lifted above unity, the one before it kept below: one more (rising) crossing
    f_last = t[f"lp_f_{n - 1}"]
    t[f"lp_re_{n - 1}"], t[f"lp_im_{n - 1}"] = -2.0, 0.0          # |T| = 2, phase 180: margin there about 0
    assert abs(complex(t[f"lp_re_{n - 2}"], t[f"lp_im_{n - 2}"])) < 1 and f_last > 1e9
    assert _failed(raw) == ["pm_min: bench reduction vs recomputed from the written loop gains"]


# --- each independent check just inside and just past its tolerance, on each side ----------------------------

def _with(corner, bench, key, value):
    raw = copy.deepcopy(REF["raw"][corner])
    raw[bench][key] = value(raw[bench][key]) if callable(value) else value
    return raw


def _failed(raw):
    return [name for name, (ok, _) in measure.cross_checks(raw).items() if not ok]


def _plant(raw, name, x):
    """Set the checked quantity of check `name` so that its deviation from the reference is x (a fraction or
    an absolute value, in the check's own terms); return the raw dict."""
    r = raw
    op, nz, pu = r["op"], r["noise"], r["powerup"]
    if name == "dc_gain: AC ratio vs DC transfer slope":
        r["dc_gain_slope"]["dc_gain_slope"] = r["dc_gain"]["dc_gain"] + x
    elif name == "ugf: Middlebrook vs Tian":
        r["lg_middlebrook"]["ugf_mb"] = r["lg_tian"]["ugf"] * (1 + x)
    elif name == "pm: Middlebrook vs Tian":
        r["lg_middlebrook"]["pm_mb"] = r["lg_tian"]["pm"] + x
    elif name == "pm_min: bench reduction vs recomputed from the written loop gains":
        recomputed = min(pm for b in ("lg_middlebrook", "lg_tian")
                         for _, pm, _ in measure.unity_crossings(measure.loop_points(r[b])))
        r["lg_middlebrook"]["pm_min_mb"] = recomputed + x
    elif name == "cmfb_ugf: Middlebrook vs Tian":
        r["cmfb_middlebrook"]["cmfb_ugf_mb"] = r["cmfb_tian"]["cmfb_ugf"] * (1 + x)
    elif name == "cmfb_pm: Middlebrook vs Tian":
        r["cmfb_middlebrook"]["cmfb_pm_mb"] = r["cmfb_tian"]["cmfb_pm"] + x
    elif name == "cm_all_ugf: Middlebrook vs Tian":
        r["cm_all_middlebrook"]["cm_ugf_mb"] = r["cm_all_tian"]["cm_ugf"] * (1 + x)
    elif name == "cm_all_pm: Middlebrook vs Tian":
        r["cm_all_middlebrook"]["cm_pm_mb"] = r["cm_all_tian"]["cm_pm"] + x
    elif name == "vn_1k: .noise input referral vs output noise over the AC transfer":
        nz["vout_1k"] = nz["vn_1k"] * nz["h_1k"] * (1 + x)
    elif name == "vn_1M: .noise input referral vs output noise over the AC transfer":
        nz["vout_1M"] = nz["vn_1M"] * nz["h_1M"] * (1 + x)
    elif name == "vn_int_25k: ngspice inoise_total vs trapezoid of output noise over the AC transfer":
        nz["vn_int_25k"] = measure.trapezoid_rms(measure.noise_spectrum(nz)) / (1 + x)
    elif name == "vn_int_25k band":
        nz[f"nz_f_{int(nz['nz_n']) - 1}"] = measure.NOISE_BAND_HZ * (1 + x)
    elif name == "operating point of bench noise (CM)":
        nz["op_outcm"] = op["outcm"] + x
    elif name == "operating point of bench noise (DM)":
        nz["op_outdm"] = x
    elif name == "outcm: op bench vs settled power-up transient":
        pu["op_outcm"] = op["outcm"] + x
    elif name == "idd: supply pin vs sum of the other pins' currents":
        op["idd_kcl"] = op["idd"] * (1 + x)
    elif name == "power: vdd x (idd + ibias) vs supply voltage x supply-source current":
        op["isup"] = op["power"] * (1 + x) / op["vsup"]
    elif name == "power: op bench vs settled power-up transient":
        pu["pu_isup"] = op["power"] * (1 + x) / pu["pu_vdd"]
    else:
        raise AssertionError(f"no planting rule for {name}")
    return r


# (check as planted, the agreement it is meant to require, the name it reports under). The tolerances are written
# here, not read from measure, so that a tolerance widened or narrowed there fails a case below; each is a fraction
# for a relative check, in the check's own unit for an absolute one.
TOLERANCES = [
    ("dc_gain: AC ratio vs DC transfer slope", 1.0, None),                  # dB
    ("ugf: Middlebrook vs Tian", 0.10, None),
    ("pm: Middlebrook vs Tian", 5.0, None),                                # deg
    ("pm_min: bench reduction vs recomputed from the written loop gains", 0.5, None),   # deg
    ("cmfb_ugf: Middlebrook vs Tian", 0.10, None),
    ("cmfb_pm: Middlebrook vs Tian", 5.0, None),
    ("cm_all_ugf: Middlebrook vs Tian", 0.10, None),
    ("cm_all_pm: Middlebrook vs Tian", 5.0, None),
    ("vn_1k: .noise input referral vs output noise over the AC transfer", 0.02, None),
    ("vn_1M: .noise input referral vs output noise over the AC transfer", 0.02, None),
    ("vn_int_25k: ngspice inoise_total vs trapezoid of output noise over the AC transfer", 0.02, None),
    ("vn_int_25k band", 1e-4,
     "vn_int_25k: ngspice inoise_total vs trapezoid of output noise over the AC transfer"),
    ("operating point of bench noise (CM)", 0.010, "operating point of bench noise"),   # V
    ("operating point of bench noise (DM)", 0.020, "operating point of bench noise"),   # V
    ("outcm: op bench vs settled power-up transient", 0.001, None),        # V
    ("idd: supply pin vs sum of the other pins' currents", 0.01, None),
    ("power: vdd x (idd + ibias) vs supply voltage x supply-source current", 0.01, None),
    ("power: op bench vs settled power-up transient", 0.01, None),
]


def test_every_check_has_a_tolerance_case():
    names = set(measure.cross_checks(REF["raw"]["tt"]))
    covered = {reported or planted for planted, _, reported in TOLERANCES}
    bench_ops = {n for n in names if n.startswith("operating point of bench ")}
    assert names - bench_ops - covered == set()
    assert "operating point of bench noise" in covered


@pytest.mark.parametrize("planted,tol,reported", TOLERANCES, ids=[t[0].split(":")[0] + ("" if t[2] is None else
                         " " + t[0].split()[-1]) for t in TOLERANCES])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_check_just_inside_passes_just_past_fails(planted, tol, reported, side, corner):
    inside = _plant(copy.deepcopy(REF["raw"][corner]), planted, side * tol * 0.99)
    past = _plant(copy.deepcopy(REF["raw"][corner]), planted, side * tol * 1.01)
    assert _failed(inside) == []
    assert _failed(past) == [reported or planted]


@pytest.mark.parametrize("bench,key,change,failing", [
    ("lg_middlebrook", "ugf_mb", lambda v: 2 * v, "ugf: Middlebrook vs Tian"),
    ("lg_middlebrook", "ugf_mb", lambda v: v / 2, "ugf: Middlebrook vs Tian"),
    ("lg_middlebrook", "pm_mb", lambda v: -v, "pm: Middlebrook vs Tian"),
    ("lg_middlebrook", "pm_min_mb", lambda v: -v, "pm_min: bench reduction vs recomputed from the written loop gains"),
    ("lg_middlebrook", "pm_min_mb", lambda v: v / 2, "pm_min: bench reduction vs recomputed from the written loop gains"),
    ("dc_gain_slope", "dc_gain_slope", lambda v: v - 6.02, "dc_gain: AC ratio vs DC transfer slope"),
    ("op", "idd_kcl", lambda v: 2 * v, "idd: supply pin vs sum of the other pins' currents"),
    ("op", "idd_kcl", lambda v: -v, "idd: supply pin vs sum of the other pins' currents"),
    ("op", "isup", lambda v: 2 * v, "power: vdd x (idd + ibias) vs supply voltage x supply-source current"),
    ("op", "isup", lambda v: -v, "power: vdd x (idd + ibias) vs supply voltage x supply-source current"),
    ("powerup", "pu_isup", lambda v: v / 2, "power: op bench vs settled power-up transient"),
    ("powerup", "pu_isup", lambda v: -v, "power: op bench vs settled power-up transient"),
    ("cmfb_middlebrook", "cmfb_ugf_mb", lambda v: 2 * v, "cmfb_ugf: Middlebrook vs Tian"),
    ("cmfb_middlebrook", "cmfb_pm_mb", lambda v: -v, "cmfb_pm: Middlebrook vs Tian"),
    ("cm_all_middlebrook", "cm_ugf_mb", lambda v: v / 2, "cm_all_ugf: Middlebrook vs Tian"),
    ("cm_all_middlebrook", "cm_pm_mb", lambda v: -v, "cm_all_pm: Middlebrook vs Tian"),
    ("noise", "h_1k", lambda v: 2 * v, "vn_1k: .noise input referral vs output noise over the AC transfer"),
    ("noise", "vout_1k", lambda v: v / 2, "vn_1k: .noise input referral vs output noise over the AC transfer"),
    ("noise", "h_1M", lambda v: 2 * v, "vn_1M: .noise input referral vs output noise over the AC transfer"),
    ("noise", "vn_1M", lambda v: -v, "vn_1M: .noise input referral vs output noise over the AC transfer"),
    ("noise", "vn_int_25k", lambda v: 2 * v,
     "vn_int_25k: ngspice inoise_total vs trapezoid of output noise over the AC transfer"),
    ("noise", "vn_int_25k", lambda v: v / 2,
     "vn_int_25k: ngspice inoise_total vs trapezoid of output noise over the AC transfer"),
    ("noise", "op_outcm", lambda v: v + 0.5, "operating point of bench noise"),
    ("noise", "op_outdm", lambda v: 48.0, "operating point of bench noise"),
    ("powerup", "op_outcm", lambda v: 1.8 - v, "outcm: op bench vs settled power-up transient"),
])
def test_cross_checks_catch_factor_two_sign_and_far_operating_point(bench, key, change, failing):
    got = _failed(_with("tt", bench, key, change))
    assert failing in got
    if not (bench == "powerup" and key == "op_outcm"):
        assert got == [failing]


def test_outcm_check_catches_the_offset_from_vcm_swapped_in_sign_at_every_corner():
    for corner in ("tt", "ss", "ff"):
        raw = REF["raw"][corner]
        vcm = raw["op"]["vsup"] / 2
        swapped = vcm - (raw["op"]["outcm"] - vcm)
        assert "outcm: op bench vs settled power-up transient" in _failed(_with(corner, "powerup", "op_outcm", swapped))


def test_pm_min_check_catches_the_max_of_both_methods():
    """On the stored run Tian's margin is 1.3 deg above Middlebrook's: max for min is caught."""
    raw = copy.deepcopy(REF["raw"]["tt"])
    raw["lg_middlebrook"]["pm_min_mb"] = max(raw["lg_middlebrook"]["pm_min_mb"], raw["lg_tian"]["pm_min"])
    raw["lg_tian"]["pm_min"] = raw["lg_middlebrook"]["pm_min_mb"]
    assert _failed(raw) == ["pm_min: bench reduction vs recomputed from the written loop gains"]


def test_dc_slope_bench_may_rail_its_outputs_but_not_move_the_cm():
    assert _failed(_with("tt", "dc_gain_slope", "op_outdm", 1.5)) == []
    assert _failed(_with("tt", "dc_gain_slope", "op_outcm", lambda v: v + 0.1)) == [
        "operating point of bench dc_gain_slope"]


def test_missing_bench_output_is_an_error():
    raw = copy.deepcopy(REF["raw"]["tt"])
    del raw["lg_tian"]["pm"]
    with pytest.raises(KeyError):
        measure.cross_checks(raw)
    raw = copy.deepcopy(REF["raw"]["tt"])
    del raw["lg_tian"]["pm_min"]
    with pytest.raises(KeyError):
        measure.figures(raw)
    raw = copy.deepcopy(REF["raw"]["tt"])
    del raw["powerup"]
    with pytest.raises(KeyError):
        measure.cross_checks(raw)


# --- the railed operating point ------------------------------------------------------------------------------

def _op(outp, outn):
    return {"op_outcm": (outp + outn) / 2, "op_outdm": outp - outn}


@pytest.mark.parametrize("vdd", [1.8, 1.62])
@pytest.mark.parametrize("bench,fraction", [("lg_tian", 0.10), ("powerup", 0.10), ("dc_gain_slope", 0.0)])
@pytest.mark.parametrize("which", ["outp", "outn"])
@pytest.mark.parametrize("rail", ["low", "high"])
def test_railed_just_past_and_just_inside_each_rail(vdd, bench, fraction, which, rail):
    """The bench's own check; the bound (a fraction of the supply from each rail) is written here."""
    check = next(b.op_check for b in measure.benches(LOAD) if b.name == bench)
    bound = fraction * vdd if rail == "low" else (1 - fraction) * vdd
    step = 1e-3 if rail == "low" else -1e-3          # towards the middle of the supply
    other = vdd / 2
    for value, railed in ((bound + step, False), (bound - step, True)):
        outp, outn = (value, other) if which == "outp" else (other, value)
        got = check(_op(outp, outn), vdd)
        if railed:
            assert got is not None and f"{which} {value:.4g} V" in got, got
            assert f"DM {outp - outn:.4g} V" in got and f"supply {vdd:g} V" in got
        else:
            assert got is None, got


def test_railed_names_the_point_found_at_tt_on_the_schematic():
    got = measure.railed({"op_outcm": 1.03446, "op_outdm": -3.2944}, 1.8)
    assert got == ("outp -0.6127 V, outn 2.682 V outside 0.18 .. 1.62 V (supply 1.8 V); output CM 1.034 V, "
                   "DM -3.294 V")


def test_railed_leaves_a_value_that_is_not_a_number_to_the_run():
    assert measure.railed({"op_outcm": float("nan"), "op_outdm": 0.0}, 1.8) is None
    with pytest.raises(KeyError):
        measure.railed({"op_outcm": 0.9}, 1.8)


def test_benches_judge_railed_points_open_loop_only_past_the_rails():
    checks = {b.name: b.op_check for b in measure.benches(LOAD)}
    assert set(checks) == {b for b, _, _ in measure.BENCHES}
    near_rail = _op(0.1, 1.7)     # within 10 % of each rail at 1.8 V, inside the supply
    for name, check in checks.items():
        got = check(near_rail, 1.8)
        assert (got is None) == (name == "dc_gain_slope"), (name, got)
        assert check(_op(-0.01, 0.9), 1.8) is not None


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

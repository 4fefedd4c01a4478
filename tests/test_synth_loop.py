"""The exact CT loop simulator, scaling, the input range and the RC windows of `irtad synth`.

One synthesis per topology (the session fixture synth_topologies in conftest.py) serves the module.
"""

from __future__ import annotations

import math

import numpy as np
import pytest

from irtad.synth import ctsim, design, dtmodel, search
from irtad.synth.checks import SWING_TOL, corners_outside, swing_over
from irtad.synth.params import SynthError, method, modulator

MOD = modulator()
METH = method()


@pytest.fixture(params=["cifb", "ciff"])
def topo(request, synth_topologies):
    return synth_topologies[request.param]


# ---- the simulator against the separate DT model ----

@pytest.mark.parametrize("u", [0.1, 1 / 3, 0.45])
def test_simulator_equals_the_dt_model_over_65536_samples(topo, u):
    """Lock step: from the simulator's state at each sampling instant the DT model's next state agrees to
    rounding, and its decision is the same at every sample (a differing decision would have to sit within
    rounding of zero: counted, and none is allowed above the bound)."""
    lp = topo.loops["scr"]
    a = dtmodel.compare(lp, u, 65536)
    assert a.max_state_dev < 1e-13, a.max_state_dev
    assert all(abs(y) <= a.y_bound for _, y in a.differing), a.differing[:5]
    assert len(a.differing) == 0


def test_free_running_dt_model_gives_the_same_bits_until_rounding_decides(topo):
    """Free running, the two models give the same bits from the start; where they first part (CIFF: after some
    tens of thousands of samples), the comparator's input there lies within the two models' accumulated
    difference of zero."""
    lp = topo.loops["scr"]
    n = 65536
    run = ctsim.simulate(lp, 1 / 3, 0.0, n, phase=math.pi / 2, keep_states=True)
    bits_dt, states_dt = dtmodel.run(lp, 1 / 3, n)
    diff = np.flatnonzero(bits_dt != run.bits)
    if diff.size:
        i = int(diff[0])
        y_ct = run.states[i, 5]
        y_dt = float(lp.state_space()[3] @ states_dt[i])
        assert abs(y_ct) <= abs(y_ct - y_dt) + 1e-300
        # rounding of the order of eps per step, carried through three integrators, grows at most like n^3 / 6
        eps = np.finfo(float).eps
        assert abs(y_ct - y_dt) < 64 * eps * i ** 3 / 6 * np.abs(run.states[:i, 5]).max()
    else:
        assert np.array_equal(bits_dt, run.bits)


def test_peak_sqnr_equals_the_dt_prototype_within_1_db(topo):
    assert abs(topo.peak[1] - topo.dt_peak[1]) <= 1.0, (topo.peak, topo.dt_peak)
    # the same input: the DT prototype's levels are the CT loop's full-scale levels re the DAC level
    fs_db = topo.ranges["scr"].full_scale_db
    assert [lv for lv, _ in topo.dt_table] == [lv + fs_db for lv, _ in topo.level_table]


def test_scaled_and_unscaled_loops_give_identical_bits(topo):
    assert topo.same_bits[1] == 0 and topo.same_bits[0] == METH.settle + METH.record


def test_scaled_loop_peaks_are_the_swing(topo):
    """After scaling, each integrator's peak at 0 dBFS (dense points) is one swing unit."""
    p = search.integrator_peaks(topo.scaled, MOD, METH)
    assert np.allclose(p, 1.0, rtol=1e-4), p
    assert swing_over(p * 0.8, 0.8) == []


# ---- input range and stability ----

def test_full_scale_lies_the_margin_below_the_largest_stable_input(topo):
    r = topo.ranges["scr"]
    assert r.first_unstable_db is not None
    assert math.isclose(r.first_unstable_db - r.largest_stable_db, METH.level_step_db)
    assert math.isclose(r.largest_stable_db - r.full_scale_db, METH.fs_margin_db)


def test_stability_just_past_and_just_inside_the_largest_stable_input(topo):
    lp = topo.loops["scr"]
    bins = search.tone_bins(MOD, METH)
    r = topo.ranges["scr"]
    past = [search.run_tone(lp, 10 ** (r.first_unstable_db / 20), b, MOD, METH, False).stable for b in bins]
    inside = [search.run_tone(lp, 10 ** (r.largest_stable_db / 20), b, MOD, METH, False).stable for b in bins]
    assert not all(past) and all(inside)


def test_window_edges_hold_by_simulation(topo):
    """Just inside each edge of the stable window the loop is stable at every check level and tone; just past
    the low edge (the failing neighbour the search found) it is not."""
    w = topo.windows["stable"]
    assert search.rc_point(topo.loop_fs, w.lo, MOD, METH, None).stable
    assert not search.rc_point(topo.loop_fs, w.lo_fail, MOD, METH, None).stable
    assert w.lo_fail < w.lo and w.lo - w.lo_fail <= METH.rc_resolution
    w80 = topo.windows["sqnr80"]
    hi = search.rc_point(topo.loop_fs, w80.hi, MOD, METH, None)
    past = search.rc_point(topo.loop_fs, w80.hi_fail, MOD, METH, None)
    assert hi.stable and hi.sqnr_min_db >= METH.sqnr_80_db
    assert not (past.stable and past.sqnr_min_db >= METH.sqnr_80_db)


def test_windows_nest(topo):
    s, a, b = (topo.windows[k] for k in ("stable", "sqnr80", "sqnr90"))
    assert s.lo <= a.lo <= b.lo <= 0 <= b.hi <= a.hi <= s.hi


# ---- the RC-corner check over two corners ----

W_LO, W_HI = -0.078, 1.2


@pytest.mark.parametrize("which", ["ff", "ss"])
def test_rc_corner_check_names_the_single_corner_just_past(which):
    """One corner just past its edge of the window (low RC past the low edge, high RC past the high edge) fails
    alone; just inside passes. The centring factor takes part as the checks use it."""
    f = 1.3
    d = 1e-6
    inside = {"ss": (1 + W_HI) / f - 1 - d, "ff": (1 + W_LO) / f - 1 + d}
    assert corners_outside(W_LO, W_HI, inside, f) == []
    past = dict(inside)
    past[which] = (1 + W_HI) / f - 1 + d if which == "ss" else (1 + W_LO) / f - 1 - d
    assert corners_outside(W_LO, W_HI, past, f) == [which]


def test_rc_corner_check_edges_in_both_orders():
    c = {"ss": 0.29, "ff": -0.25}
    assert corners_outside(W_LO, W_HI, c, 1.45) == corners_outside(W_HI, W_LO, c, 1.45) == []
    assert corners_outside(W_LO, W_HI, c, 1.0) == corners_outside(W_HI, W_LO, c, 1.0) == ["ff"]


@pytest.mark.parametrize("values", [(0.29, -0.25), (-0.25, 0.29)])
def test_least_and_greatest_in_both_orders(values):
    assert search.least_and_greatest(values) == (-0.25, 0.29)


@pytest.mark.parametrize("order", [+1, -1])
def test_centring_takes_the_corners_and_edges_in_either_order(order):
    lo, hi = (-0.25, 0.29)[::order]
    wl, wh = (-0.078, 1.2)[::order]
    f, m = design.centring(lo, hi, wl, wh, 0.05)
    assert math.isclose(f, math.sqrt((1 - 0.078) * 2.2 / (0.75 * 1.29)))
    assert math.isclose(0.75 * f / (1 - 0.078) - 1, m) and math.isclose(2.2 / (1.29 * f) - 1, m)
    assert corners_outside(wl, wh, {"ss": hi, "ff": lo}, f) == []


def test_centring_says_when_no_factor_fits():
    f, m = design.centring(-0.5, 1.0, -0.05, 0.5, 0.05)
    assert m < 0


# ---- the swing check ----

@pytest.mark.parametrize("i", [0, 1, 2])
def test_swing_check_names_the_one_integrator_just_past(i):
    swing = 0.8
    peaks = [0.7, 0.75, 0.79]
    peaks[i] = swing * (1 + SWING_TOL * 1.01)
    assert swing_over(peaks, swing) == [i + 1]
    peaks[i] = swing * (1 + SWING_TOL * 0.99)
    assert swing_over(peaks, swing) == []


@pytest.mark.parametrize("bad", [[0.1, 0.2], [0.1, float("nan"), 0.2], [0.1, 0.2, 0.3, 0.4]])
def test_swing_check_refuses_garbled_peaks(bad):
    with pytest.raises(SynthError):
        swing_over(bad, 0.8)


# ---- the window search on a criterion written for the test ----

@pytest.mark.parametrize("lo,hi", [(-0.0731, 1.2093), (-0.5, 0.02), (-0.012, 2.5)])
def test_window_finds_each_edge_within_the_resolution(lo, hi):
    w = search.window(lambda e: lo <= e <= hi, METH)
    assert lo <= w.lo <= lo + METH.rc_resolution and hi - METH.rc_resolution <= w.hi <= hi
    assert w.lo_fail < lo and w.hi_fail > hi and not (w.lo_open or w.hi_open)


def test_window_edge_beyond_the_scan_is_open():
    w = search.window(lambda e: e >= -0.2, METH)
    assert w.hi == METH.rc_scan[1] and w.hi_open and w.hi_fail is None
    assert not w.lo_open and -0.2 <= w.lo <= -0.2 + METH.rc_resolution


def test_window_fails_when_nominal_fails():
    with pytest.raises(SynthError):
        search.window(lambda e: e > 0.1, METH)


@pytest.mark.parametrize("table", [[(-2.0, 90.0), (-1.0, 95.0), (0.0, 93.0)], [(0.0, 93.0), (-1.0, 95.0), (-2.0, 90.0)]])
def test_peak_of_takes_the_greatest_in_either_order(table):
    assert search.peak_of(table) == (-1.0, 95.0)


def test_peak_of_skips_unstable_levels_and_refuses_none_stable():
    assert search.peak_of([(-1.0, None), (0.0, 80.0)]) == (0.0, 80.0)
    with pytest.raises(SynthError):
        search.peak_of([(-1.0, None)])


# ---- the test tones in the band (search.band_problem, least_band_bins; params.tones_at_band) --------------------

def _at(bins: float):
    """The specification's modulator and method at a band of `bins` bins of the record, the tones moved with it."""
    import dataclasses

    from irtad.synth.params import tones_at_band

    bw = bins * MOD.fs / METH.record
    return dataclasses.replace(MOD, bw=bw), tones_at_band(METH, bw)


def test_the_least_band_is_123_bins_and_each_band_from_it_holds_the_tones():
    """At the specification's tones the least band is 123 bins (12011.7 Hz at its fs): at 122.996 bins the top tone
    falls on bin 121, past the band's 120; from 123 bins up, every band holds them (checked here at whole bins to
    1024 and at 1000 points within bin 123)."""
    assert search.least_band_bins(MOD, METH) == 123
    why = search.band_problem(*_at(122.996))
    assert why is not None and "bin 121" in why and "bins 5..120" in why, why
    for b in range(123, 1025):
        assert search.band_problem(*_at(b)) is None, b
    for i in range(1000):
        assert search.band_problem(*_at(123 + i / 1000)) is None, i


def test_tones_on_one_bin_or_outside_the_band_are_named():
    import dataclasses

    two = dataclasses.replace(METH, tone_freqs=(5.2e3, 5.21e3))
    assert "fall on one bin" in search.band_problem(MOD, two)
    low = dataclasses.replace(METH, tone_freqs=(0.3e3,) + METH.tone_freqs[1:])
    assert "does not lie inside the band (bins 5.." in search.band_problem(MOD, low)
    peak = dataclasses.replace(METH, peak_tone_freq=24.95e3)
    assert "test tone 24950 Hz" in search.band_problem(MOD, peak)
    assert search.band_problem(MOD, METH) is None

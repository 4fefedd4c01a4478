"""Each least, greatest or worst value `irtad sim` reports, on unequal inputs in both orders, so that a min taken
for a max (or the first value taken for the extreme) fails:
- sweeps.least and sweeps.greatest;
- the least SQNR over the test tones at each RC point (sweeps.rc_table), with its runs replaced by crafted results;
- the least SQNR over an RC range and the unstable points found wherever they sit (sweeps.over_range, row S1's
  figure and the Chen comparison's);
- the range of the unstable points printed in the Chen comparison (report.chen_text: their least and greatest);
- the peak SQNR over level (synth's search.peak_of, which irtad.sim.main uses);
- the row-4 estimator's peak SNDR over level (estimator.estimate_corner), with its runs replaced by crafted results;
- the RC windows' edges (synth's search.window on synthetic pass functions, and sweeps.windows on a synthetic RC
  point);
- the jitter table: no least or greatest is taken per sigma (each sigma's figure is the pool of its own runs); the
  test shows each sigma keeps its own figure whichever way the figures run against sigma.
"""

from __future__ import annotations

from pathlib import Path

import pytest

from irtad import REPO_DIR
from irtad.sim import SimError, coeffs, estimator, report, sweeps
from irtad.sim.ampfile import load_figures
from irtad.sim.params import settings, synth_settings
from irtad.sim.runs import Result
from irtad.synth import search
from irtad.synth.params import SynthError

MOD, METH = synth_settings()
SETT = settings()
FIG = Path(REPO_DIR) / "tests" / "cases" / "sim" / "integrator_sky130A.toml"


def _res(sndr_db: float | None, activity: float = 0.5) -> Result:
    """A stable run with signal power 1 and the noise power of the given SNDR, or an unstable run (None)."""
    if sndr_db is None:
        return Result(False, None, None, None, 100)
    return Result(True, 1.0, 10 ** (-sndr_db / 10), activity, METH.settle + METH.record)


# ---- sweeps.least, sweeps.greatest ---------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[91.5, 80.25, 99.0], [99.0, 80.25, 91.5], [80.25, 99.0, 91.5]])
def test_least_and_greatest_in_every_order(values):
    assert sweeps.least(values) == 80.25
    assert sweeps.greatest(values) == 99.0
    assert sweeps.least(iter(values)) == 80.25          # a generator, as over_range gives it
    assert search.least_and_greatest(values) == (80.25, 99.0)


def test_least_and_greatest_of_negative_values():
    assert sweeps.least([-3.0, -10.0]) == sweeps.least([-10.0, -3.0]) == -10.0
    assert sweeps.greatest([-3.0, -10.0]) == sweeps.greatest([-10.0, -3.0]) == -3.0


def test_least_and_greatest_of_nothing_raise():
    for f in (sweeps.least, sweeps.greatest):
        with pytest.raises(SimError):
            f([])
    with pytest.raises(SynthError):
        search.least_and_greatest([])


# ---- the least over the test tones at an RC point (sweeps.rc_table) -------------------------------------------------

def _fake_run_all(values):
    """A run_all that returns crafted results in job order (values: one SNDR or None per job)."""
    def run_all(jobs, label="", progress=False, processes=None):
        assert len(jobs) == len(values)
        return [_res(v) for v in values]
    return run_all


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_rc_table_takes_the_least_over_the_tones(monkeypatch, order):
    cf = coeffs.load(coeffs.default_path("cifb"), "cifb", MOD)
    n_tones = len(search.tone_bins(MOD, METH))
    tones = [95.0, 88.5, 101.0, 92.0][:n_tones]
    if order == "falling":
        tones = tones[::-1]
    # two eps, two levels: the second level's tones shifted, the second eps's tones reversed
    vals = tones + [t - 3 for t in tones] + tones[::-1] + [None] + tones[1:]
    monkeypatch.setattr(sweeps, "run_all", _fake_run_all(vals))
    tab = sweeps.rc_table(cf.loop_fs(), [-0.1, 0.1], [-2.0, 0.0], MOD, METH)
    assert [p.eps for p in tab] == [-0.1, 0.1]
    assert tab[0].sqnr == {-2.0: 88.5, 0.0: 85.5} and tab[0].stable == {-2.0: True, 0.0: True}
    assert tab[1].sqnr == {-2.0: 88.5, 0.0: None} and tab[1].stable == {-2.0: True, 0.0: False}


# ---- the least over an RC range (sweeps.over_range) ----------------------------------------------------------------

EPS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6]


def _table(sq_m2: list, sq_0: list, unstable=()) -> list:
    out = []
    for e, a, b in zip(EPS, sq_m2, sq_0):
        st = e not in unstable
        out.append(sweeps.RCPoint(e, {-2.0: st, 0.0: st}, {-2.0: a if st else None, 0.0: b if st else None}))
    return out


# values at -2 dBFS and 0 dBFS over EPS; the ends outside -0.3 .. 0.5 hold the lowest values of all, which the
# range must leave out
M2 = [50.0, 96.0, 95.0, 94.0, 97.0, 93.0, 95.5, 96.5, 97.5, 98.0, 40.0]
Z0 = [45.0, 95.0, 96.0, 92.5, 96.0, 94.0, 91.0, 97.0, 98.0, 99.0, 30.0]


def test_over_range_least_and_where():
    f = sweeps.over_range(_table(M2, Z0), -0.3, 0.5)
    assert (f.least_db, f.least_at, f.unstable_at, f.points) == (91.0, (0.2, 0.0), [], 9)
    # the other order of the values over eps: the least moves to the mirrored point
    f = sweeps.over_range(_table(M2[::-1], Z0[::-1]), -0.3, 0.5)
    assert (f.least_db, f.least_at) == (91.0, (0.0, 0.0))


def test_over_range_least_over_the_levels_asked():
    f = sweeps.over_range(_table(M2, Z0), -0.3, 0.5, levels=[-2.0])
    assert (f.least_db, f.least_at) == (93.0, (0.1, -2.0))
    f = sweeps.over_range(_table(Z0, M2), -0.3, 0.5, levels=[-2.0])       # the levels' values swapped
    assert (f.least_db, f.least_at) == (91.0, (0.2, -2.0))
    f = sweeps.over_range(_table(Z0, M2), -0.3, 0.5)
    assert (f.least_db, f.least_at) == (91.0, (0.2, -2.0))


def test_over_range_meets_just_above_and_not_just_below():
    f = sweeps.over_range(_table(M2, Z0), -0.3, 0.5)
    assert f.meets(91.0) and f.meets(90.999)
    assert not f.meets(91.001)


@pytest.mark.parametrize("where", [[-0.3], [0.5], [0.1], [-0.3, 0.5], [0.5, 0.0, -0.2]])
def test_over_range_finds_unstable_points_wherever_they_sit(where):
    f = sweeps.over_range(_table(M2, Z0, unstable=where), -0.3, 0.5)
    assert sorted(f.unstable_at) == sorted(where)
    assert f.least_db is None and f.least_at is None and not f.meets(0.0)


def test_over_range_leaves_out_unstable_points_outside_the_range():
    f = sweeps.over_range(_table(M2, Z0, unstable=[-0.4, 0.6]), -0.3, 0.5)
    assert f.unstable_at == [] and f.least_db == 91.0


def test_over_range_an_unstable_level_alone_makes_the_point_unstable():
    tab = _table(M2, Z0)
    p = tab[5]
    tab[5] = sweeps.RCPoint(p.eps, {-2.0: True, 0.0: False}, {-2.0: p.sqnr[-2.0], 0.0: None})
    assert sweeps.over_range(tab, -0.3, 0.5).unstable_at == [0.1]
    assert sweeps.over_range(tab, -0.3, 0.5, levels=[-2.0]).unstable_at == []


@pytest.mark.parametrize("unstable", [[0.5, -0.3, 0.1], [-0.3, 0.1, 0.5], [0.1, 0.5, -0.3]])
def test_chen_text_prints_the_unstable_points_from_least_to_greatest(unstable):
    fig = sweeps.RangeFigure(-0.3, 0.5, None, None, list(unstable), 9)
    ok = sweeps.RangeFigure(-0.3, 0.5, 95.0, (0.2, -2.0), [], 9)
    r = {"chen": {"rc": {"where": "section 3.2.2", "models": {
        "synth": {"figure": fig, "meets": False}, "resistive": {"figure": ok, "meets": True},
        "dac": {"figure": ok, "meets": True}}},
        "nominal": {"where": "section 3.2.2", "ours_db": 101.0, "level_dbfs": -0.35},
        "jitter": {"where": "section 3.3.3", "ours_sim_db": 110.0, "sigma": 0.01, "ours_form_only_db": 112.0}}}
    text = report.chen_text(r)
    assert "unstable at 3 of 9 points (-30.0 % .. +50.0 %)" in text, text


# ---- the peak over level (synth's search.peak_of, used by irtad.sim.main) -------------------------------------------

@pytest.mark.parametrize("table,peak", [
    ([(-20.0, 85.0), (-10.0, 95.0), (0.0, 101.0)], (0.0, 101.0)),
    ([(-20.0, 101.0), (-10.0, 95.0), (0.0, 85.0)], (-20.0, 101.0)),
    ([(-20.0, 85.0), (-10.0, 101.0), (0.0, 95.0)], (-10.0, 101.0)),
    ([(-20.0, 85.0), (-10.0, 95.0), (0.0, None)], (-10.0, 95.0)),
    ([(-20.0, None), (-10.0, 80.0), (0.0, 70.0)], (-10.0, 80.0)),
])
def test_peak_of_is_the_greatest_stable_level(table, peak):
    assert search.peak_of(table) == peak


def test_peak_of_no_stable_level_raises():
    with pytest.raises(SynthError):
        search.peak_of([(-20.0, None), (0.0, None)])


# ---- the row-4 estimator's peak over level --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def est_inputs():
    cf = coeffs.load(coeffs.default_path("cifb"), "cifb", MOD)
    return cf, load_figures(FIG)


def _estimate(monkeypatch, est_inputs, per_level, levels=(-6.0, -2.0, 0.0), phases=2):
    """estimate_corner with its runs replaced: per_level[i] is the SNDR (or None) of every run of level i."""
    cf, figs = est_inputs
    seen = []

    def run_all(jobs, label="", progress=False, processes=None):
        seen.append(len(jobs))
        assert len(jobs) == len(levels) * phases
        return [_res(per_level[i // phases]) for i in range(len(jobs))]

    monkeypatch.setattr(estimator, "run_all", run_all)
    est = estimator.estimate_corner(cf, "sky130A", "tt", figs, MOD, METH, SETT, seed=7, levels=list(levels),
                                    phases=phases, split=False)
    assert seen == [len(levels) * phases]
    return est


@pytest.mark.parametrize("per_level,peak_level", [
    ([50.0, 55.0, 60.0], 0.0),
    ([60.0, 55.0, 50.0], -6.0),
    ([55.0, 60.0, 50.0], -2.0),
    ([50.0, 60.0, 55.0], -2.0),
])
def test_estimator_peak_is_the_greatest_level(monkeypatch, est_inputs, per_level, peak_level):
    est = _estimate(monkeypatch, est_inputs, per_level)
    assert est.stable and est.peak_level == peak_level
    # the jitter form adds its noise at every level (near -94 dB of the signal at -6 dBFS, far below these crafted
    # figures: the peak is within 0.01 dB of its runs', and below them)
    assert est.peak_sndr_db == pytest.approx(max(per_level), abs=0.01) and est.peak_sndr_db < max(per_level)
    assert est.peak_sndr_db == max(s for _, s in est.levels)
    assert [lv for lv, _ in est.levels] == [-6.0, -2.0, 0.0]


def test_estimator_unstable_level_has_no_figure_and_fails_the_check(monkeypatch, est_inputs):
    est = _estimate(monkeypatch, est_inputs, [60.0, None, 55.0])
    assert est.levels[1] == (-2.0, None)
    assert est.peak_level == -6.0 and est.peak_sndr_db == pytest.approx(60.0, abs=0.01)
    assert est.stable is False and est.meets(50.0) is False
    est = _estimate(monkeypatch, est_inputs, [None, None, None])
    assert est.peak_level is None and est.peak_sndr_db is None and not est.meets(-1e9)


def test_estimate_meets_just_above_the_limit_and_not_just_below():
    E = estimator.CornerEstimate
    assert E("tt", [(0.0, 80.0)], 0.0, 80.0, True).meets(80.0)
    assert E("tt", [(0.0, 80.001)], 0.0, 80.001, True).meets(80.0)
    assert not E("tt", [(0.0, 79.999)], 0.0, 79.999, True).meets(80.0)
    assert not E("tt", [(0.0, 95.0), (1.0, None)], 0.0, 95.0, False).meets(80.0)


# ---- the RC windows' edges --------------------------------------------------------------------------------------

@pytest.mark.parametrize("a,b", [(-0.23, 0.61), (-0.61, 0.23), (-0.07, 1.2), (-0.5, 0.05)])
def test_window_edges_on_a_synthetic_pass_function(a, b):
    w = search.window(lambda e: a < e < b, METH)
    res = METH.rc_resolution
    assert a < w.lo <= a + res and w.lo_fail is not None and w.lo_fail <= a < w.lo
    assert b - res <= w.hi < b and w.hi_fail is not None and w.hi < b <= w.hi_fail
    assert not w.lo_open and not w.hi_open


def test_window_open_at_the_scan_ends_on_either_side():
    lo_end, hi_end = METH.rc_scan
    w = search.window(lambda e: e < 0.4, METH)
    assert (w.lo, w.lo_open) == (lo_end, True) and w.hi < 0.4 and not w.hi_open
    w = search.window(lambda e: e > -0.4, METH)
    assert (w.hi, w.hi_open) == (hi_end, True) and w.lo > -0.4 and not w.lo_open


def test_window_failing_at_nominal_raises():
    with pytest.raises(SynthError):
        search.window(lambda e: e > 0.1, METH)


@pytest.mark.parametrize("shift", [+0.1, -0.1])
def test_sim_windows_criteria_on_a_synthetic_rc_point(monkeypatch, shift):
    """sweeps.windows with synth's rc_point replaced: stable on |eps - shift| < 0.5, least SQNR
    95 - 30 |eps - shift| dB. The windows: stable |eps - shift| < 0.5; SQNR >= 80 dB where |eps - shift| <= 0.5
    (cut by stability to < 0.5); >= 90 dB where |eps - shift| <= 1/6. The mirrored shift mirrors the edges."""
    def rc_point(loop_fs, eps, mod, meth, scale):
        d = abs(eps - shift)
        st = d < 0.5
        return search.RCPoint(eps, st, 95.0 - 30.0 * d if st else None)

    monkeypatch.setattr(search, "rc_point", rc_point)
    w = sweeps.windows(None, MOD, METH)
    res = METH.rc_resolution
    for name, half in (("stable", 0.5), ("sqnr80", 0.5), ("sqnr90", 1 / 6)):
        lo, hi = shift - half, shift + half
        assert lo - 1e-12 <= w[name].lo <= lo + res, (name, w[name])
        assert hi - res <= w[name].hi <= hi + 1e-12, (name, w[name])
    assert METH.sqnr_80_db == 80.0 and METH.sqnr_90_db == 90.0


def test_sim_windows_count_a_point_at_the_limit_and_not_one_just_below(monkeypatch):
    """Least SQNR 95 dB for |eps| < 0.2, exactly 90 dB to 0.3, exactly 80 dB to 0.4, 79.999 dB to 0.45, unstable
    beyond: a point at a limit is inside its window (>=), one just below is outside."""
    def rc_point(loop_fs, eps, mod, meth, scale):
        d = abs(eps)
        if d >= 0.45:
            return search.RCPoint(eps, False, None)
        return search.RCPoint(eps, True, 95.0 if d < 0.2 else 90.0 if d < 0.3 else 80.0 if d < 0.4 else 79.999)

    monkeypatch.setattr(search, "rc_point", rc_point)
    w = sweeps.windows(None, MOD, METH)
    res = METH.rc_resolution
    for name, half in (("stable", 0.45), ("sqnr80", 0.4), ("sqnr90", 0.3)):
        assert -half <= w[name].lo <= -half + res and half - res <= w[name].hi <= half, (name, w[name])


# ---- the jitter table: each sigma's own figure ----------------------------------------------------------------------

@pytest.mark.parametrize("order", ["falling", "rising"])
def test_jitter_table_keeps_each_sigmas_own_figure(monkeypatch, order):
    cf = coeffs.load(coeffs.default_path("cifb"), "cifb", MOD)
    loops = {"scr": cf.loop_fs("scr"), "nrz": cf.loop_fs("nrz")}
    sigmas = [1e-4, 1e-3, 1e-2]
    figs = {"scr": [100.0, 95.0, 80.0], "nrz": [98.0, 85.0, 70.0]}
    if order == "rising":
        figs = {k: v[::-1] for k, v in figs.items()}
    n = METH.level_phases
    vals = []
    for k in ("scr", "nrz"):
        for s in [105.0] + figs[k]:
            vals += [s] * n

    def run_all(jobs, label="", progress=False, processes=None):
        assert len(jobs) == len(vals)
        return [_res(v) for v in vals]

    monkeypatch.setattr(sweeps, "run_all", run_all)
    base, tab = sweeps.jitter_table(loops, sigmas, 0.0, MOD, METH, seed=7)
    assert base == pytest.approx({"scr": 105.0, "nrz": 105.0})
    assert [p.sigma for p in tab] == sigmas
    for k in ("scr", "nrz"):
        assert [p.snr_db[k] for p in tab] == pytest.approx(figs[k])
        # the closed form falls as sigma rises, whatever the simulated figures do
        forms = [p.form_only_db[k] for p in tab]
        assert forms == sorted(forms, reverse=True) and len(set(forms)) == 3

"""irtad.sim.kernel: the general kernel against irtad.synth.ctsim (the same bits and states for both topologies and
both pulses), every input System and run refuse, the jitter correction's Taylor series against scipy's expm (on its
own and through a run), a jittered run against a period-by-period scipy reference, and the stability flag as a gate:
a bound just above a run's peak state passes, just below it fails, planted on each bounded state in turn.
"""

from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest
import scipy.linalg as sl

from irtad.sim import SimError, behav, coeffs, jitter, kernel, runs
from irtad.sim.params import synth_settings
from irtad.synth import ctsim, search
from irtad.synth.spectrum import coherent_bin

MOD, METH = synth_settings()
TOPOLOGIES = ("cifb", "ciff")
KINDS = ("scr", "nrz")
SAME_BITS_PERIODS = 73728           # synth's settle + record
PHASE = 0.3


def loop_fs(topology: str, kind: str):
    return coeffs.load(coeffs.default_path(topology), topology, MOD).loop_fs(kind)


def omega() -> float:
    return 2 * math.pi * coherent_bin(METH.peak_tone_freq, MOD.fs, METH.record) / METH.record


# ---- the same loop as irtad.synth.ctsim ------------------------------------------------------------------------

@pytest.mark.parametrize("topology", TOPOLOGIES)
@pytest.mark.parametrize("kind", KINDS)
def test_ideal_system_gives_ctsim_bits(topology, kind):
    """0 dBFS at the peak tone over 73728 periods: the same bits, and the same states and comparator input at every
    sampling instant (to rounding)."""
    lp = loop_fs(topology, kind)
    bound = METH.stability_bound
    ref = ctsim.simulate(lp, 1.0, omega(), SAME_BITS_PERIODS, phase=PHASE, bound=bound, keep_states=True)
    got = kernel.run(behav.ideal_system(lp, bound), 1.0, omega(), SAME_BITS_PERIODS, phase=PHASE, keep_states=True)
    assert ref.stable and got.stable
    assert got.periods == ref.periods == SAME_BITS_PERIODS
    assert np.array_equal(got.bits, ref.bits)
    scale = float(np.max(np.abs(ref.states[:, :5])))
    assert np.max(np.abs(got.states[:, :5] - ref.states[:, :5])) <= 1e-12 * scale
    assert np.max(np.abs(got.y - ref.states[:, 5])) <= 1e-12 * scale
    assert np.allclose(got.peaks, ref.peaks, rtol=1e-12, atol=0)


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_ideal_system_stops_where_ctsim_stops(topology):
    """An input 6 dB above full scale (beyond the largest stable input): both stop at the same period."""
    lp = loop_fs(topology, "scr")
    bound = METH.stability_bound
    ref = ctsim.simulate(lp, 2.0, omega(), SAME_BITS_PERIODS, phase=PHASE, bound=bound)
    got = kernel.run(behav.ideal_system(lp, bound), 2.0, omega(), SAME_BITS_PERIODS, phase=PHASE)
    assert not ref.stable and not got.stable
    assert got.periods == ref.periods < SAME_BITS_PERIODS
    assert np.array_equal(got.bits, ref.bits)


# ---- System's validation -------------------------------------------------------------------------------------

def tiny(**kw) -> kernel.System:
    """A 4-state system: two loop states x0, x1 and the oscillator (c, s); one pulse state (x1), no noise; kw
    replaces any field."""
    G = np.array([[-0.5, 2.0, 0, 0], [-3.0, -1.0, 0, 0], [0, 0, 0, -1.0], [0, 0, 1.0, 0]])
    args = dict(G_out=G, G_in=G.copy(), C=np.array([1.0, 0, 0, 0]), delay=0.2, width=0.5,
                pulse_idx=np.array([1]), pulse_q0=np.array([1.0]), noise_idx=np.array([], np.int64),
                bound_idx=np.array([0, 1]), bound=np.array([10.0, 10.0]), osc_idx=(2, 3), edges=3)
    args.update(kw)
    return kernel.System(**args)


def test_tiny_system_is_valid():
    s = tiny()
    assert s.n == 4
    r = kernel.run(s, 0.0, 1.0, 10, z0=np.array([1.0, 0, 0, 0]))
    assert r.stable and r.periods == 10


G4 = tiny().G_out


@pytest.mark.parametrize("kw, match", [
    (dict(G_out=np.zeros((4, 3))), "G_out must be a finite 4x4"),
    (dict(G_in=np.zeros((3, 3))), "G_in must be a finite 4x4"),
    (dict(G_in=np.where(np.eye(4) == 1, np.nan, G4)), "G_in must be a finite"),
    (dict(G_out=np.where(np.eye(4) == 1, np.inf, G4)), "G_out must be a finite"),
    (dict(C=np.zeros(3)), "C must have 4 entries"),
    (dict(delay=0.6, width=0.5), "does not fit one period"),            # closes at 1.1 Ts
    (dict(delay=0.5 + 1e-9, width=0.5), "does not fit one period"),     # just past the period's end
    (dict(delay=-0.01), "does not fit one period"),
    (dict(width=0.0), "does not fit one period"),
    (dict(edges=2), "1 or 3 clock edges"),
    (dict(edges=0), "1 or 3 clock edges"),
    (dict(edges=1), "one clock edge per period is the NRZ pulse's"),     # a one-edge period with an SCR window
    (dict(edges=1, delay=0.0, width=0.9), "one clock edge per period is the NRZ pulse's"),
    (dict(pulse_idx=np.array([4])), "pulse_idx holds an index outside"),
    (dict(bound_idx=np.array([0, -1])), "bound_idx holds an index outside"),
    (dict(noise_idx=np.array([7])), "noise_idx holds an index outside"),
    (dict(pulse_q0=np.array([1.0, 2.0])), "each pulse state needs its q0"),
    (dict(bound=np.array([10.0])), "each bounded state its bound"),
])
def test_system_refuses(kw, match):
    with pytest.raises(SimError, match=match):
        tiny(**kw)


def test_window_just_inside_the_period_passes():
    tiny(delay=0.5, width=0.5 - 1e-9)
    tiny(delay=1e-9, width=0.5)
    tiny(delay=0.0, width=1.0, edges=1)


@pytest.mark.parametrize("delay, width", [(0.0, 1.0), (0.0, 0.5), (0.5, 0.5)])
def test_three_edges_need_a_window_inside_the_period(delay, width):
    """Three edges (sampling, opening, closing) need the opening after the sampling instant and the closing before
    the next: a window that shares an edge with the sampling instant is refused when built."""
    with pytest.raises(SimError, match="three clock edges per period need a window"):
        tiny(delay=delay, width=width, edges=3)


@pytest.mark.parametrize("call, match", [
    (lambda s: kernel.run(s, 0.5, 1.0, 0), "at least one period"),
    (lambda s: kernel.run(s, float("nan"), 1.0, 8), "must be finite"),
    (lambda s: kernel.run(s, 0.5, float("inf"), 8), "must be finite"),
    (lambda s: kernel.run(s, 0.5, 1.0, 8, phase=float("nan")), "must be finite"),
    (lambda s: kernel.run(replace(s, osc_idx=(2, 2)), 0.5, 1.0, 8), "no input oscillator"),
    (lambda s: kernel.run(s, 0.5, 1.0, 8, z0=np.zeros(3)), "z0 must have 4"),
    (lambda s: kernel.run(s, 0.5, 1.0, 8, noise=np.zeros((8, 1))), r"noise must be a finite \(8, 0\)"),
    (lambda s: kernel.run(s, 0.5, 1.0, 8, dac_noise=np.zeros((7, 1))), r"DAC noise must be a finite \(8, 1\)"),
    (lambda s: kernel.run(s, 0.5, 1.0, 8, dac_noise=np.full((8, 1), np.nan)), "DAC noise must be a finite"),
    (lambda s: kernel.run(s, 0.5, 1.0, 8, jitter=np.zeros((8, 2))), r"jitter must be a finite \(8, 3\)"),
    (lambda s: kernel.run(s, 0.5, 1.0, 8, jitter=np.zeros((7, 3))), r"jitter must be a finite \(8, 3\)"),
    (lambda s: kernel.run(s, 0.5, 1.0, 8, jitter=np.zeros(24)), r"jitter must be a finite \(8, 3\)"),
    (lambda s: kernel.run(s, 0.5, 1.0, 8, jitter=np.full((8, 3), np.nan)), "jitter must be a finite"),
])
def test_run_refuses(call, match):
    with pytest.raises(SimError, match=match):
        call(tiny())


@pytest.mark.parametrize("seg, dur", [(0, 0.2), (1, 0.5), (2, 1.0 - 0.2 - 0.5)])
def test_jitter_that_ends_a_segment_is_refused_just_inside_passes(seg, dur):
    """The gate on a segment's jittered duration: exactly zero or 1e-9 below is refused, 1e-9 above runs (the third
    segment's nominal duration is 1 - 0.2 - 0.5 as the kernel computes it, 0.3 plus a rounding of 5.6e-17)."""
    s = tiny()
    for d, ok in ((-dur, False), (-dur - 1e-9, False), (-dur + 1e-9, True)):
        jit = np.zeros((8, 3))
        jit[5, seg] = d
        if ok:
            assert kernel.run(s, 0.0, 1.0, 8, jitter=jit, z0=np.array([1.0, 0, 0, 0])).periods == 8
        else:
            with pytest.raises(SimError, match="jitter at period 5 leaves a segment of zero or negative"):
                kernel.run(s, 0.0, 1.0, 8, jitter=jit)


def test_nrz_jitter_on_a_missing_edge_or_a_negative_period_is_refused():
    lp = loop_fs("cifb", "nrz")
    s = behav.ideal_system(lp, METH.stability_bound)
    assert s.edges == 1 and s.delay == 0.0 and s.width == 1.0
    jit = np.zeros((8, 3))
    jit[2, 0] = 1e-3                          # the NRZ period has no opening edge to move
    with pytest.raises(SimError, match="period 2"):
        kernel.run(s, 0.5, omega(), 8, jitter=jit)
    jit = np.zeros((8, 3))
    jit[6, 1] = -1.0                          # a period of zero length
    with pytest.raises(SimError, match="period 6"):
        kernel.run(s, 0.5, omega(), 8, jitter=jit)


@pytest.mark.parametrize("kind, sigma", [("nrz", 0.3), ("scr", 0.1)])
def test_a_run_that_cannot_finish_is_an_error_not_a_result(kind, sigma):
    """run_job with a jitter so large that some period's segment goes negative raises; it never returns a number."""
    s = behav.ideal_system(loop_fs("cifb", kind), METH.stability_bound)
    job = runs.Job(s, 1.0, 53, PHASE, 512, 4096, 256, jitter_sigma=sigma, seed=3)
    with pytest.raises(SimError, match="jitter is too large for the model"):
        runs.run_job(job)


# ---- the jitter correction's Taylor series ---------------------------------------------------------------------

def _expm_vec(G, d, z):
    z = np.array(z, float)
    n = z.size
    gnorm = float(np.max(np.sum(np.abs(G), axis=1)))
    ok = kernel._expm_vec(np.ascontiguousarray(G, float), float(d), gnorm, z, np.empty(n), np.empty(n), np.empty(n))
    return ok, z, gnorm * abs(d)


def _generators():
    rng = np.random.default_rng(11)
    ideal = behav.ideal_system(loop_fs("cifb", "scr"), METH.stability_bound)
    return [("random 4x4", rng.normal(size=(4, 4))),
            ("random 7x7", rng.normal(size=(7, 7)) * 3.0),
            ("ideal loop, window", ideal.G_in),
            ("ideal loop, outside", ideal.G_out)]


@pytest.mark.parametrize("name, G", _generators(), ids=lambda x: x if isinstance(x, str) else "")
@pytest.mark.parametrize("d", [1e-4, -1e-4, 0.02, -0.02, 0.3, -0.3, 2.0, -2.0])
def test_taylor_expm_against_scipy(name, G, d):
    """z <- expm(G d) z by the kernel's Taylor series against scipy's expm, within 1e-12 of |z| (relative, 2-norm),
    for steps forward and back, small and large: |G D| up to 40 (80 sub-steps of at most 1/2)."""
    z = np.random.default_rng(5).normal(size=G.shape[0])
    ok, got, gd = _expm_vec(G, d, z)
    want = sl.expm(G * d) @ z
    assert ok
    assert np.linalg.norm(got - want) <= 1e-12 * np.linalg.norm(want)


def test_taylor_uses_sub_steps():
    """The cases above include |G D| > 1 (sub-steps used) and < 1/2 (one step); d = 0 leaves z alone."""
    norms = [_expm_vec(G, d, np.ones(G.shape[0]))[2] for _, G in _generators() for d in (1e-4, 2.0)]
    assert min(norms) < 0.5 and max(norms) > 10
    ok, z, _ = _expm_vec(np.ones((3, 3)), 0.0, [1.0, 2.0, 3.0])
    assert ok and np.array_equal(z, [1.0, 2.0, 3.0])


def test_jitter_correction_through_a_run():
    """A tiny system with no pulse and no input: after one period with changes (-0.15, +0.3, -0.25) Ts the state
    is expm(G_out (0.3 - 0.25)) expm(G_in (0.5 + 0.3)) expm(G_out (0.2 - 0.15)) z0 (|G D| up to 2.7, negative D
    included), within 1e-12."""
    Go = np.zeros((4, 4))
    Go[:2, :2] = [[-2.0, 7.0], [-9.0, -1.0]]
    Gi = Go.copy()
    Gi[:2, :2] += [[-1.5, 0.5], [2.0, -0.5]]
    for G in (Go, Gi):
        G[2, 3], G[3, 2] = -1.0, 1.0
    s = tiny(G_out=Go, G_in=Gi, pulse_idx=np.array([], np.int64), pulse_q0=np.array([]),
             bound_idx=np.array([], np.int64), bound=np.array([]))
    z0 = np.array([1.0, -0.5, 0.0, 0.0])
    jit = np.array([[-0.15, 0.3, -0.25], [0.0, 0.0, 0.0]])
    r = kernel.run(s, 0.0, 1.0, 2, jitter=jit, z0=z0, keep_states=True)
    want = sl.expm(Go * 0.05) @ z0
    want = sl.expm(Gi * 0.8) @ want
    want = sl.expm(Go * 0.05) @ want
    assert np.max(np.abs(Go * 0.25)) > 1 and np.max(np.abs(Gi * 0.3)) > 1
    assert np.linalg.norm(r.states[1] - want) <= 1e-12 * np.linalg.norm(want)


@pytest.mark.parametrize("kind", KINDS)
def test_jittered_run_against_a_period_by_period_reference(kind):
    """300 periods of the CIFB loop at 0 dBFS under sigma = 0.01 Ts (irtad.sim.jitter): a reference that takes
    scipy's expm of each segment's jittered duration in turn. Each period of the kernel, started from the kernel's
    own state, against the reference's period within 1e-13 (relative); and the free-running reference's bits
    against the kernel's. (The states of the two free runs part by rounding only, but the loop filter is a chain of
    three integrators, which sums a per-period rounding of 1e-16 to about 1e-9 in x3 over 300 periods, n^3/6.)"""
    lp = loop_fs("cifb", kind)
    s = behav.ideal_system(lp, METH.stability_bound)
    n = 300
    jit = jitter.segment_changes(s.edges, 0.01, n, seed=21)
    got = kernel.run(s, 1.0, omega(), n, phase=PHASE, jitter=jit, keep_states=True)
    c, si = s.osc_idx
    Go, Gi = s.G_out.copy(), s.G_in.copy()
    for G in (Go, Gi):
        G[c, si] *= omega()
        G[si, c] *= omega()
    dur = np.array([s.delay, s.width, 1.0 - s.delay - s.width])

    def period(z, i):
        v = 1.0 if s.C @ z >= 0 else -1.0
        z = sl.expm(Go * (dur[0] + jit[i, 0])) @ z
        z[s.pulse_idx] = v * s.pulse_q0
        z = sl.expm(Gi * (dur[1] + jit[i, 1])) @ z
        return sl.expm(Go * (dur[2] + jit[i, 2])) @ z, int(v)

    z = np.zeros(s.n)
    z[c], z[si] = math.cos(PHASE), math.sin(PHASE)
    assert np.array_equal(got.states[0], z)
    bits = []
    for i in range(n):
        if i + 1 < n:
            one, _ = period(got.states[i].copy(), i)
            assert np.linalg.norm(got.states[i + 1] - one) <= 1e-13 * np.linalg.norm(one)
        z, v = period(z, i)
        bits.append(v)
    assert np.array_equal(got.bits, bits)
    assert np.any(jit != 0)


# ---- the stability flag ----------------------------------------------------------------------------------------

SETTLE, RECORD = 1024, 8192


def _peaks(system, amp, bin_):
    free = replace(system, bound=np.full(len(system.bound_idx), np.inf))
    r = kernel.run(free, amp, 2 * math.pi * bin_ / RECORD, SETTLE + RECORD, phase=PHASE)
    assert r.stable
    return r.peaks


@pytest.mark.parametrize("topology", TOPOLOGIES)
@pytest.mark.parametrize("state", [0, 1, 2])
def test_stability_flag_just_inside_and_just_past(topology, state):
    """A run whose bounded state `state` peaks at P: with its bound at P (1 + 1e-9) (the other two at twice their
    peaks) the run is stable and has an SQNR; at P (1 - 1e-9) it stops before the record's end, run_job's Result
    is unstable with no SNDR, and pooled() of any list holding it has none."""
    s = behav.ideal_system(loop_fs(topology, "scr"), METH.stability_bound)
    bin_ = coherent_bin(METH.peak_tone_freq, MOD.fs, RECORD)
    band = search.band_bin(MOD, replace(METH, record=RECORD))
    p = _peaks(s, 1.0, bin_)
    assert np.all(p > 0)
    results = {}
    for name, f in (("inside", 1 + 1e-9), ("past", 1 - 1e-9)):
        b = 2.0 * p
        b[state] = p[state] * f
        sysb = replace(s, bound=b)
        r = kernel.run(sysb, 1.0, 2 * math.pi * bin_ / RECORD, SETTLE + RECORD, phase=PHASE)
        res = runs.run_job(runs.Job(sysb, 1.0, bin_, PHASE, SETTLE, RECORD, band))
        assert res.stable == r.stable and res.periods == r.periods
        results[name] = (r, res)
    r_in, res_in = results["inside"]
    assert r_in.stable and r_in.periods == SETTLE + RECORD and np.array_equal(r_in.peaks, p)
    assert res_in.sndr_db is not None and res_in.sndr_db > 60
    assert runs.pooled([res_in]) == pytest.approx(res_in.sndr_db, abs=1e-12)
    r_out, res_out = results["past"]
    assert not r_out.stable and r_out.periods < SETTLE + RECORD and r_out.bits.size == r_out.periods
    assert r_out.peaks[state] > p[state] * (1 - 1e-9)           # the planted state is the one that left
    others = [j for j in range(3) if j != state]
    assert np.all(r_out.peaks[others] <= 2.0 * p[others])
    assert not res_out.stable and res_out.sndr_db is None
    assert res_out.signal_power is None and res_out.noise_power is None and res_out.activity is None
    assert runs.pooled([res_out]) is None
    assert runs.pooled([res_in, res_out]) is None
    assert runs.pooled([res_out, res_in]) is None


def test_ideal_system_scalar_bound_gate():
    """ideal_system's own bound: just above the greatest of the three peaks stable, just below it not."""
    lp = loop_fs("cifb", "scr")
    bin_ = coherent_bin(METH.peak_tone_freq, MOD.fs, RECORD)
    p = _peaks(behav.ideal_system(lp, METH.stability_bound), 1.0, bin_)
    om = 2 * math.pi * bin_ / RECORD
    top = float(np.max(p))
    assert kernel.run(behav.ideal_system(lp, top * (1 + 1e-9)), 1.0, om, SETTLE + RECORD, phase=PHASE).stable
    assert not kernel.run(behav.ideal_system(lp, top * (1 - 1e-9)), 1.0, om, SETTLE + RECORD, phase=PHASE).stable


def test_pooled_of_nothing_is_an_error():
    with pytest.raises(SimError, match="no runs to pool"):
        runs.pooled([])

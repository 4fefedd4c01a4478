"""Clock jitter under irtad.sim.jitter's model (every edge displaced by its own Gaussian draw): the simulated SNR of
the NRZ and SCR loops against the closed forms of irtad.sim.forms (issue 7, "Independent checks": within 2 dB at
two sigmas), sweeps.jitter_table against the same arithmetic done here, and segment_changes' statistics.

The comparison, as sweeps.jitter_table makes it: the jitter-free runs' in-band noise referred to the input (their
noise over their signal, times the sine's power amp^2 / 2) plus the form's in-band jitter power, against the jittered
runs' pooled SNR (4 start phases, synth's settle and record of 65536, 0 dBFS at the peak tone). Each sigma is chosen
where the form's jitter noise is above the quantisation noise (each case asserts by how much), so that the check is
of the jitter and not of the quantisation noise.

- NRZ: forms.nrz_jitter_inband with the transition mean square measured from the same jittered runs.
- SCR at tau 0.05 (the specification's loop): forms.scr_jitter_total. For this pulse the position term is larger
  than the width term by tau^2 pi^2 exp(2 width/tau) / (6 OSR^2) = 122 (forms), so this case checks the position
  term; the width term alone (with the quantisation noise) would put the SNR 7 to 16 dB too high (more than 5 dB
  asserted).
- SCR at tau 0.1 (irtad.synth.mapping.synthesize of the same prototype with Pulse('scr', delay, width, 0.1), its
  input in the file's full-scale units): the ratio is 1/45, so this case checks the width term; the position term
  alone would put the SNR 11 to 16 dB too high (more than 10 dB asserted).
"""

from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest

from irtad.sim import SimError, behav, coeffs, forms, jitter, kernel, runs, sweeps
from irtad.sim.params import synth_settings
from irtad.synth import mapping, search
from irtad.synth.loop import Pulse

MOD, METH = synth_settings()
METH4 = replace(METH, level_phases=4)
PHASES = search.phases(METH4)
BIN = sweeps.peak_bin(MOD, METH)
BAND = search.band_bin(MOD, METH)
AMP = 1.0                                   # 0 dBFS
TOPOLOGIES = ("cifb", "ciff")
SIGMAS = {"nrz": (1e-3, 1e-2), "scr": (3e-3, 1e-2), "scr_tau": (1e-3, 3e-3)}
LONG_TAU = 0.1
TOL_DB = 2.0


def db(x: float) -> float:
    return 10 * math.log10(x)


def k1_of(loop) -> float:
    return loop.coeffs["k1"] if "k1" in loop.coeffs else loop.coeffs["k"]


def loops(topology: str) -> dict:
    cf = coeffs.load(coeffs.default_path(topology), topology, MOD)
    long_tau = mapping.synthesize(topology, Pulse("scr", MOD.delay, MOD.width, LONG_TAU), MOD.prototype_h)
    return {"nrz": cf.loop_fs("nrz"), "scr": cf.loop_fs("scr"), "scr_tau": long_tau.scaled(np.ones(3), cf.a_fs)}


def pooled_runs(loop, sigma: float, seed: int) -> list[runs.Result]:
    s = behav.ideal_system(loop, METH.stability_bound)
    jobs = [runs.Job(s, AMP, BIN, p, METH.settle, METH.record, BAND, sigma, seed + j) for j, p in enumerate(PHASES)]
    return runs.run_all(jobs, processes=1)


@pytest.fixture(scope="module")
def measured():
    """(topology, case) -> {"loop", 0.0 and each sigma -> runs}."""
    out = {}
    for t in TOPOLOGIES:
        for case, lp in loops(t).items():
            d = {"loop": lp}
            for i, s in enumerate((0.0,) + SIGMAS[case]):
                d[s] = pooled_runs(lp, s, seed=100 * i + 7)
            out[(t, case)] = d
    return out


def quantisation_u(rs) -> float:
    """The jitter-free runs' in-band noise referred to the input (units of u squared), as sweeps.jitter_table."""
    assert all(r.stable for r in rs)
    ps = sum(r.signal_power for r in rs) / len(rs)
    pn = sum(r.noise_power for r in rs) / len(rs)
    return pn * (AMP ** 2 / 2) / ps


def form_power(case: str, loop, sigma: float, rs) -> float:
    c = loop.coeffs
    if case == "nrz":
        act = float(np.mean([r.activity for r in rs]))
        return forms.nrz_jitter_inband(k1_of(loop), c["b"], sigma, act, MOD.osr)
    p = loop.pulse
    return forms.scr_jitter_total(k1_of(loop), c["b"], sigma, p.tau, p.width, MOD.osr)


def check(measured, topology, case, sigma, min_margin_db):
    d = measured[(topology, case)]
    lp = d["loop"]
    q = quantisation_u(d[0.0])
    rs = d[sigma]
    sim = runs.pooled(rs)
    assert sim is not None, "a jittered run is unstable"
    j = form_power(case, lp, sigma, rs)
    form = db((AMP ** 2 / 2) / (q + j))
    assert db(j / q) >= min_margin_db, f"the jitter form is only {db(j / q):.1f} dB above quantisation"
    assert abs(sim - form) <= TOL_DB, f"{topology} {case} sigma {sigma}: simulated {sim:.2f} dB, form {form:.2f} dB"
    return sim, form, j, q


@pytest.mark.parametrize("topology", TOPOLOGIES)
@pytest.mark.parametrize("sigma", SIGMAS["nrz"])
def test_nrz_jitter_against_its_form(measured, topology, sigma):
    """NRZ: the form with the activity of the jittered runs (about 2.6 of 4); jitter 37 dB or more above
    quantisation at both sigmas."""
    check(measured, topology, "nrz", sigma, 30.0)
    act = np.mean([r.activity for r in measured[(topology, "nrz")][sigma]])
    assert 1.0 < act < 4.0


@pytest.mark.parametrize("topology", TOPOLOGIES)
@pytest.mark.parametrize("sigma", SIGMAS["scr"])
def test_scr_jitter_against_its_form_position_term(measured, topology, sigma):
    """SCR at the specification's tau: the width plus position form (jitter 6 dB or more above quantisation);
    the width term alone would put the SNR 7 dB (at 3e-3) to 16 dB (at 1e-2) too high."""
    sim, form, j, q = check(measured, topology, "scr", sigma, 6.0)
    lp = measured[(topology, "scr")]["loop"]
    p = lp.pulse
    width_only = forms.scr_jitter_inband(k1_of(lp), lp.coeffs["b"], sigma, p.tau, p.width, MOD.osr)
    assert j / width_only == pytest.approx(1 + p.tau ** 2 * math.pi ** 2 * math.exp(2 * p.width / p.tau)
                                           / (6 * MOD.osr ** 2), rel=1e-9)
    assert db((AMP ** 2 / 2) / (q + width_only)) - sim > 5.0


@pytest.mark.parametrize("topology", TOPOLOGIES)
@pytest.mark.parametrize("sigma", SIGMAS["scr_tau"])
def test_scr_jitter_against_its_form_width_term(measured, topology, sigma):
    """SCR at tau 0.1: the width term is 45 times the position term (forms), and the form is 13 dB or more above
    quantisation; the position term alone would put the SNR 11 dB (at 1e-3) to 16 dB (at 3e-3) too high."""
    lp = measured[(topology, "scr_tau")]["loop"]
    p = lp.pulse
    assert p.tau == LONG_TAU
    k1, b = k1_of(lp), lp.coeffs["b"]
    width = forms.scr_jitter_inband(k1, b, sigma, p.tau, p.width, MOD.osr)
    position = forms.scr_position_inband(k1, b, sigma, MOD.osr)
    assert width / position > 40
    sim, form, j, q = check(measured, topology, "scr_tau", sigma, 10.0)
    assert db((AMP ** 2 / 2) / (q + position)) - sim > 10.0


def test_long_tau_loop_is_the_same_prototype():
    """The tau 0.1 loop's sampled pulse response is the prototype's, as the specification's loop's is."""
    for t in TOPOLOGIES:
        lp = mapping.synthesize(t, Pulse("scr", MOD.delay, MOD.width, LONG_TAU), MOD.prototype_h)
        h = mapping.prototype_response(MOD.prototype_h, 16)
        assert np.allclose(mapping.loop_response(lp, 16), h, rtol=1e-9, atol=0)


def test_jitter_table_does_the_same_arithmetic(monkeypatch):
    """sweeps.jitter_table (CIFB, 4 phases, sigmas 1e-3 and 1e-2, one worker): its SNRs are the pooled SNRs of
    run_job on the same jobs (seeds sweeps.sigma_seed(seed, sigma) + j), its forms the arithmetic above, and each within 2 dB of the
    other."""
    monkeypatch.setattr(runs, "workers", lambda: 1)
    cf = coeffs.load(coeffs.default_path("cifb"), "cifb", MOD)
    lps = {"scr": cf.loop_fs("scr"), "nrz": cf.loop_fs("nrz")}
    sigmas = [1e-3, 1e-2]
    seed = 5
    base, table = sweeps.jitter_table(lps, sigmas, 0.0, MOD, METH4, seed=seed)
    assert [pt.sigma for pt in table] == sigmas
    for kind, lp in lps.items():
        own = {s: pooled_runs(lp, s, sweeps.sigma_seed(seed, s)) for s in [0.0] + sigmas}
        assert base[kind] == pytest.approx(runs.pooled(own[0.0]), abs=1e-9)
        q = quantisation_u(own[0.0])
        for pt in table:
            rs = own[pt.sigma]
            j = form_power(kind, lp, pt.sigma, rs)
            assert pt.snr_db[kind] == pytest.approx(runs.pooled(rs), abs=1e-9)
            assert pt.form_db[kind] == pytest.approx(db(0.5 / (q + j)), abs=1e-9)
            assert pt.form_only_db[kind] == pytest.approx(db(0.5 / j), abs=1e-9)
            assert abs(pt.snr_db[kind] - pt.form_db[kind]) <= TOL_DB
            if kind == "nrz":
                assert pt.activity["nrz"] == pytest.approx(np.mean([r.activity for r in rs]), rel=1e-12)


# ---- segment_changes ------------------------------------------------------------------------------------------

N_STATS = 1 << 17
SIG = 0.01


def test_scr_segment_changes_statistics():
    """Three edges: each column (to the opening, the window, to the next sample) is a difference of two
    independent draws, variance 2 sigma^2; neighbours in a period share one edge (covariance -sigma^2); the first
    and last of a period share none; the last of period n and the first of n+1 share the sampling edge; each row
    sums to the period's change ds[n+1] - ds[n], so the sum of all telescopes to two draws."""
    d = jitter.segment_changes(3, SIG, N_STATS, seed=4)
    assert d.shape == (N_STATS, 3)
    s2 = SIG ** 2
    for c in range(3):
        assert np.var(d[:, c]) == pytest.approx(2 * s2, rel=0.03)
        assert abs(np.mean(d[:, c])) < 5 * math.sqrt(2 * s2 / N_STATS)
    cov = np.cov(d.T)
    assert cov[0, 1] == pytest.approx(-s2, rel=0.05)
    assert cov[1, 2] == pytest.approx(-s2, rel=0.05)
    assert abs(cov[0, 2]) < 0.03 * s2
    assert np.cov(d[:-1, 2], d[1:, 0])[0, 1] == pytest.approx(-s2, rel=0.05)
    period = d.sum(axis=1)
    assert np.var(period) == pytest.approx(2 * s2, rel=0.03)
    assert abs(period.sum()) < 6 * SIG * math.sqrt(2)


def test_nrz_segment_changes_statistics():
    """One edge: only the window (the whole period) changes, by e[n+1] - e[n]: variance 2 sigma^2, lag-one
    covariance -sigma^2, the sum telescopes."""
    d = jitter.segment_changes(1, SIG, N_STATS, seed=4)
    assert np.all(d[:, 0] == 0) and np.all(d[:, 2] == 0)
    w = d[:, 1]
    assert np.var(w) == pytest.approx(2 * SIG ** 2, rel=0.03)
    assert np.cov(w[:-1], w[1:])[0, 1] == pytest.approx(-SIG ** 2, rel=0.05)
    assert abs(np.cov(w[:-2], w[2:])[0, 1]) < 0.03 * SIG ** 2
    assert abs(w.sum()) < 6 * SIG * math.sqrt(2)


@pytest.mark.parametrize("edges", [1, 3])
def test_segment_changes_repeat_with_the_seed(edges):
    a = jitter.segment_changes(edges, SIG, 1000, seed=9)
    assert np.array_equal(a, jitter.segment_changes(edges, SIG, 1000, seed=9))
    assert not np.array_equal(a, jitter.segment_changes(edges, SIG, 1000, seed=10))
    # sigma scales the same draws
    assert np.allclose(jitter.segment_changes(edges, 2 * SIG, 1000, seed=9), 2 * a, rtol=1e-15, atol=0)
    assert np.array_equal(jitter.segment_changes(edges, 0.0, 1000, seed=9), np.zeros((1000, 3)))


def test_jittered_runs_repeat_with_the_seed():
    """run_job with jitter: the same seed gives the same bits and powers; another seed other bits; sigma 0 is the
    run without jitter."""
    lp = coeffs.load(coeffs.default_path("cifb"), "cifb", MOD).loop_fs("scr")
    s = behav.ideal_system(lp, METH.stability_bound)

    def job(sigma, seed):
        return runs.Job(s, AMP, 7, 0.3, 1024, 8192, 32, sigma, seed, keep_bits=True)

    a, b, c = (runs.run_job(job(1e-2, k)) for k in (3, 3, 4))
    assert np.array_equal(a.bits, b.bits) and a.noise_power == b.noise_power
    assert not np.array_equal(a.bits, c.bits)
    none = runs.run_job(job(0.0, 3))
    direct = kernel.run(s, AMP, 2 * math.pi * 7 / 8192, 1024 + 8192, phase=0.3).bits
    assert np.array_equal(none.bits, direct[1024:])


@pytest.mark.parametrize("sigma", [-1e-3, float("nan"), float("inf"), "0.01", True, None])
def test_garbled_sigma_is_refused(sigma):
    with pytest.raises(SimError, match="jitter sigma must be a finite number >= 0"):
        jitter.segment_changes(3, sigma, 10, seed=1)


@pytest.mark.parametrize("sigma", [-0.01, float("nan"), float("inf"), "0.01", None, True])
def test_a_job_with_a_garbled_sigma_is_refused(sigma):
    """run_job passes every sigma but 0 to segment_changes: a negative or NaN sigma is refused, never run as no
    jitter."""
    lp = coeffs.load(coeffs.default_path("cifb"), "cifb", MOD).loop_fs("scr")
    job = runs.Job(behav.ideal_system(lp, METH.stability_bound), AMP, 7, 0.3, 1024, 8192, 32, sigma, 3)
    with pytest.raises(SimError, match="jitter sigma must be a finite number >= 0"):
        runs.run_job(job)


@pytest.mark.parametrize("edges, n, match", [(2, 10, "1 or 3 clock edges"), (0, 10, "1 or 3 clock edges"),
                                             (3, 0, "at least one period"), (1, -5, "at least one period")])
def test_segment_changes_refuses(edges, n, match):
    with pytest.raises(SimError, match=match):
        jitter.segment_changes(edges, SIG, n, seed=1)

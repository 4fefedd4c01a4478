"""The sweeps of `irtad sim --model behav` on the ideal loop (items 1 to 4 of its issue), each a list of runs
(irtad.sim.runs) on the kernel system of an irtad.synth loop (irtad.sim.behav.ideal_system).

- SQNR against level: at each level, `level_phases` runs (start phases 2 pi j / n + 0.3, as synth's table), their
  signal and noise powers pooled; a level where any run is unstable has no SQNR. Input in full-scale units.
- Largest stable input: synth's input-range search (irtad.synth.search.input_range) on the unscaled SCR loop.
- SQNR against RC spread: at each eps of the grid and each level, one run per test tone (phase 0, as synth's RC
  points); a level is stable at eps when every tone's run is, and its SQNR is the least over the tones.
- RC windows (stable; SQNR >= row 4's limit; >= row S1's): synth's window search with synth's criterion
  (irtad.synth.search.window, rc_point), recomputed here and compared with the coefficient file's.
- RC models: 'synth' is irtad.synth.loop's physical model (resistive paths by 1/(1+eps), the SCR's tau by (1+eps));
  'resistive' moves the resistive paths only (the DAC's RC held); 'dac' moves the DAC's tau only. The last two
  are for the comparison with Chen 2011's curves, whose RC model the text does not state.
- Jitter: SNR against the edge sigma (irtad.sim.jitter's model) for the SCR and NRZ loops at one level, each
  sigma's `level_phases` runs with seeds set by the sigma (sigma_seed) plus the phase's index, beside the closed
  forms of irtad.sim.forms added to the jitter-free run's in-band noise. Every seed is set by the level or sigma
  it serves, so that a run repeats in any list.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

from . import SimError, forms
from .behav import ideal_system
from .runs import Job, pooled, run_all
from ..synth import search
from ..synth.loop import Loop, spread_pulse
from ..synth.params import Method, Modulator
from ..synth.spectrum import coherent_bin

RC_MODELS = ("synth", "resistive", "dac")


def spread_loop(loop: Loop, eps: float, model: str = "synth") -> Loop:
    if model == "synth":
        return loop.spread(eps)
    if not eps > -1:
        raise SimError(f"an RC spread of {eps} leaves no RC product")
    if model == "resistive":
        return Loop(loop.topology, loop.spread(eps).coeffs, loop.pulse)
    if model == "dac":
        return Loop(loop.topology, dict(loop.coeffs), spread_pulse(loop.pulse, eps))
    raise SimError(f"unknown RC model {model!r}; models: {', '.join(RC_MODELS)}")


def phases(meth: Method) -> list[float]:
    return search.phases(meth)


def peak_bin(mod: Modulator, meth: Method) -> int:
    return coherent_bin(meth.peak_tone_freq, mod.fs, meth.record)


def _job(loop: Loop, meth: Method, mod: Modulator, amp: float, bin_: int, phase: float, sigma=0.0, seed=0) -> Job:
    return Job(ideal_system(loop, meth.stability_bound), amp, bin_, phase, meth.settle, meth.record,
               search.band_bin(mod, meth), sigma, seed)


def level_seed(seed: int, level_dbfs: float) -> int:
    """The seed of a level's runs: set by the level itself, so that a run repeats whatever list it is part of."""
    return seed + 1000 * int(round((level_dbfs + 200.0) * 100))


def sigma_seed(seed: int, sigma: float) -> int:
    """The seed of a jitter sigma's runs, set by the sigma itself (to 1e-6 Ts)."""
    return seed + 1000 * int(round(sigma * 1e6))


def level_grid(frm: float, to: float, step: float) -> list[float]:
    n = int(math.floor((to - frm) / step + 1e-9))
    return [round(frm + i * step, 9) for i in range(n + 1)]


def level_table(loop_fs: Loop, levels: list[float], mod: Modulator, meth: Method, *, sigma: float = 0.0,
                seed: int = 0, progress: bool = False, label: str = "levels") -> list[tuple[float, float | None]]:
    """(dBFS, pooled SQNR or None when unstable) at each level, at the peak tone."""
    b = peak_bin(mod, meth)
    ph = phases(meth)
    jobs = [_job(loop_fs, meth, mod, 10 ** (lv / 20), b, p, sigma, level_seed(seed, lv) + j)
            for lv in levels for j, p in enumerate(ph)]
    res = run_all(jobs, label, progress)
    k = len(ph)
    return [(lv, pooled(res[i * k:(i + 1) * k])) for i, lv in enumerate(levels)]


@dataclass(frozen=True)
class RCPoint:
    eps: float
    stable: dict        # level -> True when every tone's run is stable
    sqnr: dict          # level -> least SQNR over the tones (None when unstable)


def rc_table(loop_fs: Loop, eps_list: list[float], levels: list[float], mod: Modulator, meth: Method, *,
             model: str = "synth", progress: bool = False, label: str = "rc spread") -> list[RCPoint]:
    bins = search.tone_bins(mod, meth)
    jobs = [_job(spread_loop(loop_fs, e, model), meth, mod, 10 ** (lv / 20), b, 0.0)
            for e in eps_list for lv in levels for b in bins]
    res = run_all(jobs, label, progress)
    out, i = [], 0
    for e in eps_list:
        st, sq = {}, {}
        for lv in levels:
            rs = res[i:i + len(bins)]
            i += len(bins)
            st[lv] = all(r.stable for r in rs)
            sq[lv] = least([r.sndr_db for r in rs]) if st[lv] else None
        out.append(RCPoint(e, st, sq))
    return out


def least(values) -> float:
    """The least of the values (an empty list has none)."""
    vals = [float(v) for v in values]
    if not vals:
        raise SimError("no values")
    return min(vals)


def greatest(values) -> float:
    vals = [float(v) for v in values]
    if not vals:
        raise SimError("no values")
    return max(vals)


@dataclass(frozen=True)
class RangeFigure:
    """The least SQNR over an RC range (every level of the table), or the first unstable eps found in it."""
    lo: float
    hi: float
    least_db: float | None        # None when a point is unstable
    least_at: tuple | None        # (eps, level) of the least SQNR
    unstable_at: list             # eps of the points that are unstable
    points: int

    def meets(self, limit: float) -> bool:
        return not self.unstable_at and self.least_db is not None and self.least_db >= limit


def over_range(table: list[RCPoint], lo: float, hi: float, levels=None) -> RangeFigure:
    pts = [p for p in table if lo - 1e-12 <= p.eps <= hi + 1e-12]
    if not pts:
        raise SimError(f"no RC point in {lo:+.3f} .. {hi:+.3f}")
    lvls = list(levels) if levels is not None else list(pts[0].sqnr)
    bad = [p.eps for p in pts if not all(p.stable[lv] for lv in lvls)]
    if bad:
        return RangeFigure(lo, hi, None, None, bad, len(pts))
    vals = [(p.sqnr[lv], p.eps, lv) for p in pts for lv in lvls]
    m = least(v for v, _, _ in vals)
    at = next((e, lv) for v, e, lv in vals if v == m)
    return RangeFigure(lo, hi, m, at, [], len(pts))


def eps_grid(lo: float, hi: float, step: float) -> list[float]:
    """From lo to hi through 0 in steps of `step` (0 always a point; both ends always points)."""
    if not (lo < 0 < hi and step > 0):
        raise SimError(f"an RC grid needs lo < 0 < hi and a positive step, found {lo}, {hi}, {step}")
    neg = [-step * i for i in range(1, int(math.floor(-lo / step + 1e-9)) + 1)]
    pos = [step * i for i in range(1, int(math.floor(hi / step + 1e-9)) + 1)]
    pts = sorted({round(x, 9) for x in neg + [0.0] + pos + [lo, hi]})
    return pts


def windows(loop_fs: Loop, mod: Modulator, meth: Method) -> dict:
    """synth's three windows, by synth's own search and criterion (irtad.synth.search.rc_windows)."""
    return search.rc_windows(loop_fs, mod, meth)[0]


@dataclass(frozen=True)
class JitterPoint:
    sigma: float
    snr_db: dict          # "scr", "nrz" -> pooled SNR (None when unstable)
    form_db: dict         # "scr", "nrz" -> the closed form's SNR with the jitter-free run's in-band noise added
    form_only_db: dict    # "scr", "nrz" -> the closed form's jitter alone
    activity: dict        # "nrz" -> mean (v[n] - v[n-1])^2 of the runs


def jitter_table(loops: dict, sigmas: list[float], level_dbfs: float, mod: Modulator, meth: Method, *,
                 seed: int = 0, progress: bool = False) -> tuple[dict, list[JitterPoint]]:
    """loops: "scr", "nrz" -> the unscaled loop with its input in full-scale units. Returns (the jitter-free
    SQNR per pulse, the table)."""
    b = peak_bin(mod, meth)
    ph = phases(meth)
    amp = 10 ** (level_dbfs / 20)
    sig_all = [0.0] + list(sigmas)
    jobs = [_job(loops[k], meth, mod, amp, b, p, s, sigma_seed(seed, s) + j)
            for k in ("scr", "nrz") for s in sig_all for j, p in enumerate(ph)]
    res = run_all(jobs, "jitter", progress)
    n = len(ph)
    by = {}
    for a, k in enumerate(("scr", "nrz")):
        for i, s in enumerate(sig_all):
            off = (a * len(sig_all) + i) * n
            by[(k, s)] = res[off:off + n]
    base = {}
    for k in ("scr", "nrz"):
        rs = by[(k, 0.0)]
        if any(not r.stable for r in rs):
            raise SimError(f"the {k} loop is unstable without jitter at {level_dbfs} dBFS")
        base[k] = (sum(r.signal_power for r in rs) / n, sum(r.noise_power for r in rs) / n)
    out = []
    for s in sigmas:
        snr, form, only, act = {}, {}, {}, {}
        for k in ("scr", "nrz"):
            rs = by[(k, s)]
            snr[k] = pooled(rs)
            lc = loops[k].coeffs
            k1 = lc["k1"] if "k1" in lc else lc["k"]
            if k == "nrz":
                a = float(np.mean([r.activity for r in rs])) if snr[k] is not None else float(
                    np.mean([r.activity for r in by[(k, 0.0)]]))
                act[k] = a
                j = forms.nrz_jitter_inband(k1, lc["b"], s, a, mod.osr)
            else:
                p = loops[k].pulse
                j = forms.scr_jitter_total(k1, lc["b"], s, p.tau, p.width, mod.osr)
            sig_p, q = base[k]
            # the bitstream's in-band noise referred to the input: the signal's power there is amp^2 / 2
            q_u = q * (amp ** 2 / 2) / sig_p
            form[k] = 10 * math.log10((amp ** 2 / 2) / (q_u + j))
            only[k] = 10 * math.log10((amp ** 2 / 2) / j)
        out.append(JitterPoint(s, snr, form, only, act))
    return {k: 10 * math.log10(base[k][0] / base[k][1]) for k in base}, out


def with_record(meth: Method, record: int) -> Method:
    """The method settings with another record length (a power of 2 of at least 4096)."""
    if record < 4096 or record & (record - 1):
        raise SimError(f"--samples must be a power of 2 of at least 4096, found {record}")
    return replace(meth, record=record)

"""Input range, peak SQNR, dynamic-range scaling and the RC-spread windows, on the exact CT loop simulator.

Each search and its criterion (settings from the specification's [synth] table):
- A run: the loop from zero state, `settle` periods and then a `record` of periods, with a sine on a coherent bin
  of the record. It is unstable when any loop state of the unscaled loop leaves +-`stability_bound` (DAC units)
  at a sampling instant; an unstable run has no SQNR. The SQNR is taken over the record (irtad.synth.spectrum).
- Input range: levels from `level_from_db` re the DAC level upwards in `level_step_db` steps, at every test tone
  (`tone_freqs`). The largest stable input is the last level below the first level at which any tone is
  unstable. Full scale (0 dBFS) is placed `fs_margin_db` below it.
- RC window: at a relative RC change eps (irtad.synth.loop, RC spread), the loop is stable when every test tone
  at every level of `rc_check_levels_dbfs` is; its SQNR is the least over the test tones at the levels of
  `rc_sqnr_levels_dbfs`. From eps = 0, each side is scanned in `rc_step` steps to the first failing step (or the
  scan's end, `rc_scan`), then the edge is halved down to `rc_resolution`. A window is [lowest, highest] eps that
  passes, contiguous with 0; an edge not reached inside the scan is written as the scan's end, marked open.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import ctsim
from .loop import Loop
from .params import Method, Modulator, SynthError
from .spectrum import DC_BINS, SIGNAL_HALF_WIDTH, coherent_bin, inband_sndr


def tone_bins(mod: Modulator, meth: Method) -> list[int]:
    """The coherent bins of the test tones (tone_freqs); SynthError when band_problem names one."""
    why = band_problem(mod, meth)
    if why:
        raise SynthError(why)
    return [coherent_bin(f, mod.fs, meth.record) for f in meth.tone_freqs]


def band_problem(mod: Modulator, meth: Method) -> str | None:
    """Why the test tones (tone_freqs and peak_tone_freq) do not fit the band, or None: each tone's signal bins
    (its bin +-SIGNAL_HALF_WIDTH, irtad.synth.spectrum) must lie above the DC bins and inside the band (the tone on
    bins DC_BINS + 2 .. band - 2, that is 5 .. band - 2; band = floor(bw * record / fs)), and the tone_freqs each on a
    bin of its own."""
    band = band_bin(mod, meth)
    lo, hi = DC_BINS + SIGNAL_HALF_WIDTH, band - SIGNAL_HALF_WIDTH
    seen: dict[int, float] = {}
    for f in (*meth.tone_freqs, meth.peak_tone_freq):
        b = coherent_bin(f, mod.fs, meth.record)
        if not lo <= b <= hi:
            return f"test tone {f:g} Hz (bin {b}) does not lie inside the band (bins {lo}..{hi})"
    for f in meth.tone_freqs:
        b = coherent_bin(f, mod.fs, meth.record)
        if b in seen:
            return f"test tones {seen[b]:g} Hz and {f:g} Hz fall on one bin ({b})"
        seen[b] = f
    return None


# The widest band, in bins of the record, least_band_bins looks through (16 times the specification's 256).
BAND_SCAN_BINS = 4096


def least_band_bins(mod: Modulator, meth: Method, spec: dict | None = None) -> int:
    """The least band, in whole bins of the record (floor(bw * record / fs)), from which on every band up to
    BAND_SCAN_BINS holds the test tones moved with it (params.tones_at_band; band_problem). A tone's bin depends only
    on the band in bins x = bw * record / fs, whatever fs is: it is the odd bin nearest its fraction of x, which
    changes only where that fraction of x is even. So each band b is tried at x = b and just past each x in
    [b, b + 1) where a tone's bin changes, with fs = record (a bin per Hz): every set of bins the band can give."""
    import dataclasses

    from .params import modulator

    spec_bw = modulator(spec).bw
    fracs = [f / spec_bw for f in (*meth.tone_freqs, meth.peak_tone_freq)]
    for b in range(BAND_SCAN_BINS, 0, -1):
        xs = [float(b)] + sorted(2 * m / q + 1e-9 for q in fracs
                                 for m in range(math.ceil(b * q / 2), math.floor((b + 1) * q / 2) + 1)
                                 if b <= 2 * m / q + 1e-9 < b + 1)
        for x in xs:
            m = dataclasses.replace(mod, fs=float(meth.record), bw=x)
            t = dataclasses.replace(meth, tone_freqs=tuple(q * x for q in fracs[:-1]), peak_tone_freq=fracs[-1] * x)
            if band_problem(m, t) is not None:
                return b + 1
    return 1


def band_bin(mod: Modulator, meth: Method) -> int:
    return int(math.floor(mod.bw * meth.record / mod.fs))


@dataclass(frozen=True)
class ToneRun:
    stable: bool
    sqnr_db: float | None     # None when unstable
    peaks: np.ndarray


def run_tone(loop: Loop, amp: float, bin_: int, mod: Modulator, meth: Method, want_sqnr: bool = True) -> ToneRun:
    n = meth.settle + meth.record
    r = ctsim.simulate(loop, amp, 2 * math.pi * bin_ / meth.record, n, bound=meth.stability_bound)
    if not r.stable:
        return ToneRun(False, None, r.peaks)
    sq = inband_sndr(r.bits[meth.settle:].astype(float), bin_, band_bin(mod, meth)).sndr_db if want_sqnr else None
    return ToneRun(True, sq, r.peaks)


@dataclass(frozen=True)
class InputRange:
    levels_db: list[float]          # re the DAC level, as searched
    stable: list[bool]
    largest_stable_db: float        # re the DAC level
    first_unstable_db: float | None
    full_scale_db: float            # re the DAC level


def input_range(loop: Loop, mod: Modulator, meth: Method) -> InputRange:
    bins = tone_bins(mod, meth)
    levels, flags = [], []
    lv = meth.level_from_db
    first_bad = None
    while lv <= 1e-9:
        ok = all(run_tone(loop, 10 ** (lv / 20), b, mod, meth, want_sqnr=False).stable for b in bins)
        levels.append(round(lv, 6))
        flags.append(ok)
        if not ok:
            first_bad = round(lv, 6)
            break
        lv += meth.level_step_db
    if not flags[0]:
        raise SynthError(f"the loop is unstable already at {meth.level_from_db} dB re the DAC level")
    largest = levels[-2] if first_bad is not None else levels[-1]
    return InputRange(levels, flags, largest, first_bad, round(largest - meth.fs_margin_db, 6))


def phases(meth: Method) -> list[float]:
    return [2 * math.pi * j / meth.level_phases + 0.3 for j in range(meth.level_phases)]


def sqnr_vs_level(loop: Loop, levels_db, bin_: int, mod: Modulator, meth: Method) -> list[tuple[float, float | None]]:
    """(level, SQNR or None when unstable) at each level, in the loop's own input units (dB re its u = 1). At each
    level the signal and noise powers of `level_phases` runs, one per start phase of the tone, are pooled: a single
    run's SQNR moves by a dB or two with the last digits of its input (the loop is chaotic), the pooled one less."""
    out = []
    n = meth.settle + meth.record
    for lv in levels_db:
        sig = noise = 0.0
        ok = True
        for ph in phases(meth):
            r = ctsim.simulate(loop, 10 ** (lv / 20), 2 * math.pi * bin_ / meth.record, n, phase=ph,
                               bound=meth.stability_bound)
            if not r.stable:
                ok = False
                break
            s = inband_sndr(r.bits[meth.settle:].astype(float), bin_, band_bin(mod, meth))
            sig += s.signal_power
            noise += s.noise_power
        out.append((lv, 10 * math.log10(sig / noise) if ok else None))
    return out


def peak_of(table: list[tuple[float, float | None]]) -> tuple[float, float]:
    """(level, SQNR) of the greatest SQNR of a table; raises when no level is stable."""
    ok = [(lv, s) for lv, s in table if s is not None]
    if not ok:
        raise SynthError("no stable level: no peak SQNR")
    return max(ok, key=lambda t: t[1])


def integrator_peaks(loop: Loop, mod: Modulator, meth: Method) -> np.ndarray:
    """Peak |x_i| at 0 dBFS (the loop's u = 1), over every test tone, between sampling instants too: the state at
    `dense_points` equal steps of each segment of each period, the DAC edges included."""
    best = np.zeros(3)
    n = meth.settle + meth.record
    for b in tone_bins(mod, meth):
        p, _ = ctsim.dense_peaks(loop, 1.0, 2 * math.pi * b / meth.record, n, meth.dense_points)
        best = np.maximum(best, p)
    return best


@dataclass(frozen=True)
class RCPoint:
    eps: float
    stable: bool
    sqnr_min_db: float | None


def rc_point(loop_fs: Loop, eps: float, mod: Modulator, meth: Method, stability_scale: np.ndarray) -> RCPoint:
    """The loop (input in full-scale units) at RC spread eps: stable at every check level and tone, and the least
    SQNR over the tones at the SQNR levels. `stability_scale` converts the loop's states to the unscaled loop's
    (DAC units), in which the stability bound is stated."""
    lp = loop_fs.spread(eps)
    bins = tone_bins(mod, meth)
    sq = []
    for lv in meth.rc_check_levels_dbfs:
        for b in bins:
            r = run_tone(_unit_states(lp, stability_scale), 10 ** (lv / 20), b, mod, meth,
                         want_sqnr=lv in meth.rc_sqnr_levels_dbfs)
            if not r.stable:
                return RCPoint(eps, False, None)
            if r.sqnr_db is not None:
                sq.append(r.sqnr_db)
    return RCPoint(eps, True, min(sq) if sq else None)


def _unit_states(loop: Loop, stability_scale: np.ndarray) -> Loop:
    return loop if stability_scale is None else loop.scaled(np.asarray(stability_scale, float))


@dataclass(frozen=True)
class Window:
    lo: float
    hi: float
    lo_open: bool     # True when the scan's end was reached without a failure
    hi_open: bool
    lo_fail: float | None = None   # the failing eps just outside each edge (None when open)
    hi_fail: float | None = None


def window(passes, meth: Method) -> Window:
    """The window of eps around 0 in which passes(eps) holds (module docstring)."""
    if not passes(0.0):
        raise SynthError("the loop fails the criterion at nominal RC: no window")

    def edge(sign: int) -> tuple[float, bool]:
        end = meth.rc_scan[0] if sign < 0 else meth.rc_scan[1]
        good = 0.0
        while True:
            nxt = good + sign * meth.rc_step
            if (sign < 0 and nxt < end) or (sign > 0 and nxt > end):
                nxt = end
            if passes(nxt):
                good = nxt
                if nxt == end:
                    return good, True, None
            else:
                bad = nxt
                break
        while abs(bad - good) > meth.rc_resolution:
            mid = (good + bad) / 2
            if passes(mid):
                good = mid
            else:
                bad = mid
        return good, False, bad

    lo, lo_open, lo_bad = edge(-1)
    hi, hi_open, hi_bad = edge(+1)
    return Window(lo, hi, lo_open, hi_open, lo_bad, hi_bad)


def rc_windows(loop_fs: Loop, mod: Modulator, meth: Method) -> tuple[dict, dict]:
    """The three RC windows of the full-scale loop ("stable"; SQNR at least row 4's limit, "sqnr80"; at least row
    S1's, "sqnr90"), each by `window` on `rc_point`'s criterion, and the points run (eps rounded to 1e-9 -> RCPoint),
    each run once for all three."""
    cache: dict = {}

    def point(eps):
        key = round(eps, 9)
        if key not in cache:
            cache[key] = rc_point(loop_fs, eps, mod, meth, None)
        return cache[key]

    windows = {
        "stable": window(lambda e: point(e).stable, meth),
        "sqnr80": window(lambda e: point(e).stable and point(e).sqnr_min_db >= meth.sqnr_80_db, meth),
        "sqnr90": window(lambda e: point(e).stable and point(e).sqnr_min_db >= meth.sqnr_90_db, meth),
    }
    return windows, cache


def least_and_greatest(values):
    """(least, greatest) of the values: the window's edges are taken with it."""
    vals = list(values)
    if not vals:
        raise SynthError("no values")
    return min(vals), max(vals)

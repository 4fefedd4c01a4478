"""The behavioural loop's kernel: one general linear system with a comparator, run period by period with exact maps.

A `System` is the loop as a linear state space z' = G z with the input sine carried by two oscillator states and
every non-ideality as a state of its own (irtad.sim.behav builds them: the ideal normalised loop of irtad.synth,
or the circuit-level loop with its amplifiers). Per period (t = 0 is the comparator's sampling instant):
- the comparator reads y = C z and decides v = +1 when y >= 0, else -1;
- each noise state is set to that period's sample of its sequence (a noise input held over the period);
- segment 0, from the sampling instant to the DAC window's opening (duration `delay`), under G_out;
- at the opening each pulse state j is set to v q0[j] plus that period's DAC noise sample for it;
- segment 1, the window (duration `width`), under G_in;
- segment 2, to the next sampling instant, under G_out.
Each segment's map is expm(G T) computed once (scipy), so that the states between events are exact. Under clock
jitter a segment's duration is T + D (D drawn per period, irtad.sim.jitter); the kernel applies expm(G T) and then
expm(G D) to the state, the latter as a Taylor series on the vector in sub-steps of |G D| <= 1/2, each summed until
a term is below 1e-17 of the sum (exact to rounding for the loops here, whose |G| is at most a few hundred per Ts).

A run is unstable when any bounded state leaves its bound at a sampling instant; it then stops and reports the
periods it ran. The kernel is compiled by numba for a generic x86-64 CPU (NUMBA_CPU_NAME=generic unless set).
"""

from __future__ import annotations

import math
import os

os.environ.setdefault("NUMBA_CPU_NAME", "generic")

from dataclasses import dataclass, field  # noqa: E402

import numba  # noqa: E402
import numpy as np  # noqa: E402
import scipy.linalg as sl  # noqa: E402

from . import SimError  # noqa: E402
from ..synth.ctsim import _mv  # noqa: E402  (the same matrix-vector product, summed in column order)

TAYLOR_REL = 1e-17      # a Taylor term below this share of the sum ends the series
TAYLOR_MAX_TERMS = 60   # more terms than this in a sub-step is a failure (never reached with |G D| <= 1/2)
SUBSTEP_NORM = 0.5      # sub-steps of the jitter correction keep |G D| (infinity norm) at or below this


@dataclass
class System:
    """The loop as the kernel runs it (module docstring). All indices refer to z."""
    G_out: np.ndarray            # N x N, outside the DAC window
    G_in: np.ndarray             # N x N, inside it
    C: np.ndarray                # N, comparator input y = C z
    delay: float                 # Ts, the window's opening after the sampling instant
    width: float                 # Ts, the window's width (delay + width <= 1)
    pulse_idx: np.ndarray        # int, the pulse states set at the opening
    pulse_q0: np.ndarray         # their values for v = +1
    noise_idx: np.ndarray        # int, the noise states set at each sampling instant
    bound_idx: np.ndarray        # int, the states held against the stability bound
    bound: np.ndarray            # their bounds (same units as the states)
    osc_idx: tuple = (0, 0)      # (c, s): the input oscillator's states, u = s
    edges: int = 3               # clock edges per period: 3 (sampling, opening, closing) or 1 (NRZ: one edge)
    labels: list = field(default_factory=list)   # a name per state, for reports and tests

    def __post_init__(self):
        n = self.G_out.shape[0]
        for name in ("G_out", "G_in"):
            g = getattr(self, name)
            if g.shape != (n, n) or not np.all(np.isfinite(g)):
                raise SimError(f"{name} must be a finite {n}x{n} matrix")
        if self.C.shape != (n,):
            raise SimError(f"C must have {n} entries")
        if not (0 <= self.delay and 0 < self.width and self.delay + self.width <= 1 + 1e-15):
            raise SimError(f"DAC window delay {self.delay} width {self.width} does not fit one period")
        if self.edges not in (1, 3):
            raise SimError(f"a period has 1 or 3 clock edges, not {self.edges}")
        if self.edges == 1 and not (self.delay == 0 and self.width == 1):
            raise SimError("one clock edge per period is the NRZ pulse's (delay 0, width 1)")
        if self.edges == 3 and not (self.delay > 0 and self.delay + self.width < 1):
            raise SimError("three clock edges per period need a window that opens after the sampling instant and "
                           "closes before the next (delay > 0, delay + width < 1)")
        for name in ("pulse_idx", "noise_idx", "bound_idx"):
            idx = np.asarray(getattr(self, name), np.int64)
            if idx.size and (idx.min() < 0 or idx.max() >= n):
                raise SimError(f"{name} holds an index outside the {n} states")
            setattr(self, name, idx)
        if len(self.pulse_q0) != len(self.pulse_idx) or len(self.bound) != len(self.bound_idx):
            raise SimError("each pulse state needs its q0 and each bounded state its bound")

    @property
    def n(self) -> int:
        return self.G_out.shape[0]

    def maps(self) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """expm of each segment's generator over its nominal duration."""
        return (sl.expm(self.G_out * self.delay), sl.expm(self.G_in * self.width),
                sl.expm(self.G_out * (1.0 - self.delay - self.width)))


@numba.njit(cache=False, nogil=True)
def _expm_vec(G, d, gnorm, z, tmp, term, acc):
    """z <- expm(G d) z by a Taylor series in sub-steps (module docstring). Returns False when a sub-step's
    series does not end within TAYLOR_MAX_TERMS terms."""
    if d == 0.0:
        return True
    n = z.shape[0]
    steps = int(math.ceil(abs(d) * gnorm / SUBSTEP_NORM))
    if steps < 1:
        steps = 1
    h = d / steps
    for _ in range(steps):
        for r in range(n):
            term[r] = z[r]
            acc[r] = z[r]
        done = False
        for k in range(1, TAYLOR_MAX_TERMS + 1):
            _mv(G, term, tmp, n, n)
            tmax = 0.0
            amax = 0.0
            for r in range(n):
                term[r] = tmp[r] * h / k
                acc[r] += term[r]
                if abs(term[r]) > tmax:
                    tmax = abs(term[r])
                if abs(acc[r]) > amax:
                    amax = abs(acc[r])
            if tmax <= TAYLOR_REL * amax or tmax == 0.0:
                done = True
                break
        if not done:
            return False
        for r in range(n):
            z[r] = acc[r]
    return True


@numba.njit(cache=False, nogil=True)
def _segment(P, skip, G, gnorm, use_jit, d, z, t, tmp, term, acc):
    """One segment: z <- P z (its nominal map, unless the segment has no duration), then under jitter
    z <- expm(G d) z. False when the jitter correction's series does not end."""
    N = z.shape[0]
    if not skip:
        _mv(P, z, t, N, N)
        for r in range(N):
            z[r] = t[r]
    if use_jit:
        return _expm_vec(G, d, gnorm, z, tmp, term, acc)
    return True


@numba.njit(cache=False, nogil=True)
def _run(P0, P1, P2, G_out, G_in, g_out_norm, g_in_norm, C, pulse_idx, pulse_q0, noise_idx, noise, dac_noise,
         jit, use_jit, bound_idx, bound, z0, n, skip0, skip2, keep_states):
    z = z0.copy()
    N = z.shape[0]
    t = np.empty(N)
    tmp = np.empty(N)
    term = np.empty(N)
    acc = np.empty(N)
    bits = np.zeros(n, np.int8)
    peaks = np.zeros(bound_idx.shape[0])
    states = np.zeros((n if keep_states else 1, N))
    ys = np.zeros(n if keep_states else 1)
    for i in range(n):
        over = False
        for j in range(bound_idx.shape[0]):
            a = abs(z[bound_idx[j]])
            if a > peaks[j]:
                peaks[j] = a
            if a > bound[j]:
                over = True
        if keep_states:
            for r in range(N):
                states[i, r] = z[r]
        y = 0.0
        for r in range(N):
            y += C[r] * z[r]
        if keep_states:
            ys[i] = y
        if over:
            return bits[:i], i, 0, peaks, states, ys
        v = 1.0 if y >= 0.0 else -1.0
        bits[i] = 1 if v > 0.0 else -1
        for k in range(noise_idx.shape[0]):
            z[noise_idx[k]] = noise[i, k]
        ji = i if use_jit else 0      # without jitter, jit is one row of zeros (numba does not check bounds)
        if not _segment(P0, skip0, G_out, g_out_norm, use_jit, jit[ji, 0], z, t, tmp, term, acc):
            return bits[:i], i, 2, peaks, states, ys
        for j in range(pulse_idx.shape[0]):
            z[pulse_idx[j]] = v * pulse_q0[j] + dac_noise[i, j]
        if not _segment(P1, False, G_in, g_in_norm, use_jit, jit[ji, 1], z, t, tmp, term, acc):
            return bits[:i], i, 2, peaks, states, ys
        if not _segment(P2, skip2, G_out, g_out_norm, use_jit, jit[ji, 2], z, t, tmp, term, acc):
            return bits[:i], i, 2, peaks, states, ys
    return bits, n, 1, peaks, states, ys


@dataclass
class Run:
    bits: np.ndarray            # +1/-1 per period run
    periods: int                # periods run (fewer than asked when unstable)
    stable: bool
    peaks: np.ndarray           # peak |z| of each bounded state at the sampling instants
    states: np.ndarray | None   # (periods, N) at each sampling instant (keep_states only)
    y: np.ndarray | None        # comparator input at each sampling instant (keep_states only)


def run(system: System, amp: float, omega: float, n: int, *, phase: float = 0.0, noise: np.ndarray | None = None,
        dac_noise: np.ndarray | None = None, jitter: np.ndarray | None = None, keep_states: bool = False,
        z0: np.ndarray | None = None) -> Run:
    """Run n periods from rest (or from z0) with u = amp sin(omega t + phase), omega in radians per Ts.

    noise: (n, len(noise_idx)) samples held over each period; dac_noise: (n, len(pulse_idx)) added to each pulse
    state at the opening; jitter: (n, 3) changes of the three segments' durations (irtad.sim.jitter)."""
    if n <= 0:
        raise SimError("a run needs at least one period")
    if not (math.isfinite(amp) and math.isfinite(omega) and math.isfinite(phase)):
        raise SimError(f"input amplitude {amp}, frequency {omega} and phase {phase} must be finite")
    N = system.n
    P0, P1, P2 = system.maps()
    c, s = system.osc_idx
    if c == s:
        raise SimError("the system has no input oscillator")
    # the oscillator's generator entries carry omega (irtad.sim.behav builds G with them at omega = 1)
    G_out = system.G_out.copy()
    G_in = system.G_in.copy()
    if omega != 1.0:
        for G in (G_out, G_in):
            G[c, s] *= omega
            G[s, c] *= omega
        P0, P1, P2 = (sl.expm(G_out * system.delay), sl.expm(G_in * system.width),
                      sl.expm(G_out * (1.0 - system.delay - system.width)))
    z = np.zeros(N) if z0 is None else np.array(z0, float)
    if z.shape != (N,):
        raise SimError(f"z0 must have {N} entries")
    z[c] = amp * math.cos(phase)
    z[s] = amp * math.sin(phase)
    m = len(system.noise_idx)
    noise = np.zeros((n, m)) if noise is None else np.ascontiguousarray(noise, float)
    if noise.shape != (n, m) or not np.all(np.isfinite(noise)):
        raise SimError(f"noise must be a finite ({n}, {m}) array, found shape {noise.shape}")
    k = len(system.pulse_idx)
    dac_noise = np.zeros((n, k)) if dac_noise is None else np.ascontiguousarray(dac_noise, float)
    if dac_noise.shape != (n, k) or not np.all(np.isfinite(dac_noise)):
        raise SimError(f"DAC noise must be a finite ({n}, {k}) array, found shape {dac_noise.shape}")
    use_jit = jitter is not None
    jit = np.zeros((1, 3)) if jitter is None else np.ascontiguousarray(jitter, float)
    if use_jit:
        if jit.shape != (n, 3) or not np.all(np.isfinite(jit)):
            raise SimError(f"jitter must be a finite ({n}, 3) array, found shape {jit.shape}")
        d = np.array([system.delay, system.width, 1.0 - system.delay - system.width])
        short = (d[None, :] + jit) <= 0
        short &= d[None, :] > 0
        if np.any(short) or np.any((d[None, :] == 0) & (jit != 0)):
            i = int(np.argwhere(short | ((d[None, :] == 0) & (jit != 0)))[0, 0])
            raise SimError(f"jitter at period {i} leaves a segment of zero or negative duration, or moves an "
                           f"edge the pulse does not have: the jitter is too large for the model")
    gon = float(np.max(np.sum(np.abs(G_out), axis=1)))
    gin = float(np.max(np.sum(np.abs(G_in), axis=1)))
    bits, periods, status, peaks, states, ys = _run(
        P0, P1, P2, G_out, G_in, gon, gin, np.asarray(system.C, float), system.pulse_idx,
        np.asarray(system.pulse_q0, float), system.noise_idx, noise, dac_noise, jit, use_jit, system.bound_idx,
        np.asarray(system.bound, float), z, int(n), system.delay == 0.0,
        system.delay + system.width >= 1.0, bool(keep_states))
    if status == 2:
        raise SimError(f"the jitter correction's series did not end at period {periods}: the run cannot finish")
    return Run(bits, int(periods), status == 1, peaks, states[:periods] if keep_states else None,
               ys[:periods] if keep_states else None)

"""The exact CT loop simulator: per clock period, matrix exponentials between events, no time stepping.

Events in each period: the sampling instant (t = 0: the comparator takes v from the sign of y), the DAC window's
opening (t = delay) and closing (t = delay + width). The input is a sine u = amp sin(omega t + phase) (omega in
radians per Ts; a constant input is omega = 0, phase = pi/2), carried exactly by two oscillator states, so each
segment is one matrix exponential of the augmented system [x; c; s] (and, inside the window, the pulse's own state
p, which starts at v times the pulse's opening value). States between events are not approximated anywhere.

The kernel is compiled by numba for a generic x86-64 CPU (NUMBA_CPU_NAME=generic unless set), so that results do
not depend on the host's instruction set.
"""

from __future__ import annotations

import os

os.environ.setdefault("NUMBA_CPU_NAME", "generic")

from dataclasses import dataclass  # noqa: E402

import numba  # noqa: E402
import numpy as np  # noqa: E402
import scipy.linalg as sl  # noqa: E402

from .loop import Loop  # noqa: E402
from .params import SynthError  # noqa: E402

N_LOOP = 3      # loop states x1, x2, x3
N_AUG = 5       # with the oscillator states c, s


def augmented(loop: Loop, omega: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(Aaug 5x5, Bd 5, C 5) of the loop with the input oscillator."""
    A, Bu, Bd, C = loop.state_space()
    Aa = np.zeros((N_AUG, N_AUG))
    Aa[:3, :3] = A
    Aa[:3, 4] = Bu                # u = s
    Aa[3, 4] = -omega             # c' = -omega s
    Aa[4, 3] = omega              # s' =  omega c
    Bda = np.zeros(N_AUG)
    Bda[:3] = Bd
    Ca = np.zeros(N_AUG)
    Ca[:3] = C
    return Aa, Bda, Ca


def segment_maps(loop: Loop, omega: float, pieces: int = 1):
    """The exact maps of one period's three segments, each split in `pieces` equal steps:
    (P0 before the window, P1 inside it on [x; c; s; p], P2 after it, C, p at the opening)."""
    Aa, Bda, Ca = augmented(loop, omega)
    p = loop.pulse
    M = np.zeros((N_AUG + 1, N_AUG + 1))
    M[:N_AUG, :N_AUG] = Aa
    M[:N_AUG, N_AUG] = Bda
    M[N_AUG, N_AUG] = -p.decay
    P0 = sl.expm(Aa * (p.delay / pieces))
    P1 = sl.expm(M * (p.width / pieces))
    P2 = sl.expm(Aa * ((1.0 - p.delay - p.width) / pieces))
    return P0, P1, P2, Ca, p.start


@numba.njit(cache=False, nogil=True, inline="always")
def _mv(P, src, dst, rows, cols):
    """dst[:rows] = P[:rows, :cols] @ src[:cols], summed in column order."""
    for r in range(rows):
        s = 0.0
        for c in range(cols):
            s += P[r, c] * src[c]
        dst[r] = s


@numba.njit(cache=False, nogil=True)
def _kernel(P0, P1, P2, C, p0, z0, n, bound, keep_states):
    """Run n periods; stop at the first sample where a loop state leaves +-bound.
    Returns (bits, periods run, stable, peak |x_i| at the sampling instants, states at the sampling instants)."""
    z = z0.copy()
    t = np.empty(6)
    bits = np.zeros(n, np.int8)
    peaks = np.zeros(3)
    states = np.zeros((n if keep_states else 1, 6))
    for i in range(n):
        for j in range(3):
            a = abs(z[j])
            if a > peaks[j]:
                peaks[j] = a
        if keep_states:
            for j in range(5):
                states[i, j] = z[j]
        y = C[0] * z[0] + C[1] * z[1] + C[2] * z[2]
        if keep_states:
            states[i, 5] = y
        if peaks[0] > bound or peaks[1] > bound or peaks[2] > bound:
            return bits[:i], i, False, peaks, states
        v = 1.0 if y >= 0.0 else -1.0
        bits[i] = 1 if v > 0.0 else -1
        _mv(P0, z, t, 5, 5)
        t[5] = v * p0
        _mv(P1, t, z, 5, 6)
        _mv(P2, z, t, 5, 5)
        for r in range(5):
            z[r] = t[r]
    return bits, n, True, peaks, states


@numba.njit(cache=False, nogil=True)
def _dense_kernel(P0, P1, P2, C, p0, z0, n, pieces):
    """Run n periods in `pieces` equal steps per segment; return the peak |x_i| over every step point
    (the sampling instants and both DAC edges included) and the bits."""
    z = z0.copy()
    t = np.empty(6)
    u = np.empty(6)
    peaks = np.zeros(3)
    bits = np.zeros(n, np.int8)
    for i in range(n):
        y = C[0] * z[0] + C[1] * z[1] + C[2] * z[2]
        v = 1.0 if y >= 0.0 else -1.0
        bits[i] = 1 if v > 0.0 else -1
        for j in range(5):
            t[j] = z[j]
        t[5] = v * p0
        for seg in range(3):
            for _ in range(pieces):
                if seg == 1:
                    _mv(P1, t, u, 6, 6)
                    for r in range(6):
                        t[r] = u[r]
                else:
                    _mv(P0 if seg == 0 else P2, t, u, 5, 5)
                    for r in range(5):
                        t[r] = u[r]
                for j in range(3):
                    a = abs(t[j])
                    if a > peaks[j]:
                        peaks[j] = a
        for j in range(5):
            z[j] = t[j]
    return peaks, bits


def _z0(amp: float, phase: float) -> np.ndarray:
    z = np.zeros(N_AUG)
    z[3] = amp * np.cos(phase)
    z[4] = amp * np.sin(phase)
    return z


@dataclass
class Run:
    bits: np.ndarray          # +1/-1 per period run
    periods: int              # periods run (fewer than asked when unstable)
    stable: bool
    peaks: np.ndarray         # peak |x_i| at the sampling instants
    states: np.ndarray | None  # (periods, 6): x1, x2, x3, c, s, y at each sampling instant (keep_states only)


def simulate(loop: Loop, amp: float, omega: float, n: int, *, phase: float = 0.0, bound: float = np.inf,
             keep_states: bool = False) -> Run:
    """Run the loop for n periods from zero state with u = amp sin(omega t + phase)."""
    if n <= 0:
        raise SynthError("a run needs at least one period")
    P0, P1, P2, C, p0 = segment_maps(loop, omega)
    bits, periods, stable, peaks, states = _kernel(P0, P1, P2, C, float(p0), _z0(amp, phase), int(n), float(bound),
                                                    bool(keep_states))
    return Run(bits, int(periods), bool(stable), peaks, states[:periods] if keep_states else None)


def dense_peaks(loop: Loop, amp: float, omega: float, n: int, points: int, *, phase: float = 0.0):
    """(peak |x_i| over `points` equal steps of each segment of every period, bits)."""
    P0, P1, P2, C, p0 = segment_maps(loop, omega, points)
    peaks, bits = _dense_kernel(P0, P1, P2, C, float(p0), _z0(amp, phase), int(n), int(points))
    return peaks, bits

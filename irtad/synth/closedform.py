"""The sampled pulse response and the exact discretisation in closed form: the second method of the mapping check.

Shares no code with irtad.synth.mapping (no matrix exponential). The loop filter's A is nilpotent (a chain of
integrators, A^3 = 0), so exp(A t) = I + A t + A^2 t^2 / 2 exactly, and

    l[n] = C sum_k A^k Bd / k! * integral p(s) (n - s)^k ds
         = C sum_k A^k Bd / k! * sum_i binom(k, i) n^(k-i) (-1)^i M_i,

with the pulse's moments M_i = integral p(s) s^i ds in closed form: for the SCR pulse (window [d, d + w],
p = exp(-(s-d)/tau)/tau) M_0 = 1 - exp(-w/tau) and, by parts, M_i = d^i - (d+w)^i exp(-w/tau) + i tau M_(i-1);
for NRZ (p = 1 on [0, 1)) M_i = 1/(i+1).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .loop import Loop, Pulse
from .params import SynthError


def moments(pulse: Pulse, order: int = 2) -> list[float]:
    if pulse.kind == "nrz":
        a, b = pulse.delay, pulse.delay + pulse.width
        return [(b ** (i + 1) - a ** (i + 1)) / (i + 1) for i in range(order + 1)]
    d, w, tau = pulse.delay, pulse.width, pulse.tau
    e = math.exp(-w / tau)
    out = [-math.expm1(-w / tau)]
    for i in range(1, order + 1):
        out.append(d ** i - (d + w) ** i * e + i * tau * out[i - 1])
    return out


def _powers(A: np.ndarray) -> list[np.ndarray]:
    A2 = A @ A
    A3 = A2 @ A
    scale = max(1.0, float(np.abs(A).max()) ** 3)
    if float(np.abs(A3).max()) > 1e-14 * scale:
        raise SynthError("the closed form needs a nilpotent loop filter (A^3 = 0)")
    return [np.eye(A.shape[0]), A, A2]


def response(loop: Loop, n: int) -> np.ndarray:
    """l[1..n] of the loop, in closed form."""
    A, _, Bd, C = loop.state_space()
    P = _powers(A)
    M = moments(loop.pulse)
    g = [C @ P[k] @ Bd / math.factorial(k) for k in range(3)]
    out = np.empty(n)
    for idx in range(n):
        m = idx + 1
        out[idx] = sum(g[k] * sum(math.comb(k, i) * m ** (k - i) * (-1) ** i * M[i] for i in range(k + 1))
                       for k in range(3))
    return out


def discretised(loop: Loop) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(Phi, Gu, Gd) of x[n+1] = Phi x[n] + Gu u + Gd v[n] for a constant input u, in closed form."""
    A, Bu, Bd, _ = loop.state_space()
    P = _powers(A)
    M = moments(loop.pulse)
    Phi = P[0] + P[1] + P[2] / 2.0
    Gu = (P[0] + P[1] / 2.0 + P[2] / 6.0) @ Bu
    # integral exp(A(1-s)) Bd p(s) ds = sum_k A^k Bd / k! sum_i binom(k,i) (-1)^i M_i
    Gd = sum(P[k] @ Bd / math.factorial(k) * sum(math.comb(k, i) * (-1) ** i * M[i] for i in range(k + 1))
             for k in range(3))
    return Phi, Gu, Gd


def ntf_from_response(l: np.ndarray) -> np.ndarray:
    """ntf[0..n] of NTF = 1/(1 - L(z)), L(z) = sum l[m] z^-m: ntf[0] = 1, ntf[n] = sum_{m=1..n} l[m] ntf[n-m]."""
    n = len(l)
    ntf = np.zeros(n + 1)
    ntf[0] = 1.0
    for i in range(1, n + 1):
        ntf[i] = sum(l[m - 1] * ntf[i - m] for m in range(1, i + 1))
    return ntf


@dataclass(frozen=True)
class MappingCheck:
    max_rel_l: float        # max over n of |l - h| / |h|
    worst_l: int            # the n where it occurs (1-based)
    max_rel_ntf: float      # max over n of |ntf - ntf_proto| / max|ntf_proto|
    worst_ntf: int
    tol: float

    @property
    def passed(self) -> bool:
        return self.max_rel_l <= self.tol and self.max_rel_ntf <= self.tol


def check_mapping(loop: Loop, h_proto: np.ndarray, ntf_proto: np.ndarray, tol: float = 1e-9) -> MappingCheck:
    """The sampled pulse response against the prototype's impulse response h[1..n], and the NTF coefficients
    ntf[0..n] against the prototype's, each relative (the NTF's to its largest coefficient, ntf[0] = 1)."""
    h_proto = np.asarray(h_proto, float)
    ntf_proto = np.asarray(ntf_proto, float)
    n = len(h_proto)
    if n < 3 or len(ntf_proto) != n + 1 or not (np.all(np.isfinite(h_proto)) and np.all(np.isfinite(ntf_proto))):
        raise SynthError("the prototype's responses must be finite, h[1..n] (n >= 3) and ntf[0..n]")
    if np.any(h_proto == 0):
        raise SynthError("the prototype's pulse response has a zero sample; relative check undefined")
    l = response(loop, n)
    if not np.all(np.isfinite(l)):
        raise SynthError("the loop's sampled pulse response is not finite")
    rel = np.abs(l - h_proto) / np.abs(h_proto)
    ntf = ntf_from_response(l)
    reln = np.abs(ntf - ntf_proto) / np.abs(ntf_proto).max()
    return MappingCheck(float(rel.max()), int(rel.argmax()) + 1, float(reln.max()), int(reln.argmax()), tol)

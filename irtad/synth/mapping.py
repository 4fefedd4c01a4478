"""Impulse-invariant (pulse-invariant) mapping of the DT prototype to the CT loop, by the matrix exponential.

The CT loop equals the DT prototype when its sampled pulse response, y at t = n Ts after one DAC pulse in period 0,
equals the prototype's impulse response h[n] for every n >= 1 (Chen 2011, section 2.4, eq. 2.23-2.24). Each
pulse lies inside period 0 and the loop filter is a chain of three integrators, so l[n] for n >= 1 is a quadratic
in n: three samples fix it, and three coefficients (CIFB: k1, k2, k3; CIFF: k and the two feed-forward ratios,
with c1 = c2 = 1) match it. The input gain b is then set so that the signal transfer is 1 at DC (b = k1 times
the pulse's charge for CIFB, k times it for CIFF); full scale and scaling come later (irtad.synth.design).

Here l[n] is computed from the matrix exponential of the loop augmented by the pulse's own state
(p' = -p/tau, or p' = 0 for NRZ), over the segments between the sampling instant and the DAC edges.
irtad.synth.closedform computes the same response from closed-form moments of the pulse, sharing no code.
"""

from __future__ import annotations

import numpy as np
import scipy.linalg as sl

from .loop import COEFFS, Loop, Pulse
from .params import SynthError


def _state_after_period(A: np.ndarray, Bd: np.ndarray, pulse: Pulse) -> np.ndarray:
    """The state at t = 1 after one unit pulse (v = +1) in period 0, from zero state."""
    n = A.shape[0]
    M = np.zeros((n + 1, n + 1))
    M[:n, :n] = A
    M[:n, n] = Bd
    M[n, n] = -pulse.decay
    z = np.zeros(n + 1)
    z[n] = pulse.start
    z = sl.expm(M * pulse.width) @ z          # x(delay) = 0: nothing happens before the window opens
    return sl.expm(A * (1.0 - pulse.delay - pulse.width)) @ z[:n]


def sampled_pulse_response(A, Bd, C, pulse: Pulse, n: int) -> np.ndarray:
    """l[1..n]: y at t = 1, 2, ..., n after one unit DAC pulse in period 0."""
    A = np.asarray(A, float)
    x = _state_after_period(A, np.asarray(Bd, float), pulse)
    step = sl.expm(A)
    out = np.empty(n)
    for i in range(n):
        out[i] = np.asarray(C, float) @ x
        x = step @ x
    return out


def loop_response(loop: Loop, n: int) -> np.ndarray:
    A, _, Bd, C = loop.state_space()
    return sampled_pulse_response(A, Bd, C, loop.pulse, n)


def prototype_response(h: tuple[float, float, float], n: int) -> np.ndarray:
    """h[1..n] of H(z) = h1/(z-1) + h2/(z-1)^2 + h3/(z-1)^3: h[m] = h1 + h2 (m-1) + h3 (m-1)(m-2)/2."""
    m = np.arange(1, n + 1, dtype=float)
    return h[0] + h[1] * (m - 1) + h[2] * (m - 1) * (m - 2) / 2.0


def synthesize(topology: str, pulse: Pulse, h: tuple[float, float, float]) -> Loop:
    """The unscaled CT loop of `topology` whose sampled pulse response equals the prototype's."""
    if topology not in COEFFS:
        raise SynthError(f"unknown topology '{topology}'")
    chain = np.array([[0.0, 0, 0], [1, 0, 0], [0, 1, 0]])
    target = prototype_response(h, 3)
    basis = []
    for j in range(3):
        if topology == "cifb":            # DAC j into integrator j, unit weight, y = x3
            Bd = np.zeros(3)
            Bd[j] = -1.0
            C = np.array([0.0, 0, 1])
        else:                             # one DAC into integrator 1, y = sum a_j x_j of the plain chain
            Bd = np.array([-1.0, 0, 0])
            C = np.zeros(3)
            C[j] = 1.0
        basis.append(sampled_pulse_response(chain, Bd, C, pulse, 3))
    w = np.linalg.solve(np.array(basis).T, target)
    if topology == "cifb":
        k1, k2, k3 = (float(x) for x in w)
        coeffs = {"b": k1 * pulse.charge, "c1": 1.0, "c2": 1.0, "k1": k1, "k2": k2, "k3": k3}
    else:
        a1, a2, a3 = (float(x) for x in w)
        # y = a1 x1 + a2 x2 + a3 x3 of the plain chain, driven by -p v: k = a3, f1 = a1/a3, f2 = a2/a3
        coeffs = {"b": a3 * pulse.charge, "c1": 1.0, "c2": 1.0, "k": a3, "f1": a1 / a3, "f2": a2 / a3}
    return Loop(topology, coeffs, pulse)

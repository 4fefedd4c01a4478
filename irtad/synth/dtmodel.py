"""A separate discrete-time state-space model of the same CT loop, for a constant input: the simulator's check.

x[n+1] = Phi x[n] + Gu u + Gd v[n], v[n] = +1 if C x[n] >= 0 else -1, with (Phi, Gu, Gd) the exact
discretisation in closed form (irtad.synth.closedform.discretised: no matrix exponential, no events), run in a
plain numpy loop. It shares no code with irtad.synth.ctsim.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .closedform import discretised
from .ctsim import simulate
from .loop import Loop


def run(loop: Loop, u: float, n: int) -> tuple[np.ndarray, np.ndarray]:
    """(bits[n], states[n, 3] at the sampling instants) from zero state."""
    Phi, Gu, Gd = discretised(loop)
    C = loop.state_space()[3]
    x = np.zeros(3)
    gu = Gu * u
    bits = np.empty(n, np.int8)
    states = np.empty((n, 3))
    for i in range(n):
        states[i] = x
        v = 1.0 if C @ x >= 0.0 else -1.0
        bits[i] = 1 if v > 0 else -1
        x = Phi @ x + gu + Gd * v
    return bits, states


@dataclass(frozen=True)
class Agreement:
    """The exact simulator against the DT model in lock step: from the simulator's state at each sampling instant,
    the DT model's next state and its own decision. `max_state_dev` is the largest one-step difference of a state,
    relative to that state's peak; `differing` lists each sample where the two decisions differ, with the
    comparator input there (the simulator's y) and the rounding bound it must lie within."""
    n: int
    max_state_dev: float
    differing: list[tuple[int, float]]
    y_bound: float
    free_run_same_bits: int    # samples from the start over which the free-running DT model gives the same bits


def compare(loop: Loop, u: float, n: int, rounding: float = 1e-12) -> Agreement:
    """Lock-step comparison over n samples at constant input u, and the length of the free run's agreement."""
    run_ct = simulate(loop, u, 0.0, n, phase=np.pi / 2, keep_states=True)
    xs = run_ct.states[:, :3]
    ys = run_ct.states[:, 5]
    Phi, Gu, Gd = discretised(loop)
    C = loop.state_space()[3]
    peak = np.maximum(np.abs(xs).max(axis=0), 1e-300)
    y_bound = rounding * float(np.abs(ys).max())
    worst = 0.0
    differing = []
    for i in range(n - 1):
        y_dt = float(C @ xs[i])
        v_dt = 1 if y_dt >= 0.0 else -1
        if v_dt != run_ct.bits[i]:
            differing.append((i, float(ys[i])))
        nxt = Phi @ xs[i] + Gu * u + Gd * float(run_ct.bits[i])
        worst = max(worst, float(np.max(np.abs(nxt - xs[i + 1]) / peak)))
    bits_dt, _ = run(loop, u, n)
    same = int(np.argmax(bits_dt != run_ct.bits)) if np.any(bits_dt != run_ct.bits) else n
    return Agreement(n, worst, differing, y_bound, same)

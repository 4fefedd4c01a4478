"""The behavioural loops as kernel systems (irtad.sim.kernel): the ideal normalised loop of irtad.synth, and the
circuit-level loop with finite amplifiers, noise inputs and the SCR DAC's capacitors.

Ideal loop (`ideal_system`): irtad.synth.loop's state space exactly (x1, x2, x3, the oscillator c, s, the pulse p),
time in Ts, states and input in the loop's own units. With no jitter it gives the same bits as irtad.synth.ctsim.

Circuit-level loop (`circuit_system`), the fully differential active-RC loop in differential volts, time in Ts.
Each integrator i has its virtual-ground node g_i, its output x_i (taken crosswise, so the stage does not invert)
and an amplifier x_i = A(s) (g_i + e_i), e_i its input-referred noise (a noise input), with the two-pole amplifier
A(s) = A0 / ((1 + s/w1) (1 + s/w2)) written as w_i' = w1 (A0 (g_i + e_i) - w_i), x_i' = w2 (w_i - x_i). The
amplifier's output is an ideal voltage source (no output resistance, no slewing). KCL at node i with per-side R and
C (the differential circuit's equations equal a single side's in differential quantities):
    C_i (g_i' + x_i') = sum_j (src_j + n_j - g_i)/R_j + [window] (q_i - g_i)/R_dac,i
where src_j is the input u (first stage) or the previous output, n_j the resistor's series thermal noise (a noise
input), and q_i the DAC capacitor's differential voltage. The CIFF's third node also has the feed-forward
capacitors from x1 and x2: C_3 (g_3' + x_3') + C_ff1 (g_3' - x_1') + C_ff2 (g_3' - x_2') = (x_2 + n_3 - g_3)/R_3.
The SCR DAC: each capacitor is charged to -v V_dac (differential) before its window opens, plus its noise (the
reset kT/C and the charge its resistor's noise leaves at the window's end, each kT/C per side: 4kT/C_dac in all,
differential); inside the window it discharges into the node, q' = -(q - g)/(R_dac C_dac); outside it is
disconnected (q' = 0). With ideal amplifiers (g = 0) the loop is irtad.synth's scaled loop with its components.
The comparator takes the third output x_3 (CIFB and CIFF alike).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import SimError
from .kernel import System
from ..synth.loop import Loop


def ideal_system(loop: Loop, bound: float) -> System:
    """The normalised loop (irtad.synth.loop) as a kernel system; each x_i bounded at +-bound (its own units)."""
    A, Bu, Bd, C = loop.state_space()
    G = np.zeros((6, 6))
    G[:3, :3] = A
    G[:3, 4] = Bu
    G[3, 4] = -1.0
    G[4, 3] = 1.0
    Gi = G.copy()
    Gi[:3, 5] = Bd
    Gi[5, 5] = -loop.pulse.decay
    Cz = np.zeros(6)
    Cz[:3] = C
    p = loop.pulse
    return System(G, Gi, Cz, p.delay, p.width, np.array([5]), np.array([p.start]), np.array([], np.int64),
                  np.array([0, 1, 2]), np.full(3, float(bound)), osc_idx=(3, 4), edges=1 if p.kind == "nrz" else 3,
                  labels=["x1", "x2", "x3", "c", "s", "p"])


@dataclass(frozen=True)
class Amp:
    """A two-pole amplifier, rates in rad/s."""
    a0: float
    w1: float
    w2: float

    def __post_init__(self):
        for k in ("a0", "w1", "w2"):
            v = getattr(self, k)
            if isinstance(v, bool) or not (isinstance(v, (int, float)) and np.isfinite(v) and v > 0):
                raise SimError(f"amplifier {k} = {v!r} must be a positive finite number")


NOISE_NAMES = ("r_in", "r2", "r3", "amp1", "amp2", "amp3")


@dataclass
class Circuit:
    """A circuit-level loop: its kernel system and where its noise inputs sit."""
    system: System
    noise_names: tuple          # the noise states' names, in the order of system.noise_idx
    dac_names: tuple            # the DAC capacitors' names, in the order of system.pulse_idx
    comp: dict                  # components per side used (ohm, F)
    v_dac: float
    fs: float


def circuit_system(topology: str, comp: dict, v_dac: float, amps: list[Amp], fs: float, delay: float,
                   width: float, bounds_v: np.ndarray) -> Circuit:
    """The circuit-level loop (module docstring) with the given per-side components, differential DAC level
    v_dac (V), three amplifiers and the SCR window (of Ts); x_i bounded at +-bounds_v[i] volts."""
    if topology not in ("cifb", "ciff"):
        raise SimError(f"unknown topology {topology!r}")
    if len(amps) != 3:
        raise SimError("the loop needs three amplifiers")
    ts = 1.0 / fs
    n_dac = 3 if topology == "cifb" else 1
    G_IDX = [0, 3, 6]
    W_IDX = [1, 4, 7]
    X_IDX = [2, 5, 8]
    C_OSC, S_OSC = 9, 10
    Q_IDX = list(range(11, 11 + n_dac))
    N0 = 11 + n_dac
    UN, N2, N3, E1, E2, E3 = range(N0, N0 + 6)
    N = N0 + 6
    E_IDX = [E1, E2, E3]

    def build(window: bool) -> np.ndarray:
        G = np.zeros((N, N))
        G[C_OSC, S_OSC] = -1.0
        G[S_OSC, C_OSC] = 1.0
        xdot = []
        for i, a in enumerate(amps):
            w1, w2 = a.w1 * ts, a.w2 * ts
            G[W_IDX[i], G_IDX[i]] = w1 * a.a0
            G[W_IDX[i], E_IDX[i]] = w1 * a.a0
            G[W_IDX[i], W_IDX[i]] = -w1
            G[X_IDX[i], W_IDX[i]] = w2
            G[X_IDX[i], X_IDX[i]] = -w2
            xdot.append(G[X_IDX[i]].copy())
        # (source state, its noise state, R, C of the node) of each node's resistor
        srcs = [(S_OSC, UN, comp["r_in"], comp["c1"]), (X_IDX[0], N2, comp["r2"], comp["c2"]),
                (X_IDX[1], N3, comp["r3"], comp["c3"])]
        for i, (src, nz, r, c) in enumerate(srcs):
            a = ts / (r * c)
            row = np.zeros(N)
            row[src] += a
            row[nz] += a
            row[G_IDX[i]] -= a
            if window and i < n_dac:
                ad = ts / (comp[f"r_dac{i + 1}"] * c)
                row[Q_IDX[i]] += ad
                row[G_IDX[i]] -= ad
            if topology == "ciff" and i == 2:
                f1, f2 = comp["c_ff1"] / c, comp["c_ff2"] / c
                row = (row - xdot[2] + f1 * xdot[0] + f2 * xdot[1]) / (1.0 + f1 + f2)
            else:
                row = row - xdot[i]
            G[G_IDX[i]] = row
        if window:
            for j in range(n_dac):
                tau = comp[f"r_dac{j + 1}"] * comp[f"c_dac{j + 1}"] / ts
                G[Q_IDX[j], Q_IDX[j]] = -1.0 / tau
                G[Q_IDX[j], G_IDX[j]] = 1.0 / tau
        return G

    Cz = np.zeros(N)
    Cz[X_IDX[2]] = 1.0
    bounds_v = np.asarray(bounds_v, float)
    if bounds_v.shape != (3,) or not np.all(bounds_v > 0):
        raise SimError("the circuit loop needs three positive bounds")
    system = System(build(False), build(True), Cz, delay, width, np.array(Q_IDX), np.full(n_dac, -float(v_dac)),
                    np.array([UN, N2, N3, E1, E2, E3]), np.array(X_IDX), bounds_v, osc_idx=(C_OSC, S_OSC), edges=3,
                    labels=["g1", "w1", "x1", "g2", "w2", "x2", "g3", "w3", "x3", "c", "s"]
                    + [f"q{j + 1}" for j in range(n_dac)] + list(NOISE_NAMES))
    return Circuit(system, NOISE_NAMES, tuple(f"dac{j + 1}" for j in range(n_dac)), dict(comp), float(v_dac),
                   float(fs))


def at_corner(comp: dict, r_rel: float, c_rel: float) -> dict:
    """The components with every resistor times (1 + r_rel) and every capacitor times (1 + c_rel)."""
    out = {}
    for k, v in comp.items():
        if k.startswith("r"):
            out[k] = v * (1.0 + r_rel)
        elif k.startswith("c"):
            out[k] = v * (1.0 + c_rel)
        else:
            raise SimError(f"component {k!r} is neither a resistor (r...) nor a capacitor (c...)")
    return out

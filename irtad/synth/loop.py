"""The CT loop: DAC pulses, the two topologies' coefficients, their state space, RC spread and state scaling.

Normalisation (every quantity of the loop): time in clock periods Ts (t = 0 is the comparator's sampling
instant); the comparator's decision v is +1 or -1 and the DAC injects v times its pulse p(t) into each branch;
the input u is in units of the DAC level before scaling (u = 1 is a differential input equal to the DAC's
differential level), and in units of full scale (0 dBFS peak) after scaling; states are the integrator outputs,
in DAC units before scaling and in units of each kit's stated swing after scaling.

x' = A x + Bu u(t) + Bd p(t) v,   y = C x   (the comparator takes v = +1 when y >= 0, else -1)

Pulses (each of unit charge less what the window cuts off):
- SCR: p(t) = exp(-(t - delay)/tau)/tau for delay <= t < delay + width, else 0 (the charge not delivered by the
  window's end, exp(-width/tau), is lost);
- NRZ: p(t) = 1 for 0 <= t < 1.

Topologies, in the states the circuit holds as voltages (integrator outputs x1, x2, x3):
- CIFB: x1' = b u - k1 p v; x2' = c1 x1 - k2 p v; x3' = c2 x2 - k3 p v; y = x3.
- CIFF (one DAC, into the first integrator; the weighted sum formed at the third integrator's virtual ground by
  feed-forward capacitors, as in Chen 2011, section 4.3.1, so that no summing amplifier is needed and the
  third integrator's output is the comparator's input): x1' = b u - k p v; x2' = c1 x1;
  x3 = y with y' = f1 x1' + f2 x2' + c2 x2, where f1 = C_FF1/C3 and f2 = C_FF2/C3 are capacitor ratios.

RC spread (the physical model): a relative change eps of every RC product scales each resistor-into-capacitor
path (b, c1, c2) by 1/(1+eps); charge paths are capacitor ratios and do not move (the SCR charge k = C_DAC V_D /
(C_i V_D), the CIFF feed-forward ratios f1, f2); the SCR time constant R_DAC C_DAC becomes tau (1+eps) inside the
fixed window.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np

from .params import TOPOLOGIES, SynthError

PULSE_KINDS = ("scr", "nrz")


@dataclass(frozen=True)
class Pulse:
    kind: str
    delay: float       # of Ts
    width: float       # of Ts
    tau: float | None  # of Ts (SCR only)

    def __post_init__(self):
        if self.kind not in PULSE_KINDS:
            raise SynthError(f"unknown DAC pulse '{self.kind}'; pulses: {', '.join(PULSE_KINDS)}")
        if self.kind == "scr" and not (self.tau and self.tau > 0):
            raise SynthError("an SCR pulse needs a positive tau")
        if self.delay < 0 or self.width <= 0 or self.delay + self.width > 1 + 1e-15:
            raise SynthError(f"pulse window delay {self.delay} width {self.width} is not inside one period")

    @property
    def decay(self) -> float:
        """The pulse's decay rate (1/tau for SCR, 0 for NRZ), per Ts."""
        return 1.0 / self.tau if self.kind == "scr" else 0.0

    @property
    def start(self) -> float:
        """p at the window's opening."""
        return 1.0 / self.tau if self.kind == "scr" else 1.0

    @property
    def charge(self) -> float:
        """Integral of p over the period."""
        if self.kind == "scr":
            return -math.expm1(-self.width / self.tau)
        return self.width


def scr_pulse(mod) -> Pulse:
    return Pulse("scr", mod.delay, mod.width, mod.tau)


def nrz_pulse() -> Pulse:
    return Pulse("nrz", 0.0, 1.0, None)


def spread_pulse(pulse: Pulse, eps: float) -> Pulse:
    """The pulse after a relative RC change eps: the SCR's tau scales, the window does not; NRZ is unchanged."""
    if pulse.kind == "scr":
        return replace(pulse, tau=pulse.tau * (1.0 + eps))
    return pulse


# Coefficient names of each topology: resistive paths scale with 1/RC, charge paths do not.
COEFFS = {
    "cifb": ("b", "c1", "c2", "k1", "k2", "k3"),
    "ciff": ("b", "c1", "c2", "k", "f1", "f2"),
}
RESISTIVE = ("b", "c1", "c2")


@dataclass(frozen=True)
class Loop:
    topology: str
    coeffs: dict = field(compare=False)
    pulse: Pulse

    def __post_init__(self):
        if self.topology not in TOPOLOGIES:
            raise SynthError(f"unknown topology '{self.topology}'; topologies: {', '.join(TOPOLOGIES)}")
        names = COEFFS[self.topology]
        if set(self.coeffs) != set(names):
            raise SynthError(f"{self.topology} needs coefficients {names}, found {sorted(self.coeffs)}")
        for k, v in self.coeffs.items():
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise SynthError(f"coefficient {k} = {v!r} is not a finite number")

    def state_space(self) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
        """(A, Bu, Bd, C) in the integrator-output states."""
        c = self.coeffs
        A = np.zeros((3, 3))
        Bu = np.zeros(3)
        Bd = np.zeros(3)
        C = np.array([0.0, 0.0, 1.0])
        A[1, 0] = c["c1"]
        Bu[0] = c["b"]
        if self.topology == "cifb":
            A[2, 1] = c["c2"]
            Bd[:] = [-c["k1"], -c["k2"], -c["k3"]]
        else:
            # y' = f1 x1' + f2 x2' + c2 x2 with x1' = b u - k p v and x2' = c1 x1
            A[2, 0] = c["f2"] * c["c1"]
            A[2, 1] = c["c2"]
            Bu[2] = c["f1"] * c["b"]
            Bd[0] = -c["k"]
            Bd[2] = -c["f1"] * c["k"]
        return A, Bu, Bd, C

    def spread(self, eps: float) -> "Loop":
        """The loop after a relative change eps of every RC product (module docstring)."""
        if not eps > -1:
            raise SynthError(f"an RC spread of {eps} leaves no RC product")
        c = dict(self.coeffs)
        for k in RESISTIVE:
            c[k] = c[k] / (1.0 + eps)
        return Loop(self.topology, c, spread_pulse(self.pulse, eps))

    def centred(self, factor: float) -> "Loop":
        """The loop with every resistive RC product raised by `factor` (the SCR's tau is not)."""
        c = dict(self.coeffs)
        for k in RESISTIVE:
            c[k] = c[k] / factor
        return Loop(self.topology, c, self.pulse)

    def scaled(self, s: np.ndarray, input_gain: float = 1.0) -> "Loop":
        """The same loop with state i multiplied by s[i] > 0 and the input u multiplied by 1/input_gain (so that the
        new input u' = u / input_gain). The bitstream for the same physical input is unchanged."""
        s = np.asarray(s, float)
        if s.shape != (3,) or not np.all(s > 0):
            raise SynthError(f"state scale factors must be three positive numbers, found {s!r}")
        c = dict(self.coeffs)
        if self.topology == "cifb":
            c["b"] *= s[0] * input_gain
            c["c1"] *= s[1] / s[0]
            c["c2"] *= s[2] / s[1]
            c["k1"] *= s[0]
            c["k2"] *= s[1]
            c["k3"] *= s[2]
        else:
            c["b"] *= s[0] * input_gain
            c["c1"] *= s[1] / s[0]
            c["c2"] *= s[2] / s[1]
            c["k"] *= s[0]
            c["f1"] *= s[2] / s[0]
            c["f2"] *= s[2] / s[1]
        return Loop(self.topology, c, self.pulse)

"""A direct simulation of the specification's DT prototype loop, sharing no code with any CT model.

The prototype (Irtad requirements, "What users type", synth): H(z) = a1/(z-1) + a2/(z-1)^2 + a3/(z-1)^3 with
(a1, a2, a3) = (-0.5, -0.25, -0.05), read from the specification's [modulator] prototype_h; NTF = 1/(1 - H).

Realisation: three delaying accumulators, the input entering the first one only,
    x1[n+1] = x1[n] - a3 (u[n] - v[n])
    x2[n+1] = x2[n] + x1[n] + a2 v[n]
    x3[n+1] = x3[n] + x2[n] + a1 v[n]
    y[n] = x3[n],  v[n] = +1 if y[n] >= 0 else -1
so that y = H v - a3/(z-1)^3 u: the loop filter from v is exactly H(z), and the signal transfer function
-a3/(z-1)^3 / (1 - H) is 1 at DC. Input levels are relative to the DAC level (v = +-1).

Each function below runs the same updates in the same order, so that they round alike:
- `simulate_plain_python`: the loop on plain Python lists, one record (the benchmark's baseline);
- `simulate`: numpy arrays in and out, one record or one record per row, each through the plain loop;
- `simulate_linear` and `open_loop`: the same accumulators with the quantiser replaced by v = y + e, or with v
  given; they take any number type (Fractions give exact arithmetic).
`ntf_impulse` (polynomial long division of the rational NTF) and `h_impulse` (closed form) are the references.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ..spec import SpecError, load_spec
from .spectrum import coherent_bin, inband_sndr


def prototype_coefficients(spec: dict | None = None) -> tuple[float, float, float]:
    """(a1, a2, a3) from [modulator] prototype_h: three finite numbers, as many as [modulator] order, a3 != 0."""
    spec = spec if spec is not None else load_spec()
    m = spec.get("modulator")
    if not isinstance(m, dict):
        raise SpecError("the specification has no [modulator] table")
    v = m.get("prototype_h")
    if (not isinstance(v, list) or len(v) != 3
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in v)):
        raise SpecError(f"[modulator]: 'prototype_h' must be three finite numbers, found {v!r}")
    if m.get("order") != len(v):
        raise SpecError(f"[modulator]: 'prototype_h' has {len(v)} coefficients, the order is {m.get('order')!r}")
    if v[2] == 0:
        raise SpecError("[modulator]: 'prototype_h' has a3 = 0: the input path -a3/(z-1)^3 would be zero")
    return float(v[0]), float(v[1]), float(v[2])


def _coeffs(coeffs):
    return prototype_coefficients() if coeffs is None else tuple(coeffs)


# ---- the loop ----

def simulate_plain_python(u: list[float], coeffs=None) -> list[int]:
    """Bits (+1/-1) of the loop for input u (re the DAC level), all states zero at the start; plain Python."""
    a1, a2, a3 = _coeffs(coeffs)
    x1 = x2 = x3 = 0.0
    out = []
    for un in u:
        v = 1 if x3 >= 0 else -1
        out.append(v)
        x1, x2, x3 = x1 - a3 * (un - v), x2 + x1 + a2 * v, x3 + x2 + a1 * v
    return out


def simulate(u: np.ndarray, coeffs=None) -> np.ndarray:
    """Bits (int8, +1/-1) of the loop for u: one record (1-D) or one record per row (2-D), each from zero states.

    Each record runs through `simulate_plain_python` on Python floats. A numpy loop is slower here: in a scratch
    run on one core, stepping one record in numpy took about 7 us a sample, the plain loop about 0.2 us.
    """
    u = np.asarray(u, dtype=np.float64)
    if u.ndim not in (1, 2) or u.shape[-1] == 0 or not np.all(np.isfinite(u)):
        raise ValueError(f"input must be a non-empty finite 1-D or 2-D array, found shape {u.shape}")
    coeffs = _coeffs(coeffs)
    rows = u.reshape(1, -1) if u.ndim == 1 else u
    out = np.empty(rows.shape, dtype=np.int8)
    for i, row in enumerate(rows):
        out[i] = simulate_plain_python(row.tolist(), coeffs)
    return out.reshape(u.shape)


def simulate_linear(u, e, coeffs=None) -> tuple[list, list]:
    """The loop with the quantiser replaced by an additive error: v[n] = y[n] + e[n]. Returns (v, y)."""
    a1, a2, a3 = _coeffs(coeffs)
    if len(u) != len(e):
        raise ValueError(f"u and e differ in length: {len(u)}, {len(e)}")
    x1 = x2 = x3 = 0 * a1
    vs, ys = [], []
    for un, en in zip(u, e):
        v = x3 + en
        vs.append(v)
        ys.append(x3)
        x1, x2, x3 = x1 - a3 * (un - v), x2 + x1 + a2 * v, x3 + x2 + a1 * v
    return vs, ys


def open_loop(u, v, coeffs=None) -> list:
    """The loop filter's output y for given input u and DAC sequence v (the loop opened at the quantiser)."""
    a1, a2, a3 = _coeffs(coeffs)
    if len(u) != len(v):
        raise ValueError(f"u and v differ in length: {len(u)}, {len(v)}")
    x1 = x2 = x3 = 0 * a1
    ys = []
    for un, vn in zip(u, v):
        ys.append(x3)
        x1, x2, x3 = x1 - a3 * (un - vn), x2 + x1 + a2 * vn, x3 + x2 + a1 * vn
    return ys


# ---- references ----

def h_impulse(n: int, coeffs=None) -> np.ndarray:
    """h[0..n-1] of H(z), closed form: h[0] = 0, h[k] = a1 + a2 (k-1) + a3 (k-1)(k-2)/2 for k >= 1."""
    a1, a2, a3 = _coeffs(coeffs)
    k = np.arange(n, dtype=np.float64)
    h = a1 + a2 * (k - 1) + a3 * (k - 1) * (k - 2) / 2
    h[:1] = 0.0
    return h


def _binomial_power(k: int) -> list[float]:
    """Coefficients of (z-1)^k, highest power first."""
    return [float(math.comb(k, j) * (-1) ** j) for j in range(k + 1)]


def ntf_polynomials(coeffs=None) -> tuple[list[float], list[float]]:
    """(numerator, denominator) of the NTF in z, highest power first: (z-1)^3 over
    (z-1)^3 - a1 (z-1)^2 - a2 (z-1) - a3."""
    a1, a2, a3 = _coeffs(coeffs)
    num = _binomial_power(3)
    den = list(num)
    for c, k in ((-a1, 2), (-a2, 1), (-a3, 0)):
        p = _binomial_power(k)
        for j, pj in enumerate(p):
            den[3 - k + j] += c * pj
    return num, den


def ntf_impulse(n: int, coeffs=None) -> np.ndarray:
    """ntf[0..n-1]: the NTF's impulse response, by polynomial long division of numerator by denominator in
    powers of 1/z."""
    num, den = ntf_polynomials(coeffs)
    rem = list(num) + [0.0] * n
    out = []
    for i in range(n):
        q = rem[i] / den[0]
        out.append(q)
        for j, dj in enumerate(den):
            rem[i + j] -= q * dj
    return np.asarray(out)


# ---- peak SQNR over input levels ----

@dataclass(frozen=True)
class SweepSettings:
    fs: float          # Hz
    bw: float          # Hz
    tone_hz: float     # requested; the tone sits on coherent_bin(tone_hz, fs, n)
    n: int             # record length (power of 2)
    settle: int        # samples run before the record and dropped


def modulator_settings(spec: dict | None = None, *, tone_hz: float = 5e3, n: int = 65536,
                       settle: int = 8192) -> SweepSettings:
    """fs and bw from the specification's [modulator] (irtad.synth.params.modulator, which checks them); tone,
    record and settle length as given."""
    from .params import modulator

    m = modulator(spec if spec is not None else load_spec())
    return SweepSettings(m.fs, m.bw, tone_hz, n, settle)


def band_bin(s: SweepSettings) -> int:
    """The last bin whose frequency is at most bw: floor(bw n / fs)."""
    return int(math.floor(s.bw * s.n / s.fs))


def tone(level_db: float, s: SweepSettings) -> np.ndarray:
    """A sine of amplitude 10^(level_db/20) re the DAC level on the coherent bin, settle + n samples, phase 0 at
    the first sample run."""
    k = coherent_bin(s.tone_hz, s.fs, s.n)
    t = np.arange(s.settle + s.n, dtype=np.float64)
    return 10.0 ** (level_db / 20.0) * np.sin(2.0 * np.pi * k * t / s.n)


def sqnr_sweep(levels_db, s: SweepSettings, coeffs=None) -> list[tuple[float, float]]:
    """(level in dB re the DAC level, in-band SQNR in dB) for each level: settle + n samples from zero states, the
    last n bits analysed by `inband_sndr` (tone on coherent_bin, band edge `band_bin`)."""
    levels = [float(x) for x in levels_db]
    u = np.stack([tone(lv, s) for lv in levels])
    bits = simulate(u, coeffs)
    k = coherent_bin(s.tone_hz, s.fs, s.n)
    bb = band_bin(s)
    return [(lv, inband_sndr(bits[i, s.settle:], k, bb).sndr_db) for i, lv in enumerate(levels)]


def peak(sweep: list[tuple[float, float]]) -> tuple[float, float]:
    """(level, SQNR) of the greatest SQNR in a sweep; a tie goes to the lower level."""
    if not sweep:
        raise ValueError("empty sweep")
    best = sweep[0]
    for lv, q in sweep[1:]:
        if q > best[1] or (q == best[1] and lv < best[0]):
            best = (lv, q)
    return best

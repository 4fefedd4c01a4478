"""Noise inputs of the circuit-level loop: each a sequence of one sample per period, held over the period.

A sample held over a period Ts (a zero-order hold) with variance s2 has the one-sided density 2 s2 Ts sinc^2(f Ts),
which is 2 s2 / fs within 0.04 % up to 25 kHz at 6.4 MHz; a one-sided density S therefore takes s2 = S fs / 2.
- white: independent Gaussian samples of that variance;
- shaped (an amplifier's density against frequency, 1/f and white): unit Gaussian samples, their discrete Fourier
  transform scaled at each bin f_k = k fs / n by sqrt(S(f_k) fs / 2) (bin 0 by bin 1's), and transformed back; the
  sequence's density at f_k is then S(f_k). Noise above fs/2 is not in the model (the sequences hold one sample per
  period): the amplifier's noise between fs/2 and its bandwidth, which the DAC capacitor samples at the end of each
  window and folds into the band, is left out.
Every sequence comes from numpy's default_rng(seed) with a seed per source, so that runs repeat exactly.
"""

from __future__ import annotations

import math

import numpy as np

from . import SimError


def white(density: float, fs: float, n: int, rng: np.random.Generator) -> np.ndarray:
    if not (math.isfinite(density) and density >= 0):
        raise SimError(f"a noise density must be finite and >= 0, found {density!r}")
    return rng.normal(0.0, math.sqrt(density * fs / 2.0), n)


def shaped(density_of, fs: float, n: int, rng: np.random.Generator) -> np.ndarray:
    """A sequence with one-sided density density_of(f) (units^2/Hz, f an array in Hz) at the bins of an n-point
    transform."""
    x = rng.normal(0.0, 1.0, n)
    X = np.fft.rfft(x)
    f = np.arange(X.size) * fs / n
    s = np.empty(X.size)
    s[1:] = density_of(f[1:])
    s[0] = s[1]
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise SimError("a noise density must be finite and >= 0 at every frequency")
    return np.fft.irfft(X * np.sqrt(s * fs / 2.0), n)

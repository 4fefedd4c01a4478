"""In-band SNDR (or SQNR) of a record: one periodic Hann-windowed FFT of a coherent tone.

The record is usually a 1-bit modulator output (values -1 and +1), but any finite real record is read the same way.
Its length N is a power of 2, and the test tone sits on an odd bin (`coherent_bin`), so that the tone completes a
whole number of periods in the record and shares no factor with N.

Bins and powers (one-sided spectrum X = rfft(w * x), w the periodic Hann window np.hanning(N + 1)[:-1]):
- a bin's power is 2 |X[k]|^2 / (N * sum(w^2)) for 0 < k < N/2 (|X[k]|^2 / (N * sum(w^2)) at k = 0 and N/2), so
  that a coherent sine of amplitude A reads A^2/2 over its main lobe and white noise of variance s^2 reads, in
  expectation, 2 s^2 / N in every bin: powers are mean squares in the record's own units;
- signal: bins signal_bin - 2 .. signal_bin + 2 (the periodic Hann window's main lobe; a coherent tone itself
  lands in signal_bin - 1 .. signal_bin + 1);
- noise and distortion: bins 3 .. band_bin inclusive, the signal bins left out. Bins 0, 1 and 2 are left out as
  DC bins (DC and its Hann neighbour, and one bin of margin). Harmonics and any other tone in band count as
  distortion; a coherent tone at band_bin + 2 or above adds nothing (one at band_bin + 1 adds 1/6 of its power
  through its lower Hann neighbour, one at band_bin 5/6).
- a noise power at or below 1e-20 of the record's mean square (an SNDR of 200 dB or more) is rounding, not noise:
  a coherent sine computed in double precision reads about 1e-29 there. Such a record has no SNDR; nor has one
  whose signal bins hold that little (no tone at the signal bin).

A record or bin choice the estimator cannot judge raises SpectrumError; nothing is returned for it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

DC_BINS = 3             # bins 0, 1, 2 are left out of the noise
SIGNAL_HALF_WIDTH = 2   # signal bins: signal_bin - 2 .. signal_bin + 2
ROUNDING_FLOOR = 1e-20  # noise power at or below this share of the record's mean square is rounding


class SpectrumError(ValueError):
    """A record, bin or window the in-band estimator cannot judge."""


@dataclass(frozen=True)
class SNDR:
    sndr_db: float              # 10 log10(signal_power / noise_power)
    signal_power: float         # mean square, the record's units squared
    noise_power: float          # mean square of noise and distortion in bins 3 .. band_bin, signal bins left out
    signal_bins: range          # signal_bin - 2 .. signal_bin + 2
    noise_bins: tuple[range, range]   # 3 .. signal_bin - 3 and signal_bin + 3 .. band_bin (the second may be empty)
    n: int                      # record length

    @property
    def noise_bin_count(self) -> int:
        return sum(len(r) for r in self.noise_bins)


def _is_power_of_2(n: int) -> bool:
    return n >= 1 and n & (n - 1) == 0


def _int(value, name: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise SpectrumError(f"{name} must be an integer, found {value!r}")
    return int(value)


def coherent_bin(freq_hz: float, fs: float, n: int) -> int:
    """The odd bin nearest freq_hz * n / fs (odd = coprime with n, n a power of 2); a tie goes to the lower one.

    The bin is below n/2; a frequency whose nearest odd bin is not raises SpectrumError.
    """
    n = _int(n, "record length")
    if n < 8 or not _is_power_of_2(n):
        raise SpectrumError(f"record length must be a power of 2 of at least 8, found {n}")
    for name, v in (("frequency", freq_hz), ("sampling rate", fs)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise SpectrumError(f"{name} must be a positive finite number, found {v!r}")
    k = freq_hz * n / fs
    m = math.ceil((k - 1) / 2 - 0.5)     # round half down: a tie between two odd bins goes to the lower
    b = max(2 * m + 1, 1)
    if b >= n // 2:
        raise SpectrumError(f"{freq_hz} Hz at fs {fs} Hz with {n} points: the nearest odd bin {b} is not below n/2")
    return b


def inband_sndr(bits, signal_bin: int, band_bin: int, *, window: str = "hann") -> SNDR:
    """In-band SNDR of a record with a coherent tone at signal_bin, band edge band_bin (see the module text)."""
    if window != "hann":
        raise SpectrumError(f"window must be 'hann' (periodic Hann), found {window!r}")
    x = np.asarray(bits)
    if x.ndim != 1:
        raise SpectrumError(f"the record must be 1-D, found shape {x.shape}")
    if x.dtype == bool or not (np.issubdtype(x.dtype, np.integer) or np.issubdtype(x.dtype, np.floating)):
        raise SpectrumError(f"the record must hold real numbers, found dtype {x.dtype}")
    x = x.astype(np.float64)
    n = x.size
    if n < 16 or not _is_power_of_2(n):
        raise SpectrumError(f"the record's length must be a power of 2 of at least 16, found {n}")
    if not np.all(np.isfinite(x)):
        raise SpectrumError(f"the record holds {int(np.count_nonzero(~np.isfinite(x)))} non-finite values")
    signal_bin = _int(signal_bin, "signal bin")
    band_bin = _int(band_bin, "band bin")
    if band_bin >= n // 2:
        raise SpectrumError(f"band bin {band_bin} is at or above n/2 = {n // 2}")
    lo, hi = signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH
    if lo < DC_BINS:
        raise SpectrumError(f"signal bin {signal_bin}: its bins {lo}..{hi} reach the DC bins 0..{DC_BINS - 1}")
    if signal_bin > band_bin:
        raise SpectrumError(f"signal bin {signal_bin} is above the band bin {band_bin}")
    if hi > n // 2:
        raise SpectrumError(f"signal bin {signal_bin}: its bins {lo}..{hi} run past n/2 = {n // 2}")

    w = np.hanning(n + 1)[:-1]
    spec = np.abs(np.fft.rfft(w * x)) ** 2 / (n * float(np.sum(w * w)))
    spec[1:n // 2] *= 2.0                 # one-sided: bins 0 and n/2 have no mirror
    signal_bins = range(lo, hi + 1)
    noise_bins = (range(DC_BINS, lo), range(hi + 1, band_bin + 1))
    # both ranges are empty only for signal_bin = 5 with band_bin <= 7
    if not any(noise_bins):
        raise SpectrumError(f"no noise bins between {DC_BINS} and {band_bin} outside the signal bins {lo}..{hi}")
    ps = float(np.sum(spec[lo:hi + 1]))
    pn = float(sum(np.sum(spec[r.start:r.stop]) for r in noise_bins))
    mean_square = float(np.mean(x * x))
    if not pn > ROUNDING_FLOOR * mean_square:
        raise SpectrumError(f"noise power in bins {DC_BINS}..{band_bin} is {pn:.3g}, zero or at rounding "
                            f"(at most {ROUNDING_FLOOR:g} of the record's mean square {mean_square:.3g}): no SNDR")
    if not ps > ROUNDING_FLOOR * mean_square:
        raise SpectrumError(f"signal power in bins {lo}..{hi} is {ps:.3g}, zero or at rounding (at most "
                            f"{ROUNDING_FLOOR:g} of the record's mean square {mean_square:.3g}): no tone at bin "
                            f"{signal_bin}")
    return SNDR(10.0 * math.log10(ps / pn), ps, pn, signal_bins, noise_bins, n)

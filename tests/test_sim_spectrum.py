"""irtad.synth.spectrum.inband_sndr, the estimator `irtad sim` reads its SQNR and SNDR with: the checks on synthetic
records that tests/test_synth_spectrum.py does not already hold.

Already held there (not repeated): a coherent sine plus seeded white noise reads the analytic SNR within 0.3 dB,
the bin count computed exactly (test_white_noise_gives_the_analytic_snr); twice the noise variance moves it by
3.01 dB (test_doubling_the_noise_power_moves_the_snr_by_3_db); an in-band third harmonic counts as distortion
and one two bins above the band does not (test_in_band_harmonic_counts_as_distortion,
test_a_tone_near_the_band_edge_counts_by_its_bins_in_band); the signal bins' range and a tone on the band edge
(test_powers_are_mean_squares_exactly, test_tone_at_the_band_edge_bin).

Here: a tone moved off signal_bin is not counted as signal (beyond the main lobe it is noise, by its bins'
shares); noise only above the band leaves the in-band noise at rounding, which the estimator refuses, and noise
starting one bin above the band is read by exactly the share that leaks into band_bin.

The periodic Hann window puts a coherent tone's power in its bin and its two neighbours, 4/6 : 1/6 : 1/6 (module
text of irtad.synth.spectrum). Records are computed here; noise from numpy's default_rng(7).
"""

from __future__ import annotations

import math

import numpy as np
import pytest

from irtad.synth.spectrum import SpectrumError, inband_sndr

N = 65536
K = 51             # the signal bin
A = 0.5            # the tone's amplitude
BAND = 256         # band_bin (N / (2 * 128))


def sine(amplitude: float, k: int, phase: float = 0.0) -> np.ndarray:
    return amplitude * np.sin(2 * np.pi * k * np.arange(N) / N + phase)


def db(x: float) -> float:
    return 10 * math.log10(x)


# ---- the signal bins ----

@pytest.mark.parametrize("shift, in_signal", [
    (0, 1.0), (1, 1.0), (-1, 1.0),       # its three bins inside signal_bin - 2 .. signal_bin + 2
    (2, 5 / 6), (-2, 5 / 6),             # one neighbour outside
    (3, 1 / 6), (-3, 1 / 6),             # moved by 3: only one neighbour inside, the rest is noise
    (4, 0.0), (-4, 0.0), (10, 0.0),      # moved by 4 or more: none of it is signal
])
def test_a_tone_off_the_signal_bin_is_not_signal(shift, in_signal):
    """A tone of amplitude A at signal_bin + shift, beside a small in-band tone of amplitude B at bin 20: the signal
    is in_signal * A^2/2 and the noise B^2/2 + (1 - in_signal) * A^2/2, to 1e-9 relative (deterministic record).
    Moved by 3 bins, five sixths of it is noise; moved by 4, the signal bins hold rounding only and the estimator
    refuses the record."""
    b_amp = 1e-3
    rec = sine(A, K + shift, phase=0.2) + sine(b_amp, 20, phase=0.3)
    power = A * A / 2
    if in_signal > 0:
        r = inband_sndr(rec, K, BAND)
        assert r.noise_power == pytest.approx(b_amp ** 2 / 2 + (1 - in_signal) * power, rel=1e-9)
        assert r.signal_power == pytest.approx(in_signal * power, rel=1e-9)
    else:
        # the signal bins hold rounding only (about 1e-30 of the power): no tone there, no SNDR
        with pytest.raises(SpectrumError, match="no tone at bin"):
            inband_sndr(rec, K, BAND)


def test_moved_by_3_bins_the_snr_is_that_of_the_shares():
    """Moved by 3 bins alone (no other tone): SNDR = 10 log10((1/6) / (5/6)) = -6.99 dB, not the tone's
    power over anything."""
    r = inband_sndr(sine(A, K + 3, phase=0.2), K, BAND)
    assert r.sndr_db == pytest.approx(db(1 / 5), abs=1e-9)


# ---- the band edge ----

def noise_from(lo_bin: int, variance: float, seed: int = 7) -> tuple[np.ndarray, np.ndarray]:
    """White Gaussian noise confined to bins lo_bin .. N/2 - 1 (each a coherent tone of random complex amplitude,
    seeded), scaled to this variance; returns the record and its rfft coefficients."""
    rng = np.random.default_rng(seed)
    coef = np.zeros(N // 2 + 1, complex)
    m = N // 2 - lo_bin
    coef[lo_bin:N // 2] = rng.normal(size=m) + 1j * rng.normal(size=m)
    x = np.fft.irfft(coef, N)
    scale = math.sqrt(variance / float(np.mean(x * x)))
    return x * scale, coef * scale


@pytest.mark.parametrize("lo_bin", [BAND + 2, BAND + 3, BAND + 50])
def test_noise_only_above_the_band_is_rounding_and_refused(lo_bin):
    """Noise of variance 1e-4 in bins band_bin + 2 and up (its Hann leakage reaches band_bin + 1 at lowest) beside a
    pure in-band tone: the in-band noise is rounding, and the estimator refuses the record rather than read an
    SNDR of 200 dB or more from it."""
    x, _ = noise_from(lo_bin, 1e-4)
    with pytest.raises(SpectrumError, match="zero or at rounding"):
        inband_sndr(sine(A, K) + x, K, BAND)


def test_noise_from_one_bin_above_the_band_reads_its_leak_exactly():
    """Noise from bin band_bin + 1 up: only that bin's component reaches the band, through band_bin, with 1/6 of
    its power a^2/2 (a = 2 |c| / N, c its rfft coefficient); the SNDR is the tone's A^2/2 over that, to 1e-9."""
    x, coef = noise_from(BAND + 1, 1e-4)
    a = 2 * abs(coef[BAND + 1]) / N
    leak = (a * a / 2) / 6
    r = inband_sndr(sine(A, K) + x, K, BAND)
    assert r.noise_power == pytest.approx(leak, rel=1e-9)
    assert r.sndr_db == pytest.approx(db((A * A / 2) / leak), abs=1e-8)
    # the band one bin wider takes bin band_bin + 1 too (that component's main bin, with its upper neighbour's
    # leak): the bins' powers written out from the coefficients
    wider = inband_sndr(sine(A, K) + x, K, BAND + 1)
    assert wider.noise_power > r.noise_power
    assert wider.noise_power == pytest.approx(float(np.sum(_hann_bin_powers(coef, N)[3:BAND + 2])), rel=1e-9)


def _hann_bin_powers(coef: np.ndarray, n: int) -> np.ndarray:
    """One-sided bin powers of the periodic-Hann-windowed record from its rectangular rfft coefficients: the window
    is 0.5 - 0.25 e^{+j} - 0.25 e^{-j}, so X[k] = 0.5 Y[k] - 0.25 Y[k-1] - 0.25 Y[k+1]; power 2 |X|^2 / (n * 3n/8)
    (written out here, apart from the estimator's np.hanning and FFT)."""
    y = np.concatenate(([0], coef, [0]))
    x = 0.5 * y[1:-1] - 0.25 * y[:-2] - 0.25 * y[2:]
    return 2 * np.abs(x) ** 2 / (n * 3 * n / 8)

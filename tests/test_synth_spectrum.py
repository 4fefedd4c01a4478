"""irtad.synth.spectrum: the in-band SNDR of a record, on synthetic records with known powers.

Records here are computed in the tests: coherent sines of known amplitude (power A^2/2), white Gaussian noise of
known variance from a seeded generator (seed 7, and 8 for an independent draw), tones of known amplitude as
distortion. The stored reference (tests/cases/synth/spectrum_reference.toml) is a 1-bit record made by
`reference_record` below, written for this test; its SNDR is also computed here by a second method (a direct DFT
of the bins used, with the Hann window and its power sum written out analytically), which shares no code with the
estimator.

Run this module as a script to rewrite the stored reference: .venv/bin/python tests/test_synth_spectrum.py
"""

from __future__ import annotations

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from irtad.synth.spectrum import ROUNDING_FLOOR, SpectrumError, coherent_bin, inband_sndr

N = 65536
K = 51                   # coherent_bin(5e3, 6.4e6, 65536)
A = 0.5                  # tone amplitude
REFERENCE = Path(__file__).parent / "cases" / "synth" / "spectrum_reference.toml"


def sine(amplitude: float, k: int, n: int = N, phase: float = 0.0) -> np.ndarray:
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def db(x: float) -> float:
    return 10 * math.log10(x)


# ---- coherent_bin ----

@pytest.mark.parametrize("freq, fs, n, want", [
    (5e3, 6.4e6, 65536, 51),        # 51.2 -> 51
    (5.1e3, 6.4e6, 65536, 53),      # 52.224 -> 53 (52 is even: 51 is 1.224 away, 53 is 0.776)
    (4.9e3, 6.4e6, 65536, 51),      # 50.176 -> 51 (49 is 1.176 away)
    (2 * 6.4e6 / 65536, 6.4e6, 65536, 1),   # exactly bin 2: a tie between 1 and 3 goes to the lower
    (4 * 6.4e6 / 65536, 6.4e6, 65536, 3),   # exactly bin 4: 3 and 5 tie, the lower
    (4.01 * 6.4e6 / 65536, 6.4e6, 65536, 5),  # just past the tie: the upper
    (3.99 * 6.4e6 / 65536, 6.4e6, 65536, 3),  # just before the tie: the lower
    (1.0, 6.4e6, 65536, 1),         # below bin 1: bin 1
    (25e3, 6.4e6, 65536, 255),      # 256 -> 255 (tie, the lower)
])
def test_coherent_bin(freq, fs, n, want):
    b = coherent_bin(freq, fs, n)
    assert b == want
    assert math.gcd(b, n) == 1


def test_coherent_bin_is_odd_and_nearest_over_a_sweep():
    """Over a sweep of frequencies: odd, coprime with n, and no odd bin is nearer (a tie goes to the lower)."""
    fs, n = 6.4e6, 4096
    for f in np.linspace(100.0, 3.0e6, 997):
        b = coherent_bin(float(f), fs, n)
        k = f * n / fs
        assert b % 2 == 1 and math.gcd(b, n) == 1
        d = abs(b - k)
        for other in range(1, n // 2, 2):
            assert abs(other - k) > d or (abs(other - k) == d and other >= b)


@pytest.mark.parametrize("freq, fs, n", [
    (5e3, 6.4e6, 65535), (5e3, 6.4e6, 3 * 2 ** 14), (5e3, 6.4e6, 4), (0.0, 6.4e6, 65536), (-5e3, 6.4e6, 65536),
    (5e3, 0.0, 65536), (float("nan"), 6.4e6, 65536), (5e3, float("inf"), 65536), (5e3, 6.4e6, 65536.0),
    (5e3, 6.4e6, True),
])
def test_coherent_bin_bad_input_raises(freq, fs, n):
    with pytest.raises(SpectrumError):
        coherent_bin(freq, fs, n)


def test_coherent_bin_at_nyquist_just_inside_and_past():
    """At fs/2 the nearest odd bins are 32767 and 32769 (a tie): the lower, below n/2, passes. A quarter bin
    higher the nearest is 32769, not below n/2 = 32768: raises."""
    fs, n = 6.4e6, 65536
    assert coherent_bin(fs / 2, fs, n) == 32767
    with pytest.raises(SpectrumError, match="not below n/2"):
        coherent_bin(32768.25 * fs / n, fs, n)


# ---- the estimator against known powers ----

def test_powers_are_mean_squares_exactly():
    """A coherent sine of amplitude A reads A^2/2; a second coherent tone of amplitude B in band is the noise,
    B^2/2 (deterministic records: to 1e-9 relative). Catches a lost one-sided factor of 2 or a wrong window
    normalisation, which the SNDR alone would not show."""
    b_amp = 1e-3
    x = sine(A, K) + sine(b_amp, 20, phase=0.3)
    r = inband_sndr(x, K, 256)
    assert r.signal_power == pytest.approx(A * A / 2, rel=1e-9)
    assert r.noise_power == pytest.approx(b_amp * b_amp / 2, rel=1e-9)
    assert r.sndr_db == pytest.approx(db(A * A / (b_amp * b_amp)), rel=1e-9)
    assert r.signal_bins == range(K - 2, K + 3)
    assert r.noise_bins == (range(3, K - 2), range(K + 3, 257))
    assert r.noise_bin_count == 256 - 2 - 5 and r.n == N


# A wide band (a quarter of the Nyquist band) so that the estimate of white noise scatters little: the in-band
# noise is the sum over M = 16383 - 2 - 5 = 16376 noise bins, adjacent Hann bins correlate, and the relative
# scatter of the sum is about sqrt(1.94 / M) = 1.1 % (0.05 dB); 0.3 dB is six times that.
WIDE_BAND = N // 4 - 1
SIGMA2 = 1e-4


def white(seed: int, variance: float) -> np.ndarray:
    return np.random.default_rng(seed).normal(0.0, math.sqrt(variance), N)


def expected_inband_noise(variance: float, band_bin: int) -> float:
    """White noise of this variance over bins 3..band_bin without the 5 signal bins: 2 variance / N per bin,
    i.e. variance * band_bin/(N/2) less the excluded bins' share (bins 1, 2 and the 5 signal bins)."""
    return variance * (band_bin - 2 - 5) / (N / 2)


def test_white_noise_gives_the_analytic_snr():
    r = inband_sndr(sine(A, K) + white(7, SIGMA2), K, WIDE_BAND)
    want = db((A * A / 2) / expected_inband_noise(SIGMA2, WIDE_BAND))
    assert abs(r.sndr_db - want) < 0.3
    assert r.noise_power == pytest.approx(expected_inband_noise(SIGMA2, WIDE_BAND), rel=0.07)   # 0.3 dB


def test_doubling_the_noise_power_moves_the_snr_by_3_db():
    """Twice the variance, an independent draw (seed 8 against seed 7): 3.01 dB within 0.2 dB; the same draw
    scaled by sqrt(2): 3.01 dB within 0.01 dB (only the noise's cross-terms with the tone differ)."""
    one = inband_sndr(sine(A, K) + white(7, SIGMA2), K, WIDE_BAND).sndr_db
    two = inband_sndr(sine(A, K) + white(8, 2 * SIGMA2), K, WIDE_BAND).sndr_db
    scaled = inband_sndr(sine(A, K) + math.sqrt(2) * white(7, SIGMA2), K, WIDE_BAND).sndr_db
    assert abs((one - two) - db(2)) < 0.2
    assert abs((one - scaled) - db(2)) < 0.01


def test_in_band_harmonic_counts_as_distortion():
    """The third harmonic (bin 3K = 153, in band) of amplitude H = 0.025 adds H^2/2 = 3.1e-4 to the in-band white
    noise (5.0e-5): the SNDR drops to 10 log10(S / (N_white + H^2/2)), N_white the noise read without the
    harmonic. The two differ only by the noise's cross-terms with the harmonic in its three bins, about 0.5 % of
    the total over this wide band: within 0.1 dB. With the band edge two bins below the harmonic
    (band_bin = 3K - 2) it adds nothing."""
    h_amp = 0.025
    noise = white(7, SIGMA2)
    clean = inband_sndr(sine(A, K) + noise, K, WIDE_BAND)
    dirty = inband_sndr(sine(A, K) + noise + sine(h_amp, 3 * K, phase=1.1), K, WIDE_BAND)
    want = db(clean.signal_power / (clean.noise_power + h_amp * h_amp / 2))
    assert clean.sndr_db - dirty.sndr_db > 8.0           # 8.5 dB: the harmonic is six times the in-band noise
    assert abs(dirty.sndr_db - want) < 0.1
    above = inband_sndr(sine(A, K) + noise + sine(h_amp, 3 * K, phase=1.1), K, 3 * K - 2)
    below = inband_sndr(sine(A, K) + noise, K, 3 * K - 2)
    assert above.noise_power == pytest.approx(below.noise_power, rel=1e-9)   # harmonic two bins above the band


@pytest.mark.parametrize("h_bin, share", [
    (255, 1.0),          # its bins 254..256 all in band
    (256, 5 / 6),        # at the band edge: bins 255, 256 counted (|W0|^2 + |W1|^2 = 0.3125 of 0.375)
    (257, 1 / 6),        # just above: only its lower neighbour, bin 256
    (258, 0.0),          # two above: nothing in band
    (400, 0.0),
])
def test_a_tone_near_the_band_edge_counts_by_its_bins_in_band(h_bin, share):
    """A deterministic tone of amplitude H at h_bin beside an in-band tone of amplitude B at bin 20: the noise is
    B^2/2 + share * H^2/2 to 1e-9 relative (the periodic Hann window puts a coherent tone's power in its bin and
    its two neighbours, 1/4 : 1/16 : 1/16)."""
    b_amp, h_amp = 1e-3, 2e-3
    x = sine(A, K) + sine(b_amp, 20, phase=0.3) + sine(h_amp, h_bin, phase=0.7)
    r = inband_sndr(x, K, 256)
    assert r.noise_power == pytest.approx(b_amp ** 2 / 2 + share * h_amp ** 2 / 2, rel=1e-9)


def test_tone_at_the_band_edge_bin():
    """The signal on the band edge (signal_bin = band_bin = 255): its whole main lobe is signal (bins 253..257,
    two of them above the band), the noise bins end at 252; SNDR exact on a deterministic record."""
    b_amp = 1e-3
    x = sine(A, 255) + sine(b_amp, 20, phase=0.3)
    r = inband_sndr(x, 255, 255)
    assert r.signal_bins == range(253, 258)
    assert r.noise_bins == (range(3, 253), range(258, 256))
    assert r.signal_power == pytest.approx(A * A / 2, rel=1e-9)
    assert r.sndr_db == pytest.approx(db(A * A / b_amp ** 2), rel=1e-9)


def test_signal_and_noise_are_not_swapped():
    """A large tone and a small one: the SNDR is positive and names the large one's power as the signal; with
    the roles of the two bins swapped it turns negative by the same amount."""
    x = sine(A, K) + sine(1e-2, 101, phase=0.4)
    r = inband_sndr(x, K, 256)
    swapped = inband_sndr(x, 101, 256)
    assert r.sndr_db == pytest.approx(db(A * A / 1e-4), rel=1e-9)
    assert swapped.sndr_db == pytest.approx(-r.sndr_db, rel=1e-9)


# ---- bad input raises ----

GOOD = sine(A, K) + white(7, SIGMA2)


@pytest.mark.parametrize("record, signal_bin, band_bin, window, match", [
    (GOOD.reshape(2, -1), K, 256, "hann", "1-D"),
    (np.array([]), K, 256, "hann", "power of 2"),
    (np.where(np.arange(N) == 100, np.nan, GOOD), K, 256, "hann", "non-finite"),
    (np.where(np.arange(N) == 100, np.inf, GOOD), K, 256, "hann", "non-finite"),
    (GOOD[:N - 1], K, 256, "hann", "power of 2"),
    (GOOD[:3 * 2 ** 14], K, 256, "hann", "power of 2"),
    (GOOD.astype(str), K, 256, "hann", "real numbers"),
    (GOOD > 0, K, 256, "hann", "real numbers"),
    (GOOD, 4, 256, "hann", "DC bins"),           # just past: bins 2..6 reach bin 2; 5 passes (below)
    (GOOD, 0, 256, "hann", "DC bins"),
    (GOOD, 257, 256, "hann", "above the band bin"),   # just past; 256 passes (the band-edge test)
    (GOOD, K, N // 2, "hann", "at or above n/2"),     # just past; N/2 - 1 passes (below)
    (GOOD, N // 2 - 1, N // 2 - 1, "hann", "past n/2"),   # main lobe beyond Nyquist; N/2 - 2 passes (below)
    (GOOD, 51.0, 256, "hann", "integer"),
    (GOOD, K, True, "hann", "integer"),
    (GOOD, K, 256, "hanning", "window"),
    (GOOD, K, 256, "rect", "window"),
    (GOOD, 5, 7, "hann", "no noise bins"),       # bins 3..7 are all signal; band 8 passes (below)
    (sine(A, K), K, 256, "hann", "zero or at rounding"),      # a pure tone: noise is rounding only
    (np.zeros(N), K, 256, "hann", "zero or at rounding"),
])
def test_bad_record_or_bins_raise(record, signal_bin, band_bin, window, match):
    with pytest.raises(SpectrumError, match=match):
        inband_sndr(record, signal_bin, band_bin, window=window)


@pytest.mark.parametrize("signal_bin, band_bin", [(5, 256), (K, N // 2 - 1), (N // 2 - 2, N // 2 - 1), (5, 8)])
def test_bins_just_inside_pass(signal_bin, band_bin):
    r = inband_sndr(GOOD, signal_bin, band_bin)
    assert math.isfinite(r.sndr_db) and r.noise_bin_count >= 1


def test_rounding_floor_just_inside_and_past():
    """A tone at 1e-19 of the record's mean square in band (ten times the floor) is read to 0.01 dB; one at 1e-21
    (a tenth of the floor) raises."""
    ms = A * A / 2
    inside = math.sqrt(2 * 10 * ROUNDING_FLOOR * ms)
    r = inband_sndr(sine(A, K) + sine(inside, 20), K, 256)
    assert r.sndr_db == pytest.approx(db(ms / (inside * inside / 2)), abs=0.01)
    past = math.sqrt(2 * 0.1 * ROUNDING_FLOOR * ms)
    with pytest.raises(SpectrumError, match="rounding"):
        inband_sndr(sine(A, K) + sine(past, 20), K, 256)


# ---- the stored reference: a 1-bit record and its SNDR ----

REF_N, REF_BIN, REF_BAND, REF_SEED = 4096, 11, 64, 7


def reference_record() -> np.ndarray:
    """A 1-bit record written for this test: a first-order delta-sigma loop (one accumulator, quantiser +-1) fed
    with a sine of amplitude 0.5 on bin 11 of 4096 plus seeded Gaussian dither (seed 7, sigma 0.01)."""
    u = sine(0.5, REF_BIN, REF_N) + np.random.default_rng(REF_SEED).normal(0.0, 0.01, REF_N)
    acc, out = 0.0, np.empty(REF_N, dtype=np.int8)
    for i, un in enumerate(u.tolist()):
        v = 1 if acc >= 0 else -1
        out[i] = v
        acc += un - v
    return out


def direct_dft_sndr(bits: np.ndarray, signal_bin: int, band_bin: int) -> tuple[float, float, float]:
    """(SNDR dB, signal power, noise power) by a direct DFT of bins 0..band_bin+2, the periodic Hann window written
    as 0.5 - 0.5 cos(2 pi n / N) and its power sum as 3N/8 (no FFT, no np.hanning)."""
    n = bits.size
    t = np.arange(n)
    w = 0.5 - 0.5 * np.cos(2 * np.pi * t / n)
    k = np.arange(band_bin + 3)[:, None]
    x = (np.exp(-2j * np.pi * k * t / n) * (w * bits)).sum(axis=1)
    p = 2 * np.abs(x) ** 2 / (n * 3 * n / 8)
    sig = [b for b in range(signal_bin - 2, signal_bin + 3)]
    noise = [b for b in range(3, band_bin + 1) if b not in sig]
    ps, pn = float(p[sig].sum()), float(p[noise].sum())
    return 10 * math.log10(ps / pn), ps, pn


def reference_text() -> str:
    bits = reference_record()
    r = inband_sndr(bits, REF_BIN, REF_BAND)
    s = "".join("1" if b > 0 else "0" for b in bits)
    lines = [s[i:i + 64] for i in range(0, len(s), 64)]
    return "\n".join([
        "# A 1-bit record and its in-band SNDR, written for tests/test_synth_spectrum.py by its reference_record",
        "# (a first-order delta-sigma loop, sine of amplitude 0.5 on bin 11 of 4096, Gaussian dither sigma 0.01",
        "# from numpy's default_rng(seed 7)). Values generated, not measured. The SNDR, signal and noise powers are",
        "# irtad.synth.spectrum.inband_sndr's at the time of writing (periodic Hann, signal bins 9..13, noise bins",
        "# 3..64 without them); the test holds them to 1e-9 relative and checks them by a direct DFT.",
        "# Bits: 1 is +1, 0 is -1, 64 to a line, first sample first.",
        f"n = {REF_N}",
        f"signal_bin = {REF_BIN}",
        f"band_bin = {REF_BAND}",
        f"seed = {REF_SEED}",
        f"sndr_db = {r.sndr_db!r}",
        f"signal_power = {r.signal_power!r}",
        f"noise_power = {r.noise_power!r}",
        "bits = [",
        *[f'  "{ln}",' for ln in lines],
        "]",
        "",
    ])


def load_reference(path: Path = REFERENCE) -> dict:
    """The stored reference, every field checked; ValueError on a missing or garbled one."""
    ref = tomllib.loads(path.read_text())
    for key, kind in (("n", int), ("signal_bin", int), ("band_bin", int), ("seed", int), ("sndr_db", float),
                      ("signal_power", float), ("noise_power", float), ("bits", list)):
        if not isinstance(ref.get(key), kind) or isinstance(ref.get(key), bool):
            raise ValueError(f"reference: '{key}' missing or not {kind.__name__}")
        if kind is float and not math.isfinite(ref[key]):
            raise ValueError(f"reference: '{key}' is not finite")
    s = "".join(ref["bits"]) if all(isinstance(x, str) for x in ref["bits"]) else None
    if s is None or len(s) != ref["n"] or set(s) - {"0", "1"}:
        raise ValueError(f"reference: bits must be {ref['n']} characters 0 or 1")
    ref["record"] = np.array([1 if c == "1" else -1 for c in s], dtype=np.int8)
    return ref


def test_stored_reference_record_and_sndr():
    ref = load_reference()
    assert (ref["n"], ref["signal_bin"], ref["band_bin"], ref["seed"]) == (REF_N, REF_BIN, REF_BAND, REF_SEED)
    assert np.array_equal(ref["record"], reference_record())       # the seeded generator still makes it
    r = inband_sndr(ref["record"], ref["signal_bin"], ref["band_bin"])
    assert r.sndr_db == pytest.approx(ref["sndr_db"], rel=1e-9)
    assert r.signal_power == pytest.approx(ref["signal_power"], rel=1e-9)
    assert r.noise_power == pytest.approx(ref["noise_power"], rel=1e-9)


def test_stored_reference_against_a_direct_dft():
    """The stored figures against a second method (direct DFT, analytic window sum): 1e-9 relative."""
    ref = load_reference()
    sndr, ps, pn = direct_dft_sndr(ref["record"].astype(float), ref["signal_bin"], ref["band_bin"])
    assert sndr == pytest.approx(ref["sndr_db"], rel=1e-9)
    assert ps == pytest.approx(ref["signal_power"], rel=1e-9)
    assert pn == pytest.approx(ref["noise_power"], rel=1e-9)


@pytest.mark.parametrize("garble", ["drop_sndr", "nan_sndr", "short_bits", "bad_char", "drop_bits", "bool_n"])
def test_garbled_reference_is_refused(tmp_path, garble):
    text = REFERENCE.read_text()
    lines = text.splitlines()
    if garble == "drop_sndr":
        lines = [ln for ln in lines if not ln.startswith("sndr_db")]
    elif garble == "nan_sndr":
        lines = ["sndr_db = nan" if ln.startswith("sndr_db") else ln for ln in lines]
    elif garble == "short_bits":
        i = next(i for i, ln in enumerate(lines) if ln.startswith('  "'))
        del lines[i]
    elif garble == "bad_char":
        i = next(i for i, ln in enumerate(lines) if ln.startswith('  "'))
        lines[i] = lines[i].replace("1", "2", 1)
    elif garble == "drop_bits":
        i = lines.index("bits = [")
        lines = lines[:i]
    elif garble == "bool_n":
        lines = ["n = true" if ln.startswith("n = ") else ln for ln in lines]
    bad = tmp_path / "ref.toml"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="reference"):
        load_reference(bad)


if __name__ == "__main__":
    REFERENCE.parent.mkdir(parents=True, exist_ok=True)
    REFERENCE.write_text(reference_text())
    print(f"wrote {REFERENCE}")

"""irtad.synth.dtproto: the DT prototype loop against its closed forms, a second method for the NTF, and a stored
SQNR sweep.

References, each computed here apart from the code under test:
- h[k] of H(z) in exact rational arithmetic (Fractions of the specification's coefficients);
- the NTF's impulse response by the convolution recursion v = h * v + e with the closed-form h, by
  scipy.signal.dimpulse (a state-space run) and by numpy.polydiv, on polynomials built here with numpy.poly;
- the sampled bits against the loop filter: feeding the bits back into the open loop gives a y whose sign is the
  bit at every sample.
The stored sweep (tests/cases/synth/dtproto_sqnr.toml) is this module's own output at the time of writing, held
to 0.01 dB; run this file as a script to rewrite it: .venv/bin/python tests/test_synth_dtproto.py
"""

from __future__ import annotations

import copy
import math
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest
import scipy.signal

from irtad import REPO_DIR
from irtad.spec import SpecError, load_spec
from irtad.synth import dtproto
from irtad.synth.spectrum import coherent_bin

# Irtad requirements, "What users type", synth: H(z) = -0.5/(z-1) - 0.25/(z-1)^2 - 0.05/(z-1)^3.
REQUIRED_H = [-0.5, -0.25, -0.05]
SWEEP = REPO_DIR / "tests" / "cases" / "synth" / "dtproto_sqnr.toml"
LEVELS = list(range(-20, -2))          # dB re the DAC level, 1 dB steps


def coeffs() -> tuple[float, float, float]:
    return dtproto.prototype_coefficients()


def exact(c) -> tuple[Fraction, ...]:
    return tuple(Fraction(x) for x in c)     # the binary value of each float, exactly


def h_closed_exact(n: int, c) -> list[Fraction]:
    a1, a2, a3 = (x if isinstance(x, Fraction) else Fraction(x) for x in c)
    return [Fraction(0)] + [a1 + a2 * (k - 1) + a3 * Fraction((k - 1) * (k - 2), 2) for k in range(1, n)]


def impulse(n: int, at: int = 0, value=1.0) -> list:
    return [value if i == at else 0 * value for i in range(n)]


# ---- the specification's coefficients ----

def test_specification_holds_the_required_prototype():
    spec = load_spec()
    v = spec["modulator"]["prototype_h"]
    assert v == REQUIRED_H and all(type(x) is float for x in v)
    assert coeffs() == tuple(REQUIRED_H)


@pytest.mark.parametrize("value, match", [
    (None, "three finite numbers"), ([-0.5, -0.25], "three finite numbers"),
    ([-0.5, -0.25, -0.05, 0.0], "three finite numbers"), ([-0.5, float("nan"), -0.05], "three finite numbers"),
    ([-0.5, -0.25, float("inf")], "three finite numbers"), ([True, -0.25, -0.05], "three finite numbers"),
    (["-0.5", -0.25, -0.05], "three finite numbers"), ("-0.5 -0.25 -0.05", "three finite numbers"),
    ([-0.5, -0.25, 0.0], "a3 = 0"),
])
def test_garbled_prototype_raises(value, match):
    spec = copy.deepcopy(load_spec())
    if value is None:
        del spec["modulator"]["prototype_h"]
    else:
        spec["modulator"]["prototype_h"] = value
    with pytest.raises(SpecError, match=match):
        dtproto.prototype_coefficients(spec)


def test_prototype_length_must_match_the_order():
    spec = copy.deepcopy(load_spec())
    spec["modulator"]["order"] = 4
    with pytest.raises(SpecError, match="order"):
        dtproto.prototype_coefficients(spec)
    del spec["modulator"]
    with pytest.raises(SpecError, match=r"\[modulator\]"):
        dtproto.prototype_coefficients(spec)


# ---- the loop filter: H(z) from v, -a3/(z-1)^3 from u ----

def test_open_loop_response_to_v_is_h_exactly():
    """v a unit impulse, u zero, in exact rational arithmetic: y equals the closed form of h, term by term."""
    n = 300
    c = exact(coeffs())
    y = dtproto.open_loop(impulse(n, value=Fraction(0)), impulse(n, value=Fraction(1)), c)
    assert y == h_closed_exact(n, coeffs())


def test_open_loop_response_to_u_is_the_input_path_exactly():
    """u a unit impulse, v zero: y[k] = -a3 (k-1)(k-2)/2 (the input path -a3/(z-1)^3), exactly."""
    n = 300
    c = exact(coeffs())
    y = dtproto.open_loop(impulse(n, value=Fraction(1)), impulse(n, value=Fraction(0)), c)
    assert y == [Fraction(0)] + [-c[2] * Fraction((k - 1) * (k - 2), 2) for k in range(1, n)]


def test_h_impulse_closed_form_and_float_loop():
    """h_impulse (floats) against the exact closed form to 1e-15 relative; the float loop against it to 1e-12."""
    n = 300
    want = np.array([float(x) for x in h_closed_exact(n, coeffs())])
    got = dtproto.h_impulse(n)
    assert got[0] == 0.0
    np.testing.assert_allclose(got, want, rtol=1e-15, atol=0)
    y = np.array(dtproto.open_loop([0.0] * n, impulse(n), coeffs()))
    np.testing.assert_allclose(y, want, rtol=1e-12, atol=0)
    # the specification's own numbers, for the first terms: 0, -0.5, -0.75, -1.05, -1.4
    np.testing.assert_allclose(got[:5], [0.0, -0.5, -0.75, -1.05, -1.4], rtol=1e-15)


# ---- the NTF ----

def ntf_by_recursion(n: int) -> list[Fraction]:
    """v = h * v + e for e a unit impulse, with the closed-form h (h[0] = 0 makes it causal), in exact rational
    arithmetic on the requirements' decimal coefficients (a float recursion loses up to 6e-12 to cancellation:
    h grows as k^2)."""
    h = h_closed_exact(n, tuple(Fraction(str(x)) for x in coeffs()))
    v = []
    for i in range(n):
        acc = Fraction(1 if i == 0 else 0)
        for k in range(1, i + 1):
            acc += h[k] * v[i - k]
        v.append(acc)
    return v


def test_ntf_impulse_against_the_closed_loop_run_and_the_recursion():
    """ntf[0..511] by long division against (1) the accumulator loop with the quantiser replaced by v = y + e,
    e a unit impulse, and (2) the convolution recursion with the closed-form h: 1e-12."""
    n = 512
    ntf = dtproto.ntf_impulse(n)
    v, _ = dtproto.simulate_linear([0.0] * n, impulse(n), coeffs())
    np.testing.assert_allclose(v, ntf, rtol=0, atol=1e-12)
    np.testing.assert_allclose([float(x) for x in ntf_by_recursion(n)], ntf, rtol=0, atol=1e-12)
    assert ntf[0] == 1.0 and abs(ntf[1] + 0.5) < 1e-15       # ntf[1] = -0.5 = h[1]


def test_closed_loop_with_an_error_sequence_is_the_ntf_convolution():
    """A seeded error sequence e (seed 7): v = ntf * e, the first 2048 samples, to 1e-12."""
    n = 2048
    e = np.random.default_rng(7).uniform(-1, 1, n)
    v, y = dtproto.simulate_linear([0.0] * n, e.tolist(), coeffs())
    np.testing.assert_allclose(v, np.convolve(e, dtproto.ntf_impulse(n))[:n], rtol=0, atol=1e-12)
    np.testing.assert_allclose(np.array(v) - np.array(y), e, rtol=0, atol=1e-15)   # v = y + e, one rounding


def test_stf_is_one_at_dc():
    """The linear loop with a constant input 1 and no error: v settles to 1 (the NTF's poles, |z| <= 0.977, leave
    less than 1e-12 after 2000 samples)."""
    v, _ = dtproto.simulate_linear([1.0] * 2000, [0.0] * 2000, coeffs())
    assert abs(v[-1] - 1.0) < 1e-12


def reference_polynomials(c):
    """NTF numerator and denominator in z built here with numpy.poly: (z-1)^3 over
    (z-1)^3 - a1 (z-1)^2 - a2 (z-1) - a3."""
    a1, a2, a3 = c
    num = np.poly([1.0, 1.0, 1.0])
    den = num - a1 * np.r_[0.0, np.poly([1.0, 1.0])] - a2 * np.r_[0.0, 0.0, np.poly([1.0])] - a3 * np.r_[0, 0, 0, 1.0]
    return num, den


def test_ntf_polynomials_against_numpy_poly():
    num, den = dtproto.ntf_polynomials()
    rnum, rden = reference_polynomials(coeffs())
    np.testing.assert_allclose(num, rnum, rtol=0, atol=1e-15)
    np.testing.assert_allclose(den, rden, rtol=0, atol=1e-15)
    # the requirements' H expanded: z^3 - 2.5 z^2 + 2.25 z - 0.7 (written out in this test)
    np.testing.assert_allclose(den, [1.0, -2.5, 2.25, -0.7], rtol=0, atol=1e-15)
    assert max(abs(np.roots(den))) < 1.0          # a stable NTF


def test_ntf_impulse_against_dimpulse_and_polydiv():
    n = 512
    rnum, rden = reference_polynomials(coeffs())
    _, (y,) = scipy.signal.dimpulse((rnum, rden, 1.0), n=n)
    q, _ = np.polydiv(np.r_[rnum, np.zeros(n - 1)], rden)
    ntf = dtproto.ntf_impulse(n)
    np.testing.assert_allclose(ntf, y[:, 0], rtol=0, atol=1e-12)
    np.testing.assert_allclose(ntf, q[:n], rtol=0, atol=1e-12)


# ---- the 1-bit loop ----

def test_quantiser_sign_convention():
    """y = 0 gives +1 (the first sample, all states zero); a negative input drives the bits' mean negative."""
    assert dtproto.simulate_plain_python([0.0], coeffs()) == [1]
    bits = dtproto.simulate_plain_python([-0.3] * 4096, coeffs())
    assert abs(np.mean(bits[1024:]) + 0.3) < 0.01


@pytest.mark.parametrize("level", [-7.0, -5.0])
def test_bits_are_the_sign_of_the_loop_filter_output(level):
    """The bits, fed back as v with the same u into the open loop (tested above against h), give a y whose sign
    is the bit at every sample: at the peak level and at the first level past the loop's overload."""
    s = dtproto.modulator_settings()
    u = dtproto.tone(level, s)
    bits = dtproto.simulate(u)
    y = np.array(dtproto.open_loop(u.tolist(), bits.astype(float).tolist(), coeffs()))
    assert np.array_equal(np.where(y >= 0, 1, -1), bits)


def test_plain_python_and_numpy_paths_give_identical_bits():
    """65,536 samples of a tone at -6 dB plus seeded dither (seed 7): the same bits from both paths, one record
    and in a batch of two rows."""
    n = 65536
    k = coherent_bin(5e3, 6.4e6, n)
    u = 10 ** (-6 / 20) * np.sin(2 * np.pi * k * np.arange(n) / n) + np.random.default_rng(7).normal(0, 1e-3, n)
    plain = dtproto.simulate_plain_python(u.tolist(), coeffs())
    one = dtproto.simulate(u)
    assert one.dtype == np.int8 and one.shape == (n,)
    assert np.array_equal(one, np.array(plain, dtype=np.int8))
    batch = dtproto.simulate(np.stack([-u, u]))
    assert np.array_equal(batch[1], one)
    assert np.array_equal(batch[0], dtproto.simulate(-u))
    assert not np.array_equal(batch[0], batch[1])


@pytest.mark.parametrize("bad", [np.zeros((2, 2, 2)), np.array([0.0, np.nan]), np.zeros(0)])
def test_simulate_refuses_bad_input(bad):
    with pytest.raises(ValueError):
        dtproto.simulate(bad)


# ---- peak SQNR over levels: the stored sweep ----

def sweep_text() -> str:
    s = dtproto.modulator_settings()
    sw = dtproto.sqnr_sweep(LEVELS, s)
    lv, q = dtproto.peak(sw)
    return "\n".join([
        "# In-band SQNR of the DT prototype loop (irtad.synth.dtproto) against the input level: the module's",
        "# output at the time of writing, written by `.venv/bin/python tests/test_synth_dtproto.py`; that test",
        "# module holds each value to 0.01 dB. No randomness: a sine on the coherent bin, all states zero at the",
        "# start, the first `settle` bits dropped, the next `n` analysed by irtad.synth.spectrum.inband_sndr",
        "# (periodic Hann).",
        "# Levels in dB re the DAC level (v = +-1); SQNR in dB in bins 3..band_bin.",
        f"prototype_h = {list(dtproto.prototype_coefficients())!r}",
        f"fs = {s.fs!r}",
        f"bw = {s.bw!r}",
        f"tone_hz = {s.tone_hz!r}",
        f"tone_bin = {coherent_bin(s.tone_hz, s.fs, s.n)}",
        f"band_bin = {dtproto.band_bin(s)}",
        f"n = {s.n}",
        f"settle = {s.settle}",
        f"levels_db = {[x for x, _ in sw]!r}",
        f"sqnr_db = [{', '.join(repr(round(y, 6)) for _, y in sw)}]",
        f"peak_level_db = {lv!r}",
        f"peak_sqnr_db = {round(q, 6)!r}",
        "",
    ])


def load_sweep(path: Path = SWEEP) -> dict:
    ref = tomllib.loads(path.read_text())
    for key in ("prototype_h", "fs", "bw", "tone_hz", "tone_bin", "band_bin", "n", "settle", "levels_db",
                "sqnr_db", "peak_level_db", "peak_sqnr_db"):
        if key not in ref:
            raise ValueError(f"stored sweep: '{key}' missing")
    if len(ref["sqnr_db"]) != len(ref["levels_db"]) or not all(
            isinstance(x, float) and math.isfinite(x) for x in ref["sqnr_db"] + ref["levels_db"]):
        raise ValueError("stored sweep: levels_db and sqnr_db must be finite numbers of equal length")
    return ref


@pytest.fixture(scope="module")
def sweep():
    return dtproto.sqnr_sweep(LEVELS, dtproto.modulator_settings())


def test_stored_sweep_settings_are_todays(sweep):
    ref = load_sweep()
    s = dtproto.modulator_settings()
    assert ref["prototype_h"] == list(coeffs())
    assert (ref["fs"], ref["bw"], ref["tone_hz"], ref["n"], ref["settle"]) == (6.4e6, 25e3, 5e3, 65536, 8192)
    assert (ref["fs"], ref["bw"], ref["tone_hz"], ref["n"], ref["settle"]) == (s.fs, s.bw, s.tone_hz, s.n, s.settle)
    assert ref["tone_bin"] == coherent_bin(s.tone_hz, s.fs, s.n) == 51
    assert ref["band_bin"] == dtproto.band_bin(s) == 256
    assert ref["levels_db"] == [float(x) for x in LEVELS]


def test_sqnr_sweep_equals_the_stored_one(sweep):
    ref = load_sweep()
    assert [lv for lv, _ in sweep] == ref["levels_db"]
    got = np.array([q for _, q in sweep])
    np.testing.assert_allclose(got, ref["sqnr_db"], rtol=0, atol=0.01)
    lv, q = dtproto.peak(sweep)
    assert lv == ref["peak_level_db"] and abs(q - ref["peak_sqnr_db"]) < 0.01


def test_peak_picks_the_greatest_in_either_order():
    a, b = (-8.0, 100.0), (-7.0, 106.0)
    assert dtproto.peak([a, b]) == b and dtproto.peak([b, a]) == b
    c, d = (-9.0, 106.0), (-7.0, 106.0)
    assert dtproto.peak([c, d]) == c and dtproto.peak([d, c]) == c     # a tie: the lower level
    with pytest.raises(ValueError):
        dtproto.peak([])


@pytest.mark.parametrize("garble", ["drop_sqnr", "short_sqnr", "nan_sqnr", "drop_peak"])
def test_garbled_stored_sweep_is_refused(tmp_path, garble):
    lines = SWEEP.read_text().splitlines()
    if garble == "drop_sqnr":
        lines = [ln for ln in lines if not ln.startswith("sqnr_db")]
    elif garble == "short_sqnr":
        lines = [ln.rsplit(",", 1)[0] + "]" if ln.startswith("sqnr_db") else ln for ln in lines]
    elif garble == "nan_sqnr":
        lines = [ln.replace("[", "[nan, ", 1).rsplit(",", 1)[0] + "]" if ln.startswith("sqnr_db") else ln
                 for ln in lines]
    elif garble == "drop_peak":
        lines = [ln for ln in lines if not ln.startswith("peak_sqnr_db")]
    bad = tmp_path / "sweep.toml"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="stored sweep"):
        load_sweep(bad)


# ---- the benchmark script runs (its figures are not judged) ----

def test_benchmark_script_prints_its_lines():
    """A run of the script on 1024 samples (its own process: it pins itself to one core)."""
    p = subprocess.run([sys.executable, str(REPO_DIR / "benchmarks" / "synth_speed.py"), "--samples", "1024"],
                       capture_output=True, text=True, timeout=600)
    lines = p.stdout.splitlines()
    assert p.returncode == 0 and len(lines) == 2, p.stderr
    assert lines[0].startswith("DT prototype loop, plain Python: ") and " samples/s over 1024 samples" in lines[0]
    assert lines[1] == "CT simulator: not yet built" or lines[1].startswith("CT simulator: ")


if __name__ == "__main__":
    SWEEP.parent.mkdir(parents=True, exist_ok=True)
    SWEEP.write_text(sweep_text())
    print(f"wrote {SWEEP}")

"""irtad.sim.forms: the closed forms `irtad sim` checks its simulations against.

Each form at one point against a value computed by hand in the test (the arithmetic written out, not the
module's code), its scaling (a factor 2 in sigma: 6.02 dB; in density: 3.01 dB), Chen 2011's own figures by its
eqs. 3.17/3.18, the finite-gain NTF zeros against a separate numerical period map, and bad input.
"""

from __future__ import annotations

import math

import numpy as np
import pytest
from scipy.linalg import expm

from irtad.sim import SimError
from irtad.sim import forms

DB2 = 10 * math.log10(2)      # 3.0103 dB


def db(x: float) -> float:
    return 10 * math.log10(x)


# ---- jitter forms at one point ----

def test_nrz_jitter_by_hand():
    """k1 0.5, b 0.25, sigma 0.01, transition mean square 2, OSR 100: (0.5/0.25)^2 * 2 * 1e-4 / 100 = 8e-6."""
    assert forms.nrz_jitter_inband(0.5, 0.25, 0.01, 2.0, 100) == pytest.approx(8e-6, rel=1e-12)
    # the sign of k1 or b does not matter; no transitions, no jitter noise
    assert forms.nrz_jitter_inband(-0.5, 0.25, 0.01, 2.0, 100) == pytest.approx(8e-6, rel=1e-12)
    assert forms.nrz_jitter_inband(0.5, 0.25, 0.01, 0.0, 100) == 0.0


def test_scr_jitter_by_hand():
    """k1 0.5, b 0.25, sigma 0.01, tau 0.1, width 0.5, OSR 100: the close's height 0.5 e^-5 / 0.1 = 5 e^-5,
    2 (5 e^-5)^2 1e-4 / (0.0625 * 100) = 8e-4 e^-10 = 3.6319944e-8."""
    want = 8e-4 * math.exp(-10)
    assert want == pytest.approx(3.6319944e-8, rel=1e-7)
    assert forms.scr_jitter_inband(0.5, 0.25, 0.01, 0.1, 0.5, 100) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("form, args", [
    (forms.nrz_jitter_inband, (0.5, 0.25, None, 2.0, 100)),
    (forms.scr_jitter_inband, (0.5, 0.25, None, 0.1, 0.5, 100)),
    (forms.chen_scr_ibn, ([0.667, 1.25, 2.3], 0.0267, None, 0.05, 0.5, 128)),
])
def test_twice_the_sigma_is_6_02_db_more_jitter_noise(form, args):
    one = form(*[0.01 if a is None else a for a in args])
    two = form(*[0.02 if a is None else a for a in args])
    assert db(two / one) == pytest.approx(2 * DB2, abs=1e-9)      # 6.0206 dB


def test_scr_jitter_falls_with_the_window_and_nrz_rises_with_activity():
    """e^(-2 width/tau): 0.1 Ts more window at tau 0.05 is 2 * 0.1/0.05 = 4 nepers, 17.37 dB less; twice the
    transitions is twice the NRZ jitter power."""
    a = forms.scr_jitter_inband(0.5, 0.25, 0.01, 0.05, 0.5, 128)
    b = forms.scr_jitter_inband(0.5, 0.25, 0.01, 0.05, 0.6, 128)
    assert db(a / b) == pytest.approx(40 / math.log(10), abs=1e-9)
    assert forms.nrz_jitter_inband(0.5, 0.25, 0.01, 2.0, 128) == pytest.approx(
        2 * forms.nrz_jitter_inband(0.5, 0.25, 0.01, 1.0, 128), rel=1e-12)


def test_second_term_ratio_by_hand():
    """k1 1, k2 2, OSR 10: (pi^2/3) * 4 / 100 = 0.131595; with c1 = 0.5, four times that."""
    assert forms.second_term_ratio(1.0, 2.0, 10) == pytest.approx(math.pi ** 2 / 3 * 0.04, rel=1e-12)
    assert forms.second_term_ratio(1.0, 2.0, 10) == pytest.approx(0.1315947, rel=1e-6)
    assert forms.second_term_ratio(1.0, 2.0, 10, c1=0.5) == pytest.approx(4 * 0.1315947, rel=1e-6)


def test_second_term_ratio_is_eq_2_27s_second_over_first_term():
    """Against chen_scr_ibn: its two-term value over its one-term value, less 1, is the ratio (c1 = 1)."""
    k1, k2, osr = 0.667, 1.25, 128
    one = forms.chen_scr_ibn([k1], 0.0267, 0.01, 0.05, 0.5, osr)
    two = forms.chen_scr_ibn([k1, k2], 0.0267, 0.01, 0.05, 0.5, osr)
    assert two / one - 1 == pytest.approx(forms.second_term_ratio(k1, k2, osr), rel=1e-9)


# ---- Chen 2011 eqs. 3.17 / 3.18 ----

def test_chen_ibn_by_hand():
    """k = [1], ksig 1, sigma 0.1, tau 1, width 1, OSR 1: (0.5 e^-1)^2 * 0.01. Three terms at OSR 2:
    N/2 + pi^2 N/(3*8) + pi^4 N/(5*32), N = (0.5 e^-1)^2 * 0.01 each; 1/ksig^2 with ksig 0.5 is 4 times."""
    n = (0.5 * math.exp(-1)) ** 2 * 0.01
    assert forms.chen_scr_ibn([1.0], 1.0, 0.1, 1.0, 1.0, 1) == pytest.approx(n, rel=1e-12)
    three = n / 2 + math.pi ** 2 * n / 24 + math.pi ** 4 * n / 160
    assert forms.chen_scr_ibn([1.0, 1.0, 1.0], 1.0, 0.1, 1.0, 1.0, 2) == pytest.approx(three, rel=1e-12)
    assert forms.chen_scr_ibn([1.0, 1.0, 1.0], 0.5, 0.1, 1.0, 1.0, 2) == pytest.approx(4 * three, rel=1e-12)


CHEN = dict(sigma=0.01, tau=0.05, osr=128)
CIFB = dict(k=[0.667, 1.25, 2.3], ksig=0.0267, width=0.5)      # Chen 2011, section 3.3.3
CIFF = dict(k=[4.08], ksig=0.12, width=0.5)                    # Chen 2011, section 4.3.2.2
CASCADE = dict(k=[2.78, 1.74], ksig=0.05, width=0.7)           # Chen 2011, sections 5.4.1 and 5.5.2.2


@pytest.mark.parametrize("design, ibn, snr_amp1, snr_amp_half, text_db", [
    (CIFB, 2.5140626e-13, 122.986, 116.965, 117),
    (CIFF, 4.6536984e-13, 120.312, 114.291, 114),
    (CASCADE, 4.1751135e-16, 150.783, 144.762, 144),
])
def test_chen_figures_by_its_own_formula(design, ibn, snr_amp1, snr_amp_half, text_db):
    """Eqs. 3.17/3.18 with Chen's numbers: a sine of amplitude 1 (power 0.5) gives 122.99 dB (CIFB) and
    120.31 dB (CIFF), 6 dB above the text's 117 and 114 dB; amplitude 0.5 (power 0.125) gives 116.97 and
    114.29 dB, which round to the text's figures (and 144.76 dB for section 5.5.2.2's 144 dB, with that design's
    70 % window: within 1 dB, not its rounding)."""
    args = dict(design, **CHEN)
    assert forms.chen_scr_ibn(**args) == pytest.approx(ibn, rel=1e-7)
    assert forms.chen_snr_db(**args, signal_power=0.5) == pytest.approx(snr_amp1, abs=1e-3)
    half = forms.chen_snr_db(**args, signal_power=0.125)
    assert half == pytest.approx(snr_amp_half, abs=1e-3)
    assert abs(half - text_db) < 1          # the text's figure, within the whole dB it gives
    assert snr_amp1 - text_db > 3           # amplitude 1 does not give the text's figure


@pytest.mark.parametrize("design, text_db, amp", [(CIFB, 117, 0.502), (CIFF, 114, 0.484)])
def test_amplitude_that_gives_the_text_exactly(design, text_db, amp):
    """The sine amplitude for which eqs. 3.17/3.18 give exactly the stated figure (module text): 0.502 (CIFB),
    0.484 (CIFF), to 3 decimals."""
    ibn = forms.chen_scr_ibn(**dict(design, **CHEN))
    assert math.sqrt(2 * ibn * 10 ** (text_db / 10)) == pytest.approx(amp, abs=5e-4)


def test_chen_exponent_is_the_window_width():
    """Section 5.5.2.2's figure (144 dB) needs the 70 % window in the exponent; the printed 0.5 gives 110.02 dB."""
    printed = forms.chen_snr_db(**dict(CASCADE, width=0.5), **CHEN, signal_power=0.125)
    assert printed == pytest.approx(110.019, abs=1e-3)


def test_this_model_against_chen_first_term():
    """The module text's factor: scr_jitter_inband is 8/tau^2 times eq. 3.17's first term at equal numbers
    (3200, 35.05 dB at tau 0.05), for any k1, b = ksig, sigma, width, OSR."""
    for k1, b, sigma, tau, width, osr in [(0.667, 0.0267, 0.01, 0.05, 0.5, 128), (4.08, 0.12, 0.003, 0.1, 0.7, 64)]:
        ours = forms.scr_jitter_inband(k1, b, sigma, tau, width, osr)
        chen = forms.chen_scr_ibn([k1], b, sigma, tau, width, osr)
        assert ours / chen == pytest.approx(8 / tau ** 2, rel=1e-12)
    assert db(8 / 0.05 ** 2) == pytest.approx(35.051, abs=1e-3)


# ---- thermal noise and combining ----

def test_thermal_snr_by_hand():
    """Amplitude 1, density 1e-12 /Hz, 25 kHz: 0.5 / 2.5e-8 = 2e7, 73.0103 dB."""
    assert forms.thermal_snr_db(1.0, 1e-12, 25e3) == pytest.approx(db(2e7), abs=1e-9)
    assert forms.thermal_snr_db(1.0, 1e-12, 25e3) == pytest.approx(73.0103, abs=1e-4)


def test_twice_the_density_is_3_01_db_less_snr():
    one = forms.thermal_snr_db(0.7, 3e-13, 25e3)
    two = forms.thermal_snr_db(0.7, 6e-13, 25e3)
    assert one - two == pytest.approx(DB2, abs=1e-9)


@pytest.mark.parametrize("snrs, want", [
    ((100.0,), 100.0),
    ((100.0, 100.0), 100.0 - DB2),
    ((90.0, 100.0), -db(1e-9 + 1e-10)),        # 89.586 dB
    ((100.0, 90.0), -db(1e-9 + 1e-10)),        # the same, other order
    ((80.0, 90.0, 100.0), -db(1e-8 + 1e-9 + 1e-10)),
])
def test_combine_db(snrs, want):
    assert forms.combine_db(*snrs) == pytest.approx(want, abs=1e-9)
    assert forms.combine_db(*snrs) <= min(snrs)


# ---- finite-gain NTF zeros ----

def test_shifted_zeros_cifb_by_hand():
    """Loading rates 2, 1, 0.5 per Ts and a0 = 99: exp(-0.02), exp(-0.01), exp(-0.005)."""
    z = forms.shifted_zeros_cifb([2.0, 1.0, 0.5], 99)
    assert np.allclose(z, [math.exp(-0.02), math.exp(-0.01), math.exp(-0.005)], rtol=1e-14, atol=0)


def test_shifted_zeros_ciff_by_hand():
    """Rates 2, 1, 0.5, a0 = 99, f1 = 3, f2 = 1: the third decays at 0.5/(100 + 4) per Ts."""
    z = forms.shifted_zeros_ciff([2.0, 1.0, 0.5], 99, 3.0, 1.0)
    assert np.allclose(z, [math.exp(-0.02), math.exp(-0.01), math.exp(-0.5 / 104)], rtol=1e-14, atol=0)


def _period_map(m_mat, n_of_t, pieces):
    """exp over a period of the piecewise-constant system M x' = N(t) x, pieces = [(duration, N)] in time order."""
    phi = np.eye(m_mat.shape[0])
    minv = np.linalg.inv(m_mat)
    for dt, n in pieces:
        phi = expm(minv @ n * dt) @ phi
    return phi


def test_shifted_zeros_against_a_numerical_period_map_cifb():
    """A CIFB under the KCL model, written out as C x'(1 + 1/a0) = (rates from the previous integrator) x_prev -
    (loading / a0) x, with a resistor switched onto the first and third virtual grounds during [0.2, 0.7) (half the
    period): the period map's eigenvalues (scipy expm, piece by piece) against the form with the average rates."""
    a0 = 30.0
    c1, c2 = 0.8, 0.6                     # inter-stage rates, per Ts
    base = np.array([0.4, c1, c2])        # always-on loading: input resistor, and each inter-stage resistor
    extra = np.array([3.0, 0.0, 1.5])     # a resistor switched in for half the period

    def n_mat(load):
        n = np.zeros((3, 3))
        n[1, 0], n[2, 1] = c1, c2
        n -= np.diag(load) / a0
        return n

    m = np.eye(3) * (1 + 1 / a0)
    phi = _period_map(m, None, [(0.2, n_mat(base)), (0.5, n_mat(base + extra)), (0.3, n_mat(base))])
    eig = np.sort(np.linalg.eigvals(phi).real)
    want = np.sort(forms.shifted_zeros_cifb(base + 0.5 * extra, a0))
    assert np.allclose(eig, want, rtol=0, atol=1e-13)


def test_shifted_zeros_against_a_numerical_period_map_ciff():
    """The CIFF's KCL with its feed-forward capacitors (irtad.synth.loop's f1, f2): row 3 is
    (a0 + 1 + f1 + f2) x3' - a0 f1 x1' - a0 f2 x2' = a0 c2 x2 - sigma_3 x3; rows 1, 2 as the CIFB's."""
    a0, f1, f2 = 20.0, 2.5, 0.7
    c1, c2 = 0.9, 0.3
    load = np.array([0.6, c1, c2 + 0.2])
    m = np.diag([a0 + 1, a0 + 1, a0 + 1 + f1 + f2])
    m[2, 0], m[2, 1] = -a0 * f1, -a0 * f2
    n = np.zeros((3, 3))
    n[1, 0], n[2, 1] = a0 * c1, a0 * c2
    n -= np.diag(load)
    phi = _period_map(m, None, [(1.0, n)])
    eig = np.sort(np.linalg.eigvals(phi).real)
    want = np.sort(forms.shifted_zeros_ciff(load, a0, f1, f2))
    assert np.allclose(eig, want, rtol=0, atol=1e-13)
    # the plain form would miss the third zero by the feed-forward capacitors' share
    assert abs(forms.shifted_zeros_cifb(load, a0)[2] - want[2]) > 1e-4


# ---- Prony ----

def _geometric_sum(ratios, coeffs, n=40):
    k = np.arange(n)
    return sum(c * np.power(complex(r), k) for r, c in zip(ratios, coeffs)).real


@pytest.mark.parametrize("ratios, coeffs", [
    ([0.9, 0.5, -0.3], [1.0, -2.0, 0.5]),
    ([-0.3, 0.5, 0.9], [0.5, -2.0, 1.0]),          # the same terms, other order
    ([0.999, 0.99, 0.95], [1.0, 1.0, -1.5]),       # close to 1, as NTF zeros are
    ([0.95, 0.99, 0.999], [-1.5, 1.0, 1.0]),
])
def test_prony_recovers_real_ratios(ratios, coeffs):
    got = forms.prony_roots(_geometric_sum(ratios, coeffs, 60), 3)
    assert np.allclose(got, np.sort_complex(np.array(ratios, complex)), rtol=0, atol=1e-9)


@pytest.mark.parametrize("flip", [False, True])
def test_prony_recovers_a_complex_pair(flip):
    """A real sequence: a pair 0.98 e^(+-0.1j) (coefficients conjugate) and a real 0.995, in either order."""
    p = 0.98 * np.exp(0.1j)
    ratios, coeffs = [p, np.conj(p), 0.995], [0.3 + 0.4j, 0.3 - 0.4j, 1.0]
    if flip:
        ratios, coeffs = ratios[::-1], coeffs[::-1]
    got = forms.prony_roots(_geometric_sum(ratios, coeffs, 60), 3)
    assert np.allclose(got, np.sort_complex(np.array([p, np.conj(p), 0.995])), rtol=0, atol=1e-9)


# ---- bad input ----

@pytest.mark.parametrize("call, match", [
    (lambda: forms.nrz_jitter_inband(0.5, 0.0, 0.01, 2.0, 128), "b must not be zero"),
    (lambda: forms.nrz_jitter_inband(0.5, 0.25, -0.01, 2.0, 128), "sigma"),
    (lambda: forms.nrz_jitter_inband(0.5, 0.25, float("nan"), 2.0, 128), "sigma"),
    (lambda: forms.nrz_jitter_inband(0.5, 0.25, 0.01, 4.000001, 128), "above 4"),   # just past; 4 passes below
    (lambda: forms.nrz_jitter_inband(0.5, 0.25, 0.01, -0.1, 128), "transition"),
    (lambda: forms.nrz_jitter_inband(0.5, 0.25, 0.01, 2.0, 0.999), "OSR"),          # just past; 1 passes
    (lambda: forms.nrz_jitter_inband(True, 0.25, 0.01, 2.0, 128), "k1"),
    (lambda: forms.nrz_jitter_inband("0.5", 0.25, 0.01, 2.0, 128), "k1"),
    (lambda: forms.scr_jitter_inband(0.5, 0.25, 0.01, 0.0, 0.5, 128), "tau"),
    (lambda: forms.scr_jitter_inband(0.5, 0.25, 0.01, 0.05, 1.000001, 128), "longer than one period"),
    (lambda: forms.scr_jitter_inband(0.5, 0.25, 0.01, 0.05, 0.0, 128), "width"),
    (lambda: forms.scr_jitter_inband(0.5, 0.25, 0.01, 0.05, 0.5, float("inf")), "OSR"),
    (lambda: forms.second_term_ratio(0.0, 1.0, 128), "k1"),
    (lambda: forms.second_term_ratio(1.0, 1.0, 128, c1=0.0), "c1"),
    (lambda: forms.chen_scr_ibn([], 0.0267, 0.01, 0.05, 0.5, 128), "one to three"),
    (lambda: forms.chen_scr_ibn([1, 1, 1, 1], 0.0267, 0.01, 0.05, 0.5, 128), "one to three"),
    (lambda: forms.chen_scr_ibn(0.667, 0.0267, 0.01, 0.05, 0.5, 128), "sequence"),
    (lambda: forms.chen_scr_ibn([0.667], 0.0, 0.01, 0.05, 0.5, 128), "ksig"),
    (lambda: forms.chen_scr_ibn([float("nan")], 0.0267, 0.01, 0.05, 0.5, 128), "k_1"),
    (lambda: forms.chen_snr_db([0.667], 0.0267, 0.0, 0.05, 0.5, 128, signal_power=0.5), "no SNR"),
    (lambda: forms.chen_snr_db([0.667], 0.0267, 0.01, 0.05, 0.5, 128, signal_power=0.0), "signal power"),
    (lambda: forms.thermal_snr_db(0.0, 1e-12, 25e3), "amplitude"),
    (lambda: forms.thermal_snr_db(1.0, 0.0, 25e3), "density"),
    (lambda: forms.thermal_snr_db(1.0, 1e-12, -1.0), "bandwidth"),
    (lambda: forms.combine_db(), "at least one"),
    (lambda: forms.combine_db(90.0, float("nan")), "SNR 2"),
    (lambda: forms.shifted_zeros_cifb([1.0, -0.1, 1.0], 99), "loading rate 2"),
    (lambda: forms.shifted_zeros_cifb([], 99), "non-empty"),
    (lambda: forms.shifted_zeros_cifb([1.0, 1.0, 1.0], 0.0), "a0"),
    (lambda: forms.shifted_zeros_ciff([1.0, 1.0], 99, 1.0, 1.0), "three integrators"),
    (lambda: forms.shifted_zeros_ciff([1.0, 1.0, 1.0], 99, -1.0, 1.0), "f1"),
    (lambda: forms.prony_roots(np.ones(6), 3), "at least 7"),                 # just past; 7 long passes below
    (lambda: forms.prony_roots(0.5 ** np.arange(20), 3), "does not determine"),   # one term for three
    (lambda: forms.prony_roots(np.zeros(20), 1), "does not determine"),
    (lambda: forms.prony_roots(np.where(np.arange(20) == 4, np.nan, 1.0), 1), "non-finite"),
    (lambda: forms.prony_roots(np.ones((4, 5)), 1), "1-D"),
    (lambda: forms.prony_roots(np.ones(20), 0), "positive integer"),
    (lambda: forms.prony_roots(np.ones(20), 2.0), "positive integer"),
    (lambda: forms.prony_roots(np.ones(20) > 0, 1), "real numbers"),
])
def test_bad_input_raises(call, match):
    with pytest.raises(SimError, match=match):
        call()


def test_limits_just_inside_pass():
    assert forms.nrz_jitter_inband(0.5, 0.25, 0.01, 4.0, 1) == pytest.approx(0.25 * 16 * 4e-4, rel=1e-12)
    assert forms.scr_jitter_inband(0.5, 0.25, 0.01, 0.05, 1.0, 128) > 0
    seq = _geometric_sum([0.9, 0.5, -0.3], [1.0, -2.0, 0.5], 7)             # 2 * 3 + 1 values
    assert np.allclose(forms.prony_roots(seq, 3), [-0.3, 0.5, 0.9], rtol=0, atol=1e-9)

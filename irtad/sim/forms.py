"""Closed forms that `irtad sim` checks its simulations against (issue 7, "Independent checks").

Units are those of the normalised loop (irtad.synth.loop): time in clock periods Ts, so that a rate is per Ts and
a timing error is a fraction of Ts; the comparator's decision v is +1 or -1 and each DAC branch injects v times a
pulse of unit charge less what its window cuts off; a loop coefficient (b, k1, ...) is a charge or a rate per Ts
in those units. An in-band power is a mean square in the units of the loop input u (the units the loop was given
its b in: DAC units for the unscaled loop, full scale for the scaled one), over 0..fs/(2 OSR), as the in-band
estimator irtad.synth.spectrum.inband_sndr reads it from the bitstream (whose signal transfer is 1 in band).

Jitter model (the one `irtad sim` simulates): every clock edge that times the loop is displaced from its nominal
time by its own independent Gaussian draw of standard deviation sigma (in Ts), seeded. NRZ has one edge per period
(at t = n: the comparator samples there and the pulse of period n runs from edge n to edge n+1, so that each
pulse's width is 1 + d_{n+1} - d_n). SCR has three edges per period: the comparator's sampling instant (t = n), the
window's opening (n + delay) and closing (n + delay + width); the capacitor starts discharging at the opening, so
the charge it delivers is 1 - exp(-(closing - opening)/tau), and only the width (closing - opening) changes it.

What the jitter forms keep and what they leave out:
- kept: the charge error each period delivers into the first integrator. It is white (each period's error is
  a function of that period's own draws, of zero mean and uncorrelated with every other period's), so it is
  equivalent to an input sample of the same error divided by b (the input's own charge per Ts into the first
  integrator), and 1/OSR of its power falls in band.
- left out: the same errors in the second and third integrators' DAC branches (CIFB). They reach the input
  through the first integrator's (and second's) high-pass, so their in-band share is smaller by about
  (pi^2/3) (k2/k1)^2 / (c1^2 OSR^2) for the second one (Chen 2011, section 2.5.1, eq. 2.27, with its unit
  integrator gains replaced by c1); `second_term_ratio` gives this ratio so that the neglect can be bounded.
  The CIFF's one DAC also reaches the comparator's input through the feed-forward capacitor f1 = C_FF1/C3, but
  that is the same charge error as the first integrator's (the input reaches it the same way), so for the CIFF
  the first-integrator term is the whole.
- the SCR pulse's position (`scr_position_inband`): the opening edge moves the whole pulse, and with it the time
  at which the first integrator's output steps by its charge; the second integrator, which integrates that output
  continuously, takes c1 k1 d_open more or less charge. Referred to the input this is first-order shaped,
  (k1/b)^2 sigma^2 pi^2/(3 OSR^3), Chen 2011 eq. 2.27's second term with N_J2 = (k1 c1 sigma)^2 (c1 cancels). For
  the SCR pulse of this loop (exp(-width/tau) = 4.5e-5) it is larger than the width term by
  tau^2 pi^2 exp(2 width/tau) / (6 OSR^2) (about 122 at tau 0.05, width 0.5, OSR 128): pulse position, not
  width, sets the SCR's jitter noise in this model. `scr_jitter_total` is the sum of the two. For NRZ the same
  effect is part of the charge term's own error (its pulses share their edges) and is not counted again.
- left out: the moved sampling instant (its effect on the decision is shaped by the whole loop).

Sources: Chen 2011, section 2.5.1 (eqs. 2.27, 2.28: CT jitter noise, rectangular DAC), section 2.5.2.4 (eq. 2.30,
SCR DAC), section 3.3.3 (eqs. 3.17, 3.18, the CIFB's figure) and section 4.3.2.2 (the CIFF's figure).

Chen 2011's figures by its own formula (`chen_scr_ibn`, eqs. 3.17 and 3.18 as printed, with e^{-width/tau} for
the printed e^{-0.5 Ts/tau}, width 0.5, tau 0.05, sigma 0.01, OSR 128; tests/test_sim_forms.py holds them):
- CIFB (k = 0.667, 1.25, 2.3; ksig = 0.0267): IBN 2.514e-13; a sine of amplitude 1 (power 0.5) gives
  122.99 dB; the text (section 3.3.3) says 117 dB.
- CIFF (k1 = 4.08; ksig = 0.12): IBN 4.654e-13; amplitude 1 gives 120.31 dB; the text (section 4.3.2.2) says
  114 dB.
- Both stated figures are reproduced by a signal power of 0.125, a sine of amplitude 0.5: 116.97 dB and
  114.29 dB, which round to 117 and 114 dB (the amplitudes that give exactly 117 and 114 dB are 0.502 and
  0.484). The text does not say which amplitude its SNR refers to; section 3.4.1.1 gives the maximum input
  amplitude V_sig = 0.5 V and V_ref = 0.5 V. The same formula with section 5.5.2.2's numbers (k = 2.78, 1.74;
  ksig = 0.05) and that design's 70 % window (section 5.4.1) gives 144.76 dB at amplitude 0.5 (the text says
  144 dB: within 1 dB, not its rounding), and 110.02 dB with the printed 0.5: the 0.5 in eq. 3.18's exponent
  is read here as the window's width.

This model against Chen 2011's eq. 3.18, for the first integrator (k1 = k_1, b = k_sig): `scr_jitter_inband`
is 8 / tau^2 times the first term of `chen_scr_ibn` (3200, 35.05 dB, at tau = 0.05), from three factors: 2, the
two independent edges (opening and closing) that set the width; 1/tau^2, the height at the window's close of a
pulse of unit charge, exp(-width/tau)/tau, where eq. 3.18 has exp(-width/tau), the height of a pulse whose
opening height equals the NRZ pulse's (compare eqs. 2.28 and 2.30); and 4, the (Delta/2)^2 of eq. 2.28 with
eq. 3.18's 1/2 for Delta/2 against this loop's DAC step Delta = 2 (levels +-1). If Chen's DAC levels are +-1/2
(Delta = 1), an input of amplitude 1/2 there is one of amplitude 1 here, and the two SNRs at the same relative
level differ by 2 / tau^2 (800, 29.03 dB at tau = 0.05). Eq. 3.18 counts pulse-width jitter only; the pulse-position
term above is not in it.
"""

from __future__ import annotations

import math
from numbers import Real

import numpy as np

from . import SimError


def _real(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (Real, np.floating, np.integer)):
        raise SimError(f"{name} must be a real number, found {value!r}")
    v = float(value)
    if not math.isfinite(v):
        raise SimError(f"{name} must be finite, found {v!r}")
    return v


def _positive(name: str, value) -> float:
    v = _real(name, value)
    if not v > 0:
        raise SimError(f"{name} must be positive, found {v!r}")
    return v


def _non_negative(name: str, value) -> float:
    v = _real(name, value)
    if v < 0:
        raise SimError(f"{name} must not be negative, found {v!r}")
    return v


def _nonzero(name: str, value) -> float:
    v = _real(name, value)
    if v == 0:
        raise SimError(f"{name} must not be zero")
    return v


def _osr(value) -> float:
    v = _positive("OSR", value)
    if v < 1:
        raise SimError(f"OSR must be at least 1, found {v!r}")
    return v


def _window(width, tau) -> tuple[float, float]:
    w = _positive("window width", width)
    if w > 1:
        raise SimError(f"window width {w!r} is longer than one period")
    return w, _positive("tau", tau)


# ---- jitter ----

def nrz_jitter_inband(k1, b, sigma, transition_ms, osr) -> float:
    """In-band power of NRZ edge jitter, referred to the loop input u (units of u squared).

    k1: the first integrator's DAC charge per period (coefficient of p v); b: its input coefficient (nonzero);
    sigma: standard deviation of each edge's displacement, Ts (0 gives 0); transition_ms: mean of
    (v_n - v_{n-1})^2 over the bitstream, 0..4 (4 times the share of periods whose decision changes);
    osr: oversampling ratio (>= 1).

    Edge n moves the boundary between pulse n-1 (value v_{n-1}) and pulse n (value v_n) by d_n, so the first
    integrator receives the extra charge -k1 (v_{n-1} - v_n) d_n: variance k1^2 transition_ms sigma^2 per period,
    white (d_n independent). As an input sample it is (k1/b) (v_{n-1} - v_n) d_n; 1/OSR of it is in band:

        k1^2 transition_ms sigma^2 / (b^2 OSR).

    Chen 2011 eq. 2.28 with Delta = 2 has this form, its activity factor A_DAC in the place of transition_ms.
    The second and third integrators' terms are left out (module text, `second_term_ratio`).
    """
    k1 = _real("k1", k1)
    b = _nonzero("b", b)
    sigma = _non_negative("sigma", sigma)
    t = _non_negative("transition mean square", transition_ms)
    if t > 4:
        raise SimError(f"transition mean square {t!r} is above 4 (the decisions are +1 and -1)")
    return k1 * k1 * t * sigma * sigma / (b * b * _osr(osr))


def scr_jitter_inband(k1, b, sigma, tau, width, osr) -> float:
    """In-band power of SCR edge jitter, referred to the loop input u (units of u squared).

    k1, b, sigma, osr as in `nrz_jitter_inband`; tau: the SCR time constant, Ts; width: the window's width, Ts
    (0 < width <= 1).

    The charge of a period is k1 (1 - exp(-(closing - opening)/tau)); a change of the width by
    d_close - d_open changes it by k1 exp(-width/tau)/tau (d_close - d_open) to first order, of variance
    k1^2 exp(-2 width/tau)/tau^2 2 sigma^2 (two independent edges), white; referred to the input and 1/OSR in band:

        2 k1^2 sigma^2 exp(-2 width/tau) / (tau^2 b^2 OSR).

    v_n^2 = 1, so no activity figure enters. The second and third integrators' terms are left out (module text).
    """
    k1 = _real("k1", k1)
    b = _nonzero("b", b)
    sigma = _non_negative("sigma", sigma)
    width, tau = _window(width, tau)
    h = k1 * math.exp(-width / tau) / tau
    return 2.0 * h * h * sigma * sigma / (b * b * _osr(osr))


def scr_position_inband(k1, b, sigma, osr) -> float:
    """In-band power of the SCR pulse's position jitter, referred to the loop input u (units of u squared).

    The opening edge's displacement d_open moves the pulse of charge k1 by d_open; the second integrator then takes
    c1 k1 d_open less charge (more when early), a white error into the second integrator. Referred to the input
    through the first integrator (|omega/(b c1)|^2 with omega = 2 pi f / fs) and integrated over the band:

        (k1/b)^2 sigma^2 pi^2 / (3 OSR^3).
    """
    k1 = _real("k1", k1)
    b = _nonzero("b", b)
    sigma = _non_negative("sigma", sigma)
    osr = _osr(osr)
    return (k1 / b) ** 2 * sigma * sigma * math.pi ** 2 / (3.0 * osr ** 3)


def scr_jitter_total(k1, b, sigma, tau, width, osr) -> float:
    """The SCR's in-band jitter power in this model: the width term plus the position term."""
    return scr_jitter_inband(k1, b, sigma, tau, width, osr) + scr_position_inband(k1, b, sigma, osr)


def second_term_ratio(k1, k2, osr, c1=1.0) -> float:
    """Ratio of the second integrator's jitter term to the first's, per Chen 2011 eq. 2.27.

    (pi^2/3) (k2/k1)^2 / OSR^2 / c1^2: eq. 2.27's second term (pi^2/3) N_J2/OSR^3 over its first N_J1/OSR with
    N_Ji proportional to k_i^2 (eq. 2.28, eq. 2.30: the same edge jitter and pulse in both branches). Eq. 2.27 takes
    unit integrator gains; an error into the second integrator reaches the first's input through 1/c1 times the
    first integrator's inverse (|omega / c1|^2, of mean (pi/OSR)^2/3 / c1^2 over the band), hence c1 (default 1:
    eq. 2.27 as printed). k1 and c1 nonzero.
    """
    k1 = _nonzero("k1", k1)
    k2 = _real("k2", k2)
    c1 = _nonzero("c1", c1)
    osr = _osr(osr)
    return (math.pi ** 2 / 3.0) * (k2 / k1) ** 2 / (osr * osr * c1 * c1)


def chen_scr_ibn(k, ksig, sigma, tau, width, osr) -> float:
    """Chen 2011 eqs. 3.17 and 3.18 as printed: the in-band noise of SCR pulse-width jitter,

        IBN = (1/ksig^2) (N_1/OSR + pi^2 N_2/(3 OSR^3) + pi^4 N_3/(5 OSR^5)),
        N_i = (k_i (1/2) exp(-width/tau))^2 sigma^2,

    with exp(-width/tau) for the printed exp(-0.5 Ts/tau) (the window's width, 0.5 in sections 3 and 4).
    k: the feedback coefficients k_1.. (one to three; a CIFF has one); ksig: the input coefficient (nonzero);
    sigma, tau, width in Ts; osr >= 1. Units are Chen's (module text: this is not this loop's model).
    """
    if isinstance(k, (str, bytes)) or not hasattr(k, "__len__"):
        raise SimError(f"k must be a sequence of one to three feedback coefficients, found {k!r}")
    if not 1 <= len(k) <= 3:
        raise SimError(f"eq. 3.17 has one to three feedback terms, found {len(k)} coefficients")
    ks = [_real(f"k_{i + 1}", v) for i, v in enumerate(k)]
    ksig = _nonzero("ksig", ksig)
    sigma = _non_negative("sigma", sigma)
    width, tau = _window(width, tau)
    osr = _osr(osr)
    e = math.exp(-width / tau)
    total = 0.0
    for i, ki in enumerate(ks, start=1):
        n_i = (ki * 0.5 * e) ** 2 * sigma * sigma
        total += math.pi ** (2 * (i - 1)) / (2 * i - 1) * n_i / osr ** (2 * i - 1)
    return total / (ksig * ksig)


def chen_snr_db(k, ksig, sigma, tau, width, osr, *, signal_power) -> float:
    """The jitter-limited SNR, dB, that `chen_scr_ibn` gives for a signal of this power (a sine of amplitude A
    has A^2/2). A zero IBN (sigma 0, or all k zero) has no SNR and raises."""
    ps = _positive("signal power", signal_power)
    ibn = chen_scr_ibn(k, ksig, sigma, tau, width, osr)
    if not ibn > 0:
        raise SimError("the jitter noise is zero (sigma or every k is 0): no SNR")
    return 10.0 * math.log10(ps / ibn)


# ---- thermal noise ----

def thermal_snr_db(amp, density, bw) -> float:
    """SNR, dB, of a sine of amplitude amp (units of u) over white input noise of one-sided density `density`
    (units of u squared per Hz) in 0..bw (Hz): 10 log10((amp^2/2) / (density bw))."""
    amp = _positive("amplitude", amp)
    density = _positive("noise density", density)
    bw = _positive("bandwidth", bw)
    return 10.0 * math.log10((amp * amp / 2.0) / (density * bw))


def combine_db(*snrs) -> float:
    """The SNR, dB, of independent noises with these SNRs against one signal: their noise powers add,
    -10 log10(sum 10^(-snr/10))."""
    if not snrs:
        raise SimError("combine_db needs at least one SNR")
    vals = [_real(f"SNR {i + 1}", s) for i, s in enumerate(snrs)]
    return -10.0 * math.log10(math.fsum(10.0 ** (-s / 10.0) for s in vals))


# ---- finite amplifier gain: the NTF zeros ----

def shifted_zeros_cifb(sigmas_eff, a0) -> np.ndarray:
    """NTF zeros z_i = exp(-s_i), s_i = sigmas_eff[i] / (a0 + 1), of a CIFB whose integrators have finite DC gain
    a0 and infinite bandwidth.

    sigmas_eff: per integrator, the time average over one period of its loading rate sigma_i(t) = sum over the
    resistors R_j then connected to its virtual ground of 1/(R_j C_i), per Ts (a resistor switched in for part
    of the period counts for its share); each >= 0. a0: the amplifiers' DC gain (> 0, a plain factor).

    Derivation. Integrator i with feedback capacitor C, virtual-ground voltage g and output x = a0 g (x the
    output with the integrator's inversion taken out). KCL at the virtual ground:

        C (g' + x') = sum_j (v_j - g)/R_j.

    With g = x/a0: x' (1 + 1/a0) = sum_j v_j/(R_j C) - (x/a0) sigma(t), i.e.

        x' = (a0/(a0+1)) sum_j v_j/(R_j C) - x sigma(t)/(a0+1).

    The inputs are scaled by a0/(a0+1) (which moves no zero) and the state decays at sigma(t)/(a0+1); over a
    period the decay factor is exp(-s_i) with s_i the period's average of sigma(t)/(a0+1). The CIFB's loop filter
    is lower triangular (integrator i is fed by i-1 and by the DAC, never by a later one), so its period map
    (the state transition over one period, which carries the loop filter's poles = the NTF's zeros) is lower
    triangular too, and its eigenvalues are the products of its diagonal decays: exp(-s_i), exactly under this
    amplifier model, for resistors. A branch that is not a plain resistor (the SCR DAC: a capacitor reset each
    period and discharged through R) draws from the virtual ground a charge per unit g of C_DAC (1 -
    exp(-width/tau)) per period; its share of sigma_i is C_DAC (1 - exp(-width/tau)) / C_i per Ts, which holds to
    first order in 1/a0 only.
    """
    a0 = _positive("a0", a0)
    s = _sigmas(sigmas_eff)
    return np.exp(-s / (a0 + 1.0))


def shifted_zeros_ciff(sigmas_eff, a0, f1, f2) -> np.ndarray:
    """NTF zeros of a CIFF (irtad.synth.loop: feed-forward capacitors C_FF1, C_FF2 into the third integrator's
    virtual ground, f1 = C_FF1/C3, f2 = C_FF2/C3, each >= 0) with amplifiers of finite DC gain a0: as
    `shifted_zeros_cifb` for the first two integrators, and for the third

        s_3 = sigma_3 / (a0 + 1 + (C_FF1 + C_FF2)/C3) = sigma_3 / (a0 + 1 + f1 + f2):

    KCL at its virtual ground, C3 (g' + x3') = C_FF1 (x1' - g') + C_FF2 (x2' - g') + sum_j (v_j - g)/R_j with
    x3 = a0 g, gives x3' (a0 + 1 + f1 + f2) = a0 (f1 x1' + f2 x2' + sum_j v_j/(R_j C3)) - x3 sigma_3. The loop
    filter is lower triangular here too (x3 is fed by x1 and x2, not the reverse): the zeros are exp(-s_i).
    """
    a0 = _positive("a0", a0)
    f1 = _non_negative("f1", f1)
    f2 = _non_negative("f2", f2)
    s = _sigmas(sigmas_eff)
    if s.size != 3:
        raise SimError(f"a CIFF has three integrators, found {s.size} loading rates")
    den = np.array([a0 + 1.0, a0 + 1.0, a0 + 1.0 + f1 + f2])
    return np.exp(-s / den)


def _sigmas(sigmas_eff) -> np.ndarray:
    if isinstance(sigmas_eff, (str, bytes)) or not hasattr(sigmas_eff, "__len__") or len(sigmas_eff) == 0:
        raise SimError(f"loading rates must be a non-empty sequence, found {sigmas_eff!r}")
    return np.array([_non_negative(f"loading rate {i + 1}", v) for i, v in enumerate(sigmas_eff)])


# ---- reading zeros from a simulated response ----

def prony_roots(seq, order: int) -> np.ndarray:
    """Roots of the linear recurrence seq[n] = a_1 seq[n-1] + ... + a_order seq[n-order] fitted to seq by least
    squares (all n from order to len(seq) - 1): the roots of z^order - a_1 z^(order-1) - ... - a_order. For seq a
    sum of `order` geometric sequences c_i r_i^n these are the ratios r_i, whatever the order of the terms; read
    from a simulated open-loop pulse response (after the pulse) they are the loop filter's poles, the NTF zeros.

    seq: a 1-D sequence of finite reals, at least 2 order + 1 long; order: a positive integer. Returned sorted
    by real part, then imaginary part (numpy.sort_complex), as complex numbers. A sequence that does not
    determine the recurrence (rank-deficient fit, e.g. fewer than `order` terms) raises SimError.
    """
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise SimError(f"order must be a positive integer, found {order!r}")
    order = int(order)
    x = np.asarray(seq)
    if x.ndim != 1:
        raise SimError(f"the sequence must be 1-D, found shape {x.shape}")
    if x.dtype == bool or not (np.issubdtype(x.dtype, np.integer) or np.issubdtype(x.dtype, np.floating)):
        raise SimError(f"the sequence must hold real numbers, found dtype {x.dtype}")
    x = x.astype(np.float64)
    if not np.all(np.isfinite(x)):
        raise SimError(f"the sequence holds {int(np.count_nonzero(~np.isfinite(x)))} non-finite values")
    if x.size < 2 * order + 1:
        raise SimError(f"a recurrence of order {order} needs at least {2 * order + 1} values, found {x.size}")
    rows = x.size - order
    # column j holds seq[n - 1 - j] for n = order .. len - 1
    m = np.column_stack([x[order - 1 - j: order - 1 - j + rows] for j in range(order)])
    coef, _, rank, _ = np.linalg.lstsq(m, x[order:], rcond=None)
    if rank < order:
        raise SimError(f"the sequence does not determine a recurrence of order {order} (rank {rank})")
    return np.sort_complex(np.roots(np.concatenate(([1.0], -coef))).astype(complex))

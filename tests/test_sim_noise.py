"""Noise in the circuit-level loop (irtad.sim.behav.circuit_system) against closed forms, and the noise sequences
(irtad.sim.noise) against their densities.

The loop: each topology's coefficient file, kit sky130A's components per side, three near-ideal amplifiers
(DC gain 1e6, gain-bandwidth 1e4 fs, second pole at 3e4 fs), SCR window and clock of the specification; 0 dBFS
(the specification's full-scale amplitude in volts) at the peak tone; 4 start phases pooled, synth's settle and
record (65536). Each noise is referred to the input as the estimator does it (irtad.sim.estimator): the pooled
in-band noise over the pooled signal, times the sine's power A^2 / 2 (V^2).

- Thermal (issue 7, "Independent checks"): only the input resistor's noise, white of a known density S (V^2/Hz),
  chosen so that the analytic SNR, forms.thermal_snr_db(A, S, bw), is 70 dB, 25 dB below the quantisation noise.
  The resistor's noise source sits in series with the input, so the analytic SNR is the sine over S bw. Within
  0.5 dB. (The in-band estimator reads bins 3..band_bin less the five signal bins, 249 of the band's 256 bins:
  white noise reads 0.12 dB low, which the tolerance holds.)
- SCR DAC (kT/C): each DAC capacitor's charge at each opening carries a differential voltage error of variance
  4kT/C_dac (the reset's and the discharge's kT/C on each side). The window delivers C_dac (1 - exp(-width/tau)) of
  it into the first integrator's node, C_dac q_n to 4.5e-5; an input u held over a period delivers u Ts / R_in, so
  the error is an input sample u_n = R_in fs C_dac q_n, of variance (R_in fs C_dac)^2 4kT/C_dac, white; a sample
  held over Ts of variance s^2 has the one-sided density 2 s^2 / fs (irtad.sim.noise), so in band:
      8 kT C_dac R_in^2 fs bw,
  which is irtad.synth.design.noise_budget's scr_dac term 2 x 4kT R_in (R_in fs C_dac1) bw. The second and third
  DACs' noise (CIFB) reaches the input through the first integrator's high-pass and is left out of the form.
  Within 1 dB.
- First amplifier (white e_n, density en2 V^2/Hz): with a high-gain amplifier the virtual ground follows -e_n, so
  e_n appears in series with the input resistor (gain 1) and the DAC capacitor, which settles to the virtual
  ground within its window, delivers C_dac e_n more or less charge per period (gain R_in fs C_dac1, as above):
  input-referred e_n (1 + R_in fs C_dac1), in band en2 bw (1 + gamma)^2 with gamma = R_in fs C_dac1. This checks
  synth's noise gain (irtad.synth.design.noise_budget: the amplifier's target is divided by (1 + gamma)^2, gamma
  6.7 dB here). Within 1 dB; the plain en2 bw (noise gain 1) is asserted to miss by more than 5 dB.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from irtad.sim import SimError, behav, coeffs, forms, noise, runs, sweeps
from irtad.sim.params import synth_settings
from irtad.spec import corner_conditions
from irtad.synth import search
from irtad.synth.design import K_BOLTZMANN

MOD, METH = synth_settings()
PHASES = search.phases(replace(METH, level_phases=4))
BIN = sweeps.peak_bin(MOD, METH)
BAND = search.band_bin(MOD, METH)
FS = MOD.fs
A = MOD.fs_amplitude                        # 0 dBFS, V differential peak
KIT = "sky130A"
KT = K_BOLTZMANN * (corner_conditions("tt").temp + 273.15)
TOPOLOGIES = ("cifb", "ciff")
THERMAL_SNR_DB = 70.0
EN2 = 1e-13                                  # V^2/Hz, the first amplifier's white input-referred density


def db(x: float) -> float:
    return 10 * math.log10(x)


def circuit(topology: str):
    cf = coeffs.load(coeffs.default_path(topology), topology, MOD)
    kp = cf.kits[KIT]
    amp = behav.Amp(1e6, 2 * math.pi * FS * 1e4 / 1e6, 2 * math.pi * FS * 3e4)
    return behav.circuit_system(topology, kp.components, kp.v_dac, [amp] * 3, FS, MOD.delay, MOD.width,
                                METH.stability_bound * kp.swing / cf.peaks)


def input_noise_v2(circ, noise_in=None, dac=(), seed=0) -> float:
    """The pooled in-band noise of 4 phases referred to the input, V^2."""
    src = tuple(noise_in) if noise_in is not None else (None,) * len(circ.noise_names)
    jobs = [runs.Job(circ.system, A, BIN, p, METH.settle, METH.record, BAND, 0.0, seed + 10 * j, src, tuple(dac), FS)
            for j, p in enumerate(PHASES)]
    rs = runs.run_all(jobs, processes=1)
    assert all(r.stable for r in rs)
    return sum(r.noise_power for r in rs) / sum(r.signal_power for r in rs) * (A * A / 2)


def only(circ, name: str, value) -> tuple:
    return tuple(value if n == name else None for n in circ.noise_names)


@pytest.fixture(scope="module")
def loops():
    """topology -> (circuit, the noiseless in-band noise referred to the input, V^2)."""
    out = {}
    for t in TOPOLOGIES:
        c = circuit(t)
        out[t] = (c, input_noise_v2(c))
    return out


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_thermal_noise_gives_the_analytic_snr(loops, topology):
    circ, quant = loops[topology]
    s = (A * A / 2) / (MOD.bw * 10 ** (THERMAL_SNR_DB / 10))
    want = forms.thermal_snr_db(A, s, MOD.bw)
    assert want == pytest.approx(THERMAL_SNR_DB, abs=1e-9)
    assert db(s * MOD.bw / quant) > 20, "the thermal noise does not dominate the quantisation noise"
    got = db((A * A / 2) / input_noise_v2(circ, only(circ, "r_in", s), seed=1))
    assert abs(got - want) <= 0.5, f"{topology}: simulated {got:.2f} dB, analytic {want:.2f} dB"
    # the same density on the second resistor is shaped by the first integrator: far above the input's SNR
    assert db((A * A / 2) / input_noise_v2(circ, only(circ, "r2", s), seed=1)) > want + 10


def dac_form(comp: dict) -> float:
    return 8 * KT * comp["c_dac1"] * comp["r_in"] ** 2 * FS * MOD.bw


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_dac_noise_against_its_closed_form(loops, topology):
    """4kT/C_dac on every DAC capacitor: the in-band noise above the noiseless runs' within 1 dB of
    8 kT C_dac1 R_in^2 fs bw; and the same with every variance times 100 (the path is linear; the quantisation
    noise is then 25 dB down), without subtracting anything."""
    circ, quant = loops[topology]
    comp = circ.comp
    var = tuple(4 * KT / comp[f"c_dac{j + 1}"] for j in range(len(circ.dac_names)))
    form = dac_form(comp)
    got = input_noise_v2(circ, dac=var, seed=2) - quant
    assert abs(db(got / form)) <= 1.0, f"{topology}: {got:.4g} V^2 against {form:.4g} V^2"
    got100 = input_noise_v2(circ, dac=tuple(100 * v for v in var), seed=3)
    assert db(100 * form / quant) > 20
    assert abs(db(got100 / (100 * form))) <= 1.0, f"{topology} x100: {got100:.4g} V^2 against {100 * form:.4g} V^2"


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_dac_form_is_synths_budget_term(topology):
    """The closed form at tt is the coefficient file's [kit.sky130A.noise] scr_dac, and R_in fs C_dac1 its gamma."""
    with open(coeffs.default_path(topology), "rb") as f:
        budget = tomllib.load(f)["kit"][KIT]["noise"]
    comp = coeffs.load(coeffs.default_path(topology), topology, MOD).kits[KIT].components
    assert dac_form(comp) == pytest.approx(budget["scr_dac"], rel=1e-9)
    assert comp["r_in"] * FS * comp["c_dac1"] == pytest.approx(budget["gamma"], rel=1e-9)


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_first_amplifier_noise_takes_synths_noise_gain(loops, topology):
    circ, quant = loops[topology]
    comp = circ.comp
    gamma = comp["r_in"] * FS * comp["c_dac1"]
    form = EN2 * MOD.bw * (1 + gamma) ** 2
    assert db(form / quant) > 20
    got = input_noise_v2(circ, only(circ, "amp1", EN2), seed=4)
    assert abs(db(got / form)) <= 1.0, f"{topology}: {got:.4g} V^2 against {form:.4g} V^2"
    assert db(got / (EN2 * MOD.bw)) > 5.0                  # unit noise gain would miss


def test_noise_inputs_must_match_the_system():
    circ = circuit("cifb")
    job = runs.Job(circ.system, A, 7, 0.3, 256, 8192, 32, 0.0, 0, (1e-15,) * 5, (), FS)
    with pytest.raises(SimError, match="6 noise inputs, the job gives 5"):
        runs.run_job(job)
    job = runs.Job(circ.system, A, 7, 0.3, 256, 8192, 32, 0.0, 0, (None,) * 6, (1e-9, 1e-9), FS)
    with pytest.raises(SimError, match="3 DAC capacitors, the job gives 2"):
        runs.run_job(job)
    job = runs.Job(circ.system, A, 7, 0.3, 256, 8192, 32, 0.0, 0, (-1e-15,) + (None,) * 5, (), FS)
    with pytest.raises(SimError, match="noise density must be finite and >= 0"):
        runs.run_job(job)


@pytest.mark.parametrize("var", [-1e-18, float("nan"), float("inf"), True, "1e-18", None])
def test_a_garbled_dac_noise_variance_is_refused(var):
    circ = circuit("cifb")
    job = runs.Job(circ.system, A, 7, 0.3, 256, 8192, 32, 0.0, 0, (None,) * 6, (1e-18, var, 1e-18), FS)
    with pytest.raises(SimError, match="a DAC noise variance must be a finite number >= 0"):
        runs.run_job(job)


def test_noisy_runs_repeat_with_the_seed():
    circ = circuit("ciff")
    src = only(circ, "r_in", 1e-12)

    def res(seed):
        return runs.run_job(runs.Job(circ.system, A, 7, 0.3, 256, 8192, 32, 0.0, seed, src, (), FS, keep_bits=True))

    a, b, c = res(1), res(1), res(2)
    assert np.array_equal(a.bits, b.bits) and a.noise_power == b.noise_power
    assert not np.array_equal(a.bits, c.bits)


# ---- the sequences ---------------------------------------------------------------------------------------------

N = 1 << 16
SEQUENCES = 64
HALF = 32                                    # bins each side of a frequency averaged


def periodogram(x) -> np.ndarray:
    """One-sided: 2 |X_k|^2 / (n fs), whose expectation is the density at f_k."""
    return 2 * np.abs(np.fft.rfft(x)) ** 2 / (x.size * FS)


def mean_ratio(make, density_of, freqs, seed: int) -> dict:
    """Over SEQUENCES sequences of one generator, the mean of periodogram / density over 2 HALF + 1 bins around each
    frequency (fewer at the lowest, which starts at bin 1)."""
    rng = np.random.default_rng(seed)
    f = np.arange(N // 2 + 1) * FS / N
    acc = np.zeros(N // 2 + 1)
    for _ in range(SEQUENCES):
        acc += periodogram(make(rng))
    acc /= SEQUENCES
    out = {}
    for fc in freqs:
        k0 = int(round(fc * N / FS))
        ks = np.arange(max(1, k0 - HALF), k0 + HALF + 1)
        out[fc] = float(np.mean(acc[ks] / density_of(f[ks])))
    return out


DENS = runs.Density((1.0, 1e3, 1e5, 1e7), (1e-10, 1e-13, 4e-16, 4e-16))    # 1/f to 100 kHz, then white
FREQS = (1e3, 5e3, 25e3, 1e5, 1e6)


def test_shaped_sequence_has_its_density():
    got = mean_ratio(lambda rng: noise.shaped(DENS, FS, N, rng), DENS, FREQS, seed=12)
    for fc, r in got.items():
        assert r == pytest.approx(1.0, abs=0.10), f"{fc:g} Hz: periodogram / density {r:.3f}"


def test_white_sequence_has_its_density():
    s = 3e-15
    got = mean_ratio(lambda rng: noise.white(s, FS, N, rng), lambda f: np.full_like(f, s), FREQS, seed=13)
    for fc, r in got.items():
        assert r == pytest.approx(1.0, abs=0.10), f"{fc:g} Hz: periodogram / density {r:.3f}"
    x = noise.white(s, FS, N, np.random.default_rng(1))
    assert np.var(x) == pytest.approx(s * FS / 2, rel=0.03)


def test_sequences_repeat_with_the_seed():
    a = noise.shaped(DENS, FS, 4096, np.random.default_rng(3))
    assert np.array_equal(a, noise.shaped(DENS, FS, 4096, np.random.default_rng(3)))
    assert not np.array_equal(a, noise.shaped(DENS, FS, 4096, np.random.default_rng(4)))


def test_density_interpolates_log_log_and_holds_its_ends():
    d = runs.Density((1e3, 1e5), (1e-12, 1e-16))
    assert d(1e4) == pytest.approx(1e-14, rel=1e-12)              # halfway in log f: halfway in log S
    assert d(10.0) == pytest.approx(1e-12, rel=1e-12)             # flat below the table
    assert d(1e8) == pytest.approx(1e-16, rel=1e-12)              # and above
    assert np.allclose(d(np.array([1e3, 1e5])), [1e-12, 1e-16], rtol=1e-12, atol=0)


@pytest.mark.parametrize("freqs, values", [
    ((1e3,), (1e-12,)),                                  # one point
    ((1e3, 1e5), (1e-12,)),                              # lengths differ
    ((1e5, 1e3), (1e-12, 1e-14)),                        # falling frequencies
    ((1e3, 1e3), (1e-12, 1e-14)),                        # a repeated frequency
    ((0.0, 1e3), (1e-12, 1e-14)),                        # frequency zero
    ((-1.0, 1e3), (1e-12, 1e-14)),
    ((1e3, float("nan")), (1e-12, 1e-14)),
    ((1e3, 1e5), (1e-12, 0.0)),                          # a zero density
    ((1e3, 1e5), (1e-12, -1e-14)),
    ((1e3, 1e5), (1e-12, float("inf"))),
    ((1e3, 1e5), (float("nan"), 1e-14)),
    (((1e3, 1e5),), ((1e-12, 1e-14),)),                  # 2-D
])
def test_garbled_density_is_refused(freqs, values):
    with pytest.raises(SimError, match="a noise density needs two or more rising positive frequencies"):
        runs.Density(freqs, values)


@pytest.mark.parametrize("density", [-1e-15, float("nan"), float("inf")])
def test_white_refuses_a_garbled_density(density):
    with pytest.raises(SimError, match="noise density must be finite and >= 0"):
        noise.white(density, FS, 16, np.random.default_rng(0))


@pytest.mark.parametrize("bad", [lambda f: -np.ones_like(f), lambda f: np.full_like(f, np.nan),
                                 lambda f: np.where(f > 1e6, np.inf, 1e-15)])
def test_shaped_refuses_a_garbled_density(bad):
    with pytest.raises(SimError, match="noise density must be finite and >= 0 at every frequency"):
        noise.shaped(bad, FS, 1024, np.random.default_rng(0))

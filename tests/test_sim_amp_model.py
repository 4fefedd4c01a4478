"""The circuit-level loop's amplifier model (irtad.sim.behav.circuit_system) against the ideal loop and against the
finite-gain NTF zeros of irtad.sim.forms (issue 7, "Independent checks": amplifier model).

(a) Gain and bandwidth to infinity. Each topology's circuit loop with kit sky130A's components and three equal
two-pole amplifiers, DC gain a0 = 1e4 .. 1e8 with gain-bandwidth a0 fs / 100 (1e2 .. 1e6 fs; first pole at fs/100)
and the second pole at three times the gain-bandwidth, against the ideal loop it is built from: the coefficient
file's full-scale SCR loop centred by the kit's factor (irtad.synth.loop.Loop.centred), its states converted to
volts by swing / peak (the file's unscaled peaks at 0 dBFS) and its input by the full-scale amplitude. Both from
rest at 0 dBFS, the peak tone:
- the deviation of the three integrator outputs over the first 20 sampling instants (up to the first decision that
  differs, where that is earlier), as a share of the swing, falls by 7 to 14 times per decade of a0 (1/a0);
- the first decision that differs comes no earlier as a0 rises, and later at 1e8 than at 1e4;
- at a0 = 1e8 the in-band SQNR (64 start phases pooled, record 65536) is within 0.5 dB of the ideal loop's. Past
  the first differing decision the two bitstreams are different samples of the same quantisation noise; with 4
  phases pooled, two such samples were seen to differ by up to 0.7 dB, with 64 by 0.1 dB.

(b) Finite gain. The circuit loop with a0 = 100 and a very wide amplifier (gain-bandwidth 1e4 fs, second pole at
3e4 fs), open: one DAC pulse (v = +1) in period 0 and none after (each DAC capacitor reset to zero at every later
opening, so that it loads its node as it does in the loop), no input. The period maps are built here with scipy's
expm from the system's G_out and G_in (the first period checked against kernel.run); y = x3 at each sampling
instant, and forms.prony_roots (order 3) of its tail (instants 5 .. 999) gives the loop filter's poles, the NTF's
zeros. Against forms.shifted_zeros_cifb / shifted_zeros_ciff with each node's loading rate (per Ts) taken from the
components: Ts/(R C_i) of its resistor, plus, for a node with an SCR DAC, the charge its capacitor takes from the
virtual ground per period per volt there, C_dac (1 - exp(-width/tau)) / C_i (forms' reading of a switched
capacitor; counting the DAC resistor as a resistor connected for the window, width Ts/(R_dac C_i), would put 1 - z
3.7 to 5.8 times too far from 1, asserted). CIFF: f1 = C_FF1/C3, f2 = C_FF2/C3.
- within 1e-3 relative on (1 - z) at a0 = 100. The form's exp(-s) is exact for resistors (the CIFF's second and
  third nodes: within 3e-5) and first order in 1/a0 for the DAC's capacitor: the DAC nodes' residual is 6e-4 to
  9e-4 at a0 = 100 and falls as 1/a0 (2 to 4 times smaller at a0 = 300, asserted).
- that residual is the form's, not the loop's: a separate calculation of each DAC node alone, its KCL with
  x = a0 g (C_i (a0 + 1) g' = -g/R - [window] (g - q)/R_dac, C_dac q' = [window] (g - q)/R_dac, q reset to 0 at
  the opening) over one period by expm, gives the measured 1 - z within 3e-5.
"""

from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest
import scipy.linalg as sl

from irtad.sim import SimError, behav, coeffs, forms, kernel, runs, sweeps
from irtad.sim.params import synth_settings
from irtad.synth import search

MOD, METH = synth_settings()
FS = MOD.fs
TS = 1.0 / FS
KIT = "sky130A"
TOPOLOGIES = ("cifb", "ciff")
BIN = sweeps.peak_bin(MOD, METH)
BAND = search.band_bin(MOD, METH)
OMEGA = 2 * math.pi * BIN / METH.record
PHASE = 0.3
X_IDX = [2, 5, 8]                     # x1, x2, x3 in the circuit system's states (behav.circuit_system's labels)
GAINS = (1e4, 1e5, 1e6, 1e7, 1e8)
FIRST = 20
RUN = 20000
SQNR_PHASES = 64


def db(x: float) -> float:
    return 10 * math.log10(x)


def part(topology: str):
    cf = coeffs.load(coeffs.default_path(topology), topology, MOD)
    return cf, cf.kits[KIT]


def wide_amp(a0: float) -> behav.Amp:
    """Gain-bandwidth a0 fs / 100, second pole at three times it (rad/s)."""
    gbw = 2 * math.pi * a0 * FS / 100
    return behav.Amp(a0, gbw / a0, 3 * gbw)


def circuit(topology: str, amp: behav.Amp, bounds=None):
    cf, kp = part(topology)
    b = METH.stability_bound * kp.swing / cf.peaks if bounds is None else bounds
    return behav.circuit_system(topology, kp.components, kp.v_dac, [amp] * 3, FS, MOD.delay, MOD.width, b)


def ideal(topology: str) -> kernel.System:
    cf, kp = part(topology)
    return behav.ideal_system(cf.loop_fs("scr").centred(kp.factor), METH.stability_bound)


def test_circuit_states_are_where_the_test_reads_them():
    c = circuit("cifb", wide_amp(1e6))
    assert [c.system.labels[i] for i in X_IDX] == ["x1", "x2", "x3"]
    assert c.system.C[X_IDX[2]] == 1.0


# ---- (a) gain and bandwidth to infinity ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def approach():
    """topology -> ([(a0, deviation over the first instants, instants compared, first differing decision)],
    the ideal run)."""
    out = {}
    for t in TOPOLOGIES:
        cf, kp = part(t)
        ri = kernel.run(ideal(t), 1.0, OMEGA, RUN, phase=PHASE, keep_states=True)
        x_ideal = ri.states[:, :3] / cf.peaks * kp.swing                # volts
        rows = []
        for a0 in GAINS:
            rc = kernel.run(circuit(t, wide_amp(a0)).system, MOD.fs_amplitude, OMEGA, RUN, phase=PHASE,
                            keep_states=True)
            assert rc.stable and ri.stable
            diff = np.nonzero(rc.bits != ri.bits)[0]
            first = int(diff[0]) if diff.size else RUN
            m = min(FIRST, first + 1)
            dev = float(np.max(np.abs(rc.states[:m][:, X_IDX] - x_ideal[:m]))) / kp.swing
            rows.append((a0, dev, m, first))
        out[t] = rows
    return out


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_states_approach_the_ideal_loop(approach, topology):
    rows = approach[topology]
    devs = [d for _, d, _, _ in rows]
    for (a, d0, _, _), (b, d1, _, _) in zip(rows, rows[1:]):
        assert 7.0 <= d0 / d1 <= 14.0, f"{topology}: deviation {d0:.3g} at a0 {a:g}, {d1:.3g} at {b:g}"
    assert devs[-1] < 1e-6
    assert all(m >= 10 for _, _, m, _ in rows)          # enough instants compared at every gain


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_first_differing_decision_moves_later(approach, topology):
    firsts = [f for _, _, _, f in approach[topology]]
    assert all(b >= a for a, b in zip(firsts, firsts[1:])), firsts
    assert firsts[-1] > firsts[0]


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_sqnr_at_the_largest_gain_is_the_ideal_loops(topology):
    ph = search.phases(replace(METH, level_phases=SQNR_PHASES))
    c = circuit(topology, wide_amp(GAINS[-1]))
    ji = [runs.Job(ideal(topology), 1.0, BIN, p, METH.settle, METH.record, BAND) for p in ph]
    jc = [runs.Job(c.system, MOD.fs_amplitude, BIN, p, METH.settle, METH.record, BAND, 0.0, 0,
                   (None,) * len(c.noise_names), (), FS) for p in ph]
    si = runs.pooled(runs.run_all(ji, processes=1))
    sc = runs.pooled(runs.run_all(jc, processes=1))
    assert si is not None and sc is not None
    assert abs(sc - si) <= 0.5, f"{topology}: circuit {sc:.2f} dB, ideal {si:.2f} dB"


# ---- (b) finite gain: the shifted NTF zeros --------------------------------------------------------------------

A0 = 100.0
A0_HIGHER = 300.0
TAIL = (5, 1000)


def finite_amp(a0: float) -> behav.Amp:
    gbw = 2 * math.pi * FS * 1e4
    return behav.Amp(a0, gbw / a0, 3 * gbw)


def pulse_response(topology: str, a0: float, n: int = TAIL[1]) -> np.ndarray:
    """y at the sampling instants 1 .. n after one pulse (v = +1) in period 0 (module text)."""
    s = circuit(topology, finite_amp(a0), bounds=np.full(3, 1e9)).system
    P0 = sl.expm(s.G_out * s.delay)
    P1 = sl.expm(s.G_in * s.width)
    P2 = sl.expm(s.G_out * (1.0 - s.delay - s.width))
    z = np.zeros(s.n)
    z[s.pulse_idx] = s.pulse_q0
    z = P2 @ (P1 @ (P0 @ z))
    first = kernel.run(s, 0.0, 1.0, 2, keep_states=True)     # y = 0 at t = 0 decides v = +1
    assert first.bits[0] == 1
    assert np.linalg.norm(first.states[1] - z) <= 1e-12 * np.linalg.norm(z)
    reset = np.eye(s.n)
    reset[s.pulse_idx, s.pulse_idx] = 0.0
    M = P2 @ P1 @ reset @ P0
    y = np.empty(n)
    for i in range(n):
        y[i] = s.C @ z
        z = M @ z
    return y


def loading(topology: str, dac_as_resistor: bool = False) -> list[float]:
    """Each node's loading rate per Ts (module text)."""
    comp = part(topology)[1].components
    sig = [TS / (comp["r_in"] * comp["c1"]), TS / (comp["r2"] * comp["c2"]), TS / (comp["r3"] * comp["c3"])]
    for j in range(3 if topology == "cifb" else 1):
        c_dac, r_dac, c_i = comp[f"c_dac{j + 1}"], comp[f"r_dac{j + 1}"], comp[f"c{j + 1}"]
        if dac_as_resistor:
            sig[j] += MOD.width * TS / (r_dac * c_i)
        else:
            tau = r_dac * c_dac / TS
            sig[j] += c_dac * -math.expm1(-MOD.width / tau) / c_i
    return sig


def zeros_form(topology: str, a0: float, sig) -> np.ndarray:
    if topology == "cifb":
        return forms.shifted_zeros_cifb(sig, a0)
    comp = part(topology)[1].components
    return forms.shifted_zeros_ciff(sig, a0, comp["c_ff1"] / comp["c3"], comp["c_ff2"] / comp["c3"])


def rel_errors(topology: str, a0: float) -> tuple[np.ndarray, np.ndarray]:
    """(relative error on 1 - z of each node's zero, sorted by node; the measured 1 - z by node)."""
    roots = forms.prony_roots(pulse_response(topology, a0)[TAIL[0]:], 3)
    assert np.max(np.abs(roots.imag)) == 0.0
    got = np.sort(1.0 - roots.real)
    want_by_node = 1.0 - zeros_form(topology, a0, loading(topology))
    order = np.argsort(want_by_node)
    got_by_node = np.empty(3)
    got_by_node[order] = got
    return (got_by_node - want_by_node) / want_by_node, got_by_node


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_finite_gain_zeros_against_the_form(topology):
    err, got = rel_errors(topology, A0)
    assert np.all(np.abs(err) <= 1e-3), f"{topology}: relative errors on 1 - z {err}"
    if topology == "ciff":                       # nodes 2 and 3: resistors only
        assert np.all(np.abs(err[1:]) <= 3e-5), err
    # the DAC's resistor counted as a resistor for the window would be far off
    wrong = 1.0 - zeros_form(topology, A0, loading(topology, dac_as_resistor=True))
    dac_nodes = range(3 if topology == "cifb" else 1)
    assert all(wrong[j] / got[j] > 2.0 for j in dac_nodes)


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_finite_gain_residual_is_first_order_in_one_over_a0(topology):
    lo, _ = rel_errors(topology, A0)
    hi, _ = rel_errors(topology, A0_HIGHER)
    for j in range(3 if topology == "cifb" else 1):
        assert 2.0 <= lo[j] / hi[j] <= 4.0, f"{topology} node {j + 1}: {lo[j]:.3g} at {A0:g}, {hi[j]:.3g}"


def scalar_zero(topology: str, node: int, a0: float) -> float:
    """The period map of DAC node `node` (0-based) alone (module text): g(1) / g(0) from the sampling instant."""
    comp = part(topology)[1].components
    r = (comp["r_in"], comp["r2"], comp["r3"])[node]
    c, r_dac, c_dac = comp[f"c{node + 1}"], comp[f"r_dac{node + 1}"], comp[f"c_dac{node + 1}"]
    ce = c * (a0 + 1.0)
    g_out = np.array([[-TS / (r * ce), 0.0], [0.0, 0.0]])
    g_in = np.array([[-TS / (r * ce) - TS / (r_dac * ce), TS / (r_dac * ce)],
                     [TS / (r_dac * c_dac), -TS / (r_dac * c_dac)]])
    z = sl.expm(g_out * MOD.delay) @ np.array([1.0, 0.0])
    z[1] = 0.0
    z = sl.expm(g_in * MOD.width) @ z
    return float((sl.expm(g_out * (1.0 - MOD.delay - MOD.width)) @ z)[0])


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_dac_nodes_against_a_separate_period_map(topology):
    _, got = rel_errors(topology, A0)
    for j in range(3 if topology == "cifb" else 1):
        want = 1.0 - scalar_zero(topology, j, A0)
        assert abs(got[j] - want) <= 3e-5 * want, f"{topology} node {j + 1}: {got[j]:.8g} against {want:.8g}"


def test_pulse_response_shows_three_slow_modes():
    """The tail is three real geometric sequences close to 1 (a fit of order 3 leaves no residual above 1e-9 of
    the sequence)."""
    y = pulse_response("cifb", A0)[TAIL[0]:]
    roots = forms.prony_roots(y, 3)
    assert np.all((roots.real > 0.99) & (roots.real < 1.0))
    coef = np.poly(roots).real
    resid = np.convolve(y, coef, mode="valid")
    assert np.max(np.abs(resid)) <= 1e-9 * np.max(np.abs(y))


# ---- the circuit system's own refusals --------------------------------------------------------------------------

@pytest.mark.parametrize("call, match", [
    (lambda comp: behav.circuit_system("dtsd", comp, 1.8, [wide_amp(1e4)] * 3, FS, 0.2, 0.5, np.ones(3)),
     "unknown topology"),
    (lambda comp: behav.circuit_system("cifb", comp, 1.8, [wide_amp(1e4)] * 2, FS, 0.2, 0.5, np.ones(3)),
     "three amplifiers"),
    (lambda comp: behav.circuit_system("cifb", comp, 1.8, [wide_amp(1e4)] * 3, FS, 0.2, 0.5, np.ones(2)),
     "three positive bounds"),
    (lambda comp: behav.circuit_system("cifb", comp, 1.8, [wide_amp(1e4)] * 3, FS, 0.2, 0.5,
                                       np.array([1.0, 0.0, 1.0])), "three positive bounds"),
    (lambda comp: behav.Amp(0.0, 1.0, 1.0), "a0"),
    (lambda comp: behav.Amp(100.0, float("nan"), 1.0), "w1"),
    (lambda comp: behav.Amp(100.0, 1.0, -1.0), "w2"),
    (lambda comp: behav.Amp(100.0, 1.0, "1e9"), "w2"),
    (lambda comp: behav.at_corner(dict(comp, l_x=1.0), 0.1, 0.1), "neither a resistor"),
])
def test_circuit_inputs_refused(call, match):
    with pytest.raises(SimError, match=match):
        call(part("cifb")[1].components)

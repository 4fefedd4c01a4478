"""The component values of each coefficient file against a circuit simulation: an independent check of
the component values `irtad synth` writes.

For each topology and kit, ngspice runs the loop filter built from the file's component values alone, as a
single-ended equivalent of the differential circuit (the differential state is one node; each integrator an
inverting integrator on a high-gain VCVS followed by a unity inverter, so that the node is the state with its
sign; the SCR DAC a capacitor precharged to the DAC level and switched through its resistor into the first
integrator's virtual ground during the window; CIFF's feed-forward capacitors into the third integrator's virtual
ground). Benches may use ideal sources; nothing here is a signed-off block.

- Pulse response: one DAC pulse (v = +1) in period 0, no input: y at t = n Ts, n = 1..8, against the file's
  scaled state space (centred by the kit's factor) in closed form, times the kit's swing.
- Input path: 0 dBFS DC input (the full-scale amplitude), no DAC: x1, x2, x3 at t = n Ts against the exact
  discretisation.
Agreement within 2e-3 relative catches a factor of 2 in any R or C, a swapped pair, a DAC of the wrong sign.
"""

from __future__ import annotations

import numpy as np
import pytest

from irtad.ngspice import run_deck
from irtad.synth import closedform
from irtad.synth.checks import load_file
from irtad.synth.cli import DEFAULT_OUT
from irtad.synth.loop import COEFFS, Loop, Pulse

N = 8
TOL = 2e-3


def _scaled_loop(d: dict, factor: float) -> Loop:
    ss = d["state_space"]
    pulse = Pulse("scr", ss["delay"], ss["width"], ss["tau"])
    return Loop(d["topology"], {k: ss[k] for k in COEFFS[d["topology"]]}, pulse).centred(factor)


def deck(d: dict, kit: str, mode: str) -> str:
    """The bench; mode "pulse" (one DAC pulse, no input) or "input" (0 dBFS DC input, DAC switch open)."""
    k = d["kit"][kit]
    c = k["components"]
    ts = 1.0 / d["modulator"]["fs"]
    delay, width = d["modulator"]["scr_delay"], d["modulator"]["scr_pulse_width"]
    vfs = d["modulator"]["full_scale_vpp_diff"] / 2
    vd = k["dac_level_diff"]
    u = vfs if mode == "input" else 0.0
    on = 1.0 if mode == "pulse" else 0.0
    lines = [f"* irtad synth component check: {d['topology']} {kit} {mode}",
             ".model swm SW(Ron=1e-3 Roff=1e16 Vt=0.5 Vh=0.1)",
             f"Vu u 0 DC {u}",
             f"Vctl ctl 0 PWL(0 0 {delay * ts} 0 {delay * ts + 1e-13} {on} {(delay + width) * ts} {on} "
             f"{(delay + width) * ts + 1e-13} 0)"]
    for i in (1, 2, 3):
        lines += [f"Eop{i} o{i} 0 0 g{i} 1e8", f"Ci{i} g{i} o{i} {c[f'c{i}']}", f"Einv{i} n{i} 0 o{i} 0 -1"]
    lines += [f"Rin u g1 {c['r_in']}", f"R2 n1 g2 {c['r2']}", f"R3 n2 g3 {c['r3']}"]
    dacs = (1, 2, 3) if d["topology"] == "cifb" else (1,)
    ics = []
    for i in dacs:
        lines += [f"Cd{i} d{i} 0 {c[f'c_dac{i}']}", f"S{i} d{i} r{i} ctl 0 swm", f"Rd{i} r{i} g{i} {c[f'r_dac{i}']}"]
        ics.append(f"v(d{i})={-vd}")
    if d["topology"] == "ciff":
        lines += [f"Cff1 n1 g3 {c['c_ff1']}", f"Cff2 n2 g3 {c['c_ff2']}"]
    lines += [f".ic {' '.join(ics)} v(g1)=0 v(g2)=0 v(g3)=0 v(o1)=0 v(o2)=0 v(o3)=0",
              ".options reltol=1e-7 abstol=1e-15 vntol=1e-9",
              ".control",
              f"tran {ts / 4000} {(N + 0.01) * ts} 0 {ts / 4000} uic"]
    for n in range(1, N + 1):
        for i in (1, 2, 3):
            lines.append(f"meas tran x{i}_{n} find v(n{i}) at={n * ts}")
            lines.append(f'echo "IRTAD x{i}_{n} $&x{i}_{n}"')
    lines += ['echo "IRTAD_END"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _names():
    return [f"x{i}_{n}" for n in range(1, N + 1) for i in (1, 2, 3)]


CASES = [(t, k) for t in ("cifb", "ciff") for k in ("sky130A", "ihp-sg13g2")]


@pytest.fixture(scope="module")
def files():
    return {t: load_file(DEFAULT_OUT / f"{t}.toml") for t in ("cifb", "ciff")}


@pytest.mark.parametrize("topo,kit", CASES)
def test_dac_pulse_response_of_the_components_equals_the_loop(files, topo, kit, tmp_path):
    d = files[topo]
    k = d["kit"][kit]
    res = run_deck(deck(d, kit, "pulse"), tmp_path / "run", "sky130A", _names(), timeout_s=120)
    want = closedform.response(_scaled_loop(d, k["centring_factor"]), N) * k["swing_diff_peak"]
    got = np.array([res[f"x3_{n}"] for n in range(1, N + 1)])
    assert np.allclose(got, want, rtol=TOL, atol=TOL * np.abs(want).max()), (got, want)


@pytest.mark.parametrize("topo,kit", CASES)
def test_input_path_of_the_components_equals_the_loop(files, topo, kit, tmp_path):
    d = files[topo]
    k = d["kit"][kit]
    res = run_deck(deck(d, kit, "input"), tmp_path / "run", "sky130A", _names(), timeout_s=120)
    Phi, Gu, _ = closedform.discretised(_scaled_loop(d, k["centring_factor"]))
    x = np.zeros(3)
    for n in range(1, N + 1):
        x = Phi @ x + Gu * 1.0
        got = np.array([res[f"x{i}_{n}"] for i in (1, 2, 3)])
        want = x * k["swing_diff_peak"]
        assert np.allclose(got, want, rtol=TOL, atol=TOL * np.abs(want).max()), (n, got, want)

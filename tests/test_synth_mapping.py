"""The mapping of `irtad synth`, its exactness check and the coefficient file's gate.

The synthesised loops are compared with the prototype by the closed form (irtad.synth.closedform) and, here, by a
third method: numerical integration of the loop's ODE (scipy's DOP853 at rtol 1e-13), which shares no code with
either.
"""

from __future__ import annotations

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from irtad.synth import closedform, dtproto, mapping
from irtad.synth.checks import check_file, load_file
from irtad.synth.closedform import check_mapping
from irtad.synth.loop import Loop, nrz_pulse, scr_pulse
from irtad.synth.params import SynthError, modulator

MOD = modulator()
H = dtproto.h_impulse(65)[1:]
NTF = dtproto.ntf_impulse(65)
TOL = 1e-9
CASES = [(t, k) for t in ("cifb", "ciff") for k in ("scr", "nrz")]


def _loop(topo, kind):
    pulse = scr_pulse(MOD) if kind == "scr" else nrz_pulse()
    return mapping.synthesize(topo, pulse, MOD.prototype_h)


@pytest.mark.parametrize("topo,kind", CASES)
def test_mapping_is_exact_by_the_closed_form(topo, kind):
    chk = check_mapping(_loop(topo, kind), H, NTF, TOL)
    assert chk.passed, chk
    assert chk.max_rel_l < 1e-12 and chk.max_rel_ntf < 1e-12


@pytest.mark.parametrize("topo,kind", CASES)
def test_matrix_exponential_response_equals_the_prototype(topo, kind):
    l = mapping.loop_response(_loop(topo, kind), 64)
    assert np.max(np.abs(l - H) / np.abs(H)) < 1e-11


def _ode_response(loop: Loop, n: int) -> np.ndarray:
    """l[1..n] by integrating x' = A x + Bd p(t) from one event to the next (the window's edges, each sample)."""
    A, _, Bd, C = loop.state_space()
    p = loop.pulse
    edges = sorted({0.0, p.delay, p.delay + p.width, *[float(i) for i in range(1, n + 1)]})
    x = np.zeros(3)
    out = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = p.delay <= (a + b) / 2 < p.delay + p.width

        def f(t, x, inside=inside):
            pv = 0.0
            if inside:
                pv = math.exp(-(t - p.delay) / p.tau) / p.tau if p.kind == "scr" else 1.0
            return A @ x + Bd * pv

        x = solve_ivp(f, (a, b), x, method="DOP853", rtol=1e-13, atol=1e-15).y[:, -1]
        if b >= 1 and b == round(b):
            out.append(C @ x)
    return np.array(out)


@pytest.mark.parametrize("topo,kind", CASES)
def test_ode_integration_agrees_with_the_closed_form(topo, kind):
    lp = _loop(topo, kind)
    l_ode = _ode_response(lp, 8)
    l_cf = closedform.response(lp, 8)
    assert np.max(np.abs(l_ode - l_cf) / np.abs(l_cf)) < 1e-9


def _perturbed(loop: Loop, name: str, rel: float) -> Loop:
    c = dict(loop.coeffs)
    c[name] = c[name] * (1 + rel)
    return Loop(loop.topology, c, loop.pulse)


@pytest.mark.parametrize("topo,name", [("cifb", "k1"), ("cifb", "k3"), ("ciff", "k"), ("ciff", "f2")])
def test_coefficient_perturbed_just_past_the_tolerance_fails_and_just_inside_passes(topo, name):
    lp = _loop(topo, "scr")
    probe = 1e-6
    d = check_mapping(_perturbed(lp, name, probe), H, NTF, TOL)
    worst = max(d.max_rel_l, d.max_rel_ntf)
    slope = worst / probe
    past = check_mapping(_perturbed(lp, name, 1.02 * TOL / slope), H, NTF, TOL)
    inside = check_mapping(_perturbed(lp, name, 0.98 * TOL / slope), H, NTF, TOL)
    assert not past.passed, past
    assert inside.passed, inside


@pytest.mark.parametrize("term", ["l", "ntf"])
@pytest.mark.parametrize("side", [+1, -1])
def test_each_term_of_the_mapping_verdict_fails_alone(term, side):
    """A prototype moved at one sample just past the tolerance fails on that term; just inside passes."""
    lp = _loop("cifb", "scr")
    for factor, want in ((1.05, False), (0.95, True)):
        h, ntf = H.copy(), NTF.copy()
        if term == "l":
            h[10] = h[10] * (1 + side * factor * TOL)
        else:
            ntf[10] = ntf[10] + side * factor * TOL * np.abs(NTF).max()
        chk = check_mapping(lp, h, ntf, TOL)
        assert chk.passed is want, (term, side, factor, chk)
        if not want:
            if term == "l":
                assert chk.max_rel_l > TOL and chk.worst_l == 11
            else:
                assert chk.max_rel_ntf > TOL and chk.worst_ntf == 10


def test_garbled_prototype_input_raises():
    lp = _loop("cifb", "scr")
    with pytest.raises(SynthError):
        check_mapping(lp, H[:2], NTF[:3])
    bad = H.copy()
    bad[3] = np.nan
    with pytest.raises(SynthError):
        check_mapping(lp, bad, NTF)
    with pytest.raises(SynthError):
        check_mapping(lp, H, NTF[:-1])


# ---- the committed coefficient files ----

from irtad.synth.cli import DEFAULT_OUT  # noqa: E402


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_committed_file_passes_the_mapping_check(topo):
    checks = check_file(DEFAULT_OUT / f"{topo}.toml", H, NTF, TOL)
    assert all(c.passed for c in checks.values()), checks


def _edit(src, dest, old, new):
    text = src.read_text()
    assert old in text, old
    dest.write_text(text.replace(old, new, 1))
    return dest


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_file_coefficient_moved_just_past_fails_and_just_inside_passes(topo, tmp_path):
    src = DEFAULT_OUT / f"{topo}.toml"
    d = load_file(src)
    name = "k1" if topo == "cifb" else "k"
    value = d["mapping"]["scr"][name]
    # the l deviation is linear in the coefficient: find the move that makes it the tolerance
    lp = _loop(topo, "scr")
    probe = 1e-6
    chk = check_mapping(_perturbed(lp, name, probe), H, NTF, TOL)
    slope = max(chk.max_rel_l, chk.max_rel_ntf) / probe
    for factor, want in ((1.05, False), (0.95, True)):
        new = value * (1 + factor * TOL / slope)
        f = _edit(src, tmp_path / f"{factor}.toml", f"{name} = {value!r}\n", f"{name} = {new!r}\n")
        res = check_file(f, H, NTF, TOL)
        assert res["scr"].passed is want, (factor, res["scr"])


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "string", "truncated", "empty"])
@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_garbled_or_truncated_coefficient_file_fails(topo, garble, tmp_path):
    src = DEFAULT_OUT / f"{topo}.toml"
    text = src.read_text()
    d = load_file(src)
    name = "k1" if topo == "cifb" else "k"
    value = d["mapping"]["scr"][name]
    f = tmp_path / "bad.toml"
    if garble == "missing":
        f.write_text(text.replace(f"{name} = {value!r}\n", "", 1))
    elif garble == "nan":
        f.write_text(text.replace(f"{name} = {value!r}\n", f"{name} = nan\n", 1))
    elif garble == "short":
        l = d["mapping"]["scr"]["l"]
        f.write_text(text.replace(f"{l[-1]!r}]", "]", 1).replace(f", ]", "]", 1))
    elif garble == "string":
        f.write_text(text.replace(f"{name} = {value!r}\n", f'{name} = "{value!r}"\n', 1))
    elif garble == "truncated":
        f.write_text(text[: len(text) // 2])
    else:
        f.write_text("")
    assert f.read_text() != text
    with pytest.raises(SynthError):
        check_file(f, H, NTF, TOL)


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(SynthError):
        check_file(tmp_path / "none.toml", H, NTF, TOL)

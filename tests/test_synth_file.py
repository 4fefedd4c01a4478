"""The committed coefficient files (tests/cases/synth/<topology>.toml) against a fresh synthesis, both kits.

The synthesis is deterministic on one machine; the tolerances below cover what may differ on another host (the
matrix exponentials' last digits, and through them a bit where the comparator's input is within rounding of zero):
coefficients and responses 1e-9 relative, SQNR figures 0.2 dB, window edges two halving steps, measured RC corners
1e-6 relative, component values, areas and noise terms (which follow from simulated peaks and SQNR) 1e-3 relative,
and the length of the free run over which the simulator and the DT model give the same bits (it ends where the two
models' rounding first decides a bit differently) half of itself.
"""

from __future__ import annotations

import math
import tomllib

import pytest

from irtad.spec import load_spec
from irtad.synth import design, report
from irtad.synth.cli import DEFAULT_OUT
from irtad.synth.params import method
from irtad.synth.rc_corners import densities, measure_rc, measure_rc_envelope

METH = method()


def _tol(path: str) -> tuple[float, float]:
    """(relative, absolute) tolerance of a field by its path."""
    if "sqnr" in path:
        return 0.0, 0.2
    if path.endswith("free_run_same_bits"):
        return 0.5, 0.0
    if path.startswith("rc_window") and path.rsplit(".", 1)[-1] in ("lo", "hi", "lo_fail", "hi_fail"):
        return 0.0, 2 * METH.rc_resolution
    if ".rc_corners." in path or ".rc_envelope." in path and "sqnr" not in path:
        return 1e-6, 0.0
    if any(f".{k}." in path + "." for k in ("components", "areas", "noise", "corner_runs")) \
            or path.endswith("centring_factor") or path.endswith("centring_margin") or "peaks" in path:
        return 1e-3, 0.0
    return 1e-9, 1e-15


def differences(want, got, path="") -> list[str]:
    out = []
    if isinstance(want, dict):
        if not isinstance(got, dict) or set(want) != set(got):
            return [f"{path}: keys {sorted(want) if isinstance(want, dict) else want} != "
                    f"{sorted(got) if isinstance(got, dict) else got}"]
        for k in want:
            out += differences(want[k], got[k], f"{path}.{k}" if path else k)
        return out
    if isinstance(want, list):
        if not isinstance(got, list) or len(want) != len(got):
            return [f"{path}: length {len(want)} != {len(got) if isinstance(got, list) else got}"]
        for i, (a, b) in enumerate(zip(want, got)):
            out += differences(a, b, f"{path}[{i}]")
        return out
    if isinstance(want, bool) or isinstance(want, str):
        return [] if want == got else [f"{path}: {want!r} != {got!r}"]
    rel, ab = _tol(path)
    if not math.isclose(want, got, rel_tol=rel, abs_tol=ab):
        return [f"{path}: committed {want!r}, regenerated {got!r} (rel {rel:g}, abs {ab:g})"]
    return []


@pytest.fixture(scope="module")
def regenerated(synth_topologies, tmp_path_factory):
    out = tmp_path_factory.mktemp("synth")
    kits = list(load_spec()["kits"])
    rc = {k: measure_rc(k) for k in kits}
    dens = {k: densities(k) for k in kits}
    env = {k: measure_rc_envelope(k) for k in kits}
    for t in synth_topologies.values():
        kd = [design.synth_kit(t, k, rc[k], dens[k], env[k]) for k in kits]
        report.write(t, kd, out)
    return out


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_regenerated_file_equals_the_committed_one(regenerated, topo):
    want = tomllib.loads((DEFAULT_OUT / f"{topo}.toml").read_text())
    got = tomllib.loads((regenerated / f"{topo}.toml").read_text())
    assert differences(want, got) == []


def test_comparison_catches_a_moved_coefficient_and_a_moved_sqnr():
    base = {"mapping": {"scr": {"k1": 0.05}}, "sqnr": {"peak_sqnr_db": 104.0}}
    moved = {"mapping": {"scr": {"k1": 0.05 * (1 + 2e-9)}}, "sqnr": {"peak_sqnr_db": 104.0}}
    assert differences(base, moved) != []
    moved = {"mapping": {"scr": {"k1": 0.05}}, "sqnr": {"peak_sqnr_db": 104.3}}
    assert differences(base, moved) != []
    assert differences(base, {"mapping": {"scr": {"k1": 0.05}}}) != []

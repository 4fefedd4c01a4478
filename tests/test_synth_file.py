"""The committed coefficient files (tests/cases/synth/<topology>.toml) against a fresh synthesis, both kits.

The synthesis is deterministic on one machine. The tolerances below cover what may differ on another host: the
last digits of the matrix exponentials and of numpy's BLAS kernel, which is chosen by the processor (the committed
files were written with OpenBLAS's Haswell kernel; on an AVX-512 host its SkylakeX kernel gives other last digits),
and through them a bit where the comparator's input is within rounding of zero. The tolerances are:
- the unscaled coefficients and responses: 1e-9 relative;
- the mapping check's residuals (check_max_rel_*, rounding noise near 1e-14): 1e-12 absolute;
- SQNR figures: 0.2 dB;
- window edges: two halving steps;
- measured RC corners: 1e-6 relative;
- the simulated peaks and what follows from them: 1e-3 relative. This covers the scaled loop ([state_space]: the
  unscaled SCR loop scaled by the peaks, which a test below rebuilds from the same file to 1e-9), component values,
  areas and noise terms;
- the length of the free run over which the simulator and the DT model give the same bits (it ends where the two
  models' rounding first decides a bit differently): half of itself.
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
    if path.rsplit(".", 1)[-1].startswith("check_max_rel_"):
        return 0.0, 1e-12
    if path.startswith("state_space.") and not path.startswith(
            ("state_space.C", "state_space.delay", "state_space.width", "state_space.tau")):
        return 1e-3, 0.0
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


def _scaled_from_mapping(d: dict) -> dict:
    """[state_space] rebuilt from the same file's unscaled SCR loop, full-scale level and peaks, as synth scales it."""
    import numpy as np

    from irtad.synth.checks import loop_of

    a_fs = 10 ** (d["input_range"]["scr"]["full_scale_db_re_dac"] / 20)
    lp = loop_of(d, "scr").scaled(np.ones(3), a_fs).scaled(1.0 / np.array(d["scaling"]["peaks_at_0dbfs_unscaled"]))
    A, Bu, Bd, C = lp.state_space()
    return {**{k: float(v) for k, v in lp.coeffs.items()}, "A": [[float(x) for x in r] for r in A],
            "B_u": [float(x) for x in Bu], "B_dac": [float(x) for x in Bd], "C": [float(x) for x in C]}


def _state_space_misses(d: dict) -> list[str]:
    want = _scaled_from_mapping(d)
    got = {k: d["state_space"][k] for k in want}
    return [m for k in want for m in differences(want[k], got[k], f"rebuilt.{k}")]


@pytest.mark.parametrize("which", ["committed", "regenerated"])
@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_state_space_is_the_mapping_scaled_by_the_peaks(regenerated, topo, which):
    """The 1e-3 tolerance on [state_space] between hosts stands only because it is the 1e-9 mapping scaled by the
    peaks: each file's [state_space] is rebuilt from its own mapping, full-scale level and peaks to 1e-9."""
    folder = DEFAULT_OUT if which == "committed" else regenerated
    assert _state_space_misses(tomllib.loads((folder / f"{topo}.toml").read_text())) == []


def test_state_space_rebuild_catches_a_moved_coefficient_and_a_moved_peak():
    d = tomllib.loads((DEFAULT_OUT / "cifb.toml").read_text())
    assert _state_space_misses(d) == []
    moved = tomllib.loads((DEFAULT_OUT / "cifb.toml").read_text())
    moved["state_space"]["c1"] *= 1 + 2e-9
    assert _state_space_misses(moved) != []
    moved = tomllib.loads((DEFAULT_OUT / "cifb.toml").read_text())
    moved["scaling"]["peaks_at_0dbfs_unscaled"][1] *= 1 + 2e-9
    assert _state_space_misses(moved) != []


def test_residuals_compare_as_rounding_and_a_real_residual_is_caught():
    base = {"mapping": {"scr": {"check_max_rel_l": 2.9e-15}}}
    assert differences(base, {"mapping": {"scr": {"check_max_rel_l": 1.8e-15}}}) == []
    assert differences(base, {"mapping": {"scr": {"check_max_rel_l": 2e-12}}}) != []


def test_state_space_between_hosts_is_held_to_the_peaks_tolerance():
    base = {"state_space": {"c1": 0.3184, "C": [0.0, 0.0, 1.0]}}
    assert differences(base, {"state_space": {"c1": 0.3184 * (1 + 5e-4), "C": [0.0, 0.0, 1.0]}}) == []
    assert differences(base, {"state_space": {"c1": 0.3184 * (1 + 2e-3), "C": [0.0, 0.0, 1.0]}}) != []
    assert differences(base, {"state_space": {"c1": 0.3184, "C": [0.0, 1e-6, 1.0]}}) != []


def test_comparison_catches_a_moved_coefficient_and_a_moved_sqnr():
    base = {"mapping": {"scr": {"k1": 0.05}}, "sqnr": {"peak_sqnr_db": 104.0}}
    moved = {"mapping": {"scr": {"k1": 0.05 * (1 + 2e-9)}}, "sqnr": {"peak_sqnr_db": 104.0}}
    assert differences(base, moved) != []
    moved = {"mapping": {"scr": {"k1": 0.05}}, "sqnr": {"peak_sqnr_db": 104.3}}
    assert differences(base, moved) != []
    assert differences(base, {"mapping": {"scr": {"k1": 0.05}}}) != []

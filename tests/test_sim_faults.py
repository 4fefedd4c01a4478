"""Planted fault on a copy: the DAC's polarity swapped in the behavioural loops
(tests/faults/sim_dac_polarity_swapped.patch). On the copy the row-4 estimator must report the loop unstable or a
peak SNDR below row 4's limit, so that its check (CornerEstimate.meets) fails, and the ideal loop of the sweeps must
be unstable at -6 dBFS (SCR and NRZ pulses); on the product the same reduced runs pass.

The reduced estimate: tt, one level (0 dBFS), one start phase, no noise split, the specification's record and seed.
The product passes it only without the measured amplifier's excess noise: the committed SKY130 integrator's
input-referred noise is near three times synth's amplifier target in band, and the estimate with it sits at row 4's
limit (about 80 dB at tt). So the estimator here reads a figure file written from the committed one with every
density (density_v_rthz and vn_1M, all corners) scaled by one factor, chosen so that the tt amplifier's own density
(irtad.sim.ampfile.density_at) carries synth's amplifier target in band (the least amp_target_rms of the two
coefficient files' sky130A parts), integrated from 1 Hz to the band edge. Gain, UGF and phase margin are the
measured ones. The copy reads the same file, so the fault alone tells the two apart.
"""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from copies import FAULTS_DIR, REPO, make_copy

PATCH = FAULTS_DIR / "sim_dac_polarity_swapped.patch"
FIG = REPO / "tests" / "cases" / "sim" / "integrator_sky130A.toml"
KIT = "sky130A"

PROBE = r"""
import json, sys
from dataclasses import replace
from pathlib import Path
from irtad.sim import coeffs, estimator, sweeps
from irtad.sim.ampfile import load_figures
from irtad.sim.params import settings, synth_settings
mod, meth = synth_settings()
sett = settings()
figs = load_figures(Path(sys.argv[1]), ("tt",))
out = {"limit": sett.row4_limit_db}
for topo in ("cifb", "ciff"):
    cf = coeffs.load(coeffs.default_path(topo), topo, mod)
    est = estimator.estimate_corner(cf, "sky130A", "tt", figs, mod, meth, sett, seed=sett.seed, levels=[0.0],
                                    phases=1, split=False)
    one = replace(meth, level_phases=1)
    ideal = {k: sweeps.level_table(cf.loop_fs(k), [-6.0], mod, one, seed=sett.seed)[0][1] for k in ("scr", "nrz")}
    out[topo] = {"stable": est.stable, "peak_sndr_db": est.peak_sndr_db, "levels": est.levels,
                 "meets": est.meets(sett.row4_limit_db), "ideal_sqnr_db": ideal}
print(json.dumps(out))
"""


def _probe(root: Path, fig: Path) -> dict:
    env = dict(os.environ, PYTHONPATH=str(root), OMP_NUM_THREADS="1")
    p = subprocess.run([sys.executable, "-c", PROBE, str(fig)], cwd=root, env=env, capture_output=True, text=True,
                       timeout=600)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout.strip().splitlines()[-1])


def amp_target_rms() -> float:
    """The least of synth's amplifier targets for the kit over the two coefficient files (V rms in band)."""
    vals = [tomllib.loads((REPO / "tests" / "cases" / "synth" / f"{t}.toml").read_text())["kit"][KIT]["noise"]
            ["amp_target_rms"] for t in ("cifb", "ciff")]
    return min(vals)


def inband_rms(fig, bw: float) -> float:
    from irtad.sim.ampfile import density_at

    f = np.logspace(0.0, math.log10(bw), 4001)
    return math.sqrt(float(np.trapezoid(density_at(fig, f) ** 2, f)))


def scaled_figures(out: Path) -> tuple[Path, float]:
    """The committed figure file with every density scaled (module docstring); returns (path, factor)."""
    from irtad.sim.ampfile import load_figures
    from irtad.sim.params import synth_settings

    mod, _ = synth_settings()
    k = amp_target_rms() / inband_rms(load_figures(FIG)["tt"], mod.bw)
    text = FIG.read_text()

    def scale_list(m):
        vals = [float(x) for x in m.group(2).replace(",", " ").split()]
        return m.group(1) + "[" + ", ".join(repr(v * k) for v in vals) + "]"

    new, n_lists = re.subn(r"(density_v_rthz = )\[([^\]]*)\]", scale_list, text)
    new, n_floor = re.subn(r"(?m)^(vn_1M = )(\S+)$", lambda m: m.group(1) + repr(float(m.group(2)) * k), new)
    assert n_lists == n_floor == 3
    out.write_text(new)
    return out, k


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return scaled_figures(tmp_path_factory.mktemp("fig") / "integrator_sky130A_scaled.toml")


@pytest.fixture(scope="module")
def faulty(tmp_path_factory, figures):
    copy = make_copy(tmp_path_factory.mktemp("dac_polarity"), PATCH)
    return _probe(copy, figures[0])


@pytest.fixture(scope="module")
def product(figures):
    return _probe(REPO, figures[0])


def test_the_scaled_figure_file_loads_and_carries_synths_target(figures):
    from irtad.sim.ampfile import load_figures
    from irtad.sim.params import synth_settings

    path, k = figures
    mod, _ = synth_settings()
    old, new = load_figures(FIG), load_figures(path)
    assert 0.2 < k < 0.6          # the measured amplifier is two to five times synth's target in band
    for c in ("tt", "ss", "ff"):
        assert new[c].white_floor == pytest.approx(k * old[c].white_floor, rel=1e-12)
        assert list(new[c].density) == pytest.approx([k * d for d in old[c].density], rel=1e-12)
        assert (new[c].dc_gain_db, new[c].ugf_hz, new[c].pm_deg) == (old[c].dc_gain_db, old[c].ugf_hz, old[c].pm_deg)
    assert inband_rms(new["tt"], mod.bw) == pytest.approx(amp_target_rms(), rel=1e-9)


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_dac_polarity_swapped_fails_the_row4_check(faulty, topo):
    r = faulty[topo]
    assert not r["stable"] or r["peak_sndr_db"] < faulty["limit"], r
    assert r["meets"] is False


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_dac_polarity_swapped_makes_the_ideal_loop_unstable(faulty, topo):
    assert faulty[topo]["ideal_sqnr_db"] == {"scr": None, "nrz": None}, faulty[topo]


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_the_product_passes_the_same_reduced_checks(product, topo):
    r = product[topo]
    assert r["stable"] and r["meets"] is True, r
    # with a margin, so that the pass is not the noise of one seed: synth designs for 3 dB above the limit
    assert r["peak_sndr_db"] >= product["limit"] + 2.0, r
    assert all(v is not None and v > product["limit"] for v in r["ideal_sqnr_db"].values()), r


def test_patch_says_it_is_a_deliberate_test_bug():
    text = PATCH.read_text()
    assert text.startswith("DELIBERATE TEST BUG")
    assert "diff --git a/irtad/sim/behav.py b/irtad/sim/behav.py" in text

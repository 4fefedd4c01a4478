"""Planted fault on a copy: the DAC's sign flipped in the synthesised loop (tests/faults/synth_dac_sign_flipped.patch).
The mapping check and the stability check must each fail on the copy, and pass on the product."""

from __future__ import annotations

import json
import os
import subprocess
import sys

import pytest

from copies import FAULTS_DIR, REPO, make_copy

PROBE = r"""
import json, sys
from irtad.synth import dtproto, mapping, search
from irtad.synth.closedform import check_mapping
from irtad.synth.loop import scr_pulse
from irtad.synth.params import SynthError, method, modulator
mod, meth = modulator(), method()
out = {}
for topo in ("cifb", "ciff"):
    lp = mapping.synthesize(topo, scr_pulse(mod), mod.prototype_h)
    chk = check_mapping(lp, dtproto.h_impulse(65)[1:], dtproto.ntf_impulse(65))
    try:
        r = search.input_range(lp, mod, meth)
        stable = r.largest_stable_db
    except SynthError as e:
        stable = "unstable: " + str(e)
    out[topo] = {"mapping_passed": chk.passed, "max_rel_l": chk.max_rel_l, "input_range": stable}
print(json.dumps(out))
"""


def _probe(root):
    env = dict(os.environ, PYTHONPATH=str(root), OMP_NUM_THREADS="1")
    p = subprocess.run([sys.executable, "-c", PROBE], cwd=root, env=env, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout.strip().splitlines()[-1])


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    copy = make_copy(tmp_path_factory.mktemp("dac_sign"), FAULTS_DIR / "synth_dac_sign_flipped.patch")
    return _probe(copy)


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_dac_sign_flipped_fails_the_mapping_check(faulty, topo):
    assert faulty[topo]["mapping_passed"] is False
    assert faulty[topo]["max_rel_l"] > 1.0


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_dac_sign_flipped_fails_the_stability_check(faulty, topo):
    assert str(faulty[topo]["input_range"]).startswith("unstable"), faulty[topo]


def test_the_product_passes_both_checks():
    out = _probe(REPO)
    for topo in ("cifb", "ciff"):
        assert out[topo]["mapping_passed"] is True
        assert isinstance(out[topo]["input_range"], float)


def test_patch_says_it_is_a_deliberate_test_bug():
    assert (FAULTS_DIR / "synth_dac_sign_flipped.patch").read_text().startswith("DELIBERATE TEST BUG")

"""`irtad synth` on bad input: one line on stderr naming the problem, exit 2, nothing written."""

from __future__ import annotations

import os
import subprocess
import sys

import pytest

from copies import REPO

BAD = [
    (["nokit"], "unknown topology 'nokit'"),
    (["cifb", "--fs", "0"], "--fs must be a positive number"),
    (["cifb", "--fs=-6.4e6"], "--fs must be a positive number"),
    (["cifb", "--fs", "fast"], "--fs must be a number"),
    (["ciff", "--bw", "0"], "--bw must be a positive number"),
    (["ciff", "--bw", "nan"], "--bw must be a positive number"),
    (["ciff", "--bw", "25k"], "--bw must be a number"),
    (["cifb", "--bw", "3.2e6"], "must be below fs/2"),
    (["cifb", "--fs", "40e3", "--bw", "25e3"], "must be below fs/2"),
    (["cifb", "--pdk", "nokit"], "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("args,message", BAD)
def test_bad_input_exits_2_with_one_line_and_writes_nothing(args, message, tmp_path):
    out = tmp_path / "out"
    env = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(REPO))
    p = subprocess.run([sys.executable, "-m", "irtad.cli", "synth", *args, "--out", str(out)], cwd=tmp_path,
                       env=env, capture_output=True, text=True, timeout=120)
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], p.stderr
    assert p.stdout == ""
    assert not out.exists()

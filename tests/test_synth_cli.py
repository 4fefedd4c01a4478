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
    # a band one bin of the record too narrow for the test tones moved with it (122 of the 123 bins synth needs)
    (["cifb", "--bw", "12011"], "synth supports a band of at least 123 bins of the record, bw from 12011.7 Hz"),
    (["ciff", "--bw", "1e3"], "synth supports a band of at least 123 bins of the record, bw from 12011.7 Hz"),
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


# ---- where a run writes: the reference run into tests/cases/synth, any other run under <build>/synth ---------------

COMMITTED = REPO / "tests" / "cases" / "synth"


@pytest.fixture
def stand_ins(monkeypatch):
    """The synthesis replaced by stand-ins (nothing is computed or written): records where the file would go."""
    from irtad.synth import design, rc_corners, report

    seen: dict = {}
    monkeypatch.setattr(design, "synth_topology", lambda topo, mod, meth: ("topology", topo, mod, meth))
    monkeypatch.setattr(design, "synth_kit", lambda t, k, *a: ("kit", k))
    for name in ("measure_rc", "densities", "measure_rc_envelope"):
        monkeypatch.setattr(rc_corners, name, lambda k: None)
    monkeypatch.setattr(report, "tables", lambda t, kd: "tables")

    def write(t, kd, out_dir):
        seen.update(out=out_dir, kits=[k for _, k in kd], mod=t[2], meth=t[3])
        return out_dir / f"{t[1]}.toml"

    monkeypatch.setattr(report, "write", write)
    return seen


def _synth(args, capsys):
    from irtad import cli

    code = cli.main(["synth", *args])
    out, err = capsys.readouterr()
    return code, out, err


# options at the reference run's values, spelled out or left out: the committed folder is the default
REFERENCE_ARGS = [[], ["--fs", "6.4e6", "--bw", "25e3"], ["--fs", "6400000"], ["--bw", "25000.0"]]


@pytest.mark.parametrize("args", REFERENCE_ARGS, ids=[" ".join(a) or "defaults" for a in REFERENCE_ARGS])
def test_the_reference_run_writes_the_committed_folder_for_every_kit(args, stand_ins, capsys, tmp_path):
    from irtad.spec import load_spec

    code, out, err = _synth(["cifb", *args, "--build", str(tmp_path / "build")], capsys)
    assert code == 0, err
    assert stand_ins["out"] == COMMITTED and stand_ins["kits"] == list(load_spec()["kits"])
    assert "not the reference run" not in out


# one option just off the reference's, each kind: the file goes under <build>/synth and the command says so
NOT_REFERENCE = [
    (["--fs", "6.4000001e6"], "--fs 6400000.1 (reference: 6400000)"),
    (["--fs", "3.2e6"], "--fs 3200000 (reference: 6400000)"),
    (["--bw", "25001"], "--bw 25001 (reference: 25000)"),
    (["--bw", "20e3"], "--bw 20000 (reference: 25000)"),
    (["--pdk", "sky130A"], "--pdk sky130A (reference: every kit"),
    (["--pdk", "ihp-sg13g2"], "--pdk ihp-sg13g2 (reference: every kit"),
]


@pytest.mark.parametrize("args,named", NOT_REFERENCE, ids=[" ".join(a) for a, _ in NOT_REFERENCE])
def test_a_run_that_is_not_the_reference_writes_under_build_and_says_so(args, named, stand_ins, capsys, tmp_path):
    build = tmp_path / "build"
    code, out, err = _synth(["ciff", *args, "--build", str(build)], capsys)
    assert code == 0, err
    assert stand_ins["out"] == build / "synth"
    line = [ln for ln in out.splitlines() if "not the reference run" in ln]
    assert len(line) == 1 and named in line[0] and str(COMMITTED / "ciff.toml") in line[0] and "unchanged" in line[0]


@pytest.mark.parametrize("args,named", NOT_REFERENCE, ids=[" ".join(a) for a, _ in NOT_REFERENCE])
def test_a_run_that_is_not_the_reference_may_not_write_the_committed_folder(args, named, stand_ins, capsys, tmp_path):
    for out_dir in (str(COMMITTED), str(COMMITTED) + "/", os.path.relpath(COMMITTED)):
        code, out, err = _synth(["cifb", *args, "--out", out_dir], capsys)
        assert code == 2, (out, err)
        lines = err.strip().splitlines()
        assert len(lines) == 1 and "not the reference run" in lines[0] and named in lines[0], err
        assert out == "" and "out" not in stand_ins


def test_out_names_another_folder_for_any_run(stand_ins, capsys, tmp_path):
    code, _, err = _synth(["cifb", "--pdk", "sky130A", "--out", str(tmp_path / "mine")], capsys)
    assert code == 0 and stand_ins["out"] == tmp_path / "mine", err
    code, _, err = _synth(["cifb", "--out", str(tmp_path / "ref")], capsys)
    assert code == 0 and stand_ins["out"] == tmp_path / "ref", err


def test_one_kit_run_leaves_the_committed_file_and_agrees_with_its_kit_part(tmp_path):
    """A real run of one kit in a copy of the project (README's `--pdk`): the copy's committed file is unchanged
    byte for byte, the run's file is under the build folder, and its kit part equals the committed file's (the
    synthesis of a kit does not depend on the other kits)."""
    import tomllib

    from copies import make_copy, run_irtad

    copy = make_copy(tmp_path / "copy")
    before = (copy / "tests" / "cases" / "synth" / "cifb.toml").read_bytes()
    p = run_irtad(copy, "synth", "cifb", "--pdk", "sky130A", timeout=600)
    assert p.returncode == 0, p.stderr
    assert (copy / "tests" / "cases" / "synth" / "cifb.toml").read_bytes() == before
    assert "irtad synth: wrote build/synth/cifb.toml" in p.stdout
    mine = tomllib.loads((copy / "build" / "synth" / "cifb.toml").read_text())
    ref = tomllib.loads(before.decode())
    assert set(mine["kit"]) == {"sky130A"}
    from test_synth_file import differences

    assert differences(ref["kit"]["sky130A"], mine["kit"]["sky130A"], "kit.sky130A") == []
    assert differences(ref["mapping"], mine["mapping"], "mapping") == []


# ---- the test tones move with the band --------------------------------------------------------------------------

@pytest.mark.parametrize("bw", ["25e3", "24e3", "12012", "1e6"])
def test_the_test_tones_sit_at_the_specifications_fractions_of_the_band(bw, stand_ins, capsys, tmp_path):
    """A run at another band synthesises with each test tone at the fraction of the band it has in the
    specification's (the reference run: the specification's tones); 12012 Hz is the first whole Hz of the 123 bins
    synth needs at the specification's fs."""
    from irtad.synth.params import method

    code, out, err = _synth(["cifb", "--bw", bw, "--build", str(tmp_path / "build")], capsys)
    assert code == 0, err
    spec_meth, k = method(), float(bw) / 25e3
    meth = stand_ins["meth"]
    assert meth.tone_freqs == pytest.approx([f * k for f in spec_meth.tone_freqs], rel=1e-12)
    assert meth.peak_tone_freq == pytest.approx(spec_meth.peak_tone_freq * k, rel=1e-12)
    if bw == "25e3":
        assert meth == spec_meth

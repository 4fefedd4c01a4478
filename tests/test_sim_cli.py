"""`irtad sim` on bad input: exit 2 with one line on stderr naming the problem, before anything runs and with
nothing written; the values just inside each limit pass the checks; negative values as a separate argument
(`--rc-spread -0.3:0.5`) are parsed (irtad.cli._join_negative_values).

Run in-process (irtad.cli.main). "Before anything runs" is shown by replacing irtad.sim.main.compute, the only
entry to the sweeps and the estimator, with a stand-in that records its call and stops with a marked error: a bad
input must never reach it, a good one reaches it once (and then the command exits 1 with the marked error)."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from irtad import cli
from irtad.sim import main as sim_main

MARK = "stand-in for compute: the checks passed"
REPO = Path(__file__).resolve().parent.parent


class Reached(Exception):
    pass


@pytest.fixture
def calls(monkeypatch):
    seen = []

    def stand_in(cf, figs, mod, meth, sett, opt):
        seen.append({"topology": cf.topology, "opt": opt, "record": meth.record, "figs": figs})
        raise Reached(MARK)

    monkeypatch.setattr(sim_main, "compute", stand_in)
    return seen


def run(args: list[str], tmp_path: Path, capsys) -> tuple[int, str, str]:
    code = cli.main(["sim", *args, "--build", str(tmp_path / "build"), "--out", str(tmp_path / "out")])
    out, err = capsys.readouterr()
    return code, out, err


def _missing(tmp_path: Path) -> str:
    return str(tmp_path / "no_such_file.toml")


# (arguments, a part of the one line on stderr); "{missing}" is a file that does not exist
BAD = [
    ([], "--model must be one of behav"),
    (["--model", "spice"], "--model must be one of behav (found 'spice')"),
    (["--model", ""], "--model must be one of behav"),
    (["--model", "behav", "--topology", "nokit"], "--topology must be cifb, ciff or cifb,ciff (found 'nokit')"),
    (["--model", "behav", "--topology", "cifb,nokit"], "--topology must be"),
    (["--model", "behav", "--topology", "CIFB"], "--topology must be"),
    (["--model", "behav", "--topology", ","], "--topology must be"),
    (["--model", "behav", "--rc-spread", "abc:def"], "--rc-spread must hold numbers, found 'abc:def'"),
    (["--model", "behav", "--rc-spread", "-0.3:nan"], "--rc-spread must hold finite numbers"),
    (["--model", "behav", "--rc-spread", "-0.3:inf"], "--rc-spread must hold finite numbers"),
    (["--model", "behav", "--rc-spread", "0.1:0.5"], "--rc-spread must run from above -1 through 0"),
    (["--model", "behav", "--rc-spread", "0:0.5"], "--rc-spread must run from above -1 through 0"),
    (["--model", "behav", "--rc-spread", "-1:0.5"], "--rc-spread must run from above -1 through 0"),
    (["--model", "behav", "--rc-spread", "-0.3:0"], "--rc-spread must run from above -1 through 0"),
    (["--model", "behav", "--rc-spread", "-0.3:0.5:0"], "--rc-spread must run from above -1 through 0 with a "
                                                        "positive step"),
    (["--model", "behav", "--rc-spread", "-0.3:0.5:-0.05"], "positive step"),
    (["--model", "behav", "--rc-spread", "-0.3"], "--rc-spread must be 2 or 3 numbers separated by ':'"),
    (["--model", "behav", "--rc-spread", "-0.3:0.5:0.05:1"], "--rc-spread must be 2 or 3 numbers"),
    (["--model", "behav", "--levels", "a:b:c"], "--levels must hold numbers"),
    (["--model", "behav", "--levels", "-100:0"], "--levels must be 3 numbers"),
    (["--model", "behav", "--levels", "-100:0:2:1"], "--levels must be 3 numbers"),
    (["--model", "behav", "--levels", "0:-100:2"], "--levels must be FROM < TO with a positive STEP"),
    (["--model", "behav", "--levels", "-100:-100:2"], "--levels must be FROM < TO"),
    (["--model", "behav", "--levels", "-100:0:0"], "--levels must be FROM < TO with a positive STEP"),
    (["--model", "behav", "--jitter", "-0.001"], "--jitter must be a sigma from 0 to 0.03 Ts"),
    (["--model", "behav", "--jitter", "0.0301"], "--jitter must be a sigma from 0 to 0.03 Ts"),
    (["--model", "behav", "--jitter", "0.1"], "--jitter must be a sigma from 0 to 0.03 Ts"),
    (["--model", "behav", "--jitter", "small"], "--jitter must hold numbers"),
    (["--model", "behav", "--jitter", "nan"], "--jitter must hold finite numbers"),
    (["--model", "behav", "--seed", "1.5"], "--seed must be an integer >= 0 (found '1.5')"),
    (["--model", "behav", "--seed", "seven"], "--seed must be an integer >= 0"),
    (["--model", "behav", "--seed", "-1"], "--seed must be an integer >= 0"),
    (["--model", "behav", "--seed", "1e3"], "--seed must be an integer >= 0"),
    (["--model", "behav", "--seed", "\u00b2"], "--seed must be an integer >= 0"),     # a digit str.isdigit takes
    (["--model", "behav", "--samples", "\u00b9\u2070\u2070"], "--samples must be a power of 2"),
    (["--model", "behav", "--samples", "50000"], "--samples must be a power of 2"),
    (["--model", "behav", "--samples", "65535"], "--samples must be a power of 2"),
    (["--model", "behav", "--samples", "lots"], "--samples must be a power of 2"),
    (["--model", "behav", "--samples", "2048"], "--samples must be a power of 2 of at least 4096"),
    (["--model", "behav", "--samples", "0"], "--samples must be a power of 2"),
    # long enough for the record, too short for the test tones: 1.3 kHz falls below bin 6
    (["--model", "behav", "--samples", "16384"], "--samples 16384: test tone 1300 Hz"),
    (["--model", "behav", "--samples", "4096"], "--samples 4096: test tone 1300 Hz"),
    (["--model", "behav", "--pdk", "nokit"], "unknown kit 'nokit'"),
    (["--model", "behav", "--topology", "cifb", "--coeffs", "{missing}"], "coefficient file {missing} cannot be "
                                                                         "read"),
    (["--model", "behav", "--amp-figures", "{missing}"], "amplifier-figure file {missing} is missing"),
    (["--model", "behav", "--coeffs", "{cifb}"], "--coeffs names one topology's file: give one --topology"),
    (["--model", "behav", "--topology", "cifb,ciff", "--coeffs", "{cifb}"], "--coeffs names one topology's file"),
    (["--model", "behav", "--topology", "ciff", "--coeffs", "{cifb}"], "it holds topology 'cifb', not 'ciff'"),
]


def _fill(items: list[str], tmp_path: Path) -> list[str]:
    cifb = str(REPO / "tests" / "cases" / "synth" / "cifb.toml")
    return [a.replace("{missing}", _missing(tmp_path)).replace("{cifb}", cifb) for a in items]


@pytest.mark.parametrize("args,message", BAD, ids=[" ".join(b[0]) or "no arguments" for b in BAD])
def test_bad_input_exits_2_with_one_line_before_anything_runs(args, message, tmp_path, capsys, calls):
    code, out, err = run(_fill(args, tmp_path), tmp_path, capsys)
    assert code == 2, (code, out, err)
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("irtad sim: "), err
    assert _fill([message], tmp_path)[0] in lines[0], err
    assert out == ""
    assert calls == []
    assert not (tmp_path / "build").exists() and not (tmp_path / "out").exists()


def test_a_figure_file_without_a_corner_the_estimator_runs_exits_2_before_anything_runs(tmp_path, capsys, calls):
    """The estimator runs tt, ss and ff: a figure file holding tt and ff only is refused at the start, not after
    the sweeps."""
    text = (REPO / "tests" / "cases" / "sim" / "integrator_sky130A.toml").read_text()
    head, rest = text.split("[corner.ss]", 1)
    rest = rest.split("[corner.ff]", 1)[1]
    p = tmp_path / "two_corners.toml"
    p.write_text(head.replace('corners = ["tt", "ss", "ff"]', 'corners = ["tt", "ff"]') + "[corner.ff]" + rest)
    code, out, err = run(["--model", "behav", "--amp-figures", str(p)], tmp_path, capsys)
    assert code == 2 and calls == [], err
    lines = err.strip().splitlines()
    assert len(lines) == 1 and "corner ss" in lines[0] and str(p) in lines[0], err


# values just inside each limit: the checks pass and compute is reached with them
GOOD = [
    (["--rc-spread", "-0.99:0.01"], lambda c: c["opt"].rc_spread == (-0.99, 0.01)),
    (["--rc-spread", "-0.3:0.5:0.1"], lambda c: c["opt"].rc_spread == (-0.3, 0.5) and c["opt"].rc_step == 0.1),
    (["--levels", "-20:-19:0.5"], lambda c: c["opt"].levels == (-20.0, -19.0, 0.5)),
    (["--jitter", "0.03"], lambda c: c["opt"].jitter == 0.03),
    (["--jitter", "0"], lambda c: c["opt"].jitter == 0.0),
    (["--seed", "0"], lambda c: c["opt"].seed == 0),
    (["--seed", "123"], lambda c: c["opt"].seed == 123),
    (["--samples", "32768"], lambda c: c["record"] == 32768),
]


@pytest.mark.parametrize("args,check", GOOD, ids=[" ".join(g[0]) for g in GOOD])
def test_values_just_inside_the_limits_pass_the_checks(args, check, tmp_path, capsys, calls):
    code, out, err = run(["--model", "behav", "--topology", "cifb", *args], tmp_path, capsys)
    assert code == 1 and MARK in err, (code, err)
    assert len(calls) == 1 and calls[0]["topology"] == "cifb"
    assert check(calls[0]), calls[0]


def test_defaults_are_the_specifications(tmp_path, capsys, calls):
    from irtad.sim.params import settings

    s = settings()
    code, _, err = run(["--model", "behav", "--topology", "ciff"], tmp_path, capsys)
    assert code == 1 and MARK in err
    opt = calls[0]["opt"]
    assert (opt.rc_spread, opt.rc_step, opt.levels, opt.jitter, opt.seed, opt.kit) == (
        s.rc_spread, s.rc_step, s.levels_dbfs, 0.0, s.seed, "sky130A")


# ---- negative values as their own argument -------------------------------------------------------------------------

@pytest.mark.parametrize("argv,key,value", [
    (["--rc-spread", "-0.3:0.5"], "rc_spread", "-0.3:0.5"),
    (["--rc-spread=-0.3:0.5"], "rc_spread", "-0.3:0.5"),
    (["--rc-spread", "-.3:.5:.05"], "rc_spread", "-.3:.5:.05"),
    (["--levels", "-100:0:2"], "levels", "-100:0:2"),
    (["--levels=-100:0:2"], "levels", "-100:0:2"),
    (["--jitter", "-0.001"], "jitter", "-0.001"),
])
def test_negative_values_parse_as_one_token_and_as_two(argv, key, value):
    joined = cli._join_negative_values(["sim", "--model", "behav", *argv])
    args = cli.parser().parse_args(joined)
    assert getattr(args, key) == value
    assert args.model == "behav"


def test_without_the_join_argparse_would_take_the_value_for_an_option():
    """The reason for the join: argparse alone refuses `--rc-spread -0.3:0.5` (exit 2 from argparse)."""
    with pytest.raises(SystemExit) as e:
        cli.parser().parse_args(["sim", "--model", "behav", "--rc-spread", "-0.3:0.5"])
    assert e.value.code == 2


def test_the_join_leaves_other_arguments_alone():
    argv = ["sim", "--model", "behav", "--topology", "cifb", "--rc-spread", "--levels", "-100:0:2", "--seed", "7"]
    assert cli._join_negative_values(argv) == ["sim", "--model", "behav", "--topology", "cifb", "--rc-spread",
                                               "--levels=-100:0:2", "--seed", "7"]
    # a value that is an option name, not a number, is not joined
    assert cli._join_negative_values(["--rc-spread", "--jitter", "0.01"]) == ["--rc-spread", "--jitter", "0.01"]
    # the last argument has no value to join
    assert cli._join_negative_values(["sim", "--rc-spread"]) == ["sim", "--rc-spread"]


@pytest.mark.parametrize("form", [["--rc-spread", "-0.3:0.5"], ["--rc-spread=-0.3:0.5"]])
def test_rc_spread_with_a_negative_low_end_reaches_compute_in_both_forms(form, tmp_path, capsys, calls):
    code, out, err = run(["--model", "behav", "--topology", "cifb", *form, "--levels", "-60:0:2"], tmp_path, capsys)
    assert code == 1 and MARK in err, err
    assert calls[0]["opt"].rc_spread == (-0.3, 0.5) and calls[0]["opt"].levels == (-60.0, 0.0, 2.0)


def test_bad_input_through_the_installed_command_exits_2_with_one_line(tmp_path):
    """The same check as a user runs it (a fresh interpreter, `python -m irtad.cli`), for one case."""
    env = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(REPO))
    p = subprocess.run([sys.executable, "-m", "irtad.cli", "sim", "--model", "behav", "--rc-spread", "-1.5:0.5",
                        "--build", str(tmp_path / "build"), "--out", str(tmp_path / "out")], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 2, (p.stdout, p.stderr)
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "--rc-spread must run from above -1 through 0" in lines[0], p.stderr
    assert p.stdout == "" and not (tmp_path / "build").exists()


def test_the_speed_benchmark_runs_and_prints_each_loop(tmp_path):
    """benchmarks/sim_speed.py on the shortest record `irtad sim` takes (nothing judged: it runs, and prints one line
    per loop); a record it cannot use exits 2."""
    env = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(REPO))
    p = subprocess.run([sys.executable, str(REPO / "benchmarks" / "sim_speed.py"), "--samples", "32768"], cwd=tmp_path,
                       env=env, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.strip().splitlines()
    assert [ln[:3] for ln in lines[1:]] == ["(a)", "(b)", "(c)", "(d)"], p.stdout
    assert all("samples/s (whole run)" in ln for ln in lines[1:])
    for n, why in (("5000", "power of 2"), ("16384", "test tone 1300 Hz")):
        bad = subprocess.run([sys.executable, str(REPO / "benchmarks" / "sim_speed.py"), "--samples", n],
                             cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
        assert bad.returncode == 2 and why in bad.stderr, bad.stderr


# ---- where a run writes: the reference run into tests/cases/sim, any other run under <build>/sim ------------------

COMMITTED = REPO / "tests" / "cases" / "sim"


@pytest.fixture
def writes(monkeypatch):
    """compute, the tables and the writer replaced by stand-ins (nothing runs or is written): records where each
    topology's summary would go and the options it would record."""
    from irtad.sim import report

    seen = []
    monkeypatch.setattr(sim_main, "compute", lambda cf, figs, mod, meth, sett, opt: {"topology": cf.topology})
    monkeypatch.setattr(report, "tables", lambda r: "tables")

    def write(r, build, out_dir, command, seed, commit, options):
        seen.append({"topology": r["topology"], "out": Path(out_dir), "options": options, "build": Path(build)})
        return Path(build) / "sim" / r["topology"], Path(out_dir) / f"{r['topology']}.toml"

    monkeypatch.setattr(report, "write", write)
    return seen


def _sim(args, capsys, tmp_path, out=None):
    argv = ["sim", "--model", "behav", *args, "--build", str(tmp_path / "build")] + (["--out", out] if out else [])
    code = cli.main(argv)
    o, e = capsys.readouterr()
    return code, o, e


# options given at the reference run's values, or left out
REFERENCE_ARGS = [
    [], ["--topology", "cifb"], ["--topology", "ciff"], ["--seed", "7"], ["--samples", "65536"], ["--jitter", "0"],
    ["--rc-spread", "-0.3:0.5"], ["--rc-spread", "-0.3:0.5:0.05"], ["--levels", "-100:0:2"], ["--pdk", "sky130A"],
    ["--topology", "cifb", "--coeffs", str(REPO / "tests" / "cases" / "synth" / "cifb.toml")],
    ["--amp-figures", str(COMMITTED / "integrator_sky130A.toml")],
]


@pytest.mark.parametrize("args", REFERENCE_ARGS, ids=[" ".join(a)[-40:] or "defaults" for a in REFERENCE_ARGS])
def test_the_reference_run_writes_the_committed_folder(args, writes, capsys, tmp_path):
    code, out, err = _sim(args, capsys, tmp_path)
    assert code == 0, err
    assert writes and all(w["out"] == COMMITTED for w in writes)
    from irtad.sim.reference import reference_options

    assert all(w["options"] == reference_options(w["topology"]) for w in writes)
    assert "not the reference run" not in out


def _copy(tmp_path: Path, rel: str) -> str:
    p = tmp_path / Path(rel).name
    p.write_bytes((REPO / rel).read_bytes())
    return str(p)


# one option just off the reference's, each option: (arguments, what the message names)
NOT_REFERENCE = [
    (["--seed", "8"], "--seed 8 (reference: 7)"),
    (["--samples", "32768"], "--samples 32768 (reference: 65536)"),
    (["--samples", "131072"], "--samples 131072 (reference: 65536)"),
    (["--jitter", "1e-9"], "--jitter 1e-09 (reference: 0)"),
    (["--rc-spread", "-0.3:0.51"], "--rc-spread -0.3:0.51 (reference: -0.3:0.5)"),
    (["--rc-spread", "-0.29:0.5"], "--rc-spread -0.29:0.5 (reference: -0.3:0.5)"),
    (["--rc-spread", "-0.3:0.5:0.1"], "--rc-spread step 0.1 (reference: 0.05)"),
    (["--levels", "-10:0:5"], "--levels -10:0:5 (reference: -100:0:2)"),
    (["--levels", "-100:0:2.5"], "--levels -100:0:2.5 (reference: -100:0:2)"),
    (["--topology", "cifb", "--coeffs", "{copy:tests/cases/synth/cifb.toml}"], "--coeffs "),
    (["--amp-figures", "{copy:tests/cases/sim/integrator_sky130A.toml}"], "--amp-figures "),
]


def _fill_copy(args: list[str], tmp_path: Path) -> list[str]:
    return [_copy(tmp_path, a[6:-1]) if a.startswith("{copy:") else a for a in args]


@pytest.mark.parametrize("args,named", NOT_REFERENCE, ids=[" ".join(a)[-40:] for a, _ in NOT_REFERENCE])
def test_a_run_that_is_not_the_reference_writes_under_build_and_says_so(args, named, writes, capsys, tmp_path):
    code, out, err = _sim(_fill_copy(args, tmp_path), capsys, tmp_path)
    assert code == 0, err
    assert writes and all(w["out"] == tmp_path / "build" / "sim" for w in writes)
    lines = [ln for ln in out.splitlines() if "not the reference run" in ln]
    assert len(lines) == len(writes) and all(named in ln and "unchanged" in ln for ln in lines), out
    for w, ln in zip(writes, lines):
        assert str(COMMITTED / f"{w['topology']}.toml") in ln


@pytest.mark.parametrize("args,named", NOT_REFERENCE, ids=[" ".join(a)[-40:] for a, _ in NOT_REFERENCE])
def test_a_run_that_is_not_the_reference_may_not_write_the_committed_folder(args, named, writes, capsys, tmp_path):
    for out_dir in (str(COMMITTED), str(COMMITTED) + "/", os.path.relpath(COMMITTED)):
        code, out, err = _sim(_fill_copy(args, tmp_path), capsys, tmp_path, out=out_dir)
        assert code == 2, (out, err)
        lines = err.strip().splitlines()
        assert len(lines) == 1 and "not the reference run" in lines[0] and named in lines[0], err
        assert out == "" and writes == []


def test_the_summary_records_the_options_a_run_was_given(writes, capsys, tmp_path):
    code, _, err = _sim(["--topology", "ciff", "--samples", "32768", "--seed", "3", "--levels", "-10:0:5",
                         "--rc-spread", "-0.1:0.1:0.1", "--jitter", "0.001"], capsys, tmp_path)
    assert code == 0, err
    o = writes[0]["options"]
    assert (o["samples"], o["seed"], o["levels_dbfs"], o["rc_spread"], o["rc_step"], o["jitter"], o["pdk"]) == (
        32768, 3, [-10.0, 0.0, 5.0], [-0.1, 0.1], 0.1, 0.001, "sky130A")
    assert o["coeffs"] == "tests/cases/synth/ciff.toml" and o["amp_figures"] == "tests/cases/sim/integrator_sky130A.toml"

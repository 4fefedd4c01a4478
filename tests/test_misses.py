"""Listed misses fail only by the verdict they name.

Each test here runs pytest on a small project written in a temporary folder: a copy of tests/conftest.py and
tests/verdicts.py (the mechanism itself), a misses list naming the cases, and test cases written for this test.
"""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from irtad.unmet import RecordError, load_misses

TESTS = Path(__file__).resolve().parent

CASES = '''
import pytest
from verdicts import FaultNotCaught


@pytest.fixture
def crashes():
    raise RuntimeError("set-up crashed")


@pytest.fixture
def asserts():
    assert 1 == 2, "a plain assert in a fixture"


def test_verdict():
    raise FaultNotCaught("the planted fault passed")


def test_crash():
    raise RuntimeError("crashed before the verdict")


def test_plain_assert():
    assert 1 == 2, "a plain assert, not the verdict"


def test_setup_error(crashes):
    raise FaultNotCaught("never reached")


def test_setup_assert(asserts):
    raise FaultNotCaught("never reached")


def test_passes():
    pass


def test_times_out():
    raise TimeoutError("the bench timed out")


def test_unlisted_verdict():
    raise FaultNotCaught("not listed: fails as any failure")
'''

LISTED = ["test_verdict", "test_crash", "test_plain_assert", "test_setup_error", "test_setup_assert", "test_passes",
          "test_times_out"]


def misses_toml(names, raises="FaultNotCaught") -> str:
    return "".join(f'[[miss]]\ntest = "tests/test_cases.py::{n}"\nraises = "{raises}"\n'
                   f'reason = """listed for this test"""\n\n' for n in names)


def project(tmp_path: Path, misses: str | None) -> Path:
    root = tmp_path / "proj"
    (root / "tests").mkdir(parents=True)
    (root / "pytest.ini").write_text("[pytest]\n")
    shutil.copy(TESTS / "conftest.py", root / "tests" / "conftest.py")
    shutil.copy(TESTS / "verdicts.py", root / "tests" / "verdicts.py")
    (root / "tests" / "test_cases.py").write_text(CASES)
    if misses is not None:
        (root / "tests" / "misses.toml").write_text(misses)
    return root


def run_pytest(root: Path, *select: str) -> tuple[int, dict[str, str], str]:
    targets = [f"tests/test_cases.py::{s}" for s in select] or ["tests"]
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-rA", "-q", "--rootdir",
                        str(root), "-c", str(root / "pytest.ini"), *targets], cwd=root, capture_output=True,
                       text=True, timeout=300)
    outcome = {}
    for m in re.finditer(r"^(PASSED|FAILED|ERROR|XFAIL|XPASS|SKIPPED) tests/test_cases\.py::(\w+)", p.stdout, re.M):
        outcome.setdefault(m.group(2), m.group(1))
    return p.returncode, outcome, p.stdout + p.stderr


def test_a_listed_miss_counts_only_when_it_fails_by_its_verdict(tmp_path):
    status, outcome, out = run_pytest(project(tmp_path, misses_toml(LISTED)))
    assert outcome == {
        "test_verdict": "XFAIL",
        "test_crash": "FAILED",
        "test_plain_assert": "FAILED",
        "test_setup_error": "ERROR",
        "test_setup_assert": "ERROR",
        "test_passes": "FAILED",          # strict: a listed miss that passes must be taken off the list
        "test_times_out": "FAILED",
        "test_unlisted_verdict": "FAILED",
    }, out
    assert status == 1, out


@pytest.mark.parametrize("case", ["test_crash", "test_plain_assert", "test_setup_error", "test_setup_assert",
                                  "test_passes", "test_times_out"])
def test_one_listed_case_that_does_not_fail_by_its_verdict_fails_the_run(tmp_path, case):
    status, outcome, out = run_pytest(project(tmp_path, misses_toml(LISTED)), "test_verdict", case)
    assert outcome["test_verdict"] == "XFAIL" and outcome[case] in ("FAILED", "ERROR"), out
    assert status == 1, out


def test_a_run_whose_listed_misses_fail_by_their_verdict_passes(tmp_path):
    status, outcome, out = run_pytest(project(tmp_path, misses_toml(LISTED)), "test_verdict")
    assert outcome == {"test_verdict": "XFAIL"}, out
    assert status == 0, out


@pytest.mark.parametrize("misses,why", [
    (None, "is missing"),
    ("", "no [[miss]] entries"),
    ("[[miss]\n", "not readable TOML"),
    (misses_toml(["test_verdict"]).replace("[[miss]]", "[[misses]]"), "unknown table or key misses"),
    (misses_toml(["test_verdict"]).replace('raises = "FaultNotCaught"\n', ""), "has keys"),
    (misses_toml(["test_verdict"], raises="AssertionError"), "not one of the verdict errors"),
    (misses_toml(["test_verdict"], raises="VerdictError"), "not one of the verdict errors"),
    (misses_toml(["test_verdict"]).replace("tests/test_cases.py::", "test_cases.py::"), "not a test node id"),
    (misses_toml(["test_verdict", "test_verdict"]), "listed twice"),
])
def test_a_missing_or_garbled_misses_list_stops_the_run(tmp_path, misses, why):
    status, outcome, out = run_pytest(project(tmp_path, misses), "test_passes")
    assert status != 0 and outcome == {}, out
    assert why in out, out


def test_an_empty_misses_list_written_as_such_runs(tmp_path):
    status, outcome, out = run_pytest(project(tmp_path, "miss = []\n"), "test_passes")
    assert status == 0 and outcome == {"test_passes": "PASSED"}, out


def test_the_project_misses_name_tests_that_exist_and_a_verdict_error():
    from verdicts import VERDICTS, VerdictError

    misses = load_misses()
    assert misses
    for m in misses:
        path, _, name = m["test"].partition("::")
        func = name.split("[")[0]
        assert re.search(rf"^def {re.escape(func)}\(", (TESTS.parent / path).read_text(), re.M), m["test"]
        assert issubclass(VERDICTS[m["raises"]], VerdictError) and VERDICTS[m["raises"]] is not VerdictError


def test_load_misses_refuses_a_missing_file(tmp_path):
    with pytest.raises(RecordError):
        load_misses(tmp_path / "misses.toml")

"""Listed misses, and how the tests are shared among the worker processes of `make test`.

Listed misses (tests/misses.toml) run as strict expected failures that must fail by their named verdict.
Each listed test gets xfail(strict=True, raises=<its verdict error>): it passes CI only by failing with that
error (tests/verdicts.py). A listed test that passes, crashes, fails a plain assert, or errors in set-up fails
the run. A misses list that is missing or garbled, or names a verdict error that does not exist, stops the run
before any test runs.

Workers: `make test` runs the tests in two processes (pytest-xdist, `--dist loadgroup`). Each test is given a
group (an xdist_group mark), and the tests of one group run in one worker, one after another, so that a fixture
they share is made once: the tests of one file form one group, except in the files of SPLIT, where the tests that
share a module fixture's value (the flow of one kit, one planted fault on one kit) form a group, and each other
test is a group of its own. The groups of SPLIT go first (`--no-loadscope-reorder` keeps this order, _rank): they hold
the flow runs, the longest groups; each worker takes the next group in the queue when it has run out.
"""

import os
import re
from pathlib import Path

import pytest

from irtad.unmet import RecordError, load_misses
from verdicts import VERDICTS, VerdictError

MISSES_FILE = Path(__file__).parent / "misses.toml"


def listed_misses(path: Path = MISSES_FILE) -> dict[str, tuple[type[VerdictError], str]]:
    """Node id -> (verdict error, reason) of every listed miss; pytest.UsageError when the list cannot be read."""
    try:
        misses = load_misses(path)
    except RecordError as e:
        raise pytest.UsageError(f"listed misses: {e}") from e
    out = {}
    for m in misses:
        err = VERDICTS.get(m["raises"])
        if err is None:
            raise pytest.UsageError(f"listed misses: {m['test']} names raises = '{m['raises']}', not one of the "
                                    f"verdict errors {sorted(VERDICTS)}")
        out[m["test"]] = (err, " ".join(m["reason"].split()))
    return out


MISSES_KEY = pytest.StashKey[dict]()
CROSS_MARK = "cross_corners"
# The tests of the cross corners left out of a run without --full, one node id per line: written by the process
# that collects (each xdist worker, or pytest itself without workers) and printed at the run's end, since under
# xdist the process that prints the summary collects nothing itself.
# (IRTAD_TESTS_LEFT_OUT names another file, for a test that runs pytest inside the run.)
LEFT_OUT = Path(os.environ.get("IRTAD_TESTS_LEFT_OUT")
                or Path(__file__).resolve().parent.parent / "build" / "tests_left_out.txt")


def pytest_addoption(parser):
    parser.addoption("--full", action="store_true", default=False,
                     help="the full check (make test-full): the flow test also measures the extracted view at the "
                          "specification's cross corners, and the tests marked cross_corners run; without it they "
                          "are left out of the run and named at its end (make test, CI)")


def _worker(config) -> bool:
    return hasattr(config, "workerinput")


def pytest_configure(config):
    config.stash[MISSES_KEY] = listed_misses()
    if not _worker(config):
        LEFT_OUT.unlink(missing_ok=True)   # this run's list only


def full_check(config) -> bool:
    """Whether this run is the full check (--full): the cross corners are measured and their tests run."""
    return bool(config.getoption("full"))


# Files whose tests are grouped by the value of the parametrised module fixture they share (each flow run, each
# planted fault on one kit), not as one group per file.
SPLIT = ("test_cells.py", "test_faults.py")


def _shared(item) -> list[str]:
    """name=value of each parametrised module-scoped fixture the test uses."""
    defs = item._fixtureinfo.name2fixturedefs
    params = getattr(getattr(item, "callspec", None), "params", {})
    return [f"{name}={params[name]}" for name in item.fixturenames
            if name in defs and defs[name][-1].scope == "module" and name in params]


def worker_group(item) -> str:
    """The xdist group of a test: its file, or in a file of SPLIT the file and the values of the parametrised
    module-scoped fixtures the test uses (the test's own node id when it uses none)."""
    path = item.nodeid.split("::")[0]
    if Path(path).name not in SPLIT:
        return path
    shared = _shared(item)
    group = f"{path}::{','.join(shared)}" if shared else item.nodeid
    return re.sub(r"[\[\]@]", "_", group)   # xdist splits a node id and its group at the last '@'


def check_groups(items) -> None:
    """pytest.UsageError when the tests sharing one value of a parametrised module fixture fall in more than one
    group: that fixture (a flow run writing build/<kit>) would then be made in two processes at once."""
    seen: dict[tuple[str, str], set[str]] = {}
    for it in items:
        path = it.nodeid.split("::")[0]
        for value in _shared(it):
            seen.setdefault((path, value), set()).add(worker_group(it))
    split = {k: sorted(v) for k, v in seen.items() if len(v) > 1}
    if split:
        raise pytest.UsageError(f"tests sharing a module fixture's value fall in several worker groups: {split}")


def pytest_collection_modifyitems(config, items):
    if not full_check(config):
        left = [it for it in items if it.get_closest_marker(CROSS_MARK)]
        if left:
            LEFT_OUT.parent.mkdir(parents=True, exist_ok=True)
            LEFT_OUT.write_text("".join(f"{it.nodeid}\n" for it in left))
            config.hook.pytest_deselected(items=left)
            items[:] = [it for it in items if not it.get_closest_marker(CROSS_MARK)]
    misses = config.stash[MISSES_KEY]
    for item in items:
        nodeid = item.nodeid if item.nodeid.startswith("tests/") else f"tests/{item.nodeid}"
        if nodeid in misses:
            err, reason = misses[nodeid]
            item.add_marker(pytest.mark.xfail(strict=True, raises=err, reason="listed miss: " + reason))
        item.add_marker(pytest.mark.xdist_group(worker_group(item)))
    check_groups(items)
    items.sort(key=_rank)


def _rank(item) -> int:
    """Where a test's group goes in the queue (a stable sort keeps each file's order): first the groups of SPLIT
    that share a module fixture (the flow runs, the measured and drawn copies), then the other tests of SPLIT (each a
    copy run through DRC or LVS, or a quick check), then every other file in the order collected."""
    if Path(item.nodeid.split("::")[0]).name not in SPLIT:
        return 2
    return 0 if _shared(item) else 1


def pytest_terminal_summary(terminalreporter, config):
    if _worker(config) or not LEFT_OUT.is_file():
        return
    left = [ln for ln in LEFT_OUT.read_text().splitlines() if ln.strip()]
    if left:
        terminalreporter.write_line(f"not run here: {len(left)} tests of the cross corners (the full check, "
                                    f"`make test-full`, runs them):")
        for nodeid in left:
            terminalreporter.write_line(f"  {nodeid}")


@pytest.fixture(scope="session")
def synth_topologies():
    """One synthesis per topology (irtad.synth.design.synth_topology), shared by the synth tests (about 10 s each)."""
    from irtad.synth import design
    from irtad.synth.params import method, modulator

    mod, meth = modulator(), method()
    return {t: design.synth_topology(t, mod, meth) for t in ("cifb", "ciff")}


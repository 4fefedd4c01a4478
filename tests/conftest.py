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
# The tests of the cross corners left out of this run (without --full).
CROSS_LEFT_KEY = pytest.StashKey[list]()
CROSS_MARK = "cross_corners"


def pytest_addoption(parser):
    parser.addoption("--full", action="store_true", default=False,
                     help="the full check (make test-full): the flow test also measures the extracted view at the "
                          "specification's cross corners, and the tests marked cross_corners run; without it they "
                          "are left out of the run and named at its end (make test, CI)")


def pytest_configure(config):
    config.stash[MISSES_KEY] = listed_misses()
    config.stash[CROSS_LEFT_KEY] = []


def full_check(config) -> bool:
    """Whether this run is the full check (--full): the cross corners are measured and their tests run."""
    return bool(config.getoption("full"))


# Files whose tests are grouped by the value of the module fixture they share (each flow run, each planted fault on
# one kit), not as one group per file.
SPLIT = ("test_cells.py", "test_faults.py")


def worker_group(item) -> str:
    """The xdist group of a test: its file, or in a file of SPLIT the file and the values of the module-scoped
    fixtures the test uses (the test's own node id when it uses none)."""
    path = item.nodeid.split("::")[0]
    if Path(path).name not in SPLIT:
        return path
    defs = item._fixtureinfo.name2fixturedefs
    params = getattr(item, "callspec", None)
    shared = [f"{name}={params.params[name] if params and name in params.params else ''}"
              for name in item.fixturenames if name in defs and defs[name][-1].scope == "module"]
    group = f"{path}::{','.join(shared)}" if shared else item.nodeid
    return re.sub(r"[\[\]@]", "_", group)   # xdist reads a group name after the node id's last '@', past any ']'


def pytest_collection_modifyitems(config, items):
    if not full_check(config):
        left = [it for it in items if it.get_closest_marker(CROSS_MARK)]
        if left:
            config.stash[CROSS_LEFT_KEY] = [it.nodeid for it in left]
            config.hook.pytest_deselected(items=left)
            items[:] = [it for it in items if not it.get_closest_marker(CROSS_MARK)]
    misses = config.stash[MISSES_KEY]
    for item in items:
        nodeid = item.nodeid if item.nodeid.startswith("tests/") else f"tests/{item.nodeid}"
        if nodeid in misses:
            err, reason = misses[nodeid]
            item.add_marker(pytest.mark.xfail(strict=True, raises=err, reason="listed miss: " + reason))
        item.add_marker(pytest.mark.xdist_group(worker_group(item)))
    items.sort(key=_rank)


def _rank(item) -> int:
    """Where a test's group goes in the queue (a stable sort keeps each file's order): first the groups of SPLIT
    that share a module fixture (the flow runs, the measured and drawn copies), then the other tests of SPLIT (each a
    copy run through DRC or LVS, or a quick check), then every other file in the order collected."""
    if Path(item.nodeid.split("::")[0]).name not in SPLIT:
        return 2
    return 0 if worker_group(item) != re.sub(r"[\[\]@]", "_", item.nodeid) else 1


@pytest.fixture(scope="session")
def synth_topologies():
    """One synthesis per topology (irtad.synth.design.synth_topology), shared by the synth tests (about 10 s each)."""
    from irtad.synth import design
    from irtad.synth.params import method, modulator

    mod, meth = modulator(), method()
    return {t: design.synth_topology(t, mod, meth) for t in ("cifb", "ciff")}


def pytest_terminal_summary(terminalreporter, config):
    left = config.stash.get(CROSS_LEFT_KEY, [])
    if left:
        terminalreporter.write_line(f"not run here: {len(left)} tests of the cross corners (the full check, "
                                    f"`make test-full`, runs them):")
        for nodeid in left:
            terminalreporter.write_line(f"  {nodeid}")

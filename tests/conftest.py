"""Listed misses (tests/misses.toml) run as strict expected failures that must fail by their named verdict.

Each listed test gets xfail(strict=True, raises=<its verdict error>): it passes CI only by failing with that
error (tests/verdicts.py). A listed test that passes, crashes, fails a plain assert, or errors in set-up fails
the run. A misses list that is missing or garbled, or names a verdict error that does not exist, stops the run
before any test runs.
"""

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


def pytest_configure(config):
    config.stash[MISSES_KEY] = listed_misses()


def pytest_collection_modifyitems(config, items):
    misses = config.stash[MISSES_KEY]
    for item in items:
        nodeid = item.nodeid if item.nodeid.startswith("tests/") else f"tests/{item.nodeid}"
        if nodeid in misses:
            err, reason = misses[nodeid]
            item.add_marker(pytest.mark.xfail(strict=True, raises=err, reason="listed miss: " + reason))


@pytest.fixture(scope="session")
def synth_topologies():
    """One synthesis per topology (irtad.synth.design.synth_topology), shared by the synth tests (about 10 s each)."""
    from irtad.synth import design
    from irtad.synth.params import method, modulator

    mod, meth = modulator(), method()
    return {t: design.synth_topology(t, mod, meth) for t in ("cifb", "ciff")}

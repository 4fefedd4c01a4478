"""Listed misses (tests/misses.toml) run as strict xfail: a listed case must still fail, and does not fail CI."""

import tomllib
from pathlib import Path

import pytest

MISSES = {m["test"]: m["reason"] for m in tomllib.loads((Path(__file__).parent / "misses.toml").read_text())["miss"]}


def pytest_collection_modifyitems(config, items):
    for item in items:
        nodeid = item.nodeid if item.nodeid.startswith("tests/") else f"tests/{item.nodeid}"
        if nodeid in MISSES:
            item.add_marker(pytest.mark.xfail(strict=True, reason="listed miss: " + MISSES[nodeid].split("\n")[0]))

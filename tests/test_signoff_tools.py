"""Sign-off modules run with Magic, netgen and ngspice on the tiny test layout.

Marked `signoff_tools` (about 20 s in all). The layout is drawn in a temporary folder by
tests/cases/signoff/tiny/tiny_gen*.tcl. A missing tool makes these tests fail, not skip.
"""

import shutil
from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff.drc import run_drc
from irtad.signoff.lvs import run_lvs
from irtad.signoff.magic import run_magic

pytestmark = pytest.mark.signoff_tools

T = Path(__file__).parent / "cases" / "signoff" / "tiny"


def capcut(text: str) -> str:
    """tiny_gen.tcl with the MIM cap and its two metal4 port pads moved 1 um (200 internal units) towards the
    unrelated metal3 shape: 0.5 um left where 1.5 um were, a spacing cut past rule capm.11."""
    out = text.replace("box 20um 0 20um 0", "box 19um 0 19um 0")
    out = out.replace("PORT top metal4 4586 440 4786 640", "PORT top metal4 4386 440 4586 640")
    out = out.replace("PORT bot metal4 5286 440 5352 640", "PORT bot metal4 5086 440 5152 640")
    assert out.count("19um") == 2 and "4386 440 4586 640" in out and "5086 440 5152 640" in out
    return out


def _draw(folder: Path, script_text: str) -> Path:
    folder.mkdir(parents=True)
    # the generator creates the cell, so Magic's 'Creating new cell' is expected here
    run_magic(script_text, folder, 300, check_load=False)
    assert (folder / "tiny.mag").is_file()
    return folder


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    base = tmp_path_factory.mktemp("tiny")
    text = (T / "tiny_gen.tcl").read_text()
    return {"clean": _draw(base / "clean", text), "capcut": _draw(base / "capcut", capcut(text))}


def test_tcl_error_has_no_sentinel(tmp_path):
    with pytest.raises(SignoffError):
        run_magic("puts before\nno_such_command_here\n", tmp_path, 120)


def test_drc_clean(layouts, tmp_path):
    r = run_drc(layouts["clean"], "tiny", tmp_path / "drc.rpt")
    assert r.passed and r.errors == 0


def test_drc_mim_spacing_cut(layouts, tmp_path):
    r = run_drc(layouts["capcut"], "tiny", tmp_path / "drc.rpt")
    assert not r.passed and r.by_rule.get("capm.11", 0) > 0


def test_drc_missing_layout(tmp_path):
    with pytest.raises(SignoffError):
        run_drc(tmp_path, "tiny", tmp_path / "drc.rpt")


@pytest.mark.parametrize("sch,passed,failed", [
    ("tiny.spice", True, []),
    ("tiny_w40402.spice", True, []),                       # 2|a-b|/(a+b) = 0.99999 %: inside
    ("tiny_w40403.spice", False, ["property_errors", "properties"]),  # 1.00002 %: past
    ("tiny_swap.spice", False, ["pins"]),
])
def test_lvs(layouts, tmp_path, sch, passed, failed):
    r = run_lvs(layouts["clean"], "tiny", T / sch, tmp_path)
    assert r.passed is passed and r.failed == failed

"""run_pex end to end with Magic and ngspice on the tiny test layout (moved here from the sign-off
tools tests, which share the same layout).

Marked `signoff_tools`. The layout is drawn in a temporary folder by
tests/cases/signoff/tiny/tiny_gen.tcl. A missing tool makes these tests fail, not skip.
"""

from pathlib import Path

import pytest

from irtad.signoff.magic import run_magic
from irtad.signoff.pex import parse_summary, run_pex

pytestmark = pytest.mark.signoff_tools

T = Path(__file__).parent / "cases" / "signoff" / "tiny"
PROV = "tests/test_signoff_pex_run.py"


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny") / "clean"
    folder.mkdir()
    # the generator creates the cell, so Magic's 'Creating new cell' is expected here
    run_magic((T / "tiny_gen.tcl").read_text(), folder, 300, check_load=False)
    assert (folder / "tiny.mag").is_file()
    return folder


def test_pex_loads_in_ngspice(layout, tmp_path):
    r = run_pex(layout, "tiny", tmp_path / "tiny.pex.spice", T / "tiny.spice", provenance=PROV)
    assert r.passed and r.load_checked
    assert r.n_r > 0 and r.n_c > 0 and r.total_c > 0
    assert sum(r.devices.values()) == 3
    text = (tmp_path / "tiny.pex.spice").read_text()
    assert text.splitlines()[0] == f"* irtad: {PROV}"
    assert ".subckt tiny d g s vss top bot ra rb" in text
    s = parse_summary((tmp_path / "tiny.pex.spice.summary").read_text())
    assert s["passed"] and s["load_checked"] and s["cap_check"] == "pass" and s["provenance"] == PROV
    log = (tmp_path / "tiny.pex.spice.d" / "ngspice" / "load_check.log").read_text()
    assert "IRTAD-NGSPICE-END" in log.splitlines()


def test_pex_port_order_miss(layout, tmp_path):
    r = run_pex(layout, "tiny", tmp_path / "tiny.pex.spice", T / "tiny_swap.spice", provenance=PROV)
    assert not r.passed
    assert not (tmp_path / "tiny.pex.spice").exists()
    assert (tmp_path / "tiny.pex.spice.rejected").is_file()

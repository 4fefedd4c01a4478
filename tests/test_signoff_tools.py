"""Sign-off modules run with Magic, netgen and ngspice on the tiny test layout.

Marked `signoff_tools`. The layout is drawn in a temporary folder by tests/cases/signoff/tiny/tiny_gen.tcl
(and a copy of it with the MIM cap moved). A missing tool makes these tests fail, not skip.
"""

import re
from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff.magic_drc import parse_drc_report, run_drc
from irtad.signoff.netgen_lvs import judge_files, run_lvs, subckt_ports
from irtad.signoff.magic import load_kit, run_magic
from irtad.signoff.magic_pex import parse_summary, run_pex
from lvs_edge import SIDES, WHERE, check_written, planted

pytestmark = pytest.mark.signoff_tools

T = Path(__file__).parent / "cases" / "signoff" / "tiny"
L = Path(__file__).parent / "cases" / "signoff" / "lvs"
D = Path(__file__).parent / "cases" / "signoff" / "drc"
PROV = "pytest tests/test_signoff_tools.py (the tiny layout)"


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
    r = run_drc(layouts["clean"], "tiny", tmp_path / "drc.rpt", provenance=PROV)
    assert r.passed and r.errors == 0
    assert r.provenance == PROV and f"\nprovenance\t{PROV}\n" in (tmp_path / "drc.rpt").read_text()


def test_drc_mim_spacing_cut(layouts, tmp_path):
    r = run_drc(layouts["capcut"], "tiny", tmp_path / "drc.rpt", provenance=PROV)
    assert not r.passed and r.by_rule.get("capm.11", 0) > 0
    # the stored parser case capcut.rpt holds the rule counts of this run
    assert r.by_rule == parse_drc_report((D / "capcut.rpt").read_text()).by_rule


def test_drc_missing_layout(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        run_drc(tmp_path, "tiny", tmp_path / "drc.rpt", provenance=PROV)


def test_drc_failed_run_leaves_no_earlier_report(layouts, tmp_path):
    """A report from an earlier run is removed before the run: a run that fails leaves none."""
    rpt = tmp_path / "drc.rpt"
    run_drc(layouts["clean"], "tiny", rpt, provenance=PROV)
    assert rpt.is_file()
    with pytest.raises(SignoffError):
        run_drc(tmp_path / "nothing", "tiny", rpt, provenance=PROV)
    assert not rpt.exists()


@pytest.mark.parametrize("bad", ["", "  ", "two\nlines", "a\ttab", None])
def test_drc_and_lvs_refuse_a_bad_provenance(layouts, tmp_path, bad):
    with pytest.raises(SignoffError, match="provenance"):
        run_drc(layouts["clean"], "tiny", tmp_path / "drc.rpt", provenance=bad)
    with pytest.raises(SignoffError, match="provenance"):
        run_lvs(layouts["clean"], "tiny", T / "tiny.spice", tmp_path / "lvs", provenance=bad)
    assert not (tmp_path / "drc.rpt").exists() and not (tmp_path / "lvs" / "lvs_summary.txt").exists()


def test_drc_and_lvs_command_lines_write_their_provenance(layouts, tmp_path):
    from irtad.signoff import magic_drc as drc, netgen_lvs as lvs

    args = [str(layouts["clean"]), "tiny", str(tmp_path / "drc.rpt")]
    assert drc.main(args) == 0
    line = next(x for x in (tmp_path / "drc.rpt").read_text().splitlines() if x.startswith("provenance\t"))
    assert re.fullmatch(r"provenance\tpython -m irtad\.signoff\.magic_drc " + re.escape(" ".join(args))
                        + r" ; commit \S+", line), line
    args = [str(layouts["clean"]), "tiny", str(T / "tiny.spice"), str(tmp_path / "lvs")]
    assert lvs.main(args) == 0
    text = (tmp_path / "lvs" / "lvs_summary.txt").read_text()
    assert re.search(r"^provenance\tpython -m irtad\.signoff\.netgen_lvs " + re.escape(" ".join(args))
                     + r" ; commit \S+$", text, re.M), text


def _tiny_with(device: str, param: str, value: str) -> str:
    """tiny.spice with one property of one device line replaced."""
    text = (T / "tiny.spice").read_text()
    pat = re.compile(rf"^({device} .* {param}=)(\S+)", re.M)
    assert len(pat.findall(text)) == 1
    return pat.sub(lambda m: m.group(1) + value, text)


def _nominal(device: str, param: str) -> str:
    return re.search(rf"^{device} .* {param}=(\S+)", (T / "tiny.spice").read_text(), re.M).group(1)


# netgen's tolerance cases on the tiny layout: for the FET's W and L and the xhigh_po resistor's L (it has no W),
# a schematic value one printed digit past and one just inside the edge of netgen's 2|a-b|/(a+b) test, on the
# wide and the narrow side; t is the kit file's [signoff] lvs_tolerance (tests/lvs_edge.py has the arithmetic).
EDGE_CASES = [(dev, par, side, where) for dev, par in (("XM1", "w"), ("XM1", "l"), ("XR1", "l"))
              for side in SIDES for where in WHERE]


@pytest.mark.parametrize("dev,par,side,where", EDGE_CASES, ids=["-".join(c) for c in EDGE_CASES])
def test_lvs_tolerance_edge(layouts, tmp_path, dev, par, side, where):
    t = load_kit("sky130A").lvs_tolerance
    a = _nominal(dev, par)
    b = planted(float(a), t, side, where)
    check_written(a, b, t, side, where)
    sch = tmp_path / "tiny_edge.spice"
    sch.write_text(f"* tiny.spice with {dev} {par}={b} ({where} the LVS tolerance, {side} side): written by this test\n"
                   + _tiny_with(dev, par, b))
    r = run_lvs(layouts["clean"], "tiny", sch, tmp_path / "lvs", provenance=PROV)
    if where == "past":
        assert not r.passed and r.failed == ["property_errors", "properties"] and r.properties == 1, r.reason
    else:
        assert r.passed and r.failed == [], r.reason


@pytest.mark.parametrize("sch,passed,failed", [
    ("tiny.spice", True, []),
    ("tiny_swap.spice", False, ["pins"]),
])
def test_lvs(layouts, tmp_path, sch, passed, failed):
    r = run_lvs(layouts["clean"], "tiny", T / sch, tmp_path, provenance=PROV)
    assert r.passed is passed and r.failed == failed
    text = (tmp_path / "lvs_summary.txt").read_text().splitlines()
    assert text[0] == "irtad-lvs-summary 2" and text[2] == f"provenance\t{PROV}" and text[-1] == "end irtad-lvs-summary"
    assert text[3] == f"passed\t{passed}"


def test_lvs_layout_ports_read_from_the_extracted_netlist(layouts, tmp_path):
    """The parser cases' layout netlists are written for the tests; here the port reader and the verdict run on
    the netlist Magic extracts from the tiny layout at test time."""
    r = run_lvs(layouts["clean"], "tiny", T / "tiny.spice", tmp_path, provenance=PROV)
    lay = (tmp_path / "tiny.lay.spice").read_text()
    assert subckt_ports(lay, "tiny") == subckt_ports((L / "lay.spice").read_text(), "tiny") == r.layout_ports
    again = judge_files("tiny", r.netgen_report, r.netgen_json, tmp_path / "tiny.lay.spice", T / "tiny.spice")
    assert again.passed and again.failed == []


# ---- extraction (run_pex) on the same layout: Magic's R+C extraction, the lumped check, ngspice's load check
def test_pex_loads_in_ngspice(layouts, tmp_path):
    r = run_pex(layouts["clean"], "tiny", tmp_path / "tiny.pex.spice", T / "tiny.spice", provenance=PROV)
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


def test_pex_port_order_miss(layouts, tmp_path):
    r = run_pex(layouts["clean"], "tiny", tmp_path / "tiny.pex.spice", T / "tiny_swap.spice", provenance=PROV)
    assert not r.passed
    assert not (tmp_path / "tiny.pex.spice").exists()
    assert (tmp_path / "tiny.pex.spice.rejected").is_file()

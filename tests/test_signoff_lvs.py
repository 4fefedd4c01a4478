"""netgen output parsers, the verdict and the project's pin check (stored cases, no tools run).

The netgen out.txt/out.json cases were written by netgen 1.5 comparing the netlist Magic extracted from the tiny
test layout (tests/cases/signoff/tiny) with a schematic: match = tiny.spice as drawn, prop = M1 W 4.0403 against
the layout's 4, topo = the resistor moved to another net. The other .txt/.json files are edited copies of those.
The layout-side netlists lay*.spice are written for these tests, values invented: only their .subckt line is
read. No extraction output is stored; tests/test_signoff_tools.py runs the parsers on a netlist extracted at
test time.
"""

import json
import re
from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff.netgen_lvs import (check_pins, judge, judge_files, parse_netgen_json,
                               parse_netgen_report, subckt_ports)

C = Path(__file__).parent / "cases" / "signoff"
L = C / "lvs"
SCH = C / "tiny" / "tiny.spice"


def files(kind, lay="lay.spice", sch=SCH):
    return ("tiny", L / kind / "out.txt", L / kind / "out.json", L / lay, sch)


def test_clean_match_passes():
    r = judge_files(*files("match"))
    assert r.passed and r.failed == [] and r.final == "Circuits match uniquely."


def test_property_error_fails():
    r = judge_files(*files("prop"))
    assert not r.passed
    assert "property_errors" in r.failed and "properties" in r.failed and "netgen" not in r.failed
    assert r.properties == 1


def test_property_line_alone_fails():
    # the text says 'Property errors were found.' while the JSON is clean: still a miss
    v = parse_netgen_report((L / "property_line_only.txt").read_text())
    nj = parse_netgen_json((L / "match" / "out.json").read_text(), "tiny")
    ports = subckt_ports(SCH.read_text(), "tiny")
    r = judge("tiny", v, nj, ports, ports)
    assert not r.passed and r.failed == ["property_errors"]


def test_property_errors_after_a_pin_matching_failure_fail():
    """netgen prints no 'Property errors were found.' after a failed top-level pin matching, only the list of
    cells with property errors: the property_errors term still fails."""
    v = parse_netgen_report((L / "property_errors_after_pin_failure.txt").read_text())
    assert v.final == "Top level cell failed pin matching." and v.property_errors


def test_topology_mismatch_fails():
    r = judge_files(*files("topo"))
    assert not r.passed and "netgen" in r.failed and "badnets" in r.failed


@pytest.mark.parametrize("name,term", [("one_badnet.json", "badnets"), ("one_badelement.json", "badelements")])
def test_one_bad_item_in_json_fails(name, term):
    v = parse_netgen_report((L / "match" / "out.txt").read_text())
    nj = parse_netgen_json((L / name).read_text(), "tiny")
    ports = subckt_ports(SCH.read_text(), "tiny")
    r = judge("tiny", v, nj, ports, ports)
    assert not r.passed and r.failed == [term]


@pytest.mark.parametrize("name", ["missing_badnets_key.json", "no_top_entry.json", "truncated.json"])
def test_damaged_json_raises(name):
    with pytest.raises(SignoffError):
        parse_netgen_json((L / name).read_text(), "tiny")


def test_json_wrong_cell_raises():
    with pytest.raises(SignoffError):
        parse_netgen_json((L / "match" / "out.json").read_text(), "nocell")


@pytest.mark.parametrize("name", ["truncated_out.txt", "cut_after_final.txt", "garbled_final.txt"])
def test_damaged_report_raises(name):
    with pytest.raises(SignoffError):
        parse_netgen_report((L / name).read_text())


def test_missing_file_raises(tmp_path):
    with pytest.raises(SignoffError):
        judge_files("tiny", tmp_path / "out.txt", L / "match" / "out.json", L / "lay.spice", SCH)
    with pytest.raises(SignoffError):
        judge_files("tiny", L / "match" / "out.txt", L / "match" / "out.json", L / "lay.spice", tmp_path / "x.spice")


# ---- pin check: names and order of the .subckt line
def test_pins_identical_order_pass():
    ok, _ = check_pins(subckt_ports((L / "lay.spice").read_text(), "tiny"), subckt_ports(SCH.read_text(), "tiny"))
    assert ok


def test_pins_continuation_line_read():
    assert subckt_ports((L / "lay_continued.spice").read_text(), "tiny") == \
        ["d", "g", "s", "vss", "top", "bot", "ra", "rb"]


def test_pins_two_swapped_fail_while_netgen_matches():
    r = judge_files(*files("match", lay="lay_swap.spice"))
    assert not r.passed and r.failed == ["pins"]


def test_pins_swapped_in_schematic_fail():
    r = judge_files(*files("match", sch=C / "tiny" / "tiny_swap.spice"))
    assert not r.passed and r.failed == ["pins"]


def test_pins_missing_port_fails():
    ok, msg = check_pins(subckt_ports((L / "lay_missing.spice").read_text(), "tiny"),
                         subckt_ports(SCH.read_text(), "tiny"))
    assert not ok and "rb" in msg


@pytest.mark.parametrize("a,b", [(["a", "b", "c"], ["a", "c", "b"]), (["a", "b"], ["b", "a"])])
def test_pins_any_swap_fails(a, b):
    assert not check_pins(a, b)[0] and not check_pins(b, a)[0]


def test_subckt_without_ends_raises():
    with pytest.raises(SignoffError):
        subckt_ports((L / "lay_noends.spice").read_text(), "tiny")


def test_subckt_absent_raises():
    with pytest.raises(SignoffError):
        subckt_ports((L / "lay.spice").read_text(), "nocell")


# ---- no extraction output among the stored cases
EXTRACTION_HEADERS = ("* NGSPICE file created from", "* SPICE3 file created from")
# a device line as Magic's ext2spice writes it: diffusion area/perimeter terms, or node names made from coordinates
EXT2SPICE_DEVICE = re.compile(r"^[xmrcdXMRCD]\S*\s.*(\b(ad|as|pd|ps)=|\b[a-z0-9]+_n?\d+_n?\d+#)", re.M)


def test_no_extraction_output_in_the_cases():
    tests = Path(__file__).parent
    for f in sorted(tests.rglob("*")):
        if f.is_file() and "__pycache__" not in f.parts:
            first = f.read_text(errors="replace").split("\n", 1)[0]
            assert not first.startswith(EXTRACTION_HEADERS), f
    for folder in ("lvs", "drc", "tiny"):
        for f in sorted((C / folder).rglob("*")):
            if f.is_file():
                m = EXT2SPICE_DEVICE.search(f.read_text(errors="replace"))
                assert m is None, f"{f}: {m.group(0)!r}"
        for f in sorted((C / folder).rglob("*.spice")):
            assert "written for this test, values invented" in f.read_text() or f.parent.name == "tiny", f


# ---- the reference netlist netgen reads: FET fingers written as units
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def test_reference_netlist_against_stored_reference():
    """nf = k > 1 becomes nf=1, w/k, m x k (m added when absent); nf=1, no nf, caps and resistors unchanged."""
    from irtad.signoff.netgen_lvs import reference_netlist

    got = reference_netlist((L / "reference_in.spice").read_text(), FETS)
    assert got == (L / "reference_expected.txt").read_text()


def test_reference_netlist_keeps_the_total_width():
    from irtad.signoff.netgen_lvs import reference_netlist

    for line in reference_netlist((L / "reference_in.spice").read_text(), FETS).splitlines():
        if line.startswith("XM2 "):
            words = dict(w.split("=") for w in line.split() if "=" in w)
            assert float(words["w"]) * int(words["m"]) == pytest.approx(5 * 1, rel=1e-11)
            assert words["nf"] == "1"


@pytest.mark.parametrize("line,match", [
    ("XM1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2.5", "whole number"),
    ("XM1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=0", "whole number"),
    ("XM1 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2", "without w"),
    ("XM1 d g s vss sky130_fd_pr__nfet_01v8 w=4u l=0.15 nf=2", "not a plain number"),
    ("XM1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 m=x", "not a SPICE number"),
    ("XM1 d g s vss sky130_fd_pr__nfet_01v8 w=0 l=0.15 nf=2", "positive"),
], ids=["nf_fraction", "nf_zero", "no_w", "w_suffix", "m_garbled", "w_zero"])
def test_reference_netlist_refuses_what_it_cannot_split(line, match):
    from irtad.signoff.netgen_lvs import reference_netlist

    with pytest.raises(SignoffError, match=match):
        reference_netlist(f".subckt c d g s vss\n{line}\n.ends\n", FETS)

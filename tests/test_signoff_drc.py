"""DRC report parser and Magic-output reader (stored cases, no tools run).

The reports under tests/cases/signoff/drc/ are written for these tests, values invented, except the rule counts
of capcut.rpt (a DRC run of the tiny layout gives them; tests/test_signoff_tools.py checks that).
"""

from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff.magic_drc import (format_drc_report, main, parse_antenna_output, parse_drc_report,
                                     parse_magic_drc_output, rule_id)

CASES = Path(__file__).parent / "cases" / "signoff" / "drc"


def read(name):
    return (CASES / name).read_text()


def test_clean_report_passes():
    r = parse_drc_report(read("clean.rpt"))
    assert r.passed and r.errors == 0 and r.by_rule == {} and r.cell == "tiny"
    assert r.provenance == "written for this test, values invented"


def test_one_error_fails():
    r = parse_drc_report(read("one_error.rpt"))
    assert not r.passed and r.errors == 1 and r.by_rule == {"capm.11": 1}


def test_capcut_report_counts_boxes_per_rule():
    # The rule counts of a DRC run of the tiny layout with the MIM cap moved 1 um towards metal3
    # (tests/test_signoff_tools.py compares a fresh run with them).
    r = parse_drc_report(read("capcut.rpt"))
    assert not r.passed
    assert r.by_rule == {"capm.11": 10, "met3.3d": 3} and r.errors == 13


def test_antenna_errors_count_in_the_report():
    r = parse_drc_report(read("antenna_two.rpt"))
    assert not r.passed and r.errors == 3 and r.by_rule == {"antenna.metal1": 2, "capm.11": 1}


@pytest.mark.parametrize("name", ["truncated.rpt", "no_header.rpt", "garbled_rule.rpt",
                                  "garbled_extra_line.rpt", "total_mismatch.rpt", "empty.rpt", "no_antenna.rpt",
                                  "version_2.rpt"])
def test_damaged_report_raises(name):
    with pytest.raises(SignoffError):
        parse_drc_report(read(name))


# a clean report in every other respect: without its provenance line it fails
@pytest.mark.parametrize("name", ["no_provenance.rpt", "empty_provenance.rpt", "provenance_out_of_place.rpt",
                                  "version_1.rpt"])
def test_report_without_provenance_raises(name):
    assert "total\t0" in read(name)
    with pytest.raises(SignoffError, match="provenance|header"):
        parse_drc_report(read(name))


def test_missing_report_exit_status(tmp_path):
    assert main(["--check", str(tmp_path / "nothing.rpt")]) == 2


@pytest.mark.parametrize("name,status", [("clean.rpt", 0), ("one_error.rpt", 1), ("truncated.rpt", 2),
                                         ("no_provenance.rpt", 2)])
def test_check_exit_status(name, status):
    assert main(["--check", str(CASES / name)]) == status


def test_format_then_parse_round_trip():
    text = format_drc_report("c", "drc(full)", {"met1.6": 2, "capm.11": 1}, {"met1.6": "m (met1.6)"},
                             provenance="irtad drc --pdk sky130A ; commit abc1234")
    r = parse_drc_report(text)
    assert r.by_rule == {"met1.6": 2, "capm.11": 1} and r.errors == 3 and not r.passed
    assert r.provenance == "irtad drc --pdk sky130A ; commit abc1234"


@pytest.mark.parametrize("bad", ["", " ", "a\nb", "a\tb", None])
def test_format_refuses_a_bad_provenance(bad):
    with pytest.raises(SignoffError, match="provenance"):
        format_drc_report("c", "drc(full)", {}, provenance=bad)


def test_rule_id_is_last_parenthesised_word():
    assert rule_id("MiM cap spacing to unrelated metal3 < 1.34um (capm.11)") == "capm.11"
    assert rule_id("Metal1 minimum area < 0.083um^2 (met1.6)") == "met1.6"


MAGIC_OUT = ("junk line\nIRTAD-DRC-STYLE\tdrc(full)\n"
             "IRTAD-DRC-RULE\t10\tMiM cap spacing to unrelated metal3 < 1.34um (capm.11)\n"
             "IRTAD-DRC-RULE\t3\tMetal3 > 3um spacing to unrelated m3 < 0.4um (met3.3d)\n"
             "IRTAD-DRC-TOTAL\t13\n")


def test_magic_output_parse():
    style, by_rule, _, total = parse_magic_drc_output(MAGIC_OUT)
    assert style == "drc(full)" and total == 13 and by_rule == {"capm.11": 10, "met3.3d": 3}


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("IRTAD-DRC-TOTAL\t13\n", ""),                 # no total line
    lambda t: t.replace("IRTAD-DRC-STYLE\tdrc(full)\n", ""),          # no style line
    lambda t: t.replace("TOTAL\t13", "TOTAL\t12"),                    # total disagrees
    lambda t: t.replace("RULE\t10\t", "RULE\tx\t"),                   # garbled count
])
def test_magic_output_damaged_raises(damage):
    with pytest.raises(SignoffError):
        parse_magic_drc_output(damage(MAGIC_OUT))


# ---------------------------------------------------------------- the antenna part of the run (Magic's own lines)
ANT_OUT = ("Reading extract file.\nBuilding flattened netlist.\nRunning antenna checks.\nantennacheck finished.\n"
           "IRTAD-ANTENNA-FEEDBACK\t{fb}\n")


def _block(plane: str, ratio: str, limit: str = "400", contact: bool = False) -> str:
    return (f"Cell: sky130_fd_pr__nfet_01v8_ABC\nAntenna violation detected at plane {plane}"
            f"{' contact' if contact else ''}\nEffective antenna ratio {ratio} > limit {limit}\n"
            f"Gate rect (0 0) to (30 100)\nAntenna rect (-8 148) to (38 160)\n")


def test_antenna_clean():
    assert parse_antenna_output(ANT_OUT.format(fb=0), "") == ({}, {})


def test_antenna_blocks_counted_per_plane():
    err = _block("metal1", "400.033") + _block("metal2", "512") + _block("metal1", "401") + \
        _block("via1", "20", "18", contact=True)
    by_rule, messages = parse_antenna_output(ANT_OUT.format(fb=17), err)
    assert by_rule == {"antenna.metal1": 2, "antenna.metal2": 1, "antenna.via1.contact": 1}
    assert "(largest 512 > limit 400)" in messages["antenna.metal2"]


@pytest.mark.parametrize("first,second", [("400.033", "812.5"), ("812.5", "400.033")])
def test_antenna_message_names_the_largest_ratio_in_either_order(first, second):
    _, messages = parse_antenna_output(ANT_OUT.format(fb=12), _block("metal1", first) + _block("metal1", second))
    assert "(largest 812.5 > limit 400)" in messages["antenna.metal1"]


@pytest.mark.parametrize("stdout,stderr", [
    (ANT_OUT.format(fb=0).replace("antennacheck finished.\n", ""), ""),          # stopped (no -p: nothing read)
    (ANT_OUT.format(fb=0).replace("Running antenna checks.\n", ""), ""),         # never started
    ("Reading extract file.\n", ""),                                             # what Magic prints without -p
    (ANT_OUT.format(fb=0).replace("IRTAD-ANTENNA-FEEDBACK\t0\n", ""), ""),        # no feedback count
    (ANT_OUT.format(fb="x"), ""),                                                # garbled feedback count
    (ANT_OUT.format(fb=6), ""),                                                  # feedback but no block
    (ANT_OUT.format(fb=0), _block("metal1", "401")),                             # a block but no feedback
    (ANT_OUT.format(fb=6), _block("metal1", "401").replace("Cell: sky130_fd_pr__nfet_01v8_ABC\n", "")),
    (ANT_OUT.format(fb=6), "Cell: x\nAntenna violation detected at plane metal1\n"),  # cut after the plane
    (ANT_OUT.format(fb=6), _block("metal1", "lots")),                           # garbled ratio
    (ANT_OUT.format(fb=6), _block("metal1", "399")),                            # a ratio under its limit
    (ANT_OUT.format(fb=6), _block("metal1", "401").replace("detected at plane", "found on plane")),
])
def test_antenna_output_damaged_raises(stdout, stderr):
    with pytest.raises(SignoffError):
        parse_antenna_output(stdout, stderr)

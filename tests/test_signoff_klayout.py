"""KLayout DRC and LVS sign-off (irtad.signoff.klayout_drc, klayout_lvs, klayout_cdl) on SG13G2.

Parsers on the committed cases of tests/cases/signoff/klayout/ (report databases, run logs, .lvsdb cross-references,
each written for these tests in the form of the deck's output), then real runs (marked `signoff_tools`) of the
kit's run_drc.py and run_lvs.py on the tiny cell that tiny_cell.py draws from the kit's PCells at test time. A
missing tool makes the real runs fail, not skip.
"""

from __future__ import annotations

import os
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff import klayout_drc, klayout_lvs
from irtad.signoff.klayout_cdl import spice_number, to_cdl
from irtad.signoff.klayout_drc import format_drc_report, parse_drc_report, parse_lyrdb, runner_violations
from irtad.signoff.klayout_lvs import judge, parse_log, parse_lvsdb
from irtad.signoff.klayout_run import load_kit
from lvs_edge import check_written, planted

K = Path(__file__).parent / "cases" / "signoff" / "klayout"
REPO = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
PINS = ["d", "g", "s", "sub", "ra", "rb", "cp", "cm"]
PROV = "pytest tests/test_signoff_klayout.py (the tiny cell)"


def read(name: str) -> str:
    return (K / name).read_text()


# ---------------------------------------------------------------- DRC report database and report
def test_lyrdb_clean_one_and_several():
    assert parse_lyrdb(read("drc_clean_lyrdb.xml"), "tiny")[0] == {}
    by_rule, messages, ncat, nant = parse_lyrdb(read("drc_one_lyrdb.xml"), "tiny")
    assert by_rule == {"M1.b": 1} and "0.18" in messages["M1.b"] and (ncat, nant) == (9, 5)
    by_rule, _, _, _ = parse_lyrdb(read("drc_mim_lyrdb.xml"), "tiny")
    assert by_rule == {"M1.b": 1, "TM1.b": 1, "MIM.b": 1, "MIM.e": 2}


def test_lyrdb_antenna_items_are_drc_errors():
    """Antenna items count as DRC items of their rule, each metal step on its own."""
    by_rule, messages, _, nant = parse_lyrdb(read("drc_antenna_lyrdb.xml"), "tiny")
    assert by_rule == {"Ant.b_TopMetal1": 2, "Ant.b_TopMetal2": 1} and nant == 5
    assert "without protection diode" in messages["Ant.b_TopMetal1"]


@pytest.mark.parametrize("name", ["drc_garbled_lyrdb.xml", "drc_truncated_lyrdb.xml", "drc_missing_category_lyrdb.xml",
                                  "drc_empty_lyrdb.xml", "drc_no_extra_lyrdb.xml", "drc_no_antenna_lyrdb.xml"])
def test_lyrdb_refused(name):
    with pytest.raises(SignoffError):
        parse_lyrdb(read(name), "tiny")


def test_lyrdb_other_top_cell_or_bad_multiplicity_refused():
    with pytest.raises(SignoffError):
        parse_lyrdb(read("drc_one_lyrdb.xml"), "other")
    for bad in ("0", "", "x"):
        with pytest.raises(SignoffError):
            parse_lyrdb(read("drc_one_lyrdb.xml").replace("<multiplicity>1<", f"<multiplicity>{bad}<"), "tiny")


def test_lyrdb_multiplicity_counts():
    by_rule = parse_lyrdb(read("drc_one_lyrdb.xml").replace("<multiplicity>1<", "<multiplicity>3<"), "tiny")[0]
    assert by_rule == {"M1.b": 3}


def _judge_folder(tmp_path, db_text, rc, out):
    (tmp_path / "tiny_tiny_full.lyrdb").write_text(db_text)
    return klayout_drc.judge_run(tmp_path, "tiny", "tiny", rc, out)


def test_exit_status_is_not_the_verdict(tmp_path):
    named = "x | ERROR   | Violated rules are : {'M1.b'}\n"
    assert _judge_folder(tmp_path, read("drc_one_lyrdb.xml"), 1, named)[0] == {"M1.b": 1}
    # exit 0 with items: still counted (a failing report), never a pass
    assert _judge_folder(tmp_path, read("drc_one_lyrdb.xml"), 0, named)[0] == {"M1.b": 1}
    # nonzero exit and no item: cannot decide
    with pytest.raises(SignoffError):
        _judge_folder(tmp_path, read("drc_clean_lyrdb.xml"), 1, "")
    with pytest.raises(SignoffError):
        _judge_folder(tmp_path, read("drc_clean_lyrdb.xml"), 2, "")
    # the runner's list of violated rules must be the database's
    with pytest.raises(SignoffError):
        _judge_folder(tmp_path, read("drc_one_lyrdb.xml"), 1, "x | ERROR   | Violated rules are : {'M2.a'}\n")
    with pytest.raises(SignoffError):
        _judge_folder(tmp_path, read("drc_one_lyrdb.xml"), 1, "")
    # a second database (the extra deck not merged, a stale file) is refused
    (tmp_path / "tiny_tiny_main.lyrdb").write_text(read("drc_clean_lyrdb.xml"))
    with pytest.raises(SignoffError):
        _judge_folder(tmp_path, read("drc_clean_lyrdb.xml"), 0, "")


def test_runner_violations_line():
    assert runner_violations("a\n2026 | ERROR | Violated rules are : {'MIM.b', 'M1.b'}\n") == {"MIM.b", "M1.b"}
    assert runner_violations("no such line\n") is None
    with pytest.raises(SignoffError):
        runner_violations("Violated rules are : {'a'\n")


def test_report_round_trip_and_refusals():
    text = format_drc_report("tiny", {"MIM.b": 1, "M1.b": 2}, {"MIM.b": "Min. MIM space = 0.60"}, 893, 31,
                             provenance=PROV, deck="run_drc.py --no_density --antenna")
    r = parse_drc_report(text)
    assert not r.passed and r.errors == 3 and r.by_rule == {"MIM.b": 1, "M1.b": 2} and r.provenance == PROV
    assert "\ndensity\tnot run (--no_density): density is checked on a finished tile only\n" in text
    assert r.categories == 893 and r.antenna == 31
    assert parse_drc_report(format_drc_report("tiny", {}, {}, 893, 31, provenance=PROV, deck="d")).passed
    lines = text.splitlines()
    bad = {
        "truncated": "\n".join(lines[:-1]) + "\n",
        "no header": "\n".join(lines[1:]) + "\n",
        "total off": text.replace("total\t3", "total\t2"),
        "garbled rule": text.replace("rule\tM1.b\t2", "rule\tM1.b\ttwo"),
        "no density line": text.replace("density\t", "densitx\t"),
        "no antenna line": text.replace("antenna\t31\n", ""),
        "no antenna category": text.replace("antenna\t31\n", "antenna\t0\n"),
        "garbled antenna line": text.replace("antenna\t31\n", "antenna\tyes\n"),
        "empty": "",
        "rule twice": text.replace("rule\tMIM.b\t1", "rule\tM1.b\t1"),
    }
    for why, t in bad.items():
        with pytest.raises(SignoffError):
            parse_drc_report(t)
        assert why


def test_deck_options_are_the_full_set():
    assert "--no_density" in klayout_drc.DECK_OPTIONS and "--antenna" in klayout_drc.DECK_OPTIONS
    assert "--antenna_only" not in klayout_drc.DECK_OPTIONS
    assert not any("disable_extra_rules" in o or "table" in o for o in klayout_drc.DECK_OPTIONS)
    assert not any("ignore_top_ports_mismatch" in o or "combine" in o for o in klayout_lvs.DECK_OPTIONS)
    assert {"--no_simplify", "--no_series_res", "--no_parallel_res"} <= set(klayout_lvs.DECK_OPTIONS)


# ---------------------------------------------------------------- LVS log and .lvsdb
def test_log_verdicts():
    assert parse_log(read("lvs_match_log.txt")) is True
    assert parse_log(read("lvs_mismatch_log.txt")) is False


@pytest.mark.parametrize("name", ["lvs_appended_log.txt", "lvs_cut_log.txt", "lvs_not_strict_log.txt", "lvs_simplify_log.txt"])
def test_log_refused(name):
    with pytest.raises(SignoffError):
        parse_log(read(name))


def test_log_empty_or_without_verdict_refused():
    with pytest.raises(SignoffError):
        parse_log("")
    no_verdict = "\n".join(ln for ln in read("lvs_match_log.txt").splitlines() if "Congratulations" not in ln)
    with pytest.raises(SignoffError):
        parse_log(no_verdict)


def test_lvsdb_cases():
    m = parse_lvsdb(read("lvsdb_match.txt"), "tiny")
    assert not m.unmatched and not m.port_mismatches and not m.errors and m.property_mismatches == 0
    mm = parse_lvsdb(read("lvsdb_mismatch.txt"), "tiny")
    assert mm.unmatched and mm.errors and ("circuit", "tiny", "TINY", "nomatch") in mm.unmatched
    p = parse_lvsdb(read("lvsdb_port.txt"), "tiny")
    assert len(p.port_mismatches) == 2 and not p.unmatched
    q = parse_lvsdb(read("lvsdb_property.txt"), "tiny")
    assert q.property_mismatches == 1


@pytest.mark.parametrize("name", ["lvsdb_truncated.txt", "lvsdb_no_xref.txt"])
def test_lvsdb_refused(name):
    with pytest.raises(SignoffError):
        parse_lvsdb(read(name), "tiny")


def test_lvsdb_other_cell_or_unknown_status_refused():
    with pytest.raises(SignoffError):
        parse_lvsdb(read("lvsdb_match.txt"), "other")
    with pytest.raises(SignoffError):
        parse_lvsdb(read("lvsdb_match.txt").replace("D(2 2 1)", "D(2 2 Q)"), "tiny")
    with pytest.raises(SignoffError):
        parse_lvsdb(read("lvsdb_match.txt").replace("#%lvsdb-klayout", "#%l2n-klayout"), "tiny")


def test_judge_terms():
    ok = parse_lvsdb(read("lvsdb_match.txt"), "tiny")
    r = judge("tiny", True, ok, PINS, PINS)
    assert r.passed and r.failed == []
    r = judge("tiny", False, parse_lvsdb(read("lvsdb_mismatch.txt"), "tiny"), PINS, PINS)
    assert r.failed == ["klayout", "xref", "lvsdb_errors"]
    r = judge("tiny", False, parse_lvsdb(read("lvsdb_port.txt"), "tiny"), PINS, PINS)
    assert r.failed == ["klayout", "port_mismatch"]
    # the log's match line against a database with a port mismatch: never a pass
    r = judge("tiny", True, parse_lvsdb(read("lvsdb_port.txt"), "tiny"), PINS, PINS)
    assert not r.passed and r.failed[:2] == ["klayout", "port_mismatch"]
    r = judge("tiny", True, parse_lvsdb(read("lvsdb_property.txt"), "tiny"), PINS, PINS)
    assert not r.passed and "properties" in r.failed
    swapped = ["g", "d"] + PINS[2:]
    r = judge("tiny", True, ok, PINS, swapped)
    assert r.failed == ["pins"] and "port order differs" in r.reason


def test_judge_files_missing_log(tmp_path):
    with pytest.raises(SignoffError):
        klayout_lvs.judge_files("tiny", tmp_path / "tiny.log", K / "lvsdb_match.txt", PINS, K / "tiny.spice")


# ---------------------------------------------------------------- CDL
def _devices():
    return load_kit(KIT).devices


def test_cdl_of_the_tiny_cell():
    cdl = to_cdl(read("tiny.spice"), "tiny", _devices())
    body = [ln for ln in cdl.splitlines() if not ln.startswith("*")]
    assert body == [".SUBCKT tiny d g s sub ra rb cp cm", "Mxm1 d g s sub sg13_lv_nmos W=1u L=0.5u",
                    "Rxr1 ra rb sub rhigh w=0.5u l=2u", "Cxc1 cp cm cap_cmim w=5u l=5u", ".ENDS tiny"]


def test_cdl_units_and_exact_sizes():
    net = (".subckt c a b vss\nxm a b vss vss sg13_lv_nmos w=5.0000051u l=1e-06 ng=1 m=3\n"
           "xr a b vss rhigh w=0.5u l=20u m=2\nxc a b cap_cmim w=60u l=60u m=1\n.ends\n")
    cdl = to_cdl(net, "c", _devices())
    assert [ln for ln in cdl.splitlines() if ln.startswith("M")] == [
        f"Mxm_u{k} a b vss vss sg13_lv_nmos W=5.0000051u L=1u" for k in range(3)]
    assert [ln for ln in cdl.splitlines() if ln.startswith("R")] == [
        f"Rxr_u{k} a b vss rhigh w=0.5u l=20u" for k in range(2)]
    assert "Cxc a b cap_cmim w=60u l=60u" in cdl.splitlines()
    assert spice_number("0.5u") == Decimal("0.5e-6") and spice_number("2MEG") == Decimal("2e6")


@pytest.mark.parametrize("line", [
    "xm a b vss vss sg13_lv_nmos w=1u l=1u ng=2 m=1",          # multi-finger: refused
    "xm a b vss sg13_lv_nmos w=1u l=1u",                       # a pin missing
    "xm a b vss vss nfet_other w=1u l=1u",                     # not a kit device
    "xm a b vss vss sg13_lv_nmos w=1u",                        # no l
    "xm a b vss vss sg13_lv_nmos w=1x l=1u",                   # unknown suffix
    "xm a b vss vss sg13_lv_nmos w=1u l=1u m=1.5",             # m not whole
    "xm a b vss vss sg13_lv_nmos w=1u l=1u nf=1",              # a parameter the kit does not list
    "r1 a b 10k",                                              # not a model call
])
def test_cdl_refusals(line):
    with pytest.raises(SignoffError):
        to_cdl(f".subckt c a b vss\n{line}\n.ends\n", "c", _devices())


def test_cdl_needs_one_complete_subckt():
    for net in ("xm a b vss vss sg13_lv_nmos w=1u l=1u\n", ".subckt c a b vss\n.ends\n",
                ".subckt c a b vss\nxm a b vss vss sg13_lv_nmos w=1u l=1u\n",
                ".subckt d a\n.ends\n.subckt c a b vss\nxm a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"):
        with pytest.raises(SignoffError):
            to_cdl(net, "c", _devices())


# ---------------------------------------------------------------- the tolerance: values past and inside
def _tolerance() -> float:
    t = tomllib.loads((REPO / "irtad" / "kits" / f"{KIT}.toml").read_text())["signoff"]["lvs_tolerance"]
    assert t == load_kit(KIT).lvs_tolerance
    return float(t)


def _slack() -> float:
    return float(tomllib.loads((REPO / "irtad" / "kits" / f"{KIT}.toml").read_text())["signoff"]["lvs_tolerance_slack"])


def edge_value(a: str, t: float, side: str, where: str) -> str:
    """8 significant digits on the named side of a (um), past (beyond KLayout's slack) or just inside t."""
    b = planted(float(a), t, side, where, digits=8, slack=_slack())
    check_written(a, b, t, side, where, slack=_slack())
    return b


def test_edge_values_measured():
    """The values recorded in the kit file's lvs_tolerance comment, from the formula and its t."""
    t = _tolerance()
    assert edge_value("1", t, "above", "past") == "1.0000011"
    assert edge_value("1", t, "above", "inside") == "1.0000010"
    assert edge_value("0.5", t, "above", "past") == "0.50000051"
    assert edge_value("2", t, "above", "past") == "2.0000021"
    assert edge_value("5", t, "above", "past") == "5.0000051"
    assert edge_value("5", t, "above", "inside") == "5.0000050"
    # below the drawn value the 8-digit value next to the edge (4.9999950) is past by 5e-13 relative, within
    # KLayout's float slack: neither side uses it
    assert edge_value("5", t, "below", "past") == "4.9999949"
    assert edge_value("5", t, "below", "inside") == "4.9999951"


# ---------------------------------------------------------------- real runs
def _klayout_env() -> dict:
    from irtad.kit import pdk_root

    return dict(os.environ, KLAYOUT_PATH=str(pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout"))


def _draw(folder: Path, variant: str, pins: str | None = None) -> Path:
    folder.mkdir(parents=True)
    cmd = ["klayout", "-zz", "-r", str(K / "tiny_cell.py"), "-rd", f"out={folder / 'tiny.gds'}",
           "-rd", f"variant={variant}"]
    if pins:
        cmd += ["-rd", f"pins={pins}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=300, env=_klayout_env())
    assert p.returncode == 0 and (folder / "tiny.gds").is_file(), p.stdout + p.stderr
    return folder


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    base = tmp_path_factory.mktemp("tinyk")
    return {v: _draw(base / v, v) for v in ("clean", "damaged", "ropen", "pair")}


def _schematic(tmp_path: Path, edit=None) -> Path:
    text = read("tiny.spice")
    if edit:
        old, new = edit
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    p = tmp_path / "tiny.spice"
    p.write_text(text)
    return p


@pytest.mark.signoff_tools
def test_drc_clean(layouts, tmp_path):
    r = klayout_drc.run_drc(layouts["clean"], "tiny", tmp_path / "drc.txt", provenance=PROV)
    assert r.passed and r.errors == 0 and r.categories > 800
    text = (tmp_path / "drc.txt").read_text()
    assert f"\nprovenance\t{PROV}\n" in text and "\ndensity\tnot run" in text


@pytest.mark.signoff_tools
def test_drc_spacing_cut_fails_per_rule(layouts, tmp_path):
    """Metal1 0.10 um apart (M1.b) and two MIMs 0.50 um apart: MIM.b, an extra rule, is counted."""
    r = klayout_drc.run_drc(layouts["damaged"], "tiny", tmp_path / "drc.txt", provenance=PROV)
    assert not r.passed
    assert r.by_rule["M1.b"] == 1 and r.by_rule["MIM.b"] == 1 and r.by_rule["MIM.e"] >= 1


def test_drc_cli_missing_gds(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    p = subprocess.run([sys.executable, "-m", "irtad.signoff.klayout_drc", str(tmp_path), "tiny",
                        str(tmp_path / "drc.txt")], capture_output=True, text=True, env=env, timeout=300)
    assert p.returncode == 2 and "DRC ERROR" in p.stderr and not (tmp_path / "drc.txt").exists()


def test_missing_tools_fail(tmp_path, monkeypatch):
    (tmp_path / "tiny.gds").write_bytes(b"not read: the tools are looked for first")
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(SignoffError, match="PYTHON_EXE"):
        klayout_drc.run_drc(tmp_path, "tiny", tmp_path / "drc.txt", provenance=PROV)
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    with pytest.raises(SignoffError, match="PYTHON_EXE"):
        klayout_lvs.run_lvs(tmp_path, "tiny", K / "tiny.spice", tmp_path / "lvs", provenance=PROV)
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SignoffError, match="klayout not found"):
        klayout_drc.run_drc(tmp_path, "tiny", tmp_path / "drc.txt", provenance=PROV)


def _lvs(layout: Path, schematic: Path, tmp_path: Path):
    return klayout_lvs.run_lvs(layout, "tiny", schematic, tmp_path / "lvs", provenance=PROV)


@pytest.mark.signoff_tools
def test_lvs_match_by_the_command_line(layouts, tmp_path):
    """`python -m irtad.signoff.klayout_lvs LAYOUT_DIR CELL SCHEMATIC REPORT_DIR`, as test_faults runs netgen_lvs."""
    env = dict(os.environ, PYTHONPATH=str(REPO))
    p = subprocess.run([sys.executable, "-m", "irtad.signoff.klayout_lvs", str(layouts["clean"]), "tiny",
                        str(K / "tiny.spice"), str(tmp_path / "lvs")], capture_output=True, text=True, env=env,
                       timeout=600)
    assert p.returncode == 0 and "LVS PASS tiny" in p.stdout, p.stdout + p.stderr
    text = (tmp_path / "lvs" / "lvs_summary.txt").read_text()
    assert "\nprovenance\tpython -m irtad.signoff.klayout_lvs " in text and "\npassed\tTrue\n" in text
    cdl = (tmp_path / "lvs" / "tiny.cdl").read_text()
    assert "\n.SUBCKT tiny d g s sub ra rb cp cm\n" in cdl


@pytest.mark.signoff_tools
def test_lvs_inside_values_all_pass(layouts, tmp_path):
    """The just-inside twins of the four past cases below, in one run: all inside the tolerance."""
    t = _tolerance()
    text = read("tiny.spice")
    w, l = edge_value("1", t, "above", "inside"), edge_value("0.5", t, "below", "inside")
    for old, new in (("w=1u l=0.5u", f"w={w}u l={l}u"),
                     ("w=0.5u l=2u", f"w=0.5u l={edge_value('2', t, 'above', 'inside')}u"),
                     ("w=5u l=5u", f"w={edge_value('5', t, 'above', 'inside')}u l=5u")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    sch = tmp_path / "tiny.spice"
    sch.write_text(text)
    r = _lvs(layouts["clean"], sch, tmp_path)
    assert r.passed, (r.reason, text)


@pytest.mark.signoff_tools
@pytest.mark.parametrize("case", ["mos_w_above", "mos_l_below", "rhigh_l_above", "cmim_w_above"])
def test_lvs_past_tolerance_fails(layouts, tmp_path, case):
    t = _tolerance()
    old, a, side, fmt = {
        "mos_w_above": ("w=1u l=0.5u", "1", "above", "w={}u l=0.5u"),
        "mos_l_below": ("w=1u l=0.5u", "0.5", "below", "w=1u l={}u"),
        "rhigh_l_above": ("w=0.5u l=2u", "2", "above", "w=0.5u l={}u"),
        "cmim_w_above": ("w=5u l=5u", "5", "above", "w={}u l=5u"),
    }[case]
    r = _lvs(layouts["clean"], _schematic(tmp_path, (old, fmt.format(edge_value(a, t, side, "past")))), tmp_path)
    assert not r.passed and "klayout" in r.failed and "pins" not in r.failed, r.reason


@pytest.mark.signoff_tools
def test_lvs_compares_units(layouts, tmp_path):
    """Two drawn nmos units in parallel: the schematic's m=2 (two CDL unit lines) matches; m=1 does not (no
    device is merged on either side, so a missing or wrong unit cannot hide in a merged one)."""
    r = _lvs(layouts["pair"], _schematic(tmp_path, ("ng=1 m=1", "ng=1 m=2")), tmp_path)
    assert r.passed, r.reason
    assert [ln for ln in r.cdl.read_text().splitlines() if ln.startswith("M")] == [
        "Mxm1_u0 d g s sub sg13_lv_nmos W=1u L=0.5u", "Mxm1_u1 d g s sub sg13_lv_nmos W=1u L=0.5u"]
    r = _lvs(layouts["pair"], K / "tiny.spice", tmp_path)
    assert not r.passed and "properties" in r.failed, r.reason


@pytest.mark.signoff_tools
def test_lvs_ports_swapped_fails_on_pin_order_alone(layouts, tmp_path):
    r = _lvs(layouts["clean"], _schematic(tmp_path, (".subckt tiny d g s", ".subckt tiny g d s")), tmp_path)
    assert r.failed == ["pins"] and r.matched and "port order differs" in r.reason


@pytest.mark.signoff_tools
def test_lvs_resistor_opened_fails(layouts, tmp_path):
    r = _lvs(layouts["ropen"], K / "tiny.spice", tmp_path)
    assert not r.passed and r.failed[:2] == ["klayout", "port_mismatch"], r.reason


@pytest.mark.signoff_tools
def test_lvs_layout_without_declared_pins_cannot_run(tmp_path):
    folder = _draw(tmp_path / "nopins", "clean", pins=" ")
    with pytest.raises(SignoffError):
        _lvs(folder, K / "tiny.spice", tmp_path)


def test_lvs_cli_missing_schematic(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    p = subprocess.run([sys.executable, "-m", "irtad.signoff.klayout_lvs", str(tmp_path), "tiny",
                        str(tmp_path / "none.spice"), str(tmp_path / "lvs")], capture_output=True, text=True,
                       env=env, timeout=600)
    assert p.returncode == 2 and "LVS ERROR" in p.stderr and not (tmp_path / "lvs" / "lvs_summary.txt").exists()

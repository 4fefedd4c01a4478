"""Extracted-netlist parser, subckt rename and summary (stored, hand-written cases; no tools run)."""

from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff.lvs import subckt_ports
from irtad.signoff.magic import load_kit
from irtad.signoff.pex import (format_summary, parse_pex_netlist, parse_summary, rename_flat_subckt,
                               spice_number)

C = Path(__file__).parent / "cases" / "signoff"
P = C / "pex"
SCH_PORTS = subckt_ports((C / "tiny" / "tiny.spice").read_text(), "tiny")
MODELS = list(load_kit("sky130A").device_models.values())


def parse(name, ports=SCH_PORTS):
    return parse_pex_netlist((P / name).read_text(), "tiny", MODELS, ports)


def test_good_netlist_counts():
    r = parse("good.spice")
    assert r.passed and r.ports == SCH_PORTS
    assert r.n_r == 9 and r.n_c == 5 and r.floating_c == 1
    assert r.total_c == pytest.approx((0.11998 + 2.61423 + 0.56275 + 0.71328 + 1.59259) * 1e-15)
    assert r.devices == {"sky130_fd_pr__nfet_01v8": 1, "sky130_fd_pr__cap_mim_m3_1": 1,
                         "sky130_fd_pr__res_xhigh_po_0p35": 1}


def test_port_order_differs_fails():
    r = parse("port_swap.spice")
    assert not r.passed and "order" in r.reason


def test_port_missing_fails():
    assert not parse("port_missing.spice").passed


@pytest.mark.parametrize("name", ["no_ends.spice", "unknown_letter.spice", "u_suffix.spice",
                                  "unknown_model.spice", "garbled_r.spice", "truncated.spice",
                                  "two_subckts.spice"])
def test_garbled_netlist_raises(name):
    with pytest.raises(SignoffError):
        parse(name)


def test_flat_name_renamed_back():
    text = rename_flat_subckt((P / "raw_flat.spice").read_text(), "tiny")
    assert parse_pex_netlist(text, "tiny", MODELS, SCH_PORTS).passed


def test_rename_without_flat_subckt_raises():
    with pytest.raises(SignoffError):
        rename_flat_subckt((P / "good.spice").read_text(), "tiny")


def test_summary_round_trip():
    r = parse("good.spice")
    s = parse_summary(format_summary(r))
    assert s["n_r"] == 9 and s["n_c"] == 5 and s["ports"] == SCH_PORTS and s["passed"] is True


def test_stored_summary_parses():
    assert parse_summary((P / "summary_good.txt").read_text())["n_c"] == 5


@pytest.mark.parametrize("name", ["summary_truncated.txt", "summary_garbled.txt"])
def test_damaged_summary_raises(name):
    with pytest.raises(SignoffError):
        parse_summary((P / name).read_text())


@pytest.mark.parametrize("text,value", [("2.61423f", 2.61423e-15), ("1meg", 1e6), ("0.5", 0.5), ("3p", 3e-12)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_garbled_raises():
    with pytest.raises(SignoffError):
        spice_number("1.2.3f")

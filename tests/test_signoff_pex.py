"""Extracted-netlist parser, subckt rename and summary (stored, hand-written cases; no tools run)."""

from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff.lvs import subckt_ports
from irtad.signoff.magic import load_kit
from irtad.signoff import pex as pexmod
from irtad.signoff.pex import (GROUND, check_against_lumped, compare_caps, correct_ext, ext_coupling,
                               ext_mim_devices, ext_substrate, format_cap_check, format_summary,
                               mim_intrinsic_coupling, mim_removal, netlist_caps, parse_pex_netlist,
                               parse_summary, rename_flat_subckt, spice_number)

C = Path(__file__).parent / "cases" / "signoff"
P = C / "pex"
K = C / "pexcorr"     # .ext/.res.ext and netlist cases of the capacitance correction and check (README there)
MIM = "sky130_fd_pr__cap_mim_m3_1"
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


def test_stored_summary_cap_lines():
    s = parse_summary((P / "summary_good.txt").read_text())
    assert s["cap_check"] == "pass" and set(s["cap_nets"]) == {"bot", "d", "s"}
    assert s["cap_nets"]["bot"][0] == pytest.approx(1.52548e-15) and s["cap_nets"]["bot"][-1] is True


@pytest.mark.parametrize("name", ["summary_truncated.txt", "summary_garbled.txt", "summary_no_cap_check.txt",
                                  "summary_cap_pass_bad_net.txt"])
def test_damaged_summary_raises(name):
    with pytest.raises(SignoffError):
        parse_summary((P / name).read_text())


@pytest.mark.parametrize("text,value", [("2.61423f", 2.61423e-15), ("1meg", 1e6), ("0.5", 0.5), ("3p", 3e-12)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_garbled_raises():
    with pytest.raises(SignoffError):
        spice_number("1.2.3f")


# --------------------------------------------------------------------------------------
# correct_ext and its helpers (stored .ext / .res.ext of the tiny cell, see pexcorr/README.md)

def read(name):
    return (K / name).read_text()


def mim_ref():
    w, l, c = mim_intrinsic_coupling(read("mimref_w1000_l1000.ext"), MIM)
    return {(w, l): c}


def rnodes(res_text):
    out = {}
    for ln in res_text.splitlines():
        w = ln.split()
        if w and w[0] == "rnode":
            out[w[1].strip('"')] = float(w[3])
    return out


def ext_ground(ext_text):
    return {ln.split()[1].strip('"'): float(ln.split()[3]) for ln in ext_text.splitlines()
            if ln.startswith(("node ", "substrate "))}


def test_ext_mim_devices():
    assert ext_mim_devices(read("tiny.ext"), MIM) == [("1000", "1000", "top", "bot")]
    assert ext_mim_devices(read("tiny.ext"), "sky130_fd_pr__cap_mim_m4_2") == []


def test_ext_mim_device_without_w_raises():
    with pytest.raises(SignoffError):
        ext_mim_devices(read("mim_no_w.ext"), MIM)


def test_ext_coupling():
    caps = ext_coupling(read("tiny.ext"))
    assert caps == {frozenset(("g", "s")): 119.984, frozenset(("g", "d")): 119.984,
                    frozenset(("top", "bot")): 2614.23, frozenset(("top", "m3_3340_0#")): 36.8266,
                    frozenset(("s", "d")): 661.242, frozenset(("bot", "m3_3340_0#")): 235.158}


@pytest.mark.parametrize("name", ["garbled_cap.ext", "cap_novalue.ext"])
def test_ext_coupling_garbled_cap_raises(name):
    with pytest.raises(SignoffError, match="cap"):
        ext_coupling(read(name))


@pytest.mark.parametrize("name", ["garbled_cap.ext", "cap_novalue.ext"])
def test_correct_ext_garbled_cap_raises(name):
    with pytest.raises(SignoffError, match="cap"):
        correct_ext(read(name), read("tiny.res.ext"), MIM, mim_ref())


def test_ext_substrate():
    assert ext_substrate(read("tiny.ext")) == "vss"
    assert ext_substrate(read("mimref_w1000_l1000.ext")) == "VSUBS"


def test_mim_intrinsic_coupling():
    assert mim_intrinsic_coupling(read("mimref_w1000_l1000.ext"), MIM) == ("1000", "1000", 2614.23)
    assert mim_intrinsic_coupling(read("mimref_w5448_l5448.ext"), MIM) == ("5448", "5448", 65404.1)


def test_mim_reference_with_two_devices_raises():
    with pytest.raises(SignoffError, match="2 devices"):
        mim_intrinsic_coupling(read("two_mim_ref.ext"), MIM)


def test_mim_removal():
    assert mim_removal(read("tiny.ext"), MIM, mim_ref()) == {frozenset(("top", "bot")): 2614.23}


def test_correct_ext_matches_stored_expected():
    e, r, rep = correct_ext(read("tiny.ext"), read("tiny.res.ext"), MIM, mim_ref())
    assert e == read("tiny.ext.expected")
    assert r == read("tiny.res.ext.expected")
    assert "\n".join(rep) + "\n" == read("tiny.report.expected")


def test_correct_ext_by_hand():
    """The stored expectation, recomputed by hand from the Magic numbers of the case."""
    e, r, _ = correct_ext(read("tiny.ext"), read("tiny.res.ext"), MIM, mim_ref())
    before, after = rnodes(read("tiny.res.ext")), rnodes(r)
    gnd0, gnd1 = ext_ground(read("tiny.ext")), ext_ground(e)
    # as written by Magic: each net's rnode capacitances sum to its coupling (bot: top 2614.23 + m3 235.158)
    assert before["bot"] + before["bot.t0"] == pytest.approx(2614.23 + 235.158, abs=2e-3)
    assert before["g"] + before["g.t0"] == pytest.approx(119.984 * 2, abs=2e-3)
    # corrected: they sum to the net's ground capacitance, same shares; the lumped value moved to 0
    for net, g in (("bot", 1525.48), ("top", 455.848), ("g", 564.545), ("s", 409.661), ("d", 409.661)):
        assert after[net] + after[net + ".t0"] == pytest.approx(g, rel=1e-8)
        assert after[net + ".t0"] / after[net] == pytest.approx(before[net + ".t0"] / before[net], rel=1e-8)
        assert gnd1[net] == 0.0
    assert after["bot.t0"] == pytest.approx(2596.61 * 1525.48 / (2596.61 + 252.779), rel=1e-8)
    # nets with no coupling (ra, rb) keep their lumped ground C; the substrate is untouched
    assert gnd1["ra"] == 606.093 and gnd1["rb"] == 604.674 and after["ra"] == after["ra.t0"] == 0.0
    assert gnd1["m3_3340_0#"] == 562.749
    # MIM pair: the generator cell's own 2614.23 aF taken off, nothing else changed
    c0, c1 = ext_coupling(read("tiny.ext")), ext_coupling(e)
    assert c1[frozenset(("top", "bot"))] == 0.0
    assert {k: v for k, v in c1.items() if k != frozenset(("top", "bot"))} == \
           {k: v for k, v in c0.items() if k != frozenset(("top", "bot"))}


def test_correct_ext_fixed_magic_raises():
    """A .res.ext as a fixed Magic would write it (rnodes sum to the ground C, not to the coupling)."""
    with pytest.raises(SignoffError, match="not the pattern"):
        correct_ext(read("tiny.ext"), read("fixed_magic.res.ext"), MIM, mim_ref())


def test_correct_ext_twice_raises():
    e, r, _ = correct_ext(read("tiny.ext"), read("tiny.res.ext"), MIM, mim_ref())
    with pytest.raises(SignoffError):
        correct_ext(e, r, MIM, mim_ref())


def test_pattern_tolerance_just_inside():
    # bot: rnodes 2849.669 against coupling 2849.388: 0.281 aF <= 1e-4 * 2849.669 + 0.002 + 0.001 = 0.2880
    e, r, _ = correct_ext(read("tiny.ext"), read("pattern_inside.res.ext"), MIM, mim_ref())
    after = rnodes(r)
    assert after["bot"] + after["bot.t0"] == pytest.approx(1525.48, rel=1e-8)


def test_pattern_tolerance_just_past_raises():
    # 0.291 aF > 0.2880 aF
    with pytest.raises(SignoffError, match="bot"):
        correct_ext(read("tiny.ext"), read("pattern_past.res.ext"), MIM, mim_ref())


def test_mim_size_without_reference_raises():
    ref = {("5448", "5448"): mim_intrinsic_coupling(read("mimref_w5448_l5448.ext"), MIM)[2]}
    with pytest.raises(SignoffError, match="no MIM reference.*w=1000 l=1000"):
        correct_ext(read("tiny.ext"), read("tiny.res.ext"), MIM, ref)
    with pytest.raises(SignoffError, match="no MIM reference"):
        correct_ext(read("tiny.ext"), read("tiny.res.ext"), MIM, {})


def test_mim_removal_above_coupling_just_inside():
    # allowed excess: 1e-6 * 2614.23 + 1e-3 = 0.00361 aF; 0.0035 aF: taken off, left 0
    e, _, _ = correct_ext(read("tiny.ext"), read("tiny.res.ext"), MIM, {("1000", "1000"): 2614.2335})
    assert ext_coupling(e)[frozenset(("top", "bot"))] == 0.0


def test_mim_removal_above_coupling_just_past_raises():
    # 0.0038 aF more than the extracted coupling: the total left would be negative
    with pytest.raises(SignoffError, match="below the devices' own"):
        correct_ext(read("tiny.ext"), read("tiny.res.ext"), MIM, {("1000", "1000"): 2614.2338})


def test_negative_ground_just_inside():
    # -0.0009 aF is Magic's rounding of zero (it prints -0): the net's rnodes get 0
    e, r, _ = correct_ext(read("neg_ground_inside.ext"), read("tiny.res.ext"), MIM, mim_ref())
    after = rnodes(r)
    assert after["bot"] == 0.0 and after["bot.t0"] == 0.0


def test_negative_ground_just_past_raises():
    with pytest.raises(SignoffError, match="negative"):
        correct_ext(read("neg_ground_past.ext"), read("tiny.res.ext"), MIM, mim_ref())


# --------------------------------------------------------------------------------------
# independent check: corrected R+C netlist against a lumped-C extraction (compare_caps)

def cmp(rc, lumped, removed=None, ground=("vss",)):
    return compare_caps(read(rc), read(lumped), set(ground), removed)


TINY_MIM_F = {frozenset(("top", "bot")): 2614.23e-18}


def test_tiny_rc_agrees_with_lumped():
    chk = cmp("tiny_rc.spice", "tiny_lumped.spice", TINY_MIM_F)
    assert chk.passed and chk.failures == []
    assert chk.nets == ["bot", "d", "s"]          # the nets above 1 fF
    g_rc, g_lu, c_rc, c_lu, worst, ok = chk.net_summary("bot")
    assert g_rc == pytest.approx(1.52548e-15) and g_lu == pytest.approx(1.52548e-15) and ok
    assert c_rc == pytest.approx(0.23516e-15) and c_lu == pytest.approx(0.23516e-15)
    assert "PASS" in format_cap_check(chk).splitlines()[0]


def test_tiny_without_mim_removal_fails():
    """The lumped netlist still holds the MIM's own 2.614 fF between top and bot."""
    chk = cmp("tiny_rc.spice", "tiny_lumped.spice", None)
    assert not chk.passed and any("bot to top" in f for f in chk.failures)


def test_check_against_lumped_uses_lumped_ext():
    # the lumped .ext holds the same lines as tiny.ext (other order): MIM pair and substrate from it
    chk = check_against_lumped(read("tiny_rc.spice"), read("tiny_lumped.spice"), read("tiny.ext"), "vss",
                               MIM, mim_ref())
    assert chk.passed and chk.mim_removed == {frozenset(("top", "bot")): pytest.approx(2614.23e-18)}
    with pytest.raises(SignoffError, match="substrate"):
        check_against_lumped(read("tiny_rc.spice"), read("tiny_lumped.spice"), read("tiny.ext"), "VSUBS",
                             MIM, mim_ref())


@pytest.mark.parametrize("rc,lumped,removed,failing", [
    # floor 0.05 fF: bot ground off by 0.0499 / 0.0501 fF
    ("tiny_rc_bot_inside.spice", "tiny_lumped.spice", TINY_MIM_F, []),
    ("tiny_rc_bot_past.spice", "tiny_lumped.spice", TINY_MIM_F, [("bot", GROUND)]),
    # floor on a coupling: d-s off by 0.0499 / 0.0501 fF (seen from both nets)
    ("tiny_rc_ds_inside.spice", "tiny_lumped.spice", TINY_MIM_F, []),
    ("tiny_rc_ds_past.spice", "tiny_lumped.spice", TINY_MIM_F, [("d", "s"), ("s", "d")]),
    # 0.5 %: ground of a 20 fF net off by 0.099 (tolerance 0.1005) / 0.101 fF (tolerance 0.1005)
    ("rel_rc_inside.spice", "rel_lumped.spice", None, []),
    ("rel_rc_past.spice", "rel_lumped.spice", None, [("a", GROUND)]),
    # rounding of a MIM-pair line: 2e-4 x 330.61 fF = 0.0661 fF; off by 0.0661 / 0.0668 fF
    ("mim_rc_inside.spice", "mim_lumped.spice", {frozenset(("p", "q")): 327.0205e-15}, []),
    ("mim_rc_past.spice", "mim_lumped.spice", {frozenset(("p", "q")): 327.0205e-15}, [("p", "q"), ("q", "p")]),
])
def test_tolerance_edges(rc, lumped, removed, failing):
    chk = cmp(rc, lumped, removed)
    assert chk.passed is (not failing)
    assert [(r.net, r.other) for r in chk.rows if not r.ok] == failing
    assert len(chk.failures) == len(failing)


def test_net_missing_on_one_side_fails():
    """Net s renamed src in the R+C netlist: s is missing there, src is missing in the lumped one."""
    chk = cmp("tiny_rc_s_renamed.spice", "tiny_lumped.spice", TINY_MIM_F)
    assert not chk.passed
    assert "net s is missing in the R+C netlist" in chk.failures
    assert "net src is missing in the lumped netlist" in chk.failures
    s_rows = [r for r in chk.rows if r.net == "s"]
    assert s_rows and all(r.rc is None and not r.ok for r in s_rows[:1])


def test_mim_removal_larger_than_lumped_coupling():
    # left after removal may go to -tolerance (0.0661 fF): -0.066 passes (clamped to 0), -0.067 raises
    chk = cmp("mim_rc_inside.spice", "mim_lumped.spice", {frozenset(("p", "q")): 330.676e-15})
    assert [r.lumped for r in chk.rows if (r.net, r.other) == ("p", "q")] == [0.0]
    with pytest.raises(SignoffError, match="below"):
        cmp("mim_rc_inside.spice", "mim_lumped.spice", {frozenset(("p", "q")): 330.677e-15})
    with pytest.raises(SignoffError, match="no coupling"):
        cmp("mim_rc_inside.spice", "mim_lumped.spice", {frozenset(("p", "x")): 1e-15})


def test_netlist_caps_sums_subnodes():
    n = netlist_caps(read("rel_rc_inside.spice"), {"vss"})
    assert n.ground["a"] == pytest.approx(20.099e-15) and n.couple["a"]["b"] == pytest.approx(2e-15)
    assert n.nodes == {"a", "b"}


@pytest.mark.parametrize("name,match", [("bridge.spice", "between two nets"), ("garbled_c.spice", "bad C line")])
def test_netlist_caps_garbled_raises(name, match):
    with pytest.raises(SignoffError, match=match):
        netlist_caps(read(name), {"vss"})


# --------------------------------------------------------------------------------------
# run_pex applies the check (Magic replaced by the stored files; no tools run)

def fake_magic(rc_case):
    flat = "tiny" + pexmod.FLAT_SUFFIX

    def run(script, run_dir, timeout=0, **kw):
        rd = Path(run_dir)
        base = rd.parent
        name = rd.name
        if name == "magic":
            (base / "ext" / f"{flat}.ext").write_text(read("tiny.ext"))
            (base / "ext" / f"{flat}.res.ext").write_text(read("tiny.res.ext"))
        elif name == "magic_lumped":
            assert "extresist" not in script
            (base / "lumped" / f"{flat}.ext").write_text(read("tiny.ext"))
            (base / "lumped" / f"{flat}_lumped.spice").write_text(read("tiny_lumped.spice"))
        elif name == "magic_mimref":
            (base / "mimref" / f"{pexmod.MIMREF_PREFIX}_0_flat.ext").write_text(read("mimref_w1000_l1000.ext"))
        elif name == "magic_ext2spice":
            text = read(rc_case).replace(".subckt tiny ", f".subckt {flat} ")
            (base / f"{flat}.spice").write_text(text)
        else:
            raise AssertionError(name)
    return run


@pytest.mark.parametrize("rc_case,passed", [("tiny_rc.spice", True), ("tiny_rc_bot_past.spice", False)])
def test_run_pex_applies_cap_check(tmp_path, monkeypatch, rc_case, passed):
    mag = tmp_path / "lay"
    mag.mkdir()
    (mag / "tiny.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    monkeypatch.setattr(pexmod, "run_magic", fake_magic(rc_case))
    out = tmp_path / "tiny.pex.spice"
    r = pexmod.run_pex(mag, "tiny", out, C / "tiny" / "tiny.spice", check_load=False)
    assert r.passed is passed
    s = parse_summary((tmp_path / "tiny.pex.spice.summary").read_text())
    assert s["cap_check"] == ("pass" if passed else "fail")
    assert set(s["cap_nets"]) == {"bot", "d", "s"} and s["cap_nets"]["bot"][-1] is passed
    assert (tmp_path / "tiny.pex.spice.d" / "cap_check.txt").is_file()
    if passed:
        assert out.is_file() and "3 nets agree" in r.reason
    else:
        assert not out.exists() and (tmp_path / "tiny.pex.spice.rejected").is_file()
        assert "lumped" in r.reason and "bot" in r.reason


def test_summary_with_missing_net_round_trip():
    chk = cmp("tiny_rc_s_renamed.spice", "tiny_lumped.spice", TINY_MIM_F)
    r = parse("good.spice")
    r.passed, r.cap_check = False, "fail"
    r.cap_nets = {n: chk.net_summary(n) for n in chk.nets}
    s = parse_summary(format_summary(r))
    assert s["cap_check"] == "fail" and s["cap_nets"]["s"][-1] is False
    assert s["cap_nets"]["s"][0] != s["cap_nets"]["s"][0]          # nan: s absent from the R+C netlist
    assert s["cap_nets"]["src"][1] != s["cap_nets"]["src"][1]      # nan: src absent from the lumped one
    assert s["cap_nets"]["bot"][-1] is True
    assert "FAIL net s is missing in the R+C netlist" in format_cap_check(chk)

"""Extracted-netlist parser, .ext capacitance correction and lumped check of irtad.signoff.pex.

Every input that is Magic output (the tiny cell's .ext/.res.ext as Magic writes them, its R+C
and lumped netlists, the MIM reference extractions) is made once per session by running Magic
(fixture `tiny`: the cell drawn by cases/signoff/tiny/tiny_gen.tcl, then run_pex, then the
27.24 um MIM unit through mim_references; about 4 s). Those tests are marked signoff_tools;
a missing Magic fails them. Each variant is the generated text with one line edited here, and
every expected value is computed here from the generated numbers. Cases written by hand:
cases/signoff/pexcorr and cases/signoff/pex (READMEs there).
"""

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff.lvs import subckt_ports
from irtad.signoff.magic import load_kit, run_magic
from irtad.signoff import pex as pexmod
from irtad.signoff.pex import (GROUND, CAP_CHECK_ABS_F, CAP_CHECK_REL, NEG_TOL_AF, base_net, check_against_lumped,
                               compare_caps, correct_ext, ext_coupling, ext_mim_devices, ext_substrate,
                               format_cap_check, format_summary, mim_intrinsic_coupling, mim_references,
                               mim_removal, netlist_caps, parse_pex_netlist, parse_summary, rename_flat_subckt,
                               spice_number)

C = Path(__file__).parent / "cases" / "signoff"
T = C / "tiny"
P = C / "pex"
K = C / "pexcorr"     # hand-written netlists of the capacitance check (README there)
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8"
RES = "sky130_fd_pr__res_xhigh_po_0p35"
SCH_PORTS = subckt_ports((T / "tiny.spice").read_text(), "tiny")
MODELS = list(load_kit("sky130A").device_models.values())
FLAT = "tiny" + pexmod.FLAT_SUFFIX
BIG_MIM = ("5448", "5448")     # the integrator's 27.24 x 27.24 um unit, internal units as in the .ext
tools = pytest.mark.signoff_tools


# --------------------------------------------------------------------------------------
# Magic output of the tiny cell, made at test time

@dataclass(frozen=True)
class Tiny:
    ext: str            # <flat>.ext as Magic wrote it (before correct_ext)
    res: str            # <flat>.res.ext as extresist wrote it
    lumped_ext: str     # the lumped run's .ext
    lumped: str         # the lumped run's ext2spice netlist (.subckt tiny_irtadflat)
    raw: str            # ext2spice's R+C netlist of the corrected files (.subckt tiny_irtadflat)
    rc: str             # run_pex's netlist: raw with the .subckt renamed to tiny
    mimref: str         # .ext of the generator's 5 x 5 um MIM alone (run_pex's reference run)
    mimref_big: str     # .ext of the 27.24 x 27.24 um MIM alone
    big_c: float        # mim_references' value for BIG_MIM (aF)


@pytest.fixture(scope="session")
def tiny(tmp_path_factory) -> Tiny:
    base = tmp_path_factory.mktemp("pex_tiny")
    lay = base / "layout"
    # the generator creates the cell, so Magic's 'Creating new cell' is expected here
    run_magic((T / "tiny_gen.tcl").read_text(), lay, 300, check_load=False)
    rd = base / "run"
    r = pexmod.run_pex(lay, "tiny", base / "tiny.pex.spice", T / "tiny.spice", run_dir=rd, check_load=False)
    assert r.passed, r.reason
    big = mim_references(MIM, [BIG_MIM], base / "mimref_big", base / "magic_mimref_big")
    rt = lambda p: Path(p).read_text()
    return Tiny(ext=rt(rd / "ext" / f"{FLAT}.ext.magic"), res=rt(rd / "ext" / f"{FLAT}.res.ext.magic"),
                lumped_ext=rt(rd / "lumped" / f"{FLAT}.ext"), lumped=rt(rd / "lumped" / f"{FLAT}_lumped.spice"),
                raw=rt(rd / f"{FLAT}.spice"), rc=rt(base / "tiny.pex.spice"),
                mimref=rt(rd / "mimref" / f"{pexmod.MIMREF_PREFIX}_0_flat.ext"),
                mimref_big=rt(base / "mimref_big" / f"{pexmod.MIMREF_PREFIX}_0_flat.ext"), big_c=big[BIG_MIM])


def edit_line(text: str, pick, change) -> str:
    """text with its one line for which pick(line) holds replaced by change(line) (None: dropped)."""
    lines = text.split("\n")
    hits = [i for i, ln in enumerate(lines) if pick(ln)]
    assert len(hits) == 1, f"{len(hits)} lines picked"
    new = change(lines[hits[0]])
    if new is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = new
    return "\n".join(lines)


def quoted(line: str) -> list[str]:
    return re.findall(r'"([^"]*)"', line)


def is_cap(a, b):
    return lambda ln: ln.startswith("cap ") and set(quoted(ln)) == {a, b}


def is_node(net):
    return lambda ln: ln.startswith(("node ", "substrate ")) and quoted(ln)[:1] == [net]


def set_word(line: str, i: int, value: str) -> str:
    w = line.split(" ")
    w[i] = value
    return " ".join(w)


def rnodes(res_text):
    """Capacitance (aF) of every rnode line, in order (Magic may write one name twice)."""
    return [float(ln.split()[3]) for ln in res_text.splitlines() if ln.startswith("rnode ")]


def rnode_nets(res_text, ext_text):
    """net -> [index into rnodes()] (an rnode is its net or net.tN / net.nN)."""
    nets = set(ext_ground(ext_text))
    out = {}
    names = [quoted(ln)[0] for ln in res_text.splitlines() if ln.startswith("rnode ")]
    for i, n in enumerate(names):
        out.setdefault(n if n in nets else base_net(n), []).append(i)
    return out


def set_rnode(res_text, i, value: str):
    """res_text with the i-th rnode line's capacitance written as value."""
    lines = res_text.split("\n")
    at = [j for j, ln in enumerate(lines) if ln.startswith("rnode ")][i]
    lines[at] = set_word(lines[at], 3, value)
    return "\n".join(lines)


def ext_ground(ext_text):
    return {quoted(ln)[0]: float(ln.split()[3]) for ln in ext_text.splitlines()
            if ln.startswith(("node ", "substrate "))}


def ext_caps(ext_text):
    """Coupling per pair read straight off the cap lines (each pair once)."""
    out = {}
    for ln in ext_text.splitlines():
        if ln.startswith("cap "):
            k = frozenset(quoted(ln))
            assert k not in out and len(k) == 2
            out[k] = float(ln.split()[3])
    return out


def mim_ref(t: Tiny):
    w, l, c = mim_intrinsic_coupling(t.mimref, MIM)
    return {(w, l): c}


def c_lines(text):
    """(line, node a, node b, farad) of every C line of a netlist."""
    out = []
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0][0] in "Cc":
            out.append((ln, w[1], w[2], spice_number(w[3])))
    return out


def pair_c(text, net, other, ground="vss"):
    """Sum of the C lines between net (sub-nodes summed) and other (GROUND: the ground node)."""
    want = {net, ground if other == GROUND else other}
    return sum(v for _, a, b, v in c_lines(text) if {base_net(a), base_net(b)} == want)


def nudge_c(text, net, other, delta_f, ground="vss"):
    """text with the largest C line between net and other changed by delta_f farad."""
    want = {net, ground if other == GROUND else other}
    line = max((x for x in c_lines(text) if {base_net(x[1]), base_net(x[2])} == want), key=lambda x: x[3])
    name, a, b, v = line[0].split()[:4]
    return edit_line(text, lambda ln: ln == line[0],
                     lambda ln: f"{name} {a} {b} {(line[3] + delta_f) * 1e15:.7f}f")


def rename_net(text, old, new):
    """Net old (and its sub-nodes) renamed new on every line."""
    return re.sub(rf"(?<=\s){re.escape(old)}(?=(\.[tn]\d+)?(\s|$))", new, text)


# --------------------------------------------------------------------------------------
# parse_pex_netlist and rename_flat_subckt on run_pex's netlist of the tiny cell and one-line edits of it

def parse(text, ports=SCH_PORTS):
    return parse_pex_netlist(text, "tiny", MODELS, ports)


def subckt_line(edit):
    return lambda text: edit_line(text, lambda ln: ln.startswith(".subckt "),
                                  lambda ln: " ".join(edit(ln.split())))


def first_line(prefix):
    def pick(text):
        ln = next(ln for ln in text.splitlines() if ln.startswith(prefix))
        return lambda x: x == ln
    return pick


def swap_first_ports(w):
    return w[:2] + [w[3], w[2]] + w[4:]


def nfet_line(ln):
    return ln.startswith("X") and NFET in ln.split()


GARBLED = {
    # .ends dropped
    "no_ends": lambda t: edit_line(t, lambda ln: ln == ".ends", lambda ln: None),
    # the last C line made an inductor
    "unknown_letter": lambda t: edit_line(t, lambda ln: ln == c_lines(t)[-1][0],
                                          lambda ln: "L" + ln.split()[0][1:] + " " + " ".join(ln.split()[1:3]) + " 1n"),
    # the nfet's w and l written with a u suffix
    "u_suffix": lambda t: edit_line(t, nfet_line, lambda ln: re.sub(r"\b([wl])=([\d.]+)(?=\s|$)", r"\1=\2u", ln)),
    # the nfet calls a model of the kit the cell may not use
    "unknown_model": lambda t: edit_line(t, nfet_line, lambda ln: ln.replace(NFET, "sky130_fd_pr__nfet_g5v0d10v5")),
    # an R value with a letter in it
    "garbled_r": lambda t: edit_line(t, first_line("R")(t), lambda ln: set_word(ln, 3, ln.split()[3][:2] + "x"
                                                                            + ln.split()[3][2:])),
    # cut after the first C line
    "truncated": lambda t: t[:t.index(c_lines(t)[0][0]) + len(c_lines(t)[0][0]) + 1],
    # a second subckt after the cell's
    "two_subckts": lambda t: t + ".subckt extra a b\nR0 a b 1\n.ends\n",
}


@tools
def test_good_netlist_counts(tiny):
    r = parse(tiny.rc)
    lines = tiny.rc.splitlines()
    assert r.passed and r.ports == SCH_PORTS
    assert r.n_r == sum(ln.startswith("R") for ln in lines) > 0
    assert r.n_c == len(c_lines(tiny.rc)) > 0
    assert r.floating_c == sum(ln.startswith("C") and "**FLOATING" in ln for ln in lines)
    assert r.total_c == pytest.approx(sum(v for *_, v in c_lines(tiny.rc)), rel=1e-12)
    assert r.devices == {NFET: 1, MIM: 1, RES: 1}


@tools
def test_port_order_differs_fails(tiny):
    r = parse(subckt_line(swap_first_ports)(tiny.rc))
    assert not r.passed and "order" in r.reason


@tools
def test_port_missing_fails(tiny):
    assert not parse(subckt_line(lambda w: w[:-1])(tiny.rc)).passed


@tools
@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_netlist_raises(tiny, name):
    text = GARBLED[name](tiny.rc)
    assert text != tiny.rc
    with pytest.raises(SignoffError):
        parse(text)


@tools
def test_flat_name_renamed_back(tiny):
    assert f".subckt {FLAT} " in tiny.raw
    assert parse(rename_flat_subckt(tiny.raw, "tiny")).passed


@tools
def test_rename_without_flat_subckt_raises(tiny):
    with pytest.raises(SignoffError):
        rename_flat_subckt(tiny.rc, "tiny")


@tools
def test_summary_round_trip(tiny):
    r = parse(tiny.rc)
    s = parse_summary(format_summary(r))
    assert s["n_r"] == r.n_r and s["n_c"] == r.n_c and s["ports"] == SCH_PORTS and s["passed"] is True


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
# correct_ext and its helpers on the tiny cell's .ext / .res.ext as Magic wrote them

# the couplings the drawing gives: nfet g-s, g-d, s-d; MIM top-bot; the metal3 shape near the MIM
PAIRS = {frozenset(p) for p in (("g", "s"), ("g", "d"), ("s", "d"), ("top", "bot"),
                                ("top", "m3_3340_0#"), ("bot", "m3_3340_0#"))}
MIM_PAIR = frozenset(("top", "bot"))


def garbled_cap(t):
    # `cap "g" "s" 119.984` -> `cap "g" "s" 119.984.4`
    return edit_line(t.ext, is_cap("g", "s"), lambda ln: ln + ".4")


def cap_novalue(t):
    return edit_line(t.ext, is_cap("g", "s"), lambda ln: ln.rsplit(" ", 1)[0])


def with_ground(t, net, value):
    """.ext with net's ground capacitance written as value (aF)."""
    return edit_line(t.ext, is_node(net), lambda ln: set_word(ln, 3, repr(value)))


def pattern_tolerance(s, k, n):
    """correct_ext's allowed |rnode sum s - coupling sum k| (aF) for a net of n rnodes."""
    return 1e-4 * max(s, k) + 1e-3 * n + 1e-3


def res_off_pattern(t, net, past):
    """.res.ext with the net's largest rnode changed so that its rnode sum lies 0.001 aF inside
    (past False) or past (True) the tolerance above the net's coupling sum."""
    names = rnode_nets(t.res, t.ext)[net]
    before = rnodes(t.res)
    s = sum(before[n] for n in names)
    k = sum(v for p, v in ext_caps(t.ext).items() if net in p)
    c = 1e-3 * len(names) + 1e-3
    # d = 1e-4 (k + d) + c at the edge
    d = (1e-4 * k + c) / (1 - 1e-4) + (1e-3 if past else -1e-3)
    big = max(names, key=lambda n: before[n])
    text = set_rnode(t.res, big, f"{before[big] + (k + d - s):.6f}")
    s2 = sum(rnodes(text)[n] for n in names)
    assert (abs(s2 - k) > pattern_tolerance(s2, k, len(names))) is past
    assert abs(abs(s2 - k) - pattern_tolerance(s2, k, len(names))) < 1.1e-3
    return text


@tools
def test_generated_case_shape(tiny):
    """The tiny cell as drawn: the couplings, the MIM device, the substrate, no leftover correction."""
    assert set(ext_caps(tiny.ext)) == PAIRS
    assert ext_mim_devices(tiny.ext, MIM) == [("1000", "1000", "top", "bot")]
    # the lumped run's .ext holds the same lines (perhaps in another order)
    assert sorted(tiny.lumped_ext.splitlines()) == sorted(tiny.ext.splitlines())
    assert set(rnode_nets(tiny.res, tiny.ext)) >= {"top", "bot", "g", "s", "d", "ra", "rb", "vss"}


@tools
def test_ext_mim_devices(tiny):
    assert ext_mim_devices(tiny.ext, MIM) == [("1000", "1000", "top", "bot")]
    assert ext_mim_devices(tiny.ext, "sky130_fd_pr__cap_mim_m4_2") == []


@tools
def test_ext_mim_device_without_w_raises(tiny):
    text = edit_line(tiny.ext, lambda ln: ln.startswith("device ") and MIM in ln,
                     lambda ln: re.sub(r" w=\d+", "", ln))
    with pytest.raises(SignoffError):
        ext_mim_devices(text, MIM)


@tools
def test_ext_coupling(tiny):
    assert ext_coupling(tiny.ext) == ext_caps(tiny.ext)
    assert all(v > 0 for v in ext_caps(tiny.ext).values())


@tools
@pytest.mark.parametrize("variant", [garbled_cap, cap_novalue])
def test_ext_coupling_garbled_cap_raises(tiny, variant):
    with pytest.raises(SignoffError, match="cap"):
        ext_coupling(variant(tiny))


@tools
@pytest.mark.parametrize("variant", [garbled_cap, cap_novalue])
def test_correct_ext_garbled_cap_raises(tiny, variant):
    with pytest.raises(SignoffError, match="cap"):
        correct_ext(variant(tiny), tiny.res, MIM, mim_ref(tiny))


@tools
def test_ext_substrate(tiny):
    assert ext_substrate(tiny.ext) == "vss"
    assert ext_substrate(tiny.mimref) == "VSUBS"


@tools
def test_mim_intrinsic_coupling(tiny):
    for text, size in ((tiny.mimref, ("1000", "1000")), (tiny.mimref_big, BIG_MIM)):
        (c,) = ext_caps(text).values()          # the reference cell holds the one plate-to-plate line
        assert mim_intrinsic_coupling(text, MIM) == size + (c,)
    assert tiny.big_c == mim_intrinsic_coupling(tiny.mimref_big, MIM)[2]
    # the 5 um device's own coupling is all of what the tiny cell's MIM pair has, or less
    assert 0 < mim_ref(tiny)[("1000", "1000")] <= ext_caps(tiny.ext)[MIM_PAIR]


@tools
def test_mim_reference_with_two_devices_raises(tiny):
    text = edit_line(tiny.mimref, lambda ln: ln.startswith("device "), lambda ln: ln + "\n" + ln)
    with pytest.raises(SignoffError, match="2 devices"):
        mim_intrinsic_coupling(text, MIM)


@tools
def test_mim_removal(tiny):
    assert mim_removal(tiny.ext, MIM, mim_ref(tiny)) == {MIM_PAIR: mim_ref(tiny)[("1000", "1000")]}


@tools
def test_correct_ext_by_hand(tiny):
    """correct_ext's output recomputed by hand from the Magic numbers."""
    e, r, rep = correct_ext(tiny.ext, tiny.res, MIM, mim_ref(tiny))
    before, after = rnodes(tiny.res), rnodes(r)
    gnd0, gnd1 = ext_ground(tiny.ext), ext_ground(e)
    caps0 = ext_caps(tiny.ext)
    nets = rnode_nets(tiny.res, tiny.ext)
    corrected = set()
    for net, names in nets.items():
        s = sum(before[n] for n in names)
        k = sum(v for p, v in caps0.items() if net in p)
        # as written by Magic: a net's rnode capacitances sum to its coupling
        assert abs(s - k) <= pattern_tolerance(s, k, len(names)), net
        pos = sum(max(before[n], 0.0) for n in names)
        if pos > 0:
            # corrected: they sum to the net's ground C from the .ext, same shares; the lumped value moved to 0
            corrected.add(net)
            for n in names:
                assert after[n] == pytest.approx(max(before[n], 0.0) * gnd0[net] / pos, rel=1e-8, abs=1e-9)
            assert sum(after[n] for n in names) == pytest.approx(gnd0[net], rel=1e-8)
            assert gnd1[net] == 0.0
        else:
            # no coupling (ra, rb, the substrate): rnodes and lumped ground C untouched
            assert all(after[n] == before[n] for n in names) and gnd1[net] == gnd0[net]
    assert corrected == {"top", "bot", "g", "s", "d"}
    assert gnd1["m3_3340_0#"] == gnd0["m3_3340_0#"]         # no rnodes: not resistively extracted
    # MIM pair: the generator cell's own coupling taken off, nothing else changed
    caps1 = ext_caps(e)
    assert caps1[MIM_PAIR] == pytest.approx(max(caps0[MIM_PAIR] - mim_ref(tiny)[("1000", "1000")], 0.0), abs=1e-6)
    assert {k: v for k, v in caps1.items() if k != MIM_PAIR} == {k: v for k, v in caps0.items() if k != MIM_PAIR}
    # every other line as Magic wrote it
    keep = lambda text: [ln for ln in text.splitlines() if not ln.startswith(("node ", "substrate ", "cap "))]
    assert keep(e) == keep(tiny.ext)
    assert [ln for ln in r.splitlines() if not ln.startswith("rnode ")] == \
           [ln for ln in tiny.res.splitlines() if not ln.startswith("rnode ")]
    # the report: a row per net (rnodes, sum as written, coupling sum, ground C after), then the MIM pair
    i = next(i for i, ln in enumerate(rep) if ln.startswith("# MIM"))
    rows = {ln.split("\t")[0]: ln.split("\t")[1:] for ln in rep[1:i]}
    assert set(rows) == set(nets)
    for net, names in nets.items():
        n, s, k, g = rows[net]
        assert int(n) == len(names)
        assert float(s) == pytest.approx(sum(before[x] for x in names), rel=1e-5, abs=1e-9)
        assert float(k) == pytest.approx(sum(v for p, v in caps0.items() if net in p), rel=1e-5, abs=1e-9)
        assert float(g) == pytest.approx(gnd0[net] if net in corrected else 0.0, rel=1e-5)
    (row,) = rep[i + 1:]
    a, b, have, off, left = row.split("\t")
    ref = mim_ref(tiny)[("1000", "1000")]
    assert {a, b} == MIM_PAIR and float(have) == pytest.approx(caps0[MIM_PAIR], rel=1e-5)
    assert float(off) == pytest.approx(ref, rel=1e-5)
    assert float(left) == pytest.approx(max(caps0[MIM_PAIR] - ref, 0.0), abs=1e-3)

@tools
def test_correct_ext_fixed_magic_raises(tiny):
    """A .res.ext as a fixed Magic would write it (rnodes summing to the ground C, not to the coupling):
    correct_ext's own output .res.ext with the .ext as Magic wrote it."""
    _, fixed, _ = correct_ext(tiny.ext, tiny.res, MIM, mim_ref(tiny))
    with pytest.raises(SignoffError, match="not the pattern"):
        correct_ext(tiny.ext, fixed, MIM, mim_ref(tiny))


@tools
def test_correct_ext_twice_raises(tiny):
    e, r, _ = correct_ext(tiny.ext, tiny.res, MIM, mim_ref(tiny))
    with pytest.raises(SignoffError):
        correct_ext(e, r, MIM, mim_ref(tiny))


@tools
def test_pattern_tolerance_just_inside(tiny):
    e, r, _ = correct_ext(tiny.ext, res_off_pattern(tiny, "bot", past=False), MIM, mim_ref(tiny))
    after = rnodes(r)
    assert sum(after[n] for n in rnode_nets(tiny.res, tiny.ext)["bot"]) == \
           pytest.approx(ext_ground(tiny.ext)["bot"], rel=1e-8)


@tools
def test_pattern_tolerance_just_past_raises(tiny):
    with pytest.raises(SignoffError, match="bot"):
        correct_ext(tiny.ext, res_off_pattern(tiny, "bot", past=True), MIM, mim_ref(tiny))


@tools
def test_mim_size_without_reference_raises(tiny):
    with pytest.raises(SignoffError, match="no MIM reference.*w=1000 l=1000"):
        correct_ext(tiny.ext, tiny.res, MIM, {BIG_MIM: tiny.big_c})
    with pytest.raises(SignoffError, match="no MIM reference"):
        correct_ext(tiny.ext, tiny.res, MIM, {})


def removal_limit(have):
    """correct_ext's largest MIM removal (aF) from a pair coupling have."""
    return have * (1 + 1e-6) + 1e-3


@tools
def test_mim_removal_above_coupling_just_inside(tiny):
    # a reference 0.1 e-3 aF inside the allowed excess over the pair's coupling: all taken off, left 0
    ref = removal_limit(ext_caps(tiny.ext)[MIM_PAIR]) - 1e-4
    e, _, _ = correct_ext(tiny.ext, tiny.res, MIM, {("1000", "1000"): ref})
    assert ext_coupling(e)[MIM_PAIR] == 0.0


@tools
def test_mim_removal_above_coupling_just_past_raises(tiny):
    ref = removal_limit(ext_caps(tiny.ext)[MIM_PAIR]) + 1e-4
    with pytest.raises(SignoffError, match="below the devices' own"):
        correct_ext(tiny.ext, tiny.res, MIM, {("1000", "1000"): ref})


@tools
def test_negative_ground_just_inside(tiny):
    # -0.9 x the limit is Magic's rounding of zero (it prints -0): the net's rnodes get 0
    e, r, _ = correct_ext(with_ground(tiny, "bot", -0.9 * NEG_TOL_AF), tiny.res, MIM, mim_ref(tiny))
    after = rnodes(r)
    assert all(after[n] == 0.0 for n in rnode_nets(tiny.res, tiny.ext)["bot"])


@tools
def test_negative_ground_just_past_raises(tiny):
    with pytest.raises(SignoffError, match="negative"):
        correct_ext(with_ground(tiny, "bot", -1.1 * NEG_TOL_AF), tiny.res, MIM, mim_ref(tiny))


# --------------------------------------------------------------------------------------
# independent check: corrected R+C netlist against a lumped-C extraction (compare_caps)

def mim_removed_f(t):
    return {MIM_PAIR: mim_ref(t)[("1000", "1000")] * 1e-18}


def couplings(text, net, ground="vss"):
    """net -> {other net: farad} of net in a netlist (sub-nodes summed; lines inside one net skipped)."""
    out = {}
    for _, a, b, v in c_lines(text):
        a, b = base_net(a), base_net(b)
        if a != b and net in (a, b) and ground not in (a, b):
            o = b if a == net else a
            out[o] = out.get(o, 0.0) + v
    return out


def rc_off(t, net, other, past):
    """R+C netlist with one C line of net to other (GROUND: to vss) changed so that the pair lies
    0.1 aF inside (past False) or past (True) the 0.05 fF floor of the tolerance off the lumped value."""
    a, b = pair_c(t.rc, net, other), pair_c(t.lumped, net, other)
    assert CAP_CHECK_REL * (b + 2 * CAP_CHECK_ABS_F) < CAP_CHECK_ABS_F      # the floor is the tolerance here
    target = b + CAP_CHECK_ABS_F + (1e-19 if past else -1e-19)
    text = nudge_c(t.rc, net, other, target - a)
    assert pair_c(text, net, other) == pytest.approx(target, rel=0, abs=1e-21)
    return text


def cmp(rc, lumped, removed=None, ground=("vss",)):
    return compare_caps(rc, lumped, set(ground), removed)


@tools
def test_tiny_rc_agrees_with_lumped(tiny):
    removed = mim_removed_f(tiny)
    chk = cmp(tiny.rc, tiny.lumped, removed)
    assert chk.passed and chk.failures == []

    def total(text, net, less=0.0):
        return pair_c(text, net, GROUND) + sum(couplings(text, net).values()) - less

    less = lambda n: removed[MIM_PAIR] if n in MIM_PAIR else 0.0
    nets = {base_net(w) for _, a, b, _ in c_lines(tiny.lumped) for w in (a, b)} - {"vss"}
    assert chk.nets == sorted(n for n in nets if max(total(tiny.rc, n), total(tiny.lumped, n, less(n))) > 1e-15)
    assert chk.nets == ["bot", "d", "s"]          # the nets above 1 fF
    g_rc, g_lu, c_rc, c_lu, worst, ok = chk.net_summary("bot")
    assert ok and g_rc == pytest.approx(pair_c(tiny.rc, "bot", GROUND), rel=1e-12)
    assert g_lu == pytest.approx(pair_c(tiny.lumped, "bot", GROUND), rel=1e-12)
    assert c_rc == pytest.approx(sum(couplings(tiny.rc, "bot").values()), rel=1e-12)
    assert c_lu == pytest.approx(sum(couplings(tiny.lumped, "bot").values()) - removed[MIM_PAIR], rel=1e-9)
    assert "PASS" in format_cap_check(chk).splitlines()[0]


@tools
def test_tiny_without_mim_removal_fails(tiny):
    """The lumped netlist still holds the MIM's own coupling between top and bot."""
    chk = cmp(tiny.rc, tiny.lumped, None)
    assert not chk.passed and any("bot to top" in f for f in chk.failures)


@tools
def test_check_against_lumped_uses_lumped_ext(tiny):
    # MIM pair and substrate from the lumped run's own .ext
    chk = check_against_lumped(tiny.rc, tiny.lumped, tiny.lumped_ext, "vss", MIM, mim_ref(tiny))
    assert chk.passed and chk.mim_removed == {MIM_PAIR: pytest.approx(mim_removed_f(tiny)[MIM_PAIR])}
    with pytest.raises(SignoffError, match="substrate"):
        check_against_lumped(tiny.rc, tiny.lumped, tiny.lumped_ext, "VSUBS", MIM, mim_ref(tiny))


@tools
@pytest.mark.parametrize("net,other,past,failing", [
    # floor 0.05 fF: bot ground off by 0.05 fF -/+ 0.1 aF
    ("bot", GROUND, False, []),
    ("bot", GROUND, True, [("bot", GROUND)]),
    # floor on a coupling: d-s off by 0.05 fF -/+ 0.1 aF (seen from both nets)
    ("d", "s", False, []),
    ("d", "s", True, [("d", "s"), ("s", "d")]),
])
def test_tolerance_edges_tiny(tiny, net, other, past, failing):
    chk = cmp(rc_off(tiny, net, other, past), tiny.lumped, mim_removed_f(tiny))
    assert chk.passed is (not failing)
    assert [(r.net, r.other) for r in chk.rows if not r.ok] == failing
    assert len(chk.failures) == len(failing)


@pytest.mark.parametrize("rc,lumped,removed,failing", [
    # 0.5 %: ground of a 20 fF net off by 0.099 (tolerance 0.1005) / 0.101 fF (tolerance 0.1005)
    ("rel_rc_inside.spice", "rel_lumped.spice", None, []),
    ("rel_rc_past.spice", "rel_lumped.spice", None, [("a", GROUND)]),
    # rounding of a MIM-pair line: 2e-4 x 330.61 fF = 0.0661 fF; off by 0.0661 / 0.0668 fF
    ("mim_rc_inside.spice", "mim_lumped.spice", {frozenset(("p", "q")): 327.0205e-15}, []),
    ("mim_rc_past.spice", "mim_lumped.spice", {frozenset(("p", "q")): 327.0205e-15}, [("p", "q"), ("q", "p")]),
])
def test_tolerance_edges(rc, lumped, removed, failing):
    chk = cmp(read(rc), read(lumped), removed)
    assert chk.passed is (not failing)
    assert [(r.net, r.other) for r in chk.rows if not r.ok] == failing
    assert len(chk.failures) == len(failing)


@tools
def test_net_missing_on_one_side_fails(tiny):
    """Net s renamed src in the R+C netlist: s is missing there, src is missing in the lumped one."""
    renamed = rename_net(tiny.rc, "s", "src")
    assert renamed != tiny.rc and not re.search(r"\ss(\.t\d+)?\s", renamed)
    chk = cmp(renamed, tiny.lumped, mim_removed_f(tiny))
    assert not chk.passed
    assert "net s is missing in the R+C netlist" in chk.failures
    assert "net src is missing in the lumped netlist" in chk.failures
    s_rows = [r for r in chk.rows if r.net == "s"]
    assert s_rows and all(r.rc is None and not r.ok for r in s_rows[:1])


def read(name):
    return (K / name).read_text()


def test_mim_removal_larger_than_lumped_coupling():
    # left after removal may go to -tolerance (0.0661 fF): -0.066 passes (clamped to 0), -0.067 raises
    chk = cmp(read("mim_rc_inside.spice"), read("mim_lumped.spice"), {frozenset(("p", "q")): 330.676e-15})
    assert [r.lumped for r in chk.rows if (r.net, r.other) == ("p", "q")] == [0.0]
    with pytest.raises(SignoffError, match="below"):
        cmp(read("mim_rc_inside.spice"), read("mim_lumped.spice"), {frozenset(("p", "q")): 330.677e-15})
    with pytest.raises(SignoffError, match="no coupling"):
        cmp(read("mim_rc_inside.spice"), read("mim_lumped.spice"), {frozenset(("p", "x")): 1e-15})


def test_netlist_caps_sums_subnodes():
    n = netlist_caps(read("rel_rc_inside.spice"), {"vss"})
    assert n.ground["a"] == pytest.approx(20.099e-15) and n.couple["a"]["b"] == pytest.approx(2e-15)
    assert n.nodes == {"a", "b"}


@pytest.mark.parametrize("name,match", [("bridge.spice", "between two nets"), ("garbled_c.spice", "bad C line")])
def test_netlist_caps_garbled_raises(name, match):
    with pytest.raises(SignoffError, match=match):
        netlist_caps(read(name), {"vss"})


# --------------------------------------------------------------------------------------
# run_pex applies the check (Magic replaced by the generated files of the tiny cell)

def fake_magic(t: Tiny, rc_text: str):
    def run(script, run_dir, timeout=0, **kw):
        rd = Path(run_dir)
        base = rd.parent
        name = rd.name
        if name == "magic":
            (base / "ext" / f"{FLAT}.ext").write_text(t.ext)
            (base / "ext" / f"{FLAT}.res.ext").write_text(t.res)
        elif name == "magic_lumped":
            assert "extresist" not in script
            (base / "lumped" / f"{FLAT}.ext").write_text(t.lumped_ext)
            (base / "lumped" / f"{FLAT}_lumped.spice").write_text(t.lumped)
        elif name == "magic_mimref":
            (base / "mimref" / f"{pexmod.MIMREF_PREFIX}_0_flat.ext").write_text(t.mimref)
        elif name == "magic_ext2spice":
            text = rc_text.replace(".subckt tiny ", f".subckt {FLAT} ")
            (base / f"{FLAT}.spice").write_text(text)
        else:
            raise AssertionError(name)
    return run


@tools
@pytest.mark.parametrize("past", [False, True])
def test_run_pex_applies_cap_check(tiny, tmp_path, monkeypatch, past):
    passed = not past
    mag = tmp_path / "lay"
    mag.mkdir()
    (mag / "tiny.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    monkeypatch.setattr(pexmod, "run_magic", fake_magic(tiny, rc_off(tiny, "bot", GROUND, True) if past else tiny.rc))
    out = tmp_path / "tiny.pex.spice"
    r = pexmod.run_pex(mag, "tiny", out, T / "tiny.spice", check_load=False)
    assert r.passed is passed
    s = parse_summary((tmp_path / "tiny.pex.spice.summary").read_text())
    assert s["cap_check"] == ("pass" if passed else "fail")
    assert set(s["cap_nets"]) == {"bot", "d", "s"} and s["cap_nets"]["bot"][-1] is passed
    assert (tmp_path / "tiny.pex.spice.d" / "cap_check.txt").is_file()
    if passed:
        assert out.is_file() and "3 nets agree" in r.reason
        assert out.read_text() == tiny.rc
    else:
        assert not out.exists() and (tmp_path / "tiny.pex.spice.rejected").is_file()
        assert "lumped" in r.reason and "bot" in r.reason


@tools
def test_summary_with_missing_net_round_trip(tiny):
    chk = cmp(rename_net(tiny.rc, "s", "src"), tiny.lumped, mim_removed_f(tiny))
    r = parse(tiny.rc)
    r.passed, r.cap_check = False, "fail"
    r.cap_nets = {n: chk.net_summary(n) for n in chk.nets}
    s = parse_summary(format_summary(r))
    assert s["cap_check"] == "fail" and s["cap_nets"]["s"][-1] is False
    assert s["cap_nets"]["s"][0] != s["cap_nets"]["s"][0]          # nan: s absent from the R+C netlist
    assert s["cap_nets"]["src"][1] != s["cap_nets"]["src"][1]      # nan: src absent from the lumped one
    assert s["cap_nets"]["bot"][-1] is True
    assert "FAIL net s is missing in the R+C netlist" in format_cap_check(chk)

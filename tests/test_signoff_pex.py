"""Extracted-netlist parser, canonical order, .ext capacitance correction, lumped check, ngspice load
check and provenance of irtad.signoff.magic_pex.

Every input that is Magic output (the tiny cell's .ext/.res.ext as Magic writes them, its R+C
and lumped netlists, the MIM reference extractions) is made once per session by running Magic
(fixture `tiny`: the cell drawn by cases/signoff/tiny/tiny_gen.tcl, then run_pex with its
ngspice load check, then the 27.24 um MIM unit through mim_references; 8.3 s on one core here). Those tests
are marked signoff_tools; a missing Magic or ngspice fails them. Each variant is the generated
text with one line edited here, and every expected value is computed here from the generated
numbers. Cases written for the tests, values invented: cases/signoff/pexcorr and
cases/signoff/pex (READMEs there), the netlists of the tolerance terms built in this file, and
canonical_order's netlist (CANON_IN, CANON_OUT) in this file.
Where run_pex runs on the generated files with Magic replaced (fake_magic), the ngspice load
check is replaced by a recorder only in tests of something else; the tests of the load check
itself use the real ngspice and kit library, or a stand-in ngspice that prints given lines.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff.netgen_lvs import subckt_ports
from irtad.signoff.magic import load_kit, run_magic
from irtad.signoff import magic_pex as pexmod
from irtad.signoff.magic_pex import (GROUND, CAP_CHECK_MIN_F, NEG_TOL_AF,
                               CapCheck, CapRow, base_net, cap_tolerance, check_against_lumped, compare_caps,
                               correct_ext, ext_coupling, ext_mim_devices, ext_substrate, format_cap_check,
                               format_summary, mim_intrinsic_coupling, mim_references, mim_removal, netlist_caps,
                               parse_pex_netlist, parse_summary, rename_flat_subckt, spice_number)

C = Path(__file__).parent / "cases" / "signoff"
T = C / "tiny"
P = C / "pex"
K = C / "pexcorr"     # netlists of the capacitance check written for the tests, values invented (README there)
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8"
RES = "sky130_fd_pr__res_xhigh_po_0p35"
SCH_PORTS = subckt_ports((T / "tiny.spice").read_text(), "tiny")
MODELS = list(load_kit("sky130A").device_models.values())
FLAT = "tiny" + pexmod.FLAT_SUFFIX
BIG_MIM = ("5448", "5448")     # the integrator's 27.24 x 27.24 um unit, internal units as in the .ext
PROV = "tests/test_signoff_pex.py session fixture tiny"
# The capacitance check's tolerance as the pex module's comment states it (not read from the module, so
# that a changed constant fails the edge cases): max(0.05 fF, 0.5 % of the larger value, 2e-4 x the
# lumped coupling before a MIM removal).
FLOOR_F, REL, ROUND = 0.05e-15, 0.005, 2e-4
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
    r = pexmod.run_pex(lay, "tiny", base / "tiny.pex.spice", T / "tiny.spice", run_dir=rd, provenance=PROV)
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


# --------------------------------------------------------------------------------------
# canonical_order: one text whatever order Magic writes the elements in

def shuffled_elements(text, cell, seed):
    """text with the element lines of .subckt cell in a random order (seed), renamed with other numbers, and the
    two nodes of every other R and C line swapped: what another extraction of one layout may write."""
    import random

    rnd = random.Random(seed)
    lines = text.split("\n")
    start = next(i for i, ln in enumerate(lines) if ln.startswith(f".subckt {cell} "))
    end = lines.index(".ends", start)
    body = [ln for ln in lines[start + 1:end] if ln.strip()]
    rnd.shuffle(body)
    out = []
    for i, ln in enumerate(body):
        w = ln.split()
        if w[0][0] in "RC" and i % 2:
            w[1], w[2] = w[2], w[1]
        w[0] = f"{w[0][0]}{1000 + 7 * i}"
        out.append(" ".join(w))
    return "\n".join(lines[:start + 1] + out + lines[end:])


@tools
def test_run_pex_netlist_is_in_canonical_order(tiny):
    """run_pex wrote tiny.rc in canonical order: putting it in order again changes nothing."""
    assert pexmod.canonical_order(tiny.rc, "tiny") == tiny.rc


@tools
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_canonical_order_of_shuffled_elements(tiny, seed):
    """The elements of the tiny netlist in another order, with other names and R/C nodes swapped: the same text."""
    shuffled = shuffled_elements(tiny.rc, "tiny", seed)
    assert shuffled != tiny.rc
    assert pexmod.canonical_order(shuffled, "tiny") == tiny.rc


# A netlist written for this test, values invented: two C lines on one pair of nodes (sorted by value, 2f before
# 10f: by number, not by text), one written with its nodes the other way round, a device line continued on a '+'
# line, an R line with a trailing word, and lines before and after the subcircuit.
CANON_IN = """* irtad: test
* header kept
.subckt t a b vss
C5 b a 10f
X9 a b vss sky130_fd_pr__res_xhigh_po_0p35
+ l=1.2
R3 b a.t1 2.5 extra
C2 a b 2f
X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
R7 a a.t1 1
C0 a vss 0
.ends
* after
"""
CANON_OUT = """* irtad: test
* header kept
.subckt t a b vss
X0 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2
R0 a a.t1 1
R1 a.t1 b 2.5 extra
C0 a b 2f
C1 a b 10f
C2 a vss 0
.ends
* after
"""


def test_canonical_order_written_case():
    assert pexmod.canonical_order(CANON_IN, "t") == CANON_OUT
    assert pexmod.canonical_order(CANON_OUT, "t") == CANON_OUT


def test_canonical_order_keeps_the_subckt_continuation():
    """A '+' line after the .subckt line continues its ports: it stays there, and is no element."""
    more = lambda t: t.replace(".subckt t a b\n", ".subckt t a b\n+ vss\n")
    text = more(CANON_IN.replace(".subckt t a b vss", ".subckt t a b"))
    assert pexmod.canonical_order(text, "t") == more(CANON_OUT.replace(".subckt t a b vss", ".subckt t a b"))


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace("C0 a vss 0\n", "C0 a vss 0\n* a comment\n"), "not an X, R or C"),
    (lambda t: t.replace("C0 a vss 0", "L0 a vss 1n"), "not an X, R or C"),
    (lambda t: t.replace(".ends\n", ""), "no .ends"),
    (lambda t: t + ".subckt t c d\n.ends\n", "2 lines"),
    (lambda t: t.replace(".subckt t a b vss", ".subckt u a b vss"), "0 lines"),
    (lambda t: t.replace("R7 a a.t1 1", "R7 a a.t1"), "bad R line"),
    (lambda t: t.replace("C2 a b 2f", "C2 a b 2x"), "not a SPICE number"),
], ids=["comment", "inductor", "no_ends", "two_subckts", "other_subckt", "r_without_value", "garbled_value"])
def test_canonical_order_refuses_what_it_cannot_order(edit, match):
    text = edit(CANON_IN)
    assert text != CANON_IN
    with pytest.raises(SignoffError, match=match):
        pexmod.canonical_order(text, "t")


@pytest.mark.parametrize("garble", [lambda rest: rest.rsplit(" ", 1)[0], lambda rest: rest.replace("a.t1", "a")],
                         ids=["word_dropped", "node_renamed"])
def test_canonical_order_refuses_to_change_an_element(monkeypatch, garble):
    """A sort key that wrote an element's line wrongly (its last word dropped, a node renamed: planted here on
    the key function) is caught by canonical_order's own check of the lines' content."""
    key = pexmod._element_key
    monkeypatch.setattr(pexmod, "_element_key", lambda line: (key(line)[0], garble(key(line)[1])))
    with pytest.raises(SignoffError, match="changed the elements"):
        pexmod.canonical_order(CANON_IN, "t")


@tools
def test_run_pex_writes_canonical_order(tiny, tmp_path, monkeypatch):
    """ext2spice's netlist in another order (fake Magic): run_pex writes the same netlist as from Magic's order."""
    monkeypatch.setattr(pexmod, "run_magic", fake_magic(tiny, shuffled_elements(tiny.rc, "tiny", 4)))
    monkeypatch.setattr(pexmod, "ngspice_load_check", LoadCheckCalls())
    out = tmp_path / "tiny.pex.spice"
    r = pexmod.run_pex(fake_pex_cell(tmp_path), "tiny", out, T / "tiny.spice", provenance=PROV)
    assert r.passed and out.read_text() == tiny.rc


@tools
def test_summary_round_trip(tiny):
    r = parse(tiny.rc)
    r.provenance, r.load_checked, r.cap_check = PROV, True, "pass"
    r.cap_nets = {"bot": (1e-15, 1e-15, 2e-15, 2e-15, 0.0, True)}
    s = parse_summary(format_summary(r))
    assert s["n_r"] == r.n_r and s["n_c"] == r.n_c and s["ports"] == SCH_PORTS and s["passed"] is True
    assert s["provenance"] == PROV


@pytest.mark.parametrize("prov", ["", "   ", "two\nlines", "a\tb", None], ids=["empty", "blank", "newline", "tab", "none"])
def test_summary_needs_one_line_of_provenance(prov):
    r = pexmod.PexResult(cell="tiny", passed=False, provenance=prov, devices={NFET: 1})
    with pytest.raises(SignoffError, match="provenance"):
        format_summary(r)


def test_stored_summary_parses():
    assert parse_summary((P / "summary_good.txt").read_text())["n_c"] == 5


def test_stored_summary_cap_lines():
    s = parse_summary((P / "summary_good.txt").read_text())
    assert s["cap_check"] == "pass" and set(s["cap_nets"]) == {"bot", "d", "s"}
    assert s["cap_nets"]["bot"][0] == pytest.approx(1.52548e-15) and s["cap_nets"]["bot"][-1] is True


@pytest.mark.parametrize("name,match", [
    ("summary_truncated.txt", "end line"),
    ("summary_garbled.txt", "unparsed"),
    ("summary_no_cap_check.txt", "no cap_check"),
    ("summary_cap_pass_bad_net.txt", "without agreeing"),
    ("summary_no_provenance.txt", "no provenance"),
    ("summary_empty_provenance.txt", "empty provenance"),
    ("summary_pass_no_load_check.txt", "load check"),
    ("summary_line_twice.txt", "twice"),
])
def test_damaged_summary_raises(name, match):
    with pytest.raises(SignoffError, match=match):
        parse_summary((P / name).read_text())


def test_stored_summary_provenance():
    assert parse_summary((P / "summary_good.txt").read_text())["provenance"] == \
        "python -m irtad.signoff.magic_pex lay tiny tiny.spice tiny.pex.spice"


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


PATTERN_STEP = 1e-6     # aF off the edge: below each term (the 1e-3 aF ones and 1e-4 x the sum)


def res_off_pattern(t, net, past, side=+1, res=None):
    """.res.ext (t.res, or res) with the net's largest rnode changed so that its rnode sum lies
    PATTERN_STEP inside (past False) or past (True) correct_ext's tolerance above (side +1) or
    below (side -1) the net's coupling sum k.  Above, the edge is at d = 1e-4 (k + d) + c (the
    larger of sum and coupling is the sum); below at d = 1e-4 k + c (the coupling)."""
    res = t.res if res is None else res
    names = rnode_nets(t.res, t.ext)[net]
    before = rnodes(res)
    s = sum(before[n] for n in names)
    k = sum(v for p, v in ext_caps(t.ext).items() if net in p)
    c = 1e-3 * len(names) + 1e-3
    edge = (1e-4 * k + c) / (1 - 1e-4) if side > 0 else 1e-4 * k + c
    d = edge + (PATTERN_STEP if past else -PATTERN_STEP)
    big = max(names, key=lambda n: before[n])
    text = set_rnode(res, big, f"{before[big] + (k + side * d - s):.9f}")
    s2 = sum(rnodes(text)[n] for n in names)
    assert (s2 - k) * side > 0
    assert (abs(s2 - k) > pattern_tolerance(s2, k, len(names))) is past
    assert abs(abs(s2 - k) - pattern_tolerance(s2, k, len(names))) == pytest.approx(PATTERN_STEP, rel=0.01)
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
@pytest.mark.parametrize("change", [lambda ln: None, lambda ln: set_word(ln, 3, "0"), lambda ln: set_word(ln, 3, "-2.5")],
                         ids=["no_plate_coupling", "zero", "negative"])
def test_mim_reference_without_plate_coupling_raises(tiny, change):
    """The reference's one plate-to-plate cap line dropped, or written as 0 or below: an error, never a
    removal of nothing."""
    text = edit_line(tiny.mimref, lambda ln: ln.startswith("cap "), change)
    with pytest.raises(SignoffError, match="plate coupling|no coupling between its plates"):
        mim_intrinsic_coupling(text, MIM)


@tools
def test_mim_reference_with_two_devices_raises(tiny):
    text = edit_line(tiny.mimref, lambda ln: ln.startswith("device "), lambda ln: ln + "\n" + ln)
    with pytest.raises(SignoffError, match="2 devices"):
        mim_intrinsic_coupling(text, MIM)


@tools
def test_mim_removal(tiny):
    assert mim_removal(tiny.ext, MIM, mim_ref(tiny)) == {MIM_PAIR: mim_ref(tiny)[("1000", "1000")]}


@tools
def test_correct_ext_recomputed(tiny):
    """correct_ext's output recomputed in the test from the Magic numbers."""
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
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_pattern_tolerance_just_inside(tiny, side):
    # on bot the 1e-4 x max(sum, coupling) term differs between the larger and the smaller of the two by
    # more than PATTERN_STEP: this case fails if max becomes min
    names = rnode_nets(tiny.res, tiny.ext)["bot"]
    k = sum(v for p, v in ext_caps(tiny.ext).items() if "bot" in p)
    assert 1e-4 * (1e-4 * k + 1e-3 * len(names) + 1e-3) > 5 * PATTERN_STEP
    e, r, _ = correct_ext(tiny.ext, res_off_pattern(tiny, "bot", past=False, side=side), MIM, mim_ref(tiny))
    after = rnodes(r)
    assert sum(after[n] for n in rnode_nets(tiny.res, tiny.ext)["bot"]) == \
           pytest.approx(ext_ground(tiny.ext)["bot"], rel=1e-8)


@tools
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_pattern_tolerance_just_past_raises(tiny, side):
    with pytest.raises(SignoffError, match="bot"):
        correct_ext(tiny.ext, res_off_pattern(tiny, "bot", past=True, side=side), MIM, mim_ref(tiny))


@tools
@pytest.mark.parametrize("past_net,inside_net", [("bot", "s"), ("s", "bot")])
@pytest.mark.parametrize("side", [+1, -1], ids=["past_above", "past_below"])
def test_pattern_one_net_past_rest_inside(tiny, past_net, inside_net, side):
    """One net just past (above or below) while another is just inside on the other side: the error names
    the net past, and only it; with both just inside, the files are corrected."""
    inside = res_off_pattern(tiny, inside_net, past=False, side=-side)
    both = res_off_pattern(tiny, past_net, past=True, side=side, res=inside)
    with pytest.raises(SignoffError, match=rf"net {past_net}:") as exc:
        correct_ext(tiny.ext, both, MIM, mim_ref(tiny))
    assert f"net {inside_net}:" not in str(exc.value)
    ok = res_off_pattern(tiny, past_net, past=False, side=side, res=inside)
    correct_ext(tiny.ext, ok, MIM, mim_ref(tiny))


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


def rc_off(t, net, other, past, side=+1, rc=None):
    """R+C netlist (t.rc, or rc) with one C line of net to other (GROUND: to vss) changed so that the
    pair lies 0.1 aF inside (past False) or past (True) the 0.05 fF floor of the tolerance above
    (side +1) or below (side -1) the lumped value."""
    rc = t.rc if rc is None else rc
    a, b = pair_c(rc, net, other), pair_c(t.lumped, net, other)
    assert REL * (b + 2 * FLOOR_F) < FLOOR_F      # the floor is the tolerance here
    target = b + side * (FLOOR_F + (1e-19 if past else -1e-19))
    text = nudge_c(rc, net, other, target - a)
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
@pytest.mark.parametrize("side", [+1, -1], ids=["rc_above", "rc_below"])
@pytest.mark.parametrize("net,other,past,failing", [
    # floor 0.05 fF: bot ground off by 0.05 fF -/+ 0.1 aF
    ("bot", GROUND, False, []),
    ("bot", GROUND, True, [("bot", GROUND)]),
    # floor on a coupling: d-s off by 0.05 fF -/+ 0.1 aF (seen from both nets)
    ("d", "s", False, []),
    ("d", "s", True, [("d", "s"), ("s", "d")]),
])
def test_tolerance_edges_tiny(tiny, net, other, past, failing, side):
    chk = cmp(rc_off(tiny, net, other, past, side), tiny.lumped, mim_removed_f(tiny))
    assert chk.passed is (not failing)
    assert [(r.net, r.other) for r in chk.rows if not r.ok] == failing
    assert len(chk.failures) == len(failing)


@tools
@pytest.mark.parametrize("side", [+1, -1], ids=["past_above", "past_below"])
@pytest.mark.parametrize("past_pair,inside_pair", [(("bot", GROUND), ("d", "s")), (("d", "s"), ("bot", GROUND))],
                         ids=["bot_past", "ds_past"])
def test_tolerance_one_net_past_rest_inside_tiny(tiny, side, past_pair, inside_pair):
    """One value just past while another is just inside on the other side: only the one past fails."""
    text = rc_off(tiny, *inside_pair, past=False, side=-side)
    text = rc_off(tiny, *past_pair, past=True, side=side, rc=text)
    chk = cmp(text, tiny.lumped, mim_removed_f(tiny))
    want = {past_pair} | ({past_pair[::-1]} if past_pair[1] != GROUND else set())
    assert not chk.passed and {(r.net, r.other) for r in chk.rows if not r.ok} == want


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


# Each term of the tolerance on each side, on netlists written for this test (values invented): net f
# (4 fF to ground; the 0.05 fF floor is its tolerance), net r (40 fF to ground; 0.5 % of the larger
# value), and a MIM pair p-q whose lumped coupling of 330.61 fF loses 327.0205 fF to the MIM removal
# (3.5895 fF left; 2e-4 x 330.61 fF = 0.066122 fF is its tolerance); p and q have 2 fF to ground each.
TERM_PAIR = {"floor": ("f", GROUND), "rel": ("r", GROUND), "mim": ("p", "q")}
TERM_LUMPED = {"floor": 4e-15, "rel": 40e-15, "mim": 330.61e-15}          # as written in the lumped netlist
TERM_REMOVED = {frozenset(("p", "q")): 327.0205e-15}
TERM_STEP = 1e-19                                                          # 0.1 aF off the edge


def term_edge(term, side):
    """R+C value at the tolerance edge above (side +1) or below (side -1) the lumped value (after the removal)."""
    b = TERM_LUMPED[term] - (TERM_REMOVED[frozenset(("p", "q"))] if term == "mim" else 0.0)
    if term == "floor":
        return b + side * FLOOR_F
    if term == "rel":
        # above: |a - b| = rel * a (a the larger); below: rel * b
        return b / (1 - REL) if side > 0 else b * (1 - REL)
    return b + side * ROUND * TERM_LUMPED["mim"]


def check_term_premise(term):
    """At each edge the term under test is the largest of the three (so the tolerance), with room to
    spare against the step; for the 0.5 % term the larger and the smaller value give tolerances more
    than the step apart on either side, so the cases fail if max(|a|, |b|) becomes min."""
    gross = TERM_LUMPED["mim"] if term == "mim" else 0.0
    b = TERM_LUMPED[term] - (TERM_REMOVED[frozenset(("p", "q"))] if term == "mim" else 0.0)
    for side in (+1, -1):
        a = term_edge(term, side)
        want = {"floor": FLOOR_F, "rel": REL * max(a, b), "mim": ROUND * gross}[term]
        assert abs(a - b) == pytest.approx(want, rel=1e-9)
        assert cap_tolerance(a, b, gross=gross) == pytest.approx(want, rel=1e-12)
        others = [FLOOR_F, REL * max(a, b), ROUND * gross]
        others.remove(min(others, key=lambda v: abs(v - want)))
        assert max(others) < want - 10 * TERM_STEP
        if term == "rel":
            assert REL * abs(a - b) > 5 * TERM_STEP


def term_netlists(values):
    """(R+C, lumped) netlist texts; values: term -> R+C value of its pair (others as lumped)."""
    def text(vals):
        lines = [".subckt terms f r p q vss"]
        for i, ((n, o), v) in enumerate(vals.items()):
            lines.append(f"C{i} {n} {'vss' if o == GROUND else o} {v * 1e15:.12g}f")
        return "\n".join(lines + [".ends"]) + "\n"
    lumped = {TERM_PAIR[t]: v for t, v in TERM_LUMPED.items()}
    lumped.update({("p", GROUND): 2e-15, ("q", GROUND): 2e-15})
    rc = dict(lumped)
    rc.update({TERM_PAIR[t]: v for t, v in values.items()})
    return text(rc), text(lumped)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("side", [+1, -1], ids=["rc_above", "rc_below"])
@pytest.mark.parametrize("term", ["floor", "rel", "mim"])
def test_tolerance_term_edges_one_fails(term, side, past):
    """The pair of one term 0.1 aF inside / past its edge on one side, the pairs of the two other terms
    0.1 aF inside their edges on the other side: only the planted pair fails (a coupling is seen from
    both of its nets), and nothing fails when it is inside."""
    check_term_premise(term)
    values = {t: term_edge(t, -side) + side * TERM_STEP for t in TERM_PAIR if t != term}
    values[term] = term_edge(term, side) + (side if past else -side) * TERM_STEP
    rc, lumped = term_netlists(values)
    chk = cmp(rc, lumped, TERM_REMOVED)
    assert chk.nets == ["f", "p", "q", "r"]
    n, o = TERM_PAIR[term]
    want = ([] if not past else sorted([(n, o)] + ([(o, n)] if o != GROUND else [])))
    assert sorted((r.net, r.other) for r in chk.rows if not r.ok) == want
    assert chk.passed is (not past) and len(chk.failures) == len(want)


def test_compare_nothing_above_min_raises():
    """No net above 1 fF on either side: nothing is compared, which is no pass."""
    text = ".subckt small a b vss\nC1 a vss 0.5f\nC2 a b 0.2f\nC3 b vss 0.3f\n.ends\n"
    with pytest.raises(SignoffError, match="no net above"):
        cmp(text, text)


@pytest.mark.parametrize("rc_f,lumped_f", [(1.02e-15, 0.98e-15), (0.98e-15, 1.02e-15)],
                         ids=["rc_larger", "lumped_larger"])
def test_net_compared_when_either_side_above_min(rc_f, lumped_f):
    """A net at 1.02 fF in one netlist and 0.98 fF in the other (either way round) is compared: the
    larger of its two totals decides, and the 0.04 fF difference is inside the 0.05 fF floor."""
    big = ".subckt t a b vss\nC0 b vss 5f\nC1 a vss {}f\n.ends\n"
    chk = cmp(big.format(rc_f * 1e15), big.format(lumped_f * 1e15))
    assert chk.nets == ["a", "b"] and chk.passed
    assert [(r.net, r.other, r.ok) for r in chk.rows if r.net == "a"] == [("a", GROUND, True)]
    assert CAP_CHECK_MIN_F == 1e-15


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
            # as ext2spice writes it: without run_pex's provenance line, the flattened cell's name
            text = without_provenance(rc_text).replace(".subckt tiny ", f".subckt {FLAT} ")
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
    r = pexmod.run_pex(mag, "tiny", out, T / "tiny.spice", provenance=PROV)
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
    r.provenance = PROV
    r.passed, r.cap_check = False, "fail"
    r.cap_nets = {n: chk.net_summary(n) for n in chk.nets}
    s = parse_summary(format_summary(r))
    assert s["cap_check"] == "fail" and s["cap_nets"]["s"][-1] is False
    assert s["cap_nets"]["s"][0] != s["cap_nets"]["s"][0]          # nan: s absent from the R+C netlist
    assert s["cap_nets"]["src"][1] != s["cap_nets"]["src"][1]      # nan: src absent from the lumped one
    assert s["cap_nets"]["bot"][-1] is True
    assert "FAIL net s is missing in the R+C netlist" in format_cap_check(chk)


# --------------------------------------------------------------------------------------
# the worst difference of the capacitance check (CapCheck.worst, net_summary, run_pex's reason)

@pytest.mark.parametrize("d_ground,d_couple,want_other", [
    (0.03e-15, -0.01e-15, GROUND), (0.01e-15, -0.03e-15, "b"),
    (-0.03e-15, 0.01e-15, GROUND), (-0.01e-15, 0.03e-15, "b"),
])
def test_worst_row_is_the_largest_difference(d_ground, d_couple, want_other):
    """Rows written for this test (values invented): net a's ground and its coupling to b off by 0.03 and
    0.01 fF, in both orders and both signs; the worst is 0.03 fF and names its row."""
    rows = [CapRow("a", GROUND, 1e-15 + d_ground, 1e-15, 0.05e-15),
            CapRow("a", "b", 2e-15 + d_couple, 2e-15, 0.05e-15),
            CapRow("b", GROUND, 3e-15, 3e-15, 0.05e-15),
            CapRow("b", "a", 2e-15 + d_couple, 2e-15, 0.05e-15)]
    chk = CapCheck(passed=True, rows=rows, failures=[], nets=["a", "b"], mim_removed={})
    worst, net, other = chk.worst()
    assert worst == pytest.approx(0.03e-15, rel=1e-9) and (net, other) == ("a", want_other)
    assert chk.net_summary("a")[4] == pytest.approx(0.03e-15, rel=1e-9)
    assert chk.net_summary("b")[4] == pytest.approx(abs(d_couple), rel=1e-9)


def test_worst_without_rows_raises():
    chk = CapCheck(passed=True, rows=[CapRow("a", GROUND, None, 1e-15, 0.05e-15)], failures=[], nets=["a"],
                   mim_removed={})
    with pytest.raises(SignoffError, match="no row"):
        chk.worst()


def without_provenance(text):
    """text without run_pex's provenance line (Magic's ext2spice does not write one)."""
    lines = text.split("\n")
    return "\n".join(lines[1:]) if lines[0].startswith(pexmod.PROVENANCE_TAG) else text


def fake_pex_cell(tmp_path):
    mag = tmp_path / "lay"
    mag.mkdir()
    (mag / "tiny.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    return mag


class LoadCheckCalls:
    """Stands in for ngspice_load_check: records each call and the netlist text it was given."""

    def __init__(self):
        self.calls = []

    def __call__(self, pex_spice, cell, ports, run_dir, **kw):
        self.calls.append((Path(pex_spice).read_text(), cell, list(ports), kw))


@tools
@pytest.mark.parametrize("d_bot,d_ds,worst_at", [(0.03e-15, -0.01e-15, "bot ground"), (0.01e-15, -0.03e-15, "d to s")],
                         ids=["bot_worst", "ds_worst"])
def test_run_pex_reports_the_worst_difference(tiny, tmp_path, monkeypatch, d_bot, d_ds, worst_at):
    """bot's ground C and the d-s coupling of the R+C netlist moved by 0.03 and 0.01 fF (inside the 0.05 fF
    floor), in both orders: the reason and the summary's per-net worst give 0.03 fF where it is."""
    rc = nudge_c(nudge_c(tiny.rc, "bot", GROUND, d_bot), "d", "s", d_ds)
    monkeypatch.setattr(pexmod, "run_magic", fake_magic(tiny, rc))
    monkeypatch.setattr(pexmod, "ngspice_load_check", LoadCheckCalls())
    out = tmp_path / "tiny.pex.spice"
    r = pexmod.run_pex(fake_pex_cell(tmp_path), "tiny", out, T / "tiny.spice", provenance=PROV)
    assert r.passed and f"(worst 0.030 fF, {worst_at})" in r.reason
    s = parse_summary((tmp_path / "tiny.pex.spice.summary").read_text())
    assert s["cap_nets"]["bot"][4] == pytest.approx(abs(d_bot), abs=1e-20)
    assert s["cap_nets"]["d"][4] == pytest.approx(abs(d_ds), abs=1e-20)
    assert s["cap_nets"]["s"][4] == pytest.approx(abs(d_ds), abs=1e-20)


# --------------------------------------------------------------------------------------
# provenance of run_pex's netlist and summary

@tools
def test_run_pex_writes_provenance(tiny, tmp_path, monkeypatch):
    monkeypatch.setattr(pexmod, "run_magic", fake_magic(tiny, tiny.rc))
    monkeypatch.setattr(pexmod, "ngspice_load_check", LoadCheckCalls())
    out = tmp_path / "tiny.pex.spice"
    prov = "irtad pex --pdk sky130A --cell tiny (commit 0123abc)"
    pexmod.run_pex(fake_pex_cell(tmp_path), "tiny", out, T / "tiny.spice", provenance=prov)
    assert out.read_text().split("\n")[0] == f"* irtad: {prov}"
    assert without_provenance(out.read_text()) == without_provenance(tiny.rc)
    assert parse_summary((tmp_path / "tiny.pex.spice.summary").read_text())["provenance"] == prov


@pytest.mark.parametrize("prov", ["", "  ", "a\nb", "a\rb", 7], ids=["empty", "blank", "newline", "cr", "not_text"])
def test_run_pex_refuses_bad_provenance(tmp_path, prov):
    """Checked before anything runs (the layout folder here does not even exist)."""
    with pytest.raises(SignoffError, match="provenance"):
        pexmod.run_pex(tmp_path / "nolayout", "tiny", tmp_path / "x.spice", T / "tiny.spice", provenance=prov)


def test_run_pex_needs_provenance(tmp_path):
    with pytest.raises(TypeError, match="provenance"):
        pexmod.run_pex(tmp_path / "nolayout", "tiny", tmp_path / "x.spice", T / "tiny.spice")


def test_run_pex_has_no_load_check_switch():
    import inspect
    assert "check_load" not in inspect.signature(pexmod.run_pex).parameters
    with pytest.raises(SystemExit):
        pexmod.main(["lay", "tiny", "tiny.spice", "out.spice", "--no-load-check"])


# --------------------------------------------------------------------------------------
# the ngspice load check: it runs in run_pex, and fails on a removed or garbled input

@tools
def test_run_pex_calls_the_load_check(tiny, tmp_path, monkeypatch):
    """Called once, on the netlist run_pex then writes, with the cell and the schematic's ports."""
    calls = LoadCheckCalls()
    monkeypatch.setattr(pexmod, "run_magic", fake_magic(tiny, tiny.rc))
    monkeypatch.setattr(pexmod, "ngspice_load_check", calls)
    out = tmp_path / "tiny.pex.spice"
    r = pexmod.run_pex(fake_pex_cell(tmp_path), "tiny", out, T / "tiny.spice", provenance=PROV)
    assert r.passed and r.load_checked
    assert [c[:3] for c in calls.calls] == [(out.read_text(), "tiny", SCH_PORTS)]
    assert parse_summary((tmp_path / "tiny.pex.spice.summary").read_text())["load_checked"] is True


def fake_ngspice(tmp_path, monkeypatch, lines, rc=0):
    """An `ngspice` first on PATH that prints lines and exits with rc."""
    bindir = tmp_path / "fakebin"
    bindir.mkdir(exist_ok=True)
    (tmp_path / "ngspice_out.txt").write_text("".join(ln + "\n" for ln in lines))
    exe = bindir / "ngspice"
    exe.write_text(f"#!/bin/sh\ncat '{tmp_path / 'ngspice_out.txt'}'\nexit {rc}\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")


@tools
def test_run_pex_fails_when_the_load_check_fails(tiny, tmp_path, monkeypatch):
    """ngspice that never reaches its end line: run_pex raises, writes no netlist at out_spice and no summary,
    and keeps the netlist as .rejected."""
    monkeypatch.setattr(pexmod, "run_magic", fake_magic(tiny, tiny.rc))
    fake_ngspice(tmp_path, monkeypatch, ["Circuit: * irtad: ngspice load check"])
    out = tmp_path / "tiny.pex.spice"
    with pytest.raises(SignoffError, match="end line"):
        pexmod.run_pex(fake_pex_cell(tmp_path), "tiny", out, T / "tiny.spice", provenance=PROV)
    assert not out.exists() and not (tmp_path / "tiny.pex.spice.summary").exists()
    assert (tmp_path / "tiny.pex.spice.rejected").read_text() == tiny.rc


def write_netlist(tmp_path, text, name="tiny.pex.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


def load_check(path, tmp_path):
    pexmod.ngspice_load_check(path, "tiny", SCH_PORTS, tmp_path / "ng")


@tools
def test_load_check_passes_on_the_tiny_netlist(tiny, tmp_path):
    """The twin of the cases below: the real ngspice and kit library on run_pex's netlist."""
    load_check(write_netlist(tmp_path, tiny.rc), tmp_path)
    assert pexmod.NG_SENTINEL in (tmp_path / "ng" / "load_check.log").read_text().splitlines()


def test_load_check_missing_netlist_raises(tmp_path):
    with pytest.raises(SignoffError, match="missing or empty"):
        load_check(tmp_path / "absent.spice", tmp_path)


def test_load_check_empty_netlist_raises(tmp_path):
    with pytest.raises(SignoffError, match="missing or empty"):
        load_check(write_netlist(tmp_path, ""), tmp_path)


@tools
@pytest.mark.parametrize("garble", [
    # the nfet calls a model no kit has
    lambda t: edit_line(t, nfet_line, lambda ln: ln.replace(NFET, NFET.replace("sky130", "nokit"))),
    # .ends dropped
    lambda t: edit_line(t, lambda ln: ln == ".ends", lambda ln: None),
], ids=["unknown_model", "no_ends"])
def test_load_check_garbled_netlist_raises(tiny, tmp_path, garble):
    """Real ngspice on a one-line edit of run_pex's netlist (it exits 1 on both)."""
    with pytest.raises(SignoffError, match="ngspice load check"):
        load_check(write_netlist(tmp_path, garble(tiny.rc)), tmp_path)


def kit_model_files():
    """The [models] entries of the sky130A kit file (paths under PDK_ROOT)."""
    import tomllib
    return tomllib.loads((Path(pexmod.__file__).parent.parent / "kits" / "sky130A.toml").read_text())["models"]


def _pdk_with(tmp_path, keep):
    """A PDK_ROOT holding links to some of the kit's [models] files (keep: their keys)."""
    real = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = kit_model_files()
    root = tmp_path / "pdk"
    for key in keep:
        dst = root / models[key]
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.symlink_to(real / models[key])
    root.mkdir(exist_ok=True)
    return root


@pytest.mark.parametrize("keep,missing", [(["spiceinit"], "library"), (["library"], "spiceinit")])
def test_load_check_missing_kit_file_raises(tmp_path, monkeypatch, keep, missing):
    monkeypatch.setenv("PDK_ROOT", str(_pdk_with(tmp_path, keep)))
    with pytest.raises(SignoffError, match=re.escape(kit_model_files()[missing]) + " missing"):
        load_check(write_netlist(tmp_path, ".subckt tiny a\n.ends\n"), tmp_path)


@tools
def test_load_check_with_linked_kit_files_passes(tiny, tmp_path, monkeypatch):
    """The twin of the two cases above: both files linked, the netlist loads."""
    monkeypatch.setenv("PDK_ROOT", str(_pdk_with(tmp_path, ["library", "spiceinit"])))
    load_check(write_netlist(tmp_path, tiny.rc), tmp_path)


def test_load_check_without_ngspice_raises(tmp_path, monkeypatch):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SignoffError, match="ngspice not found"):
        load_check(write_netlist(tmp_path, ".subckt tiny a\n.ends\n"), tmp_path)


@pytest.mark.parametrize("lines,rc,match", [
    ([pexmod.NG_SENTINEL], 0, None),                                             # the twin: passes
    (["Error: unknown subckt: xdut.x0", pexmod.NG_SENTINEL], 0, "printed"),      # an error line
    (["Warning: singular matrix: check node xdut.a", pexmod.NG_SENTINEL], 0, "printed"),
    (["No. of Data Rows : 1"], 0, "end line"),                                    # stops before the end line
    ([pexmod.NG_SENTINEL + " (more)"], 0, "end line"),                            # end line not whole
    ([pexmod.NG_SENTINEL], 1, "exited 1"),                                        # non-zero exit
], ids=["clean", "error_line", "singular", "no_end_line", "end_line_garbled", "exit_1"])
def test_load_check_judges_the_ngspice_run(tmp_path, monkeypatch, lines, rc, match):
    """A stand-in ngspice (the kit files are the real ones): what it prints and how it exits decide."""
    fake_ngspice(tmp_path, monkeypatch, lines, rc)
    path = write_netlist(tmp_path, ".subckt tiny a\n.ends\n")
    if match is None:
        load_check(path, tmp_path)
    else:
        with pytest.raises(SignoffError, match=match):
            load_check(path, tmp_path)

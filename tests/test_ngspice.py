"""irtad.ngspice: result parsing on stored ngspice outputs, and real runs (clean, broken, timed out)."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from irtad.corners import corner_lib
from irtad.ngspice import ERROR_PATTERNS, NgspiceError, parse_output, run_deck

CASES = Path(__file__).parent / "cases" / "ngspice"
CLEAN_REQUIRED = ["r_ohm", "id_n", "c_f"]


def case(name: str) -> str:
    return (CASES / name).read_text()


def test_clean_output_parses():
    res = parse_output(case("clean.txt"), CLEAN_REQUIRED)
    assert res == {"r_ohm": 423857.0, "id_n": 0.000877965, "c_f": 9.13988e-13}


@pytest.mark.parametrize("name, required, match", [
    ("sentinel_missing.txt", CLEAN_REQUIRED, "IRTAD_END"),
    ("value_nan.txt", CLEAN_REQUIRED, "not finite"),
    ("value_inf.txt", CLEAN_REQUIRED, "not finite"),
    ("garbled_no_value.txt", CLEAN_REQUIRED, "garbled"),
    ("clean.txt", CLEAN_REQUIRED + ["gain"], "missing: gain"),
    ("checkvalid_warning.txt", ["id1", "r"], "checkvalid"),
    ("undefined_vector.txt", [], "no such variable"),
    ("singular_matrix.txt", [], "singular matrix"),
    ("timestep_too_small.txt", [], "Timestep too small"),
    ("unknown_subckt.txt", [], "unknown subckt"),
    ("lib_section_missing.txt", [], "not found"),
    ("warning_resistor_too_small.txt", ["vb"], "resistor r1 is too small"),
    ("model_parameter_unrecognized.txt", ["vb"], "unrecognized parameter"),
])
def test_bad_output_raises(name, required, match):
    with pytest.raises(NgspiceError, match=match):
        parse_output(case(name), required)


def test_each_bad_case_is_bad_for_its_own_line():
    """The edited cases differ from the clean one by one line: the clean text must pass with the same names."""
    parse_output(case("clean.txt"), CLEAN_REQUIRED)
    with pytest.raises(NgspiceError):
        parse_output(case("clean.txt") + "\nError: something broke\n", CLEAN_REQUIRED)


def _matching_patterns(line: str) -> list[str]:
    return [p for p in ERROR_PATTERNS if re.search(p, line, re.IGNORECASE)]


def test_a_warning_no_other_pattern_matches_fails_parsing():
    """The catch-all: a real warning line (a zero-ohm resistor, exit code 0, every result printed) that only
    the `warning` pattern matches must fail parsing; without the line the same output parses."""
    text = case("warning_resistor_too_small.txt")
    flagged = [l for l in text.splitlines() if _matching_patterns(l) and not l.startswith("Circuit: ")]
    assert flagged == ["Warning: Value of resistor r1 is too small, set to 1.000000e-12"]
    assert _matching_patterns(flagged[0]) == [r"\bwarning\b"]
    with pytest.raises(NgspiceError, match="too small"):
        parse_output(text, ["vb"])
    assert parse_output(text.replace(flagged[0] + "\n", ""), ["vb"]) == {"vb": 1.0}


def test_unrecognized_model_parameter_fails_on_its_own_line():
    """"unrecognized parameter ... ignored" fails parsing even where the deck accepts the warning before it."""
    text = case("model_parameter_unrecognized.txt")
    with pytest.raises(NgspiceError, match="unrecognized parameter"):
        parse_output(text, ["vb"], allow=(r"Model issue on line",))
    assert parse_output(text, ["vb"], allow=(r"Model issue on line", r"unrecognized parameter \(foo\)")) == {
        "vb": 0.629441}


@pytest.mark.parametrize("extra", [
    "IRTAD gain",                      # no value
    "IRTAD gain 1.0 dB",               # extra token
    "IRTAD gain 1.0,0.0",              # a complex value
    "IRTADgain 1.0",                   # glued prefix
    "IRTAD_END",                       # second sentinel
    "IRTAD_END now",                   # garbled sentinel
])
def test_garbled_lines_raise(extra):
    with pytest.raises(NgspiceError):
        parse_output(case("clean.txt") + extra + "\n", CLEAN_REQUIRED)


def test_result_after_sentinel_and_repeated_name_raise():
    text = case("clean.txt")
    with pytest.raises(NgspiceError, match="after IRTAD_END"):
        parse_output(text + "IRTAD late 1.0\n", CLEAN_REQUIRED)
    with pytest.raises(NgspiceError, match="twice"):
        parse_output(text.replace("IRTAD_END", "IRTAD r_ohm 1.0\nIRTAD_END"), CLEAN_REQUIRED)


def test_allow_accepts_only_the_named_message():
    text = case("checkvalid_warning.txt")
    assert parse_output(text, ["id1", "r"], allow=(r"vector bogus is not available",)) == {
        "id1": -0.000118545, "r": 368559.0}
    with pytest.raises(NgspiceError):
        parse_output(text, ["id1", "r"], allow=(r"vector other is not available",))


# ---- real runs ----

def _deck(body: str) -> str:
    return f"* irtad test deck\n{corner_lib('sky130A', 'tt')}.temp 27\n{body}\n.end\n"


def test_run_clean_deck(tmp_path):
    deck = _deck("""vr a 0 dc 1
xr1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50 m=1
.control
op
let r = 1/(-i(vr))
echo IRTAD r_ohm $&r
echo IRTAD_END
.endc""")
    res = run_deck(deck, tmp_path / "run", "sky130A", ["r_ohm"], timeout_s=120)
    assert 2e5 < res["r_ohm"] < 6e5
    run = tmp_path / "run"
    for f in ("deck.cir", ".spiceinit", "stdout.txt", "stderr.txt", "rc.txt"):
        assert (run / f).is_file(), f
    init = (run / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "ngbehavior=hsa" in init
    # a second run in the same folder starts fresh
    res2 = run_deck(deck, run, "sky130A", ["r_ohm"], timeout_s=120)
    assert res2 == res


def test_run_broken_decks_raise(tmp_path):
    # non-zero exit: an include that does not exist
    with pytest.raises(NgspiceError):
        run_deck("* t\n.include /nonexistent/irtad.spice\n.control\nop\necho IRTAD_END\n.endc\n.end\n",
                 tmp_path / "a", "sky130A", [], timeout_s=120)
    # exit 0, sentinel printed, but a warning on a missing vector and an empty result
    with pytest.raises(NgspiceError, match="no such variable|garbled"):
        run_deck(_deck("vr a 0 1\nr1 a 0 1k\n.control\nop\necho IRTAD x $&nosuch\necho IRTAD_END\n.endc"),
                 tmp_path / "b", "sky130A", ["x"], timeout_s=120)


@pytest.mark.parametrize("name, match", [
    ("warning_resistor_too_small", "resistor r1 is too small"),
    ("model_parameter_unrecognized", "unrecognized parameter"),
])
def test_run_warning_decks_raise(tmp_path, name, match):
    """The decks of the two warning cases, run: exit code 0 and the sentinel printed, yet the run fails."""
    with pytest.raises(NgspiceError, match=match):
        run_deck(case(f"{name}.cir"), tmp_path / "w", "sky130A", ["vb"], timeout_s=60)
    assert (tmp_path / "w" / "rc.txt").read_text().strip() == "0"


def test_run_timeout_raises(tmp_path):
    deck = "* never ends\nv1 a 0 1\nr1 a 0 1k\n.control\nlet k = 0\nwhile k >= 0\nlet k = k + 1\nend\necho IRTAD_END\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="timed out"):
        run_deck(deck, tmp_path / "t", "sky130A", [], timeout_s=3)
    assert (tmp_path / "t" / "rc.txt").read_text().strip() == "timeout"


def test_foreign_folder_is_not_cleared(tmp_path):
    (tmp_path / "keep.txt").write_text("not ours")
    with pytest.raises(NgspiceError, match="not empty"):
        run_deck("* t\n.control\necho IRTAD_END\n.endc\n.end\n", tmp_path, "sky130A", [], timeout_s=60)
    assert (tmp_path / "keep.txt").read_text() == "not ours"


def test_deck_without_sentinel_is_refused(tmp_path):
    with pytest.raises(NgspiceError, match="never prints"):
        run_deck("* t\n.end\n", tmp_path / "x", "sky130A", [], timeout_s=60)


def test_title_line_is_not_scanned():
    text = case("clean.txt").replace("Circuit: * corner check ss", "Circuit: * error amplifier check, failed before")
    assert "Circuit: * error amplifier" in text
    assert parse_output(text, CLEAN_REQUIRED)["r_ohm"] == 423857.0


def test_kit_environment_is_the_kit_files():
    """The variables a kit's models need in a run come from its kit file's [models] env only."""
    import copy

    from irtad.kit import known_kits, load_kit
    from irtad.ngspice import kit_environment

    for k in known_kits():
        assert kit_environment(k) == load_kit(k)["models"].get("env", {})
    assert kit_environment("ihp-sg13g2") == {"PDK": "ihp-sg13g2"}
    assert kit_environment("sky130A") == {}
    for bad_env in ({"PDK": 1}, {"PDK": ""}, {"1PDK": "x"}, ["PDK"], {"P D K": "x"}):
        kit = copy.deepcopy(load_kit("ihp-sg13g2"))
        kit["models"]["env"] = bad_env
        with pytest.raises(NgspiceError):
            kit_environment(kit)


VMAX = "OSDI(debug) n.x1.xamp_xrcb3.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax"


def test_rhigh_vmax_message_of_the_operating_point_search_is_harmless():
    """The r3_cmc model's vmax message (printed while the operating-point search iterates; see HARMLESS_PATTERNS)
    passes; any other OSDI warning, or the same message garbled, still fails parsing."""
    clean = case("clean.txt")
    assert parse_output(VMAX + "\n" + clean, CLEAN_REQUIRED) == parse_output(clean, CLEAN_REQUIRED)
    for other in (VMAX.replace("vmax", "vmin"), VMAX.replace("WARNING", "WARNING: bias"),
                  "OSDI(debug) n.x1.xm1: WARNING: model parameter out of range",
                  VMAX + " (convergence failed)"):
        with pytest.raises(NgspiceError):
            parse_output(other + "\n" + clean, CLEAN_REQUIRED)


# --- a gmin-stepping failure that source stepping recovers (irtad.ngspice.GMIN_FAILED) ----------------------

GMIN_REQUIRED = ["op_outcm", "op_outdm", "dc_gain", "f3db"]


def test_gmin_failures_recovered_by_source_stepping_parse():
    res = parse_output(case("gmin_recovered.txt"), GMIN_REQUIRED)
    assert res["dc_gain"] == 63.1049 and res["op_outcm"] == 0.600535


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("Note: Source stepping completed\n", ""),
    lambda t: t.replace("Note: Source stepping completed\n", "Warning: source stepping failed\n"),
    # the completion belongs to the next search: it does not recover this one
    lambda t: t.replace("Note: Source stepping completed\n",
                        "Note: Starting dynamic gmin stepping\nNote: Source stepping completed\n"),
], ids=["no completion", "source stepping failed", "completion of the next search"])
def test_gmin_failures_without_their_recovery_fail(edit):
    text = case("gmin_recovered.txt")
    assert text.count("Note: Source stepping completed\n") == 1
    bad = edit(text)
    assert bad != text
    with pytest.raises(NgspiceError, match="gmin stepping failed"):
        parse_output(bad, GMIN_REQUIRED)


SWING_REQUIRED = ["op_outcm", "op_outdm", "target_outdm", "dc_gain_swing"]
TRUE_DONE = "Note: True gmin stepping completed\n"


def test_dynamic_gmin_failures_recovered_by_true_gmin_stepping_parse():
    res = parse_output(case("gmin_true_recovered.txt"), SWING_REQUIRED)
    assert res["dc_gain_swing"] == 64.9024 and res["op_outdm"] == 0.499723


@pytest.mark.parametrize("edit", [
    lambda t: t.replace(TRUE_DONE, ""),
    lambda t: t.replace(TRUE_DONE, "Warning: True gmin stepping failed\n"),
    # a true gmin failure is not recovered by a true gmin completion: only source stepping comes later
    lambda t: t.replace("Warning: Dynamic gmin stepping failed\n", "Warning: True gmin stepping failed\n"),
    # the completion belongs to the next search: it does not recover this one
    lambda t: t.replace(TRUE_DONE, "Note: Starting dynamic gmin stepping\n" + TRUE_DONE),
], ids=["no completion", "true gmin failed", "true gmin failure, true gmin completion", "completion of the next search"])
def test_dynamic_gmin_failures_without_their_recovery_fail(edit):
    text = case("gmin_true_recovered.txt")
    assert text.count(TRUE_DONE) == 2
    bad = edit(text)
    assert bad != text
    with pytest.raises(NgspiceError, match="gmin stepping failed"):
        parse_output(bad, SWING_REQUIRED)


def test_singular_matrix_is_not_recovered():
    """The singular-matrix case's gmin failures are followed by a failed source stepping: they stay errors."""
    with pytest.raises(NgspiceError, match="gmin stepping failed"):
        parse_output(case("singular_matrix.txt"), [])


# --- a kit's simulator options ([models] ngspice_options) -------------------------------------------------------

def test_kit_options_reach_the_spiceinit():
    from irtad.kit import load_kit
    from irtad.ngspice import kit_options, spiceinit_text

    sg = load_kit("ihp-sg13g2")
    assert kit_options(sg) == ["itl1=500"]
    assert spiceinit_text(sg).endswith("option itl1=500\n* added by irtad.ngspice: search 1 of the kit file's "
                                       "[models] op_searches\noptran 0 1 1 0 0 0\n")
    assert spiceinit_text(sg, 1).endswith("op_searches\noptran 1 1 1 0 0 0\n")
    sky = load_kit("sky130A")
    assert kit_options(sky) == [] and "\noption " not in spiceinit_text(sky)
    assert "optran" not in spiceinit_text(sky)


def test_kit_op_searches():
    from irtad.kit import load_kit
    from irtad.ngspice import kit_op_searches

    assert kit_op_searches(load_kit("ihp-sg13g2")) == ["0 1 1 0 0 0", "1 1 1 0 0 0"]
    assert kit_op_searches(load_kit("sky130A")) == [None, "0 1 1 0 0 0"]     # "default": ngspice's own search


@pytest.mark.parametrize("bad", ["0 1 1 0 0 0", [], ["0 1 1"], ["2 1 1 0 0 0"], ["0 1 1 100n 10u 0"],
                                 ["0 1 1 0 0 0; shell rm"], [3], ["Default"]])
def test_garbled_op_searches_are_refused(bad):
    import copy

    from irtad.kit import load_kit
    from irtad.ngspice import kit_op_searches

    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["models"]["op_searches"] = bad
    with pytest.raises(NgspiceError, match="op_searches"):
        kit_op_searches(kit)


def test_op_searches_and_noopiter_together_are_refused():
    import copy

    from irtad.kit import load_kit
    from irtad.ngspice import kit_op_searches

    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["models"]["ngspice_options"] = ["itl1=500", "noopiter=1"]
    with pytest.raises(NgspiceError, match="noopiter"):
        kit_op_searches(kit)


DIODE_DECK = ("* operating-point search probe\nV1 a 0 1\nD1 a b dnoop\nR1 b 0 1k\n.model dnoop d\n.control\nop\n"
              "echo \"IRTAD vb $&v(b)\"\necho IRTAD_END\n.endc\n.end\n")


def test_a_search_that_finds_no_point_is_followed_by_the_next(tmp_path):
    """A first search with every method off finds no point; the run is made again with the second, which does, and
    the first attempt's files are kept beside it."""
    import copy

    from irtad.kit import load_kit

    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["models"]["op_searches"] = ["0 0 0 0 0 0", "1 1 1 0 0 0"]
    res = run_deck(DIODE_DECK, tmp_path / "run", kit, ["vb"], timeout_s=120)
    assert res["vb"] == pytest.approx(0.3705592, abs=2e-7)
    first = tmp_path / "run" / "op_search_1"
    assert "optran 0 0 0 0 0 0" in (first / ".spiceinit").read_text()
    assert "could not be simulated" in (first / "stdout.txt").read_text() + (first / "stderr.txt").read_text()
    assert "optran 1 1 1 0 0 0" in (tmp_path / "run" / ".spiceinit").read_text()


def test_when_no_search_finds_a_point_the_run_fails(tmp_path):
    import copy

    from irtad.kit import load_kit

    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["models"]["op_searches"] = ["0 0 0 0 0 0", "0 0 0 0 0 0"]
    with pytest.raises(NgspiceError, match="search 2 of 2"):
        run_deck(DIODE_DECK, tmp_path / "run", kit, ["vb"], timeout_s=120)
    assert (tmp_path / "run" / "op_search_1").is_dir()


def _two_searches():
    import copy

    from irtad.kit import load_kit

    kit = copy.deepcopy(load_kit("sky130A"))
    kit["models"]["op_searches"] = ["default", "0 1 1 0 0 0"]
    return kit


@pytest.mark.parametrize("order", ["refused first", "accepted first"])
def test_a_refused_point_is_run_again_with_the_next_search(tmp_path, order):
    """A run whose printed values the caller refuses (a railed point, in the flow) is made again with the next search,
    the first attempt kept beside it; a point that is not refused is not run again. The last search's results are
    returned as they are, refused or not (the caller holds them again)."""
    calls = []

    def refuse(values):
        calls.append(values["vb"])
        return "planted refusal" if (order == "refused first") == (len(calls) == 1) else None

    res = run_deck(DIODE_DECK, tmp_path / "run", _two_searches(), ["vb"], timeout_s=120, refuse=refuse)
    assert res["vb"] == pytest.approx(0.3705592, abs=2e-7)
    kept = (tmp_path / "run" / "op_search_1").is_dir()
    assert kept == (order == "refused first") and len(calls) == 1     # the last search's point is not asked about
    if kept:
        assert "optran" not in (tmp_path / "run" / "op_search_1" / ".spiceinit").read_text()
        assert "optran 0 1 1 0 0 0" in (tmp_path / "run" / ".spiceinit").read_text()
    always = run_deck(DIODE_DECK, tmp_path / "run2", _two_searches(), ["vb"], timeout_s=120,
                      refuse=lambda v: "always")
    assert always["vb"] == pytest.approx(0.3705592, abs=2e-7) and (tmp_path / "run2" / "op_search_1").is_dir()


def test_a_failed_run_whose_printed_point_is_refused_is_run_again(tmp_path):
    """A run that fails (here a result it never prints) after printing a refused point is made again with the next
    search; when the last fails too, its error names the search. Without a refusal the failure stands at once."""
    with pytest.raises(NgspiceError, match="required results missing.*search 2 of 2: 0 1 1 0 0 0"):
        run_deck(DIODE_DECK, tmp_path / "run", _two_searches(), ["vb", "nothing"], timeout_s=120,
                 refuse=lambda v: "refused" if v["vb"] > 0 else None)
    assert (tmp_path / "run" / "op_search_1").is_dir()
    with pytest.raises(NgspiceError, match="required results missing"):
        run_deck(DIODE_DECK, tmp_path / "run2", _two_searches(), ["vb", "nothing"], timeout_s=120,
                 refuse=lambda v: None)
    assert not (tmp_path / "run2" / "op_search_1").exists()
    # a refusal that cannot be judged (a value it needs was not printed) leaves the run's own error standing
    with pytest.raises(NgspiceError, match="required results missing"):
        run_deck(DIODE_DECK, tmp_path / "run3", _two_searches(), ["vb", "nothing"], timeout_s=120,
                 refuse=lambda v: v["op_outcm"])
    assert not (tmp_path / "run3" / "op_search_1").exists()


def test_a_failure_other_than_the_search_is_not_run_again(tmp_path):
    """Only ngspice's 'no operating point' line starts the next search: a missing result fails at once."""
    with pytest.raises(NgspiceError, match="required results missing"):
        run_deck(DIODE_DECK, tmp_path / "run", "ihp-sg13g2", ["vb", "nothing"], timeout_s=120)
    assert not (tmp_path / "run" / "op_search_1").exists()


@pytest.mark.parametrize("kit,gmin_first", [("ihp-sg13g2", True), ("sky130A", False)])
def test_the_kit_options_set_where_the_operating_point_search_starts(tmp_path, kit, gmin_first):
    """SG13G2's first operating-point search ("optran 0 ...") skips the direct Newton: its operating point starts with
    gmin stepping (ngspice's note on stderr), SKY130's with the direct Newton (no such note); both reach the same
    point of a diode and resistor."""
    deck = ("* noopiter probe\nV1 a 0 1\nD1 a b dnoop\nR1 b 0 1k\n.model dnoop d\n.control\nop\n"
            "echo \"IRTAD vb $&v(b)\"\necho IRTAD_END\n.endc\n.end\n")
    res = run_deck(deck, tmp_path / "run", kit, ["vb"], timeout_s=120)
    text = (tmp_path / "run" / "stdout.txt").read_text() + (tmp_path / "run" / "stderr.txt").read_text()
    assert ("Starting dynamic gmin stepping" in text) is gmin_first, text
    assert res["vb"] == pytest.approx(0.3705592, abs=2e-7)


@pytest.mark.parametrize("bad", ["itl1=500", ["itl1"], ["itl1=5oo"], ["ITL1=500"], ["itl1=500; shell rm"], [3], [""]])
def test_garbled_kit_options_are_refused(bad):
    import copy

    from irtad.kit import load_kit
    from irtad.ngspice import spiceinit_text

    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["models"]["ngspice_options"] = bad
    with pytest.raises(NgspiceError, match="ngspice_options"):
        spiceinit_text(kit)

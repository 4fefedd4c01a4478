"""Kit loading and the guards in front of Magic and netgen (no tool runs).

Each "not found / missing" branch of the sign-off modules has a test here that reaches that branch and only it:
the other inputs are present, and the error message is matched, so the test fails when the branch is removed.
Where a tool's behaviour is needed, a stand-in script on PATH plays the tool (it prints what the branch needs).
"""

from pathlib import Path

import pytest

from irtad.signoff import SignoffError, magic
from irtad.signoff.magic import check_cell_dir, load_kit, run_magic, tcl_word

KIT_TEXT = (Path(magic.__file__).resolve().parent.parent / "kits" / "sky130A.toml").read_text()


def test_kit_signoff_section():
    k = load_kit("sky130A", pdk_root="/opt/pdk")
    assert k.magicrc == Path("/opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc")
    assert k.drc_style == "drc(full)" and k.lvs_tolerance == 0.01
    assert k.netgen_setup.name == "sky130A_setup.tcl"
    assert "sky130_fd_pr__cap_mim_m3_1" in k.device_models.values()


def test_unknown_kit_raises():
    with pytest.raises(SignoffError, match="no kit file"):
        load_kit("nokit")


@pytest.mark.parametrize("damage,message", [
    (lambda t: t.replace("[signoff]", "[signoff_renamed]"), "no \\[signoff\\] section"),
    (lambda t: t.replace("netgen_setup = ", "netgen_setup_renamed = "), "lacks 'netgen_setup'"),
    (lambda t: t.replace("lvs_tolerance = ", "lvs_tolerance_renamed = "), "lacks 'lvs_tolerance'"),
    (lambda t: t.replace("[devices.", "[parts."), "no \\[devices"),
    (lambda t: t.replace('model = "sky130_fd_pr__res_xhigh_po_0p35"', 'name = "x"'), "lacks 'model'"),
    (lambda t: t + "\n[signoff\n", "unreadable"),
])
def test_damaged_kit_file_raises(tmp_path, monkeypatch, damage, message):
    text = damage(KIT_TEXT)
    assert text != KIT_TEXT
    (tmp_path / "sky130A.toml").write_text(text)
    monkeypatch.setattr(magic, "KITS_DIR", tmp_path)
    with pytest.raises(SignoffError, match=message):
        load_kit("sky130A")


def test_missing_layout_raises(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        check_cell_dir(tmp_path, "tiny")


def test_not_a_magic_file_raises(tmp_path):
    (tmp_path / "tiny.mag").write_text("garbage\n")
    with pytest.raises(SignoffError, match="header"):
        check_cell_dir(tmp_path, "tiny")


@pytest.mark.parametrize("bad", ["a b", "x{y", "$HOME", ""])
def test_tcl_word_refuses_specials(bad):
    with pytest.raises(SignoffError):
        tcl_word(bad)


# ---------------------------------------------------------------- stand-in tools
def _tool(bin_dir: Path, name: str, body: str) -> Path:
    """A shell script named like the tool; it uses shell built-ins only (PATH holds only bin_dir)."""
    bin_dir.mkdir(parents=True, exist_ok=True)
    p = bin_dir / name
    p.write_text("#!/bin/sh\n" + body + "\n")
    p.chmod(0o755)
    return p


def _netlists(tmp_path: Path) -> tuple[Path, Path]:
    lay, sch = tmp_path / "lay.spice", tmp_path / "sch.spice"
    for p in (lay, sch):
        p.write_text(".subckt tiny a b\nR1 a b 1k\n.ends\n")
    return lay, sch


def test_missing_magic_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SignoffError, match="magic not found"):
        run_magic("puts hello", tmp_path / "run", 10)


def test_missing_magicrc_raises(tmp_path, monkeypatch):
    # magic itself is there (a stand-in that would print the sentinel); only the kit's magicrc is missing
    _tool(tmp_path / "bin", "magic", f'echo {magic.SENTINEL}')
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    with pytest.raises(SignoffError, match="magicrc .* missing"):
        run_magic("puts hello", tmp_path / "run", 10)


def test_magic_load_error_raises(tmp_path, monkeypatch):
    _tool(tmp_path / "bin", "magic", f'echo "Error while reading cell tiny"\necho {magic.SENTINEL}')
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SignoffError, match="could not be read"):
        run_magic("puts hello", tmp_path / "run", 10)


def test_missing_netgen_raises(tmp_path, monkeypatch):
    from irtad.signoff.netgen_lvs import run_netgen

    lay, sch = _netlists(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SignoffError, match="netgen not found"):
        run_netgen(lay, sch, "tiny", tmp_path / "run")


# The lines netgen's log holds after both set-up files were read to their end (the kit's, then the project's).
SETUP_LINES = ("irtad-netgen-setup: kit set-up read", "irtad-netgen-per-unit: done (4 device classes)")


def _netgen_that_writes(tmp_path: Path, log: bool = True, files: bool = True, setup=SETUP_LINES) -> None:
    body = "".join(f'echo "{line}"\n' for line in setup)
    if files:
        body += 'echo "Final result: Circuits match uniquely." > out.txt\necho "[]" > out.json\n'
    if log:
        body += 'echo "LVS Done."\n'
    _tool(tmp_path / "bin", "netgen", body + "exit 0")


def test_missing_netgen_setup_raises(tmp_path, monkeypatch):
    from irtad.signoff.netgen_lvs import run_netgen

    lay, sch = _netlists(tmp_path)
    _netgen_that_writes(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    with pytest.raises(SignoffError, match="netgen set-up .* missing"):
        run_netgen(lay, sch, "tiny", tmp_path / "run")


@pytest.mark.parametrize("which", [0, 1])
def test_missing_netlist_raises(tmp_path, monkeypatch, which):
    from irtad.signoff.netgen_lvs import run_netgen

    nets = list(_netlists(tmp_path))
    nets[which].unlink()
    _netgen_that_writes(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SignoffError, match=f"netlist .*{nets[which].name} missing"):
        run_netgen(*nets, "tiny", tmp_path / "run")


@pytest.mark.parametrize("log,files,match", [(False, True, "lacks 'LVS Done.'"), (True, False, "netgen wrote no")],
                         ids=["no_done_line", "no_report"])
def test_netgen_stand_in_missing_an_output_raises(tmp_path, monkeypatch, log, files, match):
    from irtad.signoff.netgen_lvs import run_netgen

    lay, sch = _netlists(tmp_path)
    _netgen_that_writes(tmp_path, log=log, files=files)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SignoffError, match=match):
        run_netgen(lay, sch, "tiny", tmp_path / "run")


# netgen goes on past an error in a set-up file, and runs with its defaults when the file is missing: each of these
# logs (the rest as in a finished run) must make the run an error, never a verdict.
SETUP_FAULTS = {
    "kit_not_read": ((SETUP_LINES[1],), "kit's set-up was not read"),
    "per_unit_not_read": ((SETUP_LINES[0],), "per-unit set-up was not read"),
    "order_reversed": ((SETUP_LINES[1], SETUP_LINES[0]), "per-unit set-up ran before the kit's"),
    "tcl_error": (("Error setup.tcl:2 (ignoring), couldn't read file", *SETUP_LINES), "set-up error"),
    "errors_warning": (("Warning:  There were errors reading the setup file", *SETUP_LINES),
                       "could not read its set-up"),
    "setup_missing": (("Error:  Setup file setup.tcl.tcl does not exist.", *SETUP_LINES),
                      "could not read its set-up"),
}


@pytest.mark.parametrize("name", sorted(SETUP_FAULTS))
def test_netgen_stand_in_with_a_bad_setup_log_raises(tmp_path, monkeypatch, name):
    from irtad.signoff.netgen_lvs import run_netgen

    lines, match = SETUP_FAULTS[name]
    lay, sch = _netlists(tmp_path)
    _netgen_that_writes(tmp_path, setup=lines)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SignoffError, match=match):
        run_netgen(lay, sch, "tiny", tmp_path / "run")


def test_netgen_setup_file_sources_the_kit_then_the_project(tmp_path, monkeypatch):
    """The set-up file netgen is given: the kit's file (the kit file's netgen_setup), the line saying it was read,
    then the project's per-unit set-up, in this order."""
    from irtad.signoff.netgen_lvs import PER_UNIT_TCL, SETUP_KIT_READ, run_netgen

    lay, sch = _netlists(tmp_path)
    _netgen_that_writes(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    run_netgen(lay, sch, "tiny", tmp_path / "run")
    lines = [ln for ln in (tmp_path / "run" / "setup.tcl").read_text().splitlines() if not ln.startswith("#")]
    assert lines == [f"source {{{magic.load_kit('sky130A').netgen_setup.resolve()}}}", f'puts "{SETUP_KIT_READ}"',
                     f"source {{{PER_UNIT_TCL.resolve()}}}"]


def test_missing_per_unit_setup_raises(tmp_path, monkeypatch):
    from irtad.signoff import netgen_lvs

    lay, sch = _netlists(tmp_path)
    _netgen_that_writes(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setattr(netgen_lvs, "PER_UNIT_TCL", tmp_path / "none.tcl")
    with pytest.raises(SignoffError, match="the project's netgen set-up .* missing"):
        netgen_lvs.run_netgen(lay, sch, "tiny", tmp_path / "run")


def test_netgen_stand_in_passes_the_guards(tmp_path, monkeypatch):
    """The stand-in that writes everything gets through run_netgen: the tests above fail on their branch only."""
    from irtad.signoff.netgen_lvs import run_netgen

    lay, sch = _netlists(tmp_path)
    _netgen_that_writes(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    txt, js = run_netgen(lay, sch, "tiny", tmp_path / "run")
    assert txt.is_file() and js.is_file()


def test_extraction_writing_no_netlist_raises(tmp_path, monkeypatch):
    from irtad.signoff.netgen_lvs import extract_layout_netlist

    (tmp_path / "lay").mkdir()
    (tmp_path / "lay" / "tiny.mag").write_text("magic\n")
    _tool(tmp_path / "bin", "magic", f'echo {magic.SENTINEL}')
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SignoffError, match="ext2spice wrote no netlist"):
        extract_layout_netlist(tmp_path / "lay", "tiny", tmp_path / "run")


def test_lvs_missing_schematic_raises_and_leaves_no_earlier_summary(tmp_path):
    from irtad.signoff.netgen_lvs import run_lvs

    (tmp_path / "lay").mkdir()
    (tmp_path / "lay" / "tiny.mag").write_text("magic\n")
    (tmp_path / "rep").mkdir()
    (tmp_path / "rep" / "lvs_summary.txt").write_text("irtad-lvs-summary 2\npassed\tTrue\n")
    with pytest.raises(SignoffError, match="schematic netlist .* missing"):
        run_lvs(tmp_path / "lay", "tiny", tmp_path / "nothing.spice", tmp_path / "rep", provenance="pytest")
    assert not (tmp_path / "rep" / "lvs_summary.txt").exists()


def test_lvs_requires_provenance(tmp_path):
    from irtad.signoff.netgen_lvs import run_lvs

    with pytest.raises(TypeError, match="provenance"):
        run_lvs(tmp_path, "tiny", tmp_path / "x.spice", tmp_path / "rep")
    with pytest.raises(SignoffError, match="provenance"):
        run_lvs(tmp_path, "tiny", tmp_path / "x.spice", tmp_path / "rep", provenance="")


def test_drc_requires_provenance(tmp_path):
    from irtad.signoff.magic_drc import run_drc

    with pytest.raises(TypeError, match="provenance"):
        run_drc(tmp_path, "tiny", tmp_path / "drc.txt")
    with pytest.raises(SignoffError, match="provenance"):
        run_drc(tmp_path, "tiny", tmp_path / "drc.txt", provenance="two\nlines")

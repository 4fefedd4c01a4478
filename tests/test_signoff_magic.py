"""Kit loading and the guards in front of Magic (no tools run)."""

from pathlib import Path

import pytest

from irtad.signoff import SignoffError
from irtad.signoff.magic import check_cell_dir, load_kit, tcl_word


def test_kit_signoff_section():
    k = load_kit("sky130A", pdk_root="/opt/pdk")
    assert k.magicrc == Path("/opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc")
    assert k.drc_style == "drc(full)" and k.lvs_tolerance == 0.01
    assert k.netgen_setup.name == "sky130A_setup.tcl"
    assert "sky130_fd_pr__cap_mim_m3_1" in k.device_models.values()


def test_unknown_kit_raises():
    with pytest.raises(SignoffError):
        load_kit("nokit")


def test_missing_layout_raises(tmp_path):
    with pytest.raises(SignoffError):
        check_cell_dir(tmp_path, "tiny")


def test_not_a_magic_file_raises(tmp_path):
    (tmp_path / "tiny.mag").write_text("garbage\n")
    with pytest.raises(SignoffError):
        check_cell_dir(tmp_path, "tiny")


@pytest.mark.parametrize("bad", ["a b", "x{y", "$HOME", ""])
def test_tcl_word_refuses_specials(bad):
    with pytest.raises(SignoffError):
        tcl_word(bad)


def test_missing_magic_raises(tmp_path, monkeypatch):
    from irtad.signoff.magic import run_magic
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SignoffError):
        run_magic("puts hello", tmp_path / "run", 10)


def test_missing_netgen_raises(tmp_path, monkeypatch):
    from irtad.signoff.lvs import run_netgen
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SignoffError):
        run_netgen(tmp_path / "a.spice", tmp_path / "b.spice", "tiny", tmp_path / "run")

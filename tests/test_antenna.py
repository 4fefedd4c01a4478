"""The antenna rules in the DRC step of each kit, run for real on small test cells and on the product.

SKY130 (irtad.signoff.magic_drc): Magic's antennacheck with the kit tech file's rules, on the cell `ant` that
tests/cases/signoff/tiny/antenna_gen.tcl paints at test time: two gate nets, each a metal1 wire one grid step
inside or past the metal1 limit (ratio 399.985 / 400.033 against 400), and a past net tied to a small diode.
SG13G2 (irtad.signoff.klayout_drc): the kit's run_drc.py with its antenna deck, on the cell `ant` that
tests/cases/signoff/klayout/antenna_cell.py draws at test time (the same cases, against Ant.b's 200, plus a large
TopMetal1 plate reached through TopMetal1 and through a TopMetal2 jumper).
Planted faults (patches applied to a copy, tests/faults/): the Magic step without `-p` on antennacheck (Magic then
checks nothing and says nothing), the KLayout step without --antenna, and the SG13G2 layout writer with the MIM
top plate's TopMetal2 jumper removed (the product's own layout must then fail). A missing tool fails, not skips.
"""

from __future__ import annotations

import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from copies import FAULTS_DIR, make_copy, run_irtad, run_module
from irtad.signoff import SignoffError
from irtad.signoff import klayout_drc, magic_drc
from irtad.layout.klayout import klayout_env
from irtad.signoff.magic import run_magic

pytestmark = pytest.mark.signoff_tools

T = Path(__file__).parent / "cases" / "signoff" / "tiny"
K = Path(__file__).parent / "cases" / "signoff" / "klayout"
PROV = "pytest tests/test_antenna.py (the antenna test cells)"
MAGIC_VARIANTS = ("inside", "past_a", "past_b", "diode")


# ---------------------------------------------------------------- SKY130: Magic
@pytest.fixture(scope="module")
def magic_cells(tmp_path_factory):
    base = tmp_path_factory.mktemp("ant_magic")
    text = (T / "antenna_gen.tcl").read_text()
    out = {}
    for v in MAGIC_VARIANTS:
        d = base / v
        d.mkdir()
        # the generator creates the cell, so Magic's 'Creating new cell' is expected here
        run_magic(f"set variant {v}\n" + text, d, 300, check_load=False)
        assert (d / "ant.mag").is_file()
        out[v] = d
    return out


@pytest.mark.parametrize("variant", ["inside", "diode"])
def test_magic_antenna_inside_passes(magic_cells, tmp_path, variant):
    """Both nets one grid step inside the limit; or a net past it but tied to a diode (the tech's diode term)."""
    r = magic_drc.run_drc(magic_cells[variant], "ant", tmp_path / "drc.rpt", provenance=PROV)
    assert r.passed and r.errors == 0, r.reason
    assert not list(magic_cells[variant].glob("*.ext")), "the extraction must not be written beside the layout"


@pytest.mark.parametrize("variant", ["past_a", "past_b"])
def test_magic_antenna_one_net_past_fails(magic_cells, tmp_path, variant):
    """One net one grid step past the limit, the other inside: exactly one antenna error, in either order."""
    r = magic_drc.run_drc(magic_cells[variant], "ant", tmp_path / "drc.rpt", provenance=PROV)
    assert not r.passed and r.by_rule == {"antenna.metal1": 1}, r.by_rule
    assert "(largest 400.033 > limit 400)" in r.messages["antenna.metal1"]


def test_magic_antenna_check_without_path_is_an_error(magic_cells, tmp_path):
    """Planted fault: antennacheck run without -p after `extract path` reads no extraction, prints no end line
    and adds no feedback: the step must then be an error (exit 2), never a pass."""
    copy = make_copy(tmp_path / "copy", FAULTS_DIR / "antenna_check_without_path.patch")
    p = run_module(copy, "irtad.signoff.magic_drc", str(magic_cells["past_a"]), "ant", str(tmp_path / "drc.rpt"))
    assert p.returncode == 2 and "antennacheck did not run to its end" in p.stderr, p.stdout + p.stderr
    assert not (tmp_path / "drc.rpt").exists()


def test_magic_antenna_stale_extraction_is_not_read(magic_cells, tmp_path):
    """The run folder's extraction is made afresh: a stale one from another cell is removed first."""
    rd = tmp_path / "drc.rpt.d"
    (rd / "ext").mkdir(parents=True)
    (rd / "ext" / "ant.ext").write_text("garbage from an earlier run\n")
    r = magic_drc.run_drc(magic_cells["past_a"], "ant", tmp_path / "drc.rpt", provenance=PROV)
    assert r.by_rule == {"antenna.metal1": 1}


# ---------------------------------------------------------------- SG13G2: the kit's KLayout deck
KLAYOUT_VARIANTS = ("inside", "past_a", "past_b", "diode", "plate", "jumper")


@pytest.fixture(scope="module")
def klayout_cells(tmp_path_factory):
    base = tmp_path_factory.mktemp("ant_klayout")
    out = {}
    for v in KLAYOUT_VARIANTS:
        d = base / v
        d.mkdir()
        cmd = ["klayout", "-zz", "-r", str(K / "antenna_cell.py"), "-rd", f"out={d / 'ant.gds'}",
               "-rd", f"variant={v}"]
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=300, env=klayout_env())
        assert p.returncode == 0 and (d / "ant.gds").is_file(), p.stdout + p.stderr
        out[v] = d
    return out


ANT_B_STEPS = {f"Ant.b_{m}" for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}


@pytest.fixture(scope="module")
def klayout_results(klayout_cells, tmp_path_factory):
    """The DRC step on each variant: two runs at a time (each run is one process of the kit's deck)."""
    base = tmp_path_factory.mktemp("ant_klayout_drc")

    def run(v):
        try:
            return klayout_drc.run_drc(klayout_cells[v], "ant", base / v / "drc.txt", provenance=PROV)
        except SignoffError as exc:
            return exc

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(KLAYOUT_VARIANTS, pool.map(run, KLAYOUT_VARIANTS)))


@pytest.mark.parametrize("variant", ["inside", "diode", "jumper"])
def test_klayout_antenna_inside_passes(klayout_results, variant):
    """inside: both gates at ratio 199.8 against Ant.b's 200; diode: gate A at 200.2 but with a diode on its net
    (Ant.e's 20000 then holds); jumper: a TopMetal1 plate of 2268 times the gate area reached only through
    TopMetal2, so no step of the deck sees the plate with the gate."""
    r = klayout_results[variant]
    assert not isinstance(r, Exception), r
    assert r.passed and r.errors == 0 and r.antenna == 31 and r.categories == 893, r.reason


@pytest.mark.parametrize("variant", ["past_a", "past_b"])
def test_klayout_antenna_one_gate_past_fails(klayout_results, variant):
    """One gate at ratio 200.2, the other at 199.8, in either order: one item at each cumulative metal step."""
    r = klayout_results[variant]
    assert not isinstance(r, Exception), r
    assert not r.passed and r.by_rule == {rule: 1 for rule in ANT_B_STEPS}, r.by_rule


def test_klayout_antenna_plate_through_topmetal1_fails(klayout_results):
    r = klayout_results["plate"]
    assert not isinstance(r, Exception), r
    assert r.by_rule == {"Ant.b_TopMetal1": 1, "Ant.b_TopMetal2": 1}, r.by_rule


def test_klayout_antenna_deck_off_is_an_error(klayout_cells, tmp_path):
    """Planted fault: run_drc.py without --antenna leaves the antenna deck out; the step must be an error."""
    copy = make_copy(tmp_path / "copy", FAULTS_DIR / "antenna_deck_off.patch")
    p = run_module(copy, "irtad.signoff.klayout_drc", str(klayout_cells["past_a"]), "ant", str(tmp_path / "drc.txt"))
    assert p.returncode == 2 and "antenna rules' categories" in p.stderr, p.stdout + p.stderr
    assert not (tmp_path / "drc.txt").exists()


# ---------------------------------------------------------------- the product: SG13G2's TopMetal2 jumper
@pytest.mark.flow
def test_sg13g2_integrator_without_the_jumper_fails_drc_on_antenna(tmp_path):
    """Planted fault mim_jumper_removed on a copy: the product's own layout (generator, the KLayout writer) then
    breaks Ant.b at TopMetal1 and TopMetal2 on the input pair's gates, and the DRC step fails (exit 1). The
    undamaged product's DRC, antenna rules included, is run by the flow of tests/test_cells.py."""
    copy = make_copy(tmp_path / "copy", FAULTS_DIR / "mim_jumper_removed.patch")
    p = run_irtad(copy, "drc", "--pdk", "ihp-sg13g2", "--cell", "integrator", "--build", "build")
    assert p.returncode == 1, p.stdout + p.stderr
    report = klayout_drc.parse_drc_report((copy / "build" / "ihp-sg13g2" / "integrator" / "reports" /
                                           "drc.txt").read_text())
    assert set(report.by_rule) == {"Ant.b_TopMetal1", "Ant.b_TopMetal2"}, report.by_rule
    # one item per input-pair unit (xamp_xm1 and xamp_xm2, 6 units each, drawn as common-centroid halves)
    assert report.by_rule["Ant.b_TopMetal1"] == report.by_rule["Ant.b_TopMetal2"] == 12, report.by_rule

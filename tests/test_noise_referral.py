"""The noise bench's input referral and its independent checks (measure.noise_checks), on a cell written for this
test, with the product's bench and with copies of the project whose bench drive is damaged (planted faults
noise_drive_halved, the case c-noise-referral of tests/fixtures/, and noise_drive_one_side).

The cell is an ideal fully differential integrator (not a signed-off cell): 100 kOhm input resistors, 7.5 pF
integrating caps, an amplifier of gain 1e4 made of behavioural sources, which add no noise, so that the noise comes
from the resistors alone (the input resistors and the bench's load resistors). Its transfer at the pins is about
1 / (2 pi f R C), 212 at 1 kHz. ngspice's .noise refers the output noise to the bench's drive source Vd; the check
divides the output noise by the transfer a separate AC analysis measures at the cell's pins, so that a drive that
does not give inp - inn = Vd makes them disagree by the drive's factor.
"""

from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import pytest

from copies import FAULTS_DIR, make_copy

from irtad.cells.integrator import measure
from irtad.cells.integrator.load import topology_load
from irtad.ngspice import run_deck

R_IN, C_INT, GAIN = 100e3, 7.5e-12, 1e4
CELL = f"""* written for tests/test_noise_referral.py: an ideal fully differential integrator, not a signed-off cell
.subckt integrator inp inn sump sumn outp outn vcm ibias vdd vss
Rip inp sump {R_IN:g}
Rin inn sumn {R_IN:g}
Cfa sump outn {C_INT:g}
Cfb sumn outp {C_INT:g}
Bp outp vcm V = {GAIN / 2:g}*(v(sump) - v(sumn))
Bn outn vcm V = {-GAIN / 2:g}*(v(sump) - v(sumn))
Rib ibias vss 10k
.ends
"""
CHECKS = sorted(("vn_1k: .noise input referral vs output noise over the AC transfer",
                 "vn_1M: .noise input referral vs output noise over the AC transfer",
                 "vn_int_25k: ngspice inoise_total vs trapezoid of output noise over the AC transfer"))


def _noise_bench(template: Path | None = None):
    bench = next(b for b in measure.benches(topology_load("sky130A", "cifb")) if b.name == "noise")
    return bench if template is None else replace(bench, template=template)


def _run(tmp_path: Path, bench, name: str) -> dict[str, float]:
    deck = bench.render(kit={}, corner_lib="* no kit models: the cell is ideal", duts={"": CELL}, vdd=1.8,
                        temp=27)
    return run_deck(deck, tmp_path / name, "sky130A", required=bench.outputs, timeout_s=120)


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    return _run(tmp_path_factory.mktemp("noise_product"), _noise_bench(), "product")


def test_product_bench_passes_its_checks_and_gives_the_cells_transfer(product):
    checks = measure.noise_checks(product)
    assert sorted(checks) == CHECKS
    assert all(ok for ok, _ in checks.values()), checks
    # the transfer at the pins is the integrator's, 1 / (2 pi f R C) at 1 kHz (212), within the finite gain's share
    assert product["h_1k"] == pytest.approx(1 / (2 * math.pi * 1e3 * R_IN * C_INT), rel=1e-3)


@pytest.mark.parametrize("fault, factor", [("noise_drive_halved", 2.0), ("noise_drive_one_side", 4 / 3)])
def test_a_damaged_drive_fails_every_noise_check(tmp_path, product, fault, factor):
    """A copy of the project with the fault's patch: its noise bench reports each input-referred figure `factor`
    times the product's (the output noise and the transfer at the pins are the product's), and every noise check
    of measure.noise_checks fails on it."""
    copy = make_copy(tmp_path / "copy", FAULTS_DIR / f"{fault}.patch")
    damaged = _run(tmp_path, _noise_bench(copy / "irtad" / "cells" / "integrator" / "benches" / "noise.cir"), fault)
    for fig in ("vn_1k", "vn_1M", "vn_int_25k"):
        assert damaged[fig] == pytest.approx(factor * product[fig], rel=1e-3), fig
    for key in ("vout_1k", "h_1k", "vout_1M", "h_1M"):
        assert damaged[key] == pytest.approx(product[key], rel=1e-6), key
    checks = measure.noise_checks(damaged)
    assert sorted(checks) == CHECKS
    assert not any(ok for ok, _ in checks.values()), checks


def _independent(values: dict[str, float], fig: str) -> float:
    """The value the check of `fig` holds it against: output noise over the transfer at the pins, or the trapezoid
    of that spectrum."""
    if fig == "vn_int_25k":
        return measure.trapezoid_rms(measure.noise_spectrum(values))
    tag = fig.split("_")[1]
    return values[f"vout_{tag}"] / values[f"h_{tag}"]


@pytest.mark.parametrize("side", [1, -1], ids=["figure high", "figure low"])
@pytest.mark.parametrize("r, ok", [(0.0199, True), (0.0201, False)], ids=["inside", "past"])
@pytest.mark.parametrize("fig", ["vn_1k", "vn_1M", "vn_int_25k"])
def test_one_figure_just_inside_or_past_the_tolerance_moves_its_check_alone(product, fig, r, ok, side):
    """One .noise figure set so that its independent value differs from it by the fraction r of the figure
    (measure.NOISE_REL_TOL = 2 %), above or below: its check alone is decided by it, the others stay as on the
    product."""
    assert measure.NOISE_REL_TOL == 0.02
    base = measure.noise_checks(product)
    assert all(ok_ for ok_, _ in base.values()), base
    moved = dict(product)
    moved[fig] = _independent(product, fig) / (1 - side * r)
    checks = measure.noise_checks(moved)
    for name, (passed, _) in checks.items():
        want = ok if name.startswith(f"{fig}:") else True
        assert passed is want, (name, checks[name])

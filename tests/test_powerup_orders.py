"""The power-up bench reaches the physical point in every order of one extraction's elements.

The bench (benches/powerup.cir) takes the integrator through its start-up in a transient. With ngspice's default
step limit (the 20 ns print step) one step of that start-up landed, on some extractions, on a non-physical
solution of the kit's xhigh_po model, and the bench stopped on a railed operating point (measure.py, "The
operating point"); which extractions did depended on the order Magic wrote the capacitors in. Here the
planted-fault copy 'input pair W quartered' (tests/faults/input_pair_w_quartered.patch, applied to a copy by
tests/copies.py) is generated, drawn and extracted by its own code, and the product's powerup bench runs through
the flow's bench runner at tt on that netlist in the canonical order run_pex writes and in the orders ORDERS: its
C lines put in the order random.Random(seed).shuffle gives. The orders were found with the 20 ns limit on 8
extractions of the copy at commit 5ec51a6 (netlists put in canonical order, C lines shuffled, powerup at tt), which
gave 4 distinct netlists (a few capacitances differ in their last digit): each of the 8 gave a railed point in at
least one of these orders (seed 30 on one extraction, 13, 17 and 23 on three others, 48 on the other four), while
the canonical order itself gave none. With the bench's step limit the 5 orders of each of the 4 netlists gave the
physical point, equal to the 6 digits printed (DM within 2 nV). Here every order must give a physical point, and
all of them the same one: output CM and DM within ORDER_CM_TOL and ORDER_DM_TOL, supply current within
ORDER_I_REL of the canonical order's.

What this test does not do: catch the 20 ns limit on every extraction. Which orders land on a non-physical
point changes with the last digit of a single capacitance; run with the 20 ns limit on a fresh extraction
(commit 2ee36b8), this test passed. The evidence for the limit is the count in measure.py ("The operating point").
"""

from __future__ import annotations

import os
import random
from concurrent.futures import ThreadPoolExecutor

import pytest

from copies import FAULTS_DIR, make_copy, run_irtad
from irtad import flow
from irtad.cells import get_cell
from irtad.cells.integrator import measure
from irtad.cells.integrator.load import topology_load
from irtad.kit import load_kit

KIT, CELL, CORNER = "sky130A", "integrator", "tt"
ORDERS = [13, 17, 23, 30, 48]     # seeds of random.Random (module docstring)
ORDER_CM_TOL = 1e-5         # V
ORDER_DM_TOL = 1e-5         # V
ORDER_I_REL = 1e-5

pytestmark = pytest.mark.flow


def c_lines_shuffled(text: str, seed: int) -> str:
    """text with its C lines in the order random.Random(seed).shuffle gives, every other line in place."""
    lines = text.split("\n")
    at = [i for i, ln in enumerate(lines) if ln.startswith("C")]
    c = [lines[i] for i in at]
    random.Random(seed).shuffle(c)
    for i, ln in zip(at, c):
        lines[i] = ln
    return "\n".join(lines)


def test_c_lines_shuffled_moves_only_c_lines():
    text = "* a\n.subckt t a b\nX0 a b m\nR0 a b 1\nC0 a b 1f\nC1 a 0 2f\nC2 b 0 3f\nC3 a b 4f\n.ends\n"
    out = c_lines_shuffled(text, 1)
    assert out != text and sorted(out.split("\n")) == sorted(text.split("\n"))
    assert [ln for ln in out.split("\n") if not ln.startswith("C")] == [ln for ln in text.split("\n")
                                                                        if not ln.startswith("C")]
    assert c_lines_shuffled(text, 1) == out


def test_powerup_reaches_one_physical_point_in_every_order(tmp_path):
    copy = make_copy(tmp_path / "copy", FAULTS_DIR / "input_pair_w_quartered.patch")
    p = run_irtad(copy, "pex", "--pdk", KIT, "--cell", CELL, "--build", "build")
    assert p.returncode == 0, p.stdout + p.stderr
    extracted = (copy / "build" / KIT / CELL / f"{CELL}_pex.spice").read_text()
    kit, cell = load_kit(KIT), get_cell(CELL)
    bench = next(b for b in measure.benches(topology_load(KIT, "cifb")) if b.name == "powerup")
    nets = {"canonical": extracted} | {f"seed {s}": c_lines_shuffled(extracted, s) for s in ORDERS}
    assert len(set(nets.values())) == len(nets)

    def one(item):
        name, text = item
        d = tmp_path / "orders" / name.replace(" ", "_")
        d.mkdir(parents=True)
        (d / "netlist.spice").write_text(text)
        try:
            return name, flow._run_bench(kit, cell, bench, CORNER, {"": f'.include "{d / "netlist.spice"}"'},
                                         d / "run")
        except Exception as e:      # a railed point (RailedOperatingPoint) or a failed run: named below
            return name, e

    workers = max(1, min(len(nets), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        got = dict(ex.map(one, nets.items()))
    failed = {n: f"{type(r).__name__}: {r}" for n, r in got.items() if isinstance(r, Exception)}
    assert not failed, failed
    ref = got["canonical"]
    for name, r in got.items():
        assert abs(r["op_outcm"] - ref["op_outcm"]) <= ORDER_CM_TOL, (name, r, ref)
        assert abs(r["op_outdm"] - ref["op_outdm"]) <= ORDER_DM_TOL, (name, r, ref)
        assert abs(r["pu_isup"] / ref["pu_isup"] - 1) <= ORDER_I_REL, (name, r, ref)

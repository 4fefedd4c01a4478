"""Two extractions of one layout give one netlist: run_pex writes the elements in canonical order
(irtad.signoff.magic_pex.canonical_order), whatever order Magic wrote them in.

The integrator is generated and drawn once (irtad.flow.layout) into a temporary build folder, then extracted
twice by run_pex (each a Magic run of its own). Magic 8.3 writes the coupling capacitors in another order on
each run, and a few capacitances differ in their last printed digit (extresist's rnode values): the two
netlists must be the same lines, element by element, apart from the provenance line and such values (the same
element, the same nodes, a value within one unit of its last printed digit). How many lines Magic's own
netlists (ext2spice's output in each run folder) have in other places, and how many values differ, is printed.
"""

from __future__ import annotations

import re
from decimal import Decimal

import pytest

from irtad import flow
from irtad.cells import get_cell
from irtad.kit import load_kit
from irtad.signoff.magic_pex import FLAT_SUFFIX, run_pex, spice_number

_VALUE = re.compile(r"^([-+]?\d*\.?\d*)(?:[eE]([-+]?\d+))?(meg|[fpnumkgt])?$", re.I)


def last_digit(text: str) -> float:
    """The value of one unit in the last printed digit of a SPICE number ('14.58604f' -> 1e-20 F)."""
    m = _VALUE.match(text)
    assert m and m.group(1), text
    exp = Decimal(m.group(1)).as_tuple().exponent
    unit = 10.0 ** exp * 10.0 ** int(m.group(2) or 0)
    return unit * spice_number("1" + (m.group(3) or ""))


@pytest.mark.parametrize("text,unit", [("14.58604f", 1e-20), ("0.0011f", 1e-19), ("2", 1.0), ("1.5e-3", 1e-4),
                                       ("3.21629p", 1e-17), ("0", 1.0)])
def test_last_digit(text, unit):
    assert last_digit(text) == pytest.approx(unit, rel=1e-12)


def value_only_differs(a: str, b: str) -> bool:
    """Two lines of the same R or C element (name and nodes) whose values lie within one unit of the last
    printed digit of either."""
    wa, wb = a.split(), b.split()
    if len(wa) != 4 or len(wb) != 4 or wa[:3] != wb[:3] or wa[0][0] not in "RC":
        return False
    unit = max(last_digit(wa[3]), last_digit(wb[3]))
    return abs(spice_number(wa[3]) - spice_number(wb[3])) <= unit * (1 + 1e-9)


@pytest.mark.parametrize("a,b,same", [
    ("C3 a b 14.58604f", "C3 a b 14.58605f", True),     # one unit in the last digit
    ("C3 a b 14.58604f", "C3 a b 14.58606f", False),    # two units
    ("C3 a b 14.58604f", "C3 a c 14.58604f", False),    # another node
    ("C3 a b 14.58604f", "C4 a b 14.58604f", False),    # another element
    ("X3 a b m l=1", "X3 a b m l=2", False),            # a device is never a last-digit value
])
def test_value_only_differs(a, b, same):
    assert value_only_differs(a, b) is same
    assert value_only_differs(b, a) is same


@pytest.mark.flow
def test_two_extractions_give_one_netlist(tmp_path):
    kit, cell = load_kit("sky130A"), get_cell("integrator")
    build = tmp_path / "build"
    flow.layout(kit, cell, build)      # writes the schematic first
    p = flow.paths(build, kit, cell)
    nets, magic = [], []
    for k in (1, 2):
        out = tmp_path / f"run{k}" / "integrator_pex.spice"
        res = run_pex(p["layout_dir"], cell.NAME, out, p["schematic"],
                      provenance=f"tests/test_pex_repeat.py extraction {k}")
        assert res.passed, res.reason
        nets.append(out.read_text().split("\n"))
        magic.append((out.with_name(out.name + ".d") / f"{cell.NAME}{FLAT_SUFFIX}.spice").read_text().split("\n"))
    (a, b), (ma, mb) = nets, magic
    assert a[0] != b[0] and a[0].startswith("* irtad: ") and b[0].startswith("* irtad: ")
    assert len(a) == len(b)
    differ = [(x, y) for x, y in zip(a[1:], b[1:]) if x != y]
    bad = [(x, y) for x, y in differ if not value_only_differs(x, y)]
    assert not bad, f"{len(bad)} lines differ in more than a last-digit value, first {bad[:3]}"
    moved = sum(x != y for x, y in zip(ma, mb))
    print(f"Magic's netlists: {moved} of {len(ma)} lines in other places or with other values; canonical "
          f"netlists: {len(differ)} of {len(a)} lines differ in a last-digit value: {differ}")

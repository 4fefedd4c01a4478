"""Cells: one folder per cell holding its generator, its layout script and its benches.

A cell package provides NAME, PINS, ROWS (the specification rows it carries), FIGURES (the table it prints),
schematic(kit) -> SPICE text, layout_script(kit, out_dir) -> layout script text, loads(kit, topologies) ->
{topology: load} (what each topology hangs on the cell's outputs), benches(load) -> [Bench] (the benches with that
load), figures(raw) -> {quantity: value}, cross_checks(raw) -> {name: (ok, message)}.
"""

from __future__ import annotations

import importlib
import string
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from .. import PACKAGE_DIR

CELLS_DIR = PACKAGE_DIR / "cells"


class CellError(ValueError):
    pass


def known_cells() -> list[str]:
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / "__init__.py").is_file())


def get_cell(name: str):
    if name not in known_cells():
        raise CellError(f"unknown cell '{name}'; known cells: {', '.join(known_cells())}")
    return importlib.import_module(f"irtad.cells.{name}")


class RailedOperatingPoint(RuntimeError):
    """A bench whose operating point has an output at or past a supply rail (see Bench.op_check)."""


@dataclass(frozen=True)
class Bench:
    """An ngspice control script with string.Template placeholders, and the result names it must print.

    fragments: placeholders whose value is the text of a file (a control-script fragment shared by several
    benches); the fragment's text is inserted as it is (it is not itself a template).
    op_check: a function of the bench's results and the corner's supply (V) that returns a description of a
    railed operating point, or None when the bench ran at a point inside the rails; the flow raises
    RailedOperatingPoint with that description (also when the bench failed for another reason after printing
    its operating point).
    """

    name: str
    template: Path
    outputs: tuple[str, ...]
    timeout_s: int = 600
    extra: tuple[tuple[str, str], ...] = ()
    variant: str = ""        # which netlist the bench includes, a key of the cell's prepare() result
    fragments: tuple[tuple[str, Path], ...] = ()
    op_check: Callable[[dict[str, float], float], str | None] | None = None

    def render(self, kit: dict, corner_lib: str, duts: dict[str, str], vdd: float, temp: float) -> str:
        text = Path(self.template).read_text()
        # 12 significant digits: the supply and temperature reach the deck as the specification gives them
        values = {"corner_lib": corner_lib, "dut": duts[self.variant], "vdd": f"{vdd:.12g}",
                  "vcm": f"{vdd / 2:.12g}", "temp": f"{temp:.12g}"}
        values.update(dict(self.extra))
        values.update({key: Path(path).read_text() for key, path in self.fragments})
        return string.Template(text).substitute(values)

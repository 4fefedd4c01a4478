"""The active-RC integrator cell: generator (generator.py), layout script (layout.py), benches (benches/, run by
measure.py) and the load each topology puts on its outputs (load.py)."""

from __future__ import annotations

from pathlib import Path

from .. import Bench
from . import generator, layout, load, measure

NAME = "integrator"
PINS = generator.PINS
ROWS = ["1", "2"]
FIGURES = measure.FIGURES
ROW_FIGURES = measure.ROW_FIGURES
BENCH_DIR = Path(__file__).resolve().parent / "benches"


def schematic(kit: dict, params: generator.IntegratorParams | None = None) -> str:
    return generator.schematic(kit, params)


def layout_script(kit: dict, out_dir: Path) -> str:
    """The layout script, drawn from the generator's netlist (not from the schematic file written beside it)."""
    return layout.script(kit, generator.schematic(kit), out_dir)


def loads(kit: dict, topologies: list[str]) -> dict[str, load.Load]:
    """The load each topology puts on the cell's outputs on the kit (load.py); the benches run with one of them."""
    return load.loads(kit["kit"]["name"], topologies)


benches = measure.benches
prepare = measure.prepare
figures = measure.figures
cross_checks = measure.cross_checks
row_benches = measure.row_benches
row_figures = measure.row_figures
row_cross_checks = measure.row_cross_checks
survey_benches = measure.survey_benches
survey_figures = measure.survey_figures

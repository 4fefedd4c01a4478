"""The one list of unmet figures.

It holds: every binding row x topology x kit not yet met (with its best figure where one exists), every
cell-level check of a binding row not met, every stretch row with its figure (stretch rows gate nothing),
and every item of the requirements not yet built (irtad/inventory.toml).
A row once met is recorded in records/met.toml; `once_met_missed` names those now missed, and CI fails on them.
"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import PACKAGE_DIR, REPO_DIR
from .check import UndecidedError, check_row, fmt, load_results
from .spec import load_spec, rows

INVENTORY_PATH = PACKAGE_DIR / "inventory.toml"
MISSES_PATH = REPO_DIR / "tests" / "misses.toml"
MET_PATH = REPO_DIR / "records" / "met.toml"



def cell_rows() -> dict[str, list[str]]:
    """Each cell and the specification rows it carries (the integrator: rows 1 and 2, its amplifier)."""
    from .cells import get_cell, known_cells

    return {name: list(get_cell(name).ROWS) for name in known_cells()}


def results_path(build_dir: Path, kit: str, cell: str) -> Path:
    return Path(build_dir) / kit / cell / "results.json"


@dataclass
class CellCheck:
    kit: str
    cell: str
    row: str
    met: bool
    text: str


def cell_checks(build_dir: Path, kits: list[str], spec: dict | None = None) -> list[CellCheck]:
    """Hold each measured cell's rows against the specification at the specification's corners."""
    spec = spec or load_spec()
    corners = list(spec["corners"])
    out = []
    for kit in kits:
        for cell, row_ids in cell_rows().items():
            path = results_path(build_dir, kit, cell)
            for rid in row_ids:
                row = next(r for r in rows(spec) if r.id == rid)
                try:
                    res = load_results(path)
                    if res.get("view") != "extracted":
                        raise UndecidedError(f"figures are of the {res.get('view')} view, not the extracted one")
                    verdict = check_row(row, res["corners"], corners)
                    out.append(CellCheck(kit, cell, rid, verdict.passed, verdict.summary()))
                except UndecidedError as e:
                    out.append(CellCheck(kit, cell, rid, False, f"row {rid}: undecided ({e})"))
    return out


def load_met(path: Path = MET_PATH) -> list[dict]:
    if not Path(path).is_file():
        return []
    with open(path, "rb") as f:
        return tomllib.load(f).get("met", [])


def once_met_missed(checks: list[CellCheck], met: list[dict]) -> list[str]:
    """Rows recorded as met once that are not met now (missing figures count as missed)."""
    now = {(c.kit, c.cell, c.row): c for c in checks}
    missed = []
    for m in met:
        key = (m["kit"], m["cell"], str(m["row"]))
        c = now.get(key)
        if c is None:
            missed.append(f"{key[0]} {key[1]} row {key[2]}: recorded as met, not measured now")
        elif not c.met:
            missed.append(f"{key[0]} {key[1]} row {key[2]}: recorded as met, now {c.text}")
    return missed


def load_misses(path: Path = MISSES_PATH) -> list[dict]:
    if not Path(path).is_file():
        return []
    with open(path, "rb") as f:
        return tomllib.load(f).get("miss", [])


def load_inventory(path: Path = INVENTORY_PATH) -> list[dict]:
    with open(path, "rb") as f:
        return tomllib.load(f)["items"]


def unmet_lines(build_dir: Path, spec: dict | None = None) -> tuple[list[str], list[CellCheck]]:
    spec = spec or load_spec()
    all_rows = rows(spec)
    checks = cell_checks(build_dir, ["sky130A"], spec)
    lines: list[str] = []
    lines.append("Binding rows not yet met (row . topology . kit):")
    for r in (r for r in all_rows if r.kind == "binding"):
        for topo in spec["topologies"]:
            for kit in spec["kits"]:
                figure = ""
                cell_figs = [c for c in checks if c.kit == kit and c.row == r.id]
                if cell_figs:
                    figure = "; best figure so far, from the " + ", ".join(
                        f"{c.cell} cell: {c.text}" for c in cell_figs)
                lines.append(
                    f"  - row {r.id} ({r.title}) . {topo} . {kit}: not met, the {topo} modulator is not built on "
                    f"{kit}{figure}")
    lines.append("Cell checks of binding rows (extracted view, corners " + ",".join(spec["corners"]) + "):")
    for c in checks:
        status = "met" if c.met else "NOT MET"
        lines.append(f"  - {c.kit} {c.cell}: {status}: {c.text}")
    lines.append("Stretch rows (measured and printed, gate nothing):")
    for r in (r for r in all_rows if r.kind == "stretch"):
        lines.append(f"  - row {r.id} ({r.title}): not measured, its blocks are not built")
    lines.append("Listed misses (test cases that fail and stay in; they do not fail CI):")
    for m in load_misses():
        lines.append(f"  - {m['test']}: {' '.join(m['reason'].split())}")
    lines.append("Not yet built (requirements items):")
    for item in load_inventory():
        if not item["built"]:
            lines.append(f"  - {item['kind']}: {item['text']}")
    return lines, checks


def count_entries(lines: list[str]) -> int:
    """Entries of the list that stand unmet (a cell check that is met is printed but not counted)."""
    return sum(1 for ln in lines if ln.startswith("  - ") and ": met: " not in ln)


def main(build_dir: Path) -> int:
    lines, checks = unmet_lines(build_dir)
    count = count_entries(lines)
    print(f"IRTAD UNMET LIST ({count} entries)")
    for ln in lines:
        print(ln)
    missed = once_met_missed(checks, load_met())
    if missed:
        print("Rows once met and now missed (these fail CI):")
        for m in missed:
            print(f"  - {m}")
    return 0


__all__ = ["unmet_lines", "once_met_missed", "cell_checks", "load_met", "fmt"]

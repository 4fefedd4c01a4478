"""The figures of rows 1 and 2 of a copy's cell at corners of the specification, run by the planted-fault tests
(tests/test_faults.py) inside a copy of the project, so that the copy's own code measures.

usage: python tests/rows_at_corners.py <kit> <cell> <build> <view> <topology> <corner,corner,...> <results.json>

On the copy's view (schematic: the generator's netlist, written first as `irtad gen` writes it; extracted: the
flow's extraction, made first when missing) with the topology's load, this runs the cell's row_benches (the
benches `irtad measure` runs at the cross corners: rows 1 and 2 and their independent checks) at the corners
named, through the flow's bench runner (irtad.flow.run_benches), and writes the results: "corners" (row_figures
at each corner), "cross_checks" (row_cross_checks at each corner), "cross_checks_passed", the raw outputs, and the
view, topology, load and netlist. The benches of the other rows (noise, power-up) are not run: the faults measured
this way are judged on rows 1 and 2 only. Exit 0 when the results file is written (whatever the checks say), 1
when a bench or a figure fails.
"""

from __future__ import annotations

import json
import sys
from pathlib import Path

from irtad import flow
from irtad.cells import get_cell
from irtad.kit import load_kit


def main(argv: list[str]) -> int:
    kit_name, cell_name, build, view, topology, corners, out = argv
    kit, cell, build, corners = load_kit(kit_name), get_cell(cell_name), Path(build), corners.split(",")
    p = flow.paths(build, kit, cell)
    if view == "schematic":
        flow.gen(kit, cell, build)
        netlist = p["schematic"].resolve()
    elif view == "extracted":
        if not p["pex"].is_file():
            flow.pex(kit, cell, build)
        netlist = p["pex"].resolve()
    else:
        raise SystemExit(f"rows_at_corners: view '{view}' is neither schematic nor extracted")
    load = flow.topology_load(kit, cell, topology)
    run_root = (p["dir"] / "runs" / "rows" / view / topology).resolve()
    duts = cell.prepare(netlist, run_root)
    raw = flow.run_benches(kit, cell, cell.row_benches(load), corners, duts, run_root)
    checks = {c: cell.row_cross_checks(raw[c]) for c in corners}
    results = {"kit": kit_name, "cell": cell_name, "view": view, "netlist": str(netlist),
               "topology": topology, "load": load.as_dict(),
               "corners": {c: cell.row_figures(raw[c]) for c in corners}, "cross_checks": checks,
               "cross_checks_passed": all(checks[c] and all(ok is True for ok, _ in checks[c].values())
                                          for c in corners), "raw": raw}
    Path(out).write_text(json.dumps(results, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

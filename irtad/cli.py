"""The `irtad` command.

Exit status of `irtad unmet` (and of `irtad run`, which ends with it): 0 when no row once met is missed;
3 when a row recorded in records/met.toml as once met is not met now (the whole list is printed first);
4 when the met record, the specification, the inventory, the misses list or a survey record cannot be read.
`irtad unmet` judges every row of the record; `irtad run` only those of the kit and cell it ran (another kit's
missing or stale results are printed and leave its status alone). Any command exits 2 on a wrong argument or an unknown kit or cell, and the
sign-off and measure steps exit 1 on a miss or an error.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .kit import KitError, load_kit
from .unmet import EXIT_ONCE_MET_MISSED, EXIT_UNREADABLE


def _add_common(p: argparse.ArgumentParser, cell=True) -> None:
    p.add_argument("--pdk", default="sky130A", help="kit name (a kit file under irtad/kits)")
    if cell:
        p.add_argument("--cell", default="integrator", help="cell name (a folder under irtad/cells)")
    p.add_argument("--build", default="build", help="build folder (git-ignored)")


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="irtad", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, helptext in [
        ("gen", "write the schematic netlist and the layout script of a cell"),
        ("layout", "run the layout script (writes the cell's .mag and .gds in the build folder)"),
        ("drc", "full DRC of the cell's layout; exit 1 on any error"),
        ("lvs", "LVS of layout against schematic, with the pin-order check; exit 1 on a mismatch"),
        ("pex", "flattened parasitic extraction with R and C; writes a netlist ngspice runs"),
    ]:
        p = sub.add_parser(name, help=helptext)
        _add_common(p)
    p = sub.add_parser("synth", help="the loop filter of a topology, from the DT prototype to component values per "
                                     "kit; the reference run writes tests/cases/synth/<topology>.toml, any other "
                                     "<build>/synth/<topology>.toml")
    p.add_argument("topology", help="cifb or ciff")
    p.add_argument("--fs", default=None, help="sampling frequency in Hz (default: the specification's)")
    p.add_argument("--bw", default=None, help="signal band in Hz (default: the specification's)")
    p.add_argument("--pdk", default=None, help="one kit (default: every kit of the specification)")
    p.add_argument("--build", default="build", help="build folder (git-ignored): a run that is not the reference run "
                                                 "writes <build>/synth/<topology>.toml")
    p.add_argument("--out", default=None, help="folder of the coefficient file (default: tests/cases/synth for the "
                                               "reference run, the specification's fs and bw for every kit; "
                                               "<build>/synth otherwise)")
    p = sub.add_parser("sim", help="the behavioural loop: SQNR against level, RC spread and jitter, Chen 2011 "
                                   "beside, the provisional row-4 estimate; tables and plots under the build folder")
    from .sim.cli import add_arguments as sim_arguments
    sim_arguments(p)
    p = sub.add_parser("measure", help="run the benches at corners with a topology's load on the cell's outputs "
                                       "and print the figure table; one results file per view and topology")
    _add_common(p)
    p.add_argument("--corners", default="tt,ss,ff")
    p.add_argument("--cross-corners", default=None,
                   help="corners at which only the benches of rows 1 and 2 run, comma-separated, or 'none' (default: "
                        "the kit's cross corners in the specification on the extracted view, none on the "
                        "schematic view)")
    p.add_argument("--view", default="extracted", choices=["extracted", "schematic"])
    p.add_argument("--topology", default=None,
                   help="the topology whose load the benches put on the outputs (cifb or ciff; default: each "
                        "topology of the specification in turn)")
    p = sub.add_parser("survey", help="rows 1 and 2's judged terms at every combination of the specification's "
                                      "survey grid, on the extracted view with each topology's load; writes "
                                      "<build>/<kit>/<cell>/survey.toml and prints the combination that bounds "
                                      "each term; exit 1 when no corner or cross corner of the kit in the "
                                      "specification attains a bound")
    _add_common(p)
    p.add_argument("--record", action="store_true",
                   help="the reference run: also write records/survey/<kit>.toml, which the tests hold the "
                        "kit's cross corners in the specification against")
    p = sub.add_parser("run", help="the main job: gen, layout, drc, lvs, pex, measure (each topology's load, at "
                                   "the corners and the kit's cross corners), "
                                   "unmet; exit 1 when DRC or LVS fails, else the exit status of unmet judged on "
                                   "the rows once met of this kit and cell only")
    _add_common(p)
    p.add_argument("--corners", default="tt,ss,ff")
    unmet_help = (f"print the one list of unmet figures; exit {EXIT_ONCE_MET_MISSED} when a row once met "
                  f"(records/met.toml) is missed now, after printing the whole list; exit {EXIT_UNREADABLE} when "
                  "the met record, the specification, the inventory, the misses list or a survey record cannot be "
                  "read; else 0")
    p = sub.add_parser("unmet", help=unmet_help, description=unmet_help)
    p.add_argument("--build", default="build")
    return ap


# Options whose value may begin with '-' (a negative number or range, e.g. `--rc-spread -0.3:0.5`), which
# argparse would take for an option: joined to their value before parsing.
NEGATIVE_VALUE_OPTIONS = ("--rc-spread", "--levels", "--jitter")


def _join_negative_values(argv: list[str]) -> list[str]:
    out: list[str] = []
    i = 0
    while i < len(argv):
        a = argv[i]
        if a in NEGATIVE_VALUE_OPTIONS and i + 1 < len(argv) and argv[i + 1].startswith("-") \
                and argv[i + 1][1:2] in tuple("0123456789."):
            out.append(f"{a}={argv[i + 1]}")
            i += 2
        else:
            out.append(a)
            i += 1
    return out


def main(argv: list[str] | None = None) -> int:
    argv = _join_negative_values(list(sys.argv[1:] if argv is None else argv))
    args = parser().parse_args(argv)
    if args.cmd == "unmet":
        from .unmet import main as unmet_main

        return unmet_main(Path(args.build))
    if args.cmd == "synth":
        from .synth.cli import main as synth_main

        return synth_main(args)
    if args.cmd == "sim":
        from .sim.cli import main as sim_main

        return sim_main(args, " ".join(argv))
    try:
        kit = load_kit(args.pdk)
    except KitError as e:
        print(f"irtad: {e}", file=sys.stderr)
        return 2
    from . import flow
    from .cells import CellError, get_cell

    try:
        cell = get_cell(args.cell)
    except CellError as e:
        print(f"irtad: {e}", file=sys.stderr)
        return 2
    build = Path(args.build)
    if getattr(args, "topology", None) is not None and args.topology not in flow.spec_topologies():
        print(f"irtad: unknown topology '{args.topology}'; the specification's: {', '.join(flow.spec_topologies())}",
              file=sys.stderr)
        return 2
    try:
        if args.cmd == "gen":
            flow.gen(kit, cell, build)
            return 0
        if args.cmd == "layout":
            flow.layout(kit, cell, build)
            return 0
        if args.cmd == "drc":
            return 0 if flow.drc(kit, cell, build).passed else 1
        if args.cmd == "lvs":
            return 0 if flow.lvs(kit, cell, build).passed else 1
        if args.cmd == "pex":
            flow.pex(kit, cell, build)
            return 0
        if args.cmd == "measure":
            corners = [c for c in args.corners.split(",") if c]
            topologies = None if args.topology is None else [args.topology]
            cross = (None if args.cross_corners is None else
                     [] if args.cross_corners == "none" else [c for c in args.cross_corners.split(",") if c])
            flow.measure_topologies(kit, cell, build, corners, view=args.view, topologies=topologies,
                                    cross_corners=cross)
            return 0
        if args.cmd == "survey":
            from .survey import SurveyError

            try:
                out, problems = flow.survey(kit, cell, build, record=args.record)
            except SurveyError as e:
                raise flow.FlowError(str(e)) from e
            print(f"survey: wrote {out}")
            for msg in problems:
                print(f"irtad survey: bound outside the judged corners: {msg}", file=sys.stderr)
            return 1 if problems else 0
        if args.cmd == "run":
            corners = [c for c in args.corners.split(",") if c]
            return flow.run_all(kit, cell, build, corners)
    except flow.FlowError as e:
        print(f"irtad {args.cmd}: {e}", file=sys.stderr)
        return 1
    return 2


if __name__ == "__main__":
    sys.exit(main())

"""Errors of the sign-off modules, and the provenance line every sign-off report carries.

Every sign-off step raises SignoffError when it cannot decide: a missing tool, file or
sentinel line, a truncated or garbled report, an unparsed line, a crash or a time-out.
A check that cannot run is never a pass.

A report (drc.txt, lvs_summary.txt, the extracted netlist and its summary) names the run that made it in one provenance line:
the command and the commit, given by the caller (the flow, or a module's own command line).
"""

from __future__ import annotations

import shlex
import sys
from typing import Callable


class SignoffError(Exception):
    """A sign-off step could not run or its output could not be read."""


def check_provenance(provenance) -> str:
    """The caller's provenance text, if it is one non-empty line without control characters (no tab, newline or
    carriage return: it goes on a tab-separated report line and on a netlist comment line), stripped."""
    if not isinstance(provenance, str) or not provenance.strip():
        raise SignoffError(f"provenance must be a non-empty line of text, got {provenance!r}")
    if any(ord(ch) < 32 or ord(ch) == 127 for ch in provenance):
        raise SignoffError(f"provenance must be one line without tabs or other control characters, got {provenance!r}")
    return provenance.strip()


def command_provenance(prog: str, argv: list[str]) -> str:
    """Provenance of a module's own command line: `python -m <prog> <argv> ; commit <id>`."""
    from ..flow import commit_id   # one definition of the commit id, the flow's

    return check_provenance(f"python -m {prog} {shlex.join(argv)} ; commit {commit_id()}")


def exit_status(what: str, check: Callable[[], object]) -> int:
    """A module's command line ends here: run `check` (it returns a result with cell, passed, reason and,
    for LVS, the failed terms), print `<what> PASS|FAIL <cell>: <reason>` (and ` [failed: <terms>]` when terms
    failed) and return 0 on a pass, 1 on a fail; on a SignoffError print `<what> ERROR: <message>` to stderr
    and return 2."""
    try:
        res = check()
    except SignoffError as exc:
        print(f"{what} ERROR: {exc}", file=sys.stderr)
        return 2
    failed = getattr(res, "failed", None)
    print(f"{what} {'PASS' if res.passed else 'FAIL'} {res.cell}: {res.reason}"  # type: ignore[attr-defined]
          + (f" [failed: {', '.join(failed)}]" if failed else ""))
    return 0 if res.passed else 1  # type: ignore[attr-defined]


def drc_main(argv: list[str] | None, *, prog: str, kit: str, layout_arg: str,
             run: Callable[..., object], parse: Callable[[str], object]) -> int:
    """The command line of a DRC module (`python -m <prog> LAYOUT CELL REPORT` or `--check REPORT`): `run` is the
    module's run_drc, `parse` its report parser; exit statuses as exit_status gives them."""
    import argparse
    from pathlib import Path

    ap = argparse.ArgumentParser(prog=prog)
    ap.add_argument("--check", metavar="REPORT", help="only parse an existing report")
    ap.add_argument("--kit", default=kit)
    ap.add_argument("args", nargs="*", help=f"{layout_arg} CELL REPORT")
    argv = sys.argv[1:] if argv is None else list(argv)
    ns = ap.parse_args(argv)

    def check():
        if ns.check:
            p = Path(ns.check)
            if not p.is_file():
                raise SignoffError(f"DRC report {p} missing")
            return parse(p.read_text())
        if len(ns.args) != 3:
            ap.error(f"need {layout_arg} CELL REPORT")
        return run(ns.args[0], ns.args[1], ns.args[2], kit=ns.kit, provenance=command_provenance(prog, argv))

    return exit_status("DRC", check)

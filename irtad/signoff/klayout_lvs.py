"""LVS of a GDS cell against its schematic with the kit's KLayout deck, plus the project's pin-order check.

Steps: klayout_cdl writes the reference netlist <report_dir>/<cell>.cdl from the generator's ngspice netlist (m > 1
as m unit lines); then, in a fresh run folder <report_dir>/run,
    $PYTHON_EXE $PDK_ROOT/<lvs_deck> --layout=<layout_dir>/<cell>.gds --netlist=<cell>.cdl --run_dir=<run>
        --topcell=<cell> --run_mode=deep --no_simplify --no_series_res --no_parallel_res
Options (the deck's sg13g2.lvs and run_lvs.py, read): simplification (Netlist.simplify) combines devices on both
sides and the resistor combiner merges series and parallel resistors (SERIES_RES, PARALLEL_RES); with them one
unit's error would be averaged over the merged group. --no_simplify, --no_series_res and --no_parallel_res keep
every drawn unit a device of its own, compared with its own CDL line; --combine_devices, --purge and --purge_nets
are not passed (the defaults: off). --ignore_top_ports_mismatch is never passed: the deck then compares in strict
port mode (flag_missing_ports), which the log must say.

The run exits 0 whatever the comparison says, so the verdict is read from its files (the failed terms):
- `klayout`: the run's log <cell>.log says 'Congratulations! Netlists match.' (exactly one verdict line, one run
  start, the end line, the options above and strict port mode in it; otherwise SignoffError: stale or cut short);
- `port_mismatch`: no log entry of the .lvsdb says 'Port mismatch';
- `properties`: no device pair of the .lvsdb cross-reference has status mismatch (a paired device whose
  parameters differ);
- `xref`: every circuit, net, pin, device and subcircuit entry of the cross-reference is matched (match or
  match with warning);
- `lvsdb_errors`: no other error-level log entry in the .lvsdb;
- `pins`: the schematic's `.subckt <cell>` ports, in order, equal the pins the layout declares (the GDS cell's
  meta info, klayout_run.declared_pins); KLayout pairs top-level pins by name and does not flag a swapped order.
LvsResult.failed lists every failed term; passed only when it is empty.

run_lvs writes lvs_summary.txt in the report folder:
    irtad-klayout-lvs-summary 1
    cell<TAB><cell>
    provenance<TAB><the command and commit of the run, given by the caller>
    options<TAB><the deck options passed>
    passed<TAB>True|False
    failed<TAB><failed terms, comma-separated, or ->
    reason<TAB><reason>
    end irtad-klayout-lvs-summary
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SignoffError, check_provenance, command_provenance, exit_status
from .klayout_cdl import to_cdl
from .klayout_run import (DEFAULT_TIMEOUT, check_gds, check_tools, declared_pins, fresh_dir, load_kit,
                          run_deck)
from .netgen_lvs import check_pins, subckt_ports

DECK_OPTIONS = ("--run_mode=deep", "--no_simplify", "--no_series_res", "--no_parallel_res")
MATCH_LINE = "Congratulations! Netlists match."
NOMATCH_LINE = "ERROR : Netlists don't match"
RUN_START = "Starting running SG13G2 Klayout LVS runset"
RUN_END = "LVS Total Run time"
STRICT_PORTS = "Starting SG13G2 LVS Comparison in strict port mode."
# The log lines that show the deck took the options above.
OPTION_LINES = ("Selected SIMPLIFY option: false", "Selected SERIES_RES option: false",
                "Selected PARALLEL_RES option: false", "Selected COMBINE DEVICES option: false",
                "Selected PURGE option: false", "Selected PURGE_NETS option: false", "deep  mode is enabled.")
TERMS = ("klayout", "port_mismatch", "properties", "xref", "lvsdb_errors", "pins")
SUMMARY_HEADER = "irtad-klayout-lvs-summary 1"
SUMMARY_END = "end irtad-klayout-lvs-summary"
_STATUS = {"0": "mismatch", "1": "match", "X": "nomatch", "W": "warning", "S": "skipped",
           "mismatch": "mismatch", "match": "match", "nomatch": "nomatch", "warning": "warning",
           "skipped": "skipped"}
_ENTRY_KEYS = {"N": "net", "P": "pin", "D": "device", "X": "circuit",
               "net": "net", "pin": "pin", "device": "device", "circuit": "circuit"}


@dataclass
class LvsDb:
    circuits: list            # (layout name, schematic name, status)
    unmatched: list           # (kind, layout id, schematic id, status) entries not matched
    property_mismatches: int  # device pairs with status mismatch
    warnings: int             # entries matched with warning
    port_mismatches: list     # texts of 'Port mismatch' log entries
    errors: list              # texts of other error-level log entries


@dataclass
class LvsResult:
    cell: str
    passed: bool
    failed: list = field(default_factory=list)
    reason: str = ""
    matched: bool = False                  # the log's verdict
    port_mismatches: list = field(default_factory=list)
    property_mismatches: int = 0
    unmatched: int = 0
    warnings: int = 0
    layout_ports: list = field(default_factory=list)      # declared by the layout
    schematic_ports: list = field(default_factory=list)
    log: Path | None = None
    lvsdb: Path | None = None
    cdl: Path | None = None


# ---------------------------------------------------------------- the run's log
def parse_log(text: str) -> bool:
    """The verdict of a fresh run's log: True on the match line, False on the mismatch line."""
    lines = [ln.rstrip("\n") for ln in text.splitlines()]
    starts = sum(RUN_START in ln for ln in lines)
    if starts == 0:
        raise SignoffError("LVS log: no run start line (not run?)")
    if starts > 1:
        raise SignoffError(f"LVS log holds {starts} runs (appended to a stale log)")
    for opt in OPTION_LINES + (STRICT_PORTS,):
        if not any(ln.endswith(opt) for ln in lines):
            raise SignoffError(f"LVS log lacks {opt!r} (the deck did not run as asked)")
    match = [i for i, ln in enumerate(lines) if ln.endswith(MATCH_LINE)]
    nomatch = [i for i, ln in enumerate(lines) if ln.endswith(NOMATCH_LINE)]
    if len(match) + len(nomatch) != 1:
        raise SignoffError(f"LVS log: {len(match)} match and {len(nomatch)} mismatch lines, one verdict expected")
    verdict_at = (match + nomatch)[0]
    if not any(RUN_END in ln for ln in lines[verdict_at:]):
        raise SignoffError("LVS log ends before its run-time line (cut short)")
    return bool(match)


# ---------------------------------------------------------------- the .lvsdb
def _tokens(text: str):
    i, n = 0, len(text)
    while i < n:
        c = text[i]
        if c.isspace() or c == ",":
            i += 1
        elif c == "#":
            while i < n and text[i] != "\n":
                i += 1
        elif c in "()":
            yield c, None
            i += 1
        elif c in "'\"":
            j, buf = i + 1, []
            while j < n and text[j] != c:
                if text[j] == "\\":
                    j += 1
                    if j >= n:
                        break
                buf.append(text[j])
                j += 1
            if j >= n:
                raise SignoffError("LVS database: unterminated string (truncated?)")
            yield "s", "".join(buf)
            i = j + 1
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] not in "(),'\"#":
                j += 1
            word = text[i:j]
            if j < n and text[j] == "(":
                yield "(", word
                j += 1
            else:
                yield "w", word
            i = j


def parse_sexpr(text: str) -> list:
    """The .lvsdb body as nested [key, children] lists; a bare '()' is [None, []]; atoms are strings."""
    root: list = [None, []]
    stack = [root]
    for kind, val in _tokens(text):
        if kind == "(":
            node = [val, []]
            stack[-1][1].append(node)
            stack.append(node)
        elif kind == ")":
            if len(stack) == 1:
                raise SignoffError("LVS database: unbalanced ')'")
            stack.pop()
        else:
            stack[-1][1].append(val)
    if len(stack) != 1:
        raise SignoffError("LVS database: unclosed '(' (truncated?)")
    return root[1]


def _is_node(x, *keys) -> bool:
    return isinstance(x, list) and (not keys or x[0] in keys)


def _ion(x):
    """An id or name of a cross-reference entry: a string, or None for '()'."""
    if isinstance(x, str):
        return x
    if _is_node(x) and x[0] is None and not x[1]:
        return None
    raise SignoffError(f"LVS database: unparsed id {x!r}")


def _status(children: list, where: str) -> str:
    for c in children[2:]:
        if isinstance(c, str):
            if c not in _STATUS:
                raise SignoffError(f"LVS database: unknown status {c!r} in {where}")
            return _STATUS[c]
    raise SignoffError(f"LVS database: no status in {where}")


def _log_entries(node) -> list[tuple[str, str]]:
    out = []
    for e in node[1]:
        if not _is_node(e, "M", "entry"):
            raise SignoffError(f"LVS database: unparsed log entry {e!r}")
        level = e[1][0] if e[1] and isinstance(e[1][0], str) else None
        texts = [t for d in e[1] if _is_node(d, "B", "description") for t in d[1] if isinstance(t, str)]
        if level not in ("I", "W", "E", "info", "warning", "error") or not texts:
            raise SignoffError(f"LVS database: unparsed log entry {e!r}")
        out.append(({"I": "info", "W": "warning", "E": "error"}.get(level, level), " ".join(texts)))
    return out


def parse_lvsdb(text: str, cell: str) -> LvsDb:
    """Strict read of the cross-reference (Z / xref) part of a KLayout .lvsdb."""
    if not text.startswith("#%lvsdb-klayout"):
        raise SignoffError("LVS database: missing '#%lvsdb-klayout' header")
    tree = parse_sexpr(text)
    xrefs = [x for x in tree if _is_node(x, "Z", "xref")]
    if len(xrefs) != 1:
        raise SignoffError(f"LVS database: {len(xrefs)} cross-reference sections, one expected (compare not run?)")
    db = LvsDb(circuits=[], unmatched=[], property_mismatches=0, warnings=0, port_mismatches=[], errors=[])
    top_seen = False
    for circ in xrefs[0][1]:
        if not _is_node(circ, "X", "circuit") or len(circ[1]) < 2:
            raise SignoffError(f"LVS database: unparsed circuit pair {str(circ)[:200]}")
        a, b = _ion(circ[1][0]), _ion(circ[1][1])
        st = _status(circ[1], f"circuit pair {a}/{b}")
        db.circuits.append((a, b, st))
        if a == cell and b is not None and b.lower() == cell.lower():
            top_seen = True
        if st not in ("match", "warning"):
            db.unmatched.append(("circuit", a, b, st))
        elif st == "warning":
            db.warnings += 1
        for part in circ[1][2:]:
            if _is_node(part, "L", "log"):
                for level, msg in _log_entries(part):
                    if "Port mismatch" in msg:
                        db.port_mismatches.append(msg)
                    elif level == "error":
                        db.errors.append(msg)
            elif _is_node(part, "Z", "xref"):
                for e in part[1]:
                    if not _is_node(e) or e[0] not in _ENTRY_KEYS or len(e[1]) < 2:
                        raise SignoffError(f"LVS database: unparsed cross-reference entry {str(e)[:200]}")
                    kind = _ENTRY_KEYS[e[0]]
                    ia, ib = _ion(e[1][0]), _ion(e[1][1])
                    est = _status(e[1], f"{kind} entry {ia}/{ib} of {a}")
                    if est == "warning":
                        db.warnings += 1
                    elif est != "match":
                        db.unmatched.append((kind, ia, ib, est))
                        if kind == "device" and est == "mismatch" and ia is not None and ib is not None:
                            db.property_mismatches += 1
    if not top_seen:
        raise SignoffError(f"LVS database: no cross-reference of {cell} against {cell}")
    return db


# ---------------------------------------------------------------- verdict
def judge(cell: str, matched: bool, db: LvsDb, layout_pins: list[str], schematic_ports: list[str]) -> LvsResult:
    failed, why = [], []
    if not matched:
        failed.append("klayout"); why.append("KLayout: netlists don't match")
    if db.port_mismatches:
        failed.append("port_mismatch"); why.append(f"{len(db.port_mismatches)} port mismatches: "
                                                   + "; ".join(db.port_mismatches[:4]))
    if db.property_mismatches:
        failed.append("properties"); why.append(f"{db.property_mismatches} device pairs with differing parameters")
    if db.unmatched:
        failed.append("xref"); why.append(f"{len(db.unmatched)} cross-reference entries not matched")
    if db.errors:
        failed.append("lvsdb_errors"); why.append(f"{len(db.errors)} errors: " + "; ".join(db.errors[:4]))
    ok, msg = check_pins(layout_pins, schematic_ports)
    if not ok:
        failed.append("pins"); why.append(msg)
    if matched and (db.unmatched or db.port_mismatches or db.errors or db.property_mismatches):
        # the log says match while its database holds a mismatch: the two disagree, and that is no pass
        failed.insert(0, "klayout"); why.insert(0, "KLayout: the log's match line contradicts its database")
    return LvsResult(cell=cell, passed=not failed, failed=failed,
                     reason="; ".join(why) if why else "netlists match, no port or parameter mismatch, ports match",
                     matched=matched, port_mismatches=list(db.port_mismatches),
                     property_mismatches=db.property_mismatches, unmatched=len(db.unmatched),
                     warnings=db.warnings, layout_ports=list(layout_pins), schematic_ports=list(schematic_ports))


def judge_files(cell: str, log, lvsdb, layout_pins: list[str], schematic_spice) -> LvsResult:
    """Judge a stored run log, .lvsdb and schematic netlist against the layout's declared pins (no tool runs)."""
    texts = []
    for p in (log, lvsdb, schematic_spice):
        p = Path(p)
        if not p.is_file():
            raise SignoffError(f"LVS input {p} missing")
        texts.append(p.read_text(errors="replace"))
    res = judge(cell, parse_log(texts[0]), parse_lvsdb(texts[1], cell), layout_pins, subckt_ports(texts[2], cell))
    res.log, res.lvsdb = Path(log), Path(lvsdb)
    return res


def run_lvs(layout_dir, cell: str, schematic_spice, report_dir, *, provenance: str, kit: str = "ihp-sg13g2",
            timeout: float = DEFAULT_TIMEOUT) -> LvsResult:
    """Compare <layout_dir>/<cell>.gds with schematic_spice (the generator's ngspice netlist); files go to
    report_dir. provenance (one line: the command and commit of the run) is written in lvs_summary.txt."""
    provenance = check_provenance(provenance)
    rd = Path(report_dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    summary = rd / "lvs_summary.txt"
    if summary.exists():
        summary.unlink()          # a summary from an earlier run never stands for this one
    sch = Path(schematic_spice)
    if not sch.is_file():
        raise SignoffError(f"schematic netlist {sch} missing")
    k = load_kit(kit)
    gds = check_gds(layout_dir, cell)
    exe = check_tools(k.lvs_deck)
    pins = declared_pins(gds, cell)
    cdl = rd / f"{cell}.cdl"
    cdl.write_text(to_cdl(sch.read_text(), cell, k.devices, source=sch.name))
    run_dir = fresh_dir(rd / "run")
    argv = [exe, str(k.lvs_deck), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}",
            f"--topcell={cell}", *DECK_OPTIONS]
    run = run_deck(argv, run_dir, timeout, "lvs")
    if run.returncode != 0:
        raise SignoffError(f"the LVS runner exited {run.returncode}; see {run.output}")
    res = judge_files(cell, run_dir / f"{gds.stem}.log", run_dir / f"{gds.stem}.lvsdb", pins, sch)
    res.cdl = cdl
    summary.write_text(
        f"{SUMMARY_HEADER}\ncell\t{cell}\nprovenance\t{provenance}\noptions\t{' '.join(DECK_OPTIONS)}\n"
        f"passed\t{res.passed}\nfailed\t{','.join(res.failed) or '-'}\nreason\t{res.reason}\n{SUMMARY_END}\n")
    return res


def main(argv: list[str] | None = None) -> int:
    """`python -m irtad.signoff.klayout_lvs LAYOUT_DIR CELL SCHEMATIC REPORT_DIR`.

    Exit 0 on a clean match, 1 on a mismatch (failed terms printed), 2 when LVS could not run or be parsed.
    """
    ap = argparse.ArgumentParser(prog="irtad.signoff.klayout_lvs")
    ap.add_argument("layout_dir"); ap.add_argument("cell")
    ap.add_argument("schematic"); ap.add_argument("report_dir")
    ap.add_argument("--kit", default="ihp-sg13g2")
    argv = sys.argv[1:] if argv is None else list(argv)
    ns = ap.parse_args(argv)
    return exit_status("LVS", lambda: run_lvs(ns.layout_dir, ns.cell, ns.schematic, ns.report_dir, kit=ns.kit,
                                              provenance=command_provenance("irtad.signoff.klayout_lvs", argv)))


if __name__ == "__main__":
    sys.exit(main())

"""Full-deck DRC of a GDS cell with the kit's KLayout deck, antenna rules included, with a strict report and its
parser.

Run (flow facts; the deck's run_drc.py, read for its options):
    $PYTHON_EXE $PDK_ROOT/<drc_deck> --path=<layout_dir>/<cell>.gds --run_dir=<fresh folder> --topcell=<cell>
        --mp=1 --no_density --antenna
The full rule set with the extra rules on (never --disable_extra_rules: the MIM spacing rules MIM.b and MIM.e
are only in the extra deck sg13g2_maximal.drc); recommended, off-grid and angle rules on (the runner's defaults);
the antenna rules on (--antenna: the deck's rule_decks/antenna.drc, rules Ant.a to Ant.i, which the runner leaves
out by default). Density is not run: it is judged on a finished tile only, and the report says so. With --mp=1 the
runner runs the main deck, the antenna deck and the extra deck one after the other and merges their databases into
<stem>_<cell>_full.lyrdb.

Verdict: the items of that report database, antenna items included, counted per category (rule); pass only at
zero. Its exit status is not trusted: a nonzero status with zero items, a database that is missing, empty, garbled
or lacks the extra rules' or the antenna rules' categories, an item whose category is not declared, or a runner
message naming other violated rules than the database's, all raise SignoffError.

Report format (one item per line, tab-separated, every line required):
    irtad-klayout-drc-report 2
    cell<TAB><cell>
    deck<TAB><runner and options>
    density<TAB><why density was not run>
    antenna<TAB><number of antenna rule categories (Ant.*) the database declares>
    categories<TAB><number of rule categories the database declares>
    provenance<TAB><the command and commit of the run, given by the caller>
    rule<TAB><rule><TAB><count><TAB><description>      (zero or more)
    total<TAB><sum of counts>
    end irtad-klayout-drc-report
"""

from __future__ import annotations

import ast
import re
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SignoffError, check_provenance, drc_main
from .klayout_run import DEFAULT_TIMEOUT, check_gds, check_tools, fresh_dir, load_kit, run_deck

REPORT_HEADER = "irtad-klayout-drc-report 2"
REPORT_END = "end irtad-klayout-drc-report"
DECK_OPTIONS = ("--mp=1", "--no_density", "--antenna")
DENSITY_NOTE = "not run (--no_density): density is checked on a finished tile only"
# Categories only the extra deck (sg13g2_maximal.drc) declares: their presence shows that it ran.
EXTRA_RULE_CATEGORIES = ("MIM.b", "MIM.e")
# Categories the antenna deck (antenna.drc) declares: the gate-poly ratio, the cumulative metal ratio without a
# diode at the first and the last metal, and with a diode at the last. Their presence shows that it ran.
ANTENNA_RULE_CATEGORIES = ("Ant.a", "Ant.b_Metal1", "Ant.b_TopMetal2", "Ant.e_TopMetal2")
ANTENNA_PREFIX = "Ant."
_VIOLATED = "Violated rules are :"


@dataclass
class DrcResult:
    cell: str
    errors: int
    by_rule: dict = field(default_factory=dict)   # rule (category) -> item count
    passed: bool = False
    reason: str = ""
    report_path: Path | None = None
    messages: dict = field(default_factory=dict)  # rule -> the deck's description
    provenance: str = ""
    categories: int = 0                           # rule categories declared by the report database
    antenna: int = 0                              # of which antenna rule categories (Ant.*)


# ---------------------------------------------------------------- report database (.lyrdb)
def _category_path(text: str) -> list[str]:
    """Split an item's category reference, e.g. "'M1.b'" or "'a'.'b'" or "X", into its path components."""
    parts, i, n = [], 0, len(text)
    while i < n:
        if text[i] == "'":
            j, buf = i + 1, []
            while j < n and text[j] != "'":
                if text[j] == "\\" and j + 1 < n:
                    j += 1
                buf.append(text[j])
                j += 1
            if j >= n:
                raise SignoffError(f"DRC database: unterminated category reference {text!r}")
            parts.append("".join(buf))
            i = j + 1
        else:
            j = i
            while j < n and text[j] not in ".'":
                j += 1
            if j == i:
                raise SignoffError(f"DRC database: unparsed category reference {text!r}")
            parts.append(text[i:j])
            i = j
        if i < n:
            if text[i] != "." or i == n - 1:
                raise SignoffError(f"DRC database: unparsed category reference {text!r}")
            i += 1
    if not parts or not all(parts):
        raise SignoffError(f"DRC database: empty category reference {text!r}")
    return parts


def _declared(categories: ET.Element, prefix: tuple = ()) -> dict:
    """Declared category paths (tuples) -> description, nested categories included."""
    out = {}
    for c in categories.findall("category"):
        name = c.findtext("name")
        if not name:
            raise SignoffError("DRC database: a category without a name")
        path = prefix + (name,)
        out[path] = (c.findtext("description") or "").strip()
        sub = c.find("categories")
        if sub is not None:
            out.update(_declared(sub, path))
    return out


def parse_lyrdb(text: str, cell: str) -> tuple[dict, dict, int, int]:
    """Count a KLayout report database's items per rule -> (by_rule, descriptions, declared category count,
    declared antenna category count)."""
    if not text.strip():
        raise SignoffError("DRC database is empty")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as exc:
        raise SignoffError(f"DRC database unreadable: {exc}") from exc
    if root.tag != "report-database":
        raise SignoffError(f"DRC database: root element {root.tag!r}, not report-database")
    top = root.findtext("top-cell")
    if top != cell:
        raise SignoffError(f"DRC database is for top cell {top!r}, not {cell!r}")
    cats, items = root.find("categories"), root.find("items")
    if cats is None or items is None:
        raise SignoffError("DRC database lacks its categories or items section (truncated?)")
    declared = _declared(cats)
    if not declared:
        raise SignoffError("DRC database declares no rule category")
    missing = [c for c in EXTRA_RULE_CATEGORIES if (c,) not in declared]
    if missing:
        raise SignoffError(f"DRC database lacks the extra rules' categories {missing} (did the extra deck run?)")
    missing = [c for c in ANTENNA_RULE_CATEGORIES if (c,) not in declared]
    if missing:
        raise SignoffError(f"DRC database lacks the antenna rules' categories {missing} (did the antenna deck run?)")
    by_rule: dict[str, int] = {}
    for item in items.findall("item"):
        ref = item.findtext("category")
        if ref is None:
            raise SignoffError("DRC database: an item without a category")
        path = tuple(_category_path(ref.strip()))
        if path not in declared:
            raise SignoffError(f"DRC database: item of undeclared category {ref!r}")
        mult = (item.findtext("multiplicity") or "").strip()
        if not re.fullmatch(r"[1-9]\d*", mult):
            raise SignoffError(f"DRC database: item of {ref!r} has no valid multiplicity ({mult!r})")
        rule = "/".join(path)
        by_rule[rule] = by_rule.get(rule, 0) + int(mult)
    if len(items) != len(items.findall("item")):
        raise SignoffError("DRC database: unknown elements among its items")
    descriptions = {"/".join(p): declared[p] for p in declared if "/".join(p) in by_rule}
    antenna = sum(1 for p in declared if len(p) == 1 and p[0].startswith(ANTENNA_PREFIX))
    return by_rule, descriptions, len(declared), antenna


def runner_violations(log_text: str) -> set[str] | None:
    """The rule names of the runner's 'Violated rules are : {...}' line, or None when it has none."""
    found = [ln.split(_VIOLATED, 1)[1].strip() for ln in log_text.splitlines() if _VIOLATED in ln]
    if not found:
        return None
    if len(found) > 1:
        raise SignoffError("DRC runner log names violated rules more than once (appended log?)")
    try:
        rules = ast.literal_eval(found[0])
    except (ValueError, SyntaxError) as exc:
        raise SignoffError(f"DRC runner log: unparsed violated-rules line {found[0]!r}") from exc
    if not isinstance(rules, set) or not all(isinstance(r, str) for r in rules):
        raise SignoffError(f"DRC runner log: unparsed violated-rules line {found[0]!r}")
    return rules


# ---------------------------------------------------------------- report
def format_drc_report(cell: str, by_rule: dict, messages: dict, categories: int, antenna: int, *,
                      provenance: str, deck: str) -> str:
    lines = [REPORT_HEADER, f"cell\t{cell}", f"deck\t{deck}", f"density\t{DENSITY_NOTE}",
             f"antenna\t{int(antenna)}", f"categories\t{int(categories)}",
             f"provenance\t{check_provenance(provenance)}"]
    for rid in sorted(by_rule):
        msg = messages.get(rid, "").replace("\t", " ").replace("\n", " ")
        lines.append(f"rule\t{rid}\t{int(by_rule[rid])}\t{msg}")
    lines.append(f"total\t{sum(int(v) for v in by_rule.values())}")
    lines.append(REPORT_END)
    return "\n".join(lines) + "\n"


def parse_drc_report(text: str) -> DrcResult:
    """Parse a report written by format_drc_report; any deviation raises SignoffError."""
    lines = text.splitlines()
    if not lines or lines[0] != REPORT_HEADER:
        raise SignoffError("DRC report: missing header line")
    if lines[-1] != REPORT_END:
        raise SignoffError("DRC report: missing end line (truncated?)")
    body = lines[1:-1]
    heads = ("cell", "deck", "density", "antenna", "categories", "provenance")
    if len(body) < len(heads) + 1:
        raise SignoffError("DRC report: too short (cell, deck, density, antenna, categories, provenance, total "
                           "required)")
    values = {}
    for key, line in zip(heads, body):
        parts = line.split("\t")
        if len(parts) != 2 or parts[0] != key or not parts[1].strip():
            raise SignoffError(f"DRC report: bad or missing {key} line {line!r}")
        values[key] = parts[1]
    for key in ("antenna", "categories"):
        if not re.fullmatch(r"[1-9]\d*", values[key]):
            raise SignoffError(f"DRC report: bad {key} count {values[key]!r}")
    by_rule: dict[str, int] = {}
    messages: dict[str, str] = {}
    for line in body[len(heads):-1]:
        parts = line.split("\t")
        if len(parts) != 4 or parts[0] != "rule" or not parts[1] or not re.fullmatch(r"[1-9]\d*", parts[2]):
            raise SignoffError(f"DRC report: unparsed line {line!r}")
        if parts[1] in by_rule:
            raise SignoffError(f"DRC report: rule {parts[1]} listed twice")
        by_rule[parts[1]] = int(parts[2])
        messages[parts[1]] = parts[3]
    last = body[-1].split("\t")
    if len(last) != 2 or last[0] != "total" or not re.fullmatch(r"\d+", last[1]):
        raise SignoffError(f"DRC report: bad total line {body[-1]!r}")
    errors = sum(by_rule.values())
    if int(last[1]) != errors:
        raise SignoffError(f"DRC report: total {last[1]} differs from the sum of rule counts {errors}")
    passed = errors == 0
    reason = "0 DRC errors" if passed else f"{errors} DRC errors: " + ", ".join(
        f"{k}={v}" for k, v in sorted(by_rule.items()))
    return DrcResult(cell=values["cell"], errors=errors, by_rule=by_rule, passed=passed, reason=reason,
                     messages=messages, provenance=values["provenance"], categories=int(values["categories"]),
                     antenna=int(values["antenna"]))


# ---------------------------------------------------------------- run
def judge_run(run_dir: Path, stem: str, cell: str, returncode: int,
              runner_output: str) -> tuple[dict, dict, int, int]:
    """Read a finished run folder: the merged database, cross-checked against the runner's exit and message."""
    dbs = sorted(Path(run_dir).glob("*.lyrdb"))
    want = Path(run_dir) / f"{stem}_{cell}_full.lyrdb"
    if dbs != [want]:
        raise SignoffError(f"DRC run folder {run_dir}: expected exactly {want.name} (main and extra decks merged), "
                           f"found {[p.name for p in dbs]}")
    by_rule, messages, ncat, nant = parse_lyrdb(want.read_text(errors="replace"), cell)
    total = sum(by_rule.values())
    if returncode not in (0, 1):
        raise SignoffError(f"DRC runner exited {returncode}")
    if returncode == 1 and total == 0:
        raise SignoffError("DRC runner exited 1 but its database holds no item: cannot decide")
    named = runner_violations(runner_output)
    if named is not None and named != set(by_rule):
        raise SignoffError(f"DRC runner names violated rules {sorted(named)}, its database {sorted(by_rule)}")
    if named is None and total:
        raise SignoffError("DRC database holds items but the runner named no violated rule")
    return by_rule, messages, ncat, nant


def run_drc(layout_dir, cell: str, report_path, *, provenance: str, kit: str = "ihp-sg13g2",
            run_dir=None, timeout: float = DEFAULT_TIMEOUT) -> DrcResult:
    """Full DRC of <layout_dir>/<cell>.gds; writes report_path and returns the parsed result.

    run_dir (default <report_path>.d) is emptied first; the runner's output goes beside it (<run_dir>/../drc.out).
    """
    provenance = check_provenance(provenance)
    report_path = Path(report_path).resolve()
    if report_path.exists():
        report_path.unlink()      # a report from an earlier run never stands for this one
    k = load_kit(kit)
    gds = check_gds(layout_dir, cell)
    exe = check_tools(k.drc_deck)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    rd = fresh_dir(run_dir if run_dir else report_path.with_name(report_path.name + ".d"))
    argv = [exe, str(k.drc_deck), f"--path={gds}", f"--run_dir={rd}", f"--topcell={cell}", *DECK_OPTIONS]
    run = run_deck(argv, rd, timeout, "drc")
    by_rule, messages, ncat, nant = judge_run(rd, gds.stem, cell, run.returncode,
                                              run.output.read_text(errors="replace"))
    deck = (f"{k.drc_deck.relative_to(k.pdk_root)} {' '.join(DECK_OPTIONS)} (full rule set, extra rules on, "
            f"antenna rules on)")
    report_path.write_text(format_drc_report(cell, by_rule, messages, ncat, nant, provenance=provenance,
                                             deck=deck))
    result = parse_drc_report(report_path.read_text())
    result.report_path = report_path
    return result


def main(argv: list[str] | None = None) -> int:
    """`python -m irtad.signoff.klayout_drc LAYOUT_DIR CELL REPORT` or `--check REPORT`.

    Exit 0 on zero DRC errors, 1 on errors, 2 when DRC could not run or be parsed.
    """
    return drc_main(argv, prog="irtad.signoff.klayout_drc", kit="ihp-sg13g2", layout_arg="LAYOUT_DIR", run=run_drc, parse=parse_drc_report)


if __name__ == "__main__":
    sys.exit(main())

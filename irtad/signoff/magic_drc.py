"""Full-deck DRC of a Magic cell, antenna rules included, with a strict report and its parser.

Run: `drc style <kit drc_style>; drc check; drc catchup`, then count the error boxes of
`drc listall why` per rule (the rule id is the last parenthesised word of each message,
e.g. `(capm.11)`). `drc list count total` undercounts, so it is not used. The cell is
loaded with the top cell selected and expanded.

Then the antenna rules of the kit's tech file (its `antenna` lines, `model partial`): the cell is extracted into
the run folder (`extract path`; nothing is written beside the layout) and `antennacheck debug; antennacheck -p
<that folder>` is run. Magic (8.3.629) prints one block on stderr per gate net past its limit at one plane:
    Cell: <cell>
    Antenna violation detected at plane <plane>[ contact]
    Effective antenna ratio <ratio> > limit <limit>
and adds feedback areas ("Antenna error at plane <plane>"). Each block is one error of rule
`antenna.<plane>` (`antenna.<plane>.contact` for a via plane). Without `-p` Magic finds no extraction in another
folder and prints no "antennacheck finished." line, checking nothing; so the run counts only when stdout holds
"Running antenna checks." and "antennacheck finished.", and the blocks and the new feedback areas must agree (both
or neither). The measured behaviour (flip point, blocks, feedback) is in tests/cases/signoff/tiny/antenna_gen.tcl.

Pass only at zero error boxes and zero antenna errors.

Report format (one item per line, tab-separated, every line required):
    irtad-drc-report 3
    cell<TAB><cell>
    style<TAB><style>
    antenna<TAB><how the antenna rules were run>
    provenance<TAB><the command and commit of the run, given by the caller>
    rule<TAB><rule id><TAB><count><TAB><message>      (zero or more)
    total<TAB><sum of counts>
    end irtad-drc-report
"""

from __future__ import annotations

import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SignoffError, check_provenance, drc_main
from .magic import (DEFAULT_TIMEOUT, check_cell_dir, load_cell_tcl, load_kit, run_magic, tcl_word)

REPORT_HEADER = "irtad-drc-report 3"
REPORT_END = "end irtad-drc-report"
_RULE_TAG = "IRTAD-DRC-RULE"
_TOTAL_TAG = "IRTAD-DRC-TOTAL"
_STYLE_TAG = "IRTAD-DRC-STYLE"
_ANT_FEEDBACK_TAG = "IRTAD-ANTENNA-FEEDBACK"
ANTENNA_NOTE = "antennacheck with the kit tech file's antenna rules (model partial), on the extraction of the cell"
_ANT_START = "Running antenna checks."
_ANT_END = "antennacheck finished."
_ANT_PLANE = re.compile(r"Antenna violation detected at plane (\S+)( contact)?")
_ANT_RATIO = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)")


@dataclass
class DrcResult:
    cell: str
    errors: int
    by_rule: dict = field(default_factory=dict)  # rule id -> error box count
    passed: bool = False
    reason: str = ""
    report_path: Path | None = None
    messages: dict = field(default_factory=dict)  # rule id -> Magic's message
    provenance: str = ""                          # the run that wrote the report (command, commit)


def rule_id(message: str) -> str:
    """The rule id of a Magic DRC message: its last parenthesised word, e.g. 'capm.11'."""
    found = re.findall(r"\(([^()\s]+)\)", message)
    if found:
        return found[-1]
    # A message without an id still counts as errors; key it by its own text.
    return re.sub(r"\s+", "_", message.strip()) or "unnamed"


def drc_script(mag_dir: Path, cell: str, style: str, ext_dir: Path) -> str:
    return load_cell_tcl(mag_dir, cell) + f"""
drc style {tcl_word(style)}
if {{[drc list style] ne {tcl_word(style)}}} {{ error "IRTAD: DRC style not set" }}
puts "{_STYLE_TAG}\\t[drc list style]"
drc check
drc catchup
set irtad_total 0
foreach {{irtad_why irtad_boxes}} [drc listall why] {{
  set irtad_n [llength $irtad_boxes]
  incr irtad_total $irtad_n
  puts "{_RULE_TAG}\\t$irtad_n\\t[string map {{"\\n" " " "\\t" " "}} $irtad_why]"
}}
puts "{_TOTAL_TAG}\\t$irtad_total"
file mkdir {tcl_word(ext_dir)}
extract path {tcl_word(ext_dir)}
extract all
set irtad_fb0 [feedback count]
antennacheck debug
antennacheck -p {tcl_word(ext_dir)}
puts "{_ANT_FEEDBACK_TAG}\\t[expr {{[feedback count] - $irtad_fb0}}]"
"""


def parse_magic_drc_output(stdout: str) -> tuple[str, dict, dict, int]:
    """Read the tagged lines of the DRC script's stdout -> (style, by_rule, messages, total)."""
    style = None
    by_rule: dict[str, int] = {}
    messages: dict[str, str] = {}
    total = None
    for line in stdout.splitlines():
        if line.startswith(_STYLE_TAG):
            style = line.split("\t", 1)[1] if "\t" in line else None
        elif line.startswith(_RULE_TAG):
            parts = line.split("\t", 2)
            if len(parts) != 3 or not parts[1].isdigit():
                raise SignoffError(f"unparsed DRC line from magic: {line!r}")
            n, msg = int(parts[1]), parts[2]
            if n <= 0:
                raise SignoffError(f"DRC rule listed with no boxes: {line!r}")
            rid = rule_id(msg)
            by_rule[rid] = by_rule.get(rid, 0) + n
            messages.setdefault(rid, msg)
        elif line.startswith(_TOTAL_TAG):
            parts = line.split("\t")
            if len(parts) != 2 or not parts[1].isdigit():
                raise SignoffError(f"unparsed DRC total from magic: {line!r}")
            total = int(parts[1])
    if style is None:
        raise SignoffError("magic DRC output lacks the style line")
    if total is None:
        raise SignoffError("magic DRC output lacks the total line")
    if total != sum(by_rule.values()):
        raise SignoffError(f"magic DRC total {total} differs from the sum of rule counts {sum(by_rule.values())}")
    return style, by_rule, messages, total


def parse_antenna_output(stdout: str, stderr: str) -> tuple[dict, dict]:
    """Read the antenna part of the DRC script's run -> (by_rule, messages), rule antenna.<plane>[.contact].

    The message names the largest ratio over the limit at that plane. Raises SignoffError when the check did not
    run to its end, a block is cut or garbled, or the blocks and the new feedback areas disagree."""
    out = stdout.splitlines()
    if _ANT_START not in out or _ANT_END not in out or out.index(_ANT_END) < out.index(_ANT_START):
        raise SignoffError(f"magic antennacheck did not run to its end (no {_ANT_START!r} then {_ANT_END!r} line)")
    fb = [ln.split("\t") for ln in out if ln.startswith(_ANT_FEEDBACK_TAG)]
    if len(fb) != 1 or len(fb[0]) != 2 or not re.fullmatch(r"\d+", fb[0][1]):
        raise SignoffError(f"magic antennacheck: unparsed or missing feedback count line {fb!r}")
    feedback = int(fb[0][1])
    err = stderr.splitlines()
    by_rule: dict[str, int] = {}
    worst: dict[str, tuple[float, float]] = {}
    for i, line in enumerate(err):
        m = _ANT_PLANE.fullmatch(line.strip())
        if not m:
            if _ANT_RATIO.fullmatch(line.strip()):
                if i == 0 or not _ANT_PLANE.fullmatch(err[i - 1].strip()):
                    raise SignoffError(f"magic antennacheck: ratio line {line!r} outside a violation block")
            elif "antenna" in line.lower() and not re.fullmatch(r"Antenna rect \(.*", line.strip()):
                raise SignoffError(f"magic antennacheck: unparsed line {line!r}")
            continue
        if i == 0 or not err[i - 1].startswith("Cell: ") or i + 1 >= len(err):
            raise SignoffError(f"magic antennacheck: cut violation block at {line!r}")
        r = _ANT_RATIO.fullmatch(err[i + 1].strip())
        try:
            ratio, limit = (float(r.group(1)), float(r.group(2))) if r else (None, None)
        except ValueError:
            ratio = limit = None
        if ratio is None or not ratio > limit > 0:
            raise SignoffError(f"magic antennacheck: unparsed ratio line {err[i + 1]!r} after {line!r}")
        rid = f"antenna.{m.group(1)}" + (".contact" if m.group(2) else "")
        by_rule[rid] = by_rule.get(rid, 0) + 1
        if rid not in worst or ratio > worst[rid][0]:
            worst[rid] = (ratio, limit)
    if bool(by_rule) != bool(feedback):
        raise SignoffError(f"magic antennacheck: {sum(by_rule.values())} violations on stderr but {feedback} new "
                           f"feedback areas")
    messages = {rid: f"antenna ratio past the limit at plane {rid.split('.', 1)[1]} (largest {worst[rid][0]:g} > "
                     f"limit {worst[rid][1]:g}) (kit tech file, antennacheck)" for rid in by_rule}
    return by_rule, messages


def format_drc_report(cell: str, style: str, by_rule: dict, messages: dict | None = None, *,
                      provenance: str, antenna: str = ANTENNA_NOTE) -> str:
    messages = messages or {}
    lines = [REPORT_HEADER, f"cell\t{cell}", f"style\t{style}", f"antenna\t{antenna}",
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
    if len(body) < 5:
        raise SignoffError("DRC report: too short (cell, style, antenna, provenance and total lines required)")
    cell = style = provenance = None
    by_rule: dict[str, int] = {}
    messages: dict[str, str] = {}
    total = None
    for i, line in enumerate(body):
        parts = line.split("\t")
        key = parts[0]
        if i == 0:
            if key != "cell" or len(parts) != 2 or not parts[1]:
                raise SignoffError(f"DRC report: bad cell line {line!r}")
            cell = parts[1]
        elif i == 1:
            if key != "style" or len(parts) != 2 or not parts[1]:
                raise SignoffError(f"DRC report: bad style line {line!r}")
            style = parts[1]
        elif i == 2:
            if key != "antenna" or len(parts) != 2 or not parts[1].strip():
                raise SignoffError(f"DRC report: bad or missing antenna line {line!r}")
        elif i == 3:
            if key != "provenance" or len(parts) != 2 or not parts[1].strip():
                raise SignoffError(f"DRC report: bad or missing provenance line {line!r}")
            provenance = parts[1]
        elif i == len(body) - 1:
            if key != "total" or len(parts) != 2 or not re.fullmatch(r"\d+", parts[1]):
                raise SignoffError(f"DRC report: bad total line {line!r}")
            total = int(parts[1])
        else:
            if key != "rule" or len(parts) != 4 or not parts[1] or not re.fullmatch(r"[1-9]\d*", parts[2]):
                raise SignoffError(f"DRC report: unparsed line {line!r}")
            if parts[1] in by_rule:
                raise SignoffError(f"DRC report: rule {parts[1]} listed twice")
            by_rule[parts[1]] = int(parts[2])
            messages[parts[1]] = parts[3]
    errors = sum(by_rule.values())
    if total != errors:
        raise SignoffError(f"DRC report: total {total} differs from the sum of rule counts {errors}")
    passed = errors == 0
    reason = "0 DRC errors" if passed else f"{errors} DRC errors: " + ", ".join(
        f"{k}={v}" for k, v in sorted(by_rule.items()))
    return DrcResult(cell=cell, errors=errors, by_rule=by_rule, passed=passed, reason=reason,
                     messages=messages, provenance=provenance)


def run_drc(mag_dir, cell: str, report_path, *, provenance: str, kit: str = "sky130A",
            run_dir=None, timeout: float = DEFAULT_TIMEOUT) -> DrcResult:
    """Full DRC of <mag_dir>/<cell>.mag; writes report_path and returns the parsed result.

    provenance (one non-empty line: the command and commit of the run) is written in the report.
    run_dir (default: <report_path>.d) holds the Magic script and its stdout/stderr.
    """
    provenance = check_provenance(provenance)
    report_path = Path(report_path).resolve()
    if report_path.exists():
        report_path.unlink()      # a report from an earlier run never stands for this one
    k = load_kit(kit)
    d = check_cell_dir(mag_dir, cell)
    rd = Path(run_dir) if run_dir else report_path.with_name(report_path.name + ".d")
    ext = rd.resolve() / "ext"
    if ext.exists():
        shutil.rmtree(ext)        # an extraction from an earlier run never stands for this one
    run = run_magic(drc_script(d, cell, k.drc_style, ext), rd, timeout, kit=k)
    style, by_rule, messages, _ = parse_magic_drc_output(run.stdout)
    if style != k.drc_style:
        raise SignoffError(f"DRC ran with style {style!r}, kit asks {k.drc_style!r}")
    ant_rules, ant_messages = parse_antenna_output(run.stdout, run.stderr)
    if set(ant_rules) & set(by_rule):
        raise SignoffError(f"DRC rule ids {sorted(set(ant_rules) & set(by_rule))} are also antenna rule ids")
    by_rule.update(ant_rules)
    messages.update(ant_messages)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(format_drc_report(cell, style, by_rule, messages, provenance=provenance))
    # Read back what was written, so the result is exactly what the report says.
    result = parse_drc_report(report_path.read_text())
    result.report_path = report_path
    return result


def main(argv: list[str] | None = None) -> int:
    """`python -m irtad.signoff.magic_drc MAG_DIR CELL REPORT` or `--check REPORT`.

    Exit 0 on zero DRC errors, 1 on errors, 2 when DRC could not run or be parsed.
    """
    return drc_main(argv, prog="irtad.signoff.magic_drc", kit="sky130A", layout_arg="MAG_DIR", run=run_drc, parse=parse_drc_report)


if __name__ == "__main__":
    sys.exit(main())

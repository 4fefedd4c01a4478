"""The README's table of the gain at the synth swing ("Loop synthesis", the bullet on each kit's swing), read for the
tests that hold it: the flow test (tests/test_cells.py) against its own figures, tests/test_synth_swing.py for its
form."""

from __future__ import annotations

import re
from pathlib import Path

README = Path(__file__).resolve().parent.parent / "README.md"
HEAD = "| gain at the swing (extracted view, least over tt, ss, ff and both signs) | CIFB load | CIFF load |"
TOPOLOGIES = ("cifb", "ciff")       # the table's columns, in order
_ROW = re.compile(r"^\| (\S+), ([0-9.]+) V differential peak \| (.+) \| (.+) \|$")
_CELL = re.compile(r"^([0-9]+\.[0-9]{2}) dB at (\w+)$")


def swing_table(text: str | None = None) -> dict[tuple[str, str], tuple[float, float, str]]:
    """{(kit, topology): (swing in V, least gain in dB, its corner)}; ValueError when the table is missing or a line
    of it is garbled."""
    text = README.read_text() if text is None else text
    lines = [ln.strip() for ln in text.splitlines()]
    if lines.count(HEAD) != 1:
        raise ValueError(f"the README holds its swing table's head {lines.count(HEAD)} times, not once")
    i = lines.index(HEAD) + 2
    if lines[i - 1] != "|---|---|---|":
        raise ValueError(f"the swing table's head is not followed by its rule: {lines[i - 1]!r}")
    out = {}
    while i < len(lines) and lines[i].startswith("|"):
        m = _ROW.match(lines[i])
        if not m:
            raise ValueError(f"swing table line {lines[i]!r} is not '| <kit>, <V> V differential peak | ... | ... |'")
        for topo, cell in zip(TOPOLOGIES, m.group(3, 4)):
            c = _CELL.match(cell.strip())
            if not c:
                raise ValueError(f"swing table cell {cell!r} is not '<dB> dB at <corner>'")
            if (m.group(1), topo) in out:
                raise ValueError(f"swing table names {m.group(1)} twice")
            out[(m.group(1), topo)] = (float(m.group(2)), float(c.group(1)), c.group(2))
        i += 1
    if not out:
        raise ValueError("the swing table has no line")
    return out


# The table against a measurement: the figure is written to 0.01 dB, and two extractions of one layout differ in the
# last digits of a few capacitances.
TABLE_DB = 0.02


def table_problems(table: dict, kit: str, topology: str, swing: float, gains: dict[str, dict[str, float]]
                   ) -> list[str]:
    """What in the table's entry of (kit, topology) is not the measurement: {corner: {sign: gain in dB}} at `swing`
    (V); its least gain must be the entry's within TABLE_DB, at the entry's corner."""
    if (kit, topology) not in table:
        return [f"the README's swing table has no entry for {kit} at the {topology} load"]
    stated_swing, stated, corner = table[(kit, topology)]
    least, at = min((g, c) for c, by_sign in gains.items() for g in by_sign.values())
    out = []
    if stated_swing != swing:
        out.append(f"{kit} {topology}: the table's swing {stated_swing:g} V, measured at {swing:g} V")
    if abs(stated - least) > TABLE_DB or corner != at:
        out.append(f"{kit} {topology}: the table gives {stated:.2f} dB at {corner}, measured {least:.4f} dB at {at}: "
                   f"write the table again")
    return out

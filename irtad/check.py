"""The specification check: measured figures per corner held against the specification's rows.

A figure that is missing, not a finite number, or measured on the wrong view leaves the row undecided,
and an undecided row is a failed row, never a pass.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from .spec import Row, Term


class UndecidedError(ValueError):
    """A row cannot be decided: a figure is missing or unreadable."""


def worst(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The corner that binds: the least value for a '>=' limit, the greatest for a '<=' limit."""
    if not values:
        raise UndecidedError("no values to reduce")
    for corner, v in values.items():
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise UndecidedError(f"corner {corner}: value {v!r} is not a finite number")
    if sense == ">=":
        corner = min(values, key=lambda c: values[c])
    elif sense == "<=":
        corner = max(values, key=lambda c: values[c])
    else:
        raise UndecidedError(f"sense {sense!r} has no worst value")
    return corner, float(values[corner])


def best(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The most favourable corner: the greatest value for '>=', the least for '<='."""
    flipped = {">=": "<=", "<=": ">="}.get(sense)
    if flipped is None:
        raise UndecidedError(f"sense {sense!r} has no best value")
    return worst(values, flipped)


def meets(value: float, sense: str, limit: float) -> bool:
    if not math.isfinite(value):
        raise UndecidedError(f"value {value!r} is not finite")
    if sense == ">=":
        return value >= limit
    if sense == "<=":
        return value <= limit
    raise UndecidedError(f"sense {sense!r} cannot be judged")


@dataclass
class TermVerdict:
    term: Term
    values: dict[str, float]
    worst_corner: str
    worst_value: float
    passed: bool
    failing_corners: list[str] = field(default_factory=list)


@dataclass
class RowVerdict:
    row: Row
    terms: list[TermVerdict]

    @property
    def passed(self) -> bool:
        return all(t.passed for t in self.terms)

    def summary(self) -> str:
        parts = []
        for t in self.terms:
            parts.append(
                f"{t.term.quantity} worst {fmt(t.worst_value, t.term.unit)} at {t.worst_corner} "
                f"(limit {t.term.sense} {fmt(t.term.limit, t.term.unit)}): {'met' if t.passed else 'MISSED'}"
            )
        return f"row {self.row.id}: " + "; ".join(parts)


def check_row(row: Row, results: dict[str, dict[str, float]], corners: list[str]) -> RowVerdict:
    """Hold one row against the figures of every corner in `corners`; all terms must hold at all corners."""
    if not corners:
        raise UndecidedError("no corners to check")
    verdicts = []
    for term in row.terms:
        if term.sense == "report":
            raise UndecidedError(f"row {row.id} term {term.quantity} is reported, not judged")
        values = {}
        for c in corners:
            if c not in results:
                raise UndecidedError(f"row {row.id}: corner {c} was not measured")
            if term.quantity not in results[c]:
                raise UndecidedError(f"row {row.id}: {term.quantity} missing at corner {c}")
            values[c] = results[c][term.quantity]
        wc, wv = worst(values, term.sense)
        failing = [c for c in corners if not meets(float(values[c]), term.sense, term.limit)]
        verdicts.append(TermVerdict(term, values, wc, wv, not failing, failing))
    return RowVerdict(row, verdicts)


def load_results(path: Path) -> dict:
    """A results file written by `irtad measure`; it must say which view was measured."""
    path = Path(path)
    if not path.is_file():
        raise UndecidedError(f"results file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise UndecidedError(f"results file {path} is not readable JSON: {e}") from e
    for key in ("kit", "cell", "view", "corners"):
        if key not in data:
            raise UndecidedError(f"results file {path} has no '{key}'")
    return data


SI = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")]


def fmt(value, unit: str) -> str:
    if value is None:
        return "-"
    if unit in ("dB", "deg", "mm2"):
        return f"{value:.2f} {unit}"
    v = float(value)
    for scale, prefix in SI:
        if abs(v) >= scale:
            return f"{v / scale:.3g} {prefix}{unit}"
    return f"{v:.3g} {unit}"

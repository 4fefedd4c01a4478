"""The specification: limits, rows, corners. Read only from irtad/specification.toml."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass

from . import PACKAGE_DIR

SPEC_PATH = PACKAGE_DIR / "specification.toml"


@dataclass(frozen=True)
class Term:
    quantity: str
    sense: str          # ">=", "<=" or "report"
    limit: float | None
    unit: str


@dataclass(frozen=True)
class Row:
    id: str
    kind: str           # "binding" or "stretch"
    title: str
    block: str
    terms: tuple[Term, ...]


def load_spec(path=SPEC_PATH) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def rows(spec: dict | None = None) -> list[Row]:
    spec = spec or load_spec()
    out = []
    for r in spec["rows"]:
        terms = tuple(Term(t["quantity"], t["sense"], t.get("limit"), t["unit"]) for t in r["terms"])
        for t in terms:
            if t.sense not in (">=", "<=", "report"):
                raise ValueError(f"row {r['id']}: unknown sense {t.sense!r}")
            if t.sense != "report" and not isinstance(t.limit, (int, float)):
                raise ValueError(f"row {r['id']}: term {t.quantity} has no numeric limit")
        out.append(Row(str(r["id"]), r["kind"], r["title"], r["block"], terms))
    return out


def row(row_id: str, spec: dict | None = None) -> Row:
    for r in rows(spec):
        if r.id == row_id:
            return r
    raise KeyError(f"no row {row_id} in the specification")

"""The specification: limits, rows, corners. Read only from irtad/specification.toml.

`load_spec` checks every entry the code reads (rows, corners and their conditions, nominal supplies, the
transistor-run check, Monte Carlo, the CI bound) and raises SpecError on a missing or garbled one, so that no
reader falls back to a default.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass

from . import PACKAGE_DIR

SPEC_PATH = PACKAGE_DIR / "specification.toml"

FET_CORNERS = ("typical", "slow", "fast")
RC_CORNERS = ("nominal", "high", "low")


class SpecError(ValueError):
    """A specification entry that is missing or garbled."""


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


@dataclass(frozen=True)
class CornerConditions:
    """A corner of the specification: FET, R and C corner, supply factor (of the kit's nominal supply), C."""
    name: str
    fet: str
    res: str
    cap: str
    vdd_factor: float
    temp: float


def load_spec(path=SPEC_PATH) -> dict:
    try:
        with open(path, "rb") as f:
            spec = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"specification {path} cannot be read: {e}") from e
    validate(spec)
    return spec


def validate(spec: dict) -> None:
    """Read every entry the code uses; raise SpecError on the first missing or garbled one."""
    rows(spec)
    for name in all_corner_names(spec):
        corner_conditions(name, spec)
    for k in _names(spec, "kits"):
        nominal_vdd(k, spec)
    transistor_check(spec)
    monte_carlo(spec)
    ci_time_bound_min(spec)
    r3 = row_entry("3", spec)
    _number(r3, "resolve_input", "row 3", positive=True)
    _number(r3, "delay_window", "row 3", positive=True)
    _integer(row_entry("S2", spec), "cycles", "row S2")
    rc_spread(spec)


def rc_spread(spec: dict | None = None) -> tuple[float, float]:
    """Row S1's RC spread (low, high) as fractions: low < 0 < high."""
    spec = spec if spec is not None else load_spec()
    v = row_entry("S1", spec).get("rc_spread")
    if (not isinstance(v, list) or len(v) != 2
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in v)
            or not v[0] < 0 < v[1]):
        raise SpecError(f"row S1: 'rc_spread' must be [low < 0, high > 0], found {v!r}")
    return float(v[0]), float(v[1])


def _table(spec: dict, key: str, where: str = "the specification") -> dict:
    t = spec.get(key)
    if not isinstance(t, dict):
        raise SpecError(f"{where} has no [{key}] table")
    return t


def _names(spec: dict, key: str) -> list[str]:
    v = spec.get(key)
    if not isinstance(v, list) or not v or not all(isinstance(x, str) and x for x in v) or len(set(v)) != len(v):
        raise SpecError(f"specification '{key}' must be a list of distinct names, found {v!r}")
    return list(v)


def _number(table: dict, key: str, where: str, positive: bool = False) -> float:
    v = table.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SpecError(f"{where}: '{key}' must be a finite number, found {v!r}")
    if positive and v <= 0:
        raise SpecError(f"{where}: '{key}' must be positive, found {v!r}")
    return float(v)


def _integer(table: dict, key: str, where: str) -> int:
    v = table.get(key)
    if isinstance(v, bool) or not isinstance(v, int) or v <= 0:
        raise SpecError(f"{where}: '{key}' must be a positive integer, found {v!r}")
    return v


def _word(table: dict, key: str, where: str, allowed: tuple[str, ...]) -> str:
    v = table.get(key)
    if v not in allowed:
        raise SpecError(f"{where}: '{key}' must be one of {', '.join(allowed)}, found {v!r}")
    return v


def rows(spec: dict | None = None) -> list[Row]:
    spec = spec if spec is not None else load_spec()
    if not isinstance(spec.get("rows"), list) or not spec["rows"]:
        raise SpecError("the specification has no [[rows]]")
    out = []
    for r in spec["rows"]:
        for key in ("id", "kind", "title", "block", "terms"):
            if key not in r:
                raise SpecError(f"a row of the specification has no '{key}': {r!r}")
        if not isinstance(r["terms"], list) or not r["terms"]:
            raise SpecError(f"row {r['id']}: no terms")
        for t in r["terms"]:
            if not all(k in t for k in ("quantity", "sense", "unit")):
                raise SpecError(f"row {r['id']}: a term lacks quantity, sense or unit: {t!r}")
        terms = tuple(Term(t["quantity"], t["sense"], t.get("limit"), t["unit"]) for t in r["terms"])
        for t in terms:
            if t.sense not in (">=", "<=", "report"):
                raise SpecError(f"row {r['id']}: unknown sense {t.sense!r}")
            if t.sense != "report" and (isinstance(t.limit, bool) or not isinstance(t.limit, (int, float))
                                        or not math.isfinite(t.limit)):
                raise SpecError(f"row {r['id']}: term {t.quantity} has no numeric limit")
        out.append(Row(str(r["id"]), r["kind"], r["title"], r["block"], terms))
    ids = [r.id for r in out]
    if len(set(ids)) != len(ids):
        raise SpecError(f"row ids repeat in the specification: {ids}")
    return out


def row(row_id: str, spec: dict | None = None) -> Row:
    for r in rows(spec):
        if r.id == row_id:
            return r
    raise KeyError(f"no row {row_id} in the specification")


def row_entry(row_id: str, spec: dict | None = None) -> dict:
    """The raw [[rows]] table of the row with this id (its extra entries: rc_spread, cycles, ...)."""
    spec = spec if spec is not None else load_spec()
    found = [r for r in spec.get("rows", []) if str(r.get("id")) == row_id]
    if len(found) != 1:
        raise SpecError(f"the specification has {len(found)} rows with id {row_id!r}, want one")
    return found[0]


def corner_names(spec: dict | None = None) -> list[str]:
    """The specification's corners, at which every bench runs and every row of a cell is judged."""
    spec = spec if spec is not None else load_spec()
    return _names(spec, "corners")


def cross_corner_names(spec: dict | None = None) -> list[str]:
    """The specification's cross corners, at which rows 1 and 2 are also judged on the extracted view (from the
    benches of those rows only); none of them is one of the corners."""
    spec = spec if spec is not None else load_spec()
    names = _names(spec, "cross_corners")
    both = set(names) & set(_names(spec, "corners"))
    if both:
        raise SpecError(f"cross_corners repeats the corners {sorted(both)}")
    return names


def all_corner_names(spec: dict | None = None) -> list[str]:
    """The corners, then the cross corners."""
    spec = spec if spec is not None else load_spec()
    return corner_names(spec) + cross_corner_names(spec)


def corner_conditions(name: str, spec: dict | None = None) -> CornerConditions:
    """The specification's conditions of corner or cross corner `name` (the supply as a factor of a kit's nominal
    supply)."""
    spec = spec if spec is not None else load_spec()
    names = all_corner_names(spec)
    table = _table(spec, "corner_conditions")
    if set(table) != set(names):
        raise SpecError(f"[corner_conditions] defines {sorted(table)}, the corners and cross corners are {names}")
    if name not in names:
        raise SpecError(f"the specification has no corner {name!r}; corners: {', '.join(names)}")
    c = table[name]
    where = f"[corner_conditions.{name}]"
    if not isinstance(c, dict):
        raise SpecError(f"{where} is not a table")
    extra = set(c) - {"fet", "res", "cap", "vdd_factor", "temp"}
    if extra:
        raise SpecError(f"{where}: unknown entries {sorted(extra)}")
    return CornerConditions(name, _word(c, "fet", where, FET_CORNERS), _word(c, "res", where, RC_CORNERS),
                            _word(c, "cap", where, RC_CORNERS), _number(c, "vdd_factor", where, positive=True),
                            _number(c, "temp", where))


def nominal_vdd(kit_name: str, spec: dict | None = None) -> float:
    """The nominal supply of a kit's devices, in V."""
    spec = spec if spec is not None else load_spec()
    kits = _names(spec, "kits")
    table = _table(spec, "nominal_vdd")
    if set(table) != set(kits):
        raise SpecError(f"[nominal_vdd] names kits {sorted(table)}, the specification's kits are {kits}")
    if kit_name not in kits:
        raise SpecError(f"the specification has no kit {kit_name!r}; kits: {', '.join(kits)}")
    return _number(table, kit_name, "[nominal_vdd]", positive=True)


@dataclass(frozen=True)
class TransistorCheck:
    cycles: int
    corner: str
    inband_noise_agree_db: float


def transistor_check(spec: dict | None = None) -> TransistorCheck:
    spec = spec if spec is not None else load_spec()
    t = _table(spec, "transistor_check")
    corner = t.get("corner")
    if corner not in corner_names(spec):
        raise SpecError(f"[transistor_check]: corner {corner!r} is not a corner of the specification")
    return TransistorCheck(_integer(t, "cycles", "[transistor_check]"), corner,
                           _number(t, "inband_noise_agree_db", "[transistor_check]", positive=True))


def monte_carlo(spec: dict | None = None) -> tuple[int, int]:
    """(count, seed) of the Monte Carlo runs."""
    spec = spec if spec is not None else load_spec()
    t = _table(spec, "monte_carlo")
    return _integer(t, "count", "[monte_carlo]"), _integer(t, "seed", "[monte_carlo]")


def ci_time_bound_min(spec: dict | None = None) -> float:
    spec = spec if spec is not None else load_spec()
    return _number(_table(spec, "ci"), "time_bound_min", "[ci]", positive=True)

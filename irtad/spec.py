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

# FET corner words: typical, slow and fast move both kinds of FET; "slow_fast" is slow nfets with fast pfets,
# "fast_slow" fast nfets with slow pfets (the kits' skew sections).
FET_CORNERS = ("typical", "slow", "fast", "slow_fast", "fast_slow")
RC_CORNERS = ("nominal", "high", "low")
# The [survey] table's keys of the words each part of a survey name stands for.
SURVEY_KEYS = ("fet", "rc", "supply", "temp", "pairs")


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
    survey_names(spec)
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


def cross_corner_names(kit: str | None, spec: dict | None = None) -> list[str]:
    """A kit's cross corners, at which rows 1 and 2 are also judged on the extracted view (from the benches of those
    rows only); none of them is one of the corners, and each is a combination of the survey grid. kit None: every
    kit's, each once, in the order of the kits."""
    spec = spec if spec is not None else load_spec()
    kits = _names(spec, "kits")
    table = _table(spec, "cross_corners")
    if set(table) != set(kits):
        raise SpecError(f"[cross_corners] names kits {sorted(table)}, the specification's kits are {kits}")
    if kit is not None and kit not in kits:
        raise SpecError(f"the specification has no kit {kit!r}; kits: {', '.join(kits)}")
    out: list[str] = []
    grid = set(survey_names(spec))
    for k in (kits if kit is None else [kit]):
        names = _names(table, k)
        both = set(names) & set(_names(spec, "corners"))
        if both:
            raise SpecError(f"[cross_corners] {k} repeats the corners {sorted(both)}")
        off = [n for n in names if n not in grid]
        if off:
            raise SpecError(f"[cross_corners] {k}: {off} are not combinations of the survey grid ([survey])")
        out += [n for n in names if n not in out]
    return out


def all_corner_names(spec: dict | None = None, kit: str | None = None) -> list[str]:
    """The corners, then the cross corners (of one kit, or of every kit with kit None)."""
    spec = spec if spec is not None else load_spec()
    return corner_names(spec) + cross_corner_names(kit, spec)


def corner_conditions(name: str, spec: dict | None = None) -> CornerConditions:
    """The specification's conditions of corner or cross corner `name` (the supply as a factor of a kit's nominal
    supply): a corner's from its [corner_conditions] table, a cross corner's from what its name stands for in the
    survey grid."""
    spec = spec if spec is not None else load_spec()
    names = all_corner_names(spec)
    corners = corner_names(spec)
    table = _table(spec, "corner_conditions")
    if set(table) != set(corners):
        raise SpecError(f"[corner_conditions] defines {sorted(table)}, the corners are {corners} (a cross corner's "
                        "conditions are its name's in the survey grid)")
    if name not in names:
        raise SpecError(f"the specification has no corner {name!r}; corners: {', '.join(names)}")
    if name not in corners:
        return survey_conditions(name, spec)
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


def conditions(name: str, spec: dict | None = None) -> CornerConditions:
    """The conditions of a corner or cross corner of the specification, or of a combination of its survey grid."""
    spec = spec if spec is not None else load_spec()
    if name in all_corner_names(spec):
        return corner_conditions(name, spec)
    return survey_conditions(name, spec)


def _survey(spec: dict) -> dict:
    """The [survey] table, checked: its letter codes, supply factors and temperatures."""
    t = _table(spec, "survey")
    where = "[survey]"
    if set(t) != set(SURVEY_KEYS):
        raise SpecError(f"{where} must hold exactly {', '.join(SURVEY_KEYS)}, found {sorted(t)}")
    for key, allowed in (("fet", FET_CORNERS), ("rc", RC_CORNERS)):
        words = t[key]
        if not isinstance(words, dict) or not words:
            raise SpecError(f"{where}: '{key}' must be a table of codes and words")
        for code in words:
            if not code.isalpha() or not code.islower():
                raise SpecError(f"{where}: '{key}' code {code!r} must be lower-case letters")
            _word(words, code, f"{where} {key}", allowed)
        if len(set(words.values())) != len(words):
            raise SpecError(f"{where}: '{key}' names a word twice")
    fet_codes = set(t["fet"])
    if len({len(c) for c in fet_codes}) != 1 or len({len(c) for c in t["rc"]}) != 1:
        raise SpecError(f"{where}: the codes of 'fet' (and of 'rc') must all have one length")
    for key, positive in (("supply", True), ("temp", False)):
        if not isinstance(t[key], dict) or not t[key]:
            raise SpecError(f"{where}: '{key}' must be a table of codes and numbers")
        for code in t[key]:
            if not code.isalpha() or not code.islower():
                raise SpecError(f"{where}: '{key}' code {code!r} must be lower-case letters")
            _number(t[key], code, f"{where} {key}", positive=positive)
    pairs = t["pairs"]
    if not isinstance(pairs, list) or not pairs or len(set(pairs)) != len(pairs):
        raise SpecError(f"{where}: 'pairs' must be a list of distinct <supply>_<temp> codes, found {pairs!r}")
    for p in pairs:
        parts = p.split("_") if isinstance(p, str) else []
        if len(parts) != 2 or parts[0] not in t["supply"] or parts[1] not in t["temp"]:
            raise SpecError(f"{where}: pair {p!r} is not <supply>_<temp> with codes of 'supply' and 'temp'")
    return t


def survey_names(spec: dict | None = None) -> list[str]:
    """Every combination of the survey's grid, named <fet>_<r><c>_<supply>_<temp>: each FET code, each R code,
    each C code (R and C from 'rc') and each supply-temperature pair."""
    spec = spec if spec is not None else load_spec()
    t = _survey(spec)
    return [f"{f}_{r}{c}_{p}" for f in t["fet"] for r in t["rc"] for c in t["rc"] for p in t["pairs"]]


def survey_conditions(name: str, spec: dict | None = None) -> CornerConditions:
    """The conditions a survey name stands for; SpecError when the name is not one of the survey's grid."""
    spec = spec if spec is not None else load_spec()
    t = _survey(spec)
    if name not in survey_names(spec):
        raise SpecError(f"{name!r} is not a combination of the specification's survey grid "
                        "(<fet>_<r><c>_<supply>_<temp>; [survey])")
    fet, rc, supply, temp = name.split("_")
    n = len(next(iter(t["rc"])))
    return CornerConditions(name, t["fet"][fet], t["rc"][rc[:n]], t["rc"][rc[n:]], float(t["supply"][supply]),
                            float(t["temp"][temp]))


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

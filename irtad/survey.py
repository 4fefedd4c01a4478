"""The survey that chooses the cross corners: the judged terms of rows 1 and 2 at every combination of the
specification's survey grid ([survey]: FET, R and C corner, supply and temperature), on the cell's extracted
view, with each topology's load on its outputs.

This module reads, writes and checks survey records; flow.survey runs one. `irtad survey --pdk <kit> --cell <cell>`
runs the cell's survey benches (survey_benches: only the benches each judged term is taken from; the independent
checks' benches run where the flow measures) at every combination, writes <build>/<kit>/<cell>/survey.toml and
prints, for each topology and term, the combination that bounds it. `--record` writes the same file to
records/survey/<kit>.toml: the reference run, the only way that file changes.

Each combination of the grid is, in the file, one of:
- decided: every bench gave its outputs; its figures are written, one number per judged term;
- undecided: a bench failed (no operating point, a railed operating point, a missing output); its first failure is
  written. No figure is taken from it, and it is listed, never counted as met;
- not composed: the kit's model libraries do not compose it (irtad.corners refuses it); the reason is written.

check_record() holds a record against the specification (grid, judged terms, topologies, the bounds recomputed
from the figures) and cover_problems() names each bound that no corner or cross corner of the kit in the
specification attains (the combination named, or one whose figure ties with it exactly): tests/test_survey.py
fails on any. The bounds are over the decided combinations only: the undecided and not-composed ones have no figure
and are listed as such (without_figure, printed on the unmet list).
"""

from __future__ import annotations

import functools
import json
import math
import tomllib
from pathlib import Path

from . import PACKAGE_DIR
from .spec import SpecError, all_corner_names, conditions, load_spec, rows, survey_names

RECORDS_DIR = PACKAGE_DIR.parent / "records" / "survey"
FORMAT = "irtad-survey 1"


class SurveyError(ValueError):
    """A survey record that is missing, garbled, or does not hold what the specification asks."""


def judged_terms(cell, spec: dict | None = None) -> list[tuple[str, str]]:
    """(quantity, sense) of every judged term of the cell's binding rows 1 and 2, in the specification's order."""
    spec = spec if spec is not None else load_spec()
    out = []
    for r in rows(spec):
        if r.id in ("1", "2") and r.id in cell.ROWS and r.kind == "binding":
            out += [(t.quantity, t.sense) for t in r.terms if t.sense in (">=", "<=")]
    return out


def bound(figures: dict[str, dict[str, float]], quantity: str, sense: str) -> tuple[str, float]:
    """(combination, value) that bounds `quantity` over `figures` ({combination: {quantity: value}}): the least for
    a term held ">=", the greatest for "<="; on equal values the first in the order given."""
    if sense not in (">=", "<="):
        raise SurveyError(f"a term with sense {sense!r} has no bound")
    if not figures:
        raise SurveyError(f"no decided combination gives {quantity}")
    worst = None
    for name, f in figures.items():
        v = f[quantity]
        if worst is None or (v < worst[1] if sense == ">=" else v > worst[1]):
            worst = (name, v)
    return worst


def record_path(kit_name: str, records_dir: Path = RECORDS_DIR) -> Path:
    return Path(records_dir) / f"{kit_name}.toml"


def _q(s: str) -> str:
    return json.dumps(s)       # a TOML basic string: JSON's escapes are TOML's


def render(rec: dict) -> str:
    """The record as TOML text (read back by load_record)."""
    lines = [f"# {FORMAT}: the survey that chooses the specification's cross corners; written by `{rec['command']}`",
             "# (irtad/survey.py says what each table holds). Do not edit: the reference run `irtad survey --record`",
             "# rewrites this file.",
             f"format = {_q(FORMAT)}"]
    for key in ("kit", "cell", "command", "commit", "sources_sha256", "netlist_sha256"):
        lines.append(f"{key} = {_q(rec[key])}")
    lines.append("terms = [" + ", ".join(_q(t) for t in rec["terms"]) + "]")
    lines.append("topologies = [" + ", ".join(_q(t) for t in rec["topologies"]) + "]")
    lines.append("")
    lines.append("[not_composed]")
    for name, why in rec["not_composed"].items():
        lines.append(f"{name} = {_q(why)}")
    for topo in rec["topologies"]:
        t = rec[topo]
        lines += ["", f"[{topo}]", f"load = {_q(t['load'])}", "", f"[{topo}.bounds]"]
        for term in rec["terms"]:
            lines.append(f"{term} = {_q(t['bounds'][term])}")
        lines += ["", f"[{topo}.undecided]"]
        for name, why in t["undecided"].items():
            lines.append(f"{name} = {_q(why)}")
        lines += ["", f"# {topo}: one number per term, in the order of `terms`", f"[{topo}.figures]"]
        for name, vals in t["figures"].items():
            lines.append(f"{name} = [" + ", ".join(repr(float(v)) for v in vals) + "]")
    return "\n".join(lines) + "\n"


def load_record(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SurveyError(f"survey record {path} is missing (the reference run `irtad survey --record` writes it)")
    try:
        rec = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise SurveyError(f"survey record {path} cannot be read: {e}") from e
    if rec.get("format") != FORMAT:
        raise SurveyError(f"survey record {path}: format {rec.get('format')!r}, want {FORMAT!r}")
    return rec


def check_record(rec: dict, cell, kit_name: str, spec: dict | None = None) -> dict[str, dict[str, tuple[str, float]]]:
    """Hold a record against the specification and return {topology: {term: (combination, value)}}, the bounds
    recomputed from its figures. SurveyError on anything missing, garbled or different: another kit or cell, terms
    other than the judged ones of rows 1 and 2, topologies other than the specification's, combinations other than
    the grid's (each decided, undecided or not composed, once), a figure that is not a finite number, or a bound
    written that is not the one its figures give."""
    spec = spec if spec is not None else load_spec()
    where = f"survey record of {kit_name}"
    for key in ("kit", "cell", "command", "commit", "sources_sha256", "netlist_sha256"):
        if not isinstance(rec.get(key), str) or not rec[key]:
            raise SurveyError(f"{where}: '{key}' missing")
    if rec["kit"] != kit_name or rec["cell"] != cell.NAME:
        raise SurveyError(f"{where}: it is of kit {rec['kit']}, cell {rec['cell']}")
    terms = judged_terms(cell, spec)
    if rec.get("terms") != [q for q, _ in terms]:
        raise SurveyError(f"{where}: terms {rec.get('terms')!r}, the judged terms of rows 1 and 2 are "
                          f"{[q for q, _ in terms]}")
    topologies = list(spec["topologies"])
    if rec.get("topologies") != topologies:
        raise SurveyError(f"{where}: topologies {rec.get('topologies')!r}, the specification's are {topologies}")
    try:
        grid = survey_names(spec)
    except SpecError as e:
        raise SurveyError(f"{where}: {e}") from e
    not_composed = rec.get("not_composed")
    if not isinstance(not_composed, dict):
        raise SurveyError(f"{where}: no [not_composed] table")
    out = {}
    for topo in topologies:
        t = rec.get(topo)
        if not isinstance(t, dict) or not all(isinstance(t.get(k), dict) for k in ("bounds", "undecided", "figures")):
            raise SurveyError(f"{where}: [{topo}] lacks its bounds, undecided or figures table")
        parts = (list(t["figures"]), list(t["undecided"]), list(not_composed))
        seen = [n for part in parts for n in part]
        if sorted(seen) != sorted(grid):
            extra = sorted(set(seen) - set(grid))
            missing = sorted(set(grid) - set(seen))
            twice = sorted({n for n in seen if seen.count(n) > 1})
            raise SurveyError(f"{where}: [{topo}] does not hold each combination of the grid once "
                              f"(missing {missing[:5]}, not of the grid {extra[:5]}, twice {twice[:5]})")
        figures = {}
        for name, vals in t["figures"].items():
            if (not isinstance(vals, list) or len(vals) != len(terms)
                    or not all(isinstance(v, float) and math.isfinite(v) for v in vals)):
                raise SurveyError(f"{where}: [{topo}.figures] {name} is not {len(terms)} finite numbers: {vals!r}")
            figures[name] = dict(zip((q for q, _ in terms), vals))
        out[topo] = {q: bound(figures, q, sense) for q, sense in terms}
        written = t["bounds"]
        for q, _ in terms:
            if written.get(q) != out[topo][q][0]:
                raise SurveyError(f"{where}: [{topo}.bounds] {q} = {written.get(q)!r}, its figures give "
                                  f"{out[topo][q][0]} ({out[topo][q][1]:.6g})")
    return out


def judged_name(name: str, kit: str, spec: dict | None = None) -> str | None:
    """The corner or cross corner of the kit in the specification whose conditions are those of `name` (a corner,
    cross corner or combination of the survey grid; tt is the grid's tt_nn_nv_room, for instance), or None."""
    spec = spec if spec is not None else load_spec()
    want = _key(conditions(name, spec))
    return next((c for c in all_corner_names(spec, kit) if _key(conditions(c, spec)) == want), None)


def record_figures(rec: dict) -> dict[str, dict[str, dict[str, float]]]:
    """{topology: {combination: {term: value}}} of a record's decided combinations."""
    return {topo: {n: dict(zip(rec["terms"], v)) for n, v in rec[topo]["figures"].items()}
            for topo in rec["topologies"]}


def cover_problems(bounds: dict[str, dict[str, tuple[str, float]]], figures: dict[str, dict[str, dict[str, float]]],
                   kit: str, spec: dict | None = None) -> list[str]:
    """Each bound (topology, term) that no corner or cross corner of the kit in the specification attains
    (judged_name): the combination the bound names, or any other whose figure equals it (`figures`, as
    record_figures gives; the DC gain does not depend on C, so that combinations differing in C alone tie exactly,
    and which of them bound() names is only the grid's order)."""
    spec = spec if spec is not None else load_spec()
    out = []
    for topo, b in bounds.items():
        for q, (name, v) in b.items():
            tied = [n for n, f in figures[topo].items() if f[q] == v]
            if name not in tied:
                raise SurveyError(f"{topo} {q}: the bound {name} ({v:.6g}) is not among the figures")
            if all(judged_name(n, kit, spec) is None for n in tied):
                also = f" (tied with {', '.join(n for n in tied if n != name)})" if len(tied) > 1 else ""
                out.append(f"{topo} {q}: {name} ({v:.6g}){also} is not a corner or cross corner of {kit} in the "
                           f"specification")
    return out


def _key(c) -> tuple:
    return (c.fet, c.res, c.cap, c.vdd_factor, c.temp)


# A record's figures against a measurement of the same design at the same conditions: the same benches on an
# extraction of the same layout (two extractions differ in the last printed digit of a few capacitances), so they
# agree to the digits written; these bounds allow for the last digit only. dc_gain in dB, ugf relative, the phase
# margins in degrees.
TIE_DB = 0.02
TIE_REL = 2e-3
TIE_DEG = 0.1


def grid_names(kit: str, spec: dict | None = None) -> dict[str, str]:
    """{corner or cross corner of the kit: the survey grid's combination with its conditions}."""
    spec = spec if spec is not None else load_spec()
    return dict(_grid_names(kit, json.dumps(spec, sort_keys=True)))


@functools.lru_cache(maxsize=16)
def _grid_names(kit: str, spec_text: str) -> tuple[tuple[str, str], ...]:
    spec = json.loads(spec_text)
    corners = {}
    for c in all_corner_names(spec, kit):
        corners.setdefault(_key(conditions(c, spec)), c)
    out = {}
    for g in survey_names(spec):
        j = corners.get(_key(conditions(g, spec)))
        if j is not None:
            out.setdefault(j, g)
    return tuple(out.items())


def tie_problems(rec: dict, topology: str, measured: dict[str, dict[str, float]], kit: str,
                 spec: dict | None = None) -> list[str]:
    """Each judged term at each corner or cross corner of `measured` ({corner: figures}, a measurement of the
    topology's load) whose recorded figure is not the measured one within TIE_DB, TIE_REL or TIE_DEG, and each such
    corner the record holds no figure at: empty when the record is of the measured design."""
    spec = spec if spec is not None else load_spec()
    grid = grid_names(kit, spec)
    figures = record_figures(rec)[topology]
    out = []
    for corner, f in measured.items():
        g = grid.get(corner)
        if g is None or g not in figures:
            out.append(f"{topology} {corner}" + (f" ({g})" if g else "") + ": no figure in the survey record")
            continue
        for q, v in figures[g].items():
            m = f[q]
            ok = (abs(v - m) <= TIE_DB if q == "dc_gain" else (m != 0 and abs(v / m - 1) <= TIE_REL) if q == "ugf"
                  else abs(v - m) <= TIE_DEG)
            if not ok:
                out.append(f"{topology} {corner} ({g}) {q}: survey {v:.6g}, measured {m:.6g}")
    return out


def cross_corner_figures(rec: dict, topology: str, kit: str, spec: dict | None = None) -> dict[str, dict[str, float]]:
    """The record's figures of the topology at each cross corner of the kit, in the specification's order
    ({cross corner: {term: value}}); SurveyError naming a cross corner the record holds no figure at."""
    from .spec import cross_corner_names

    spec = spec if spec is not None else load_spec()
    grid = grid_names(kit, spec)
    figures = record_figures(rec)[topology]
    out = {}
    for c in cross_corner_names(kit, spec):
        g = grid.get(c)
        if g is None or g not in figures:
            raise SurveyError(f"survey record of {kit}: no figure at the cross corner {c} at the {topology} load")
        out[c] = figures[g]
    return out


def without_figure(rec: dict) -> list[str]:
    """The unmet list's lines of a record: the combinations not composed, and each topology's undecided ones."""
    out = []
    if rec["not_composed"]:
        names = list(rec["not_composed"])
        out.append(f"{len(names)} of the grid's combinations not composed by the kit's libraries ("
                   + ", ".join(names[:6]) + (", ..." if len(names) > 6 else "") + ")")
    for topo in rec["topologies"]:
        und = list(rec[topo]["undecided"])
        if und:
            out.append(f"{len(und)} undecided at the {topo} load (" + ", ".join(und[:8])
                       + (", ..." if len(und) > 8 else "") + ")")
    return out


def summary(rec: dict, bounds: dict[str, dict[str, tuple[str, float]]]) -> str:
    """The bounds of each topology and term, and the counts of decided, undecided and not composed combinations."""
    lines = [f"survey of {rec['cell']} on {rec['kit']} (extracted view; {rec['command']}, commit {rec['commit']})"]
    for topo in rec["topologies"]:
        t = rec[topo]
        lines.append(f"{topo} load: {len(t['figures'])} decided, {len(t['undecided'])} undecided, "
                     f"{len(rec['not_composed'])} not composed")
        for q, (name, v) in bounds[topo].items():
            lines.append(f"  {q:10s} bound {v:.6g} at {name}")
        if t["undecided"]:
            lines.append("  undecided: " + ", ".join(t["undecided"]))
    return "\n".join(lines)

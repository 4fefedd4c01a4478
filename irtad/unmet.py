"""The one list of unmet figures.

It holds: every binding row x topology x kit not yet met (with the last run's worst corner of a cell that
carries the row, measured with that topology's load, and for row 4 the provisional estimate of `irtad sim`, shown
as such, naming every option of its run that is not the reference run's), every cell-level check of a binding row per kit and topology, every stretch row with its figure where one
is measured (stretch rows gate nothing), the listed misses (tests/misses.toml), and every item of the requirements
not yet built (irtad/inventory.toml), and the combinations of each kit's recorded survey that gave no figure
(records/survey/<kit>.toml: not composed by the kit's libraries, or undecided).

A cell's row is printed as met for a topology only from the extracted view's results file of that topology's load
(results_<topology>.json) when that file is the current one: its commit and sources hash are the tree's now, the
load it was measured with is the topology's load now (read again from synth's coefficient file), the netlist it
measured is in the build with the same sha256, the figures recomputed from its raw bench outputs equal the stored
ones, and every independent check, stored and recomputed from the raw outputs, agrees. Anything else leaves the
row undecided, and an undecided row is not met.

A row once met is recorded in records/met.toml per kit, topology, cell and row; `once_met_missed` names those now
missed. `main` returns
EXIT_ONCE_MET_MISSED when one is (after printing the whole list), and EXIT_UNREADABLE when the met record or
another file the list is made from (the specification, the inventory, the misses list, `irtad sim`'s summaries)
cannot be read. `irtad unmet` (and so CI) judges every entry of the met record. `irtad run` judges only the entries
of the kit and cell it ran (`main(..., kits=[kit], cells=[cell])`): the others are printed as not measured by that
run, and a missing or stale results file of another kit leaves its exit status alone.
"""

from __future__ import annotations

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import PACKAGE_DIR, REPO_DIR
from .check import UndecidedError, check_row, fmt, load_results
from .sim.reference import SUMMARY_DIR
from .spec import cross_corner_names, load_spec, rows
from .survey import check_record, load_record, record_path, without_figure

INVENTORY_PATH = PACKAGE_DIR / "inventory.toml"
MISSES_PATH = REPO_DIR / "tests" / "misses.toml"
MET_PATH = REPO_DIR / "records" / "met.toml"
SIM_DIR = SUMMARY_DIR     # `irtad sim`'s committed summaries, <topology>.toml (its reference run's)

EXIT_ONCE_MET_MISSED = 3
EXIT_UNREADABLE = 4


class RecordError(ValueError):
    """A record the list is made from (the met record, the misses list, the inventory) is missing or garbled."""


def cell_rows() -> dict[str, list[str]]:
    """Each cell and the specification rows it carries (the integrator: rows 1 and 2, its amplifier)."""
    from .cells import get_cell, known_cells

    return {name: list(get_cell(name).ROWS) for name in known_cells()}


def results_path(build_dir: Path, kit: str, cell: str, topology: str) -> Path:
    """The extracted view's results file of a cell at a topology's load (the schematic view's,
    results_schematic_<topology>.json, is not judged)."""
    return Path(build_dir) / kit / cell / f"results_{topology}.json"


def netlist_path(build_dir: Path, kit: str, cell: str) -> Path:
    """The extracted netlist the extracted view's results were measured on."""
    return Path(build_dir) / kit / cell / f"{cell}_pex.spice"


# Where a cell check holds its row: at the specification's corners, or at its cross corners.
CORNERS = "corners"
CROSS = "cross corners"


@dataclass
class CellCheck:
    kit: str
    topology: str
    cell: str
    row: str
    met: bool
    text: str
    decided: bool = True
    load: str = ""          # the load the figures were taken with, as the list prints it
    scope: str = CORNERS    # where the row is held: CORNERS (the specification's corners) or CROSS (its cross corners)


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def current_results(build_dir: Path, kit: str, cell_name: str, topology: str) -> dict:
    """The extracted view's results of a cell at the topology's load when they are the current ones;
    UndecidedError naming why not."""
    from .cells import get_cell
    from .flow import FlowError, commit_id, file_sha256, sources_hash, topology_load
    from .kit import load_kit

    path = results_path(build_dir, kit, cell_name, topology)
    res = load_results(path)
    if res["view"] != "extracted":
        raise UndecidedError(f"figures are of the {res['view']} view, not the extracted one")
    if res["kit"] != kit or res["cell"] != cell_name:
        raise UndecidedError(f"results file {path} is of {res['cell']} on {res['kit']}")
    for key in ("commit", "sources_sha256", "netlist_sha256", "raw", "cross_checks", "topology", "load"):
        if key not in res:
            raise UndecidedError(f"results file {path} has no '{key}'")
    if res["topology"] != topology:
        raise UndecidedError(f"results file {path} is of the {res['topology']!r} load, not the {topology} one")
    cell = get_cell(cell_name)
    try:
        load = topology_load(load_kit(kit), cell, topology).as_dict()
    except FlowError as e:
        raise UndecidedError(str(e)) from e
    if res["load"] != load:
        raise UndecidedError(f"results file {path} was measured with the load {res['load']!r}; the {topology} load "
                             f"is now {load!r}: measure again")
    # provenance: the run must be of the tree as it is now and of the netlist in the build now
    now = commit_id()
    if now == "unknown":
        raise UndecidedError("the current commit cannot be read (git), so the results cannot be shown current")
    if res["commit"] != now:
        raise UndecidedError(f"results are from commit {res['commit']}, the tree is at {now}: measure again")
    try:
        sources = sources_hash()
    except (OSError, FlowError) as e:
        raise UndecidedError(f"the sources hash cannot be computed: {e}") from e
    if res["sources_sha256"] != sources:
        raise UndecidedError("results were measured on other sources than the package's now (sources hash "
                             f"{str(res['sources_sha256'])[:12]}, now {sources[:12]}): measure again")
    netlist = netlist_path(build_dir, kit, cell_name)
    if not netlist.is_file():
        raise UndecidedError(f"the measured netlist {netlist} is missing")
    if file_sha256(netlist) != res["netlist_sha256"]:
        raise UndecidedError(f"the netlist {netlist} differs from the one measured (sha256): measure again")
    # figures and independent checks, recomputed from the raw bench outputs with the cell's own functions
    _recomputed(path, res["raw"], res["corners"], res["cross_checks"], cell.figures, cell.cross_checks, "corner")
    return res


def _recomputed(path: Path, raw, figures, stored, figures_fn, checks_fn, what: str) -> None:
    """Each corner's figures and independent checks recomputed from its raw bench outputs must equal the stored
    ones, and every check must agree; UndecidedError naming the first corner where not."""
    if not (isinstance(raw, dict) and isinstance(figures, dict) and isinstance(stored, dict)):
        raise UndecidedError(f"results file {path}: the raw outputs, figures or checks of each {what} are not a table")
    if not (set(raw) == set(figures) == set(stored)):
        raise UndecidedError(f"results file {path}: the {what}s of raw, figures and checks differ")
    for c in sorted(raw):
        if not isinstance(raw[c], dict) or not all(isinstance(b, dict) for b in raw[c].values()):
            raise UndecidedError(f"{what} {c}: the raw outputs are not a table of benches")
        bad = [f"{b}.{k}={v!r}" for b, outs in raw[c].items() for k, v in outs.items() if not _finite(v)]
        if bad:
            raise UndecidedError(f"{what} {c}: raw outputs that are not finite numbers: {', '.join(bad)}")
        try:
            again = figures_fn(raw[c])
            checks = checks_fn(raw[c])
        except Exception as e:  # a raw table the cell's functions cannot read leaves the row undecided
            raise UndecidedError(f"{what} {c}: figures cannot be recomputed from the raw outputs: "
                                 f"{type(e).__name__}: {e}") from e
        if again != figures[c]:
            diff = sorted(k for k in set(again) | set(figures[c]) if again.get(k) != figures[c].get(k))
            raise UndecidedError(f"{what} {c}: stored figures differ from those recomputed from the raw outputs "
                                 f"({', '.join(diff)})")
        if not isinstance(stored[c], dict) or set(stored[c]) != set(checks):
            raise UndecidedError(f"{what} {c}: the stored independent checks are not the cell's")
        for name, verdict in stored[c].items():
            if not (isinstance(verdict, list) and len(verdict) == 2 and verdict[0] is True):
                raise UndecidedError(f"{what} {c}: independent check '{name}' is stored as failed or unreadable: "
                                     f"{verdict!r}")
        failed = [f"{name}: {msg}" for name, (ok, msg) in checks.items() if ok is not True]
        if failed:
            raise UndecidedError(f"{what} {c}: independent checks disagree: {'; '.join(failed)}")


def current_cross(res: dict, cell_name: str, path: Path, spec: dict | None = None) -> dict:
    """The cross corners' figures of results that current_results accepted: {cross corner: figures}, when the run
    measured exactly the specification's cross corners of the results' kit and each one's figures and independent
    checks recompute from its raw outputs (the cell's row_figures and row_cross_checks); UndecidedError naming why
    not."""
    from .cells import get_cell

    spec = spec or load_spec()
    if res.get("kit") not in spec["kits"]:
        raise UndecidedError(f"results file {path} names no kit of the specification: {res.get('kit')!r}")
    names = cross_corner_names(res["kit"], spec)
    for key in ("raw_cross", "cross_corners", "cross_corner_checks"):
        if key not in res:
            raise UndecidedError(f"results file {path} has no '{key}': measure again (the extracted view measures "
                                 f"the cross corners unless told not to)")
    got = sorted(res["cross_corners"]) if isinstance(res["cross_corners"], dict) else res["cross_corners"]
    if got != sorted(names):
        raise UndecidedError(f"results file {path} holds the cross corners {got!r}, the specification's are "
                             f"{sorted(names)}")
    cell = get_cell(cell_name)
    _recomputed(path, res["raw_cross"], res["cross_corners"], res["cross_corner_checks"], cell.row_figures,
                cell.row_cross_checks, "cross corner")
    # in the specification's order (the results file is written with its keys sorted)
    return {c: res["cross_corners"][c] for c in names}


def _load_text(kit_data: dict, cell_name: str, topology: str) -> str:
    """The topology's load as the list prints it, or why it cannot be read."""
    from .cells import get_cell
    from .flow import FlowError, topology_load

    try:
        return topology_load(kit_data, get_cell(cell_name), topology).text()
    except FlowError as e:
        return f"{topology} load unreadable ({e})"


def cell_checks(build_dir: Path, kits: list[str], spec: dict | None = None) -> list[CellCheck]:
    """Hold each measured cell's rows against the specification at the specification's corners, and again at its
    cross corners (scope CROSS), for each topology from the results measured with that topology's load."""
    spec = spec or load_spec()
    corners = list(spec["corners"])
    by_id = {r.id: r for r in rows(spec)}
    from .kit import has_step, load_kit

    out = []
    for kit in kits:
        kit_data = load_kit(kit)
        cross_names = cross_corner_names(kit, spec)
        for topo in spec["topologies"]:
            for cell, row_ids in cell_rows().items():
                load = _load_text(kit_data, cell, topo)
                if not has_step(kit_data, "measure"):
                    # a kit without a cell flow: each row of the cell is listed as undecided, saying why
                    res, why = None, (f"kit {kit} has no cell flow yet: its kit file's flow_steps are "
                                      f"{kit_data['kit']['flow_steps']}")
                else:
                    try:
                        res, why = current_results(build_dir, kit, cell, topo), None
                    except UndecidedError as e:
                        res, why = None, str(e)
                cross, cross_why, source = None, why, ""
                if res is not None and cross_names:
                    try:
                        if cross_measured(res):
                            cross = current_cross(res, cell, results_path(build_dir, kit, cell, topo), spec)
                        else:
                            cross = recorded_cross(res, kit, topo, spec)
                            source = RECORDED
                    except UndecidedError as e:
                        cross_why = str(e)
                for rid in row_ids:
                    out.append(_row_check(kit, topo, cell, rid, load, by_id[rid], res and res["corners"], corners,
                                          why, CORNERS))
                    if cross_names:
                        out.append(_row_check(kit, topo, cell, rid, load, by_id[rid], cross, cross_names, cross_why,
                                              CROSS, source))
    return out


# How a check at the cross corners says its figures are the survey record's (recorded_cross).
RECORDED = ("the survey record's figures (records/survey/<kit>.toml; the cross corners were not measured in this "
            "build, whose corners agree with the record)")


def cross_measured(res: dict) -> bool:
    """Whether results measured the cross corners: False only for a run told to measure none (`--cross-corners
    none`, as CI's flow test runs), whose cross-corner tables are all empty."""
    return any(res.get(k) != {} for k in ("raw_cross", "cross_corners", "cross_corner_checks"))


def recorded_cross(res: dict, kit: str, topology: str, spec: dict | None = None) -> dict:
    """The cross corners' figures from the kit's survey record, for results that did not measure them: only when the
    record's figures at the corners the results measured are those results' (irtad.survey.tie_problems), so that
    the record is of the design measured; UndecidedError naming why not."""
    from .survey import cross_corner_figures, tie_problems

    spec = spec or load_spec()
    if sorted(res.get("corners") or {}) != sorted(spec["corners"]):
        raise UndecidedError(f"the cross corners were not measured, and the results hold the corners "
                             f"{sorted(res.get('corners') or {})}, not all of the specification's "
                             f"{sorted(spec['corners'])}, to hold the survey record to")
    try:
        rec = survey_record(kit, spec)
        problems = tie_problems(rec, topology, res["corners"], kit, spec)
    except (ValueError, KeyError, TypeError) as e:   # RecordError and SurveyError are ValueErrors
        raise UndecidedError(f"the cross corners were not measured, and the survey record cannot stand for them: "
                             f"{e}") from e
    if problems:
        raise UndecidedError(f"the cross corners were not measured, and the survey record {record_path(kit)} is not "
                             f"of the design measured: {'; '.join(problems[:3])}"
                             + (f" (and {len(problems) - 3} more)" if len(problems) > 3 else "")
                             + "; the reference run `irtad survey --record` is due")
    try:
        return cross_corner_figures(rec, topology, kit, spec)
    except ValueError as e:
        raise UndecidedError(f"the cross corners were not measured, and the survey record cannot stand for them: "
                             f"{e}") from e


def _row_check(kit, topo, cell, rid, load, row, figures, corners, why, scope, source: str = "") -> CellCheck:
    """The row held at `corners` of `figures` (None: undecided for `why`); `source` names where figures that the
    results did not measure come from (RECORDED)."""
    if figures is None:
        return CellCheck(kit, topo, cell, rid, False, f"row {rid}: undecided ({why})", decided=False, load=load,
                         scope=scope)
    try:
        verdict = check_row(row, figures, corners)
        return CellCheck(kit, topo, cell, rid, verdict.passed, verdict.summary() + (f" [{source}]" if source else ""),
                         load=load, scope=scope)
    except UndecidedError as e:
        return CellCheck(kit, topo, cell, rid, False, f"row {rid}: undecided ({e})", decided=False, load=load,
                         scope=scope)


def _read_toml(path: Path, what: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise RecordError(f"{what} {path} is not readable TOML: {e}") from e


def _entries(data: dict, table: str, keys: tuple[str, ...], path: Path, what: str,
             optional: tuple[str, ...] = ()) -> list[dict]:
    """The entries of the one table `table`; any other top-level key, or an entry without exactly `keys` (and
    any of `optional`), each a non-empty string, is refused."""
    other = sorted(set(data) - {table})
    if other:
        raise RecordError(f"{what} {path}: unknown table or key {', '.join(other)} (only [[{table}]] entries)")
    if table not in data:
        raise RecordError(f"{what} {path} has no [[{table}]] entries")
    entries = data[table]
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise RecordError(f"{what} {path}: '{table}' is not a list of tables")
    for i, e in enumerate(entries):
        if not set(keys) <= set(e) <= set(keys) | set(optional):
            raise RecordError(f"{what} {path}: entry {i + 1} has keys {sorted(e)}, not {sorted(keys)}"
                              + (f" (and any of {sorted(optional)})" if optional else ""))
        for k in set(e):
            if not isinstance(e[k], str) or not e[k].strip():
                raise RecordError(f"{what} {path}: entry {i + 1}: '{k}' is not a non-empty string")
    return entries


def load_met(path: Path | None = None, spec: dict | None = None) -> list[dict]:
    """The rows once met: entries of kit, topology, cell and row. A missing, empty or garbled record raises
    RecordError: a renamed table, an unknown key, an entry lacking kit, topology, cell or row, a kit or topology not
    in the specification, a cell not in the project, a row that cell does not carry, or an entry listed twice."""
    path = Path(MET_PATH if path is None else path)
    entries = _entries(_read_toml(path, "met record"), "met", ("kit", "topology", "cell", "row"), path,
                       "met record", optional=("corners",))
    if not entries:
        raise RecordError(f"met record {path} holds no entry (an empty record holds no row once met)")
    spec = spec or load_spec()
    carried = cell_rows()
    seen = set()
    for i, e in enumerate(entries):
        where = f"met record {path}: entry {i + 1} ({e['kit']} {e['topology']} {e['cell']} row {e['row']})"
        if e["kit"] not in spec["kits"]:
            raise RecordError(f"{where}: kit '{e['kit']}' is not one of the specification's {spec['kits']}")
        if e["topology"] not in spec["topologies"]:
            raise RecordError(f"{where}: topology '{e['topology']}' is not one of the specification's "
                              f"{spec['topologies']}")
        if e["cell"] not in carried:
            raise RecordError(f"{where}: cell '{e['cell']}' is not a cell of the project {sorted(carried)}")
        if e["row"] not in {r.id for r in rows(spec)}:
            raise RecordError(f"{where}: row '{e['row']}' is not a row of the specification")
        if e["row"] not in carried[e["cell"]]:
            raise RecordError(f"{where}: the {e['cell']} cell carries rows {carried[e['cell']]}, not {e['row']}")
        if e.get("corners", "cross") != "cross":
            raise RecordError(f"{where}: corners = '{e['corners']}': the only value is 'cross' (the row met at the "
                              "specification's cross corners); an entry without it is of its corners")
        key = (e["kit"], e["topology"], e["cell"], e["row"], e.get("corners"))
        if key in seen:
            raise RecordError(f"{where}: listed twice")
        seen.add(key)
    return [dict(e) for e in entries]


def met_scope(entry: dict) -> str:
    """Where a met-record entry holds its row: CROSS for an entry with corners = "cross", else CORNERS."""
    return CROSS if entry.get("corners") == "cross" else CORNERS


def once_met_missed(checks: list[CellCheck], met: list[dict]) -> list[str]:
    """Rows recorded as met once that are not met now (missing or undecided figures count as missed)."""
    now = {(c.kit, c.topology, c.cell, c.row, c.scope): c for c in checks}
    missed = []
    for m in met:
        key = (m["kit"], m["topology"], m["cell"], str(m["row"]), met_scope(m))
        c = now.get(key)
        where = f"{key[0]} {key[2]} at the {key[1]} load, row {key[3]}" + (
            f" at the {CROSS}" if key[4] == CROSS else "")
        if c is None:
            missed.append(f"{where}: recorded as met, not measured now")
        elif not c.met:
            missed.append(f"{where}: recorded as met, now {c.text}")
    return missed


def load_misses(path: Path | None = None) -> list[dict]:
    """The listed misses: entries of test (a node id under tests/), raises (the verdict error it must fail by)
    and reason. The file must hold a `miss` array (`miss = []` when there is none); missing or garbled raises."""
    path = Path(MISSES_PATH if path is None else path)
    entries = _entries(_read_toml(path, "misses list"), "miss", ("test", "raises", "reason"), path, "misses list")
    seen = set()
    for i, e in enumerate(entries):
        if not e["test"].startswith("tests/") or "::" not in e["test"]:
            raise RecordError(f"misses list {path}: entry {i + 1}: '{e['test']}' is not a test node id under tests/")
        if e["test"] in seen:
            raise RecordError(f"misses list {path}: {e['test']} listed twice")
        seen.add(e["test"])
    return [dict(e) for e in entries]


def load_inventory(path: Path | None = None) -> list[dict]:
    path = Path(INVENTORY_PATH if path is None else path)
    data = _read_toml(path, "inventory")
    items = data.get("items")
    if not isinstance(items, list) or not items:
        raise RecordError(f"inventory {path} has no [[items]]")
    for i, item in enumerate(items):
        for k in ("kind", "id", "text", "built"):
            if k not in item:
                raise RecordError(f"inventory {path}: item {i + 1} has no '{k}'")
        if not isinstance(item["built"], bool):
            raise RecordError(f"inventory {path}: item {item['id']}: 'built' is not true or false")
    return items


def load_sim_summary(topo: str, directory: Path | None = None) -> dict:
    """`irtad sim`'s summary of a topology (tests/cases/sim/<topology>.toml): the provisional row-4 estimate and
    row S1's figures. A missing or garbled one is refused (RecordError)."""
    path = Path(directory or SIM_DIR) / f"{topo}.toml"
    d = _read_toml(path, "sim summary")
    what = f"sim summary {path}"
    try:
        if d["topology"] != topo:
            raise RecordError(f"{what} holds topology {d['topology']!r}, not {topo!r}")
        est = d["estimate"]
        if est["provisional"] is not True or not isinstance(est["kit"], str):
            raise RecordError(f"{what}: [estimate] must be provisional and name its kit")
        for c in ("tt", "ss", "ff"):
            e = est[c]
            if not isinstance(e["stable"], bool):
                raise RecordError(f"{what}: [estimate.{c}] stable is not true or false")
            if e["stable"] and not _finite(e.get("peak_sndr_db")):
                raise RecordError(f"{what}: [estimate.{c}] has no finite peak_sndr_db")
        for key in ("s1_design", "s1_kit"):
            f = d["rc"][key]
            if not isinstance(f["stable"], bool) or not (_finite(f["lo"]) and _finite(f["hi"])):
                raise RecordError(f"{what}: [rc.{key}] is garbled")
            if f["stable"] and not _finite(f.get("least_sqnr_db")):
                raise RecordError(f"{what}: [rc.{key}] has no finite least_sqnr_db")
        prov = d["provenance"]
        if not isinstance(prov["commit"], str) or not isinstance(prov["command"], str):
            raise RecordError(f"{what}: [provenance] is garbled")
        if not isinstance(prov["options"], dict):
            raise RecordError(f"{what}: [provenance.options] is not a table")
        if prov["options"].get("seed") != prov["seed"]:
            raise RecordError(f"{what}: [provenance] seed and [provenance.options] seed differ")
        not_reference(d)
    except (KeyError, TypeError) as e:
        raise RecordError(f"{what}: missing or garbled entry {e}") from e
    return d


def not_reference(summary: dict) -> list[str]:
    """Each option of the run that wrote a summary that is not the reference run's (irtad.sim.reference), empty for
    the reference run. A summary whose options record lacks an option is refused (RecordError)."""
    from .sim import SimError
    from .sim.reference import differences, reference_options

    try:
        return differences(summary["provenance"]["options"], reference_options(summary["topology"]))
    except SimError as e:
        raise RecordError(f"sim summary of {summary['topology']}: {e}") from e


def run_text(summary: dict) -> str:
    """The run a summary's figures come from, as a line of the list names it: commit and seed, and every option
    that is not the reference run's."""
    from .sim.reference import REFERENCE_COMMAND

    prov = summary["provenance"]
    unlike = not_reference(summary)
    text = f"commit {prov['commit']}, seed {prov['seed']}"
    if unlike:
        text += f"; NOT the reference run `{REFERENCE_COMMAND}`: {', '.join(unlike)}"
    return text


# The load the amplifier figures of `irtad sim`'s estimator (tests/cases/sim/integrator_<kit>.toml) were measured
# with: that file's run predates the topologies' loads (its command has no --topology; tests/test_unmet.py holds this
# note to it).
AMP_LOAD_NOTE = ("its amplifier figures were measured with the benches' former 400 kOhm per side on the outputs, not "
                 "the {topology} load")


def estimate_text(summary: dict, kit: str, limit: float) -> str:
    """The provisional row-4 estimate of a topology on a kit, as the list shows it (never as row 4)."""
    est = summary["estimate"]
    if est["kit"] != kit:
        return f"; no provisional estimate: `irtad sim` has amplifier figures on {est['kit']} only"
    parts = []
    for c in ("tt", "ss", "ff"):
        e = est[c]
        parts.append(f"{c} {e['peak_sndr_db']:.2f} dB" if e["stable"] else f"{c} unstable")
    return (f"; provisional estimate of `irtad sim` (behavioural loop with synth's components and the integrator's "
            f"measured amplifier, not an extracted modulator): peak SNDR {', '.join(parts)} (limit >= {limit:g} dB; "
            f"{run_text(summary)}; {AMP_LOAD_NOTE.format(topology=summary['topology'])})")


def s1_text(summary: dict) -> str:
    def one(f: dict, what: str) -> str:
        span = f"{100 * f['lo']:+.0f} % .. {100 * f['hi']:+.0f} %"
        if not f["stable"]:
            return f"{what}: unstable at {', '.join(f'{100 * e:+.1f} %' for e in f['unstable_at'])} of {span}"
        return f"{what}: least SQNR {f['least_sqnr_db']:.2f} dB over {span}"
    rc = summary["rc"]
    return (f"{summary['topology']}: {one(rc['s1_design'], 'the design loop')}; "
            f"{one(rc['s1_kit'], rc['s1_kit']['kit'] + ' centred')} ({run_text(summary)})")


def _kits_checked() -> list[str]:
    """Kits that have a kit file: a cell's rows are judged on each of them (on a kit without a cell flow, each is
    listed as undecided for that reason: see cell_checks)."""
    from .kit import known_kits

    return known_kits()


def binding_line(r, topo: str, kit: str, checks: list[CellCheck], sims: dict | None = None) -> str:
    """One line of a binding row x topology x kit. No modulator is built yet, so each is not met; the figure of a
    cell that carries the row on that kit is added: the last run's worst corner, or why there is none; for row 4
    the provisional estimate of `irtad sim` (sims: topology -> its summary)."""
    figure = ""
    if r.id == "4" and sims is not None:
        figure += estimate_text(sims[topo], kit, r.terms[0].limit)
    for c in (c for c in checks if c.kit == kit and c.topology == topo and c.row == r.id):
        at = "" if c.scope == CORNERS else f", {c.scope}"
        if c.decided:
            corner = "corner" if c.scope == CORNERS else "cross corner"
            figure += f"; last run's worst {corner}, {c.cell} cell (extracted, {c.load}): {c.text}"
        else:
            figure += f"; {c.cell} cell ({c.load}{at}): {c.text}"
    return (f"  - row {r.id} ({r.title}) . {topo} . {kit}: not met, the {topo} modulator is not built on "
            f"{kit}{figure}")


def survey_record(kit: str, spec: dict) -> dict:
    """The kit's recorded survey (records/survey/<kit>.toml), held against the specification by
    irtad.survey.check_record: RecordError when it is missing, garbled, or of another kit, cell, grid or term list."""
    from .cells import get_cell

    path = record_path(kit)
    try:
        rec = load_record(path)
        check_record(rec, get_cell(str(rec.get("cell"))), kit, spec)
    except (ValueError, KeyError, TypeError) as e:   # SurveyError is a ValueError
        raise RecordError(f"survey record {path}: {e}") from e
    return rec


def unmet_lines(build_dir: Path, spec: dict | None = None) -> tuple[list[str], list[CellCheck]]:
    spec = spec or load_spec()
    all_rows = rows(spec)
    checks = cell_checks(build_dir, _kits_checked(), spec)
    sims = {topo: load_sim_summary(topo) for topo in spec["topologies"]}
    lines: list[str] = []
    lines.append("Binding rows not yet met (row . topology . kit):")
    for r in (r for r in all_rows if r.kind == "binding"):
        for topo in spec["topologies"]:
            for kit in spec["kits"]:
                lines.append(binding_line(r, topo, kit, checks, sims))
    lines.append("Cell checks of binding rows (extracted view, corners " + ",".join(spec["corners"]) + "; and again "
                 "at each kit's cross corners, " + "; ".join(f"{k}: " + ",".join(cross_corner_names(k, spec))
                                                             for k in spec["kits"])
                 + ", from the benches of those rows only, or, where the build did not measure them, from the kit's "
                 "survey record held to the build at the corners; each topology's load on the cell's outputs):")
    for c in checks:
        status = "met" if c.met else "NOT MET"
        at = "" if c.scope == CORNERS else f", {c.scope}"
        lines.append(f"  - {c.kit} {c.cell}, {c.load}{at}: {status}: {c.text}")
    lines.append("Survey combinations without a figure (rows 1 and 2 are not known there; the survey that chooses the "
                 "cross corners, records/survey/<kit>.toml):")
    for kit in spec["kits"]:
        rec = survey_record(kit, spec)
        for text in without_figure(rec):
            lines.append(f"  - {kit} {rec['cell']}: {text}")
    lines.append("Stretch rows (measured and printed, gate nothing):")
    for r in (r for r in all_rows if r.kind == "stretch"):
        if r.id == "S1":
            lines.append(f"  - row {r.id} ({r.title}): measured by `irtad sim` on the behavioural loop (no modulator "
                         f"is built): " + "; ".join(s1_text(sims[t]) for t in spec["topologies"]))
        else:
            lines.append(f"  - row {r.id} ({r.title}): not measured, its blocks are not built")
    lines.append("Listed misses (test cases that fail and stay in; they do not fail CI):")
    for m in load_misses():
        lines.append(f"  - {m['test']}: {' '.join(m['reason'].split())}")
    lines.append("Not yet built (requirements items):")
    for item in load_inventory():
        if not item["built"]:
            lines.append(f"  - {item['kind']}: {item['text']}")
    return lines, checks


def count_entries(lines: list[str]) -> int:
    """Entries of the list that stand unmet (a cell check that is met is printed but not counted)."""
    return sum(1 for ln in lines if ln.startswith("  - ") and ": met: " not in ln)


def in_scope(entry: dict, kits: list[str] | None, cells: list[str] | None) -> bool:
    """Whether a met-record entry is of one of `kits` and `cells` (None: every kit, every cell)."""
    return (kits is None or entry["kit"] in kits) and (cells is None or entry["cell"] in cells)


def main(build_dir: Path, kits: list[str] | None = None, cells: list[str] | None = None) -> int:
    """Print the list; 0, or EXIT_ONCE_MET_MISSED when a row once met is missed now, or EXIT_UNREADABLE when the
    met record or another file the list is made from cannot be read.

    kits and cells narrow the once-met entries that set the exit status to those of a run (`irtad run` of one kit and
    cell); None, as `irtad unmet` and CI call it, judges them all. The list printed is the same either way, and an
    entry outside the run's kits and cells that is missed now is printed under its own heading, as not measured by
    this run."""
    try:
        lines, checks = unmet_lines(build_dir)
    except (RecordError, OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as e:
        print(f"irtad unmet: the list cannot be made: {type(e).__name__}: {e}", file=sys.stderr)
        return EXIT_UNREADABLE
    print(f"IRTAD UNMET LIST ({count_entries(lines)} entries)")
    for ln in lines:
        print(ln)
    try:
        met = load_met()
    except RecordError as e:
        print(f"irtad unmet: the record of rows once met cannot be read: {e}", file=sys.stderr)
        return EXIT_UNREADABLE
    missed = once_met_missed(checks, [m for m in met if in_scope(m, kits, cells)])
    not_run = [(m, text) for m in met if not in_scope(m, kits, cells) for text in once_met_missed(checks, [m])]
    if not_run:
        hint = "; ".join(sorted({f"`irtad run --pdk {m['kit']} --cell {m['cell']}`" for m, _ in not_run}))
        print(f"Rows once met of a kit or cell this run did not measure (they leave this run's exit status alone; "
              f"`irtad unmet`, which CI runs, fails on each while it stands; {hint} measures them):")
        for _, text in not_run:
            print(f"  - {text}")
    if missed:
        print("Rows once met and now missed (these fail CI):")
        for m in missed:
            print(f"  - {m}")
        return EXIT_ONCE_MET_MISSED
    return 0


__all__ = ["unmet_lines", "once_met_missed", "in_scope", "cell_checks", "current_results", "load_met",
           "load_misses", "survey_record", "RecordError", "EXIT_ONCE_MET_MISSED", "EXIT_UNREADABLE", "fmt"]

"""The flow of one cell: gen -> layout -> drc -> lvs -> pex -> measure.

Every step writes under <build>/<kit>/<cell>/ and raises FlowError on anything it cannot finish or parse, and on
a kit whose kit file does not list the step among its flow_steps (a kit without a cell flow yet).
`measure` runs the benches with one topology's load on the cell's outputs (the cell's loads(): for the integrator,
what the topology's loop filter hangs on the first integrator's outputs) and writes one results file per view and
topology, with its provenance: the commit, a hash of the package's sources, the sha256 of the netlist it measured,
the load, the raw bench outputs and the independent checks with their verdicts. `irtad unmet` recomputes and
compares all of these before it prints a row as met for that topology.
"""

from __future__ import annotations

import hashlib
import json
import math
import os
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import PACKAGE_DIR, REPO_DIR
from .check import UndecidedError, check_row, fmt, worst
from .spec import cross_corner_names, load_spec, rows, survey_names


class FlowError(RuntimeError):
    pass


# The tools behind the steps, as a kit file names them ([kit] layout_tool, [signoff] drc_tool, lvs_tool,
# pex_tool): each is one small module with the same entry point, so the flow reads the same for every kit.
LAYOUT_WRITERS = {"magic": "irtad.layout.magic", "klayout": "irtad.layout.klayout"}
LAYOUT_SCRIPT_SUFFIX = {"magic": ".tcl", "klayout": ".py"}
LAYOUT_OUTPUT_SUFFIX = {"magic": ".mag", "klayout": ".gds"}   # the cell file each writer leaves in the layout folder
SIGNOFF_TOOLS = {
    "drc_tool": {"magic": "irtad.signoff.magic_drc", "klayout": "irtad.signoff.klayout_drc"},
    "lvs_tool": {"netgen": "irtad.signoff.netgen_lvs", "klayout": "irtad.signoff.klayout_lvs"},
    "pex_tool": {"magic": "irtad.signoff.magic_pex"},
}


def tool_module(kit: dict, key: str):
    """The module of the tool the kit file names for `key` (layout_tool in [kit], the others in [signoff])."""
    import importlib

    if key == "layout_tool":
        name, table = kit["kit"].get(key), LAYOUT_WRITERS
    else:
        name, table = kit["signoff"].get(key), SIGNOFF_TOOLS[key]
    if name not in table:
        raise FlowError(f"kit {kit['kit']['name']}: {key} {name!r} is not one of {sorted(table)}")
    return importlib.import_module(table[name])


def require_step(kit: dict, step: str) -> None:
    """Refuse a step the kit's cell flow does not have (its kit file's [kit] flow_steps)."""
    from .kit import has_step

    if not has_step(kit, step):
        raise FlowError(f"kit {kit['kit']['name']} has no '{step}' step of the cell flow yet (its kit file's "
                        f"flow_steps: {kit['kit']['flow_steps']})")


def cell_dir(build: Path, kit: dict, cell) -> Path:
    return Path(build) / kit["kit"]["name"] / cell.NAME


def paths(build: Path, kit: dict, cell) -> dict[str, Path]:
    d = cell_dir(build, kit, cell)
    return {
        "dir": d,
        "schematic": d / f"{cell.NAME}.spice",
        "layout_script": d / f"{cell.NAME}_layout{LAYOUT_SCRIPT_SUFFIX[kit['kit']['layout_tool']]}",
        "layout_dir": d / "layout",
        "reports": d / "reports",
        "pex": d / f"{cell.NAME}_pex.spice",
    }


VIEWS = ("extracted", "schematic")


def view_paths(p: dict[str, Path], view: str, topology: str) -> tuple[Path, Path]:
    """The results file and the figure table of a view at a topology's load: the extracted view's are
    results_<topology>.json and reports/figures_<topology>.txt, the schematic view's results_schematic_<topology>.json
    and reports/figures_schematic_<topology>.txt, so that none overwrites another."""
    if view not in VIEWS:
        raise FlowError(f"unknown view '{view}'; known views: {', '.join(VIEWS)}")
    if not isinstance(topology, str) or not topology.isidentifier():
        raise FlowError(f"topology {topology!r} is not a name")
    stem = "" if view == "extracted" else "schematic_"
    return p["dir"] / f"results_{stem}{topology}.json", p["reports"] / f"figures_{stem}{topology}.txt"


def spec_topologies() -> list[str]:
    return list(load_spec()["topologies"])


def commit_id() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO_DIR, capture_output=True,
                             text=True, timeout=10)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO_DIR,
                               capture_output=True, text=True, timeout=10)
        if out.returncode != 0:
            return "unknown"
        return out.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")
    except (OSError, subprocess.SubprocessError):
        return "unknown"


SOURCE_SUFFIXES = (".py", ".toml", ".cir", ".tcl", ".spice")


def source_files(root: Path = PACKAGE_DIR) -> list[Path]:
    """The package's source files (.py .toml .cir .tcl .spice), sorted by their path under `root`, no __pycache__."""
    root = Path(root)
    files = [f for f in root.rglob("*") if f.is_file() and f.suffix in SOURCE_SUFFIXES
             and "__pycache__" not in f.relative_to(root).parts]
    return sorted(files, key=lambda f: f.relative_to(root).as_posix())


def sources_hash(root: Path = PACKAGE_DIR) -> str:
    """sha256 over each source file's path under `root` and the sha256 of its content, in sorted order."""
    files = source_files(root)
    if not files:
        raise FlowError(f"no source files under {root}")
    h = hashlib.sha256()
    for f in files:
        h.update(f"{f.relative_to(root).as_posix()}\0{file_sha256(f)}\n".encode())
    return h.hexdigest()


def file_sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def provenance(step: str, kit: dict, cell, build: Path) -> str:
    """One line naming the command of a step and the commit it ran on, written into the step's report."""
    return f"irtad {step} --pdk {kit['kit']['name']} --cell {cell.NAME} --build {build}; commit {commit_id()}"


def gen(kit: dict, cell, build: Path) -> dict[str, Path]:
    """Write the schematic netlist and the layout script."""
    require_step(kit, "gen")
    p = paths(build, kit, cell)
    p["dir"].mkdir(parents=True, exist_ok=True)
    try:
        spice = cell.schematic(kit)
        script = cell.layout_script(kit, p["layout_dir"])
    except (ValueError, KeyError) as e:
        # the generator refuses inputs it cannot build from (synth's coefficient file missing, garbled or of
        # another modulator, a value outside the kit's device ranges) with ValueError or KeyError
        raise FlowError(f"cannot build the {cell.NAME} on {kit['kit']['name']} from its inputs: {e}") from e
    p["schematic"].write_text(spice)
    p["layout_script"].write_text(script)
    print(f"gen: wrote {p['schematic']} and {p['layout_script']}")
    return p


def layout(kit: dict, cell, build: Path) -> dict:
    require_step(kit, "layout")
    run_layout = tool_module(kit, "layout_tool").run_layout
    p = gen(kit, cell, build)
    p["layout_dir"].mkdir(parents=True, exist_ok=True)
    try:
        info = run_layout(p["layout_script"], p["layout_dir"])
    except Exception as e:  # the layout runner raises on a missing sentinel or a Magic error
        raise FlowError(f"layout script failed: {e}") from e
    x1, y1, x2, y2 = info["bbox_um"]
    area_mm2 = (x2 - x1) * (y2 - y1) * 1e-6
    # bbox_um is the drawing tool's bounding box of the written cell (Magic's, or the GDS's read back by KLayout),
    # planned_bbox_um the layout plan's; run_layout has held the two against each other edge by edge. The area is
    # taken from the tool's box.
    (p["layout_dir"] / "layout_info.json").write_text(json.dumps({
        "bbox_um": [x1, y1, x2, y2],
        "planned_bbox_um": list(info["planned_bbox_um"]),
        "area_mm2": area_mm2}))
    written = p["layout_dir"] / f"{cell.NAME}{LAYOUT_OUTPUT_SUFFIX[kit['kit']['layout_tool']]}"
    print(f"layout: wrote {written} ({x2 - x1:.1f} x {y2 - y1:.1f} um, "
          f"{area_mm2:.4f} mm2)")
    return info


def _signoff_paths(kit: dict, cell, build: Path, fresh: bool) -> dict[str, Path]:
    """Paths of a sign-off step; with fresh, the layout is drawn again first."""
    if fresh:
        layout(kit, cell, build)
    p = paths(build, kit, cell)
    p["reports"].mkdir(parents=True, exist_ok=True)
    return p


def drc(kit: dict, cell, build: Path, fresh: bool = True):
    require_step(kit, "drc")
    run_drc = tool_module(kit, "drc_tool").run_drc
    p = _signoff_paths(kit, cell, build, fresh)
    try:
        res = run_drc(p["layout_dir"], cell.NAME, p["reports"] / "drc.txt", kit=kit["kit"]["name"],
                      provenance=provenance("drc", kit, cell, build))
    except Exception as e:
        raise FlowError(f"DRC could not run: {e}") from e
    print(f"drc: {res.errors} errors {dict(res.by_rule)} -> {'PASS' if res.passed else 'FAIL'} "
          f"(report {p['reports'] / 'drc.txt'})")
    return res


def lvs(kit: dict, cell, build: Path, fresh: bool = True):
    require_step(kit, "lvs")
    run_lvs = tool_module(kit, "lvs_tool").run_lvs
    p = _signoff_paths(kit, cell, build, fresh)
    try:
        res = run_lvs(p["layout_dir"], cell.NAME, p["schematic"], p["reports"] / "lvs", kit=kit["kit"]["name"],
                      provenance=provenance("lvs", kit, cell, build))
    except Exception as e:
        raise FlowError(f"LVS could not run: {e}") from e
    print(f"lvs: {'PASS' if res.passed else 'FAIL'} {getattr(res, 'reason', '')}")
    return res


def pex(kit: dict, cell, build: Path, fresh: bool = True) -> Path:
    require_step(kit, "pex")
    run_pex = tool_module(kit, "pex_tool").run_pex
    p = _signoff_paths(kit, cell, build, fresh)
    try:
        res = run_pex(p["layout_dir"], cell.NAME, p["pex"], p["schematic"], kit=kit["kit"]["name"],
                      provenance=provenance("pex", kit, cell, build))
    except Exception as e:
        raise FlowError(f"extraction failed: {e}") from e
    if not res.passed:
        raise FlowError(f"extraction rejected: {res.reason}")
    print(f"pex: wrote {p['pex']} ({res.n_r} R, {res.n_c} C, total C {res.total_c:.4g} F)")
    return p["pex"]


def _run_bench(kit, cell, bench, corner, duts: dict[str, str], run_dir: Path) -> dict[str, float]:
    """Run one bench at one corner; return its results.

    A bench with an op_check is judged on the operating point it printed: a railed point is first run again with
    the kit's next operating-point search (its [models] op_searches), and when the last search's point is railed too
    it raises RailedOperatingPoint naming the point and its values, also when the run failed for another reason
    after printing it (a loop gain on a railed point has no unity crossing: the railed point is the cause, not the
    missing figure).
    """
    from .cells import RailedOperatingPoint
    from .corners import corner_conditions, corner_lib
    from .kit import pdk_root
    from .ngspice import NgspiceError, run_deck

    vdd, temp = corner_conditions(kit, corner)
    deck = bench.render(kit=kit, corner_lib=corner_lib(kit, corner, pdk_root()), duts=duts, vdd=vdd, temp=temp)

    def railed_error(railed: str, failure: Exception | None) -> RailedOperatingPoint:
        extra = f"; the run also failed: {failure}" if failure else ""
        return RailedOperatingPoint(f"bench {bench.name} at {corner}: railed operating point: {railed}"
                                    f" [run folder {run_dir}]{extra}")

    refuse = None if bench.op_check is None else (lambda values: bench.op_check(values, vdd))
    try:
        # a railed point is run again with the kit's next operating-point search, if it has one (run_deck)
        out = run_deck(deck, run_dir, kit, required=bench.outputs, timeout_s=bench.timeout_s, refuse=refuse)
    except NgspiceError as e:
        if bench.op_check is None:
            raise
        printed: dict[str, float] = {}
        stdout = Path(run_dir) / "stdout.txt"
        if stdout.is_file():
            for line in stdout.read_text(errors="replace").splitlines():
                tok = line.split()
                if len(tok) == 3 and tok[0] == "IRTAD":
                    try:
                        printed[tok[1]] = float(tok[2])
                    except ValueError:
                        continue    # a garbled line: run_deck has failed on it already
        try:
            railed = bench.op_check(printed, vdd)
        except KeyError:
            railed = None           # the operating point was not printed: the run's own error stands
        if railed:
            raise railed_error(railed, e) from e
        raise
    railed = bench.op_check(out, vdd) if bench.op_check else None
    if railed:
        raise railed_error(railed, None)
    return out


def run_benches(kit: dict, cell, benches, corners: list[str], duts: dict[str, str],
                run_root: Path) -> dict[str, dict[str, dict[str, float]]]:
    """Run `benches` at each corner (one ngspice run per bench and corner, as many at once as there are cores);
    {corner: {bench: results}}. Any bench that fails makes the whole run a FlowError naming each failure."""
    raw, errors = run_bench_jobs(kit, cell, benches, corners, duts, run_root)
    if errors:
        raise FlowError("benches failed:\n  " + "\n  ".join(e for c in corners for e in errors.get(c, [])))
    return raw


def run_bench_jobs(kit: dict, cell, benches, corners: list[str], duts: dict[str, str], run_root: Path
                   ) -> tuple[dict[str, dict[str, dict[str, float]]], dict[str, list[str]]]:
    """Run `benches` at each corner, as run_benches does; ({corner: {bench: results}}, {corner: [failures]}),
    a corner with a failed bench having that bench's results missing and its failures listed."""
    jobs = [(b, c) for c in corners for b in benches]
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    raw: dict[str, dict[str, dict[str, float]]] = {c: {} for c in corners}

    def one(job):
        b, c = job
        return _run_bench(kit, cell, b, c, duts, Path(run_root) / c / b.name)

    errors: dict[str, list[str]] = {}
    with ThreadPoolExecutor(max_workers=workers) as ex:
        for (b, c), fut in [(j, ex.submit(one, j)) for j in jobs]:
            try:
                raw[c][b.name] = fut.result()
            except Exception as e:  # a failed bench leaves its figures undecided
                errors.setdefault(c, []).append(str(e))
    return raw, errors


def survey(kit: dict, cell, build: Path, record: bool = False) -> tuple[Path, list[str]]:
    """irtad survey (irtad/survey.py says what the record holds): run the survey on the cell's extracted view (the
    flow's extraction, made first when missing) with each topology's load; write the record under the build folder
    (and to records/survey/<kit>.toml with `record`). Returns (file written, cover problems)."""
    from .corners import CornerError, corner_lib
    from .kit import pdk_root
    from .survey import (bound, check_record, cover_problems, judged_terms, record_figures, record_path, render,
                         summary)

    require_step(kit, "measure")
    spec = load_spec()
    kit_name = kit["kit"]["name"]
    p = paths(build, kit, cell)
    netlist = p["pex"]
    if not netlist.is_file():
        pex(kit, cell, build)
    netlist_sha = file_sha256(netlist)
    commit, sources = commit_id(), sources_hash()
    terms = judged_terms(cell, spec)
    grid = survey_names(spec)
    not_composed, composed = {}, []
    for name in grid:
        try:
            corner_lib(kit, name, pdk_root())
            composed.append(name)
        except CornerError as e:
            not_composed[name] = _portable(str(e), build)
    rec = {"kit": kit_name, "cell": cell.NAME, "commit": commit, "sources_sha256": sources,
           "netlist_sha256": netlist_sha, "terms": [q for q, _ in terms], "topologies": list(spec["topologies"]),
           "command": f"irtad survey --pdk {kit_name} --cell {cell.NAME}" + (" --record" if record else ""),
           "not_composed": not_composed}
    run_root = (p["dir"] / "runs" / "survey").resolve()
    duts = cell.prepare(netlist.resolve(), run_root)
    for topo in spec["topologies"]:
        load = topology_load(kit, cell, topo)
        raw, errors = run_bench_jobs(kit, cell, cell.survey_benches(load), composed, duts, run_root / topo)
        figures, undecided = {}, {}
        for name in composed:
            if errors.get(name):
                undecided[name] = _portable(errors[name][0], build)
                continue
            try:
                f = cell.survey_figures(raw[name])
                vals = [float(f[q]) for q, _ in terms]
            except Exception as e:  # a missing or garbled output: undecided, never a figure
                undecided[name] = f"figures could not be taken: {type(e).__name__}: {e}"
                continue
            if not all(math.isfinite(v) for v in vals):
                undecided[name] = f"a figure is not finite: {vals}"
                continue
            figures[name] = vals
        named = {n: dict(zip((q for q, _ in terms), v)) for n, v in figures.items()}
        rec[topo] = {"load": json.dumps(load.as_dict(), sort_keys=True), "figures": figures, "undecided": undecided,
                     "bounds": {q: bound(named, q, sense)[0] for q, sense in terms}}
    if not netlist.is_file() or file_sha256(netlist) != netlist_sha:
        raise FlowError(f"the netlist {netlist} changed while the survey ran")
    text = render(rec)
    out = p["dir"] / "survey.toml"
    out.write_text(text)
    written = tomllib.loads(text)   # the record as it will be read back: checked, summed up and judged in that form
    bounds = check_record(written, cell, kit_name, spec)
    if record:
        dst = record_path(kit_name)
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(text)
        out = dst
    print(summary(written, bounds))
    return out, cover_problems(bounds, record_figures(written), kit_name, spec)


def _portable(text: str, build: Path) -> str:
    """A survey record's reason without this machine's folders: the build folder as <build>, the kit root as
    $PDK_ROOT (the record is committed, and the run folders are not)."""
    from .kit import pdk_root

    for folder, word in ((Path(build), "<build>"), (Path(pdk_root()), "$PDK_ROOT")):
        for form in dict.fromkeys((str(folder.resolve()), str(folder.absolute()))):
            text = text.replace(f"{form}/", f"{word}/")
    return text


def _known_corner(kit: dict, name: str, what: str) -> None:
    """FlowError unless the kit realises `name`: a corner or cross corner of the specification, or a combination
    of its survey grid."""
    from .corners import CornerError, corner_def

    try:
        corner_def(kit, name)
    except CornerError as e:
        raise FlowError(f"unknown {what} '{name}' for kit {kit['kit']['name']}: {e}") from e


def topology_load(kit: dict, cell, topology: str):
    """The cell's load for the topology on the kit; FlowError when the topology is not the specification's or the
    load cannot be read."""
    known = spec_topologies()
    if topology not in known:
        raise FlowError(f"unknown topology '{topology}'; the specification's: {', '.join(known)}")
    try:
        return cell.loads(kit, [topology])[topology]
    except Exception as e:  # a missing or garbled coefficient file: no load, no figure
        raise FlowError(f"the {topology} load of {cell.NAME} on {kit['kit']['name']} cannot be read: {e}") from e


def measure(kit: dict, cell, build: Path, corners: list[str], view: str = "extracted", *, topology: str,
            cross_corners: list[str] | None = None) -> dict:
    """Run every bench of the cell at each corner on the chosen view, with the topology's load on the cell's
    outputs, and write the results file of that view and topology.

    cross_corners: corners at which only the benches of rows 1 and 2 run (the cell's row_benches, with their
    independent checks: row_figures, row_cross_checks); None gives the specification's cross corners on the
    extracted view and none on the schematic view. Their figures and checks are stored under "cross_corners",
    "cross_corner_checks" and "raw_cross", and a disagreeing check fails the run as at the corners.

    The extracted view's results go to results_<topology>.json (the file `irtad unmet` judges for that topology),
    the schematic view's to results_schematic_<topology>.json. A results file of an earlier run of the view and
    topology is removed first, so that a run that fails leaves none behind. The file names the commit, the sources
    hash, the sha256 of the netlist measured (taken before the benches run; the netlist must be unchanged after
    them) and the load, and holds the raw bench outputs, the figures and each independent check with its verdict.
    When an independent check disagrees the file is still written, for reading, and measure raises; `irtad unmet`
    refuses such a file.
    """
    require_step(kit, "measure")
    p = paths(build, kit, cell)
    results_file, table_file = view_paths(p, view, topology)
    load = topology_load(kit, cell, topology)
    for c in corners:
        _known_corner(kit, c, "corner")
    if not corners:
        raise FlowError("no corners to measure")
    if cross_corners is None:
        cross_corners = cross_corner_names(kit["kit"]["name"]) if view == "extracted" else []
    for c in cross_corners:
        _known_corner(kit, c, "cross corner")
        if c in corners:
            raise FlowError(f"corner '{c}' is asked for both as a corner and as a cross corner")
    for f in (results_file, table_file):
        f.unlink(missing_ok=True)
    if view == "extracted":
        netlist = p["pex"]
        if not netlist.is_file():
            pex(kit, cell, build)
    else:
        netlist = p["schematic"]
        if not netlist.is_file():
            gen(kit, cell, build)
    commit, sources = commit_id(), sources_hash()
    netlist_sha = file_sha256(netlist)
    run_root = (p["dir"] / "runs" / view / topology).resolve()
    try:
        duts = cell.prepare(netlist.resolve(), run_root)
    except Exception as e:
        raise FlowError(f"bench netlists could not be prepared from {netlist}: {e}") from e
    raw = run_benches(kit, cell, cell.benches(load), corners, duts, run_root)
    raw_cross = (run_benches(kit, cell, cell.row_benches(load), cross_corners, duts, run_root / "cross")
                 if cross_corners else {})
    if not netlist.is_file() or file_sha256(netlist) != netlist_sha:
        raise FlowError(f"the netlist {netlist} changed while the benches ran")
    try:
        figures = {c: cell.figures(raw[c]) for c in corners}
        cross = {c: cell.cross_checks(raw[c]) for c in corners}
        cross_figures = {c: cell.row_figures(raw_cross[c]) for c in cross_corners}
        cross_cc = {c: cell.row_cross_checks(raw_cross[c]) for c in cross_corners}
    except Exception as e:  # a missing or garbled bench output: no figure and no results file
        raise FlowError(f"figures or independent checks could not be computed: {type(e).__name__}: {e}") from e
    bad = [f"{c}: {name}: {msg}" for c in corners for name, (ok, msg) in cross[c].items() if ok is not True]
    bad += [f"cross corner {c}: {name}: {msg}" for c in cross_corners for name, (ok, msg) in cross_cc[c].items()
            if ok is not True]
    results = {
        "kit": kit["kit"]["name"],
        "cell": cell.NAME,
        "view": view,
        "netlist": str(netlist),
        "netlist_sha256": netlist_sha,
        "commit": commit,
        "sources_sha256": sources,
        "topology": topology,
        "load": load.as_dict(),
        "command": f"irtad measure --pdk {kit['kit']['name']} --cell {cell.NAME} --corners {','.join(corners)}"
                   f" --cross-corners {','.join(cross_corners) or 'none'}"
                   f" --view {view} --topology {topology} --build {build}",
        "corners": figures,
        "cross_checks": cross,
        "cross_checks_passed": not bad,
        "raw": raw,
        "cross_corners": cross_figures,
        "cross_corner_checks": cross_cc,
        "raw_cross": raw_cross,
        "layout": _layout_info(p),
    }
    results_file.write_text(json.dumps(results, indent=1, sort_keys=True))
    p["reports"].mkdir(parents=True, exist_ok=True)
    table = figure_table(results, cell)
    table_file.write_text(table + "\n")
    print(table)
    if bad:
        raise FlowError("independent checks disagree:\n  " + "\n  ".join(bad))
    return results


def measure_topologies(kit: dict, cell, build: Path, corners: list[str], view: str = "extracted",
                       topologies: list[str] | None = None, cross_corners: list[str] | None = None) -> dict[str, dict]:
    """measure() at each topology's load (default: every topology of the specification), each into its own results
    file; every topology is run even when one fails, then a FlowError names each failure."""
    out, errors = {}, []
    for topology in (spec_topologies() if topologies is None else topologies):
        try:
            out[topology] = measure(kit, cell, build, corners, view, topology=topology, cross_corners=cross_corners)
        except FlowError as e:
            errors.append(f"{topology}: {e}")
    if errors:
        raise FlowError("\n".join(errors))
    return out


def _layout_info(p: dict) -> dict | None:
    f = p["layout_dir"] / "layout_info.json"
    return json.loads(f.read_text()) if f.is_file() else None


def figure_table(results: dict, cell) -> str:
    corners = list(results["corners"])
    load = results["load"]
    cap = f" in parallel with {load['c_f'] * 1e12:.4g} pF" if load["c_f"] else ""
    lines = [f"{cell.NAME} on {results['kit']} ({results['view']} view, {results['topology']} load), "
             f"commit {results['commit']}",
             f"run: {results['command']}",
             f"load per side to an AC ground at vcm: {load['r_ohm'] / 1e3:.4g} kOhm{cap} ({load['source']})",
             f"sources sha256 {results['sources_sha256']}; netlist {results['netlist']} sha256 "
             f"{results['netlist_sha256']}"]
    head = f"{'figure':<28}" + "".join(f"{c:>14}" for c in corners) + f"{'worst':>10}"
    lines.append(head)
    lines.append("-" * len(head))
    spec_terms = {t.quantity: t for r in rows() for t in r.terms}
    for q, unit, sense in cell.FIGURES:
        vals = {c: results["corners"][c].get(q) for c in corners}
        s = f"{q:<28}" + "".join(f"{fmt(vals[c], unit):>14}" for c in corners)
        t = spec_terms.get(q)
        if t is not None and all(v is not None for v in vals.values()):
            wc, _ = worst(vals, t.sense)
            s += f"{wc:>10}"
        elif sense in (">=", "<=") and all(v is not None for v in vals.values()):
            wc, _ = worst(vals, sense)
            s += f"{wc:>10}"
        lines.append(s)
    lay = results.get("layout")
    if lay:
        w, h = lay["bbox_um"][2] - lay["bbox_um"][0], lay["bbox_um"][3] - lay["bbox_um"][1]
        lines.append(f"cell area: {w:.1f} x {h:.1f} um = {lay['area_mm2']:.4f} mm2 (layout bounding box)")
    bad = [f"{c}: {name}" for c, checks in results["cross_checks"].items()
           for name, (ok, _msg) in checks.items() if ok is not True]
    if bad:
        lines.append("independent checks that disagree (no row below is met while one stands): " + "; ".join(bad))
    else:
        lines.append(f"independent checks: all {sum(len(v) for v in results['cross_checks'].values())} agree")
    spec = load_spec()
    for rid in cell.ROWS:
        r = next(r for r in rows(spec) if r.id == rid)
        try:
            lines.append(check_row(r, results["corners"], corners).summary())
        except UndecidedError as e:
            lines.append(f"row {rid}: undecided ({e})")
    lines += cross_corner_table(results, cell)
    return "\n".join(lines)


def cross_corner_table(results: dict, cell) -> list[str]:
    """The lines of the cross corners' figures (the cell's ROW_FIGURES), their checks and each row's verdict there;
    none when the run had no cross corners."""
    cc = list(results.get("cross_corners") or {})
    if not cc:
        return []
    lines = [f"cross corners (benches of rows {', '.join(cell.ROWS)} only): {', '.join(cc)}"]
    head = f"{'figure':<28}" + "".join(f"{c:>14}" for c in cc) + f"{'worst':>15}"
    lines += [head, "-" * len(head)]
    for q, unit, sense in cell.ROW_FIGURES:
        vals = {c: results["cross_corners"][c].get(q) for c in cc}
        s = f"{q:<28}" + "".join(f"{fmt(vals[c], unit):>14}" for c in cc)
        if sense in (">=", "<=") and all(v is not None for v in vals.values()):
            s += f"{worst(vals, sense)[0]:>15}"
        lines.append(s)
    checks = results.get("cross_corner_checks") or {}
    bad = [f"{c}: {name}" for c, ch in checks.items() for name, (ok, _msg) in ch.items() if ok is not True]
    if bad:
        lines.append("independent checks at the cross corners that disagree: " + "; ".join(bad))
    else:
        lines.append(f"independent checks at the cross corners: all {sum(len(v) for v in checks.values())} agree")
    for rid in cell.ROWS:
        r = next(r for r in rows() if r.id == rid)
        try:
            lines.append("cross corners: " + check_row(r, results["cross_corners"], cc).summary())
        except UndecidedError as e:
            lines.append(f"cross corners: row {rid}: undecided ({e})")
        each = []
        for c in cc:
            try:
                each.append(f"{c} {'met' if check_row(r, results['cross_corners'], [c]).passed else 'MISSED'}")
            except UndecidedError:
                each.append(f"{c} undecided")
        lines.append(f"cross corners: row {rid} at each: " + ", ".join(each))
    return lines


def run_all(kit: dict, cell, build: Path, corners: list[str]) -> int:
    """The main job. Returns 1 when DRC or LVS fails, else the exit status of `irtad unmet` judged on the rows once
    met of this run's kit and cell only (0, or its codes for such a row missed now and for a record it cannot read):
    another kit's rows, whose results this run does not make, are printed and leave the status alone (`irtad unmet`
    and CI judge them). A row never met is listed, not gated here. A run of fewer corners than the specification's
    leaves each row undecided, and an undecided row once met counts as missed: the run says so before the list."""
    for step in ("layout", "drc", "lvs", "pex", "measure"):
        require_step(kit, step)
    layout(kit, cell, build)
    d = drc(kit, cell, build, fresh=False)
    lv = lvs(kit, cell, build, fresh=False)
    pex(kit, cell, build, fresh=False)
    measure_topologies(kit, cell, build, corners, view="extracted")
    from .unmet import main as unmet_main

    spec_corners = list(load_spec()["corners"])
    left_out = [c for c in spec_corners if c not in corners]
    if left_out:
        print(f"irtad run: this run measured corners {','.join(corners)}, not {','.join(left_out)}: the rows are held "
              f"at the specification's corners {','.join(spec_corners)}, so each row of {kit['kit']['name']} "
              f"{cell.NAME} is undecided by this run, and one once met counts as missed (a run with the default "
              f"corners decides them)")
    status = unmet_main(Path(build), kits=[kit["kit"]["name"]], cells=[cell.NAME])
    return status if (d.passed and lv.passed) else 1

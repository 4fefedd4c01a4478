"""LVS of a Magic cell against its schematic with netgen, plus the project's pin check.

Steps: Magic `extract all; ext2spice lvs; ext2spice` writes the layout netlist; then
`netgen -batch lvs "lay.spice cell" "ref.spice cell" setup.tcl out.txt -json`, where setup.tcl (written in the run
folder) sources the kit's set-up and then the project's netgen_per_unit.tcl beside this module. The kit's set-up
merges series resistors and parallel devices before comparing them, which divides one unit's error by the number
of units; netgen_per_unit.tcl turns series merging off and lets only equal units merge in parallel, so each
segment and each unit is compared with its own (README, "Tests and gates").

FET fingers: a schematic FET line with nf = k > 1 stands for k fingers of w/k per unit (the models' w is the width
of all fingers), and Magic extracts one device per finger. netgen is therefore given a reference netlist written
from the schematic (reference.spice in the run folder, `reference_netlist`) where each such line has nf=1, w/k and
m x k; every other line is as the schematic writes it. The pin check reads the schematic itself.

netgen reads a set-up file line by line and goes on past an error in it ("Error ... (ignoring)", then "There were
errors reading the setup file"), and runs with its defaults when the file is missing. The run is therefore an
error (never a verdict) unless netgen's log shows both set-up files read to their end (the lines SETUP_KIT_READ
and PER_UNIT_DONE) and no set-up error.

netgen exits 0 whatever the result, so the verdict is read from its files:

- term `netgen`: out.txt's final result must be `Circuits match uniquely.`;
- term `property_errors`: out.txt must not say `Property errors were found.`, nor the other lines of
  PROPERTY_ERROR_LINES;
- terms `badnets`, `badelements`, `properties`: empty in every circuit entry of out.json
  (netgen leaves the `properties` key out when there are none; `name`, `nets`, `badnets`,
  `badelements` and `pins` are required in the top cell's entry);
- term `pins`: the layout netlist's `.subckt <cell>` port names and order equal the
  schematic's (netgen pairs top-level pins by name and does not flag a swapped order).

LvsResult.failed lists every term that failed; passed only when it is empty.

run_lvs writes lvs_summary.txt in the report folder:
    irtad-lvs-summary 2
    cell<TAB><cell>
    provenance<TAB><the command and commit of the run, given by the caller>
    passed<TAB>True|False
    failed<TAB><failed terms, comma-separated, or ->
    reason<TAB><reason>
    end irtad-lvs-summary
"""

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SignoffError, check_provenance, command_provenance, exit_status
from .spice_text import logical_lines as _logical_lines
from .spice_text import spice_number, unit_count
from .magic import (DEFAULT_TIMEOUT, check_cell_dir, load_cell_tcl, load_kit, run_magic, tcl_word)

MATCH_LINE = "Circuits match uniquely."
PROPERTY_ERROR_LINE = "Property errors were found."
# Any of these lines in out.txt means netgen found property errors. After a failed top-level pin matching netgen
# prints the last one only (seen with netgen 1.5 on the integrator, a W past the tolerance on one input device).
PROPERTY_ERROR_LINES = (PROPERTY_ERROR_LINE, "Netlists match uniquely with property errors.",
                        "The following cells had property errors:")
NETGEN_DONE = "LVS Done."
# The project's netgen set-up, read after the kit's: per-unit comparison (no series merging, parallel merging only
# of equal units).
PER_UNIT_TCL = Path(__file__).with_name("netgen_per_unit.tcl")
SETUP_KIT_READ = "irtad-netgen-setup: kit set-up read"
PER_UNIT_DONE = "irtad-netgen-per-unit: done"
# Lines netgen writes in its log when a set-up file could not be read or one of its commands failed.
SETUP_ERROR_MARKS = ("There were errors reading the setup file", "Error:  Setup file")
REQUIRED_TOP_KEYS = ("name", "nets", "badnets", "badelements", "pins")
# The kit file's device roles that are FETs (irtad.devices.DEVICE_ROLES).
FET_ROLES = ("nmos", "pmos")
TERMS = ("netgen", "property_errors", "badnets", "badelements", "properties", "pins")


@dataclass
class NetgenVerdict:
    final: str                 # text after 'Final result:'
    property_errors: bool


@dataclass
class NetgenJson:
    badnets: int
    badelements: int
    properties: int
    top_found: bool


@dataclass
class LvsResult:
    cell: str
    passed: bool
    failed: list = field(default_factory=list)   # failed terms, from TERMS
    reason: str = ""
    final: str = ""
    property_errors: bool = False
    badnets: int = 0
    badelements: int = 0
    properties: int = 0
    layout_ports: list = field(default_factory=list)
    schematic_ports: list = field(default_factory=list)
    layout_spice: Path | None = None
    netgen_report: Path | None = None
    netgen_json: Path | None = None


# ---------------------------------------------------------------- SPICE .subckt lines
def subckt_ports(spice_text: str, cell: str) -> list[str]:
    """Port names, in order, of `.subckt <cell>` (exactly one definition, with a `.ends`)."""
    lines = _logical_lines(spice_text)
    found = []
    for i, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise SignoffError(f"bad .subckt line {line!r}")
            if words[1] == cell:
                ports = [w for w in words[2:] if "=" not in w]
                params = [w for w in words[2:] if "=" in w]
                if params and words[2:][len(ports):] != params:
                    raise SignoffError(f"parameters mixed into the port list: {line!r}")
                found.append((i, ports))
    if not found:
        raise SignoffError(f"no .subckt {cell} line")
    if len(found) > 1:
        raise SignoffError(f".subckt {cell} defined {len(found)} times")
    i, ports = found[0]
    for line in lines[i + 1:]:
        w = line.split()[0].lower()
        if w == ".ends":
            break
        if w == ".subckt":
            raise SignoffError(f".subckt {cell} has no .ends before the next .subckt")
    else:
        raise SignoffError(f".subckt {cell} has no .ends")
    if not ports:
        raise SignoffError(f".subckt {cell} has no ports")
    if len(set(ports)) != len(ports):
        raise SignoffError(f".subckt {cell} repeats a port name: {ports}")
    return ports


def check_pins(layout_ports: list[str], schematic_ports: list[str]) -> tuple[bool, str]:
    """Layout and schematic .subckt ports: same names in the same order."""
    if layout_ports == schematic_ports:
        return True, "ports match in name and order"
    missing = [p for p in schematic_ports if p not in layout_ports]
    extra = [p for p in layout_ports if p not in schematic_ports]
    if missing or extra:
        return False, f"port names differ: missing in layout {missing}, extra in layout {extra}"
    diffs = [f"#{i}: layout {a} / schematic {b}"
             for i, (a, b) in enumerate(zip(layout_ports, schematic_ports)) if a != b]
    return False, "port order differs: " + "; ".join(diffs)


# ---------------------------------------------------------------- netgen output
def parse_netgen_report(text: str) -> NetgenVerdict:
    """Read netgen's out.txt: the text after the last 'Final result:' and the property-error line."""
    if "Final result:" not in text:
        raise SignoffError("netgen report has no 'Final result:' (truncated or not run)")
    tail = text.rsplit("Final result:", 1)[1]
    words = [ln.strip() for ln in tail.splitlines() if ln.strip()]
    if not words:
        raise SignoffError("netgen report ends right after 'Final result:'")
    final = words[0]
    known = (MATCH_LINE, "Netlists do not match.", "Circuits match correctly.",
             "Top level cell failed pin matching.", "Circuits match with symmetries.")
    if final not in known and not final.startswith("Netlists do not match") \
            and not final.startswith("Cells have no pins"):
        raise SignoffError(f"netgen final result not understood: {final!r}")
    if final == MATCH_LINE:
        # After a match netgen prints either the property-error line or a lone '.'
        if len(words) < 2 or words[1] not in (PROPERTY_ERROR_LINE, "."):
            raise SignoffError("netgen report truncated after the final result")
    lines = {ln.strip() for ln in text.splitlines()}
    return NetgenVerdict(final=final, property_errors=any(p in lines for p in PROPERTY_ERROR_LINES))


def _count(value, key: str) -> int:
    if not isinstance(value, list):
        raise SignoffError(f"netgen JSON: {key} is not a list")
    if key == "properties":
        # one item per device pair with differing properties: [[layout dev, props], [schematic dev, props]]
        return len(value)
    n = 0
    for item in value:
        # badnets / badelements / properties: one list per failing group, [layout side, schematic side]
        if isinstance(item, list) and len(item) == 2 and all(isinstance(s, list) for s in item):
            n += max(len(item[0]), len(item[1]), 1)
        else:
            n += 1
    return n


def parse_netgen_json(text: str, cell: str) -> NetgenJson:
    """Strict read of netgen's -json output. Missing keys or a missing top entry raise."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise SignoffError(f"netgen JSON unreadable: {exc}") from exc
    if not isinstance(data, list) or not data:
        raise SignoffError("netgen JSON is not a non-empty list of circuit entries")
    badnets = badelements = properties = 0
    top = None
    for entry in data:
        if not isinstance(entry, dict):
            raise SignoffError("netgen JSON entry is not an object")
        if "name" in entry:
            name = entry["name"]
            if not (isinstance(name, list) and len(name) == 2):
                raise SignoffError(f"netgen JSON: bad name {name!r}")
            if name[0] == cell and name[1] == cell:
                top = entry
            for key in REQUIRED_TOP_KEYS:
                if key not in entry:
                    raise SignoffError(f"netgen JSON entry {name} lacks {key!r}")
        elif "pins" not in entry:
            raise SignoffError(f"netgen JSON entry without name or pins: {sorted(entry)}")
        if "badnets" in entry:
            badnets += _count(entry["badnets"], "badnets")
        if "badelements" in entry:
            badelements += _count(entry["badelements"], "badelements")
        if "properties" in entry:
            properties += _count(entry["properties"], "properties")
    if top is None:
        raise SignoffError(f"netgen JSON has no entry for {cell} against {cell}")
    return NetgenJson(badnets=badnets, badelements=badelements, properties=properties, top_found=True)


def judge(cell: str, verdict: NetgenVerdict, nj: NetgenJson,
          layout_ports: list[str], schematic_ports: list[str]) -> LvsResult:
    failed, why = [], []
    if verdict.final != MATCH_LINE:
        failed.append("netgen"); why.append(f"netgen: {verdict.final}")
    if verdict.property_errors:
        failed.append("property_errors"); why.append("netgen: property errors were found")
    for term, n in (("badnets", nj.badnets), ("badelements", nj.badelements), ("properties", nj.properties)):
        if n:
            failed.append(term); why.append(f"{term}: {n}")
    ok, msg = check_pins(layout_ports, schematic_ports)
    if not ok:
        failed.append("pins"); why.append(msg)
    return LvsResult(cell=cell, passed=not failed, failed=failed,
                     reason="; ".join(why) if why else "circuits match uniquely, no property errors, ports match",
                     final=verdict.final, property_errors=verdict.property_errors,
                     badnets=nj.badnets, badelements=nj.badelements, properties=nj.properties,
                     layout_ports=list(layout_ports), schematic_ports=list(schematic_ports))


def judge_files(cell: str, netgen_txt, netgen_json, layout_spice, schematic_spice) -> LvsResult:
    """Judge stored netgen out.txt / out.json and the two netlists (no tools run)."""
    texts = []
    for p in (netgen_txt, netgen_json, layout_spice, schematic_spice):
        p = Path(p)
        if not p.is_file():
            raise SignoffError(f"LVS input {p} missing")
        texts.append(p.read_text(errors="replace"))
    res = judge(cell, parse_netgen_report(texts[0]), parse_netgen_json(texts[1], cell),
                subckt_ports(texts[2], cell), subckt_ports(texts[3], cell))
    res.netgen_report, res.netgen_json, res.layout_spice = Path(netgen_txt), Path(netgen_json), Path(layout_spice)
    return res


# ---------------------------------------------------------------- the reference netlist netgen reads
def reference_netlist(spice_text: str, fet_models) -> str:
    """The schematic as netgen compares it: each FET line (model in fet_models) with nf = k > 1 written as nf=1,
    w = w/k, m = m x k (the k fingers Magic extracts per unit); every other line as the schematic writes it
    (continuation lines joined, comments dropped). A FET line's w, nf and m must be plain numbers."""
    fets = set(fet_models)
    out = ["* reference netlist for netgen, written by irtad.signoff.netgen_lvs from the schematic"]
    for line in _logical_lines(spice_text):
        words = line.split()
        model = next((w for w in words[1:] if "=" not in w and w in fets), None)
        if words[0][0] not in "xX" or model is None:
            out.append(line)
            continue
        params = {w.split("=", 1)[0].lower(): i for i, w in enumerate(words) if "=" in w}
        if "nf" not in params:
            out.append(line)
            continue
        nf = unit_count(spice_number(words[params["nf"]].split("=", 1)[1], False), f"{words[0]} nf")
        if nf == 1:
            out.append(line)
            continue
        if "w" not in params:
            raise SignoffError(f"{words[0]}: nf={nf} without w")
        w = spice_number(words[params["w"]].split("=", 1)[1], False)
        if w <= 0:
            raise SignoffError(f"{words[0]}: w must be positive, got {w}")
        m = unit_count(spice_number(words[params["m"]].split("=", 1)[1], False), f"{words[0]} m") \
            if "m" in params else 1
        words[params["nf"]] = "nf=1"
        words[params["w"]] = f"w={w / nf:.12g}"
        if "m" in params:
            words[params["m"]] = f"m={m * nf}"
        else:
            words.append(f"m={m * nf}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- tool runs
def extract_script(mag_dir: Path, cell: str, ext_dir: Path, out_spice: Path) -> str:
    return load_cell_tcl(mag_dir, cell) + f"""
extract path {tcl_word(ext_dir)}
extract all
ext2spice lvs
ext2spice -p {tcl_word(ext_dir)} -o {tcl_word(out_spice)}
"""


def extract_layout_netlist(mag_dir, cell: str, run_dir, *, kit: str = "sky130A",
                           timeout: float = DEFAULT_TIMEOUT) -> Path:
    k = load_kit(kit)
    d = check_cell_dir(mag_dir, cell)
    rd = Path(run_dir).resolve()
    ext_dir = rd / "ext"
    ext_dir.mkdir(parents=True, exist_ok=True)
    out = rd / f"{cell}.lay.spice"
    if out.exists():
        out.unlink()
    run_magic(extract_script(d, cell, ext_dir, out), rd / "magic", timeout, kit=k)
    if not out.is_file() or out.stat().st_size == 0:
        raise SignoffError(f"ext2spice wrote no netlist {out}")
    return out


def setup_script(kit_setup: Path) -> str:
    """The set-up file netgen is given: the kit's set-up, a line saying it was read, then the project's."""
    return (f"# netgen set-up written by irtad.signoff.netgen_lvs: the kit's set-up, then the project's\n"
            f"source {tcl_word(Path(kit_setup).resolve())}\n"
            f"puts \"{SETUP_KIT_READ}\"\n"
            f"source {tcl_word(PER_UNIT_TCL.resolve())}\n")


def check_setup_log(text: str, log="netgen log") -> None:
    """netgen's log must show the run finished and both set-up files read to their end, with no set-up error."""
    stripped = [ln.strip() for ln in text.splitlines()]
    for mark in SETUP_ERROR_MARKS:
        bad = [ln for ln in stripped if mark in ln]
        if bad:
            raise SignoffError(f"netgen could not read its set-up: {bad[0]!r} (see {log})")
    bad = [ln for ln in stripped if ln.startswith("Error ") and "(ignoring)" in ln]
    if bad:
        raise SignoffError(f"netgen set-up error: {bad[0]!r} (see {log})")
    if SETUP_KIT_READ not in stripped:
        raise SignoffError(f"netgen log {log} lacks {SETUP_KIT_READ!r}: the kit's set-up was not read to its end")
    if not any(ln.startswith(PER_UNIT_DONE) for ln in stripped):
        raise SignoffError(f"netgen log {log} lacks {PER_UNIT_DONE!r}: the per-unit set-up was not read to its end")
    if stripped.index(SETUP_KIT_READ) > min(i for i, ln in enumerate(stripped) if ln.startswith(PER_UNIT_DONE)):
        raise SignoffError(f"netgen log {log}: the per-unit set-up ran before the kit's")
    if NETGEN_DONE not in stripped:
        raise SignoffError(f"netgen log {log} lacks {NETGEN_DONE!r} (crashed or cut short)")


def run_netgen(layout_spice, schematic_spice, cell: str, run_dir, *, kit: str = "sky130A",
               timeout: float = DEFAULT_TIMEOUT) -> tuple[Path, Path]:
    k = load_kit(kit)
    exe = shutil.which("netgen")
    if exe is None:
        raise SignoffError("netgen not found on PATH")
    if not k.netgen_setup.is_file():
        raise SignoffError(f"netgen set-up {k.netgen_setup} missing")
    if not PER_UNIT_TCL.is_file():
        raise SignoffError(f"the project's netgen set-up {PER_UNIT_TCL} missing")
    rd = Path(run_dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    setup = rd / "setup.tcl"
    setup.write_text(setup_script(k.netgen_setup))
    lay = Path(layout_spice).resolve()
    sch = Path(schematic_spice).resolve()
    for p in (lay, sch):
        if not p.is_file():
            raise SignoffError(f"netlist {p} missing")
    ref = rd / "reference.spice"
    ref.write_text(reference_netlist(sch.read_text(errors="replace"),
                                     [k.device_models[r] for r in FET_ROLES if r in k.device_models]))
    txt, js = rd / "out.txt", rd / "out.json"
    for p in (txt, js):
        if p.exists():
            p.unlink()
    log = rd / "netgen.log"
    try:
        with open(log, "w") as fo, open(os.devnull) as fi:
            proc = subprocess.run([exe, "-batch", "lvs", f"{lay} {cell}", f"{ref} {cell}",
                                   setup.name, txt.name, "-json"],
                                  cwd=rd, stdin=fi, stdout=fo, stderr=subprocess.STDOUT, timeout=timeout,
                                  env=dict(os.environ, PDK_ROOT=str(k.pdk_root)))
    except subprocess.TimeoutExpired as exc:
        raise SignoffError(f"netgen timed out after {timeout} s in {rd}") from exc
    except OSError as exc:
        raise SignoffError(f"netgen could not start: {exc}") from exc
    if proc.returncode != 0:
        raise SignoffError(f"netgen exited {proc.returncode}; see {log}")
    check_setup_log(log.read_text(errors="replace"), log)
    for p in (txt, js):
        if not p.is_file():
            raise SignoffError(f"netgen wrote no {p}")
    return txt, js


def run_lvs(mag_dir, cell: str, schematic_spice, report_dir, *, provenance: str, kit: str = "sky130A",
            timeout: float = DEFAULT_TIMEOUT) -> LvsResult:
    """Extract <mag_dir>/<cell>.mag, compare with schematic_spice; files go to report_dir.

    provenance (one non-empty line: the command and commit of the run) is written in lvs_summary.txt.
    """
    provenance = check_provenance(provenance)
    rd = Path(report_dir).resolve()
    summary = rd / "lvs_summary.txt"
    if summary.exists():
        summary.unlink()          # a summary from an earlier run never stands for this one
    sch = Path(schematic_spice)
    if not sch.is_file():
        raise SignoffError(f"schematic netlist {sch} missing")
    lay = extract_layout_netlist(mag_dir, cell, rd, kit=kit, timeout=timeout)
    txt, js = run_netgen(lay, sch, cell, rd / "netgen", kit=kit, timeout=timeout)
    res = judge_files(cell, txt, js, lay, sch)
    summary.write_text(
        f"irtad-lvs-summary 2\ncell\t{cell}\nprovenance\t{provenance}\npassed\t{res.passed}\n"
        f"failed\t{','.join(res.failed) or '-'}\nreason\t{res.reason}\nend irtad-lvs-summary\n")
    return res


def main(argv: list[str] | None = None) -> int:
    """`python -m irtad.signoff.netgen_lvs MAG_DIR CELL SCHEMATIC REPORT_DIR`.

    Exit 0 on a clean match, 1 on a mismatch (failed terms printed), 2 when LVS could not
    run or its output could not be parsed.
    """
    ap = argparse.ArgumentParser(prog="irtad.signoff.netgen_lvs")
    ap.add_argument("mag_dir"); ap.add_argument("cell")
    ap.add_argument("schematic"); ap.add_argument("report_dir")
    ap.add_argument("--kit", default="sky130A")
    argv = sys.argv[1:] if argv is None else list(argv)
    ns = ap.parse_args(argv)
    return exit_status("LVS", lambda: run_lvs(ns.mag_dir, ns.cell, ns.schematic, ns.report_dir, kit=ns.kit,
                                              provenance=command_provenance("irtad.signoff.netgen_lvs", argv)))


if __name__ == "__main__":
    sys.exit(main())

"""Flattened parasitic extraction (R and C) of a Magic cell, or of a GDS layout, into a netlist ngspice runs.

What differs per kit (the layout file Magic reads, the port order, device size units, the MIM reference cell,
the model includes of the load check, the device check) is in irtad.signoff.magic_pex_kits, read from the kit
file. The corrections below were found on sky130A; on ihp-sg13g2 (magicrc ihp-sg13g2.magicrc, Magic reading the
KLayout writer's GDS) small test layouts (tests/test_signoff_pex_sg13g2.py, closed forms from the deck's
extract file) show:
- the extresist double count occurs the same way (two Metal1 wires 50 x 1 um at 1 um: Magic's rnode capacitance
  of a wire is its 1.512 fF coupling, which would raise its 4.579 fF ground C by 33 %): corrected as below;
- MIM (cap_cmim, the SG13_dev cmim PCell): no Metal5/TopMetal1 area coupling over the device (the deck's cap1
  plane lies between them and shields: 100 um2 would add 4.27 fF at 10 x 10 um); the plates couple only at the
  edge (TopMetal1's 0.04 um overhang and its fringe onto the Metal5 rim: 0.823 fF at 10 x 10 um, 0.54 % of the
  model's 151.6 fF), which is the device cell's own coupling and is taken off as below, with the PCell drawn
  alone by KLayout as the reference cell; the device is extracted once (cap_cmim w l, PLUS = top plate), an
  ngspice AC run of the netlist gives the model's capacitance plus the top plate's ground C;
- rhigh: extracted w and l as drawn, body (bn) on the substrate node; the resistor body is a floating node of
  its own (0.66 fF to the substrate at w 0.5 l 5 um) that acts on nothing, while the model keeps its own body
  capacitance (0.58 fF at its default postsim=0; postsim=1 would drop 0.38 fF of it, expecting an extractor to
  add what Magic leaves floating): no correction; the load check and the benches need `.option rshunt`;
- internal nets of a GDS carry no label: extresist replaces such a net (a_<x>_<y>#) by rnodes and kills it, and
  ext2spice then drops all its coupling capacitors (48 nets, 460 capacitors, 222 fF on a test integrator GDS of
  the KLayout writer); restore_killed_coupling puts them back (none on sky130A, whose layout labels its nets).

Magic steps (flatten first: on a hierarchical cell extresist leaves devices on the old
nodes and marks C lines floating):
    run 1:  flatten <cell>_irtadflat; load <cell>_irtadflat; extract all
            extresist tolerance 10; extresist all
    run 2:  ext2spice lvs; ext2spice cthresh 0; ext2spice rthresh 0; ext2spice extresist on
            ext2spice -p <dir> -o <file> <cell>_irtadflat
            (options go in their own commands: `ext2spice -p dir <option>` would read the
            option word as a file name)
Between the two runs the .ext/.res.ext files are corrected for two double counts of
Magic 8.3.629 with the sky130A deck (correct_ext; report in <run_dir>/cap_corrections.txt):
- extresist adds every coupling capacitor of a net once more to that net's own total
  (ResReadCapacitor, "coupling capacitors are added twice, moving the capacitance to the
  substrate") and spreads that total over the net's rnodes as capacitance to ground, while
  ext2spice still writes the coupling capacitors and the net's ground capacitance: each
  resistively extracted net gets its whole coupling capacitance again to ground. The
  rnode capacitances are rescaled (same area shares) to the net's ground capacitance from
  the .ext, which then moves onto the rnodes (its lumped value is set to 0).
- The MIM cap's own plate-to-plate field: Magic counts met4 (top-plate strap) over met3
  (bottom plate) inside the device as a c0-c1 coupling capacitor (the capm plane sits out
  of order in the deck, so capm does not shield), in parallel with the device model, whose
  value is the calibrated terminal capacitance of the drawn device. The c0-c1 coupling of
  the generator cell extracted alone with the same deck (per w, l) is taken off the
  coupling between the device's two nets; coupling of the routing stays.
Independent check (check_against_lumped, a gate of run_pex; report in
<run_dir>/cap_check.txt and cap_net lines in the summary): the same flattened cell is
extracted again in a Magic run of its own without extresist (`extract all; ext2spice lvs;
ext2spice cthresh 0`, lumped C, so no artifact 1); for every net above 1 fF its ground C
and its coupling to each other net in the corrected R+C netlist (sub-nodes net.tN/net.nN
summed) must match the lumped netlist less the same MIM device-internal coupling, within
max(0.05 fF, 0.5 %, 2e-4 x the lumped line the MIM removal came from); otherwise the
netlist is rejected (passed False, kept as <out>.rejected). A comparison in which no net is
above 1 fF decides nothing and raises.
The flattened cell's .subckt is renamed back to <cell>, and its elements are put in canonical
order (canonical_order: sorted by their own content and numbered again), so that two extractions
of one layout give one netlist whatever order Magic wrote them in; the result must then:
- define exactly one `.subckt <cell>` with a `.ends`, ports equal to the schematic's in
  name and order;
- hold only X (kit device subcircuit calls, W/L plain micrometre numbers), R and C lines;
- load and run an operating point in ngspice with the kit's library (ngspice_load_check;
  always run: a netlist that fails it is kept as <out>.rejected and run_pex raises).
The netlist's first line is `* irtad: <provenance>` (what made it: the caller's command and
commit, one line). A summary (provenance, devices per model, number of R and C, total C,
floating C lines, the capacitance check per net) is written beside the netlist with an end
line; parse_summary fails on anything else.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SignoffError, check_provenance, command_provenance, exit_status
from .netgen_lvs import check_pins, subckt_ports
from .spice_text import logical_lines as _logical_lines
from .magic import (DEFAULT_TIMEOUT, PEX_KEYS, SignoffKit, check_cell_dir, check_gds_dir, load_cell_tcl,
                    load_gds_tcl, load_kit, run_magic, tcl_word)
from .magic_pex_kits import (PexKit, compare_units, device_units, draw_mim_references, gds_mim_ref_script, order_ports,
                              pex_kit)

FLAT_SUFFIX = "_irtadflat"
SUMMARY_HEADER = "irtad-pex-summary 1"
SUMMARY_END = "end irtad-pex-summary"
NG_SENTINEL = "IRTAD-NGSPICE-END"
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)


@dataclass
class PexResult:
    cell: str
    passed: bool
    reason: str = ""
    out_spice: Path | None = None
    ports: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)   # model -> count
    n_r: int = 0
    n_c: int = 0
    total_c: float = 0.0          # farad, sum of all C lines
    total_r: float = 0.0          # ohm, sum of all R lines (a size figure, not a path resistance)
    floating_c: int = 0           # C lines Magic marked '**FLOATING'
    load_checked: bool = False
    provenance: str = ""          # one line: what made the netlist (command, commit)
    cap_check: str = "not_run"    # pass / fail / not_run: R+C netlist against a lumped-C extraction
    cap_nets: dict = field(default_factory=dict)  # net -> CapCheck.net_summary (farad, ok)
    corrections: dict = field(default_factory=dict)  # CORRECTIONS name -> (nets or pairs corrected, farad taken off)


PROVENANCE_TAG = "* irtad: "


def spice_number(text: str) -> float:
    m = _NUM.match(text.strip())
    if not m:
        raise SignoffError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


# Device sizes (w=, l=) on an extracted X line, per the kit file's [kit] netlist_length_unit: plain micrometre
# numbers ("um", sky130A) within 0.01..1000 um, or SI lengths ("m", ihp-sg13g2: 0.5u, 1e-6) within 10 nm..1 mm.
_PLAIN = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SIZE_RANGE = {"um": (0.01, 1000.0), "m": (1e-8, 1e-3)}


def device_size(name: str, key: str, value: str, length_unit: str = "um") -> float:
    """The value of a w= or l= parameter in the kit's unit; raises on a unit slip or a garbled number."""
    if length_unit == "um":
        if not _PLAIN.fullmatch(value):
            raise SignoffError(f"device {name}: {key}={value} is not a plain micrometre number")
        val = float(value)
    elif length_unit == "m":
        try:
            val = spice_number(value)
        except SignoffError:
            raise SignoffError(f"device {name}: {key}={value} is not a SPICE length") from None
    else:
        raise SignoffError(f"unknown length unit {length_unit!r}")
    lo, hi = SIZE_RANGE[length_unit]
    if not (lo <= val <= hi):
        raise SignoffError(f"device {name}: {key}={value} is outside {lo:g}..{hi:g} {length_unit} (unit slip?)")
    return val


def parse_pex_netlist(text: str, cell: str, device_models, schematic_ports: list[str] | None = None,
                      length_unit: str = "um") -> PexResult:
    """Strict parse of the extracted netlist. Raises SignoffError on anything unexpected. length_unit: the kit
    file's netlist_length_unit, the unit of the devices' w= and l= (device_size)."""
    raw_lines = text.splitlines()
    floating = sum(1 for ln in raw_lines if re.match(r"^C", ln) and "**FLOATING" in ln)
    lines = _logical_lines(text)
    ports = subckt_ports(text, cell)
    models = set(device_models)
    inside = False
    done = False
    devices: dict[str, int] = {}
    n_r = n_c = 0
    total_c = total_r = 0.0
    names = set()
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside or done:
                raise SignoffError(f"more than one .subckt in the extracted netlist: {line!r}")
            if words[1] != cell:
                raise SignoffError(f"extracted netlist defines .subckt {words[1]}, expected {cell}")
            inside = True
            continue
        if head == ".ends":
            if not inside:
                raise SignoffError(".ends without .subckt")
            inside, done = False, True
            continue
        if head == ".end":
            continue
        if not inside:
            raise SignoffError(f"line outside .subckt {cell}: {line!r}")
        name = words[0]
        if name in names:
            raise SignoffError(f"element {name} defined twice")
        names.add(name)
        letter = name[0].upper()
        if letter == "X":
            pos = [w for w in words[1:] if "=" not in w]
            kv = [w for w in words[1:] if "=" in w]
            if len(pos) < 3 or words[1:][len(pos):] != kv:
                raise SignoffError(f"bad device line {line!r}")
            model = pos[-1]
            if model not in models:
                raise SignoffError(f"device {name} calls {model}, not a kit device model")
            params = {}
            for w in kv:
                k, v = w.split("=", 1)
                params[k.lower()] = v
            for k in ("w", "l"):
                if k in params:
                    device_size(name, k, params[k], length_unit)
            if "l" not in params:
                raise SignoffError(f"device {name} has no l=")
            devices[model] = devices.get(model, 0) + 1
        elif letter in ("R", "C"):
            if len(words) != 4:
                raise SignoffError(f"bad {letter} line {line!r}")
            val = spice_number(words[3])
            if val < 0:
                raise SignoffError(f"negative value on {line!r}")
            if letter == "R":
                n_r += 1
                total_r += val
            else:
                n_c += 1
                total_c += val
        else:
            raise SignoffError(f"unknown element letter in extracted netlist: {line!r}")
    if inside or not done:
        raise SignoffError(f".subckt {cell} has no .ends (truncated?)")
    if not devices:
        raise SignoffError("extracted netlist holds no devices")
    res = PexResult(cell=cell, passed=True, ports=ports, devices=devices, n_r=n_r, n_c=n_c,
                    total_c=total_c, total_r=total_r, floating_c=floating)
    if schematic_ports is not None:
        ok, msg = check_pins(ports, schematic_ports)
        if not ok:
            res.passed = False
            res.reason = msg
            return res
    res.reason = f"{sum(devices.values())} devices, {n_r} R, {n_c} C, total C {total_c * 1e15:.3f} fF"
    return res


# The corrections run_pex applies, as logged on the summary's `correction` lines: name, then the number of
# nets (pairs of nets, capacitors) corrected and the capacitance taken off (put back) in fF: correct_ext's two
# and restore_killed_coupling's. All are written by run_pex on every kit, with 0 when a correction found nothing
# to do; a summary written before these lines existed has none.
CORRECTIONS = ("extresist_coupling_to_ground", "mim_device_plate_coupling", "extresist_killed_net_coupling")


def correction_totals(report: list[str]) -> dict[str, tuple[int, float]]:
    """{correction name: (nets or net pairs, farad taken off)} from correct_ext's report lines: per net, the rnode
    capacitance extresist wrote (its coupling once more) is what the first correction takes off; per MIM pair,
    the device-internal coupling taken off. A line of neither form raises."""
    out = {n: [0, 0.0] for n in CORRECTIONS}
    section = None
    for ln in report:
        if ln.startswith("# extresist"):
            section = CORRECTIONS[0]
            continue
        if ln.startswith("# MIM"):
            section = CORRECTIONS[1]
            continue
        parts = ln.split("\t")
        if section is None or len(parts) != 5:
            raise SignoffError(f"correction report: unexpected line {ln!r}")
        try:
            taken = float(parts[2]) if section == CORRECTIONS[0] else float(parts[3])
        except ValueError:
            raise SignoffError(f"correction report: garbled line {ln!r}") from None
        if taken > 0:
            out[section][0] += 1
            out[section][1] += taken * 1e-18
    return {k: (v[0], v[1]) for k, v in out.items()}


def format_summary(res: PexResult) -> str:
    reason = res.reason.replace("\t", " ").replace("\n", " ")
    lines = [SUMMARY_HEADER, f"cell\t{res.cell}", f"provenance\t{check_provenance(res.provenance)}",
             f"passed\t{res.passed}", f"reason\t{reason}", f"ports\t{' '.join(res.ports)}"]
    for m in sorted(res.devices):
        lines.append(f"device\t{m}\t{res.devices[m]}")
    lines += [f"n_r\t{res.n_r}", f"n_c\t{res.n_c}", f"total_c_farad\t{res.total_c:.6e}",
              f"total_r_ohm\t{res.total_r:.6e}", f"floating_c\t{res.floating_c}",
              f"load_checked\t{res.load_checked}", f"cap_check\t{res.cap_check}"]
    # per compared net: ground C (R+C, lumped), coupling sum (R+C, lumped), worst |diff|, ok; fF
    for n in sorted(res.cap_nets):
        *vals, ok = res.cap_nets[n]
        lines.append("cap_net\t" + "\t".join([n] + [f"{v * 1e15:.5f}" for v in vals] + [str(ok)]))
    for n in CORRECTIONS:
        if n in res.corrections:
            count, farad = res.corrections[n]
            lines.append(f"correction\t{n}\t{count}\t{farad * 1e15:.5f}")
    lines.append(SUMMARY_END)
    return "\n".join(lines) + "\n"


def parse_summary(text: str) -> dict:
    """Parse a summary written by format_summary; a missing or garbled line raises."""
    lines = text.splitlines()
    if not lines or lines[0] != SUMMARY_HEADER:
        raise SignoffError("PEX summary: missing header")
    if lines[-1] != SUMMARY_END:
        raise SignoffError("PEX summary: missing end line (truncated?)")
    out: dict = {"devices": {}, "cap_nets": {}, "corrections": {}}
    for line in lines[1:-1]:
        parts = line.split("\t")
        key = parts[0]
        if key in out or (key == "device" and len(parts) > 1 and parts[1] in out["devices"]) or \
                (key == "cap_net" and len(parts) > 1 and parts[1] in out["cap_nets"]) or \
                (key == "correction" and len(parts) > 1 and parts[1] in out["corrections"]):
            raise SignoffError(f"PEX summary: line given twice: {line!r}")
        try:
            if key == "device" and len(parts) == 3:
                out["devices"][parts[1]] = int(parts[2])
            elif key in ("n_r", "n_c", "floating_c") and len(parts) == 2:
                out[key] = int(parts[1])
            elif key in ("total_c_farad", "total_r_ohm") and len(parts) == 2:
                out[key] = float(parts[1])
            elif key in ("cell", "ports") and len(parts) == 2:
                out[key] = parts[1] if key == "cell" else parts[1].split()
            elif key in ("load_checked", "passed") and len(parts) == 2 and parts[1] in ("True", "False"):
                out[key] = parts[1] == "True"
            elif key in ("reason", "provenance") and len(parts) == 2:
                out[key] = parts[1]
            elif key == "cap_check" and len(parts) == 2 and parts[1] in ("pass", "fail", "not_run"):
                out[key] = parts[1]
            elif key == "cap_net" and len(parts) == 8 and parts[7] in ("True", "False"):
                out["cap_nets"][parts[1]] = tuple(float(v) * 1e-15 for v in parts[2:7]) + (parts[7] == "True",)
            elif key == "correction" and len(parts) == 4 and parts[1] in CORRECTIONS:
                count, farad = int(parts[2]), float(parts[3]) * 1e-15
                if count < 0 or not farad >= 0:
                    raise ValueError
                out["corrections"][parts[1]] = (count, farad)
            else:
                raise ValueError
        except ValueError:
            raise SignoffError(f"PEX summary: unparsed line {line!r}") from None
    for key in ("cell", "provenance", "passed", "reason", "ports", "n_r", "n_c", "total_c_farad", "total_r_ohm",
                "floating_c", "load_checked", "cap_check"):
        if key not in out:
            raise SignoffError(f"PEX summary: no {key} line")
    if not out["provenance"].strip():
        raise SignoffError("PEX summary: empty provenance line")
    if out["passed"] and not (out["load_checked"] and out["cap_check"] == "pass"):
        raise SignoffError("PEX summary: passed without the ngspice load check and the capacitance check")
    if not out["devices"]:
        raise SignoffError("PEX summary: no device lines")
    if out["cap_check"] == "pass" and (not out["cap_nets"] or not all(v[-1] for v in out["cap_nets"].values())):
        raise SignoffError("PEX summary: cap_check pass without agreeing cap_net lines")
    return out


def flat_extract_tcl(mag_dir: Path, cell: str, ext_dir: Path, layout: str = "mag") -> str:
    """Load the cell (from <cell>.mag, or <cell>.gds with layout "gds"), flatten it into <cell>_irtadflat and
    extract that into ext_dir."""
    flat = cell + FLAT_SUFFIX
    load = load_gds_tcl(mag_dir, cell) if layout == "gds" else load_cell_tcl(mag_dir, cell)
    return load + f"""
flatten {tcl_word(flat)}
load {tcl_word(flat)}
select top cell
extract path {tcl_word(ext_dir)}
extract all
"""


def pex_script(mag_dir: Path, cell: str, ext_dir: Path, layout: str = "mag") -> str:
    """Run 1: flatten, extract, extresist (writes <flat>.ext and <flat>.res.ext in ext_dir)."""
    return flat_extract_tcl(mag_dir, cell, ext_dir, layout) + """extresist tolerance 10
extresist all
"""


def ext2spice_script(cell: str, ext_dir: Path, out_spice: Path) -> str:
    """Run 2: netlist the (corrected) .ext/.res.ext files of the flattened cell."""
    flat = cell + FLAT_SUFFIX
    return f"""
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p {tcl_word(ext_dir)} -o {tcl_word(out_spice)} {tcl_word(flat)}
"""


MIMREF_PREFIX = "irtad_mimref"


def mim_ref_script(generator: str, sizes: list[tuple[str, str]], ref_dir: Path) -> str:
    """One generator MIM cap per size, alone in its own cell, flattened and extracted with
    the same deck (ref_dir/<MIMREF_PREFIX>_<i>_flat.ext).  sizes: (w, l) in um strings."""
    out = ["drc off", f"extract path {tcl_word(ref_dir)}"]
    for i, (w, l) in enumerate(sizes):
        c = f"{MIMREF_PREFIX}_{i}"
        out += [f"cellname create {c}", f"load {c}", "box values 0 0 0 0",
                f"magic::gencell sky130::{generator} {c}_dev w {w} l {l} nx 1 ny 1",
                "select top cell", f"flatten {c}_flat", f"load {c}_flat", "select top cell",
                "extract all"]
    return "\n".join(out) + "\n"


def mim_references(mim_model: str, sizes, ref_dir: Path, magic_dir: Path, timeout: float = DEFAULT_TIMEOUT,
                   kit="sky130A", pk: PexKit | None = None) -> dict[tuple[str, str], float]:
    """Extract the MIM device cell alone per (w, l) (internal units as in the .ext, 200 per um)
    in one Magic run; {(w, l): c0-c1 coupling in aF}. The .ext of sizes[i] is
    ref_dir/<MIMREF_PREFIX>_<i>_flat.ext. The cell: Magic's generator (mim_ref_script), or on a kit whose
    layout is a GDS (pk.layout "gds") the kit's PCell drawn by KLayout (magic_pex_kits.draw_mim_references)."""
    ref_dir = Path(ref_dir).resolve()
    ref_dir.mkdir(parents=True, exist_ok=True)
    for p in ref_dir.glob("*.ext"):
        p.unlink()
    um = [(f"{int(w) / 200:.3f}", f"{int(l) / 200:.3f}") for w, l in sizes]
    if pk is not None and pk.layout == "gds":
        k = kit if isinstance(kit, SignoffKit) else load_kit(kit, require=PEX_KEYS)
        gds = draw_mim_references(pk, k.pdk_root, um, ref_dir, MIMREF_PREFIX, timeout)
        run_magic(gds_mim_ref_script(gds, len(um), MIMREF_PREFIX, ref_dir), magic_dir, timeout, kit=kit)
    else:
        run_magic(mim_ref_script(mim_model, um, ref_dir), magic_dir, timeout, kit=kit)
    mim_ref: dict[tuple[str, str], float] = {}
    for i, size in enumerate(sizes):
        rp = ref_dir / f"{MIMREF_PREFIX}_{i}_flat.ext"
        if not rp.is_file():
            raise SignoffError(f"MIM reference extraction wrote no {rp}")
        w, l, c = mim_intrinsic_coupling(rp.read_text(errors="replace"), mim_model)
        if (w, l) != size:
            raise SignoffError(f"MIM reference for w={size[0]} l={size[1]} came out as w={w} l={l}")
        mim_ref[size] = c
    return mim_ref


_EXT_NODE = re.compile(r'^((?:node|substrate)\s+"([^"]+)"\s+\S+\s+)(\S+)(\s.*)$')
_EXT_CAP = re.compile(r'^cap\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)\s*$')
_RNODE = re.compile(r'^(rnode\s+"([^"]+)"\s+\S+\s+)(\S+)(\s.*)$')
NEG_TOL_AF = 1e-3     # aF: a .ext value below -NEG_TOL_AF is a negative capacitance (Magic prints -0)


def _ext_float(word: str, line: str) -> float:
    try:
        v = float(word)
    except ValueError:
        raise SignoffError(f"garbled number {word!r} in extraction line {line!r}") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise SignoffError(f"non-finite number {word!r} in extraction line {line!r}")
    return v


def ext_mim_devices(ext_text: str, model: str) -> list[tuple[str, str, str, str]]:
    """(w, l, c0 net, c1 net) of every MIM device line of a .ext text (w, l as written)."""
    out = []
    for ln in ext_text.splitlines():
        w = ln.split()
        if len(w) < 3 or w[0] != "device" or w[2] != model:
            continue
        params = dict(t.split("=", 1) for t in w if "=" in t and not t.startswith('"'))
        names = re.findall(r'"([^"]*)"', ln)
        if "w" not in params or "l" not in params or len(names) != 3:
            raise SignoffError(f"unexpected MIM device line in .ext: {ln!r}")
        if not (params["w"].isdigit() and params["l"].isdigit()):
            raise SignoffError(f"MIM device w/l not integer internal units in .ext: {ln!r}")
        out.append((params["w"], params["l"], names[1], names[2]))
    return out


def ext_coupling(ext_text: str) -> dict[frozenset, float]:
    """Coupling capacitance (aF, as written) per unordered pair of nodes of a .ext text.
    A `cap` line that does not read as `cap "a" "b" <number>` raises."""
    caps: dict[frozenset, float] = {}
    for ln in ext_text.splitlines():
        if not ln.startswith("cap"):
            continue
        m = _EXT_CAP.match(ln)
        if not m:
            raise SignoffError(f"garbled cap line in .ext: {ln!r}")
        k = frozenset((m.group(1), m.group(2)))
        caps[k] = caps.get(k, 0.0) + _ext_float(m.group(3), ln)
    return caps


def ext_substrate(ext_text: str) -> str:
    """Name of the substrate node of a .ext text (exactly one `substrate` line)."""
    names = [m.group(2) for m in map(_EXT_NODE.match, ext_text.splitlines())
             if m and m.group(1).startswith("substrate")]
    if len(names) != 1:
        raise SignoffError(f".ext holds {len(names)} substrate lines, expected 1")
    return names[0]


def mim_intrinsic_coupling(ref_ext_text: str, model: str) -> tuple[str, str, float]:
    """(w, l, c0-c1 coupling in aF) of a reference .ext holding one MIM device alone.

    The generator cell's met4 strap over its met3 plate always gives a plate-to-plate
    coupling line with this deck: a reference without one, or with a value not above 0,
    is a failed reference extraction (raises), never a removal of zero."""
    devs = ext_mim_devices(ref_ext_text, model)
    if len(devs) != 1:
        raise SignoffError(f"MIM reference extraction holds {len(devs)} devices, expected 1")
    w, l, a, b = devs[0]
    if a == b:
        raise SignoffError("MIM reference device has both plates on one node")
    caps = ext_coupling(ref_ext_text)
    k = frozenset((a, b))
    if k not in caps:
        raise SignoffError(f"MIM reference extraction (w={w} l={l}) has no coupling between its plates {a} and {b}")
    if not caps[k] > 0:
        raise SignoffError(f"MIM reference extraction (w={w} l={l}): plate coupling {caps[k]:g} aF is not above 0")
    return w, l, caps[k]


def mim_removal(ext_text: str, mim_model: str, mim_ref: dict[tuple[str, str], float]) -> dict[frozenset, float]:
    """Device-internal c0-c1 coupling (aF) to take off per pair of nets: the sum over the MIM
    devices between them of the reference value for their (w, l). A size without a reference
    raises; a device with both plates on one net contributes nothing."""
    remove: dict[frozenset, float] = {}
    if not mim_model:
        return remove
    for w, l, a, b in ext_mim_devices(ext_text, mim_model):
        if (w, l) not in mim_ref:
            raise SignoffError(f"no MIM reference extraction for w={w} l={l}")
        if a == b:
            continue
        k = frozenset((a, b))
        remove[k] = remove.get(k, 0.0) + mim_ref[(w, l)]
    return remove


def correct_ext(ext_text: str, res_text: str, mim_model: str,
                mim_ref: dict[tuple[str, str], float]) -> tuple[str, str, list[str]]:
    """Undo the two double counts described in the module docstring.

    Returns the corrected .ext and .res.ext texts and report lines.  Raises SignoffError
    when the files do not show the known pattern (rnode capacitances of a net summing to
    its coupling capacitance), so that a changed Magic is noticed, not corrected twice."""
    ground: dict[str, float] = {}
    for ln in ext_text.splitlines():
        m = _EXT_NODE.match(ln)
        if m:
            ground[m.group(2)] = ground.get(m.group(2), 0.0) + _ext_float(m.group(3), ln)
        elif ln.startswith(("node", "substrate")):
            raise SignoffError(f"garbled node line in .ext: {ln!r}")
    for name, gnd in ground.items():
        # Magic writes -0 and rounding-sized negatives; a real negative total is not a capacitance
        if gnd < -NEG_TOL_AF:
            raise SignoffError(f"net {name}: negative ground capacitance {gnd:g} aF in the .ext")
    couple_sum: dict[str, float] = {}
    for k, v in ext_coupling(ext_text).items():
        for n in k:
            couple_sum[n] = couple_sum.get(n, 0.0) + v
    # rnode -> original net
    rsum: dict[str, float] = {}
    rpos: dict[str, float] = {}     # sum of the non-negative rnode values (the area shares)
    rcount: dict[str, int] = {}
    owner: dict[str, str] = {}
    for ln in res_text.splitlines():
        m = _RNODE.match(ln)
        if not m:
            if ln.startswith("rnode"):
                raise SignoffError(f"garbled rnode line in .res.ext: {ln!r}")
            continue
        name = m.group(2)
        _ext_float(m.group(3), ln)
        base = name if name in ground else re.sub(r"\.[tn]\d+$", "", name)
        if base not in ground and base + "#" in ground:
            base += "#"     # an unlabelled net: Magic's .ext names it a_<x>_<y>#, extresist's rnodes a_<x>_<y>.tN
        if base not in ground:
            raise SignoffError(f".res.ext rnode {name!r} belongs to no node of the .ext")
        owner[name] = base
        rsum[base] = rsum.get(base, 0.0) + float(m.group(3))
        rpos[base] = rpos.get(base, 0.0) + max(float(m.group(3)), 0.0)
        rcount[base] = rcount.get(base, 0) + 1
    report = ["# extresist ground capacitance (aF): net, rnodes, rnode sum as written by Magic, "
              "net coupling sum, net ground C from .ext (= rnode sum after correction)"]
    scale: dict[str, float] = {}
    for base in sorted(rsum):
        s, k, gnd = rsum[base], couple_sum.get(base, 0.0), ground[base]
        tol = 1e-4 * max(s, k) + 1e-3 * rcount[base] + 1e-3
        if abs(s - k) > tol:
            raise SignoffError(f"extresist capacitance of net {base}: rnodes sum {s:g} aF, coupling "
                               f"sum {k:g} aF, ground {gnd:g} aF: not the pattern this flow corrects")
        if rpos[base] > 0:
            # Magic writes a few slightly negative rnode values (label points): they get 0
            scale[base] = max(gnd, 0.0) / rpos[base]
        report.append(f"{base}\t{rcount[base]}\t{s:.6g}\t{k:.6g}\t{gnd if base in scale else 0.0:.6g}")
    new_res = []
    for ln in res_text.splitlines():
        m = _RNODE.match(ln)
        if m and owner[m.group(2)] in scale:
            v = max(float(m.group(3)), 0.0) * scale[owner[m.group(2)]]
            ln = f"{m.group(1)}{v:.9g}{m.group(4)}"
        new_res.append(ln)
    # MIM device-internal plate coupling
    remove = mim_removal(ext_text, mim_model, mim_ref)
    report.append("# MIM device-internal c0-c1 coupling taken off (aF): net a, net b, coupling as "
                  "extracted, taken off, left")
    caps = ext_coupling(ext_text)
    for k in sorted(remove, key=sorted):
        have = caps.get(k, 0.0)
        if remove[k] > have * (1 + 1e-6) + 1e-3:
            raise SignoffError(f"MIM nets {sorted(k)}: coupling {have:g} aF is below the devices' own "
                               f"{remove[k]:g} aF (layout differs from the generator cell?)")
        report.append(f"{chr(9).join(sorted(k))}\t{have:.6g}\t{remove[k]:.6g}\t{max(have - remove[k], 0.0):.6g}")
    new_ext = []
    left = dict(remove)
    for ln in ext_text.splitlines():
        m = _EXT_NODE.match(ln)
        if m and m.group(2) in scale:
            ln = f"{m.group(1)}0{m.group(4)}"
        m = _EXT_CAP.match(ln)
        if m:
            k = frozenset((m.group(1), m.group(2)))
            if left.get(k, 0.0) > 0:
                v = float(m.group(3))
                take = min(v, left[k])
                left[k] -= take
                ln = f'cap "{m.group(1)}" "{m.group(2)}" {v - take:.9g}'
        new_ext.append(ln)
    return "\n".join(new_ext) + "\n", "\n".join(new_res) + "\n", report


# ---------------------------------------------------------------------------------------
# Independent check of the corrected R+C netlist against a lumped-C extraction
#
# The same flattened cell is extracted again in a Magic run of its own (fresh .ext, no
# extresist, no correction; `ext2spice lvs; ext2spice cthresh 0`): it has neither the
# extresist double count (artifact 1) nor any of this flow's edits.  For every net with more
# than CAP_CHECK_MIN_F in either netlist, its capacitance to ground (the substrate node) and
# its coupling to each other net must agree between the R+C netlist (sub-nodes net.tN /
# net.nN summed onto net) and the lumped one after the same MIM device-internal coupling
# (mim_removal of the lumped .ext) is taken off.  What legitimately differs between the two
# is rounding: ext2spice prints each C value to 5 significant digits (at most 5e-5 of the
# line), the correction writes %.9g.  Seen on the integrator: at most 3 aF (outn-sump, what
# is left of a 330.6 fF MIM-pair line printed as 0.33061p), 0.2 aF on any ground C.
# Tolerance: |a - b| <= max(CAP_CHECK_ABS_F, CAP_CHECK_REL * max(|a|, |b|),
# CAP_CHECK_ROUND * lumped value before the MIM removal): the last term is 4x the rounding
# bound of the line the MIM removal is taken from (66 aF on the 330.6 fF pair).  It must
# stay well below the artifacts the check guards against: artifact 1 would add a net's
# whole coupling to its ground C, on the integrator's compared nets at least 0.22 fF (inp,
# inn), 4.4x the 0.05 fF floor (a 2 % / 0.5 fF tolerance would let it pass on inp, inn and
# the resistor-chain nets); artifact 2 is 14.5..327 fF per MIM pair.
CAP_CHECK_MIN_F = 1e-15
CAP_CHECK_ABS_F = 0.05e-15
CAP_CHECK_REL = 0.005
CAP_CHECK_ROUND = 2e-4
GROUND = "ground"
_SUBNODE = re.compile(r"\.[tn]\d+$")


def base_net(node: str) -> str:
    """Net of an extresist sub-node (net.t3, net.n12 -> net); other names unchanged, but for the '#' that ends
    the name of an unlabelled net (a_1_2# -> a_1_2, the name its sub-nodes a_1_2.tN carry)."""
    return _SUBNODE.sub("", node).removesuffix("#")


@dataclass
class NetCaps:
    ground: dict = field(default_factory=dict)     # net -> farad to the ground nodes
    couple: dict = field(default_factory=dict)     # net -> {other net -> farad}
    nodes: set = field(default_factory=set)        # every net named on a C, R or X line
    self_c: float = 0.0                            # farad between sub-nodes of one net (ignored)

    def total(self, net: str) -> float:
        return self.ground.get(net, 0.0) + sum(self.couple.get(net, {}).values())


def netlist_caps(text: str, ground_nodes) -> NetCaps:
    """Ground and coupling capacitance per net of an extracted netlist (lumped or R+C).

    Sub-nodes are summed onto their net (base_net). Raises on a garbled C or R line and on
    an R line between two different nets (the sub-node naming would then be wrong)."""
    gnd = set(ground_nodes)
    out = NetCaps()
    n_c = 0
    for line in _logical_lines(text):
        words = line.split()
        letter = words[0][0].upper()
        if words[0].startswith("."):
            continue
        if letter == "X":
            pos = [w for w in words[1:] if "=" not in w]
            out.nodes.update(base_net(w) for w in pos[:-1])   # the last positional word is the model
            continue
        if letter not in ("C", "R"):
            raise SignoffError(f"unexpected line in extracted netlist: {line!r}")
        if len(words) != 4:
            raise SignoffError(f"bad {letter} line {line!r}")
        a, b = base_net(words[1]), base_net(words[2])
        out.nodes.update((a, b))
        val = spice_number(words[3])
        if letter == "R":
            if a != b and not (a in gnd and b in gnd):
                raise SignoffError(f"R line between two nets {a} and {b}: {line!r}")
            continue
        n_c += 1
        if val < 0:
            raise SignoffError(f"negative C line {line!r}")
        if a == b or (a in gnd and b in gnd):
            out.self_c += val
            continue
        for x, y in ((a, b), (b, a)):
            if x in gnd:
                continue
            if y in gnd:
                out.ground[x] = out.ground.get(x, 0.0) + val
            else:
                out.couple.setdefault(x, {})
                out.couple[x][y] = out.couple[x].get(y, 0.0) + val
    if n_c == 0:
        raise SignoffError("extracted netlist holds no C line")
    for n in gnd:
        out.nodes.discard(n)
    return out


@dataclass
class CapRow:
    net: str
    other: str          # GROUND or the other net
    rc: float | None    # farad in the corrected R+C netlist (None: net absent there)
    lumped: float | None  # farad in the lumped netlist after the MIM removal (None: absent)
    tol: float

    @property
    def ok(self) -> bool:
        return self.rc is not None and self.lumped is not None and abs(self.rc - self.lumped) <= self.tol


@dataclass
class CapCheck:
    passed: bool
    rows: list            # CapRow, nets in order, GROUND first then partners by size
    failures: list        # text per failed row
    nets: list            # compared nets
    mim_removed: dict     # frozenset pair -> farad taken off the lumped coupling
    self_c: tuple = (0.0, 0.0)   # farad between sub-nodes of one net (rc, lumped), not compared

    def net_summary(self, net: str) -> tuple:
        """(ground rc, ground lumped, coupling rc, coupling lumped, worst |diff|, ok), farad;
        nan for the side a net is missing on (and for its worst difference)."""
        nan = float("nan")
        rows = [r for r in self.rows if r.net == net]
        g = next(r for r in rows if r.other == GROUND)
        if g.rc is None or g.lumped is None:
            return (nan if g.rc is None else g.rc, nan if g.lumped is None else g.lumped, nan, nan, nan, False)
        crc = sum(r.rc for r in rows if r.other != GROUND)
        clu = sum(r.lumped for r in rows if r.other != GROUND)
        worst = max(abs(r.rc - r.lumped) for r in rows)
        return g.rc, g.lumped, crc, clu, worst, all(r.ok for r in rows)

    def worst(self) -> tuple[float, str, str]:
        """(|rc - lumped| in farad, net, other) of the row that differs most, over the rows
        present on both sides; raises when there is none."""
        both = [r for r in self.rows if r.rc is not None and r.lumped is not None]
        if not both:
            raise SignoffError("capacitance check: no row present in both netlists")
        r = max(both, key=lambda r: abs(r.rc - r.lumped))
        return abs(r.rc - r.lumped), r.net, r.other


def cap_tolerance(a: float, b: float, abs_f: float = CAP_CHECK_ABS_F, rel: float = CAP_CHECK_REL,
                  gross: float = 0.0) -> float:
    """Allowed |a - b| (farad); gross: the lumped value before the MIM removal (0 if none)."""
    return max(abs_f, rel * max(abs(a), abs(b)), CAP_CHECK_ROUND * abs(gross))


def compare_caps(rc_text: str, lumped_text: str, ground_nodes, mim_removed_f: dict | None = None, *,
                 min_total: float = CAP_CHECK_MIN_F, abs_f: float = CAP_CHECK_ABS_F,
                 rel: float = CAP_CHECK_REL) -> CapCheck:
    """Compare the corrected R+C netlist with the lumped one (module comment above).

    mim_removed_f: farad per frozenset pair of nets, taken off the lumped coupling (a pair
    absent from the lumped netlist, or left below -tolerance, raises).  A net above
    min_total on one side that the other netlist does not name fails its rows."""
    rc = netlist_caps(rc_text, ground_nodes)
    lu = netlist_caps(lumped_text, ground_nodes)
    removed = dict(mim_removed_f or {})
    gross: dict[frozenset, float] = {}
    for k, v in removed.items():
        a, b = sorted(k)
        have = lu.couple.get(a, {}).get(b)
        if have is None:
            raise SignoffError(f"MIM pair {a}-{b} has no coupling in the lumped netlist")
        left = have - v
        gross[k] = have
        if left < -cap_tolerance(0.0, 0.0, abs_f, rel, have):
            raise SignoffError(f"MIM pair {a}-{b}: lumped coupling {have * 1e15:.4g} fF is below the "
                               f"devices' own {v * 1e15:.4g} fF")
        lu.couple[a][b] = lu.couple[b][a] = max(left, 0.0)
    nets = sorted(n for n in rc.nodes | lu.nodes if max(rc.total(n), lu.total(n)) > min_total)
    if not nets:
        raise SignoffError(f"capacitance check: no net above {min_total * 1e15:g} fF in either netlist "
                           f"(nothing compared)")
    rows: list[CapRow] = []
    failures: list[str] = []
    for n in nets:
        in_rc, in_lu = n in rc.nodes, n in lu.nodes
        others = set(rc.couple.get(n, {})) | set(lu.couple.get(n, {}))
        pairs = [(GROUND, rc.ground.get(n, 0.0), lu.ground.get(n, 0.0))]
        pairs += sorted(((o, rc.couple.get(n, {}).get(o, 0.0), lu.couple.get(n, {}).get(o, 0.0)) for o in others),
                        key=lambda t: (-max(t[1], t[2]), t[0]))
        for other, a, b in pairs:
            tol = cap_tolerance(a, b, abs_f, rel, gross.get(frozenset((n, other)), 0.0))
            row = CapRow(n, other, a if in_rc else None, b if in_lu else None, tol)
            rows.append(row)
            if row.ok:
                continue
            if not in_rc or not in_lu:
                failures.append(f"net {n} is missing in the {'R+C' if not in_rc else 'lumped'} netlist")
                break
            failures.append(f"net {n} {'ground' if other == GROUND else 'to ' + other}: R+C "
                            f"{a * 1e15:.4f} fF, lumped {b * 1e15:.4f} fF, differ by "
                            f"{abs(a - b) * 1e15:.4f} fF > {row.tol * 1e15:.4f} fF")
    return CapCheck(passed=not failures, rows=rows, failures=failures, nets=nets, mim_removed=removed,
                    self_c=(rc.self_c, lu.self_c))


def format_cap_check(chk: CapCheck) -> str:
    """The full comparison as a text report (one line per net and capacitance)."""
    out = [f"# irtad pex capacitance check: corrected R+C netlist against a lumped-C extraction "
           f"of the same flattened cell; {'PASS' if chk.passed else 'FAIL'}",
           f"# tolerance |rc - lumped| <= max({CAP_CHECK_ABS_F * 1e15:g} fF, {CAP_CHECK_REL * 100:g} % of "
           f"the larger, {CAP_CHECK_ROUND:g} x the lumped coupling before a MIM removal); nets above "
           f"{CAP_CHECK_MIN_F * 1e15:g} fF: {len(chk.nets)}",
           f"# C between sub-nodes of one net (not compared): R+C {chk.self_c[0] * 1e15:.4f} fF, "
           f"lumped {chk.self_c[1] * 1e15:.4f} fF"]
    for k in sorted(chk.mim_removed, key=sorted):
        out.append(f"# MIM device-internal coupling taken off the lumped {'-'.join(sorted(k))}: "
                   f"{chk.mim_removed[k] * 1e15:.4f} fF")
    out.append("# net\tother\trc_fF\tlumped_fF\tdiff_fF\ttol_fF\tok")
    f = lambda v: "absent" if v is None else f"{v * 1e15:.5f}"
    for r in chk.rows:
        d = "-" if r.rc is None or r.lumped is None else f"{(r.rc - r.lumped) * 1e15:+.5f}"
        out.append(f"{r.net}\t{r.other}\t{f(r.rc)}\t{f(r.lumped)}\t{d}\t{r.tol * 1e15:.5f}\t{r.ok}")
    for msg in chk.failures:
        out.append(f"FAIL {msg}")
    out.append("end irtad pex capacitance check")
    return "\n".join(out) + "\n"


def check_against_lumped(rc_text: str, lumped_text: str, lumped_ext_text: str, rc_substrate: str,
                         mim_model: str, mim_ref: dict[tuple[str, str], float]) -> CapCheck:
    """The gate run_pex applies: compare_caps with ground = the substrate node of the lumped
    .ext (it must be the R+C extraction's too) and the lumped coupling less the MIM
    device-internal coupling of the lumped .ext's own MIM devices (mim_ref, aF)."""
    sub = ext_substrate(lumped_ext_text)
    if sub != rc_substrate:
        raise SignoffError(f"substrate node differs: lumped extraction {sub!r}, R+C extraction {rc_substrate!r}")
    removed: dict[frozenset, float] = {}
    for k, v in mim_removal(lumped_ext_text, mim_model, mim_ref).items():
        key = frozenset(base_net(n) for n in k)      # the netlists' names of the .ext's nets
        removed[key] = removed.get(key, 0.0) + v * 1e-18
    return compare_caps(rc_text, lumped_text, {base_net(sub)}, removed)


def lumped_script(mag_dir: Path, cell: str, ext_dir: Path, out_spice: Path, layout: str = "mag") -> str:
    """Independent lumped-C extraction of the same flattened cell: no extresist, no correction."""
    flat = cell + FLAT_SUFFIX
    return flat_extract_tcl(mag_dir, cell, ext_dir, layout) + f"""ext2spice lvs
ext2spice cthresh 0
ext2spice -p {tcl_word(ext_dir)} -o {tcl_word(out_spice)} {tcl_word(flat)}
"""


_KILLNODE = re.compile(r'^killnode\s+"([^"]+)"\s*$')


def restore_killed_coupling(netlist: str, ext_text: str, res_text: str) -> tuple[str, int, float]:
    """Put back the coupling capacitors ext2spice drops for nets extresist killed.

    extresist replaces an unlabelled net (.ext name a_<x>_<y>#) by rnodes a_<x>_<y>.tN/.nN and writes
    `killnode "a_<x>_<y>#"`; a labelled net keeps an rnode of its own name (at its label), to which ext2spice
    attaches the net's coupling capacitors. A killed net has no such rnode, and Magic 8.3.629's ext2spice writes
    none of its coupling capacitors (seen on SG13G2 GDS layouts, whose internal nets carry no label: the
    capacitance check against the lumped extraction then fails by the whole coupling of each such net). Here each
    .ext `cap` line (as corrected) of a killed net is written again as a C line at that net's rnode of largest
    capacitance (the same lumped attachment Magic makes at a label), before the subcircuit's `.ends`.
    Returns (netlist, capacitors added, farad added). A killed net without rnodes, or a C line that names a
    killed net (Magic no longer dropping them: not the pattern this corrects), raises."""
    killed = {m.group(1) for m in map(_KILLNODE.match, res_text.splitlines()) if m}
    if not killed:
        return netlist, 0, 0.0
    best: dict[str, tuple[float, str]] = {}
    for ln in res_text.splitlines():
        m = _RNODE.match(ln)
        if not m:
            continue
        name = m.group(2)
        base = re.sub(r"\.[tn]\d+$", "", name)
        net = base if base in killed else base + "#" if base + "#" in killed else None
        if net is None:
            continue
        cand = (_ext_float(m.group(3), ln), name)
        if net not in best or (cand[0], cand[1]) > best[net]:
            best[net] = cand
    bare = [n for n in killed if n not in best]
    if bare:
        raise SignoffError(f"extresist killed net {bare[0]} but wrote no rnode for it")
    for line in _logical_lines(netlist):
        words = line.split()
        if words[0][:1].upper() == "C" and (set(words[1:3]) & killed):
            raise SignoffError(f"ext2spice wrote a capacitor of a killed net ({line!r}): not the pattern "
                               f"restore_killed_coupling corrects")
    added = []
    total = 0.0
    for k, v in sorted(ext_coupling(ext_text).items(), key=lambda kv: sorted(kv[0])):
        if not (k & killed) or v <= 0:
            continue
        a, b = sorted(k) if len(k) == 2 else (next(iter(k)),) * 2
        na, nb = best[a][1] if a in killed else a, best[b][1] if b in killed else b
        added.append(f"C_irtad{len(added)} {na} {nb} {v * 1e-3:.9g}f")
        total += v * 1e-18
    if not added:
        return netlist, 0, 0.0
    lines = netlist.split("\n")
    ends = [i for i, ln in enumerate(lines) if ln.strip().lower().split()[:1] == [".ends"]]
    if len(ends) != 1:
        raise SignoffError(f"restoring killed nets' coupling: {len(ends)} .ends lines in Magic's netlist")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]), len(added), total


def rename_flat_subckt(text: str, cell: str) -> str:
    flat = cell + FLAT_SUFFIX
    pat = re.compile(rf"^(\.subckt\s+){re.escape(flat)}(?=\s)", re.I | re.M)
    new, n = pat.subn(rf"\g<1>{cell}", text)
    if n != 1:
        raise SignoffError(f"expected one .subckt {flat} in Magic's output, found {n}")
    body = "\n".join(ln for ln in new.splitlines() if not ln.lstrip().startswith("*"))
    if re.search(rf"(?<![\w]){re.escape(flat)}(?![\w])", body):
        raise SignoffError(f"{flat} still named elsewhere in the extracted netlist")
    return new


_ELEMENT_GROUPS = {"X": 0, "R": 1, "C": 2}


def _element_key(line: str) -> tuple[tuple, str]:
    """(sort key, the line without its name) of one X, R or C element line of an extracted netlist. An R or C
    line's two nodes are written in sorted order (both elements are symmetric)."""
    words = line.split()
    letter = words[0][:1].upper()
    if letter == "X":
        pos = [w for w in words[1:] if "=" not in w]
        if len(pos) < 2 or words[1:1 + len(pos)] != pos:
            raise SignoffError(f"canonical order: bad device line {line!r}")
        rest = words[1:]
        return (0, pos[-1], tuple(pos[:-1]), tuple(words[1 + len(pos):])), " ".join(rest)
    if len(words) < 4:
        raise SignoffError(f"canonical order: bad {letter} line {line!r}")
    a, b = sorted(words[1:3])
    rest = [a, b, *words[3:]]
    return (_ELEMENT_GROUPS[letter], a, b, spice_number(words[3]), tuple(words[3:])), " ".join(rest)


def _content(line: str) -> tuple:
    """What an element line says apart from its name: its letter, its words, an R or C line's two nodes as a set
    (the check of canonical_order, written apart from its sort key)."""
    words = line.split()
    if words[0][:1].upper() in "RC":
        return (words[0][:1].upper(), tuple(sorted(words[1:3])), tuple(words[3:]))
    return (words[0][:1].upper(), tuple(words[1:]))


def canonical_order(text: str, cell: str) -> str:
    """The extracted netlist with the elements of `.subckt <cell>` in an order of their own content only.

    Magic 8.3 writes the coupling capacitors of one layout in another order on each extraction, and ngspice
    sums the elements' terms in the order it reads them: the same circuit in two orders differs in the last
    bits of each run, enough to change where a transient ends on this kit's xhigh_po model (the integrator's
    measure.py, "The operating point"). Here the elements are sorted: devices (X) by model, nodes and
    parameters, then R and then C lines by their two nodes (each line's two nodes written in sorted order) and
    value; each letter is numbered again from 0 in that order. Lines outside the subcircuit stay as they are
    (so does the `.subckt` line with its own continuation lines); an element's '+' continuation lines are
    joined to it. Two extractions of one layout then give one text apart from the values Magic itself writes
    differently (extresist's rnode capacitances, in their last digit). A comment or an element other than X,
    R or C inside the subcircuit, a second subcircuit or a missing `.ends` raises SignoffError; so does any
    change of the elements themselves (checked: the same multiset of lines without their names)."""
    lines = text.split("\n")
    starts = [i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", ln.strip(), re.I)]
    if len(starts) != 1:
        raise SignoffError(f"canonical order: {len(starts)} lines `.subckt {cell}`, expected 1")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].strip().lower().split()[:1] == [".ends"]]
    if not ends:
        raise SignoffError(f"canonical order: .subckt {cell} has no .ends")
    end = ends[0]
    while start + 1 < end and lines[start + 1].strip().startswith("+"):
        start += 1      # the .subckt line's own continuation (more ports) stays with it
    elements: list[str] = []
    for raw in lines[start + 1:end]:
        s = raw.strip()
        if not s:
            continue
        if s.startswith("+"):
            if not elements:
                raise SignoffError(f"canonical order: continuation line with nothing to continue: {raw!r}")
            elements[-1] += " " + s[1:].strip()
            continue
        if s.startswith("*") or s[0].upper() not in _ELEMENT_GROUPS:
            raise SignoffError(f"canonical order: line {raw!r} in .subckt {cell} is not an X, R or C element")
        elements.append(s)
    keyed = sorted((_element_key(s) for s in elements), key=lambda t: t[0])
    count: dict[str, int] = {}
    body = []
    for (group, *_), rest in keyed:
        letter = "XRC"[group]
        body.append(f"{letter}{count.get(letter, 0)} {rest}")
        count[letter] = count.get(letter, 0) + 1
    if sorted(map(_content, elements)) != sorted(map(_content, body)):
        raise SignoffError("canonical order changed the elements of the netlist")
    return "\n".join(lines[:start + 1] + body + lines[end:])


def ngspice_load_check(pex_spice, cell: str, ports: list[str], run_dir, *, kit: str = "sky130A",
                       corner: str = "tt", timeout: float = 600.0) -> None:
    """Prove ngspice loads the netlist with the kit's library: an operating point of the cell
    with every port tied to ground through 1 MOhm (bench-only ideal elements). Raises on failure:
    a missing netlist, kit library or spiceinit, no ngspice on PATH, a non-zero exit, an error
    line in ngspice's output, or no end line.

    The models: a kit whose [models] style is "combined" (sky130A) has one library, whose `corner` section is
    included; a "sections" kit (ihp-sg13g2) includes one section of each of its FET, R and C libraries for the
    corner (irtad.corners.corner_lib) and runs with its [models] env (PDK) set."""
    import tomllib
    net = Path(pex_spice)
    if not net.is_file() or net.stat().st_size == 0:
        raise SignoffError(f"ngspice load check: extracted netlist {net} missing or empty")
    k = load_kit(kit, require=PEX_KEYS)
    exe = shutil.which("ngspice")
    if exe is None:
        raise SignoffError("ngspice not found on PATH")
    kit_data = tomllib.loads((Path(__file__).resolve().parent.parent / "kits" / f"{kit}.toml").read_text())
    run_env = dict(os.environ, OMP_NUM_THREADS="1")
    if kit_data.get("models", {}).get("style") == "sections":
        from ..corners import CornerError, corner_lib
        from ..kit import KitError
        from ..ngspice import NgspiceError, kit_environment
        try:
            lib_lines = corner_lib(kit, corner, pdk_root=k.pdk_root).rstrip("\n")
            run_env.update(kit_environment(kit))
        except (CornerError, KitError, NgspiceError) as exc:
            raise SignoffError(f"ngspice load check: kit {kit} models: {exc}") from exc
        run_env["PDK_ROOT"] = str(k.pdk_root)
        try:
            spinit = k.pdk_root / kit_data["models"]["spiceinit"]
        except KeyError as exc:
            raise SignoffError(f"kit file lacks [models] {exc}") from exc
        model_files = (spinit,)
    else:
        try:
            lib = k.pdk_root / kit_data["models"]["library"]
            spinit = k.pdk_root / kit_data["models"]["spiceinit"]
        except KeyError as exc:
            raise SignoffError(f"kit file lacks [models] {exc}") from exc
        lib_lines = f".lib {lib} {corner}"
        model_files = (lib, spinit)
    for p in model_files:
        if not p.is_file():
            raise SignoffError(f"kit model file {p} missing")
    rd = Path(run_dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    (rd / ".spiceinit").write_text(spinit.read_text() + "\nset num_threads=1\n")
    nodes = " ".join(f"n_{i}" for i in range(len(ports)))
    ties = "\n".join(f"Rtie{i} n_{i} 0 1meg" for i in range(len(ports)))
    deck = rd / "load_check.cir"
    deck.write_text(f"""* irtad: ngspice load check of the extracted {cell}
{lib_lines}
.include {Path(pex_spice).resolve()}
.option rshunt=1e12
Xdut {nodes} {cell}
{ties}
.control
op
echo "{NG_SENTINEL}"
.endc
.end
""")
    log = rd / "load_check.log"
    try:
        with open(log, "w") as fo, open(os.devnull) as fi:
            proc = subprocess.run([exe, "-b", deck.name], cwd=rd, stdin=fi, stdout=fo,
                                  stderr=subprocess.STDOUT, timeout=timeout, env=run_env)
    except subprocess.TimeoutExpired as exc:
        raise SignoffError(f"ngspice load check timed out after {timeout} s") from exc
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SignoffError(f"ngspice load check exited {proc.returncode}; see {log}")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|unknown subckt|could not find|singular matrix|no such|not found|"
                        r"simulation\(s\) aborted|unrecognized", ln, re.I)]
    if bad:
        raise SignoffError(f"ngspice load check printed: {bad[:3]} (see {log})")
    if NG_SENTINEL not in text.splitlines():
        raise SignoffError(f"ngspice load check did not reach its end line (see {log})")


def run_pex(mag_dir, cell: str, out_spice, schematic_spice, *, provenance: str, kit: str = "sky130A",
            run_dir=None, timeout: float = DEFAULT_TIMEOUT) -> PexResult:
    """Flattened R+C extraction of <mag_dir>/<cell>.mag (or <cell>.gds on a kit whose layout writer is KLayout's:
    irtad.signoff.magic_pex_kits) into out_spice (`.subckt <cell>`).

    schematic_spice gives the required port order (on a GDS layout the ports are put in it by name). provenance (one line: the command and
    commit that ran it) heads the netlist as `* irtad: <provenance>` and is a line of the
    summary. Writes <out_spice>.summary. run_dir (default <out_spice>.d) holds Magic's
    script, logs and .ext files, and the ngspice load check (always run).
    """
    provenance = check_provenance(provenance)
    k = load_kit(kit, require=PEX_KEYS)
    pk = pex_kit(kit)
    d = check_gds_dir(mag_dir, cell) if pk.layout == "gds" else check_cell_dir(mag_dir, cell)
    sch = Path(schematic_spice)
    if not sch.is_file():
        raise SignoffError(f"schematic netlist {sch} missing")
    sch_ports = subckt_ports(sch.read_text(errors="replace"), cell)
    out = Path(out_spice).resolve()
    rd = Path(run_dir).resolve() if run_dir else out.with_name(out.name + ".d")
    ext_dir = rd / "ext"
    ext_dir.mkdir(parents=True, exist_ok=True)
    raw = rd / f"{cell}{FLAT_SUFFIX}.spice"
    for p in (raw, out, out.with_name(out.name + ".summary"), out.with_name(out.name + ".rejected"),
              out.with_name(out.name + ".unchecked")):
        if p.exists():
            p.unlink()
    flat = cell + FLAT_SUFFIX
    for p in ext_dir.glob("*.ext"):
        p.unlink()
    run_magic(pex_script(d, cell, ext_dir, pk.layout), rd / "magic", timeout, kit=k)
    ext_p, res_p = ext_dir / f"{flat}.ext", ext_dir / f"{flat}.res.ext"
    for p in (ext_p, res_p):
        if not p.is_file() or p.stat().st_size == 0:
            raise SignoffError(f"Magic wrote no {p}")
    ext_text, res_text = ext_p.read_text(errors="replace"), res_p.read_text(errors="replace")
    # independent lumped-C extraction of the same flattened cell (capacitance check below)
    lump_dir = rd / "lumped"
    lump_dir.mkdir(parents=True, exist_ok=True)
    for p in list(lump_dir.glob("*.ext")) + list(lump_dir.glob("*.spice")):
        p.unlink()
    lump_spice = lump_dir / f"{flat}_lumped.spice"
    run_magic(lumped_script(d, cell, lump_dir, lump_spice, pk.layout), rd / "magic_lumped", timeout, kit=k)
    lump_ext = lump_dir / f"{flat}.ext"
    for p in (lump_ext, lump_spice):
        if not p.is_file() or p.stat().st_size == 0:
            raise SignoffError(f"lumped extraction wrote no {p}")
    mim_model = k.device_models.get("mimcap")
    mim_ref: dict[tuple[str, str], float] = {}
    if mim_model:
        sizes = sorted({(w, l) for w, l, _, _ in ext_mim_devices(ext_text, mim_model)})
        if sizes:
            mim_ref = mim_references(mim_model, sizes, rd / "mimref", rd / "magic_mimref", timeout, k, pk)
    new_ext, new_res, report = correct_ext(ext_text, res_text, mim_model or "", mim_ref)
    (ext_dir / f"{flat}.ext.magic").write_text(ext_text)
    (ext_dir / f"{flat}.res.ext.magic").write_text(res_text)
    ext_p.write_text(new_ext)
    res_p.write_text(new_res)
    (rd / "cap_corrections.txt").write_text("\n".join(report) + "\n")
    corrections = correction_totals(report)
    run_magic(ext2spice_script(cell, ext_dir, raw), rd / "magic_ext2spice", timeout, kit=k)
    if not raw.is_file() or raw.stat().st_size == 0:
        raise SignoffError(f"ext2spice wrote no netlist {raw}")
    magic_text, n_restored, c_restored = restore_killed_coupling(raw.read_text(errors="replace"), new_ext, new_res)
    corrections["extresist_killed_net_coupling"] = (n_restored, c_restored)
    text = PROVENANCE_TAG + provenance + "\n" + rename_flat_subckt(magic_text, cell)
    if pk.layout == "gds":
        text = order_ports(text, cell, sch_ports)      # a GDS carries no port order (magic_pex_kits)
    # parsed as Magic wrote it (its errors name Magic's lines), then put in canonical order and parsed again
    parse_pex_netlist(text, cell, k.device_models.values(), sch_ports, pk.length_unit)
    text = canonical_order(text, cell)
    res = parse_pex_netlist(text, cell, k.device_models.values(), sch_ports, pk.length_unit)
    res.provenance = provenance
    res.corrections = corrections
    if res.passed and pk.layout == "gds":
        # Magic's reading of the GDS is checked by no LVS run (magic_pex_kits): its devices against the schematic's
        models = k.device_models.values()
        diff = compare_units(device_units(sch.read_text(errors="replace"), cell, models, pk.length_unit),
                             device_units(text, cell, models, pk.length_unit))
        if diff:
            res.passed = False
            res.reason = "devices differ from the schematic's: " + "; ".join(diff[:3])
    out.parent.mkdir(parents=True, exist_ok=True)
    if not res.passed:
        # a netlist whose ports differ from the schematic's is kept aside, never at out_spice
        rejected = out.with_name(out.name + ".rejected")
        rejected.write_text(text)
        res.out_spice = rejected
        out.with_name(out.name + ".summary").write_text(format_summary(res))
        return res
    chk = check_against_lumped(text, lump_spice.read_text(errors="replace"), lump_ext.read_text(errors="replace"),
                               ext_substrate(ext_text), mim_model or "", mim_ref)
    (rd / "cap_check.txt").write_text(format_cap_check(chk))
    res.cap_check = "pass" if chk.passed else "fail"
    res.cap_nets = {n: chk.net_summary(n) for n in chk.nets}
    if chk.passed:
        worst, wnet, wother = chk.worst()
        res.reason += (f"; C against a lumped extraction: {len(chk.nets)} nets agree "
                       f"(worst {worst * 1e15:.3f} fF, {wnet} {'ground' if wother == GROUND else 'to ' + wother})")
    else:
        res.passed = False
        res.reason = (f"C of the R+C netlist disagrees with a lumped extraction ({len(chk.failures)} values; "
                      f"see {rd / 'cap_check.txt'}): " + "; ".join(chk.failures[:3]))
        rejected = out.with_name(out.name + ".rejected")
        rejected.write_text(text)
        res.out_spice = rejected
        out.with_name(out.name + ".summary").write_text(format_summary(res))
        return res
    # the load check runs on the netlist under a name of its own; only a netlist that passed
    # it is moved to out_spice (one that fails is kept as <out>.rejected)
    unchecked = out.with_name(out.name + ".unchecked")
    unchecked.write_text(text)
    try:
        ngspice_load_check(unchecked, cell, res.ports, rd / "ngspice", kit=kit)
    except SignoffError:
        os.replace(unchecked, out.with_name(out.name + ".rejected"))
        raise
    os.replace(unchecked, out)
    res.out_spice = out
    res.load_checked = True
    summary = out.with_name(out.name + ".summary")
    summary.write_text(format_summary(res))
    return res


def main(argv: list[str] | None = None) -> int:
    """`python -m irtad.signoff.magic_pex LAYOUT_DIR CELL SCHEMATIC OUT_SPICE [--kit KIT]` (LAYOUT_DIR holds
    <CELL>.mag, or <CELL>.gds on a kit whose layout writer is KLayout's).

    Exit 0 when the netlist is written and checked, 1 when its ports or its capacitance
    check fail, 2 when extraction or a check could not run or be parsed (also a netlist
    ngspice does not load). The provenance line is this command line and the commit.
    """
    args = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="irtad.signoff.magic_pex")
    ap.add_argument("mag_dir"); ap.add_argument("cell")
    ap.add_argument("schematic"); ap.add_argument("out_spice")
    ap.add_argument("--kit", default="sky130A")
    ns = ap.parse_args(args)
    return exit_status("PEX", lambda: run_pex(ns.mag_dir, ns.cell, ns.out_spice, ns.schematic,
                                              provenance=command_provenance("irtad.signoff.magic_pex", args),
                                              kit=ns.kit))


if __name__ == "__main__":
    sys.exit(main())

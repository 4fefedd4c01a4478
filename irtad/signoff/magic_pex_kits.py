"""What Magic's extraction (irtad.signoff.magic_pex) does differently per kit, read from the kit file.

The kit file's [kit] layout_tool says which layout writer drew the cell, and so what the extraction reads:

| layout_tool | layout file      | Magic reads it with       | port order of the netlist            | MIM reference cell            |
|-------------|------------------|---------------------------|--------------------------------------|-------------------------------|
| magic       | <cell>.mag       | `load` (path search)      | the writer's `port make` order       | the kit's Magic generator     |
| klayout     | <cell>.gds       | `gds read`, then `load`   | put in the schematic's order by name | the layout's own MIM leaf cells|

Reasons: a GDS file carries text labels but no port order, so the .subckt line Magic writes lists the ports in
an order of its own; the names are the schematic's (a missing or extra name still fails the port check), and
only their order is set from the schematic. The MIM device-internal plate coupling is measured on the device
cell exactly as drawn: on SKY130 the layout script draws the MIM with Magic's own generator, so a generator
cell of the same w, l is that cell; on SG13G2 the device is the kit's SG13_dev `cmim` PCell, which Magic has no
generator for, but the GDS holds each PCell variant as a leaf cell, which is extracted alone (gds_mim_ref_script).

The kit file's [kit] netlist_length_unit says how device sizes are written: "um" (sky130A: plain micrometre
numbers under the library's `.option scale`) or "m" (ihp-sg13g2: SI, w=1u). Magic's ext2spice writes each
kit's own convention with the kit's magicrc (`ext2spice scale off` in ihp-sg13g2.magicrc); parse_pex_netlist
checks the sizes in that unit.

The ngspice load check includes the kit's models by the kit file's [models] style: "combined" (one library, the
tt section) or "sections" (irtad.corners.corner_lib of the tt corner, the kit's .spiceinit and [models] env).
"""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import SignoffError
from .magic import KITS_DIR, tcl_word

# [kit] layout_tool -> the layout file the extraction reads (see the table above)
LAYOUT_INPUTS = {"magic": "mag", "klayout": "gds"}
LENGTH_UNITS = ("um", "m")


@dataclass(frozen=True)
class PexKit:
    name: str
    layout: str            # "mag" or "gds"
    length_unit: str       # "um" or "m"
    models_style: str      # "combined" or "sections"
    data: dict             # the whole kit file


def pex_kit(kit: str) -> PexKit:
    """The extraction's per-kit choices from the kit file; raise SignoffError on a missing or unknown value."""
    path = KITS_DIR / f"{kit}.toml"
    if not path.is_file():
        raise SignoffError(f"no kit file for kit {kit!r} (looked for {path})")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SignoffError(f"kit file {path} unreadable: {exc}") from exc
    k = data.get("kit", {})
    tool = k.get("layout_tool")
    if tool not in LAYOUT_INPUTS:
        raise SignoffError(f"kit file {path.name}: [kit] layout_tool {tool!r} is not one the extraction reads "
                           f"({sorted(LAYOUT_INPUTS)})")
    unit = k.get("netlist_length_unit")
    if unit not in LENGTH_UNITS:
        raise SignoffError(f"kit file {path.name}: [kit] netlist_length_unit {unit!r} is not one of {LENGTH_UNITS}")
    style = data.get("models", {}).get("style")
    if style not in ("combined", "sections"):
        raise SignoffError(f"kit file {path.name}: [models] style {style!r} is not 'combined' or 'sections'")
    return PexKit(name=kit, layout=LAYOUT_INPUTS[tool], length_unit=unit, models_style=style, data=data)


GDS_REF_PREFIX = "irtad_mimref_gds"
GDS_REF_LINE = re.compile(r"^IRTAD-MIMREF (\d+) (.+)$")


def gds_mim_ref_script(layout_dir: Path, cell: str, ref_dir: Path) -> str:
    """Read <cell>.gds and extract every leaf cell of it (no child cells, not empty, not <cell> itself) alone,
    flattened into <GDS_REF_PREFIX>_<i>, into ref_dir; print `IRTAD-MIMREF <i> <cell name>` for each. The caller
    keeps those holding exactly one MIM device and nothing else (magic_pex.gds_mim_references)."""
    g = tcl_word(Path(layout_dir) / f"{cell}.gds")
    return f"""
gds read {g}
extract path {tcl_word(ref_dir)}
set irtad_i 0
foreach irtad_c [cellname list allcells] {{
  if {{$irtad_c eq {tcl_word(cell)} || [string match {{$$$*}} $irtad_c] || [string match {{(*}} $irtad_c]}} continue
  if {{[llength [cellname list children $irtad_c]] > 0}} continue
  load $irtad_c
  select top cell
  set irtad_bb [box values]
  if {{[lindex $irtad_bb 2] <= [lindex $irtad_bb 0] || [lindex $irtad_bb 3] <= [lindex $irtad_bb 1]}} continue
  flatten {GDS_REF_PREFIX}_$irtad_i
  load {GDS_REF_PREFIX}_$irtad_i
  select top cell
  extract all
  puts "IRTAD-MIMREF $irtad_i $irtad_c"
  incr irtad_i
}}
"""


def order_ports(text: str, cell: str, schematic_ports: list[str]) -> str:
    """The netlist with the `.subckt <cell>` line's ports in the schematic's order, when they are the same names
    (each once); otherwise unchanged, for the port check to reject. The line's '+' continuations are joined."""
    lines = text.split("\n")
    idx = [i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", ln.strip(), re.I)]
    if len(idx) != 1:
        raise SignoffError(f"port order: {len(idx)} lines `.subckt {cell}`, expected 1")
    start = end = idx[0]
    words = lines[start].split()
    while end + 1 < len(lines) and lines[end + 1].strip().startswith("+"):
        end += 1
        words += lines[end].strip()[1:].split()
    ports = words[2:]
    if len(set(ports)) != len(ports) or sorted(ports) != sorted(schematic_ports):
        return text
    return "\n".join(lines[:start] + [" ".join(words[:2] + list(schematic_ports))] + lines[end + 1:])

"""What Magic's extraction (irtad.signoff.magic_pex) does differently per kit, read from the kit file.

The kit file's [kit] layout_tool says which layout writer drew the cell, and so what the extraction reads:

| layout_tool | file       | Magic reads it with     | netlist port order            | MIM reference cell     | devices checked |
|-------------|------------|-------------------------|-------------------------------|------------------------|-----------------|
| magic       | <cell>.mag | `load` (path search)    | the writer's `port make`      | Magic's generator      | by netgen's LVS |
| klayout     | <cell>.gds | `gds read`, then `load` | the schematic's, by name      | the PCell, by KLayout  | here            |

Reasons: a GDS file carries text labels but no port order, so the .subckt line Magic writes lists the ports in
an order of its own; the names are the schematic's (a missing or extra name still fails the port check), and
only their order is set from the schematic. The MIM device-internal plate coupling is measured on the device
cell exactly as drawn: on SKY130 the layout script draws the MIM with Magic's own generator, so a generator
cell of the same w, l is that cell; on SG13G2 the device is the kit's SG13_dev `cmim` PCell (the writer's GDS is
flat), so KLayout draws that PCell alone at each w, l (draw_mim_references) and Magic extracts it
(gds_mim_ref_script).

The kit file's [kit] netlist_length_unit says how device sizes are written: "um" (sky130A: plain micrometre
numbers under the library's `.option scale`) or "m" (ihp-sg13g2: SI, w=1u). Magic's ext2spice writes each
kit's own convention with the kit's magicrc (`ext2spice scale off` in ihp-sg13g2.magicrc); parse_pex_netlist
checks the sizes in that unit.

On a GDS layout the extraction also compares the devices with the schematic's (device_units, compare_units): on
sky130A netgen's LVS compares Magic's own extraction of the .mag, so a device Magic reads wrongly fails LVS;
on ihp-sg13g2 LVS is KLayout's, and Magic's reading of the GDS is checked by nobody else. Per model, the
schematic's units (m x ng each, of width w/ng: the SG13G2 models and PCells take the total width) must be the
extracted devices (one per finger, m= and ng= as written), with equal w and l within 1e-3 relative.

The ngspice load check includes the kit's models by the kit file's [models] style: "combined" (one library, the
tt section) or "sections" (irtad.corners.corner_lib of the tt corner, the kit's .spiceinit and [models] env).
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import SignoffError
from .magic import read_kit_file, tcl_word
from .spice_text import logical_lines as _logical_lines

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
    path, data = read_kit_file(kit)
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


KLAYOUT_SENTINEL = "IRTAD-KLAYOUT-END"


def klayout_mim_ref_script(pcell: str, library: str, technology: str, sizes_um: list[tuple[str, str]],
                           out_gds: Path, prefix: str) -> str:
    """KLayout Python that draws the kit's MIM PCell once per (w, l) (um strings), each alone in a top cell
    <prefix>_<i>, writes them to out_gds and prints KLAYOUT_SENTINEL as its last act."""
    return f"""# irtad: MIM reference cells for the extraction (irtad.signoff.magic_pex_kits)
import klayout.db as db
ly = db.Layout()
ly.technology_name = {technology!r}
ly.dbu = 0.001
for i, (w, l) in enumerate({[(w, l) for w, l in sizes_um]!r}):
    top = ly.create_cell({prefix!r} + "_" + str(i))
    dev = ly.create_cell({pcell!r}, {library!r}, {{"w": w + "u", "l": l + "u"}})
    if dev is None:
        raise RuntimeError("no PCell {pcell} in library {library} (KLAYOUT_PATH?)")
    top.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
ly.write({str(out_gds)!r})
print({KLAYOUT_SENTINEL!r})
"""


def draw_mim_references(pk: PexKit, pdk_root: Path, sizes_um: list[tuple[str, str]], ref_dir: Path, prefix: str,
                        timeout: float = 600.0) -> Path:
    """Run KLayout in batch to draw the MIM reference cells (klayout_mim_ref_script) into ref_dir/mimref.gds,
    with the kit file's [signoff.pex_pcells] klayout_path (KLAYOUT_PATH, under PDK_ROOT), technology and library
    and its [devices.mimcap] pcell. Raises when any is missing, KLayout is not on PATH, times
    out, exits non-zero, or does not print its end line or write the file."""
    import os
    import shutil
    import subprocess

    so, dev = pk.data.get("signoff", {}).get("pex_pcells", {}), pk.data.get("devices", {}).get("mimcap", {})
    try:
        path, tech, lib, pcell = so["klayout_path"], so["technology"], so["library"], dev["pcell"]
    except (KeyError, TypeError) as exc:
        raise SignoffError(f"kit {pk.name}: the kit file's [signoff.pex_pcells] and [devices.mimcap] name no "
                           f"{exc} for the MIM reference cells") from None
    exe = shutil.which("klayout")
    if exe is None:
        raise SignoffError("klayout not found on PATH (it draws the MIM reference cells)")
    ref_dir.mkdir(parents=True, exist_ok=True)
    out = ref_dir / "mimref.gds"
    if out.exists():
        out.unlink()
    script = ref_dir / "mimref_klayout.py"
    script.write_text(klayout_mim_ref_script(pcell, lib, tech, sizes_um, out, prefix))
    env = dict(os.environ, KLAYOUT_PATH=str(Path(pdk_root) / path))
    log = ref_dir / "mimref_klayout.log"
    try:
        with open(log, "w") as fo:
            proc = subprocess.run([exe, "-zz", "-r", str(script)], cwd=ref_dir, stdin=subprocess.DEVNULL,
                                  stdout=fo, stderr=subprocess.STDOUT, timeout=timeout, env=env)
    except subprocess.TimeoutExpired as exc:
        raise SignoffError(f"klayout timed out after {timeout} s drawing the MIM references") from exc
    text = log.read_text(errors="replace")
    if proc.returncode != 0 or KLAYOUT_SENTINEL not in text.splitlines() or not out.is_file():
        raise SignoffError(f"klayout did not draw the MIM references (exit {proc.returncode}; see {log})")
    return out


def gds_mim_ref_script(gds: Path, n: int, prefix: str, ref_dir: Path) -> str:
    """Magic Tcl: read the reference GDS and extract each <prefix>_<i>, flattened into <prefix>_<i>_flat, into
    ref_dir (the file names of magic_pex.mim_ref_script's cells, so one parser reads both)."""
    out = [f"gds read {tcl_word(gds)}", f"extract path {tcl_word(ref_dir)}"]
    for i in range(n):
        c = f"{prefix}_{i}"
        out += [f"if {{[lsearch -exact [cellname list allcells] {c}] < 0}} {{ error \"IRTAD: no {c} in {gds.name}\" }}",
                f"load {c}", "select top cell", "expand", f"flatten {c}_flat", f"load {c}_flat", "select top cell",
                "extract all"]
    return "\n".join(out) + "\n"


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


UNIT_REL = 1e-3


def device_units(text: str, cell: str, models, length_unit: str, finger_keys=("ng", "nf")) -> dict[str, list]:
    """{model: sorted [(w, l), ...]} of the device units of `.subckt <cell>` in a netlist (schematic or
    extracted): each X line calling one of `models` counts m x fingers units of width w / fingers (w None when the
    line has none). Sizes are read in the kit's unit (magic_pex.device_size); a line that does not parse raises."""
    from .magic_pex import device_size        # the parser of the extraction module (no import cycle at load)

    models = set(models)
    out: dict[str, list] = {}
    inside = False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "x":
            continue
        pos = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if not pos or pos[-1] not in models:
            continue
        model = pos[-1]
        try:
            m = int(float(params.get("m", "1")))
            fingers = next((int(float(params[k])) for k in finger_keys if k in params), 1)
        except ValueError:
            raise SignoffError(f"device {words[0]}: m or fingers not a number in {line!r}") from None
        if m < 1 or fingers < 1:
            raise SignoffError(f"device {words[0]}: m or fingers below 1 in {line!r}")
        w = device_size(words[0], "w", params["w"], length_unit) / fingers if "w" in params else None
        if "l" not in params:
            raise SignoffError(f"device {words[0]} has no l= in {line!r}")
        l_ = device_size(words[0], "l", params["l"], length_unit)
        out.setdefault(model, []).extend([(w, l_)] * (m * fingers))
    for v in out.values():
        v.sort(key=lambda t: (t[0] or 0.0, t[1]))
    return out


def compare_units(schematic: dict[str, list], extracted: dict[str, list], rel: float = UNIT_REL) -> list[str]:
    """What differs between two device_units results (empty when they agree): a model on one side only, another
    number of units, or a unit whose w or l differs by more than rel (units paired in sorted order)."""
    out = []
    for model in sorted(set(schematic) | set(extracted)):
        a, b = schematic.get(model, []), extracted.get(model, [])
        if len(a) != len(b):
            out.append(f"{model}: {len(a)} units in the schematic, {len(b)} extracted")
            continue
        for (wa, la), (wb, lb) in zip(a, b):
            bad_w = (wa is None) != (wb is None) or (wa is not None and abs(wa - wb) > rel * max(wa, wb))
            if bad_w or abs(la - lb) > rel * max(la, lb):
                out.append(f"{model}: a unit w={wa:g} l={la:g} in the schematic against w={wb:g} l={lb:g} extracted"
                           if wa is not None and wb is not None else f"{model}: a unit's w differs ({wa} / {wb})")
                break
    return out

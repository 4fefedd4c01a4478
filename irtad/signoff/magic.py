"""Run Magic in batch, with a required sentinel line.

Magic exits 0 even on a Tcl error or a missing script, so a run counts only when the
sentinel line that the script prints at its very end is in the captured stdout.
run_magic appends that line (and `quit -noprompt`) to the caller's script; a Tcl error
part-way aborts the script before the sentinel, and the run raises SignoffError.

Kit data (magicrc, DRC style, netgen set-up, LVS tolerance) comes from the kit file's
[signoff] section, paths relative to $PDK_ROOT.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import SignoffError

SENTINEL = "IRTAD-MAGIC-END"
KITS_DIR = Path(__file__).resolve().parent.parent / "kits"
DEFAULT_PDK_ROOT = "/opt/pdk"
DEFAULT_TIMEOUT = 1800.0

# Lines Magic prints when a cell (top or child) could not be read: it then goes on with an
# empty cell, which would check clean. Any of these in a run is an error.
LOAD_FAILURE_PATTERNS = (
    re.compile(r"couldn't be read", re.I),
    re.compile(r"^Creating new cell", re.I | re.M),
    re.compile(r"Error while reading cell", re.I),
    re.compile(r"^Error", re.M),
)


@dataclass(frozen=True)
class SignoffKit:
    name: str
    pdk_root: Path
    magicrc: Path
    drc_style: str | None        # None only when the caller did not require it (load_kit's require)
    netgen_setup: Path | None
    lvs_tolerance: float | None
    device_models: dict  # device key -> model subcircuit name


# The [signoff] keys each Magic/netgen step needs: DRC and LVS need all four; the extraction needs only the
# magicrc (a kit whose DRC and LVS are KLayout's, such as ihp-sg13g2, has no DRC style or netgen set-up).
SIGNOFF_KEYS = ("magicrc", "drc_style", "netgen_setup", "lvs_tolerance")
PEX_KEYS = ("magicrc",)


def read_kit_file(kit: str) -> tuple[Path, dict]:
    """The path and contents of the kit file irtad/kits/<kit>.toml; SignoffError when it is missing or
    unreadable."""
    path = KITS_DIR / f"{kit}.toml"
    if not path.is_file():
        raise SignoffError(f"no kit file for kit {kit!r} (looked for {path})")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SignoffError(f"kit file {path} unreadable: {exc}") from exc
    return path, data


def load_kit(kit: str = "sky130A", pdk_root: str | os.PathLike | None = None,
             require: tuple[str, ...] = SIGNOFF_KEYS) -> SignoffKit:
    """Read the kit file's [signoff] section; raise SignoffError on anything missing. require: the keys the
    caller needs (all four by default); one that is not required and absent is None in the result."""
    path, data = read_kit_file(kit)
    so = data.get("signoff")
    if not isinstance(so, dict):
        raise SignoffError(f"kit file {path} has no [signoff] section")
    for key in require:
        if key not in so:
            raise SignoffError(f"kit file {path} [signoff] lacks {key!r}")
    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise SignoffError(f"kit file {path} has no [devices.*] tables")
    models = {}
    for key, dev in devices.items():
        if not isinstance(dev, dict) or "model" not in dev:
            raise SignoffError(f"kit file {path} [devices.{key}] lacks 'model'")
        models[key] = dev["model"]
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)
    return SignoffKit(
        name=kit,
        pdk_root=root,
        magicrc=root / so["magicrc"],
        drc_style=str(so["drc_style"]) if "drc_style" in so else None,
        netgen_setup=root / so["netgen_setup"] if "netgen_setup" in so else None,
        lvs_tolerance=float(so["lvs_tolerance"]) if "lvs_tolerance" in so else None,
        device_models=models,
    )


def tcl_word(text: str | os.PathLike) -> str:
    """Brace-quote a path or name for Tcl; refuse characters that would break the quoting."""
    s = str(text)
    if not s or re.search(r"[\s{}\\\[\]$\"]", s):
        raise SignoffError(f"refusing to pass {s!r} to Tcl (empty, whitespace or Tcl special characters)")
    return "{" + s + "}"


def check_cell_dir(mag_dir: str | os.PathLike, cell: str) -> Path:
    """The generator's folder must hold <cell>.mag written by Magic."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell or ""):
        raise SignoffError(f"bad cell name {cell!r}")
    d = Path(mag_dir).resolve()
    mag = d / f"{cell}.mag"
    if not mag.is_file():
        raise SignoffError(f"layout {mag} missing")
    head = mag.read_text(errors="replace").splitlines()[:1]
    if head != ["magic"]:
        raise SignoffError(f"{mag} does not start with the Magic header line 'magic'")
    return d


def load_cell_tcl(mag_dir: Path, cell: str) -> str:
    """Tcl that loads <cell> from mag_dir with the top cell selected and expanded.

    It fails (Tcl error, hence no sentinel) if the cell came from anywhere else or is empty.
    """
    d = tcl_word(mag_dir)
    c = tcl_word(cell)
    return f"""
path search [concat {d} [path search]]
load {c}
if {{[file normalize [cellname list filepath {c}]] ne [file normalize [file join {d} {c}]]}} {{
  error "IRTAD: cell {cell} was not read from {mag_dir}"
}}
select top cell
expand
set irtad_bb [box values]
if {{[lindex $irtad_bb 2] <= [lindex $irtad_bb 0] || [lindex $irtad_bb 3] <= [lindex $irtad_bb 1]}} {{
  error "IRTAD: cell {cell} is empty"
}}
"""


GDS_HEADER = bytes((0, 6, 0, 2))   # a GDSII stream opens with its HEADER record: length 6, type 0x00, data 0x02


def check_gds_dir(layout_dir: str | os.PathLike, cell: str) -> Path:
    """The KLayout writer's folder must hold <cell>.gds, a GDSII stream (it opens with the HEADER record)."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell or ""):
        raise SignoffError(f"bad cell name {cell!r}")
    d = Path(layout_dir).resolve()
    gds = d / f"{cell}.gds"
    if not gds.is_file():
        raise SignoffError(f"layout {gds} missing")
    with open(gds, "rb") as f:
        head = f.read(4)
    if head != GDS_HEADER:
        raise SignoffError(f"{gds} does not open with a GDSII HEADER record (not a GDS file?)")
    return d


def load_gds_tcl(layout_dir: Path, cell: str) -> str:
    """Tcl that reads <layout_dir>/<cell>.gds and loads <cell> with the top cell selected and expanded.

    It fails (Tcl error, hence no sentinel) if the file holds no cell of that name or the cell is empty."""
    g = tcl_word(Path(layout_dir) / f"{cell}.gds")
    c = tcl_word(cell)
    return f"""
gds read {g}
if {{[lsearch -exact [cellname list allcells] {c}] < 0}} {{
  error "IRTAD: {cell}.gds holds no cell {cell}"
}}
load {c}
select top cell
expand
set irtad_bb [box values]
if {{[lindex $irtad_bb 2] <= [lindex $irtad_bb 0] || [lindex $irtad_bb 3] <= [lindex $irtad_bb 1]}} {{
  error "IRTAD: cell {cell} is empty"
}}
"""


@dataclass
class MagicRun:
    run_dir: Path
    script: Path
    stdout_path: Path
    stderr_path: Path
    stdout: str
    stderr: str
    returncode: int


def run_magic(script_text: str, run_dir: str | os.PathLike, timeout: float = DEFAULT_TIMEOUT,
              *, kit: str | SignoffKit = "sky130A", check_load: bool = True) -> MagicRun:
    """Write script.tcl in run_dir and run Magic in batch there.

    The sentinel line and `quit -noprompt` are appended to script_text. Raises SignoffError
    when magic is missing, times out, exits non-zero, or the sentinel line is absent; with
    check_load, also when Magic reports a cell it could not read.
    """
    k = kit if isinstance(kit, SignoffKit) else load_kit(kit)
    exe = shutil.which("magic")
    if exe is None:
        raise SignoffError("magic not found on PATH")
    if not k.magicrc.is_file():
        raise SignoffError(f"magicrc {k.magicrc} missing")
    rd = Path(run_dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    script = rd / "script.tcl"
    script.write_text(script_text.rstrip("\n") + f'\nputs "{SENTINEL}"\nquit -noprompt\n')
    out_p, err_p = rd / "magic.stdout", rd / "magic.stderr"
    env = dict(os.environ, PDK_ROOT=str(k.pdk_root))
    try:
        with open(out_p, "w") as fo, open(err_p, "w") as fe, open(os.devnull) as fi:
            proc = subprocess.run(
                [exe, "-dnull", "-noconsole", "-rcfile", str(k.magicrc), script.name],
                cwd=rd, stdin=fi, stdout=fo, stderr=fe, timeout=timeout, env=env)
    except subprocess.TimeoutExpired as exc:
        raise SignoffError(f"magic timed out after {timeout} s in {rd}") from exc
    except OSError as exc:
        raise SignoffError(f"magic could not start: {exc}") from exc
    stdout = out_p.read_text(errors="replace")
    stderr = err_p.read_text(errors="replace")
    run = MagicRun(rd, script, out_p, err_p, stdout, stderr, proc.returncode)
    if proc.returncode != 0:
        raise SignoffError(f"magic exited {proc.returncode} in {rd}; see {err_p}")
    if SENTINEL not in stdout.splitlines():
        tail = "\n".join((stdout + stderr).strip().splitlines()[-5:])
        raise SignoffError(f"magic run in {rd} ended without the sentinel line {SENTINEL!r}; last lines:\n{tail}")
    if check_load:
        for pat in LOAD_FAILURE_PATTERNS:
            m = pat.search(stdout) or pat.search(stderr)
            if m:
                raise SignoffError(f"magic run in {rd}: {m.group(0)!r} (a cell could not be read or an error was printed)")
    return run

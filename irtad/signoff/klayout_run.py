"""Run the kit's KLayout decks (run_drc.py, run_lvs.py) in a fresh run folder, and read a GDS cell's declared pins.

The kit's runner scripts are Python programs that start `klayout -b -r <deck>`: they need a Python with the
klayout module ($PYTHON_EXE; flow facts: /opt/eda/bin/python3 here) and `klayout` on PATH. Their exit status is
never the verdict: klayout_drc counts the report database, klayout_lvs reads the log and the .lvsdb.

Kit data comes from the kit file: [signoff] drc_deck, lvs_deck (relative to $PDK_ROOT) and lvs_tolerance,
[devices.*] for the reference netlist.

The declared pins of a layout cell: the layout writer stores the cell's pin names, in the cell's order, as the
persisted meta info PIN_META_KEY of the top cell (one space-separated string). The LVS pin-order check compares
the schematic's .subckt line with it, as netgen_lvs compares it with Magic's port order.
"""

from __future__ import annotations

import json
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .errors import SignoffError

DEFAULT_TIMEOUT = 1800.0
PIN_META_KEY = "irtad_pins"


@dataclass(frozen=True)
class KlayoutKit:
    name: str
    pdk_root: Path
    drc_deck: Path
    lvs_deck: Path
    lvs_tolerance: float
    devices: dict          # model name -> (role, pins, params), from the kit file's [devices.*]


def load_kit(kit: str) -> KlayoutKit:
    """The kit file's KLayout sign-off data; SignoffError on anything missing."""
    from ..kit import KitError, load_kit as load_kit_file, pdk_root

    try:
        k = load_kit_file(kit)
    except KitError as exc:
        raise SignoffError(str(exc)) from exc
    so = k["signoff"]
    for key in ("drc_deck", "lvs_deck", "lvs_tolerance"):
        if key not in so:
            raise SignoffError(f"kit file of {kit}: [signoff] lacks {key}")
    root = pdk_root()
    devices = {}
    for role, d in k["devices"].items():
        if not all(isinstance(d.get(x), (str, list)) for x in ("model", "pins", "params")):
            raise SignoffError(f"kit file of {kit}: [devices.{role}] needs model, pins and params")
        devices[d["model"]] = (role, tuple(d["pins"]), tuple(d["params"]))
    try:
        tol = float(so["lvs_tolerance"])
    except (TypeError, ValueError) as exc:
        raise SignoffError(f"kit file of {kit}: [signoff] lvs_tolerance is not a number") from exc
    return KlayoutKit(name=kit, pdk_root=root, drc_deck=root / so["drc_deck"], lvs_deck=root / so["lvs_deck"],
                      lvs_tolerance=tol, devices=devices)


def python_exe() -> str:
    """The Python that has the klayout module ($PYTHON_EXE), which the kit's runner scripts need."""
    exe = os.environ.get("PYTHON_EXE", "")
    if not exe:
        raise SignoffError("PYTHON_EXE is not set (the kit's KLayout runners need a Python with the klayout module)")
    if not (Path(exe).is_file() and os.access(exe, os.X_OK)):
        raise SignoffError(f"PYTHON_EXE {exe} is not an executable file")
    return exe


def check_tools(deck: Path) -> str:
    """$PYTHON_EXE, `klayout` on PATH and the deck's runner script must all exist."""
    exe = python_exe()
    if shutil.which("klayout") is None:
        raise SignoffError("klayout not found on PATH")
    if not deck.is_file():
        raise SignoffError(f"KLayout deck runner {deck} missing")
    return exe


def check_gds(layout_dir, cell: str) -> Path:
    gds = Path(layout_dir).resolve() / f"{cell}.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SignoffError(f"layout {gds} missing or empty")
    return gds


def fresh_dir(path) -> Path:
    """An empty folder at path (an earlier run's files never stand for this run)."""
    p = Path(path).resolve()
    if p.exists():
        shutil.rmtree(p)
    p.mkdir(parents=True)
    return p


@dataclass
class DeckRun:
    returncode: int
    output: Path           # the runner's stdout and stderr


def run_deck(argv: list[str], run_dir: Path, timeout: float, name: str) -> DeckRun:
    """Run argv (a runner under $PYTHON_EXE) with its output in run_dir/../<name>.out; a time-out raises."""
    out = Path(run_dir).parent / f"{name}.out"
    try:
        with open(out, "w") as fo, open(os.devnull) as fi:
            proc = subprocess.run(argv, cwd=run_dir, stdin=fi, stdout=fo, stderr=subprocess.STDOUT,
                                  timeout=timeout, env=dict(os.environ, NO_COLOR="1"))
    except subprocess.TimeoutExpired as exc:
        raise SignoffError(f"{name} timed out after {timeout} s in {run_dir}") from exc
    except OSError as exc:
        raise SignoffError(f"{name} could not start: {exc}") from exc
    return DeckRun(returncode=proc.returncode, output=out)


_PINS_SCRIPT = """
import json, sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
cell = ly.cell(sys.argv[2])
if cell is None:
    print(json.dumps({"error": "no cell " + sys.argv[2]}))
else:
    v = cell.meta_info_value(sys.argv[3])
    print(json.dumps({"pins": v if isinstance(v, str) else None}))
"""


def declared_pins(gds: Path, cell: str, timeout: float = 120.0) -> list[str]:
    """The pin names, in order, that the layout writer declared for `cell` (meta info PIN_META_KEY)."""
    try:
        p = subprocess.run([python_exe(), "-c", _PINS_SCRIPT, str(gds), cell, PIN_META_KEY],
                           capture_output=True, text=True, timeout=timeout)
    except (subprocess.TimeoutExpired, OSError) as exc:
        raise SignoffError(f"reading the declared pins of {gds} failed: {exc}") from exc
    if p.returncode != 0:
        raise SignoffError(f"reading the declared pins of {gds} failed: {p.stderr.strip()[-500:]}")
    try:
        data = json.loads(p.stdout.strip().splitlines()[-1])
    except (IndexError, json.JSONDecodeError) as exc:
        raise SignoffError(f"reading the declared pins of {gds}: unparsed output {p.stdout!r}") from exc
    if "error" in data:
        raise SignoffError(f"{gds}: {data['error']}")
    text = data.get("pins")
    if not text or not text.split():
        raise SignoffError(f"{gds}: cell {cell} declares no pins (meta info {PIN_META_KEY!r} missing or empty)")
    pins = text.split()
    if len(set(pins)) != len(pins):
        raise SignoffError(f"{gds}: cell {cell} declares a pin twice: {pins}")
    return pins

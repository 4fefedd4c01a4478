"""The coefficient file `irtad synth` writes (tests/cases/synth/<topology>.toml), as `irtad sim` reads it.

What is taken from it, each entry checked (a missing, garbled or non-finite one raises SimError naming it):
- the unscaled SCR and NRZ loops ([mapping.scr], [mapping.nrz]: input and states in DAC units);
- full scale re the DAC level ([input_range.scr] full_scale_db_re_dac; the NRZ loop is driven at the same level);
- the integrator peaks at 0 dBFS of the unscaled loop ([scaling] peaks_at_0dbfs_unscaled), which convert states
  between the scaled loop and the DAC units the stability bound is stated in;
- synth's RC windows ([rc_window]), which `irtad sim` recomputes and compares;
- per kit: the stated swing, the DAC level, the centring factor, the measured R and C corners and the component
  values per side ([kit.<name>]).
The file's [modulator] must equal the specification's, so that a file written under other settings is refused.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import SimError
from ..synth.checks import check_modulator, load_file, loop_of
from ..synth.loop import Loop
from ..synth.params import Modulator, SynthError

CORNERS = ("tt", "ss", "ff")


def default_path(topology: str) -> Path:
    from .. import REPO_DIR
    return Path(REPO_DIR) / "tests" / "cases" / "synth" / f"{topology}.toml"


@dataclass(frozen=True)
class KitPart:
    name: str
    swing: float            # V, differential peak of each integrator output at 0 dBFS
    v_dac: float            # V, differential DAC level
    factor: float           # RC centring factor
    rc: dict                # corner -> {"r_rel", "c_rel"}
    components: dict        # name -> value per side (ohm, F)


@dataclass(frozen=True)
class Coeffs:
    path: Path
    topology: str
    loops: dict             # "scr", "nrz" -> unscaled Loop (DAC units)
    full_scale_db: float    # re the DAC level
    peaks: np.ndarray       # unscaled integrator peaks at 0 dBFS
    windows: dict           # "stable", "sqnr80", "sqnr90" -> {"lo", "hi", "lo_open", "hi_open"}
    kits: dict              # kit name -> KitPart

    @property
    def a_fs(self) -> float:
        """0 dBFS in DAC units."""
        return 10 ** (self.full_scale_db / 20)

    def loop_fs(self, kind: str = "scr") -> Loop:
        """The unscaled loop with its input in full-scale units (u = 1 is 0 dBFS)."""
        return self.loops[kind].scaled(np.ones(3), self.a_fs)


def _num(t, key, where, positive=False) -> float:
    v = t.get(key) if isinstance(t, dict) else None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SimError(f"{where}: '{key}' is missing or not a finite number (found {v!r})")
    if positive and v <= 0:
        raise SimError(f"{where}: '{key}' must be positive (found {v!r})")
    return float(v)


def _table(d, key, where) -> dict:
    t = d.get(key) if isinstance(d, dict) else None
    if not isinstance(t, dict):
        raise SimError(f"{where}: no [{key}] table")
    return t


def load(path: Path, topology: str, mod: Modulator) -> Coeffs:
    path = Path(path)
    try:
        d = load_file(path)
    except SynthError as e:
        raise SimError(str(e)) from e
    where = f"coefficient file {path}"
    if d["topology"] != topology:
        raise SimError(f"{where}: it holds topology {d['topology']!r}, not {topology!r}")
    try:
        check_modulator(d, mod, where)
    except SynthError as e:
        raise SimError(str(e)) from e
    try:
        loops = {k: loop_of(d, k) for k in ("scr", "nrz")}
    except SynthError as e:
        raise SimError(f"{where}: {e}") from e
    ir = _table(_table(d, "input_range", where), "scr", f"{where} [input_range]")
    fs_db = _num(ir, "full_scale_db_re_dac", f"{where} [input_range.scr]")
    sc = _table(d, "scaling", where)
    pk = sc.get("peaks_at_0dbfs_unscaled")
    if not (isinstance(pk, list) and len(pk) == 3):
        raise SimError(f"{where} [scaling]: peaks_at_0dbfs_unscaled must be three numbers (found {pk!r})")
    peaks = np.array([_num({f"peaks_at_0dbfs_unscaled[{i}]": x}, f"peaks_at_0dbfs_unscaled[{i}]", f"{where} [scaling]",
                           True) for i, x in enumerate(pk)])
    rw = _table(d, "rc_window", where)
    windows = {}
    for name in ("stable", "sqnr80", "sqnr90"):
        t = _table(rw, name, f"{where} [rc_window]")
        w = f"{where} [rc_window.{name}]"
        windows[name] = {"lo": _num(t, "lo", w), "hi": _num(t, "hi", w)}
        for key in ("lo_open", "hi_open"):
            if not isinstance(t.get(key), bool):
                raise SimError(f"{w}: '{key}' must be true or false (found {t.get(key)!r})")
            windows[name][key] = t[key]
    kits = {}
    for name, t in _table(d, "kit", where).items():
        w = f"{where} [kit.{name}]"
        if not isinstance(t, dict):
            raise SimError(f"{w}: not a table")
        rc = {}
        rct = _table(t, "rc_corners", w)
        for c in CORNERS:
            ct = _table(rct, c, f"{w} [rc_corners]")
            rc[c] = {k: _num(ct, k, f"{w} [rc_corners.{c}]") for k in ("r_rel", "c_rel")}
            if not all(v > -1 for v in rc[c].values()):
                raise SimError(f"{w} [rc_corners.{c}]: a relative change must be above -1")
        comp_t = _table(t, "components", w)
        comp = {k: _num(comp_t, k, f"{w} [components]", True) for k in comp_t}
        need = ["r_in", "c1", "r2", "c2", "r3", "c3", "c_dac1", "r_dac1"]
        need += ["c_dac2", "r_dac2", "c_dac3", "r_dac3"] if topology == "cifb" else ["c_ff1", "c_ff2"]
        for k in need:
            if k not in comp:
                raise SimError(f"{w} [components]: '{k}' is missing")
        kits[name] = KitPart(name, _num(t, "swing_diff_peak", w, True), _num(t, "dac_level_diff", w, True),
                             _num(t, "centring_factor", w, True), rc, comp)
    if not kits:
        raise SimError(f"{where}: no kit part")
    return Coeffs(path, topology, loops, fs_db, peaks, windows, kits)

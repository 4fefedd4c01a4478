"""The gates of `irtad synth` that judge its results: the coefficient file's mapping check, the swing check and the
RC-corner check. Each returns what failed, by name; an input that cannot be read raises SynthError.
"""

from __future__ import annotations

import math
import tomllib
from pathlib import Path

import numpy as np

from .closedform import MappingCheck, check_mapping
from .loop import COEFFS, Loop, Pulse
from .params import SynthError

MAPPING_KEYS = ("pulse", "delay", "width", "tau", "l")


# [modulator] entries of a coefficient file, each with the Modulator field (the specification's) it must equal
MODULATOR_FIELDS = (("fs", "fs"), ("bw", "bw"), ("scr_tau", "tau"), ("scr_delay", "delay"),
                    ("scr_pulse_width", "width"), ("full_scale_vpp_diff", "input_range_vpp_diff"))


def check_modulator(d: dict, mod, where: str) -> None:
    """A coefficient file's [modulator] against the modulator `mod` (irtad.synth.params.Modulator): SynthError naming
    the first entry that is missing, not a number, or not equal, so that a file synthesised for another modulator
    (another fs or bw, another SCR pulse) is never used."""
    m = d.get("modulator")
    if not isinstance(m, dict):
        raise SynthError(f"{where}: no [modulator] table")
    for key, attr in MODULATOR_FIELDS:
        got, want = m.get(key), getattr(mod, attr)
        if isinstance(got, bool) or not isinstance(got, (int, float)):
            raise SynthError(f"{where} [modulator]: '{key}' is missing or not a number (found {got!r})")
        if got != want:
            raise SynthError(f"{where} [modulator]: {key} = {got!r}, the specification's is {want!r}: the file was "
                             f"synthesised for another modulator")


def _finite(v, where):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SynthError(f"{where}: not a finite number ({v!r})")
    return float(v)


def load_file(path: Path) -> dict:
    """The coefficient file, with its mapping tables checked for every field, finite numbers and lengths."""
    try:
        with open(path, "rb") as f:
            d = tomllib.load(f)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise SynthError(f"coefficient file {path} cannot be read: {e}") from e
    topo = d.get("topology")
    if topo not in COEFFS:
        raise SynthError(f"coefficient file {path}: topology {topo!r} is not one of {sorted(COEFFS)}")
    m = d.get("mapping")
    if not isinstance(m, dict) or set(m) != {"scr", "nrz"}:
        raise SynthError(f"coefficient file {path}: [mapping] must hold scr and nrz")
    for kind, t in m.items():
        where = f"coefficient file {path} [mapping.{kind}]"
        for key in MAPPING_KEYS + COEFFS[topo]:
            if key not in t:
                raise SynthError(f"{where}: '{key}' is missing")
        if t["pulse"] != kind:
            raise SynthError(f"{where}: pulse is {t['pulse']!r}")
        for key in ("delay", "width", "tau") + COEFFS[topo]:
            _finite(t[key], f"{where} {key}")
        if not isinstance(t["l"], list) or len(t["l"]) != 64:
            raise SynthError(f"{where}: l must be 64 numbers (found {len(t['l']) if isinstance(t['l'], list) else t['l']!r})")
        for i, x in enumerate(t["l"]):
            _finite(x, f"{where} l[{i + 1}]")
    ss = d.get("state_space")
    if not isinstance(ss, dict):
        raise SynthError(f"coefficient file {path}: no [state_space]")
    for key, shape in (("A", (3, 3)), ("B_u", (3,)), ("B_dac", (3,)), ("C", (3,))):
        try:
            arr = np.array(ss[key], dtype=float)
        except (KeyError, ValueError, TypeError) as e:
            raise SynthError(f"coefficient file {path} [state_space]: '{key}' missing or garbled") from e
        if arr.shape != shape or not np.all(np.isfinite(arr)):
            raise SynthError(f"coefficient file {path} [state_space]: '{key}' must be {shape} finite numbers")
    return d


def loop_of(d: dict, kind: str) -> Loop:
    t = d["mapping"][kind]
    pulse = Pulse(kind, float(t["delay"]), float(t["width"]), float(t["tau"]) if kind == "scr" else None)
    return Loop(d["topology"], {k: float(t[k]) for k in COEFFS[d["topology"]]}, pulse)


def check_file(path: Path, h_proto: np.ndarray, ntf_proto: np.ndarray, tol: float = 1e-9) -> dict[str, MappingCheck]:
    """The mapping check of each pulse's loop in the file, and its stored l[1..64] against the prototype."""
    d = load_file(path)
    out = {}
    for kind in ("scr", "nrz"):
        chk = check_mapping(loop_of(d, kind), h_proto, ntf_proto, tol)
        stored = np.array(d["mapping"][kind]["l"], float)
        rel = float(np.max(np.abs(stored - h_proto) / np.abs(h_proto)))
        if rel > chk.max_rel_l:
            chk = MappingCheck(rel, int(np.argmax(np.abs(stored - h_proto) / np.abs(h_proto))) + 1,
                               chk.max_rel_ntf, chk.worst_ntf, tol)
        out[kind] = chk
    return out


# The scaled loop's peaks are taken again by a run of their own, whose rounding parts from the scaling run's after
# some thousands of samples (the bits stay the same at the sampling instants, the dense points' trajectory not to
# the last digit): 1e-4 relative covers that (seen up to 1.02e-6) and nothing a design would notice.
SWING_TOL = 1e-4


def swing_over(peaks_v, swing_v: float, rel_tol: float = SWING_TOL) -> list[int]:
    """The integrators (1-based) whose peak output at 0 dBFS exceeds the stated swing by more than rel_tol."""
    peaks = [float(p) for p in peaks_v]
    if len(peaks) != 3 or not all(math.isfinite(p) and p >= 0 for p in peaks) or not swing_v > 0:
        raise SynthError(f"swing check needs three finite peaks and a positive swing, found {peaks_v!r}, {swing_v!r}")
    return [i + 1 for i, p in enumerate(peaks) if p > swing_v * (1 + rel_tol)]


def corners_outside(window_lo: float, window_hi: float, corners: dict[str, float], factor: float) -> list[str]:
    """The corners (name -> relative RC product) that lie outside [1+lo, 1+hi] once centred by `factor`."""
    lo, hi = min(window_lo, window_hi), max(window_lo, window_hi)
    if not (factor > 0 and math.isfinite(lo) and math.isfinite(hi)):
        raise SynthError("RC-corner check needs a positive factor and a finite window")
    out: list[str] = []
    for name, rel in corners.items():
        x = factor * (1 + _finite(rel, f"RC corner {name}"))
        if not (1 + lo <= x <= 1 + hi):
            out.append(name)
    return out

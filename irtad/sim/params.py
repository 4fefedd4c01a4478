"""What `irtad sim` reads from the specification: its method settings ([sim]) beside synth's ([synth], [modulator])
and the rows it measures or estimates (row 4's and row S1's limits, row S1's RC range).

Every entry is checked here; a missing or garbled one raises SimError, so that no reader falls back to a default.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from . import SimError
from ..spec import SpecError, load_spec, rc_spread, row
from ..synth.params import Method, Modulator, SynthError, method, modulator


@dataclass(frozen=True)
class SimSettings:
    rc_spread: tuple[float, float]
    rc_step: float
    rc_levels_dbfs: tuple[float, ...]
    levels_dbfs: tuple[float, float, float]     # from, to, step
    jitter_sigmas: tuple[float, ...]
    jitter_level_dbfs: float
    estimator_levels_dbfs: tuple[float, ...]
    estimator_phases: int
    seed: int
    kit: str                                     # kit of the centred loop and the row-4 estimator
    s1_spread: tuple[float, float]               # row S1's RC range
    s1_limit_db: float                           # row S1's limit
    row4_limit_db: float                         # row 4's limit


def _num(t: dict, key: str, where: str) -> float:
    v = t.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SimError(f"{where}: '{key}' is missing or not a finite number (found {v!r})")
    return float(v)


def _nums(t: dict, key: str, where: str, n: int | None = None) -> tuple[float, ...]:
    v = t.get(key)
    if not isinstance(v, list) or not v or (n is not None and len(v) != n):
        raise SimError(f"{where}: '{key}' must be a list of {n or 'one or more'} numbers (found {v!r})")
    return tuple(_num({key: x}, key, where) for x in v)


def _posint(t: dict, key: str, where: str) -> int:
    v = t.get(key)
    if isinstance(v, bool) or not isinstance(v, int) or v <= 0:
        raise SimError(f"{where}: '{key}' must be a positive integer (found {v!r})")
    return v


def settings(spec: dict | None = None) -> SimSettings:
    try:
        spec = spec if spec is not None else load_spec()
    except SpecError as e:
        raise SimError(str(e)) from e
    t = spec.get("sim")
    if not isinstance(t, dict):
        raise SimError("the specification has no [sim] table")
    w = "specification [sim]"
    spread = _nums(t, "rc_spread", w, 2)
    if not (-1 < spread[0] < 0 < spread[1]):
        raise SimError(f"{w}: 'rc_spread' must run from above -1 through 0 (found {spread})")
    step = _num(t, "rc_step", w)
    if not step > 0:
        raise SimError(f"{w}: 'rc_step' must be positive (found {step})")
    lv = _nums(t, "levels_dbfs", w, 3)
    if not (lv[0] < lv[1] and lv[2] > 0):
        raise SimError(f"{w}: 'levels_dbfs' must be [from < to, step > 0] (found {lv})")
    sig = _nums(t, "jitter_sigmas", w)
    if any(s <= 0 for s in sig) or list(sig) != sorted(sig):
        raise SimError(f"{w}: 'jitter_sigmas' must be positive and rising (found {sig})")
    seed = t.get("seed")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise SimError(f"{w}: 'seed' must be an integer >= 0 (found {seed!r})")
    kit = t.get("kit")
    if not isinstance(kit, str) or kit not in spec.get("kits", []):
        raise SimError(f"{w}: 'kit' must name a kit of the specification's kits (found {kit!r})")
    try:
        s1 = row("S1", spec).terms[0]
        r4 = row("4", spec).terms[0]
        s1_spread = rc_spread(spec)
    except (SpecError, IndexError) as e:
        raise SimError(f"rows 4 and S1 of the specification: {e}") from e
    if s1.quantity != "sqnr_rc_spread" or r4.quantity != "peak_sndr" or s1.limit is None or r4.limit is None:
        raise SimError("rows 4 and S1 must hold the peak_sndr and sqnr_rc_spread limits")
    return SimSettings(
        rc_spread=spread,  # type: ignore[arg-type]
        rc_step=step,
        rc_levels_dbfs=_nums(t, "rc_levels_dbfs", w),
        levels_dbfs=lv,  # type: ignore[arg-type]
        jitter_sigmas=sig,
        jitter_level_dbfs=_num(t, "jitter_level_dbfs", w),
        estimator_levels_dbfs=_nums(t, "estimator_levels_dbfs", w),
        estimator_phases=_posint(t, "estimator_phases", w),
        seed=seed,
        kit=kit,
        s1_spread=s1_spread,
        s1_limit_db=float(s1.limit),
        row4_limit_db=float(r4.limit),
    )


def synth_settings(spec: dict | None = None) -> tuple[Modulator, Method]:
    """synth's modulator and method settings, their errors as SimError."""
    try:
        return modulator(spec), method(spec)
    except SynthError as e:
        raise SimError(str(e)) from e

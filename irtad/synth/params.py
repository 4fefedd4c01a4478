"""What `irtad synth` reads from the specification: the modulator ([modulator]) and the method settings ([synth]).

Every entry is checked here; a missing or garbled one raises SynthError, so that no reader falls back to a default.
The SQNR thresholds of the RC windows are the limits of row 4 (peak SNDR) and row S1 (SQNR over RC spread).
"""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass

from ..spec import SpecError, load_spec, row

TOPOLOGIES = ("cifb", "ciff")


class SynthError(ValueError):
    """A synthesis input that is missing, garbled or out of range, or a result that fails its own check."""


@dataclass(frozen=True)
class Modulator:
    fs: float                      # Hz
    bw: float                      # Hz
    tau: float                     # SCR time constant, of Ts
    width: float                   # SCR window, of Ts
    delay: float                   # SCR window's opening after the sampling instant, of Ts
    input_range_vpp_diff: float    # V: 0 dBFS is this peak-to-peak differential
    prototype_h: tuple[float, float, float]   # coefficients of 1/(z-1), 1/(z-1)^2, 1/(z-1)^3

    @property
    def fs_amplitude(self) -> float:
        """0 dBFS as a differential peak amplitude in V."""
        return self.input_range_vpp_diff / 2.0

    @property
    def osr(self) -> float:
        return self.fs / (2.0 * self.bw)


@dataclass(frozen=True)
class Method:
    design_sndr_db: float
    stability_bound: float
    settle: int
    record: int
    tone_freqs: tuple[float, ...]
    peak_tone_freq: float
    level_phases: int
    level_from_db: float
    level_step_db: float
    fs_margin_db: float
    rc_check_levels_dbfs: tuple[float, ...]
    rc_sqnr_levels_dbfs: tuple[float, ...]
    rc_step: float
    rc_resolution: float
    rc_scan: tuple[float, float]
    dense_points: int
    thermal_share: float
    jitter_sigma: float
    sqnr_80_db: float              # row 4's limit
    sqnr_90_db: float              # row S1's limit


def _num(t: dict, key: str, where: str, positive=False) -> float:
    v = t.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SynthError(f"{where}: '{key}' is missing or not a finite number (found {v!r})")
    if positive and v <= 0:
        raise SynthError(f"{where}: '{key}' must be positive (found {v!r})")
    return float(v)


def _int(t: dict, key: str, where: str) -> int:
    v = t.get(key)
    if isinstance(v, bool) or not isinstance(v, int) or v <= 0:
        raise SynthError(f"{where}: '{key}' must be a positive integer (found {v!r})")
    return v


def _nums(t: dict, key: str, where: str, n: int | None = None) -> tuple[float, ...]:
    v = t.get(key)
    if not isinstance(v, list) or not v or (n is not None and len(v) != n):
        raise SynthError(f"{where}: '{key}' must be a list of {n or 'one or more'} numbers (found {v!r})")
    return tuple(_num({key: x}, key, where) for x in v)


def modulator(spec: dict | None = None, fs: float | None = None, bw: float | None = None) -> Modulator:
    """The specification's modulator; fs and bw may be given on the command line instead (checked the same way)."""
    spec = spec if spec is not None else load_spec()
    t = spec.get("modulator")
    if not isinstance(t, dict):
        raise SynthError("the specification has no [modulator] table")
    w = "specification [modulator]"
    m = Modulator(
        fs=_num(t, "fs", w, True) if fs is None else _num({"fs": fs}, "fs", "--fs", True),
        bw=_num(t, "bw", w, True) if bw is None else _num({"bw": bw}, "bw", "--bw", True),
        tau=_num(t, "scr_tau", w, True),
        width=_num(t, "scr_pulse_width", w, True),
        delay=_num(t, "scr_delay", w),
        input_range_vpp_diff=_num(t, "input_range_vpp_diff", w, True),
        prototype_h=_nums(t, "prototype_h", w, 3),  # type: ignore[arg-type]
    )
    if m.bw >= m.fs / 2:
        raise SynthError(f"bw {m.bw:g} Hz must be below fs/2 = {m.fs / 2:g} Hz")
    if m.delay < 0 or m.delay + m.width > 1:
        raise SynthError(f"the SCR window (delay {m.delay}, width {m.width} of Ts) must lie inside one period")
    return m


def tones_at_band(meth: Method, bw: float, spec: dict | None = None) -> Method:
    """The method with its test tones moved to the band bw: tone_freqs and peak_tone_freq are written for the
    specification's band ([modulator] bw), and each is moved in proportion to the band, to the same fraction of it.
    At the specification's bw the method is returned as it is (the reference run's tones are the specification's)."""
    spec_bw = modulator(spec).bw
    if bw == spec_bw:
        return meth
    k = bw / spec_bw
    return dataclasses.replace(meth, tone_freqs=tuple(f * k for f in meth.tone_freqs),
                               peak_tone_freq=meth.peak_tone_freq * k)


def method(spec: dict | None = None) -> Method:
    spec = spec if spec is not None else load_spec()
    t = spec.get("synth")
    if not isinstance(t, dict):
        raise SynthError("the specification has no [synth] table")
    w = "specification [synth]"
    try:
        r4 = row("4", spec).terms[0]
        s1 = row("S1", spec).terms[0]
    except (SpecError, IndexError) as e:
        raise SynthError(f"rows 4 and S1 of the specification: {e}") from e
    if r4.quantity != "peak_sndr" or s1.quantity != "sqnr_rc_spread" or r4.limit is None or s1.limit is None:
        raise SynthError("rows 4 and S1 must hold the peak_sndr and sqnr_rc_spread limits")
    rec = _int(t, "record", w)
    if rec & (rec - 1):
        raise SynthError(f"{w}: 'record' must be a power of 2 (found {rec})")
    scan = _nums(t, "rc_scan", w, 2)
    if not (-1 < scan[0] < 0 < scan[1]):
        raise SynthError(f"{w}: 'rc_scan' must run from above -1 through 0 (found {scan})")
    return Method(
        design_sndr_db=_num(t, "design_sndr_db", w, True),
        stability_bound=_num(t, "stability_bound", w, True),
        settle=_int(t, "settle", w),
        record=rec,
        tone_freqs=_nums(t, "tone_freqs", w),
        peak_tone_freq=_num(t, "peak_tone_freq", w, True),
        level_phases=_int(t, "level_phases", w),
        level_from_db=_num(t, "level_from_db", w),
        level_step_db=_num(t, "level_step_db", w, True),
        fs_margin_db=_num(t, "fs_margin_db", w),
        rc_check_levels_dbfs=_nums(t, "rc_check_levels_dbfs", w),
        rc_sqnr_levels_dbfs=_nums(t, "rc_sqnr_levels_dbfs", w),
        rc_step=_num(t, "rc_step", w, True),
        rc_resolution=_num(t, "rc_resolution", w, True),
        rc_scan=scan,  # type: ignore[arg-type]
        dense_points=_int(t, "dense_points", w),
        thermal_share=_num(t, "thermal_share", w, True),
        jitter_sigma=_num(t, "jitter_sigma", w),
        sqnr_80_db=float(r4.limit),
        sqnr_90_db=float(s1.limit),
    )

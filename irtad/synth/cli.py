"""`irtad synth cifb|ciff [--fs F] [--bw B] [--pdk K] [--out DIR]`.

A wrong argument (unknown topology, fs or bw not a positive number, bw >= fs/2, unknown kit) gives one line on
stderr naming it and exit 2, before anything is computed or written. A synthesis whose own check fails (the
mapping check, an unstable loop at nominal RC, a kit whose RC corners cannot be measured) exits 1, nothing
written.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

from .. import REPO_DIR
from ..kit import KitError, load_kit
from ..spec import SpecError, load_spec
from .params import TOPOLOGIES, SynthError

DEFAULT_OUT = REPO_DIR / "tests" / "cases" / "synth"


def _positive(text, name):
    if text is None:
        return None
    try:
        v = float(text)
    except ValueError:
        raise SynthError(f"--{name} must be a number in Hz, found '{text}'") from None
    if not math.isfinite(v) or v <= 0:
        raise SynthError(f"--{name} must be a positive number in Hz, found '{text}'")
    return v


def main(args) -> int:
    try:
        if args.topology not in TOPOLOGIES:
            raise SynthError(f"unknown topology '{args.topology}'; topologies: {', '.join(TOPOLOGIES)}")
        fs = _positive(args.fs, "fs")
        bw = _positive(args.bw, "bw")
        spec = load_spec()
        from .params import method, modulator
        mod = modulator(spec, fs=fs, bw=bw)
        meth = method(spec)
        kits = [args.pdk] if args.pdk is not None else list(spec["kits"])
        for k in kits:
            load_kit(k)
            if k not in spec["kits"]:
                raise KitError(f"kit '{k}' is not a kit of the specification")
    except (SynthError, KitError, SpecError) as e:
        print(f"irtad synth: {e}", file=sys.stderr)
        return 2
    from . import design, report
    from .rc_corners import densities, measure_rc, measure_rc_envelope
    try:
        t = design.synth_topology(args.topology, mod, meth)
        kd = [design.synth_kit(t, k, measure_rc(k), densities(k), measure_rc_envelope(k)) for k in kits]
    except Exception as e:  # noqa: BLE001 - every failure of the synthesis is reported as such, exit 1
        print(f"irtad synth: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(report.tables(t, kd))
    path = report.write(t, kd, Path(args.out) if args.out else DEFAULT_OUT)
    print(f"irtad synth: wrote {path}")
    return 0

"""`irtad synth cifb|ciff [--fs F] [--bw B] [--pdk K] [--build DIR] [--out DIR]`.

Where the file goes. The reference run is a topology at the specification's fs and bw for every kit of the
specification (no --pdk; --fs and --bw at the specification's values or left out): it writes
tests/cases/synth/<topology>.toml, the committed coefficient file from which the cells take their R and C, the
benches their loads, `irtad sim` its loop and the tests their reference data. Any other run (another fs or bw, one
kit) writes <build>/synth/<topology>.toml, says so, and leaves the committed file as it is; --out names another
folder; --out naming tests/cases/synth for a run that is not the reference run is refused (exit 2).

The test tones (the specification's [synth] tone_freqs and peak_tone_freq, written for its band) move with the
band: at another bw each sits at the same fraction of it (params.tones_at_band), so the reference run's are the
specification's. A wrong argument (unknown topology, fs or bw not a positive number, bw >= fs/2, a band too narrow
to hold the test tones each on a bin of its own inside it: fewer than search.least_band_bins bins of the record,
bw below 12011.7 Hz at the specification's fs, unknown kit) gives one line on stderr naming it (for a band too
narrow, with the range of bw synth supports) and exit 2, before anything is computed or written. A synthesis whose own check fails (the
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


def not_reference(mod, spec: dict, pdk: str | None) -> list[str]:
    """Each option of a run that is not the reference run's (the specification's fs and bw, every kit)."""
    from .params import modulator

    ref = modulator(spec)
    out = []
    if mod.fs != ref.fs:
        out.append(f"--fs {mod.fs:.10g} (reference: {ref.fs:.10g})")
    if mod.bw != ref.bw:
        out.append(f"--bw {mod.bw:.10g} (reference: {ref.bw:.10g})")
    if pdk is not None:
        out.append(f"--pdk {pdk} (reference: every kit, {', '.join(spec['kits'])})")
    return out


def main(args) -> int:
    try:
        if args.topology not in TOPOLOGIES:
            raise SynthError(f"unknown topology '{args.topology}'; topologies: {', '.join(TOPOLOGIES)}")
        fs = _positive(args.fs, "fs")
        bw = _positive(args.bw, "bw")
        spec = load_spec()
        from . import search
        from .params import method, modulator, tones_at_band
        mod = modulator(spec, fs=fs, bw=bw)
        # the test tones move with the band; a band too narrow to hold them is refused here, before any work
        meth = tones_at_band(method(spec), mod.bw, spec)
        why = search.band_problem(mod, meth)
        if why:
            least = search.least_band_bins(mod, method(spec), spec)
            raise SynthError(f"--bw {mod.bw:g}: {why}, the test tones moved with the band; synth supports a band of "
                             f"at least {least} bins of the record, bw from {least * mod.fs / meth.record:.6g} Hz to "
                             f"below fs/2 = {mod.fs / 2:g} Hz at fs {mod.fs:g} Hz")
        kits = [args.pdk] if args.pdk is not None else list(spec["kits"])
        for k in kits:
            load_kit(k)
            if k not in spec["kits"]:
                raise KitError(f"kit '{k}' is not a kit of the specification")
        unlike = not_reference(mod, spec, args.pdk)
        build = Path(getattr(args, "build", None) or "build")
        out_dir = Path(args.out) if args.out else (build / "synth" if unlike else DEFAULT_OUT)
        if unlike and out_dir.resolve() == DEFAULT_OUT.resolve():
            raise SynthError(f"--out {args.out}: that folder holds the reference run's coefficient files, which the "
                             f"cells, the benches, `irtad sim` and the tests read, and this run is not the reference "
                             f"run ({'; '.join(unlike)}): give another --out, or none (then {build / 'synth'})")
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
    path = report.write(t, kd, out_dir)
    print(f"irtad synth: wrote {path}")
    if unlike:
        print(f"irtad synth: not the reference run ({'; '.join(unlike)}); the committed coefficient file "
              f"{DEFAULT_OUT / (args.topology + '.toml')}, which the cells, the benches and `irtad sim` read, is "
              f"unchanged")
    return 0

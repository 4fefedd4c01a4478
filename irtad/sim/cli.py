"""`irtad sim --model behav [--topology cifb|ciff|cifb,ciff] [--pdk K] [--rc-spread LO:HI[:STEP]]
[--jitter SIGMA] [--levels FROM:TO:STEP] [--seed N] [--samples N] [--coeffs FILE] [--amp-figures FILE]
[--build DIR] [--out DIR]`.

Items 1 to 5 of the behavioural simulation for each topology (irtad.sim.main): tables and a report printed and
written under <build>/sim/<topology>/ with PNG plots, and the summary written to <out>/<topology>.toml. Defaults
come from the specification's [sim] table.
- --pdk: the kit of the centred loop and of the row-4 estimator (default: the specification's [sim] kit);
- --rc-spread: the RC sweep's range and step (relative RC products, e.g. -0.3:0.5 or -0.3:0.5:0.05);
- --jitter SIGMA: edge jitter (of Ts) in the runs of items 1 and 2, and one more sigma of item 3 (default 0);
- --levels: SQNR against level, from:to:step in dBFS;
- --samples: the record length (a power of 2), in place of [synth] record;
- --coeffs: the coefficient file (default: synth's tests/cases/synth/<topology>.toml);
- --amp-figures: the amplifier-figure file of the row-4 estimator (default: tests/cases/sim/integrator_<kit>.toml).

Where the summary goes. A run whose options are all the reference run's (irtad.sim.reference: every option at its
default) writes tests/cases/sim/<topology>.toml, the committed summary the unmet list and the tests read; any other
run writes <build>/sim/<topology>.toml, says so, and leaves the committed summary as it is. --out names another
folder; --out naming tests/cases/sim for a run that is not the reference run is refused (exit 2). Every summary
records its options ([provenance.options]).

Exit 2 on a wrong argument or an input file that cannot be used (one line on stderr naming it), before anything
runs; exit 1 when a run cannot finish.
"""

from __future__ import annotations

import math
import shlex
import sys
from pathlib import Path

from . import SimError
from .reference import SUMMARY_DIR as DEFAULT_OUT
from .reference import amp_figures_path, differences, options_record, reference_options

MODELS = ("behav",)


def _floats(text: str, name: str, n: tuple[int, ...]) -> tuple[float, ...]:
    parts = text.split(":")
    if len(parts) not in n:
        raise SimError(f"--{name} must be {' or '.join(str(k) for k in n)} numbers separated by ':', found '{text}'")
    try:
        vals = tuple(float(p) for p in parts)
    except ValueError:
        raise SimError(f"--{name} must hold numbers, found '{text}'") from None
    if not all(math.isfinite(v) for v in vals):
        raise SimError(f"--{name} must hold finite numbers, found '{text}'")
    return vals


def add_arguments(p) -> None:
    p.add_argument("--model", default=None, help="behav (the behavioural loop; the only model)")
    p.add_argument("--topology", default="cifb,ciff", help="cifb, ciff, or both comma-separated (default both)")
    p.add_argument("--pdk", default=None, help="kit of the centred loop and the row-4 estimator (default: the "
                                               "specification's [sim] kit)")
    p.add_argument("--rc-spread", default=None, help="LO:HI[:STEP], relative RC products")
    p.add_argument("--jitter", default=None, help="edge jitter sigma, of Ts")
    p.add_argument("--levels", default=None, help="FROM:TO:STEP in dBFS")
    p.add_argument("--seed", default=None, help="seed of every draw (default: the specification's [sim] seed)")
    p.add_argument("--samples", default=None, help="record length, a power of 2")
    p.add_argument("--coeffs", default=None, help="coefficient file (one topology only)")
    p.add_argument("--amp-figures", default=None, help="amplifier-figure file of the row-4 estimator")
    p.add_argument("--build", default="build", help="build folder (git-ignored)")
    p.add_argument("--out", default=None, help="folder of the summary file (default: tests/cases/sim for the "
                                               "reference run, every option at its default; <build>/sim otherwise)")


def main(args, argv_text: str | None = None) -> int:
    from .params import settings, synth_settings
    from .main import Options
    from . import coeffs, sweeps
    try:
        if args.model not in MODELS:
            raise SimError(f"--model must be one of {', '.join(MODELS)} (found {args.model!r})")
        topos = [t for t in args.topology.split(",") if t]
        if not topos or any(t not in ("cifb", "ciff") for t in topos):
            raise SimError(f"--topology must be cifb, ciff or cifb,ciff (found '{args.topology}')")
        if args.coeffs and len(topos) != 1:
            raise SimError("--coeffs names one topology's file: give one --topology")
        sett = settings()
        mod, meth = synth_settings()
        kit = args.pdk if args.pdk is not None else sett.kit
        from ..kit import KitError, load_kit
        try:
            load_kit(kit)
        except KitError as e:
            raise SimError(str(e)) from e
        spread = _floats(args.rc_spread, "rc-spread", (2, 3)) if args.rc_spread is not None else sett.rc_spread
        lo, hi = spread[0], spread[1]
        step = spread[2] if len(spread) == 3 else sett.rc_step
        if not (-1 < lo < 0 < hi and step > 0):
            raise SimError(f"--rc-spread must run from above -1 through 0 with a positive step (found '{args.rc_spread}')")
        levels = _floats(args.levels, "levels", (3,)) if args.levels is not None else sett.levels_dbfs
        if not (levels[0] < levels[1] and levels[2] > 0):
            raise SimError(f"--levels must be FROM < TO with a positive STEP (found '{args.levels}')")
        jitter = _floats(args.jitter, "jitter", (1,))[0] if args.jitter is not None else 0.0
        if not 0 <= jitter <= 0.03:
            raise SimError(f"--jitter must be a sigma from 0 to 0.03 Ts (found '{args.jitter}')")
        seed = sett.seed
        if args.seed is not None:
            if not (args.seed.isascii() and args.seed.isdigit()):
                raise SimError(f"--seed must be an integer >= 0 (found '{args.seed}')")
            seed = int(args.seed)
        if args.samples is not None:
            if not (args.samples.isascii() and args.samples.isdigit()):
                raise SimError(f"--samples must be a power of 2 (found '{args.samples}')")
            meth = sweeps.with_record(meth, int(args.samples))
            from ..synth import search
            from ..synth.params import SynthError
            try:
                search.tone_bins(mod, meth)
            except SynthError as e:
                raise SimError(f"--samples {args.samples}: {e}") from e
        cfs = {t: coeffs.load(Path(args.coeffs) if args.coeffs else coeffs.default_path(t), t, mod) for t in topos}
        for t, cf in cfs.items():
            if kit not in cf.kits:
                raise SimError(f"the coefficient file {cf.path} has no part for kit {kit}")
        from .ampfile import load_figures
        # every corner the row-4 estimator runs must be in the file, checked here before anything runs
        amp_path = Path(args.amp_figures) if args.amp_figures else amp_figures_path(kit)
        figs = load_figures(amp_path, coeffs.CORNERS)
        if figs.kit != kit:
            raise SimError(f"the amplifier-figure file is of kit {figs.kit}, not of --pdk {kit}")
        # the options of this run against the reference run's, per topology (the coefficient file is the topology's)
        options = {t: options_record(kit=kit, rc_spread=(lo, hi), rc_step=step, levels=levels, jitter=jitter,
                                     seed=seed, samples=meth.record, coeffs=cfs[t].path, amp_figures=amp_path)
                   for t in topos}
        unlike = {t: differences(options[t], reference_options(t)) for t in topos}
        reference = not any(unlike.values())
        build = Path(args.build)
        out_dir = Path(args.out) if args.out else (DEFAULT_OUT if reference else build / "sim")
        if not reference and out_dir.resolve() == DEFAULT_OUT.resolve():
            why = "; ".join(dict.fromkeys(d for t in topos for d in unlike[t]))
            raise SimError(f"--out {args.out}: that folder holds the reference run's summaries, which the unmet list "
                           f"and the tests read, and this run is not the reference run ({why}): give another --out, "
                           f"or none (then {build / 'sim'})")
    except SimError as e:
        print(f"irtad sim: {e}", file=sys.stderr)
        return 2
    from ..flow import commit_id
    from . import report
    from .main import compute
    command = "irtad " + (argv_text if argv_text is not None else " ".join(shlex.quote(a) for a in sys.argv[1:]))
    commit = commit_id()
    opt = Options((lo, hi), step, levels, jitter, seed, kit)
    for t in topos:
        try:
            r = compute(cfs[t], figs, mod, meth, sett, opt)
        except Exception as e:  # noqa: BLE001 - a run that cannot finish is reported as such, exit 1
            print(f"irtad sim: {t}: {type(e).__name__}: {e}", file=sys.stderr)
            return 1
        print(f"== {t.upper()} ==")
        print(report.tables(r))
        d, s = report.write(r, build, out_dir, command, seed, commit, options[t])
        print(f"irtad sim: wrote {d} and {s}")
        if unlike[t]:
            print(f"irtad sim: {t}: not the reference run ({'; '.join(unlike[t])}); the committed summary "
                  f"{DEFAULT_OUT / (t + '.toml')}, which the unmet list reads, is unchanged")
    return 0

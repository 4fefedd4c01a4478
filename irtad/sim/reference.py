"""The reference run of `irtad sim`: the options whose summaries are committed (tests/cases/sim/<topology>.toml).

The reference run is `irtad sim --model behav` with every option at its default: the specification's [sim] table
(RC spread and step, levels, seed, kit), synth's record length ([synth] record), no added jitter, synth's committed
coefficient file of the topology and the committed amplifier-figure file of the kit. `make sim` is that run.

Each summary records the options of the run that wrote it ([provenance.options], written by `options_record`).
`irtad sim` writes a summary into the committed folder only when its options are the reference's (irtad.sim.cli);
the unmet list names every option of a summary that is not the reference's (`differences`), so that a figure of
another run is never printed as the reference run's.
"""

from __future__ import annotations

from pathlib import Path

from .. import REPO_DIR
from . import SimError

SUMMARY_DIR = REPO_DIR / "tests" / "cases" / "sim"     # the reference run's summaries, committed
REFERENCE_COMMAND = "irtad sim --model behav"

# (key of [provenance.options], how it is printed)
OPTION_NAMES = (
    ("pdk", "--pdk"),
    ("rc_spread", "--rc-spread"),
    ("rc_step", "--rc-spread step"),
    ("levels_dbfs", "--levels"),
    ("jitter", "--jitter"),
    ("seed", "--seed"),
    ("samples", "--samples"),
    ("coeffs", "--coeffs"),
    ("amp_figures", "--amp-figures"),
)


def path_text(path: Path) -> str:
    """A file as the summary records it: relative to the repository when it lies inside it, else absolute."""
    p = Path(path).resolve()
    try:
        return p.relative_to(Path(REPO_DIR).resolve()).as_posix()
    except ValueError:
        return p.as_posix()


def amp_figures_path(kit: str) -> Path:
    return SUMMARY_DIR / f"integrator_{kit}.toml"


def options_record(*, kit: str, rc_spread: tuple[float, float], rc_step: float, levels: tuple[float, float, float],
                   jitter: float, seed: int, samples: int, coeffs: Path, amp_figures: Path) -> dict:
    """The options of one run, as [provenance.options] of its summary holds them."""
    return {"pdk": kit, "rc_spread": [float(x) for x in rc_spread], "rc_step": float(rc_step),
            "levels_dbfs": [float(x) for x in levels], "jitter": float(jitter), "seed": int(seed),
            "samples": int(samples), "coeffs": path_text(coeffs), "amp_figures": path_text(amp_figures)}


def reference_options(topology: str, spec: dict | None = None) -> dict:
    """The reference run's options for a topology, from the specification."""
    from .coeffs import default_path
    from .params import settings, synth_settings

    sett = settings(spec)
    _, meth = synth_settings(spec)
    return options_record(kit=sett.kit, rc_spread=sett.rc_spread, rc_step=sett.rc_step, levels=sett.levels_dbfs,
                          jitter=0.0, seed=sett.seed, samples=meth.record, coeffs=default_path(topology),
                          amp_figures=amp_figures_path(sett.kit))


def _show(v) -> str:
    if isinstance(v, list):
        return ":".join(f"{x:g}" for x in v)
    if isinstance(v, float):
        return f"{v:g}"
    return str(v)


def differences(options: dict, reference: dict) -> list[str]:
    """Each option of a run that is not the reference run's, as 'option value (reference: value)'. A record without
    one of the options is refused (SimError): its run cannot be told from the reference's."""
    out = []
    for key, shown in OPTION_NAMES:
        if key not in options:
            raise SimError(f"the options record has no '{key}'")
        if options[key] != reference[key]:
            out.append(f"{shown} {_show(options[key])} (reference: {_show(reference[key])})")
    return out

"""Items 1 to 5 of `irtad sim --model behav` for one topology, as one dictionary of results (irtad.sim.report
writes it out). Each sweep's method is in the docstring of irtad.sim.sweeps, the estimator's in
irtad.sim.estimator; the settings are the specification's [sim], [synth] and [modulator] tables.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from . import SimError, sweeps
from .coeffs import Coeffs
from .params import SimSettings
from ..synth import search
from ..synth.params import Method, Modulator

# Chen 2011's stated figures (the text; its figures are not in the copy): the comparison of item 4.
CHEN = {
    "cifb": {
        "rc": {"lo": -0.70, "hi": 1.50, "level_dbfs": -2.0, "sqnr_db": 93.0,
               "where": "section 3.2.2, text of Fig 3.4: SQNR better than 93 dB from -70 % to +150 % RC at -2 dBFS"},
        "nominal": {"level_dbfs": -0.35, "sqnr_db": 101.0, "where": "section 3.2.2: 101 dB at -0.35 dBFS"},
        "jitter": {"sigma": 0.01, "snr_db": 117.0, "where": "section 3.3.3: jitter-limited SNR 117 dB at 0.01 Ts"},
    },
    "ciff": {
        "rc": {"lo": -0.25, "hi": 0.40, "level_dbfs": 0.0, "sqnr_db": 94.0,
               "where": "section 4.2.2, text of Fig 4.4: SQNR better than 94 dB from -25 % to +40 % RC at 0 dBFS"},
        "nominal": {"level_dbfs": 0.0, "sqnr_db": 105.0, "where": "section 4.2.2: 105 dB at 0 dBFS"},
        "jitter": {"sigma": 0.01, "snr_db": 114.0, "where": "section 4.3.2.2: jitter-limited SNR 114 dB at 0.01 Ts"},
    },
}
CHEN_RC_STEP = 0.05


@dataclass
class Options:
    rc_spread: tuple[float, float]
    rc_step: float
    levels: tuple[float, float, float]
    jitter: float            # sigma added to items 1 and 2 (0: none)
    seed: int
    kit: str
    progress: bool = True


def compute(cf: Coeffs, figs, mod: Modulator, meth: Method, sett: SimSettings, opt: Options) -> dict:
    topo = cf.topology
    loop = cf.loop_fs("scr")
    out: dict = {"topology": topo}
    # 1. SQNR against level, the largest stable input
    levels = sweeps.level_grid(*opt.levels)
    table = sweeps.level_table(loop, levels, mod, meth, sigma=opt.jitter, seed=opt.seed, progress=opt.progress,
                               label=f"{topo} levels")
    ok = [(lv, s) for lv, s in table if s is not None]
    if not ok:
        raise SimError(f"{topo}: no level of the table is stable")
    peak = search.peak_of(table)
    rng = search.input_range(cf.loops["scr"], mod, meth)
    out["levels"] = {"table": table, "peak_level_dbfs": peak[0], "peak_sqnr_db": peak[1],
                     "largest_stable_db_re_dac": rng.largest_stable_db,
                     "largest_stable_dbfs": round(rng.largest_stable_db - cf.full_scale_db, 6),
                     "first_unstable_db_re_dac": rng.first_unstable_db, "jitter_sigma": opt.jitter}
    # 2. SQNR against RC spread (the design's loop, and each kit's centred loop), windows, row S1
    grid = sweeps.eps_grid(opt.rc_spread[0], opt.rc_spread[1], opt.rc_step)
    rcl = list(sett.rc_levels_dbfs)
    rc = sweeps.rc_table(loop, grid, rcl, mod, meth, progress=opt.progress, label=f"{topo} rc spread")
    win = sweeps.windows(loop, mod, meth)
    s1_grid = sweeps.eps_grid(sett.s1_spread[0], sett.s1_spread[1], opt.rc_step)
    s1_tab = rc if grid == s1_grid else sweeps.rc_table(loop, s1_grid, rcl, mod, meth)
    s1 = sweeps.over_range(s1_tab, *sett.s1_spread)
    kp = cf.kits[opt.kit]
    centred = loop.centred(kp.factor)
    s1_kit_tab = sweeps.rc_table(centred, s1_grid, rcl, mod, meth, progress=opt.progress,
                                 label=f"{topo} rc spread, {opt.kit} centred")
    s1_kit = sweeps.over_range(s1_kit_tab, *sett.s1_spread)
    out["rc"] = {"levels_dbfs": rcl, "table": rc, "windows": win, "file_windows": cf.windows,
                 "s1": s1, "s1_kit": s1_kit, "s1_kit_table": s1_kit_tab, "kit": opt.kit, "factor": kp.factor,
                 "s1_limit_db": sett.s1_limit_db}
    # 3. SCR against NRZ under jitter
    sig = sorted(set(sett.jitter_sigmas) | ({opt.jitter} if opt.jitter > 0 else set()))
    base, jt = sweeps.jitter_table({"scr": loop, "nrz": cf.loop_fs("nrz")}, sig, sett.jitter_level_dbfs, mod, meth,
                                   seed=opt.seed, progress=opt.progress)
    out["jitter"] = {"level_dbfs": sett.jitter_level_dbfs, "base_sqnr_db": base, "table": jt}
    # 4. the source's figures beside ours
    out["chen"] = chen_comparison(cf, mod, meth, opt, jt)
    # 5. the row-4 estimator
    from .estimator import estimate_corner
    est = {}
    for c in ("tt", "ss", "ff"):
        est[c] = estimate_corner(cf, opt.kit, c, figs, mod, meth, sett, seed=opt.seed, progress=opt.progress)
    out["estimate"] = {"kit": opt.kit, "corners": est, "limit_db": sett.row4_limit_db,
                       "jitter_sigma": meth.jitter_sigma}
    return out


def chen_comparison(cf: Coeffs, mod: Modulator, meth: Method, opt: Options, jitter_table) -> dict:
    ch = CHEN[cf.topology]
    loop = cf.loop_fs("scr")
    r = ch["rc"]
    grid = sweeps.eps_grid(r["lo"], r["hi"], CHEN_RC_STEP)
    models = {}
    for model in sweeps.RC_MODELS:
        tab = sweeps.rc_table(loop, grid, [r["level_dbfs"]], mod, meth, model=model, progress=opt.progress,
                              label=f"{cf.topology} Chen's RC range, model {model}")
        fig = sweeps.over_range(tab, r["lo"], r["hi"])
        models[model] = {"figure": fig, "table": tab, "meets": fig.meets(r["sqnr_db"])}
    n = ch["nominal"]
    nom = sweeps.level_table(loop, [n["level_dbfs"]], mod, meth, seed=opt.seed)[0][1]
    j = ch["jitter"]
    ours = next((p for p in jitter_table if math.isclose(p.sigma, j["sigma"])), None)
    lc = cf.loops["scr"].coeffs
    return {"rc": {**r, "models": models}, "nominal": {**n, "ours_db": nom},
            "jitter": {**j, "ours_sim_db": ours.snr_db["scr"] if ours else None,
                       "ours_form_only_db": ours.form_only_db["scr"] if ours else None,
                       "ours_k1_over_b": (lc["k1"] if "k1" in lc else lc["k"]) / lc["b"]}}

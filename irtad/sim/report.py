"""What `irtad sim` writes: the tables (text), the plots (PNG), the report and a results file under
<build>/sim/<topology>/, and the short summary the unmet list and the tests read (tests/cases/sim/<topology>.toml).
Every file names the command, the seed and the commit that made it."""

from __future__ import annotations

import datetime as _dt
import math
from pathlib import Path

from ..synth.report import to_toml


def _f(v, fmt=".2f", none="unstable") -> str:
    return none if v is None else format(v, fmt)


def _pct(x: float) -> str:
    return f"{100 * x:+.1f} %"


def provenance(command: str, seed: int, commit: str) -> str:
    return (f"command: {command}\nseed: {seed}; commit: {commit}; date: "
            f"{_dt.datetime.now(_dt.timezone.utc).date().isoformat()} (UTC)")


def level_text(r: dict) -> str:
    lv = r["levels"]
    lines = ["SQNR against input level (tone 5.2 kHz, start phases pooled), the design's loop at nominal RC"
             + (f", edge jitter {lv['jitter_sigma']:g} Ts" if lv["jitter_sigma"] else ""),
             "  dBFS     SQNR dB"]
    lines += [f"  {a:7.2f}  {_f(s):>9}" for a, s in lv["table"]]
    lines.append(f"  peak SQNR {lv['peak_sqnr_db']:.2f} dB at {lv['peak_level_dbfs']:.2f} dBFS; largest stable input "
                 f"{lv['largest_stable_dbfs']:+.2f} dBFS ({lv['largest_stable_db_re_dac']:.2f} dB re the DAC level; "
                 f"first unstable {lv['first_unstable_db_re_dac']} dB re the DAC level)")
    return "\n".join(lines)


def rc_text(r: dict) -> str:
    rc = r["rc"]
    lv = rc["levels_dbfs"]
    lines = ["SQNR against RC spread (least over the test tones; irtad.synth.loop's RC model: resistive paths by "
             "1/(1+eps), the SCR's tau by 1+eps), the design's loop",
             "  eps      " + "  ".join(f"{'SQNR dB at ' + format(x, 'g') + ' dBFS':>20}" for x in lv)]
    for p in rc["table"]:
        lines.append(f"  {p.eps:+7.3f}  " + "  ".join(f"{_f(p.sqnr[x]):>20}" for x in lv))
    lines.append("RC windows (synth's criterion: stable at every check level and tone; least SQNR at -2 and 0 dBFS):")
    for name, w in rc["windows"].items():
        fw = rc["file_windows"][name]
        same = math.isclose(w.lo, fw["lo"], abs_tol=1e-12) and math.isclose(w.hi, fw["hi"], abs_tol=1e-12)
        lines.append(f"  {name:7s} {_pct(w.lo)} .. {_pct(w.hi)}{' (scan end)' if w.hi_open else ''}; "
                     f"the coefficient file: {_pct(fw['lo'])} .. {_pct(fw['hi'])} ({'same' if same else 'DIFFERENT'})")
    for key, what in (("s1", "the design's loop"), ("s1_kit", f"{rc['kit']} centred (factor {rc['factor']:.4f})")):
        s = rc[key]
        lim = rc["s1_limit_db"]
        if s.unstable_at:
            fig = f"not met: unstable at eps {', '.join(_pct(e) for e in s.unstable_at)}"
        else:
            fig = (f"{'met' if s.meets(lim) else 'not met'}: least SQNR {s.least_db:.2f} dB at eps "
                   f"{_pct(s.least_at[0])}, {s.least_at[1]:g} dBFS")
        lines.append(f"Row S1 (stretch, SQNR >= {lim:g} dB over {_pct(s.lo)} .. {_pct(s.hi)}), {what}: {fig} "
                     f"({s.points} points)")
    return "\n".join(lines)


def jitter_text(r: dict) -> str:
    j = r["jitter"]
    lines = [f"SCR against NRZ under clock jitter (every edge displaced by its own Gaussian draw; "
             f"{j['level_dbfs']:g} dBFS; without jitter SCR {j['base_sqnr_db']['scr']:.2f} dB, NRZ "
             f"{j['base_sqnr_db']['nrz']:.2f} dB)",
             "  sigma Ts    SCR sim   SCR form  NRZ sim   NRZ form   (form: closed form plus the jitter-free noise)"]
    for p in j["table"]:
        lines.append(f"  {p.sigma:8.1e}  {_f(p.snr_db['scr']):>8}  {p.form_db['scr']:8.2f}  "
                     f"{_f(p.snr_db['nrz']):>8}  {p.form_db['nrz']:8.2f}")
    return "\n".join(lines)


def chen_text(r: dict) -> str:
    c = r["chen"]
    rc = c["rc"]
    lines = [f"Chen 2011 beside ours (compared, not gated). {rc['where']}:"]
    for model, m in rc["models"].items():
        f = m["figure"]
        desc = {"synth": "every RC product (resistive paths and the SCR's tau)",
                "resistive": "the resistive paths only (the DAC's RC held)",
                "dac": "the DAC's RC alone (the SCR's tau)"}[model]
        if f.unstable_at:
            fig = (f"unstable at {len(f.unstable_at)} of {f.points} points ({_pct(min(f.unstable_at))} .. "
                   f"{_pct(max(f.unstable_at))})")
        else:
            fig = f"least SQNR {f.least_db:.2f} dB at {_pct(f.least_at[0])}"
        lines.append(f"  ours, {desc}: {fig}: {'reproduced' if m['meets'] else 'not reproduced'}")
    n = c["nominal"]
    lines.append(f"  nominal RC ({n['where']}): ours {_f(n['ours_db'])} dB at {n['level_dbfs']:g} dBFS")
    j = c["jitter"]
    lines.append(f"  jitter ({j['where']}): ours {_f(j['ours_sim_db'])} dB simulated at {j['sigma']:g} Ts (with "
                 f"quantisation noise), {_f(j['ours_form_only_db'])} dB by the closed form alone; eq. 3.17/3.18 counts "
                 f"the pulse's width only, and the pulse's position (irtad.sim.forms) sets ours")
    return "\n".join(lines)


def estimate_text(r: dict) -> str:
    e = r["estimate"]
    lines = [f"Row-4 estimator, PROVISIONAL (no modulator is extracted; row 4 stays unmet): {e['kit']}, synth's "
             f"components at the kit's R and C corners, the integrator's measured amplifier in all three stages, "
             f"clock jitter {e['jitter_sigma']:g} Ts by its closed form"]
    for c, est in e["corners"].items():
        lines.append(f"  {c}: peak SNDR {_f(est.peak_sndr_db)} dB at {_f(est.peak_level, 'g', '-')} dBFS "
                     f"(row 4's limit {e['limit_db']:g} dB: {'above' if est.meets(e['limit_db']) else 'below'}); "
                     f"amplifier A0 {est.amp[0]:.0f}, poles {est.amp[1]:.3g} Hz and {est.amp[2]:.3g} Hz; "
                     f"{est.temp_c:g} C")
        if est.split_v2:
            parts = ", ".join(f"{k} {math.sqrt(max(v, 0.0)) * 1e6:.2f}" for k, v in est.split_v2.items())
            lines.append(f"      in-band noise at the peak level, input-referred uV rms: {parts}")
    return "\n".join(lines)


def tables(r: dict) -> str:
    return "\n\n".join([level_text(r), rc_text(r), jitter_text(r), chen_text(r), estimate_text(r)])


def _n(v) -> float:
    """A figure for the summary file: -1.0 marks an unstable point (no figure)."""
    return -1.0 if v is None else float(v)


def summary(r: dict, command: str, seed: int, commit: str, options: dict) -> dict:
    """The short summary of a run (the reference run's is committed as tests/cases/sim/<topology>.toml); options:
    the run's options (irtad.sim.reference.options_record)."""
    lv, rc, j, c, e = r["levels"], r["rc"], r["jitter"], r["chen"], r["estimate"]

    def s1(s):
        d = {"lo": s.lo, "hi": s.hi, "points": s.points, "stable": not s.unstable_at}
        if s.unstable_at:
            d["unstable_at"] = s.unstable_at
        else:
            d["least_sqnr_db"] = s.least_db
            d["least_at_eps"] = s.least_at[0]
            d["least_at_dbfs"] = s.least_at[1]
        return d

    est = {}
    for cn, x in e["corners"].items():
        d = {"stable": x.stable, "temp_c": x.temp_c, "amp_a0": x.amp[0], "amp_f1_hz": x.amp[1], "amp_f2_hz": x.amp[2],
             "levels_dbfs": [a for a, _ in x.levels], "sndr_db": [s if s is not None else -1.0 for a, s in x.levels]}
        if x.peak_sndr_db is not None:
            d["peak_sndr_db"] = x.peak_sndr_db
            d["peak_level_dbfs"] = x.peak_level
        d["noise_v2"] = dict(x.split_v2)
        est[cn] = d
    return {
        "topology": r["topology"],
        "provenance": {"command": command, "seed": seed, "commit": commit, "options": dict(options)},
        "levels": {"dbfs": [a for a, _ in lv["table"]], "sqnr_db": [s if s is not None else -1.0 for _, s in lv["table"]],
                   "peak_sqnr_db": lv["peak_sqnr_db"], "peak_level_dbfs": lv["peak_level_dbfs"],
                   "largest_stable_dbfs": lv["largest_stable_dbfs"], "jitter_sigma": lv["jitter_sigma"]},
        "rc": {"eps": [p.eps for p in rc["table"]],
               "sqnr_db": {f"{x:g}": [_n(p.sqnr[x]) for p in rc["table"]] for x in rc["levels_dbfs"]},
               "windows": {k: {"lo": w.lo, "hi": w.hi, "hi_open": w.hi_open} for k, w in rc["windows"].items()},
               "s1_design": s1(rc["s1"]), "s1_kit": {"kit": rc["kit"], "factor": rc["factor"], **s1(rc["s1_kit"])}},
        "jitter": {"level_dbfs": j["level_dbfs"], "sigma": [p.sigma for p in j["table"]],
                   "scr_sim_db": [_n(p.snr_db["scr"]) for p in j["table"]],
                   "scr_form_db": [p.form_db["scr"] for p in j["table"]],
                   "nrz_sim_db": [_n(p.snr_db["nrz"]) for p in j["table"]],
                   "nrz_form_db": [p.form_db["nrz"] for p in j["table"]]},
        "chen": {"rc_models_meet": {m: v["meets"] for m, v in c["rc"]["models"].items()},
                 "nominal_ours_db": _n(c["nominal"]["ours_db"]), "jitter_ours_sim_db": _n(c["jitter"]["ours_sim_db"])},
        "estimate": {"kit": e["kit"], "provisional": True, "limit_db": e["limit_db"], "jitter_sigma": e["jitter_sigma"],
                     **est},
    }


SUMMARY_HEADER = """\
# Summary of `irtad sim --model behav` for the {topo} loop (irtad.sim.report), read by the unmet list and the tests.
# Do not edit: `irtad sim` writes it; the run that made it: {command} (seed {seed}, commit {commit}); its options
# are in [provenance.options] (irtad.sim.reference tells them from the reference run's).
# Units: levels in dBFS (0 dBFS = 1 Vpp differential; [rc.sqnr_db] is keyed by level); eps a relative change of
# the RC product; sigma in Ts;
# SQNR, SNDR and SNR in dB (-1.0 marks an unstable point); noise_v2 input-referred differential power in band, V^2.
# The row-4 estimate is provisional: no modulator is extracted, so row 4 stays unmet.
"""


def write(r: dict, build: Path, out_dir: Path, command: str, seed: int, commit: str,
          options: dict) -> tuple[Path, Path]:
    topo = r["topology"]
    d = Path(build) / "sim" / topo
    d.mkdir(parents=True, exist_ok=True)
    head = provenance(command, seed, commit)
    for name, fn in (("levels", level_text), ("rc", rc_text), ("jitter", jitter_text), ("chen", chen_text),
                     ("estimate", estimate_text)):
        (d / f"{name}.txt").write_text(head + "\n\n" + fn(r) + "\n")
    (d / "report.txt").write_text(f"irtad sim --model behav, {topo}\n{head}\n\n{tables(r)}\n")
    from .plots import plot_all
    plot_all(r, d, head)
    s = summary(r, command, seed, commit, options)
    out = Path(out_dir) / f"{topo}.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(SUMMARY_HEADER.format(topo=topo, command=command, seed=seed, commit=commit) + "\n" + to_toml(s))
    return d, out

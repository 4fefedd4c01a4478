"""The PNG plots of `irtad sim` (matplotlib, Agg backend): SQNR against level, against RC spread, and SNR against
jitter sigma for SCR and NRZ beside the closed forms. Each plot's title names the run (command, seed, commit)."""

from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def _save(fig, path: Path, head: str) -> None:
    fig.suptitle(head.replace("\n", "  "), fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def plot_all(r: dict, d: Path, head: str) -> list[Path]:
    topo = r["topology"].upper()
    out = []
    fig, ax = plt.subplots(figsize=(6, 4))
    pts = [(a, s) for a, s in r["levels"]["table"] if s is not None]
    ax.plot([a for a, _ in pts], [s for _, s in pts], "o-", ms=3)
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SQNR (dB)")
    ax.set_title(f"{topo}: SQNR against input level")
    ax.grid(True, alpha=0.3)
    out.append(d / "sqnr_vs_level.png")
    _save(fig, out[-1], head)

    fig, ax = plt.subplots(figsize=(6, 4))
    rc = r["rc"]
    for lv in rc["levels_dbfs"]:
        xs = [100 * p.eps for p in rc["table"] if p.sqnr[lv] is not None]
        ys = [p.sqnr[lv] for p in rc["table"] if p.sqnr[lv] is not None]
        ax.plot(xs, ys, "o-", ms=3, label=f"{lv:g} dBFS (least over tones)")
        bad = [100 * p.eps for p in rc["table"] if p.sqnr[lv] is None]
        if bad:
            ax.plot(bad, [0.0] * len(bad), "x", color="red", label=f"{lv:g} dBFS unstable")
    ax.axhline(90.0, color="grey", ls="--", lw=0.8)
    ax.set_xlabel("RC spread (%)")
    ax.set_ylabel("SQNR (dB)")
    ax.set_title(f"{topo}: SQNR against RC spread")
    ax.legend(fontsize=7)
    ax.grid(True, alpha=0.3)
    out.append(d / "sqnr_vs_rc.png")
    _save(fig, out[-1], head)

    fig, ax = plt.subplots(figsize=(6, 4))
    jt = r["jitter"]["table"]
    for k, mk in (("scr", "o"), ("nrz", "s")):
        xs = [p.sigma for p in jt if p.snr_db[k] is not None]
        ax.semilogx(xs, [p.snr_db[k] for p in jt if p.snr_db[k] is not None], mk + "-", ms=4, label=f"{k.upper()} sim")
        ax.semilogx([p.sigma for p in jt], [p.form_db[k] for p in jt], "--", label=f"{k.upper()} closed form")
    ax.set_xlabel("edge jitter sigma (Ts)")
    ax.set_ylabel("SNR (dB)")
    ax.set_title(f"{topo}: SNR against clock jitter, {r['jitter']['level_dbfs']:g} dBFS")
    ax.legend(fontsize=7)
    ax.grid(True, alpha=0.3)
    out.append(d / "snr_vs_jitter.png")
    _save(fig, out[-1], head)
    return out

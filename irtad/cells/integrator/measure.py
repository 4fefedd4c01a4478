"""Benches of the integrator (ngspice control scripts in benches/) and the figures taken from them.

Every bench runs on the netlist under test (schematic or extracted) at one corner, with the 400 kOhm loads of the
next stage, and prints `IRTAD <name> <value>` lines ending with `IRTAD_END`. The loop-gain benches need the
loop-probe variant (probe.py) made from the same netlist.

Reported figures (rows 1 and 2 of the specification use dc_gain, ugf, pm):
  dc_gain   amplifier open-loop differential gain at 1 Hz, AC ratio outp-outn over sump-sumn (dc_gain.cir)
  ugf, pm   differential loop gain of the integrator loop by Middlebrook's double injection (lg_middlebrook.cir)
Each is compared with an independent second method (cross_checks): the DC transfer slope (dc_gain_slope.cir),
Tian's probe (lg_tian.cir), the sum of the branch currents (op.cir).
"""

from __future__ import annotations

from pathlib import Path

from .. import Bench
from .generator import IntegratorParams
from .probe import variant

BENCH_DIR = Path(__file__).resolve().parent / "benches"

# (bench, required outputs, needs the loop-probe variant)
BENCHES = [
    ("op", ("idd", "ibias", "itot", "power", "idd_kcl", "idd_err", "outcm", "sumcm"), False),
    ("dc_gain", ("dc_gain", "f3db"), False),
    ("dc_gain_slope", ("dc_gain_slope",), False),
    ("lg_middlebrook", ("ugf_mb", "pm_mb", "t0_db_mb", "ncross_mb", "pm_min_mb"), True),
    ("lg_tian", ("ugf", "pm", "t0_db", "ncross", "pm_min"), True),
    ("cmfb_tian", ("cmfb_ugf", "cmfb_pm", "cmfb_t0_db"), True),
    ("cmfb_middlebrook", ("cmfb_ugf_mb", "cmfb_pm_mb"), True),
    ("cm_all_tian", ("cm_ugf", "cm_pm", "cm_pm_min", "cm_ncross"), True),
    ("cm_all_middlebrook", ("cm_ugf_mb", "cm_pm_mb"), True),
    ("noise", ("vn_1k", "vn_1M", "vn_int_25k", "vout_1k", "h_1k"), False),
]

# Figures printed in the table: (quantity, unit, sense used to name the worst corner)
FIGURES = [
    ("dc_gain", "dB", ">="),
    ("ugf", "Hz", ">="),
    ("pm", "deg", ">="),
    ("pm_min", "deg", ">="),
    ("ugf_tian", "Hz", ">="),
    ("pm_tian", "deg", ">="),
    ("dc_gain_slope", "dB", ">="),
    ("cmfb_ugf", "Hz", ">="),
    ("cmfb_pm", "deg", ">="),
    ("cm_all_ugf", "Hz", ">="),
    ("cm_all_pm", "deg", ">="),
    ("idd", "A", "<="),
    ("power", "W", "<="),
    ("outcm", "V", "report"),
    ("vn_1k", "V/rtHz", "<="),
    ("vn_1M", "V/rtHz", "<="),
    ("vn_int_25k", "V", "<="),
]


def benches(params: IntegratorParams | None = None) -> list[Bench]:
    prm = params or IntegratorParams()
    out = []
    for name, outputs, needs_lg in BENCHES:
        out.append(Bench(name=name, template=BENCH_DIR / f"{name}.cir", outputs=("op_outcm", "op_outdm", *outputs),
                         timeout_s=600, extra=(("ibias", f"{prm.ibias:g}"),), variant="lg" if needs_lg else ""))
    return out


def prepare(netlist: Path, run_root: Path) -> dict[str, str]:
    """Netlists the benches include: the netlist under test, and with it its loop-probe variant."""
    run_root.mkdir(parents=True, exist_ok=True)
    lg = run_root / "integrator_lg.spice"
    lg.write_text(variant(Path(netlist).read_text()))
    return {"": f'.include "{netlist}"', "lg": f'.include "{netlist}"\n.include "{lg}"'}


def figures(raw: dict[str, dict[str, float]]) -> dict[str, float]:
    r = {k: v for bench in raw.values() for k, v in bench.items()}
    return {
        "dc_gain": r["dc_gain"],
        "ugf": r["ugf_mb"],
        "pm": r["pm_mb"],
        "pm_min": min(r["pm_min_mb"], r["pm_min"]),
        "ugf_tian": r["ugf"],
        "pm_tian": r["pm"],
        "dc_gain_slope": r["dc_gain_slope"],
        "cmfb_ugf": r["cmfb_ugf"],
        "cmfb_pm": r["cmfb_pm"],
        "cm_all_ugf": r["cm_ugf"],
        "cm_all_pm": r["cm_pm"],
        "idd": r["idd"],
        "power": r["power"],
        "outcm": r["outcm"],
        "vn_1k": r["vn_1k"],
        "vn_1M": r["vn_1M"],
        "vn_int_25k": r["vn_int_25k"],
    }


# Agreement required between a figure and its independent check: tight enough to catch a factor of 2
# (6 dB, 100 %), a swapped sign, or the other corner's figure.
GAIN_DB_TOL = 1.0
UGF_REL_TOL = 0.10
PM_DEG_TOL = 5.0
IDD_REL_TOL = 0.01
NOISE_REL_TOL = 0.02
OP_CM_TOL = 0.010   # V
OP_DM_TOL = 0.020   # V


def cross_checks(raw: dict[str, dict[str, float]]) -> dict[str, tuple[bool, str]]:
    r = {k: v for bench in raw.values() for k, v in bench.items()}
    out = {}
    d = abs(r["dc_gain"] - r["dc_gain_slope"])
    out["dc_gain: AC ratio vs DC transfer slope"] = (
        d <= GAIN_DB_TOL, f"{r['dc_gain']:.2f} dB vs {r['dc_gain_slope']:.2f} dB (|diff| {d:.2f} <= {GAIN_DB_TOL})")
    rel = abs(r["ugf_mb"] / r["ugf"] - 1)
    out["ugf: Middlebrook vs Tian"] = (
        rel <= UGF_REL_TOL, f"{r['ugf_mb']:.4g} Hz vs {r['ugf']:.4g} Hz (rel {rel:.3f} <= {UGF_REL_TOL})")
    d = abs(r["pm_mb"] - r["pm"])
    out["pm: Middlebrook vs Tian"] = (d <= PM_DEG_TOL, f"{r['pm_mb']:.2f} vs {r['pm']:.2f} deg (|diff| {d:.2f})")
    rel = abs(r["cmfb_ugf_mb"] / r["cmfb_ugf"] - 1)
    out["cmfb_ugf: Middlebrook vs Tian"] = (rel <= UGF_REL_TOL, f"{r['cmfb_ugf_mb']:.4g} vs {r['cmfb_ugf']:.4g} Hz")
    d = abs(r["cmfb_pm_mb"] - r["cmfb_pm"])
    out["cmfb_pm: Middlebrook vs Tian"] = (d <= PM_DEG_TOL, f"{r['cmfb_pm_mb']:.2f} vs {r['cmfb_pm']:.2f} deg")
    vn_ac = r["vout_1k"] / r["h_1k"]
    rel = abs(vn_ac / r["vn_1k"] - 1)
    out["vn_1k: .noise input referral vs output noise over the AC transfer"] = (
        rel <= NOISE_REL_TOL, f"{r['vn_1k']:.4g} vs {vn_ac:.4g} V/rtHz (rel {rel:.2e} <= {NOISE_REL_TOL})")
    # The operating point every bench ran at must be the op bench's (a far, non-physical solution is caught here).
    for name, figs in sorted(raw.items()):
        dcm = abs(figs["op_outcm"] - raw["op"]["outcm"])
        ok = dcm <= OP_CM_TOL
        msg = f"output CM {figs['op_outcm']:.4f} V vs op bench {raw['op']['outcm']:.4f} V"
        if name != "dc_gain_slope":  # that bench drives the summing nodes open loop: its outputs may rail
            ok = ok and abs(figs["op_outdm"]) <= OP_DM_TOL
            msg += f", output DM {figs['op_outdm']:.4g} V (<= {OP_DM_TOL})"
        out[f"operating point of bench {name}"] = (ok, msg)
    rel = abs(r["cm_ugf_mb"] / r["cm_ugf"] - 1)
    out["cm_all_ugf: Middlebrook vs Tian"] = (rel <= UGF_REL_TOL, f"{r['cm_ugf_mb']:.4g} vs {r['cm_ugf']:.4g} Hz")
    d = abs(r["cm_pm_mb"] - r["cm_pm"])
    out["cm_all_pm: Middlebrook vs Tian"] = (d <= PM_DEG_TOL, f"{r['cm_pm_mb']:.2f} vs {r['cm_pm']:.2f} deg")
    rel = abs(r["idd_kcl"] / r["idd"] - 1) if r["idd"] else float("inf")
    out["idd: supply pin vs sum of the other pins' currents"] = (
        rel <= IDD_REL_TOL, f"{r['idd']:.4g} A vs {r['idd_kcl']:.4g} A (rel {rel:.2e})")
    return out

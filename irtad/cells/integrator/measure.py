"""Benches of the integrator (ngspice control scripts in benches/) and the figures taken from them.

Every bench runs on the netlist under test (schematic or extracted) at one corner, with the load of one topology
on the outputs (load.py: per side, the next integrator's input resistor, and on CIFF the feed-forward capacitor, to
an AC ground at the common mode; the bench placeholders r_load, c_load and load_text), and prints
`IRTAD <name> <value>` lines ending with `IRTAD_END`. A run of the benches is of one topology's load: its figures
hold rows 1 and 2 for that topology only. The loop-gain benches need the
loop-probe variant (probe.py) made from the same netlist, and share the reductions of a loop gain (unity
crossings, margins, phase rise) through the control-script fragment benches/loop_reduction.cir.

Reported figures (rows 1 and 2 of the specification use dc_gain, ugf, pm, cmfb_pm, cm_all_pm):
  dc_gain   amplifier open-loop differential gain at 1 Hz, AC ratio outp-outn over sump-sumn (dc_gain.cir)
  ugf, pm   differential loop gain of the integrator loop by Middlebrook's double injection (lg_middlebrook.cir)
  pm_min    the least phase margin over every unity crossing of both differential loop gains (Middlebrook's
            and Tian's)
  cmfb_ugf, cmfb_pm      the output CMFB loop, broken between the CM sense node and the error pair's gate, by
                         Tian's probe (cmfb_tian.cir): the first fall of |T| through 1 and the margin there
  cm_all_ugf, cm_all_pm  every common-mode loop broken at once at the second-stage drains, Tian (cm_all_tian.cir)
  idd, power, outcm  operating point (op.cir); vn_1k, vn_1M, vn_int_25k  input-referred noise (noise.cir)
A fully differential amplifier's common-mode loops are loops of the amplifier: row 2's phase margin holds for each
(the specification's row 2, terms pm, cmfb_pm and cm_all_pm). Each CM margin is the one at the first fall of |T|
through 1, as pm is; a later crossing of a CM loop gain is reduced by the bench (cmfb_pm_min, cm_pm_min in the raw
outputs) but not judged.
Each is compared with an independent second method in cross_checks(): the DC transfer slope (dc_gain_slope.cir),
Tian's probe (lg_tian.cir), Middlebrook's at the common-mode loops' breaks (cmfb_middlebrook.cir,
cm_all_middlebrook.cir), the sum of the other pins' currents and the supply source's power (op.cir), a
power-up transient (powerup.cir), the output noise over the transfer measured at the cell's input pins
(noise.cir, noise_checks), and the crossings recomputed here from the loop gains the benches write.

The operating point. ngspice's operating point of this cell depends on where its search starts. The kit's
xhigh_po model makes a segment's body resistance rbody*(1.1228 - 0.1228*sqrt(1 + (1.304*Efac*V)^2)) fall to
zero near 168 V across a 13.59 um segment and go negative beyond, a fit used far outside its range; with it
the model's equations have non-physical solutions. One was found by `irtad measure --pdk sky130A --cell
integrator --corners tt --view schematic` at commit c09fb4e in lg_tian and lg_middlebrook, whose nodeset then
covered outp, outn, sump and sumn only: outputs at -0.61 V and 2.68 V on a 1.8 V supply (output DM -3.29 V),
the CM sense strings' segments at 91-93 V and one at 836 V, about 1.9 mA around the strings and through the
output devices' forward-biased junctions. The circuit has no such state: power-up transients of the same
schematic, and transients started with the outputs at the rails (0 V and 1.8 V, both signs, with the DC
feedback of these benches or 1 MOhm), all settle at the balanced point (output CM 0.8924 V, DM below 1 uV at
tt). Every bench now sets every loop node it has at its top level to the common mode; a bench whose operating
point has an output near or past a rail raises RailedOperatingPoint naming it (railed(), through the flow).
The power-up transient (powerup.cir) can land on such a solution too. On an extraction of the planted-fault copy
'input pair W quartered' (commit 5ec51a6), with ngspice's default step limit (the 20 ns print step), one 16 ns
step at 1.90 us, where the first stage turns on and its outputs swing apart, took the node between a Miller cap
and its nulling resistor (1.2 um of xhigh_po, whose body resistance falls to zero near 26 V) from 0.71 V to
-90 V; it then ran away (-375 kV at 50 us) with 1.9 mA flowing back into the supply, and the outputs ended at
2.394 V and 1.791 V. Whether a run got there depended on the order of the netlist's elements, which Magic
changes on each extraction: of 16 runs of `irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff
--view extracted` on fresh extractions (8 of the product, 8 of that copy) one did, and of the power-up runs at
tt, ss and ff on 48 orders of the C lines of one extraction each of the product and the copy, 5 of 288 did (the
copy at tt). With steps of at most 1 ns none of the same 288 did, and every order gave the same point to the 6
digits printed. The extraction now writes its elements in canonical order (irtad.signoff.magic_pex.canonical_order).
The power-up also has other end points, states of the bench circuit rather than of the model: on the schematics
of the product and of that copy (`irtad gen`, the generator of commit 5ec51a6) with their device lines in 80 random
orders, powerup at tt ended railed in the same 7 orders on both even with the 1 ns limit (on the copy, 19 with
20 ns), both outputs at 0.0096 to 0.0099 V (input pair cut off, summing nodes at 0.09 V) or at 1.66 to 1.76 V
(at 1.763 V the CMFB's sinks were off), and at other points (output CM 0.55 to 1.44 V) in at least 7 more; in
the four runs looked into (the copy), every node stayed within the rails. The generator's own order ends at the
balanced point; the railed check and the output-CM check against the op bench (OUTCM_TRAN_TOL) name such an end
point.

The gain at the stated swing. `irtad synth` scales each integrator's output to a stated differential peak per
kit (the kit file's [synth] swing_diff_peak, read by stated_swing()), which the amplifier must hold with row 1's
gain. The benches in benches/swing/ are not in the measure table above (BENCHES, FIGURES): `irtad measure` does
not run them and results files do not hold them. run_swing() runs them through the flow's bench runner on a
netlist with one topology's load, at each corner and at both signs of the swing (outp above outn, and below); the
tests run it
(tests/test_synth_swing.py on the schematic, the flow test tests/test_cells.py on the extracted view):
  dc_gain_swing        dc_gain.cir's AC ratio with each DC feedback inductor in series with a DC source of half
                       the swing, so that the outputs sit at +-swing/2 per side about their common mode
  dc_gain_swing_slope  its independent check: dc_gain_slope.cir's DC transfer slope, taken where the open-loop
                       output differential mode equals the swing instead of zero
swing_figures() gives each sign's gain and the least of the two, swing_checks() holds the AC ratio against the
slope and the output differential mode each bench reached against the swing it was given (a bench that did not
reach it fails), and swing_verdict() holds row 1 over every corner and sign.
"""

from __future__ import annotations

import cmath
import functools
import math
from pathlib import Path

from .. import Bench
from ...check import RowVerdict, check_row
from ...spec import Row
from .generator import IntegratorParams
from .load import Load
from .probe import variant

BENCH_DIR = Path(__file__).resolve().parent / "benches"
LOOP_REDUCTION = BENCH_DIR / "loop_reduction.cir"
# The slope of a DC transfer curve where it crosses a level, from the steps near the crossing that lie on one curve
# (dc_gain_slope.cir and swing/dc_gain_swing_slope.cir).
SLOPE_AT_CROSSING = BENCH_DIR / "slope_at_crossing.cir"
FRAGMENTS = (("loop_reduction", LOOP_REDUCTION), ("slope_at_crossing", SLOPE_AT_CROSSING))

# (bench, required outputs, the netlist it includes: "" the netlist under test, "lg" with its loop-probe variant)
BENCHES = [
    ("op", ("idd", "ibias", "itot", "power", "idd_kcl", "idd_err", "vsup", "isup", "outcm", "sumcm"), ""),
    ("dc_gain", ("dc_gain", "f3db"), ""),
    ("dc_gain_slope", ("dc_gain_slope",), ""),
    ("lg_middlebrook", ("ugf_mb", "pm_mb", "t0_db_mb", "ncross_mb", "pm_min_mb", "lp_n"), "lg"),
    ("lg_tian", ("ugf", "pm", "t0_db", "ncross", "pm_min", "lp_n"), "lg"),
    ("cmfb_tian", ("cmfb_ugf", "cmfb_pm", "cmfb_t0_db"), "lg"),
    ("cmfb_middlebrook", ("cmfb_ugf_mb", "cmfb_pm_mb"), "lg"),
    ("cm_all_tian", ("cm_ugf", "cm_pm", "cm_pm_min", "cm_ncross"), "lg"),
    ("cm_all_middlebrook", ("cm_ugf_mb", "cm_pm_mb"), "lg"),
    ("noise", ("vn_1k", "vn_1M", "vn_int_25k", "vout_1k", "h_1k", "vout_1M", "h_1M", "nz_n"), ""),
    ("powerup", ("pu_vdd", "pu_isup"), ""),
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

# A railed operating point: an output closer to a supply rail than this fraction of the supply, or past it.
# The closed-loop benches sit at the balanced point (outputs near vdd/2); at 10 % of the supply from a rail
# the output devices have left saturation.
RAIL_FRACTION = 0.10
# dc_gain_slope's operating point is open loop (vd = 0): its outputs may sit at a rail, but not past it.
OPEN_LOOP_AT_OP = ("dc_gain_slope",)


class MeasureError(ValueError):
    """Bench results that the figures or their checks cannot be computed from."""


def railed(values: dict[str, float], vdd: float, fraction: float = RAIL_FRACTION) -> str | None:
    """A description of the railed operating point in values (op_outcm, op_outdm), or None when both outputs lie
    within [fraction * vdd, (1 - fraction) * vdd]. A value that is not finite is left to the run's own check."""
    cm, dm = values["op_outcm"], values["op_outdm"]
    if not (math.isfinite(cm) and math.isfinite(dm)):
        return None
    outp, outn = cm + dm / 2, cm - dm / 2
    lo, hi = fraction * vdd, (1 - fraction) * vdd
    bad = [f"{name} {v:.4g} V" for name, v in (("outp", outp), ("outn", outn)) if not lo <= v <= hi]
    if not bad:
        return None
    return (f"{', '.join(bad)} outside {lo:.4g} .. {hi:.4g} V (supply {vdd:g} V); output CM {cm:.4g} V, "
            f"DM {dm:.4g} V")


def load_values(load: Load) -> tuple[tuple[str, str], ...]:
    """The bench placeholders of a load: r_load, c_load (12 significant digits, as the flow writes the supply) and
    load_text (a comment naming the topology, the values and their source)."""
    if not isinstance(load, Load):
        raise MeasureError(f"a bench needs a topology's load (irtad.cells.integrator.load.Load), found {load!r}")
    return (("r_load", f"{load.r_ohm:.12g}"), ("c_load", f"{load.c_f:.12g}"),
            ("load_text", f"{load.text()} ({load.source})"))


def benches(load: Load, params: IntegratorParams | None = None) -> list[Bench]:
    """The benches of the measure table with `load` on the outputs."""
    prm = params or IntegratorParams()
    values = load_values(load)
    out = []
    for name, outputs, netlist in BENCHES:
        check = functools.partial(railed, fraction=0.0 if name in OPEN_LOOP_AT_OP else RAIL_FRACTION)
        out.append(Bench(name=name, template=BENCH_DIR / f"{name}.cir", outputs=("op_outcm", "op_outdm", *outputs),
                         timeout_s=600, extra=(("ibias", f"{prm.ibias:g}"), *values), variant=netlist,
                         fragments=FRAGMENTS, op_check=check))
    return out


def prepare(netlist: Path, run_root: Path) -> dict[str, str]:
    """Netlists the benches include: the netlist under test, and with it its loop-probe variant."""
    run_root.mkdir(parents=True, exist_ok=True)
    lg = run_root / "integrator_lg.spice"
    lg.write_text(variant(Path(netlist).read_text()))
    return {"": f'.include "{netlist}"', "lg": f'.include "{netlist}"\n.include "{lg}"'}


# The benches of rows 1 and 2 and their independent checks (with the op bench, whose operating point each is held
# to): the only ones run at the specification's cross corners (flow.measure, extracted view). Row 2 holds the phase
# margin of each of the amplifier's loops: the differential loop (lg_*), the output CMFB loop (cmfb_*) and every
# common-mode loop at once (cm_all_*), each by Tian's probe and Middlebrook's at the same break.
ROW_BENCHES = ("op", "dc_gain", "dc_gain_slope", "lg_middlebrook", "lg_tian", "cmfb_tian", "cmfb_middlebrook",
               "cm_all_tian", "cm_all_middlebrook")
# The figures taken from them (row_figures), printed for the cross corners.
ROW_FIGURES = [f for f in FIGURES if f[0] in ("dc_gain", "ugf", "pm", "pm_min", "ugf_tian", "pm_tian",
                                             "dc_gain_slope", "cmfb_ugf", "cmfb_pm", "cm_all_ugf", "cm_all_pm")]
# Each loop's UGF and PM: (label, Middlebrook's UGF, Tian's UGF, Middlebrook's PM, Tian's PM) as the benches name them;
# the differential loop's figures are Middlebrook's, the common-mode loops' Tian's.
LOOPS = (("", "ugf_mb", "ugf", "pm_mb", "pm"),
         ("cmfb_", "cmfb_ugf_mb", "cmfb_ugf", "cmfb_pm_mb", "cmfb_pm"),
         ("cm_all_", "cm_ugf_mb", "cm_ugf", "cm_pm_mb", "cm_pm"))


# The survey (irtad survey) runs only the benches each judged term of rows 1 and 2 is taken from, as row_figures
# takes it: {term: (bench, output)}. The benches of the independent checks run at the corners and cross corners
# the survey chooses, where the flow measures with every bench of ROW_BENCHES.
SURVEY_TERMS = {"dc_gain": ("dc_gain", "dc_gain"), "ugf": ("lg_middlebrook", "ugf_mb"),
                "pm": ("lg_middlebrook", "pm_mb"), "cmfb_pm": ("cmfb_tian", "cmfb_pm"),
                "cm_all_pm": ("cm_all_tian", "cm_pm")}
SURVEY_BENCHES = tuple(dict.fromkeys(b for b, _ in SURVEY_TERMS.values()))


def survey_benches(load: Load, params: IntegratorParams | None = None) -> list[Bench]:
    """The benches of SURVEY_BENCHES with `load` on the outputs (the same benches as benches() gives)."""
    return [b for b in benches(load, params) if b.name in SURVEY_BENCHES]


def survey_figures(raw: dict[str, dict[str, float]]) -> dict[str, float]:
    """The judged terms of rows 1 and 2 from the benches of SURVEY_BENCHES (SURVEY_TERMS)."""
    missing = [b for b in SURVEY_BENCHES if b not in raw]
    if missing:
        raise MeasureError(f"benches {missing} have no results")
    return {term: raw[bench][out] for term, (bench, out) in SURVEY_TERMS.items()}


def row_benches(load: Load, params: IntegratorParams | None = None) -> list[Bench]:
    """The benches of ROW_BENCHES with `load` on the outputs (the same benches as benches() gives)."""
    return [b for b in benches(load, params) if b.name in ROW_BENCHES]


def row_figures(raw: dict[str, dict[str, float]]) -> dict[str, float]:
    """The figures of rows 1 and 2 and their independent checks, from the benches of ROW_BENCHES."""
    missing = [b for b in ROW_BENCHES if b not in raw]
    if missing:
        raise MeasureError(f"benches {missing} have no results")
    r = {k: v for name, bench in raw.items() if name in ROW_BENCHES for k, v in bench.items()}
    return {
        "dc_gain": r["dc_gain"],
        "ugf": r["ugf_mb"],
        "pm": r["pm_mb"],
        "pm_min": min(raw["lg_middlebrook"]["pm_min_mb"], raw["lg_tian"]["pm_min"]),
        "ugf_tian": r["ugf"],
        "pm_tian": r["pm"],
        "dc_gain_slope": r["dc_gain_slope"],
        "cmfb_ugf": r["cmfb_ugf"],
        "cmfb_pm": r["cmfb_pm"],
        "cm_all_ugf": r["cm_ugf"],
        "cm_all_pm": r["cm_pm"],
    }


def figures(raw: dict[str, dict[str, float]]) -> dict[str, float]:
    """Every figure of FIGURES: row_figures' and those of the other benches."""
    r = {k: v for bench in raw.values() for k, v in bench.items()}
    return {
        **row_figures(raw),
        "idd": r["idd"],
        "power": r["power"],
        "outcm": r["outcm"],
        "vn_1k": r["vn_1k"],
        "vn_1M": r["vn_1M"],
        "vn_int_25k": r["vn_int_25k"],
    }


# --- vectors a bench writes as numbered results -----------------------------------------------------------

def _count(values: dict[str, float], name: str) -> int:
    n = values[name]
    if not (math.isfinite(n) and n == int(n) and n >= 2):
        raise MeasureError(f"{name} = {n!r} is not a count of at least 2 points")
    return int(n)


def _series(values: dict[str, float], count: str, *prefixes: str) -> list[tuple[float, ...]]:
    """[(prefix0_K, prefix1_K, ...) for K = 0 .. values[count] - 1]; a missing point is an error."""
    n = _count(values, count)
    missing = [f"{p}_{k}" for k in range(n) for p in prefixes if f"{p}_{k}" not in values]
    if missing:
        raise MeasureError(f"{len(missing)} of {n} points missing, first {missing[:3]}")
    return [tuple(values[f"{p}_{k}"] for p in prefixes) for k in range(n)]


def loop_points(values: dict[str, float]) -> list[tuple[float, complex]]:
    """The loop gain a bench wrote: [(f, T)] from lp_n, lp_f_K, lp_re_K, lp_im_K."""
    return [(f, complex(re, im)) for f, re, im in _series(values, "lp_n", "lp_f", "lp_re", "lp_im")]


def unity_crossings(points: list[tuple[float, complex]]) -> list[tuple[float, float, bool]]:
    """(frequency, phase margin, falling) of every unity crossing of a loop gain given at points (f, T).

    Computed here from the points, as the independent check of the benches' control-script reduction: the
    phase is the principal angle unwrapped point to point (no step above 180 deg), log|T| and the phase are
    interpolated linearly in log f, the margin is 180 + phase wrapped into [-180, 180).
    """
    if any(f <= 0 or t == 0 for f, t in points):
        raise MeasureError("a loop-gain point with a frequency or |T| of zero")
    phase: list[float] = []
    for _, t in points:
        a = math.degrees(cmath.phase(t))
        if phase:
            a += 360.0 * round((phase[-1] - a) / 360.0)
        phase.append(a)
    out = []
    for k in range(len(points) - 1):
        (f0, t0), (f1, t1) = points[k], points[k + 1]
        above0, above1 = abs(t0) >= 1, abs(t1) >= 1
        if above0 == above1:
            continue
        y0, y1 = math.log10(abs(t0)), math.log10(abs(t1))
        a = y0 / (y0 - y1)
        fx = 10 ** (math.log10(f0) + a * (math.log10(f1) - math.log10(f0)))
        pm = 180.0 + phase[k] + a * (phase[k + 1] - phase[k])
        out.append((fx, (pm + 180.0) % 360.0 - 180.0, above0))
    return out


def noise_spectrum(values: dict[str, float]) -> list[tuple[float, float, float]]:
    """The noise bench's spectrum: [(f, output noise density, |H| from a separate AC analysis)]."""
    return _series(values, "nz_n", "nz_f", "nz_on", "nz_h")


def trapezoid_rms(spectrum: list[tuple[float, float, float]]) -> float:
    """sqrt of the trapezoidal integral over f of (output noise / |H|)^2: the input-referred rms noise."""
    total = 0.0
    for (f0, on0, h0), (f1, on1, h1) in zip(spectrum, spectrum[1:]):
        if not f1 > f0 or h0 <= 0 or h1 <= 0:
            raise MeasureError(f"spectrum points out of order or with |H| <= 0 at {f0:g}, {f1:g} Hz")
        total += (f1 - f0) * ((on0 / h0) ** 2 + (on1 / h1) ** 2) / 2
    return math.sqrt(total)


# Agreement required between a figure and its independent check: tight enough to catch a factor of 2
# (6 dB, 100 %), a swapped sign, or the other corner's figure; each is wider than the agreement seen on this
# design (the design notes) and tested just inside and just past on each side (tests/test_integrator_functions.py).
GAIN_DB_TOL = 1.0
UGF_REL_TOL = 0.10
PM_DEG_TOL = 5.0
PM_RECOMPUTE_DEG_TOL = 0.5   # the same points reduced twice: only the printed digits differ
IDD_REL_TOL = 0.01
POWER_REL_TOL = 0.01
NOISE_REL_TOL = 0.02
NOISE_BAND_HZ = 25e3         # the band of vn_int_25k: its sweep must end there
NOISE_BAND_REL_TOL = 1e-4    # the spectrum's last frequency is printed to 6 digits
OP_CM_TOL = 0.010   # V
OP_DM_TOL = 0.020   # V
OUTCM_TRAN_TOL = 0.001   # V


def _rel(a: float, b: float) -> float:
    return abs(a / b - 1) if b else math.inf


def _gain_check(r: dict[str, float], out: dict) -> None:
    d = abs(r["dc_gain"] - r["dc_gain_slope"])
    out["dc_gain: AC ratio vs DC transfer slope"] = (
        d <= GAIN_DB_TOL, f"{r['dc_gain']:.2f} dB vs {r['dc_gain_slope']:.2f} dB (|diff| {d:.2f} <= {GAIN_DB_TOL})")


def _loop_checks(r: dict[str, float], out: dict, loops) -> None:
    """Each loop's UGF and PM: Middlebrook's double injection against Tian's probe at the same break."""
    for label, ugf_mb, ugf_t, pm_mb, pm_t in loops:
        rel = _rel(r[ugf_mb], r[ugf_t])
        out[f"{label}ugf: Middlebrook vs Tian"] = (
            rel <= UGF_REL_TOL, f"{r[ugf_mb]:.4g} Hz vs {r[ugf_t]:.4g} Hz (rel {rel:.3f} <= {UGF_REL_TOL})")
        d = abs(r[pm_mb] - r[pm_t])
        out[f"{label}pm: Middlebrook vs Tian"] = (
            d <= PM_DEG_TOL, f"{r[pm_mb]:.2f} vs {r[pm_t]:.2f} deg (|diff| {d:.2f} <= {PM_DEG_TOL})")


def _pm_min_check(raw: dict[str, dict[str, float]], pm_min: float, out: dict) -> None:
    """pm_min: the least margin over every crossing of both loop gains, recomputed from the points they wrote."""
    recomputed = [pm for b in ("lg_middlebrook", "lg_tian") for _, pm, _ in unity_crossings(loop_points(raw[b]))]
    name = "pm_min: bench reduction vs recomputed from the written loop gains"
    if recomputed:
        d = abs(pm_min - min(recomputed))
        out[name] = (d <= PM_RECOMPUTE_DEG_TOL, f"{pm_min:.3f} vs {min(recomputed):.3f} deg over {len(recomputed)} "
                     f"crossings (|diff| {d:.3f} <= {PM_RECOMPUTE_DEG_TOL})")
    else:
        out[name] = (False, f"{pm_min:.3f} deg, but no unity crossing in the written loop gains")


def _op_checks(raw: dict[str, dict[str, float]], out: dict) -> None:
    """The operating point every bench ran at must be the op bench's (a far, non-physical solution is caught here)."""
    op = raw["op"]
    for name, figs in sorted(raw.items()):
        dcm = abs(figs["op_outcm"] - op["outcm"])
        ok = dcm <= OP_CM_TOL
        msg = f"output CM {figs['op_outcm']:.4f} V vs op bench {op['outcm']:.4f} V (<= {OP_CM_TOL})"
        if name not in OPEN_LOOP_AT_OP:
            ok = ok and abs(figs["op_outdm"]) <= OP_DM_TOL
            msg += f", output DM {figs['op_outdm']:.4g} V (<= {OP_DM_TOL})"
        out[f"operating point of bench {name}"] = (ok, msg)


def row_cross_checks(raw: dict[str, dict[str, float]]) -> dict[str, tuple[bool, str]]:
    """The independent checks of row_figures (the benches of ROW_BENCHES): the DC gain against the DC transfer
    slope, Middlebrook's UGF and PM against Tian's, pm_min recomputed from the written loop gains, and every
    bench's operating point against the op bench's."""
    r = {k: v for bench in raw.values() for k, v in bench.items()}
    out: dict[str, tuple[bool, str]] = {}
    _gain_check(r, out)
    _loop_checks(r, out, LOOPS)
    _pm_min_check(raw, row_figures(raw)["pm_min"], out)
    _op_checks(raw, out)
    return out


def noise_checks(nz: dict[str, float]) -> dict[str, tuple[bool, str]]:
    """The noise bench's independent checks, from its results: .noise's input-referred densities at 1 kHz and 1 MHz
    against the output noise over the transfer a separate AC analysis measures at the cell's input pins, and
    ngspice's integrated input noise against the trapezoid of that spectrum, each within NOISE_REL_TOL."""
    out = {}
    for fig, vout, h in (("vn_1k", "vout_1k", "h_1k"), ("vn_1M", "vout_1M", "h_1M")):
        vn_ac = nz[vout] / nz[h] if nz[h] else math.inf
        rel = _rel(vn_ac, nz[fig])
        out[f"{fig}: .noise input referral vs output noise over the AC transfer"] = (
            rel <= NOISE_REL_TOL, f"{nz[fig]:.4g} vs {vn_ac:.4g} V/rtHz (rel {rel:.2e} <= {NOISE_REL_TOL})")
    spectrum = noise_spectrum(nz)
    vn_trap = trapezoid_rms(spectrum)
    rel = _rel(vn_trap, nz["vn_int_25k"])
    top = _rel(spectrum[-1][0], NOISE_BAND_HZ)
    out["vn_int_25k: ngspice inoise_total vs trapezoid of output noise over the AC transfer"] = (
        rel <= NOISE_REL_TOL and top <= NOISE_BAND_REL_TOL,
        f"{nz['vn_int_25k']:.4g} vs {vn_trap:.4g} V (rel {rel:.2e} <= {NOISE_REL_TOL}) over {spectrum[0][0]:g} .. "
        f"{spectrum[-1][0]:g} Hz (top within {NOISE_BAND_REL_TOL} of {NOISE_BAND_HZ:g} Hz)")
    return out


def cross_checks(raw: dict[str, dict[str, float]]) -> dict[str, tuple[bool, str]]:
    r = {k: v for bench in raw.values() for k, v in bench.items()}
    op, nz, pu = raw["op"], raw["noise"], raw["powerup"]
    out = {}
    _gain_check(r, out)
    _loop_checks(r, out, LOOPS)
    _pm_min_check(raw, figures(raw)["pm_min"], out)
    out.update(noise_checks(nz))
    _op_checks(raw, out)
    d = abs(pu["op_outcm"] - op["outcm"])
    out["outcm: op bench vs settled power-up transient"] = (
        d <= OUTCM_TRAN_TOL, f"{op['outcm']:.5f} V vs {pu['op_outcm']:.5f} V (|diff| {d:.2e} <= {OUTCM_TRAN_TOL})")
    rel = _rel(op["idd_kcl"], op["idd"])
    out["idd: supply pin vs sum of the other pins' currents"] = (
        rel <= IDD_REL_TOL, f"{op['idd']:.4g} A vs {op['idd_kcl']:.4g} A (rel {rel:.2e} <= {IDD_REL_TOL})")
    p_src = op["vsup"] * op["isup"]
    rel = _rel(p_src, op["power"])
    out["power: vdd x (idd + ibias) vs supply voltage x supply-source current"] = (
        rel <= POWER_REL_TOL, f"{op['power']:.4g} W vs {p_src:.4g} W (rel {rel:.2e} <= {POWER_REL_TOL})")
    p_tran = pu["pu_vdd"] * pu["pu_isup"]
    rel = _rel(p_tran, op["power"])
    out["power: op bench vs settled power-up transient"] = (
        rel <= POWER_REL_TOL, f"{op['power']:.4g} W vs {p_tran:.4g} W (rel {rel:.2e} <= {POWER_REL_TOL})")
    return out


# --- the gain at the stated swing (see the module's docstring) ----------------------------------------------

SWING_DIR = BENCH_DIR / "swing"
# The signs of the swing: outp - outn held at +swing and at -swing.
SWING_SIGNS = {"pos": 1.0, "neg": -1.0}
# (bench template in SWING_DIR, the results it must print besides the operating point, the fraction of the supply
# its operating point must keep from a rail): the AC bench is closed loop, the slope bench open loop at its
# operating point (as dc_gain_slope.cir).
SWING_BENCHES = (
    ("dc_gain_swing", ("target_outdm", "dc_gain_swing"), RAIL_FRACTION),
    ("dc_gain_swing_slope", ("target_outdm", "dc_gain_swing_slope", "slope_outdm", "vin_swing"), 0.0),
)
# How far the output differential mode a bench reached may lie from the swing it was given (V). The AC bench is
# short of it by the swing over the gain (0.5 mV at 64 dB); the slope bench's is the middle of the step of its fine
# sweep that crosses it, within half a step (5 uV steps, about 8 mV of output at 64 dB) of it. A bench at the
# balanced point (0 V) or at the other sign is 0.8 V or 1.6 V off at the SKY130 swing.
SWING_REACH_TOL = 0.020


def stated_swing(kit: dict) -> float:
    """The differential peak (V) each integrator output is scaled to at 0 dBFS: the kit file's [synth]
    swing_diff_peak (irtad.kit.synth_settings). A missing table or entry, or one that is not a positive finite
    number, is a MeasureError."""
    from ...kit import KitError, synth_settings

    try:
        return synth_settings(kit)[0]
    except KitError as e:
        raise MeasureError(str(e)) from e


def swing_bench_name(template: str, sign: str) -> str:
    return f"{template}_{sign}"


def swing_benches(swing: float, load: Load, params: IntegratorParams | None = None) -> list[Bench]:
    """The swing benches at both signs of `swing` (V, differential peak): outputs at +-swing/2 per side, with
    `load` on them."""
    if isinstance(swing, bool) or not isinstance(swing, (int, float)) or not math.isfinite(swing) or swing <= 0:
        raise MeasureError(f"the swing must be a positive number of volts, found {swing!r}")
    prm = params or IntegratorParams()
    values = load_values(load)
    out = []
    for sign, k in SWING_SIGNS.items():
        half = k * swing / 2
        for name, outputs, fraction in SWING_BENCHES:
            out.append(Bench(name=swing_bench_name(name, sign), template=SWING_DIR / f"{name}.cir",
                             outputs=("op_outcm", "op_outdm", *outputs), timeout_s=600,
                             extra=(("ibias", f"{prm.ibias:g}"), ("half", f"{half:.12g}"),
                                    ("target", f"{2 * half:.12g}"), *values),
                             fragments=FRAGMENTS, op_check=functools.partial(railed, fraction=fraction)))
    return out


def run_swing(kit: dict, netlist: Path, run_root: Path, corners: list[str], load: Load,
              swing: float | None = None,
              params: IntegratorParams | None = None) -> dict[str, dict[str, dict[str, float]]]:
    """Run the swing benches on `netlist` at each corner with `load` on the outputs, through the flow's bench runner;
    {corner: {bench: results}}.

    The swing is the kit file's (stated_swing) unless given. Any bench that fails (ngspice error, missing or garbled
    result, railed operating point) makes the whole run a MeasureError naming each failure: no figure is made.
    """
    from .. import get_cell
    from ...flow import FlowError, run_benches

    swing = stated_swing(kit) if swing is None else swing
    if not corners:
        raise MeasureError("no corners to run the swing benches at")
    netlist, run_root = Path(netlist).resolve(), Path(run_root).resolve()
    if not netlist.is_file():
        raise MeasureError(f"netlist {netlist} is missing")
    duts = {"": f'.include "{netlist}"'}     # the swing benches include the netlist under test only
    try:
        return run_benches(kit, get_cell("integrator"), swing_benches(swing, load, params), corners, duts, run_root)
    except FlowError as e:  # a failed bench leaves the swing figures undecided
        raise MeasureError(f"swing benches failed: {e}") from e


def _swing_value(raw: dict[str, dict[str, float]], bench: str, name: str) -> float:
    if bench not in raw or not isinstance(raw[bench], dict):
        raise MeasureError(f"no results of bench {bench}")
    v = raw[bench].get(name)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise MeasureError(f"bench {bench}: {name} = {v!r} is not a finite number")
    return float(v)


def swing_figures(raw: dict[str, dict[str, float]]) -> dict[str, float]:
    """One corner's gains at the swing (dB): each sign's, and dc_gain_swing, the least of the two."""
    g = {s: _swing_value(raw, swing_bench_name("dc_gain_swing", s), "dc_gain_swing") for s in SWING_SIGNS}
    return {"dc_gain_swing": min(g.values()), **{f"dc_gain_swing_{s}": v for s, v in g.items()}}


def swing_checks(raw: dict[str, dict[str, float]], swing: float) -> dict[str, tuple[bool, str]]:
    """One corner's independent checks of the swing benches, at each sign: each bench was given the stated swing
    and reached it (its output differential mode within SWING_REACH_TOL), and the AC ratio agrees with the DC
    transfer slope within GAIN_DB_TOL."""
    out = {}
    for sign, k in SWING_SIGNS.items():
        want = k * swing
        ac, dc = swing_bench_name("dc_gain_swing", sign), swing_bench_name("dc_gain_swing_slope", sign)
        for bench, reached in ((ac, "op_outdm"), (dc, "slope_outdm")):
            given = _swing_value(raw, bench, "target_outdm")
            got = _swing_value(raw, bench, reached)
            d = abs(got - want)
            ok = abs(given - want) <= 1e-9 * abs(want) and d <= SWING_REACH_TOL
            out[f"{bench}: output differential mode reached the stated swing"] = (
                ok, f"given {given:.6g} V, reached {got:.6g} V ({reached}) against {want:.6g} V "
                f"(|diff| {d:.4f} <= {SWING_REACH_TOL})")
        g_ac, g_dc = _swing_value(raw, ac, "dc_gain_swing"), _swing_value(raw, dc, "dc_gain_swing_slope")
        d = abs(g_ac - g_dc)
        out[f"dc_gain_swing_{sign}: AC ratio vs DC transfer slope"] = (
            d <= GAIN_DB_TOL, f"{g_ac:.2f} dB vs {g_dc:.2f} dB (|diff| {d:.2f} <= {GAIN_DB_TOL})")
    return out


def swing_verdict(row: Row, gains: dict[str, dict[str, float]]) -> RowVerdict:
    """Row 1 held at the swing: every corner's gain at each sign ({corner: {sign: dB}}, signs SWING_SIGNS) is an
    item "<corner> <sign>" of the row's check (irtad.check.check_row), so a single corner and sign below the limit
    fails the row. The row must hold only the gain (its one term dc_gain); a missing or non-finite gain leaves it
    undecided (UndecidedError)."""
    from ...check import UndecidedError

    if [t.quantity for t in row.terms] != ["dc_gain"]:
        raise UndecidedError(f"row {row.id} holds {[t.quantity for t in row.terms]}, not the DC gain alone")
    items: dict[str, dict[str, float]] = {}
    for corner, by_sign in gains.items():
        if not isinstance(by_sign, dict) or set(by_sign) != set(SWING_SIGNS):
            raise UndecidedError(f"corner {corner}: gains at signs {by_sign!r}, want {sorted(SWING_SIGNS)}")
        for sign in SWING_SIGNS:
            items[f"{corner} {sign}"] = {"dc_gain": by_sign[sign]}
    return check_row(row, items, list(items))

"""The coefficient file of a topology (tests/cases/synth/<topology>.toml) and the printed tables."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .design import DT_CHECK_INPUT, KitDesign, Topology

# Chen 2011, section 3.3.3: the CIFB coefficients the source states in its text (its Fig 3.1 is not in the copy).
CHEN_CIFB = {"k1": 0.667, "k2": 1.25, "k3": 2.3, "ksig": 0.0267}

HEADER = """\
# Coefficients of the {topo} loop filter, written by `irtad synth {topo}` (irtad.synth.report). Do not edit:
# tests/test_synth.py regenerates this file and compares it with the one committed.
#
# Normalisation of every quantity:
# - time in clock periods Ts = 1/fs; t = 0 is the comparator's sampling instant;
# - the comparator's decision v is +1 or -1; the DAC injects v times its pulse p(t) into each DAC branch;
#   SCR: p = exp(-(t - delay)/tau)/tau on [delay, delay + width) (the charge left at the window's end is lost);
#   NRZ: p = 1 on [0, 1);
# - [mapping.*]: the unscaled loop, input u and states in units of the DAC level (u = 1 is a differential input
#   equal to the DAC's differential level), c1 = c2 = 1; l = y at t = 1..64 after one pulse (v = +1) in period 0;
# - [state_space]: the scaled SCR loop, x' = A x + B_u u + B_dac p(t) v, y = C x, with u in units of full scale
#   (u = 1 is 0 dBFS, a {fs_vpp} Vpp differential input) and each state in units of its kit's swing
#   ([kit.*] swing_diff_peak, V differential peak), states x1, x2, x3 = the three integrator outputs
#   (CIFF: x3 is the comparator's input, formed at the third integrator by feed-forward capacitors);
# - [rc_window]: relative change eps of every RC product under the physical RC model (irtad.synth.loop):
#   resistive paths scale by 1/(1+eps), capacitor-ratio paths do not, the SCR's tau scales by (1+eps);
# - [kit.*]: per kit, RC corners measured in ngspice from the kit's corner libraries (relative to tt), the
#   centring factor (nominal resistive RC products times it), component values per side of the differential
#   circuit (ohm, F), areas (um2, mm2) and the noise budget (input-referred differential in-band power, V^2).
"""


def _fmt(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    if isinstance(v, (float, np.floating)):
        v = float(v)
        if not math.isfinite(v):
            raise ValueError("the coefficient file holds finite numbers only")
        return repr(v)
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, (list, tuple, np.ndarray)):
        return "[" + ", ".join(_fmt(x) for x in v) + "]"
    raise TypeError(f"cannot write {type(v)} to the coefficient file")


def to_toml(data: dict, prefix: str = "") -> str:
    scalars = {k: v for k, v in data.items() if not isinstance(v, dict)}
    tables = {k: v for k, v in data.items() if isinstance(v, dict)}
    out = []
    if prefix and scalars:
        out.append(f"[{prefix}]")
    for k, v in scalars.items():
        out.append(f"{_key(k)} = {_fmt(v)}")
    if scalars:
        out.append("")
    for k, v in tables.items():
        out.append(to_toml(v, f"{prefix}.{_key(k)}" if prefix else _key(k)))
    return "\n".join(out)


def _key(k: str) -> str:
    return k if k.replace("_", "").replace("-", "").isalnum() and "-" not in k else f'"{k}"'


def _window(w) -> dict:
    d = {"lo": w.lo, "hi": w.hi, "lo_open": w.lo_open, "hi_open": w.hi_open}
    if w.lo_fail is not None:
        d["lo_fail"] = w.lo_fail
    if w.hi_fail is not None:
        d["hi_fail"] = w.hi_fail
    return d


def file_data(t: Topology, kits: list[KitDesign]) -> dict:
    mod, meth = t.mod, t.meth
    A, Bu, Bd, C = t.scaled.state_space()
    d: dict = {
        "topology": t.topology,
        "modulator": {"fs": mod.fs, "bw": mod.bw, "scr_tau": mod.tau, "scr_delay": mod.delay,
                      "scr_pulse_width": mod.width, "prototype_h": list(mod.prototype_h),
                      "full_scale_vpp_diff": mod.input_range_vpp_diff},
        "mapping": {},
        "input_range": {},
    }
    for kind, lp in t.loops.items():
        chk = t.checks[kind]
        from .closedform import response
        d["mapping"][kind] = {
            "pulse": kind, "delay": lp.pulse.delay, "width": lp.pulse.width,
            "tau": lp.pulse.tau if lp.pulse.tau is not None else 0.0,
            **{k: float(v) for k, v in lp.coeffs.items()},
            "l": [float(x) for x in response(lp, 64)],
            "check_max_rel_l": chk.max_rel_l, "check_max_rel_ntf": chk.max_rel_ntf, "check_tol": chk.tol,
        }
        r = t.ranges[kind]
        d["input_range"][kind] = {
            "largest_stable_db_re_dac": r.largest_stable_db,
            "found_unstable": r.first_unstable_db is not None,
            **({"first_unstable_db_re_dac": r.first_unstable_db} if r.first_unstable_db is not None else {}),
            "full_scale_db_re_dac": r.full_scale_db,
        }
    d["input_range"]["search"] = {
        "tone_freqs_hz": list(meth.tone_freqs), "level_from_db": meth.level_from_db,
        "level_step_db": meth.level_step_db, "settle": meth.settle, "record": meth.record,
        "stability_bound": meth.stability_bound, "fs_margin_db": meth.fs_margin_db,
    }
    d["sqnr"] = {
        "tone_hz": meth.peak_tone_freq,
        "levels_dbfs": [lv for lv, _ in t.level_table],
        "sqnr_db": [s if s is not None else float("nan") for _, s in t.level_table],
        "peak_level_dbfs": t.peak[0], "peak_sqnr_db": t.peak[1],
        "dt_prototype_sqnr_db": [s for _, s in t.dt_table],
        "dt_prototype_peak_sqnr_db": t.dt_peak[1],
    }
    d["scaling"] = {
        "peaks_at_0dbfs_unscaled": [float(x) for x in t.peaks],
        "peaks_at_0dbfs_scaled": [float(x) for x in t.scaled_peaks],
        "dense_points_per_segment": meth.dense_points,
        "same_bits_samples": t.same_bits[0], "differing_bits": t.same_bits[1],
    }
    a = t.dt_check
    d["simulator_check"] = {
        "constant_input_dac_units": float(DT_CHECK_INPUT), "samples": a.n,
        "lock_step_max_state_dev": a.max_state_dev, "lock_step_differing_decisions": len(a.differing),
        "free_run_same_bits": a.free_run_same_bits,
    }
    d["state_space"] = {
        "pulse": "scr", "delay": mod.delay, "width": mod.width, "tau": mod.tau,
        **{k: float(v) for k, v in t.scaled.coeffs.items()},
        "A": [[float(x) for x in row] for row in A], "B_u": [float(x) for x in Bu],
        "B_dac": [float(x) for x in Bd], "C": [float(x) for x in C],
    }
    d["rc_window"] = {k: _window(w) for k, w in t.windows.items()}
    d["rc_window"]["thresholds_db"] = [meth.sqnr_80_db, meth.sqnr_90_db]
    d["kit"] = {}
    for k in kits:
        d["kit"][k.kit] = {
            "swing_diff_peak": k.swing, "dac_level_diff": k.v_dac,
            "rc_corners": {c: {"r_rel": v["r_rel"], "c_rel": v["c_rel"], "rc_rel": v["rc_rel"]}
                           for c, v in k.rc.items()},
            "centring_factor": k.factor, "centring_margin": k.margin,
            "corners_outside_stable_window": k.outside["stable"],
            "corners_outside_sqnr80_window": k.outside["sqnr80"],
            "corner_runs": {c: {"stable": s, **({"least_sqnr_db": q} if s else {})}
                            for c, (s, q) in k.corner_runs.items()},
            "components": k.components, "areas": k.areas, "noise": k.noise,
        }
        if k.envelope:
            d["kit"][k.kit]["rc_envelope"] = k.envelope
    return d


def write(t: Topology, kits: list[KitDesign], out_dir: Path) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{t.topology}.toml"
    text = HEADER.format(topo=t.topology, fs_vpp=t.mod.input_range_vpp_diff) + "\n" + to_toml(file_data(t, kits))
    path.write_text(text.rstrip("\n") + "\n")
    return path


def _db(x):
    return f"{x:.1f}" if x is not None and math.isfinite(x) else "unstable"


def tables(t: Topology, kits: list[KitDesign]) -> str:
    mod = t.mod
    L = []
    L.append(f"irtad synth {t.topology}: fs {mod.fs:g} Hz, bw {mod.bw:g} Hz (OSR {mod.osr:g}), SCR tau "
             f"{mod.tau:g} Ts in a {mod.width:g} Ts window from {mod.delay:g} Ts")
    for kind, lp in t.loops.items():
        chk = t.checks[kind]
        co = ", ".join(f"{k} {v:.6g}" for k, v in lp.coeffs.items())
        L.append(f"  mapping {kind}: {co}; check: l within {chk.max_rel_l:.2g}, NTF within {chk.max_rel_ntf:.2g} "
                 f"(tolerance {chk.tol:g})")
        r = t.ranges[kind]
        L.append(f"  input range {kind}: largest stable {r.largest_stable_db:g} dB re the DAC level "
                 f"(first unstable {r.first_unstable_db}); full scale {r.full_scale_db:g} dB re the DAC level")
    a = t.dt_check
    L.append(f"  simulator against the DT model (constant input {DT_CHECK_INPUT:.4g} of the DAC level, {a.n} samples): "
             f"lock step: states within {a.max_state_dev:.2g} of their peaks, decisions differ at "
             f"{len(a.differing)} samples; free run: the same bits over the first {a.free_run_same_bits} samples")
    L.append(f"  peak SQNR {t.peak[1]:.1f} dB at {t.peak[0]:g} dBFS (levels up to 0 dBFS, tone "
             f"{t.meth.peak_tone_freq:g} Hz); DT prototype at the same inputs: {t.dt_peak[1]:.1f} dB")
    L.append("  level dBFS : " + " ".join(f"{lv:6.0f}" for lv, _ in t.level_table))
    L.append("  SQNR dB    : " + " ".join(f"{_db(s):>6}" for _, s in t.level_table))
    L.append("  integrator peaks at 0 dBFS (unscaled, DAC units): " + ", ".join(f"{p:.4f}" for p in t.peaks)
             + f"; scaled and unscaled bits differ in {t.same_bits[1]} of {t.same_bits[0]} samples")
    co = ", ".join(f"{k} {v:.6g}" for k, v in t.scaled.coeffs.items())
    L.append(f"  scaled loop (states in swing units, input in full-scale units): {co}")
    for name, w in t.windows.items():
        lo = f"{'<= ' if w.lo_open else ''}{w.lo * 100:+.1f} %"
        hi = f"{'>= ' if w.hi_open else ''}{w.hi * 100:+.1f} %"
        L.append(f"  RC window {name}: {lo} .. {hi}")
    if t.topology == "cifb":
        c = t.scaled.coeffs
        L.append("  beside Chen 2011, section 3.3.3 (CIFB, printed, never gated):")
        L.append(f"    {'':6} {'k1':>8} {'k2':>8} {'k3':>8} {'ksig/b':>8}")
        L.append(f"    {'Chen':6} {CHEN_CIFB['k1']:8.4g} {CHEN_CIFB['k2']:8.4g} {CHEN_CIFB['k3']:8.4g} "
                 f"{CHEN_CIFB['ksig']:8.4g}")
        L.append(f"    {'ours':6} {c['k1']:8.4g} {c['k2']:8.4g} {c['k3']:8.4g} {c['b']:8.4g}")
        L.append("    The k are per-branch weights after each design's own state scaling (ours to each kit's swing, "
                 "Chen's to its 0.5 V supply) and input scaling (ours places full scale "
                 f"{-t.ranges['scr'].full_scale_db:g} dB below the DAC level); Chen's c1, c2 are in its Fig 3.1, "
                 "which the copy does not hold, so the scaling-free products cannot be compared.")
    for k in kits:
        L.append(f"  kit {k.kit}: swing {k.swing:g} V, DAC level {k.v_dac:g} V (differential)")
        L.append("    RC corners: " + ", ".join(f"{c} R {v['r_rel'] * 100:+.1f} % C {v['c_rel'] * 100:+.1f} % "
                                               f"RC {v['rc_rel'] * 100:+.1f} %" for c, v in k.rc.items()))
        L.append(f"    centring factor {k.factor:.4f}; least corner margin inside the SQNR window "
                 f"{k.margin * 100:+.1f} %; corners outside the stable / SQNR window after centring: "
                 f"{', '.join(k.outside['stable']) or 'none'} / {', '.join(k.outside['sqnr80']) or 'none'}"
                 + ("" if not k.outside["sqnr80"] else " (NO factor puts both corners inside; this is the best)")
                 + "; centred loop: " + ", ".join(
                     f"{c} {'stable, ' + _db(q) + ' dB' if s else 'UNSTABLE'}" for c, (s, q) in k.corner_runs.items()))
        same = all(abs(e["r_rel"] - k.rc[c]["r_rel"]) < 1e-3
                   for c, e in zip(("ss", "ff"), (k.envelope.get("ss_models_at_ff_temp"),
                                                  k.envelope.get("ff_models_at_ss_temp"))) if e)
        if k.envelope and same:
            L.append("    beside: the other temperature pairing gives the same resistance within 0.1 % in ngspice: ngspice "
                     "applies next to no temperature dependence to this kit's resistor as its models are written (the envelope below "
                     "is therefore not the physical one)")
        for name, e in k.envelope.items():
            L.append(f"    beside, {name.replace('_', ' ')} ({e['temp_c']:g} C): RC {e['rc_rel'] * 100:+.1f} %, centred "
                     f"{e['centred_rc_rel'] * 100:+.1f} %: "
                     f"{'stable, ' + _db(e.get('least_sqnr_db')) + ' dB' if e['stable'] else 'UNSTABLE'}, "
                     f"{'inside' if e['inside_sqnr80_window'] else 'OUTSIDE'} the SQNR >= row 4 window")
        L.append("    components per side: " + ", ".join(
            f"{n} {_eng(v, 'ohm' if n.startswith('r') else 'F')}" for n, v in k.components.items()))
        a = k.areas
        L.append(f"    area: MIM {a['mim_um2']:.0f} um2, resistors {a['res_um2']:.0f} um2, total "
                 f"{a['total_mm2']:.4f} mm2 (passives only; row 6 holds the modulator to 0.5 mm2)")
        n = k.noise
        parts = ["quantisation", "jitter", "input_resistors", "scr_dac", "amplifier", "later_stages"]
        L.append("    noise budget at 0 dBFS (uV rms in band): aim " + f"{math.sqrt(n['total_aim']) * 1e6:.1f}; "
                 + ", ".join(f"{p} {math.sqrt(n[p]) * 1e6:.2f}" for p in parts))
        L.append(f"    R_in {_eng(n['r_in'], 'ohm')}; first amplifier's input-referred noise target "
                 f"{n['amp_target_rms'] * 1e6:.2f} uV rms in 0..{mod.bw:g} Hz (noise gain {1 + n['gamma']:.3f})")
    return "\n".join(L)


def _eng(v: float, unit: str) -> str:
    for f, p in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, ""), (1e3, "k"), (1e6, "M")):
        if abs(v) < f * 1000:
            return f"{v / f:.4g} {p}{unit}"
    return f"{v:.4g} {unit}"

"""`irtad synth`: from the DT prototype to the scaled loop, its RC windows, and per kit the RC centring, the
component values and the noise budget. Each step's method is in the docstring of the module that does it:
irtad.synth.mapping (the mapping), irtad.synth.closedform (its check), irtad.synth.ctsim (the simulator),
irtad.synth.dtmodel (the simulator's check), irtad.synth.search (input range, scaling, windows).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from . import closedform, ctsim, dtmodel, dtproto, mapping, search
from .loop import Loop, nrz_pulse, scr_pulse
from .checks import corners_outside, swing_over
from .params import Method, Modulator, SynthError, method, modulator

K_BOLTZMANN = 1.380649e-23
DT_CHECK_INPUT = 1 / 3          # constant input of the simulator's check against the DT model (DAC units)
DT_CHECK_SAMPLES = 65536


@dataclass
class Topology:
    """The kit-independent part of one topology's synthesis."""
    topology: str
    mod: Modulator
    meth: Method
    loops: dict                   # pulse kind -> unscaled loop (DAC units)
    checks: dict                  # pulse kind -> closedform.MappingCheck
    ranges: dict                  # pulse kind -> search.InputRange
    loop_fs: Loop                 # SCR loop, input in full-scale units, states unscaled
    level_table: list             # (dBFS, SQNR or None) at the peak tone
    peak: tuple                   # (dBFS, SQNR)
    dt_table: list                # the DT prototype at the same inputs
    dt_peak: tuple
    peaks: np.ndarray             # integrator peaks at 0 dBFS, unscaled
    scaled: Loop                  # states in swing units, input in full-scale units
    scaled_peaks: np.ndarray      # the scaled loop's peaks at 0 dBFS, taken by a run of their own (swing units)
    same_bits: tuple              # (samples compared, samples that differ) scaled against unscaled
    windows: dict                 # "stable", "sqnr80", "sqnr90" -> search.Window
    dt_check: object              # dtmodel.Agreement of the SCR loop at DT_CHECK_INPUT over DT_CHECK_SAMPLES
    rc_points: dict = field(repr=False, default_factory=dict)


def _tone(mod: Modulator, meth: Method) -> int:
    from .spectrum import coherent_bin
    return coherent_bin(meth.peak_tone_freq, mod.fs, meth.record)


def dt_prototype_table(levels_re_dac: list[float], bin_: int, mod: Modulator, meth: Method):
    """(level re the DAC level, SQNR) of the DT prototype simulated directly (irtad.synth.dtproto) at the peak tone,
    its powers pooled over the same start phases as the CT loop's table (irtad.synth.search.sqnr_vs_level)."""
    from .spectrum import inband_sndr
    n = meth.settle + meth.record
    t = np.arange(n)
    out = []
    for lv in levels_re_dac:
        sig = noise = 0.0
        for ph in search.phases(meth):
            u = 10 ** (lv / 20) * np.sin(2 * math.pi * bin_ / meth.record * t + ph)
            bits = dtproto.simulate(u)
            s = inband_sndr(np.asarray(bits[meth.settle:], float), bin_, search.band_bin(mod, meth))
            sig += s.signal_power
            noise += s.noise_power
        out.append((lv, 10 * math.log10(sig / noise)))
    return out


def synth_topology(topology: str, mod: Modulator | None = None, meth: Method | None = None) -> Topology:
    mod = mod or modulator()
    meth = meth or method()
    h = mapping.prototype_response(mod.prototype_h, 64)
    ntf = dtproto.ntf_impulse(65)
    loops, checks, ranges = {}, {}, {}
    for pulse in (scr_pulse(mod), nrz_pulse()):
        lp = mapping.synthesize(topology, pulse, mod.prototype_h)
        chk = closedform.check_mapping(lp, dtproto.h_impulse(65)[1:], ntf)
        if not chk.passed:
            raise SynthError(f"{topology} {pulse.kind}: the mapping check fails: l deviates {chk.max_rel_l:.3g} "
                             f"(n = {chk.worst_l}), NTF {chk.max_rel_ntf:.3g}, tolerance {chk.tol:g}")
        if np.max(np.abs(mapping.loop_response(lp, 64) - h) / np.abs(h)) > chk.tol:
            raise SynthError(f"{topology} {pulse.kind}: the matrix-exponential response misses the prototype")
        loops[pulse.kind], checks[pulse.kind] = lp, chk
        ranges[pulse.kind] = search.input_range(lp, mod, meth)
    scr = loops["scr"]
    a_fs = 10 ** (ranges["scr"].full_scale_db / 20)
    loop_fs = scr.scaled(np.ones(3), a_fs)
    bin_ = _tone(mod, meth)
    levels = [float(x) for x in np.arange(-20.0, 0.5, 1.0)]
    table = search.sqnr_vs_level(loop_fs, levels, bin_, mod, meth)
    if any(sq is None for _, sq in table):
        raise SynthError(f"{topology}: a level up to full scale is unstable at the peak tone: {table}")
    peak = search.peak_of(table)
    dt_table = dt_prototype_table([lv + ranges["scr"].full_scale_db for lv in levels], bin_, mod, meth)
    dt_peak = search.peak_of(dt_table)
    peaks = search.integrator_peaks(loop_fs, mod, meth)
    scaled = loop_fs.scaled(1.0 / peaks)
    scaled_peaks = search.integrator_peaks(scaled, mod, meth)
    n = meth.settle + meth.record
    om = 2 * math.pi * bin_ / meth.record
    b_un = ctsim.simulate(loop_fs, 1.0, om, n).bits
    b_sc = ctsim.simulate(scaled, 1.0, om, n).bits
    same = (n, int(np.count_nonzero(b_un != b_sc)))
    windows, cache = search.rc_windows(loop_fs, mod, meth)
    agree = dtmodel.compare(scr, DT_CHECK_INPUT, DT_CHECK_SAMPLES)
    if agree.max_state_dev > 1e-12 or any(abs(y) > agree.y_bound for _, y in agree.differing):
        raise SynthError(f"{topology}: the simulator and the DT model disagree: states by {agree.max_state_dev:.3g} "
                         f"of their peaks, decisions at {len(agree.differing)} samples")
    return Topology(topology, mod, meth, loops, checks, ranges, loop_fs, table, peak, dt_table, dt_peak, peaks,
                    scaled, scaled_peaks, same, windows, agree, cache)


# ---- per kit ----

def centring(corner_lo: float, corner_hi: float, win_lo: float, win_hi: float, need_margin: float):
    """The RC centring factor f (nominal resistive RC products times f) that puts both corners (relative RC
    products 1+corner_lo, 1+corner_hi) inside the window [1+win_lo, 1+win_hi] with the largest equal margin
    (log-centred). Returns (f, margin): margin is the least ratio distance, as a fraction, from a corner to its
    edge after centring (negative when a corner stays outside). f = 1 when both corners already lie inside with
    at least `need_margin`."""
    lo_c, hi_c = 1 + min(corner_lo, corner_hi), 1 + max(corner_lo, corner_hi)
    lo_w, hi_w = 1 + min(win_lo, win_hi), 1 + max(win_lo, win_hi)

    def margin(f):
        return min(lo_c * f / lo_w, hi_w / (hi_c * f)) - 1

    if margin(1.0) >= need_margin:
        return 1.0, margin(1.0)
    f = math.sqrt(lo_w * hi_w / (lo_c * hi_c))
    return f, margin(f)


@dataclass
class KitDesign:
    kit: str
    swing: float                  # V, differential peak each integrator output holds (kit file)
    v_dac: float                  # V, differential DAC level
    rc: dict                      # corner -> {"r_rel", "c_rel", "rc_rel", ...} (irtad.synth.rc_corners)
    factor: float                 # RC centring factor
    margin: float                 # least margin of a corner inside the SQNR >= row 4 window after centring
    corner_runs: dict             # corner -> (stable, least SQNR) of the centred loop at that corner
    components: dict              # name -> value (per side)
    areas: dict                   # "mim_um2", "res_um2", "total_mm2"
    noise: dict                   # budget terms, V^2 in band, and the targets
    envelope: dict = field(default_factory=dict)   # the other temperature pairing (reported, not centred on)
    outside: dict = field(default_factory=dict)    # window name -> corners outside it after centring


def corner_loop(t: Topology, factor: float, rc_rel: float) -> Loop:
    """The full-scale loop at a kit corner: resistive RC products times factor (1 + rc_rel), the SCR's tau times
    (1 + rc_rel) (it is not centred)."""
    lp = t.loop_fs.spread(rc_rel)
    return lp.centred(factor)


def components(t: Topology, kit: str, r_in: float, factor: float, swing: float, v_dac: float) -> dict:
    """Per-side R and C of each branch (module docstring of irtad.synth.loop for the branches). Later stages use
    the first stage's resistor value (one resistor size across the loop)."""
    c = t.scaled.coeffs
    ts = 1.0 / t.mod.fs
    vfs = t.mod.fs_amplitude
    tau = t.mod.tau * ts
    out = {"r_in": r_in}
    out["c1"] = factor * ts * vfs / (r_in * swing * c["b"])
    out["r2"] = r_in
    out["c2"] = factor * ts / (r_in * c["c1"])
    out["r3"] = r_in
    out["c3"] = factor * ts / (r_in * c["c2"])
    if t.topology == "cifb":
        for i, k in ((1, "k1"), (2, "k2"), (3, "k3")):
            out[f"c_dac{i}"] = c[k] * swing * out[f"c{i}"] / v_dac
            out[f"r_dac{i}"] = tau / out[f"c_dac{i}"]
    else:
        out["c_dac1"] = c["k"] * swing * out["c1"] / v_dac
        out["r_dac1"] = tau / out["c_dac1"]
        out["c_ff1"] = c["f1"] * out["c3"]
        out["c_ff2"] = c["f2"] * out["c3"]
    return out


def areas(comp: dict, f_per_um2: float, ohm_per_sq: float, res_width_um: float, res_pitch_factor: float = 2.0):
    """Both sides' capacitors at the kit's MIM density, and resistors as squares of the given width times a
    pitch factor (spacing and ends); amplifiers, switches and wiring are not counted."""
    c_total = 2 * sum(v for k, v in comp.items() if k.startswith("c"))
    r_total = 2 * sum(v for k, v in comp.items() if k.startswith("r"))
    mim = c_total / f_per_um2
    res = r_total / ohm_per_sq * res_width_um ** 2 * res_pitch_factor
    return {"c_total_f": c_total, "r_total_ohm": r_total, "mim_um2": mim, "res_um2": res,
            "total_mm2": (mim + res) * 1e-6}


def noise_budget(t: Topology, factor: float, swing: float, v_dac: float, temp_c: float, sqnr_tt_db: float):
    """The in-band noise budget at 0 dBFS, as input-referred differential noise powers (V^2 in 0..bw), and the
    first stage's R_in and amplifier noise target that it leaves (Chen 2011, section 4.3.2.1, eq. 4.3, for the
    resistor, SCR DAC and amplifier terms; section 2.5.2.4 for the SCR's jitter).

    - design aim: signal rms (full scale amplitude / sqrt 2) over 10^(aim/20);
    - quantisation: the signal over the centred loop's SQNR at 0 dBFS at tt;
    - jitter: irtad.sim.forms.scr_jitter_total for the unscaled SCR loop at `jitter_sigma` (every clock edge
      displaced by its own Gaussian draw): the window's width term and the pulse's position term, the latter the
      larger by far; in DAC units, referred to volts by the full-scale gain;
    - input resistors: 2 x 4kT R_in bw; first SCR DAC: 2 x 4kT R_in (R_in fs C_DAC1) bw;
    - first amplifier: its input-referred noise times the noise gain (1 + R_in fs C_DAC1), squared;
    - later stages: the second stage's resistor and an amplifier like the first, referred to the input through
      the first integrator's gain (2 pi f R_in C1)^2, integrated over the band.
    R_in is set so that the resistors and the first DAC take `thermal_share` of the aim's noise power; the
    amplifier's target is what remains.
    """
    mod, meth = t.mod, t.meth
    kt = K_BOLTZMANN * (temp_c + 273.15)
    sig_rms = mod.fs_amplitude / math.sqrt(2)
    total = (sig_rms / 10 ** (meth.design_sndr_db / 20)) ** 2
    quant = sig_rms ** 2 / 10 ** (sqnr_tt_db / 10)
    a_fs = 10 ** (t.ranges["scr"].full_scale_db / 20)
    from ..sim.forms import scr_jitter_total
    lc = t.loops["scr"].coeffs
    k1_dac = lc["k1"] if t.topology == "cifb" else lc["k"]
    jitter = scr_jitter_total(k1_dac, lc["b"], meth.jitter_sigma, mod.tau, mod.width, mod.osr) \
        * (mod.fs_amplitude / a_fs) ** 2
    c = t.scaled.coeffs
    k1 = c["k1"] if t.topology == "cifb" else c["k"]
    # gamma = R_in fs C_DAC1 = factor k1 vfs / (v_dac b): independent of R_in
    gamma = factor * k1 * mod.fs_amplitude / (v_dac * c["b"])
    per_ohm = 2 * 4 * kt * mod.bw * (1 + gamma)
    thermal = meth.thermal_share * total
    r_in = thermal / per_ohm
    comp_c1 = factor * mod.fs_amplitude / (mod.fs * r_in * swing * c["b"])
    later_gain = (2 * math.pi * r_in * comp_c1) ** 2 * mod.bw ** 3 / 3       # x (V^2/Hz) -> V^2
    later_r = 2 * 4 * kt * r_in * later_gain
    rest = total - thermal - quant - jitter - later_r
    # amplifier in-band power v2 (V^2): v2 (1+gamma)^2 + (v2 / bw) later_gain = rest
    if rest <= 0:
        raise SynthError(f"the noise budget leaves nothing for the first amplifier: quantisation, jitter, the "
                         f"resistors and later stages take {total - rest:.3g} of {total:.3g} V^2")
    amp_v2 = rest / ((1 + gamma) ** 2 + later_gain / mod.bw)
    return {
        "total_aim": total, "quantisation": quant, "jitter": jitter,
        "input_resistors": 2 * 4 * kt * r_in * mod.bw, "scr_dac": 2 * 4 * kt * r_in * gamma * mod.bw,
        "amplifier": amp_v2 * (1 + gamma) ** 2,
        "later_stages": later_r + (amp_v2 / mod.bw) * later_gain,
        "gamma": gamma, "r_in": r_in, "amp_target_rms": math.sqrt(amp_v2),
        "signal_rms": sig_rms,
    }


def synth_kit(t: Topology, kit_name: str, rc: dict, dens: dict, envelope: dict | None = None) -> KitDesign:
    """The kit part: RC corners (measured, irtad.synth.rc_corners), centring, components, areas, noise."""
    from ..kit import KitError, load_kit, synth_settings
    from ..spec import corner_conditions, nominal_vdd

    kit = load_kit(kit_name)
    try:
        swing, dac_of_vdd = synth_settings(kit)
    except KitError as e:
        raise SynthError(str(e)) from e
    v_dac = dac_of_vdd * nominal_vdd(kit_name)
    over = swing_over(t.scaled_peaks * swing, swing)
    if over:
        raise SynthError(f"kit {kit_name}: integrator(s) {over} exceed the swing {swing:g} V at 0 dBFS")
    for c in ("ss", "ff"):
        if c not in rc or not math.isfinite(rc[c].get("rc_rel", float("nan"))):
            raise SynthError(f"kit {kit_name}: no RC product for corner {c}")
    lo, hi = search.least_and_greatest(rc[c]["rc_rel"] for c in ("ss", "ff"))
    w80 = t.windows["sqnr80"]
    factor, margin = centring(lo, hi, w80.lo, w80.hi, need_margin=t.meth.rc_step)
    corners = {c: rc[c]["rc_rel"] for c in ("ss", "ff")}
    outside = {name: corners_outside(t.windows[name].lo, t.windows[name].hi, corners, factor)
               for name in ("stable", "sqnr80")}
    runs = {}
    for c in ("tt", "ss", "ff"):
        rel = 0.0 if c == "tt" else rc[c]["rc_rel"]
        p = search.rc_point(corner_loop(t, factor, rel), 0.0, t.mod, t.meth, None)
        runs[c] = (p.stable, p.sqnr_min_db)
    if not runs["tt"][0]:
        raise SynthError(f"kit {kit_name}: the centred loop is unstable at tt")
    temp_tt = corner_conditions("tt").temp
    budget = noise_budget(t, factor, swing, v_dac, temp_tt, runs["tt"][1])
    comp = components(t, kit_name, budget["r_in"], factor, swing, v_dac)
    ar = areas(comp, dens["mimcap"]["f_per_um2"], dens["hres"]["ohm_per_sq"], dens["hres"]["w_um"])
    env = {}
    for name, v in (envelope or {}).items():
        rel = v["rc_rel"]
        w = t.windows
        x = factor * (1 + rel) - 1
        p = search.rc_point(corner_loop(t, factor, rel), 0.0, t.mod, t.meth, None)
        env[name] = {"r_rel": v["r_rel"], "c_rel": v["c_rel"], "rc_rel": rel, "centred_rc_rel": x,
                     "temp_c": v["temp_c"], "stable": p.stable,
                     **({"least_sqnr_db": p.sqnr_min_db} if p.stable else {}),
                     "inside_stable_window": w["stable"].lo <= x <= w["stable"].hi,
                     "inside_sqnr80_window": w["sqnr80"].lo <= x <= w["sqnr80"].hi}
    return KitDesign(kit_name, swing, v_dac, rc, factor, margin, runs, comp, ar, budget, env, outside)

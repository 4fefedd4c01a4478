"""The row-4 estimator: the circuit-level behavioural loop (irtad.sim.behav) fed with each amplifier's measured
figures, its input-referred noise density, the resistors' and the SCR DAC's thermal noise and the R and C values at
a corner; its peak SNDR over input level.

Inputs, per corner (tt, ss, ff of the specification):
- R and C: the coefficient file's component values for the kit (irtad.synth: per side), every resistor times
  (1 + r_rel) and every capacitor times (1 + c_rel) of the kit's measured R and C corner (the coefficient file's
  [kit.<kit>.rc_corners]). No modulator has been laid out or extracted, so these are synth's values at the kit's
  corners, not extracted values;
- amplifiers: a figure file (irtad.sim.ampfile): DC gain, the loop gain's unity crossing and phase margin, fitted
  by a two-pole amplifier (ampfile.two_pole); its input-referred density against frequency (ampfile.density_at),
  the same amplifier in all three stages;
- thermal noise at the corner's temperature: each resistor R_in, R2, R3 8kTR (differential, both sides) in series
  with it; each DAC capacitor 4kT/C_dac (differential, both sides' reset and discharge kT/C) at each opening;
- clock jitter: the specification's [synth] jitter_sigma, by its closed form (irtad.sim.forms.scr_jitter_total),
  added to the simulated in-band noise: the kernel's jitter correction costs too much on the circuit-level loop for
  every run, and the form is held against the simulated jitter on the ideal loop (tests/test_sim_jitter.py).
At each level of [sim] estimator_levels_dbfs, `estimator_phases` runs (start phases as synth's, seeds set by the
level, irtad.sim.sweeps.level_seed) are pooled; the peak SNDR is the greatest over the levels, an unstable level has none. The split: at the peak
level, the same runs with one kind of noise at a time (none: quantisation and the amplifiers' finite gain and
bandwidth; amplifiers; resistors; DAC), each term the in-band noise above the noiseless runs', as input-referred
differential power (V^2).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from . import SimError, ampfile, forms
from .behav import Amp, at_corner, circuit_system
from .coeffs import Coeffs
from .params import SimSettings
from .runs import Density, Job, run_all
from .sweeps import level_seed
from ..spec import corner_conditions
from ..synth import search
from ..synth.params import Method, Modulator
from ..synth.spectrum import coherent_bin

K_BOLTZMANN = 1.380649e-23
NOISE_KINDS = ("none", "amplifiers", "resistors", "dac", "all")
DENSITY_POINTS_PER_DECADE = 50


@dataclass
class CornerEstimate:
    corner: str
    levels: list                  # (dBFS, SNDR or None)
    peak_level: float | None
    peak_sndr_db: float | None    # with the jitter term
    stable: bool                  # every level stable
    split_v2: dict = field(default_factory=dict)   # term -> input-referred in-band power, V^2
    amp: tuple = ()               # (a0, f1, f2) of the fitted amplifier, Hz
    temp_c: float = 0.0

    def meets(self, limit: float) -> bool:
        return self.stable and self.peak_sndr_db is not None and self.peak_sndr_db >= limit


def _density(fig) -> Density:
    f = np.logspace(0, 7, 7 * DENSITY_POINTS_PER_DECADE + 1)
    en = ampfile.density_at(fig, f)
    return Density(tuple(float(x) for x in f), tuple(float(x) ** 2 for x in en))


def corner_circuit(cf: Coeffs, kit: str, corner: str, figs, mod: Modulator, meth: Method):
    """(circuit, fitted amplifier, the corner's figures) of the loop at a corner."""
    kp = cf.kits.get(kit)
    if kp is None:
        raise SimError(f"the coefficient file {cf.path} has no part for kit {kit}")
    rc = kp.rc[corner]
    comp = at_corner(kp.components, rc["r_rel"], rc["c_rel"])
    cfig = figs[corner]
    a0, w1, w2 = ampfile.two_pole(cfig.dc_gain_db, cfig.ugf_hz, cfig.pm_deg)
    amp = Amp(a0, w1, w2)
    bounds = meth.stability_bound * kp.swing / cf.peaks
    circ = circuit_system(cf.topology, comp, kp.v_dac, [amp] * 3, mod.fs, mod.delay, mod.width, bounds)
    return circ, amp, cfig


def _jobs(circ, cfig, kind: str, amp_v: float, bin_: int, meth: Method, mod: Modulator, temp_c: float,
          seed: int, n_phases: int) -> list[Job]:
    kt = K_BOLTZMANN * (temp_c + 273.15)
    comp = circ.comp
    res = {"r_in": 8 * kt * comp["r_in"], "r2": 8 * kt * comp["r2"], "r3": 8 * kt * comp["r3"]}
    dens = _density(cfig)
    noise = []
    for name in circ.noise_names:
        if name.startswith("amp"):
            noise.append(dens if kind in ("amplifiers", "all") else None)
        else:
            noise.append(res[name] if kind in ("resistors", "all") else None)
    dac = tuple(4 * kt / comp[f"c_dac{j + 1}"] for j in range(len(circ.dac_names))) \
        if kind in ("dac", "all") else ()
    ph = [2 * math.pi * j / n_phases + 0.3 for j in range(n_phases)]   # as synth's phases, n_phases of them
    return [Job(circ.system, amp_v, bin_, p, meth.settle, meth.record, search.band_bin(mod, meth), 0.0,
                seed + 10 * j, tuple(noise), dac, mod.fs) for j, p in enumerate(ph)]


def estimate_corner(cf: Coeffs, kit: str, corner: str, figs, mod: Modulator, meth: Method, sett: SimSettings, *,
                    seed: int, levels=None, phases: int | None = None, split: bool = True,
                    progress: bool = False) -> CornerEstimate:
    circ, amp, cfig = corner_circuit(cf, kit, corner, figs, mod, meth)
    temp = corner_conditions(corner).temp
    levels = list(levels if levels is not None else sett.estimator_levels_dbfs)
    nph = phases or sett.estimator_phases
    bin_ = coherent_bin(meth.peak_tone_freq, mod.fs, meth.record)
    vfs = mod.fs_amplitude
    lc = cf.loops["scr"].coeffs
    k1 = lc["k1"] if cf.topology == "cifb" else lc["k"]
    # the jitter form in DAC units, referred to volts at the input (irtad.synth.design.noise_budget does the same)
    jit_v2 = forms.scr_jitter_total(k1, lc["b"], meth.jitter_sigma, mod.tau, mod.width, mod.osr) \
        * (vfs / cf.a_fs) ** 2
    jobs = []
    for lv in levels:
        jobs += _jobs(circ, cfig, "all", vfs * 10 ** (lv / 20), bin_, meth, mod, temp, level_seed(seed, lv), nph)
    res = run_all(jobs, f"estimator {cf.topology} {corner}", progress)
    table = []
    for i, lv in enumerate(levels):
        rs = res[i * nph:(i + 1) * nph]
        if any(not r.stable for r in rs):
            table.append((lv, None))
            continue
        ps = sum(r.signal_power for r in rs)
        pn = sum(r.noise_power for r in rs)
        a_v = vfs * 10 ** (lv / 20)
        pj = ps * jit_v2 / (a_v ** 2 / 2)          # the jitter power in the bitstream's units
        table.append((lv, 10 * math.log10(ps / (pn + pj))))
    ok = [(lv, s) for lv, s in table if s is not None]
    est = CornerEstimate(corner, table, None, None, len(ok) == len(table),
                         amp=(amp.a0, amp.w1 / (2 * math.pi), amp.w2 / (2 * math.pi)), temp_c=temp)
    if ok:
        best = max(s for _, s in ok)
        est.peak_level = next(lv for lv, s in ok if s == best)
        est.peak_sndr_db = best
    if split and est.peak_level is not None:
        lv = est.peak_level
        i = levels.index(lv)
        a_v = vfs * 10 ** (lv / 20)
        sj = []
        kinds = ("none", "amplifiers", "resistors", "dac")
        for kind in kinds:
            sj += _jobs(circ, cfig, kind, a_v, bin_, meth, mod, temp, level_seed(seed, lv), nph)
        rs = run_all(sj, f"estimator split {cf.topology} {corner}", progress)
        v2 = {}
        for a, kind in enumerate(kinds):
            part = rs[a * nph:(a + 1) * nph]
            if any(not r.stable for r in part):
                raise SimError(f"{cf.topology} {corner}: the run with {kind} noise alone is unstable at {lv} dBFS")
            ps = sum(r.signal_power for r in part)
            pn = sum(r.noise_power for r in part)
            v2[kind] = pn / ps * (a_v ** 2 / 2)
        base = v2["none"]
        est.split_v2 = {"quantisation_and_amplifier_gain": base,
                        "amplifier_noise": v2["amplifiers"] - base,
                        "resistors": v2["resistors"] - base,
                        "scr_dac": v2["dac"] - base,
                        "jitter_form": jit_v2}
        rs_all = res[i * nph:(i + 1) * nph]
        est.split_v2["all_simulated"] = sum(r.noise_power for r in rs_all) / sum(r.signal_power for r in rs_all) \
            * (a_v ** 2 / 2)
    return est

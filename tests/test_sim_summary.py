"""`irtad sim`'s committed summaries (tests/cases/sim/<topology>.toml): each figure recomputed here by a run of its
own with the same settings and seeds (the kernel repeats exactly), or held against an independent method:
synth's simulator and committed table, synth's DT prototype, the closed forms of the noise terms.
The unmet list reads the row-4 estimate and row S1's figures from these files (irtad.unmet.load_sim_summary)."""

from __future__ import annotations

import math
import tomllib

import numpy as np
import pytest

from irtad import unmet
from irtad.sim import ampfile, coeffs, estimator, params, sweeps
from irtad.sim.cli import DEFAULT_OUT, amp_figures_path
from irtad.spec import corner_conditions
from irtad.synth import search
from irtad.synth.spectrum import coherent_bin

TOPOS = ("cifb", "ciff")
MOD, METH = params.synth_settings()
SETT = params.settings()


@pytest.fixture(scope="module", params=TOPOS)
def case(request):
    t = request.param
    summary = unmet.load_sim_summary(t)
    cf = coeffs.load(coeffs.default_path(t), t, MOD)
    return t, summary, cf


def test_summaries_load_and_name_their_run(case):
    t, s, _ = case
    assert s["topology"] == t
    assert s["provenance"]["command"].startswith("irtad sim --model behav")
    assert s["provenance"]["seed"] == SETT.seed
    assert s["estimate"]["provisional"] is True and s["estimate"]["kit"] == "sky130A"
    assert s["estimate"]["limit_db"] == SETT.row4_limit_db
    assert s["estimate"]["jitter_sigma"] == METH.jitter_sigma
    assert (DEFAULT_OUT / f"{t}.toml").is_file()


def test_level_table_equals_synths_committed_table_at_its_levels(case):
    """synth's table (irtad.synth.ctsim, tests/cases/synth/<t>.toml [sqnr]) and sim's (irtad.sim.kernel) at the
    levels both hold: the same loop, tone and phases, two simulators."""
    t, s, cf = case
    with open(cf.path, "rb") as f:
        syn = tomllib.load(f)["sqnr"]
    ours = dict(zip(s["levels"]["dbfs"], s["levels"]["sqnr_db"]))
    shared = [lv for lv in syn["levels_dbfs"] if lv in ours]
    assert len(shared) >= 10
    for lv, sq in zip(syn["levels_dbfs"], syn["sqnr_db"]):
        if lv in ours:
            assert ours[lv] == pytest.approx(sq, abs=1e-9), lv


def test_peak_sqnr_against_the_dt_prototype(case):
    """The peak SQNR against synth's direct simulation of the DT prototype (another model of the same loop)."""
    t, s, cf = case
    with open(cf.path, "rb") as f:
        syn = tomllib.load(f)["sqnr"]
    assert s["levels"]["peak_level_dbfs"] == 0.0
    assert abs(s["levels"]["peak_sqnr_db"] - syn["dt_prototype_peak_sqnr_db"]) < 1.5


def test_windows_equal_the_coefficient_files(case):
    t, s, cf = case
    for name, w in cf.windows.items():
        assert s["rc"]["windows"][name]["lo"] == pytest.approx(w["lo"], abs=1e-12)
        assert s["rc"]["windows"][name]["hi"] == pytest.approx(w["hi"], abs=1e-12)


def test_level_point_recomputed(case):
    t, s, cf = case
    ours = dict(zip(s["levels"]["dbfs"], s["levels"]["sqnr_db"]))
    lv = 0.0
    tab = sweeps.level_table(cf.loop_fs("scr"), [lv], MOD, METH, seed=SETT.seed)
    assert tab[0][1] == pytest.approx(ours[lv], abs=1e-9)


def test_rc_points_recomputed(case):
    t, s, cf = case
    rc = s["rc"]
    for eps in (rc["eps"][0], rc["eps"][-1]):
        k = rc["eps"].index(eps)
        tab = sweeps.rc_table(cf.loop_fs("scr"), [eps], [-2.0], MOD, METH)
        got = tab[0].sqnr[-2.0]
        want = rc["sqnr_db"]["-2"][k]
        if want == -1.0:
            assert got is None and not tab[0].stable[-2.0]
        else:
            assert got == pytest.approx(want, abs=1e-9)


def test_jitter_point_recomputed(case):
    t, s, cf = case
    j = s["jitter"]
    sig = 0.01
    k = j["sigma"].index(sig)
    base, tab = sweeps.jitter_table({"scr": cf.loop_fs("scr"), "nrz": cf.loop_fs("nrz")}, [sig], j["level_dbfs"],
                                    MOD, METH, seed=SETT.seed)
    assert tab[0].snr_db["scr"] == pytest.approx(j["scr_sim_db"][k], abs=1e-9)
    assert tab[0].snr_db["nrz"] == pytest.approx(j["nrz_sim_db"][k], abs=1e-9)


def test_jitter_sim_against_its_closed_forms(case):
    """Every sigma of the table: simulated SNR within 1 dB of the closed form plus the jitter-free noise, both
    pulses (the checks of tests/test_sim_jitter.py hold 2 dB; the committed table is tighter)."""
    t, s, _ = case
    j = s["jitter"]
    for k in ("scr", "nrz"):
        for sim, form in zip(j[f"{k}_sim_db"], j[f"{k}_form_db"]):
            assert sim != -1.0 and abs(sim - form) < 1.0, (k, sim, form)


def test_estimate_at_tt_recomputed(case):
    t, s, cf = case
    figs = ampfile.load_figures(amp_figures_path("sky130A"))
    e = s["estimate"]["tt"]
    lv = 0.0
    est = estimator.estimate_corner(cf, "sky130A", "tt", figs, MOD, METH, SETT, seed=SETT.seed,
                                    levels=[lv], phases=SETT.estimator_phases, split=False)
    got = dict(est.levels)[lv]
    assert got == pytest.approx(dict(zip(e["levels_dbfs"], e["sndr_db"]))[lv], abs=1e-9)


def test_estimate_peak_is_the_greatest_and_below_the_top_of_the_range(case):
    t, s, _ = case
    for c in ("tt", "ss", "ff"):
        e = s["estimate"][c]
        assert e["stable"]
        assert e["peak_sndr_db"] == max(e["sndr_db"])
        assert e["levels_dbfs"][e["sndr_db"].index(e["peak_sndr_db"])] == e["peak_level_dbfs"]
        assert e["peak_level_dbfs"] <= 0.0


def _inband_bins():
    band = search.band_bin(MOD, METH)
    sig = coherent_bin(METH.peak_tone_freq, MOD.fs, METH.record)
    return [k for k in range(3, band + 1) if abs(k - sig) > 2]


def test_estimate_noise_terms_against_closed_forms(case):
    """The split's resistor, SCR DAC and amplifier terms at tt against their closed forms over the estimator's own
    noise bins (3 .. band, the signal's five left out): input resistor 8kT R_in per Hz; the DAC's two kT/C per side
    per period, 8 kT C_dac R_in^2 fs per Hz; the amplifier's en(f)^2 (1 + R_in fs C_dac1)^2 (the noise gain synth's
    budget uses). Within 1 dB: a factor of 2 in any term fails."""
    t, s, cf = case
    e = s["estimate"]["tt"]["noise_v2"]
    kp = cf.kits["sky130A"]
    rc = kp.rc["tt"]
    r_in = kp.components["r_in"] * (1 + rc["r_rel"])
    c_dac = kp.components["c_dac1"] * (1 + rc["c_rel"])
    kt = 1.380649e-23 * (corner_conditions("tt").temp + 273.15)
    df = MOD.fs / METH.record
    bins = _inband_bins()
    bw = len(bins) * df
    res = 8 * kt * r_in * bw
    dac = 8 * kt * c_dac * r_in ** 2 * MOD.fs * bw
    figs = ampfile.load_figures(amp_figures_path("sky130A"))
    gamma = r_in * MOD.fs * c_dac
    amp = float(np.sum(ampfile.density_at(figs["tt"], np.array(bins) * df) ** 2) * df) * (1 + gamma) ** 2
    for name, want in (("resistors", res), ("scr_dac", dac), ("amplifier_noise", amp)):
        d = 10 * math.log10(e[name] / want)
        assert abs(d) < 1.0, (name, e[name], want, d)


def test_chen_dac_model_recomputed_for_the_ciff_range():
    t = "ciff"
    s = unmet.load_sim_summary(t)
    cf = coeffs.load(coeffs.default_path(t), t, MOD)
    from irtad.sim.main import CHEN, CHEN_RC_STEP
    r = CHEN[t]["rc"]
    grid = sweeps.eps_grid(r["lo"], r["hi"], CHEN_RC_STEP)
    for model in ("dac", "synth"):
        tab = sweeps.rc_table(cf.loop_fs("scr"), grid, [r["level_dbfs"]], MOD, METH, model=model)
        fig = sweeps.over_range(tab, r["lo"], r["hi"])
        assert fig.meets(r["sqnr_db"]) == s["chen"]["rc_models_meet"][model]

"""What `irtad sim` reads from the specification (irtad.sim.params.settings): the [sim] table refused entry by entry
when missing, of the wrong type or out of range (and accepted just inside each range), and every setting the sweeps,
the checks and the row-4 estimator use compared with the specification file read on its own (tomllib)."""

from __future__ import annotations

import copy
import tomllib
from pathlib import Path

import pytest

from irtad import REPO_DIR
from irtad.sim import SimError
from irtad.sim.params import SimSettings, settings, synth_settings

SPEC_FILE = Path(REPO_DIR) / "irtad" / "specification.toml"


def spec_dict() -> dict:
    return tomllib.loads(SPEC_FILE.read_text())


def _row(spec: dict, rid: str) -> dict:
    rows = [r for r in spec["rows"] if r["id"] == rid]
    assert len(rows) == 1, rid
    return rows[0]


def test_settings_of_the_specification():
    s = settings()
    assert isinstance(s, SimSettings)
    assert s == settings(spec_dict())


def test_settings_the_checks_use_are_the_specification_files():
    """Each setting against the file itself, read here with tomllib and not through irtad.spec."""
    spec = spec_dict()
    sim = spec["sim"]
    s = settings()
    assert s.rc_spread == tuple(sim["rc_spread"])
    assert s.rc_step == sim["rc_step"]
    assert s.rc_levels_dbfs == tuple(sim["rc_levels_dbfs"])
    assert s.levels_dbfs == tuple(sim["levels_dbfs"])
    assert s.jitter_sigmas == tuple(sim["jitter_sigmas"])
    assert s.jitter_level_dbfs == sim["jitter_level_dbfs"]
    assert s.estimator_levels_dbfs == tuple(sim["estimator_levels_dbfs"])
    assert s.estimator_phases == sim["estimator_phases"]
    assert s.seed == sim["seed"] and isinstance(s.seed, int)
    assert s.kit == sim["kit"] and s.kit in spec["kits"]
    s1, r4 = _row(spec, "S1"), _row(spec, "4")
    assert s.s1_spread == tuple(s1["rc_spread"])
    assert s.s1_limit_db == s1["terms"][0]["limit"] and s1["terms"][0]["quantity"] == "sqnr_rc_spread"
    assert s.row4_limit_db == r4["terms"][0]["limit"] and r4["terms"][0]["quantity"] == "peak_sndr"
    # the values the specification holds today (a change to the file shows here as well as above)
    assert (s.s1_spread, s.s1_limit_db, s.row4_limit_db, s.seed, s.kit) == ((-0.30, 0.50), 90.0, 80.0, 7, "sky130A")


def test_synth_settings_the_sim_runs_with_are_the_specification_files():
    spec = spec_dict()
    mod, meth = synth_settings()
    m, y = spec["modulator"], spec["synth"]
    assert (mod.fs, mod.bw, mod.tau, mod.width, mod.delay) == (m["fs"], m["bw"], m["scr_tau"], m["scr_pulse_width"],
                                                               m["scr_delay"])
    assert mod.fs_amplitude == m["input_range_vpp_diff"] / 2
    assert (meth.settle, meth.record, meth.level_phases) == (y["settle"], y["record"], y["level_phases"])
    assert meth.stability_bound == y["stability_bound"] and meth.jitter_sigma == y["jitter_sigma"]
    assert meth.tone_freqs == tuple(y["tone_freqs"]) and meth.peak_tone_freq == y["peak_tone_freq"]
    assert meth.sqnr_80_db == _row(spec, "4")["terms"][0]["limit"]
    assert meth.sqnr_90_db == _row(spec, "S1")["terms"][0]["limit"]


def test_estimator_corners_and_temperatures_are_the_specification_files(monkeypatch):
    """The corners the estimator runs (irtad.sim.main, the coefficient reader) are the specification's, and the
    temperature each corner's thermal noise is taken at (irtad.spec.corner_conditions, which the estimator reads)
    is the file's; shown on estimate_corner itself with its runs replaced by a crafted result."""
    import inspect

    from irtad.sim import coeffs, estimator, main
    from irtad.sim.ampfile import load_figures
    from irtad.sim.runs import Result
    from irtad.spec import corner_conditions

    spec = spec_dict()
    assert list(coeffs.CORNERS) == spec["corners"] == ["tt", "ss", "ff"]
    assert 'for c in ("tt", "ss", "ff")' in inspect.getsource(main.compute)
    for c in spec["corners"]:
        assert corner_conditions(c).temp == spec["corner_conditions"][c]["temp"]
    assert {c: spec["corner_conditions"][c]["temp"] for c in spec["corners"]} == {"tt": 27.0, "ss": 125.0,
                                                                                  "ff": -40.0}
    seen = []

    def fake_run_all(jobs, label="", progress=False, processes=None):
        seen.append(jobs)
        return [Result(True, 1.0, 1e-9, 0.5, j.settle + j.record) for j in jobs]

    monkeypatch.setattr(estimator, "run_all", fake_run_all)
    mod, meth = synth_settings()
    sett = settings()
    cf = coeffs.load(coeffs.default_path("cifb"), "cifb", mod)
    figs = load_figures(Path(REPO_DIR) / "tests" / "cases" / "sim" / "integrator_sky130A.toml")
    k_b = estimator.K_BOLTZMANN
    for c in spec["corners"]:
        seen.clear()
        est = estimator.estimate_corner(cf, "sky130A", c, figs, mod, meth, sett, seed=sett.seed, split=False)
        temp = spec["corner_conditions"][c]["temp"]
        assert est.temp_c == temp
        # the levels and phases are the specification's [sim] ones; the resistor noise is 8kTR at that temperature
        assert [lv for lv, _ in est.levels] == spec["sim"]["estimator_levels_dbfs"]
        assert len(seen[0]) == len(spec["sim"]["estimator_levels_dbfs"]) * spec["sim"]["estimator_phases"]
        job = seen[0][0]
        r_in = cf.kits["sky130A"].components["r_in"] * (1 + cf.kits["sky130A"].rc[c]["r_rel"])
        assert job.noise[0] == pytest.approx(8 * k_b * (temp + 273.15) * r_in, rel=1e-12)


# ---- the [sim] table garbled --------------------------------------------------------------------------------------

SIM_KEYS = ["rc_spread", "rc_step", "rc_levels_dbfs", "levels_dbfs", "jitter_sigmas", "jitter_level_dbfs",
            "estimator_levels_dbfs", "estimator_phases", "seed", "kit"]
LIST_KEYS = {"rc_spread", "rc_levels_dbfs", "levels_dbfs", "jitter_sigmas", "estimator_levels_dbfs"}


def _refused(spec: dict, key: str) -> str:
    with pytest.raises(SimError) as e:
        settings(spec)
    msg = str(e.value)
    assert "\n" not in msg and key in msg, msg
    return msg


def test_every_sim_entry_is_checked():
    assert set(spec_dict()["sim"]) == set(SIM_KEYS)


@pytest.mark.parametrize("key", SIM_KEYS)
def test_missing_sim_entry_is_refused(key):
    spec = spec_dict()
    del spec["sim"][key]
    _refused(spec, key)


@pytest.mark.parametrize("key", SIM_KEYS)
@pytest.mark.parametrize("how", ["text", "bool", "list of text", "table", "nan"])
def test_sim_entry_of_the_wrong_type_is_refused(key, how):
    spec = spec_dict()
    old = spec["sim"][key]
    if how == "text":
        new = "x"
    elif how == "bool":
        new = True
    elif how == "list of text":
        new = ["x"] * len(old) if key in LIST_KEYS else ["x"]
    elif how == "table":
        new = {"value": old}
    else:
        new = [float("nan")] * len(old) if key in LIST_KEYS else float("nan")
    spec["sim"][key] = new
    _refused(spec, key)


@pytest.mark.parametrize("key", ["rc_spread", "levels_dbfs"])
@pytest.mark.parametrize("delta", [-1, +1])
def test_sim_list_of_the_wrong_length_is_refused(key, delta):
    spec = spec_dict()
    v = spec["sim"][key]
    spec["sim"][key] = v[:-1] if delta < 0 else v + [v[-1]]
    _refused(spec, key)


@pytest.mark.parametrize("key", sorted(LIST_KEYS))
def test_empty_sim_list_is_refused(key):
    spec = spec_dict()
    spec["sim"][key] = []
    _refused(spec, key)


@pytest.mark.parametrize("key", ["rc_levels_dbfs", "estimator_levels_dbfs", "jitter_sigmas"])
def test_sim_list_given_as_one_number_is_refused(key):
    spec = spec_dict()
    spec["sim"][key] = spec["sim"][key][0]
    _refused(spec, key)


# (key, a value just past the range, a value just inside it)
RANGES = [
    ("rc_spread", [-1.0, 0.5], [-0.999, 0.5]),           # lo above -1
    ("rc_spread", [0.0, 0.5], [-1e-6, 0.5]),             # lo below 0
    ("rc_spread", [-0.3, 0.0], [-0.3, 1e-6]),            # hi above 0
    ("rc_spread", [0.5, -0.3], [-0.3, 0.5]),             # the order
    ("rc_step", 0.0, 1e-6),
    ("rc_step", -0.05, 0.05),
    ("levels_dbfs", [0.0, 0.0, 2.0], [-1e-6, 0.0, 2.0]),  # from below to
    ("levels_dbfs", [0.0, -100.0, 2.0], [-100.0, 0.0, 2.0]),
    ("levels_dbfs", [-100.0, 0.0, 0.0], [-100.0, 0.0, 1e-6]),  # step positive
    ("levels_dbfs", [-100.0, 0.0, -2.0], [-100.0, 0.0, 2.0]),
    ("jitter_sigmas", [0.0, 1e-3], [1e-9, 1e-3]),         # every sigma positive
    ("jitter_sigmas", [-1e-4, 1e-3], [1e-4, 1e-3]),
    ("jitter_sigmas", [1e-3, 1e-4], [1e-4, 1e-3]),        # rising
    ("estimator_phases", 0, 1),
    ("estimator_phases", -4, 4),
    ("estimator_phases", 4.0, 4),                         # an integer, not a float
    ("seed", -1, 0),
    ("seed", 7.0, 7),
    ("kit", "nokit", "ihp-sg13g2"),                      # a kit of the specification's kits
]


@pytest.mark.parametrize("key,past,inside", RANGES, ids=[f"{r[0]}={r[1]}" for r in RANGES])
def test_sim_entry_out_of_range_is_refused_and_just_inside_is_read(key, past, inside):
    spec = spec_dict()
    spec["sim"][key] = past
    _refused(spec, key)
    spec["sim"][key] = inside
    got = getattr(settings(spec), key)
    assert got == (tuple(inside) if isinstance(inside, list) else inside)


def test_no_sim_table_is_refused():
    spec = spec_dict()
    del spec["sim"]
    with pytest.raises(SimError, match=r"\[sim\]"):
        settings(spec)
    spec["sim"] = [1, 2]
    with pytest.raises(SimError, match=r"\[sim\]"):
        settings(spec)


@pytest.mark.parametrize("rid,field", [("S1", "limit"), ("4", "limit"), ("S1", "quantity"), ("4", "quantity"),
                                       ("S1", "rc_spread")])
def test_rows_4_and_s1_garbled_are_refused(rid, field):
    spec = spec_dict()
    row = _row(spec, rid)
    if field == "rc_spread":
        del row["rc_spread"]
    else:
        del row["terms"][0][field]
    with pytest.raises(SimError):
        settings(spec)


def test_a_change_to_the_specifications_values_is_what_settings_returns():
    """settings() reads, never holds, its values: the same edit in the dict shows in the result."""
    spec = spec_dict()
    s0 = settings(copy.deepcopy(spec))
    spec["sim"]["seed"] = 11
    spec["sim"]["rc_spread"] = [-0.2, 0.4]
    _row(spec, "4")["terms"][0]["limit"] = 81.5
    s = settings(spec)
    assert (s.seed, s.rc_spread, s.row4_limit_db) == (11, (-0.2, 0.4), 81.5)
    assert (s0.seed, s0.rc_spread, s0.row4_limit_db) == (7, (-0.3, 0.5), 80.0)

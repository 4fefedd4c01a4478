"""What synth reads from the specification, against the specification file itself; garbled entries refused."""

from __future__ import annotations

import copy

import pytest

from irtad.spec import load_spec, row
from irtad.synth.checks import load_file
from irtad.synth.cli import DEFAULT_OUT
from irtad.synth.params import SynthError, method, modulator

SPEC = load_spec()


def test_modulator_is_the_specifications():
    m = modulator(SPEC)
    t = SPEC["modulator"]
    assert (m.fs, m.bw, m.tau, m.width, m.delay) == (t["fs"], t["bw"], t["scr_tau"], t["scr_pulse_width"],
                                                     t["scr_delay"])
    assert m.prototype_h == tuple(t["prototype_h"]) == (-0.5, -0.25, -0.05)
    assert m.fs_amplitude == t["input_range_vpp_diff"] / 2
    # the values the requirements state ("What users type", synth): fs 6.4 MHz, bw 25 kHz, tau 5 %, width 50 %,
    # delay 20 % of Ts, 1 Vpp,diff
    assert (m.fs, m.bw, m.tau, m.width, m.delay, m.input_range_vpp_diff) == (6.4e6, 25e3, 0.05, 0.5, 0.2, 1.0)


def test_window_thresholds_are_rows_4_and_s1():
    meth = method(SPEC)
    assert meth.sqnr_80_db == row("4", SPEC).terms[0].limit == 80.0
    assert meth.sqnr_90_db == row("S1", SPEC).terms[0].limit == 90.0


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
def test_coefficient_files_hold_the_specifications_modulator(topo):
    d = load_file(DEFAULT_OUT / f"{topo}.toml")["modulator"]
    t = SPEC["modulator"]
    assert d == {"fs": t["fs"], "bw": t["bw"], "scr_tau": t["scr_tau"], "scr_delay": t["scr_delay"],
                 "scr_pulse_width": t["scr_pulse_width"], "prototype_h": t["prototype_h"],
                 "full_scale_vpp_diff": t["input_range_vpp_diff"]}


SYNTH_KEYS = ["design_sndr_db", "stability_bound", "settle", "record", "tone_freqs", "peak_tone_freq",
              "level_phases", "level_from_db", "level_step_db", "fs_margin_db", "rc_check_levels_dbfs",
              "rc_sqnr_levels_dbfs", "rc_step", "rc_resolution", "rc_scan", "dense_points", "thermal_share",
              "jitter_sigma"]


@pytest.mark.parametrize("key", SYNTH_KEYS)
@pytest.mark.parametrize("how", ["missing", "string"])
def test_garbled_method_entry_raises(key, how):
    spec = copy.deepcopy(SPEC)
    if how == "missing":
        del spec["synth"][key]
    else:
        spec["synth"][key] = "x"
    with pytest.raises(SynthError, match=key):
        method(spec)


@pytest.mark.parametrize("key,value", [("record", 65535), ("record", 0), ("rc_scan", [0.1, 3.0]),
                                       ("rc_scan", [-0.9]), ("settle", -1), ("tone_freqs", [])])
def test_out_of_range_method_entry_raises(key, value):
    spec = copy.deepcopy(SPEC)
    spec["synth"][key] = value
    with pytest.raises(SynthError):
        method(spec)


@pytest.mark.parametrize("key", ["fs", "bw", "scr_tau", "scr_pulse_width", "scr_delay", "input_range_vpp_diff",
                                 "prototype_h"])
def test_garbled_modulator_entry_raises(key):
    spec = copy.deepcopy(SPEC)
    del spec["modulator"][key]
    with pytest.raises(SynthError, match=key):
        modulator(spec)


def test_window_outside_the_period_raises():
    spec = copy.deepcopy(SPEC)
    spec["modulator"]["scr_delay"] = 0.6
    with pytest.raises(SynthError):
        modulator(spec)


def test_missing_tables_raise():
    for table, fn in (("synth", method), ("modulator", modulator)):
        spec = copy.deepcopy(SPEC)
        del spec[table]
        with pytest.raises(SynthError):
            fn(spec)

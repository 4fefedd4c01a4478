"""The kit part of synth: its inputs refused when garbled, and the input resistors' noise term against ngspice."""

from __future__ import annotations

import math

import pytest

from irtad.ngspice import run_deck
from irtad.spec import corner_conditions
from irtad.synth import design
from irtad.synth.checks import load_file
from irtad.synth.cli import DEFAULT_OUT
from irtad.synth.params import SynthError

RC = {"tt": {"r_rel": 0.0, "c_rel": 0.0, "rc_rel": 0.0},
      "ss": {"r_rel": 0.15, "c_rel": 0.125, "rc_rel": 0.29375},
      "ff": {"r_rel": -0.15, "c_rel": -0.12, "rc_rel": -0.252}}
DENS = {"mimcap": {"f_per_um2": 2e-15}, "hres": {"ohm_per_sq": 2581.6, "w_um": 0.35}}


@pytest.mark.parametrize("garble", ["no_ss", "no_ff", "nan", "string"])
def test_garbled_rc_corners_raise(synth_topologies, garble):
    rc = {k: dict(v) for k, v in RC.items()}
    if garble == "no_ss":
        del rc["ss"]
    elif garble == "no_ff":
        del rc["ff"]
    elif garble == "nan":
        rc["ff"]["rc_rel"] = float("nan")
    else:
        rc["ss"]["rc_rel"] = "0.29"
    with pytest.raises((SynthError, TypeError)):
        design.synth_kit(synth_topologies["cifb"], "sky130A", rc, DENS)


def test_kit_without_synth_table_raises(synth_topologies, monkeypatch):
    import irtad.kit as kitmod

    real = kitmod.load_kit

    def fake(name):
        k = real(name)
        k.pop("synth", None)
        return k

    monkeypatch.setattr(kitmod, "load_kit", fake)
    with pytest.raises(SynthError, match=r"\[synth\]"):
        design.synth_kit(synth_topologies["cifb"], "sky130A", RC, DENS)


NOISE_DECK = """* irtad synth: thermal noise of one input resistor over the band, by ngspice .noise
.temp {temp}
V1 in 0 DC 0 AC 1
R1 in out {r}
C1 out 0 1e-18
.control
noise v(out) V1 lin 2001 1 {bw}
setplot noise2
let vn = onoise_total
echo "IRTAD vn2 $&vn"
echo "IRTAD_END"
.endc
.end
"""


@pytest.mark.parametrize("topo", ["cifb", "ciff"])
@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_input_resistor_noise_term_equals_ngspice(topo, kit, tmp_path):
    """The budget's input-resistor term is 2 x 4kT R_in bw (two resistors, differential): against ngspice's
    integrated thermal noise of one R_in over 1 Hz..bw at tt's temperature, times two. A plain resistor here
    (ngspice gives it thermal noise), not the kit's device, whose body ngspice makes noiseless."""
    d = load_file(DEFAULT_OUT / f"{topo}.toml")
    n = d["kit"][kit]["noise"]
    bw = d["modulator"]["bw"]
    res = run_deck(NOISE_DECK.format(temp=corner_conditions("tt").temp, r=n["r_in"], bw=bw), tmp_path / "r",
                   "sky130A", ["vn2"], timeout_s=60)
    got = 2 * res["vn2"] ** 2
    # ngspice integrates from 1 Hz: the missing 0..1 Hz is 1/bw of the total
    assert math.isclose(n["input_resistors"] * (1 - 1 / bw), got, rel_tol=0.01), (n["input_resistors"], got)


@pytest.mark.parametrize("key", ["swing_diff_peak", "dac_level_of_vdd"])
@pytest.mark.parametrize("value", [None, 0.0, -1.0, float("nan"), "0.8", True])
def test_garbled_synth_settings_raise(key, value):
    from irtad.kit import KitError, load_kit, synth_settings

    kit = load_kit("sky130A")
    if value is None:
        del kit["synth"][key]
    else:
        kit["synth"][key] = value
    with pytest.raises(KitError, match=key):
        synth_settings(kit)


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_synth_settings_are_the_kit_files(kit):
    from irtad.kit import load_kit, synth_settings

    k = load_kit(kit)
    assert synth_settings(k) == (k["synth"]["swing_diff_peak"], k["synth"]["dac_level_of_vdd"])

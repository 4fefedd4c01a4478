"""The kit file and the specification file against the specification's values.

The expected values below are typed from the Irtad requirements ("Binding rows", "Stretch rows") and from the
issue that fixes the SKY130 corners; the test fails when the files the checks read drift from them.
"""

import subprocess
import sys

import pytest

from irtad.kit import KitError, known_kits, load_kit
from irtad.spec import load_spec, row, rows

# The specification's values (Irtad requirements, "Binding rows" and "Stretch rows").
EXPECTED_BINDING = {
    "1": [("dc_gain", ">=", 50.0, "dB")],
    "2": [("ugf", ">=", 50e6, "Hz"), ("pm", ">=", 55.0, "deg")],
    "3": [("resolve_time_1mV", "<=", 30e-9, "s")],
    "4": [("peak_sndr", ">=", 80.0, "dB")],
    "5": [("power", "<=", 600e-6, "W")],
    "6": [("area", "<=", 0.5, "mm2")],
}
EXPECTED_STRETCH = {
    "S1": [("sqnr_rc_spread", ">=", 90.0, "dB")],
    "S2": [("sndr_transistor", "report", None, "dB")],
    "S3": [("offset_sigma", "<=", 5e-3, "V")],
}
# SKY130 corners: FET corner, R corner, C corner, supply (V), temperature (C).
EXPECTED_SKY130_CORNERS = {
    "tt": ("tt", "nom", "nom", 1.80, 27.0),
    "ss": ("ss", "high", "high", 1.62, 125.0),
    "ff": ("ff", "low", "low", 1.98, -40.0),
}


def test_binding_and_stretch_rows_equal_the_specification():
    got = {r.id: [(t.quantity, t.sense, t.limit, t.unit) for t in r.terms] for r in rows()}
    assert {k: v for k, v in got.items() if k in EXPECTED_BINDING} == EXPECTED_BINDING
    assert {k: v for k, v in got.items() if k in EXPECTED_STRETCH} == EXPECTED_STRETCH
    assert set(got) == set(EXPECTED_BINDING) | set(EXPECTED_STRETCH)
    assert all(r.kind == "binding" for r in rows() if r.id in EXPECTED_BINDING)
    assert all(r.kind == "stretch" for r in rows() if r.id in EXPECTED_STRETCH)


def test_modulator_figures_equal_the_specification():
    spec = load_spec()
    m = spec["modulator"]
    assert (m["order"], m["quantizer_bits"], m["fs"], m["bw"]) == (3, 1, 6.4e6, 25e3)
    assert (m["scr_tau"], m["scr_pulse_width"], m["scr_delay"]) == (0.05, 0.50, 0.20)
    assert m["input_range_vpp_diff"] == 1.0
    assert spec["topologies"] == ["cifb", "ciff"]
    assert spec["kits"] == ["sky130A", "ihp-sg13g2"]
    assert spec["corners"] == ["tt", "ss", "ff"]
    assert row("S1").terms[0].limit == 90.0 and spec["rows"][6]["rc_spread"] == [-0.30, 0.50]


def test_sky130_corners_supply_temperature_and_rc_pairs():
    kit = load_kit("sky130A")
    assert kit["kit"]["vdd_nominal"] == 1.8
    got = {n: (c["fet"], c["res"], c["cap"], c["vdd"], c["temp"]) for n, c in kit["corners"].items()}
    assert got == EXPECTED_SKY130_CORNERS
    assert kit["kit"]["vdd_nominal"] == got["tt"][3]


def test_sky130_device_table():
    d = load_kit("sky130A")["devices"]
    assert d["nmos"]["model"] == "sky130_fd_pr__nfet_01v8"
    assert d["pmos"]["model"] == "sky130_fd_pr__pfet_01v8"
    assert d["mimcap"]["model"] == "sky130_fd_pr__cap_mim_m3_1"
    assert d["mimcap"]["pins"] == ["c0", "c1"]
    assert d["hres"]["model"] == "sky130_fd_pr__res_xhigh_po_0p35"
    assert d["hres"]["pins"] == ["r0", "r1", "sub"]


def test_unknown_kit_is_refused_naming_the_known_kits():
    with pytest.raises(KitError) as e:
        load_kit("nokit")
    for k in known_kits():
        assert k in str(e.value)


def test_cli_unknown_kit_exit_2_one_line_and_writes_nothing(tmp_path):
    build = tmp_path / "b"
    p = subprocess.run(
        [sys.executable, "-m", "irtad.cli", "gen", "--pdk", "nokit", "--cell", "integrator", "--build", str(build)],
        capture_output=True, text=True, cwd=tmp_path,
    )
    assert p.returncode == 2
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "nokit" in lines[0] and "sky130A" in lines[0]
    assert p.stdout == ""
    assert not build.exists()
    assert list(tmp_path.iterdir()) == []

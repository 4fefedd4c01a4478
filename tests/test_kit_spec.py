"""The specification file against the requirements' own values, and the kit file against what stays a kit's.

The expected values below are typed from the Irtad requirements, each citing its section; the test fails
when the specification file drifts from them. The corner conditions (supply factor, temperature, FET, R and
C corner of tt, ss, ff) are the project's choice, not a requirements value: they are not typed here, and
tests/test_corners.py holds the code's corners against the specification file. Rows are found by id.
"""

import copy
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from copies import kit_files_copy
from irtad.kit import FLOW_STEPS, MODEL_STYLES, KitError, known_kits, load_kit, pdk_root
from irtad.spec import SPEC_PATH, SpecError, load_spec, row, row_entry, rows, validate

# Irtad requirements, "Binding rows" and "Stretch rows".
EXPECTED_BINDING = {
    "1": [("dc_gain", ">=", 50.0, "dB")],
    # row 2's "phase margin of at least 55 degrees by a loop-gain probe", held for each loop of the fully
    # differential amplifier: the differential loop, the output CMFB loop and all common-mode loops at once
    "2": [("ugf", ">=", 50e6, "Hz"), ("pm", ">=", 55.0, "deg"), ("cmfb_pm", ">=", 55.0, "deg"),
          ("cm_all_pm", ">=", 55.0, "deg")],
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

# Every other value the requirements state, as (where in the specification, value, the requirements' words).
# A where is a tuple of keys; ("row", id, key) is an entry of the row with that id.
REQUIRED_VALUES = [
    # Irtad requirements, "What users type", irtad gen: "SKY130 devices: ... at 1.8 V", "SG13G2 devices: ... at 1.2 V".
    (("nominal_vdd", "sky130A"), 1.8, "SKY130 devices at 1.8 V"),
    (("nominal_vdd", "ihp-sg13g2"), 1.2, "SG13G2 devices at 1.2 V"),
    # Irtad requirements, "Binding rows", row 3: "resolves 1 mV within 30 ns, inside the 20% Ts delay of 31.25 ns".
    (("row", "3", "resolve_input"), 1e-3, "row 3: 1 mV"),
    (("row", "3", "delay_window"), 31.25e-9, "row 3: 31.25 ns"),
    # Irtad requirements, "Stretch rows": "over an RC spread of -30% to +50%", "over 16384 cycles".
    (("row", "S1", "rc_spread"), [-0.30, 0.50], "S1: -30 % to +50 %"),
    (("row", "S2", "cycles"), 16384, "S2: 16384 cycles"),
    # Irtad requirements, "What stands behind the commands": "A 2048-cycle transistor run of each extracted
    # modulator at tt must agree with the behavioural bitstream's in-band noise within 3 dB."
    (("transistor_check", "cycles"), 2048, "2048 cycles"),
    (("transistor_check", "corner"), "tt", "at tt"),
    (("transistor_check", "inband_noise_agree_db"), 3.0, "within 3 dB"),
    # Irtad requirements, "What users type": "irtad measure --corners tt,ss,ff --mc 40 --seed 7".
    (("monte_carlo", "count"), 40, "--mc 40"),
    (("monte_carlo", "seed"), 7, "--seed 7"),
    (("corners",), ["tt", "ss", "ff"], "--corners tt,ss,ff"),
    # Irtad requirements, the paragraph on the CI check: "... and ends within 60 minutes."
    (("ci", "time_bound_min"), 60, "CI ends within 60 minutes"),
    # Irtad requirements, "What users type", irtad synth and irtad gen.
    (("modulator", "order"), 3, "third-order prototype"),
    (("modulator", "fs"), 6.4e6, "--fs 6.4e6"),
    (("modulator", "bw"), 25e3, "--bw 25e3"),
    (("modulator", "scr_tau"), 0.05, "tau of 5% Ts"),
    (("modulator", "scr_pulse_width"), 0.50, "pulse width of 50% Ts"),
    (("modulator", "scr_delay"), 0.20, "delay of 20% Ts"),
    (("modulator", "input_range_vpp_diff"), 1.0, "input range to 1 Vpp,diff"),
    (("topologies",), ["cifb", "ciff"], "cifb|ciff"),
    (("kits",), ["sky130A", "ihp-sg13g2"], "--pdk sky130A|ihp-sg13g2"),
]


def _get(spec: dict, where: tuple):
    if where[0] == "row":
        return row_entry(where[1], spec).get(where[2])
    v = spec
    for k in where:
        v = v.get(k) if isinstance(v, dict) else None
    return v


def _set(spec: dict, where: tuple, value) -> None:
    t = row_entry(where[1], spec) if where[0] == "row" else spec
    keys = where[2:] if where[0] == "row" else where
    for k in keys[:-1]:
        t = t[k]
    t[keys[-1]] = value


def requirement_mismatches(spec: dict) -> list[str]:
    """The words of each required value the specification does not hold exactly (type and value)."""
    out = []
    for where, want, words in REQUIRED_VALUES:
        got = _get(spec, where)
        if type(got) is not type(want) or got != want:
            out.append(words)
    return out


def _just_past(value):
    """A value just past an exact requirement: the next float up, the next integer, another word, a list changed."""
    if isinstance(value, float):
        return math.nextafter(value, math.inf)
    if isinstance(value, int):
        return value + 1
    if isinstance(value, str):
        return value + "x"
    return [_just_past(value[0])] + list(value[1:])


def test_binding_and_stretch_rows_equal_the_requirements():
    got = {r.id: [(t.quantity, t.sense, t.limit, t.unit) for t in r.terms] for r in rows()}
    assert {k: v for k, v in got.items() if k in EXPECTED_BINDING} == EXPECTED_BINDING
    assert {k: v for k, v in got.items() if k in EXPECTED_STRETCH} == EXPECTED_STRETCH
    assert set(got) == set(EXPECTED_BINDING) | set(EXPECTED_STRETCH)
    assert all(r.kind == "binding" for r in rows() if r.id in EXPECTED_BINDING)
    assert all(r.kind == "stretch" for r in rows() if r.id in EXPECTED_STRETCH)


def test_rows_are_found_by_id_whatever_their_order():
    spec = load_spec()
    turned = copy.deepcopy(spec)
    turned["rows"].reverse()
    for r in rows(spec):
        assert row(r.id, turned) == r
        assert row_entry(r.id, turned) == row_entry(r.id, spec)
    assert requirement_mismatches(turned) == []


def test_specification_holds_every_required_value():
    assert requirement_mismatches(load_spec()) == []


@pytest.mark.parametrize("index", range(len(REQUIRED_VALUES)), ids=[w for _, _, w in REQUIRED_VALUES])
def test_each_required_value_just_past_is_caught_alone(index):
    """One value changed by the least step (one float ulp, one count, a word): that value alone is named."""
    spec = load_spec()
    where, want, words = REQUIRED_VALUES[index]
    bad = copy.deepcopy(spec)
    _set(bad, where, _just_past(want))
    assert _get(bad, where) != want
    assert requirement_mismatches(bad) == [words]


def test_delay_window_is_20_percent_of_ts():
    """Row 3's 31.25 ns is the SCR DAC delay of 20 % Ts at fs = 6.4 MHz; the 30 ns limit sits inside it."""
    spec = load_spec()
    m = spec["modulator"]
    window = row_entry("3", spec)["delay_window"]
    assert m["scr_delay"] / m["fs"] == pytest.approx(window, rel=1e-12)
    assert 0.20 / 6.4e6 == pytest.approx(31.25e-9, rel=1e-12)     # the requirements' own arithmetic
    assert row("3").terms[0].limit < window


@pytest.mark.parametrize("kit_name", known_kits())
def test_supply_is_the_specifications_not_the_kits(kit_name):
    """The nominal supply and each corner's supply and temperature live in the specification only."""
    kit = load_kit(kit_name)
    assert "vdd_nominal" not in kit["kit"] and "vdd" not in kit["kit"]
    assert set(kit["corner_sections"]) == {"fet", "res", "cap"}
    for key, table in kit["corner_sections"].items():
        assert all(isinstance(v, str) for v in table.values()), key


def test_corners_are_typical_and_two_extremes():
    """Irtad requirements, the paragraph on the CI check: typical and at least two extreme corners. The typical
    corner is typical FETs, nominal R and C at the nominal supply; each other corner moves every condition away
    from typical, and the two extremes move them in opposite directions (the values are the project's choice)."""
    cc = load_spec()["corner_conditions"]
    assert (cc["tt"]["fet"], cc["tt"]["res"], cc["tt"]["cap"], cc["tt"]["vdd_factor"]) == (
        "typical", "nominal", "nominal", 1.0)
    slow, fast = cc["ss"], cc["ff"]
    assert (slow["fet"], fast["fet"]) == ("slow", "fast")
    assert {slow["res"], fast["res"]} == {"high", "low"} and {slow["cap"], fast["cap"]} == {"high", "low"}
    assert (slow["vdd_factor"] - 1) * (fast["vdd_factor"] - 1) < 0
    assert (slow["temp"] - cc["tt"]["temp"]) * (fast["temp"] - cc["tt"]["temp"]) < 0


# ---- a missing or garbled entry raises ----

def _drop(where):
    def f(s):
        t = row_entry(where[1], s) if where[0] == "row" else s
        keys = where[2:] if where[0] == "row" else where
        for k in keys[:-1]:
            t = t[k]
        del t[keys[-1]]
    return f


GARBLES = {
    "no nominal_vdd table": _drop(("nominal_vdd",)),
    "no nominal supply of a kit": _drop(("nominal_vdd", "ihp-sg13g2")),
    "nominal supply of a kit not in the list": lambda s: s["nominal_vdd"].update(nokit=1.0),
    "nominal supply a string": lambda s: s["nominal_vdd"].update(sky130A="1.8"),
    "nominal supply zero": lambda s: s["nominal_vdd"].update(sky130A=0.0),
    "no corner_conditions table": _drop(("corner_conditions",)),
    "a corner without conditions": _drop(("corner_conditions", "ss")),
    "conditions of a corner not in the list": lambda s: s["corner_conditions"].update(
        sf={"fet": "slow", "res": "low", "cap": "low", "vdd_factor": 1.0, "temp": 27.0}),
    "no supply factor": _drop(("corner_conditions", "ff", "vdd_factor")),
    "no temperature": _drop(("corner_conditions", "ss", "temp")),
    "temperature nan": lambda s: s["corner_conditions"]["ss"].update(temp=float("nan")),
    "supply factor a bool": lambda s: s["corner_conditions"]["tt"].update(vdd_factor=True),
    "FET corner misspelt": lambda s: s["corner_conditions"]["ss"].update(fet="slw"),
    "R corner missing": _drop(("corner_conditions", "ff", "res")),
    "C corner unknown": lambda s: s["corner_conditions"]["ff"].update(cap="lowest"),
    "a supply set in volts in a corner": lambda s: s["corner_conditions"]["ss"].update(vdd=1.62),
    "corners repeated": lambda s: s.update(corners=["tt", "ss", "ss"]),
    "no transistor_check": _drop(("transistor_check",)),
    "transistor cycles a float": lambda s: s["transistor_check"].update(cycles=2048.0),
    "transistor check at an unknown corner": lambda s: s["transistor_check"].update(corner="xx"),
    "no 3 dB": _drop(("transistor_check", "inband_noise_agree_db")),
    "no monte_carlo": _drop(("monte_carlo",)),
    "no seed": _drop(("monte_carlo", "seed")),
    "count zero": lambda s: s["monte_carlo"].update(count=0),
    "no ci table": _drop(("ci",)),
    "no CI bound": _drop(("ci", "time_bound_min")),
    "row 3 without its 1 mV": _drop(("row", "3", "resolve_input")),
    "row 3 without its 31.25 ns": _drop(("row", "3", "delay_window")),
    "row S2 without cycles": _drop(("row", "S2", "cycles")),
    "row S1 without its spread": _drop(("row", "S1", "rc_spread")),
    "row S1 spread garbled": lambda s: row_entry("S1", s).update(rc_spread=[0.5, -0.3]),
    "row id twice": lambda s: s["rows"].append(copy.deepcopy(s["rows"][0])),
    "row 3 gone": lambda s: s.update(rows=[r for r in s["rows"] if r["id"] != "3"]),
    "a limit a string": lambda s: row_entry("1", s)["terms"][0].update(limit="50"),
    "a term without sense": lambda s: row_entry("2", s)["terms"][1].pop("sense"),
}


def test_unchanged_copy_validates():
    validate(copy.deepcopy(load_spec()))


@pytest.mark.parametrize("name", GARBLES)
def test_garbled_or_missing_entry_raises(name):
    bad = copy.deepcopy(load_spec())
    GARBLES[name](bad)
    with pytest.raises(SpecError):
        validate(bad)


def test_specification_file_missing_or_unreadable_raises(tmp_path):
    with pytest.raises(SpecError):
        load_spec(tmp_path / "nothing.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text(SPEC_PATH.read_text().replace("[monte_carlo]", "[monte_carlo"))
    with pytest.raises(SpecError):
        load_spec(broken)
    renamed = tmp_path / "renamed.toml"
    renamed.write_text(SPEC_PATH.read_text().replace("[corner_conditions.", "[corner_condition."))
    with pytest.raises(SpecError):
        load_spec(renamed)
    same = tmp_path / "same.toml"
    same.write_text(SPEC_PATH.read_text())
    assert load_spec(same) == tomllib.loads(SPEC_PATH.read_text())


# ---- the kit file ----

def test_sky130_device_table():
    # Irtad requirements, "What users type", irtad gen: "SKY130 devices: nfet_01v8, pfet_01v8, cap_mim_m3_1 and
    # res_xhigh_po".
    d = load_kit("sky130A")["devices"]
    assert d["nmos"]["model"] == "sky130_fd_pr__nfet_01v8"
    assert d["pmos"]["model"] == "sky130_fd_pr__pfet_01v8"
    assert d["mimcap"]["model"] == "sky130_fd_pr__cap_mim_m3_1"
    assert d["mimcap"]["pins"] == ["c0", "c1"]
    assert d["hres"]["model"] == "sky130_fd_pr__res_xhigh_po_0p35"
    assert d["hres"]["pins"] == ["r0", "r1", "sub"]


def test_sg13g2_device_table():
    # Irtad requirements, "What users type", irtad gen: "SG13G2 devices: sg13_lv_nmos, sg13_lv_pmos, cap_cmim and
    # rhigh".
    d = load_kit("ihp-sg13g2")["devices"]
    assert d["nmos"]["model"] == "sg13_lv_nmos"
    assert d["pmos"]["model"] == "sg13_lv_pmos"
    assert d["mimcap"]["model"] == "cap_cmim"
    assert d["hres"]["model"] == "rhigh"


def _model_folder(kit: dict) -> Path:
    m = kit["models"]
    lib = m["library"] if m["style"] == "combined" else m["fet_library"]
    return pdk_root() / Path(lib).parent


def declared_pins(kit: dict, model: str) -> list[list[str]]:
    """The pins of every `.subckt <model>` line in the kit's model folder (pins end at the first name=value)."""
    found = []
    for f in sorted(_model_folder(kit).rglob("*")):
        if not f.is_file() or f.suffix not in (".spice", ".lib"):
            continue
        for line in f.read_text(errors="replace").splitlines():
            tok = line.split()
            if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == model:
                pins = []
                for t in tok[2:]:
                    if "=" in t:
                        break
                    pins.append(t)
                found.append(pins)
    return found


@pytest.mark.parametrize("kit_name", known_kits())
def test_device_pins_are_the_model_subcircuits(kit_name):
    """Each device's pins in the kit file are those its model subcircuit declares, in order, in every file of the
    kit's model folder that defines it (read here from the .subckt lines)."""
    kit = load_kit(kit_name)
    assert set(kit["devices"]) == {"nmos", "pmos", "mimcap", "hres"}
    for role, d in kit["devices"].items():
        found = declared_pins(kit, d["model"])
        assert found, f"{kit_name} {role}: no .subckt {d['model']} in {_model_folder(kit)}"
        assert all(p == d["pins"] for p in found), (role, found, d["pins"])


def test_pin_check_catches_two_pins_swapped():
    kit = load_kit("ihp-sg13g2")
    found = declared_pins(kit, "rhigh")
    assert found and all(p == ["1", "2", "bn"] for p in found)
    assert all(p != ["2", "1", "bn"] for p in found)


@pytest.mark.parametrize("kit_name", known_kits())
def test_kit_model_and_signoff_files_exist(kit_name):
    """Every model file and sign-off deck the kit file names is a file under PDK_ROOT (the [signoff] *_tool entries
    name a tool of irtad.flow, not a file: tests/test_flow_tools.py holds them)."""
    kit = load_kit(kit_name)
    paths = [v for k, v in kit["models"].items() if k.endswith(("library", "spiceinit"))]
    paths += [v for k, v in kit["signoff"].items()
              if isinstance(v, str) and k != "drc_style" and not k.endswith("_tool")]
    assert paths
    for rel in paths:
        assert (pdk_root() / rel).is_file(), rel


@pytest.mark.parametrize("kit_name", known_kits())
def test_flow_steps_and_model_style_are_stated(kit_name):
    kit = load_kit(kit_name)
    assert set(kit["kit"]["flow_steps"]) <= set(FLOW_STEPS)
    assert kit["models"]["style"] in MODEL_STYLES
    # today: both kits have the whole cell flow
    assert kit["kit"]["flow_steps"] == list(FLOW_STEPS)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace('[corner_sections.cap]\n', '[corner_sections.vdd]\nlow = 1.62\n\n[corner_sections.cap]\n', 1),
    lambda t: t.replace('[corner_sections.cap]\n', '[corner_sections.cap]\ncold = -40.0\n', 1),
    lambda t: t.replace('[corner_sections.fet]\n', '[corner_sections.fet]\nslowish = "ss"\n'),
    lambda t: t.replace('slow = "ss"', 'slow = "ss lib"'),
    lambda t: t.replace('[corner_sections.res]\nnominal = "nom"\n', "[corner_sections.res]\n", 1),
], ids=["supply in a kit corner", "temperature in a kit corner", "kit corner word not in the specification",
        "library section not a name", "R file name missing"])
def test_kit_file_with_a_corner_it_should_not_hold_raises(tmp_path, monkeypatch, edit):
    kit_files_copy(tmp_path, monkeypatch, edit)
    with pytest.raises(KitError):
        load_kit("sky130A")


@pytest.mark.parametrize("kit_name", known_kits())
@pytest.mark.parametrize("edit", [
    lambda t: re.sub(r"flow_steps = \[[^\]]*\]\n", "", t),
    lambda t: re.sub(r"flow_steps = \[[^\]]*\]", 'flow_steps = ["gen", "fly"]', t),
    lambda t: re.sub(r"flow_steps = \[[^\]]*\]", 'flow_steps = ["gen", "gen"]', t),
    lambda t: re.sub(r"flow_steps = \[[^\]]*\]", 'flow_steps = "gen"', t),
    lambda t: re.sub(r'style = "\w+"\n', "", t),
    lambda t: re.sub(r'style = "\w+"', 'style = "mixed"', t),
], ids=["no flow_steps", "unknown step", "step twice", "steps not a list", "no model style", "unknown model style"])
def test_kit_file_without_its_steps_or_model_style_raises(tmp_path, monkeypatch, kit_name, edit):
    kit_files_copy(tmp_path, monkeypatch, edit, kit_name)
    with pytest.raises(KitError):
        load_kit(kit_name)


@pytest.mark.parametrize("kit_name", known_kits())
def test_kit_file_copies_load(tmp_path, monkeypatch, kit_name):
    kit_files_copy(tmp_path, monkeypatch, lambda t: t + "\n", kit_name)
    assert load_kit(kit_name) == tomllib.loads((tmp_path / f"{kit_name}.toml").read_text())


# A kit with part of the cell flow: a copy of SG13G2's kit file listing the schematic and its benches only (as it
# did before its layout writer and sign-off modules were built). The steps it does not list, and `run`, which needs
# them all, must be refused before anything is written.
PARTIAL_STEPS = ["gen", "measure"]
PARTIAL_MISSING = tuple(s for s in FLOW_STEPS if s not in PARTIAL_STEPS)


def _partial(text: str) -> str:
    return re.sub(r"flow_steps = \[[^\]]*\]", f"flow_steps = {json.dumps(PARTIAL_STEPS)}", text)


@pytest.mark.parametrize("step", PARTIAL_MISSING + ("run",))
def test_flow_refuses_every_step_a_kit_does_not_list(tmp_path, monkeypatch, step):
    """Each step the kit file does not list raises FlowError naming the step before it writes anything."""
    from irtad import flow
    from irtad.cells import get_cell

    (tmp_path / "kits").mkdir()
    kit_files_copy(tmp_path / "kits", monkeypatch, _partial, "ihp-sg13g2")
    kit, cell, build = load_kit("ihp-sg13g2"), get_cell("integrator"), tmp_path / "b"
    assert kit["kit"]["flow_steps"] == PARTIAL_STEPS
    calls = {"layout": lambda: flow.layout(kit, cell, build), "drc": lambda: flow.drc(kit, cell, build),
             "lvs": lambda: flow.lvs(kit, cell, build), "pex": lambda: flow.pex(kit, cell, build),
             "run": lambda: flow.run_all(kit, cell, build, ["tt"])}
    with pytest.raises(flow.FlowError, match="has no 'layout' step" if step == "run" else f"has no '{step}' step"):
        calls[step]()
    assert not build.exists()


def test_flow_step_check_passes_a_kit_that_has_the_step():
    from irtad import flow

    kit = load_kit("sky130A")
    for step in FLOW_STEPS:
        flow.require_step(kit, step)
    with pytest.raises(KitError):
        flow.require_step(kit, "fly")


@pytest.fixture(scope="module")
def partial_copy(tmp_path_factory):
    """A copy of the project whose SG13G2 kit file lists PARTIAL_STEPS only."""
    from copies import make_copy

    copy = make_copy(tmp_path_factory.mktemp("partial") / "copy")
    f = copy / "irtad" / "kits" / "ihp-sg13g2.toml"
    f.write_text(_partial(f.read_text()))
    return copy


@pytest.mark.parametrize("cmd", PARTIAL_MISSING + ("run",))
def test_cli_step_a_kit_does_not_list_exit_1_one_line_and_writes_nothing(partial_copy, tmp_path, cmd):
    build = tmp_path / "b"
    env = dict(os.environ, PYTHONPATH=str(partial_copy))
    p = subprocess.run([sys.executable, "-m", "irtad.cli", cmd, "--pdk", "ihp-sg13g2", "--cell", "integrator",
                        "--build", str(build)], capture_output=True, text=True, cwd=tmp_path, env=env)
    assert p.returncode == 1, p.stderr
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "ihp-sg13g2" in lines[0] and "has no '" in lines[0] and "flow_steps" in lines[0]
    assert p.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_kit_not_in_the_specification_raises(monkeypatch):
    import irtad.spec as spec_module

    spec = load_spec()
    other = copy.deepcopy(spec)
    other["kits"] = ["ihp-sg13g2"]
    del other["nominal_vdd"]["sky130A"]
    monkeypatch.setattr(spec_module, "load_spec", lambda path=SPEC_PATH: other)
    with pytest.raises(KitError, match="not a kit of the specification"):
        load_kit("sky130A")
    monkeypatch.setattr(spec_module, "load_spec", lambda path=SPEC_PATH: spec)
    assert load_kit("sky130A")["kit"]["name"] == "sky130A"


def test_kit_file_copy_unchanged_loads(tmp_path, monkeypatch):
    kit_files_copy(tmp_path, monkeypatch, lambda t: t + "\n")
    assert load_kit("sky130A")["corner_sections"] == tomllib.loads(
        (tmp_path / "sky130A.toml").read_text())["corner_sections"]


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

"""RC corners and densities of each kit's high-resistance poly resistor and MIM capacitor, measured by ngspice.

The RC spread the loop filter must survive comes from the kit's own corner libraries: for each corner of the
specification (tt, ss, ff), one ngspice run with the corner's models (irtad.corners.corner_lib, which realises
the corner as the kit file says) at the corner's temperature (irtad.corners.corner_conditions) measures one
resistor of the kit's `hres` device and one capacitor of its `mimcap` device (SKY130
sky130_fd_pr__res_xhigh_po_0p35 and sky130_fd_pr__cap_mim_m3_1, SG13G2 rhigh and cap_cmim: the kit file's
device table). The run is supply-independent: a fixed 0.1 V across the resistor (DC operating point, R = V/I)
and a 1 V AC source on the capacitor (C = -Im(I)/(2 pi f) at 1 MHz); no FET is in the deck.

measure_rc returns, per corner, r_ohm and c_f and their ratios to the typical corner minus 1 (r_rel, c_rel), and
rc_rel = (1 + r_rel)(1 + c_rel) - 1, the relative change of every resistor-into-capacitor time constant.
rc_window gives the least and greatest rc_rel over the corners.

densities measures, at the typical corner and its temperature, the resistor at two lengths (slope: ohms per um of
length at the kit's sizing width, [sizing.hres] w; intercept: the end and contact resistance) and the MIM
capacitor at three square sizes (area, perimeter and corner terms, solved exactly), to hold the kit file's
[sizing.*] constants against.

Probe sizes are stated here in micrometres and are the same on every kit; the kit file says how a size is
written (netlist_length_unit), which device and pins to use and which width the resistor is drawn at.

Anything that is not a clean measurement raises RCCornerError: an unknown kit, a kit without the devices or
the sizing width, a missing model library or model file, an ngspice run that fails, prints an error or a garbled
result, or runs at another temperature than asked.
"""

from __future__ import annotations

import math
import sys
import tempfile
from pathlib import Path

from ..corners import CornerError, corner_conditions, corner_lib
from ..kit import KitError, known_kits, load_kit
from ..ngspice import NgspiceError, run_deck
from ..spec import SpecError, load_spec

# Probe sizes (um) and stimuli.
RES_L_UM = 50.0                       # resistor length of the corner runs
MIM_SIDE_UM = 20.0                    # square MIM capacitor of the corner runs
DENSITY_RES_L_UM = (5.0, 50.0)        # two resistor lengths: slope and intercept
DENSITY_MIM_SIDES_UM = (10.0, 20.0, 30.0)   # three squares: area, perimeter and corner terms
RES_V = 0.1                           # V across the resistor (small: the models' voltage coefficients stay out)
AC_FREQ = 1e6                         # Hz, for the capacitance
TEMP_TOL = 1e-6                       # C: the temperature ngspice reports must equal the corner's

RC_KEYS = ("r_ohm", "c_f", "r_rel", "c_rel", "rc_rel")


class RCCornerError(RuntimeError):
    """A kit, model file or ngspice run that does not give a clean RC-corner or density measurement."""


def _kit(kit_name: str) -> dict:
    try:
        kit = load_kit(kit_name)
    except KitError as e:
        raise RCCornerError(str(e)) from e
    for role in ("hres", "mimcap"):
        d = kit["devices"].get(role)
        if not isinstance(d, dict) or not d.get("model") or not isinstance(d.get("pins"), list):
            raise RCCornerError(f"kit {kit_name} has no [devices.{role}] with a model and its pins")
    w = kit.get("sizing", {}).get("hres", {}).get("w")
    if not isinstance(w, (int, float)) or isinstance(w, bool) or not w > 0:
        raise RCCornerError(f"kit {kit_name}: [sizing.hres] w (the resistor's drawn width, um) is missing")
    return kit


def _length(kit: dict, um: float) -> str:
    """A length written the kit's way: plain micrometres, or metres with the SI suffix u."""
    unit = kit["kit"].get("netlist_length_unit")
    if unit == "um":
        return f"{um:.9g}"
    if unit == "m":
        return f"{um:.9g}u"
    raise RCCornerError(f"kit {kit['kit']['name']}: netlist_length_unit {unit!r} is not 'um' or 'm'")


def _instance(kit: dict, role: str, name: str, nodes: list[str], sizes: dict[str, float]) -> str:
    """One subcircuit call of the kit's device `role`: its pins in the kit's order, every parameter it takes."""
    d = kit["devices"][role]
    if len(nodes) != len(d["pins"]):
        raise RCCornerError(f"kit {kit['kit']['name']} device {role} has pins {d['pins']}, not {len(nodes)}")
    params = []
    for p in d["params"]:
        if p == "m":
            params.append("m=1")
        elif p in sizes:
            params.append(f"{p}={_length(kit, sizes[p])}")
        else:
            raise RCCornerError(f"kit {kit['kit']['name']} device {role}: no probe size for parameter '{p}'")
    for p in sizes:
        if p not in d["params"] and not (role == "hres" and p == "w"):
            raise RCCornerError(f"kit {kit['kit']['name']} device {role} takes no parameter '{p}'")
    return f"X{name} {' '.join(nodes)} {d['model']} {' '.join(params)}"


def _hres(kit: dict, name: str, node: str, l_um: float) -> str:
    # ends: node and ground; body (substrate) node grounded. A fixed-width device (sky130 xhigh_po_0p35) takes
    # no w: it is drawn at [sizing.hres] w, which the kit file states.
    return _instance(kit, "hres", name, [node, "0", "0"], {"w": kit["sizing"]["hres"]["w"], "l": l_um})


def _mim(kit: dict, name: str, node: str, side_um: float) -> str:
    return _instance(kit, "mimcap", name, [node, "0"], {"w": side_um, "l": side_um})


def _deck(title: str, models: str, temp: float, res: dict[str, float], caps: dict[str, float], kit: dict) -> str:
    """A probe deck: each resistor `res[name] = l_um` across its own RES_V source, each square capacitor
    `caps[name] = side_um` on its own 1 V AC source; prints r_<name>, c_<name> and the run's temperature."""
    lines = [f"* {title}", models.rstrip("\n"), f".temp {temp:.12g}", "Btemp tsim 0 v=temper"]
    for n, l_um in res.items():
        lines += [f"Vr_{n} r_{n} 0 dc {RES_V:.12g}", _hres(kit, f"r_{n}", f"r_{n}", l_um)]
    for n, side in caps.items():
        lines += [f"Vc_{n} c_{n} 0 dc 0 ac 1", _mim(kit, f"c_{n}", f"c_{n}", side)]
    lines += [".control", "op", "let temp_c = v(tsim)", "echo IRTAD temp_c $&temp_c"]
    for n in res:
        lines += [f"let r_{n} = {RES_V:.12g}/(-i(vr_{n}))", f"echo IRTAD r_{n} $&r_{n}"]
    lines += [f"ac lin 1 {AC_FREQ:.12g} {AC_FREQ:.12g}"]
    for n in caps:
        lines += [f"let c_{n} = -imag(i(vc_{n}))/(2*pi*{AC_FREQ:.12g})", f"echo IRTAD c_{n} $&c_{n}"]
    lines += ["echo IRTAD_END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(kit: dict, corner: str, temp: float, res: dict[str, float], caps: dict[str, float], run_dir: Path,
         models: str | None = None) -> dict[str, float]:
    """One probe run at `corner`'s models (or the given model lines) and temperature `temp`."""
    name = kit["kit"]["name"]
    try:
        if models is None:
            models = corner_lib(kit, corner)
        deck = _deck(f"irtad RC probe: kit {name}, corner {corner}, {temp:g} C", models, temp, res, caps, kit)
        required = ["temp_c"] + [f"r_{n}" for n in res] + [f"c_{n}" for n in caps]
        out = run_deck(deck, run_dir, kit, required, timeout_s=300)
    except (CornerError, KitError, NgspiceError, OSError) as e:
        raise RCCornerError(f"kit {name} corner {corner}: {e}") from e
    if abs(out["temp_c"] - temp) > TEMP_TOL:
        raise RCCornerError(f"kit {name} corner {corner}: ngspice ran at {out['temp_c']} C, not {temp} C")
    for k, v in out.items():
        if k != "temp_c" and not v > 0:
            raise RCCornerError(f"kit {name} corner {corner}: {k} = {v} is not a positive value")
    return out


def _typical_corner(spec: dict) -> str:
    """The specification's corner with typical FETs and nominal R and C: the corner the ratios are taken to."""
    found = [c for c in spec["corners"]
             if (spec["corner_conditions"][c]["fet"], spec["corner_conditions"][c]["res"],
                 spec["corner_conditions"][c]["cap"]) == ("typical", "nominal", "nominal")]
    if len(found) != 1:
        raise RCCornerError(f"the specification has {len(found)} typical corners (typical FETs, nominal R and C)")
    return found[0]


class _RunDir:
    """run_dir, or a temporary folder removed afterwards."""

    def __init__(self, run_dir):
        self.run_dir, self._tmp = run_dir, None

    def __enter__(self) -> Path:
        if self.run_dir is not None:
            return Path(self.run_dir)
        self._tmp = tempfile.TemporaryDirectory(prefix="irtad_rc_")
        return Path(self._tmp.name)

    def __exit__(self, *exc):
        if self._tmp is not None:
            self._tmp.cleanup()
        return False


def _spec_and_typical() -> tuple[dict, str]:
    try:
        spec = load_spec()
    except SpecError as e:
        raise RCCornerError(str(e)) from e
    return spec, _typical_corner(spec)


def _temp(kit: dict, corner: str, spec: dict) -> float:
    try:
        return corner_conditions(kit, corner, spec)[1]
    except CornerError as e:
        raise RCCornerError(f"kit {kit['kit']['name']}: {e}") from e


def _probe(kit: dict, corner: str, temp: float, run_dir: Path) -> tuple[float, float]:
    """(R, C) of the probe resistor and capacitor at the corner's models and the given temperature."""
    out = _run(kit, corner, temp, {"probe": RES_L_UM}, {"probe": MIM_SIDE_UM}, run_dir)
    return out["r_probe"], out["c_probe"]


def _relative(r: float, c: float, r0: float, c0: float) -> dict:
    r_rel, c_rel = r / r0 - 1, c / c0 - 1
    return {"r_ohm": r, "c_f": c, "r_rel": r_rel, "c_rel": c_rel, "rc_rel": (1 + r_rel) * (1 + c_rel) - 1}


def measure_rc(kit_name: str, corners=None, run_dir=None) -> dict[str, dict]:
    """Per corner of the specification (or of `corners`, which must hold the typical one): {"r_ohm", "c_f",
    "r_rel", "c_rel", "rc_rel"}, from one ngspice run per corner at its models and temperature, of a
    RES_L_UM-long resistor of the kit's hres device and a MIM_SIDE_UM square MIM capacitor."""
    kit = _kit(kit_name)
    spec, typical = _spec_and_typical()
    names = list(spec["corners"]) if corners is None else list(corners)
    if typical not in names:
        raise RCCornerError(f"the corners {names} do not hold the typical corner {typical}, which the ratios need")
    if len(set(names)) != len(names):
        raise RCCornerError(f"corners named twice: {names}")
    with _RunDir(run_dir) as base:
        raw = {c: _probe(kit, c, _temp(kit, c, spec), base / kit_name / c) for c in names}
    r0, c0 = raw[typical]
    return {c: _relative(r, cap, r0, c0) for c, (r, cap) in raw.items()}


def measure_rc_envelope(kit_name: str, run_dir=None) -> dict[str, dict]:
    """The RC products at the other temperature pairing: the high-R/C corner's models (ss) at the low-R/C corner's
    temperature (ff's), and the low-R/C corner's models at the high one's temperature. Both kits' high-resistance
    poly falls with temperature, so these, not the specification's ss and ff, bound the RC product over process
    and temperature (where ngspice applies the temperature coefficient: it does not for SKY130's xhigh_po body).
    Returns {"ss_models_at_ff_temp": {...}, "ff_models_at_ss_temp": {...}} with the measure_rc keys, relative to
    the typical corner."""
    kit = _kit(kit_name)
    spec, typical = _spec_and_typical()
    out = {}
    with _RunDir(run_dir) as base:
        r0, c0 = _probe(kit, typical, _temp(kit, typical, spec), base / kit_name / "env_tt")
        for name, corner, temp_of in (("ss_models_at_ff_temp", "ss", "ff"), ("ff_models_at_ss_temp", "ff", "ss")):
            temp = _temp(kit, temp_of, spec)
            r, c = _probe(kit, corner, temp, base / kit_name / name)
            out[name] = {**_relative(r, c, r0, c0), "temp_c": temp}
    return out


def rc_window(rc: dict[str, dict]) -> tuple[tuple[float, str], tuple[float, str]]:
    """((least rc_rel, its corner), (greatest rc_rel, its corner)) over the corners of a measure_rc result."""
    if not rc:
        raise RCCornerError("no corners to take the RC window over")
    vals = []
    for c, v in rc.items():
        x = v.get("rc_rel") if isinstance(v, dict) else None
        if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x):
            raise RCCornerError(f"corner {c}: rc_rel {x!r} is not a finite number")
        vals.append((x, c))
    return min(vals), max(vals)


def densities(kit_name: str, run_dir=None) -> dict:
    """At the typical corner and its temperature, one ngspice run of the kit's resistor at the two lengths
    DENSITY_RES_L_UM and its MIM capacitor at the three square sides DENSITY_MIM_SIDES_UM.

    hres: R(l) = r_end_ohm + ohm_per_um * l, solved from the two lengths (r_end_ohm is what the ends and contacts
    add, extrapolated to l = 0), at the drawn width w_um ([sizing.hres] w); ohm_per_sq = ohm_per_um * w_um, per
    square of the drawn width. mimcap: C(s) = f_per_um2 * s^2 + f_per_um * 4 s + c_corner_f for a square of side s,
    solved exactly from the three sides; dw_um = 2 f_per_um / f_per_um2, the growth of each side that the
    perimeter term amounts to (C ~ f_per_um2 (w + dw)(l + dw), the kit file's form).
    """
    kit = _kit(kit_name)
    try:
        spec = load_spec()
    except SpecError as e:
        raise RCCornerError(str(e)) from e
    typical = _typical_corner(spec)
    try:
        _, temp = corner_conditions(kit, typical, spec)
    except CornerError as e:
        raise RCCornerError(f"kit {kit_name}: {e}") from e
    res = {f"l{i}": l for i, l in enumerate(DENSITY_RES_L_UM)}
    caps = {f"s{i}": s for i, s in enumerate(DENSITY_MIM_SIDES_UM)}
    with _RunDir(run_dir) as base:
        out = _run(kit, typical, temp, res, caps, base / kit_name / "densities")
    (l1, l2), (r1, r2) = DENSITY_RES_L_UM, (out["r_l0"], out["r_l1"])
    slope = (r2 - r1) / (l2 - l1)
    intercept = r1 - slope * l1
    sides = DENSITY_MIM_SIDES_UM
    cs = [out[f"c_{n}"] for n in caps]
    a, p, k = _solve3([[s * s, 4 * s, 1.0] for s in sides], cs)
    w = float(kit["sizing"]["hres"]["w"])
    return {
        "kit": kit_name, "corner": typical, "temp_c": temp,
        "hres": {"model": kit["devices"]["hres"]["model"], "w_um": w, "lengths_um": list(DENSITY_RES_L_UM),
                 "r_ohm": [r1, r2], "ohm_per_um": slope, "r_end_ohm": intercept, "ohm_per_sq": slope * w},
        "mimcap": {"model": kit["devices"]["mimcap"]["model"], "sides_um": list(sides), "c_f": cs,
                   "f_per_um2": a, "f_per_um": p, "c_corner_f": k, "dw_um": 2 * p / a},
    }


def _solve3(m: list[list[float]], y: list[float]) -> tuple[float, float, float]:
    """Solve the 3 x 3 system m x = y (Cramer's rule)."""
    def det(a):
        return (a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1]) - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
                + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]))
    d = det(m)
    if d == 0:
        raise RCCornerError("the density sizes do not separate the area, perimeter and corner terms")
    out = []
    for j in range(3):
        mj = [row[:j] + [y[i]] + row[j + 1:] for i, row in enumerate(m)]
        out.append(det(mj) / d)
    return out[0], out[1], out[2]


# ---- the stored reference ----

def _fmt(x: float) -> str:
    return repr(float(x))


def reference_text(kits: list[str] | None = None, command: str = "", commit: str = "") -> str:
    """The reference file's text: each kit's measure_rc and densities, measured now."""
    kits = known_kits() if kits is None else kits
    out = ["# RC corners and densities of each kit's high-resistance poly resistor and MIM capacitor, measured by",
           "# ngspice with the kit's own corner models (irtad.synth.rc_corners: measure_rc and densities).",
           "# Written by the project, not typed: a test measures again and compares each value to 1e-6 relative.",
           f"# Command: {command}",
           f"# Commit: {commit}",
           f"# Probe: resistor l = {RES_L_UM:g} um at [sizing.hres] w, {RES_V:g} V DC; MIM {MIM_SIDE_UM:g} x "
           f"{MIM_SIDE_UM:g} um, 1 V AC at {AC_FREQ:g} Hz. Densities: lengths {list(DENSITY_RES_L_UM)} um, "
           f"sides {list(DENSITY_MIM_SIDES_UM)} um.", ""]
    for k in kits:
        kit = _kit(k)
        rc = measure_rc(k)
        dens = densities(k)
        out += [f'["{k}"]', f'res_model = "{kit["devices"]["hres"]["model"]}"',
                f'cap_model = "{kit["devices"]["mimcap"]["model"]}"', f"res_w_um = {_fmt(kit['sizing']['hres']['w'])}",
                f"res_l_um = {_fmt(RES_L_UM)}", f"mim_side_um = {_fmt(MIM_SIDE_UM)}", ""]
        for c, v in rc.items():
            out.append(f'["{k}".corners.{c}]')
            out += [f"{key} = {_fmt(v[key])}" for key in RC_KEYS]
            out.append("")
        for dev in ("hres", "mimcap"):
            out.append(f'["{k}".densities.{dev}]')
            for key, v in dens[dev].items():
                if key == "model":
                    continue
                out.append(f"{key} = [{', '.join(_fmt(x) for x in v)}]" if isinstance(v, list)
                           else f"{key} = {_fmt(v)}")
            out.append("")
    return "\n".join(out)


def write_reference(path) -> Path:
    """Measure every kit and write the reference file at `path` (tests/cases/synth/rc_corners.toml)."""
    from ..flow import commit_id

    path = Path(path)
    text = reference_text(command=f"python -m irtad.synth.rc_corners {path}", commit=commit_id())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m irtad.synth.rc_corners <reference file to write>", file=sys.stderr)
        return 2
    try:
        p = write_reference(argv[0])
    except RCCornerError as e:
        print(f"irtad rc_corners: {e}", file=sys.stderr)
        return 1
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

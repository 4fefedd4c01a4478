"""The amplifier-figure file the row-4 estimator reads: one integrator's measured figures per corner.

`write_figures` turns a results file of `irtad measure` (the flow's results.json of the integrator, or a trimmed
copy holding only the keys read here, see `trim_results`) into a small TOML file; `load_figures` reads it back,
checks every value and converts the noise table to the amplifier's own input-referred density; `density_at`
gives that density at any frequency; `two_pole` fits a two-pole amplifier to the measured DC gain and crossing.

What the file holds, per corner (each from the results file's raw bench outputs, irtad.cells.integrator.measure):
  dc_gain_db      amplifier open-loop differential gain at 1 Hz (dB), bench dc_gain (AC ratio outp-outn over
                  sump-sumn)
  ugf_hz, pm_deg  unity crossing and phase margin of the integrator's differential loop gain by Middlebrook's
                  double injection (bench lg_middlebrook: ugf_mb, pm_mb), the figures rows 1 and 2 judge
  ugf_tian_hz, pm_tian_deg  the same loop gain by Tian's probe (bench lg_tian: ugf, pm), for reference
  power_w         supply power of the cell (bench op: power)
  freqs_hz, density_v_rthz  the noise bench's spectrum at 20 points per decade from 0.995 Hz to 25 kHz: the
                  integrator's input-referred differential density vn_in = nz_on / nz_h (output noise density
                  from .noise over |H| from a separate AC analysis at the same frequency)
  vn_1M           the same input-referred density at 1 MHz (bench noise: vn_1M, ngspice's inoise_spectrum)
  rc_s            the corner's RC product per side as the noise bench's own transfer shows it at the table's top
                  point (25 kHz): rc = 1/(2 pi f |H(f)|) (bench noise: nz_f_K, nz_h_K at the last K)
and once: r_cell_ohm, c_cell_f, the cell's input resistor and integrating capacitor per side as the generator
draws them (irtad.cells.integrator.generator.IntegratorParams), not extracted values.

From the integrator's input to the amplifier's own input. With the amplifier's differential input noise en as a
source in series with its input, a differential gain A(s), input resistors R and integrating capacitors C per
side, the feedback fraction from the output to the summing nodes is b = sRC/(1 + sRC) and from the input 1 - b =
1/(1 + sRC), so
    Vout = A (en - (1 - b) Vin) / (1 + A b),
which for an ideal-gain amplifier (A -> infinity) is Vout = -Vin/(sRC) + en (1 + 1/(sRC)). The noise bench refers
the output noise to the input over the transfer H = Vout/Vin = -A (1 - b)/(1 + A b); A cancels, and
    vn_in = en / (1 - b) = en (1 + sRC),   so   en(f) = vn_in(f) / |1 + j 2 pi f RC|
for any A(s). load_figures applies it with each corner's rc_s, the RC product of the corner the noise was
measured at, not the drawn R x C: on this cell's ngspice corners the resistor moves the product by +30 % at ss and
-24 % at ff, which would move the white floor at 1 MHz (where |1 + j 2 pi f RC| is about 4.8) by as much.
rc_s is taken where the bench's transfer is closest to 1/(sRC) in its band: at 25 kHz, |H| = |A (1 - b)/(1 + A b)|
is within a fraction 1/|A b| of 1/(2 pi f RC), and |A b| is near 180 there on this cell (two_pole's fit of its tt
figures; at 1 kHz it is near 8). Approximated or left out, stated plainly:
  - every noise source of the bench is lumped into en, also those that are not the amplifier's: the 400 kOhm
    loads standing for the next stage, the extracted wiring resistors and the head resistors of the xhigh_po
    input resistors (a few hundred ohms each, which strictly refer to Vin without the factor);
  - the parasitic capacitance at the summing nodes is not in b (it would raise the noise gain at high frequency);
  - the bodies of the xhigh_po resistors add no noise in ngspice (the noise bench's header): the input resistors'
    thermal noise is not in these densities and is the estimator's to add.
"""

from __future__ import annotations

import datetime as _dt
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import SimError

DEFAULT_CORNERS = ("tt", "ss", "ff")
VIEW = "extracted"
F_FLOOR_HZ = 1e6          # the frequency of vn_1M: the white floor above the table's top
MIN_POINTS = 3

# The raw bench outputs read from a results file: (bench, key) per quantity of the figure file.
RAW_KEYS = {
    "dc_gain_db": ("dc_gain", "dc_gain"),
    "ugf_hz": ("lg_middlebrook", "ugf_mb"),
    "pm_deg": ("lg_middlebrook", "pm_mb"),
    "ugf_tian_hz": ("lg_tian", "ugf"),
    "pm_tian_deg": ("lg_tian", "pm"),
    "power_w": ("op", "power"),
    "vn_1M": ("noise", "vn_1M"),
}
PROVENANCE_KEYS = ("kit", "cell", "view", "commit", "command", "sources_sha256", "netlist_sha256")


# ---- writing -----------------------------------------------------------------------------------------------

def _read_json(path: Path, what: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{what} {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise SimError(f"{what} {path} is not JSON: {e}") from e
    if not isinstance(data, dict):
        raise SimError(f"{what} {path} does not hold a JSON object")
    return data


def _num(v, where: str, positive: bool = True) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SimError(f"{where} = {v!r} is not a finite number")
    if positive and not v > 0:
        raise SimError(f"{where} = {v!r} is not positive")
    return float(v)


def _raw_value(raw: dict, corner: str, bench: str, key: str, path: Path, positive: bool = True) -> float:
    b = raw.get(corner, {}).get(bench) if isinstance(raw.get(corner), dict) else None
    if not isinstance(b, dict) or key not in b:
        raise SimError(f"results file {path}: corner {corner} has no {bench}.{key}")
    return _num(b[key], f"results file {path}: {corner} {bench}.{key}", positive)


def _spectrum(raw: dict, corner: str, path: Path) -> list[tuple[float, float, float]]:
    """[(f, output noise density, |H|)] of a corner's noise bench, every point present and positive."""
    n = _raw_value(raw, corner, "noise", "nz_n", path)
    if n != int(n) or n < MIN_POINTS:
        raise SimError(f"results file {path}: {corner} noise.nz_n = {n!r} is not a count of at least {MIN_POINTS}")
    return [tuple(_raw_value(raw, corner, "noise", f"{p}_{k}", path) for p in ("nz_f", "nz_on", "nz_h"))
            for k in range(int(n))]


def _date_of(results: dict, path: Path) -> str:
    """The run's date: the results file's "date" (a trimmed copy carries it), else its modification day (UTC)."""
    d = results.get("date")
    if d is not None:
        if not isinstance(d, str) or not d:
            raise SimError(f"results file {path}: date = {d!r} is not a date")
        return d
    return _dt.datetime.fromtimestamp(Path(path).stat().st_mtime, _dt.timezone.utc).date().isoformat()


def _provenance(results: dict, path: Path) -> dict[str, str]:
    out = {}
    for k in PROVENANCE_KEYS:
        v = results.get(k)
        if not isinstance(v, str) or not v:
            raise SimError(f"results file {path}: '{k}' is missing or empty")
        out[k] = v
    if out["view"] != VIEW:
        raise SimError(f"results file {path} is of the {out['view']} view; the figure file takes the {VIEW} view")
    if results.get("cross_checks_passed") is not True:
        raise SimError(f"results file {path}: its independent checks did not all agree (cross_checks_passed is "
                       f"{results.get('cross_checks_passed')!r})")
    out["date"] = _date_of(results, path)
    return out


def trim_results(results_json: Path, out: Path, corners=DEFAULT_CORNERS) -> dict:
    """Write a copy of a results file holding only what write_figures reads (and the run's date); return it.
    The tests regenerate the committed figure file from such a copy."""
    path = Path(results_json)
    results = _read_json(path, "results file")
    prov = _provenance(results, path)
    raw = results.get("raw")
    if not isinstance(raw, dict):
        raise SimError(f"results file {path} has no raw bench outputs")
    trimmed_raw: dict = {}
    for c in corners:
        keep: dict = {}
        for bench, key in RAW_KEYS.values():
            keep.setdefault(bench, {})[key] = _raw_value(raw, c, bench, key, path, positive=False)
        n = int(_raw_value(raw, c, "noise", "nz_n", path))
        keep["noise"]["nz_n"] = raw[c]["noise"]["nz_n"]
        _spectrum(raw, c, path)
        for k in range(n):
            for p in ("nz_f", "nz_on", "nz_h"):
                keep["noise"][f"{p}_{k}"] = raw[c]["noise"][f"{p}_{k}"]
        trimmed_raw[c] = keep
    data = {**{k: prov[k] for k in PROVENANCE_KEYS}, "date": prov["date"], "cross_checks_passed": True,
            "trimmed": "only the keys irtad.sim.ampfile reads, copied from the results file of the run named here",
            "raw": trimmed_raw}
    Path(out).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data


def _fmt(v: float) -> str:
    if not math.isfinite(v):
        raise SimError(f"cannot write {v!r} to the figure file")
    return f"{v:.6e}"


def _str(s: str) -> str:
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


def figure_data(results_json: Path, corners=DEFAULT_CORNERS) -> dict:
    """The figure file's content from a results file (full or trimmed), every value checked."""
    from ..cells.integrator.generator import IntegratorParams

    path = Path(results_json)
    results = _read_json(path, "results file")
    prov = _provenance(results, path)
    raw = results.get("raw")
    if not isinstance(raw, dict):
        raise SimError(f"results file {path} has no raw bench outputs")
    corners = list(corners)
    if not corners:
        raise SimError("no corners to write")
    prm = IntegratorParams()
    data = {"provenance": prov, "corners": corners, "r_cell_ohm": float(prm.r), "c_cell_f": float(prm.c),
            "corner": {}}
    for c in corners:
        if not isinstance(raw.get(c), dict):
            raise SimError(f"results file {path} has no corner {c}")
        fig = {q: _raw_value(raw, c, b, k, path, positive=q not in ("dc_gain_db", "pm_deg", "pm_tian_deg"))
               for q, (b, k) in RAW_KEYS.items()}
        spec = _spectrum(raw, c, path)
        f_top, _, h_top = spec[-1]
        fig["rc_s"] = 1.0 / (2.0 * math.pi * f_top * h_top)
        fig["freqs_hz"] = [f for f, _, _ in spec]
        fig["density_v_rthz"] = [on / h for _, on, h in spec]
        data["corner"][c] = fig
    return data


HEADER = """\
# Measured figures of the {cell} cell on {kit} ({view} view), per corner, read by the row-4 estimator of
# `irtad sim` (irtad.sim.ampfile.load_figures).
# Written by irtad.sim.ampfile.write_figures from the flow's results file; do not edit: tests/test_sim_ampfile.py
# regenerates it from tests/cases/sim/integrator_results_{kit}.json (that results file trimmed to the keys read)
# and compares.
#
# The run: {command}
#   corners {corners}; commit {commit}; date {date} (UTC)
#   sources sha256 {sources_sha256}
#   netlist sha256 {netlist_sha256}
#
# Quantities, per corner ([corner.<name>]), each from that run's raw bench outputs (irtad.cells.integrator.measure):
#   dc_gain_db       dB      amplifier open-loop differential gain at 1 Hz; bench dc_gain (dc_gain)
#   ugf_hz           Hz      unity crossing of the integrator's differential loop gain, Middlebrook's double
#                            injection; bench lg_middlebrook (ugf_mb)
#   pm_deg           deg     phase margin at that crossing; bench lg_middlebrook (pm_mb)
#   ugf_tian_hz      Hz      the same crossing by Tian's probe; bench lg_tian (ugf), for reference
#   pm_tian_deg      deg     its phase margin; bench lg_tian (pm), for reference
#   power_w          W       supply power of the cell; bench op (power)
#   freqs_hz         Hz      the noise spectrum's frequencies, 20 per decade from 0.995 Hz to 25 kHz; bench noise
#                            (nz_f_K)
#   density_v_rthz   V/rtHz  the integrator's input-referred differential noise density at those frequencies,
#                            output noise density over |H| from a separate AC analysis; bench noise (nz_on_K/nz_h_K)
#   vn_1M            V/rtHz  the same input-referred density at 1 MHz; bench noise (vn_1M)
#   rc_s             s       the corner's RC product per side, 1/(2 pi f |H(f)|) at the spectrum's top point
#                            (25 kHz), where |H| is closest to 1/(2 pi f RC); bench noise (nz_f_K, nz_h_K)
# Once:
#   r_cell_ohm       ohm     input resistor per side, as the generator draws it (IntegratorParams.r)
#   c_cell_f         F       integrating capacitor per side, as the generator draws it (IntegratorParams.c)
# The amplifier's own input-referred density is en(f) = vn_in(f) / |1 + j 2 pi f RC| with each corner's rc_s
# (irtad.sim.ampfile states the derivation and what it leaves out; the drawn R x C would misstate the ss and ff
# corners above about 100 kHz). The densities leave out the input resistors' own thermal noise (the xhigh_po
# bodies are noiseless in ngspice).
"""


def figure_text(data: dict) -> str:
    prov = data["provenance"]
    head = HEADER.format(**prov, corners=", ".join(data["corners"]))
    out = [head,
           f"kit = {_str(prov['kit'])}", f"cell = {_str(prov['cell'])}", f"view = {_str(prov['view'])}",
           "corners = [" + ", ".join(_str(c) for c in data["corners"]) + "]",
           f"r_cell_ohm = {_fmt(data['r_cell_ohm'])}", f"c_cell_f = {_fmt(data['c_cell_f'])}", "",
           "[provenance]"]
    out += [f"{k} = {_str(prov[k])}" for k in ("command", "commit", "date", "sources_sha256", "netlist_sha256")]
    for c in data["corners"]:
        fig = data["corner"][c]
        out += ["", f"[corner.{c}]"]
        for q in (*RAW_KEYS, "rc_s"):
            out.append(f"{q} = {_fmt(fig[q])}")
        for q in ("freqs_hz", "density_v_rthz"):
            vals = [_fmt(v) for v in fig[q]]
            rows = [", ".join(vals[i:i + 6]) for i in range(0, len(vals), 6)]
            out.append(f"{q} = [\n  " + ",\n  ".join(rows) + ",\n]")
    return "\n".join(out) + "\n"


def write_figures(results_json: Path, out: Path, corners=DEFAULT_CORNERS) -> Path:
    """Write the figure file `out` from a results file of the integrator's extracted view (the flow's
    results.json, or its trimmed copy). Any missing, non-finite or out-of-range value, a view other than the
    extracted one, or a results file whose independent checks disagree is a SimError and writes nothing. The
    written file is read back by load_figures before this returns."""
    text = figure_text(figure_data(results_json, corners))
    out = Path(out)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    try:
        load_figures(tmp, corners)
    except SimError:
        tmp.unlink()
        raise
    tmp.replace(out)
    return out


# ---- reading ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class CornerFigures:
    """One corner's figures. density is the amplifier's own input-referred differential density en (V/rtHz) at
    freqs (Hz), converted with rc (s, the corner's RC product); vn_in the integrator's input-referred density as
    stored; white_floor en at 1 MHz; r_cell, c_cell the drawn R and C per side (ohm, F)."""
    corner: str
    dc_gain_db: float
    ugf_hz: float
    pm_deg: float
    ugf_tian_hz: float
    pm_tian_deg: float
    power_w: float
    freqs: tuple[float, ...]
    vn_in: tuple[float, ...]
    density: tuple[float, ...]
    vn_1M: float
    white_floor: float
    rc: float
    r_cell: float
    c_cell: float

    @property
    def a0(self) -> float:
        return 10.0 ** (self.dc_gain_db / 20.0)


@dataclass(frozen=True)
class AmpFigures:
    kit: str
    cell: str
    view: str
    r_cell: float
    c_cell: float
    provenance: dict
    corners: dict[str, CornerFigures]

    def __getitem__(self, corner: str) -> CornerFigures:
        if corner not in self.corners:
            raise SimError(f"the figure file has no corner {corner}; it has {', '.join(self.corners)}")
        return self.corners[corner]


def noise_gain(f, rc: float):
    """|1 + j 2 pi f RC|: the integrator-input-referred density over the amplifier's own (module docstring)."""
    return np.hypot(1.0, 2.0 * math.pi * np.asarray(f, dtype=float) * rc)


def load_figures(path: Path, corners=None, view: str = VIEW) -> AmpFigures:
    """Read and check a figure file; convert each corner's densities to the amplifier's own (en) with that corner's
    rc_s (module docstring).

    Every corner the file lists, and each of `corners` when given, must have its table. A SimError (one line)
    for: a missing file, a TOML syntax error, a missing corner or key, a value that is not a finite positive number
    (the DC gain must be above 0 dB, the phase margins inside (0, 180) deg), frequencies not strictly increasing
    or not below 1 MHz, tables of different lengths or of fewer than 3 points, another view than `view`.
    """
    path = Path(path)
    if not path.is_file():
        raise SimError(f"amplifier-figure file {path} is missing")
    try:
        doc = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise SimError(f"amplifier-figure file {path}: TOML syntax error: {e}") from e
    where = f"amplifier-figure file {path}"

    def get(tbl: dict, key: str, what: str):
        if not isinstance(tbl, dict) or key not in tbl:
            raise SimError(f"{where}: {what}{key} is missing")
        return tbl[key]

    def text(key: str) -> str:
        v = get(doc, key, "")
        if not isinstance(v, str) or not v:
            raise SimError(f"{where}: {key} = {v!r} is not a name")
        return v

    kit, cell, vw = text("kit"), text("cell"), text("view")
    if vw != view:
        raise SimError(f"{where} is of the {vw} view, not the {view} view")
    listed = get(doc, "corners", "")
    if not isinstance(listed, list) or not listed or not all(isinstance(c, str) for c in listed):
        raise SimError(f"{where}: corners = {listed!r} is not a list of corner names")
    want = list(listed) + [c for c in (corners or ()) if c not in listed]
    r = _num(get(doc, "r_cell_ohm", ""), f"{where}: r_cell_ohm")
    cap = _num(get(doc, "c_cell_f", ""), f"{where}: c_cell_f")
    prov = get(doc, "provenance", "")
    if not isinstance(prov, dict):
        raise SimError(f"{where}: provenance is not a table")
    tables = get(doc, "corner", "")
    out = {}
    for c in want:
        t = tables.get(c) if isinstance(tables, dict) else None
        if not isinstance(t, dict):
            raise SimError(f"{where}: corner {c} is missing")
        w = f"{where}: corner.{c}."
        vals = {q: _num(get(t, q, f"corner.{c}."), w + q, positive=q not in ("dc_gain_db", "pm_deg", "pm_tian_deg"))
                for q in (*RAW_KEYS, "rc_s")}
        if not vals["dc_gain_db"] > 0:
            raise SimError(f"{w}dc_gain_db = {vals['dc_gain_db']!r} is not above 0 dB (no unity crossing)")
        for q in ("pm_deg", "pm_tian_deg"):
            if not 0 < vals[q] < 180:
                raise SimError(f"{w}{q} = {vals[q]!r} is outside (0, 180) deg")
        arrays = {}
        for q in ("freqs_hz", "density_v_rthz"):
            v = get(t, q, f"corner.{c}.")
            if not isinstance(v, list):
                raise SimError(f"{w}{q} is not a list")
            arrays[q] = tuple(_num(x, f"{w}{q}[{i}]") for i, x in enumerate(v))
        fr, dn = arrays["freqs_hz"], arrays["density_v_rthz"]
        if len(fr) != len(dn):
            raise SimError(f"{w}freqs_hz has {len(fr)} points and density_v_rthz {len(dn)}")
        if len(fr) < MIN_POINTS:
            raise SimError(f"{w}freqs_hz has {len(fr)} points, fewer than {MIN_POINTS}")
        bad = [i for i in range(1, len(fr)) if not fr[i] > fr[i - 1]]
        if bad:
            raise SimError(f"{w}freqs_hz is not strictly increasing at index {bad[0]} "
                           f"({fr[bad[0] - 1]!r} then {fr[bad[0]]!r})")
        if not fr[-1] < F_FLOOR_HZ:
            raise SimError(f"{w}freqs_hz ends at {fr[-1]!r} Hz, not below the white floor's {F_FLOOR_HZ:g} Hz")
        en = tuple(float(x) for x in np.asarray(dn) / noise_gain(fr, vals["rc_s"]))
        floor = vals["vn_1M"] / float(noise_gain(F_FLOOR_HZ, vals["rc_s"]))
        out[c] = CornerFigures(corner=c, dc_gain_db=vals["dc_gain_db"], ugf_hz=vals["ugf_hz"], pm_deg=vals["pm_deg"],
                               ugf_tian_hz=vals["ugf_tian_hz"], pm_tian_deg=vals["pm_tian_deg"],
                               power_w=vals["power_w"], freqs=fr, vn_in=dn, density=en, vn_1M=vals["vn_1M"],
                               white_floor=floor, rc=vals["rc_s"], r_cell=r, c_cell=cap)
    return AmpFigures(kit=kit, cell=cell, view=vw, r_cell=r, c_cell=cap, provenance=dict(prov), corners=out)


# ---- using --------------------------------------------------------------------------------------------------

def density_at(fig: CornerFigures, f):
    """The amplifier's own input-referred density en (V/rtHz) at frequency f (Hz, > 0; a number or an array).

    - inside the table [freqs[0], freqs[-1]]: linear interpolation of log en against log f between its points;
    - from the table's top to 1 MHz: the same, between the table's top point and the white floor (en at 1 MHz,
      from vn_1M);
    - above 1 MHz: flat at the white floor (the noise bench gives nothing above it; the amplifier's own roll-off
      of its noise is left out);
    - below the table's first point: the table's lowest-decade slope carried on, en(f) = en0 (f/f0)^s with s the
      log-log slope from the first point to f0 x 10 (interpolated in the table; the whole table's slope when it
      spans less than a decade). On this cell the lowest decade is flicker noise (s near -1/2).
    A frequency that is not a finite positive number is a SimError.
    """
    fa = np.asarray(f, dtype=float)
    if fa.size == 0 or not np.all(np.isfinite(fa)) or not np.all(fa > 0):
        raise SimError(f"density_at: frequency {f!r} is not a finite positive number")
    lf = np.log(np.asarray(fig.freqs))
    ld = np.log(np.asarray(fig.density))
    xs = np.concatenate([lf, [math.log(F_FLOOR_HZ)]])
    ys = np.concatenate([ld, [math.log(fig.white_floor)]])
    x = np.log(fa)
    y = np.interp(x, xs, ys)                       # flat beyond both ends; the low end is replaced below
    x_dec = min(lf[0] + math.log(10.0), lf[-1])
    slope = (np.interp(x_dec, lf, ld) - ld[0]) / (x_dec - lf[0])
    low = x < lf[0]
    y = np.where(low, ld[0] + slope * (x - lf[0]), y)
    out = np.exp(y)
    return float(out) if out.ndim == 0 else out


def two_pole(a0_db: float, ugf_hz: float, pm_deg: float) -> tuple[float, float, float]:
    """(a0, w1, w2), w in rad/s with w1 <= w2: the amplifier A(s) = a0 / ((1 + s/w1)(1 + s/w2)) whose loop gain
    with unit feedback crosses unity at ugf_hz with the phase margin pm_deg.

    A fit of the measured loop gain's crossing: the measured loop is the integrator's, whose feedback fraction
    sRC/(1 + sRC) is close to but not 1 at the crossing, and whose higher poles and zeros are folded into w2; unit
    feedback is assumed here. With x = atan(wu/w1), y = atan(wu/w2), wu = 2 pi ugf_hz:
        |A(j wu)| = a0 cos x cos y = 1,      180 - x - y = pm,
    so with t = x + y = 180 - pm and d = x - y >= 0, cos d = 2/a0 - cos t, solved exactly:
        x = (t + d)/2, y = (t - d)/2, w1 = wu / tan x, w2 = wu / tan y.
    A solution with 0 < w1 <= w2 < infinity exists for a0 > 1 and
        180 - acos(2/a0 - 1) <= pm < 90 + asin(1/a0)
    (the low end: both poles at one frequency; the high end: w2 at infinity, a single pole). Outside it, or for a
    gain of 0 dB or less or a UGF that is not a finite positive number, SimError.
    """
    for v, name in ((a0_db, "a0_db"), (ugf_hz, "ugf_hz"), (pm_deg, "pm_deg")):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SimError(f"two_pole: {name} = {v!r} is not a finite number")
    a0 = 10.0 ** (a0_db / 20.0)
    if not a0 > 1.0:
        raise SimError(f"two_pole: a DC gain of {a0_db!r} dB has no unity crossing")
    if not ugf_hz > 0:
        raise SimError(f"two_pole: ugf_hz = {ugf_hz!r} is not positive")
    lo, hi = pm_range(a0_db)
    if not lo <= pm_deg < hi:
        raise SimError(f"two_pole: a phase margin of {pm_deg!r} deg at {a0_db:g} dB of DC gain is outside "
                       f"[{lo:.6g}, {hi:.6g}) deg, the range a two-pole amplifier with unit feedback can have")
    wu = 2.0 * math.pi * ugf_hz
    t = math.radians(180.0 - pm_deg)
    cd = 2.0 / a0 - math.cos(t)
    d = math.acos(min(1.0, max(-1.0, cd)))
    x, y = (t + d) / 2.0, (t - d) / 2.0
    if not (0.0 < y <= x < math.pi / 2):
        raise SimError(f"two_pole: no two-pole amplifier with a0 {a0_db:g} dB, ugf {ugf_hz:g} Hz, pm {pm_deg:g} deg")
    # wu / tan x with x near 90 deg: tan(pi/2 - x) keeps the digits of the small angle
    w1 = wu * math.tan(math.pi / 2 - x)
    w2 = wu * math.tan(math.pi / 2 - y)
    return a0, w1, w2


def pm_range(a0_db: float) -> tuple[float, float]:
    """[low, high) of the phase margins (deg) two_pole can fit at a DC gain of a0_db (its docstring)."""
    a0 = 10.0 ** (a0_db / 20.0)
    if not a0 > 1.0:
        raise SimError(f"two_pole: a DC gain of {a0_db!r} dB has no unity crossing")
    return 180.0 - math.degrees(math.acos(2.0 / a0 - 1.0)), 90.0 + math.degrees(math.asin(1.0 / a0))


def loop_gain(a0: float, w1: float, w2: float, f_hz) -> complex:
    """A(j 2 pi f) of the two-pole amplifier."""
    s = 2j * math.pi * f_hz
    return a0 / ((1 + s / w1) * (1 + s / w2))


def _main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m irtad.sim.ampfile",
                                 description="Write the amplifier-figure file from a results file of the flow.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write", help="results.json (full or trimmed) -> figure TOML")
    w.add_argument("results")
    w.add_argument("out")
    t = sub.add_parser("trim", help="results.json -> its trimmed copy (the keys read here)")
    t.add_argument("results")
    t.add_argument("out")
    for p in (w, t):
        p.add_argument("--corners", default=",".join(DEFAULT_CORNERS))
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    try:
        if a.cmd == "write":
            write_figures(Path(a.results), Path(a.out), corners)
        else:
            trim_results(Path(a.results), Path(a.out), corners)
    except SimError as e:
        print(f"error: {e}")
        return 2
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(_main())

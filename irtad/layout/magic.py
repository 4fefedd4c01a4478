"""Magic Tcl layout generator for flat SKY130 analog cells.

``layout_tcl(subckt_text, cell, kit, out_dir, hints)`` turns one ``.subckt`` of our own
netlists (device lines as subcircuit calls of the kit's models, sizes in plain um) into a
Magic Tcl script that draws the whole cell: devices through Magic's own device generators
(``magic::gencell sky130::<model>``), every tap, wire, via and labelled port drawn by the
script itself.

Conventions:

* FET ``w`` on a netlist line is the TOTAL width of one ``m`` unit (all ``nf`` fingers),
  as in BSIM4 / the sky130 models.  The generator takes width per finger, so the script
  asks for ``w/nf`` per finger and ``nf*m`` fingers in one device.  Magic extracts
  ``nf*m`` devices of width ``w/nf``; the LVS step gives netgen the schematic with each such
  line as ``nf*m`` units of ``w/nf`` and compares finger against finger
  (irtad.signoff.netgen_lvs).
  Fingers need ``l >= 0.26`` um when ``nf*m > 1`` (shorter gates make the generator
  alternate gate contacts top/bottom, which this router does not handle).
* MIM cap: pin c0 = top plate (capm/met4), c1 = bottom plate (met3); ``w`` along x,
  ``l`` along y, each at most 30 um; ``m > 1`` draws m separate caps.
* xhigh_po_0p35 resistor: ``l`` only.  A resistor longer than ``res_max_seg`` um
  (hint, default 25) is drawn as n equal series segments in one generator cell
  (``nx n``), joined by met1 jumpers.  LVS compares segment against segment (no series
  merging), so such a layout fails LVS against its one schematic line, as it should: n
  segments have n pairs of end heads, not one.  A long resistor passes LVS only when the
  schematic writes its segments (as the integrator's generator does).

Floor plan (bottom to top): MIM cap row, routing channel, resistor row, routing channel,
NMOS row(s) (pins up), channel(s), PMOS row(s) (pins down).  Every device terminal gets a
via1 and a met2 stub at an x of its own, running into the channel next to its row; in a
channel every net has a met3 track (left-edge packing: tracks of different nets share a
line only where their spans are apart); a net present in several channels gets a met4
trunk at an x of its own with via3 onto each of its tracks.  MIM cap terminals are met4
risers running up to the net's lowest track.  Because stubs enter a channel from one side
only, and the three routing layers have one direction each, wires of different nets never
touch.  Matched pairs are placed mirror-symmetric about x = 0; common-centroid groups
(hint) A B B A at the centre of their row.
Ports are labels with ``port make <pin index>``; every internal net with a plain name
gets a label without a port (its first met3 track, or the met1 jumper of a merged series
resistor chain), so extraction keeps the schematic net names.

Hints (all optional): ``pairs`` list of [left, right] device names to mirror about x = 0
(default: same model and sizes, names differing in one character p/n, a/b, l/r, 1/2 or
odd/even digits); ``power_nets`` (wide met3 tracks; default vdd/vss and common aliases);
``res_max_seg`` (um, default 25); ``max_row_width`` (um, default 120; longer FET/resistor
rows are split); ``cap_column`` (max MIM caps stacked in one column; default ceil(sqrt(m)));
``common_centroid`` list of [A, B] matched FETs (same model, sizes and bulk; even m or nf): each
is drawn as two halves and the four are placed A B B A at the centre of their row, so that
both devices have their finger centroid on x = 0 (several groups nest: A2 B2 A1 B1 B1 A1 B2 A2);
a device of a group is left out of the ``pairs``.

Limits: NMOS bulks and resistor substrates must all be one net (the p-substrate); PMOS rows
are grouped by bulk net (one n-well per row); xhigh_po segments need l >= 0.51 um; FETs
need w/nf >= 0.42 um and, with several fingers, l >= 0.26 um (single-finger devices with
m > 1 and l < 0.26 are drawn as m separate devices).  A net with a single terminal on a
multi-finger device (a floating gate) gives netgen property errors ("no connects" against
"tied together"); real circuits have none.

All coordinates are kept as integers on Magic's internal grid of 5 nm.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, field

from .plan import (Channel, Columns, Device, Subckt, TrackRules, _COMPL, _SUFFIX, _logical_lines,  # noqa: F401
                   _pair_names, _size_key, _split_instance, arrange_row, assign_tracks, cap_columns, device_rows,
                   find_pairs, first_track, flatten, kit_models, parse_subckts, parse_value, plan_cells, script_cell,
                   spacing_conflicts, stack_up, terminals, track_rects, walk_chain)

U = 200  # grid units per micrometre (5 nm grid)

SENTINEL = "IRTAD_LAYOUT_DONE"
BBOX_TAG = "IRTAD_LAYOUT_BBOX"          # Magic's bounding box of the drawn cell (box values, um)
PLANNED_TAG = "IRTAD_PLANNED_BBOX"      # the plan's bounding box (Layout.bbox, um)
GEN_PREFIX = "sky130_fd_pr__"           # names of the kit's device generator cells (written beside the cell)

# Footprint of a FET or resistor generator cell in the plan (Cell.ext): its FIXED_BBOX (the
# guard-ring centre lines) widened by FOOTPRINT_X / FOOTPRINT_Y on each side. The generators
# of Magic 8.3.629 with the sky130A deck draw the guard ring's well (pwell, or the PMOS
# nwell) GEN_OVERHANG beyond FIXED_BBOX on each side. This was read off the generator cells'
# .mag files written by layout runs of the demo cell (tests/cases/layout_demo.spice) and of
# the integrator: every nfet, pfet and xhigh_po cell, 53 units on all four sides; the demo
# cell's test asserts it again. The MIM cap's footprint is its drawn extent (demo cell).
# So the planned bounding box lies outside Magic's by FOOTPRINT - GEN_OVERHANG on an edge
# formed by such a cell (0.035 um at the top of the integrator and of the demo cell, whose
# top row is PMOS), by 0 on an edge formed by a wire, and never inside it. run_layout allows
# exactly that: per edge, Magic's box may lie inside the planned one by 0 .. BBOX_TOL_X
# (left, right) or 0 .. BBOX_TOL_Y (bottom, top) grid units, and not outside it at all.
FOOTPRINT_X = 80                        # 0.4 um
FOOTPRINT_Y = 60                        # 0.3 um
GEN_OVERHANG = 53                       # 0.265 um
BBOX_TOL_X = FOOTPRINT_X - GEN_OVERHANG  # 27 units = 0.135 um
BBOX_TOL_Y = FOOTPRINT_Y - GEN_OVERHANG  # 7 units = 0.035 um
WRITE_ERRORS = ("Could not write file", "Cell not written")   # what Magic prints when a write fails

DEFAULT_POWER = ("vdd", "vss", "vdda", "vssa", "vccd", "vssd", "gnd", "avdd", "avss")


def rnd(v: float) -> int:
    """Round half away from zero (as Magic does when it snaps a move to the grid)."""
    a = math.floor(abs(v) + 0.5 + 1e-9)
    return int(a) if v >= 0 else -int(a)


def g(um: float) -> int:
    """Micrometres to grid units."""
    return rnd(um * U)


def fmt_um(v: int) -> str:
    """Grid units to a micrometre string (exact: 3 decimals)."""
    s = f"{v / U:.3f}"
    if s == "-0.000":
        s = "0.000"
    return s


def fmt_num(x: float) -> str:
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s if s not in ("", "-0") else "0"


# Netlist parsing and flattening, pair finding, rows, cells of common-centroid halves, cap columns, resistor
# chains' walk, channels (track packing, placement) and the spacing sweep: irtad.layout.plan (imported above).

# ----------------------------------------------------------------------------------------
# Device cells (geometry model of the sky130 generators, validated against Magic 8.3.629)
# ----------------------------------------------------------------------------------------

@dataclass
class Pin:
    net: str
    x: int
    y: int
    side: str  # 'up' or 'down'


@dataclass
class Cell:
    name: str
    dev: Device
    gen: str
    gparams: list[tuple[str, str]]
    fixed: tuple[int, int, int, int]            # generator FIXED_BBOX, local coords
    ext: tuple[int, int, int, int]              # footprint used for spacing, local coords
    insts: list[tuple[str, int]] = field(default_factory=list)  # extra generator copies: (name, y offset)
    pins: list[Pin] = field(default_factory=list)
    shapes: list[tuple[str, tuple[int, int, int, int], str]] = field(default_factory=list)   # (layer, rect, net)
    vias: list[tuple[str, int, int, str]] = field(default_factory=list)    # (kind, x, y, net)
    risers: list[tuple[str, int, int, int]] = field(default_factory=list)  # (net, x1, x2, y_start)
    well: str | None = None                     # 'nwell' for PMOS
    body: str | None = None
    mirror: bool = False
    cc: tuple[int, int] | None = None           # common-centroid group: (group index, slot 0..3 = A B B A)
    X: int = 0
    Y: int = 0

    # local -> global
    def gx(self, x: int) -> int:
        return self.X + (-x if self.mirror else x)

    def gy(self, y: int) -> int:
        return self.Y + y

    def grect(self, r: tuple[int, int, int, int]) -> tuple[int, int, int, int]:
        x1, x2 = sorted((self.gx(r[0]), self.gx(r[2])))
        return (x1, self.gy(r[1]), x2, self.gy(r[3]))


def fet_cell(dev: Device) -> Cell:
    """nfet/pfet_01v8 with guard ring.  NMOS: gate contacts on top, pins leave upwards.
    PMOS: gate contacts at the bottom, pins leave downwards."""
    p = dev.params
    if "w" not in p or "l" not in p:
        raise ValueError(f"{dev.name}: FET needs w and l")
    nf = int(round(p.get("nf", 1)))
    m = int(round(p.get("m", 1)))
    if nf < 1 or m < 1:
        raise ValueError(f"{dev.name}: nf and m must be >= 1")
    nft = nf * m
    wf = round(p["w"] / nf, 2)   # per finger, on the 0.01 um grid
    lum = round(p["l"], 2)
    if wf < 0.42:
        raise ValueError(f"{dev.name}: width per finger {wf} < 0.42 um")
    if lum < 0.15:
        raise ValueError(f"{dev.name}: l {lum} < 0.15 um")
    if nft > 1 and lum < 0.26:
        raise ValueError(f"{dev.name}: l={lum} < 0.26 um with {nft} fingers is not supported")
    up = dev.kind == "nmos"
    W, L = g(wf), g(lum)
    hw = W // 2
    pitch = L + 58                      # finger pitch l + 0.29
    x0 = -((nft - 1) * pitch) // 2 - (L // 2 + 29)
    xs = [x0 + k * pitch for k in range(nft + 1)]
    gxh = (nft * L) // 2 + 29 * nft + 114
    if up:
        gtp = 55                         # gate_to_polycont 0.275
        yc = -31                         # -(gtp + 0.035)/2
        gyh = (W + 252) // 2
        ygp = yc + hw + gtp
    else:
        gtp = 64                         # 0.32 for pfet
        yc = 36                          # +0.1775 rounded away from zero
        gyh = (W + 262) // 2             # (w + 1.305)/2 rounded away from zero
        ygp = yc - hw - gtp
    phw = (max(L - 32, 34) + 24) // 2    # gate pad met1 half width
    side = "up" if up else "down"
    gen = dev.model
    gparams = [("w", fmt_num(wf)), ("l", fmt_num(lum)), ("nf", str(nft)), ("m", "1"),
               ("guard", "1"), ("topc", "1" if up else "0"), ("botc", "0" if up else "1")]
    fixed = (-gxh, -gyh, gxh, gyh)
    ext = (-gxh - FOOTPRINT_X, -gyh - FOOTPRINT_Y, gxh + FOOTPRINT_X, gyh + FOOTPRINT_Y)
    c = Cell(dev.name, dev, gen, gparams, fixed, ext)
    nets = dev.nets
    for k, x in enumerate(xs):
        net = nets["d"] if k % 2 == 0 else nets["s"]
        c.pins.append(Pin(net, x, yc, side))
        c.vias.append(("via1", x, yc, net))
    # gate bar on met1 joining all gate pads, out to the right ring column
    fc0 = xs[0] + L // 2 + 29
    c.shapes.append(("metal1", (fc0 - phw, ygp - 23, gxh + 26, ygp + 23), nets["g"]))
    c.vias.append(("via1", gxh, ygp, nets["g"]))
    c.pins.append(Pin(nets["g"], gxh, ygp, side))
    # body: mcon on the left ring column (li), via1, stub
    c.vias.append(("mcon", -gxh, yc, nets["b"]))
    c.vias.append(("via1", -gxh, yc, nets["b"]))
    c.pins.append(Pin(nets["b"], -gxh, yc, side))
    c.body = nets["b"]
    if not up:
        c.well = "nwell"
    return c


RES_SEG_PITCH = 166   # 0.83 um between segment centres (0.35 + 0.48)


def res_segments(lum: float, max_seg: float) -> tuple[int, float]:
    n = max(1, math.ceil(lum / max_seg - 1e-9))
    seg = round(lum / n, 2)
    return n, seg


def res_cell(dev: Device, max_seg: float) -> Cell:
    p = dev.params
    if "l" not in p:
        raise ValueError(f"{dev.name}: resistor needs l")
    if int(round(p.get("m", 1))) != 1:
        raise ValueError(f"{dev.name}: m != 1 is expanded before res_cell")
    n, seg = res_segments(p["l"], max_seg)
    j = 0     # drawn segments per schematic resistor of a merged chain (0: not a chain)
    if "nseg" in p:
        k = int(p["nseg"])
        per = p["l"] / k
        j = max(1, math.ceil(per / max_seg - 1e-9))
        n, seg = k * j, round(per / j, 2)
    if seg < 0.51:
        # the drawn xhigh body is l - 0.16 um and must stay >= 0.35 um (poly.1a)
        raise ValueError(f"{dev.name}: xhigh_po segment l={seg} < 0.51 um")
    Ls = g(seg)
    sx = [-(n - 1) * (RES_SEG_PITCH // 2) + i * RES_SEG_PITCH for i in range(n)]
    gxh = (n - 1) * (RES_SEG_PITCH // 2) + 148
    gyh = Ls // 2 + 529
    # generator end pads (met1): x = sx +- 0.125, y = l/2 - 0.055 .. l/2 + 2.05 (and mirrored)
    yv = Ls // 2 + 200           # via on the end pad, 1 um in
    gparams = [("l", fmt_num(seg)), ("nx", str(n)), ("m", "1"), ("guard", "1")]
    fixed = (-gxh, -gyh, gxh, gyh)
    ext = (-gxh - FOOTPRINT_X, -gyh - FOOTPRINT_Y, gxh + FOOTPRINT_X, gyh + FOOTPRINT_Y)
    c = Cell(dev.name, dev, dev.model, gparams, fixed, ext)
    nets = dev.nets
    # series jumpers: top joins (0,1),(2,3)...; bottom joins (1,2),(3,4)...
    # A jumper that is an inner node of a merged schematic chain carries that node's name
    # (it gets a label); other jumpers are layout-only nodes (name with ':', no label).
    for i in range(n - 1):
        x1, x2 = sx[i] - 25, sx[i + 1] + 25
        jnet = f"{dev.name}:n{i + 1}"
        if j and (i + 1) % j == 0 and (i + 1) // j - 1 < len(dev.inner):
            jnet = dev.inner[(i + 1) // j - 1]
        if i % 2 == 0:
            c.shapes.append(("metal1", (x1, Ls // 2 + 100, x2, Ls // 2 + 300), jnet))
        else:
            c.shapes.append(("metal1", (x1, -Ls // 2 - 300, x2, -Ls // 2 - 100), jnet))
    # r0 at the bottom of segment 0
    c.vias.append(("via1", sx[0], -yv, nets["r0"]))
    c.pins.append(Pin(nets["r0"], sx[0], -yv, "down"))
    last_top = (n - 1) % 2 == 0
    if last_top:
        c.vias.append(("via1", sx[-1], yv, nets["r1"]))
        c.pins.append(Pin(nets["r1"], sx[-1], yv, "up"))
    else:
        c.vias.append(("via1", sx[-1], -yv, nets["r1"]))
        c.pins.append(Pin(nets["r1"], sx[-1], -yv, "down"))
    # substrate ring: mcon + via1 on the left ring column, stub up
    c.vias.append(("mcon", -gxh, 0, nets["sub"]))
    c.vias.append(("via1", -gxh, 0, nets["sub"]))
    c.pins.append(Pin(nets["sub"], -gxh, 0, "up"))
    c.body = nets["sub"]
    return c


CAP_C = -146   # capm centre x in the generator cell (-0.73 um)


def cap_cells(dev: Device, max_col: int | None = None) -> list[Cell]:
    """MIM cap of m units as columns of single generator caps (nx=ny=1).  In a column the
    caps sit l+1.6 um apart (the generator's own array pitch); their top plates and bottom
    plate contact strips are joined by met4 straps exactly where the generator's ny array
    would put them.  The column's top cap carries the two met4 risers (c0, c1)."""
    p = dev.params
    wum, lum = round(p["w"], 2), round(p["l"], 2)
    if not (2.0 <= wum <= 30.0 and 2.0 <= lum <= 30.0):
        raise ValueError(f"{dev.name}: MIM w, l must lie in [2, 30] um (got {wum} x {lum})")
    m = int(round(p.get("m", 1)))
    W, L = g(wum), g(lum)
    C = CAP_C
    dy = L + 320                      # plate pitch: l + 0.4 + 1.2
    cells = []
    for ci, k in enumerate(cap_columns(m, max_col)):
        name = dev.name if m == 1 else f"{dev.name}_c{ci}"
        top = (k - 1) * dy
        fixed = (C - W // 2 - 40, -L // 2 - 40, C + W // 2 + 40, L // 2 + 40)
        ext = (C - W // 2 - 40, -L // 2 - 40, C + W // 2 + 332, top + L // 2 + 40)
        gparams = [("w", fmt_num(wum)), ("l", fmt_num(lum)), ("nx", "1"), ("ny", "1")]
        c = Cell(name, dev, dev.model, gparams, fixed, ext)
        c.insts = [(f"{name}_{j}", j * dy) for j in range(1, k)]
        for j in range(k - 1):
            yc = j * dy
            # top plates (c0): 0.52 um met4 at the cap centre; c1 strips: at the contact strip
            c.shapes.append(("metal4", (C - 52, yc, C + 52, yc + dy), dev.nets["c0"]))
            c.shapes.append(("metal4", (C + W // 2 + 228, yc, C + W // 2 + 332, yc + dy), dev.nets["c1"]))
        tx2 = C + W // 2 - 39
        c.risers.append((dev.nets["c0"], tx2 - 200, tx2, top + L // 2 - 39 - 20))
        c.risers.append((dev.nets["c1"], C + W // 2 + 232, C + W // 2 + 328, top + L // 2 + 28 - 20))
        c.capm = (C - W // 2, -L // 2, C + W // 2, L // 2)  # type: ignore[attr-defined]
        cells.append(c)
    return cells


def cap_cell(dev: Device) -> Cell:
    """A single MIM cap (m must be 1)."""
    cs = cap_cells(Device(dev.name, dev.kind, dev.model, dev.nets, {**dev.params, "m": 1}, dev.order))
    return cs[0]


# ----------------------------------------------------------------------------------------
# Resistor chains (their walk: irtad.layout.plan)
# ----------------------------------------------------------------------------------------

def merge_series_res(devs: list[Device], pins: list[str]) -> list[Device]:
    """Join chains of xhigh_po resistors whose inner nodes touch nothing else (not a pin,
    exactly two resistor ends) into one device with params l (sum) and 'nseg' (count),
    drawn as one generator cell of nseg segments (each of the schematic's length when it is
    at most res_max_seg): LVS compares each drawn segment with its schematic segment.
    Only chains of equal segment lengths on one substrate net are joined."""
    pinset = set(pins)
    terms = terminals(devs)
    inner = set()
    for n, ts in terms.items():
        if n in pinset or len(ts) != 2:
            continue
        (d1, p1), (d2, p2) = ts
        if d1 is d2 or d1.kind != "hres" or d2.kind != "hres" or p1 == "sub" or p2 == "sub":
            continue
        if d1.nets["sub"] != d2.nets["sub"] or abs(d1.params["l"] - d2.params["l"]) > 1e-9:
            continue
        if int(round(d1.params.get("m", 1))) != 1 or int(round(d2.params.get("m", 1))) != 1:
            continue
        inner.add(n)
    if not inner:
        return devs
    # walk chains
    done: set[int] = set()
    out: list[Device] = []
    for d in devs:
        if id(d) in done:
            continue
        if d.kind != "hres" or not any(n in inner for k, n in d.nets.items() if k != "sub"):
            out.append(d)
            continue
        chain, inner_seq, first_net, end_net = walk_chain(d, inner, terms, ("r0", "r1"))
        for c in chain:
            done.add(id(c))
        lseg = chain[0].params["l"]
        nd = Device(chain[0].name, "hres", chain[0].model,
                    {"r0": first_net, "r1": end_net, "sub": chain[0].nets["sub"]},
                    {"l": lseg * len(chain), "m": 1, "nseg": len(chain)}, chain[0].order, inner_seq)
        out.append(nd)
    return out


# ----------------------------------------------------------------------------------------
# Routing structures
# ----------------------------------------------------------------------------------------

TRACK_W = 80        # 0.40 um met3 track
POWER_W = 160       # 0.80 um for power nets
TRACK_SP = 80       # 0.40 um between track lines (met3 spacing 0.3)
TRACK_END = 60      # track extends 0.30 um past its outermost via centre
TRACKS = TrackRules(TRACK_W, POWER_W, TRACK_SP, TRACK_END)
TRUNK_W = 80        # 0.40 um met4 trunk
TRUNK_SP = 100      # 0.50 um between met4 verticals (min 0.3)
STUB_W = 52         # 0.26 um met2 stubs
# Channel (stubs: (net, x, cell, local y)), track packing and placement: irtad.layout.plan


# ----------------------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------------------

@dataclass
class Layout:
    cell: str
    pins: list[str]
    cells: list[Cell]
    rows: list[tuple[str, str, list[Cell]]]      # (kind, side, cells)
    channels: list[Channel]
    trunks: dict[str, tuple[int, int, int]]       # net -> (x, y1, y2)
    risers: list[tuple[str, int, int, int, int]]  # (net, x1, x2, y1, y2)
    rects: list[tuple[str, tuple[int, int, int, int], str]]   # (layer, rect, net)
    vias: list[tuple[str, int, int, str]]                   # (kind, x, y, net)
    labels: list[tuple[str, int, tuple[int, int, int, int], str]]   # (name, port index or 0, rect, layer)
    bbox: tuple[int, int, int, int]


def _expand_m(devs: list[Device]) -> list[Device]:
    """Resistors with m > 1 become m devices (suffix _m<i>), and so do single-finger FETs
    with l < 0.26 um; other FETs draw m*nf fingers in one device; MIM m becomes cap columns."""
    out: list[Device] = []
    for d in devs:
        m = int(round(d.params.get("m", 1)))
        short_fet = (d.kind in ("nmos", "pmos") and d.params.get("l", 1.0) < 0.26 - 1e-9
                     and int(round(d.params.get("nf", 1))) == 1)
        if (d.kind == "hres" or short_fet) and m > 1:
            for i in range(m):
                p = dict(d.params)
                p["m"] = 1
                out.append(Device(f"{d.name}_m{i}", d.kind, d.model, dict(d.nets), p, d.order))
        else:
            out.append(d)
    for i, d in enumerate(out):
        d.order = i
    return out


def centroid_halves(dev: Device) -> tuple[Device, Device]:
    """The two halves of a FET of a common-centroid group (names ``<name>_h0``, ``_h1``):
    m/2 units each when m is even, else nf/2 fingers (w/2) of each of the m units.  Both
    halves keep the device's nets and every finger keeps the width w/nf, so netgen counts the
    equal fingers of both halves against the schematic's m x nf fingers of w/nf."""
    if dev.kind not in ("nmos", "pmos"):
        raise ValueError(f"{dev.name}: common centroid is for FETs only")
    p = dev.params
    nf = int(round(p.get("nf", 1)))
    m = int(round(p.get("m", 1)))
    if m % 2 == 0:
        hp = {**p, "m": m // 2}
    elif nf % 2 == 0:
        hp = {**p, "nf": nf // 2, "w": p["w"] / 2}
    else:
        raise ValueError(f"{dev.name}: common centroid needs an even m or nf (m={m}, nf={nf})")
    return tuple(Device(f"{dev.name}_h{i}", dev.kind, dev.model, dict(dev.nets), dict(hp), dev.order)
                 for i in range(2))  # type: ignore[return-value]


def plan(subckt_text: str, cell: str, kit: dict, hints: dict | None = None) -> Layout:
    hints = dict(hints or {})
    pins, devs = flatten(subckt_text, cell, kit)
    devs = merge_series_res(devs, pins)
    devs = _expand_m(devs)
    power = {n.lower() for n in hints.get("power_nets", DEFAULT_POWER)}
    max_seg = float(hints.get("res_max_seg", 25.0))
    max_w = g(float(hints.get("max_row_width", 120.0)))

    def make(d: Device) -> list[Cell]:
        if d.kind in ("nmos", "pmos"):
            return [fet_cell(d)]
        if d.kind == "hres":
            return [res_cell(d, max_seg)]
        if d.kind == "mimcap":
            return cap_cells(d, hints.get("cap_column"))
        raise ValueError(f"{d.name}: device kind {d.kind} not supported")

    # common-centroid groups [A, B]: matched FETs split in halves, placed A B B A (arrange_row)
    cells, pairs = plan_cells(devs, hints, make, centroid_halves,
                              missing=" (a FET drawn as one multi-finger device)")

    # substrate consistency: every p-tap (NMOS ring, resistor ring) is on one net
    subnets = {c.body for c in cells if c.dev.kind in ("nmos", "hres")}
    if len(subnets) > 1:
        raise ValueError(f"NMOS bulks / resistor substrates on several nets {sorted(subnets)}: "
                         "all p-taps share the substrate")

    rows = device_rows(cells, pairs, max_w, cap_gap=g(1.5))
    caps = next((rc for kind, _, rc in rows if kind == "mimcap"), [])      # in row order

    # channels: for each row, one channel on each pin side
    stack: list[tuple[str, object]] = []
    channels: list[Channel] = []

    def add_channel(pin_side: str, rc: list[Cell]) -> None:
        ch = Channel(f"ch{len(channels)}", pin_side)
        channels.append(ch)
        stack.append(("chan", ch))
        for c in rc:
            for p in c.pins:
                if p.side == pin_side:
                    ch.stubs.append((p.net, c.gx(p.x), c, p.y))

    for i, (kind, side, rc) in enumerate(rows):
        if side in ("down", "both"):
            add_channel("down", rc)
        stack.append(("row", i))
        if side in ("up", "both"):
            add_channel("up", rc)
    if not channels:
        ch = Channel("ch0", "up")
        channels.append(ch)
        stack.append(("chan", ch))

    # ---- met4 verticals: cap risers (fixed x) and trunks --------------------------------
    columns = Columns(TRUNK_W, TRUNK_SP, 10, 4000, "met4")
    riser_list: list[tuple[str, int, int, Cell]] = []
    for c in caps:
        for net, x1, x2, _ in c.risers:
            gx1, gx2 = sorted((c.gx(x1), c.gx(x2)))
            riser_list.append((net, gx1, gx2, c))
            columns.taken.append((gx1, gx2))

    chans_of: dict[str, list[int]] = {}
    for ci, ch in enumerate(channels):
        for net, _, _, _ in ch.stubs:
            if ci not in chans_of.setdefault(net, []):
                chans_of[net].append(ci)
    riser_nets = {r[0] for r in riser_list}
    # nets reached only by risers get a track in the lowest channel
    for net in sorted(riser_nets):
        if not chans_of.get(net):
            chans_of[net] = [0]
    # pin nets with nothing at all get a track in the last channel
    for pn in pins:
        if pn not in chans_of:
            chans_of[pn] = [len(channels) - 1]
    for net, cis in chans_of.items():
        cis.sort()

    trunk_x: dict[str, int] = {}
    for net in sorted(chans_of, key=lambda n: (min(chans_of[n]), n)):
        rs = [r for r in riser_list if r[0] == net]
        if rs and len(chans_of[net]) > 1:
            # A cap-riser net that spans several channels: its met4 trunk goes near the median of its
            # transistor/resistor stubs (short met3 tracks), and the risers reach only the lowest channel.
            for r in rs:
                ch = channels[chans_of[net][0]]
                ch.extra_x.setdefault(net, set()).add((r[1] + r[2]) // 2)
            xs = sorted(s[1] for ch in channels[chans_of[net][0] + 1:] for s in ch.stubs if s[0] == net)
            pref = xs[len(xs) // 2] if xs else 0
            upper = [s for ch in channels[chans_of[net][0] + 1:] for s in ch.stubs if s[0] == net]
            if xs and len(xs) % 2 == 0 and any(s[2].cc is not None for s in upper):
                # a net on a common-centroid group (its stubs either side of x = 0): of the two middle
                # stubs, the one nearer the net's points in its lowest channel (shorter met3 there)
                low = channels[chans_of[net][0]]
                lx = [s[1] for s in low.stubs if s[0] == net] + sorted(low.extra_x.get(net, ()))
                mean = sum(lx) / len(lx) if lx else 0
                pref = min(xs[len(xs) // 2 - 1:len(xs) // 2 + 1], key=lambda v: (abs(v - mean), v))
            x = columns.take(pref)
            trunk_x[net] = x
            for ci in chans_of[net]:
                channels[ci].extra_x.setdefault(net, set()).add(x)
            continue
        if rs:
            trunk_x[net] = (rs[0][1] + rs[0][2]) // 2
            for r in rs:
                ch = channels[chans_of[net][0]]
                ch.extra_x.setdefault(net, set()).add((r[1] + r[2]) // 2)
            if len(chans_of[net]) > 1:
                for ci in chans_of[net]:
                    channels[ci].extra_x.setdefault(net, set()).add(trunk_x[net])
            continue
        if len(chans_of[net]) > 1:
            xs = sorted(s[1] for ch in channels for s in ch.stubs if s[0] == net)
            pref = xs[len(xs) // 2] if xs else 0
            x = columns.take(pref)
            trunk_x[net] = x
            for ci in chans_of[net]:
                channels[ci].extra_x.setdefault(net, set()).add(x)
        elif net not in {s[0] for ch in channels for s in ch.stubs}:
            # a pin net without device terminals: a stand-alone track
            channels[chans_of[net][0]].extra_x.setdefault(net, set()).add(0)

    for ch in channels:
        assign_tracks(ch, power, TRACKS)

    # ---- vertical placement -----------------------------------------------------------
    def place_row(i: int, y: int) -> int:
        kind, side, rc = rows[i]
        h = max(c.ext[3] - c.ext[1] for c in rc)
        for c in rc:
            if side == "up" or kind == "mimcap":
                c.Y = y + h - c.ext[3]
            elif side == "down":
                c.Y = y - c.ext[1]
            else:
                c.Y = y + (h - (c.ext[3] - c.ext[1])) // 2 - c.ext[1]
        # capm.11: unrelated met3 >= 1.34 um from the cap
        return y + h + (g(1.5) if kind == "mimcap" else 0)

    stack_up(stack, place_row, TRACK_SP)

    # ---- emit geometry ------------------------------------------------------------------
    rects: list[tuple[str, tuple[int, int, int, int], str]] = []
    vias: list[tuple[str, int, int, str]] = []
    for c in cells:
        for layer, r, net in c.shapes:
            rects.append((layer, c.grect(r), net))
        for kind, x, yy, net in c.vias:
            vias.append((kind, c.gx(x), c.gy(yy), net))
    # n-well band over each PMOS row
    for kind, side, rc in rows:
        if kind == "pmos":
            x1 = min(c.grect(c.ext)[0] for c in rc) + 60
            x2 = max(c.grect(c.ext)[2] for c in rc) - 60
            y1 = min(c.gy(c.fixed[1]) for c in rc) - 53
            y2 = max(c.gy(c.fixed[3]) for c in rc) + 53
            rects.append(("nwell", (x1, y1, x2, y2), rc[0].body))
    # stubs
    for ch in channels:
        for net, x, sc, ly in ch.stubs:
            ypin = sc.gy(ly)
            t = ch.track_of(net)
            assert t is not None
            ty = t[2]
            if ch.side == "up":
                rects.append(("metal2", (x - STUB_W // 2, ypin - 36, x + STUB_W // 2, ty + 38), net))
            else:
                rects.append(("metal2", (x - STUB_W // 2, ty - 38, x + STUB_W // 2, ypin + 36), net))
            vias.append(("via2", x, ty, net))
        rects.extend(track_rects(ch, "metal3"))
    # trunks
    trunks: dict[str, tuple[int, int, int]] = {}
    for net, x in trunk_x.items():
        ys = []
        for ch in channels:
            t = ch.track_of(net)
            if t is not None:
                ys.append(t[2])
                vias.append(("via3", x, t[2], net))
        if net in riser_nets and any((r[1] + r[2]) // 2 == x for r in riser_list if r[0] == net):
            continue  # drawn with the riser
        if len(ys) > 1:
            trunks[net] = (x, min(ys), max(ys))
            rects.append(("metal4", (x - TRUNK_W // 2, min(ys) - 40, x + TRUNK_W // 2, max(ys) + 40), net))
    risers: list[tuple[str, int, int, int, int]] = []
    for net, x1, x2, c in riser_list:
        xc = (x1 + x2) // 2
        ys = [ch.track_of(net)[2] for ch in channels if ch.track_of(net) is not None]
        # the first riser of a net also serves as its trunk
        top = max(ys) if trunk_x.get(net) == xc else channels[chans_of[net][0]].track_of(net)[2]
        ystart = c.gy([r for r in c.risers if r[0] == net and sorted((c.gx(r[1]), c.gx(r[2]))) == [x1, x2]][0][3])
        risers.append((net, x1, x2, ystart, top + 40))
        rects.append(("metal4", (x1, ystart, x2, top + 40), net))
        if trunk_x.get(net) != xc:
            vias.append(("via3", xc, channels[chans_of[net][0]].track_of(net)[2], net))

    # labels / ports on each pin's first track
    labels = []
    for idx, pn in enumerate(pins, start=1):
        t = first_track(channels, pn)
        if t is None:
            raise ValueError(f"pin {pn} has no track")
        x1, x2, yy, w = t
        labels.append((pn, idx, (x1, yy - w // 2, x1 + min(80, x2 - x1), yy + w // 2), "metal3"))
    labels.extend(internal_labels(pins, channels, rects))

    # bbox from everything drawn (generator cells by their footprint)
    xs1 = [r[1][0] for r in rects] + [c.grect(c.ext)[0] for c in cells]
    ys1 = [r[1][1] for r in rects] + [c.grect(c.ext)[1] for c in cells]
    xs2 = [r[1][2] for r in rects] + [c.grect(c.ext)[2] for c in cells]
    ys2 = [r[1][3] for r in rects] + [c.grect(c.ext)[3] for c in cells]
    bbox = (min(xs1), min(ys1), max(xs2), max(ys2))
    return Layout(cell, pins, cells, rows, channels, trunks, risers, rects, vias, labels, bbox)


_LABEL_NAME = re.compile(r"[a-z_][a-z0-9_]*")


def internal_labels(pins: list[str], channels: list[Channel],
                    rects: list[tuple[str, tuple[int, int, int, int], str]]
                    ) -> list[tuple[str, int, tuple[int, int, int, int], str]]:
    """One plain label (index 0: no port) per internal schematic net, so that Magic's
    extraction keeps the schematic name: on the net's first met3 track, else on its first
    met1 shape (inner nodes of merged resistor chains).  Layout-only nodes (names with ':')
    and names that are not plain identifiers are left unlabelled."""
    pinset = set(pins)
    nets: list[str] = []
    for ch in channels:
        for line in ch.lines:
            for net, _, _ in line:
                if net not in nets:
                    nets.append(net)
    for layer, _, net in rects:
        if layer == "metal1" and net not in nets:
            nets.append(net)
    out = []
    for net in sorted(nets):
        if net in pinset or not _LABEL_NAME.fullmatch(net):
            continue
        t = first_track(channels, net)
        if t is not None:
            x1, x2, yy, w = t
            out.append((net, 0, (x1, yy - w // 2, x1 + min(80, x2 - x1), yy + w // 2), "metal3"))
            continue
        r = next(r for layer, r, n in rects if layer == "metal1" and n == net)
        out.append((net, 0, r, "metal1"))
    return out


# ----------------------------------------------------------------------------------------
# Pure-Python check of the drawn routing (no Magic): different nets must keep the metal
# spacing on every routing layer.  Generator-internal shapes are not modelled here; Magic's
# DRC and netgen's LVS remain the sign-off.
# ----------------------------------------------------------------------------------------

VIA_PADS = {  # kind -> [(layer, half width, half height)]
    "mcon": [("metal1", 23, 29)],
    "via1": [("metal1", 26, 36), ("metal2", 26, 36)],
    "via2": [("metal2", 28, 38), ("metal3", 38, 33)],
    "via3": [("metal3", 42, 32), ("metal4", 33, 33)],
}
MIN_SPACE = {"metal1": 28, "metal2": 28, "metal3": 60, "metal4": 60}


def routing_shapes(lay: Layout) -> list[tuple[str, tuple[int, int, int, int], str]]:
    out = [r for r in lay.rects if r[0] in MIN_SPACE]
    for kind, x, y, net in lay.vias:
        for layer, hx, hy in VIA_PADS[kind]:
            out.append((layer, (x - hx, y - hy, x + hx, y + hy), net))
    return out


def wire_conflicts(lay: Layout) -> list[tuple[str, str, str, tuple, tuple]]:
    """Pairs of shapes of different nets closer than the layer's minimum spacing."""
    return spacing_conflicts(routing_shapes(lay), MIN_SPACE)


# ----------------------------------------------------------------------------------------
# Tcl
# ----------------------------------------------------------------------------------------

_TCL_HEADER = r"""# Irtad layout script (generated by irtad.layout.magic; edit the generator, not this file)
# cell: {cell}
drc off
foreach f [glob -nocomplain {cell}.mag {cell}.gds {cell}.ext] {{ file delete -force $f }}
load {cell}
box values 0 0 0 0
proc irtad_r {{layer x1 y1 x2 y2}} {{
    box values ${{x1}}um ${{y1}}um ${{x2}}um ${{y2}}um
    paint $layer
}}
proc irtad_c {{x y hx hy}} {{
    return [list [expr {{$x - $hx}}] [expr {{$y - $hy}}] [expr {{$x + $hx}}] [expr {{$y + $hy}}]]
}}
proc irtad_mcon {{x y}} {{
    irtad_r mcon {{*}}[irtad_c $x $y 0.085 0.085]
    irtad_r metal1 {{*}}[irtad_c $x $y 0.115 0.145]
}}
proc irtad_via1 {{x y}} {{
    irtad_r via1 {{*}}[irtad_c $x $y 0.13 0.13]
    irtad_r metal1 {{*}}[irtad_c $x $y 0.13 0.18]
    irtad_r metal2 {{*}}[irtad_c $x $y 0.13 0.18]
}}
proc irtad_via2 {{x y}} {{
    irtad_r via2 {{*}}[irtad_c $x $y 0.14 0.14]
    irtad_r metal2 {{*}}[irtad_c $x $y 0.14 0.19]
    irtad_r metal3 {{*}}[irtad_c $x $y 0.19 0.165]
}}
proc irtad_via3 {{x y}} {{
    irtad_r via3 {{*}}[irtad_c $x $y 0.16 0.16]
    irtad_r metal4 {{*}}[irtad_c $x $y 0.165 0.165]
    irtad_r metal3 {{*}}[irtad_c $x $y 0.21 0.16]
}}
"""

_TCL_FOOTER = r"""# save
select top cell
writeall force {cell}
foreach c [cellname list allcells] {{
    if {{[string match "{gen_prefix}*" $c]}} {{ writeall force $c }}
}}
load {cell}
select top cell
expand
gds write {cell}.gds
units microns
set irtad_bb [box values]
puts "{bbox_tag} [join $irtad_bb {{ }}]"
puts "{planned_tag} {bbox}"
puts "{sentinel}"
quit -noprompt
"""


def emit_tcl(lay: Layout) -> str:
    out = [_TCL_HEADER.format(cell=lay.cell)]
    out.append("# ---- devices (generator cell origin = guard-ring centre)")
    for c in lay.cells:
        llx = c.X + c.fixed[0]
        lly = c.Y + c.fixed[1]
        out.append(f"# {c.name}: {c.dev.model} {' '.join(f'{k}={fmt_num(v)}' for k, v in sorted(c.dev.params.items()))}"
                   f" at ({fmt_um(c.X)}, {fmt_um(c.Y)}){' mirrored' if c.mirror else ''}")
        params = " ".join(f"{k} {v}" for k, v in c.gparams)
        for iname, dy in [(c.name, 0)] + c.insts:
            out.append(f"box values {fmt_um(llx)}um {fmt_um(lly + dy)}um {fmt_um(llx)}um {fmt_um(lly + dy)}um")
            out.append(f"magic::gencell sky130::{c.gen} {iname} {params}")
    out.append("box values 0 0 0 0")
    out.append("# ---- wires, wells and taps")
    for layer, r, _net in lay.rects:
        out.append(f"irtad_r {layer} {fmt_um(r[0])} {fmt_um(r[1])} {fmt_um(r[2])} {fmt_um(r[3])}")
    out.append("# ---- vias")
    for kind, x, y, _net in lay.vias:
        out.append(f"irtad_{kind} {fmt_um(x)} {fmt_um(y)}")
    out.append("# ---- ports (subckt pin order)")
    for name, idx, r, layer in lay.labels:
        if idx:
            out.append(f"box values {fmt_um(r[0])}um {fmt_um(r[1])}um {fmt_um(r[2])}um {fmt_um(r[3])}um")
            out.append(f"label {name} c {layer}")
            out.append(f"port make {idx}")
    out.append("# ---- labels of internal nets (schematic names; not ports)")
    for name, idx, r, layer in lay.labels:
        if not idx:
            out.append(f"box values {fmt_um(r[0])}um {fmt_um(r[1])}um {fmt_um(r[2])}um {fmt_um(r[3])}um")
            out.append(f"label {name} c {layer}")
    b = lay.bbox
    bbox = " ".join(fmt_um(v) for v in b)
    out.append(_TCL_FOOTER.format(cell=lay.cell, bbox_tag=BBOX_TAG, planned_tag=PLANNED_TAG, bbox=bbox,
                                  gen_prefix=GEN_PREFIX, sentinel=SENTINEL))
    return "\n".join(out) + "\n"


def layout_tcl(subckt_text: str, cell: str, kit: dict, out_dir: str, hints: dict | None = None) -> str:
    """Magic Tcl that draws ``cell`` (flattened from ``subckt_text``) and writes
    <cell>.mag and <cell>.gds into the directory Magic runs in (``out_dir``).
    Deterministic: the same input gives the same text."""
    lay = plan(subckt_text, cell, kit, hints)
    _ = out_dir  # the script writes into Magic's working directory; run_layout uses out_dir
    return emit_tcl(lay)


def magic_cmd(kit: dict | None = None) -> list[str]:
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    rc = "sky130A/libs.tech/magic/sky130A.magicrc"
    if kit and "signoff" in kit and "magicrc" in kit["signoff"]:
        rc = kit["signoff"]["magicrc"]
    return ["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(pdk, rc)]


GDS_HEADER = b"\x00\x06\x00\x02"     # a GDSII stream starts with its HEADER record


def bbox_line(stdout: str, tag: str) -> tuple[float, float, float, float]:
    """The four numbers (um) of the one `<tag> x1 y1 x2 y2` line Magic printed; each on the
    5 nm grid, x1 < x2 and y1 < y2. Raises RuntimeError otherwise."""
    lines = [ln for ln in stdout.splitlines() if ln.split()[:1] == [tag]]
    if len(lines) != 1:
        raise RuntimeError(f"Magic layout log holds {len(lines)} {tag} lines, expected 1")
    words = lines[0].split()[1:]
    try:
        vals = tuple(float(w) for w in words)
    except ValueError:
        raise RuntimeError(f"garbled {tag} line {lines[0]!r}") from None
    if len(vals) != 4 or not all(math.isfinite(v) for v in vals):
        raise RuntimeError(f"garbled {tag} line {lines[0]!r}")
    if any(abs(v * U - round(v * U)) > 1e-6 for v in vals):
        raise RuntimeError(f"{tag} line {lines[0]!r} is not on the 5 nm grid")
    if not (vals[0] < vals[2] and vals[1] < vals[3]):
        raise RuntimeError(f"{tag} line {lines[0]!r}: not x1 < x2 and y1 < y2")
    return vals


def check_bbox(drawn: tuple, planned: tuple) -> None:
    """Magic's bounding box against the plan's, per edge in grid units: inside the planned
    edge by 0 .. BBOX_TOL_X (left, right) or 0 .. BBOX_TOL_Y (bottom, top), never outside
    (reason at BBOX_TOL_X above). Raises RuntimeError naming every edge out of that band."""
    d = [round(v * U) for v in drawn]
    p = [round(v * U) for v in planned]
    inward = (d[0] - p[0], d[1] - p[1], p[2] - d[2], p[3] - d[3])
    tols = (BBOX_TOL_X, BBOX_TOL_Y, BBOX_TOL_X, BBOX_TOL_Y)
    bad = [f"{edge} {'inside' if i > 0 else 'outside'} the plan by {abs(i) / U:.3f} um"
           for edge, i, t in zip(("left", "bottom", "right", "top"), inward, tols) if not 0 <= i <= t]
    if bad:
        raise RuntimeError(f"Magic's bounding box {' '.join(fmt_um(v) for v in d)} differs from the planned "
                           f"{' '.join(fmt_um(v) for v in p)} (allowed per edge: inside by 0..{BBOX_TOL_X / U:.3f} um "
                           f"left/right, 0..{BBOX_TOL_Y / U:.3f} um bottom/top): " + "; ".join(bad))


def run_layout(tcl_path: str, out_dir: str, timeout: float = 1800.0) -> dict:
    """Run a layout script (from layout_tcl) in out_dir with Magic in batch.

    Raises RuntimeError when: the script lacks its one `# cell: NAME` line; Magic exits
    non-zero, times out, or does not print the sentinel line (it exits 0 even on Tcl
    errors); Magic printed a write error; <cell>.mag, <cell>.gds or the .mag of a cell it
    uses is missing or not a Magic/GDS file (stale ones are removed before the run); the
    bounding-box lines are missing or garbled, or Magic's box differs from the planned one
    beyond check_bbox's band. Returns bbox_um (Magic's) and planned_bbox_um (the plan's)."""
    cell = script_cell(tcl_path)
    os.makedirs(out_dir, exist_ok=True)
    for name in os.listdir(out_dir):
        if name in (f"{cell}.mag", f"{cell}.gds", f"{cell}.ext") or \
                (name.startswith(GEN_PREFIX) and name.endswith(".mag")):
            if os.path.isfile(os.path.join(out_dir, name)):
                os.remove(os.path.join(out_dir, name))
    tcl_abs = os.path.abspath(tcl_path)
    try:
        proc = subprocess.run(magic_cmd() + [tcl_abs], cwd=out_dir, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise RuntimeError(f"Magic layout script timed out after {timeout} s") from exc
    log = proc.stdout + proc.stderr
    with open(os.path.join(out_dir, "magic_layout.log"), "w") as f:
        f.write(log)
    tail = "\n".join(log.splitlines()[-30:])
    if proc.returncode != 0:
        raise RuntimeError(f"Magic exited {proc.returncode} on the layout script; log tail:\n{tail}")
    if SENTINEL not in proc.stdout.splitlines():
        raise RuntimeError(f"Magic layout script did not finish (no {SENTINEL}); log tail:\n{tail}")
    bad = [ln for ln in log.splitlines() if any(w in ln for w in WRITE_ERRORS)]
    if bad:
        raise RuntimeError(f"Magic could not write a cell: {bad[:3]}; log tail:\n{tail}")
    mag = os.path.join(out_dir, f"{cell}.mag")
    gds = os.path.join(out_dir, f"{cell}.gds")

    def magic_file(path: str) -> str:
        if not os.path.isfile(path):
            raise RuntimeError(f"Magic layout script finished but wrote no {path}")
        with open(path, errors="replace") as fm:
            text = fm.read()
        if text.splitlines()[:1] != ["magic"]:
            raise RuntimeError(f"{path} does not start with the Magic header line 'magic'")
        return text

    for sub in sorted(set(re.findall(r"^use (\S+)", magic_file(mag), re.M))):
        magic_file(os.path.join(out_dir, f"{sub}.mag"))
    if not os.path.isfile(gds):
        raise RuntimeError(f"Magic layout script finished but wrote no {gds}")
    with open(gds, "rb") as fg:
        if fg.read(4) != GDS_HEADER:
            raise RuntimeError(f"{gds} is not a GDSII stream (no HEADER record)")
    bbox = bbox_line(proc.stdout, BBOX_TAG)
    planned = bbox_line(proc.stdout, PLANNED_TAG)
    check_bbox(bbox, planned)
    return {"returncode": proc.returncode, "log": log, "bbox_um": bbox, "planned_bbox_um": planned, "cell": cell,
            "mag": mag, "gds": gds}

"""KLayout Python layout writer for flat SG13G2 analog cells (the kit's SG13_dev PCells through klayout.db).

``layout_py(subckt_text, cell, kit, out_dir, hints)`` turns one ``.subckt`` of our netlists (device lines
as subcircuit calls of the kit's models, sizes in metres such as ``w=5u``) into a standalone KLayout
Python script, run in batch as ``klayout -zz -r script.py`` with KLAYOUT_PATH set to the kit's
``libs.tech/klayout``.  The script places the kit's PCells (``nmos``, ``pmos``, ``rhigh``, ``cmim`` of
library SG13_dev) as devices and draws every tap, wire, via and pin itself; then it flattens the cell
(no PCell sub-cells are left: a sub-cell named ``rhigh`` would collide with the model subcircuit in
Magic's hierarchical extraction), removes the PCells' annotation texts on TEXT (63/0), writes
``<cell>.gds`` into its working directory, reads it back and prints the bounding box, the plan's bounding
box and a sentinel line as its very last output.  ``run_layout(script_path, out_dir)`` runs it and holds
those against each other and against the GDS itself.

Devices and conventions:

* FETs (``sg13_lv_nmos``, ``sg13_lv_pmos``): ng must be 1; each of the m units is its own PCell
  instance (w, l, ng=1), so the layout shows m devices of width w, as the LVS reference expanded per
  unit does.  A device's units stand side by side in one cell.  Per unit the script draws a gate contact
  (poly pad, Cont, Metal1 bar out to the right of the drain) and via1 pads on the source and drain
  strips; NMOS pins leave upwards, PMOS cells are drawn flipped (pins down).  Needs w >= 0.5 um.
* ``rhigh``: one PCell per segment (w, l).  Chains of equal segments whose inner nodes touch nothing
  else are drawn side by side, joined by Metal1 jumpers between their end pads (top, bottom, top, ...);
  each segment stays one device.  m > 1 gives m separate resistors.
* ``cap_cmim``: one PCell per m unit (w, l); the units of a device stand in columns (at most
  ``cap_column`` per column; by default the height giving the smallest bounding box), one Metal5 (bottom plate, MINUS) and one TopMetal1
  (top plate, PLUS) over each column.  Above a column's top unit a TopMetal1 tab goes down through
  TopVia1 and Via4 to a Metal4 riser (PLUS) and a Via4 on the Metal5 margin to another riser (MINUS).
* Taps: each FET or resistor row has a tap strip drawn from layers (Activ, Cont, Metal1; pSD for the
  p-tap of NMOS and resistor rows, the row's NWell over the n-tap of a PMOS row) on the side away from
  its pins, joined to the row's bulk net by a Metal2 stub at the row's left end.  The kit's ptap1/ntap1
  PCells are not used (they extract as devices).  NMOS bulks and rhigh bodies must be one net (the
  p-substrate); PMOS rows are grouped by bulk net (one NWell per row).

Floor plan (bottom to top), as irtad.layout.magic's: MIM cap row, routing channel, resistor row(s),
channel, NMOS row(s) (pins up), channel(s), PMOS row(s) (pins down).  Every device terminal has a via1
and a Metal2 stub at an x of its own running into the channel next to its row; in a channel each net has
a Metal3 track (left-edge packing); a net in several channels gets a Metal4 trunk with Via3 onto each of
its tracks; MIM terminals are Metal4 risers up to the net's track in the channel above the caps.  Matched
pairs are mirrored about x = 0, common-centroid groups placed A B B A at the centre of their row
(irtad.layout.plan).  Ports: a Metal3 pin shape (30/2) and text (30/25) on the pin net's first track, in
pin order.  Internal nets carry no text (KLayout's LVS makes labelled top-level nets into pins).

Hints (all optional): ``pairs``, ``common_centroid`` (as irtad.layout.magic; the halves of a
common-centroid device are m/2 units each, so m must be even), ``power_nets``, ``max_row_width`` (um,
default 120), ``cap_column`` (default: the column height that gives the smallest bounding box).

All coordinates are integers in nanometres (the GDS database unit); every drawn coordinate is on the
kit's 5 nm grid.
"""

from __future__ import annotations

import math
import os
import re
import struct
import subprocess
from dataclasses import dataclass, field

from .plan import Device, arrange_row, find_pairs, flatten, split_rows

SENTINEL = "IRTAD_LAYOUT_DONE"
BBOX_TAG = "IRTAD_LAYOUT_BBOX"          # bounding box of the cell read back from the written GDS (um)
PLANNED_TAG = "IRTAD_PLANNED_BBOX"      # the plan's bounding box (um)
GRID = 5                                # nm, the kit's manufacturing grid (DRC rule 'grid' 0.005 um)
DEFAULT_POWER = ("vdd", "vss", "vdda", "vssa", "gnd", "avdd", "avss")

# GDS layers (layer, datatype) of SG13G2 (the LVS deck's layers_definitions.lvs)
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
}
VIA = 190            # Via1..Via4 side (V1.a, Vn.a 0.19 um)
TV1 = 420            # TopVia1 side (TV1.a)
CONT = 160           # Cont side (Cnt.a)

# FET unit geometry (local coordinates of the PCell with ng=1: Activ from (0, 0) to (l + 680, w), source
# contacts centred at x = 150, drain contacts at x = l + 530, gate poly from x = 340 to 340 + l reaching
# 180 nm past the Activ; read off the PCells' shapes in KLayout 0.30.8)
FET_S_X = 150
FET_D_DX = 530       # drain strip centre - l
FET_G_DX = 980       # gate via x - l (drain + 450: Metal2 stubs 0.25 um apart)
FET_YC_DW = 330      # gate contact centre - w
FET_SD_DW = -250     # source/drain via centre - w
FET_X1 = -350        # footprint left of the Activ
FET_X2_DG = 345      # footprint right of the gate via centre
FET_Y1 = -200        # footprint below the Activ (gate poly end -180)
FET_Y2_DW = 500      # footprint above the Activ top
# rhigh geometry (PCell origin: the body from (0, 0) to (w, l); Metal1 end pads from y = -410 to -150 and
# from l + 150 to l + 410, x from 20 to w - 20; implant and SalBlock layers 200 nm either side, 610 nm past
# the ends)
RES_PAD_Y = 280      # end pad centre beyond the body end
RES_PITCH_DW = 1000  # segment pitch - w
RES_X_MARGIN = 500
RES_Y_MARGIN = 700
# MIM geometry (PCell origin: MIM from (0, 0) to (w, l); Metal5 600 nm and TopMetal1 40 nm around it)
MIM_M5 = 600
MIM_TM1 = 40
MIM_VGAP = 1000      # MIM to MIM inside a column (MIM.b 0.60 um)
MIM_COLUMN_GAP = 1720  # TopMetal1 to TopMetal1 between neighbouring columns (TM1.b 1.64; MIM to MIM 1.80 um)
CAP_TAB_X = 820      # centre of the TopMetal1 tab, TopVia1, Via4 and PLUS riser (from the MIM's left edge)
CAP_TAB_H = 1840     # TopMetal1 tab above the top MIM edge
CAP_TV1_DY = 1210    # TopVia1 centre above the top MIM edge
CAP_BOT_DX = 300     # MINUS riser centre right of the MIM's right edge (on the Metal5 margin)
CAP_BOT_DY = 300     # MINUS Via4 centre above the top MIM edge
# taps
TAPZ = 1300          # tap zone height of a row (strip Activ 500..800 nm from the row's outer edge)
TAP_A1, TAP_A2 = 500, 800
TAP_COL = 1000       # tap strip reaches this far left of the row's cells; its stub at 500 nm
# routing
STUB_W = 200         # Metal2 stub
TRACK_W = 300        # Metal3 track
POWER_W = 600
TRACK_SP = 300
TRACK_END = 250      # track beyond its outermost via centre
TRUNK_W = 300        # Metal4 trunk / riser
TRUNK_SP = 300
CAP_CHANNEL_GAP = 500  # cap row top to the channel above
ROW_SP = 0

PCELL_EXTENT = {     # what each PCell draws, local (x1, y1, x2, y2) in terms of its w, l (nm)
    "nmos": lambda w, l: (0, -180, l + 680, w + 180),
    "pmos": lambda w, l: (-310, -310, l + 990, w + 310),
    "rhigh": lambda w, l: (-200, -610, w + 200, l + 610),
    "cmim": lambda w, l: (-MIM_M5, -MIM_M5, w + MIM_M5, l + MIM_M5),
}


def nm(um: float) -> int:
    """Micrometres to nanometres, refusing values off the 5 nm grid."""
    v = round(um * 1000)
    if abs(um * 1000 - v) > 1e-6 or v % GRID:
        raise ValueError(f"{um} um is not on the kit's {GRID} nm grid")
    return v


def fmt_um(v: int) -> str:
    s = f"{v / 1000:.3f}"
    return "0.000" if s == "-0.000" else s


def pcell_value(v_nm: int) -> str:
    """A PCell length parameter as the kit's PCells take it ('2u', '0.5u')."""
    s = f"{v_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return s + "u"


@dataclass
class Pin:
    net: str
    x: int
    y: int
    side: str                    # 'up' or 'down' (local orientation)
    layer: str = "metal2"        # the stub's layer: metal2 (via1 below it) or metal4 (MIM risers)


@dataclass
class KCell:
    name: str
    dev: Device
    insts: list[tuple[str, dict, int, int]] = field(default_factory=list)   # (pcell, params, x, y)
    shapes: list[tuple[str, tuple[int, int, int, int], str]] = field(default_factory=list)
    vias: list[tuple[str, int, int, str]] = field(default_factory=list)   # (via layer, x, y, net)
    pins: list[Pin] = field(default_factory=list)
    ext: tuple[int, int, int, int] = (0, 0, 0, 0)
    body: str | None = None
    cc: tuple[int, int] | None = None
    mirror: bool = False
    flip: bool = False
    X: int = 0
    Y: int = 0

    def gx(self, x: int) -> int:
        return self.X + (-x if self.mirror else x)

    def gy(self, y: int) -> int:
        return self.Y + (-y if self.flip else y)

    def grect(self, r: tuple[int, int, int, int]) -> tuple[int, int, int, int]:
        x1, x2 = sorted((self.gx(r[0]), self.gx(r[2])))
        y1, y2 = sorted((self.gy(r[1]), self.gy(r[3])))
        return (x1, y1, x2, y2)

    def yext(self) -> tuple[int, int]:
        """The footprint's y range in the row's orientation (flipped for PMOS)."""
        return (-self.ext[3], -self.ext[1]) if self.flip else (self.ext[1], self.ext[3])


# ----------------------------------------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------------------------------------

def _units(dev: Device) -> int:
    m = dev.params.get("m", 1)
    if abs(m - round(m)) > 1e-9 or round(m) < 1:
        raise ValueError(f"{dev.name}: m={m} must be a whole number >= 1")
    return int(round(m))


def fet_cell(dev: Device, units: int | None = None) -> KCell:
    """A FET of `units` unit PCells (default: its m), side by side, pins up (local orientation)."""
    p = dev.params
    if "w" not in p or "l" not in p:
        raise ValueError(f"{dev.name}: FET needs w and l")
    ng = p.get("ng", 1)
    if abs(ng - 1) > 1e-9:
        raise ValueError(f"{dev.name}: ng={ng}; the writer draws ng=1 units (use m)")
    W, L = nm(p["w"]), nm(p["l"])
    if W < 500:
        raise ValueError(f"{dev.name}: w={p['w']} um < 0.5 um")
    if L < 130:
        raise ValueError(f"{dev.name}: l={p['l']} um < 0.13 um")
    n = _units(dev) if units is None else units
    pitch = (L + FET_G_DX + FET_X2_DG) - FET_X1
    c = KCell(dev.name, dev)
    pcell = "nmos" if dev.kind == "nmos" else "pmos"
    params = {"w": pcell_value(W), "l": pcell_value(L), "ng": "1"}
    nets = dev.nets
    ysd = W + FET_SD_DW
    yc = W + FET_YC_DW
    for k in range(n):
        x0 = k * pitch
        c.insts.append((pcell, params, x0, 0))
        for net, sx in ((nets["s"], x0 + FET_S_X), (nets["d"], x0 + L + FET_D_DX)):
            c.shapes.append(("metal1", (sx - 105, ysd - 145, sx + 105, ysd + 145), net))
            c.vias.append(("via1", sx, ysd, net))
            c.pins.append(Pin(net, sx, ysd, "up"))
        gxc = x0 + 340 + (L // 2) // GRID * GRID
        xg = x0 + L + FET_G_DX
        c.shapes.append(("gatpoly", (min(x0 + 340, gxc - 150), W + 100, max(x0 + 340 + L, gxc + 150), yc + 150),
                         nets["g"]))
        c.shapes.append(("cont", (gxc - 80, yc - 80, gxc + 80, yc + 80), nets["g"]))
        c.shapes.append(("metal1", (gxc - 130, yc - 130, xg + 145, yc + 130), nets["g"]))
        c.vias.append(("via1", xg, yc, nets["g"]))
        c.pins.append(Pin(nets["g"], xg, yc, "up"))
    c.ext = _even((FET_X1, FET_Y1, (n - 1) * pitch + L + FET_G_DX + FET_X2_DG, W + FET_Y2_DW))
    c.body = nets["b"]
    c.flip = dev.kind == "pmos"
    return c


def res_cell(dev: Device, chain: list[Device]) -> KCell:
    """A chain of rhigh segments (one PCell each) joined by Metal1 jumpers; `chain` from the end at net
    dev.nets['1'] (its first segment) to the other.  Pins: the chain's first end down, its last end up or
    down by the parity of the segment count."""
    p = chain[0].params
    W, L = nm(p["w"]), nm(p["l"])
    if W < 500 or W % 10:
        raise ValueError(f"{dev.name}: rhigh w={p['w']} um must be >= 0.5 um on a 10 nm step")
    if L < 500:
        raise ValueError(f"{dev.name}: rhigh l={p['l']} um < 0.5 um (Rhi.f)")
    n = len(chain)
    pitch = W + RES_PITCH_DW
    c = KCell(dev.name, dev)
    params = {"w": pcell_value(W), "l": pcell_value(L)}
    xs = [k * pitch for k in range(n)]
    for x in xs:
        c.insts.append(("rhigh", params, x, 0))
    inner = dev.inner
    for i in range(n - 1):
        net = inner[i]
        x1, x2 = xs[i] + 20, xs[i + 1] + W - 20
        if i % 2 == 0:
            c.shapes.append(("metal1", (x1, L + 150, x2, L + 410), net))
        else:
            c.shapes.append(("metal1", (x1, -410, x2, -150), net))
    first, last = dev.nets["1"], dev.nets["2"]
    c.vias.append(("via1", xs[0] + W // 2, -RES_PAD_Y, first))
    c.pins.append(Pin(first, xs[0] + W // 2, -RES_PAD_Y, "down"))
    ylast = L + RES_PAD_Y if (n - 1) % 2 == 0 else -RES_PAD_Y
    c.vias.append(("via1", xs[-1] + W // 2, ylast, last))
    c.pins.append(Pin(last, xs[-1] + W // 2, ylast, "up" if ylast > 0 else "down"))
    c.ext = _even((-RES_X_MARGIN, -RES_Y_MARGIN, xs[-1] + W + RES_X_MARGIN, L + RES_Y_MARGIN))
    c.body = dev.nets["bn"]
    return c


def _even(ext: tuple[int, int, int, int]) -> tuple[int, int, int, int]:
    """A footprint widened at its right and top edges to a width and height of whole 10 nm steps, so that
    centring a row or a cell (a halving) keeps every placement on the 5 nm grid."""
    x1, y1, x2, y2 = ext
    return (x1, y1, x2 + (x2 - x1) % (2 * GRID), y2 + (y2 - y1) % (2 * GRID))


def cap_columns(m: int, max_col: int | None = None) -> list[int]:
    """Split m MIM units into columns (heights), tallest first."""
    if max_col is None:
        max_col = max(1, math.ceil(math.sqrt(m) - 1e-9))
    ncol = math.ceil(m / max_col)
    base, extra = divmod(m, ncol)
    return [base + (1 if i < extra else 0) for i in range(ncol)]


def cap_cells(dev: Device, max_col: int | None = None) -> list[KCell]:
    p = dev.params
    W, L = nm(p["w"]), nm(p["l"])
    if W < 2000 or L < 2000:
        raise ValueError(f"{dev.name}: cmim w, l must be >= 2 um for the riser tabs (got {p['w']} x {p['l']})")
    if W * L > 5625 * 10**6:
        raise ValueError(f"{dev.name}: cmim area {W * L / 1e6} um2 > 5625 um2 (MIM.g)")
    plus, minus = dev.nets["plus"], dev.nets["minus"]
    params = {"w": pcell_value(W), "l": pcell_value(L)}
    cells = []
    cols = cap_columns(_units(dev), max_col)
    for ci, k in enumerate(cols):
        c = KCell(dev.name if len(cols) == 1 else f"{dev.name}_c{ci}", dev)
        dy = L + MIM_VGAP
        for j in range(k):
            c.insts.append(("cmim", params, 0, j * dy))
        top = (k - 1) * dy + L           # top MIM edge
        c.shapes.append(("metal5", (-MIM_M5, -MIM_M5, W + MIM_M5, top + MIM_M5), minus))
        c.shapes.append(("topmetal1", (-MIM_TM1, -MIM_TM1, W + MIM_TM1, top + MIM_TM1), plus))
        # PLUS: TopMetal1 tab, TopVia1 onto a Metal5 pad, Via4 to the Metal4 riser
        tx, ty = CAP_TAB_X, top + CAP_TV1_DY
        c.shapes.append(("topmetal1", (tx - 820, top, tx + 820, top + CAP_TAB_H), plus))
        c.shapes.append(("topvia1", (tx - TV1 // 2, ty - TV1 // 2, tx + TV1 // 2, ty + TV1 // 2), plus))
        c.shapes.append(("metal5", (tx - 310, ty - 310, tx + 310, ty + 310), plus))
        c.vias.append(("via4", tx, ty, plus))
        c.pins.append(Pin(plus, tx, ty, "up", "metal4"))
        # MINUS: Via4 on the Metal5 margin right of the top MIM
        bx, by = W + CAP_BOT_DX, top + CAP_BOT_DY
        c.vias.append(("via4", bx, by, minus))
        c.pins.append(Pin(minus, bx, by, "up", "metal4"))
        c.ext = _even((-MIM_TM1, -MIM_M5, W + MIM_TM1, top + CAP_TAB_H))
        cells.append(c)
    return cells


# ----------------------------------------------------------------------------------------------------------
# Netlist preparation
# ----------------------------------------------------------------------------------------------------------

def res_chains(devs: list[Device], pins: list[str]) -> list[Device]:
    """Group rhigh resistors into chains: an inner node touches exactly two resistor ends of equal w and l
    on one body net and nothing else (not a pin).  Each chain becomes one Device (name of its first
    segment) with nets '1', '2', 'bn' of the chain's ends, params of one segment plus 'nseg', and inner
    nets in order; the segments stay separate resistors in the drawing.  Resistors with m > 1 are
    expanded into m single ones first (suffix _m<i>)."""
    flat: list[Device] = []
    for d in devs:
        if d.kind == "hres" and _units(d) > 1:
            for i in range(_units(d)):
                flat.append(Device(f"{d.name}_m{i}", d.kind, d.model, dict(d.nets), {**d.params, "m": 1}, d.order))
        else:
            flat.append(d)
    terms: dict[str, list[tuple[Device, str]]] = {}
    for d in flat:
        for k, n in d.nets.items():
            terms.setdefault(n, []).append((d, k))
    pinset = set(pins)

    def key(d: Device) -> tuple:
        return (round(d.params["w"], 6), round(d.params["l"], 6), d.nets["bn"])

    inner = set()
    for n, ts in terms.items():
        if n in pinset or len(ts) != 2:
            continue
        (d1, k1), (d2, k2) = ts
        if d1 is d2 or d1.kind != "hres" or d2.kind != "hres" or "bn" in (k1, k2) or key(d1) != key(d2):
            continue
        inner.add(n)
    out: list[Device] = []
    done: set[int] = set()
    for d in flat:
        if d.kind != "hres":
            out.append(d)
            continue
        if id(d) in done:
            continue
        # walk to one end of the chain
        cur, came = d, None
        while True:
            nxt = None
            for k in ("1", "2"):
                n = cur.nets[k]
                if n in inner:
                    other = [t[0] for t in terms[n] if t[0] is not cur][0]
                    if other is not came:
                        nxt = other
                        break
            if nxt is None:
                break
            came, cur = cur, nxt
            if cur is d:
                raise ValueError(f"resistor loop through {d.name}")
        # the end net: the one of '1', '2' not inner (a lone resistor: '1')
        start = cur
        ends = [start.nets[k] for k in ("1", "2") if start.nets[k] not in inner]
        here = ends[0] if ends else start.nets["1"]
        if start.nets["1"] not in inner and start.nets["2"] not in inner:
            here = start.nets["1"]
        chain, inner_seq, cur = [start], [], start
        first = here
        while True:
            other_net = cur.nets["2"] if cur.nets["1"] == here else cur.nets["1"]
            if other_net in inner:
                nxt = [t[0] for t in terms[other_net] if t[0] is not cur][0]
                inner_seq.append(other_net)
                chain.append(nxt)
                cur, here = nxt, other_net
            else:
                break
        for s in chain:
            done.add(id(s))
        if chain[-1].order < chain[0].order:          # name and draw the chain from its end first in the netlist
            chain, inner_seq, first, other_net = chain[::-1], inner_seq[::-1], other_net, first
            start = chain[0]
        cd = Device(start.name, "hres", start.model, {"1": first, "2": other_net, "bn": start.nets["bn"]},
                    {**start.params, "nseg": len(chain)}, start.order, inner_seq)
        cd.segments = chain  # type: ignore[attr-defined]
        out.append(cd)
    for i, d in enumerate(out):
        d.order = i
    return out


def centroid_halves(dev: Device) -> tuple[Device, Device]:
    """The two halves (m/2 units each) of a FET of a common-centroid group, names <name>_h0 and _h1."""
    if dev.kind not in ("nmos", "pmos"):
        raise ValueError(f"{dev.name}: common centroid is for FETs only")
    m = _units(dev)
    if m % 2:
        raise ValueError(f"{dev.name}: common centroid needs an even m (m={m}); units are ng=1")
    return tuple(Device(f"{dev.name}_h{i}", dev.kind, dev.model, dict(dev.nets), {**dev.params, "m": m // 2},
                        dev.order) for i in range(2))  # type: ignore[return-value]


# ----------------------------------------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------------------------------------

@dataclass
class Channel:
    name: str
    side: str                                   # 'up': stubs from the row below; 'down': from the row above
    stubs: list[tuple[str, int, int, str]] = field(default_factory=list)   # (net, x, y of the via, layer)
    extra_x: dict[str, set[int]] = field(default_factory=dict)            # net -> trunk / riser x
    lines: list[list[tuple[str, int, int]]] = field(default_factory=list)
    line_w: list[int] = field(default_factory=list)
    line_y: list[int] = field(default_factory=list)
    height: int = 0

    def track_of(self, net: str) -> tuple[int, int, int, int] | None:
        for i, line in enumerate(self.lines):
            for n, x1, x2 in line:
                if n == net:
                    return (x1, x2, self.line_y[i], self.line_w[i])
        return None


def assign_tracks(ch: Channel, power: set[str]) -> None:
    """Left-edge packing of the channel's nets onto Metal3 lines."""
    spans: dict[str, list[int]] = {}
    for net, x, _, _ in ch.stubs:
        spans.setdefault(net, []).append(x)
    for net, xs in ch.extra_x.items():
        spans.setdefault(net, []).extend(xs)
    items = sorted(((min(xs) - TRACK_END, max(xs) + TRACK_END, net) for net, xs in spans.items()),
                   key=lambda t: (t[0], t[1], t[2]))
    lines: list[list[tuple[str, int, int]]] = []
    widths: list[int] = []
    for x1, x2, net in items:
        w = POWER_W if net in power else TRACK_W
        for i, line in enumerate(lines):
            if line[-1][2] + 2 * TRACK_SP <= x1:
                line.append((net, x1, x2))
                widths[i] = max(widths[i], w)
                break
        else:
            lines.append([(net, x1, x2)])
            widths.append(w)
    ch.lines, ch.line_w = lines, widths
    ch.height = sum(widths) + TRACK_SP * (len(widths) + 1) if widths else 2 * TRACK_SP


def place_channel(ch: Channel, y0: int) -> None:
    y = y0 + TRACK_SP
    ch.line_y = []
    for w in ch.line_w:
        ch.line_y.append(y + w // 2)
        y += w + TRACK_SP


# ----------------------------------------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------------------------------------

@dataclass
class Layout:
    cell: str
    pins: list[str]
    cells: list[KCell]
    rows: list[tuple[str, str, list[KCell]]]
    channels: list[Channel]
    rects: list[tuple[str, tuple[int, int, int, int], str]]
    vias: list[tuple[str, int, int, str]]
    labels: list[tuple[str, int, tuple[int, int, int, int]]]      # (pin name, index from 1, rect on Metal3)
    insts: list[tuple[str, dict, int, int, str]]                   # (pcell, params, x, y, orientation)
    bbox: tuple[int, int, int, int]


def plan(subckt_text: str, cell: str, kit: dict, hints: dict | None = None) -> Layout:
    """The whole drawing of `cell`.  Without a ``cap_column`` hint, every column height from 1 to the
    largest MIM m is planned and the one with the smallest bounding-box area kept (the lowest on a tie):
    the MIM units dominate the area, and the best split depends on how wide the device rows are."""
    hints = dict(hints or {})
    if hints.get("cap_column") is None:
        unit = kit.get("kit", {}).get("netlist_length_unit", "m")
        _, devs = flatten(subckt_text, cell, kit, length_unit=unit)
        ms = [_units(d) for d in devs if d.kind == "mimcap"]
        if ms:
            best = None
            for k in range(1, max(ms) + 1):
                lay = _plan(subckt_text, cell, kit, {**hints, "cap_column": k})
                b = lay.bbox
                area = (b[2] - b[0]) * (b[3] - b[1])
                if best is None or area < best[0]:
                    best = (area, lay)
            return best[1]  # type: ignore[index]
    return _plan(subckt_text, cell, kit, hints)


def _plan(subckt_text: str, cell: str, kit: dict, hints: dict) -> Layout:
    unit = kit.get("kit", {}).get("netlist_length_unit", "m")
    pins, devs = flatten(subckt_text, cell, kit, length_unit=unit)
    if not devs:
        raise ValueError(f"{cell}: no devices")
    devs = res_chains(devs, pins)
    power = {n.lower() for n in hints.get("power_nets", DEFAULT_POWER)}
    max_w = nm(float(hints.get("max_row_width", 120.0)))

    by_name = {d.name: d for d in devs}
    cc_of: dict[str, tuple[int, int]] = {}
    for gi, grp in enumerate(hints.get("common_centroid") or []):
        names = [n.lower() for n in grp]
        if len(names) != 2:
            raise ValueError(f"common_centroid group {grp}: give two device names [A, B]")
        for n in names:
            if n not in by_name:
                raise ValueError(f"common_centroid: no device {n}")
            if n in cc_of:
                raise ValueError(f"common_centroid: {n} is in two groups")
        da, db = by_name[names[0]], by_name[names[1]]
        if da.kind not in ("nmos", "pmos"):
            raise ValueError(f"common_centroid: {da.name} is not a FET")
        if (da.model, da.params) != (db.model, db.params) or da.nets["b"] != db.nets["b"]:
            raise ValueError(f"common_centroid: {da.name} and {db.name} differ in model, size or bulk")
        cc_of[da.name], cc_of[db.name] = (gi, 0), (gi, 1)
    pairs_dev = find_pairs([d for d in devs if d.name not in cc_of], hints.get("pairs"))

    cells: list[KCell] = []
    cells_of: dict[str, list[str]] = {}
    for d in devs:
        if d.name in cc_of:
            gi, ab = cc_of[d.name]
            new = [fet_cell(h) for h in centroid_halves(d)]
            new[0].cc, new[1].cc = (gi, ab), (gi, 3 - ab)
        elif d.kind in ("nmos", "pmos"):
            new = [fet_cell(d)]
        elif d.kind == "hres":
            new = [res_cell(d, d.segments)]  # type: ignore[attr-defined]
        elif d.kind == "mimcap":
            new = cap_cells(d, hints.get("cap_column"))
        else:
            raise ValueError(f"{d.name}: device kind {d.kind} not supported")
        cells.extend(new)
        cells_of[d.name] = [c.name for c in new]
    pairs: list[tuple[str, str]] = []
    for a, b in pairs_dev:
        pairs.extend(zip(cells_of[a.name], cells_of[b.name]))

    subnets = {c.body for c in cells if c.dev.kind in ("nmos", "hres")}
    if len(subnets) > 1:
        raise ValueError(f"NMOS bulks / rhigh bodies on several nets {sorted(subnets)}: all share the substrate")

    rows: list[tuple[str, str, list[KCell]]] = []
    caps = [c for c in cells if c.dev.kind == "mimcap"]
    ress = [c for c in cells if c.dev.kind == "hres"]
    nmos = [c for c in cells if c.dev.kind == "nmos"]
    pmos = [c for c in cells if c.dev.kind == "pmos"]
    if caps:
        rows.append(("mimcap", "none", caps))
    for r in split_rows(ress, pairs, max_w) if ress else []:
        rows.append(("hres", "both", r))
    for r in split_rows(nmos, pairs, max_w) if nmos else []:
        rows.append(("nmos", "up", r))
    for b in sorted({c.body for c in pmos}):
        for r in split_rows([c for c in pmos if c.body == b], pairs, max_w):
            rows.append(("pmos", "down", r))

    for kind, side, rc in rows:
        arrange_row(rc, pairs, gap=MIM_COLUMN_GAP if kind == "mimcap" else ROW_SP, allow_mirror=kind != "mimcap")

    # ---- channels and the stack (bottom to top) ----
    stack: list[tuple[str, object]] = []
    channels: list[Channel] = []
    tap_stub: dict[int, tuple[str, int, str]] = {}      # row index -> (net, x, side)

    def add_channel(side: str) -> Channel:
        ch = Channel(f"ch{len(channels)}", side)
        channels.append(ch)
        stack.append(("chan", ch))
        return ch

    row_chan: dict[tuple[int, str], Channel] = {}
    for i, (kind, side, rc) in enumerate(rows):
        if side in ("down", "both"):
            row_chan[(i, "down")] = add_channel("down")
        stack.append(("row", i))
        if side in ("up", "both"):
            row_chan[(i, "up")] = add_channel("up")
        if kind == "mimcap":
            row_chan[(i, "up")] = add_channel("up")   # the risers' channel, right above the caps
    for i, (kind, side, rc) in enumerate(rows):
        if kind == "mimcap":
            continue
        x1 = min(c.gx(c.ext[0]) if not c.mirror else c.gx(c.ext[2]) for c in rc)
        tap_side = "down" if kind == "pmos" else ("down" if kind == "hres" else "up")
        tap_stub[i] = (rc[0].body, x1 - TAP_COL // 2, tap_side)

    # ---- stubs into channels (x known now; y filled after the vertical placement) ----
    chans_of: dict[str, list[int]] = {}

    def note(net: str, ch: Channel) -> None:
        ci = channels.index(ch)
        if ci not in chans_of.setdefault(net, []):
            chans_of[net].append(ci)

    for i, (kind, side, rc) in enumerate(rows):
        for c in rc:
            for p in c.pins:
                gside = p.side
                if c.flip:
                    gside = "down" if p.side == "up" else "up"
                ch = row_chan[(i, gside)]
                note(p.net, ch)
        if i in tap_stub:
            net, x, ts = tap_stub[i]
            note(net, row_chan[(i, ts)])
    for pn in pins:
        if pn not in chans_of:
            chans_of[pn] = [len(channels) - 1]
    for cis in chans_of.values():
        cis.sort()

    # ---- Metal4: cap risers (fixed x) and trunks ----
    occupied: list[tuple[int, int]] = []
    riser_x: list[tuple[str, int]] = []
    for i, (kind, side, rc) in enumerate(rows):
        if kind != "mimcap":
            continue
        for c in rc:
            for p in c.pins:
                x = c.gx(p.x)
                riser_x.append((p.net, x))
                occupied.append((x - TRUNK_W // 2, x + TRUNK_W // 2))
                row_chan[(i, "up")].extra_x.setdefault(p.net, set()).add(x)

    def free_x(pref: int) -> int:
        half = TRUNK_W // 2
        for step in range(0, 100000):
            for sgn in (1, -1):
                x = pref + sgn * step * GRID * 2
                lo, hi = x - half - TRUNK_SP, x + half + TRUNK_SP
                if all(hi <= a or lo >= b for a, b in occupied):
                    return x
        raise RuntimeError("no free Metal4 column")

    # x of every stub, by net (for the trunks' preferred x)
    stub_xs: dict[str, list[int]] = {}
    for i, (kind, side, rc) in enumerate(rows):
        for c in rc:
            for p in c.pins:
                stub_xs.setdefault(p.net, []).append(c.gx(p.x))
        if i in tap_stub:
            stub_xs.setdefault(tap_stub[i][0], []).append(tap_stub[i][1])
    trunk_x: dict[str, int] = {}
    for net in sorted(chans_of, key=lambda n: (chans_of[n][0], n)):
        if len(chans_of[net]) > 1:
            xs = sorted(stub_xs.get(net, [0]))
            x = free_x(xs[len(xs) // 2])
            occupied.append((x - TRUNK_W // 2, x + TRUNK_W // 2))
            trunk_x[net] = x
            for ci in chans_of[net]:
                channels[ci].extra_x.setdefault(net, set()).add(x)
        elif net not in stub_xs and not any(net == r[0] for r in riser_x):
            channels[chans_of[net][0]].extra_x.setdefault(net, set()).add(0)   # a pin with no terminal

    # the stubs themselves (x now; their via y after placement)
    for i, (kind, side, rc) in enumerate(rows):
        if kind == "mimcap":
            continue
        for c in rc:
            for p in c.pins:
                gside = p.side if not c.flip else ("down" if p.side == "up" else "up")
                row_chan[(i, gside)].stubs.append((p.net, c.gx(p.x), 0, f"{c.name}:{len(row_chan[(i, gside)].stubs)}"))
        net, x, ts = tap_stub[i]
        row_chan[(i, ts)].stubs.append((net, x, 0, "tap"))
    for ch in channels:
        assign_tracks(ch, power)

    # ---- vertical placement ----
    y = 0
    prev = None
    row_span: dict[int, tuple[int, int]] = {}
    for typ, obj in stack:
        if typ == "row":
            i = obj  # type: ignore[assignment]
            kind, side, rc = rows[i]
            tz_below = TAPZ if kind in ("nmos", "hres") else 0
            tz_above = TAPZ if kind == "pmos" else 0
            lo = min(c.yext()[0] for c in rc)
            hi = max(c.yext()[1] for c in rc)
            base = y + tz_below
            for c in rc:
                ylo, yhi = c.yext()
                if kind == "nmos":
                    off = base - ylo                 # far (outer) edges in line: bottoms
                elif kind == "pmos":
                    off = base + (hi - lo) - yhi     # tops
                elif kind == "mimcap":
                    off = base + (hi - lo) - yhi     # tab tops in line
                else:
                    off = base + ((hi - lo) - (yhi - ylo)) // (2 * GRID) * GRID - ylo
                c.Y = off
            row_span[i] = (y, base + (hi - lo) + tz_above)
            y = row_span[i][1]
            if kind == "mimcap":
                y += CAP_CHANNEL_GAP
            prev = "row"
        else:
            ch = obj  # type: ignore[assignment]
            if prev == "chan":
                y += TRACK_SP
            place_channel(ch, y)
            y += ch.height
            prev = "chan"

    # ---- geometry ----
    rects: list[tuple[str, tuple[int, int, int, int], str]] = []
    vias: list[tuple[str, int, int, str]] = []
    insts: list[tuple[str, dict, int, int, str]] = []
    body_boxes: list[tuple[int, int, int, int]] = []
    for c in cells:
        orient = {(False, False): "R0", (True, False): "M90", (False, True): "M0", (True, True): "R180"}[
            (c.mirror, c.flip)]
        for pc, params, ix, iy in c.insts:
            insts.append((pc, params, c.gx(ix), c.gy(iy), orient))
            w, l_ = nm(float(params["w"][:-1])), nm(float(params["l"][:-1]))
            body_boxes.append(c.grect(_shift(PCELL_EXTENT[pc](w, l_), ix, iy)))
        for layer, r, net in c.shapes:
            rects.append((layer, c.grect(r), net))
        for kind, x, yy, net in c.vias:
            vias.append((kind, c.gx(x), c.gy(yy), net))

    # tap strips and the PMOS rows' NWell
    for i, (kind, side, rc) in enumerate(rows):
        if kind == "mimcap":
            continue
        net, sx, ts = tap_stub[i]
        x1 = sx - TAP_COL // 2
        x2 = max(max(c.gx(c.ext[0]), c.gx(c.ext[2])) for c in rc)
        y0, y1 = row_span[i]
        if kind == "pmos":
            a1, a2 = y1 - TAP_A2, y1 - TAP_A1
        else:
            a1, a2 = y0 + TAP_A1, y0 + TAP_A2
        rects.append(("activ", (x1, a1, x2, a2), net))
        if kind != "pmos":
            rects.append(("psd", (x1 - 180, a1 - 180, x2 + 180, a2 + 180), net))
        yc = (a1 + a2) // 2
        rects.append(("metal1", (x1, yc - 130, x2, yc + 130), net))
        xc = x1 + 150
        while xc + 80 <= x2 - 70:
            rects.append(("cont", (xc - 80, yc - 80, xc + 80, yc + 80), net))
            xc += 360
        vias.append(("via1", sx, yc, net))
        tap_stub[i] = (net, sx, ts, yc)  # type: ignore[assignment]
        if kind == "pmos":
            ylo = min(c.gy(0) for c in rc) - max(nm(c.dev.params["w"]) for c in rc) - 310
            rects.append(("nwell", (x1 - 310, ylo, x2 + 310, a2 + 310), net))

    # stubs: Metal2 from each via1 to the track, via2 on the track
    def stub(net: str, x: int, ypin: int, ch: Channel) -> None:
        t = ch.track_of(net)
        assert t is not None, (net, ch.name)
        ty = t[2]
        y1_, y2_ = sorted((ypin, ty))
        rects.append(("metal2", (x - STUB_W // 2, y1_ - 145, x + STUB_W // 2, y2_ + 145), net))
        vias.append(("via2", x, ty, net))

    for i, (kind, side, rc) in enumerate(rows):
        if kind == "mimcap":
            for c in rc:
                for p in c.pins:
                    ch = row_chan[(i, "up")]
                    t = ch.track_of(p.net)
                    x, yp = c.gx(p.x), c.gy(p.y)
                    rects.append(("metal4", (x - TRUNK_W // 2, yp - 150, x + TRUNK_W // 2, t[2] + 150), p.net))
                    vias.append(("via3", x, t[2], p.net))
            continue
        for c in rc:
            for p in c.pins:
                gside = p.side if not c.flip else ("down" if p.side == "up" else "up")
                stub(p.net, c.gx(p.x), c.gy(p.y), row_chan[(i, gside)])
        net, sx, ts, yc = tap_stub[i]  # type: ignore[misc]
        stub(net, sx, yc, row_chan[(i, ts)])
    for ch in channels:
        for li, line in enumerate(ch.lines):
            w = ch.line_w[li]
            yy = ch.line_y[li]
            for net, x1, x2 in line:
                rects.append(("metal3", (x1, yy - w // 2, x2, yy + w // 2), net))
    for net, x in trunk_x.items():
        ys = [ch.track_of(net)[2] for ch in channels if ch.track_of(net) is not None]
        for yy in ys:
            vias.append(("via3", x, yy, net))
        rects.append(("metal4", (x - TRUNK_W // 2, min(ys) - 150, x + TRUNK_W // 2, max(ys) + 150), net))

    labels = []
    for idx, pn in enumerate(pins, start=1):
        t = next((ch.track_of(pn) for ch in channels if ch.track_of(pn) is not None), None)
        if t is None:
            raise ValueError(f"pin {pn} has no track")
        x1, x2, yy, w = t
        labels.append((pn, idx, (x1, yy - w // 2, x1 + min(300, x2 - x1), yy + w // 2)))

    boxes = [r for _, r, _ in rects] + body_boxes + [_via_box(k, x, yy) for k, x, yy, _ in vias]
    bbox = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    return Layout(cell, pins, cells, rows, channels, rects, vias, labels, insts, bbox)


def _shift(r: tuple[int, int, int, int], dx: int, dy: int) -> tuple[int, int, int, int]:
    return (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)


# via layer -> [(layer, half width x, half height y)] drawn around the via centre: the cut and its
# enclosures (V1.c 0.01 / V1.c1 0.05 endcap, Vn.c 0.005 / Vn.c1 0.05; Metal1 around Via1 as a 0.29 x 0.21 pad)
VIA_STACK = {
    "via1": [("via1", 95, 95), ("metal1", 145, 105), ("metal2", 100, 145)],
    "via2": [("via2", 95, 95), ("metal2", 100, 145), ("metal3", 145, 150)],
    "via3": [("via3", 95, 95), ("metal3", 145, 150), ("metal4", 150, 145)],
    "via4": [("via4", 95, 95), ("metal4", 150, 145), ("metal5", 145, 150)],
}


def _via_box(kind: str, x: int, y: int) -> tuple[int, int, int, int]:
    hx = max(h for _, h, _ in VIA_STACK[kind])
    hy = max(h for _, _, h in VIA_STACK[kind])
    return (x - hx, y - hy, x + hx, y + hy)


# ----------------------------------------------------------------------------------------------------------
# The KLayout script
# ----------------------------------------------------------------------------------------------------------

_HEADER = '''# Irtad layout script (generated by irtad.layout.klayout; edit the generator, not this file)
# cell: {cell}
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r <this file> (in the output folder)
import os
import sys

import pya

CELL = "{cell}"
GDS = CELL + ".gds"
if os.path.exists(GDS):
    os.remove(GDS)
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)
LAYERS = {layers!r}
_li = {{k: ly.layer(v[0], v[1]) for k, v in LAYERS.items()}}
VIA_STACK = {via_stack!r}
ORIENT = {{"R0": (0, False), "M90": (2, True), "M0": (0, True), "R180": (2, False)}}  # (rotation/90, mirror at x)
_variants = {{}}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in _variants:
        c = ly.create_cell(name, "SG13_dev", params)
        if c is None:
            raise RuntimeError("no PCell %s in library SG13_dev (KLAYOUT_PATH?)" % name)
        _variants[key] = c
    return _variants[key]


def inst(name, params, x, y, orient):
    top.insert(pya.CellInstArray(pcell(name, params).cell_index(), pya.Trans(ORIENT[orient][0], ORIENT[orient][1], x, y)))


def r(layer, x1, y1, x2, y2):
    top.shapes(_li[layer]).insert(pya.Box(x1, y1, x2, y2))


def via(kind, x, y):
    for layer, hx, hy in VIA_STACK[kind]:
        r(layer, x - hx, y - hy, x + hx, y + hy)


def pin(name, x1, y1, x2, y2):
    r("metal3_pin", x1, y1, x2, y2)
    top.shapes(_li["metal3_text"]).insert(pya.Text(name, pya.Trans((x1 + x2) // 2, (y1 + y2) // 2)))

'''

_FOOTER = '''
# flatten (no PCell sub-cells in the GDS), drop the PCells' annotation texts on TEXT 63/0
top.flatten(-1, True)
text_li = ly.find_layer(63, 0)
if text_li is not None:
    top.shapes(text_li).clear()
ly.write(GDS)
back = pya.Layout()
back.read(GDS)
tops = [c for c in back.top_cells()]
if len(tops) != 1 or tops[0].name != CELL or back.cells() != 1:
    raise RuntimeError("read back %s: expected one cell %s" % (GDS, CELL))
b = tops[0].dbbox()
print("{bbox_tag} %.3f %.3f %.3f %.3f" % (b.left, b.bottom, b.right, b.top))
print("{planned_tag} {planned}")
print("{sentinel}")
sys.stdout.flush()
'''


def emit_py(lay: Layout) -> str:
    out = [_HEADER.format(cell=lay.cell, layers=LAYERS, via_stack=VIA_STACK)]
    out.append("# ---- devices: SG13_dev PCells (one instance per unit / segment)")
    for c in lay.cells:
        out.append(f"# {c.name}: {c.dev.model} "
                   f"{' '.join(f'{k}={v:g}' for k, v in sorted(c.dev.params.items()))}"
                   f" at ({fmt_um(c.X)}, {fmt_um(c.Y)}){' mirrored' if c.mirror else ''}{' flipped' if c.flip else ''}")
    for pc, params, x, y, orient in lay.insts:
        out.append(f"inst({pc!r}, {dict(sorted(params.items()))!r}, {x}, {y}, {orient!r})")
    out.append("# ---- wires, taps, wells, MIM plates and tabs")
    for layer, rr, _net in lay.rects:
        out.append(f"r({layer!r}, {rr[0]}, {rr[1]}, {rr[2]}, {rr[3]})")
    out.append("# ---- vias")
    for kind, x, y, _net in lay.vias:
        out.append(f"via({kind!r}, {x}, {y})")
    out.append("# ---- pins (subckt pin order): Metal3 pin shape and text")
    for name, idx, rr in lay.labels:
        out.append(f"pin({name!r}, {rr[0]}, {rr[1]}, {rr[2]}, {rr[3]})  # pin {idx}")
    planned = " ".join(fmt_um(v) for v in lay.bbox)
    out.append(_FOOTER.format(bbox_tag=BBOX_TAG, planned_tag=PLANNED_TAG, planned=planned, sentinel=SENTINEL))
    return "\n".join(out)


def layout_py(subckt_text: str, cell: str, kit: dict, out_dir: str, hints: dict | None = None) -> str:
    """The KLayout Python script that draws `cell` of `subckt_text` and writes <cell>.gds into the folder
    it runs in (run_layout runs it in out_dir).  Deterministic: the same input gives the same text."""
    _ = out_dir
    return emit_py(plan(subckt_text, cell, kit, hints))


# ----------------------------------------------------------------------------------------------------------
# Running the script
# ----------------------------------------------------------------------------------------------------------

def klayout_env() -> dict:
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    return env


def gds_bbox(path: str, cell: str) -> tuple[float, float, float, float]:
    """Bounding box (um) of the boundaries and boxes of a flat GDSII file holding exactly one structure,
    `cell`, with a database unit of 1 nm.  Raises RuntimeError on anything else (a reference to another
    cell, a path, a truncated or garbled record stream)."""
    try:
        data = open(path, "rb").read()
    except OSError as e:
        raise RuntimeError(f"cannot read {path}: {e}") from None
    pos, names, xs, ys = 0, [], [], []
    elem = None
    units_ok = ended = False
    while pos < len(data):
        if pos + 4 > len(data):
            raise RuntimeError(f"{path}: truncated record header at byte {pos}")
        ln, rt, dt = struct.unpack(">HBB", data[pos:pos + 4])
        if ln < 4 or pos + ln > len(data):
            raise RuntimeError(f"{path}: garbled record (length {ln}) at byte {pos}")
        body = data[pos + 4:pos + ln]
        if pos == 0 and rt != 0x00:
            raise RuntimeError(f"{path} is not a GDSII stream (no HEADER record)")
        if rt == 0x03:                                    # UNITS: two 8-byte GDS reals
            uu, mu = _gds_real(body[:8]), _gds_real(body[8:16])
            units_ok = abs(mu - 1e-9) < 1e-15
            if not units_ok:
                raise RuntimeError(f"{path}: database unit {mu} m, expected 1e-9")
        elif rt == 0x06:                                  # STRNAME
            names.append(body.rstrip(b"\0").decode("ascii", "replace"))
        elif rt in (0x08, 0x2D):                          # BOUNDARY, BOX
            elem = rt
        elif rt == 0x0C:                                  # TEXT
            elem = rt
        elif rt in (0x09, 0x0A, 0x0B):                    # PATH, SREF, AREF
            raise RuntimeError(f"{path}: record type {rt:#x} (path or cell reference) in a flat cell")
        elif rt == 0x10 and elem in (0x08, 0x2D):         # XY
            vals = struct.unpack(f">{len(body) // 4}i", body)
            xs.extend(vals[0::2])
            ys.extend(vals[1::2])
        elif rt == 0x11:                                  # ENDEL
            elem = None
        elif rt == 0x04:                                  # ENDLIB
            ended = True
            break
        pos += ln
    if not ended:
        raise RuntimeError(f"{path}: no ENDLIB record (truncated)")
    if not units_ok:
        raise RuntimeError(f"{path}: no UNITS record")
    if names != [cell]:
        raise RuntimeError(f"{path}: structures {names}, expected exactly [{cell!r}]")
    if not xs:
        raise RuntimeError(f"{path}: no shapes")
    return (min(xs) / 1000, min(ys) / 1000, max(xs) / 1000, max(ys) / 1000)


def _gds_real(b: bytes) -> float:
    if len(b) != 8:
        raise RuntimeError("garbled GDS real")
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:], "big") / float(1 << 56)
    return sign * mant * 16.0 ** exp


def bbox_line(stdout: str, tag: str) -> tuple[float, float, float, float]:
    lines = [ln for ln in stdout.splitlines() if ln.split()[:1] == [tag]]
    if len(lines) != 1:
        raise RuntimeError(f"KLayout layout log holds {len(lines)} {tag} lines, expected 1")
    try:
        vals = tuple(float(w) for w in lines[0].split()[1:])
    except ValueError:
        raise RuntimeError(f"garbled {tag} line {lines[0]!r}") from None
    if len(vals) != 4 or not all(math.isfinite(v) for v in vals) or not (vals[0] < vals[2] and vals[1] < vals[3]):
        raise RuntimeError(f"garbled {tag} line {lines[0]!r}")
    return vals  # type: ignore[return-value]


def check_bbox(drawn: tuple, planned: tuple, what: str = "the GDS") -> None:
    """The drawn bounding box must equal the plan's to the nanometre on every edge: the plan models every
    shape the PCells draw (PCELL_EXTENT) and every shape the script draws."""
    d = [round(v * 1000) for v in drawn]
    p = [round(v * 1000) for v in planned]
    bad = [f"{edge} {'inside' if (i > 0) else 'outside'} the plan by {abs(i) / 1000:.3f} um"
           for edge, i in zip(("left", "bottom", "right", "top"), (d[0] - p[0], d[1] - p[1], p[2] - d[2], p[3] - d[3]))
           if i != 0]
    if bad:
        raise RuntimeError(f"bounding box of {what} {' '.join(fmt_um(v) for v in d)} differs from the planned "
                           f"{' '.join(fmt_um(v) for v in p)}: " + "; ".join(bad))


def run_layout(script_path: str, out_dir: str, timeout: float = 1800.0) -> dict:
    """Run a layout script (from layout_py) with KLayout in batch in out_dir.

    Raises RuntimeError when the script lacks its one `# cell: NAME` line; KLayout exits non-zero or
    times out; the sentinel is not the last line printed; <cell>.gds is missing (a stale one is removed
    first), garbled, not flat or not the one cell; the bounding-box lines are missing or garbled; or the
    box read back by KLayout, the box read from the GDS here and the plan's box are not all equal.
    Returns bbox_um (from the GDS) and planned_bbox_um."""
    with open(script_path) as f:
        cells = re.findall(r"^# cell: (\S+)$", f.read(), re.M)
    if len(cells) != 1 or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cells[0]):
        raise RuntimeError(f"layout script {script_path} must hold one '# cell: NAME' line, found {cells}")
    cell = cells[0]
    os.makedirs(out_dir, exist_ok=True)
    gds = os.path.join(out_dir, f"{cell}.gds")
    if os.path.isfile(gds):
        os.remove(gds)
    try:
        proc = subprocess.run(["klayout", "-zz", "-r", os.path.abspath(script_path)], cwd=out_dir,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout,
                              env=klayout_env())
    except subprocess.TimeoutExpired as exc:
        raise RuntimeError(f"KLayout layout script timed out after {timeout} s") from exc
    except OSError as exc:
        raise RuntimeError(f"cannot run klayout: {exc}") from exc
    log = proc.stdout + proc.stderr
    with open(os.path.join(out_dir, "klayout_layout.log"), "w") as f:
        f.write(log)
    tail = "\n".join(log.splitlines()[-30:])
    if proc.returncode != 0:
        raise RuntimeError(f"KLayout exited {proc.returncode} on the layout script; log tail:\n{tail}")
    out_lines = [ln for ln in proc.stdout.splitlines() if ln.strip()]
    if not out_lines or out_lines[-1].strip() != SENTINEL:
        raise RuntimeError(f"KLayout layout script did not finish (no {SENTINEL} at the end); log tail:\n{tail}")
    if not os.path.isfile(gds):
        raise RuntimeError(f"KLayout layout script finished but wrote no {gds}")
    from_gds = gds_bbox(gds, cell)
    printed = bbox_line(proc.stdout, BBOX_TAG)
    planned = bbox_line(proc.stdout, PLANNED_TAG)
    check_bbox(printed, from_gds, "KLayout's read-back against this module's GDS reader")
    check_bbox(from_gds, planned)
    return {"returncode": proc.returncode, "log": log, "bbox_um": from_gds, "planned_bbox_um": planned,
            "cell": cell, "gds": gds}

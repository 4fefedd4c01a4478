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
  strips; NMOS pins leave upwards, PMOS cells are drawn flipped (pins down).  Needs w >= 0.3 um.
* ``rhigh``: one PCell per segment (w, l).  Chains of equal segments whose inner nodes touch nothing
  else are drawn side by side, joined by Metal1 jumpers between their end pads (top, bottom, top, ...);
  each segment stays one device.  m > 1 gives m separate resistors.
* ``cap_cmim``: one PCell per m unit (w, l); the units of a device stand in columns (at most
  ``cap_column`` per column; by default the height giving the smallest bounding box), one Metal5
  (bottom plate, MINUS) and one TopMetal1 (top plate, PLUS) over each column.  Above a column's top
  unit the plate's TopMetal1 tab reaches PLUS through a TopMetal2 jumper (TopVia2, a TopMetal2 bridge,
  TopVia2 onto a separate TopMetal1 island, TopVia1, Via4) to a Metal4 riser, so that the kit's antenna
  deck does not count the plate's area against the gates of its net at the TopMetal1 step; a Via4 on the
  Metal5 margin goes to another riser (MINUS).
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
pin order.  Internal nets with a track carry a text of their schematic name (no pin shape; see net_texts).

The device cells are built in irtad.layout.klayout_cells (their geometry and the DRC rule behind each
spacing are written there); the planning both writers share (rows, cells of common-centroid halves, channels
and their track packing, the Metal4 column search) is irtad.layout.plan's, with this kit's widths and spacings;
the floor plan's trunks and taps, the script and its run are here.

What was run on this writer's output (by hand, KLayout 0.30.8, the kit's decks under $PYTHON_EXE): the kit's
run_drc.py (--no_density, extra rules on) reported 0 items for tests/cases/layout_klayout/tiny.spice and
integrator_sg13g2.spice; with its antenna rules on as well (--antenna, as the DRC step runs it since),
integrator_sg13g2.spice still gave 0 items and tiny.spice 6 (Ant.b at Metal5, TopMetal1 and TopMetal2 on the
two units of xm2, whose gate net b reaches xc1's Metal5 bottom plate and no diffusion: the jumper above is
drawn on top plates only, so such a net is left to the DRC step to fail); run_lvs.py (--run_mode=deep, a fresh
folder each run, a reference with one line per m unit and per resistor segment) printed 'Congratulations!
Netlists match.' for both, with the deck's default options (series and parallel merging, simplification) and
with --no_series_res --no_parallel_res --no_simplify (per-unit comparison), with no Port mismatch in the
.lvsdb.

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
import subprocess
from dataclasses import dataclass

from .gds import gds_bbox
from .klayout_cells import (GRID, MIM_TM1, PCELL_EXTENT, TV1, KCell, Pin, _units, cap_cells,  # noqa: F401
                            centroid_halves, fet_cell, fmt_um, nm, pcell_value, res_cell, res_chains)
from .plan import (Channel, Columns, TrackRules, assign_tracks, cap_columns, device_rows,  # noqa: F401
                   first_track, flatten, plan_cells, script_cell, stack_up, track_rects)

SENTINEL = "IRTAD_LAYOUT_DONE"
BBOX_TAG = "IRTAD_LAYOUT_BBOX"          # bounding box of the cell read back from the written GDS (um)
PLANNED_TAG = "IRTAD_PLANNED_BBOX"      # the plan's bounding box (um)
DEFAULT_POWER = ("vdd", "vss", "vdda", "vssa", "gnd", "avdd", "avss")

# GDS layers (layer, datatype) of SG13G2 (the LVS deck's layers_definitions.lvs)
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
}
MIM_COLUMN_GAP = 1720  # TopMetal1 to TopMetal1 between neighbouring columns (TM1.b 1.64; MIM to MIM 1.80 um)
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
TRACKS = TrackRules(TRACK_W, POWER_W, TRACK_SP, TRACK_END)
TRUNK_W = 300        # Metal4 trunk / riser
TRUNK_SP = 300
CAP_CHANNEL_GAP = 500  # cap row top to the channel above
ROW_SP = 0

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
    texts: list[tuple[str, str, int, int]]                         # internal net names: (name, text layer, x, y)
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


    def make(d) -> list[KCell]:
        if d.kind in ("nmos", "pmos"):
            return [fet_cell(d)]
        if d.kind == "hres":
            return [res_cell(d, d.segments)]  # type: ignore[attr-defined]
        if d.kind == "mimcap":
            return cap_cells(d, hints.get("cap_column"))
        raise ValueError(f"{d.name}: device kind {d.kind} not supported")

    cells, pairs = plan_cells(devs, hints, make, centroid_halves, same=lambda d: (d.model, d.params))

    subnets = {c.body for c in cells if c.dev.kind in ("nmos", "hres")}
    if len(subnets) > 1:
        raise ValueError(f"NMOS bulks / rhigh bodies on several nets {sorted(subnets)}: all share the substrate")

    rows = device_rows(cells, pairs, max_w, cap_gap=MIM_COLUMN_GAP, gap=ROW_SP)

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
    columns = Columns(TRUNK_W, TRUNK_SP, GRID * 2, 100000, "Metal4")
    riser_x: list[tuple[str, int]] = []
    for i, (kind, side, rc) in enumerate(rows):
        if kind != "mimcap":
            continue
        for c in rc:
            for p in c.pins:
                x = c.gx(p.x)
                riser_x.append((p.net, x))
                columns.taken.append((x - TRUNK_W // 2, x + TRUNK_W // 2))
                row_chan[(i, "up")].extra_x.setdefault(p.net, set()).add(x)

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
            x = columns.take(xs[len(xs) // 2])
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
        assign_tracks(ch, power, TRACKS)

    # ---- vertical placement ----
    row_span: dict[int, tuple[int, int]] = {}

    def place_row(i: int, y: int) -> int:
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
        return row_span[i][1] + (CAP_CHANNEL_GAP if kind == "mimcap" else 0)

    stack_up(stack, place_row, TRACK_SP)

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
    tap_y: dict[int, int] = {}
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
        tap_y[i] = yc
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
        net, sx, ts = tap_stub[i]
        stub(net, sx, tap_y[i], row_chan[(i, ts)])
    for ch in channels:
        rects.extend(track_rects(ch, "metal3"))
    for net, x in trunk_x.items():
        ys = [ch.track_of(net)[2] for ch in channels if ch.track_of(net) is not None]
        for yy in ys:
            vias.append(("via3", x, yy, net))
        rects.append(("metal4", (x - TRUNK_W // 2, min(ys) - 150, x + TRUNK_W // 2, max(ys) + 150), net))

    labels = []
    for idx, pn in enumerate(pins, start=1):
        t = first_track(channels, pn)
        if t is None:
            raise ValueError(f"pin {pn} has no track")
        x1, x2, yy, w = t
        labels.append((pn, idx, (x1, yy - w // 2, x1 + min(300, x2 - x1), yy + w // 2)))
    texts = net_texts(pins, channels, rects)

    boxes = [r for _, r, _ in rects] + body_boxes + [_via_box(k, x, yy) for k, x, yy, _ in vias]
    bbox = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    return Layout(cell, pins, cells, rows, channels, rects, vias, labels, texts, insts, bbox)


_NET_NAME = re.compile(r"[a-z_][a-z0-9_]*")


def net_texts(pins: list[str], channels: list[Channel],
              rects: list[tuple[str, tuple[int, int, int, int], str]]) -> list[tuple[str, str, int, int]]:
    """A text (no pin shape) naming each internal net of the schematic, so that an extraction of the GDS
    (Magic's, for the parasitics) keeps the schematic's net names: on the net's first Metal3 track.  The inner
    nodes of resistor chains (on Metal1 jumpers, no track) get none: with a name, the kit's LVS no longer merges
    the chain's segments in series on the layout side while it still does on the schematic side (seen with its
    default options; with --no_series_res --no_parallel_res --no_simplify both sides keep the segments).
    Names that are not plain identifiers get none either."""
    pinset = set(pins)
    out = []
    nets = sorted({n for _, _, n in rects if n not in pinset and _NET_NAME.fullmatch(n)})
    for net in nets:
        t = first_track(channels, net)
        if t is not None:
            out.append((net, "metal3_text", t[0] + 150, t[2]))
    return out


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
PINS = "{pins}"   # the cell's pins in the schematic's order, stored in the GDS (the LVS pin-order check reads them)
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
    rot, mirror = ORIENT[orient]
    top.insert(pya.CellInstArray(pcell(name, params).cell_index(), pya.Trans(rot, mirror, x, y)))


def r(layer, x1, y1, x2, y2):
    top.shapes(_li[layer]).insert(pya.Box(x1, y1, x2, y2))


def via(kind, x, y):
    for layer, hx, hy in VIA_STACK[kind]:
        r(layer, x - hx, y - hy, x + hx, y + hy)


def label(name, layer, x, y):
    top.shapes(_li[layer]).insert(pya.Text(name, pya.Trans(x, y)))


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
# the declared pin order, as persisted meta info of the top cell (irtad.signoff.klayout_run.PIN_META_KEY)
top.add_meta_info(pya.LayoutMetaInfo("irtad_pins", PINS, "declared pin order", True))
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
    out = [_HEADER.format(cell=lay.cell, layers=LAYERS, via_stack=VIA_STACK, pins=" ".join(lay.pins))]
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
    out.append("# ---- internal net names (text only, no pin shape)")
    for name, layer, x, y in lay.texts:
        out.append(f"label({name!r}, {layer!r}, {x}, {y})")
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
    cell = script_cell(script_path)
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

"""The SG13G2 devices of the KLayout layout writer (irtad.layout.klayout): one cell per FET (its m units side
by side, one SG13_dev PCell each), per rhigh chain (one PCell per segment, Metal1 jumpers) and per MIM column
(one PCell per unit, plates joined, riser tabs), with the contacts, vias and pins the writer routes from.
Geometry in integer nanometres, local coordinates; the constants were read off the PCells' shapes in
KLayout 0.30.8 with the kit's SG13_dev library, and the DRC rule each spacing serves is named beside it
(values of the kit's rule_decks/sg13g2_tech_default.json).

A MIM column's top plate (TopMetal1, PLUS) joins the rest of its net only through TopMetal2, a jumper: the
plate's TopMetal1 tab, TopVia2, a TopMetal2 bridge, TopVia2 onto a separate TopMetal1 island (TM1.b away
from the plate), TopVia1 onto a Metal5 pad, Via4 to the Metal4 riser the writer routes from.  The kit's
antenna deck (rule_decks/antenna.drc) takes each layer's area on the net as connected through that layer
and the ones below only, so at its TopMetal1 step the plate (thousands of um2) is a net of its own with no
gate, and at the TopMetal2 step only TopMetal2's area is added: the plate's area never counts against the
gates it reaches (an integrator's virtual ground reaches only the input pair's gates, no diffusion).
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .plan import Device, cap_columns, terminals, walk_chain

GRID = 5                                # nm, the kit's manufacturing grid (DRC rule 'grid' 0.005 um)
VIA = 190            # Via1..Via4 side (V1.a, Vn.a 0.19 um)
TV1 = 420            # TopVia1 side (TV1.a)
CONT = 160           # Cont side (Cnt.a)

# FET unit geometry (local coordinates of the PCell with ng=1: Activ from (0, 0) to (l + 680, w), source
# contacts centred at x = 150, drain contacts at x = l + 530, gate poly from x = 340 to 340 + l reaching
# 180 nm past the Activ; read off the PCells' shapes in KLayout 0.30.8)
FET_W_MIN = 300      # one whole contact across the Activ (2 x Cnt.c 0.07 + Cnt.a 0.16 um)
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
# MIM PLUS jumper (antenna, see the module docstring); widths, spacings and enclosures of the kit's rules
TV2 = 900            # TopVia2 side (TV2.a: min. and max. 0.90 um)
TV2_ENC = 500        # TopMetal1 and TopMetal2 enclosure of TopVia2 (TV2.c, TV2.d 0.50 um): TopMetal1 around a
                     # TopVia2 1.90 um wide, more than TM1.a 1.64 um
TM1_SP = 1640        # TopMetal1 space, plate tab to island (TM1.b 1.64 um; MIM.e TopMetal1 to MIM 0.60 um less)
TM2_W = 2000         # TopMetal2 bridge width (TM2.a 2.00 um; more than the 1.90 um TV2.d asks)
CAP_TM2_INSET = 140  # bridge inside the footprint's left and right edges: with the writer's MIM_COLUMN_GAP
                     # (1.72 um, irtad.layout.klayout) between footprints, bridges of neighbouring columns stand
                     # 1.72 + 2 x 0.14 = TM2.b 2.00 um apart
TV1_ENC_TM1 = 420    # TopMetal1 (island) enclosure of TopVia1 (TV1.d 0.42 um)
TV1_ENC_M5 = 100     # Metal5 (pad) enclosure of TopVia1 (TV1.c 0.10 um): pad 0.62 um square
CAP_TAB_X = 1100     # centre of the tab, TopVia2s, bridge, island, TopVia1, Via4 and PLUS riser (from the MIM's
                     # left edge): the bridge's left edge CAP_TM2_INSET right of the footprint's (-MIM_TM1)
CAP_BOT_DX = 300     # MINUS riser centre right of the MIM's right edge (on the Metal5 margin)
CAP_BOT_DY = 300     # MINUS Via4 centre above the top MIM edge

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
    if W < FET_W_MIN:
        raise ValueError(f"{dev.name}: w={p['w']} um < {FET_W_MIN / 1000} um")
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


def cap_cells(dev: Device, max_col: int | None = None) -> list[KCell]:
    """A MIM device as columns of its units (cap_columns; one cell per column, suffix _c<i> when several): one
    cmim PCell per unit, one Metal5 bottom plate (MINUS) and one TopMetal1 top plate (PLUS) over each column.
    Above the top unit, PLUS goes through a TopMetal2 jumper (plate tab -> TopVia2 -> TopMetal2 bridge ->
    TopVia2 -> TopMetal1 island -> TopVia1 -> Metal5 pad -> Via4) to a Metal4 riser pin, so that the plate
    reaches its net only through TopMetal2 and the antenna deck's TopMetal1 step does not count its area
    against the gates of the net (module docstring); MINUS is a Via4 on the Metal5 margin right of the top
    unit, to another riser pin.  Every device, the Miller caps too, is drawn so."""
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
        # PLUS, a jumper through TopMetal2 (antenna): the plate's TopMetal1 tab holds a TopVia2 (off the MIM, its
        # lower edge on the top MIM edge, the plate's TopMetal1 enclosing it below); a TopMetal2 bridge up to a
        # TopVia2 on a TopMetal1 island TM1_SP above the tab; on the island, above that TopVia2, a TopVia1 onto a
        # Metal5 pad, Via4 to the Metal4 riser.  All on x = tx.
        tx = CAP_TAB_X
        hv2, hm1 = TV2 // 2, TV2 // 2 + TV2_ENC
        y_tab = top + TV2 + TV2_ENC                          # tab top
        y_isl = y_tab + TM1_SP                               # island bottom
        y_v2b = y_isl + TV2_ENC                              # island TopVia2 bottom
        ty = y_v2b + TV2 + TV1 // 2                          # TopVia1 centre, its lower edge on the TopVia2's upper
        y_top = ty + TV1 // 2 + TV1_ENC_TM1                  # island top
        c.shapes.append(("topmetal1", (tx - hm1, top, tx + hm1, y_tab), plus))
        c.shapes.append(("topvia2", (tx - hv2, top, tx + hv2, top + TV2), plus))
        c.shapes.append(("topmetal2", (tx - TM2_W // 2, top - TV2_ENC, tx + TM2_W // 2, y_v2b + TV2 + TV2_ENC), plus))
        c.shapes.append(("topvia2", (tx - hv2, y_v2b, tx + hv2, y_v2b + TV2), plus))
        c.shapes.append(("topmetal1", (tx - hm1, y_isl, tx + hm1, y_top), plus))
        c.shapes.append(("topvia1", (tx - TV1 // 2, ty - TV1 // 2, tx + TV1 // 2, ty + TV1 // 2), plus))
        hp = TV1 // 2 + TV1_ENC_M5
        c.shapes.append(("metal5", (tx - hp, ty - hp, tx + hp, ty + hp), plus))
        c.vias.append(("via4", tx, ty, plus))
        c.pins.append(Pin(plus, tx, ty, "up", "metal4"))
        # MINUS: Via4 on the Metal5 margin right of the top MIM
        bx, by = W + CAP_BOT_DX, top + CAP_BOT_DY
        c.vias.append(("via4", bx, by, minus))
        c.pins.append(Pin(minus, bx, by, "up", "metal4"))
        # footprint: the plates' TopMetal1 (x), the Metal5 plate (bottom), the island (top); x widened where a
        # narrow MIM would leave the bridge less than CAP_TM2_INSET inside it
        c.ext = _even((min(-MIM_TM1, tx - TM2_W // 2 - CAP_TM2_INSET), -MIM_M5,
                       max(W + MIM_TM1, tx + TM2_W // 2 + CAP_TM2_INSET), y_top))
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
    terms = terminals(flat)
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
        chain, inner_seq, first, other_net = walk_chain(d, inner, terms, ("1", "2"))
        start = chain[0]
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

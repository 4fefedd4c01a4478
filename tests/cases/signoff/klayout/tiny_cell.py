# KLayout script: a small SG13G2 test cell from the kit's SG13_dev PCells, for the KLayout DRC and LVS tests.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tiny_cell.py -rd out=X.gds [-rd variant=V]
# The cell `tiny` holds one nmos (w=1u l=0.5u, with a gate contact), one rhigh (w=0.5u l=2u), one cmim (5u x 5u)
# and a p-tap drawn from layers (the kit's ptap1 PCell extracts as a device). Pins: a shape on the pin purpose (x/2)
# and a text on the text purpose (x/25): Metal1 for d, g, s, sub, ra, rb; the cmim's plates carry theirs on Metal5
# (cm, bottom plate) and TopMetal1 (cp, top plate).
# The declared pin order is stored in the GDS (see the end of this script).
# Variants: clean (default); damaged: adds a Metal1 rectangle 0.10 um from the p-tap's Metal1 (M1.b: 0.18 um) and
# a second cmim 0.50 um from the first (MIM.b: 0.60 um, an extra rule); ropen: a 0.50 um gap cut in the Metal1
# strap between the rhigh's upper end and its pin rb (the resistor opened); pair: a second nmos unit 3 um above
# the first, in parallel (its source, drain and gate joined to the first's by Metal1 straps and the gate poly),
# as the layout draws each unit of a device with m = 2.
import pya

out = globals().get("out")
if not out:
    raise RuntimeError("tiny_cell.py: pass -rd out=<file.gds>")
variant = globals().get("variant", "clean")
if variant not in ("clean", "damaged", "ropen", "pair"):
    raise RuntimeError(f"tiny_cell.py: unknown variant {variant!r}")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("tiny")

L = {name: ly.layer(*ld) for name, ld in {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2), "m1txt": (8, 25),
    "psd": (14, 0), "m5": (67, 0), "m5pin": (67, 2), "m5txt": (67, 25), "tm1": (126, 0), "tm1pin": (126, 2),
    "tm1txt": (126, 25)}.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(x1, y1, x2, y2))


def pin(metal, name, x1, y1, x2, y2):
    top.shapes(L[metal + "pin"]).insert(pya.Box(x1, y1, x2, y2))
    top.shapes(L[metal + "txt"]).insert(pya.Text(name, pya.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev (KLAYOUT_PATH?)")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
    return cell


def metal1_boxes(cell, dx, dy):
    boxes = []
    it = cell.begin_shapes_rec(L["m1"])
    while not it.at_end():
        boxes.append(it.shape().bbox().transformed(it.trans()).moved(dx, dy))
        it.next()
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


# nmos: source on the left Metal1 strip, drain on the right; gate contact above the channel
nm = place("nmos", {"w": "1u", "l": "0.5u", "ng": "1", "m": "1"}, 0, 0)
s_box, d_box = metal1_boxes(nm, 0, 0)
pin("m1", "s", s_box.left, s_box.bottom, s_box.right, s_box.top)
pin("m1", "d", d_box.left, d_box.bottom, d_box.right, d_box.top)
rect("gatpoly", 340, 1180, 840, 1600)
rect("cont", 510, 1340, 670, 1500)
rect("m1", 440, 1270, 740, 1570)
pin("m1", "g", 440, 1270, 740, 1570)

if variant == "pair":
    place("nmos", {"w": "1u", "l": "0.5u", "ng": "1", "m": "1"}, 0, 3000)
    rect("m1", s_box.left, s_box.top, s_box.right, s_box.top + 2000)     # source strap
    rect("m1", d_box.left, d_box.top, d_box.right, d_box.top + 2000)     # drain strap
    rect("gatpoly", 340, 1600, 840, 2820)                                # gate to gate

# p-tap from layers: the substrate (nmos bulk, rhigh body) pin sub
rect("activ", -1400, 100, -900, 600)
rect("psd", -1430, 70, -870, 630)
rect("cont", -1230, 270, -1070, 430)
rect("m1", -1300, 200, -1000, 500)
pin("m1", "sub", -1300, 200, -1000, 500)

# rhigh: ra on its lower end; a Metal1 strap from its upper end to the pad of rb
rh = place("rhigh", {"w": "0.5u", "l": "2u", "m": "1", "Calculate": "R"}, 3000, 0)
lo, hi = sorted(metal1_boxes(rh, 3000, 0), key=lambda b: b.bottom)
pin("m1", "ra", lo.left, lo.bottom, lo.right, lo.top)
gap = 500 if variant == "ropen" else 0
rect("m1", hi.left, hi.top + gap, hi.right, hi.top + 1000)
pin("m1", "rb", hi.left, hi.top + 600, hi.right, hi.top + 1000)

# cmim: bottom plate (Metal5) cm, top plate (TopMetal1) cp
place("cmim", {"w": "5u", "l": "5u", "m": "1", "Calculate": "C"}, 6000, 0)
pin("m5", "cm", 5500, -500, 5900, -100)
pin("tm1", "cp", 8000, 2000, 9000, 3000)

if variant == "damaged":
    rect("m1", -1300, 600, -1000, 900)                     # 0.10 um above the p-tap's Metal1 (M1.b)
    place("cmim", {"w": "5u", "l": "5u", "m": "1", "Calculate": "C"}, 11500, 0)   # MIM 0.50 um apart (MIM.b)

# The cell's declared pins, in the order of its .subckt line (irtad.signoff.klayout_run.PIN_META_KEY), kept in
# the GDS as persisted meta info; `-rd pins=...` (space-separated) declares another order.
pins = globals().get("pins") or "d g s sub ra rb cp cm"
top.add_meta_info(pya.LayoutMetaInfo("irtad_pins", pins, "declared pin order", True))
ly.write(out)
print(f"tiny_cell: wrote {out} (variant {variant})")

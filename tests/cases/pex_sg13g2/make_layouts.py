# KLayout script: small SG13G2 test layouts for the extraction tests (tests/test_signoff_pex_sg13g2.py).
# Run as `klayout -zz -r make_layouts.py -rd out=DIR` with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.
# Writes one GDS per cell into DIR (DIR/<cell>.gds, top cell <cell>), and DIR/done.txt as its last act.
# Devices are the kit's SG13_dev PCells; wires, taps and pins are drawn from layers. A pin is a Metal1 shape on
# 8/2 plus text on 8/25 (on Metal5 67/2 + 67/25 and TopMetal1 126/2 + 126/25 for the MIM plates). Structures of
# one cell stand at least 20 um apart (Magic's sidehalo in the SG13G2 extract style is 8 um), so the closed forms
# of tests/test_signoff_pex_sg13g2.py apply to each alone. Sizes in um.
import os

import klayout.db as db

OUT = globals().get("out") or os.environ.get("IRTAD_OUT")
if not OUT:
    raise SystemExit("make_layouts.py: no output folder (-rd out=DIR)")

# (layer, datatype) of the drawing, pin and text purposes
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
     "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal5": (67, 0), "Metal5.pin": (67, 2),
     "Metal5.text": (67, 25), "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25)}

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001


def layer(name):
    return ly.layer(*L[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2))


def pin(cell, net, x1, y1, x2, y2, metal="Metal1"):
    """A pin: drawn metal, the pin shape and the net's text at its centre."""
    box(cell, metal, x1, y1, x2, y2)
    box(cell, metal + ".pin", x1, y1, x2, y2)
    cell.shapes(layer(metal + ".text")).insert(db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def ptap(cell, net, x, y):
    """A substrate tap from layers: 1 x 1 um Activ in pSD, one contact, Metal1 pin `net`."""
    box(cell, "Activ", x, y, x + 1.0, y + 1.0)
    box(cell, "pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(cell, "Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    pin(cell, net, x + 0.2, y + 0.2, x + 0.8, y + 0.8)


def place(cell, pcell, params, x, y):
    dev = ly.create_cell(pcell, "SG13_dev", params)
    if dev is None:
        raise SystemExit(f"make_layouts.py: no PCell {pcell} in SG13_dev")
    cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(db.DVector(x, y))))
    return dev


def write(cell):
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(os.path.join(OUT, cell.name + ".gds"), opt)


# Wires: two parallel Metal1 wires a, b (50 um x 1 um at 1 um spacing: coupling), a lone Metal1 plate p
# (20 x 20 um over substrate: area and perimeter C), an nmos (W 2 um, L 0.5 um, 2 fingers; gate contact and
# Metal1 drawn here) and a tap (vss, the body). Ports: a b p d g s vss.
c = ly.create_cell("pexw")
box(c, "Metal1", 0, 0, 50, 1)
pin(c, "a", 0, 0, 1, 1)
box(c, "Metal1", 0, 2, 50, 3)
pin(c, "b", 0, 2, 1, 3)
box(c, "Metal1", 0, 30, 20, 50)
pin(c, "p", 0, 30, 1, 31)
# nmos at (80, 0): its S/D strips are Metal1 at x = 0.07..0.23, 0.95..1.11, 1.83..1.99 (um), 0..1 high
place(c, "nmos", {"w": "2u", "l": "0.5u", "ng": "2"}, 80, 0)
box(c, "Metal1", 80.07, -3.0, 80.23, 1.0)           # outer strips: source s
box(c, "Metal1", 81.83, -3.0, 81.99, 1.0)
box(c, "Metal1", 80.07, -3.0, 81.99, -2.6)
pin(c, "s", 80.07, -3.0, 80.6, -2.6)
box(c, "Metal1", 80.95, 1.0, 81.11, 3.5)            # middle strip: drain d
pin(c, "d", 80.95, 3.0, 81.11, 3.5)
# gate: both poly fingers (x 0.34..0.84, 1.22..1.72; to y = -0.18) joined below, one contact to Metal1
box(c, "GatPoly", 80.34, -1.2, 81.72, -0.18)
box(c, "GatPoly", 82.2, -1.2, 82.7, -0.7)
box(c, "GatPoly", 81.72, -1.2, 82.7, -0.7)
box(c, "Cont", 82.37, -1.03, 82.53, -0.87)
pin(c, "g", 82.27, -1.1, 82.63, -0.8)
ptap(c, "vss", 86.0, -1.0)
write(c)

# MIM: one cap_cmim (10 x 10 um), top plate pin t on TopMetal1, bottom plate pin bot on Metal5, and a tap (vss).
c = ly.create_cell("pexm")
place(c, "cmim", {"w": "10u", "l": "10u"}, 0, 0)
pin(c, "t", 4.0, 4.0, 6.0, 6.0, metal="TopMetal1")
pin(c, "bot", -0.5, -0.5, 0.0, 0.0, metal="Metal5")
ptap(c, "vss", 40.0, 0.0)
write(c)

# rhigh: two resistors (w 0.5 um, l 5 um) in series: R1 from r1 (bottom contact, with a 5 x 5 um Metal1 plate so
# that the net holds more than the capacitance check's 1 fF) to an unlabelled middle net (a Metal1 strap up, across
# and down, passing 1.6 um above r2's contact), R2 from the middle net to r2 (R2's top contact); a tap (vss).
# The middle net has no label: Magic names it a_<x>_<y># and extresist replaces it by rnodes.
c = ly.create_cell("pexr")
place(c, "rhigh", {"w": "0.5u", "l": "5u"}, 0, 0)
place(c, "rhigh", {"w": "0.5u", "l": "5u"}, 10, 0)
box(c, "Metal1", -5.0, -5.41, 0.48, -0.15)
pin(c, "r1", 0.02, -0.41, 0.48, -0.15)
box(c, "Metal1", 0.02, 5.15, 0.48, 7.5)
box(c, "Metal1", 0.02, 7.0, 12.5, 7.5)
box(c, "Metal1", 12.0, -1.0, 12.5, 7.5)
box(c, "Metal1", 10.02, -1.0, 12.5, -0.6)
box(c, "Metal1", 10.02, -1.0, 10.48, -0.15)
pin(c, "r2", 10.02, 5.15, 10.48, 5.41)
ptap(c, "vss", 30.0, 0.0)
write(c)

with open(os.path.join(OUT, "done.txt"), "w") as f:
    f.write("pexw pexm pexr\n")

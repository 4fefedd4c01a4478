# KLayout script: a small SG13G2 test cell `ant` drawn from raw layers, for the kit's antenna rules
# (ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc; limits Ant_* in rule_decks/sg13g2_tech_default.json).
# Run: klayout -zz -r antenna_cell.py -rd out=X.gds [-rd variant=V]
# Check: $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=X.gds --topcell=ant
#        --antenna_only --run_dir=<fresh dir>
# Every gate is one nmos drawn from layers: Activ 1.5 um x 1 um crossed by a GatPoly finger 0.5 um wide, so the gate
# (GatPoly and Activ) is 0.5 um x 1 um = 0.5 um2; source and drain are left uncontacted; the finger ends 0.18 um
# below the Activ and runs on 0.5 um above it to one gate contact (GatPoly over field 0.34 um2: Ant.a 0.68 of 200;
# Cont 0.0256 um2: Ant.c 0.0512 of 20). A p-tap (Activ + pSD, contacted, Metal1 pin sub) ties the substrate.
# Pins: a shape on the pin purpose (x/2) and a text on the text purpose (x/25), all on Metal1.
# The deck's Ant.b (200) and Ant.e (20000) compare a ratio with `>=`: cumulative metal area, each layer's area taken on
# the net as connected through that layer and below, over the gate area of the net; Ant.e applies instead of Ant.b when
# the net holds more than 0.16 um2 of Activ outside GatPoly (a diode).
# Variants:
#   inside: two nets A (pin a) and B (pin b), each a gate whose Metal1 is one plate 10 um x 9.99 um over its gate
#           contact (99.9 um2: ratio 199.8, inside 200).
#   past_a: as inside, but A's plate 10 um x 10.01 um (100.1 um2: ratio 200.2, 0.1 % past 200); B stays inside.
#   past_b: the other order: B past, A inside.
#   diode:  as past_a, plus under A's plate an n+ Activ diode 0.41 um x 0.40 um (0.164 um2, outside NWell, one contact,
#           recognition layer Recog.diode 99/31 0.02 um around it as the kit's dantenna draws it): Ant.e, passes.
#   plate:  one net (pin g): the gate's contact, a via stack Metal1 .. Metal5, a TopVia1 and a TopMetal1 island 2 um x
#           4 um, joined by a TopMetal1 bridge 2 um x 3 um to a TopMetal1 plate 28 um x 40 um 3 um above the island
#           (28 um: the extra rule Slt.c wants a slit in TopMetal1 wider than 30 um): fails at TopMetal1.
#   jumper: as plate without the bridge: the plate is reached only through TopMetal2 (island -> TopVia2 -> TopMetal2
#           strip 2 um x 6.8 um -> TopVia2 -> plate), so the TopMetal1 step of the deck does not see the plate: passes.
# What the kit's deck reports: the items of the .lyrdb of the command above (--antenna_only; `klayout -v`: KLayout
# 0.30.8), one per failing gate and step, on the gate's polygon (A: x 0.5..1, B: x 14.5..15; plate, jumper: x 0.5..1),
# each carrying the net's ratios (`[#m1_ratio] float: 200.2`, `[#sum_m1_tm1] float: ...`). A passing gate has no item:
# its ratios (marked *) are from a scratch copy of antenna.drc that outputs every gate with its ratios, same run.
#   variant  items (category: count)                         m1_ratio (A / B)   cumulative to TopMetal2  has_diode
#   inside   none                                            199.8* / 199.8*    199.8* / 199.8*          0 / 0
#   past_a   Ant.b_Metal1, Ant.b_Metal2, Ant.b_Metal3,       200.2  / 199.8*    200.2  / 199.8*          0 / 0
#            Ant.b_Metal4, Ant.b_Metal5, Ant.b_TopMetal1,
#            Ant.b_TopMetal2: 1 each (gate A), 7 items
#   past_b   the same 7 categories, 1 each (gate B)          199.8* / 200.2     199.8* / 200.2           0 / 0
#   diode    none (Ant.e: 200.2 < 20000; Ant.g: 0.164 um2)   200.2* / 199.8*    200.2* / 199.8*          1 / 0
#   plate    Ant.b_TopMetal1: 1, Ant.b_TopMetal2: 1          1.5624             2272.6376                0
#            (sum_m1_m5 4.6376, tm1_ratio 2268, sum_m1_tm1 2272.6376 = sum_m1_tm2)
#   jumper   none (tm1_ratio 16*: the island only; tm2_ratio  1.5624*            47.8376*                 0
#            27.2*; sum_m1_tm1 20.6376*)
# Ant.a, Ant.c, Ant.d, Ant.f: no item in any variant. The main deck with the extra rules (run_drc.py --path=X.gds
# --topcell=ant --mp=1 --no_density) reports no item for any variant; with --antenna added, only the items above.
import pya

out = globals().get("out")
if not out:
    raise RuntimeError("antenna_cell.py: pass -rd out=<file.gds>")
variant = globals().get("variant", "inside")
if variant not in ("inside", "past_a", "past_b", "diode", "plate", "jumper"):
    raise RuntimeError(f"antenna_cell.py: unknown variant {variant!r}")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("ant")

L = {name: ly.layer(*ld) for name, ld in {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2), "m1txt": (8, 25),
    "m2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "recog_diode": (99, 31), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0)}.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(x1, y1, x2, y2))


def pin(metal, name, x1, y1, x2, y2):
    top.shapes(L[metal + "pin"]).insert(pya.Box(x1, y1, x2, y2))
    top.shapes(L[metal + "txt"]).insert(pya.Text(name, pya.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def gate(x):
    """One nmos at x (dbu): Activ x..x+1500 by 0..1000, GatPoly finger x+500..x+1000 from -180 to 1500, its contact at
    x+670..x+830 by 1200..1360 (0.20 um from the Activ). Gate area 0.5 um2."""
    rect("activ", x, 0, x + 1500, 1000)
    rect("gatpoly", x + 500, -180, x + 1000, 1500)
    rect("cont", x + 670, 1200, x + 830, 1360)


def ptap(x, y):
    rect("activ", x, y, x + 500, y + 500)
    rect("psd", x - 30, y - 30, x + 530, y + 530)
    rect("cont", x + 170, y + 170, x + 330, y + 330)
    rect("m1", x + 100, y + 100, x + 400, y + 400)
    pin("m1", "sub", x + 100, y + 100, x + 400, y + 400)


if variant in ("inside", "past_a", "past_b", "diode"):
    # Metal1 plate 10 um wide over the gate contact (0.05 um below it), its height setting the net's Metal1 area
    inside_h, past_h = 9990, 10010                      # 99.9 um2 -> 199.8; 100.1 um2 -> 200.2
    heights = {"a": past_h if variant in ("past_a", "diode") else inside_h,
               "b": past_h if variant == "past_b" else inside_h}
    for name, x in (("a", 0), ("b", 14000)):
        gate(x)
        rect("m1", x + 750 - 5000, 1150, x + 750 + 5000, 1150 + heights[name])
        pin("m1", name, x + 500, 5000, x + 1000, 5500)
    if variant == "diode":
        # n+ diode under A's plate: Activ 0.41 x 0.40 (0.164 um2 > 0.16), one contact; the plate is its Metal1
        rect("activ", 2000, 4000, 2410, 4400)
        rect("cont", 2125, 4120, 2285, 4280)
        rect("recog_diode", 1980, 3980, 2430, 4420)
    ptap(7000, 0)
else:
    gate(0)
    # Metal1 from the gate contact up to the via stack at (750, 2100); Metal2 .. Metal5 pads 0.62 um square
    rect("m1", 440, 1150, 1060, 2410)
    pin("m1", "g", 440, 1150, 1060, 1600)
    for via, metal in (("via1", "m2"), ("via2", "m3"), ("via3", "m4"), ("via4", "m5")):
        rect(via, 655, 2005, 845, 2195)
        rect(metal, 440, 1790, 1060, 2410)
    rect("topvia1", 540, 1890, 960, 2310)
    rect("tm1", -250, 1100, 1750, 5100)                 # island 2 um x 4 um
    rect("tm1", 750 - 14000, 8100, 750 + 14000, 48100)  # plate 28 um x 40 um (Slt.c: no slit up to 30 um wide)
    if variant == "plate":
        rect("tm1", -250, 5100, 1750, 8100)             # bridge: island and plate one TopMetal1 shape
    else:
        rect("topvia2", 300, 3700, 1200, 4600)          # on the island
        rect("topvia2", 300, 8600, 1200, 9500)          # on the plate
        rect("tm2", -250, 3200, 1750, 10000)            # the jumper
    ptap(-3000, 0)

# The cell's declared pins, in the order of its .subckt line, kept in the GDS as persisted meta info (as tiny_cell.py).
pins = "a b sub" if variant in ("inside", "past_a", "past_b", "diode") else "g sub"
top.add_meta_info(pya.LayoutMetaInfo("irtad_pins", pins, "declared pin order", True))
ly.write(out)
print(f"antenna_cell: wrote {out} (variant {variant})")

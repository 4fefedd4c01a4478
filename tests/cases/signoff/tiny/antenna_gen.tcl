# Small SKY130 test cell `ant` for Magic's antenna check (sky130A.tech: model partial,
# antenna m1,m2,m3 sidewall 400 2200 400, tiedown alldiffnonfet, allm1 thickness 0.36 um).
# Two gate nets A (x = 0) and B (x = 5 um), each: nfet gate w 0.5 x l 0.15 um (ndiff crossed by poly),
# poly pad + polycont, li pad, mcon, and a vertical metal1 wire 0.23 um wide and `len` internal units
# (0.005 um) long, starting 0.06 um below the mcon. A p-tap (psd + psc + li) between them keeps LU.2 clean.
#
# Select the case with a Tcl variable set before this text (prepend e.g. "set variant past_a\n"):
#   inside  A and B one grid step inside the metal1 limit                 -> no violation
#   past_a  A one grid step past, B inside                                  -> one violation (net A)
#   past_b  B one grid step past, A inside                                  -> one violation (net B)
#   diode   as past_a, but net A also tied by li to a 0.4 x 0.35 um ndiff diode (ndiff + ndiffc, not under poly)
# (default inside). len_a / len_b, if set, override the wire lengths (internal units) for bisection.
#
# Measured with Magic 8.3.629, -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc,
# this script drawn through irtad.signoff.magic.run_magic (check_load=False), then in a second run:
#   load ant; select top cell; expand; extract path <dir>; extract all; antennacheck debug; antennacheck -p <dir>
# Bisection on len (0.005 um steps) gave: len 8279 (41.395 um) passes, len 8280 (41.400 um) fails with
#   "Effective antenna ratio 400.033 > limit 400" (metal1 plane), same for net A and net B.
# The ratio is (72 * 2 * (46 + len) + 1156) / 3000 in internal units: sidewall = outer metal1 perimeter
# times 72 (0.36 um), plus the mcon's 34 x 34 area, over the gate area 100 x 30; one length step moves it
# by 0.048 (len 8279 -> 399.985, not printed since it passes; 8280 -> 400.033; checked also at
# 8281 -> 400.081, 8312 -> 401.569, 8375 -> 404.593, 8500 -> 410.593, 9000 -> 434.593).
# Each violation gives one debug block on stderr (antennacheck debug: Cell / Antenna violation detected at
# plane metal1 / Effective antenna ratio / Gate rect / Antenna rect) and 6 feedback entries, each
# "Antenna error at plane metal1" (the gate tile and the 5 metal1-plane tiles of the wire around the mcon).
# antennacheck found <cell>.ext in the current folder, beside the .mag, or with -p <dir>; after
# "extract path <dir>" a plain "antennacheck" prints "Reading extract file." and stops without a word
# (0 feedback entries); "antennacheck -p <dir>" (or cd <dir>) works.
# diode: Magic passes net A (0 entries): with tie-down diffusion on the net the metal1 limit becomes
# 400 + 2200 + 400 * diffusion area in um2, printed "limit 2656" for this 0.14 um2 diode (2712 / 2824 for
# 0.28 / 0.56 um2; len_a 100000 fails with "Effective antenna ratio 4802.59 > limit 2656"), so the diode
# is modelled after all, whatever the tech file's comment says.
# Plain DRC (drc style drc(full); drc check; drc catchup; drc listall why) is empty for all four variants.

proc U {v} { return [expr {$v*0.005}]um }
proc R {x0 y0 x1 y1} { box [U $x0] [U $y0] [U $x1] [U $y1] }
proc P {layer x0 y0 x1 y1} { R $x0 $y0 $x1 $y1 ; paint $layer }

# one gate net at x offset x0 (internal units), metal1 wire of length len; diode 1 adds the ndiff diode
proc GATE {x0 len diode} {
  P ndiff [expr {$x0-60}] 0 [expr {$x0}] 100
  P ndiff [expr {$x0+30}] 0 [expr {$x0+90}] 100
  P nfet $x0 0 [expr {$x0+30}] 100
  P poly $x0 -30 [expr {$x0+30}] 0
  P poly $x0 100 [expr {$x0+30}] 144
  P poly [expr {$x0-12}] 144 [expr {$x0+42}] 210
  P polycont [expr {$x0-2}] 160 [expr {$x0+32}] 194
  P li [expr {$x0-2}] 140 [expr {$x0+32}] 214
  P mcon [expr {$x0-2}] 160 [expr {$x0+32}] 194
  P metal1 [expr {$x0-8}] 148 [expr {$x0+38}] [expr {148+$len}]
  if {$diode} {
    P ndiff [expr {$x0-160}] 160 [expr {$x0-80}] 230
    P ndiffc [expr {$x0-137}] 178 [expr {$x0-103}] 212
    P li [expr {$x0-153}] 174 [expr {$x0}] 214
  }
}

if {![info exists variant]} { set variant inside }
set ant_in 8279
set ant_past 8280
switch -- $variant {
  inside { set la $ant_in;   set lb $ant_in;   set dio 0 }
  past_a { set la $ant_past; set lb $ant_in;   set dio 0 }
  past_b { set la $ant_in;   set lb $ant_past; set dio 0 }
  diode  { set la $ant_past; set lb $ant_in;   set dio 1 }
  default { error "antenna_gen.tcl: unknown variant $variant" }
}
if {[info exists len_a]} { set la $len_a }
if {[info exists len_b]} { set lb $len_b }

load ant
GATE 0 $la $dio
GATE 1000 $lb 0
# p-tap between the two gates (LU.2: n-diff within 15 um of a p-tap)
P psd 460 0 540 100
P psc 483 33 517 67
P li 479 15 521 85
select top cell
save ant

# Extraction on SG13G2: what the test layouts show

Magic 8.3.629 with `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc` (extract style `ngspice()`, the
first of the deck's styles) reads the KLayout writer's GDS; `irtad/signoff/magic_pex.py` flattens, extracts, runs
`extresist`, corrects, netlists and checks, as on SKY130 (its module docstring; what differs per kit is in
`irtad/signoff/magic_pex_kits.py`). The brief's `extract do resistance` and `ext2sim labels on; ext2sim` are not
used: with this Magic `extresist` reads the `.ext` file itself, and the run is the SKY130 run.

The test layouts (`tests/cases/pex_sg13g2/make_layouts.py`, drawn at test time by KLayout with the kit's SG13_dev
PCells) and the tests (`tests/test_signoff_pex_sg13g2.py`, 53 tests, about 12 s on one core) hold the figures
below; the closed forms take their coefficients from the deck's `ihp-sg13g2-extract.tech`, nominal section.

| structure | Magic | closed form from the tech file | klayout-pex 0.6.12, 2.5D |
|---|---|---|---|
| Metal1 plate 20 x 20 um, ground C | 17.1728 fF | 400 x 35.015 + 80 x 39.585 aF = 17.1728 fF | 17.1728 fF |
| two Metal1 wires 50 x 1 um at 1 um: coupling | 1.51237 fF | 28.735 x 50 / (1 - 0.05) aF = 1.51237 fF (a) | 0.7618 fF (b) |
| the same, ground C of one wire | 4.57893 fF | 4.57894 fF (c) | 4.6766 fF |
| cap_cmim 10 x 10 um, plate-to-plate coupling beside the device | 0.82282 fF (d) | 68.6 aF overhang + 754.2 aF edge fringe = 0.8228 fF | 0.8997 fF |
| the same, bottom plate (Metal5 11.2 um square) ground C | 2.12835 fF | 895.1 + 1233.2 aF = 2.1283 fF | 2.1284 fF |
| the same, top plate ground C | 1.44665 fF | 1.4466 fF (c) | 1.3780 fF |

(a) Magic holds the file's sidewall offset -0.057 um on its 0.01 um grid as -0.05 um (-0.057 would give 1.5236 fF).
(b) Half of Magic's: the side-coupling convention disputed between the two tools (flow facts; magic #557,
klayout-pex #197); klayout-pex's value is 28.735 x 50 / (1 - 0.057) / 2 aF.
(c) Magic's fringe-halo model: the part of an edge's fringe that reaches the substrate past a neighbour at d um is
0.6366 atan(0.02 x areacap x d) (magic's extract/ExtCouple.c, extRemoveSubcap and extSideOverlapHalo).
(d) In the lumped extraction; the corrected netlist holds none of it (the MIM correction below).

## The corrections this deck needs

- `extresist` adds each net's coupling again to ground (as on SKY130, magic issue 550): needed. In Magic's own
  `.res.ext` the rnode capacitances of wire a sum to its coupling, 1.51237 fF; left in, a's ground C would be
  6.091 fF instead of 4.579 fF (+33 %). Corrected as on SKY130; the summary logs it (5 nets, 3.704 fF on the
  wires' cell).
- MIM: no Metal5/TopMetal1 area coupling in parallel with the device (SKY130's met4-over-met3 term is 4.4 % of a
  device there). The deck puts the MIM on its own plane (cap1) between Metal5 and TopMetal1, which shields them;
  100 um2 of unshielded overlap would add 4.27 fF. The device is extracted once, `cap_cmim w=10u l=10u` with the
  top plate first (PLUS): an ngspice AC run of the extracted netlist gives C at the top plate = the model's 151.6
  fF (1.5 fF/um2 x 100 um2 + 40 aF/um x 40 um) + the top plate's ground C, to 2e-4: neither dropped nor doubled.
  What Magic adds beside the device is the edge coupling of the PCell's own plates (0.823 fF, 0.54 % of the
  device at 10 x 10 um): the field the model's perimeter term is calibrated on, taken off as on SKY130 (the
  device cell's own plate coupling, measured on the kit's `cmim` PCell drawn alone by KLayout at the same w, l).
  klayout-pex keeps it.
- rhigh: no correction. Extracted `rhigh w=0.5u l=5u` as drawn, pins 1 2 bn with bn on the substrate node (the
  tap's vss, through Magic's substrate resistance: 4.7 to 8.4 kohm in the test layouts). The resistor body is a
  node of its own (0.664 fF to the substrate, 18 aF to each end) that only capacitors touch (Magic marks it
  floating): it acts on nothing. The model keeps its own body capacitance, 0.582 fF for w 0.5 l 5 um (ngspice AC,
  both ends shorted, at the default `postsim=0`; `postsim=1` drops it to 0.197 fF, expecting an extractor to add
  the rest, which Magic's floating node does not: leave `postsim` at 0). The load check runs with
  `.option rshunt=1e12`; the benches need it too.
- Unlabelled nets (new, GDS only in practice): a GDS net without a text label is `a_<x>_<y>#` in the `.ext`;
  `extresist` replaces it by rnodes and kills it, and `ext2spice` then writes none of its coupling capacitors (the
  capacitance check against the lumped extraction caught it). They are put back at the net's rnode of largest
  capacitance (`restore_killed_coupling`, logged on the summary). A text on the metal's text purpose (8/25 for
  Metal1) without a pin shape names a net without making it a port, and such a net is not killed.
- Side coupling: Magic's convention (twice klayout-pex's) is kept, as on SKY130, the conservative side.

## A whole integrator GDS

On a GDS of the KLayout writer under development (branch h-klay at commit 7ad9a21: `irtad/layout/klayout.py` on
its test netlist `tests/cases/layout_klayout/integrator_sg13g2.spice`, hand-mapped SG13G2 sizes; not the final
design) run_pex
passes in 4.2 s on one core: 136 devices (12 cap_cmim, 44 rhigh, 55 nmos, 25 pmos, unit by unit equal to its
schematic), 1803 R, 1169 C, 63 nets in the capacitance check (worst 0.004 fF). Corrections: extresist double count
on 57 nets (610 fF), MIM edge coupling on 4 net pairs (46.0 fF), 460 coupling capacitors of 48 killed unlabelled
nets put back (222 fF). klayout-pex's 2.5D engine (28 s on one core) against it, per port net (fF):

| net | Magic ground | klayout-pex ground | Magic total | klayout-pex total |
|---|---|---|---|---|
| outp | 204.47 | 204.69 | 252.30 | 257.80 |
| outn | 200.91 | 200.28 | 245.92 | 252.42 |
| sump | 43.07 | 40.05 | 72.41 | 84.72 |
| sumn | 39.69 | 36.10 | 64.60 | 77.91 |
| ibias | 35.95 | 24.36 | 77.04 | 48.27 |

The output nets agree within 0.3 % in ground C; totals differ by the MIM edge coupling klayout-pex keeps (sump,
sumn, outp, outn sit on the MIMs) and, on routing nets such as ibias, by the side-coupling convention. No gate is
built on klayout-pex: it needs a Python 3.12 environment of its own, and its conventions would have to be aligned
net by net first.

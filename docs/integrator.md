# The integrator on SKY130 and SG13G2: design notes

The active-RC integrator is the central cell of both modulators. This page says how the cell is built, how it is
measured, and what its figures depend on. The figure table of a run is in
`build/sky130A/integrator/reports/figures.txt` (extracted view) and `figures_schematic.txt` (schematic view);
each names its command, commit and the hashes of its sources and netlist. The tables below are copied from the
run they name.

## Circuit

Pins: `inp inn sump sumn outp outn vcm ibias vdd vss`. Input resistors R (inp->sump, inn->sumn, one xhigh_po
segment of l = 13.59 um: 100 kOhm at tt) and integrating capacitors C (sump--outn, sumn--outp, five parallel MIM
units of 27.24 x 27.24 um: 7.5 pF at tt) around a fully differential two-stage amplifier:

| devices | what they do | size (um) |
|---|---|---|
| XMB0 | diode that takes the bias current flowing into `ibias` (5 uA) | nfet 4 x (2/2) |
| XM0 | first-stage tail, 3 x ibias | nfet 12 x (2/2) |
| XM1, XM2 | input pair in moderate inversion (gm/Id 21.6 /V at tt on the schematic, Vgs - Vth = -11 mV), large W*L for 1/f noise | nfet 6 x (5/1) |
| XM3, XM4 | first-stage loads whose gates sit on the first stage's own common mode `cm1` (resistor strings XRCA/XRCB, 1 MOhm per side): sets the first-stage output CM to vdd - Vsg, matched to XM5/XM6 | pfet 2/0.35 |
| XM3B, XM4B | long-L current sources carrying most of the load current (low 1/f noise), gate `vbp` from XMBN/XMBP | pfet 4 x (2/4) |
| XM5, XM6 | second stage, pfet common source | pfet 5 x (5/0.35) |
| XM7B, XM8B | second-stage current sinks driven by the output CMFB (`vcmfb`) | nfet 9 x (2/1) |
| XCCA/XRZA, XCCB/XRZB | Miller compensation: MIM cap (top plate on the first-stage output) in series with an xhigh_po nulling resistor to the output | MIM 13 x 13 (345 fF), l = 1.2 (about 9 kOhm) |
| XRSA, XRSB | output CM sense, 1 MOhm per side into `scm` | 10 x xhigh_po l = 13.59 each |
| XMC1..XMC7 | CMFB error amplifier: pair XMC1 (`scm`) / XMC2 (`vcm`), tail XMC5, diode loads XMC3/XMC4, mirror XMC6 into the diode XMC7 whose gate is `vcmfb` | see the generator |

Each MIM cap's bottom plate (met3, the larger parasitic to substrate) is on the low-impedance side: the
amplifier output for the integrating caps, the nulling-resistor node for the Miller caps.

## Layout

Drawn by `irtad/layout/magic.py` from the schematic netlist: Magic's device generators for every device; rows
of MIM caps, resistors, nfets and pfets; the input pair XM1/XM2 in common centroid (hint `common_centroid`:
each device drawn as two halves of 3 fingers, placed XM1 XM2 | XM2 XM1 at the centre of the NMOS row, so both
devices have their finger centroid on the cell's axis; netgen merges the halves, the schematic keeps m=6);
the other matched pairs mirrored about the vertical axis (loads, second stage, sinks, Miller caps, input
resistors, integrating caps); each terminal on its own metal2 stub into a routing channel where every net has a
metal3 track, metal4 trunks between channels; every internal net labelled, ports labelled in pin order. The
common centroid is one-dimensional (one NMOS row); a 2-D arrangement would need a second NMOS row with its own
channel. The loads XM3B/XM4B (m=4) were tried with the same hint and left mirrored: it added about 7 fF on a
first-stage output and cost about 1.5 deg of phase margin at every corner. The second stage (m=5) and the sinks
(m=9) have an odd finger count and stay mirrored. Not yet drawn: shields on the summing nodes (the requirements' layout check
of the shields is not built).

## Benches and figures

All benches (`irtad/cells/integrator/benches/`) run the cell with the next stage's 400 kOhm per side to an AC
ground at the common mode, inputs at vcm = vdd/2, an ideal 5 uA into `ibias`, and a 1e12 H inductor across each
integrating cap that closes the DC loop (a short at DC, open for every AC figure). Each sets every loop node it
has at its top level to the common mode at the start of its operating point, prints the operating point it ran
at, and the flow requires it to equal the op bench's; a bench whose output sits within 10 % of the supply from a
rail, or past it, fails as a railed operating point and says so. Why the nodes are set: the kit's xhigh_po body
resistance falls to zero near 168 V across a segment, so the model's equations have non-physical solutions, and
ngspice found one on the schematic view at tt when only four nodes were set (outputs at -0.61 V and 2.68 V);
power-up transients of the same schematic, also started with the outputs at the rails, all settle at the
balanced point (`irtad/cells/integrator/measure.py` gives the runs). The loop-gain benches share one reduction of
a loop gain (`benches/loop_reduction.cir`: UGF as the first fall of |T| through unity, the margin there, the least
margin over all crossings, the phase rise), tested in ngspice on written loop gains in `tests/test_loop_reduction.py`.

| figure | bench | independent check (must agree) |
|---|---|---|
| dc_gain | AC ratio (outp-outn)/(sump-sumn) at 1 Hz | DC transfer slope with the summing nodes driven open loop, within 1 dB |
| ugf, pm | differential loop gain, Middlebrook's double injection at the input-pair gates (loop-probe variant) | Tian's probe at the same break, within 10 % and 5 deg |
| cmfb_ugf, cmfb_pm | CMFB loop broken between the sense node and the error-amplifier gate, Tian | Middlebrook at the same break |
| cm_all_ugf, cm_all_pm | every common-mode loop broken at once at the second-stage drains, Tian (catches the positive-feedback path through the integrating caps and the tail) | Middlebrook at the same break |
| pm_min | the least margin over every unity crossing of both differential loop gains | recomputed in Python from the loop-gain points both benches write, within 0.5 deg |
| idd | operating point, supply pin | the sum of every other pin's current, within 1 % |
| power | supply times (vdd pin current + bias current) | the supply source's own current, within 1 %; the settled power-up transient, within 1 % |
| outcm | operating point | the settled power-up transient (`powerup.cir`), within 1 mV |
| vn_1k, vn_1M | `.noise` referred to the differential input inp-inn | the output noise over the transfer of a separate AC analysis at the same frequency, within 2 % |
| vn_int_25k | ngspice's `inoise_total` over 0.995 Hz to 25 kHz at 400 points/decade | a trapezoid in Python of (output noise / separately measured transfer)^2 at 20 points/decade over the same band, within 2 % |

What the noise figures hold, and what they leave out (the noise bench's header lists each element):
- In: every FET's channel thermal and flicker noise and the noise of its model resistances; the two 400 kOhm
  loads (as the next stage's input resistors would be); the wiring resistors of an extracted netlist; the two
  head resistors of each xhigh_po resistor.
- Out: the body of every xhigh_po resistor. The kit models the body as a voltage-dependent resistance, which
  ngspice makes a behavioural element without noise, so the 100 kOhm input resistors add no thermal noise here
  (sqrt(4kT x 200 kOhm) = 58 nV/rtHz at 27 C across the differential input, computed). In a scratch run with the
  bodies as linear resistors of the same value (schematic view, tt, not committed), vn_1k rose from 258.4 to
  264.7 nV/rtHz, vn_1M from 119.8 to 132.5 nV/rtHz and vn_int_25k from 24.24 to 25.89 uV. The figures below are
  not corrected for it; it stands on the unmet list as a check not built, and row 4's estimate must add it.
- The band integral: ngspice integrates each interval of a `.noise` sweep's input noise with the gain at the
  interval's upper end for both of its ends (read in `resnoise.c` of ngspice's public source; the other device
  noise routines call the same `Nintegrate`), so `inoise_total` reads high where the gain changes across an
  interval. With this integrator's 1/f gain it read 4.1 % above a trapezoid of the same spectrum at 20
  points/decade and 0.2 % above at 400 points/decade, which the bench now uses. The earlier figure of 24.9 uV at tt came from 20 points/decade over a sweep that also stopped
  at 22.4 kHz.

## Figures after extraction, and on the schematic

Run: the flow test `tests/test_cells.py` (`irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff
--view schematic`, then `--view extracted`) in the CI run of commit 77bd38d on a fresh clone
(`HOME=$(mktemp -d) CI=true bash .ci/run`, pinned to 2 cores; no Monte Carlo, no seed involved), ibias 5 uA. The
build folder of that run is written `build` below.

```
integrator on sky130A (extracted view), commit 77bd38d
run: irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff --view extracted --build build
sources sha256 6d4759ed2dfc92e7f5309f857e620cbe52bb1ae570bd8e028e2fc81b6c13c83d; netlist build/sky130A/integrator/integrator_pex.spice sha256 2ac61e44f8b4b446137ebf2998ad83ac31fd8157b776bd73190c3197c7fc355d
figure                                  tt            ss            ff     worst
--------------------------------------------------------------------------------
dc_gain                           65.13 dB      63.88 dB      65.31 dB        ss
ugf                               73.8 MHz      56.3 MHz      82.6 MHz        ss
pm                               73.72 deg     83.60 deg     63.12 deg        ff
pm_min                           73.72 deg     83.60 deg     63.12 deg        ff
ugf_tian                          73.6 MHz      56.1 MHz      82.3 MHz        ss
pm_tian                          75.04 deg     84.87 deg     64.35 deg        ff
dc_gain_slope                     65.14 dB      63.97 dB      65.34 dB        ss
cmfb_ugf                          6.56 MHz      4.89 MHz      8.33 MHz        ss
cmfb_pm                          65.13 deg     70.77 deg     57.95 deg        ff
cm_all_ugf                         102 MHz      88.9 MHz       111 MHz        ss
cm_all_pm                        85.30 deg     85.36 deg     87.99 deg        tt
idd                                64.3 uA       70.9 uA       56.4 uA        ss
power                               125 uW        123 uW        122 uW        tt
outcm                               892 mV        819 mV        968 mV
vn_1k                          258 nV/rtHz   284 nV/rtHz   249 nV/rtHz        ss
vn_1M                          121 nV/rtHz   193 nV/rtHz  78.7 nV/rtHz        ss
vn_int_25k                         24.2 uV       26.8 uV       23.3 uV        ss
cell area: 153.7 x 142.4 um = 0.0219 mm2 (layout bounding box)
independent checks: all 78 agree
row 1: dc_gain worst 63.88 dB at ss (limit >= 50.00 dB): met
row 2: ugf worst 56.3 MHz at ss (limit >= 50 MHz): met; pm worst 63.12 deg at ff (limit >= 55.00 deg): met
```

```
integrator on sky130A (schematic view), commit 77bd38d
run: irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff --view schematic --build build
sources sha256 6d4759ed2dfc92e7f5309f857e620cbe52bb1ae570bd8e028e2fc81b6c13c83d; netlist build/sky130A/integrator/integrator.spice sha256 0f0a11aabb9193c7368044aef19d96e073dea1423f676c82792bff83fb27f5a9
figure                                  tt            ss            ff     worst
--------------------------------------------------------------------------------
dc_gain                           65.15 dB      63.90 dB      65.33 dB        ss
ugf                               90.5 MHz      63.7 MHz       103 MHz        ss
pm                               95.11 deg    103.17 deg     83.86 deg        ff
pm_min                           95.11 deg    103.17 deg     83.86 deg        ff
ugf_tian                          88.8 MHz      62.6 MHz       101 MHz        ss
pm_tian                          97.34 deg    104.80 deg     86.10 deg        ff
dc_gain_slope                     65.16 dB      64.00 dB      65.36 dB        ss
cmfb_ugf                          9.11 MHz      6.34 MHz      11.9 MHz        ss
cmfb_pm                          84.46 deg     91.01 deg     75.88 deg        ff
cm_all_ugf                         267 MHz       227 MHz       299 MHz        ss
cm_all_pm                        79.36 deg     81.73 deg     79.55 deg        tt
idd                                64.6 uA       71.3 uA       56.6 uA        ss
power                               125 uW        124 uW        122 uW        tt
outcm                               892 mV        819 mV        968 mV
vn_1k                          258 nV/rtHz   284 nV/rtHz   249 nV/rtHz        ss
vn_1M                          120 nV/rtHz   191 nV/rtHz  77.9 nV/rtHz        ss
vn_int_25k                         24.2 uV       26.8 uV       23.3 uV        ss
cell area: 153.7 x 142.4 um = 0.0219 mm2 (layout bounding box)
independent checks: all 78 agree
row 1: dc_gain worst 63.90 dB at ss (limit >= 50.00 dB): met
row 2: ugf worst 63.7 MHz at ss (limit >= 50 MHz): met; pm worst 83.86 deg at ff (limit >= 55.00 deg): met
```

Against the schematic, the extracted layout costs 12 % (ss) to 20 % (ff) of the UGF and 19.6 (ss) to 21.4 deg
(tt) of phase margin; the DC gain moves by 0.02 dB and the noise densities by at most 1 %.

The amplifier was first sized on the schematic, then resized against the extracted layout: the extracted
outputs carry about 120 fF (80 fF of it the integrating caps' bottom plates), the first-stage outputs about
37 fF, the summing nodes about 31 fF (before the common-centroid input pair; with it the summing nodes carry
about 38 fF). The chosen sizes put the loop's crossover where the loop gain still falls
steeply, so that UGF depends less on the nulling zero and on the bias current: at ibias -20 % the ss UGF was
39 MHz against 32 MHz for a 110 uW alternative (both on the layout before the common-centroid input pair, runs not
recorded) that also met both rows at nominal bias; this design takes 125 uW at tt, 5 uW above the 120 uW aim per
amplifier.

Known margins and risks: the CMFB loop's phase margin is the tightest (58 deg at ff in the run above, 53 deg on
the layout before the common-centroid input pair: it moves with the capacitance on its nodes); the UGF moves with
the bias current (about ibias^1.8), so the bias generator's spread matters; the cross corners (ss FETs with low
R, ff FETs with high R) are outside the specification's corners and were estimated on the schematic only
(ss/low R: about 46 MHz, run not recorded); mismatch (Monte Carlo) was not run.

## SG13G2

The same generator (`irtad/cells/integrator/generator.py`) draws the cell on SG13G2 at 1.2 V with the kit's
sg13_lv_nmos, sg13_lv_pmos, rhigh and cap_cmim; what differs per kit is chosen by `params_for()` from the kit's
name, and the reasons for each SG13G2 choice (with the scratch runs behind them) are in the module's docstring,
section SG13G2. The pins are the same, in the same order (`tests/test_integrator_kits.py` compares the two
kits' `.subckt` lines). Device lines are written in the kit's convention, sizes in micrometres with the `u`
suffix, one finger per unit and `m` for multiplicity, e.g.
`xamp_xm1 xamp_d1a sump xamp_tail vss sg13_lv_nmos w=5u l=0.5u ng=1 m=6` and `xrip inp sump vss rhigh w=0.5u
l=20.31u m=1`.

R and C per side are synth's CIFB values for SG13G2 (`tests/cases/synth/cifb.toml`, read by the generator):
66.1 kOhm (one rhigh segment, l = 20.31 um) and 34.2 pF (six MIM units of 61.61 x 61.61 um). The amplifier keeps
SKY130's two-stage structure (nfet input pair, pfet loads on the first stage's own common mode, pfet common source,
CMFB into nfet sinks, Miller caps with nulling resistors) and adds, as parameters of the same generator:

| devices | what they do | size (um) |
|---|---|---|
| XMB0 | diode taking the 5 uA bias current | nmos 2 x (2/4) |
| XM0, XM0C | first-stage tail (about 26 uA) and its cascode; gate vtc from the diode XMTD (1/8) fed by XMTP | 11 x (2/4); 5 x (5/1) |
| XM1, XM2 | input pair, weak inversion, short for little gate capacitance | nmos 6 x (5/0.5) |
| XM1C, XM2C | cascodes on the pair (telescopic first stage); gate vcas from the diode XMCD (2/4) standing on the tail node, fed by XMCP | nmos 3 x (5/0.5) |
| XM3, XM4 / XM3B, XM4B | loads: gates on cm1 (about 9 uA) / fixed at vbp (about 2.6 uA) | pmos 2 x (3.5/0.35) / 1 x (2/2) |
| XRCA, XRCB, XCBA, XCBB | first-stage CM sense, 1 MOhm per side, with 50 fF MIM bypass caps | 8 x rhigh 38.5; MIM 5.72 |
| XM5, XM6 | second stage, pfet common source, about 33 uA per side | pmos 7 x (3.5/0.35) |
| XM7B, XM8B | sinks driven by the CMFB (no fixed sinks) | nmos 13 x (2/2) |
| XCCA/XMZA/XRZA (and B) | Miller cap 0.5 pF in series with an nfet in triode (gate at vdd) and 3.5 kOhm of rhigh | MIM 18.2; nmos 4/0.5; rhigh 0.98 |
| XRSA, XRSB, XCSA, XCSB | output CM sense, 500 kOhm per side, with 25 fF bypass caps | 4 x rhigh 38.5; MIM 4.03 |
| XMC1..XMC7 | CMFB error amplifier as on SKY130, error pair 4/1 | see the generator |

### Figures on the schematic

Run: `taskset -c 0,1 env PYTHONPATH=$PWD python -m irtad.cli measure --pdk ihp-sg13g2 --cell integrator --corners
tt,ss,ff --view schematic --build build` on commit 65b7396 (branch h-amp; the schematic written first by
`generator.schematic`, since `irtad gen` on this kit also writes a layout script, which has no SG13G2 writer yet),
ibias 5 uA, corners as the specification gives them (tt 1.20 V 27 C; ss 1.08 V 125 C with res_wcs, cap_wcs; ff
1.32 V -40 C with res_bcs, cap_bcs). Every figure below is from that run; all 78 independent checks agree.

```
integrator on ihp-sg13g2 (schematic view), commit 65b7396
run: irtad measure --pdk ihp-sg13g2 --cell integrator --corners tt,ss,ff --view schematic --build build
sources sha256 c13bb892ff796c2cd5f96a3740fccfe8e1bd1d16c98b6d15eda75fa5929b4136; netlist build/ihp-sg13g2/integrator/integrator.spice sha256 6b02b2b86969ef5ceecef7e7a7c3cf50b4c0061dd299dae96e752bd3e7a063c1
figure                                  tt            ss            ff     worst
--------------------------------------------------------------------------------
dc_gain                           63.00 dB      59.66 dB      65.10 dB        ss
ugf                                108 MHz      78.6 MHz       135 MHz        ss
pm                               92.19 deg     99.55 deg     83.97 deg        ff
pm_min                           92.19 deg     99.55 deg     83.97 deg        ff
ugf_tian                           108 MHz      78.6 MHz       135 MHz        ss
pm_tian                          92.38 deg     99.78 deg     84.12 deg        ff
dc_gain_slope                     63.00 dB      59.73 dB      65.08 dB        ss
cmfb_ugf                          8.42 MHz      6.77 MHz      10.6 MHz        ss
cmfb_pm                          70.09 deg     63.77 deg     66.77 deg        ss
cm_all_ugf                         137 MHz      85.6 MHz       191 MHz        ss
cm_all_pm                       112.53 deg    122.20 deg    108.06 deg        ff
idd                                 111 uA        111 uA        110 uA        ss
power                               139 uW        125 uW        152 uW        ff
outcm                               600 mV        551 mV        651 mV
vn_1k                          376 nV/rtHz   492 nV/rtHz   294 nV/rtHz        ss
vn_1M                          254 nV/rtHz   365 nV/rtHz   158 nV/rtHz        ss
vn_int_25k                         38.5 uV       50.3 uV       30.1 uV        ss
independent checks: all 78 agree
row 1: dc_gain worst 59.66 dB at ss (limit >= 50.00 dB): met
row 2: ugf worst 78.6 MHz at ss (limit >= 50 MHz): met; pm worst 83.97 deg at ff (limit >= 55.00 deg): met
```

| | tt | ss | ff |
|---|---|---|---|
| dc_gain (dB) | 63.00 | 59.66 | 65.10 |
| ugf (MHz, Middlebrook) | 108 | 78.6 | 135 |
| pm / pm_min (deg) | 92.19 / 92.19 | 99.55 / 99.55 | 83.97 / 83.97 |
| idd (uA, vdd pin; plus 5 uA into ibias) | 111 | 111 | 110 |
| power (uW, supply x (idd + ibias)) | 139 | 125 | 152 |
| gain at the synth swing, 0.5 V diff peak, outp above / below outn (dB) | 62.16 / 62.16 | 58.28 / 58.28 | 64.43 / 64.43 |

The swing gains are from `irtad.cells.integrator.measure.run_swing` on the same netlist and commit at each corner
(`tests/test_synth_swing.py` runs the same on both kits' schematics); every swing check agreed (each bench
reached +-0.5 V within 6 mV, AC ratio against DC slope within 0.36 dB), and row 1 holds at every corner and sign, least
58.28 dB at ss.

What else was run on this design (scratch runs on the same sizes, netlist sha256 6b02b2b8..., not part of the
flow):
- Power-up: the power-up bench on the schematic with its device lines in 12 random orders (seeds 0 to 11) at tt,
  ss and ff: all 36 runs settled at the balanced point (output CM 0.6002 / 0.5514 / 0.6510 V, DM below 4e-11 V).
- Expected layout parasitics: with 200 fF added on each output (the integrating caps' Metal5 bottom plates, about
  160 fF from the kit's Magic extraction file plus fringe), 30 fF on the first-stage outputs and the summing nodes,
  20 fF on cm1 and scm and 10 fF on the Miller nodes: ugf 92 / 69 / 113 MHz, pm 73 / 81 / 65 deg, cmfb_pm
  65 / 58 / 62 deg at tt / ss / ff. This is an estimate, not an extraction; the extracted view is not run.
- The bias current: at ibias 4 uA (-20 %) the ss ugf fell to 51 MHz (48 MHz with the parasitics above); at 6 uA
  it rose to 143 MHz and the power to 167 uW at tt (ss ugf 51 / 79 / 143 MHz at 4 / 5 / 6 uA: about ibias^2 below
  the nominal current, steeper above). The bias generator's spread matters, as on SKY130.
- The planted fault 'input pair W quartered' (`tests/faults/input_pair_w_quartered.patch`, its context now the
  generator's new M1/M2 lines) on SG13G2's schematic: ugf 62 / 38 / 82 MHz at tt / ss / ff (row 2 missed at ss),
  dc_gain 60.2 / 57.7 / 61.8 dB (row 1 still met, as on SKY130).

Not done here, and known risks: the layout, DRC, LVS and extraction (other helpers' work); the noise is high
against synth's SG13G2 target for the first amplifier (vn_int_25k 38.5 uV at tt against 6.35 uV; the short input
pair and first-stage loads carry 1/f noise, and the rhigh bodies add thermal noise on this kit); the tail cascode
is barely saturated at ss (Vds 43 mV; the generator's docstring); mismatch (Monte Carlo) and the cross corners were
not run; the ugf depends on the output common mode through the nulling nfet (in scratch runs of an earlier
sizing, nulling nfet 5/0.5 and other sink sizes, with the parasitics above: ss ugf 62 to 84 MHz as the output CM
moved over 0.555 to 0.622 V), which the CMFB holds within 11 mV of vcm here.

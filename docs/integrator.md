# The integrator on SKY130: design notes

The active-RC integrator is the central cell of both modulators. This page says how the cell is built, how it is
measured, and what its figures depend on. The figure table of a run is in
`build/sky130A/integrator/reports/figures.txt` (each table names its command and commit); the table below is
copied from the run it names.

## Circuit

Pins: `inp inn sump sumn outp outn vcm ibias vdd vss`. Input resistors R (inp->sump, inn->sumn, one xhigh_po
segment of l = 13.59 um: 100 kOhm at tt) and integrating capacitors C (sump--outn, sumn--outp, five parallel MIM
units of 27.24 x 27.24 um: 7.5 pF at tt) around a fully differential two-stage amplifier:

| devices | what they do | size (um) |
|---|---|---|
| XMB0 | diode that takes the bias current flowing into `ibias` (5 uA) | nfet 4 x (2/2) |
| XM0 | first-stage tail, 3 x ibias | nfet 12 x (2/2) |
| XM1, XM2 | input pair, weak inversion, large W*L for 1/f noise | nfet 6 x (5/1) |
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
integrating cap that closes the DC loop (a short at DC, open for every AC figure). Each prints the operating
point it ran at, and the flow requires it to equal the op bench's.

| figure | bench | independent check (must agree) |
|---|---|---|
| dc_gain | AC ratio (outp-outn)/(sump-sumn) at 1 Hz | DC transfer slope with the summing nodes driven open loop, within 1 dB |
| ugf, pm | differential loop gain, Middlebrook's double injection at the input-pair gates (loop-probe variant) | Tian's probe at the same break, within 10 % and 5 deg |
| cmfb_ugf, cmfb_pm | CMFB loop broken between the sense node and the error-amplifier gate, Tian | Middlebrook at the same break |
| cm_all_ugf, cm_all_pm | every common-mode loop broken at once at the second-stage drains, Tian (catches the positive-feedback path through the integrating caps and the tail) | Middlebrook at the same break |
| idd, power | operating point, supply pin | the sum of every other pin's current, within 1 % |
| vn_1k, vn_1M, vn_int_25k | `.noise` referred to the differential input inp-inn (includes the two input resistors) | vn_1k: output noise over the transfer of a separate AC analysis, within 2 % |

## Figures after extraction

Run: `irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff --view extracted` in the flow test of the
CI run of commit baf630a on a fresh clone (`tests/test_cells.py`; no Monte Carlo, no seed involved), ibias 5 uA:

```
integrator on sky130A (extracted view), commit baf630a
run: irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff --view extracted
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
vn_int_25k                         24.9 uV       27.5 uV       23.9 uV        ss
cell area: 153.7 x 142.4 um = 0.0219 mm2 (layout bounding box)
row 1: dc_gain worst 63.88 dB at ss (limit >= 50.00 dB): met
row 2: ugf worst 56.3 MHz at ss (limit >= 50 MHz): met; pm worst 63.12 deg at ff (limit >= 55.00 deg): met
```

The amplifier was first sized on the schematic, then resized against the extracted layout: the extracted
outputs carry about 120 fF (80 fF of it the integrating caps' bottom plates), the first-stage outputs about
37 fF, the summing nodes about 31 fF (before the common-centroid input pair; with it the summing nodes carry
about 38 fF). The chosen sizes put the loop's crossover where the loop gain still falls
steeply, so that UGF depends less on the nulling zero and on the bias current: at ibias -20 % the ss UGF was
39 MHz against 32 MHz for a 110 uW alternative (both on the layout before the common-centroid input pair) that also met both rows at nominal bias; this design takes
125 uW at tt, 5 uW above the 120 uW aim per amplifier.

Known margins and risks: the CMFB loop's phase margin is the tightest (58 deg at ff in the run above, 53 deg on
the layout before the common-centroid input pair: it moves with the capacitance on its nodes); the UGF moves with
the bias current (about ibias^1.8), so the bias generator's spread matters; the cross corners (ss FETs with low
R, ff FETs with high R) are outside the specification's corners and were estimated on the schematic only
(ss/low R: about 46 MHz); mismatch (Monte Carlo) was not run.

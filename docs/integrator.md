# The integrator on SKY130 and SG13G2: design notes

The active-RC integrator is the central cell of both modulators. This page says how the cell is built, how it is
measured, and what its figures depend on. The figure tables of a run are in
`build/sky130A/integrator/reports/figures_<topology>.txt` (extracted view, one per topology's load) and
`figures_schematic_<topology>.txt` (schematic view); each names its command, commit, load and the hashes of its
sources and netlist. The tables below are copied from the run they name, and each says which load it was taken with.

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
devices have their finger centroid on the cell's axis; netgen counts the six equal units of both halves against the
schematic's m=6);
the other matched pairs mirrored about the vertical axis (loads, second stage, sinks, Miller caps, input
resistors, integrating caps); each terminal on its own metal2 stub into a routing channel where every net has a
metal3 track, metal4 trunks between channels; every internal net labelled, ports labelled in pin order. The
common centroid is one-dimensional (one NMOS row); a 2-D arrangement would need a second NMOS row with its own
channel. The loads XM3B/XM4B (m=4) were tried with the same hint and left mirrored: it added about 7 fF on a
first-stage output and cost about 1.5 deg of phase margin at every corner. The second stage (m=5) and the sinks
(m=9) have an odd finger count and stay mirrored. Not yet drawn: shields on the summing nodes (the requirements' layout check
of the shields is not built).

## Benches and figures

All benches (`irtad/cells/integrator/benches/`) run the cell with one topology's load on each output to an AC
ground at the common mode (section "Each topology's load"; until commit dd89b17, 400 kOhm per side, a load no
topology has), inputs at vcm = vdd/2, an ideal 5 uA into `ibias`, and a 1e12 H inductor across each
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

Row 2 of the specification holds pm, cmfb_pm and cm_all_pm each to its 55 deg: the amplifier is fully differential,
and its common-mode loops are loops of the amplifier as much as the differential one. Each margin is the one at the
first fall of |T| through 1; a common-mode loop gain's later crossings are reduced by the bench but not judged (on
SG13G2 with the CIFB load at ss the all-CM loop gain crosses three times, least margin 128.95 deg, Tian). The
common-mode crossovers (cmfb_ugf, cm_all_ugf) are printed and not judged: row 2's 50 MHz is the signal path's. Before
commit 14199ca cmfb_pm and cm_all_pm were printed and judged by nothing (the case c-cmfb-margin: the CMFB error pair at
m = 12 on SKY130 gave 28 deg at ff with every row met); the planted fault cmfb_pair_m12 on each kit now holds the gate.

| figure | bench | independent check (must agree) |
|---|---|---|
| dc_gain | AC ratio (outp-outn)/(sump-sumn) at 1 Hz | DC transfer slope with the summing nodes driven open loop, within 1 dB: the mean slope of the fine sweep's steps next to the balance point that lie on one smooth curve (at least 8 of 11, the step across the balance point among them; else no figure, and the flow fails). A sweep point ngspice converges on another branch of the circuit's equations is left out: such points made the whole sweep's least-squares line read 1.6 dB low on the CI's extraction of commit c3d64bb (SKY130, ss_hl_lv_cold, CIFF load). At that corner and several other SKY130 cross corners ngspice's Newton iteration from the previous sweep point fails at nearly every point, more iterations (itl2 up to 5000) do not help, and gmin stepping finds each point afresh; the cause was not found. Which points land elsewhere changes with the last digit of two extracted capacitances (the CI's extraction at commit c3d64bb and this machine's at 26bb461, of the same layout, differed in no other netlist line). The itl2 runs: that corner's dc_gain_slope deck from the CI's extraction, run in ngspice with its own .spiceinit: 75 of the run's 123 operating points (the op and both sweeps) needed gmin stepping as it is, 75 with itl2 = 500 or 5000 added, 51 with itl1 = itl2 = 500. Later scratch runs of the fs_hh_hv_cold deck (this machine's extraction at 26bb461, CIFF load, the bench of that commit): all 123 points needed gmin stepping as it was, and also with abstol = 1e-10, gmin = 1e-15 or without rshunt; with the xhigh_po resistors replaced by linear ones (a diagnostic, not the kit's model) still 123, and with those and the bench's .nodeset left out 45 (37 s against 79 s, the same slope to 4 digits). The nodeset is kept (it chooses the operating point the flow needs, "The operating point" in measure.py); this was not followed further. |
| ugf, pm | differential loop gain, Middlebrook's double injection at the input-pair gates (loop-probe variant) | Tian's probe at the same break, within 10 % and 5 deg |
| cmfb_ugf, cmfb_pm | CMFB loop broken between the sense node and the error-amplifier gate, Tian | Middlebrook at the same break, within 10 % and 5 deg |
| cm_all_ugf, cm_all_pm | every common-mode loop broken at once at the second-stage drains, Tian (catches the positive-feedback path through the integrating caps and the tail) | Middlebrook at the same break, within 10 % and 5 deg |
| pm_min | the least margin over every unity crossing of both differential loop gains | recomputed in Python from the loop-gain points both benches write, within 0.5 deg |
| idd | operating point, supply pin | the sum of every other pin's current, within 1 % |
| power | supply times (vdd pin current + bias current) | the supply source's own current, within 1 %; the settled power-up transient, within 1 % |
| outcm | operating point | the settled power-up transient (`powerup.cir`), within 1 mV |
| vn_1k, vn_1M | `.noise` referred to the drive source Vd, which the bench's drive makes equal to the differential input inp-inn | the output noise over the transfer (outp-outn)/(inp-inn) that a separate AC analysis measures at the cell's pins at the same frequency, within 2 %: a drive that does not give inp-inn = Vd fails it (up to commit cd89b79 the transfer was taken from Vd, so that a drive at half its gain doubled every figure and the check agreed; planted fault noise_drive_halved, case c-noise-referral). The flow test also holds the extracted CIFB figures to that case's independent bench within 2 %. |
| vn_int_25k | ngspice's `inoise_total` over 0.995 Hz to 25 kHz at 400 points/decade | a trapezoid in Python of (output noise / transfer at the pins)^2 at 20 points/decade over the same band, within 2 % |

What the noise figures hold, and what they leave out (the noise bench's header lists each element):
- In: every FET's channel thermal and flicker noise and the noise of its model resistances; the two load
  resistors (as the next stage's input resistors would be); the wiring resistors of an extracted netlist; the two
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

## Each topology's load

The cell is the modulator's first integrator. What its outputs drive is set by the topology's loop filter, whose
components synth writes per kit into `tests/cases/synth/<topology>.toml` (`[kit.<kit>.components]`): in CIFB the
second integrator's input resistor r2; in CIFF r2 and, in parallel, the feed-forward capacitor c_ff1 = f1 x c3 into
the third integrator's virtual ground (README, "Loop synthesis": CIFF's weighted sum is formed by capacitors into that
node). Every bench puts one topology's load on each output, to an AC ground at vcm that stands for the next
integrators' virtual grounds, taken as ideal (the most the load can be; their finite loop gain at the crossover is
not modelled); `irtad/cells/integrator/load.py` reads the values and `irtad measure` runs the benches once per
topology into `results_<topology>.json`. Rows 1 and 2 are judged per topology from that topology's run only, and a
results file whose load is no longer the one synth's file gives is not judged at all.

| kit | CIFB: r2 | CIFF: r2, c_ff1 |
|---|---|---|
| SKY130 | 87.21 kOhm | 90.12 kOhm, 14.25 pF |
| SG13G2 | 66.07 kOhm | 68.75 kOhm, 19.85 pF |

The cell's own R and C are those of section "Circuit" (SKY130) and of section "SG13G2" (synth's CIFB values) for
both loads; the CIFF first integrator's own R and C are not drawn.

Run: the flow test `tests/test_cells.py` in the CI run of commit ea5d459 on a fresh clone (`HOME=$(mktemp -d)
CI=true bash .ci/run`, 6 cores; no Monte Carlo, no seed involved), ibias 5 uA, corners as the specification gives
them; `irtad measure --pdk <kit> --cell integrator --corners tt,ss,ff --view extracted --topology <topology>`. All 78
independent checks agree in each of the four runs. The gain at the synth swing (flow test, both views, each load)
holds row 1 at every corner and sign in the same CI run; its figures were not copied here (the README, section
"Loop synthesis", tables the extracted view's least gain at the swing for each kit and load, from a later run, and
the flow test holds that table to its own figures).

| extracted, tt / ss / ff | SKY130, CIFB load | SKY130, CIFF load | SG13G2, CIFB load | SG13G2, CIFF load |
|---|---|---|---|---|
| dc_gain (dB) | 59.55 / 58.28 / 59.74 | 59.72 / 58.45 / 59.92 | 59.39 / 55.73 / 61.74 | 59.55 / 55.89 / 61.89 |
| ugf, Middlebrook (MHz) | 71.1 / 53.6 / 80.4 | 12.7 / 10.5 / 14.6 | 85.4 / 62.3 / 104 | 13.8 / 10.5 / 17.2 |
| ugf, Tian (MHz) | 70.9 / 53.3 / 80.1 | 12.7 / 10.5 / 14.6 | 85.5 / 62.4 / 105 | 13.8 / 10.5 / 17.2 |
| pm, Middlebrook (deg) | 75.53 / 85.31 / 64.83 | 20.63 / 23.12 / 18.16 | 77.12 / 85.82 / 70.21 | 23.02 / 26.52 / 19.99 |
| cmfb_pm (deg) | 67.96 / 73.87 / 60.78 | 79.50 / 80.73 / 78.69 | 66.57 / 60.62 / 63.16 | 80.76 / 82.45 / 76.83 |
| cm_all_ugf (MHz) | 100 / 87.2 / 109 | 2.1 / 1.65 / 2.37 | 55.5 / 4.41 / 74.5 | 1.55 / 1.06 / 2.07 |
| cm_all_pm (deg) | 88.39 / 88.82 / 90.92 | 92.33 / 98.38 / 88.68 | 117.29 / 138.20 / 112.78 | 87.50 / 93.54 / 82.73 |
| power (uW) | 125 / 123 / 122 | 125 / 123 / 122 | 138 / 125 / 151 | 138 / 125 / 151 |
| vn_int_25k (uV) | 24.2 / 26.8 / 23.3 | 24.2 / 26.8 / 23.3 | 37.6 / 49 / 29.5 | 37.6 / 49 / 29.5 |
| row 1 / row 2 | met / met | met / MISSED | met / met | met / MISSED |

An independent probe (the case c-row2-load, `tests/fixtures/c-row2-load/loads.toml`: Middlebrook's double injection
at the input pair's gates of the extracted netlists, run outside the project) gave 70.9 / 53.4 / 80.2 MHz and 75.4 /
85.2 / 64.6 deg for SKY130 CIFB, 12.7 / 10.5 / 14.6 MHz and 20.6 / 23.1 / 18.2 deg for SKY130 CIFF, 83.8 / 61.2 / 102.4
MHz and 77.4 / 86.1 / 70.3 deg for SG13G2 CIFB, 13.6 / 10.4 / 17.0 MHz and 23.4 / 26.8 / 20.5 deg for SG13G2 CIFF: within
2.1 % and 0.6 deg of the table. The flow test holds the case's verdicts and figures against the project's runs
(within the UGF and PM tolerances of the figures' own independent checks, 10 % and 5 deg).

What the figures say:
- CIFB: rows 1 and 2 hold on both kits, with less margin than the 400 kOhm runs below printed: the DC gain is 5.6 dB
  lower on SKY130 (the second stage's output resistance now in parallel with 87 kOhm), 4.3 dB at ss on SG13G2; the
  UGF at ss 2.7 MHz (SKY130) and 4.1 MHz (SG13G2) lower, the phase margin at ff 1.7 and 2.0 deg higher.
- CIFF: row 2 is missed on both kits, both terms at every corner; row 1 holds. c_ff1 (14.25 pF on SKY130, 19.85 pF on
  SG13G2) sits on the second stage's output: the output pole falls to about gm2 / c_ff1, a few MHz, and the loop
  crosses unity above it with 18 to 27 deg of margin. Holding 50 MHz with 55 deg would need that pole near twice the
  crossover, a second-stage gm of about 2 pi x 100 MHz x 14.4 pF = 9 mS per side on SKY130: at this kit's gm/Id of
  10 to 15 /V some 0.6 to 0.9 mA per side, over 2 mW at 1.8 V against row 5's 600 uW for the whole modulator (an
  estimate from these figures, not a sized design). The load is synth's choice of impedance level: c3 = 16.4 pF
  with r3 = r_in on SKY130, and c_ff1 = f1 x c3. A third integrator scaled to a higher impedance (r3 up, c3 and with it
  c_ff1 down by the same factor; its noise is shaped by the first two stages' gain), or a summing stage in place of
  the capacitive sum, is the way to a CIFF first integrator that holds row 2; either changes CIFF's coefficient files
  and the loop and is not done here. The CIFF row 2 stands on the unmet list with the figures above.
- With the CIFF load the common-mode loops also drive c_ff1: cmfb and all-CM crossings fall to 1 to 2.4 MHz, with their
  margins up (77 to 98 deg). On SG13G2 with the CIFB load the all-CM loop gain's first fall through unity is at 4.41 MHz
  at ss against 55.5 MHz at tt (the loop gain crosses unity more than once there); this was not looked into further.
- The planted fault 'input pair W quartered' is measured with the CIFB load (`tests/test_faults.py`): with the CIFF
  load the product itself misses row 2, so a miss there would not tell the fault from the product. It is measured on
  the copy's schematic view with the benches of rows 1 and 2 only (README, "Tests and gates": CI's time); until
  commit 17482bc it was measured after extraction with every bench.

## Figures after extraction, and on the schematic, with the former 400 kOhm load

The tables of this section and of section SG13G2 were taken with 400 kOhm per side on the outputs, the benches' load
until commit dd89b17; it is neither topology's, and the rows are no longer judged on it. They stay for the design
history (sizing, parasitics, margins); the figures that hold rows 1 and 2 are in section "Each topology's load".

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

Known margins and risks: the CMFB loop's phase margin is the tightest (58 deg at ff in the run above, 53 deg on the
layout before the common-centroid input pair: it moves with the capacitance on its nodes; it is held to row 2's 55
deg, section "Benches and figures" above, and misses it at the cross corners with the CIFB load: least 30.11 deg
at sf_hl_lv_cold on SKY130 and 47.52 deg at ss_ll_lv_cold on SG13G2 (the kits' survey records, `irtad survey
--record` at commits 7db36de and b42b61d, no seed; the flow gives the same at those cross corners), section "The
cross corners"); the UGF moves with the bias current (about ibias^1.8), so the bias generator's
spread matters; mismatch (Monte Carlo) was not run. The cross corners (FET corners with the opposite R and C
corners, and supply and temperature apart from the FET corner's) were first estimated on the schematic only (ss with
low R: about 46 MHz, run not recorded); they are now measured on the extracted view at the specification's cross
corners: section "The cross corners" below.

## SG13G2

The same generator (`irtad/cells/integrator/generator.py`) draws the cell on SG13G2 at 1.2 V with the kit's
sg13_lv_nmos, sg13_lv_pmos, rhigh and cap_cmim; what differs per kit is chosen by `params_for()` from the kit's
name, and the reasons for each SG13G2 choice (with the scratch runs behind them) are in the module's docstring,
section SG13G2. The pins are the same, in the same order (`tests/test_integrator_kits.py` compares the two
kits' `.subckt` lines). Device lines are written in the kit's convention, sizes in micrometres with the `u`
suffix, one finger per unit and `m` for multiplicity, e.g.
`xamp_xm1 xamp_d1a sump xamp_tail vss sg13_lv_nmos w=5u l=0.5u ng=1 m=6` and `xrip inp sump vss rhigh w=0.5u
l=20.31u m=1`.

R and C per side are synth's CIFB values for SG13G2 (`tests/cases/synth/cifb.toml`, which only synth's reference
run writes, README "Commands"; read by the generator, which refuses with one line a file synthesised at another fs
or bw or without the SG13G2 part):
66.1 kOhm (one rhigh segment, l = 20.31 um) and 34.2 pF (six MIM units of 61.61 x 61.61 um). The amplifier keeps
SKY130's two-stage structure (nfet input pair, pfet loads on the first stage's own common mode, pfet common source,
CMFB into nfet sinks, Miller caps with nulling resistors) and adds, as parameters of the same generator:

| devices | what they do | size (um) |
|---|---|---|
| XMB0 | diode taking the 5 uA bias current | nmos 2 x (2/4) |
| XM0, XM0C | first-stage tail (about 26 uA) and its cascode; gate vtc from the diode XMTD (1/8) fed by XMTP | 11 x (2/4); 5 x (5/1) |
| XM1, XM2 | input pair, weak inversion, short for little gate capacitance | nmos 6 x (5/0.5) |
| XM1C, XM2C | cascodes on the pair (telescopic first stage); gate vcas from the diode XMCD (2/4) standing on the tail node, fed by XMCP | nmos 3 x (5/0.5) |
| XM3, XM4 / XM3B, XM4B | loads: gates on cm1 (about 9 uA) / fixed at vbp (about 2.6 uA) | pmos 2 x (4/0.35) / 1 x (2/2) |
| XRCA, XRCB, XCBA, XCBB | first-stage CM sense, 1 MOhm per side, with 50 fF MIM bypass caps | 8 x rhigh 38.5; MIM 5.72 |
| XM5, XM6 | second stage, pfet common source, about 33 uA per side (mirrors XM3: same unit) | pmos 7 x (4/0.35) |
| XM7B, XM8B | sinks driven by the CMFB (no fixed sinks) | nmos 13 x (2/2) |
| XCCA/XMZA/XRZA (and B) | Miller cap 0.66 pF in series with an nfet in triode (gate at vdd) and 3.8 kOhm of rhigh | MIM 21; nmos 4/0.5; rhigh 1.08 |
| XRSA, XRSB, XCSA, XCSB | output CM sense, 500 kOhm per side, with 25 fF bypass caps | 4 x rhigh 38.5; MIM 4.03 |
| XMC1..XMC7 | CMFB error amplifier as on SKY130, error pair 4/1 | see the generator |

Against commit 49413d4 the Miller caps (18.2 um, 0.5 pF), the nulling rhigh (0.98 um, 3.5 kOhm), the loads XM3/XM4 (3.5
um units) and the second stage XM5/XM6 (7 x 3.5 um) changed, after the extracted view showed the phase margin at ff 2.1
deg above row 2's limit (next section). xamp_xm1's W and L and xrip's L are unchanged.

### Figures after extraction

Run: `taskset -c 0,1,2,3 env PYTHONPATH=$PWD python -m irtad.cli run --pdk ihp-sg13g2 --cell integrator --corners
tt,ss,ff --build build` on commit 9c1e6b9 (branch h-amp2): layout by irtad.layout.klayout, the kit's KLayout DRC
without its antenna rules (0 items; that layout broke 24 antenna items, next section, and the DRC step did not run
them then) and LVS (netlists match, no port or parameter mismatch), Magic's extraction (2286 R, 1219 C), then the benches
on the extracted netlist; ibias 5 uA, corners as the specification gives them (tt 1.20 V 27 C; ss 1.08 V 125 C with
res_wcs, cap_wcs; ff 1.32 V -40 C with res_bcs, cap_bcs). All 78 independent checks agree. (`irtad run` ended with exit
status 3 in that build folder only because it held no SKY130 results; a run now judges only the rows once met of its own
kit and cell, and `irtad unmet` all of them: README, "Set-up: the two commands".)

```
integrator on ihp-sg13g2 (extracted view), commit 9c1e6b9
run: irtad measure --pdk ihp-sg13g2 --cell integrator --corners tt,ss,ff --view extracted --build build
sources sha256 15eff684bbf7dec2c78c687bbd4c6636d3a0268c933c8b2157a3ab2a6a68f1f8; netlist build/ihp-sg13g2/integrator/integrator_pex.spice sha256 2e5cb9c2eb6167eb20a02d134924bbd3d3af030ceb39cadd7f199e81e784e234
figure                                  tt            ss            ff     worst
--------------------------------------------------------------------------------
dc_gain                           63.45 dB      60.06 dB      65.59 dB        ss
ugf                               88.8 MHz      66.4 MHz       107 MHz        ss
pm                               74.58 deg     82.68 deg     68.24 deg        ff
pm_min                           74.58 deg     82.68 deg     68.24 deg        ff
ugf_tian                            89 MHz      66.5 MHz       107 MHz        ss
pm_tian                          74.63 deg     82.75 deg     68.28 deg        ff
dc_gain_slope                     63.45 dB      60.13 dB      65.56 dB        ss
cmfb_ugf                          5.42 MHz      4.46 MHz      6.77 MHz        ss
cmfb_pm                          62.28 deg     55.05 deg     59.75 deg        ss
cm_all_ugf                          58 MHz      38.9 MHz      76.7 MHz        ss
cm_all_pm                       113.33 deg    122.86 deg    109.74 deg        ff
idd                                 110 uA        111 uA        109 uA        ss
power                               138 uW        125 uW        151 uW        ff
outcm                               601 mV        552 mV        652 mV
vn_1k                          368 nV/rtHz   479 nV/rtHz   288 nV/rtHz        ss
vn_1M                          255 nV/rtHz   366 nV/rtHz   160 nV/rtHz        ss
vn_int_25k                         37.6 uV         49 uV       29.5 uV        ss
cell area: 325.3 x 285.9 um = 0.0930 mm2 (layout bounding box)
independent checks: all 78 agree
```

| | tt | ss | ff |
|---|---|---|---|
| dc_gain (dB) | 63.45 | 60.06 | 65.59 |
| ugf (MHz, Middlebrook) | 88.8 | 66.4 | 107 |
| pm (deg) | 74.58 | 82.68 | 68.24 |
| cmfb_pm (deg) | 62.28 | 55.05 | 59.75 |
| power (uW) | 138 | 125 | 151 |
| gain at the synth swing, 0.5 V diff peak, outp above / below outn (dB) | 62.60 / 62.58 | 58.69 / 58.67 | 64.90 / 64.89 |
| on commit 49413d4: ugf (MHz) / pm (deg) / cmfb_pm (deg) | 88.2 / 64.7 / 56.8 | 66.6 / 72.7 / 46.7 | 108 / 57.1 / 54.9 |

The swing gains are from `irtad.cells.integrator.measure.run_swing` on the same extracted netlist (commit 1df02c5,
whose only change to 9c1e6b9 is the ngspice runner's rule below): all 18 swing checks agree (each bench reached +-0.5 V
within 7.7 mV, AC ratio against DC slope within 0.10 dB); row 1 holds at every corner and sign, least 58.67 dB at ss.
On 9c1e6b9 itself the runner refused the bench dc_gain_swing (outp above outn) at ff: in its operating-point search
dynamic gmin stepping failed and true gmin stepping completed, which the runner then took as an error (it accepted only
source stepping as a recovery; `irtad.ngspice`, GMIN_FAILED, now accepts a later method's completion in the same
search; its case is `tests/cases/ngspice/gmin_true_recovered.txt`).

Cell area 325.3 x 285.9 um = 0.0930 mm2 (0.0912 mm2 on 49413d4; the wider second stage).

Power-up (scratch runs of the powerup bench, not part of the flow): on the extracted netlist with its element lines in
8 random orders (seeds 0 to 7) at tt, ss and ff, all 24 runs settled at the balanced point (output CM 0.6008 / 0.5520 /
0.6515 V, DM -26 to -9 uV); on the schematic in 12 orders (seeds 0 to 11), all 36 runs (0.6005 / 0.5518 / 0.6512 V, DM
below 3e-11 V).

Operating point. On the first layout of this sizing (nulling rhigh 1.1 um and the second stage as 8 x 3.5 um,
uncommitted on 49413d4; its loop figures were within 3 MHz and 1.1 deg of those above) the op bench's search at ff on
the extraction failed by every method and ended in ngspice's transient operating point, which the runner refuses; that
point was not a DC solution (summing nodes' CM 0.6620 V against the outputs' 0.6518 V, which the bench's 1e12 H DC
feedback shorts). The same deck found the point directly with `.option gminsteps=0` or without its nodeset (output CM
0.6523 V, power 151.8 uW). The nulling rhigh was set to 1.08 um (commit b9211ae, second stage still 8 x 3.5 um: the
whole flow passed, ugf 89.4 / 67.1 / 108 MHz, pm 74.33 / 82.32 / 68.06 deg), then the second stage to 7 x 4 um, the
loads' unit (9c1e6b9, above); both extractions converged in every bench of the flow. The search stayed fragile: on
the planted-fault copy 'input pair W quartered' of this sizing (CI run of commit a81608e) the dc_gain bench at tt
failed by every method. That deck converged directly with Newton's iteration limit (ngspice's itl1, default 100)
raised to 200, 300 or 500, all to one point (output CM 0.598125 V, dc_gain 60.6406 dB), and with `noopiter` or without
the nodeset to the same point; with `gminsteps=0` it ended elsewhere (output CM 0.5827 V). Every SG13G2 run now has
itl1 = 500 (the kit file's [models] ngspice_options, with this reason); the flow test and the quartered-pair fixture
then passed on commit 574fa50 with the figures above unchanged. When the common-mode loops' benches joined the cross
corners (commit 14199ca), the all-CM benches found no operating point at ss_hl_lv_cold on two of five extractions of
the same cell (their terminal names, and so the matrix order, differ from one extraction to the next), and with the
nodeset changed they stopped on "singular matrix" at tt on two others. Every SG13G2 run now also has `noopiter` (the
kit file gives the survey: every bench's operating point on the five extractions, at every corner and cross corner
and both loads, converged with it, each to the same point as without it where that converged). That held until the
MIM plates' TopMetal2 jumpers (next section) changed the extraction a little: the loop-gain benches lg_middlebrook and
lg_tian with the CIFF load at ss_hl_lv_cold then found no point with `noopiter` (gmin and source stepping failed; the
transient operating point after them ran past the bench's 600 s), and found output CM 0.5477 V with the direct Newton
from the nodeset, the point the `noopiter` search reached on the layout before the jumpers and on the new extraction
with every resistor scaled by 0.999 or 1.01 (scratch runs of that bench's operating point). So each SG13G2 run now
tries two searches in turn (the kit file's [models] op_searches, written as ngspice's `optran` arguments): the
`noopiter` search first, and, only where ngspice says it found no operating point or the bench's point is railed, the
direct Newton; neither runs the transient operating point. Every other check of the run is the same whichever search
found its point. SKY130 has two searches too (its kit file says why): ngspice's own first, then the `noopiter`
search, run only where the first finds no point or a railed one. On the CI's extraction of commit 26bb461 the direct
Newton reached railed points at two cross corners the survey added (dc_gain at sf_ll_lv_cold with the CIFB load,
outputs at -0.90 and 1.18 V; the CMFB benches at sf_hl_lv_cold with the CIFF load, a differential output of
-1.56 V); on the survey's extraction it had reached the balanced point there, and the second search reaches it on
both (dc_gain 57.867 dB, cmfb_pm 60.16 deg). A point is refused only for being railed (the check `railed` in
`measure.py`), never for its figure; where the last search's point is railed too the bench is undecided, as before.

### Antenna rules

The layouts of the figures above (commit 9c1e6b9 and before) were checked without the kit's antenna rules: the DRC step
ran `run_drc.py` without `--antenna`. Run later by hand on the product's layout (`run_drc.py --antenna_only` on the GDS of
`make run PDK=ihp-sg13g2`), the antenna deck reported 24 items: Ant.b (cumulative metal over connected gate area, 200,
without a diode) at TopMetal1 and at TopMetal2 on each of the 12 input-pair gates (the two devices of 6 units, drawn as
common-centroid halves), ratio 1538 at the TopMetal1 step. The integrating caps' top plates (TopMetal1, about 22800 um2
per side) are on the virtual-ground nets, which reach only those gates (15 um2 per side) and no diffusion. The writer
now joins every MIM column's top plate to its net through a TopMetal2 jumper (`irtad/layout/klayout_cells.py`,
`cap_cells`): the deck takes each layer's area on the net as connected through that layer and the ones below, so the
plate no longer counts against the gates. The DRC step now runs the antenna rules and counts their items with the
others (README, "The integrator on SG13G2"). On the layout with the jumpers (`irtad run --pdk ihp-sg13g2 --cell
integrator --corners tt,ss,ff`, working tree of 2026-12-20 on commit 910f79e, the change of this section): DRC 0
items with the antenna rules, LVS match, extraction 2285 R and 1219 C (2286 and 1219 before; total C 1235.0 fF
against 1229.4), cell 325.3 x 289.3 um = 0.0941 mm2 (the island above each column, 3.4 um more height). At tt with
the CIFB load (`irtad measure --corners tt`, both layouts measured one after the other): ugf 85.4 -> 85.2 MHz, pm 77.12
-> 76.94 deg, cmfb_pm 66.57 -> 66.68 deg, cm_all_pm 117.29 -> 117.17 deg; dc gain, idd, power and noise unchanged to
the digits printed; at the cross corners no margin moved by more than about 0.2 deg. The figures table above is from
commit 9c1e6b9 and was not made again.

### Where the extraction's phase margin went (commit 49413d4)

Scratch runs of lg_middlebrook (and cmfb_tian) on copies of the extraction of 49413d4
(`build/ihp-sg13g2/integrator/integrator_pex.spice` of that commit), with parts of its parasitics taken out:

| copy of the extraction | pm tt (deg) | pm ff (deg) | ugf ff (MHz) |
|---|---|---|---|
| as extracted | 64.7 | 57.1 | 108 |
| every parasitic C removed | 92.0 | 84.2 | 151 |
| every wiring R shorted | 65.0 | 57.0 | 104 |
| C on outp/outn removed (ground and coupling) | 80.2 | 72.6 | 140 |
| C from outp/outn to vss and vdd removed | 74.6 | 67.0 | 130 |
| C on the first-stage outputs removed | 68.0 | 60.3 | 116 |
| C on the summing nodes removed | 68.1 | 60.5 | 114 |
| C on the Miller and nulling nodes removed | 66.5 | 58.6 | 107 |
| outputs' C to ground moved to the summing nodes (the integrating caps turned over) | | 57.8 | 109 |
| outputs' C halved | | 63.4 | 123 |

The capacitance costs it all, the wiring resistance nothing. Each output carries about 205 fF to ground, 162 fF of it
the integrating caps' Metal5 bottom plates; the first-stage outputs about 8 fF to ground and 30 to 40 fF of coupling,
the summing nodes 33 to 36 fF to ground. Turning the integrating caps over (bottom plate on the summing node) would not
help: at the crossover the 34 pF cap is a short, and the output sees the summing node's capacitance through it. The
loop gain's phase at ff fell from -105 deg at 59 MHz to -152 deg at 187 MHz, against -87 and -103 deg with no parasitic
C. The compensation was therefore resized on copies of the same extraction (device lines edited) before the layout was
redrawn: Miller MIM 20 um alone gave ss 60.9 MHz and ff 65.7 deg (cmfb_pm at ss 52.5 deg); a wider second stage at the
same current (8 x 3.5 um against loads of 4 um) with Miller 21 um gave ss 61.4 MHz, ff 70.3 deg; a longer nulling rhigh
(1.1 um) took the ss crossover back to 68.6 MHz (ff 68.0 deg). The crossover is steep in the nulling resistance (rhigh
1.5 um: ff 142 MHz, 46.9 deg).

### Figures on the schematic

Run: `taskset -c 0,1,2,3 env PYTHONPATH=$PWD python -m irtad.cli measure --pdk ihp-sg13g2 --cell integrator --corners
tt,ss,ff --view schematic --build build` on commit 9c1e6b9 (branch h-amp2), same bias and corners. All 78 independent
checks agree.

```
integrator on ihp-sg13g2 (schematic view), commit 9c1e6b9
run: irtad measure --pdk ihp-sg13g2 --cell integrator --corners tt,ss,ff --view schematic --build build
sources sha256 15eff684bbf7dec2c78c687bbd4c6636d3a0268c933c8b2157a3ab2a6a68f1f8; netlist build/ihp-sg13g2/integrator/integrator.spice sha256 d022787aecb82c750eed438271ad25a9dd8d5762bca4bd8bccdde87805fafa5d
figure                                  tt            ss            ff     worst
--------------------------------------------------------------------------------
dc_gain                           63.33 dB      60.01 dB      65.41 dB        ss
ugf                                105 MHz      74.5 MHz       128 MHz        ss
pm                              103.61 deg    110.37 deg     96.80 deg        ff
pm_min                          103.61 deg    110.37 deg     96.80 deg        ff
ugf_tian                           105 MHz      74.4 MHz       127 MHz        ss
pm_tian                         103.80 deg    110.60 deg     96.94 deg        ff
dc_gain_slope                     63.33 dB      60.08 dB      65.39 dB        ss
cmfb_ugf                           6.9 MHz       5.5 MHz      8.82 MHz        ss
cmfb_pm                          75.97 deg     71.62 deg     72.34 deg        ss
cm_all_ugf                         140 MHz      90.5 MHz       193 MHz        ss
cm_all_pm                       106.38 deg    114.63 deg    102.71 deg        ff
idd                                 111 uA        111 uA        110 uA        ss
power                               139 uW        126 uW        152 uW        ff
outcm                               600 mV        552 mV        651 mV
vn_1k                          367 nV/rtHz   479 nV/rtHz   288 nV/rtHz        ss
vn_1M                          252 nV/rtHz   362 nV/rtHz   157 nV/rtHz        ss
vn_int_25k                         37.6 uV         49 uV       29.5 uV        ss
cell area: 325.3 x 285.9 um = 0.0930 mm2 (layout bounding box)
independent checks: all 78 agree
row 1: dc_gain worst 60.01 dB at ss (limit >= 50.00 dB): met
row 2: ugf worst 74.5 MHz at ss (limit >= 50 MHz): met; pm worst 96.80 deg at ff (limit >= 55.00 deg): met
```

Against the schematic, the extraction costs 11 % (ss) to 16 % (ff) of the UGF and 27.7 to 29.0 deg of phase margin (the
schematic's loop gain crosses unity with its phase above -90 deg). The swing gains on the
schematic (run_swing, same commit): 62.49 / 58.68 / 64.73 dB at tt / ss / ff at both signs, all 18 checks agree.

Not done here, and known risks: the noise is high against synth's SG13G2 target for the first amplifier (vn_int_25k
37.6 uV at tt against 6.35 uV; the short input pair and first-stage loads carry 1/f noise, and the rhigh bodies add
thermal noise on this kit); the tail cascode is barely saturated at ss (the generator's docstring); mismatch (Monte
Carlo) and the bias current's spread were not run on this sizing (the planted fault 'input pair W quartered' is, in
every CI run: section "Each topology's load"); the cross corners were not run when this sizing was made, and row 2
is missed at them (section "The cross corners"); the ugf depends on the output common mode through the nulling nfet (above: a 20 to 30 mV shift moved the
ss crossover from 67 to 80 MHz), which the CMFB holds within 12 mV of vcm here.

## The cross corners

The specification's corners pair slow FETs with high R and C and fast FETs with low R and C; its cross corners hold
rows 1 and 2 where those pairings do not (README, section "Corners", which gives how they were chosen, the survey
behind them and what it leaves out). Since the survey became a command of the project (`irtad survey`, with the FET
skew corners and all nine R-C pairs in its grid), each kit has its own cross corners: the seven below, and four more
per kit at which a term of rows 1 and 2 is least in the survey (SKY130: sf_lh_lv_hot, sf_ll_lv_cold, sf_hl_lv_cold,
fs_hh_hv_cold; SG13G2: sf_ln_lv_hot, fs_lh_hv_hot, ss_ll_lv_cold, fs_ll_hv_hot). The tables in this section are of
the seven, from the runs they name; the survey's figures at every combination are in `records/survey/<kit>.toml`,
and the unmet list prints each row at every cross corner of the kit. Figures of the extracted views at each cross corner, each topology's load,
Middlebrook's probe (`irtad measure --pdk <kit> --cell integrator` with the sources that added the cross corners, on
the extracted netlists of commit 052d6bc's flow; every independent check agrees, 63 per kit and topology; the
common-mode loops' benches ran at the cross corners from commit 14199ca on, below):

| cross corner | SKY130 CIFB | SKY130 CIFF | SG13G2 CIFB | SG13G2 CIFF |
|---|---|---|---|---|
| least DC gain, dB (at) | 56.68 (ff_ll_lv_hot) | 56.84 (ff_ll_lv_hot) | 54.13 (ff_ll_lv_hot) | 54.28 (ff_ll_lv_hot) |
| least UGF, MHz (at) | 43.8 (ss_lh_lv_hot) | 10.4 (ss_lh_lv_hot) | 40.4 (ss_lh_hv_hot) | 10.3 (ss_lh_lv_hot) |
| least PM, deg (at) | 61.58 (ss_hl_hv_cold) | 19.08 (ss_ll_lv_hot) | 32.73 (ss_hl_lv_cold) | 21.15 (ff_ll_lv_hot) |
| rows 1 / 2 | met / MISSED | met / MISSED | met / MISSED | met / MISSED |

SG13G2 at the CIFB load, each cross corner (UGF MHz / PM deg): ff_hh_hv_cold 156 / 43.68, ss_ll_lv_hot 50.9 / 79.85,
ss_hl_lv_cold 158 / 32.73, ss_lh_hv_hot 40.4 / 80.33, ff_ll_lv_hot 48.9 / 74.76, ss_hl_hv_cold 154 / 41.44,
ss_lh_lv_hot 43.7 / 86.92. The crossover follows the nulling resistance: at high R (and cold, rhigh's -2300 ppm/K)
the nulling zero falls further below the crossover and the crossover rises to about 155 MHz whatever the FET corner,
where the poles above it (the second stage's output pole first) take the margin; at low R and hot it falls to about
40 MHz. The SKY130 amplifier, with xhigh_po alone as its nulling resistor (whose temperature coefficient ngspice does
not apply), moves less: 43.8 to 102.5 MHz, PM 61.6 deg or more.

The common-mode loops' margins at each cross corner (Tian's probe; row 2 holds each to 55 deg). Run: `irtad measure
--pdk <kit> --cell integrator --corners tt,ss,ff --view extracted` on a clone of commit 14199ca with the all-CM
benches' nodesets of commit a3672e4, on that clone's own `irtad run` extraction, no seed involved; every independent
check agreed (78 per kit and load at the corners, 119 at the cross corners); the differential figures above are the
same in that run.

| cmfb_pm / cm_all_pm (deg) | SKY130 CIFB | SKY130 CIFF | SG13G2 CIFB | SG13G2 CIFF |
|---|---|---|---|---|
| ff_hh_hv_cold | 61.55 / 83.99 | 75.09 / 87.48 | 75.26 / 108.77 | 72.40 / 81.42 |
| ss_ll_lv_hot | 73.92 / 96.32 | 83.59 / 98.19 | 54.76 / 114.61 | 89.84 / 98.93 |
| ss_hl_lv_cold | 42.12 / 101.13 | 66.23 / 84.92 | 49.08 / 111.39 | 64.99 / 76.35 |
| ss_lh_hv_hot | 83.05 / 89.76 | 86.15 / 100.62 | 71.52 / 120.45 | 93.01 / 99.49 |
| ff_ll_lv_hot | 74.19 / 95.38 | 84.42 / 97.72 | 61.29 / 129.10 | 91.46 / 96.98 |
| ss_hl_hv_cold | 56.72 / 85.31 | 74.69 / 85.77 | 67.92 / 114.26 | 73.02 / 79.95 |
| ss_lh_lv_hot | 80.87 / 93.32 | 84.42 / 101.57 | 64.59 / 135.00 | 90.07 / 100.71 |

The CMFB loop misses 55 deg with the CIFB load at ss_hl_lv_cold on both kits (42.12 and 49.08 deg) and on SG13G2 at
ss_ll_lv_hot (54.76 deg); the survey finds it least elsewhere, at 30.11 deg at sf_hl_lv_cold on SKY130 and 47.52 deg
at ss_ll_lv_cold on SG13G2 (README, "Corners"), both now cross corners; at the specification's corners it holds (least 60.78 deg at ff on SKY130, 60.62 deg at ss
on SG13G2). At ss_hl_lv_cold its crossover is the highest of the cross corners (7.72 MHz on SKY130, 6.13 MHz on SG13G2); why the margin falls at slow FETs,
high R, low C and -40 C was not looked into. With the CIFF load c_ff1 slows the loop and it holds everywhere. These
misses stand on the unmet list with row 2 at the cross corners; the CMFB loop was not resized.

An attempt, on the SG13G2 schematic only (scratch runs, not extracted, not committed): the nulling resistance from
the triode nfet alone (no rhigh), at ten of the survey's combinations. W/L = 2/0.75: UGF 44 to 306 MHz, PM 37 to
100 deg (the triode nfet's resistance rises steeply at slow, hot, low-supply corners, where its gate overdrive is
least); W/L = 4/0.75: UGF 39 to 77 MHz, PM 55 to 90 deg, under 50 MHz at the slow, hot combinations; W/L = 2/1:
UGF 54 to 323 MHz, PM 26 to 108 deg. None holds row 2 at every combination even before extraction, which cost 11 to
16 % of the UGF and about 28 deg of margin on this sizing.

A second attempt, on the extracted netlist of commit 052d6bc's flow edited in a scratch copy (not committed): the
rhigh nulling segments replaced by a 1 mOhm short (an ideal element, in the scratch copy only), the nulling nfet's W/L
and the Miller MIM's side edited in place (their extracted parasitics kept as drawn), run at 16 combinations (tt, ss,
ff, the seven cross corners, and six more of the survey's worst: tt and ff FETs with low R and high C at 1.1 x and
125 C; ff and tt with high R and low C, ss with high R and C, and ff with nominal R and C, at 0.9 x and -40 C). As drawn: UGF 40.2 to 160.2 MHz, PM 32.73 to 86.92 deg, 12 of 16 missing
row 2. nfet alone at W/L = 4/0.75: UGF 36.8 to 68.3 MHz, PM 45.13 to 77.81 deg, 11 missing (the spread falls from
4 to 1.9 times, and what is left follows the input pair's weak-inversion gm, about 1/T from -40 to 125 C). nfet alone
at 8/0.5 (less nulling resistance): UGF 35.8 to 68.2 MHz, PM 35.6 to 54.3 deg, and two combinations at 0.9 x and
-40 C with no DC operating point; the same with a 17 um Miller MIM (0.43 pF): UGF 48.1 to 89.2 MHz, PM 25.2 to
44.8 deg. A nulling resistance that holds the margin needs the zero the rhigh segment gives, and a FET in triode with
its gate at vdd has too little overdrive at 0.9 x and -40 C (vdd/2 against a cold threshold) to stand in for it.
What is left to try: a nulling FET biased from a replica of the second stage (so that it tracks 1 / gm2 at every
corner), and an input-pair bias whose gm does not fall as 1/T; neither is done here.


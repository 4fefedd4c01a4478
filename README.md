# Irtad

One Python generator for two rival continuous-time delta-sigma readouts (CIFB and CIFF, third order, 1-bit,
SCR feedback DAC, fs 6.4 MHz, 25 kHz band) for a temperature-sensor front end, on SKY130 (1.8 V, Magic and
netgen) and SG13G2 (1.2 V, the kit's KLayout decks). The requirements are the Irtad requirements in
`../shared/requirements/`; what is built so far and what is not is printed by `irtad unmet`.

Today the project holds `irtad synth` (both loop filters, from the DT prototype to component values on both
kits), `irtad sim --model behav` (the behavioural loop: SQNR against level, RC spread and jitter, the source's
figures beside ours, and a provisional row-4 estimate) and one cell, the active-RC integrator, on both kits from
one generator through layout, DRC, LVS and extraction to post-layout figures: on SKY130 with Magic and netgen, on
SG13G2 with a KLayout Python layout script of the kit's PCells, the kit's KLayout DRC and LVS decks and Magic's
extraction of the GDS. Everything else the requirements ask for (the other cells, `study`, the modulators, Monte
Carlo, the views) is not built yet and stands on the unmet list.

## Set-up: the two commands

```
make run     # from a fresh clone: creates .venv, then the main job on the built-in default
make test    # creates .venv if needed, runs the test suite as CI does (all but the cross corners' tests)
```

`make run` runs, for the integrator on sky130A (`make run PDK=ihp-sg13g2` on SG13G2): generator -> layout -> DRC -> LVS -> extraction -> benches at
tt, ss, ff on the extracted netlist, and the benches of rows 1 and 2 at the kit's cross corners ("Corners"
below), once with each topology's load on the outputs (CIFB's, then CIFF's: "The integrator" below) -> the unmet
list. Reports land in `build/sky130A/integrator/reports/` (`drc.txt`, `lvs/`,
`figures_cifb.txt`, `figures_ciff.txt`), the extracted netlist in `build/sky130A/integrator/integrator_pex.spice`,
the extracted view's results in `build/sky130A/integrator/results_cifb.json` and `results_ciff.json`, and the
schematic view's (`irtad measure --view schematic`) in `results_schematic_cifb.json` and `results_schematic_ciff.json`
with `reports/figures_schematic_<topology>.txt`. Each results file names its command, its commit, a sha256 of the
package's sources, the sha256 of the netlist measured and the load (topology, R and C per side, and the coefficient
file they come from), and holds the raw bench outputs and every independent check with its verdict; `drc.txt`, the LVS summary
(`lvs/lvs_summary.txt`) and the extracted netlist's first line name their command and commit.

`make run` exits 0 when everything it ran passed. Otherwise make prints `Error N` with the status of `irtad run`
and itself exits 2: N is 1 when DRC or LVS fails, else the unmet list's status judged on the rows once met of the
kit and cell it ran only (3 when one of them is missed now, 4 when a record cannot be read). The other kit's rows
once met, whose results this run does not make, are printed under "Rows once met of a kit or cell this run did not
measure" and leave its status alone. `irtad unmet` (`make unmet`; CI runs it) judges every row of the record and
exits 3 while any kit's results are missing or stale; for the whole list on both kits type
`make run && make run PDK=ihp-sg13g2 && make unmet`. A run of fewer corners than the specification's
(`make run CORNERS=tt`) leaves each row undecided, says so before the list, and ends with `Error 3` when a row
once met is among them.

Both need Python 3.11 (`python3.11`), Magic, netgen, ngspice and KLayout on PATH, a Python with KLayout's `klayout`
module for the SG13G2 decks (`$PYTHON_EXE`; CI looks for one when it is not set) and the kits under `PDK_ROOT`
(default `/opt/pdk`). CI (`.ci/run`) checks for these tools, runs the README's test command
`make test`, prints the unmet list whatever the tests gave, then the verdict lines of the figure table of each kit and
topology that the flow test wrote (rows 1 and 2 at the specification's corners), and fails when either fails or a
table is missing. CI does not measure the cross corners ("Corners" below): `make test` leaves out the tests marked
`cross_corners`, and the unmet list judges rows 1 and 2 there on each kit's survey record, held to the build at the
corners; `make test-full` is the full check, which measures them too ("Tests and gates" below says what each runs
and how long it took).

## Where things are

| what | where |
|---|---|
| the integrator cell: amplifier and integrator generator (hdl21) | `irtad/cells/integrator/generator.py` |
| its layout script (Magic Tcl on SKY130; a KLayout Python script placing the kit's PCells on SG13G2) | `irtad/cells/integrator/layout.py`; writers `irtad/layout/magic.py`, `irtad/layout/klayout.py` (devices `klayout_cells.py`), their shared planning `irtad/layout/plan.py` |
| its benches (ngspice control scripts) and the figures taken from them | `irtad/cells/integrator/benches/`, `measure.py` |
| the load each topology puts on its outputs in the benches (from synth's coefficient files) | `irtad/cells/integrator/load.py` |
| the loop-probe variant the loop-gain benches use | `irtad/cells/integrator/probe.py` |
| kit files (the only place how a kit realises the design differs: models, the library section of each FET, R and C corner word, devices, sizing, sign-off set-up, the flow steps built for it, synth's swing and DAC level; what each kit is judged at, its nominal supply and its cross corners, is the specification's, `irtad/specification.toml`) | `irtad/kits/sky130A.toml`, `irtad/kits/ihp-sg13g2.toml` |
| loop synthesis (`irtad synth`): mapping, exact CT simulator, searches, components, noise budget | `irtad/synth/` (`design.py` is the driver; each step's method is in its module's docstring) |
| the coefficient files synth writes, and the kits' measured RC corners | `tests/cases/synth/cifb.toml`, `ciff.toml`, `rc_corners.toml` |
| the behavioural loop (`irtad sim`): kernel, ideal and circuit-level loops, sweeps, closed forms, row-4 estimator | `irtad/sim/` (`main.py` is the driver; the models in `docs/sim.md`) |
| sim's summaries and the amplifier figures its estimator reads | `tests/cases/sim/cifb.toml`, `ciff.toml`, `integrator_sky130A.toml` |
| specification (the only place a limit lives; also each kit's nominal supply, the corners' conditions and the survey grid) | `irtad/specification.toml` |
| sign-off tools, one module per tool; each kit file's `[signoff]` names the tool of each step | `irtad/signoff/magic_drc.py` (Magic DRC), `netgen_lvs.py` (netgen LVS, with the project's set-up `netgen_per_unit.tcl`), `magic_pex.py` (Magic extraction), `klayout_drc.py` and `klayout_lvs.py` (the kit's KLayout decks); `magic.py` runs Magic |
| ngspice runner, corner libraries, kit devices as hdl21 modules, netlister | `irtad/ngspice.py`, `corners.py`, `devices.py`, `netlist.py` |
| the flow of a cell (gen, layout, drc, lvs, pex, measure) | `irtad/flow.py` |
| the check, the unmet list, what is built | `irtad/check.py`, `irtad/unmet.py`, `irtad/inventory.toml` |
| the survey that chooses the cross corners (`irtad survey`): its records, and the code that reads and runs it | `records/survey/sky130A.toml`, `records/survey/ihp-sg13g2.toml`; `irtad/survey.py`, `irtad/flow.py` (`survey`) |
| rows once met (CI fails when one is missed) | `records/met.toml` |
| planted faults (patches applied to copies) and listed misses | `tests/faults/`, `tests/misses.toml` |
| cases named in issues, copied from the shared folder (e.g. c-row2-load, each topology's load and row-2 verdict) | `tests/fixtures/` |

## Commands

```
irtad gen     --pdk sky130A --cell integrator      # schematic netlist + layout script (Magic Tcl; on ihp-sg13g2 KLayout Python)
irtad layout  --pdk sky130A --cell integrator      # runs the layout script (Magic; on ihp-sg13g2 `klayout -zz -r`)
irtad drc|lvs|pex --pdk sky130A --cell integrator  # also: make drc lvs pex PDK=sky130A CELL=integrator (or PDK=ihp-sg13g2)
irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff [--view schematic] [--topology cifb|ciff]
              [--cross-corners LIST|none]              # default: the kit's cross corners (extracted view); any survey-grid name
irtad run     --pdk ihp-sg13g2 --cell integrator --corners tt,ss,ff   # the whole flow on SG13G2
irtad survey  --pdk sky130A --cell integrator [--record]   # rows 1 and 2 over the survey grid ("Corners"); --record: the reference run
irtad unmet                                         # the one list of unmet figures
irtad synth cifb|ciff [--fs 6.4e6] [--bw 25e3] [--pdk sky130A|ihp-sg13g2] [--build DIR] [--out DIR]
python benchmarks/synth_speed.py                    # samples/s of the CT simulator and of a plain-Python DT loop
irtad sim --model behav [--topology cifb|ciff] [--rc-spread -0.3:0.5] [--jitter SIGMA] [--levels -100:0:2]
          [--seed 7] [--samples 65536] [--pdk sky130A] [--coeffs FILE] [--amp-figures FILE] [--build DIR] [--out DIR]
python benchmarks/sim_speed.py                      # samples/s of the behavioural loop, with and without its non-idealities
make synth                                          # the reference run of synth: both topologies, defaults
make sim                                            # the reference run of sim: both topologies, defaults
```

`irtad synth` and `irtad sim` write into the committed folders `tests/cases/synth/` and `tests/cases/sim/` only on
their reference run, and `make synth` and `make sim` are those runs:
- synth's reference run is a topology at the specification's fs and bw for every kit: no `--pdk`, and `--fs` and
  `--bw` left out or at the specification's values (6.4e6, 25e3). Its file is the one the cells take their R and C
  from (the SG13G2 integrator), the benches their loads, `irtad sim` its loop, and the tests their reference data.
- sim's reference run is `irtad sim --model behav` with every other option left out or at its default (the
  specification's `[sim]` table: seed 7, RC spread -0.3:0.5 in steps of 0.05, levels -100:0:2, kit sky130A; no
  jitter; synth's record of 65,536 samples; the committed coefficient and amplifier-figure files). Its summaries are
  what the unmet list prints for row 4's estimate and row S1, and what the tests recompute.

Any other run (another fs or bw, one kit, another seed, record, grid, jitter or input file) writes its file under
the build folder instead (`build/synth/<topology>.toml`, `build/sim/<topology>.toml`), prints that it is not the
reference run with each option that differs, and leaves the committed file unchanged; `--out` names another folder,
and `--out` naming the committed folder for such a run is refused with one line and exit status 2. Each sim summary
records the options of its run, and the unmet list names every option that is not the reference run's on each line
drawn from it ("NOT the reference run"). A coefficient file synthesised at another fs or bw, or without the kit's
part, is refused by the cells and benches with one line (`irtad gen` exits 1), never used.

`irtad unmet` exits 0 when no row once met is missed, 3 when a row recorded in `records/met.toml` is missed now
(after printing the whole list), and 4 when the met record, the specification, the inventory, the misses list or a
survey record cannot be read; `irtad run` ends with the same codes on the rows of its own kit and cell (above). It prints a cell's row as met for a topology only from the extracted view's results file of that
topology's load (`results_<topology>.json`) of the current commit and sources, whose load is the one synth's
coefficient file gives now, whose netlist is in the build unchanged, whose figures recompute from its raw outputs,
and whose independent checks all agree. `irtad measure` without `--topology` measures each topology in turn; an
unknown topology is refused with exit status 2.

An unknown kit name (`--pdk nokit`) is refused with a one-line error naming the known kits, exit status 2,
and nothing is written; so are, for `irtad synth`, an unknown topology, an fs or bw that is not a positive number,
bw >= fs/2, and a band too narrow for the test tones. The test tones (the specification's `[synth]` tone_freqs and
peak_tone_freq, written for its 25 kHz band) move with the band: at another bw each sits at the fraction of the band
it has in the specification's, and each must fall on a bin of synth's record of its own, inside the band with two
bins to spare (bins 5 to band - 2). That needs a band of at least 123 bins of the record: `irtad synth` supports bw
from 123 x fs / 65536 (12011.7 Hz at the specification's fs of 6.4 MHz) to below fs/2, and names that range when it
refuses a narrower band (`irtad.synth.search.least_band_bins`; `tests/test_synth_loop.py` holds every whole band
from 123 to 1024 bins, and 1000 points within bin 123, and the search itself looks to 4096 bins). `irtad synth cifb
--bw 24e3 --pdk sky130A` (a band the tones did not fit before they moved with it) ran to its end with these sources,
exit 0, and wrote its file under the build folder. A flow step that a kit file does not list among its flow_steps exits 1 with one line, writing nothing (both kits list every step today; tests/test_kit_spec.py holds the refusal on a copy of a kit file with fewer). Each sign-off step exits non-zero on a miss and on any output it cannot parse.

## Loop synthesis (`irtad synth`)

`irtad synth cifb` and `irtad synth ciff` map the requirements' DT prototype H(z) = -0.5/(z-1) - 0.25/(z-1)^2 -
0.05/(z-1)^3 to a third-order CT loop filter for each topology, with the SCR DAC pulse (tau 5 % Ts, window 50 % Ts
opening 20 % Ts after the comparator samples) and, for `sim`'s comparison, an NRZ pulse; place full scale, scale
the states, find the RC-spread windows, and per kit centre the RC product, size the components and split the noise
budget. They print the tables and write the coefficient file `<topology>.toml` (into `tests/cases/synth/` on the
reference run, see "Commands"), whose header states the normalisation of every quantity; a test regenerates both
committed files and compares them with a fresh synthesis (`tests/test_synth_file.py`, whose docstring lists each
field's tolerance). The last digits depend on numpy's BLAS kernel, which the processor selects: the files were
written with OpenBLAS's Haswell kernel, and its SkylakeX kernel (an AVX-512 host) moves the simulated peaks, and with
them the scaled loop ([state_space]), by up to 1e-6 relative. The unscaled mapping agrees to 1e-9 on both kernels;
the peaks and what follows from them are held to 1e-3.

How each step is done and checked:
- Mapping (`mapping.py`): the sampled pulse response from the matrix exponential of the loop augmented by the
  pulse's own state; three coefficients match the prototype's quadratic response. Checked against the prototype's
  impulse response and NTF coefficients to 1e-9 relative by the closed form (`closedform.py`: the pulse's moments
  and the nilpotent loop filter; no matrix exponential), and in the tests also by ODE integration (DOP853).
- CIFF's weighted sum is formed by feed-forward capacitors into the third integrator's virtual ground, as in Chen
  2011, section 4.3.1: no summing amplifier (one amplifier's power saved), and the two feed-forward weights are
  capacitor ratios. The third integrator's output is the comparator's input.
- The exact CT simulator (`ctsim.py`, numba): per period, matrix exponentials between the sampling instant and the
  DAC edges; a sine input is carried by two oscillator states. Checked against a separate DT model (`dtmodel.py`,
  exact discretisation in closed form) over 65,536 samples in lock step (states equal to 1e-13 of their peaks, the
  same decision at every sample), and free running (CIFB: the same 65,536 bits; CIFF: the same bits until, after
  25,525 samples at a constant input of a third of the DAC level, a comparator input within the two models' accumulated rounding of zero decides otherwise).
- Input range, full scale, the SQNR table, scaling and the RC windows (`search.py`); the criteria and settings are
  in the specification's `[synth]` table and the module's docstring. The RC model (`loop.py`): resistor-into-
  capacitor paths scale with the RC product, capacitor-ratio paths (the SCR charge, CIFF's feed-forward ratios)
  do not, the SCR's tau scales inside its fixed window.
- Kit RC corners (`rc_corners.py`): ngspice runs of the kit's high-resistance poly and MIM at each corner's models
  and temperature. Component values and areas (`design.py`) are checked by ngspice circuits built from the file's
  values alone (`tests/test_synth_components.py`).

Figures (command `irtad synth cifb` and `irtad synth ciff` on the commit that closes this work, the same as the
committed files; no random draw is involved):

| | CIFB | CIFF |
|---|---|---|
| largest stable input (dB re the DAC level) | -6.25 | -5.75 |
| full scale (1 Vpp,diff), 3 dB below it | -9.25 dB | -8.75 dB |
| peak SQNR up to 0 dBFS (tone 5.2 kHz, 8 phases pooled) | 103.1 dB at 0 dBFS | 103.7 dB at 0 dBFS |
| DT prototype at the same inputs | 103.6 dB | 104.0 dB |
| RC window, stable | -7.8 % .. beyond +300 % | -5.9 % .. beyond +300 % |
| RC window, SQNR >= 80 dB (row 4's limit) | -7.8 % .. +120.6 % | -5.9 % .. +114.4 % |
| RC window, SQNR >= 90 dB (row S1's limit) | -7.8 % .. +56.2 % | -5.9 % .. +54.7 % |
| SKY130: RC at ss / ff; centring factor | +29.4 % / -25.1 %; 1.448 | +29.4 % / -25.1 %; 1.442 |
| SKY130: R_in, C1, C_DAC1; passives' area | 87.2 kohm, 15.3 pF, 2.09 pF; 0.032 mm2 | 90.1 kohm, 9.39 pF, 1.90 pF; 0.054 mm2 |
| SKY130: first amplifier's noise target (0..25 kHz) | 8.84 uV rms | 9.39 uV rms |
| SG13G2: RC at ss / ff; centring factor | +9.2 % / -21.4 %; 1.539 | +9.2 % / -21.4 %; 1.532 |
| SG13G2: R_in, C1, C_DAC1; passives' area | 66.1 kohm, 34.2 pF, 4.40 pF; 0.079 mm2 | 68.8 kohm, 20.9 pF, 3.97 pF; 0.113 mm2 |
| SG13G2: first amplifier's noise target (0..25 kHz) | 6.35 uV rms | 6.82 uV rms |

What the figures say, and what stays open:
- The loop goes unstable a few per cent below nominal RC, at every input level: under the physical model only the
  resistive paths speed up, while the SCR's charge weights stay. Linearised with a quantiser gain k, the CIFB loop
  is stable only for k above 0.84 at nominal RC, 0.91 at the window's low edge (-7.8 %) and 0.99 at -15 % (the
  third-order weight grows by 38 % there); a 1-bit quantiser's effective gain in this loop sits near 1 and below,
  so the margin is used up (a scratch calculation of the roots of 1 - k H(z) from the closed-form responses, not a
  test). Both kits' RC corners therefore need centring;
  the factors above put each kit's ss and ff corners inside the SQNR >= 80 dB window (margins 14.9 to 31.2 %), at
  the cost of the typical corner's SQNR (about 91 dB after centring).
- The noise budget aims at 83 dB (25 uV rms in band at 0 dBFS). With the input resistors and the first SCR DAC
  given a quarter of it, today's SKY130 integrator (24.2 uV rms from 1 Hz to 25 kHz at tt, extracted; CI run of
  commit 48eb053) is 2.5 to 2.7 times (8 to 9 dB) noisier than the first amplifier's target.
- The specification pairs the high-RC corner with 125 C; both kits' resistors fall with temperature. On SG13G2 the
  other pairing (ss models at -40 C, ff models at 125 C) gives RC +59.8 % / -46.3 %, which no centring factor fits
  inside the SQNR window; this is printed beside the corners and stands on the unmet list. On SKY130 ngspice
  applies next to no temperature dependence to the xhigh_po body (listed misses in `tests/test_synth_rc_corners.py`);
  from the model files the other pairing would give about +54 % / -40 %, which no factor fits either.
- Each kit's swing is held with row 1's gain by today's integrator, with each topology's load on its outputs: held
  at +-swing/2 per side (benches `irtad/cells/integrator/benches/swing/`), the least gain over tt, ss, ff and both
  signs on the extracted view is, against row 1's 50 dB (`irtad.cells.integrator.measure.run_swing` on the flow's
  extraction in a fresh clone of commit 76bfe2a; each gain agrees with the DC-transfer slope at the same swing
  within 0.04 dB on SKY130 and 0.08 dB on SG13G2):

  | gain at the swing (extracted view, least over tt, ss, ff and both signs) | CIFB load | CIFF load |
  |---|---|---|
  | sky130A, 0.8 V differential peak | 57.57 dB at ss | 57.73 dB at ss |
  | ihp-sg13g2, 0.5 V differential peak | 54.61 dB at ss | 54.76 dB at ss |

  The flow test holds this table to its own figures (each entry within 0.02 dB, at the same corner), so a change of
  the benches, the loads or the design that moves a figure fails CI until the table is written again; the schematic
  view is run by `tests/test_synth_swing.py` and not tabled here. Until the benches carried each topology's load,
  this line gave 62.84 dB (extracted, ss) with 400 kOhm per side on the outputs (commit d76197e).
- The noise budget's terms: the input resistors' term is checked against ngspice's `.noise` of the same resistor
  (`tests/test_synth_kit.py`); the quantisation term comes from the simulator's SQNR at tt after centring; the SCR
  DAC and amplifier-noise-gain terms (Chen 2011, section 4.3.2.1, eq. 4.3) and the jitter term (the SCR window's
  width and the pulse's position, `irtad.sim.forms`) are held against the behavioural loop of `irtad sim`
  (`tests/test_sim_noise.py`, `tests/test_sim_jitter.py`, `tests/test_sim_summary.py`). The budget assumes a clock
  of 0.002 Ts edge jitter (the specification's `[synth] jitter_sigma`): at 0.01 Ts the pulse-position term alone
  would take half of the noise aim (`docs/sim.md`).
- Chen 2011's CIFB coefficients (section 3.3.3) are printed beside ours; they differ in state and input scaling,
  and its Fig 3.1 (the other coefficients) is not in the copy, so the scaling-free products cannot be compared.
- Speed (`python benchmarks/synth_speed.py` on one core of this machine): the CT simulator runs the SCR CIFB loop
  at 2.5e7 samples/s over 65,536 samples (2.9e7 over 1,048,576), the plain-Python DT loop at 7.0e6 samples/s.

## The behavioural loop (`irtad sim`)

`irtad sim --model behav` runs both topologies' loops from their coefficient files: SQNR against level and against
RC spread (with synth's windows recomputed and row S1 measured), SCR against NRZ under clock jitter, the source's
figures beside ours, and a provisional row-4 estimate from a circuit-level loop fed with the SKY130 integrator's
measured amplifier. The models, what they leave out, and the full figures are in `docs/sim.md`; the summaries are
`tests/cases/sim/cifb.toml` and `ciff.toml`, written by the reference run (`make sim`, see "Commands"). Key figures
(`make sim`, that is `irtad sim --model behav --build build`, seed 7, commit e426bbd; every figure is the same as
the run of commit 699dacf gave):

| | CIFB | CIFF |
|---|---|---|
| peak SQNR (nominal RC) | 103.07 dB at 0 dBFS | 103.73 dB at 0 dBFS |
| RC window, SQNR >= 80 / >= 90 dB | -7.8 % .. +120.6 % / .. +56.2 % | -5.9 % .. +114.4 % / .. +54.7 % |
| row S1 (stretch): design loop / SKY130 centred | unstable below -7.8 % / least 77.59 dB | unstable below -5.9 % / least 81.93 dB |
| SNR at 0.001 / 0.01 Ts edge jitter, SCR | 101.56 / 85.79 dB | 101.96 / 86.38 dB |
| SNR at 0.001 / 0.01 Ts edge jitter, NRZ | 64.88 / 44.66 dB | 65.21 / 45.04 dB |
| Chen 2011's RC curve reproduced | only with the DAC's RC alone spread | only with the DAC's RC alone spread |
| provisional row-4 estimate, SKY130 tt / ss / ff | 78.18 / 75.82 / 79.89 dB | 78.45 / 76.19 / 80.14 dB |

The estimate is not row 4 (no modulator is extracted) and is printed as such on the unmet list. It is set by the
first amplifier's flicker noise: the amplifier needs about half its in-band noise voltage (docs/sim.md, item 5).
Its amplifier figures (`tests/cases/sim/integrator_sky130A.toml`, the run of commit 5ea971c) were measured with the
benches' former 400 kOhm per side on the outputs, not with either topology's load ("The integrator"): with CIFF's
load the amplifier's crossing falls to 10.5 to 14.6 MHz at 18 to 23 deg of phase margin, which the CIFF estimate does
not contain, and with CIFB's its DC gain is about 5.6 dB lower. The unmet list says so on each estimate; the
estimate has not been run again with either load.
The SCR's jitter noise is set by the pulse's position, not its width; synth's noise budget counts both and assumes a
clock of 0.002 Ts edge jitter.

## The integrator

Fully differential two-stage amplifier with Miller compensation (MIM caps and xhigh_po nulling resistors) and
continuous-time CMFB (resistive sensing of the outputs, an nfet error amplifier acting on the second stage's
current sinks; the first stage's common mode set by resistive sensing onto its pfet loads), inside an active-RC
integrator: R = 100 kOhm and C = 7.5 pF per side (generator parameters until synthesis sets them). Bias: a current
into pin `ibias` (an ideal source in the benches; the bias generator comes with the modulator). Pins: `inp inn sump
sumn outp outn vcm ibias vdd vss`. The generator's docstring lists every device and its role.

The load. The cell is the modulator's first integrator, and what its outputs drive depends on the topology: every
bench puts that topology's load on each output, to an AC ground at the common mode that stands for the next
integrators' virtual grounds (`irtad/cells/integrator/load.py`, values read from synth's coefficient files,
`[kit.<kit>.components]`): for CIFB the second integrator's input resistor r2; for CIFF r2 in parallel with the
feed-forward capacitor c_ff1 into the third integrator's virtual ground. `irtad measure` runs the benches once per
topology, and rows 1 and 2 are judged per topology from that topology's run only.

| kit | CIFB load per side | CIFF load per side |
|---|---|---|
| SKY130 | 87.2 kOhm | 90.1 kOhm and 14.25 pF |
| SG13G2 | 66.1 kOhm | 68.8 kOhm and 19.85 pF |

The virtual grounds are taken as ideal, the most the load can be. The cell's own R and C stay those above (on
SG13G2, synth's CIFB values) for both topologies: the CIFF first integrator's own R and C (90.1 kOhm and 9.39 pF on
SKY130, 68.8 kOhm and 20.9 pF on SG13G2) are not drawn. Until commit dd89b17 every bench loaded the cell with
400 kOhm per side, a load no topology has, and rows 1 and 2 were printed and recorded as met for both topologies
from that one run.

What holds with each topology's load (extracted view, tt / ss / ff, Middlebrook's probe; the flow test of the CI run
of commit ea5d459 on a fresh clone, no seed involved; full tables in `docs/integrator.md`, section "Each topology's
load"):

| | SKY130 CIFB | SKY130 CIFF | SG13G2 CIFB | SG13G2 CIFF |
|---|---|---|---|---|
| DC gain, dB | 59.55 / 58.28 / 59.74 | 59.72 / 58.45 / 59.92 | 59.39 / 55.73 / 61.74 | 59.55 / 55.89 / 61.89 |
| UGF, MHz | 71.1 / 53.6 / 80.4 | 12.7 / 10.5 / 14.6 | 85.4 / 62.3 / 104 | 13.8 / 10.5 / 17.2 |
| PM, deg | 75.53 / 85.31 / 64.83 | 20.63 / 23.12 / 18.16 | 77.12 / 85.82 / 70.21 | 23.02 / 26.52 / 19.99 |
| CMFB loop PM, deg | 67.96 / 73.87 / 60.78 | 79.50 / 80.73 / 78.69 | 66.57 / 60.62 / 63.16 | 80.76 / 82.45 / 76.83 |
| all-CM loops PM, deg | 88.39 / 88.82 / 90.92 | 92.33 / 98.38 / 88.68 | 117.29 / 138.20 / 112.78 | 87.50 / 93.54 / 82.73 |
| rows 1 / 2 | met / met | met / MISSED | met / met | met / MISSED |

Row 2 is missed with the CIFF load on both kits, on its UGF and differential PM at every corner (its common-mode
margins are met), and stands on the unmet list with these figures. The cause is c_ff1 on the outputs: it sets the
second stage's output pole at about gm2 / c_ff1, far below the crossover. Holding 50 MHz with 55 deg into 14.25 pF
would need that pole near twice the crossover, a second-stage gm of about 2 pi x 100 MHz x 14.4 pF = 9 mS per side,
some 0.6 to 0.9 mA per side at this kit's gm/Id, over 2 mW at 1.8 V against row 5's 600 uW for the whole modulator (an
estimate from these figures, not a sized design). c_ff1 = f1 x c3 follows from synth's impedance level of the third
integrator (r3 = r2 = r_in, c3 16.4 pF on SKY130); a third integrator scaled to a higher impedance (r3 up, c3 and with
it c_ff1 down), or a summing stage, would change CIFF's coefficient files and the loop; neither is done here. The CIFB
figures hold rows 1 and 2 with less margin than the 400 kOhm runs printed (DC gain 5.6 dB lower on SKY130, 4.3 dB at
ss on SG13G2).

#### Corners

The specification's corners, at which every bench runs: tt = typical FETs, nominal R and C, the kit's nominal supply
(1.8 V on SKY130), 27 C; ss = slow FETs, high R and C, supply -10 % (1.62 V), 125 C; ff = fast FETs, low R and C,
supply +10 % (1.98 V), -40 C. The requirements ask for typical and at least two extreme corners; these conditions are
the project's choice for that. They pair slow FETs with high R and C and fast FETs with low R and C, and that pairing
is not where rows 1 and 2 bind: the kits vary FETs, resistors and capacitors in separate corner sections, and the
amplifier's crossover moves with its nulling resistor (the R corner, and on SG13G2 rhigh's temperature coefficient of
-2300 ppm/K) and its Miller cap (the C corner) as much as with its FETs. At ss the high R raises the crossover that
the slow FETs lower, and at ff the low R lowers it, so tt, ss and ff alone printed row 2 as met on both kits.

The cross corners. Rows 1 and 2 are therefore also judged at each kit's cross corners (the specification's
`[cross_corners]`), on the extracted view, from the benches of those rows and their independent checks only (op, DC
gain and its DC slope, the differential, CMFB and all-common-mode loop gains, each by Middlebrook's and by Tian's
probe): `irtad measure` and `irtad run` run them by default (`--cross-corners`), the figure table prints them in a
section of their own, and the unmet list holds each row there as a check of its own. CI does not measure them (its
flow test runs `--cross-corners none`): there the unmet list takes the figures from the kit's survey record, without
the independent checks, and only while the record ties with the build at the corners (below). Names:
`<FET>_<R><C>_<supply>_<temperature>`: FET tt, ss, ff, sf (slow nfets with fast pfets), fs (fast nfets with slow
pfets); R and C n, h, l (the kit's nominal, high, low); supply nv, lv, hv (1.0, 0.9, 1.1 x the nominal); temperature
room, cold, hot (27, -40, 125 C).

How they are chosen: the survey (`irtad survey --pdk <kit> --cell integrator --record`). The specification's
`[survey]` grid is every combination of 5 FET corners x 3 R corners x 3 C corners x 5 supply-temperature pairs
(1.0 x and 27 C; 0.9 x and 125 C; 1.1 x and -40 C; 0.9 x and -40 C; 1.1 x and 125 C): 225 combinations. At each one
that the kit's libraries compose, with each topology's load, the survey runs the benches each judged term of rows 1
and 2 is taken from (DC gain; the differential loop gain by Middlebrook's probe, its UGF and PM; the CMFB and the
all-common-mode loop gains by Tian's probe, their PM) and writes `records/survey/<kit>.toml`: each combination's five
figures, or why it has none. That run is the reference run and the only way the file changes. The cross corners of a
kit are then the combinations that bound a term on that kit for either load, where tt, ss or ff does not, and the
seven earlier ones (below). `tests/test_survey.py` fails when no corner or cross corner of the kit attains a bound of
a record (the combination named, or one whose figure ties with it exactly), when a record names a folder of this
machine (run folders are written under `<build>`, the kit's files under `$PDK_ROOT`), when its not-composed
combinations are not those the kit file refuses now, or when a record is missing, cut or does not hold the
specification's grid, terms and topologies; it also holds the table of bounds and the counts below against the
records. `irtad unmet` exits 4 on a record that is missing, garbled or not the kit's. The flow test (`tests/test_cells.py`) compares each record's figures at every corner it measures with
the flow's own (in CI the specification's corners, in the full check the cross corners as well; within 0.02 dB,
0.2 % of the UGF and 0.1 deg, the last digit written: `irtad.survey.tie_problems`), so a record of an earlier design
or load fails CI and the reference run is due. Where a build did not measure the cross corners (CI's, `irtad measure
--cross-corners none`), the unmet list judges rows 1 and 2 there on the record's figures, and only while the
record's figures at the corners are the build's by that same tie; otherwise it lists both rows there as undecided,
saying why. What that tie does not see: a change that moves the cross corners' figures and leaves the corners' alone
(a kit file's skew FET sections, the grid's supply or temperature values); CI then judges the cross corners on the
record's figures as they were, and only the full check, which measures them, or the reference run shows the change.
The survey is not
run in CI: its reference runs here took 31 minutes on SKY130 (4 cores, beside a CI run) and 50 minutes on SG13G2
(5 cores).

What the records hold (SKY130: surveyed at commit 7db36de on a fresh clone's own extraction, `irtad gen`, `irtad
layout`, `irtad pex` at that commit; SG13G2: surveyed at commit b42b61d on the extraction commit ed65fec wrote,
whose layout the later commits leave unchanged; no seed involved). The least of each judged term over the grid's
decided combinations (SKY130: 114 of 225 at the CIFB load, 110 at the CIFF load; SG13G2: all 225; the others are
undecided or not composed, below, and the unmet list names them), and where (the unmet list prints the same figures:
in CI from the record, in the full check and `make run` measured again by the flow at the cross corners with every
independent check):

| least | SKY130 CIFB | SKY130 CIFF | SG13G2 CIFB | SG13G2 CIFF |
|---|---|---|---|---|
| DC gain | 56.52 dB at sf_lh_lv_hot | 56.69 dB at sf_lh_lv_hot | 54.08 dB at sf_ln_lv_hot | 54.23 dB at sf_ln_lv_hot |
| UGF | 42.2 MHz at sf_lh_lv_hot | 10.0 MHz at sf_lh_lv_hot | 40.2 MHz at fs_lh_hv_hot | 10.3 MHz at ss_lh_lv_hot |
| PM | 57.24 deg at sf_ll_lv_cold | 16.74 deg at sf_ll_lv_cold | 32.80 deg at ss_hl_lv_cold | 19.62 deg at fs_ll_hv_hot |
| CMFB loop PM | 30.11 deg at sf_hl_lv_cold | 60.16 deg at sf_hl_lv_cold | 47.52 deg at ss_ll_lv_cold | 65.05 deg at ss_hl_lv_cold |
| all-CM loops PM | 81.81 deg at fs_hh_hv_cold | 83.43 deg at sf_hl_lv_cold | 107.99 deg at ss_ll_lv_cold | 76.41 deg at ss_hl_lv_cold |

Row 2 is missed at these bounds on both kits and loads; row 1 holds (least 54.08 dB, SG13G2 at sf_ln_lv_hot). The
CMFB loop's margin is least at slow nfets (SKY130: slow nfets with fast pfets; SG13G2: slow FETs) at 0.9 x and
-40 C: on SKY130 with high R and low C (30.11 deg at sf_hl_lv_cold; 38.38 deg at sf_ll_lv_cold, the SKY130 entry of
the case c-cmfb-corner of `tests/fixtures/`), on SG13G2 with low R and low C (47.52 deg at ss_ll_lv_cold, where the
case also has it; ss_hl_lv_cold gives 49.23 deg). The earlier README printed 42.12 and 49.08 deg at ss_hl_lv_cold as
the least: the cross corners were then chosen on the differential figures and the DC gain only. Why it falls there was not looked into further; the
output sense strings' R and the error pair's gm are the likely terms. SG13G2 carries bypass caps across its output
sense strings for this loop's margin (XCSA/XCSB); SKY130 has none; neither was resized here.

Row 2 at the CIFB load is therefore not met on either kit: it is met at tt, ss and ff (and stays recorded as met
there, so a miss at those corners fails CI) and missed at the cross corners, where it stands on the unmet list with
the figures above (the record's in CI; the flow's, measured again at each kit's cross corners, in the full check).
Row 1 is met at the cross corners on both kits and loads, and is recorded as met there (records/met.toml,
`corners = "cross"`): a miss there fails CI, which judges it on the survey record held to the build at the corners
(a design that changed the figures fails that tie until the reference run is made again). At the CIFF load row 2 is missed
at the cross corners as at the corners. The cause of the UGF and differential PM misses is the compensation: the
nulling resistor is high-resistance poly (in series with a triode nfet on SG13G2) and the nulling zero sits below the
crossover, so the crossover follows the resistor; on SG13G2 it spans 40 to 160 MHz over the survey's earlier grid
(commit 052d6bc). Making the nulling resistance a triode nfet alone was tried on SG13G2, on the schematic and on scratch edits of the extracted netlist
(the integrator's design notes, section "The cross corners"): it narrows the UGF's spread from 4 to about 1.9 times,
but no size tried holds row 2 at every combination (extracted, nfet 4/0.75: UGF 36.8 to 68.3 MHz, PM 45.1 to 77.8
deg); the redesign is not done.

The cross corners of each kit:

| cross corner | kit | bounds in the survey |
|---|---|---|
| ff_hh_hv_cold, ss_ll_lv_hot | both | the case c-cross-corner's (fast FETs with high R and C at 1.1 x and -40 C, slow FETs with low R and C at 0.9 x and 125 C) |
| ss_hl_lv_cold, ss_lh_hv_hot, ff_ll_lv_hot, ss_hl_hv_cold, ss_lh_lv_hot | both | bounds of an earlier survey on tt, ss and ff FETs and five R-C pairs (commit 052d6bc), kept; on SG13G2 ss_hl_lv_cold still bounds the CIFB PM and the CIFF CMFB and all-CM PM, ss_lh_lv_hot the CIFF UGF |
| sf_lh_lv_hot, sf_ll_lv_cold, sf_hl_lv_cold, fs_hh_hv_cold | SKY130 | least DC gain and UGF (both loads); least PM (both loads); least CMFB PM (both loads) and all-CM PM (CIFF); least all-CM PM (CIFB) |
| sf_ln_lv_hot, fs_lh_hv_hot, ss_ll_lv_cold, fs_ll_hv_hot | SG13G2 | least DC gain (both loads); least UGF (CIFB); least CMFB and all-CM PM (CIFB); least PM (CIFF) |

Each kit has its own list, so that each kit runs only the combinations that bound its own figures (every cross
corner adds its benches to the flow and to CI). The bound of a term is the first combination in the grid's order
that gives the least figure; where others tie with it exactly (the DC gain does not depend on C: SG13G2's
sf_ln_lv_hot, sf_lh_lv_hot and sf_ll_lv_hot give the same 54.08 dB), `tests/test_survey.py` accepts the bound when
any of them is a corner or cross corner of the kit, in either order. SG13G2's sf_ln_lv_hot (low R, nominal C) is
not composed on SKY130.

What the survey leaves out:
- On SKY130 the combined library composes 125 of the 225 combinations: those whose R and C corners are both nominal,
  both high, both low, or high with low either way. A nominal R with a high or low C (or the reverse) has no set of
  the library's legacy R and C files (rescap/res_*__cap_*.spice, which hold the contact and via resistances of the
  same corner pair), and `irtad.corners` refuses to compose it rather than take another pair's. The other 100 are
  written as not composed, and the unmet list says so. SG13G2 composes all 225.
- 15 SKY130 combinations gave no figure (11 at the CIFB load, 15 at the CIFF load): tt FETs with low R at 1.1 x and
  125 C (at the CIFF load with high R too), ff FETs with high R at 1.1 x and 125 C, sf FETs with low R at 1.1 x and
  125 C, fs FETs at the nominal supply and 27 C (every R-C pair), and, at the CIFF load only, ff FETs with low R at
  0.9 x and -40 C. The benches reached a non-physical operating point (both outputs above the supply, 2.4 to 3.0 V,
  or both below ground, -0.85 to -1.12 V; xhigh_po's model out of its range, as `irtad/cells/integrator/measure.py`
  describes) and the railed check refused it, at both of the kit's operating-point searches (ngspice's own, then gmin and source
  stepping). They are undecided: no figure is taken from them, and the unmet list names them. Every
  SG13G2 combination gave a figure at both loads.
- Supplies and temperatures other than the grid's five pairs (for instance 0.9 x at 27 C, or 1.0 x at -40 C) are not
  surveyed.
- ngspice applies no temperature coefficient to SKY130's xhigh_po body (the listed misses in
  `tests/test_synth_rc_corners.py`), so SKY130's hot and cold combinations do not move the nulling resistor as the
  silicon would.
- The survey takes the CMFB and all-CM margins from Tian's probe and the differential figures from Middlebrook's,
  as the flow does; the other probe of each loop (and the DC gain's slope check) runs only at the corners and cross
  corners, where the flow's independent checks hold them.
- SKY130's FET skew sections are named the other way round from what they do: the library's header calls `sf`
  "Slow N/Fast P", but `sf` gives the nfet more current and the pfet less than tt (measured in
  `tests/test_corners.py`), so the kit file maps the specification's sf (slow nfets, fast pfets) to the section `fs`.
  The case c-cmfb-corner names its SKY130 entry by the section (`fs`): that is the project's sf_ll_lv_cold.

The survey grid's count and the earlier text: before commit b42b61d the README described a survey of "FET corners
tt, ss, ff, sf, fs x R corners nominal, high, low x C corners nominal, high, low x supply and temperature" as 125
combinations per kit; 5 x 3 x 3 x 5 is 225, and that survey had run 5 R-C pairs (nominal, high, low, high-low,
low-high), not 9, and chose among its tt, ss and ff combinations only. It was a scratch script outside the project;
the one above replaces it.

The kit file says only how the kit realises each FET, R and C corner word (its `[corner_sections]`: on SKY130 the
combined library's FET section and its R and C parameter files, composed by `irtad/corners.py`; on SG13G2 one
section of each corner library).

Sign-off on SKY130: Magic's full DRC (`drc(full)`) with the antenna rules of the kit's tech file (Magic's
`antennacheck` on the cell's extraction, each gate net past its limit counted as one error of rule
`antenna.<plane>` in the same DRC report; `irtad/signoff/magic_drc.py` says how the run is checked), and LVS by netgen on Magic's `ext2spice lvs` netlist
(`irtad/signoff/netgen_lvs.py`), with the project's pin-order check. netgen reads the kit's set-up
(`sky130A_setup.tcl`, named in the kit file) and then the project's `irtad/signoff/netgen_per_unit.tcl`. The
kit's set-up merges series resistors (adding their L) and parallel devices (adding their W) before it compares
them, so one unit of N reaches the 1 % tolerance with its error divided by N: one segment of a ten-segment sense
chain drawn 1.2 % long, or two segments at +20 % and -20 %, pass LVS with the kit's set-up alone (the case
c-lvs-chain-segment of `tests/fixtures/`; netgen 1.5.321). The project's set-up turns series merging off and lets parallel devices
merge only when every compared size agrees within the tolerance, so each segment, each unit and each finger is
compared with its own. netgen is given the schematic with each FET line of nf = k > 1 written as k x m fingers of
w/k (what Magic extracts); the pin check reads the schematic itself. What follows from this: a resistor the layout
draws in segments against one schematic line fails LVS (its heads differ), so a long resistor is written as its
segments in the schematic, as the integrator's generator does. A set-up file that netgen cannot read to its end is
an error of the LVS step, never a verdict (netgen itself goes on with what it read). `tests/test_lvs_units.py` runs
the case's five damages and the same kind of damage on every chain and on a multi-unit nfet, pfet and MIM cap
through the step itself.

Figures (rows 1 and 2 of the specification, held at tt, ss and ff, and at the cross corners, on the extracted
netlist):
- DC gain: AC ratio of the amplifier's outputs over its inputs inside the integrator at 1 Hz, with the
  topology's load; checked against the DC transfer slope.
- UGF and phase margin: the differential loop gain of the integrator loop by Middlebrook's double injection,
  the loop broken at the input-pair gates; checked against Tian's probe at the same break.
- The phase margin of the common-mode loops, held to row 2's 55 deg as the differential loop's is (the amplifier is
  fully differential: its common-mode loops are loops of the amplifier, and the specification's row 2 lists them as
  terms `cmfb_pm` and `cm_all_pm`): the output CMFB loop broken between the CM sense node and the error pair's gate,
  and every common-mode loop broken at once at the second-stage drains, each by Tian's probe and checked against
  Middlebrook's at the same break. Each margin is taken where the loop gain first falls through 1, as the
  differential one is; a later crossing is reduced by the bench (`cmfb_pm_min`, `cm_pm_min` in the raw outputs) but
  not judged. The common-mode loops' crossovers are printed, not judged: row 2's 50 MHz is the signal path's.
- Also measured: supply current
  (checked against the sum of the other pins' currents), power (checked against the supply source's current and
  a power-up transient), output common mode (checked against the power-up transient's settled value), the least
  phase margin over all unity crossings (recomputed in Python from the loop gains the benches write),
  input-referred noise at 1 kHz and 1 MHz and integrated over 25 kHz (each checked against the output noise over
  the transfer a separate AC analysis measures at the cell's input pins, inp - inn, so that an error in the bench's
  drive shows; the integral by a trapezoid in Python; and held in the flow test to the figures of the case
  c-noise-referral's independent bench, within 2 %, on the extracted view with the CIFB load). Up to commit cd89b79
  the transfer was taken from the drive source: a drive at half its gain doubled every noise figure and the check
  still agreed (the planted fault noise_drive_halved now fails it). Not in these noise figures: the thermal
  noise of the xhigh_po resistor bodies, which ngspice leaves out (the kit models the body as a voltage-dependent
  behavioural resistance); this stands on the unmet list.
- Every bench prints the operating point it ran at; a bench whose outputs sit within 10 % of the supply from a
  rail (or past it) fails as a railed operating point, naming the point.
- The cell area is taken from Magic's bounding box, held edge by edge against the layout plan's.

`build/sky130A/integrator/reports/figures_<topology>.txt` is the table of the last run at that topology's load,
with its command, commit and load; the design notes (`docs/integrator.md`) copy a table from the run they name.

### The integrator on SG13G2

The same generator at 1.2 V (what differs per kit is chosen in `generator.params_for()`, with its reasons in the
generator's docstring): R and C per side from synth's CIFB file for SG13G2 (66.1 kOhm, 34.2 pF), a telescopic first
stage (cascoded nfet pair and tail) with pfet loads on its own common mode, a pfet common-source second stage,
Miller caps in series with an nfet in triode and an rhigh nulling resistor, and the same CMFB. The layout is a
KLayout Python script (`irtad/layout/klayout.py`) that places one SG13_dev PCell per unit and draws taps, wiring,
vias and pins itself (pins on Metal3 with their text, the pin order stored in the GDS for the LVS pin-order check);
the input pair is in common centroid as on SKY130. Each MIM column's top plate (TopMetal1) reaches the rest of
its net only through a TopMetal2 jumper (TopVia2, a TopMetal2 bridge, TopVia2 onto a separate TopMetal1 island):
the integrating caps' plates sit on the virtual-ground nets, which reach only the input pair's gates, and the
kit's antenna deck takes each layer's area on the net as joined through that layer and the ones below, so the
plate joined through TopMetal1 broke Ant.b (200) at TopMetal1 and TopMetal2 on each of the 12 input-pair gates
(ratio about 1540), and joined through TopMetal2 it is not seen. The jumper is drawn on top plates only: a gate
net that reaches a MIM bottom plate (Metal5) and no diffusion still breaks Ant.b, as the writer's small test
netlist `tests/cases/layout_klayout/tiny.spice` does, and the DRC step fails it. Sign-off: the kit's
`run_drc.py` (full rule set, extra rules on, antenna rules on (`--antenna`), `--no_density`: density only on a
finished tile; counted per rule from the report database, antenna items included), the kit's `run_lvs.py` in a
fresh folder (`--run_mode=deep --no_simplify --no_series_res --no_parallel_res`, so that each
unit is compared as drawn, with the reference CDL written from the generator's netlist, one line per unit),
Magic's extraction of the GDS (below). Figures after extraction, design notes and the runs behind them:
`docs/integrator.md`, section SG13G2.

### Extraction and its corrections

The extraction (`irtad/signoff/magic_pex.py`) is Magic's flattened R and C extraction with `extresist`. Two double
counts of Magic 8.3.629 with the sky130A deck are taken out between extraction and netlisting, and each change
is written to `cap_corrections.txt` beside the netlist: `extresist` adds each net's coupling capacitance again
to ground, and the MIM device's own plate-to-plate field is counted once more as metal4-over-metal3 coupling in
parallel with the device model. The module's docstring gives the evidence and the method.

Magic writes the coupling capacitors of one layout in another order on each extraction (and a few values differ
in their last printed digit). The extracted netlist's elements are therefore written in a canonical order (sorted
by their own content and numbered again), so that two extractions of one layout give one netlist
(`tests/test_pex_repeat.py`). The order had mattered: with ngspice's default step limit, the power-up bench on the
planted-fault copy 'input pair W quartered' landed on a non-physical solution of the xhigh_po model in one of 16
fresh extractions (5 of 288 power-up runs over shuffled element orders); its time step is now at most 1 ns, with
which none of the same 288 did (the integrator's `measure.py`, "The operating point"; those runs lasted 10 us, the
bench now 4 us: the start-up they were about happens while the supply ramps, in the first 2 us, and the bench's
header gives the runs that show the point settled by 4 us).

On SG13G2 the same module extracts the KLayout writer's GDS with the kit's magicrc (what differs per kit, read
from the kit file: `irtad/signoff/magic_pex_kits.py`). Small test layouts drawn at test time from the kit's
PCells (`tests/cases/pex_sg13g2/make_layouts.py`, `tests/test_signoff_pex_sg13g2.py`, closed forms from the
deck's extract file) show which corrections this deck needs: the `extresist` double count, yes (a 50 um Metal1
wire's 4.58 fF ground C would gain its 1.51 fF coupling); MIM, no area coupling (the deck's MIM plane shields
TopMetal1 from Metal5), only the device cell's edge coupling (0.82 fF at 10 x 10 um, 0.54 % of the model), taken
off as on SKY130 with the kit's `cmim` PCell drawn alone by KLayout as the reference; rhigh, none (w and l as
drawn, body on the substrate node; its body capacitance stays in the model at the default `postsim=0`, while
Magic's floating body node acts on nothing). One more, for unlabelled nets: `ext2spice` drops every coupling
capacitor of a net that `extresist` killed, and they are put back. On GDS layouts the ports are put in the
schematic's order by name, and the extracted devices are held against the schematic's unit by unit (Magic's
reading of the GDS is checked by no LVS run). The summary beside the netlist logs each correction (`correction`
lines: nets or capacitors, fF).

## hdl21: what is used and what is not

- Used: hdl21's core to describe the cells (`h.Module`, ports, signals, instances), our own `h.ExternalModule`
  per kit device built from the kit file's device table (`irtad/devices.py`), and hdl21's SPICE netlister,
  whose text `irtad/netlist.py` rewrites into one line per statement and checks (pin order, kit parameter
  names, plain micrometre sizes, no ideal elements).
- Not used: hdl21's generic primitives with the PDK compile step and sky130-hdl21's device modules (they write
  20 V devices for a generic `Mos`, `u`-suffixed sizes the kit's `.option scale` shrinks again, `mult=` that
  only changes mismatch, expression parameters); ihp-hdl21 (SG13G2 is not built yet; its parameter classes
  default to micrometre numbers where the models take metres); hdl21's simulation API (it cannot read
  ngspice 45's raw files, returns empty `.meas` results, and has no Monte Carlo or corner sections of the kits).
  Simulation runs through the project's own runner, `irtad/ngspice.py`.
- Details, with what hdl21 writes and the traps found: `docs/hdl21.md`.

## Tests and gates

`make test` (CI's check) runs every test (`tests/`) but those marked `cross_corners`: unit tests of each function
against stored cases, the specification file
against the requirements' own values and the code's corners against the specification, the sign-off parsers on
clean, failing, truncated and garbled inputs, one ngspice run per kit device and per corner, the whole flow of
every built cell in both views at each topology's load at the specification's corners (`tests/test_cells.py`, which
also holds the case c-row2-load of `tests/fixtures/`: each topology's load on each kit, the row-2 verdict expected
with it and an independent probe's figures, against the project's own runs; and each kit's recorded survey against
the flow's figures at the corners, by which the unmet list then takes rows 1 and 2 at the cross corners from the
record), the
survey records against the specification (`tests/test_survey.py`: every bound of each kit, load and term of rows 1
and 2 is one of the kit's corners or cross corners; planted records with one combination just past a bound, on each
load and term, must be named, just inside must not; a missing, cut or garbled record fails), and the planted faults (`tests/test_faults.py`): input
pair W quartered (measured with the CIFB load, at which the product meets rows 1 and 2; row 2 fails; row 1 does not
and is a listed miss), the CMFB error pair drawn with m = 12 (the case c-cmfb-margin of `tests/fixtures/`; measured
likewise; row 2 must fail on the CMFB loop's margin alone, its UGF and differential PM met; these two copies are
measured on their schematic view with the benches of rows 1 and 2 only, below), an integrator resistor
opened in the layout
(LVS), MIM spacing cut (DRC), a device's W or L just past netgen's tolerance on each side, for the input FET's W
and L and the input resistor's L, each with its just-inside twin (LVS alone; the values are computed from the kit
file's tolerance), two ports swapped on the schematic's `.subckt` line (LVS alone, by the project's pin-order
check), and a net shorted in the layout (the nulling resistor bridged: LVS). SKY130's LVS compares each unit on its
own (`tests/test_lvs_units.py`): the five damages of the case c-lvs-chain-segment of `tests/fixtures/` (one segment
of a ten-segment chain 1.2 % long or short, two segments at +20 % and -20 %, one at +10.4 %) must fail; one
segment of every resistor chain and one unit of a multi-unit nfet, pfet and MIM cap just past the tolerance on each
side must fail and just inside must pass; a garbled, cut or missing set-up is an error; and the planted fault
`lvs_units_merged` (the project's netgen set-up left without its changes) lets the case's damages pass, which those
tests catch. The antenna rules in each kit's DRC step (`tests/test_antenna.py`) run on small test cells drawn at
test time: two gate nets, one grid step inside the limit on both (pass), one past and the other inside in either
order (exactly one failing gate), a past net tied to a diode (pass: the rule with a diode), and on SG13G2 a large
TopMetal1 plate reached through TopMetal1 (fail) and through a TopMetal2 jumper (pass); the planted faults
`antenna_check_without_path` (Magic's check without `-p`, which then reads nothing and says nothing) and
`antenna_deck_off` (the kit's deck without `--antenna`) must make the step an error, never a pass, and
`mim_jumper_removed` (the SG13G2 writer's jumper gone) must make the product's own DRC fail on Ant.b. SKY130's
product draws no antenna protection and Magic's check reports no antenna error on it, so it has none to remove;
its antenna check is shown failing on the test cells only.

The full check, `make test-full` (pytest with `--full`), runs `make test`'s tests and those marked `cross_corners`:
the flow test then also measures the extracted view at each kit's cross corners with the benches of rows 1 and 2 and
every independent check, holds the survey records to the flow's figures there as well, and runs the cases
c-cross-corner (its corners' UGF and PM against the case's probe) and c-cmfb-corner (the CMFB loop's margin at each of
its combinations against the case's, and the least CMFB margin the flow prints on each kit no greater than the case's
least). `make run` and `irtad measure` measure the cross corners by default too. CI does not run the full check. It
was run here in two parts at two commits, not as one run: CI's check (the CI run below, commit 1778a6c) and the flow
test under `--full` (`pytest -n 2 --full tests/test_cells.py` on a fresh clone of commit 76bfe2a, whose changes to
1778a6c are to text and tests only, held to 6 cores: 31 passed in 21.9 minutes, using 116 core-minutes of CPU, which
is about an hour of two cores for the flow test alone; not run on two cores).

How long CI takes, and what keeps it within the requirements' 60 minutes on a machine of two cores: CI
(`HOME=$(mktemp -d) CI=true taskset -c 6,7 bash .ci/run` on a fresh clone of commit 1778a6c, held to two cores of this
8-core machine with nothing else run on them) passed in 49.7 minutes, of which `make test` took 48.3 (3212 passed, 5
expected failures, the listed misses), using 95 core-minutes of CPU: 10 minutes under the limit on this machine's
cores. The tests run in two processes (pytest-xdist; `tests/conftest.py` keeps the tests that share a flow run or a
copy in one process and starts the longest first), and each flow test's benches run on every core its process may use.
To fit, CI leaves out the cross corners (as reported, CI held to two cores at commit ed65fec had run about half of its
tests after 65 minutes), and the two measured fault copies (input pair W quartered, CMFB pair at m = 12) run the
benches of rows 1 and 2 on their schematic view (`tests/rows_at_corners.py`, the copy's own code) instead of every
bench after extraction: a mis-sized device is in the copy's schematic and its layout alike (LVS passes it), and on
SG13G2 each extracted bench spends most of its time finding the operating point. On their schematic view
(`tests/rows_at_corners.py` run on each patched copy at commit 76bfe2a, CIFB load) the quartered pair misses row 2 on
the UGF at ss (38 MHz on SKY130; 28.9 MHz on SG13G2, where the CMFB margin also falls to 44.00 deg at ss) and meets
row 1 (55.71 / 53.35 dB at ss), and the pair at m = 12 misses row 2 on the CMFB margin alone, at ff (36.54 / 45.65
deg), its UGF (59.5 / 62.6 MHz at ss) and differential PM met. The power-up bench runs 4 us instead of 10 us (its
header says why that is the settled point). Nothing holds the duration: it is measured here, not timed in a test. The
modulators' short benches, which the requirements' CI also runs, are not built; whether they fit in the time left is
not known, and the unmet list keeps the CI item as not built.

A test case that fails and stays in
is listed in `tests/misses.toml` with the verdict error it must fail by (`raises`, from `tests/verdicts.py`); it
runs as a strict expected failure, a crash, a plain assert or a set-up error in it fails the run, and it is
printed on the unmet list.

# The behavioural loop (`irtad sim --model behav`)

`irtad sim` runs the exact CT loop simulator of `irtad synth` on each topology's committed coefficient file
(`tests/cases/synth/<topology>.toml`), with the non-idealities added where an item needs them. Each module's
docstring states its model; this page says what the items are, which model each uses, and what they found.

```
irtad sim --model behav [--topology cifb|ciff|cifb,ciff] [--pdk sky130A] [--rc-spread -0.3:0.5[:0.05]]
          [--jitter SIGMA] [--levels -100:0:2] [--seed 7] [--samples 65536] [--coeffs FILE]
          [--amp-figures FILE] [--build DIR] [--out DIR]
make sim                            # the reference run: both topologies, every option at its default
python benchmarks/sim_speed.py      # samples/s on one core: ideal loop, with jitter, circuit-level loop
```

Defaults come from the specification's `[sim]` table (method settings, not limits). Output: the tables and the
report printed and written to `build/sim/<topology>/` (`levels.txt`, `rc.txt`, `jitter.txt`, `chen.txt`,
`estimate.txt`, `report.txt`, and the plots `sqnr_vs_level.png`, `sqnr_vs_rc.png`, `snr_vs_jitter.png`), and a
summary `<topology>.toml`. Every file names the command, the seed and the commit of its run; the summary also
records every option of the run (`[provenance.options]`).

Only the reference run writes the committed summary `tests/cases/sim/<topology>.toml`, which the unmet list and
`tests/test_sim_summary.py` read: `irtad sim --model behav` with every other option left out or at its default
(`irtad.sim.reference`). Any other run writes `build/sim/<topology>.toml`, prints each option that differs from
the reference run's and that the committed summary is unchanged; `--out tests/cases/sim` for such a run is refused
(exit 2). The unmet list names each option that is not the reference run's on every line drawn from a summary. Sweeps run in a pool of worker processes, one per core
the process may use, each run with a seed set by the level or sigma it serves (`irtad.sim.sweeps`).

## The models

| item | model | module |
|---|---|---|
| 1. SQNR against level; largest stable input | the ideal normalised loop (synth's state space), 8 start phases pooled at each level; synth's input-range search | `sweeps.level_table`, `synth.search.input_range` |
| 2. SQNR against RC spread; windows; row S1 | the ideal loop under synth's physical RC model (resistive paths by 1/(1+eps), the SCR's tau by 1+eps), least SQNR over the four test tones at -2 and 0 dBFS; windows by synth's own search and criterion; row S1 on the design's loop and on each kit's centred loop | `sweeps.rc_table`, `sweeps.windows`, `sweeps.over_range` |
| 3. SCR against NRZ under jitter | every clock edge displaced by its own Gaussian draw of sigma (Ts): NRZ has one edge per period, SCR three (sampling, window opening, window closing); the kernel moves each segment's end exactly | `jitter`, `kernel` |
| 4. the source beside ours | Chen 2011's stated figures; ours under three RC models: synth's, the resistive paths only, the DAC's RC alone | `main.chen_comparison` |
| 5. the row-4 estimator | the circuit-level loop: each integrator's virtual-ground node, a two-pole amplifier fitted to the measured DC gain and loop crossing, the SCR DAC's capacitor discharging into the node, resistor, DAC (two kT/C per period) and amplifier noise (the measured density against frequency) as inputs, R and C at the kit's corners; jitter by its closed form | `behav.circuit_system`, `estimator`, `ampfile` |

Closed forms the simulations are held against (`irtad.sim.forms`): NRZ jitter (the charge of each moved edge),
SCR jitter (the window's width term and the pulse's position term), the thermal SNR, the NTF zeros of finite-gain
integrators, and Chen 2011's eqs. 3.17/3.18 as printed.

What the models leave out, said plainly:
- the amplifiers' slewing and output resistance (the circuit-level amplifier is an ideal voltage source behind
  two poles), the comparator's offset, hysteresis and delay, and every non-linearity: SNDR here is SNR plus the
  loop's own quantisation;
- noise above fs/2: the noise inputs hold one sample per period, so the amplifiers' wideband noise that the SCR
  DAC's capacitor samples at each window's end and folds into the band is not counted (on the unmet list);
- noise below bin 3 of the record (293 Hz at 65,536 samples): the in-band estimator leaves the DC bins out, as
  any FFT-based SNDR measurement of this record does; the first amplifier's flicker noise from 1 Hz to 293 Hz is
  therefore not in the estimate;
- the estimator uses one measured amplifier (the SKY130 integrator's) for all three stages, fitted with unit
  feedback at its loop crossing; no SG13G2 amplifier exists, so there is no SG13G2 estimate.

## Figures

The figures below come from `irtad sim --model behav` (both topologies, seed 7, record 65,536, the defaults of
`[sim]`) on the commit named in `tests/cases/sim/cifb.toml` and `ciff.toml`; the full tables are there and in the
build folder.

### 1. SQNR against level (nominal RC, tone 5.2 kHz, 8 phases pooled)

| | CIFB | CIFF |
|---|---|---|
| peak SQNR, and its level (the table runs to 0 dBFS) | 103.07 dB at 0 dBFS | 103.73 dB at 0 dBFS |
| largest stable input | +3.00 dBFS (-6.25 dB re the DAC level) | +3.00 dBFS (-5.75 dB re the DAC level) |

At every level both tables share (-20 to 0 dBFS) sim's table equals synth's committed one to 1e-9 dB: the same
loop, tone and phases through two simulators (`tests/test_sim_summary.py`).

### 2. SQNR against RC spread; the windows; row S1

| | CIFB | CIFF |
|---|---|---|
| window, stable | -7.8 % .. beyond +300 % | -5.9 % .. beyond +300 % |
| window, SQNR >= 80 dB (row 4's limit) | -7.8 % .. +120.6 % | -5.9 % .. +114.4 % |
| window, SQNR >= 90 dB (row S1's limit) | -7.8 % .. +56.2 % | -5.9 % .. +54.7 % |
| least SQNR at -2 / 0 dBFS, -5 % .. +50 % (the grid's stable part) | 91.62 / 93.75 dB (at +50 %) | 91.73 / 93.46 dB |
| row S1 (stretch), the design's loop over -30 % .. +50 % | not met: unstable at -30 % .. -10 % | not met: unstable at -30 % .. -10 % |
| row S1 (stretch), SKY130's centred loop (factor 1.448 / 1.442) | not met: least 77.59 dB at +50 %, -2 dBFS | not met: least 81.93 dB at +50 %, -2 dBFS |

The windows are recomputed by synth's own search and equal the coefficient files'. Row S1 is out of reach of this
loop under the physical RC model: the loop goes unstable below -7.8 % (CIFB) and -5.9 % (CIFF) of the design RC,
and centring the kits' corners puts the +50 % end at +117 % of the design RC, past the 90 dB window's +56 %. The
reason is in the README (synth): only the resistive paths speed up with a falling RC, the SCR's charge weights stay.

### 3. SCR against NRZ under clock jitter (0 dBFS, 8 phases; the closed form adds the jitter-free noise)

| sigma (Ts) | CIFB SCR sim / form | CIFB NRZ sim / form | CIFF SCR sim / form | CIFF NRZ sim / form |
|---|---|---|---|---|
| 1e-4 | 103.10 / 103.05 | 84.87 / 84.55 | 103.92 / 103.70 | 85.23 / 85.08 |
| 1e-3 | 101.56 / 101.19 | 64.88 / 64.60 | 101.96 / 101.80 | 65.21 / 65.15 |
| 3e-3 | 95.21 / 95.39 | 55.10 / 55.06 | 95.86 / 95.92 | 55.78 / 55.62 |
| 1e-2 | 85.79 / 85.67 | 44.66 / 44.61 | 86.38 / 86.17 | 45.04 / 45.15 |
| 2e-2 | 79.58 / 79.71 | 38.63 / 38.59 | 80.20 / 80.21 | 39.15 / 39.14 |

SCR is 41 dB better than NRZ at every sigma. Its jitter noise is set by the pulse's position, not its width: the
opening edge moves the whole pulse, and the second integrator, which integrates the first's output continuously,
takes k1 c1 sigma more or less charge; first-order shaped, this is 122 times the width term at tau 0.05 Ts
(`irtad.sim.forms`, `scr_position_inband`). With a loop of tau 0.1 Ts, where the width term dominates, the
simulation follows the width form instead (`tests/test_sim_jitter.py`). The noise budget of `irtad synth` now
counts both terms and assumes a clock of 0.002 Ts (312 ps rms at 6.4 MHz): at 0.01 Ts the position term alone would
be 3.3e-10 V^2 in band, half of the 83 dB aim. Holding the clock to that is on the unmet list (no clock cell yet).

### 4. The source's figures beside ours (compared, not gated)

| Chen 2011 | ours, every RC product (synth's model) | ours, the resistive paths only | ours, the DAC's RC alone |
|---|---|---|---|
| CIFB: SQNR > 93 dB from -70 % to +150 % RC at -2 dBFS (section 3.2.2, Fig 3.4's text) | unstable from -70 % to -15 % | unstable from -70 % to -10 % | least 99.78 dB: reproduced |
| CIFF: SQNR > 94 dB from -25 % to +40 % RC at 0 dBFS (section 4.2.2, Fig 4.4's text) | unstable from -25 % to -10 % | unstable from -25 % to -10 % | least 101.90 dB: reproduced |

- The source's curves are reproduced only when the DAC's RC alone spreads (tau inside the fixed window); with the
  resistive paths spread as the physical model has them, the loop goes unstable a few per cent below nominal. The
  text does not state its RC model; the figure itself is not in the copy.
- Nominal RC: CIFB 103.09 dB at -0.35 dBFS (source: 101 dB), CIFF 103.73 dB at 0 dBFS (source: 105 dB).
- Jitter at 0.01 Ts: ours 85.79 dB (CIFB) and 86.38 dB (CIFF) simulated, against the source's 117 and 114 dB by its
  eqs. 3.17/3.18, which count the pulse's width only (and without the pulse height 1/tau at the window's close;
  `irtad.sim.forms` states the factors). By those equations as printed, a sine of amplitude 0.5 gives 116.97 and
  114.29 dB.

### 5. The row-4 estimator: PROVISIONAL (no modulator is extracted; row 4 stays unmet)

SKY130: synth's components at the kit's R and C corners, the SKY130 integrator's extracted amplifier (DC gain,
loop crossing and phase margin, `.noise` density from 1 Hz to 25 kHz and at 1 MHz; `tests/cases/sim/
integrator_sky130A.toml`) in all three stages, clock jitter 0.002 Ts by its closed form; levels up to 0 dBFS.

| corner | CIFB peak SNDR | CIFF peak SNDR | CIFB noise in band at 0 dBFS, uV rms: quantisation and amplifier gain / amplifier noise / resistors / SCR DAC / jitter |
|---|---|---|---|
| tt (27 C) | 78.18 dB at 0 dBFS | 78.45 dB at 0 dBFS | 6.90 / 41.16 / 8.62 / 9.13 / 3.65 |
| ss (125 C) | 75.82 dB at 0 dBFS | 76.19 dB at 0 dBFS | 15.78 / 52.56 / 8.97 / 11.50 / 3.65 |
| ff (-40 C) | 79.89 dB at 0 dBFS | 80.14 dB at 0 dBFS | 2.83 / 34.18 / 6.92 / 6.55 / 3.65 |

What it implies for the first amplifier: its noise sets the estimate. 80 dB at 0 dBFS needs at most 35.4 uV rms
in band; at ss the other terms take 21.9 uV, which leaves the amplifier 27.8 uV against its 52.6 uV (1.9 times,
5.6 dB too much), and the design aim of 83 dB at tt leaves it about 20 uV against 41 uV (2 times). Its density is
flicker noise across the band (258 nV/rtHz at 1 kHz, 25 nV/rtHz at 1 MHz; the noise gain 1 + R_in fs C_DAC1 is 2.17),
so the first stage needs about four times the input pair's gate area, or a quieter input device, or chopping; the
amplifiers of stages 2 and 3 may stay as they are. The ss corner also loses 16 uV to quantisation, since the
centred loop sits at +87 % of the design RC there. The terms are held against closed forms at tt within 1 dB
(`tests/test_sim_summary.py`); the amplifier's flicker noise below 293 Hz (the estimator's DC bins) and its noise
above fs/2 are not counted (above).

### Speed

`python benchmarks/sim_speed.py` on one core of this machine (commit 699dacf; 8,192 + 65,536 periods a run):
ideal SCR loop 8.2e6 samples/s (kernel alone 1.6e7); with jitter 1.4e6; the circuit-level loop with every noise
input 1.1e6; the same with jitter 1.1e5. `irtad sim --model behav` for both topologies took 3 min 10 s on 6 cores.

# The behavioural loop (`irtad sim --model behav`)

`irtad sim` runs the exact CT loop simulator of `irtad synth` on each topology's committed coefficient file
(`tests/cases/synth/<topology>.toml`), with the non-idealities added where an item needs them. Each module's
docstring states its model; this page says what the items are, which model each uses, and what they found.

```
irtad sim --model behav [--topology cifb|ciff|cifb,ciff] [--pdk sky130A] [--rc-spread -0.3:0.5[:0.05]]
          [--jitter SIGMA] [--levels -100:0:2] [--seed 7] [--samples 65536]
python benchmarks/sim_speed.py      # samples/s on one core: ideal loop, with jitter, circuit-level loop
```

Defaults come from the specification's `[sim]` table (method settings, not limits). Output: the tables and the
report printed and written to `build/sim/<topology>/` (`levels.txt`, `rc.txt`, `jitter.txt`, `chen.txt`,
`estimate.txt`, `report.txt`, and the plots `sqnr_vs_level.png`, `sqnr_vs_rc.png`, `snr_vs_jitter.png`), and the
summary `tests/cases/sim/<topology>.toml`, which the unmet list and `tests/test_sim_summary.py` read. Every file
names the command, the seed and the commit of its run. Sweeps run in a pool of worker processes, one per core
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

FIGURES

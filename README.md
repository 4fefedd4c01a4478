# Irtad

One Python generator for two rival continuous-time delta-sigma readouts (CIFB and CIFF, third order, 1-bit,
SCR feedback DAC, fs 6.4 MHz, 25 kHz band) for a temperature-sensor front end, on SKY130 (1.8 V, Magic and
netgen) and SG13G2 (1.2 V, the kit's KLayout decks). The requirements are in `../shared/requirements/`
(Irtad requirements); what is built so far and what is not is printed by `irtad unmet`.

Today the project holds one cell, the active-RC integrator on SKY130, from generator to post-layout figures.

## Set-up: the two commands

```
make run     # from a fresh clone: creates .venv, then the main job on the built-in default
make test    # creates .venv if needed, runs the whole test suite as CI does
```

`make run` runs, for the integrator on sky130A: generator -> layout -> DRC -> LVS -> extraction -> benches at
tt, ss, ff on the extracted netlist -> the unmet list. Reports land in `build/sky130A/integrator/reports/`,
the figure table in `build/sky130A/integrator/reports/figures.txt`, the results in
`build/sky130A/integrator/results.json`.

Both need Python 3.11 (`python3.11`), Magic, netgen, ngspice and KLayout on PATH and the kits under
`PDK_ROOT` (default `/opt/pdk`). CI (`.ci/run`) checks for these tools, calls `make test` and prints the unmet list.

## Where things are

| what | where |
|---|---|
| the integrator cell: amplifier and integrator generator (hdl21) | `irtad/cells/integrator/generator.py` |
| its layout script generator (Magic Tcl) | `irtad/cells/integrator/layout.py`, drawing engine `irtad/layout/magic.py` |
| its benches (ngspice control scripts) | `irtad/cells/integrator/benches/` |
| kit file (the only place a kit differs) | `irtad/kits/sky130A.toml` |
| specification (the only place a limit lives) | `irtad/specification.toml` |
| sign-off tools, one module each | `irtad/signoff/drc.py`, `lvs.py`, `pex.py` (Magic, netgen) |
| ngspice runner, corner libraries | `irtad/ngspice.py`, `irtad/corners.py` |
| the check and the unmet list | `irtad/check.py`, `irtad/unmet.py`, `irtad/inventory.toml`, `records/met.toml` |
| planted faults (patches applied to copies) | `tests/faults/` |

## Commands

```
irtad gen     --pdk sky130A --cell integrator      # schematic netlist + Magic Tcl layout script
irtad layout  --pdk sky130A --cell integrator      # runs the layout script in Magic
irtad drc|lvs|pex --pdk sky130A --cell integrator  # also: make drc lvs pex PDK=sky130A CELL=integrator
irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff
irtad unmet                                         # the one list of unmet figures
```

An unknown kit name (`--pdk nokit`) is refused with a one-line error naming the known kits, exit status 2.

# hdl21 in Irtad: what is used and what is not (hdl21 7.0.0, sky130-hdl21 7.0.0, ihp-hdl21 7.0.0)

## Used

- **hdl21 core, to describe circuits**: `h.Module` / `@h.module`, `h.Port`/`h.Input`/`h.Output`/`h.Inout`,
  `h.Signal`, `h.Diff` bundle ports, instances and connections, `@h.paramclass` / `h.Param` / `h.Scalar`.
- **`h.ExternalModule`, our own, one per kit device** (`irtad/devices.py`): name and domain = the kit's model
  subcircuit (`sky130_fd_pr__nfet_01v8`, ...), pins in the kit file's order (`d g s b`, `c0 c1`, `r0 r1 sub`),
  a parameter class with exactly the kit file's parameter names (`w l nf m`, `w l m`, `l m`). All of it is
  built from the kit file's `[devices.*]` table; nothing about a kit is written in the code.
- **hdl21's netlister**: `h.netlist(module, dest, fmt="spice")` (vlsirtools `SpiceNetlister`).
  `irtad/netlist.py` keeps its netlist and only rewrites the form, then checks the result (below).

## What hdl21's netlister writes (seen here) and what irtad.netlist does with it

- A 3-line `*` header, `.SUBCKT name` / `.ENDS` in capitals, every statement split over `+` lines,
  `* No parameters` comments, instance names prefixed with `x` (`m1` -> `xm1`).
- Parameters quoted: `w='2' l='0.15' nf='1' m='2'`; numbers as Python's repr (`'0.30000000000000004'`,
  `'1E-7'`). ngspice and netgen 1.5 both read the quoted form (netgen matched it against the unquoted form).
- `irtad.netlist.to_spice` joins the `+` lines, drops hdl21's comments, writes `.subckt`/`.ends name` in lower
  case and unquotes plain numbers, giving the project's form
  `xmn out inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 m=2`. Sizes are rounded to 1e-6 um in
  `irtad.devices` before hdl21 sees them, so float noise is not written.
- **Port order trap**: hdl21 flattens bundle ports (`h.Diff` -> `inp_p inp_n`) and writes them *after* all
  scalar ports, whatever the declared order; elaboration also rewrites the module's namespace in place, so the
  declared order is lost after the first netlisting. `to_spice` records the declared order before calling
  hdl21 and rewrites the top `.subckt` line to it (an explicit `pins=[...]` can be given instead); a module
  elaborated before `to_spice` saw it, without `pins=`, is refused. Scalar ports alone kept their order.
- Post-checks (a failure raises `NetlistError`): top pins = declared order; every instance is a subckt call
  of a subckt in the text or a kit model; kit device calls have the model's pin count and exactly the kit's
  parameter names (ngspice silently ignores an unknown parameter such as `foo=3` or `mult=` on a subckt call,
  seen here); values are plain numbers (no `u` suffix, no expression); counts are integers; no ideal
  element (R, C, L, source) inside a cell.

## Not used, and why

- **Generic primitives + PDK compile** (`h.Mos`, `h.PhysicalResistor`, ... then `sky130_hdl21.compile`): seen
  here, `h.Mos` without `family=CORE` compiles to `sky130_fd_pr__nfet_20v0`; with it, sizes are written
  `w='2u' l='150n'`, which the kit's `.option scale=1e-6` shrinks a second time; `h.PhysicalResistor` without a
  model fails to compile (`No Res module for model None`), and the flow facts record that the resistor compile
  ignores the requested w/l. Wrong circuits with no error: not used.
- **sky130-hdl21's own device modules** (`sky130_hdl21.primitives.NMOS_1p8V_STD`, `PM_PREC_0p35`, `MIM_M3`):
  they write `mult='1'` beside `m`, and for FETs `ad/As/pd/ps/nrd/nrs` as expressions
  (`'int((nf+1)/2) * w/nf * 0.29'`) and `sa/sb/sd` by default; the resistor's pins are `p n b`, and the
  high-resistance poly 0.35 is named `PM_PREC_0p35` (`PP_PREC_0p35` is `res_high_po_0p35`, an easy swap).
  Our ExternalModules write only the parameters the kit file lists, with the kit's pin names, so the
  schematic netlist, the layout generator and LVS share one definition. sky130-hdl21's `pdk_data` was read
  for its parameter names only.
- **ihp-hdl21**: not used. Its parameter classes default to um numbers where the SG13G2 models take metres
  (flow facts); an SG13G2 kit file would need SI sizes, which `irtad.devices` refuses for now
  (`netlist_length_unit` other than `um` raises `KitError`).
- **hdl21's simulation API** (`hdl21.sim`, vlsirtools' ngspice runner): the flow facts record that it cannot
  parse ngspice 45's raw files, returns empty `.meas` results, writes `.noise` node names ngspice reads as zero,
  and has no Monte Carlo, sweep or kit mismatch sections. Irtad runs ngspice itself (`irtad/ngspice.py`):
  results printed as `IRTAD name value` lines with an `IRTAD_END` sentinel, strict error scan.
- **hdl21's corner handling / PDK model includes**: not used; `irtad/corners.py` composes each corner from the
  kit's combined library sections (FET section + R/C parameter files + the legacy rescap files).

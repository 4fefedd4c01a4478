# ngspice output cases for tests/test_ngspice.py

Each `.txt` file is ngspice 45's stdout followed by its stderr, as `irtad.ngspice.run_deck` joins them and
`irtad.ngspice.parse_output` reads them.

## Outputs of ngspice runs

Output of ngspice 45 runs on this kind of machine, kept unchanged. For the first seven the decks were scratch
decks that were not kept; what each deck did is read from its output:
- `clean.txt`: the corner probe (an xhigh_po resistor, a MIM cap and an nfet, the deck `PROBE` of
  tests/test_corners.py) at the composed ss corner of sky130A; the one clean case. The probe rerun through
  `run_deck` on `irtad.corners.corner_lib("sky130A", "ss")` (branch h-spec, from commit c09fb4e) printed the
  same output but for its title line (`* corner probe`) and one trailing empty line: r_ohm 423857,
  id_n 0.000877965, c_f 9.13988E-13.
- `checkvalid_warning.txt`: a sky130 tt run whose control block also did `print bogus`; exit code 0,
  every result printed, only the line `Warning from checkvalid: vector bogus is not available ...`.
- `undefined_vector.txt`: echo of an undefined variable (empty result lines), `let` on a missing vector,
  a failed `meas`; exit code 0, sentinel printed.
- `singular_matrix.txt`: a floating node; gmin and source stepping fail, the transient op "succeeds", exit 0.
- `timestep_too_small.txt`: an aborted transient; the sentinel is still printed (exit code 1).
- `unknown_subckt.txt`: a call of an undefined subckt; no sentinel.
- `lib_section_missing.txt`: `.lib` of a section the library does not have; no sentinel.

Written for these tests, with their decks kept beside them (`<name>.cir`), and run once through
`irtad.ngspice.run_deck` with the sky130A `.spiceinit` (ngspice 45, exit code 0 for both; the test
`test_run_warning_decks_raise` runs the decks again):
- `warning_resistor_too_small.txt`: a zero-ohm resistor. ngspice prints
  `Warning: Value of resistor r1 is too small, set to 1.000000e-12` and every result; no error pattern but the
  catch-all `warning` matches that line.
- `model_parameter_unrecognized.txt`: a diode model card with a parameter the model does not have (`foo=2`).
  ngspice prints `Warning: Model issue on line 4 :` and `unrecognized parameter (foo) - ignored`.

## Edited copies of `clean.txt`

Written for these tests, values invented: `clean.txt` with one line changed each.
- `sentinel_missing.txt`: the `IRTAD_END` line removed.
- `value_nan.txt`: `IRTAD id_n nan`.
- `value_inf.txt`: `IRTAD c_f inf`.
- `garbled_no_value.txt`: `IRTAD id_n` with no value.
- `gmin_recovered.txt`: the dc_gain bench at tt on the extracted SG13G2 integrator (`irtad run --pdk ihp-sg13g2
  --cell integrator`, 2026-12-18, on the commit that merged the SG13G2 cell), stdout then stderr as kept in its run
  folder: the rhigh model's vmax messages while the operating point is searched, then on stderr dynamic and true
  gmin stepping failed and source stepping completed; every result printed (dc_gain 63.1049 dB, op_outcm
  0.600535 V). The test of the recovered gmin-stepping rule (irtad.ngspice.GMIN_FAILED) removes the completion
  line, or moves it past the next search's start, and the text must then fail.
- `gmin_true_recovered.txt`: the swing bench dc_gain_swing (outp above outn) at ff on the extracted SG13G2
  integrator (branch h-amp2, commit 9c1e6b9: `irtad run --pdk ihp-sg13g2 --cell integrator` then
  `irtad.cells.integrator.measure.run_swing` on its extraction, 2026-12-18), stdout then stderr as kept in its run
  folder: in each of two operating-point searches dynamic gmin stepping failed and true gmin stepping completed;
  every result printed (dc_gain_swing 64.9024 dB, op_outdm 0.499723 V). The test of the recovered rule removes a
  completion line, turns it into a failure, turns the dynamic failure into a true gmin failure (which only source
  stepping can recover), or moves the completion past the next search's start, and the text must then fail.

# ngspice output cases for tests/test_ngspice.py

Each file is ngspice 45's stdout followed by its stderr, as `irtad.ngspice.parse_output` reads them.

Real outputs of runs on this machine (scratch decks, sky130A models where named):
- `clean.txt`: corner-check deck at the composed ss corner (R, C, nfet current); the one clean case.
- `checkvalid_warning.txt`: a clean sky130 tt run whose control block also did `print bogus`; exit code 0,
  every result printed, only the line `Warning from checkvalid: vector bogus is not available ...`.
- `undefined_vector.txt`: echo of an undefined variable (empty result lines), `let` on a missing vector,
  a failed `meas`; exit code 0, sentinel printed.
- `singular_matrix.txt`: a floating node; gmin and source stepping fail, the transient op "succeeds", exit 0.
- `timestep_too_small.txt`: an aborted transient; the sentinel is still printed (exit code 1).
- `unknown_subckt.txt`: a call of an undefined subckt; no sentinel.
- `lib_section_missing.txt`: `.lib` of a section the library does not have; no sentinel.

Edited copies of `clean.txt` (one line changed each):
- `sentinel_missing.txt`: the `IRTAD_END` line removed.
- `value_nan.txt`: `IRTAD id_n nan`.
- `value_inf.txt`: `IRTAD c_f inf`.
- `garbled_no_value.txt`: `IRTAD id_n` with no value.

# tests/cases/synth

Files the project writes for its synth tests; none is taken from elsewhere.

| file | written by | read by |
|---|---|---|
| `cifb.toml`, `ciff.toml` | `irtad synth cifb`, `irtad synth ciff` (the coefficient files; their header states every normalisation) | `tests/test_synth_file.py` (regenerates and compares), `test_synth_mapping.py`, `test_synth_components.py`, `test_synth_params.py` |
| `rc_corners.toml` | `python -m irtad.synth.rc_corners tests/cases/synth/rc_corners.toml` (each kit's measured RC corners and densities) | `tests/test_synth_rc_corners.py` |
| `dtproto_sqnr.toml` | `tests/test_synth_dtproto.py` run as a script (the DT prototype's SQNR against level) | `tests/test_synth_dtproto.py` |
| `spectrum_reference.toml` | `tests/test_synth_spectrum.py` run as a script (a record written for the test, values generated) | `tests/test_synth_spectrum.py` |

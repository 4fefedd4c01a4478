# DRC report cases

Reports in the format of `irtad/signoff/magic_drc.py` for the parser tests (tests/test_signoff_drc.py), written for
these tests, values invented. The exception is capcut.rpt: its rule counts are those a DRC run of the tiny layout
with the MIM cap moved 1 um towards metal3 gives, and tests/test_signoff_tools.py compares a fresh run with them.

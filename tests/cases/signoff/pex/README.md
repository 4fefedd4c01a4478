# Cases of the PEX summary parser (tests/test_signoff_pex.py)

`summary_*.txt` are in irtad's own PEX summary format (`pex.format_summary`), written for these
tests, values invented. They are reports, not extraction output. Each damaged one is
`summary_good.txt` with one line edited, dropped or added:
- `summary_good.txt` parses.
- `summary_truncated.txt` has no end line.
- `summary_garbled.txt` has `n_r nine`.
- `summary_no_cap_check.txt` has no cap_check line (nor its cap_net lines).
- `summary_cap_pass_bad_net.txt` says cap_check pass, but one cap_net is False.
- `summary_no_provenance.txt` has no provenance line.
- `summary_empty_provenance.txt` has a provenance line with nothing after the tab.
- `summary_pass_no_load_check.txt` says passed True with load_checked False.
- `summary_line_twice.txt` has a second passed line (False) before the first.

The netlist cases of the extracted-netlist parser are not stored. They are run_pex's netlist of
the tiny cell, made at test time by Magic (the session fixture `tiny`; see
../pexcorr/README.md). The parser variants are that netlist with one line edited in the test:
- ports swapped on the .subckt line;
- the last port dropped;
- `.ends` dropped;
- a C line turned into an L line;
- `u` suffixes on the nfet's w and l;
- the nfet calling sky130_fd_pr__nfet_g5v0d10v5;
- an R value with an `x` in it;
- the netlist cut after its first C line;
- a second .subckt appended.

The ngspice load check runs on the same netlist, and on it with the nfet calling a model no kit
has or with `.ends` dropped (both must fail).

The `.subckt tiny_irtadflat` rename is tested on ext2spice's own netlist from the same run.

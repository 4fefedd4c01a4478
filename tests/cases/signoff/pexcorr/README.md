# Cases of the extraction capacitance correction and its check (tests/test_signoff_pex.py)

Source: Magic 8.3.629 with the sky130A deck on this machine, running `irtad.signoff.pex.run_pex`
(check_load off) on the tiny test cell drawn by `tests/cases/signoff/tiny/tiny_gen.tcl`
(one nfet W 4 L 0.15, one MIM cap 5 x 5 um = w 1000 l 1000 internal units, one xhigh_po
resistor between the labelled nets ra and rb, an unrelated metal3 shape, eight ports).

## Taken from Magic output, reduced
- `tiny.ext`: `<run_dir>/ext/tiny_irtadflat.ext.magic` (Magic's .ext of the flattened cell as
  written, before correct_ext). Dropped: the `resistclasses` line, the eight `port` lines and
  the `parameters` lines of device models the cell does not use. Node, substrate, cap and
  device lines are as Magic wrote them. The lumped run's .ext (`<run_dir>/lumped/`) holds the
  same lines in another order (checked with `sort | diff`), so `tiny.ext` also stands for it.
- `tiny.res.ext`: `<run_dir>/ext/tiny_irtadflat.res.ext.magic` (as extresist wrote it). The vss
  mesh (23 rnodes, all 0 aF, 37 resist lines) is cut to the rnodes vss (both lines, one `-0`),
  vss.t0, vss.t1 and one resist line; every other line is unchanged. correct_ext reads only the
  rnode lines.
- `mimref_w1000_l1000.ext`: `<run_dir>/mimref/irtad_mimref_0_flat.ext`, the generator's 5 x 5
  MIM cap alone, flattened and extracted (2614.23 aF c0-c1); unchanged.
- `mimref_w5448_l5448.ext`: the same for the integrator's 27.24 x 27.24 unit (65404.1 aF), from
  `irtad pex` on the integrator; unchanged.
- `tiny_rc.spice`: the corrected R+C netlist run_pex wrote for the tiny cell (`tiny.pex.spice`).
- `tiny_lumped.spice`: the lumped-C netlist of the same run (`<run_dir>/lumped/tiny_irtadflat_lumped.spice`).

## Expected outputs (correct_ext on tiny.ext / tiny.res.ext with mimref_w1000_l1000.ext)
`tiny.ext.expected`, `tiny.res.ext.expected`, `tiny.report.expected` were written by correct_ext
and checked by hand (test_correct_ext_by_hand recomputes them from the Magic numbers): every
net's rnode C sums to its .ext ground C (bot: 2596.61 x 1525.48 / 2849.389 = 1390.149 on bot.t0)
and its lumped ground C becomes 0; ra, rb (no coupling) keep theirs; cap top-bot 2614.23 -> 0.

## Hand-edited variants (one line changed against the file named)
| file | against | change | expected |
|---|---|---|---|
| fixed_magic.res.ext | tiny.res.ext | = tiny.res.ext.expected: rnodes sum to the ground C as a fixed Magic would write | raises |
| pattern_inside.res.ext | tiny.res.ext | bot.t0 2596.61 -> 2596.89: rnode sum off the coupling by 0.281 aF, tolerance 0.2880 | corrects |
| pattern_past.res.ext | tiny.res.ext | bot.t0 -> 2596.90: 0.291 aF | raises |
| garbled_cap.ext | tiny.ext | `cap "g" "s" 119.98.4` | raises |
| cap_novalue.ext | tiny.ext | `cap "g" "s"` | raises |
| neg_ground_inside.ext | tiny.ext | bot ground -0.0009 aF (Magic's -0; limit -0.001) | corrects, bot rnodes 0 |
| neg_ground_past.ext | tiny.ext | bot ground -0.0011 aF | raises |
| mim_no_w.ext | tiny.ext | MIM device line without w= | raises |
| two_mim_ref.ext | mimref_w1000_l1000.ext | device line twice | raises |
| tiny_rc_bot_inside.spice | tiny_rc.spice | C16 bot.t0 vss +0.0499 fF (tolerance 0.05 fF) | agrees |
| tiny_rc_bot_past.spice | tiny_rc.spice | C16 +0.0501 fF | fails |
| tiny_rc_ds_inside.spice | tiny_rc.spice | C1 d s +0.0499 fF | agrees |
| tiny_rc_ds_past.spice | tiny_rc.spice | C1 d s +0.0501 fF | fails |
| tiny_rc_s_renamed.spice | tiny_rc.spice | net s renamed src (s missing on the R+C side, src on the lumped side) | fails |

A MIM size without reference and a MIM removal larger than the extracted coupling are given
to correct_ext as reference dictionaries in the tests (2614.2335 aF: inside the 0.0036 aF
allowance; 2614.2338 aF: past).

## Hand-written netlists
`rel_lumped.spice` / `rel_rc_{inside,past}.spice`: a 20 fF net, R+C ground 0.099 / 0.101 fF off
(0.5 % tolerance 0.1005 fF). `mim_lumped.spice` / `mim_rc_{inside,past}.spice`: a MIM pair line
printed as 0.33061p, 327.0205 fF removed, R+C 0.0661 / 0.0668 fF off (2e-4 x 330.61 fF =
0.0661 fF). `bridge.spice`: an R line between two nets; `garbled_c.spice`: a C line without value.

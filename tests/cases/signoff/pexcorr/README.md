# Cases of the extraction capacitance correction and its check (tests/test_signoff_pex.py)

Nothing in this folder is tool output. Every file here is written by hand.

## Made at test time (not stored)
Magic's output for the tests is made once per test session, in a pytest temporary folder, by the
session fixture `tiny` in tests/test_signoff_pex.py. Those tests are marked `signoff_tools`. If Magic
is missing, they fail; they do not skip. The fixture:
1. draws the tiny cell with `tests/cases/signoff/tiny/tiny_gen.tcl`. The cell has one nfet W 4 L 0.15,
   one 5 x 5 um MIM cap (w 1000 l 1000 internal units), one xhigh_po resistor between ra and rb,
   an unrelated metal3 shape and eight ports;
2. runs `irtad.signoff.pex.run_pex` on it with check_load off. It then keeps what that run wrote:
   - `ext/tiny_irtadflat.ext.magic` and `.res.ext.magic`: the .ext and .res.ext as Magic wrote
     them, before correct_ext;
   - `lumped/tiny_irtadflat.ext` and `tiny_irtadflat_lumped.spice`: the lumped-C run;
   - `mimref/irtad_mimref_0_flat.ext`: the 5 x 5 um MIM extracted alone;
   - `tiny_irtadflat.spice`: ext2spice's netlist;
   - `tiny.pex.spice`: the corrected R+C netlist;
3. extracts the integrator's 27.24 x 27.24 um MIM unit (w 5448 l 5448) alone. It does this with
   `pex.mim_references`, the same code run_pex uses for its references.

This takes about 4 s.

## Variants: one line of the generated text edited in the test
| variant | made from | change | expected |
|---|---|---|---|
| garbled cap | .ext | `cap "g" "s" <v>` -> `<v>.4` | raises |
| cap without value | .ext | `cap "g" "s"` | raises |
| MIM device without w | .ext | ` w=1000` dropped from the MIM device line | raises |
| two devices in a MIM reference | 5 um reference .ext | device line written twice | raises |
| negative ground just inside / past | .ext | bot's ground C = -0.9 / -1.1 x NEG_TOL_AF (1e-3 aF; Magic prints -0) | corrects (bot rnodes 0) / raises |
| pattern just inside / past | .res.ext | bot's largest rnode set so that the rnode sum is 0.001 aF inside / past correct_ext's tolerance 1e-4 x max(sum, coupling) + 1e-3 x rnodes + 1e-3 aF above bot's coupling sum | corrects / raises |
| fixed Magic | .res.ext | correct_ext's own output .res.ext (rnodes sum to the ground C), given with the .ext as Magic wrote it | raises |
| MIM removal just inside / past | reference dictionary | reference = coupling x (1 + 1e-6) + 1e-3 aF, -/+ 1e-4 aF | top-bot left 0 / raises |
| bot ground just inside / past | R+C netlist | bot's largest C line to vss changed so that bot's ground C is the lumped value + 0.05 fF -/+ 0.1 aF (the 0.05 fF floor is the tolerance; asserted) | agrees / fails |
| d-s just inside / past | R+C netlist | the d-s C line, the same way | agrees / fails on d-s and s-d |
| net renamed | R+C netlist | net s (and s.tN) renamed src on every line | fails: s missing on the R+C side, src on the lumped side |

The expected outputs of correct_ext are computed in `test_correct_ext_by_hand` from the generated
numbers. For each net, the rnode capacitances as Magic wrote them sum to the net's coupling.
After the correction, they sum to the net's ground C from the .ext, with the same shares, and the
net's lumped ground C becomes 0. Nets without coupling keep their values. The MIM pair loses the
reference's coupling, and every other line is unchanged. The test also recomputes the report lines.

## Written by hand (stored here)
- `rel_lumped.spice` and `rel_rc_{inside,past}.spice`: a 20 fF net whose R+C ground C is 0.099 /
  0.101 fF off. The 0.5 % tolerance is 0.1005 fF.
- `mim_lumped.spice` and `mim_rc_{inside,past}.spice`: a MIM pair line printed as 0.33061p, with
  327.0205 fF removed. The R+C value is 0.0661 / 0.0668 fF off (2e-4 x 330.61 fF = 0.0661 fF).
- `bridge.spice`: an R line between two nets.
- `garbled_c.spice`: a C line without a value.

These are small invented netlists with round values. They are not copied from any tool run.

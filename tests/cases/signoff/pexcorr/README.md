# Cases of the extraction capacitance correction and its check (tests/test_signoff_pex.py)

Nothing in this folder is tool output. Every file here was written for these tests, values invented.

## Made at test time (not stored)
Magic's output for the tests is made once per test session, in a pytest temporary folder, by the
session fixture `tiny` in tests/test_signoff_pex.py. Those tests are marked `signoff_tools`. If Magic
is missing, they fail; they do not skip. The fixture:
1. draws the tiny cell with `tests/cases/signoff/tiny/tiny_gen.tcl`. The cell has one nfet W 4 L 0.15,
   one 5 x 5 um MIM cap (w 1000 l 1000 internal units), one xhigh_po resistor between ra and rb,
   an unrelated metal3 shape and eight ports;
2. runs `irtad.signoff.magic_pex.run_pex` on it (with its ngspice load check). It then keeps what that run wrote:
   - `ext/tiny_irtadflat.ext.magic` and `.res.ext.magic`: the .ext and .res.ext as Magic wrote
     them, before correct_ext;
   - `lumped/tiny_irtadflat.ext` and `tiny_irtadflat_lumped.spice`: the lumped-C run;
   - `mimref/irtad_mimref_0_flat.ext`: the 5 x 5 um MIM extracted alone;
   - `tiny_irtadflat.spice`: ext2spice's netlist;
   - `tiny.pex.spice`: the corrected R+C netlist;
3. extracts the integrator's 27.24 x 27.24 um MIM unit (w 5448 l 5448) alone. It does this with
   `pex.mim_references`, the same code run_pex uses for its references.

This took 8.3 s on one core here (most of it ngspice loading the kit library).

## Variants: one line of the generated text edited in the test
| variant | made from | change | expected |
|---|---|---|---|
| garbled cap | .ext | `cap "g" "s" <v>` -> `<v>.4` | raises |
| cap without value | .ext | `cap "g" "s"` | raises |
| MIM device without w | .ext | ` w=1000` dropped from the MIM device line | raises |
| two devices in a MIM reference | 5 um reference .ext | device line written twice | raises |
| MIM reference without plate coupling | 5 um reference .ext | its one cap line dropped, or its value 0 or -2.5 | raises |
| negative ground just inside / past | .ext | bot's ground C = -0.9 / -1.1 x NEG_TOL_AF (1e-3 aF; Magic prints -0) | corrects (bot rnodes 0) / raises |
| pattern just inside / past | .res.ext | bot's largest rnode set so that the rnode sum is 1e-6 aF inside / past correct_ext's tolerance 1e-4 x max(sum, coupling) + 1e-3 x rnodes + 1e-3 aF above, or below, bot's coupling sum | corrects / raises |
| pattern: one net past | .res.ext | bot past (above or below) with s just inside on the other side, and the other way round | raises naming only the net past |
| fixed Magic | .res.ext | correct_ext's own output .res.ext (rnodes sum to the ground C), given with the .ext as Magic wrote it | raises |
| MIM removal just inside / past | reference dictionary | reference = coupling x (1 + 1e-6) + 1e-3 aF, -/+ 1e-4 aF | top-bot left 0 / raises |
| bot ground just inside / past | R+C netlist | bot's largest C line to vss changed so that bot's ground C is the lumped value + or - (0.05 fF -/+ 0.1 aF) (the 0.05 fF floor is the tolerance; asserted) | agrees / fails |
| d-s just inside / past | R+C netlist | the d-s C line, the same way, above and below | agrees / fails on d-s and s-d |
| one value past | R+C netlist | bot ground past on one side with d-s just inside on the other, and the other way round | fails on the value past only |
| worst difference | R+C netlist | bot ground and d-s moved by 0.03 and 0.01 fF, and by 0.01 and 0.03 fF | the reason and the summary give 0.03 fF where it is |
| net renamed | R+C netlist | net s (and s.tN) renamed src on every line | fails: s missing on the R+C side, src on the lumped side |

The expected outputs of correct_ext are computed in `test_correct_ext_recomputed` from the generated
numbers. For each net, the rnode capacitances as Magic wrote them sum to the net's coupling.
After the correction, they sum to the net's ground C from the .ext, with the same shares, and the
net's lumped ground C becomes 0. Nets without coupling keep their values. The MIM pair loses the
reference's coupling, and every other line is unchanged. The test also recomputes the report lines.

## Written for these tests, values invented (stored here)
- `rel_lumped.spice` and `rel_rc_{inside,past}.spice`: a 20 fF net whose R+C ground C is 0.099 /
  0.101 fF off. The 0.5 % tolerance is 0.1005 fF.
- `mim_lumped.spice` and `mim_rc_{inside,past}.spice`: a MIM pair line printed as 0.33061p, with
  327.0205 fF removed. The R+C value is 0.0661 / 0.0668 fF off (2e-4 x 330.61 fF = 0.0661 fF).
- `bridge.spice`: an R line between two nets.
- `garbled_c.spice`: a C line without a value.

These are small invented netlists with round values. They are not copied from any tool run.

## Built in the test (not stored)
`term_netlists` in tests/test_signoff_pex.py writes two netlists per case, values invented: net f
(4 fF to ground; the 0.05 fF floor is its tolerance), net r (40 fF to ground; 0.5 % of the larger
value), and a MIM pair p-q (lumped 330.61 fF, 327.0205 fF removed; 2e-4 x 330.61 fF). One pair is
put 0.1 aF inside or past its edge, above or below the lumped value, and the two others 0.1 aF
inside their edges on the other side; only the planted pair may fail.

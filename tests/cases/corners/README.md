# Corner cases for tests/test_corners.py

- `tt.lib`, `ss.lib`, `ff.lib`: the text `irtad.corners.corner_lib` composes for each corner of sky130A, with the
  kit root written `{PDK_ROOT}`; the test holds today's output equal to it, so it catches a change of the
  composed text, not an error in it. Compared for this file against the combined library's own sections
  (sky130A `libs.tech/combined/sky130.lib.spice`, read with a scratch script): each file is the section of its FET
  corner (tt, ss, ff), its comments dropped and two comment lines of its own added, with the R and C parameter includes and the two legacy rescap includes
  taken from the section that uses the same R and C files (tt, hh, ll). The other tests of the file check the
  content independently: the included file names against the kit file, and ngspice runs of each composed corner
  against the library's sections and against the specification's FET, R and C corners.
- `ff_hh_hv_cold.lib`, `ss_ll_lv_hot.lib`, `ss_hl_lv_cold.lib`, `ss_lh_hv_hot.lib`, `ff_ll_lv_hot.lib`,
  `ss_hl_hv_cold.lib`, `ss_lh_lv_hot.lib`: the same for the specification's cross corners, written by
  `irtad.corners.corner_lib` when they were added. Read for this file against `ss.lib` and `ff.lib`: each differs
  from the file of its FET corner in its first comment line, its R and C parameter includes and its two legacy
  rescap includes only, which name its own R and C corners (for high R with low C, `res_high__cap_low`, the
  library's `hl` section's files).
- `sf_lh_lv_hot.lib`, `sf_ll_lv_cold.lib`, `sf_hl_lv_cold.lib`, `fs_hh_hv_cold.lib`: the same for the cross corners
  on FET skew corners that the survey added (`irtad survey`), written by `irtad.corners.corner_lib` when they were
  added. The kit maps the specification's sf (slow nfets, fast pfets) to the library's section `fs` (the kit file
  says why). `sf_ll_lv_cold.lib` was compared with `ff.lib` by `diff` (comment lines left out): they differ in the
  FET parameter file and the FET corner's legacy files only (`parameters_fet_fs`, `corners/fs`), the R and C files
  being low in both; the other three were not compared line by line.
- `conditions.cir`: written for this test, a bench template in the integrator benches' form (`${vdd}`,
  `${temp}`) that echoes back the supply and the temperature ngspice runs at (`temper` through a B source), so
  the test can hold each corner's conditions, as a bench receives them, against the specification file.

# Measured figures of the integrator cell on sky130A (extracted view), per corner, read by the row-4 estimator of
# `irtad sim` (irtad.sim.ampfile.load_figures).
# Written by irtad.sim.ampfile.write_figures from the flow's results file; do not edit: tests/test_sim_ampfile.py
# regenerates it from tests/cases/sim/integrator_results_sky130A.json (that results file trimmed to the keys read)
# and compares.
#
# The run: irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff --view extracted --build /work/wt/amp/build
#   corners tt, ss, ff; commit 5ea971c; date 2026-12-18 (UTC)
#   sources sha256 fba8a0c2c56edf2f2b909a615e4f0a35d4e6d0b7d8b2bb5d5605348a2e3f6902
#   netlist sha256 630910cd3c7933318ae789d66ee83aa950d158ca556b3222df9755e318a92544
#
# Quantities, per corner ([corner.<name>]), each from that run's raw bench outputs (irtad.cells.integrator.measure):
#   dc_gain_db       dB      amplifier open-loop differential gain at 1 Hz; bench dc_gain (dc_gain)
#   ugf_hz           Hz      unity crossing of the integrator's differential loop gain, Middlebrook's double
#                            injection; bench lg_middlebrook (ugf_mb)
#   pm_deg           deg     phase margin at that crossing; bench lg_middlebrook (pm_mb)
#   ugf_tian_hz      Hz      the same crossing by Tian's probe; bench lg_tian (ugf), for reference
#   pm_tian_deg      deg     its phase margin; bench lg_tian (pm), for reference
#   power_w          W       supply power of the cell; bench op (power)
#   freqs_hz         Hz      the noise spectrum's frequencies, 20 per decade from 0.995 Hz to 25 kHz; bench noise
#                            (nz_f_K)
#   density_v_rthz   V/rtHz  the integrator's input-referred differential noise density at those frequencies,
#                            output noise density over |H| from a separate AC analysis; bench noise (nz_on_K/nz_h_K)
#   vn_1M            V/rtHz  the same input-referred density at 1 MHz; bench noise (vn_1M)
#   rc_s             s       the corner's RC product per side, 1/(2 pi f |H(f)|) at the spectrum's top point
#                            (25 kHz), where |H| is closest to 1/(2 pi f RC); bench noise (nz_f_K, nz_h_K)
# Once:
#   r_cell_ohm       ohm     input resistor per side, as the generator draws it (IntegratorParams.r)
#   c_cell_f         F       integrating capacitor per side, as the generator draws it (IntegratorParams.c)
# The amplifier's own input-referred density is en(f) = vn_in(f) / |1 + j 2 pi f RC| with each corner's rc_s
# (irtad.sim.ampfile states the derivation and what it leaves out; the drawn R x C would misstate the ss and ff
# corners above about 100 kHz). The densities leave out the input resistors' own thermal noise (the xhigh_po
# bodies are noiseless in ngspice).

kit = "sky130A"
cell = "integrator"
view = "extracted"
corners = ["tt", "ss", "ff"]
r_cell_ohm = 1.000000e+05
c_cell_f = 7.500000e-12

[provenance]
command = "irtad measure --pdk sky130A --cell integrator --corners tt,ss,ff --view extracted --build /work/wt/amp/build"
commit = "5ea971c"
date = "2026-12-18"
sources_sha256 = "fba8a0c2c56edf2f2b909a615e4f0a35d4e6d0b7d8b2bb5d5605348a2e3f6902"
netlist_sha256 = "630910cd3c7933318ae789d66ee83aa950d158ca556b3222df9755e318a92544"

[corner.tt]
dc_gain_db = 6.513030e+01
ugf_hz = 7.380020e+07
pm_deg = 7.371680e+01
ugf_tian_hz = 7.358800e+07
pm_tian_deg = 7.504200e+01
power_w = 1.247660e-04
vn_1M = 1.208620e-07
rc_s = 7.540083e-07
freqs_hz = [
  9.952680e-01, 1.116710e+00, 1.252970e+00, 1.405850e+00, 1.577390e+00, 1.769860e+00,
  1.985820e+00, 2.228130e+00, 2.500000e+00, 2.805050e+00, 3.147310e+00, 3.531340e+00,
  3.962230e+00, 4.445700e+00, 4.988160e+00, 5.596800e+00, 6.279720e+00, 7.045960e+00,
  7.905690e+00, 8.870330e+00, 9.952680e+00, 1.116710e+01, 1.252970e+01, 1.405850e+01,
  1.577390e+01, 1.769860e+01, 1.985820e+01, 2.228130e+01, 2.500000e+01, 2.805050e+01,
  3.147310e+01, 3.531340e+01, 3.962230e+01, 4.445700e+01, 4.988160e+01, 5.596800e+01,
  6.279720e+01, 7.045960e+01, 7.905690e+01, 8.870330e+01, 9.952680e+01, 1.116710e+02,
  1.252970e+02, 1.405850e+02, 1.577390e+02, 1.769860e+02, 1.985820e+02, 2.228130e+02,
  2.500000e+02, 2.805050e+02, 3.147310e+02, 3.531340e+02, 3.962230e+02, 4.445700e+02,
  4.988160e+02, 5.596800e+02, 6.279720e+02, 7.045960e+02, 7.905690e+02, 8.870330e+02,
  9.952680e+02, 1.116710e+03, 1.252970e+03, 1.405850e+03, 1.577390e+03, 1.769860e+03,
  1.985820e+03, 2.228130e+03, 2.500000e+03, 2.805050e+03, 3.147310e+03, 3.531340e+03,
  3.962230e+03, 4.445700e+03, 4.988160e+03, 5.596800e+03, 6.279720e+03, 7.045960e+03,
  7.905690e+03, 8.870330e+03, 9.952680e+03, 1.116710e+04, 1.252970e+04, 1.405850e+04,
  1.577390e+04, 1.769860e+04, 1.985820e+04, 2.228130e+04, 2.500000e+04,
]
density_v_rthz = [
  5.343416e-06, 5.075304e-06, 4.820815e-06, 4.579245e-06, 4.349978e-06, 4.132319e-06,
  3.925697e-06, 3.729555e-06, 3.543349e-06, 3.366542e-06, 3.198697e-06, 3.039316e-06,
  2.887974e-06, 2.744276e-06, 2.607802e-06, 2.478226e-06, 2.355154e-06, 2.238276e-06,
  2.127269e-06, 2.021839e-06, 1.921703e-06, 1.826582e-06, 1.736229e-06, 1.650397e-06,
  1.568867e-06, 1.491405e-06, 1.417814e-06, 1.347907e-06, 1.281481e-06, 1.218364e-06,
  1.158399e-06, 1.101425e-06, 1.047278e-06, 9.958277e-07, 9.469285e-07, 9.004643e-07,
  8.563075e-07, 8.143400e-07, 7.744492e-07, 7.365420e-07, 7.005114e-07, 6.662627e-07,
  6.337066e-07, 6.027626e-07, 5.733498e-07, 5.453860e-07, 5.188041e-07, 4.935352e-07,
  4.695136e-07, 4.466749e-07, 4.249621e-07, 4.043205e-07, 3.846962e-07, 3.660373e-07,
  3.482955e-07, 3.314291e-07, 3.153932e-07, 3.001452e-07, 2.856477e-07, 2.718643e-07,
  2.587585e-07, 2.462977e-07, 2.344488e-07, 2.231857e-07, 2.124758e-07, 2.022940e-07,
  1.926143e-07, 1.834124e-07, 1.746645e-07, 1.663483e-07, 1.584451e-07, 1.509323e-07,
  1.437931e-07, 1.370090e-07, 1.305633e-07, 1.244394e-07, 1.186237e-07, 1.130999e-07,
  1.078560e-07, 1.028789e-07, 9.815627e-08, 9.367758e-08, 8.943172e-08, 8.540885e-08,
  8.160105e-08, 7.799800e-08, 7.459385e-08, 7.138134e-08, 6.835455e-08,
]

[corner.ss]
dc_gain_db = 6.387860e+01
ugf_hz = 5.632250e+07
pm_deg = 8.359960e+01
ugf_tian_hz = 5.605140e+07
pm_tian_deg = 8.487200e+01
power_w = 1.230070e-04
vn_1M = 1.928940e-07
rc_s = 9.734173e-07
freqs_hz = [
  9.952680e-01, 1.116710e+00, 1.252970e+00, 1.405850e+00, 1.577390e+00, 1.769860e+00,
  1.985820e+00, 2.228130e+00, 2.500000e+00, 2.805050e+00, 3.147310e+00, 3.531340e+00,
  3.962230e+00, 4.445700e+00, 4.988160e+00, 5.596800e+00, 6.279720e+00, 7.045960e+00,
  7.905690e+00, 8.870330e+00, 9.952680e+00, 1.116710e+01, 1.252970e+01, 1.405850e+01,
  1.577390e+01, 1.769860e+01, 1.985820e+01, 2.228130e+01, 2.500000e+01, 2.805050e+01,
  3.147310e+01, 3.531340e+01, 3.962230e+01, 4.445700e+01, 4.988160e+01, 5.596800e+01,
  6.279720e+01, 7.045960e+01, 7.905690e+01, 8.870330e+01, 9.952680e+01, 1.116710e+02,
  1.252970e+02, 1.405850e+02, 1.577390e+02, 1.769860e+02, 1.985820e+02, 2.228130e+02,
  2.500000e+02, 2.805050e+02, 3.147310e+02, 3.531340e+02, 3.962230e+02, 4.445700e+02,
  4.988160e+02, 5.596800e+02, 6.279720e+02, 7.045960e+02, 7.905690e+02, 8.870330e+02,
  9.952680e+02, 1.116710e+03, 1.252970e+03, 1.405850e+03, 1.577390e+03, 1.769860e+03,
  1.985820e+03, 2.228130e+03, 2.500000e+03, 2.805050e+03, 3.147310e+03, 3.531340e+03,
  3.962230e+03, 4.445700e+03, 4.988160e+03, 5.596800e+03, 6.279720e+03, 7.045960e+03,
  7.905690e+03, 8.870330e+03, 9.952680e+03, 1.116710e+04, 1.252970e+04, 1.405850e+04,
  1.577390e+04, 1.769860e+04, 1.985820e+04, 2.228130e+04, 2.500000e+04,
]
density_v_rthz = [
  5.943115e-06, 5.643458e-06, 5.359100e-06, 5.089285e-06, 4.833250e-06, 4.590250e-06,
  4.359657e-06, 4.140791e-06, 3.933073e-06, 3.735925e-06, 3.548801e-06, 3.371155e-06,
  3.202528e-06, 3.042454e-06, 2.890475e-06, 2.746202e-06, 2.609229e-06, 2.479161e-06,
  2.355676e-06, 2.238427e-06, 2.127068e-06, 2.021344e-06, 1.920936e-06, 1.825573e-06,
  1.735015e-06, 1.649009e-06, 1.567309e-06, 1.489710e-06, 1.416011e-06, 1.345995e-06,
  1.279490e-06, 1.216317e-06, 1.156291e-06, 1.099278e-06, 1.045104e-06, 9.936360e-07,
  9.447388e-07, 8.982712e-07, 8.541251e-07, 8.121705e-07, 7.723108e-07, 7.344274e-07,
  6.984326e-07, 6.642209e-07, 6.317096e-07, 6.008136e-07, 5.714494e-07, 5.435409e-07,
  5.170168e-07, 4.918061e-07, 4.678454e-07, 4.450704e-07, 4.234233e-07, 4.028458e-07,
  3.832894e-07, 3.647001e-07, 3.470295e-07, 3.302337e-07, 3.142702e-07, 2.990948e-07,
  2.846707e-07, 2.709630e-07, 2.579342e-07, 2.455501e-07, 2.337807e-07, 2.225942e-07,
  2.119656e-07, 2.018641e-07, 1.922680e-07, 1.831493e-07, 1.744873e-07, 1.662593e-07,
  1.584449e-07, 1.510244e-07, 1.439796e-07, 1.372927e-07, 1.309473e-07, 1.249278e-07,
  1.192202e-07, 1.138097e-07, 1.086844e-07, 1.038324e-07, 9.924208e-08, 9.490447e-08,
  9.080964e-08, 8.694920e-08, 8.331696e-08, 7.990662e-08, 7.671363e-08,
]

[corner.ff]
dc_gain_db = 6.531380e+01
ugf_hz = 8.259240e+07
pm_deg = 6.312130e+01
ugf_tian_hz = 8.234450e+07
pm_tian_deg = 6.434590e+01
power_w = 1.216630e-04
vn_1M = 7.865390e-08
rc_s = 5.665944e-07
freqs_hz = [
  9.952680e-01, 1.116710e+00, 1.252970e+00, 1.405850e+00, 1.577390e+00, 1.769860e+00,
  1.985820e+00, 2.228130e+00, 2.500000e+00, 2.805050e+00, 3.147310e+00, 3.531340e+00,
  3.962230e+00, 4.445700e+00, 4.988160e+00, 5.596800e+00, 6.279720e+00, 7.045960e+00,
  7.905690e+00, 8.870330e+00, 9.952680e+00, 1.116710e+01, 1.252970e+01, 1.405850e+01,
  1.577390e+01, 1.769860e+01, 1.985820e+01, 2.228130e+01, 2.500000e+01, 2.805050e+01,
  3.147310e+01, 3.531340e+01, 3.962230e+01, 4.445700e+01, 4.988160e+01, 5.596800e+01,
  6.279720e+01, 7.045960e+01, 7.905690e+01, 8.870330e+01, 9.952680e+01, 1.116710e+02,
  1.252970e+02, 1.405850e+02, 1.577390e+02, 1.769860e+02, 1.985820e+02, 2.228130e+02,
  2.500000e+02, 2.805050e+02, 3.147310e+02, 3.531340e+02, 3.962230e+02, 4.445700e+02,
  4.988160e+02, 5.596800e+02, 6.279720e+02, 7.045960e+02, 7.905690e+02, 8.870330e+02,
  9.952680e+02, 1.116710e+03, 1.252970e+03, 1.405850e+03, 1.577390e+03, 1.769860e+03,
  1.985820e+03, 2.228130e+03, 2.500000e+03, 2.805050e+03, 3.147310e+03, 3.531340e+03,
  3.962230e+03, 4.445700e+03, 4.988160e+03, 5.596800e+03, 6.279720e+03, 7.045960e+03,
  7.905690e+03, 8.870330e+03, 9.952680e+03, 1.116710e+04, 1.252970e+04, 1.405850e+04,
  1.577390e+04, 1.769860e+04, 1.985820e+04, 2.228130e+04, 2.500000e+04,
]
density_v_rthz = [
  5.108050e-06, 4.852837e-06, 4.610536e-06, 4.380508e-06, 4.162100e-06, 3.954708e-06,
  3.757791e-06, 3.570807e-06, 3.393251e-06, 3.224643e-06, 3.064508e-06, 2.912425e-06,
  2.767989e-06, 2.630796e-06, 2.500488e-06, 2.376721e-06, 2.259152e-06, 2.147474e-06,
  2.041363e-06, 1.940574e-06, 1.844820e-06, 1.753844e-06, 1.667405e-06, 1.585276e-06,
  1.507236e-06, 1.433082e-06, 1.362623e-06, 1.295661e-06, 1.232034e-06, 1.171559e-06,
  1.114089e-06, 1.059467e-06, 1.007554e-06, 9.582182e-07, 9.113172e-07, 8.667372e-07,
  8.243635e-07, 7.840842e-07, 7.457898e-07, 7.093859e-07, 6.747843e-07, 6.418836e-07,
  6.106038e-07, 5.808672e-07, 5.525951e-07, 5.257106e-07, 5.001497e-07, 4.758466e-07,
  4.527375e-07, 4.307633e-07, 4.098671e-07, 3.899969e-07, 3.711014e-07, 3.531312e-07,
  3.360442e-07, 3.197928e-07, 3.043381e-07, 2.896418e-07, 2.756637e-07, 2.623700e-07,
  2.497278e-07, 2.377046e-07, 2.262702e-07, 2.153953e-07, 2.050526e-07, 1.952159e-07,
  1.858621e-07, 1.769664e-07, 1.685070e-07, 1.604616e-07, 1.528122e-07, 1.455383e-07,
  1.386213e-07, 1.320452e-07, 1.257935e-07, 1.198505e-07, 1.142018e-07, 1.088329e-07,
  1.037312e-07, 9.888418e-08, 9.427967e-08, 8.990736e-08, 8.575558e-08, 8.181554e-08,
  7.807785e-08, 7.453310e-08, 7.117477e-08, 6.799434e-08, 6.498536e-08,
]

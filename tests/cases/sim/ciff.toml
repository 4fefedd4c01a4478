# Summary of `irtad sim --model behav` for the ciff loop (irtad.sim.report), read by the unmet list and the tests.
# Do not edit: `irtad sim` writes it; the run that made it: irtad sim --model behav --build build (seed 7, commit e426bbd); its options
# are in [provenance.options] (irtad.sim.reference tells them from the reference run's).
# Units: levels in dBFS (0 dBFS = 1 Vpp differential; [rc.sqnr_db] is keyed by level); eps a relative change of
# the RC product; sigma in Ts;
# SQNR, SNDR and SNR in dB (-1.0 marks an unstable point); noise_v2 input-referred differential power in band, V^2.
# The row-4 estimate is provisional: no modulator is extracted, so row 4 stays unmet.

topology = "ciff"

[provenance]
command = "irtad sim --model behav --build build"
seed = 7
commit = "e426bbd"

[provenance.options]
pdk = "sky130A"
rc_spread = [-0.3, 0.5]
rc_step = 0.05
levels_dbfs = [-100.0, 0.0, 2.0]
jitter = 0.0
seed = 7
samples = 65536
coeffs = "tests/cases/synth/ciff.toml"
amp_figures = "tests/cases/sim/integrator_sky130A.toml"

[levels]
dbfs = [-100.0, -98.0, -96.0, -94.0, -92.0, -90.0, -88.0, -86.0, -84.0, -82.0, -80.0, -78.0, -76.0, -74.0, -72.0, -70.0, -68.0, -66.0, -64.0, -62.0, -60.0, -58.0, -56.0, -54.0, -52.0, -50.0, -48.0, -46.0, -44.0, -42.0, -40.0, -38.0, -36.0, -34.0, -32.0, -30.0, -28.0, -26.0, -24.0, -22.0, -20.0, -18.0, -16.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0, 0.0]
sqnr_db = [7.1468903392236385, 8.793074812584795, 11.52271405816508, 13.232742005917771, 15.191733871601334, 17.251416305446625, 18.82213521927428, 21.074460690096977, 22.877660861412433, 25.30438098167715, 27.09421873275661, 29.15999376935798, 31.599563015270586, 33.03855804759814, 35.142974393262875, 37.06660933133614, 38.77983674860852, 41.59930528478401, 42.945582036219946, 45.43353081600037, 47.13343421777738, 49.47933823060329, 50.84996214738101, 52.97205175615812, 54.681896775898664, 54.939528875008804, 55.62524690456218, 57.36101213874838, 59.708821030390524, 63.31093893952225, 63.89188963600417, 64.72706212445058, 68.60778059731915, 70.02292647516326, 72.77385918621522, 74.71505330578876, 77.25647987990895, 78.29682218781795, 80.77667658521122, 83.2104581934857, 84.56359086091067, 86.53071647763427, 89.16900560422546, 90.46812969282966, 92.88137551188781, 94.43699307861354, 96.69732629435967, 98.56687175594308, 100.73816440877836, 101.8491029861602, 103.72522288268712]
peak_sqnr_db = 103.72522288268712
peak_level_dbfs = 0.0
largest_stable_dbfs = 3.0
jitter_sigma = 0.0

[rc]
eps = [-0.3, -0.25, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]

[rc.sqnr_db]
"-2" = [-1.0, -1.0, -1.0, -1.0, 103.72857271864605, 102.58831039821732, 101.65867491499526, 100.90208781425197, 98.56355307540782, 97.61630580420368, 96.98771231471078, 94.12355314215819, 95.43965406782009, 93.22203389325948, 93.45995847283427, 91.73155759672225, 91.93802598995306]
0 = [-1.0, -1.0, -1.0, -1.0, -1.0, 103.3956309490022, 102.50728522999597, 100.83237427821192, 100.95121967040359, 100.97043252252215, 98.55692069857852, 98.63115228385637, 97.3557657394965, 95.86515449337149, 94.68780642683177, 93.93991996875401, 93.46318819337193]

[rc.windows.stable]
lo = -0.059375
hi = 3.0
hi_open = true

[rc.windows.sqnr80]
lo = -0.059375
hi = 1.1437500000000003
hi_open = false

[rc.windows.sqnr90]
lo = -0.059375
hi = 0.546875
hi_open = false

[rc.s1_design]
lo = -0.3
hi = 0.5
points = 17
stable = false
unstable_at = [-0.3, -0.25, -0.2, -0.15, -0.1]

[rc.s1_kit]
kit = "sky130A"
factor = 1.4419136017911827
lo = -0.3
hi = 0.5
points = 17
stable = true
least_sqnr_db = 81.92931058234066
least_at_eps = 0.5
least_at_dbfs = -2.0

[jitter]
level_dbfs = 0.0
sigma = [0.0001, 0.0003, 0.001, 0.003, 0.01, 0.02]
scr_sim_db = [103.92420245676249, 103.78774270212595, 101.95974409211973, 95.86433983004983, 86.37603071382571, 80.19788716321995]
scr_form_db = [103.70099783724073, 103.51191357474691, 101.79575648240927, 95.91899126678146, 86.17134649857132, 80.20833487342338]
nrz_sim_db = [85.23495545194827, 75.73153022928115, 65.20854912496985, 55.78490414149464, 45.04467967848487, 39.14942666113638]
nrz_form_db = [85.07986959248917, 75.6028074607047, 65.15405124853655, 55.61620233728345, 45.151634598434356, 39.14281572178163]

[chen]
nominal_ours_db = 103.72522288268712
jitter_ours_sim_db = 86.37603071382571

[chen.rc_models_meet]
synth = false
resistive = false
dac = true

[estimate]
kit = "sky130A"
provisional = true
limit_db = 80.0
jitter_sigma = 0.002

[estimate.tt]
stable = true
temp_c = 27.0
amp_a0 = 1805.157083971753
amp_f1_hz = 42598.6226366172
amp_f2_hz = 252111190.94079193
levels_dbfs = [-12.0, -10.0, -8.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0]
sndr_db = [66.53720416852099, 68.659738845844, 70.63072680096586, 72.38237531280109, 74.79585138748722, 75.41166537088591, 76.6595675627059, 77.68036588501165, 78.45336500552403]
peak_sndr_db = 78.45336500552403
peak_level_dbfs = 0.0

[estimate.tt.noise_v2]
quantisation_and_amplifier_gain = 4.371585739858533e-11
amplifier_noise = 1.5632449278800164e-09
resistors = 6.90190341057762e-11
scr_dac = 7.473807731567082e-11
jitter_form = 1.1861505663096415e-11
all_simulated = 1.7728725568977306e-09

[estimate.ss]
stable = true
temp_c = 125.0
amp_a0 = 1562.8957133123977
amp_f1_hz = 36265.93184339652
amp_f2_hz = 499193064.2766652
levels_dbfs = [-12.0, -10.0, -8.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0]
sndr_db = [64.24283761818386, 66.334945391854, 68.33588621863369, 70.01318382489005, 72.47679877884954, 73.13655619578387, 74.33221656555658, 75.34667628729173, 76.19309012146095]
peak_sndr_db = 76.19309012146095
peak_level_dbfs = 0.0

[estimate.ss.noise_v2]
quantisation_and_amplifier_gain = 1.735964217933757e-10
amplifier_noise = 2.5569604498847634e-09
resistors = 1.1906601234510415e-10
scr_dac = 1.731762140838957e-10
jitter_form = 1.1861505663096415e-11
all_simulated = 2.9914542943564707e-09

[estimate.ff]
stable = true
temp_c = -40.0
amp_a0 = 1843.698914546614
amp_f1_hz = 50238.426440142546
amp_f2_hz = 162703128.19970137
levels_dbfs = [-12.0, -10.0, -8.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0]
sndr_db = [68.22199954610925, 70.33172267095895, 72.35198433654419, 74.05988395948735, 76.4846154988301, 77.10662445658741, 78.31402315050346, 79.38214150838823, 80.136087482849]
peak_sndr_db = 80.136087482849
peak_level_dbfs = 0.0

[estimate.ff.noise_v2]
quantisation_and_amplifier_gain = 7.274519807385174e-12
amplifier_noise = 1.1022010884178978e-09
resistors = 5.2536696089434244e-11
scr_dac = 4.057064269867205e-11
jitter_form = 1.1861505663096415e-11
all_simulated = 1.1995766962133862e-09

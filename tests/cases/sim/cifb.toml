# Summary of `irtad sim --model behav` for the cifb loop (irtad.sim.report), read by the unmet list and the tests.
# Do not edit: `irtad sim` writes it; the run that made it: irtad sim --model behav --build build (seed 7, commit e426bbd); its options
# are in [provenance.options] (irtad.sim.reference tells them from the reference run's).
# Units: levels in dBFS (0 dBFS = 1 Vpp differential; [rc.sqnr_db] is keyed by level); eps a relative change of
# the RC product; sigma in Ts;
# SQNR, SNDR and SNR in dB (-1.0 marks an unstable point); noise_v2 input-referred differential power in band, V^2.
# The row-4 estimate is provisional: no modulator is extracted, so row 4 stays unmet.

topology = "cifb"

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
coeffs = "tests/cases/synth/cifb.toml"
amp_figures = "tests/cases/sim/integrator_sky130A.toml"

[levels]
dbfs = [-100.0, -98.0, -96.0, -94.0, -92.0, -90.0, -88.0, -86.0, -84.0, -82.0, -80.0, -78.0, -76.0, -74.0, -72.0, -70.0, -68.0, -66.0, -64.0, -62.0, -60.0, -58.0, -56.0, -54.0, -52.0, -50.0, -48.0, -46.0, -44.0, -42.0, -40.0, -38.0, -36.0, -34.0, -32.0, -30.0, -28.0, -26.0, -24.0, -22.0, -20.0, -18.0, -16.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0, 0.0]
sqnr_db = [6.3409131250775, 9.185093151076803, 9.990483828230463, 13.00149495902377, 13.510119822311273, 16.212603136155433, 18.082499871754834, 20.084055256425227, 23.18307882969353, 24.613360799946786, 26.52866108110926, 28.531084171880742, 30.52507944177362, 32.96993349713608, 34.68148826147455, 36.053743420684505, 38.777391356014576, 40.1737406614746, 42.6336064155352, 45.11734636426145, 46.46812303835326, 48.57761350671619, 50.46143992804791, 52.61597438752504, 54.371262684640996, 55.04424176004508, 56.14891308189263, 56.66354849477927, 58.06910358204222, 61.990450575850744, 63.333877606716264, 64.37117237726822, 67.18074783019183, 69.18527728900686, 72.25897775121601, 74.46588010540236, 75.94734010447544, 78.25035528835548, 80.27996071371923, 81.88675070248274, 84.46064580068118, 85.5982679514785, 88.38824154245293, 90.15735073884721, 93.03261878573089, 93.87268907454698, 96.0187758301476, 97.82586707035532, 99.69774549164401, 101.32571427772567, 103.06867371979612]
peak_sqnr_db = 103.06867371979612
peak_level_dbfs = 0.0
largest_stable_dbfs = 3.0
jitter_sigma = 0.0

[rc]
eps = [-0.3, -0.25, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]

[rc.sqnr_db]
"-2" = [-1.0, -1.0, -1.0, -1.0, 103.65161638569104, 102.83813736686889, 102.08237368846854, 99.52145530586144, 99.34139061561028, 97.82306790483601, 96.16537434779758, 96.09643310495413, 94.41277906921539, 93.21135609571087, 92.76743081403943, 91.90323524909908, 91.62165829584707]
0 = [-1.0, -1.0, -1.0, -1.0, -1.0, 103.80349987802123, 102.5729824236013, 101.99925953355516, 100.94518758917945, 100.59083050327887, 99.70127258723876, 96.65105444029737, 96.73236849720323, 95.86995541571234, 94.66891993376257, 94.02640682458185, 93.7470772123778]

[rc.windows.stable]
lo = -0.07812500000000001
hi = 3.0
hi_open = true

[rc.windows.sqnr80]
lo = -0.07812500000000001
hi = 1.2062500000000003
hi_open = false

[rc.windows.sqnr90]
lo = -0.07812500000000001
hi = 0.5625
hi_open = false

[rc.s1_design]
lo = -0.3
hi = 0.5
points = 17
stable = false
unstable_at = [-0.3, -0.25, -0.2, -0.15, -0.1]

[rc.s1_kit]
kit = "sky130A"
factor = 1.4481291358542385
lo = -0.3
hi = 0.5
points = 17
stable = true
least_sqnr_db = 77.59434567700366
least_at_eps = 0.5
least_at_dbfs = -2.0

[jitter]
level_dbfs = 0.0
sigma = [0.0001, 0.0003, 0.001, 0.003, 0.01, 0.02]
scr_sim_db = [103.10093395290282, 103.35431689819457, 101.56071118061263, 95.20767473053114, 85.79360755832593, 79.58034688449959]
scr_form_db = [103.04530405450883, 102.86274038341837, 101.19471649431708, 95.3926545848197, 85.66854768395166, 79.70762565916492]
nrz_sim_db = [84.87167236608241, 74.92042062852776, 64.87777179399686, 55.09798915376074, 44.662741800918965, 38.630522817684295]
nrz_form_db = [84.54566818534944, 75.05756736886282, 64.59957248875527, 55.05775973845373, 44.60722593598243, 38.59432640100018]

[chen]
nominal_ours_db = 103.08946179920997
jitter_ours_sim_db = 85.79360755832593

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
sndr_db = [66.2170632741087, 68.32933247585365, 70.37235198954579, 72.14334111507934, 74.49237860711409, 75.1255945097159, 76.31592663099916, 77.36934518989108, 78.17544297133723]
peak_sndr_db = 78.17544297133723
peak_level_dbfs = 0.0

[estimate.tt.noise_v2]
quantisation_and_amplifier_gain = 4.7597816812090345e-11
amplifier_noise = 1.6941744102268087e-09
resistors = 7.431527812917278e-11
scr_dac = 8.339801337716894e-11
jitter_form = 1.3308828249801424e-11
all_simulated = 1.8893710085677014e-09

[estimate.ss]
stable = true
temp_c = 125.0
amp_a0 = 1562.8957133123977
amp_f1_hz = 36265.93184339652
amp_f2_hz = 499193064.2766652
levels_dbfs = [-12.0, -10.0, -8.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0]
sndr_db = [63.84445789587974, 66.00735961480717, 68.00075093214342, 69.73938026767159, 72.19982434915764, 72.74767392227074, 73.92461995217006, 75.05787047500979, 75.81887465910685]
peak_sndr_db = 75.81887465910685
peak_level_dbfs = 0.0

[estimate.ss.noise_v2]
quantisation_and_amplifier_gain = 2.4895915486824165e-10
amplifier_noise = 2.7621336122354986e-09
resistors = 8.046793470159029e-11
scr_dac = 1.3232014926235911e-10
jitter_form = 1.3308828249801424e-11
all_simulated = 3.2602680691430246e-09

[estimate.ff]
stable = true
temp_c = -40.0
amp_a0 = 1843.698914546614
amp_f1_hz = 50238.426440142546
amp_f2_hz = 162703128.19970137
levels_dbfs = [-12.0, -10.0, -8.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0]
sndr_db = [67.9591189495039, 70.09893255968618, 72.09592225176756, 73.80792466780466, 76.23741437974937, 76.86455859181507, 78.05854627944044, 79.1669077227881, 79.89240862635594]
peak_sndr_db = 79.89240862635594
peak_level_dbfs = 0.0

[estimate.ff.noise_v2]
quantisation_and_amplifier_gain = 7.993976719135136e-12
amplifier_noise = 1.1681613335732223e-09
resistors = 4.783745875528719e-11
scr_dac = 4.2867860670492735e-11
jitter_form = 1.3308828249801424e-11
all_simulated = 1.268045234896404e-09

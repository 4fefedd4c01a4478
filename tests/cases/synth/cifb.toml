# Coefficients of the cifb loop filter, written by `irtad synth cifb` (irtad.synth.report). Do not edit:
# tests/test_synth.py regenerates this file and compares it with the one committed.
#
# Normalisation of every quantity:
# - time in clock periods Ts = 1/fs; t = 0 is the comparator's sampling instant;
# - the comparator's decision v is +1 or -1; the DAC injects v times its pulse p(t) into each DAC branch;
#   SCR: p = exp(-(t - delay)/tau)/tau on [delay, delay + width) (the charge left at the window's end is lost);
#   NRZ: p = 1 on [0, 1);
# - [mapping.*]: the unscaled loop, input u and states in units of the DAC level (u = 1 is a differential input
#   equal to the DAC's differential level), c1 = c2 = 1; l = y at t = 1..64 after one pulse (v = +1) in period 0;
# - [state_space]: the scaled SCR loop, x' = A x + B_u u + B_dac p(t) v, y = C x, with u in units of full scale
#   (u = 1 is 0 dBFS, a 1.0 Vpp differential input) and each state in units of its kit's swing
#   ([kit.*] swing_diff_peak, V differential peak), states x1, x2, x3 = the three integrator outputs
#   (CIFF: x3 is the comparator's input, formed at the third integrator by feed-forward capacitors);
# - [rc_window]: relative change eps of every RC product under the physical RC model (irtad.synth.loop):
#   resistive paths scale by 1/(1+eps), capacitor-ratio paths do not, the SCR's tau scales by (1+eps);
# - [kit.*]: per kit, RC corners measured in ngspice from the kit's corner libraries (relative to tt), the
#   centring factor (nominal resistive RC products times it), component values per side of the differential
#   circuit (ohm, F), areas (um2, mm2) and the noise budget (input-referred differential in-band power, V^2).

topology = "cifb"

[modulator]
fs = 6400000.0
bw = 25000.0
scr_tau = 0.05
scr_delay = 0.2
scr_pulse_width = 0.5
prototype_h = [-0.5, -0.25, -0.05]
full_scale_vpp_diff = 1.0

[mapping.scr]
pulse = "scr"
delay = 0.2
width = 0.5
tau = 0.05
b = 0.05000000000000016
c1 = 1.0
c2 = 1.0
k1 = 0.05000227009955065
k2 = 0.1875073777720054
k3 = 0.3452617022085837
l = [-0.5000000000000002, -0.7500000000000003, -1.0500000000000005, -1.400000000000001, -1.8000000000000014, -2.2500000000000018, -2.750000000000003, -3.3000000000000043, -3.9000000000000052, -4.550000000000007, -5.250000000000009, -6.00000000000001, -6.800000000000011, -7.650000000000015, -8.550000000000015, -9.500000000000018, -10.50000000000002, -11.550000000000024, -12.650000000000027, -13.80000000000003, -15.000000000000032, -16.250000000000036, -17.550000000000036, -18.90000000000004, -20.300000000000047, -21.75000000000005, -23.250000000000053, -24.800000000000054, -26.400000000000063, -28.050000000000068, -29.75000000000007, -31.500000000000078, -33.30000000000008, -35.150000000000084, -37.0500000000001, -39.0000000000001, -41.00000000000011, -43.05000000000011, -45.15000000000012, -47.300000000000125, -49.500000000000135, -51.75000000000014, -54.050000000000146, -56.40000000000015, -58.80000000000015, -61.25000000000016, -63.75000000000018, -66.30000000000018, -68.90000000000019, -71.55000000000021, -74.2500000000002, -77.00000000000021, -79.80000000000022, -82.65000000000022, -85.55000000000024, -88.50000000000024, -91.50000000000026, -94.55000000000027, -97.65000000000028, -100.8000000000003, -104.00000000000028, -107.2500000000003, -110.55000000000031, -113.90000000000032]
check_max_rel_l = 2.855697933250535e-15
check_max_rel_ntf = 3.8996583739958623e-14
check_tol = 1e-09

[mapping.nrz]
pulse = "nrz"
delay = 0.0
width = 1.0
tau = 0.0
b = 0.049999999999999885
c1 = 1.0
c2 = 1.0
k1 = 0.049999999999999885
k2 = 0.20000000000000018
k3 = 0.39166666666666655
l = [-0.49999999999999994, -0.7500000000000001, -1.05, -1.4, -1.7999999999999994, -2.249999999999999, -2.7499999999999987, -3.299999999999998, -3.8999999999999972, -4.549999999999996, -5.249999999999995, -5.999999999999995, -6.799999999999994, -7.6499999999999915, -8.54999999999999, -9.49999999999999, -10.499999999999988, -11.549999999999985, -12.649999999999984, -13.799999999999981, -14.999999999999979, -16.24999999999998, -17.549999999999972, -18.899999999999974, -20.29999999999997, -21.749999999999968, -23.249999999999964, -24.799999999999965, -26.39999999999996, -28.049999999999955, -29.74999999999995, -31.49999999999995, -33.29999999999994, -35.14999999999994, -37.04999999999993, -38.99999999999993, -40.99999999999992, -43.049999999999926, -45.14999999999992, -47.29999999999991, -49.499999999999915, -51.7499999999999, -54.0499999999999, -56.3999999999999, -58.79999999999989, -61.24999999999989, -63.749999999999886, -66.29999999999988, -68.89999999999988, -71.54999999999987, -74.24999999999986, -76.99999999999986, -79.79999999999986, -82.64999999999984, -85.54999999999984, -88.49999999999983, -91.49999999999983, -94.54999999999983, -97.6499999999998, -100.7999999999998, -103.9999999999998, -107.2499999999998, -110.5499999999998, -113.89999999999979]
check_max_rel_l = 2.114710523095536e-15
check_max_rel_ntf = 4.916900220308662e-14
check_tol = 1e-09

[input_range.scr]
largest_stable_db_re_dac = -6.25
found_unstable = true
first_unstable_db_re_dac = -6.0
full_scale_db_re_dac = -9.25

[input_range.nrz]
largest_stable_db_re_dac = -6.25
found_unstable = true
first_unstable_db_re_dac = -6.0
full_scale_db_re_dac = -9.25

[input_range.search]
tone_freqs_hz = [1300.0, 5200.0, 12400.0, 24400.0]
level_from_db = -20.0
level_step_db = 0.25
settle = 8192
record = 65536
stability_bound = 100.0
fs_margin_db = 3.0

[sqnr]
tone_hz = 5200.0
levels_dbfs = [-20.0, -19.0, -18.0, -17.0, -16.0, -15.0, -14.0, -13.0, -12.0, -11.0, -10.0, -9.0, -8.0, -7.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0, 0.0]
sqnr_db = [84.46064580068118, 85.79244690630986, 85.5982679514785, 87.5535668017626, 88.38824154245293, 88.23933011204758, 90.15735073884721, 91.13192419625855, 93.03261878573089, 93.31305931134715, 93.87268907454698, 94.97300039497989, 96.0187758301476, 97.02496920356721, 97.82586707035532, 98.42128174560014, 99.69774549164401, 100.30658419833053, 101.32571427772567, 101.9572555078637, 103.06867371979612]
peak_level_dbfs = 0.0
peak_sqnr_db = 103.06867371979612
dt_prototype_sqnr_db = [84.04388929892121, 85.01427649902267, 86.11088883058432, 86.81036211112286, 87.71991650627962, 89.39975810925702, 90.03945782993304, 90.97578674871681, 92.23747778554825, 93.24415680578949, 94.45381183329604, 94.00582063170472, 96.16510878568158, 97.053508917095, 98.3180662442941, 98.49415662710624, 100.07461378115781, 101.33964887377772, 101.54084242740218, 102.55461377304668, 103.63308715815252]
dt_prototype_peak_sqnr_db = 103.63308715815252

[scaling]
peaks_at_0dbfs_unscaled = [0.1620800621515603, 0.5090475390769293, 0.8459869402798631]
peaks_at_0dbfs_scaled = [0.9999999999998626, 0.9999999990181572, 0.9999999984450941]
dense_points_per_segment = 40
same_bits_samples = 73728
differing_bits = 0

[simulator_check]
constant_input_dac_units = 0.3333333333333333
samples = 65536
lock_step_max_state_dev = 1.194430101260167e-15
lock_step_differing_decisions = 0
free_run_same_bits = 65536

[state_space]
pulse = "scr"
delay = 0.2
width = 0.5
tau = 0.05
b = 0.10635071396097429
c1 = 0.3183986753878916
c2 = 0.6017203278676265
k1 = 0.3085035224924443
k2 = 0.3683494435745981
k3 = 0.4081170592235937
A = [[0.0, 0.0, 0.0], [0.3183986753878916, 0.0, 0.0], [0.0, 0.6017203278676265, 0.0]]
B_u = [0.10635071396097429, 0.0, 0.0]
B_dac = [-0.3085035224924443, -0.3683494435745981, -0.4081170592235937]
C = [0.0, 0.0, 1.0]

[rc_window]
thresholds_db = [80.0, 90.0]

[rc_window.stable]
lo = -0.07812500000000001
hi = 3.0
lo_open = false
hi_open = true
lo_fail = -0.08125000000000002

[rc_window.sqnr80]
lo = -0.07812500000000001
hi = 1.2062500000000003
lo_open = false
hi_open = false
lo_fail = -0.08125000000000002
hi_fail = 1.2093750000000003

[rc_window.sqnr90]
lo = -0.07812500000000001
hi = 0.5625
lo_open = false
hi_open = false
lo_fail = -0.08125000000000002
hi_fail = 0.565625

[kit.sky130A]
swing_diff_peak = 0.8
dac_level_diff = 1.8
centring_factor = 1.4481291358542385
centring_margin = 0.17717225164614692
corners_outside_stable_window = []
corners_outside_sqnr80_window = []

[kit.sky130A.rc_corners.tt]
r_rel = 0.0
c_rel = 0.0
rc_rel = 0.0

[kit.sky130A.rc_corners.ss]
r_rel = 0.14986543094654126
c_rel = 0.12553860931352334
rc_rel = 0.2942179380452652

[kit.sky130A.rc_corners.ff]
r_rel = -0.14999837214854683
c_rel = -0.1183727502786176
rc_rel = -0.25061540257862536

[kit.sky130A.corner_runs.tt]
stable = true
least_sqnr_db = 91.54324096833584

[kit.sky130A.corner_runs.ss]
stable = true
least_sqnr_db = 84.48369567719767

[kit.sky130A.corner_runs.ff]
stable = true
least_sqnr_db = 98.41364501371555

[kit.sky130A.components]
r_in = 87209.62993054841
c1 = 1.5247634798139158e-11
r2 = 87209.62993054841
c2 = 8.148761774955365e-12
r3 = 87209.62993054841
c3 = 4.3118951363864395e-12
c_dac1 = 2.0906440199574666e-12
r_dac1 = 3736.88678006452
c_dac2 = 1.3340408291674503e-12
r_dac2 = 5856.267536335927
c_dac3 = 7.821146501078001e-13
r_dac3 = 9988.944714081486

[kit.sky130A.areas]
c_total_f = 6.383018241742735e-11
r_total_ohm = 562421.9776442542
mim_um2 = 31914.692275060246
res_um2 = 53.3755736236765
total_mm2 = 0.031968067848683925

[kit.sky130A.noise]
total_aim = 6.264840420340893e-10
quantisation = 8.761650316064151e-11
jitter = 1.3308828249801424e-11
input_resistors = 7.227965477889524e-11
scr_dac = 8.434135572962711e-11
amplifier = 3.667506013953199e-10
later_stages = 2.1870987198043286e-12
gamma = 1.1668754643008301
r_in = 87209.62993054841
amp_target_rms = 8.837948474356514e-06
signal_rms = 0.35355339059327373

[kit.sky130A.rc_envelope.ss_models_at_ff_temp]
r_rel = 0.14996581511948426
c_rel = 0.12553860931352334
rc_rel = 0.2943309243076766
centred_rc_rel = 0.8743583229270935
temp_c = -40.0
stable = true
least_sqnr_db = 84.73562843703968
inside_stable_window = true
inside_sqnr80_window = true

[kit.sky130A.rc_envelope.ff_models_at_ss_temp]
r_rel = -0.15007705163544804
c_rel = -0.1183727502786176
rc_rel = -0.2506847685582716
centred_rc_rel = 0.08510521859012887
temp_c = 125.0
stable = true
least_sqnr_db = 98.78500854071137
inside_stable_window = true
inside_sqnr80_window = true

[kit."ihp-sg13g2"]
swing_diff_peak = 0.5
dac_level_diff = 1.2
centring_factor = 1.539010382981048
centring_margin = 0.31247340989749506
corners_outside_stable_window = []
corners_outside_sqnr80_window = []

[kit."ihp-sg13g2".rc_corners.tt]
r_rel = 0.0
c_rel = 0.0
rc_rel = 0.0

[kit."ihp-sg13g2".rc_corners.ss]
r_rel = -0.006934812760055475
c_rel = 0.09987897877984087
rc_rel = 0.09225152400328174

[kit."ihp-sg13g2".rc_corners.ff]
r_rel = -0.12678070580983203
c_rel = -0.09967838196286471
rc_rel = -0.21382179215346275

[kit."ihp-sg13g2".corner_runs.tt]
stable = true
least_sqnr_db = 90.08326829864365

[kit."ihp-sg13g2".corner_runs.ss]
stable = true
least_sqnr_db = 87.7845210001526

[kit."ihp-sg13g2".corner_runs.ff]
stable = true
least_sqnr_db = 96.9573117738729

[kit."ihp-sg13g2".components]
r_in = 66070.59933376388
c1 = 3.4222593577762035e-11
r2 = 66070.59933376388
c2 = 1.143094347411238e-11
r3 = 66070.59933376388
c3 = 6.048652658103196e-12
c_dac1 = 4.3990794448195374e-12
r_dac1 = 1775.9397387560687
c_dac2 = 1.7544090284258245e-12
r_dac2 = 4453.066459085604
c_dac3 = 1.0285659729541873e-12
r_dac3 = 7595.526398332422

[kit."ihp-sg13g2".areas]
c_total_f = 1.177684883123543e-10
r_total_ohm = 424072.6611949315
mim_um2 = 78512.32554156952
res_um2 = 130.9634233639886
total_mm2 = 0.07864328896493351

[kit."ihp-sg13g2".noise]
total_aim = 6.264840420340893e-10
quantisation = 1.2262617537842137e-10
jitter = 1.3308828249801424e-11
input_resistors = 5.4759550231806935e-11
scr_dac = 1.018614602767154e-10
amplifier = 3.2992951053101455e-10
later_stages = 3.998517366329765e-12
gamma = 1.8601588187908353
r_in = 66070.59933376388
amp_target_rms = 6.35068295608384e-06
signal_rms = 0.35355339059327373

[kit."ihp-sg13g2".rc_envelope.ss_models_at_ff_temp]
r_rel = 0.45383263985205735
c_rel = 0.09921419098143236
rc_rel = 0.5980734690373792
centred_rc_rel = 1.459451661615069
temp_c = -40.0
stable = true
least_sqnr_db = 75.37887354423137
inside_stable_window = true
inside_sqnr80_window = false

[kit."ihp-sg13g2".rc_envelope.ff_models_at_ss_temp]
r_rel = -0.4035327477269225
c_rel = -0.09913461538461532
rc_rel = -0.4626632993705323
centred_rc_rel = -0.17303323857447017
temp_c = 125.0
stable = false
inside_stable_window = false
inside_sqnr80_window = false

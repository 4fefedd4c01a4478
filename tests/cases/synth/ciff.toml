# Coefficients of the ciff loop filter, written by `irtad synth ciff` (irtad.synth.report). Do not edit:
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

topology = "ciff"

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
b = 0.04999999999999997
c1 = 1.0
c2 = 1.0
k = 0.05000227009955045
f1 = 6.904920547031075
f2 = 3.7499772990045006
l = [-0.5000000000000002, -0.7500000000000002, -1.0500000000000005, -1.4000000000000004, -1.8000000000000005, -2.2500000000000004, -2.750000000000001, -3.3000000000000007, -3.9000000000000004, -4.550000000000001, -5.25, -6.0, -6.800000000000001, -7.649999999999999, -8.549999999999999, -9.499999999999998, -10.499999999999996, -11.549999999999997, -12.649999999999999, -13.799999999999997, -14.999999999999996, -16.249999999999996, -17.549999999999994, -18.89999999999999, -20.299999999999994, -21.749999999999993, -23.24999999999999, -24.799999999999986, -26.39999999999999, -28.04999999999999, -29.74999999999999, -31.499999999999986, -33.29999999999998, -35.149999999999984, -37.04999999999999, -38.999999999999986, -40.999999999999986, -43.04999999999998, -45.149999999999984, -47.29999999999998, -49.499999999999986, -51.74999999999998, -54.04999999999998, -56.39999999999998, -58.79999999999997, -61.24999999999997, -63.74999999999998, -66.29999999999998, -68.89999999999998, -71.54999999999998, -74.24999999999996, -76.99999999999997, -79.79999999999997, -82.64999999999998, -85.54999999999995, -88.49999999999996, -91.49999999999996, -94.54999999999997, -97.64999999999995, -100.79999999999995, -103.99999999999996, -107.24999999999996, -110.54999999999994, -113.89999999999995]
check_max_rel_l = 6.644467429667797e-16
check_max_rel_ntf = 6.451783551852941e-14
check_tol = 1e-09

[mapping.nrz]
pulse = "nrz"
delay = 0.0
width = 1.0
tau = 0.0
b = 0.050000000000000024
c1 = 1.0
c2 = 1.0
k = 0.050000000000000024
f1 = 7.8333333333333295
f2 = 3.9999999999999973
l = [-0.5, -0.75, -1.05, -1.4000000000000001, -1.8, -2.25, -2.75, -3.3000000000000003, -3.9000000000000004, -4.550000000000001, -5.250000000000001, -6.000000000000002, -6.800000000000002, -7.650000000000001, -8.550000000000002, -9.500000000000002, -10.500000000000002, -11.550000000000002, -12.650000000000002, -13.800000000000004, -15.000000000000004, -16.250000000000004, -17.550000000000004, -18.900000000000006, -20.300000000000008, -21.750000000000007, -23.25000000000001, -24.800000000000008, -26.40000000000001, -28.050000000000008, -29.750000000000007, -31.50000000000001, -33.30000000000001, -35.150000000000006, -37.05000000000001, -39.000000000000014, -41.00000000000001, -43.05000000000001, -45.15000000000002, -47.30000000000001, -49.50000000000002, -51.750000000000014, -54.05000000000002, -56.40000000000002, -58.80000000000002, -61.25000000000003, -63.75000000000003, -66.30000000000004, -68.90000000000003, -71.55000000000004, -74.25000000000003, -77.00000000000003, -79.80000000000004, -82.65000000000003, -85.55000000000004, -88.50000000000003, -91.50000000000004, -94.55000000000004, -97.65000000000005, -100.80000000000004, -104.00000000000004, -107.25000000000004, -110.55000000000005, -113.90000000000005]
check_max_rel_l = 5.342426584662407e-16
check_max_rel_ntf = 3.752553823233029e-14
check_tol = 1e-09

[input_range.scr]
largest_stable_db_re_dac = -5.75
found_unstable = true
first_unstable_db_re_dac = -5.5
full_scale_db_re_dac = -8.75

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
sqnr_db = [84.56359086091067, 85.04558882167788, 86.53071647763427, 87.38859224125909, 89.16900560422546, 89.99952007311764, 90.46812969282966, 91.418910937793, 92.88137551188781, 94.3445845698971, 94.43699307861354, 96.10783448463627, 96.69732629435967, 97.41081356416288, 98.56687175594308, 100.43974710904175, 100.73816440877836, 101.73647680213834, 101.8491029861602, 103.10571084222049, 103.72522288268712]
peak_level_dbfs = 0.0
peak_sqnr_db = 103.72522288268712
dt_prototype_sqnr_db = [84.76586920140939, 85.80744779483545, 86.27804288647397, 87.88941452363406, 89.21783381456548, 89.53954162853586, 90.50686635937794, 92.3063439383179, 92.65827191073386, 93.46408132510905, 94.76809208080893, 95.6022706122134, 96.88096560944578, 97.36022161252949, 98.00435300465628, 99.33170115811116, 100.24714671342089, 101.59003821459717, 102.13358194893942, 102.34077498136742, 103.95506141940376]
dt_prototype_peak_sqnr_db = 103.95506141940376

[scaling]
peaks_at_0dbfs_unscaled = [0.10972401625676154, 0.13291341276944224, 0.8715952455822288]
peaks_at_0dbfs_scaled = [0.9999999999999967, 0.9999999998564275, 1.0000010237658132]
dense_points_per_segment = 40
same_bits_samples = 73728
differing_bits = 0

[simulator_check]
constant_input_dac_units = 0.3333333333333333
samples = 65536
lock_step_max_state_dev = 6.834352087832662e-16
lock_step_differing_decisions = 0
free_run_same_bits = 25525

[state_space]
pulse = "scr"
delay = 0.2
width = 0.5
tau = 0.05
b = 0.16640574220337762
c1 = 0.82553004975573
c2 = 0.15249442151403156
k = 0.455709440880671
f1 = 0.8692516603254083
f2 = 0.5718506189024418
A = [[0.0, 0.0, 0.0], [0.82553004975573, 0.0, 0.0], [0.47207986987537776, 0.15249442151403156, 0.0]]
B_u = [0.16640574220337762, 0.0, 0.14464846769796788]
B_dac = [-0.455709440880671, 0.0, -0.3961261881114868]
C = [0.0, 0.0, 1.0]

[rc_window]
thresholds_db = [80.0, 90.0]

[rc_window.stable]
lo = -0.059375
hi = 3.0
lo_open = false
hi_open = true
lo_fail = -0.0625

[rc_window.sqnr80]
lo = -0.059375
hi = 1.1437500000000003
lo_open = false
hi_open = false
lo_fail = -0.0625
hi_fail = 1.1468750000000003

[rc_window.sqnr90]
lo = -0.059375
hi = 0.546875
lo_open = false
hi_open = false
lo_fail = -0.0625
hi_fail = 0.5499999999999999

[kit.sky130A]
swing_diff_peak = 0.8
dac_level_diff = 1.8
centring_factor = 1.4419136017911827
centring_margin = 0.14875518298438783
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
least_sqnr_db = 92.5772495159959

[kit.sky130A.corner_runs.ss]
stable = true
least_sqnr_db = 83.73273851097005

[kit.sky130A.corner_runs.ff]
stable = true
least_sqnr_db = 99.74539642572248

[kit.sky130A.components]
r_in = 90121.04335609947
c1 = 9.389549643196563e-12
r2 = 90121.04335609947
c2 = 3.02830885982922e-12
r3 = 90121.04335609947
c3 = 1.6393779778367193e-11
c_dac1 = 1.901736185787738e-12
r_dac1 = 4108.088208230578
c_ff1 = 1.4250320291354788e-11
c_ff2 = 9.374793112409616e-12

[kit.sky130A.areas]
c_total_f = 1.0867697574189024e-10
r_total_ohm = 548942.436553058
mim_um2 = 54337.80864833703
res_um2 = 52.09632376053974
total_mm2 = 0.054389904972097565

[kit.sky130A.noise]
total_aim = 6.264840420340893e-10
quantisation = 6.905339912523259e-11
jitter = 1.1861505663096415e-11
input_resistors = 7.46926446916498e-11
scr_dac = 8.192836581687253e-11
amplifier = 3.8798856381638146e-10
later_stages = 9.59562920856646e-13
gamma = 1.0968732752079355
r_in = 90121.04335609947
amp_target_rms = 9.393712792381457e-06
signal_rms = 0.35355339059327373

[kit.sky130A.rc_envelope.ss_models_at_ff_temp]
r_rel = 0.14996581511948426
c_rel = 0.12553860931352334
rc_rel = 0.2943309243076766
centred_rc_rel = 0.8663133649781927
temp_c = -40.0
stable = true
least_sqnr_db = 85.70057611982413
inside_stable_window = true
inside_sqnr80_window = true

[kit.sky130A.rc_envelope.ff_models_at_ss_temp]
r_rel = -0.15007705163544804
c_rel = -0.1183727502786176
rc_rel = -0.2506847685582716
centred_rc_rel = 0.0804478242451363
temp_c = 125.0
stable = true
least_sqnr_db = 99.69715491290816
inside_stable_window = true
inside_sqnr80_window = true

[kit."ihp-sg13g2"]
swing_diff_peak = 0.5
dac_level_diff = 1.2
centring_factor = 1.532404776324862
centring_margin = 0.28079015627540604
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
least_sqnr_db = 90.76282555339475

[kit."ihp-sg13g2".corner_runs.ss]
stable = true
least_sqnr_db = 88.85182594619917

[kit."ihp-sg13g2".corner_runs.ff]
stable = true
least_sqnr_db = 97.03150046952288

[kit."ihp-sg13g2".components]
r_in = 68753.09637357513
c1 = 2.092825183098581e-11
r2 = 68753.09637357513
c2 = 4.218600255659825e-12
r3 = 68753.09637357513
c3 = 2.283743394924086e-11
c_dac1 = 3.97383414187851e-12
r_dac1 = 1965.985423917788
c_ff1 = 1.9851477377949466e-11
c_ff2 = 1.3059600738017022e-11

[kit."ihp-sg13g2".areas]
c_total_f = 1.69738396587463e-10
r_total_ohm = 416450.54908928636
mim_um2 = 113158.93105830863
res_um2 = 128.6095392635454
total_mm2 = 0.11328754059757218

[kit."ihp-sg13g2".noise]
total_aim = 6.264840420340893e-10
quantisation = 1.0486425062586023e-10
jitter = 1.1861505663096415e-11
input_resistors = 5.69828134211746e-11
scr_dac = 9.963819708734772e-11
amplifier = 3.513749559140331e-10
later_stages = 1.7623193225772992e-12
gamma = 1.7485657710667288
r_in = 68753.09637357513
amp_target_rms = 6.819919812193923e-06
signal_rms = 0.35355339059327373

[kit."ihp-sg13g2".rc_envelope.ss_models_at_ff_temp]
r_rel = 0.45383263985205735
c_rel = 0.09921419098143236
rc_rel = 0.5980734690373792
centred_rc_rel = 1.4488954168709216
temp_c = -40.0
stable = true
least_sqnr_db = 74.78815905465714
inside_stable_window = true
inside_sqnr80_window = false

[kit."ihp-sg13g2".rc_envelope.ff_models_at_ss_temp]
r_rel = -0.4035327477269225
c_rel = -0.09913461538461532
rc_rel = -0.4626632993705323
centred_rc_rel = -0.17658267346076117
temp_c = 125.0
stable = false
inside_stable_window = false
inside_sqnr80_window = false

# RC corners and densities of each kit's high-resistance poly resistor and MIM capacitor, measured by
# ngspice with the kit's own corner models (irtad.synth.rc_corners: measure_rc and densities).
# Written by the project, not typed: a test measures again and compares each value to 1e-6 relative.
# Command: python -m irtad.synth.rc_corners tests/cases/synth/rc_corners.toml
# Commit: a4fd26d
# Probe: resistor l = 50 um at [sizing.hres] w, 0.1 V DC; MIM 20 x 20 um, 1 V AC at 1e+06 Hz. Densities: lengths [5.0, 50.0] um, sides [10.0, 20.0, 30.0] um.

["ihp-sg13g2"]
res_model = "rhigh"
cap_model = "cap_cmim"
res_w_um = 0.5
res_l_um = 50.0
mim_side_um = 20.0

["ihp-sg13g2".corners.tt]
r_ohm = 162225.0
c_f = 6.032e-13
r_rel = 0.0
c_rel = 0.0
rc_rel = 0.0

["ihp-sg13g2".corners.ss]
r_ohm = 161100.0
c_f = 6.63447e-13
r_rel = -0.006934812760055475
c_rel = 0.09987897877984087
rc_rel = 0.09225152400328174

["ihp-sg13g2".corners.ff]
r_ohm = 141658.0
c_f = 5.43074e-13
r_rel = -0.12678070580983203
c_rel = -0.09967838196286471
rc_rel = -0.21382179215346275

["ihp-sg13g2".densities.hres]
w_um = 0.5
lengths_um = [5.0, 50.0]
r_ohm = [16510.5, 162225.0]
ohm_per_um = 3238.1
r_end_ohm = 320.0
ohm_per_sq = 1619.05

["ihp-sg13g2".densities.mimcap]
sides_um = [10.0, 20.0, 30.0]
c_f = [1.516e-13, 6.032e-13, 1.3548e-12]
f_per_um2 = 1.5000000000000005e-15
f_per_um = 3.9999999999995794e-17
c_corner_f = 1.550963648536927e-28
dw_um = 0.05333333333332771

["sky130A"]
res_model = "sky130_fd_pr__res_xhigh_po_0p35"
cap_model = "sky130_fd_pr__cap_mim_m3_1"
res_w_um = 0.35
res_l_um = 50.0
mim_side_um = 20.0

["sky130A".corners.tt]
r_ohm = 368584.0
c_f = 8.12045e-13
r_rel = 0.0
c_rel = 0.0
rc_rel = 0.0

["sky130A".corners.ss]
r_ohm = 423822.0
c_f = 9.13988e-13
r_rel = 0.14986543094654126
c_rel = 0.12553860931352334
rc_rel = 0.2942179380452652

["sky130A".corners.ff]
r_ohm = 313297.0
c_f = 7.15921e-13
r_rel = -0.14999837214854683
c_rel = -0.1183727502786176
rc_rel = -0.25061540257862536

["sky130A".densities.hres]
w_um = 0.35
lengths_um = [5.0, 50.0]
r_ohm = [36666.4, 368584.0]
ohm_per_um = 7375.946666666666
r_end_ohm = -213.33333333332848
ohm_per_sq = 2581.581333333333

["sky130A".densities.mimcap]
sides_um = [10.0, 20.0, 30.0]
c_f = [2.06045e-13, 8.12045e-13, 1.81805e-12]
f_per_um2 = 2.0000249999999996e-15
f_per_um = 1.4981249999999754e-16
c_corner_f = 5.000000000022213e-17
dw_um = 0.14981062736715547

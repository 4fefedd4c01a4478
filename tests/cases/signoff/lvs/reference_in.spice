* Schematic-side netlist for the test of reference_netlist (FET fingers written as units): written for this test, values invented.
.subckt fingers d g s vss top bot ra rb
XM1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 m=3
XM2 d g s vss sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=3
+ m=1 $ the continuation and this comment are joined and dropped
XM3 d g s vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 m=4
XM4 d g s vss sky130_fd_pr__nfet_01v8 nf=4 w=8 l=1
XM5 d g s vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
XR1 ra rb vss sky130_fd_pr__res_xhigh_po_0p35 l=10 m=1
.ends

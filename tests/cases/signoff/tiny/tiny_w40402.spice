* M1 W 4.0402 (inside netgen's 1% tolerance: must pass LVS)
.subckt tiny d g s vss top bot ra rb
XM1 d g s vss sky130_fd_pr__nfet_01v8 w=4.0402 l=0.15 nf=1 m=1
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
XR1 ra rb vss sky130_fd_pr__res_xhigh_po_0p35 l=10 m=1
.ends

* Irtad layout demo: small fully differential stage (test input of the layout generator)
.subckt layout_demo inp inn outp outn vbn vbp vdd vss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 m=1
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 m=1
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 m=1
XMLP outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 m=1
XMLN outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 m=1
XC1 outp sum sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
XR1 outp sum vss sky130_fd_pr__res_xhigh_po_0p35 l=20 m=1
XR2 outn sum vss sky130_fd_pr__res_xhigh_po_0p35 l=20 m=1
.ends

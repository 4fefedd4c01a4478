* one_of_each: netlisted by hdl21 7.0.0 (vlsirtools SpiceNetlister), normalised by irtad.netlist
* kit sky130A: sizes in um

.subckt one_of_each vss out inp vdd
xmn out inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 m=2
xmp out inp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.35 nf=1 m=1
xc1 out mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
xr1 mid inp vss sky130_fd_pr__res_xhigh_po_0p35 l=50 m=1
.ends one_of_each

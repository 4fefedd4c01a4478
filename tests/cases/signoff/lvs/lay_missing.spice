* Layout netlist of the tiny test cell, port rb missing,, written by hand in the form Magic's ext2spice lvs gives
.subckt devR a_1# a_2# a_3#
X0 a_2# a_1# a_3# sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends

.subckt devM a_1# a_2# a_3# a_4#
X0 a_3# a_2# a_1# a_4# sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
.ends

.subckt devC a_1# a_2#
X0 a_2# a_1# sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends

.subckt tiny d g s vss top bot ra
XR1 rb ra vss devR
XM1 s g d vss devM
XC1 bot top devC
.ends

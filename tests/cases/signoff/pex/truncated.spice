* Extracted netlist of the tiny test cell, written by hand in the form Magic's ext2spice extresist gives
.subckt tiny d g s vss top bot ra rb
X0 d.t0 g.t0 s.t0 vss.t0 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 top.t0 bot.t0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 ra.t0 rb.t0 vss.t1 sky130_fd_pr__res_xhigh_po_0p35 l=10
R0 top top.t0 0.0427877
R1 bot bot.t0 0.34571
R2 d d.t0 22.2859
R3 s s.t0 22.2859
R4 g g.t0 863.707
R5 rb rb.t0 42.8741
R6 ra ra.t0 42.6891
R7 vss.t0 vss.t1 6.14232
R8 vss vss.t0 0.130935
C0 d g 0.11998f

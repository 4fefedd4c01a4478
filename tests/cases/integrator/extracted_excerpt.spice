* An excerpt of an extracted integrator in the form ext2spice writes it (node names net.tN / net.nN), written
* for the loop-probe variant's tests; not tool output.
.subckt integrator inp inn sump sumn outp outn vcm ibias vdd vss
X3 xamp_o1a.t20 sump.t6 xamp_tail.t28 vss.t127 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X7 xamp_o1a.t16 sump.t10 xamp_tail.t24 vss.t123 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X10 xamp_o1b.t10 sumn.t16 xamp_tail.t5 vss.t101 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X11 outp.t2 xamp_o1a.t3 vdd.t1 vdd.t2 sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X12 outn.t2 xamp_o1b.t3 vdd.t3 vdd.t4 sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X20 xamp_ca.t2 xamp_scm.t2 xamp_ctail.t0 vss.t22 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X68 xamp_rsb_9.t1 xamp_scm.t1 vss.t69 sky130_fd_pr__res_xhigh_po_0p35 l=13.59
X9 sump.t4 outn.t14 sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
R9 xamp_scm.n0 xamp_scm.t1 57.2983
R10 xamp_scm.n0 xamp_scm.t2 405.639
R11 sump sump.t6 12.5
R12 sump sump.t10 12.5
R13 sump sump.t4 3.1
C1 sump.t6 vss 66.9165f
C2 outp.t2 sumn.t16 0.33f
.ends integrator

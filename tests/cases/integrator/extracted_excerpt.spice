* A netlist in the form an extracted integrator takes (node names net.tN / net.nN, parasitic R and C lines),
* written for the loop-probe variant's tests, values invented (node numbers, sizes, ad/pd/as/ps and R and C
* values are round numbers, not tool output).
.subckt integrator inp inn sump sumn outp outn vcm ibias vdd vss
X3 xamp_o1a.t2 sump.t1 xamp_tail.t1 vss.t1 sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=0.75 ps=5 w=5 l=1
X7 xamp_o1a.t3 sump.t2 xamp_tail.t2 vss.t2 sky130_fd_pr__nfet_01v8 ad=0.75 pd=5 as=0.75 ps=5 w=5 l=1
X10 xamp_o1b.t1 sumn.t1 xamp_tail.t3 vss.t3 sky130_fd_pr__nfet_01v8 ad=0.75 pd=5 as=0.75 ps=5 w=5 l=1
X11 outp.t1 xamp_o1a.t1 vdd.t1 vdd.t2 sky130_fd_pr__pfet_01v8 ad=1.5 pd=10 as=1.5 ps=10 w=5 l=0.35
X12 outn.t1 xamp_o1b.t2 vdd.t3 vdd.t4 sky130_fd_pr__pfet_01v8 ad=1.5 pd=10 as=1.5 ps=10 w=5 l=0.35
X20 xamp_ca.t1 xamp_scm.t2 xamp_ctail.t1 vss.t4 sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=0.5
X68 xamp_rsb_9.t1 xamp_scm.t1 vss.t5 sky130_fd_pr__res_xhigh_po_0p35 l=13.59
X9 sump.t3 outn.t2 sky130_fd_pr__cap_mim_m3_1 l=27.24 w=27.24
R9 xamp_scm.n0 xamp_scm.t1 50
R10 xamp_scm.n0 xamp_scm.t2 400
R11 sump sump.t1 10
R12 sump sump.t2 10
R13 sump sump.t3 3
C1 sump.t1 vss 10f
C2 outp.t1 sumn.t1 0.3f
.ends integrator

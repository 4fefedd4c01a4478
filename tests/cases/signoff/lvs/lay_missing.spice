* Layout-side netlist of the tiny test cell for the parser tests, port rb left out: written for this test, values invented.
* Only the .subckt line of tiny is read (port names and order); the device lines stand for the cell's three devices.
.subckt tiny d g s vss top bot ra
XM1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XR1 ra rb vss sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends

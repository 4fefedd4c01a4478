* integrator, kit sky130A: R = 100000 ohm, C = 7.5e-12 F per side; written by irtad gen from hdl21 modules (flattened)
.subckt integrator inp inn sump sumn outp outn vcm ibias vdd vss
xamp_xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=4
xamp_xm0 xamp_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=12
xamp_xm1 xamp_o1a sump xamp_tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=6
xamp_xm2 xamp_o1b sumn xamp_tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=6
xamp_xm3 xamp_o1a xamp_cm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 m=1
xamp_xm4 xamp_o1b xamp_cm1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 m=1
xamp_xm3b xamp_o1a xamp_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 m=4
xamp_xm4b xamp_o1b xamp_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 m=4
xamp_xmbn xamp_vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=2
xamp_xmbp xamp_vbp xamp_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 m=2
xamp_xrca0 xamp_o1a xamp_rca_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrca1 xamp_rca_1 xamp_rca_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrca2 xamp_rca_2 xamp_rca_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrca3 xamp_rca_3 xamp_rca_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrca4 xamp_rca_4 xamp_rca_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrca5 xamp_rca_5 xamp_rca_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrca6 xamp_rca_6 xamp_rca_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrca7 xamp_rca_7 xamp_rca_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrca8 xamp_rca_8 xamp_rca_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrca9 xamp_rca_9 xamp_cm1 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb0 xamp_o1b xamp_rcb_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb1 xamp_rcb_1 xamp_rcb_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb2 xamp_rcb_2 xamp_rcb_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb3 xamp_rcb_3 xamp_rcb_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb4 xamp_rcb_4 xamp_rcb_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb5 xamp_rcb_5 xamp_rcb_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb6 xamp_rcb_6 xamp_rcb_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb7 xamp_rcb_7 xamp_rcb_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb8 xamp_rcb_8 xamp_rcb_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrcb9 xamp_rcb_9 xamp_cm1 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xm5 outp xamp_o1a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 m=5
xamp_xm6 outn xamp_o1b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 m=5
xamp_xm7b outp xamp_vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=9
xamp_xm8b outn xamp_vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=9
xamp_xcca xamp_o1a xamp_zp sky130_fd_pr__cap_mim_m3_1 w=13 l=13 m=1
xamp_xrza xamp_zp outp vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2 m=1
xamp_xccb xamp_o1b xamp_zn sky130_fd_pr__cap_mim_m3_1 w=13 l=13 m=1
xamp_xrzb xamp_zn outn vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2 m=1
xamp_xrsa0 outp xamp_rsa_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsa1 xamp_rsa_1 xamp_rsa_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsa2 xamp_rsa_2 xamp_rsa_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsa3 xamp_rsa_3 xamp_rsa_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsa4 xamp_rsa_4 xamp_rsa_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsa5 xamp_rsa_5 xamp_rsa_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsa6 xamp_rsa_6 xamp_rsa_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsa7 xamp_rsa_7 xamp_rsa_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsa8 xamp_rsa_8 xamp_rsa_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsa9 xamp_rsa_9 xamp_scm vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb0 outn xamp_rsb_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb1 xamp_rsb_1 xamp_rsb_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb2 xamp_rsb_2 xamp_rsb_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb3 xamp_rsb_3 xamp_rsb_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb4 xamp_rsb_4 xamp_rsb_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb5 xamp_rsb_5 xamp_rsb_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb6 xamp_rsb_6 xamp_rsb_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb7 xamp_rsb_7 xamp_rsb_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb8 xamp_rsb_8 xamp_rsb_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xrsb9 xamp_rsb_9 xamp_scm vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xamp_xmc5 xamp_ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=4
xamp_xmc1 xamp_ca xamp_scm xamp_ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=1
xamp_xmc2 xamp_cb vcm xamp_ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=1
xamp_xmc3 xamp_ca xamp_ca vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 m=1
xamp_xmc4 xamp_cb xamp_cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 m=1
xamp_xmc6 xamp_vcmfb xamp_ca vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 m=1
xamp_xmc7 xamp_vcmfb xamp_vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=1
xrip inp sump vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xrin inn sumn vss sky130_fd_pr__res_xhigh_po_0p35 l=13.59 m=1
xcfp sump outn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=5
xcfn sumn outp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 m=5
.ends integrator

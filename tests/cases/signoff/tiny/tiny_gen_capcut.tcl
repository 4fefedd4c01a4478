# Tiny SKY130 test layout for the sign-off tests: one nfet (w 4 l 0.15), one MIM cap (5x5),
# one xhigh_po resistor (l 10), an unrelated metal3 shape 0.5 (cap moved 1 um closer: capm.11 spacing cut) um from the cap, eight ports.

proc U {v} { return [expr {$v*0.005}]um }
proc R {x0 y0 x1 y1} { box [U $x0] [U $y0] [U $x1] [U $y1] }
proc PORT {name layer x0 y0 x1 y1} {
  R $x0 $y0 $x1 $y1
  paint $layer
  label $name c $layer
  port make
}
load tiny
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 M1 w 4 l 0.15 nf 1 guard 1 viagb 1 viagt 1
box 19um 0 19um 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 5 l 5
box 0 20um 0 20um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 R1 l 10 guard 1 viagb 1 viagt 1
select top cell
# unrelated metal3 shape, 1.5 um from the mim cap's left edge when cap_shift is 0
R 3340 0 3740 1080
paint metal3

R 129 1091 177 4023
paint metal1
R 50 79 300 125
paint metal1
R 50 -23 300 23
paint metal1
R 40 7035 260 7081
paint metal1
PORT d metal1 179 457 225 657
PORT g metal1 50 989 300 1035
PORT s metal1 91 457 137 657
PORT vss metal1 129 1091 187 1137
PORT top metal4 4386 440 4586 640
PORT bot metal4 5086 440 5152 640
PORT ra metal1 123 6600 173 6700
PORT rb metal1 123 4200 173 4300

select top cell
save tiny
writeall force

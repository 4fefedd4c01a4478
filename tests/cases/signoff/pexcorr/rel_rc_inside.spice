* written for this test, values invented: net a split over a and a.t0; ground off by 0.099 fF against 0.5 % of the larger
.subckt rel a b vss
R1 a a.t0 10
C1 a.t0 vss 10f
C2 a vss 10.099f
C3 a.t0 b 2f
C4 b vss 1f
.ends

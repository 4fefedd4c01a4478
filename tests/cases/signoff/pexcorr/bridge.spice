* written for this test, values invented: an R line between two different nets (sub-node naming broken)
.subckt br a b vss
R1 a.t0 b.t1 10
C1 a vss 2f
C2 b vss 2f
.ends

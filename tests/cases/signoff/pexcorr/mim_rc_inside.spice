* written for this test, values invented: MIM pair after the 327.0205 fF removal (lumped left 3.5895 fF), R+C 3.6556f
.subckt mimpair p q vss
R1 p p.t0 1
C1 p q 3.6556f
C2 p.t0 vss 80f
C3 q vss 18f
.ends

* written for this test, values invented: MIM pair p-q; lumped coupling written to 5 digits as ext2spice does
.subckt mimpair p q vss
C1 p q 0.33061p
C2 p vss 80f
C3 q vss 18f
.ends

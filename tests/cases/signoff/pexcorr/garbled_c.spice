* written for this test, values invented: a C line without its value
.subckt gc a b vss
C1 a vss 2f
C2 a b
.ends

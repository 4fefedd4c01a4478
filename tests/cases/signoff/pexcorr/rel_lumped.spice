* written for this test, values invented: net a (20 fF to ground, 2 fF to b) lumped
.subckt rel a b vss
C1 a vss 20f
C2 a b 2f
C3 b vss 1f
.ends

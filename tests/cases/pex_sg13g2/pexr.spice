* Schematic of the test layout pexr (make_layouts.py): one rhigh between r1 and r2, body on vss.
.subckt pexr r1 r2 vss
XR1 r1 r2 vss rhigh w=0.5u l=5u m=1
.ends

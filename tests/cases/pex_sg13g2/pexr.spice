* Schematic of the test layout pexr (make_layouts.py): two rhigh in series between r1 and r2 through an unlabelled
* middle net, bodies on vss.
.subckt pexr r1 r2 vss
XR1 r1 mid vss rhigh w=0.5u l=5u m=1
XR2 mid r2 vss rhigh w=0.5u l=5u m=1
.ends

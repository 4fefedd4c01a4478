* Schematic of the test layout pexm (make_layouts.py): one cap_cmim, top plate t (PLUS), bottom plate bot.
.subckt pexm t bot vss
XC1 t bot cap_cmim w=10u l=10u m=1
.ends

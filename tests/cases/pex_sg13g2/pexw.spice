* Schematic of the test layout pexw (make_layouts.py): two Metal1 wires a, b, a Metal1 plate p, one nmos.
* Ports in an order of their own (not the layout's label order): the extraction puts its ports in this order.
.subckt pexw vss g d s p b a
XM1 d g s vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends

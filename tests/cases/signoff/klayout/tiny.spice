* The tiny test cell of tiny_cell.py as the generator writes a netlist: a flat .subckt of kit model calls, in the
* pin order of the kit file's [devices.*]; sizes in metres (u suffix). Written for the KLayout LVS tests.
.subckt tiny d g s sub ra rb cp cm
xm1 d g s sub sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xr1 ra rb sub rhigh w=0.5u l=2u m=1
xc1 cp cm cap_cmim w=5u l=5u m=1
.ends

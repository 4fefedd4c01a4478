* tiny SG13G2 test cell for irtad.layout.klayout: an NMOS pair (m=2 each), a PMOS, two rhigh segments in
* series, one single rhigh and a MIM cap of two units
.subckt tiny a b out vdd vss
xm1 out a vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2
xm2 vdd b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2
xm3 out out vdd vdd sg13_lv_pmos w=2u l=0.35u ng=1 m=1
xr1 a rmid vss rhigh w=0.5u l=5u m=1
xr2 rmid out vss rhigh w=0.5u l=5u m=1
xr3 b out vss rhigh w=0.5u l=2u m=1
xc1 out b cap_cmim w=10u l=10u m=2
.ends tiny

* corner conditions echo: the supply and temperature a bench renders, read back from ngspice
* (a template in the integrator benches' form: ${vdd} and ${temp} are filled by irtad.cells.Bench.render)
.temp ${temp}
Vsup vdd 0 ${vdd}
Rload vdd 0 1k
Btemp t 0 v=temper
.control
op
let vsup = v(vdd)
echo IRTAD vdd $$&vsup
let tsim = v(t)
echo IRTAD temp $$&tsim
echo IRTAD_END
.endc
.end

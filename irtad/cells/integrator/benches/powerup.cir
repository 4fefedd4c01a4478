* IRTAD bench powerup: the integrator powered up from 0 V in a transient, as an independent check of the
* operating point (output CM) and of the supply power that the op bench finds as a DC operating point.
* The supply, the bias current and the common mode (inputs, loads and vcm pin, all at vdd/2 through ideal
* sources) ramp from 0 to their values in 2 us. The DC feedback across each integrating capacitor is a
* 10 kOhm resistor here (a leaky integrator with its pole at 2.1 MHz with SKY130's 7.5 pF, 465 kHz with
* SG13G2's 34.2 pF): the other benches' 1e12 H inductor would stay open for the whole transient. At the settled
* point that resistor carries the input resistor's current and moves the summing nodes by 1/11 of the output's
* offset from vcm; against the op bench this moved the output CM by 30 uV and the supply current by 0.04 % (1 MOhm
* instead: 0.35 mV and 0.4 %), SKY130 schematic view at ss, commit c09fb4e with this bench.
* The time step is at most 1 ns (tran's fourth argument; without it ngspice allows up to the 20 ns print step).
* On SKY130: where the supply passes about 1.65 to 1.75 V the first stage turns fully on, and its outputs swing
* apart by up to 0.9 V for about 170 ns (half-periods from 50 down to 10 ns; the input pair W quartered copy at
* tt). In steps of up to 20 ns ngspice took one step there onto a non-physical solution of the xhigh_po model on
* some extractions: a nulling resistor's node at -90 V, past the 26 V where its body resistance falls to zero, which
* then ran away (measure.py, "The operating point"). The run lasts 4 us, 2 us past the end of the ramps; its
* results are the settled point. Scratch runs of this bench's own decks (the flow's, with the run extended to 10 us and
* the outputs and the supply current read at 3, 4 and 10 us by `meas tran ... find ... at=`): on the product's
* extraction of commit 26bb461, each kit, each topology's load, tt, ss and ff (12 runs), the output CM at 4 us is
* within 1 uV of its value at 10 us, the supply power equal to the 6 digits printed and the output DM within 0.1 uV;
* on each kit's schematic at tt with the CIFB load (read every 0.5 us) both were equal to 6 digits from 3.5 us on.
* The checks hold the settled point to 1 mV and 1 %. (Until commit 17482bc the run lasted 10 us, whose results
* equalled a 50 us run's to the 6 digits printed on an extraction of that copy at commit 5ec51a6.) Results are taken
* at its last time point:
*   op_outcm, op_outdm (V)  output common and differential mode where the transient settled
*   pu_vdd (V), pu_isup (A) the supply voltage and the current the supply source delivers (vdd pin and bias
*                           source): pu_vdd * pu_isup is the flow's second check of the op bench's power
${corner_lib}
${dut}
* rshunt: 1e12 ohm from every node to ground (1 pA/V, no effect on any figure here). It was added when the
* operating point of extracted netlists at -40 C stopped on 'singular matrix' (0.05 ohm wiring in series with
* 100 kOhm resistor segments; commit 5bdd204, the run itself was not recorded). The flow facts note the same
* need for the rhigh body nodes of SG13G2 extractions.
.option rshunt=1e12
.temp ${temp}
Vsup vdd 0 PWL(0 0 2u ${vdd})
Ib vdd ibias PWL(0 0 2u ${ibias})
Ecm vcm 0 vdd 0 0.5
Vinp inp vcm 0
Vinn inn vcm 0
* The load of the topology measured (irtad/cells/integrator/load.py), per side to lcm, an AC ground at vcm that
* stands for the next integrators' virtual grounds: ${load_text}
RLp outp lcm ${r_load}
RLn outn lcm ${r_load}
CLp outp lcm ${c_load}
CLn outn lcm ${c_load}
Vl lcm vcm 0
Rfb1 outp sumn 10k
Rfb2 outn sump 10k
X1 inp inn sump sumn outp outn vcm ibias vdd 0 integrator
.control
tran 20n 4u 0 1n
let pu_n = length(time)
let pu_cm = (v(outp) + v(outn))/2
let pu_dm = v(outp) - v(outn)
let pu_vd = v(vdd)
let pu_is = -i(Vsup)
let op_outcm = pu_cm[pu_n - 1]
let op_outdm = pu_dm[pu_n - 1]
let pu_vdd = pu_vd[pu_n - 1]
let pu_isup = pu_is[pu_n - 1]
let pu_tend = time[pu_n - 1]
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
echo "IRTAD pu_vdd $$&pu_vdd"
echo "IRTAD pu_isup $$&pu_isup"
echo "IRTAD pu_tend $$&pu_tend"
echo "IRTAD_END"
.endc
.end

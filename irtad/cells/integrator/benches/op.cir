* IRTAD bench op: operating point of the integrator cell (amplifier inside) with the topology's load.
* A DC feedback inductor across each integrating capacitor (see below) closes the DC loop.
* Every cell pin has a 0-V ammeter. Results:
*   idd (A)      current into the cell's vdd pin (does not include the bias current)
*   ibias (A)    current into the ibias pin (the bench's ideal source, drawn from the supply)
*   itot (A)     idd + ibias: the amplifier's whole supply current including its bias branch
*   power (W)    vdd * itot, with vdd the bench's supply value
*   idd_kcl (A)  the vdd-pin current computed by KCL from the other nine pins' ammeters (independent of the
*                vdd ammeter); idd_err = idd_kcl - idd
*   vsup (V)     the supply node's voltage, and isup (A) the current the supply source delivers (it feeds both
*                the vdd pin and the bias source): vsup * isup is the flow's check of power; isup_err = isup - itot
*   outcm, outdm, sumcm, sumdm (V)  output and summing-node common and differential voltages
${corner_lib}
${dut}
* rshunt: 1e12 ohm from every node to ground (1 pA/V, no effect on any figure here). It was added when the
* operating point of extracted netlists at -40 C stopped on 'singular matrix' (0.05 ohm wiring in series with
* 100 kOhm resistor segments; commit 5bdd204, the run itself was not recorded). The flow facts note the same
* need for the rhigh body nodes of SG13G2 extractions.
.option rshunt=1e12
* Start the operating point at the common mode on every node of the loops that this bench has at its top
* level: the point ngspice finds on this cell depends on where its search starts (measure.py, "The operating
* point"); the flow names a railed point as such.
.nodeset v(outp)=${vcm} v(outn)=${vcm} v(sump)=${vcm} v(sumn)=${vcm}
.temp ${temp}
Vsup sup 0 ${vdd}
VAvdd sup c_vdd 0
Ib sup c_ibias DC ${ibias}
VAvss c_vss 0 0
Vcmr c_vcm 0 ${vcm}
Vinp c_inp 0 ${vcm}
Vinn c_inn 0 ${vcm}
VAop c_outp outp 0
VAon c_outn outn 0
VAsp c_sump sump 0
VAsn c_sumn sumn 0
* The load of the topology measured (irtad/cells/integrator/load.py), per side to lcm, an AC ground at vcm that
* stands for the next integrators' virtual grounds: ${load_text}
RLp outp lcm ${r_load}
RLn outn lcm ${r_load}
CLp outp lcm ${c_load}
CLn outn lcm ${c_load}
Vl lcm 0 ${vcm}
* DC feedback across each integrating cap: a 1e12 H inductor, a short at DC (the operating point is the
* amplifier in unity feedback) and 6.3e12 ohm at 1 Hz against 2.1e10 ohm for SKY130's 7.5 pF and 4.7e9 ohm
* for SG13G2's 34.2 pF (open for every AC figure). It replaced an ideal VCCS servo with which ngspice had found
* a non-physical operating point (commit 7d289a7; the run itself was not recorded).
Lfb1 outp sumn 1e12
Lfb2 outn sump 1e12
X1 c_inp c_inn c_sump c_sumn c_outp c_outn c_vcm c_ibias c_vdd c_vss integrator
.control
* operating point first: every bench reports the output common and differential mode it ran at
op
let op_outcm = (v(outp) + v(outn))/2
let op_outdm = v(outp) - v(outn)
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
let idd = i(VAvdd)
let ib = ${ibias}
let itot = idd + ib
let pwr = ${vdd} * itot
* currents into the cell at each other pin
let iin_vss = -i(VAvss)
let iin_vcm = -i(Vcmr)
let iin_inp = -i(Vinp)
let iin_inn = -i(Vinn)
let iin_outp = -i(VAop)
let iin_outn = -i(VAon)
let iin_sump = -i(VAsp)
let iin_sumn = -i(VAsn)
let iin_ib = ib
let idd_kcl = -(iin_vss + iin_vcm + iin_inp + iin_inn + iin_outp + iin_outn + iin_sump + iin_sumn + iin_ib)
let idd_err = idd_kcl - idd
let vsup = v(sup)
let isup = -i(Vsup)
let isup_err = isup - itot
let outcm = (v(c_outp) + v(c_outn))/2
let outdm = v(c_outp) - v(c_outn)
let sumcm = (v(c_sump) + v(c_sumn))/2
let sumdm = v(c_sump) - v(c_sumn)
echo "IRTAD idd $$&idd"
echo "IRTAD ibias $$&ib"
echo "IRTAD itot $$&itot"
echo "IRTAD power $$&pwr"
echo "IRTAD idd_kcl $$&idd_kcl"
echo "IRTAD idd_err $$&idd_err"
echo "IRTAD vsup $$&vsup"
echo "IRTAD isup $$&isup"
echo "IRTAD isup_err $$&isup_err"
echo "IRTAD outcm $$&outcm"
echo "IRTAD outdm $$&outdm"
echo "IRTAD sumcm $$&sumcm"
echo "IRTAD sumdm $$&sumdm"
echo "IRTAD_END"
.endc
.end

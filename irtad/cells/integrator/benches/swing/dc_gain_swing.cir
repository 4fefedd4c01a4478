* IRTAD bench dc_gain_swing: the amplifier's open-loop differential gain inside the integrator, by AC ratio, with
* its outputs held at a stated differential mode (the kit's swing, at either sign) instead of balanced.
* The circuit of dc_gain.cir with a DC source of h = ${half} V (half the differential mode intended, ${target} V)
* in series with each DC feedback inductor: at DC the inductors are shorts, so outp = sumn + h and
* outn = sump - h; the amplifier's gain forces sump = sumn, so outp - outn = 2h less the amplifier's own input
* (about 2h over the gain), each output sits h from the output common mode, and the summing nodes sit at that
* common mode (no DC current in the input resistors). The sources carry no AC: the AC figure is measured as
* dc_gain.cir measures it.
*   dc_gain_swing = 20*log10(|v(outp)-v(outn)| / |v(sump)-v(sumn)|) at 1 Hz  (dB)
*   op_outdm = the output differential mode the bench ran at, target_outdm = the one intended (2h);
*   measure.py holds the one against the other and the latter against the kit's stated swing
${corner_lib}
${dut}
* rshunt: 1e12 ohm from every node to ground, as in dc_gain.cir (1 pA/V, no effect on any figure here).
.option rshunt=1e12
* Start the operating point on every node of the loops that this bench has at its top level: the point ngspice
* finds on this cell depends on where its search starts (measure.py, "The operating point"). Here the search
* starts at the point intended: the outputs at the common mode +- h, the summing nodes and the sources' inner
* nodes fb1, fb2 (shorted to sumn, sump at DC) at the common mode. Started with the outputs at the common mode
* instead (fb1, fb2 left out), ngspice found a railed state like the one measure.py describes at ff with
* h = -0.4 V (outp 0.098 V, outn 3.23 V on a 1.98 V supply) on some extractions of the same layout and not on
* others (Magic writes the parasitic capacitors in an order that differs from run to run): on 3 of 8 `irtad pex`
* runs of commits 88faac1 and 7ea2bf2 (the same layout), in scratch runs of this bench, not recorded. On the one
* of those 3 netlists that was kept it found the same state with fb1, fb2 also started at the common mode, and
* the intended point with the start written here, and with the outputs at +- h and fb1, fb2 left out. The flow
* names a railed point as such, and measure.py fails a bench whose output differential mode is not the one
* intended.
.nodeset v(outp)={${vcm}+(${half})} v(outn)={${vcm}-(${half})} v(sump)=${vcm} v(sumn)=${vcm}
+ v(fb1)=${vcm} v(fb2)=${vcm}
.temp ${temp}
Vsup vdd 0 ${vdd}
Ib vdd ibias DC ${ibias}
Vcmr vcm 0 ${vcm}
* The load of the topology measured (irtad/cells/integrator/load.py), per side to lcm, an AC ground at vcm that
* stands for the next integrators' virtual grounds: ${load_text}
RLp outp lcm ${r_load}
RLn outn lcm ${r_load}
CLp outp lcm ${c_load}
CLn outn lcm ${c_load}
Vl lcm 0 ${vcm}
Vinp inp 0 DC ${vcm} AC 0.5 0
Vinn inn 0 DC ${vcm} AC 0.5 180
* DC feedback across each integrating cap: the 1e12 H inductor of dc_gain.cir (a short at DC, open for every AC
* figure) in series with a DC source that sets the output differential mode.
Vsw1 outp fb1 DC ${half}
Lfb1 fb1 sumn 1e12
Vsw2 fb2 outn DC ${half}
Lfb2 fb2 sump 1e12
X1 inp inn sump sumn outp outn vcm ibias vdd 0 integrator
.control
* operating point first: every bench reports the output common and differential mode it ran at
op
let op_outcm = (v(outp) + v(outn))/2
let op_outdm = v(outp) - v(outn)
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
echo "IRTAD target_outdm ${target}"
ac dec 20 1 1e3
let a = mag((v(outp) - v(outn))/(v(sump) - v(sumn)))
let adb = 20*log10(a)
let a0 = adb[0]
let f0 = real(frequency[0])
echo "IRTAD dc_gain_swing $$&a0"
echo "IRTAD dc_gain_swing_freq $$&f0"
echo "IRTAD_END"
.endc
.end

* IRTAD bench dc_gain: the amplifier's open-loop differential gain inside the integrator, by AC ratio.
* The integrator cell (R, C and amplifier inside) with the topology's load; a DC feedback inductor across the
* integrating caps (below) sets the DC operating point and is open at 1 Hz. A differential AC input (inp/inn in
* antiphase around vcm) drives the summing nodes through R; the gain is measured directly at the cell pins:
*   dc_gain = 20*log10(|v(outp)-v(outn)| / |v(sump)-v(sumn)|) at 1 Hz  (dB)
* Also: a_1k_db = the same ratio at 1 kHz, f3db = the frequency where the ratio has fallen 3 dB (Hz).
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
* DC feedback across each integrating cap: a 1e12 H inductor, a short at DC (the operating point is the
* amplifier in unity feedback) and 6.3e12 ohm at 1 Hz against 2.1e10 ohm for SKY130's 7.5 pF and 4.7e9 ohm
* for SG13G2's 34.2 pF (open for every AC figure). It replaced an ideal VCCS servo with which ngspice had found
* a non-physical operating point (commit 7d289a7; the run itself was not recorded).
Lfb1 outp sumn 1e12
Lfb2 outn sump 1e12
X1 inp inn sump sumn outp outn vcm ibias vdd 0 integrator
.control
* operating point first: every bench reports the output common and differential mode it ran at
op
let op_outcm = (v(outp) + v(outn))/2
let op_outdm = v(outp) - v(outn)
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
ac dec 20 1 1e8
let a = mag((v(outp) - v(outn))/(v(sump) - v(sumn)))
let adb = 20*log10(a)
let a0 = adb[0]
let f0 = real(frequency[0])
let fr = real(frequency)
let k = 0
let f3 = 0
let a1k = 0
while k < length(adb) - 1
  if f3 = 0
    if adb[k+1] < a0 - 3
      let t = (a0 - 3 - adb[k])/(adb[k+1] - adb[k])
      let f3 = 10^(log10(fr[k]) + t*(log10(fr[k+1]) - log10(fr[k])))
    end
  end
  if abs(fr[k]/1e3 - 1) < 1e-6
    let a1k = adb[k]
  end
  let k = k + 1
end
echo "IRTAD dc_gain $$&a0"
echo "IRTAD dc_gain_freq $$&f0"
echo "IRTAD a_1k_db $$&a1k"
if f3 > 0
  echo "IRTAD f3db $$&f3"
end
echo "IRTAD_END"
.endc
.end

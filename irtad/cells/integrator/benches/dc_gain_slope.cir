* IRTAD bench dc_gain_slope: the amplifier's open-loop differential gain by DC transfer slope (second,
* independent method: DC operating points only, no AC analysis, no feedback element).
* The summing nodes sump/sumn are driven directly by ideal sources at vcm +- vd/2 (the input resistors then
* only load those sources); inp/inn sit at vcm; outputs carry the topology's load. A coarse DC sweep of vd finds
* the input that balances the outputs (outp = outn); a fine sweep (+-0.2 mV around it, 5 uV steps, which must
* hold the balance point) gives the slope d(outp-outn)/d(vd) at the balance point as the fragment
* slope_at_crossing.cir takes it: the mean slope of the steps next to the balance point (the step across it and 5
* on each side) that lie on one smooth curve, at least 8 of the 11 and the step across it among them; else the
* bench prints no figure. Not the least-squares line through the whole sweep (commit c3d64bb; on the CI's
* extraction at ss_hl_lv_cold, CIFF load, five points at one end of the sweep sat on another branch and it read
* 58.52 dB against the AC gain's 60.14 dB), nor a two-point difference (commit c633078 and before; one point 25 mV
* off the line read 69.44 dB against 57.87 dB).
*   dc_gain_slope = 20*log10(slope)  (dB);  vos_in = the balancing input (V; the systematic input offset)
* The operating point at vd = 0 is open loop: its outputs may sit at a rail (the flow requires them inside the
* supply only).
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
Vinp inp 0 ${vcm}
Vinn inn 0 ${vcm}
Vd vdn 0 0
Ep sump vcm vdn 0 0.5
En vcm2 sumn vdn 0 0.5
Vc2 vcm2 vcm 0
X1 inp inn sump sumn outp outn vcm ibias vdd 0 integrator
.control
* operating point first: every bench reports the output common and differential mode it ran at
op
let op_outcm = (v(outp) + v(outn))/2
let op_outdm = v(outp) - v(outn)
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
dc Vd -0.008 0.008 0.0004
let vo = v(outp) - v(outn)
let vx = v(vdn)
let k = 0
let xz = 0
let fz = 0
while k < length(vo) - 1
  if fz = 0
    if vo[k]*vo[k+1] <= 0
      if vo[k] <> vo[k+1]
        let xz = vx[k] - vo[k]*(vx[k+1] - vx[k])/(vo[k+1] - vo[k])
        let fz = 1
      end
    end
  end
  let k = k + 1
end
if fz = 1
  echo "IRTAD vos_in $$&xz"
  let lo = xz - 0.0002
  let hi = xz + 0.0002
  dc Vd $$&lo $$&hi 0.000005
  let sc_y = v(outp) - v(outn)
  let sc_x = v(vdn)
${slope_at_crossing}
  echo "IRTAD slope_online $$&sc_online"
  if sc_ok = 1
    let gdb = 20*log10(abs(sc_slope))
    echo "IRTAD dc_gain_slope $$&gdb"
  end
end
echo "IRTAD_END"
.endc
.end

* IRTAD bench dc_gain_swing_slope: the amplifier's open-loop differential gain at a stated output differential
* mode, by DC transfer slope: the check of dc_gain_swing.cir by a second, independent method (DC operating points
* only, no AC analysis, no feedback element), as dc_gain_slope.cir checks dc_gain.cir at the balanced point.
* The summing nodes sump/sumn are driven directly by ideal sources at vcm +- vd/2 (the input resistors then only
* load those sources); inp/inn sit at vcm; outputs carry the topology's load. A coarse DC sweep of vd finds the input
* at which the output differential mode outp - outn equals the target ${target} V; a fine sweep (+-0.2 mV around
* it, 5 uV steps) gives the slope d(outp-outn)/d(vd) at that point as the fragment slope_at_crossing.cir takes it
* (as dc_gain_slope.cir does): the mean slope of the steps next to the target (the step across it and 5 on each
* side) that lie on one smooth curve, at least 8 of the 11 and the step across it among them; else the bench prints
* no figure. It was a central difference over the two steps around the target up to commit c3d64bb (one point off
* the line, as dc_gain_slope.cir met, would have made it wrong with nothing to tell).
*   dc_gain_swing_slope = 20*log10(slope)  (dB)
*   slope_outdm = the output differential mode at the middle of the step across the target (V), target_outdm = the one
*                 intended (${target} V); measure.py holds the one against the other and the latter against the
*                 kit's stated swing;  vin_swing = the input that gives the target (V)
* The operating point at vd = 0 is open loop: its outputs may sit at a rail (the flow requires them inside the
* supply only).
${corner_lib}
${dut}
* rshunt: 1e12 ohm from every node to ground, as in dc_gain_slope.cir (1 pA/V, no effect on any figure here).
.option rshunt=1e12
* Start the operating point at the common mode on every node of the loops that this bench has at its top
* level, as the other benches do (measure.py, "The operating point").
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
echo "IRTAD target_outdm ${target}"
dc Vd -0.008 0.008 0.0004
let vo = v(outp) - v(outn) - (${target})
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
  echo "IRTAD vin_swing $$&xz"
  let lo = xz - 0.0002
  let hi = xz + 0.0002
  dc Vd $$&lo $$&hi 0.000005
  let dm2 = v(outp) - v(outn)
  let sc_y = dm2 - (${target})
  let sc_x = v(vdn)
${slope_at_crossing}
  echo "IRTAD slope_online $$&sc_online"
  if sc_ok = 1
    let gdb = 20*log10(abs(sc_slope))
    let dmc = (dm2[sc_k] + dm2[sc_k+1])/2
    echo "IRTAD dc_gain_swing_slope $$&gdb"
    echo "IRTAD slope_outdm $$&dmc"
  end
end
echo "IRTAD_END"
.endc
.end

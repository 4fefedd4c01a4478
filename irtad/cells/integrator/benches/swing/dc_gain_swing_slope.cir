* IRTAD bench dc_gain_swing_slope: the amplifier's open-loop differential gain at a stated output differential
* mode, by DC transfer slope: the check of dc_gain_swing.cir by a second, independent method (DC operating points
* only, no AC analysis, no feedback element), as dc_gain_slope.cir checks dc_gain.cir at the balanced point.
* The summing nodes sump/sumn are driven directly by ideal sources at vcm +- vd/2 (the input resistors then only
* load those sources); inp/inn sit at vcm; outputs carry the topology's load. A coarse DC sweep of vd finds the input
* at which the output differential mode outp - outn equals the target ${target} V; a fine sweep (+-0.2 mV around
* it, 5 uV steps) gives the slope d(outp-outn)/d(vd) by a central difference at that point.
*   dc_gain_swing_slope = 20*log10(slope)  (dB)
*   slope_outdm = the output differential mode at the centre of that difference (V), target_outdm = the one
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
  let vo2 = dm2 - (${target})
  let vx2 = v(vdn)
  let k = 0
  let sl = 0
  let fs = 0
  let dmc = 0
  while k < length(vo2) - 2
    if fs = 0
      if vo2[k]*vo2[k+2] <= 0
        let sl = (vo2[k+2] - vo2[k])/(vx2[k+2] - vx2[k])
        let dmc = dm2[k+1]
        let fs = 1
      end
    end
    let k = k + 1
  end
  if fs = 1
    let gdb = 20*log10(abs(sl))
    echo "IRTAD dc_gain_swing_slope $$&gdb"
    echo "IRTAD slope_outdm $$&dmc"
  end
end
echo "IRTAD_END"
.endc
.end

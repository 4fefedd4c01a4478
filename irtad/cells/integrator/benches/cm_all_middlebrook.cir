* IRTAD bench cm_all_middlebrook -- needs integrator_lg (the loop-probe variant made by probe_variant.py)
* The all-CM-loops gain at the same output break as cm_all_tian (y = second-stage drains outpd/outnd,
* x = outp/outn and everything on them), CM excitation, by Middlebrook's double injection (current into x):
*   run 1 (series voltage): Tv = -v_y,cm / v_x,cm
*   run 2 (current into x): i_y = i(Vt)_cm (from the node into the y side), i_x = 1 - i_y;  Ti = i_y / i_x
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Results: cm_ugf_mb (Hz), cm_pm_mb (deg), cm_t0_db_mb, cm_ncross_mb.
${corner_lib}
${dut}
* 1e12 ohm from every node to ground: lets the operating point of extracted netlists (0.05 ohm wiring in
* series with 100 kOhm resistor segments) converge at -40 C without 'singular matrix'; 1 pA/V, no effect on figures.
.option rshunt=1e12
* Start the operating point at the common mode (without it a far, non-physical solution was found once).
.nodeset v(outp)=${vcm} v(outn)=${vcm} v(sump)=${vcm} v(sumn)=${vcm}
.temp ${temp}
Vsup vdd 0 ${vdd}
Ib vdd ibias DC ${ibias}
Vcmr vcm 0 ${vcm}
Vinp inp 0 ${vcm}
Vinn inn 0 ${vcm}
RLp outp lcm 400k
RLn outn lcm 400k
Vl lcm 0 ${vcm}
* DC feedback across each integrating cap: a 1e12 H inductor, a short at DC (the operating point is the
* amplifier in unity feedback, unique) and 6e12 ohm at 1 Hz against 2e10 ohm for 7.5 pF (open for every AC
* figure). It replaced an ideal VCCS servo, whose unlimited authority let ngspice find a 41 V solution once.
Lfb1 outp sumn 1e12
Lfb2 outn sump 1e12
X1 inp inn sump sumn outp outn vcm ibias vdd 0 sump sumn outpd outnd scm scm integrator_lg
Vtp outp outpd DC 0 AC 1 0
Vtn outn outnd DC 0 AC 1 0
Itp 0 outp DC 0 AC 0 0
Itn 0 outn DC 0 AC 0 0
.control
* operating point first: every bench reports the output common and differential mode it ran at
op
let op_outcm = (v(outp) + v(outn))/2
let op_outdm = v(outp) - v(outn)
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
ac dec 20 1e2 3e9
let vxc = (v(outp) + v(outn))/2
let vyc = (v(outpd) + v(outnd))/2
let tv = -vyc/vxc
alter Vtp acmag=0
alter Vtn acmag=0
alter Itp acmag=1
alter Itn acmag=1
ac dec 20 1e2 3e9
let iv = (i(Vtp) + i(Vtn))/2
let ti = iv/(1 - iv)
let T = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
* --- unity crossings of the complex loop gain T: ugf = first fall of |T| through 1, pm there;
* --- ncross = number of unity crossings in the sweep, pm_min = least phase margin over all crossings;
* --- margins are wrapped into (-180, 180]; ph_rise = largest rise of the unwrapped phase above its value at
* --- the first frequency (a rise of more than ~90 deg means the loop opened at this break has right-half-plane
* --- poles: then a Bode margin at this break is not a stability verdict, see cm_all_tian)
let tmag = mag(T)
let tph = 180/pi*cph(T)
let fr = real(frequency)
let npt = length(tmag)
let k = 0
let found = 0
let ncross = 0
let ugf = 0
let pmv = 0
let pmmin = 1000
let dcg = 20*log10(tmag[0])
let phrise = 0
let k = 0
while k < npt
  if tph[k] - tph[0] > phrise
    let phrise = tph[k] - tph[0]
  end
  let k = k + 1
end
let k = 0
while k < npt - 1
  let c1 = tmag[k] - 1
  let c2 = tmag[k+1] - 1
  if c1*c2 <= 0
    if c1 <> c2
      let y0 = log10(tmag[k])
      let y1 = log10(tmag[k+1])
      let x0 = log10(fr[k])
      let x1 = log10(fr[k+1])
      let a = y0/(y0 - y1)
      let fx = 10^(x0 + a*(x1 - x0))
      let px = 180 + tph[k] + a*(tph[k+1] - tph[k])
      let px = px - 360*floor((px + 180)/360)
      let ncross = ncross + 1
      if px < pmmin
        let pmmin = px
      end
      if found = 0
        if c1 >= 0
          let ugf = fx
          let pmv = px
          let found = 1
        end
      end
    end
  end
  let k = k + 1
end
echo "IRTAD cm_t0_db_mb $$&dcg"
if found = 1
  echo "IRTAD cm_ugf_mb $$&ugf"
  echo "IRTAD cm_pm_mb $$&pmv"
end
echo "IRTAD cm_ncross_mb $$&ncross"
echo "IRTAD_END"
.endc
.end

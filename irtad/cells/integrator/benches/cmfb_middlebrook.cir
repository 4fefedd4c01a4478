* IRTAD bench cmfb_middlebrook -- needs integrator_lg (the loop-probe variant made by probe_variant.py)
* The CMFB loop gain at the same break as cmfb_tian (y = scm sense node, x = scmg error-amp input gate) by
* Middlebrook's double injection (current injected into y):
*   run 1, series voltage injection (x - y = vz):  Tv = -v_y / v_x
*   run 2, shunt current injection into y (probe source shorted): i_x = current from the node into the
*          x side = -i(Vx), i_y = current into the y side = 1 + i(Vx):  Ti = i_y / i_x
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)                          (Middlebrook, 1975)
*   ugf = first frequency where |T| falls through 1 (log interpolation), pm = 180 + phase(T) there;
*   ncross = unity crossings in the sweep, pm_min = least phase margin over them; t0_db = |T| at the
*   first frequency. AC sweep: 20 points/decade.
* Results: cmfb_ugf_mb (Hz), cmfb_pm_mb (deg), cmfb_t0_db_mb.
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
X1 inp inn sump sumn outp outn vcm ibias vdd 0 sump sumn outp outn scm scmg integrator_lg
Vx scmg scm DC 0 AC 1
Iy 0 scm DC 0 AC 0
.control
* operating point first: every bench reports the output common and differential mode it ran at
op
let op_outcm = (v(outp) + v(outn))/2
let op_outdm = v(outp) - v(outn)
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
ac dec 20 1e2 3e9
let tv = -v(scm)/v(scmg)
alter Vx acmag=0
alter Iy acmag=1
ac dec 20 1e2 3e9
let ixc = -i(Vx)
let iyc = 1 + i(Vx)
let ti = iyc/ixc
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
echo "IRTAD cmfb_t0_db_mb $$&dcg"
if found = 1
  echo "IRTAD cmfb_ugf_mb $$&ugf"
  echo "IRTAD cmfb_pm_mb $$&pmv"
end
echo "IRTAD_END"
.endc
.end

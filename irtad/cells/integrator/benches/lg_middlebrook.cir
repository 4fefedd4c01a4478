* IRTAD bench lg_middlebrook -- needs integrator_lg (the loop-probe variant made by probe_variant.py)
* Differential-mode loop gain of the integrator loop (amplifier inside the integrator: R=100k and C=7.5p per
* side inside the cell, 400k loads to an AC-grounded node at vcm), by Middlebrook's double injection at the
* amplifier input: the loop is broken between the summing node (y = sump/sumn: R, C and DAC side) and the
* input-pair gates (x = sumpg/sumng). Both sides are excited in antiphase; quantities are DM (p minus n).
* Three AC runs (20 points/decade):
*   run 1, series voltage injection (x - y = vz):  Tv = -v_y / v_x
*   run 2, shunt current injection into x (probe source shorted): i_y = current from the node into the
*          y side = i(Vx), i_x = current into the x side = 1 - i(Vx):  Ti = i_y / i_x
*   run 3, the same current injection into y instead: i_x = -i(Vx), i_y = 1 + i(Vx)
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)                          (Middlebrook, 1975)
* Runs 1+2 give ugf_mb/pm_mb, runs 1+3 give ugf_mby/pm_mby (the same formula with the current injected on
* the other side of the break; seen equal to 0.01 deg on this design). lg_tian at the same break reads a few
* degrees higher PM: the two formulas differ by the reverse transmission from the summing node to the gates
* (outputs -> Miller caps -> first-stage outputs -> input-pair gate-drain capacitance), which does not cross
* the break. Take the lower (Middlebrook) PM for sign-off.
*   ugf = first frequency where |T| falls through 1 (log interpolation), pm = 180 + phase(T) there;
*   ncross = unity crossings in the sweep, pm_min = least phase margin over them; t0_db = |T| at 10 kHz.
* Results: ugf_mb, pm_mb, t0_db_mb, ncross_mb, pm_min_mb, ph_rise_mb, ugf_mby, pm_mby.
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
X1 inp inn sump sumn outp outn vcm ibias vdd 0 sumpg sumng outp outn scm scm integrator_lg
Vxp sumpg sump DC 0 AC 1 0
Vxn sumng sumn DC 0 AC 1 180
Ixp 0 sumpg DC 0 AC 0 0
Ixn 0 sumng DC 0 AC 0 180
Iyp 0 sump DC 0 AC 0 0
Iyn 0 sumn DC 0 AC 0 180
.control
* operating point first: every bench reports the output common and differential mode it ran at
op
let op_outcm = (v(outp) + v(outn))/2
let op_outdm = v(outp) - v(outn)
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
ac dec 20 1e4 3e9
let vxd = v(sumpg) - v(sumng)
let vyd = v(sump) - v(sumn)
let tv = -vyd/vxd
alter Vxp acmag=0
alter Vxn acmag=0
alter Ixp acmag=1
alter Ixn acmag=1
ac dec 20 1e4 3e9
let iv = (i(Vxp) - i(Vxn))/2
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
echo "IRTAD t0_db_mb $$&dcg"
if found = 1
  echo "IRTAD ugf_mb $$&ugf"
  echo "IRTAD pm_mb $$&pmv"
end
echo "IRTAD ncross_mb $$&ncross"
if ncross > 0
  echo "IRTAD pm_min_mb $$&pmmin"
end
echo "IRTAD ph_rise_mb $$&phrise"
alter Ixp acmag=0
alter Ixn acmag=0
alter Iyp acmag=1
alter Iyn acmag=1
ac dec 20 1e4 3e9
let iv = (i(Vxp) - i(Vxn))/2
let ti = (1 + iv)/(-iv)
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
if found = 1
  echo "IRTAD ugf_mby $$&ugf"
  echo "IRTAD pm_mby $$&pmv"
end
echo "IRTAD_END"
.endc
.end

* IRTAD bench noise: input-referred noise of the integrator (amplifier, R and everything in the cell),
* referred to the integrator's differential input (inp - inn).
* One noiseless AC source Vd drives inp/inn in antiphase around vcm through ideal VCVS (Ep, En: noiseless);
* .noise computes the differential output noise v(outp,outn) and divides by the gain from Vd, i.e. by the
* integrator's transfer H(f) = (outp-outn)/(inp-inn) (about 1/(s R C)). The 400k loads and the bench's DC
* DC feedback inductors are ideal (R loads are noisy in ngspice: they are included, as the next stage's input would be).
*   vn_1k, vn_1M  (V/sqrt(Hz)): input-referred density at 1 kHz and 1 MHz
*   vn_int_25k (V rms): input-referred noise integrated from 1 Hz to 25 kHz (ngspice inoise_total over a
*              .noise sweep 1 Hz..25 kHz, 20 points/decade)
*   vout_1k (V/sqrt(Hz)): differential output noise density at 1 kHz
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
RLp outp lcm 400k
RLn outn lcm 400k
Vl lcm 0 ${vcm}
Vd vdn 0 DC 0 AC 1
Ep inp vcm vdn 0 0.5
En vcm3 inn vdn 0 0.5
Vc3 vcm3 vcm 0
* DC feedback across each integrating cap: a 1e12 H inductor, a short at DC (the operating point is the
* amplifier in unity feedback, unique) and 6e12 ohm at 1 Hz against 2e10 ohm for 7.5 pF (open for every AC
* figure). It replaced an ideal VCCS servo, whose unlimited authority let ngspice find a 41 V solution once.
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
* For an independent referral of the 1 kHz figure: the transfer |v(outp)-v(outn)|/|Vd| from a separate AC
* analysis (ngspice's inoise divides by the gain it computes inside .noise); the runner divides vout_1k by it.
ac lin 1 1e3 1e3
let h1k = mag(v(outp) - v(outn))
echo "IRTAD h_1k $$&h1k"
noise v(outp,outn) Vd dec 20 1 25e3
setplot noise1
let fr = real(frequency)
let k = 0
let n1k = 0
let o1k = 0
let f1k = 0
while k < length(fr)
  if abs(fr[k]/1e3 - 1) < 1e-6
    let n1k = inoise_spectrum[k]
    let o1k = onoise_spectrum[k]
    let f1k = 1
  end
  let k = k + 1
end
* a figure is printed only when its frequency point was found (a missing line fails the run, never a zero)
if f1k = 1
  echo "IRTAD vn_1k $$&n1k"
  echo "IRTAD vout_1k $$&o1k"
end
setplot noise2
let nint = inoise_total
echo "IRTAD vn_int_25k $$&nint"
noise v(outp,outn) Vd dec 20 1e5 1e7
setplot noise3
let fr = real(frequency)
let k = 0
let n1m = 0
let f1m = 0
while k < length(fr)
  if abs(fr[k]/1e6 - 1) < 1e-6
    let n1m = inoise_spectrum[k]
    let f1m = 1
  end
  let k = k + 1
end
if f1m = 1
  echo "IRTAD vn_1M $$&n1m"
end
echo "IRTAD_END"
.endc
.end

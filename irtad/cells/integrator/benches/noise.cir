* IRTAD bench noise: input-referred noise of the integrator, referred to its differential input (inp - inn).
* One AC source Vd drives inp/inn in antiphase around vcm through ideal VCVS (Ep, En), so that inp - inn = Vd;
* .noise computes the differential output noise v(outp,outn) and divides it by the gain from Vd, which is the
* integrator's transfer H(f) = (outp-outn)/(inp-inn) (about 1/(s R C)) only while the drive gives inp - inn = Vd.
* What adds noise to the figures (ngspice .noise; the contributions ngspice lists for this bench were read
* with `noise ... 1` on the schematic view at tt, commit c09fb4e):
*   - every FET of the cell: channel thermal and flicker noise, and the noise of the model's gate, source,
*     drain and body resistances;
*   - the load resistors RLp/RLn (plain resistors: thermal noise), as the next stage's input resistors would be
*     (the load capacitors CLp/CLn add none);
*   - every plain resistor of an extracted netlist (wiring);
*   - SKY130: of each xhigh_po resistor of the cell (input resistors, CM sense strings, cm1 strings, nulling
*     resistors) only its two head resistors (a few hundred ohms each);
*   - SG13G2: every rhigh resistor, body included (the r3_cmc model: a scratch .noise run of one 20 um
*     segment, 2026-12-18, gave sqrt(4kT R) at 27 C, 32.8 nV/rtHz).
* What adds none: on SKY130 the body of each xhigh_po resistor (the kit's model gives it a voltage-dependent
* value, which ngspice makes a behavioural element, and those have no noise): the 100 kOhm
* input resistors add no thermal noise to these figures (sqrt(4kT x 200 kOhm) = 58 nV/rtHz at 27 C across the
* differential input, computed); on both kits the ideal sources (Vd, Ep, En, Vc3, Vcmr, Vsup, Ib, Vl), the DC
* feedback inductors, the MIM capacitors, and rshunt.
* Results:
*   vn_1k, vn_1M  (V/sqrt(Hz)): input-referred density at 1 kHz and 1 MHz
*   vn_int_25k (V rms): ngspice's inoise_total over a .noise sweep of 400 points/decade from 0.995 Hz to
*              25 kHz
*   vout_1k, vout_1M (V/sqrt(Hz)): differential output noise density at 1 kHz and 1 MHz
*   h_1k, h_1M: |H| = |v(outp)-v(outn)| / |v(inp)-v(inn)| from separate AC analyses at 1 kHz and 1 MHz, taken
*              at the cell's input pins, not from Vd
*   nz_n, then nz_f_K, nz_on_K, nz_h_K for K = 0 .. nz_n - 1: frequency, output noise density and |H| (at the
*              pins, as h_1k) from a separate AC analysis at every point of a sweep of the same band at 20
*              points/decade
* The flow refers the output noise over the separately measured |H| (measure.py) as its check of vn_1k and
* vn_1M, and integrates that spectrum by the trapezoidal rule as its check of vn_int_25k. |H| is taken at the pins
* so that the check does not share the drive with .noise: up to commit cd89b79 it was |v(outp)-v(outn)| / |Vd|,
* and a drive error (Ep and En at half their gain, case c-noise-referral of tests/fixtures/) halved that |H| with
* the gain .noise divides by, so that every noise figure came out doubled and the check still agreed.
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
Vd vdn 0 DC 0 AC 1
Ep inp vcm vdn 0 0.5
En vcm3 inn vdn 0 0.5
Vc3 vcm3 vcm 0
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
* the transfer |v(outp)-v(outn)|/|v(inp)-v(inn)| at the cell's pins, from separate AC analyses
ac lin 1 1e3 1e3
let h1k = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
echo "IRTAD h_1k $$&h1k"
ac lin 1 1e6 1e6
let h1m = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
echo "IRTAD h_1M $$&h1m"
ac dec 20 0.9952679263837423 25e3
let hs = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
let hf = real(frequency)
set nz_ac = $$curplot
* the band: from 25e3/10^4.4 = 0.995 Hz, so that 25 kHz is a point of a 20- or 400-per-decade sweep (a sweep
* from 1 Hz at 20 per decade ends at 22.4 kHz). ngspice integrates the input noise of each interval of the
* sweep with the gain at the interval's upper end for both of its ends (the device noise routines of the
* ngspice source, e.g. resnoise.c), which overstates it where the gain changes over the interval. This
* integrator's gain falls as 1/f: at 20 points per decade inoise_total came out 4.1 % above the integral of
* inoise_spectrum (25.19 against 24.19 uV), at 400 per decade 0.2 % above (schematic view at tt, commit
* c09fb4e with this bench). vn_int_25k is taken at 400 per decade.
noise v(outp,outn) Vd dec 400 0.9952679263837423 25e3
* after .noise the current plot holds the integrated noise, the plot before it the spectrum
let nint = inoise_total
echo "IRTAD vn_int_25k $$&nint"
noise v(outp,outn) Vd dec 20 0.9952679263837423 25e3
setplot previous
let fr = real(frequency)
* the spectrum's points, each only where the AC analysis has the same frequency (else a missing line fails)
let nz_hf = {$$nz_ac}.hf
let nz_hs = {$$nz_ac}.hs
let nz_on = onoise_spectrum
let nz_n = length(fr)
echo "IRTAD nz_n $$&nz_n"
if length(nz_hf) = nz_n
  let k = 0
  while k < nz_n
    if abs(nz_hf[k]/fr[k] - 1) < 1e-9
      let x = fr[k]
      echo "IRTAD nz_f_$$&k $$&x"
      let x = nz_on[k]
      echo "IRTAD nz_on_$$&k $$&x"
      let x = nz_hs[k]
      echo "IRTAD nz_h_$$&k $$&x"
    end
    let k = k + 1
  end
end
* the densities at 1 kHz and 1 MHz: points of a sweep from 100 Hz at 20 per decade
noise v(outp,outn) Vd dec 20 1e2 1e7
setplot previous
let fr = real(frequency)
let k = 0
let n1k = 0
let o1k = 0
let f1k = 0
let n1m = 0
let o1m = 0
let f1m = 0
while k < length(fr)
  if abs(fr[k]/1e3 - 1) < 1e-6
    let n1k = inoise_spectrum[k]
    let o1k = onoise_spectrum[k]
    let f1k = 1
  end
  if abs(fr[k]/1e6 - 1) < 1e-6
    let n1m = inoise_spectrum[k]
    let o1m = onoise_spectrum[k]
    let f1m = 1
  end
  let k = k + 1
end
* a figure is printed only when its frequency point was found (a missing line fails the run, never a zero)
if f1k = 1
  echo "IRTAD vn_1k $$&n1k"
  echo "IRTAD vout_1k $$&o1k"
end
if f1m = 1
  echo "IRTAD vn_1M $$&n1m"
  echo "IRTAD vout_1M $$&o1m"
end
echo "IRTAD_END"
.endc
.end

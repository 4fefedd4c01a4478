* IRTAD bench lg_tian -- needs integrator_lg (the loop-probe variant made by probe.py)
* Differential-mode loop gain of the integrator loop by Tian's probe, at the same break as lg_middlebrook
* (y = summing node sump/sumn, x = input-pair gates sumpg/sumng), antiphase excitation; each quantity is
* the DM half (p minus n, over 2), i.e. per unit injection:
*   run 1 (vt = 1, it = 0): A = v_x  B = i(Vt)        run 2 (vt = 0, it = 1 into x): C = v_x  D = i(Vt)
*   T = -1/(1 - 1/(2*(B*C - A*D) + A + D))               (Tian et al., 2001; i(Vt) flows from x to y)
*   The reductions of T (ugf = first fall of |T| through 1, pm there, ncross, pm_min = least margin over all
*   crossings, t0_db = |T| at the first frequency, ph_rise) are those of the fragment loop_reduction.cir,
*   substituted at the placeholder loop_reduction; AC sweeps at 20 points per decade.
* Results: ugf (Hz), pm (deg), t0_db (|T| at 10 kHz), ncross, pm_min, ph_rise (deg), and the loop gain's
* points (lp_n, lp_f_K, lp_re_K, lp_im_K).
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
.nodeset v(outp)=${vcm} v(outn)=${vcm} v(sump)=${vcm} v(sumn)=${vcm} v(sumpg)=${vcm} v(sumng)=${vcm} v(scm)=${vcm}
.temp ${temp}
Vsup vdd 0 ${vdd}
Ib vdd ibias DC ${ibias}
Vcmr vcm 0 ${vcm}
Vinp inp 0 ${vcm}
Vinn inn 0 ${vcm}
* The load of the topology measured (irtad/cells/integrator/load.py), per side to lcm, an AC ground at vcm that
* stands for the next integrators' virtual grounds: ${load_text}
RLp outp lcm ${r_load}
RLn outn lcm ${r_load}
CLp outp lcm ${c_load}
CLn outn lcm ${c_load}
Vl lcm 0 ${vcm}
* DC feedback across each integrating cap: a 1e12 H inductor, a short at DC (the operating point is the
* amplifier in unity feedback) and 6.3e12 ohm at 1 Hz against 2.1e10 ohm for SKY130's 7.5 pF and 4.7e9 ohm
* for SG13G2's 34.2 pF (open for every AC figure). It replaced an ideal VCCS servo with which ngspice had found
* a non-physical operating point (commit 7d289a7; the run itself was not recorded).
Lfb1 outp sumn 1e12
Lfb2 outn sump 1e12
X1 inp inn sump sumn outp outn vcm ibias vdd 0 sumpg sumng outp outn scm scm integrator_lg
Vtp sumpg sump DC 0 AC 1 0
Vtn sumng sumn DC 0 AC 1 180
Itp 0 sumpg DC 0 AC 0 0
Itn 0 sumng DC 0 AC 0 180
.control
* operating point first: every bench reports the output common and differential mode it ran at
op
let op_outcm = (v(outp) + v(outn))/2
let op_outdm = v(outp) - v(outn)
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
ac dec 20 1e4 3e9
let ta = (v(sumpg) - v(sumng))/2
let tb = (i(Vtp) - i(Vtn))/2
alter Vtp acmag=0
alter Vtn acmag=0
alter Itp acmag=1
alter Itn acmag=1
ac dec 20 1e4 3e9
let tc = (v(sumpg) - v(sumng))/2
let td = (i(Vtp) - i(Vtn))/2
let T = -1/(1 - 1/(2*(ac1.tb*tc - ac1.ta*td) + ac1.ta + td))
${loop_reduction}
echo "IRTAD t0_db $$&lr_t0db"
if lr_found = 1
  echo "IRTAD ugf $$&lr_ugf"
  echo "IRTAD pm $$&lr_pm"
end
echo "IRTAD ncross $$&lr_ncross"
if lr_ncross > 0
  echo "IRTAD pm_min $$&lr_pmmin"
end
echo "IRTAD ph_rise $$&lr_phrise"
* the loop gain's points, for the flow's own recomputation of the crossings (measure.py): lp_n, then
* lp_f_K, lp_re_K, lp_im_K for K = 0 .. lp_n - 1
let lp_f = real(frequency)
let lp_re = real(T)
let lp_im = imag(T)
let lp_n = length(lp_f)
echo "IRTAD lp_n $$&lp_n"
let lp_k = 0
while lp_k < lp_n
  let lp_x = lp_f[lp_k]
  echo "IRTAD lp_f_$$&lp_k $$&lp_x"
  let lp_x = lp_re[lp_k]
  echo "IRTAD lp_re_$$&lp_k $$&lp_x"
  let lp_x = lp_im[lp_k]
  echo "IRTAD lp_im_$$&lp_k $$&lp_x"
  let lp_k = lp_k + 1
end
echo "IRTAD_END"
.endc
.end

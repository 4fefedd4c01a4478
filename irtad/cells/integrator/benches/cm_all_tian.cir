* IRTAD bench cm_all_tian -- needs integrator_lg (the loop-probe variant made by probe.py)
* Common-mode loop gain with EVERY CM loop broken at one point: Tian's probe between the second-stage drains
* (y = outpd/outnd: FET terminals only) and everything they drive (x = outp/outn: Miller branch, CM sense
* resistors, integrating caps, the topology's load). With the loop broken there the circuit is a feed-forward chain,
* so the Nyquist criterion applies to this T directly: it catches the CMFB loop, the positive-feedback path
* through the integrating caps / summing nodes / input-pair tail / first stage, and the local Miller loop
* (which sets the high crossing frequency). CM excitation (same phase both sides), CM halves (p plus n, over 2):
*   run 1 (vt = 1, it = 0): A = v_x  B = i(Vt)        run 2 (vt = 0, it = 1 into x): C = v_x  D = i(Vt)
*   T = -1/(1 - 1/(2*(B*C - A*D) + A + D))               (Tian et al., 2001; i(Vt) flows from x to y)
*   The reductions of T (ugf = first fall of |T| through 1, pm there, ncross, pm_min = least margin over all
*   crossings, t0_db = |T| at the first frequency, ph_rise) are those of the fragment loop_reduction.cir,
*   substituted at the placeholder loop_reduction; AC sweeps at 20 points per decade.
* Results: cm_ugf (Hz), cm_pm (deg), cm_t0_db (|T| at 100 Hz), cm_ncross, cm_pm_min, cm_ph_rise (deg).
* These are the all-CM-loops figures (cm_all_ugf, cm_all_pm in the table), checked against cm_all_middlebrook.
* Row 2's phase-margin limit holds cm_all_pm (a term of the row, as the differential loop's pm and the CMFB loop's
* cmfb_pm are); cm_all_ugf is printed, not judged.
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
.nodeset v(outp)=${vcm} v(outn)=${vcm} v(sump)=${vcm} v(sumn)=${vcm} v(outpd)=${vcm} v(outnd)=${vcm} v(scm)=${vcm}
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
let ta = (v(outp) + v(outn))/2
let tb = (i(Vtp) + i(Vtn))/2
alter Vtp acmag=0
alter Vtn acmag=0
alter Itp acmag=1
alter Itn acmag=1
ac dec 20 1e2 3e9
let tc = (v(outp) + v(outn))/2
let td = (i(Vtp) + i(Vtn))/2
let T = -1/(1 - 1/(2*(ac1.tb*tc - ac1.ta*td) + ac1.ta + td))
${loop_reduction}
echo "IRTAD cm_t0_db $$&lr_t0db"
if lr_found = 1
  echo "IRTAD cm_ugf $$&lr_ugf"
  echo "IRTAD cm_pm $$&lr_pm"
end
echo "IRTAD cm_ncross $$&lr_ncross"
if lr_ncross > 0
  echo "IRTAD cm_pm_min $$&lr_pmmin"
end
echo "IRTAD cm_ph_rise $$&lr_phrise"
echo "IRTAD_END"
.endc
.end

* IRTAD bench cmfb_tian -- needs integrator_lg (the loop-probe variant made by probe.py)
* Loop gain of the output CMFB loop, by Tian's probe between the CM sense node (y = scm: the two sense
* resistors' midpoint) and the error-amplifier input gate (x = scmg). The CM sense node carries only CM, so
* this is a single-ended probe. The other CM loops (the local Miller loop, and the positive-feedback path
* through the integrating caps, the summing nodes, the input-pair tail and the first stage) stay closed
* inside the measured T; bench cm_all_tian breaks all CM loops at once at the output.
*   run 1 (vt = 1, it = 0): A = v_x  B = i(Vt)        run 2 (vt = 0, it = 1 into x): C = v_x  D = i(Vt)
*   T = -1/(1 - 1/(2*(B*C - A*D) + A + D))               (Tian et al., 2001; i(Vt) flows from x to y)
*   The reductions of T (ugf = first fall of |T| through 1, pm there, ncross, pm_min = least margin over all
*   crossings, t0_db = |T| at the first frequency, ph_rise) are those of the fragment loop_reduction.cir,
*   substituted at the placeholder loop_reduction; AC sweeps at 20 points per decade.
* Results: cmfb_ugf (Hz), cmfb_pm (deg), cmfb_t0_db (|T| at 100 Hz), cmfb_ncross, cmfb_pm_min,
* cmfb_ph_rise (deg). The all-CM-loops figure is cm_all_tian's (cm_pm); this bench gives the CMFB loop's own
* crossover. Row 2's phase-margin limit holds cmfb_pm (a term of the row); cmfb_ugf is printed, not judged.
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
.nodeset v(outp)=${vcm} v(outn)=${vcm} v(sump)=${vcm} v(sumn)=${vcm} v(scm)=${vcm} v(scmg)=${vcm}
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
X1 inp inn sump sumn outp outn vcm ibias vdd 0 sump sumn outp outn scm scmg integrator_lg
Vt scmg scm DC 0 AC 1
It 0 scmg DC 0 AC 0
.control
* operating point first: every bench reports the output common and differential mode it ran at
op
let op_outcm = (v(outp) + v(outn))/2
let op_outdm = v(outp) - v(outn)
echo "IRTAD op_outcm $$&op_outcm"
echo "IRTAD op_outdm $$&op_outdm"
ac dec 20 1e2 3e9
let ta = v(scmg)
let tb = i(Vt)
alter Vt acmag=0
alter It acmag=1
ac dec 20 1e2 3e9
let tc = v(scmg)
let td = i(Vt)
let T = -1/(1 - 1/(2*(ac1.tb*tc - ac1.ta*td) + ac1.ta + td))
${loop_reduction}
echo "IRTAD cmfb_t0_db $$&lr_t0db"
if lr_found = 1
  echo "IRTAD cmfb_ugf $$&lr_ugf"
  echo "IRTAD cmfb_pm $$&lr_pm"
end
echo "IRTAD cmfb_ncross $$&lr_ncross"
if lr_ncross > 0
  echo "IRTAD cmfb_pm_min $$&lr_pmmin"
end
echo "IRTAD cmfb_ph_rise $$&lr_phrise"
echo "IRTAD_END"
.endc
.end

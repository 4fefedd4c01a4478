* IRTAD bench lg_middlebrook -- needs integrator_lg (the loop-probe variant made by probe.py)
* Differential-mode loop gain of the integrator loop (amplifier inside the integrator: R and C per side inside
* the cell as the kit's generator parameters give them, 100k and 7.5p on SKY130, 66.1k and 34.2p on SG13G2;
* the topology's load to an AC-grounded node at vcm), by Middlebrook's double injection at the
* amplifier input: the loop is broken between the summing node (y = sump/sumn: R, C and DAC side) and the
* input-pair gates (x = sumpg/sumng). Both sides are excited in antiphase; quantities are DM (p minus n).
* Three AC runs:
*   run 1, series voltage injection (x - y = vz):  Tv = -v_y / v_x
*   run 2, shunt current injection into x (probe source shorted): i_y = current from the node into the
*          y side = i(Vx), i_x = current into the x side = 1 - i(Vx):  Ti = i_y / i_x
*   run 3, the same current injection into y instead: i_x = -i(Vx), i_y = 1 + i(Vx)
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)                          (Middlebrook, 1975)
* Runs 1+2 give ugf_mb/pm_mb, runs 1+3 give ugf_mby/pm_mby (the same formula with the current injected on
* the other side of the break). lg_tian at the same break reads a higher PM: the two formulas differ by the
* reverse transmission from the summing node to the gates (outputs -> Miller caps -> first-stage outputs ->
* input-pair gate-drain capacitance), which does not cross the break. The lower (Middlebrook) PM is the
* reported pm.
*   The reductions of T (ugf = first fall of |T| through 1, pm there, ncross, pm_min = least margin over all
*   crossings, t0_db = |T| at the first frequency, ph_rise) are those of the fragment loop_reduction.cir,
*   substituted at the placeholder loop_reduction; AC sweeps at 20 points per decade.
* Results: t0_db_mb (|T| at 10 kHz), ugf_mb, pm_mb, ncross_mb, pm_min_mb, ph_rise_mb, ugf_mby, pm_mby, and
* the points of the runs 1+2 loop gain (lp_n, lp_f_K, lp_re_K, lp_im_K).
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
${loop_reduction}
echo "IRTAD t0_db_mb $$&lr_t0db"
if lr_found = 1
  echo "IRTAD ugf_mb $$&lr_ugf"
  echo "IRTAD pm_mb $$&lr_pm"
end
echo "IRTAD ncross_mb $$&lr_ncross"
if lr_ncross > 0
  echo "IRTAD pm_min_mb $$&lr_pmmin"
end
echo "IRTAD ph_rise_mb $$&lr_phrise"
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
alter Ixp acmag=0
alter Ixn acmag=0
alter Iyp acmag=1
alter Iyn acmag=1
ac dec 20 1e4 3e9
let iv = (i(Vxp) - i(Vxn))/2
let ti = (1 + iv)/(-iv)
let T = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
${loop_reduction}
if lr_found = 1
  echo "IRTAD ugf_mby $$&lr_ugf"
  echo "IRTAD pm_mby $$&lr_pm"
end
echo "IRTAD_END"
.endc
.end

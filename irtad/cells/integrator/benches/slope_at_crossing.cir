* IRTAD control-script fragment slope_at_crossing (not a bench: dc_gain_slope.cir and swing/dc_gain_swing_slope.cir
* substitute this text at their placeholder slope_at_crossing; tests/test_slope_at_crossing.py runs it in ngspice
* on sweeps written for that test, and runs both benches on a cell written for that test).
* The slope of a DC transfer curve where it crosses a level, from the steps of a fine sweep near the crossing that
* lie on one smooth curve. Why not the whole sweep, nor one difference: in a DC sweep ngspice may converge a point
* on another branch of the circuit's equations (its Newton iteration from the previous point fails, and gmin
* stepping then starts the point afresh). On the CI's extraction of commit c3d64bb (SKY130, ss_hl_lv_cold, CIFF
* load) the last five points of a +-0.2 mV sweep sat on such a branch, and the least-squares line through all
* 81 points read 58.52 dB against the AC gain's 60.14 dB, where the steps at the crossing gave 60.3 dB; on the CI's
* extraction of commit c633078 (sf_ll_lv_cold, CIFB load) one point 25 mV off the line made a two-point difference
* read 69.44 dB against 57.87 dB. A point off the line changes the slope of the steps on either side of it by a
* factor of about 5 or more (25 mV against 5 mV per 5 uV step); along the curve the slope of neighbouring steps
* differs by about 0.3 % at the stated swing (SKY130 schematic, ss, CIFB load) and 0.01 % at the balance point (the
* CI's extraction above), so that the window's 11 steps stay well within 5 % of one another.
* In: sc_y, the swept output less the level it is to cross (V), and sc_x, the swept input (V): vectors of one
*   DC sweep with equal steps.
* Out (every name starts with sc_):
*   sc_found   1 when sc_y changes sign (or reaches zero) between two neighbouring points, else 0; the first such
*              step is the crossing step, sc_k its first point
*   sc_online  the number of the window's steps that lie on the line (0 when there is no window): the window is
*              the crossing step and the 5 steps on each side of it; a step lies on the line when its slope is
*              within 5 % of the slopes of at least 8 of the window's 11 steps (itself counted)
*   sc_ok      1 when the window lies inside the sweep, at least 8 of its 11 steps lie on the line and the crossing
*              step is one of them, else 0: then there is no figure (the bench prints none, and the flow reports
*              the figure as not printed)
*   sc_slope   the mean slope of the window's steps on the line (V/V; 0 unless sc_ok = 1)
* Scratch names: sc_n sc_i sc_j sc_m sc_cnt sc_d sc_sum sc_con.
let sc_n = length(sc_y)
let sc_found = 0
let sc_k = -1
let sc_i = 0
while sc_i < sc_n - 1
  if sc_found = 0
    if sc_y[sc_i]*sc_y[sc_i+1] <= 0
      if sc_y[sc_i] <> sc_y[sc_i+1]
        let sc_k = sc_i
        let sc_found = 1
      end
    end
  end
  let sc_i = sc_i + 1
end
let sc_online = 0
let sc_ok = 0
let sc_slope = 0
let sc_con = 0
let sc_sum = 0
if sc_found = 1
  if sc_k >= 5
    if sc_k + 6 <= sc_n - 1
      let sc_d = vector(11)
      let sc_j = 0
      while sc_j < 11
        let sc_m = sc_k - 5 + sc_j
        let sc_d[sc_j] = (sc_y[sc_m+1] - sc_y[sc_m])/(sc_x[sc_m+1] - sc_x[sc_m])
        let sc_j = sc_j + 1
      end
      let sc_j = 0
      while sc_j < 11
        let sc_cnt = 0
        let sc_i = 0
        while sc_i < 11
          if abs(sc_d[sc_i] - sc_d[sc_j]) <= 0.05*abs(sc_d[sc_j])
            let sc_cnt = sc_cnt + 1
          end
          let sc_i = sc_i + 1
        end
        if sc_cnt >= 8
          let sc_online = sc_online + 1
          let sc_sum = sc_sum + sc_d[sc_j]
          if sc_j = 5
            let sc_con = 1
          end
        end
        let sc_j = sc_j + 1
      end
      if sc_online >= 8
        if sc_con = 1
          let sc_ok = 1
          let sc_slope = sc_sum/sc_online
        end
      end
    end
  end
end

* IRTAD control-script fragment loop_reduction (not a bench: the loop-gain benches substitute this text at
* their placeholder loop_reduction, once per loop gain they reduce; tests/test_loop_reduction.py runs it in
* ngspice on loop gains written for that test).
* In: the complex loop gain T, a vector of the current AC plot. Out (every name starts with lr_):
*   lr_t0db    20*log10|T| at the first frequency of the sweep (dB)
*   lr_ncross  number of unity crossings of |T| in the sweep, falling and rising: an interval between two
*              points is a crossing when |T| >= 1 at one end and < 1 at the other
*   lr_found   1 when |T| falls through 1 somewhere in the sweep, else 0
*   lr_ugf     the first frequency where |T| falls through 1 (Hz; log|T| interpolated linearly in log f
*              between the two points around it)
*   lr_pm      the phase margin there: 180 + phase(T), the phase interpolated linearly in log f between the
*              same two points, wrapped into [-180, 180) (deg)
*   lr_pmmin   the least phase margin over all crossings, rising ones included (deg; 1000 when there is none)
*   lr_phrise  the largest rise of the continuous phase of T above its value at the first frequency (deg): a
*              rise of more than about 90 deg means the loop opened at this break has right-half-plane poles,
*              and then a Bode margin at this break is not a stability verdict
* Scratch names: lr_mag lr_ph lr_f lr_n lr_k lr_c1 lr_c2 lr_y0 lr_y1 lr_x0 lr_x1 lr_a lr_fx lr_px lr_cross.
let lr_mag = mag(T)
let lr_ph = 180/pi*cph(T)
let lr_f = real(frequency)
let lr_n = length(lr_mag)
let lr_t0db = 20*log10(lr_mag[0])
let lr_found = 0
let lr_ncross = 0
let lr_ugf = 0
let lr_pm = 0
let lr_pmmin = 1000
let lr_phrise = 0
let lr_k = 0
while lr_k < lr_n
  if lr_ph[lr_k] - lr_ph[0] > lr_phrise
    let lr_phrise = lr_ph[lr_k] - lr_ph[0]
  end
  let lr_k = lr_k + 1
end
let lr_k = 0
while lr_k < lr_n - 1
  let lr_c1 = lr_mag[lr_k] - 1
  let lr_c2 = lr_mag[lr_k+1] - 1
  let lr_cross = 0
  if lr_c1 >= 0
    if lr_c2 < 0
      let lr_cross = 1
    end
  end
  if lr_c1 < 0
    if lr_c2 >= 0
      let lr_cross = 2
    end
  end
  if lr_cross > 0
    let lr_y0 = log10(lr_mag[lr_k])
    let lr_y1 = log10(lr_mag[lr_k+1])
    let lr_x0 = log10(lr_f[lr_k])
    let lr_x1 = log10(lr_f[lr_k+1])
    let lr_a = lr_y0/(lr_y0 - lr_y1)
    let lr_fx = 10^(lr_x0 + lr_a*(lr_x1 - lr_x0))
    let lr_px = 180 + lr_ph[lr_k] + lr_a*(lr_ph[lr_k+1] - lr_ph[lr_k])
    let lr_px = lr_px - 360*floor((lr_px + 180)/360)
    let lr_ncross = lr_ncross + 1
    if lr_px < lr_pmmin
      let lr_pmmin = lr_px
    end
    if lr_found = 0
      if lr_cross = 1
        let lr_ugf = lr_fx
        let lr_pm = lr_px
        let lr_found = 1
      end
    end
  end
  let lr_k = lr_k + 1
end

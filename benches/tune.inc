* Shared .control text: tune f0 to a target and measure f0, Q and centre gain
* Included inside a .control block (by ac.sp and im3.sp, and by the decks of match.py).
* Needs in the bench: V source vsctl driving vctl, DUT ports vin and vout.
* Input variables: tn_target (Hz); tn_vfix (V), if set, skips the search and applies it; tn_points, if set,
*   the sweep's points a decade in place of 400.
* Results, as vectors of the const plot, readable from any plot:
*   tn_ok   1 if tuned (target bracketed by vctl 0.3..1.5 V) or vctl given
*   tn_vc   vctl applied
*   tn_mok  1 if the sweep found a peak and both -3 dB points
*   tn_f0   gain peak (parabola through the top three points, dB against log f)
*   tn_fz   zero-phase frequency (0 if none)
*   tn_q    f0 / (-3 dB bandwidth)
*   tn_gdb  centre gain, dB
*   tn_flo tn_fhi  -3 dB points
*   tn_fa tn_fb tn_ppd  sweep: 400 points a decade (or tn_points) over target/4..target*4
* Every plot but const is destroyed as it goes, and the sweep's plot is left current.
* It saves only vin and vout: run 'delete all' before a noise analysis.
setplot const
destroy all
delete all
save vin vout
let tn_f = $tn_target
let tn_ok = 0
let tn_vc = 0
let tn_mok = 0
let tn_f0 = 0
let tn_fz = 0
let tn_q = 0
let tn_gdb = -99
let tn_flo = 0
let tn_fhi = 0
let tn_lo = 0.3
let tn_hi = 1.5
let tn_mid = 0.9
let tn_pa = 0
let tn_pb = 0
let tn_pm = 0
let tn_fa = tn_f/4
let tn_fb = tn_f*4
let tn_ppd = 400
if $?tn_points
  let tn_ppd = $tn_points
end
if $?tn_vfix
  let tn_vc = $tn_vfix
  let tn_ok = 1
else
* bracket: the phase at the target is positive once f0 is above it
  alter vsctl dc = 0.3
  ac lin 1 $&tn_f $&tn_f
  let tn_pa = ph(v(vout)/v(vin))
  destroy all
  alter vsctl dc = 1.5
  ac lin 1 $&tn_f $&tn_f
  let tn_pb = ph(v(vout)/v(vin))
  destroy all
  if tn_pa * tn_pb < 0
    let tn_ok = 1
* false position on the phase (Illinois: an end kept twice has its phase halved), until the phase at the
* target is within 1e-4 rad (f0 within 1e-5 at Q 4) or the bracket is under 0.5 mV; 30 steps at most.
* It takes 5 to 7 steps where halving took 12.
    let tn_ya = tn_pa
    let tn_yb = tn_pb
    let tn_side = 0
    let tn_n = 0
    let tn_pm = 1
    while tn_hi - tn_lo > 0.5e-3 and abs(tn_pm) > 1e-4 and tn_n < 30
      let tn_mid = (tn_lo*tn_yb - tn_hi*tn_ya)/(tn_yb - tn_ya)
      alter vsctl dc = $&tn_mid
      ac lin 1 $&tn_f $&tn_f
      let tn_pm = ph(v(vout)/v(vin))
      destroy all
      let tn_n = tn_n + 1
      if tn_pm * tn_pa > 0
        let tn_lo = tn_mid
        let tn_ya = tn_pm
        if tn_side eq -1
          let tn_yb = tn_yb/2
        end
        let tn_side = -1
      else
        let tn_hi = tn_mid
        let tn_yb = tn_pm
        if tn_side eq 1
          let tn_ya = tn_ya/2
        end
        let tn_side = 1
      end
    end
    if abs(tn_pm) > 1e-4
      let tn_vc = (tn_lo + tn_hi)/2
    else
      let tn_vc = tn_mid
    end
  end
end
if tn_ok
  alter vsctl dc = $&tn_vc
  ac dec $&tn_ppd $&tn_fa $&tn_fb
  let tk_f = real(frequency)
  let tk_h = mag(v(vout)/v(vin))
  let tk_p = ph(v(vout)/v(vin))
  let tk_n = length(tk_h)
  let tk_i = 1
  let tk_m = 0
  while tk_i < tk_n
    if tk_h[tk_i] > tk_h[tk_m]
      let tk_m = tk_i
    end
    let tk_i = tk_i + 1
  end
* a peak at either end of the sweep is no resonance
  if tk_m > 0 and tk_m < tk_n - 1
    let tk_ya = db(tk_h[tk_m - 1])
    let tk_y0 = db(tk_h[tk_m])
    let tk_yb = db(tk_h[tk_m + 1])
    let tk_d = 0.5*(tk_ya - tk_yb)/(tk_ya - 2*tk_y0 + tk_yb)
    let tn_f0 = tk_f[tk_m]*(tk_f[tk_m + 1]/tk_f[tk_m])^tk_d
    let tn_gdb = tk_y0 - 0.25*(tk_ya - tk_yb)*tk_d
    let tk_lev = 10^(tn_gdb/20)/sqrt(2)
* -3 dB points, linear in magnitude against log f
    let tk_lo = -1
    let tk_i = tk_m
    while tk_i > 0 and tk_lo < 0
      if tk_h[tk_i - 1] < tk_lev
        let tk_lo = tk_i - 1
      end
      let tk_i = tk_i - 1
    end
    let tk_hi = -1
    let tk_i = tk_m
    while tk_i < tk_n - 1 and tk_hi < 0
      if tk_h[tk_i + 1] < tk_lev
        let tk_hi = tk_i + 1
      end
      let tk_i = tk_i + 1
    end
    if tk_lo ge 0 and tk_hi ge 0
      let tk_u = (tk_lev - tk_h[tk_lo])/(tk_h[tk_lo + 1] - tk_h[tk_lo])
      let tn_flo = tk_f[tk_lo]*(tk_f[tk_lo + 1]/tk_f[tk_lo])^tk_u
      let tk_u = (tk_h[tk_hi - 1] - tk_lev)/(tk_h[tk_hi - 1] - tk_h[tk_hi])
      let tn_fhi = tk_f[tk_hi - 1]*(tk_f[tk_hi]/tk_f[tk_hi - 1])^tk_u
      let tn_q = tn_f0/(tn_fhi - tn_flo)
      let tn_mok = 1
    end
* zero phase: the first + to - crossing
    let tk_i = 0
    while tk_i < tk_n - 1 and tn_fz eq 0
      if tk_p[tk_i] > 0 and tk_p[tk_i + 1] le 0
        let tk_u = tk_p[tk_i]/(tk_p[tk_i] - tk_p[tk_i + 1])
        let tn_fz = tk_f[tk_i]*(tk_f[tk_i + 1]/tk_f[tk_i])^tk_u
      end
      let tk_i = tk_i + 1
    end
  end
end

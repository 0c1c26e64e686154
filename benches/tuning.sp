* kalma_gyrator tuning: f0 and Q against vctl in both ranges (Q 4), for the datasheet's tuning plot
* Serves no row. In each range, vctl from 0.3 to 1.5 V in 0.1 V steps, an AC sweep at each step as tune.inc's
* (f0 from a parabola through the top three points, Q from the -3 dB points) at 200 points a decade over
* target/4..target*4; it writes tuning_1m.txt and tuning_2m.txt, one line a step: vctl_v f0_hz q gain_db
* (f0 and q 0 where the sweep found no peak or no -3 dB point). It prints, in each range:
*   vc_1m, vc_2m: the tuned vctl (f0 at 1 or 2 MHz, tune.inc's search), 0 if the target is not bracketed
*   slope_1m_mhz_per_v, slope_2m_mhz_per_v: df0/dvctl there. Near f0 the phase is a function of
*     ln f - ln f0(vctl), so d ln f0 / d vctl = -(dphi/dvctl) / (dphi/d ln f), each a central difference
*     (vctl +-10 mV at the target, f +-1 % at the tuned vctl); 0 if the target is not bracketed
*   f0_lo_1m_mhz, f0_hi_1m_mhz (and _2m): f0 at vctl 0.3 and 1.5 V, the tuning range's ends (0 if unmeasured)
* Sources as benches/response.sp. About 4 minutes a corner on the extracted core (each AC point costs little
* beside the operating point that every analysis solves first).
* the top cell from its schematic; signoff supplies the cells below it, the gic as drawn and extracted
.include $ROOT/cells/kalma_gyrator.spice
xdut vin vout vcm vctl rng qsel vdd vss kalma_gyrator
vdd vdd 0 {vdd}
vss vss 0 0
vin src 0 dc {vdd/2} ac 1
rsrc src vin 100
vscm cm0 0 dc {vdd/2}
rcm cm0 vcm 100
vsctl ctl0 0 dc 0.9
rctl ctl0 vctl 10k
vrng rng0 0 dc 0
rrng rng0 rng 1k
vqsel qsel0 0 dc 0
rqsel qsel0 qsel 1k
cload vout 0 0.5p

* KLU: as the default solver, about twice as fast on the extracted core (no .noise here)
.options klu
.control
* const-plot vectors, made before any analysis so that they outlive every plot
let tu_vdd = 0
let tu_flo = 0
let tu_fhi = 0
let tu_vt = 0
let tu_s = 0
let tu_e = 0.01
let tu_dv = 0.01
let tu_fa = 0
let tu_fb = 0
let tu_pa = 0
let tu_pb = 0
let tu_dpf = 0
let tu_dpv = 0
let tu_va = 0
let tu_vb = 0
op
let tu_vdd = v(vdd)
destroy all
set tn_points = 200
foreach tu_case 1 2
  if $tu_case eq 1
    set tn_target = 1e6
    set tu_file = tuning_1m.txt
    alter vrng dc = 0
  else
    set tn_target = 2e6
    set tu_file = tuning_2m.txt
    alter vrng dc = $&tu_vdd
  end
  let tu_flo = 0
  let tu_fhi = 0
  echo vctl_v f0_hz q gain_db > $tu_file
  foreach tu_v 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
    set tn_vfix = $tu_v
.include tune.inc
    if tn_mok
      echo $tu_v $&tn_f0 $&tn_q $&tn_gdb >> $tu_file
      if $tu_v eq 0.3
        let tu_flo = tn_f0/1e6
      end
      if $tu_v eq 1.5
        let tu_fhi = tn_f0/1e6
      end
    else
      echo $tu_v 0 0 $&tn_gdb >> $tu_file
    end
  end
* the tuned point and the slope there
  unset tn_vfix
.include tune.inc
  let tu_vt = 0
  let tu_s = 0
  if tn_ok
    let tu_vt = tn_vc
    destroy all
    let tu_fa = tn_f*(1 - tu_e)
    let tu_fb = tn_f*(1 + tu_e)
    alter vsctl dc = $&tu_vt
    ac lin 3 $&tu_fa $&tu_fb
    let tu_dpf = (ph(v(vout)[2]/v(vin)[2]) - ph(v(vout)[0]/v(vin)[0]))/ln((1 + tu_e)/(1 - tu_e))
    destroy all
    let tu_va = tu_vt - tu_dv
    let tu_vb = tu_vt + tu_dv
    alter vsctl dc = $&tu_va
    ac lin 1 $&tn_f $&tn_f
    let tu_pa = ph(v(vout)/v(vin))
    destroy all
    alter vsctl dc = $&tu_vb
    ac lin 1 $&tn_f $&tn_f
    let tu_pb = ph(v(vout)/v(vin))
    destroy all
    let tu_dpv = (tu_pb - tu_pa)/(2*tu_dv)
    if abs(tu_dpf) > 0
      let tu_s = -tn_f/1e6*tu_dpv/tu_dpf
    end
    echo "tuning $tu_file: tuned at vctl $&tu_vt V, f0 $&tn_f0 Hz, Q $&tn_q; dphi/dlnf $&tu_dpf, dphi/dvctl $&tu_dpv rad/V"
  else
    echo "tuning $tu_file: target not bracketed by vctl 0.3 and 1.5 V, phases $&tn_pa and $&tn_pb rad"
  end
  if $tu_case eq 1
    echo "vc_1m = $&tu_vt"
    echo "slope_1m_mhz_per_v = $&tu_s"
    echo "f0_lo_1m_mhz = $&tu_flo"
    echo "f0_hi_1m_mhz = $&tu_fhi"
  else
    echo "vc_2m = $&tu_vt"
    echo "slope_2m_mhz_per_v = $&tu_s"
    echo "f0_lo_2m_mhz = $&tu_flo"
    echo "f0_hi_2m_mhz = $&tu_fhi"
  end
end
.endc
.end

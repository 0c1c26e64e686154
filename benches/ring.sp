* kalma_gyrator ring: decay of the whole resonator's ringing after a step at vin
* Serves the row no_oscillation (ring.decay_db, the least over the states; 0 or less fails it).
* Six states, each its own transient from the operating point:
*   1 MHz range, vctl 0.3 and 1.5 V; 2 MHz range, Q 4 and Q 8 (qsel), vctl 0.3 and 1.5 V.
*   In the 1 MHz range qsel is not run: the decode sets Rq's enable to rng and not qsel, so with rng = 0 both
*   qsel levels give the same circuit (qsel drives one gate of the NOR and nothing else).
* Sources as benches/ac.sp (vin at vdd/2 through 100 Ohm, vcm through 100 Ohm, vctl through 10 kOhm, rng and qsel
* through 1 kOhm at CMOS levels, 0.5 pF on vout), written as fractions of vdd (vin, vcm, rng, qsel) and vctl as its
* state's value times a unit source. Power-up is the startup bench's: this one starts each state from its DC
* operating point, which the ac bench's tuning also starts from.
* Per state:
* 1. AC at the state's operating point: f0 = the peak of |vout/vin| over
*    20 kHz..50 MHz, 50 points a decade, which only sizes the transient (f0 runs 0.14..4.1 MHz over the states
*    at tt, ss_cold and ff_hot). A peak at either end of the sweep gives f0 = 1 MHz and a note.
* 2. Transient from the operating point, a step of 20 mV at vin at 25 us (10 ns edge), on to 25 us + 26 periods;
*    steps of at most a 40th of a period (between 1 and 40 ns). 25 us holds the window before the step (two
*    periods, 14 us at the lowest f0, 0.14 MHz) with room. It started 100 us after a supply ramp until the
*    core was drawn: most of each run was then the power-up at the ringing's step size.
* 3. Measure hp = v(vout) - v(vcm) through an ideal first-order high-pass at f0/8 (a bench probe, no load): a
*    linear drift becomes a constant, the ringing passes within 1%. Amplitude = half the peak-to-peak of hp
*    over two periods: a0 just before the step, a1 just after it, a2 24 periods after a1's start.
*    decay = 20 log10(a1/a2), 8.7 pi 24/Q dB for a ringing of pole Q: 20 dB holds up to Q = 33.
*    decay = min(decay, 0) if a2 >= a1/2: a ringing that loses less than 6 dB cannot be told from a standing
*    oscillation that the step disturbs; a growing one is negative anyway.
*    decay = 0 if vout or xgic's n3, n4, n5, n6 strays more than 0.2 V from vcm over a0's window.
* Every per-state value is reset before its analyses, and each plot is destroyed after use.
* Run time: 6.5 minutes at tt on the extracted core, against about 20 from a supply ramp, whose slow servo
* tail also set a floor under a2 (31.9 dB at tt where the operating point gives 68.9 dB).
* the top cell from its schematic; signoff supplies the cells below it, the gic as drawn and extracted
.include $ROOT/cells/kalma_gyrator.spice
xdut vin vout vcm vctl rng qsel vdd vss kalma_gyrator
vdd vdd 0 dc {vdd}
vss vss 0 0
* unit source for vctl
vramp ru 0 dc 1
* input at the common-mode level, 100 Ohm source; the 20 mV step at 25 us, 10 ns edge; ac 1 for the f0 search
ein src1 0 vdd 0 0.5
vstep src src1 dc 0 ac 1 pwl(0 0 25u 0 25.01u 20m)
rsrc src vin 100
ecm cm0 0 vdd 0 0.5
rcm cm0 vcm 100
* vctl = gain * ru: the gain is the state's control voltage
ectl ctl0 0 ru 0 0.3
rctl ctl0 vctl 10k
* rng and qsel: gain 0 or 1 of vdd
erng rng0 0 vdd 0 0
rrng rng0 rng 1k
eqsel qsel0 0 vdd 0 0
rqsel qsel0 qsel 1k
cload vout 0 0.5p
* probe: (vout - vcm) through a high-pass, rhp set to a corner of f0/8 in each state
ehp hpi 0 vout vcm 1
chp hpi hp 1n
rhp hp 0 1k

* KLU: as the default solver, about twice as fast on the extracted core (no .noise here)
.options klu
.control
* const-plot vectors, made before any analysis so that they outlive every plot
let rg_least = 1000
let rg_decay = 0
let rg_f0 = 0
let rg_t0 = 0
let rg_tmax = 0
let rg_ts = 25e-6
let rg_t2 = 0
let rg_tstop = 0
let rg_a0 = 0
let rg_a1 = 0
let rg_a2 = 0
let rg_dev = 0
let rg_d = 0
let rg_big = 10
* 1, 2: 1 MHz range, vctl 0.3 and 1.5 V; 3, 4: 2 MHz range Q 4; 5, 6: 2 MHz range Q 8
foreach rg_case 1 2 3 4 5 6
  if $rg_case eq 1
    set rg_tag = r1m_Q4_vctl0.3
    alter erng gain = 0
    alter eqsel gain = 0
    alter ectl gain = 0.3
  end
  if $rg_case eq 2
    set rg_tag = r1m_Q4_vctl1.5
    alter erng gain = 0
    alter eqsel gain = 0
    alter ectl gain = 1.5
  end
  if $rg_case eq 3
    set rg_tag = r2m_Q4_vctl0.3
    alter erng gain = 1
    alter eqsel gain = 0
    alter ectl gain = 0.3
  end
  if $rg_case eq 4
    set rg_tag = r2m_Q4_vctl1.5
    alter erng gain = 1
    alter eqsel gain = 0
    alter ectl gain = 1.5
  end
  if $rg_case eq 5
    set rg_tag = r2m_Q8_vctl0.3
    alter erng gain = 1
    alter eqsel gain = 1
    alter ectl gain = 0.3
  end
  if $rg_case eq 6
    set rg_tag = r2m_Q8_vctl1.5
    alter erng gain = 1
    alter eqsel gain = 1
    alter ectl gain = 1.5
  end
  let rg_decay = 0
  let rg_f0 = 0
  let rg_a0 = 0
  let rg_a1 = 0
  let rg_a2 = 0
  let rg_dev = rg_big
* 1. f0, only to size the transient
  destroy all
  delete all
  save vin vout
  ac dec 50 20k 50meg
  let rg_h = mag(v(vout)/v(vin))
  let rg_fr = real(frequency)
  let rg_n = length(rg_h)
  let rg_i = 1
  let rg_m = 0
  while rg_i < rg_n
    if rg_h[rg_i] > rg_h[rg_m]
      let rg_m = rg_i
    end
    let rg_i = rg_i + 1
  end
  if rg_m > 0 and rg_m < rg_n - 1
    let rg_f0 = rg_fr[rg_m]
  else
    let rg_f0 = 1e6
    echo "ring $rg_tag: no peak inside 20 kHz..50 MHz in the AC, transient sized for 1 MHz"
  end
  destroy all
* 2. transient from the operating point
  let rg_t0 = 1/rg_f0
  let rg_tmax = rg_t0/40
  if rg_tmax > 40e-9
    let rg_tmax = 40e-9
  end
  if rg_tmax < 1e-9
    let rg_tmax = 1e-9
  end
  let rg_t2 = rg_ts + 24*rg_t0
  let rg_tstop = rg_ts + 26*rg_t0
  let rg_d = 8/(2*pi*rg_f0*1e-9)
  alter rhp = $&rg_d
  delete all
  save vout vcm hp xdut.xgic.n3 xdut.xgic.n4 xdut.xgic.n5 xdut.xgic.n6
  tran $&rg_tmax $&rg_tstop 0 $&rg_tmax
* 3. windows of two periods: before the step, after it, 24 periods later
  let rg_w0 = (time ge rg_ts - 2*rg_t0) * (time le rg_ts)
  let rg_w1 = (time ge rg_ts) * (time le rg_ts + 2*rg_t0)
  let rg_w2 = (time ge rg_t2) * (time le rg_t2 + 2*rg_t0)
  if vecmax(rg_w0) > 0 and vecmax(rg_w1) > 0 and vecmax(rg_w2) > 0
    let rg_a0 = (vecmax(hp*rg_w0 - rg_big*(1 - rg_w0)) - vecmin(hp*rg_w0 + rg_big*(1 - rg_w0)))/2
    let rg_a1 = (vecmax(hp*rg_w1 - rg_big*(1 - rg_w1)) - vecmin(hp*rg_w1 + rg_big*(1 - rg_w1)))/2
    let rg_a2 = (vecmax(hp*rg_w2 - rg_big*(1 - rg_w2)) - vecmin(hp*rg_w2 + rg_big*(1 - rg_w2)))/2
* largest distance of a core node from vcm before the step
    let rg_dev = vecmax(abs(v(vout) - v(vcm))*rg_w0)
    let rg_d = vecmax(abs(v(xdut.xgic.n3) - v(vcm))*rg_w0)
    if rg_d > rg_dev
      let rg_dev = rg_d
    end
    let rg_d = vecmax(abs(v(xdut.xgic.n4) - v(vcm))*rg_w0)
    if rg_d > rg_dev
      let rg_dev = rg_d
    end
    let rg_d = vecmax(abs(v(xdut.xgic.n5) - v(vcm))*rg_w0)
    if rg_d > rg_dev
      let rg_dev = rg_d
    end
    let rg_d = vecmax(abs(v(xdut.xgic.n6) - v(vcm))*rg_w0)
    if rg_d > rg_dev
      let rg_dev = rg_d
    end
  else
    echo "ring $rg_tag: the transient did not reach its windows"
  end
  if rg_dev le 0.2 and rg_a1 > 0
    let rg_d = rg_a2
    if rg_d < 1e-12
      let rg_d = 1e-12
    end
    let rg_decay = 20*log10(rg_a1/rg_d)
    if rg_a2 ge rg_a1/2 and rg_decay > 0
      let rg_decay = 0
    end
  else
    let rg_decay = 0
  end
  echo "ring $rg_tag: f0 $&rg_f0 Hz by AC, steps $&rg_tmax s; decay $&rg_decay dB; amplitude before the step $&rg_a0, after it $&rg_a1, 24 periods later $&rg_a2 V; core off vcm by $&rg_dev V at most"
  if rg_decay < rg_least
    let rg_least = rg_decay
  end
  destroy all
end
echo "decay_db = $&rg_least"
.endc
.end

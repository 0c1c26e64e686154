* kalma_gyrator startup: bias start-up after supply ramps, the idle supply current, the offset servo's settling
* Serves the rows startup (startup.ibias_ua, the lesser of two ramps) and supply_current (startup.idd_ma, tt),
* and prints vos_mv, the output offset, and settle_us, the offset servo's settling after power-up.
* Sources as benches/ac.sp (vin at vdd/2 through 100 Ohm, vcm through 100 Ohm, vctl through 10 kOhm, rng and qsel
* through 1 kOhm at CMOS levels, 0.5 pF on vout), but each follows the supply: vdd = {vdd} times a unit ramp ru
* from 0; vin, vcm, rng and qsel are fixed fractions of vdd, vctl its value times ru.
* Bias core current: the cells hold no probe, so the bench copies it with a replica of the nb unit (nfet_01v8,
* W = 2 um, L = 2 um, the bias cell's nb diode xm1 and every unit sink) whose gate is on the bias line xdut.nb and
* whose drain sits at vdd/2 through a 0 V source; i(vrep) is the core current as every unit sink copies it
* (about 5 uA at tt). A start-up that fails leaves nb near 0 V and the copy at leakage: with the start-up's kick device
* removed (a scratch copy of the cells, tt) this bench printed ibias_ua = 1e-6 (1 pA).
* 1. Start-up: 2 MHz range, qsel 0, vctl 0.9 V (mid-range; the start-up circuit does not see vctl, which only
*    sets the tuning current). Ramps of 1 us and 100 us from 0 V to vdd, each followed by 80 us (the bias
*    settles within 40 us after the ramp at tt: the start-up's kick and the 47 kHz filters on nb and pb);
*    steps of at most 20 ns (50 on the 1 us ramp). ibias = i(vrep) averaged over the last 10 us. Prints
*    ibias_ua = the lesser of the two.
* 2. Idle supply current: -i(vdd) averaged over the last 10 us of a transient of 61 us from a 1 us ramp (steps
*    of at most 50 ns; idd is within 0.1% of its 70 us value by 50 us at tt), for vctl 0.3, 0.9 and 1.5 V in
*    both ranges (qsel 0; qsel only switches half of Rq's units, which carry no bias current). The 2 MHz
*    range at 0.9 V comes from the start-up runs, which count too. Prints idd_ma = the largest, and for the
*    datasheet idd_1m_ma and idd_2m_ma, the largest of each range. The offset
*    servo's start replica (three nb units) and its trim, still settling in the window, add about 22 uA (1.8 %)
*    at tt against the earlier one-unit start diode.
* 3. Servo settling and output offset: 1 MHz range, qsel 0, vctl 0.9 V, a 10 us ramp, then 500 us (steps of
*    at most 100 ns, ten a cycle of the resonator's ringing). n6 runs 0.2 to 0.37 V above vcm while the folds'
*    filtered references come up, 20 to 40 us after the ramp, and the servo, whose small-signal tail has a time
*    constant near 60 us, then brings vout within 2 mV of its final value 272 us after the ramp at tt, 300 us at
*    ss_cold and 227 us at ff_hot (schematic). What is left is a static offset, mostly the servo's own (its
*    weak-inversion pair's output tr sits 0.4 to 0.7 V from its mirror's diode d1): -2.27 mV at tt, -1.46 mV at
*    ss_cold (0.2 mV of it still the tail), -4.33 mV at ff_hot.
*    vos_mv = v(vout) - v(vcm) averaged over the run's last 10 us.
*    settle_us = the time after the ramp's end from which |v(vout) - v(vcm) - vos| stays within 2 mV to the end
*    of the run, interpolated between steps (0 if it never leaves the band after the ramp). The band is around
*    the final value, not around vcm, so that the figure is the servo's settling and not its offset; 2 mV is
*    about the static offset's size and 1.3 % of the 150 mV input range, so a settled output has lost all
*    but that much of its start-up error. A run whose last entry into the band falls within 100 us of its end
*    (about 1.7 of the tail's time constants, over which a tail still outside the band would move the last
*    10 us' mean) has not settled in its window, and prints settle_us = 10000.
*    The window, 500 us: ss_cold, the slowest corner, settles at 300 us and must then hold 100 us, which leaves
*    100 us for mismatch and the drawn core (8.7 min for the whole bench at tt on one thread, 9.3 at ss_cold).
* Averages are over the transient's samples in the window.
* Every per-run value is reset before its transient, and each plot is destroyed after use.
* the top cell from its schematic; signoff supplies the cells below it, the gic as drawn and extracted
.include $ROOT/cells/kalma_gyrator.spice
xdut vin vout vcm vctl rng qsel vdd vss kalma_gyrator
* supply through a 0 V source, for its current
vdd vdd vdds 0
evdd vdds 0 ru 0 {vdd}
vss vss 0 0
* unit ramp ru: the 1 us ramp r1, the 100 us ramp r100 or the 10 us ramp r10, chosen by the gains (0 or 1)
vr1 r1 0 pwl(0 0 1u 1)
vr100 r100 0 pwl(0 0 100u 1)
vr10 r10 0 pwl(0 0 10u 1)
eu1 ru ru2 r1 0 1
eu100 ru2 ru3 r100 0 0
eu10 ru3 0 r10 0 0
* input at the common-mode level, 100 Ohm source
ein src 0 vdd 0 0.5
rsrc src vin 100
ecm cm0 0 vdd 0 0.5
rcm cm0 vcm 100
* vctl = gain * ru: the gain is the run's control voltage
ectl ctl0 0 ru 0 0.9
rctl ctl0 vctl 10k
* rng and qsel: gain 0 or 1 of vdd
erng rng0 0 vdd 0 1
rrng rng0 rng 1k
eqsel qsel0 0 vdd 0 0
rqsel qsel0 qsel 1k
cload vout 0 0.5p
* replica of the nb unit: drain at vdd/2 through the 0 V source vrep
erep drv 0 vdd 0 0.5
vrep drv drep 0
xrep drep xdut.nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* KLU: as the default solver, about twice as fast on the extracted core (no .noise here)
.options klu
.control
* const-plot vectors, made before any analysis so that they outlive every plot
let su_ib = 0
let su_ibmin = 1000
let su_idd = 0
let su_iddmax = 0
let su_idd1max = 0
let su_idd2max = 0
let su_tstop = 0
let su_tmax = 20e-9
let su_w = 0
let su_d = 0
* 1, 2: start-up after 1 us and 100 us ramps, 2 MHz range, vctl 0.9 V (1 also gives idd there)
* 3..7: idle current after a 1 us ramp: 2 MHz range at 0.3 and 1.5 V, 1 MHz range at 0.3, 0.9, 1.5 V
foreach su_case 1 2 3 4 5 6 7
  if $su_case eq 1
    set su_tag = r2m_vctl0.9_ramp1us
    let su_tstop = 81e-6
    let su_tmax = 20e-9
    alter eu1 gain = 1
    alter eu100 gain = 0
    alter erng gain = 1
    alter ectl gain = 0.9
  end
  if $su_case eq 2
    set su_tag = r2m_vctl0.9_ramp100us
    let su_tstop = 180e-6
    let su_tmax = 20e-9
    alter eu1 gain = 0
    alter eu100 gain = 1
    alter erng gain = 1
    alter ectl gain = 0.9
  end
  if $su_case eq 3
    set su_tag = r2m_vctl0.3_ramp1us
    let su_tstop = 61e-6
    let su_tmax = 50e-9
    alter eu1 gain = 1
    alter eu100 gain = 0
    alter erng gain = 1
    alter ectl gain = 0.3
  end
  if $su_case eq 4
    set su_tag = r2m_vctl1.5_ramp1us
    alter ectl gain = 1.5
  end
  if $su_case eq 5
    set su_tag = r1m_vctl0.3_ramp1us
    alter erng gain = 0
    alter ectl gain = 0.3
  end
  if $su_case eq 6
    set su_tag = r1m_vctl0.9_ramp1us
    alter erng gain = 0
    alter ectl gain = 0.9
  end
  if $su_case eq 7
    set su_tag = r1m_vctl1.5_ramp1us
    alter erng gain = 0
    alter ectl gain = 1.5
  end
  let su_ib = 0
  let su_idd = 0
  destroy all
  delete all
  save i(vdd) i(vrep) xdut.nb
  tran $&su_tmax $&su_tstop 0 $&su_tmax
* the last 10 us
  let su_w = (time ge su_tstop - 10e-6)
  let su_d = 0
  if vecmax(su_w) > 0
    let su_ib = mean(i(vrep)*su_w)/mean(su_w)
    let su_idd = -mean(i(vdd)*su_w)/mean(su_w)
    let su_d = mean(v(xdut.nb)*su_w)/mean(su_w)
  else
    echo "startup $su_tag: the transient did not reach its window"
  end
  echo "startup $su_tag: bias core copy $&su_ib A, nb at $&su_d V, supply current $&su_idd A"
  if $su_case le 2
    if su_ib < su_ibmin
      let su_ibmin = su_ib
    end
  end
  if su_idd > su_iddmax
    let su_iddmax = su_idd
  end
  if $su_case le 4
    if su_idd > su_idd2max
      let su_idd2max = su_idd
    end
  else
    if su_idd > su_idd1max
      let su_idd1max = su_idd
    end
  end
  destroy all
end
let su_ibmin = su_ibmin*1e6
let su_iddmax = su_iddmax*1e3
echo "ibias_ua = $&su_ibmin"
echo "idd_ma = $&su_iddmax"
let su_idd1max = su_idd1max*1e3
let su_idd2max = su_idd2max*1e3
echo "idd_1m_ma = $&su_idd1max"
echo "idd_2m_ma = $&su_idd2max"

* 8: servo settling after a 10 us ramp, 1 MHz range, vctl 0.9 V
let su_settle = 1e4
let su_vos = 0
let su_band = 2e-3
let su_ramp = 10e-6
let su_hold = 100e-6
let su_tend = 510e-6
alter eu1 gain = 0
alter eu100 gain = 0
alter eu10 gain = 1
alter erng gain = 0
alter eqsel gain = 0
alter ectl gain = 0.9
destroy all
delete all
save vout vcm
tran 100n $&su_tend 0 100n
let su_v = v(vout) - v(vcm)
let su_n = length(su_v)
* the final value: the mean over the last 10 us
let su_w = (time ge time[su_n - 1] - 10e-6)
let su_vos = mean(su_v*su_w)/mean(su_w)
let su_e = abs(su_v - su_vos)
let su_out = (su_e gt su_band) * (time ge su_ramp)
* index of the last step outside the band after the ramp
let su_k = vecmax(su_out * vector(su_n))
if vecmax(su_out) eq 0
  let su_settle = 0
  echo "startup settle: within 2 mV of the final value from the ramp's end on"
else
  if su_k < su_n - 1
    let su_t1 = time[su_k]
    let su_t2 = time[su_k + 1]
    let su_e1 = su_e[su_k]
    let su_e2 = su_e[su_k + 1]
    let su_enter = su_t1 + (su_t2 - su_t1)*(su_e1 - su_band)/(su_e1 - su_e2)
    if time[su_n - 1] - su_enter ge su_hold
      let su_settle = (su_enter - su_ramp)*1e6
    else
      echo "startup settle: entered the band only at $&su_enter s, too near the run's end to hold"
    end
  else
    echo "startup settle: still outside the band at the run's end"
  end
end
let su_vos = su_vos*1e3
echo "startup settle: vout - vcm over the last 10 us $&su_vos mV"
echo "vos_mv = $&su_vos"
echo "settle_us = $&su_settle"
.endc
.end

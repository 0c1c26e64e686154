* dc_bias: bias block reference, tuning curve and its mismatch, bias-line filters, headroom and start-up
* x1 static copy; x2, x3 start from supply ramps of 1 us and 100 us.
* Probes copy the lines as the cells do: nb by one nfet_01v8 W = 2 um, L = 2 um unit, Itune by a
* level-shift follower's sink (four such units in parallel), pb by one pfet_01v8_lvt W = 8 um, L = 2 um
* unit; drains held by sources that read the current.
* Figures:
*   iref_ua, iref_p_ua, idd_ua, ibeta_ua, istart_na   reference, supply and start-up currents (vctl 0.9 V)
*   itune_03_ua, itune_09_ua, itune_15_ua             tuning current at vctl 0.3, 0.9 and 1.5 V
*   itune_dmin_ua                                     least rise of Itune over a 10 mV step, 0.3..1.5 V
*   itune_dev_07_pct .. itune_dev_13_pct              Itune set by this run's bias cell against the
*                                                     nominal circuit's, at vctl 0.7, 0.9, 1.1, 1.3 V
*                                                     (0 without mismatch): the nominal probe's
*                                                     current at each run's nt voltage, so that the
*                                                     probe's own mismatch (a follower's sink, which
*                                                     dc_lsfol counts) stays out
*   ivctl_ua, iconv_15_ua                             vctl pin current, converter supply at 1.5 V
*   margin_mv                                         least Vds - Vdsat of the saturated bias devices
*   pole_nb_khz, pole_pb_khz                          -3 dB frequency from the core node to each line
*   noise_nb_nv, noise_pb_nv                          each line's noise at 1 MHz, nV/rtHz (.noise)
*   startup_1us_ua, startup_100us_ua                  core copy 20 us after each ramp ends
*   settle_1us_us                                     time after the 1 us ramp until the core copy and
*                                                     the Itune copy both stay within 1 % of their end
*                                                     values (120 us)

*** static copy
vdd vdd 0 {vdd}
vsrc vs 0 0.9
rsrc vs vctl 10k
x1 vdd 0 vctl nb pb nt bias
vpn dn 0 0.4
xpn dn nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vpt dt 0 0.8
xpt1 dt nt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt2 dt nt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt3 dt nt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpt4 dt nt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vddp vddp 0 {vdd}
vpp dp 0 {vdd-0.4}
xpp dp pb vddp vddp sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* gate load of the mirrors elsewhere
cln nb 0 3p
clp pb vdd 3p
clt nt 0 3p
* a second sink copy, its gate on a source: read with mismatch off at the nt voltages of a sample
vqd dq 0 0.8
vqt qt 0 0.8
xpq1 dq qt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpq2 dq qt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpq3 dq qt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpq4 dq qt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* ac injection at the core's nodes, for the lines' transfer (ngspice names the flattened nodes x1.*)
iacn 0 x1.nbc dc 0 ac 0
iacp 0 x1.pbd dc 0 ac 0

*** 1 us ramp copy
vdd2 vdd2 0 pwl(0 0 1u {vdd})
vsrc2 vs2 0 0.9
rsrc2 vs2 vctl2 10k
x2 vdd2 0 vctl2 nb2 pb2 nt2 bias
vpn2 dn2 0 0.4
xpn2 dn2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vpt2 dt2 0 0.8
xpu1 dt2 nt2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpu2 dt2 nt2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpu3 dt2 nt2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpu4 dt2 nt2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
cln2 nb2 0 3p
clp2 pb2 vdd2 3p
clt2 nt2 0 3p

*** 100 us ramp copy
vdd3 vdd3 0 pwl(0 0 100u {vdd})
vsrc3 vs3 0 0.9
rsrc3 vs3 vctl3 10k
x3 vdd3 0 vctl3 nb3 pb3 nt3 bias
vpn3 dn3 0 0.4
xpn3 dn3 nb3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
cln3 nb3 0 3p
clp3 pb3 vdd3 3p
clt3 nt3 0 3p

.control
* const-plot vectors, made before any analysis so that they outlive every plot
let db_mm = 0
let db_nbs = vector(4)
let db_vs = vector(4)
let db_vn = vector(4)
let db_a = 0
let db_k = 0
let db_nom = vector(4)
let db_dev = vector(4)
let db_pn = 0
let db_pp = 0
let db_nn = 0
let db_np = 0
let db_s = 0
let db_w = 0
let db_i = 0
let margin_mv = 0
let m = 0

* nt voltages at 0.7, 0.9, 1.1, 1.3 V as run, then with mismatch off; Itune deviation = the nominal
* probe's current at the run's nt against the nominal nt's
dc vsrc 0.7 1.3 0.2
let db_vs = v(nt)
let db_nbs = -i(vpn)
destroy all
alterparam MC_MM_SWITCH = 0
reset
dc vsrc 0.7 1.3 0.2
let db_a = -i(vpn)
let db_mm = abs(db_a[0] - db_nbs[0]) gt 1e-12
let db_vn = v(nt)
let db_nom = -i(vpt)*1e6
destroy all
let db_dev = 0*db_nom
if db_mm
  let db_k = 0
  while db_k < 4
    let db_i = db_vs[db_k]
    alter vqt dc = $&db_i
    op
    let db_a = -i(vqd)
    destroy all
    let db_i = db_vn[db_k]
    alter vqt dc = $&db_i
    op
    let db_dev[db_k] = 100*(db_a/(-i(vqd)) - 1)
    destroy all
    let db_k = db_k + 1
  end
  alterparam MC_MM_SWITCH = 1
  reset
end
let db_i = db_dev[0]
echo "itune_dev_07_pct = $&db_i"
let db_i = db_dev[1]
echo "itune_dev_09_pct = $&db_i"
let db_i = db_dev[2]
echo "itune_dev_11_pct = $&db_i"
let db_i = db_dev[3]
echo "itune_dev_13_pct = $&db_i"
echo "info nominal Itune at 0.7, 0.9, 1.1, 1.3 V: $&db_nom uA"

save all
* reference and supply current at vctl 0.9 V
op
let iref_ua = -i(vpn)*1e6
let iref_p_ua = i(vpp)*1e6
let idd_ua = -i(vdd)*1e6
let iconv_09_ua = (abs(@m.x1.xm5a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xm5b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xm5c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xm5d.msky130_fd_pr__pfet_01v8[id]))*2e6
let ibeta_ua = idd_ua - iconv_09_ua
let istart_na = abs(@m.x1.xms1.msky130_fd_pr__pfet_01v8[id])*1e9
echo "iref_ua = $&iref_ua"
echo "iref_p_ua = $&iref_p_ua"
echo "idd_ua = $&idd_ua"
echo "ibeta_ua = $&ibeta_ua"
echo "istart_na = $&istart_na"

* tuning curve, 10 mV steps
dc vsrc 0.3 1.5 0.01
let it = -i(vpt)*1e6
let n = length(it)
let itune_03_ua = it[0]
let itune_09_ua = it[60]
let itune_15_ua = it[n-1]
let ivctl_ua = vecmax(abs(i(vsrc)))*1e6
let dit = it[1,n-1] - it[0,n-2]
let itune_dmin_ua = vecmin(dit)
echo "itune_03_ua = $&itune_03_ua"
echo "itune_09_ua = $&itune_09_ua"
echo "itune_15_ua = $&itune_15_ua"
echo "itune_dmin_ua = $&itune_dmin_ua"
echo "ivctl_ua = $&ivctl_ua"

* Vds - Vdsat of the saturated bias devices at vctl 0.3, 0.9, 1.5 V: the core, the follower, the
* mirror, its level shift and their sinks, the floor's and each nt string's top unit (start-up devices
* are off or in triode by design, the lower units of the stacks in triode)
set db_ds = ( x1.xm1.msky130_fd_pr__nfet_01v8 x1.xm2a.msky130_fd_pr__nfet_01v8 x1.xm3.msky130_fd_pr__pfet_01v8_lvt
+ x1.xm4.msky130_fd_pr__pfet_01v8_lvt x1.xm1c.msky130_fd_pr__nfet_01v8 x1.xm7.msky130_fd_pr__pfet_01v8_lvt
+ x1.xm8.msky130_fd_pr__nfet_01v8 x1.xm9.msky130_fd_pr__pfet_01v8_lvt x1.xmf1.msky130_fd_pr__nfet_05v0_nvt x1.xm5a.msky130_fd_pr__pfet_01v8
+ x1.xm6a.msky130_fd_pr__pfet_01v8 x1.xml.msky130_fd_pr__nfet_01v8 x1.xmlb.msky130_fd_pr__nfet_01v8
+ x1.xmlp.msky130_fd_pr__pfet_01v8_lvt x1.xmlr.msky130_fd_pr__nfet_01v8
+ x1.xmfp.msky130_fd_pr__pfet_01v8_lvt x1.xmfd.msky130_fd_pr__nfet_01v8_lvt x1.xmt1a.msky130_fd_pr__nfet_01v8 )
let margin_mv = 1e4
set db_nm = none
foreach vc 0.3 0.9 1.5
  alter vsrc dc = $vc
  op
  foreach d $db_ds
    let m = 1000*(abs(@m.{$d}[vds]) - abs(@m.{$d}[vdsat]))
    if m < margin_mv
      let margin_mv = m
      set db_nm = "$d at vctl $vc"
    end
  end
end
echo "info least margin: $db_nm"
echo "margin_mv = $&margin_mv"
* converter supply at vctl 1.5 V (mirror branches plus divider)
let iconv_15_ua = (abs(@m.x1.xm5a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xm5b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xm5c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xm5d.msky130_fd_pr__pfet_01v8[id]))*2e6 - i(vsrc)*1e6
echo "iconv_15_ua = $&iconv_15_ua"
destroy all

* bias lines: pole from the core node and noise at 1 MHz (vctl 0.9 V)
alter vsrc dc = 0.9
alter @iacn[acmag] = 1
alter @iacp[acmag] = 1
ac dec 50 1k 10meg
let hn = db(v(nb)/v(x1.nbc))
let hp = db((v(vdd)-v(pb))/(v(vdd)-v(x1.pbd)))
let db_k = mean(hn gt -3)*length(hn)
let db_pn = frequency[db_k]/1e3
let db_k = mean(hp gt -3)*length(hp)
let db_pp = frequency[db_k]/1e3
destroy all
alter @iacn[acmag] = 0
alter @iacp[acmag] = 0
alter @vsrc[acmag] = 1
* one frequency: the spectrum's plot is the current one; onoise_spectrum is a density, V/rtHz
noise v(nb) vsrc lin 1 1meg 1meg
let db_nn = onoise_spectrum*1e9
destroy all
noise v(pb) vsrc lin 1 1meg 1meg
let db_np = onoise_spectrum*1e9
destroy all
alter @vsrc[acmag] = 0
echo "pole_nb_khz = $&db_pn"
echo "pole_pb_khz = $&db_pp"
echo "noise_nb_nv = $&db_nn"
echo "noise_pb_nv = $&db_np"

* start-up from supply ramps, all nodes from zero
save i(vpn2) i(vpn3) i(vpt2)
tran 20n 120u uic
let db_w = time ge 21u
let db_k = length(time) - mean(db_w)*length(time)
let ip2 = -i(vpn2)*1e6
let ip3 = -i(vpn3)*1e6
let it2 = -i(vpt2)*1e6
let startup_1us_ua = ip2[db_k]
let startup_100us_ua = ip3[length(time)-1]
echo "startup_1us_ua = $&startup_1us_ua"
echo "startup_100us_ua = $&startup_100us_ua"
* settling of the 1 us ramp copy: the last sample outside 1 % of the value at 100 us
let db_w = time ge 100u
let db_k = length(time) - mean(db_w)*length(time)
let db_i = ip2[db_k]
let db_s = abs(ip2 - db_i) gt 0.01*abs(db_i)
let db_i = it2[db_k]
let db_s = db_s or (abs(it2 - db_i) gt 0.01*abs(db_i))
let db_s = db_s and (time le 100u)
let db_s = vecmax(db_s*time)*1e6 - 1
echo "settle_1us_us = $&db_s"
.endc
.end

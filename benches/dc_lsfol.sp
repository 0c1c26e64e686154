* dc_lsfol: level-shift follower block: shift, its error under mismatch, headroom, loop gain, bandwidth
* Tuning: with mismatch off, the nt line's voltage is bisected until one MOS resistor unit with its two
* followers reads X = 1/(2 pi 2 MHz Ct) at vcm (10 mV across it, both halves on), Ct being 32 MIM units of
* 25 x 25 um at this corner, as in the resonator. The lone follower's sink current there is the tuned Itune.
* The nb and nt lines are held by sources at their nominal voltages (nb: the bias cell's nb unit,
* nfet_01v8 W = 2 um, L = 2 um, at 5 uA, read with mismatch off), so in a mismatch sample only the lone
* follower's own devices (replica, sink, pair, mirror, tail) move its shift.
* Prints:
*   itune_ua            tuned sink current of the lone follower (nominal)
*   shift_mv            g - in at in = vcm (nominal)
*   shift_err_mv        g - in of this sample minus the nominal (0 in a run without mismatch)
*   shift_lo_mv, shift_hi_mv  the shift's change at in = vcm - 0.16 V and vcm + 0.16 V (nominal)
*   i_lsfol_ua          the follower's current besides Itune (nominal)
*   margin_mv           least Vds - Vdsat of the replica's top unit, the sink, the pair, the mirror
*                       and the tail, at Itune x 0.3, 1 and 2 and in = vcm - 0.16, vcm, vcm + 0.16 V
*   g_room_mv           least room of g below vdd over the same states
*   pm_min_deg          least phase margin of the loop over those states and gate loads of 0.15,
*                       0.7 and 1.5 pF (probed copy, double injection; 0 if the DC loop gain is under
*                       20 dB or the loop has no single unity crossing)
*   fu_min_mhz          least unity-gain frequency over those states (0 where pm_min_deg is 0)
*   copy_err_mv         g of the probed copy minus g of the cell (the copy must be the cell)
*   bw_mhz              -3 dB bandwidth from in to g, tuned, 0.7 pF on g (1000: none up to 1 GHz)
* A unit that cannot reach X within the bisection's bracket prints itune_ua = 0, shift_err_mv = 1000
* and pm_min_deg = 0.
vsup vdd 0 {vdd}
vgnd vss 0 0

ibn vdd nbm 5u
xdn nbm nbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vnb nb 0 dc 0.6
vpb pb 0 dc {vdd-0.7}
vnt nt 0 dc 0.7

* capacitance of one Ct unit
vc cx 0 dc 0 ac 0
xc1 cx 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* tuning copy: one unit between vcm and vcm + 10 mV, a follower on each terminal
va a 0 dc {vdd/2}
vb b 0 dc {vdd/2+0.01}
ven en 0 {vdd}
xu a b ga gb en vdd vss mosres
xla a ga vdd vss nb pb nt lsfol
xlb b gb vdd vss nb pb nt lsfol

* lone follower, a gate load on g
vin in 0 dc {vdd/2} ac 0
xf in g vdd vss nb pb nt lsfol
cg g 0 0.7p

* loop-gain copy: lsfol with a 0 V probe vlg between the replica source s and the OTA's inverting
* gates (ss), and a current source ilg into s, as benches/stability.py cuts the cell in the whole
* filter. No probe may sit in the cell, so it lives in this bench-only copy: keep its devices equal
* to cells/lsfol.spice (copy_err_mv checks the DC point).
.subckt lsfol_lg in g vdd vss nb pb nt
xr1 vdd g r1 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr2 r1 g r2 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr3 r2 g r3 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr4 r3 g r4 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr5 r4 g r5 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr6 r5 g r6 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr7 r6 g r7 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr8 r7 g s vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmt s nt st1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt2 st1 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt3 s nt st2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt4 st2 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm1 d1 in t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1b d1 in t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2 g ss t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2b g ss t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3b d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3c d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3d d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4 g d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4b g d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4c g d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4d g d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcf g s sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmb t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmb2 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
vlg s ss dc 0 ac 0
ilg 0 s dc 0 ac 0
.ends lsfol_lg
vtl inm 0 dc {vdd/2}
xlg inm gm vdd vss nb pb nt lsfol_lg
clg gm 0 0.7p

.control
* const-plot vectors, made before any analysis so that they outlive every plot
let dl_vcm = 0
let dl_x = 0
let dl_lo = 0.2
let dl_hi = 1.4
let dl_mid = 0
let dl_r = 0
let dl_k = 0
let dl_ok = 0
let dl_it = 0
let dl_itw = 0
let dl_sh = 0
let dl_shs = 0
let dl_err = 1000
let dl_slo = 0
let dl_shi = 0
let dl_il = 0
let dl_nb = 0
let dl_nbs = 0
let dl_mm = 0
let dl_v = 0
let dl_nt = 0
let dl_a = 0
let dl_b = 0
let dl_m = 0
let dl_mg = 1e4
let dl_gr = 1e4
let dl_pm = 180
let dl_fu = 1e4
let dl_cp = 1000
let dl_bw = 0
let dl_t0 = 0
let dl_n = 0
let dl_k0 = 0
let dl_fr = 0
let dl_f = 0
let dl_p = 0
set dl_nm = none

* a mismatch run? the nb master as run against the nominal circuit's
op
let dl_nbs = v(nbm)
destroy all
alterparam MC_MM_SWITCH = 0
reset
op
let dl_mm = abs(v(nbm) - dl_nbs) gt 1e-9
let dl_vcm = v(vdd)/2
let dl_nb = v(nbm)
destroy all
alter vnb dc = $&dl_nb
alter @vc[acmag] = 1
ac lin 1 2meg 2meg
let dl_x = 1/(2*pi*2e6*32*abs(imag(i(vc)))/(2*pi*2e6))
destroy all
alter @vc[acmag] = 0

* bracket: the unit's resistance falls as nt rises
alter vnt dc = $&dl_lo
op
let dl_r = 0.01/abs(i(vb))
let dl_ok = dl_r gt dl_x
destroy all
alter vnt dc = $&dl_hi
op
let dl_r = 0.01/abs(i(vb))
let dl_ok = dl_ok and (dl_r lt dl_x)
destroy all
if dl_ok
  while dl_k < 24
    let dl_mid = (dl_lo + dl_hi)/2
    alter vnt dc = $&dl_mid
    op
    let dl_r = 0.01/abs(i(vb))
    if dl_r > dl_x
      let dl_lo = dl_mid
    else
      let dl_hi = dl_mid
    end
    destroy all
    let dl_k = dl_k + 1
  end
  alter vnt dc = $&dl_mid
  op
  let dl_it = (@m.xf.xmt.msky130_fd_pr__nfet_01v8[id] + @m.xf.xmt3.msky130_fd_pr__nfet_01v8[id])*1e6
  let dl_sh = 1000*(v(g) - v(in))
  let dl_il = (@m.xf.xmb.msky130_fd_pr__nfet_01v8[id] + @m.xf.xmb2.msky130_fd_pr__nfet_01v8[id])*1e6
  let dl_cp = 1000*(v(gm) - v(g))
  destroy all
  let dl_v = dl_vcm - 0.16
  alter vin dc = $&dl_v
  op
  let dl_slo = 1000*(v(g) - v(in)) - dl_sh
  destroy all
  let dl_v = dl_vcm + 0.16
  alter vin dc = $&dl_v
  op
  let dl_shi = 1000*(v(g) - v(in)) - dl_sh
  destroy all
  alter vin dc = $&dl_vcm

* headroom and loop gain at Itune x 0.3, 1, 2: nt bisected on the lone follower's sink current
  foreach dl_f 0.3 1 2
    let dl_nt = dl_mid
    if $dl_f ne 1
      let dl_a = 0.2
      let dl_b = 1.6
      let dl_k = 0
      while dl_k < 24
        let dl_nt = (dl_a + dl_b)/2
        alter vnt dc = $&dl_nt
        op
        let dl_itw = (@m.xf.xmt.msky130_fd_pr__nfet_01v8[id] + @m.xf.xmt3.msky130_fd_pr__nfet_01v8[id])*1e6
        if dl_itw < $dl_f*dl_it
          let dl_a = dl_nt
        else
          let dl_b = dl_nt
        end
        destroy all
        let dl_k = dl_k + 1
      end
    end
    alter vnt dc = $&dl_nt
    foreach dl_dv -0.16 0 0.16
      let dl_v = dl_vcm + $dl_dv
      alter vin dc = $&dl_v
      alter vtl dc = $&dl_v
      op
      foreach dl_d xf.xr1.msky130_fd_pr__nfet_03v3_nvt xf.xmt.msky130_fd_pr__nfet_01v8 xf.xm1.msky130_fd_pr__nfet_05v0_nvt xf.xm2.msky130_fd_pr__nfet_05v0_nvt xf.xm3.msky130_fd_pr__pfet_01v8_lvt xf.xm4.msky130_fd_pr__pfet_01v8_lvt xf.xmb.msky130_fd_pr__nfet_01v8
        let dl_m = 1000*(abs(@m.{$dl_d}[vds]) - abs(@m.{$dl_d}[vdsat]))
        if dl_m < dl_mg
          let dl_mg = dl_m
          set dl_nm = "$dl_d at Itune x $dl_f, in = vcm + $dl_dv"
        end
      end
      let dl_m = 1000*(v(vdd) - v(g))
      if dl_m < dl_gr
        let dl_gr = dl_m
      end
      destroy all
      foreach dl_cl 0.15p 0.7p 1.5p
        alter clg $dl_cl
        alter @v.xlg.vlg[acmag] = 1
        alter @i.xlg.ilg[acmag] = 0
        ac dec 40 10k 1g
        let tv = -v(xlg.s)/v(xlg.ss)
        set dl_pv = "$curplot"
        alter @v.xlg.vlg[acmag] = 0
        alter @i.xlg.ilg[acmag] = 1
        ac dec 40 10k 1g
        let iy = v.xlg.vlg#branch
        let ti = (1-iy)/iy
        let tv = {$dl_pv}.tv
        let tl = (tv*ti-1)/(tv+ti+2)
        let tdb = db(tl)
        let tph = 180/pi*cph(tl)
        let dl_t0 = tdb[0]
* one unity crossing: the gain is above unity at the sweep's start and below it at its end, and
* the samples above unity are one run from the start
        let dl_n = mean(tdb gt 0)*length(tdb)
        let dl_p = 0
        let dl_r = 0
        let dl_ok = (dl_t0 gt 20) and (tdb[length(tdb)-1] lt 0)
        if dl_ok
          let dl_ok = vecmin(tdb[0,dl_n-1]) gt 0
        end
        if dl_ok
          let dl_k0 = dl_n - 1
          let dl_fr = tdb[dl_k0]/(tdb[dl_k0]-tdb[dl_n])
          let dl_r = real(frequency[dl_k0]*exp(ln(frequency[dl_n]/frequency[dl_k0])*dl_fr))/1e6
          let dl_p = 180+tph[dl_k0]+(tph[dl_n]-tph[dl_k0])*dl_fr
        end
* a state without a single crossing counts as 0 MHz and 0 deg
        if dl_r < dl_fu
          let dl_fu = dl_r
        end
        echo "info loop Itune x $dl_f, in = vcm + $dl_dv, $dl_cl: t0 $&dl_t0 dB, fu $&dl_r MHz, pm $&dl_p deg"
        if dl_p < dl_pm
          let dl_pm = dl_p
        end
        destroy all
      end
    end
  end
  echo "info least margin: $dl_nm"

* bandwidth from in to g of the cell, tuned, 0.7 pF on g
  alter vnt dc = $&dl_mid
  alter vin dc = $&dl_vcm
  alter @vin[acmag] = 1
  ac dec 40 10k 1g
  let hdb = db(v(g)/v(in))
  let dl_r = hdb[0] - 3
  let dl_n = mean(hdb gt dl_r)*length(hdb)
  if dl_n < length(hdb)
    let dl_k0 = dl_n - 1
    let dl_fr = (hdb[dl_k0]-dl_r)/(hdb[dl_k0]-hdb[dl_n])
    let dl_bw = real(frequency[dl_k0]*exp(ln(frequency[dl_n]/frequency[dl_k0])*dl_fr))/1e6
  else
* no -3 dB point up to the sweep's end: its bound, 1000 MHz
    let dl_bw = 1000
    echo "info in -> g stays within 3 dB up to 1 GHz"
  end
  destroy all
  alter @vin[acmag] = 0

* the sample's shift, at the nominal line voltages
  let dl_err = 0
  if dl_mm
    alterparam MC_MM_SWITCH = 1
    reset
    alter vnb dc = $&dl_nb
    alter vnt dc = $&dl_mid
    op
    let dl_shs = 1000*(v(g) - v(in))
    let dl_err = dl_shs - dl_sh
    destroy all
  end
  echo "info tuned: X = $&dl_x Ohm, nt = $&dl_mid V"
else
  let dl_pm = 0
  echo "info tuned: X = $&dl_x Ohm not reached with nt in 0.2 .. 1.4 V"
end
echo "itune_ua = $&dl_it"
echo "shift_mv = $&dl_sh"
echo "shift_err_mv = $&dl_err"
echo "shift_lo_mv = $&dl_slo"
echo "shift_hi_mv = $&dl_shi"
echo "i_lsfol_ua = $&dl_il"
echo "margin_mv = $&dl_mg"
echo "g_room_mv = $&dl_gr"
echo "pm_min_deg = $&dl_pm"
echo "fu_min_mhz = $&dl_fu"
echo "copy_err_mv = $&dl_cp"
echo "bw_mhz = $&dl_bw"
.endc
.end

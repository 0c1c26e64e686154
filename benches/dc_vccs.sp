* dc_vccs: floating VCCS (vccs A) alone, loaded as in the gic at 2 MHz; its overload margin; and the follower
* loops of probed copies of its pair.
* Block bench; its overload_ratio serves the project's own row of that name, its other figures none.
* Load (2 MHz range), as cells/gic.spice connects VCCS A at f0 = 2 MHz with a = 2: x = n6 carries R6 =
* a X to vcm (an ideal resistor of the tuned value, X = 1/(2 pi 2 MHz Ct), Ct being 32 MIM units of 25 x 25 um
* at this corner, the value the tuning gives the resistor units), C5 (the gic's 16 + 16 stacked MIM units) to
* n5 and the 400 fF wire estimate. n5 is driven as the gic's n5 moves at f0, vp (1 + j/2): the tone at y plus
* half of it leading by 90 degrees, so R6 and C5 each carry vp / (2 X) and x sources vp / X in phase with y.
* z: copy A0 holds z at vcm through a 0 V source, for the small-signal figures; copy Ao drives the gic's n4
* through a 0 V source: R3 (a X) and C3 to n3, R4 (a X) to n5, 50 fF of wire; n3 = n5 there (VCCS B holds n3
* on n5), so n4 swings at vp j/2 with the trimmed z current. The resistor units' and followers' own loads on
* n6 and n4 (gate capacitance, tens of fF) are left out.
* The trim gate (shared) sits at a fixed voltage between vss and vdd, found by bisection, that nulls A0's DC
* current out of z.
* The tone: y = vcm + A sin(w t), n5 = vcm + A (sin(w t) + cos(w t) / 2), both raised over the first 1 us
* (raised cosine), A = amp; A = 140 mV is the IM3 test's peak at the output (two 70 mV tones in phase).
* Small-signal figures of A0 are taken with n5 quiet (an AC ground), which loads x with all of C5 up to the
* follower's crossing, more than the gic does there; the loop copies are loaded as the gic.
* Prints: transconductance y -> z (ideal 1/(a X)), follower gain error, lag and closed-loop bandwidth y -> x,
* output resistance at z and at x, z current transfer, supply current, x distortion at 140 mV, the follower
* loops' DC gain, unity-gain frequency and phase margin (Middlebrook, probed copies), and:
*   overload_ratio    tone level at which the THD of Ao's z current reaches 1 % (-40 dB, harmonics 2 to 7),
*                     over 140 mV; bisected in log between 1/4 and 4 times 140 mV, 6 steps, then read
*                     where the THD in dB, linear against the log of the level, crosses -40 dB between the
*                     last bracket's two ends (within 1.2 % in tests/test_dc_vccs.py, 0.4 % of the 8-step
*                     bisection at tt); the midpoint next to the bracket's end (3.91 or
*                     0.256) if z stays under, or over, 1 % throughout
*   thd_z_dbc         that THD at 140 mV
*   ix_pk_ua          peak x current of Ao at 140 mV
*   clip_up_ratio     the PMOS fold's DC current into dn (its units and the trim source), the most the
*                     class-AB pull-up can take before the PMOS cascode turns off, over the pull-up's peak
*                     current at 140 mV
*   clip_dn_ratio     the same for the NMOS fold at dp and the pull-down (its four devices)
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vcm 0 {vdd/2}

* bias lines from the bias cell, as in the filter (its reference moves with the corner: 3.7 uA at ss_cold,
* 7.4 uA at ff_hot), supplied apart from the VCCS; vctl 0.9 V, its tuning line unused
vsupb vddb 0 {vdd}
vctlb vctlb 0 0.9
xbias vddb vss vctlb nb pb ntb bias

* capacitance of one Ct unit
vc cx 0 dc 0 ac 0
xc1 cx 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* the tone: amp sets A (0 for the DC and AC analyses)
vamp amp 0 dc 0
bys ys 0 v = v(amp) * (time < 1e-6 ? 0.5 - 0.5 * cos(3.14159265359e6 * time) : 1) * sin(1.25663706144e7 * time)
vy y ys dc {vdd/2} ac 1
bns n5s 0 v = v(amp) * (time < 1e-6 ? 0.5 - 0.5 * cos(3.14159265359e6 * time) : 1) * (sin(1.25663706144e7 * time) + 0.5 * cos(1.25663706144e7 * time))
vn5 n5 n5s dc {vdd/2}
vtr tr 0 dc {vdd}

* C5 as the gic draws it: 16 stacked pairs, n5 on the shared middle plate
.subckt c5 a b
xc5a_1 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_1 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_2 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_2 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_3 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_3 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_4 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_4 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_5 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_5 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_6 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_6 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_7 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_7 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_8 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_8 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_9 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_9 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_10 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_10 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_11 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_11 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_12 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_12 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_13 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_13 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_14 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_14 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_15 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_15 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_16 b a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_16 a b sky130_fd_pr__cap_mim_m3_2 w=25 l=25
.ends c5

* copy A0: z held at vcm; x load current read by a 0 V source
xa y x z tr vdd vss nb pb vccs
vlx x xl 0
r6 xl vcm 4k
xc5 xl n5 c5
cwx xl 0 400f
* AC test current into x, for its closed-loop output impedance
ixt 0 x dc 0 ac 0
* z current: out of the cell into vcm
vz z vcm dc 0 ac 0

* copy Ao: z into the gic's n4, fed apart so that A0's supply figure stays its own
vsupo vddo 0 {vdd}
xo y xo6 zo tr vddo vss nb pb vccs
ro6 xo6 vcm 4k
xc5o xo6 n5 c5
cwxo xo6 0 400f
vzo zo n4 dc 0
r3 n4 n5 4k
xc3 n5 n4 sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
r4 n4 n5 4k
cw4 n4 0 50f

* loop-gain copies: the pair with a 0 V probe vlp between x (the buffer's output) and the gates
* of xm2a..d (xs). No ideal source may sit in the cell, so the probe lives in this bench-only copy;
* keep its devices equal to vccs_pair in cells/vccs.spice. The real class-AB buffer follows it.
.subckt vccs_pair_lg y x o vdd vss nb
vlp x xs dc 0 ac 0
* input pair, nfet_05v0_nvt, 400 um a side as four 100 um devices (the kit's bins stop at 101 um)
* L = 2 um: gm/gds near 400; 80 uA a side, gm/Id 16: the pair's share of the input noise near 3 nV/rtHz
xm1a d1 y s1 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 as=29 ad=29 ps=200.58 pd=200.58
xm1b d1 y s1 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 as=29 ad=29 ps=200.58 pd=200.58
xm1c d1 y s1 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 as=29 ad=29 ps=200.58 pd=200.58
xm1d d1 y s1 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 as=29 ad=29 ps=200.58 pd=200.58
xm2a o xs s2 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 as=29 ad=29 ps=200.58 pd=200.58
xm2b o xs s2 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 as=29 ad=29 ps=200.58 pd=200.58
xm2c o xs s2 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 as=29 ad=29 ps=200.58 pd=200.58
xm2d o xs s2 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 as=29 ad=29 ps=200.58 pd=200.58
* light degeneration to a common tail: 130 Ohm a side, gm R near 0.2; the tail's noise is common mode
xrs1 s1 t vss sky130_fd_pr__res_high_po w=5.73 l=1
xrs2 s2 t vss sky130_fd_pr__res_high_po w=5.73 l=1
* tail, 32 nb units: 160 uA
xmt1 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt2 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt3 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt4 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt5 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt6 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt7 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt8 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt9 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt10 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt11 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt12 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt13 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt14 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt15 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt16 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt17 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt18 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt19 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt20 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt21 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt22 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt23 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt24 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt25 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt26 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt27 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt28 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt29 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt30 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt31 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt32 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* mirror load, lvt 64/1 um degenerated by 1.8 kOhm (0.15 V): half the bare mirror's noise gm, twice its r_o
xrm3 vdd m3 vss sky130_fd_pr__res_high_po w=1 l=1
xrm4 vdd m4 vss sky130_fd_pr__res_high_po w=1 l=1
xm3a d1 d1 m3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
xm3b d1 d1 m3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
xm4a o d1 m4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
xm4b o d1 m4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* dominant pole with a lead zero
xco oz vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrz o oz vss sky130_fd_pr__res_high_po w=0.35 l=0.8
.ends vccs_pair_lg

* copies fed apart, with bias lines of their own, so that they leave the cell's figures alone
vsupc vddc 0 {vdd}
xbiasc vddb vss vctlb nbc pbc ntc bias
* copy B: as vccs_gnd, the buffer's drains on the rails; x = n3 loaded as in the gic with n5 and p quiet:
* R2 (X / a) to p and R3 (a X) to n4, 0.4 X in all, and C3
vyb yb 0 dc {vdd/2}
xpb yb xb ob vddc vss nbc vccs_pair_lg
xbb ob xb vddc vss vddc vss nbc pbc cabuf
rlb xb vcm 800
xclb xb vcm sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
* copy A: drains held at the cell's dn and dp (set from its operating point below), x loaded as the gic
* loads n6 above f0: R6 to vcm, and C5 to n5, which R4 ties to n4 (taken as quiet) and nothing else holds.
* The regulated cascodes' input impedance is left out: a loop estimate for A, exact in structure for B.
vyc yc 0 dc {vdd/2}
vdnc dnc 0 dc {vdd-0.3}
vdpc dpc 0 dc 0.4
xpc yc xc oc vddc vss nbc vccs_pair_lg
xbc oc xc dnc dpc vddc vss nbc pbc cabuf
rlc xc vcm 4k
xc5c xc n5c c5
rlc4 n5c vcm 4k
cwc xc 0 400f
iinj 0 xpb.xs dc 0 ac 0
iinjc 0 xpc.xs dc 0 ac 0

* KLU: the same answers as the default solver (z THD at 140 mV within 0.001 dB, tt)
.options klu

.control
* const-plot vectors, made before any analysis so that they outlive every plot
let vc_vdd = 0
let vc_lo = 0
let vc_hi = 0
let vc_mid = 0
let vc_ilo = 0
let vc_im = 0
let vc_iz = 0
let vc_ok = 0
let vc_n = 0
let vc_gerr = 0
let vc_lag = 0
let vc_zg = 0
let vc_zp = 0
let vc_zg0 = 0
let vc_idd = 0
let vc_gm = 0
let vc_gm2 = 0
let vc_bw = 0
let vc_rz = 0
let vc_zx = 0
let vc_dnv = 0
let vc_dpv = 0
let vc_cpy = 0
let lg_t0 = 0
let lg_fu = 0
let lg_pm = 0
let lg_t0a = 0
let lg_fua = 0
let lg_pma = 0
let lg_t0b = 0
let lg_fub = 0
let lg_pmb = 0
let vc_x = 0
let vc_r = 0
let vc_fp = 0
let vc_fn = 0
let vc_lo = 0
let vc_hi = 0
let ov_lo = 0
let ov_hi = 0
let ov_glo = 0
let ov_ghi = 0
let ov_vlo = 0
let ov_vhi = 0
let ov_k = 0
let ov_a = 0
let ov_thd = 0
let ov_thz = 0
let ov_ix = 0
let ov_up = 0
let ov_dn = 0
let ov_cp = 0
let ov_cn = 0
let ov_tz0 = 0
let ov_cu = 0
let ov_cd = 0
let ov_h = 0
let ov_m = 0
let vc_thd = 0
op
let vc_vdd = v(vdd)
destroy all

* X at this corner, from one Ct unit; R6, R3, R4 = 2 X, copy B's load 0.4 X
alter @vc[acmag] = 1
ac lin 1 2meg 2meg
let vc_x = 1/(2*pi*2e6*32*abs(imag(i(vc)))/(2*pi*2e6))
destroy all
alter @vc[acmag] = 0
let vc_r = 2*vc_x
alter r6 = $&vc_r
alter ro6 = $&vc_r
alter r3 = $&vc_r
alter r4 = $&vc_r
alter rlc = $&vc_r
alter rlc4 = $&vc_r
let vc_r = 0.4*vc_x
alter rlb = $&vc_r
echo "info: X = $&vc_x Ohm"

* trim search: I(z) rises as tr falls (more trim current into dn); tr from vss to vdd, as the servo can drive it
let vc_lo = 0
let vc_hi = vc_vdd
alter vtr dc = $&vc_lo
op
let vc_ilo = i(vz)
alter vtr dc = $&vc_hi
op
let vc_iz = i(vz)
if vc_ilo * vc_iz < 0
  let vc_ok = 1
* 18 halvings of up to 1.98 V: under 8 uV
  while vc_n < 18
    let vc_mid = (vc_lo + vc_hi)/2
    alter vtr dc = $&vc_mid
    op
    let vc_im = i(vz)
    if vc_im * vc_ilo > 0
      let vc_lo = vc_mid
    else
      let vc_hi = vc_mid
    end
    let vc_n = vc_n + 1
  end
  let vc_mid = (vc_lo + vc_hi)/2
else
* no null within reach: trim off, and the residual is printed
  let vc_mid = vc_vdd
end
alter vtr dc = $&vc_mid
op
let vc_iz = i(vz)*1e6
let vc_itr = abs(@m.xa.xmtr.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let vc_idd = -i(vsup)*1e6
let vc_dn = v(vdd) - v(xa.dn)
let vc_dp = v(xa.dp)
let vc_os = 1000*(v(x) - v(y))
let vc_dnv = v(xa.dn)
let vc_dpv = v(xa.dp)
* the folds' DC currents of copy Ao: PMOS units and trim source into dn, NMOS units out of dp
let vc_fp = abs(@m.xo.xmtr.msky130_fd_pr__pfet_01v8_lvt[id])
foreach vc_u 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let vc_fp = vc_fp + abs(@m.xo.xmp{$vc_u}.msky130_fd_pr__pfet_01v8_lvt[id])
end
let vc_fn = 0
foreach vc_u 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let vc_fn = vc_fn + abs(@m.xo.xmn{$vc_u}.msky130_fd_pr__nfet_01v8[id])
end
let ov_h = 1e6*vc_fp
echo "info: PMOS fold into dn $&ov_h uA"
let ov_h = 1e6*vc_fn
echo "info: NMOS fold out of dp $&ov_h uA"
if vc_ok
  echo "trim: tr $&vc_mid V, trim current $&vc_itr uA, z residual $&vc_iz uA"
else
  echo "trim: no null between tr = vss and vdd; trim off, z residual $&vc_iz uA"
end
echo "info: dn $&vc_dn V below vdd, dp $&vc_dp V, x offset $&vc_os mV"
destroy all

* the copies' drains where the cell's are
alter vdnc dc = $&vc_dnv
alter vdpc dc = $&vc_dpv
op
let vc_cpy = 1000*(v(xc) - v(x))
echo "info: copy A's x differs from the cell's by $&vc_cpy mV; copy B's x sits at $&v(xb) V"
destroy all

* small signal: follower gain at 10 Hz and 2 MHz, transconductance y -> z, z over x current
ac lin 1 10 10
let vc_gerr = (mag(v(x)/v(y)) - 1)*100
let vc_zg0 = mag(i(vz)/i(vlx))
let vc_gm = 1e6*mag(i(vz)/v(y))
destroy all
ac lin 1 2meg 2meg
let vc_lag = -180/pi*ph(v(x)/v(y))
let vc_zg = mag(i(vz)/i(vlx))
let vc_zp = 180/pi*ph(-i(vz)/i(vlx))
let vc_gm2 = 1e6*mag(i(vz)/v(y))
echo "info: z transfer at 10 Hz $&vc_zg0, transconductance at 2 MHz $&vc_gm2 uS"
destroy all
* closed-loop bandwidth y -> x: -3 dB from the 10 kHz level
ac dec 40 10k 3g
let hdb = db(v(x)/v(y))
let hlim = hdb[0] - 3
let nup = mean(hdb gt hlim)*length(hdb)
if nup < length(hdb)
  let k0 = nup - 1
  let fr = (hdb[k0] - hlim)/(hdb[k0] - hdb[nup])
  let vc_bw = real(frequency[k0]*exp(ln(frequency[nup]/frequency[k0])*fr))/1e6
  let pk = vecmax(hdb) - hdb[0]
  echo "info: y -> x peaking $&pk dB"
else
  echo "info: y -> x stays within 3 dB up to 3 GHz"
  let vc_bw = 3000
end
destroy all
* output resistance at z (y quiet, 1 V across z) and closed-loop impedance at x (1 A into x) at 10 Hz
alter @vy[acmag] = 0
alter @vz[acmag] = 1
ac lin 1 10 10
let vc_rz = 1e-3/mag(i(vz))
destroy all
alter @vz[acmag] = 0
alter @ixt[acmag] = 1
ac lin 1 10 10
let vc_zx = mag(v(x))
alter @ixt[acmag] = 0
alter @vy[acmag] = 1
destroy all

* loop gain of the copies: Middlebrook double injection at xm2's gate xs
* Tv = -v(x)/v(xs) with the probe driven; Ti = iy/(1 - iy), iy the current returned through the probe
* T = (Tv Ti - 1)/(Tv + Ti + 2); unity crossing and margin by interpolation; margin 0 below 20 dB
alter @vy[acmag] = 0
save xb xpb.xs v.xpb.vlp#branch xc xpc.xs v.xpc.vlp#branch
foreach lgk 1 2
  if $lgk eq 1
    set cp = b
  else
    set cp = c
  end
  alter @v.xp{$cp}.vlp[acmag] = 1
  ac dec 40 10k 3g
  let tv = -v(x{$cp})/v(xp{$cp}.xs)
  set pv = "$curplot"
  alter @v.xp{$cp}.vlp[acmag] = 0
  if $lgk eq 1
    alter @iinj[acmag] = 1
  else
    alter @iinjc[acmag] = 1
  end
  ac dec 40 10k 3g
  let iy = -v.xp{$cp}.vlp#branch
  let ti = iy/(1 - iy)
  let tv = {$pv}.tv
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let lg_t0 = tdb[0]
  let nup = mean(tdb gt 0)*length(tdb)
  if nup > 0 and nup < length(tdb) and lg_t0 > 20
    let k0 = nup - 1
    let fr = tdb[k0]/(tdb[k0] - tdb[nup])
    let lg_fu = real(frequency[k0]*exp(ln(frequency[nup]/frequency[k0])*fr))/1e6
    let lg_pm = 180 + tph[k0] + (tph[nup] - tph[k0])*fr
  else
    let lg_fu = 0
    let lg_pm = 0
  end
  if $lgk eq 1
    alter @iinj[acmag] = 0
    let lg_t0b = lg_t0
    let lg_fub = lg_fu
    let lg_pmb = lg_pm
  else
    alter @iinjc[acmag] = 0
    let lg_t0a = lg_t0
    let lg_fua = lg_fu
    let lg_pma = lg_pm
  end
  destroy all
end
alter @vy[acmag] = 1
delete all

* distortion and overload: Ao's z current and x at tone level A = ratio x 140 mV; 1 us raise, 3 us to
* settle, DFT over the next 4 periods (4 to 6 us), harmonics 2 to 7; steps of at most 1 ns (0.5 ns read the
* same z THD at 140 mV within 0.001 dB, tt, in 1.45 times the time). The ratio is bisected in log between
* 1/4 and 4, six steps; the first step is the test level itself, whose figures are kept. ov_glo and ov_ghi
* hold THD + 40 dB at the bracket's ends once each has been simulated.
save x xo6 vzo#branch @m.xo.xbuf.xmup.msky130_fd_pr__nfet_03v3_nvt[id] @m.xo.xbuf.xmdn1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xo.xbuf.xmdn2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xo.xbuf.xmdn3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xo.xbuf.xmdn4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xo.xmcp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xo.xmcn1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xo.xmcn2.msky130_fd_pr__nfet_03v3_nvt[id] @m.xo.xmcn3.msky130_fd_pr__nfet_03v3_nvt[id] vlx#branch
let ov_lo = ln(0.25)
let ov_hi = ln(4)
let ov_k = 0
while ov_k < 6
  let ov_m = (ov_lo + ov_hi)/2
  let ov_a = 0.14*exp(ov_m)
  alter vamp dc = $&ov_a
  tran 1n 6u 4u 1n
  linearize
  let t = time
* drop the last sample so the window holds whole periods only
  let w = t lt 5.99975e-6
  let ph1 = 2*pi*2e6*t
  let y1 = v(x) - mean(v(x))
  let y2 = vzo#branch - mean(vzo#branch)
  foreach ov_q 1 2
    let y = y$ov_q
    let a1 = mean(w*y*cos(ph1))
    let b1 = mean(w*y*sin(ph1))
    let ov_h = 0
    let vc_k = 2
    while vc_k < 8
      let ak = mean(w*y*cos(vc_k*ph1))
      let bk = mean(w*y*sin(vc_k*ph1))
      let ov_h = ov_h + ak^2 + bk^2
      let vc_k = vc_k + 1
    end
    if $ov_q = 1
        let ov_thd = 10*log10(ov_h/(a1^2 + b1^2))
    else
      let ov_thz = 10*log10(ov_h/(a1^2 + b1^2))
    end
  end
  let iup = @m.xo.xbuf.xmup.msky130_fd_pr__nfet_03v3_nvt[id]
  let idn = abs(@m.xo.xbuf.xmdn1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xbuf.xmdn2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xbuf.xmdn3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xbuf.xmdn4.msky130_fd_pr__pfet_01v8_lvt[id])
  let icp = abs(@m.xo.xmcp.msky130_fd_pr__pfet_01v8_lvt[id])
  let icn = abs(@m.xo.xmcn1.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xo.xmcn2.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xo.xmcn3.msky130_fd_pr__nfet_03v3_nvt[id])
  let ov_cp = vecmin(w*icp + (1 - w)*1)*1e6
  let ov_cn = vecmin(w*icn + (1 - w)*1)*1e6
  let ov_up = vecmax(w*iup)*1e6
  let ov_dn = vecmax(w*idn)*1e6
  let vc_k = exp(ov_m)
  echo "info overload: A = $&vc_k x 140 mV, z THD $&ov_thz dB, x THD $&ov_thd dB, pull-up peak $&ov_up uA, pull-down peak $&ov_dn uA, least cascode current PMOS $&ov_cp uA, NMOS $&ov_cn uA"
  if ov_k = 0
    let vc_thd = ov_thd
    let ov_tz0 = ov_thz
    let ov_ix = vecmax(w*abs(vlx#branch - mean(vlx#branch)))*1e6
    let ov_cu = vc_fp/(ov_up*1e-6)
    let ov_cd = vc_fn/(ov_dn*1e-6)
  end
  if ov_thz < -40
    let ov_lo = ov_m
    let ov_glo = ov_thz + 40
    let ov_vlo = 1
  else
    let ov_hi = ov_m
    let ov_ghi = ov_thz + 40
    let ov_vhi = 1
  end
  destroy all
  let ov_k = ov_k + 1
end
* the -40 dB crossing, linear in dB against log level, between two simulated ends; else the midpoint
if ov_vlo and ov_vhi
  let ov_m = exp(ov_lo + (ov_hi - ov_lo)*ov_glo/(ov_glo - ov_ghi))
else
  let ov_m = exp((ov_lo + ov_hi)/2)
end

echo "gm_us = $&vc_gm"
echo "gain_err_pct = $&vc_gerr"
echo "bw_mhz = $&vc_bw"
echo "rout_z_kohm = $&vc_rz"
echo "zout_x_ohm = $&vc_zx"
echo "loop_a_db = $&lg_t0a"
echo "loop_a_fu_mhz = $&lg_fua"
echo "loop_a_pm_deg = $&lg_pma"
echo "loop_b_db = $&lg_t0b"
echo "loop_b_fu_mhz = $&lg_fub"
echo "loop_b_pm_deg = $&lg_pmb"
echo "lag_2m_deg = $&vc_lag"
echo "z_gain = $&vc_zg"
echo "z_phase_deg = $&vc_zp"
echo "idd_ua = $&vc_idd"
echo "thd_dbc = $&vc_thd"
echo "vtr_v = $&vc_mid"
echo "iz_resid_ua = $&vc_iz"
echo "thd_z_dbc = $&ov_tz0"
echo "ix_pk_ua = $&ov_ix"
echo "clip_up_ratio = $&ov_cu"
echo "clip_dn_ratio = $&ov_cd"
echo "overload_ratio = $&ov_m"
.endc
.end

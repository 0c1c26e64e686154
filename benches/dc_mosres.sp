* dc_mosres: MOS resistor unit with its two level-shift followers: resistance and distortion
* Tuning: Itune (ibt into a copy of a follower's sink, four nfet_01v8 W = 2 um, L = 2 um units, so each
* follower's sink carries ibt) is bisected with mismatch off until the unit, 10 mV across it at vcm and
* both halves on, reads X = 1/(2 pi 2 MHz Ct), Ct being 32 MIM units of 25 x 25 um at this corner.
* Distortion: node a carries 140 mV peak (one tone at 2 MHz, or two of 70 mV at 1.95 and 2.05 MHz, the IM3
* test's peak), node b stays at vcm. Two copies of the unit run side by side: one with its two real
* followers, each gate also loaded by 0.7 pF (two more units' gate buses), and one whose gates are
* ideal followers, g = node + the real follower's shift low-passed at 0.16 Hz, so the same DC shift
* with no signal in it. The unit's current is read in the source of node b.
* Prints:
*   itune_ua                   tuned Itune
*   r_unit_kohm                the unit's resistance there (= X)
*   r_half_ratio               its resistance with half 2 off (en low) over r_unit
*   r_lo_kohm, r_hi_kohm       its resistance at Itune x 0.3 and x 2
*   hd3_real_dbc, hd3_ideal_dbc   third harmonic of the current, one 140 mV tone, DFT over 4 periods
*   hd2_real_dbc               second harmonic of the same, real followers
*   hd2_bal_dbc                second harmonic of the current with the same 140 mV peak across the unit
*                              driven balanced (a up and b down by 70 mV peak about vcm), real followers:
*                              the Tsividis pairs' even-order cancellation, which one terminal at vcm hides
*                              behind the body effect of the moving common mode
*   im3_real_dbc, im3_ideal_dbc   larger third-order product (1.85 or 2.15 MHz) over the smaller tone,
*                              DFT over one 20 us period of the pair (after 2 us)
* A unit that cannot reach X with Itune in 0.3 .. 100 uA prints itune_ua = 0 and 0 for every dBc figure.
vsup vdd 0 {vdd}
vgnd vss 0 0

* bias lines: ideal references into the lines' unit devices (bench only)
ibn vdd nb 5u
xdn nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibp pb vss 5u
xdp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
ibt vdd nt 16u
xdt1 nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdt2 nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdt3 nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdt4 nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* capacitance of one Ct unit
vc cx 0 dc 0 ac 0
xc1 cx 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* real followers; tone sources off for the DC and tuning runs (alter sets their amplitudes)
va a1 0 dc {vdd/2} sin({vdd/2} 0 1.95meg)
va2 a a1 dc 0 sin(0 0 2.05meg)
vb b 0 dc {vdd/2} sin({vdd/2} 0 2meg)
ven en 0 {vdd}
xu a b ga gb en vdd vss mosres
xla a ga vdd vss nb pb nt lsfol
xlb b gb vdd vss nb pb nt lsfol
cga ga 0 0.7p
cgb gb 0 0.7p

* ideal followers: the node plus the real shift, low-passed (1 MOhm, 1 uF)
vi ai1 0 dc {vdd/2} sin({vdd/2} 0 1.95meg)
vi2 ai ai1 dc 0 sin(0 0 2.05meg)
vib bi 0 dc {vdd/2}
xui ai bi gai gbi en vdd vss mosres
bsa sa 0 v = v(ga) - v(a)
rsa sa sal 1meg
csa sal 0 1u
bsb sb 0 v = v(gb) - v(b)
rsb sb sbl 1meg
csb sbl 0 1u
bga gai 0 v = v(ai) + v(sal)
bgb gbi 0 v = v(bi) + v(sbl)

.control
* const-plot vectors, made before any analysis so that they outlive every plot
let dm_vcm = 0
let dm_vdd = 0
let dm_x = 0
let dm_lo = 0.3e-6
let dm_hi = 100e-6
let dm_mid = 0
let dm_r = 0
let dm_k = 0
let dm_ok = 0
let dm_it = 0
let dm_ru = 0
let dm_rr = 0
let dm_rl = 0
let dm_rh = 0
let dm_v = 0
let dm_h3r = 0
let dm_h3i = 0
let dm_h2r = 0
let dm_h2b = 0
let dm_m3r = 0
let dm_m3i = 0
let dm_c = 0
let dm_s = 0
let dm_f1 = 0
let dm_f2 = 0
let dm_f3 = 0
let dm_f4 = 0
let dm_p = 0

* tuning with mismatch off
alterparam MC_MM_SWITCH = 0
reset
op
let dm_vcm = v(vdd)/2
let dm_vdd = v(vdd)
destroy all
alter @vc[acmag] = 1
ac lin 1 2meg 2meg
let dm_x = 1/(2*pi*2e6*32*abs(imag(i(vc)))/(2*pi*2e6))
destroy all
alter @vc[acmag] = 0
let dm_v = dm_vcm + 0.01
alter vb dc = $&dm_v
alter ibt dc = $&dm_lo
op
let dm_ok = 0.01/abs(i(vb)) gt dm_x
destroy all
alter ibt dc = $&dm_hi
op
let dm_ok = dm_ok and (0.01/abs(i(vb)) lt dm_x)
destroy all
if dm_ok
  while dm_k < 24
    let dm_mid = sqrt(dm_lo*dm_hi)
    alter ibt dc = $&dm_mid
    op
    let dm_r = 0.01/abs(i(vb))
    if dm_r > dm_x
      let dm_lo = dm_mid
    else
      let dm_hi = dm_mid
    end
    destroy all
    let dm_k = dm_k + 1
  end
  let dm_it = dm_mid*1e6
  alter ibt dc = $&dm_mid
  op
  let dm_ru = 0.01/abs(i(vb))/1000
  destroy all
  alter ven dc = 0
  op
  let dm_rr = 0.01/abs(i(vb))/1000/dm_ru
  destroy all
  alter ven dc = $&dm_vdd
  let dm_v = 0.3*dm_mid
  alter ibt dc = $&dm_v
  op
  let dm_rl = 0.01/abs(i(vb))/1000
  destroy all
  let dm_v = 2*dm_mid
  alter ibt dc = $&dm_v
  op
  let dm_rh = 0.01/abs(i(vb))/1000
  destroy all
  alter ibt dc = $&dm_mid
  alter vb dc = $&dm_vcm
  alter vib dc = $&dm_vcm

  option reltol=1e-5 abstol=1e-13 vntol=1e-8
* one tone, 140 mV peak at 2 MHz: after 2 us, DFT over the next 4 periods
  alter @va[sin] = [ $&dm_vcm 0.14 2meg ]
  alter @vi[sin] = [ $&dm_vcm 0.14 2meg ]
  save vb#branch vib#branch
  tran 0.25n 4u 2u 0.25n
  linearize vb#branch vib#branch
  let t = time
  let w = t lt 3.99985e-6
  let ph = 2*pi*2e6*t
  let y1 = vb#branch
  let y2 = vib#branch
  foreach dm_q 1 2
    let y = y$dm_q
    let dm_c = mean(w*y*cos(ph))
    let dm_s = mean(w*y*sin(ph))
    let dm_f1 = dm_c^2 + dm_s^2
    let dm_c = mean(w*y*cos(2*ph))
    let dm_s = mean(w*y*sin(2*ph))
    let dm_f2 = dm_c^2 + dm_s^2
    let dm_c = mean(w*y*cos(3*ph))
    let dm_s = mean(w*y*sin(3*ph))
    let dm_f3 = dm_c^2 + dm_s^2
    if $dm_q = 1
      let dm_h3r = 10*log10(dm_f3/dm_f1)
      let dm_h2r = 10*log10(dm_f2/dm_f1)
    else
      let dm_h3i = 10*log10(dm_f3/dm_f1)
    end
  end
  destroy all

* balanced: 70 mV peak at a and its inverse at b, 140 mV peak across the unit; DFT as above
  alter @va[sin] = [ $&dm_vcm 0.07 2meg ]
  alter @vb[sin] = [ $&dm_vcm -0.07 2meg ]
  save vb#branch
  tran 0.25n 4u 2u 0.25n
  linearize vb#branch
  let t = time
  let w = t lt 3.99985e-6
  let ph = 2*pi*2e6*t
  let y = vb#branch
  let dm_c = mean(w*y*cos(ph))
  let dm_s = mean(w*y*sin(ph))
  let dm_f1 = dm_c^2 + dm_s^2
  let dm_c = mean(w*y*cos(2*ph))
  let dm_s = mean(w*y*sin(2*ph))
  let dm_f2 = dm_c^2 + dm_s^2
  let dm_h2b = 10*log10(dm_f2/dm_f1)
  destroy all
  alter @vb[sin] = [ $&dm_vcm 0 2meg ]

* two tones of 70 mV at 1.95 and 2.05 MHz: after 2 us, DFT over 20 us
  alter @va[sin] = [ $&dm_vcm 0.07 1.95meg ]
  alter @va2[sin] = [ 0 0.07 2.05meg ]
  alter @vi[sin] = [ $&dm_vcm 0.07 1.95meg ]
  alter @vi2[sin] = [ 0 0.07 2.05meg ]
  save vb#branch vib#branch
  tran 0.5n 22u 2u 0.5n
  linearize vb#branch vib#branch
  let t = time - 2e-6
  let w = t lt 19.9999e-6
  let y1 = vb#branch
  let y2 = vib#branch
  foreach dm_q 1 2
    let y = y$dm_q
    let ph = 2*pi*1.95e6*t
    let dm_c = mean(w*y*cos(ph))
    let dm_s = mean(w*y*sin(ph))
    let dm_f1 = dm_c^2 + dm_s^2
    let ph = 2*pi*2.05e6*t
    let dm_c = mean(w*y*cos(ph))
    let dm_s = mean(w*y*sin(ph))
    let dm_f2 = dm_c^2 + dm_s^2
    let ph = 2*pi*1.85e6*t
    let dm_c = mean(w*y*cos(ph))
    let dm_s = mean(w*y*sin(ph))
    let dm_f3 = dm_c^2 + dm_s^2
    let ph = 2*pi*2.15e6*t
    let dm_c = mean(w*y*cos(ph))
    let dm_s = mean(w*y*sin(ph))
    let dm_f4 = dm_c^2 + dm_s^2
    let dm_p = 10*log10(0.5*(dm_f3 + dm_f4 + abs(dm_f3 - dm_f4))/(0.5*(dm_f1 + dm_f2 - abs(dm_f1 - dm_f2))))
    if $dm_q = 1
      let dm_m3r = dm_p
    else
      let dm_m3i = dm_p
    end
  end
  destroy all
  option reltol=1e-3 abstol=1e-12 vntol=1e-6
  echo "info tuned: X = $&dm_x Ohm"
else
  echo "info tuned: X = $&dm_x Ohm not reached with Itune in 0.3 .. 100 uA"
end
echo "itune_ua = $&dm_it"
echo "r_unit_kohm = $&dm_ru"
echo "r_half_ratio = $&dm_rr"
echo "r_lo_kohm = $&dm_rl"
echo "r_hi_kohm = $&dm_rh"
echo "hd3_real_dbc = $&dm_h3r"
echo "hd3_ideal_dbc = $&dm_h3i"
echo "hd2_real_dbc = $&dm_h2r"
echo "hd2_bal_dbc = $&dm_h2b"
echo "im3_real_dbc = $&dm_m3r"
echo "im3_ideal_dbc = $&dm_m3i"
.endc
.end

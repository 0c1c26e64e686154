* bias: constant-gm beta-multiplier reference with start-up, and vctl to tuning-current converter
* nb: nfet_01v8 W=2 L=2 unit sinks Iref; pb: pfet_01v8_lvt W=8 L=2 unit sources Iref;
* nt: four nfet_01v8 W=2 L=2 units in parallel sink Itune(vctl), a level-shift follower's sink
.subckt bias vdd vss vctl nb pb nt

*** beta multiplier, Iref = 4.9 uA at tt, and its copies into the nb and pb units
* Every nb unit and VCCS fold copies this current, so the core's mismatch moves the folds together, and
* the folds' current moves f0 (0.27 % for 3 mV on nb at ss_cold, schematic). Iref = dV/R with
* dV = Vov1 (1 - 1/sqrt(K)): an offset d between the core's devices moves Iref by about 2 d / dV, 22 % in
* one sample of 2/2 and 8/2 units. Each core device is a unit's W/L on nine times its area (W and L three
* times), which keeps Iref's inversion level, and so its spread over the corners, and cuts d by three.
* M1c, the core's diode: W/L = 6/6, 0.56 mV of Vt mismatch (3.4 mV um over 36 um^2)
xm1c nc nc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
* M2 = 4 devices as M1c: K = 4, gm*R = 2*(1-1/sqrt(K)) = 1
xm2a pbc nc ns vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm2b pbc nc ns vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm2c pbc nc ns vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm2d pbc nc ns vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
* Rb about 17.5 kOhm, 17.0 um of high_po: Iref 4.9 uA at tt, 3.6 at ss_cold, 4.8 at ss_hot, 7.0 at ff_hot
* (dc_bias, nb probe). IM3 at ss_hot, where VCCS A's pull-up runs short of drain room, sets it: at 16.5 um
* (Iref 5.0 uA there) IM3 read -39.8 dBc, at 17.0 um -40.25 (extracted core); less current also raises q_2m
* at ff_hot (3.653 at 16.7 um, 3.669 at 17.0 um)
xrb ns vss vss sky130_fd_pr__res_high_po w=0.35 l=17.0
* PMOS mirror, W/L = 24/6: 0.91 mV of lvt Vt mismatch (10.9 mV um over 144 um^2) where an 8/2 unit has 2.7
xm3 pbc pbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm4 nc pbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58
* The lines are copied into diodes of the units' own size: a unit's Vt at L = 2 um is not the core's at
* L = 6 um, and a pb unit on the core's gate carried 2 to 16 % more than Iref (dc_bias, iref_p_ua).
* the copy into M1, the nb unit itself as a diode
xm7 nbc pbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58
xm1 nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* the copy into M9, the pb unit itself as a diode; M8 is M1c's copy (its mismatch moves only pb, whose
* lever on f0 is 0.04 % for 3 mV)
xm8 pbd nc vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
xm9 pbd pbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

*** start-up: x high while nb is low, then only the weak pull-up conducts
* pull-up L = 8 um, gate on nb: tens of nA once started (the L = 20 um bin fails with mismatch at ss)
xms1 x nbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
* sense, overrides pull-up once nb passes Vth
xms2 x nbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* kick: pulls pb low from the zero state, the core's node and the filtered line, whose MIM holds it at
* vdd while vdd ramps
xms3 pbc x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms4 pb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

*** low-pass on nb and pb
* The VCCS fold sources copy these lines 16 times; unfiltered, the core's noise sets the filter's noise.
* Above its pole an RC passes 4kT/(R (2 pi f C)^2) of its resistor's noise.
* nb: 140 kOhm and 29 pF, 32 to 42 kHz over the corners (dc_bias, pole_nb_khz)
xrfn nbc nb vss sky130_fd_pr__res_high_po w=0.35 l=140
* four nfet_01v8 W = 100 um, L = 10 um: nb = 0.77 V, 0.2 V above Vt, 7.1 to 7.4 pF each at every corner
xcn1 vss nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58
xcn2 vss nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58
xcn3 vss nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58
xcn4 vss nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58
* pb: 600 kOhm and 10.3 pF of MIM, 17 to 26 kHz over the corners (dc_bias, pole_pb_khz)
* MIM, not PMOS: pb sits 0.58 to 0.81 V below vdd, near the PMOS threshold, where a PMOS capacitor is
* depleted (2 pF of a 100 x 10 um pfet_01v8, not 8). Referred to vdd: the mirrors stay off while vdd ramps.
* A large R at a small C: quieter above the pole than the 100 kOhm it replaces, and the core starts
* against 10 pF, not 20 (with 20.6 pF and 220 kOhm the core took 60 us to settle at tt).
xrfp pbd pb vss sky130_fd_pr__res_high_po w=0.35 l=600
* four m3_1 units under four m3_2 units, 25 x 25 um each: 10.3 pF on 2500 um^2
xcp1 vdd pb sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp2 vdd pb sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp3 vdd pb sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcp4 vdd pb sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcq1 vdd pb sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xcq2 vdd pb sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xcq3 vdd pb sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xcq4 vdd pb sky130_fd_pr__cap_mim_m3_2 w=25 l=25

*** vctl to tuning current
* Itune = 2 I(pd) = 2 [(0.6 vctl - Vgs(xmf))/Rc + I(floor)]. The native follower's Vgs puts the curve's
* foot near vctl = 0.25 V, which centres the tuned points of all corners in 0.4..1.4 V; the current through
* Rc sets Itune to about 1 %, since every device that is not a resistor works at a large overdrive or
* across a large voltage.
* divider, 10 units of 50 kOhm: tap at 0.6 vctl, 3 uA at 1.5 V; W*L = 154 um^2 a unit for the tap ratio
xd0 vctl d1 vss sky130_fd_pr__res_high_po w=1 l=154
xd1 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=154
xd2 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=154
xd3 d3 t6 vss sky130_fd_pr__res_high_po w=1 l=154
xd4 t6 d5 vss sky130_fd_pr__res_high_po w=1 l=154
xd5 d5 d6 vss sky130_fd_pr__res_high_po w=1 l=154
xd6 d6 d7 vss sky130_fd_pr__res_high_po w=1 l=154
xd7 d7 d8 vss sky130_fd_pr__res_high_po w=1 l=154
xd8 d8 d9 vss sky130_fd_pr__res_high_po w=1 l=154
xd9 d9 vss vss sky130_fd_pr__res_high_po w=1 l=154
* follower: 5 V native, four W/L = 10/4 units (160 um^2), weak inversion; Vgs 0.1..0.2 V
xmf1 pd t6 sf vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmf2 pd t6 sf vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmf3 pd t6 sf vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmf4 pd t6 sf vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
* Rc 34 kOhm, W*L = 420 um^2: 0.2..0.3 V across it at the tuned points
xrc sf vss vss sky130_fd_pr__res_high_po w=2 l=173
* floor: a fifth follower unit on vfl, sharing sf: the pair passes the larger of the two levels, so
* Itune = 2 (vfl - Vgs)/Rc, about 0.1 V/Rc, while 0.6 vctl is below vfl (vctl under about 0.45 V), and the
* floor unit is off by 0.15 V or more at every tuned point, where the reference's mismatch would count.
* The floor unit and its diode are lvt, not native: a native diode (Vt -0.03 to +0.14 V) sits below its own
* Vdsat at ff at any size; lvt puts its Vds 0.4 V beyond it. Only the pair's own Vgs cancels in the floor.
xmf5 pd vfl sf vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
* vfl = Vgs of the floor unit's replica at Iref + Iref x 17 kOhm, from a pb unit; the replica's source sits
* on the resistor, about where sf sits at the floor (0.09..0.12 V), so the pair's body effect cancels too.
* l = 50 um: Itune(0.3 V) within -0.9..+3.8 % of the native floor's over the headroom corners
xmfp vfl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmfd vfl vfl vfs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrfl vfs vss vss sky130_fd_pr__res_high_po w=1 l=50
* PMOS mirror 1:1, pfet_01v8 (half the Vt mismatch of lvt), four W/L = 10/3.6 units a side (144 um^2),
* each side degenerated by 11 kOhm (0.1 V at the tuned current); gates on pg
xrd5 vdd s5 vss sky130_fd_pr__res_high_po w=2 l=48
xm5a pd pg s5 vdd sky130_fd_pr__pfet_01v8 w=20 l=3.6 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm5b pd pg s5 vdd sky130_fd_pr__pfet_01v8 w=20 l=3.6 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm5c pd pg s5 vdd sky130_fd_pr__pfet_01v8 w=20 l=3.6 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm5d pd pg s5 vdd sky130_fd_pr__pfet_01v8 w=20 l=3.6 as=5.8 ad=5.8 ps=40.58 pd=40.58
xrd6 vdd s6 vss sky130_fd_pr__res_high_po w=2 l=48
xm6a ntd pg s6 vdd sky130_fd_pr__pfet_01v8 w=20 l=3.6 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6b ntd pg s6 vdd sky130_fd_pr__pfet_01v8 w=20 l=3.6 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6c ntd pg s6 vdd sky130_fd_pr__pfet_01v8 w=20 l=3.6 as=5.8 ad=5.8 ps=40.58 pd=40.58
xm6d ntd pg s6 vdd sky130_fd_pr__pfet_01v8 w=20 l=3.6 as=5.8 ad=5.8 ps=40.58 pd=40.58
* level-shifted diode: pg follows pd one NMOS Vgs lower, so pd sits a Vgs above a plain diode's level
* and the follower keeps its Vds up to vctl = 1.5 V at 1.62 V
xml vdd pd pg vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* its sink: Iref at a quarter of an nb unit's W/L overdrive (Vdsat 0.09 to 0.14 V against 0.17 to 0.25 V),
* since pg falls to 0.19 V at vctl 1.5 V (ss, -20 C, low R); a pb unit into a local W/L = 8/2 diode
xmlp nlr pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmlr nlr nlr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmlb pg nlr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 0.8 pF on pd: dominant pole of that local loop, 55 deg or more
xcpd pd vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* nt diode: eight strings of four units (W/L = 1/2, 128 um^2): Itune = 2 I(pd), the stacks' body
* effect adds about 10 %; a string is one L = 8 um diode, its lower units in triode by design
xmt1a ntd ntd t1a vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt1b t1a ntd t1b vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt1c t1b ntd t1c vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt1d t1c ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt2a ntd ntd t2a vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt2b t2a ntd t2b vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt2c t2b ntd t2c vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt2d t2c ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt3a ntd ntd t3a vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt3b t3a ntd t3b vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt3c t3b ntd t3c vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt3d t3c ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt4a ntd ntd t4a vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt4b t4a ntd t4b vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt4c t4b ntd t4c vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt4d t4c ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt5a ntd ntd t5a vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt5b t5a ntd t5b vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt5c t5b ntd t5c vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt5d t5c ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt6a ntd ntd t6a vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt6b t6a ntd t6b vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt6c t6b ntd t6c vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt6d t6c ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt7a ntd ntd t7a vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt7b t7a ntd t7b vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt7c t7b ntd t7c vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt7d t7c ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt8a ntd ntd t8a vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt8b t8a ntd t8b vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt8c t8b ntd t8c vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt8d t8c ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xct ntd vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* nt low-pass, 100 kOhm into 29 pF: 43 kHz (ss_cold) to 50 kHz (ff_hot) with the followers' gates.
* Unfiltered, a vdd ripple at f0 reached ntd at 0.15 V/V through the mirror (pg lags vdd at 2 MHz), moved
* every follower's sink and so every resistor gate together, and the units' gate-channel capacitance put it
* on the filter's nodes: psrr_2m 4.4 dB at ff_hot, 12.3 dB with this filter. It also takes off the diodes'
* noise, 12 to 15 % of the 2 MHz band's. nt drives gates only, so no DC flows in the resistor and the
* followers still mirror the diode exactly. A 3.7 us time constant in the tuning path: a tuning loop with
* its crossover at a few kHz loses a few degrees. 100 kOhm's own noise on nt, 1.2 nV/rtHz at 2 MHz, is
* negligible; half the resistor on twice the capacitance gained 0.4 dB more for twice the area.
xrnt ntd nt vss sky130_fd_pr__res_high_po w=0.35 l=100
* four nfet_01v8 W = 100 um, L = 10 um, gate on nt (0.73 V at ff_hot, 0.81 V at ss_cold), inverted: about
* 7 pF each, three times a MIM's density
xcnt1 vss nt vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58
xcnt2 vss nt vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58
xcnt3 vss nt vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58
xcnt4 vss nt vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 as=29 ad=29 ps=200.58 pd=200.58
.ends bias

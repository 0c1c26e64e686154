* gic: grounded simulated inductor, two-VCCS immittance converter with imbalance a = 2
* L = C5 R2 R4 R6 / R3 = X^2 C5 with X = 1/(w0 Ct); R3 = R4 = R6 = a X, R2 = X / a, C5 = Ct = 40.5 pF.
* One unit Ru = X = 1.97 kOhm at 2 MHz (both halves on); en = 0 halves every unit for 1 MHz.
.subckt gic p vcm gp en vdd vss nb pb nt

* current sources
* A: n6 follows p, its x current is drawn from n4
xa p n6 n4 tr vdd vss nb pb vccs
* its DC offset servo
xsv n6 vcm tr vdd vss nb zservo
* B: n3 follows n5
xb n5 n3 vdd vss nb pb vccs_gnd

* R2 = Ru / 2: two units in parallel
xr2a p n3 gp g3 en vdd vss mosres
xr2b p n3 gp g3 en vdd vss mosres

* R3 = 2 Ru as four stages of two units in parallel, mid nodes m3a, m3, m3b: each stage sees a quarter
* of R3's swing, about 35 mV at the IM3 test's peak, against a 144 mV overdrive at ff, -20 C (two series
* units left 70 mV of triode margin there and read -39.9 dBc)
xr31a n3 m3a g3 gm3a en vdd vss mosres
xr31b n3 m3a g3 gm3a en vdd vss mosres
xr32a m3a m3 gm3a gm3 en vdd vss mosres
xr32b m3a m3 gm3a gm3 en vdd vss mosres
xr33a m3 m3b gm3 gm3b en vdd vss mosres
xr33b m3 m3b gm3 gm3b en vdd vss mosres
xr34a m3b n4 gm3b g4 en vdd vss mosres
xr34b m3b n4 gm3b g4 en vdd vss mosres
* C3 across R3: adds -a C3 / C5 to 1/Q_L, cancelling the followers' loss (mostly VCCS B's gain error,
* which enters as (a + 1/a) times it); a capacitance ratio, so it holds whatever the tuning and the range
* As a MIM plate it follows C5's corner, not that of the fixed capacitances whose loss it cancels, so Q
* follows the passives' corner by about +-12 % (signoff/pending, crossings rows)
* 3.47 pF (tt) in two plates: the four-stage resistors' gate-channel capacitance adds about 0.034 to 1/Q, the
* drawn core's wiring about 0.02 (2 MHz) to 0.03 (1 MHz range), the VCCS pairs' mirror loads, whose
* 0.36 kOhm degeneration lowers the follower loops' gain, about 0.006, and VCCS A's 24-unit folds with their
* wider cascodes about 0.004 (ss_cold) to 0.006 (ff_hot; from two trims of C3c); all cancelled here (extracted
* core). C3c 29.0 um puts q_2m 0.08 above 3.6 at ff_hot and 0.06 below 4.4 at ss, 1.98 V, 85 C
xc3 n3 n4 sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
xc3c n3 n4 sky130_fd_pr__cap_mim_m3_1 w=29.0 l=29.0
* C3b: the 1 MHz range carries more 1/Q_L than the 2 MHz range, so 0.54 pF (tt) more is switched across R3
* while en is low. In that range Q rises with the supply at slow transistors (by about 0.2 from 1.62 to
* 1.98 V), so 16.3 um centres q_1m over the locked corners and the slow ones at 1.98 V on the drawn core
xc3b n3 c3s sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
* transmission gate: 3.9 kOhm on at tt puts a pole near 80 MHz with 0.54 pF, but its channels near vcm
* are barely on at 1.62 V and -20 C (67 kOhm at ss_cold, a pole near 5 MHz): there C3b's branch lags and
* counts less, which lowers q_1m at ss_cold by 0.08 against an ideal switch (0.01 at ss_hot; schematic)
xc3n c3s enb n4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc3p c3s en n4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* R4 = 2 Ru, four stages as R3
xr41a n4 m4a g4 gm4a en vdd vss mosres
xr41b n4 m4a g4 gm4a en vdd vss mosres
xr42a m4a m4 gm4a gm4 en vdd vss mosres
xr42b m4a m4 gm4a gm4 en vdd vss mosres
xr43a m4 m4b gm4 gm4b en vdd vss mosres
xr43b m4 m4b gm4 gm4b en vdd vss mosres
xr44a m4b n5 gm4b g5 en vdd vss mosres
xr44b m4b n5 gm4b g5 en vdd vss mosres

* R6 = 2 Ru, four stages as R3: each stage sees a quarter of the port swing
xr61a n6 m6a g6 gm6a en vdd vss mosres
xr61b n6 m6a g6 gm6a en vdd vss mosres
xr62a m6a m6 gm6a gm6 en vdd vss mosres
xr62b m6a m6 gm6a gm6 en vdd vss mosres
xr63a m6 m6b gm6 gm6b en vdd vss mosres
xr63b m6 m6b gm6 gm6b en vdd vss mosres
xr64a m6b vcm gm6b gcm en vdd vss mosres
xr64b m6b vcm gm6b gcm en vdd vss mosres

* C5 = 40.5 pF, 16 stacked pairs: n5 on the shared middle plate (metal 4), shielded by the outer plates on
* n6, which carry the substrate parasitic where buffer A drives it
xc5a_1 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_1 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_2 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_2 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_3 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_3 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_4 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_4 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_5 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_5 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_6 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_6 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_7 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_7 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_8 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_8 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_9 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_9 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_10 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_10 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_11 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_11 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_12 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_12 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_13 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_13 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_14 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_14 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_15 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_15 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25
xc5a_16 n5 n6 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5b_16 n6 n5 sky130_fd_pr__cap_mim_m3_2 w=25 l=25

* level-shift followers, one a node
xfp p gp vdd vss nb pb nt lsfol
xf3 n3 g3 vdd vss nb pb nt lsfol
xfm3a m3a gm3a vdd vss nb pb nt lsfol
xfm3 m3 gm3 vdd vss nb pb nt lsfol
xfm3b m3b gm3b vdd vss nb pb nt lsfol
xf4 n4 g4 vdd vss nb pb nt lsfol
xfm4a m4a gm4a vdd vss nb pb nt lsfol
xfm4 m4 gm4 vdd vss nb pb nt lsfol
xfm4b m4b gm4b vdd vss nb pb nt lsfol
xf5 n5 g5 vdd vss nb pb nt lsfol
xf6 n6 g6 vdd vss nb pb nt lsfol
xfm6a m6a gm6a vdd vss nb pb nt lsfol
xfm6 m6 gm6 vdd vss nb pb nt lsfol
xfm6b m6b gm6b vdd vss nb pb nt lsfol
xfcm vcm gcm vdd vss nb pb nt lsfol

.ends gic

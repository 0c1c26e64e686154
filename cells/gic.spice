* gic: grounded simulated inductor, two-VCCS immittance converter with imbalance a = 2
* L = C5 R2 R4 R6 / R3 = X^2 C5 with X = 1/(w0 Ct); R3 = R4 = R6 = a X, R2 = X / a, C5 = Ct = 40.5 pF.
* One unit Ru = X = 1.97 kOhm at 2 MHz (both halves on); en = 0 halves every unit for 1 MHz.
.subckt gic p vcm gp en vdd vss nb pb nt

* current sources
* A: n6 follows p, its x current is drawn from n4
xa p n6 n4 tr en vdd vss nb pb vccs
* its DC offset servo
xsv n6 vcm tr vdd vss nb zservo
* B: n3 follows n5
xb n5 n3 vdd vss nb pb vccs_gnd

* R2 = Ru / 2: two units in parallel
xr2a p n3 gp g3 en vdd vss mosres
xr2b p n3 gp g3 en vdd vss mosres

* R3 = 2 Ru, mid node m3
xr3a n3 m3 g3 gm3 en vdd vss mosres
xr3b m3 n4 gm3 g4 en vdd vss mosres
* C3 across R3: adds -a C3 / C5 to 1/Q_L, cancelling the followers' loss (mostly VCCS B's gain error,
* which enters as (a + 1/a) times it); a capacitance ratio, so it holds whatever the tuning and the range
xc3 n3 n4 sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
* C3b: the 1 MHz range carries about 0.01 more 1/Q_L than the 2 MHz range, so 0.14 pF more is switched
* across R3 while en is low
xc3b n3 c3s sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
* transmission gate: a few kOhm against 0.33 pF is a pole near 100 MHz
xc3n c3s enb n4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc3p c3s en n4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* R4 = 2 Ru, mid node m4
xr4a n4 m4 g4 gm4 en vdd vss mosres
xr4b m4 n5 gm4 g5 en vdd vss mosres

* R6 = 2 Ru, mid node m6: each unit sees half of the port swing
xr6a n6 m6 g6 gm6 en vdd vss mosres
xr6b m6 vcm gm6 gcm en vdd vss mosres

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
xfm3 m3 gm3 vdd vss nb pb nt lsfol
xf4 n4 g4 vdd vss nb pb nt lsfol
xfm4 m4 gm4 vdd vss nb pb nt lsfol
xf5 n5 g5 vdd vss nb pb nt lsfol
xf6 n6 g6 vdd vss nb pb nt lsfol
xfm6 m6 gm6 vdd vss nb pb nt lsfol
xfcm vcm gcm vdd vss nb pb nt lsfol

.ends gic

* kalma_gyrator: tunable band-pass biquad, parallel resonator with a simulated inductor
* rng = 1: 2 MHz range, rng = 0: 1 MHz range; qsel = 1: Q = 8 in the 2 MHz range
.subckt kalma_gyrator vin vout vcm vctl rng qsel vdd vss

* bias and tuning current
xbias vdd vss vctl nb pb nt bias

* resonator: Rq = 4 Ru sets Q = Rq / X = 4, Ct = C5
xrq1 vin q1 gin gq1 enq vdd vss mosres
xrq2 q1 q2 gq1 gq2 enq vdd vss mosres
xrq3 q2 q3 gq2 gq3 enq vdd vss mosres
xrq4 q3 vout gq3 gout enq vdd vss mosres
xgic vout vcm gout en vdd vss nb pb nt gic

* Ct = 40.5 pF, 32 units matched to C5
xct1 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct2 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct3 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct4 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct5 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct6 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct7 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct8 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct9 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct10 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct11 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct12 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct13 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct14 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct15 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct16 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct17 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct18 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct19 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct20 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct21 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct22 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct23 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct24 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct25 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct26 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct27 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct28 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct29 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct30 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct31 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xct32 vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* followers of the Rq nodes
xfin vin gin vdd vss nb pb nt lsfol
xfq1 q1 gq1 vdd vss nb pb nt lsfol
xfq2 q2 gq2 vdd vss nb pb nt lsfol
xfq3 q3 gq3 vdd vss nb pb nt lsfol

* range and Q decode, static CMOS: en = rng, enq = rng and not qsel
xi1p rngb rng vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi1n rngb rng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi2p en rngb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2n en rngb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* nor(rngb, qsel)
xn1p nq rngb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2p enq qsel nq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn1n enq rngb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn2n enq qsel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* estimated wire loads until drawn
cw_out vout vss 100f
cw_in vin vss 50f
.ends kalma_gyrator

* Stand-in flat extraction of the gic in cells.spice, as the extractor writes it: devices renumbered,
* split into fingers with drain and source either way round, inner nets named by their instances.
.subckt gic p vcm gp en vdd vss nb pb nt
* VCCS A's pair: xm1 (gate p) as one finger, xm2a..d (gate n6, cut) one finger each
X0 xa_xpair_d1 p xa_xpair_s1 vss sky130_fd_pr__nfet_05v0_nvt ad=29 pd=200.58 as=29 ps=200.58 w=200 l=2
X1 xa_o n6 xa_xpair_s2 vss sky130_fd_pr__nfet_05v0_nvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=50 l=2
X2 xa_xpair_s2 n6 xa_o vss sky130_fd_pr__nfet_05v0_nvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=50 l=2
X3 xa_o n6 xa_xpair_s2 vss sky130_fd_pr__nfet_05v0_nvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=50 l=2
X4 xa_xpair_s2 n6 xa_o vss sky130_fd_pr__nfet_05v0_nvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=50 l=2
X5 xa_xpair_t nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
* VCCS B's pair
X6 xb_xpair_s1 n5 xb_xpair_d1 vss sky130_fd_pr__nfet_05v0_nvt ad=29 pd=200.58 as=29 ps=200.58 w=200 l=2
X7 xb_o n3 xb_xpair_s2 vss sky130_fd_pr__nfet_05v0_nvt ad=14.5 pd=100.58 as=14.5 ps=100.58 w=100 l=2
X8 xb_xpair_s2 n3 xb_o vss sky130_fd_pr__nfet_05v0_nvt ad=14.5 pd=100.58 as=14.5 ps=100.58 w=100 l=2
* VCCS A's regulated cascodes and the PMOS loop's amplifier input
X9 n4 xa_yn xa_dp vss sky130_fd_pr__nfet_03v3_nvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=0.5
X10 xa_dp xa_yn n4 vss sky130_fd_pr__nfet_03v3_nvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=0.5
X11 n4 xa_yn xa_dp vss sky130_fd_pr__nfet_03v3_nvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=0.5
X12 xa_dp xa_yn n4 vss sky130_fd_pr__nfet_03v3_nvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=0.5
X33 n4 xa_yn xa_dp vss sky130_fd_pr__nfet_03v3_nvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=0.5
X34 xa_dp xa_yn n4 vss sky130_fd_pr__nfet_03v3_nvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=0.5
X13 n4 xa_yp xa_dn xa_dn sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=50 l=0.5
X14 xa_dn xa_yp n4 xa_dn sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.58 as=7.25 ps=50.58 w=50 l=0.5
X15 xa_yp xa_dn xa_tpa vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
* the servo
X16 n6 xsv_sf vss sky130_fd_pr__res_high_po w=0.35 l=1200
X17 xsv_d1 xsv_sf xsv_t vss sky130_fd_pr__nfet_05v0_nvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X18 xsv_t xsv_sf xsv_d1 vss sky130_fd_pr__nfet_05v0_nvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X19 tr vcm xsv_t vss sky130_fd_pr__nfet_05v0_nvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
* the followers of n3 and n6: xm1 as two fingers, xm2 and xm2b as four of W 5 (xf3) or two of W 10 (xf6)
X20 xf3_d1 n3 xf3_t vss sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X21 xf3_t n3 xf3_d1 vss sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X22 g3 xf3_s xf3_t vss sky130_fd_pr__nfet_05v0_nvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X23 xf3_t xf3_s g3 vss sky130_fd_pr__nfet_05v0_nvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X24 g3 xf3_s xf3_t vss sky130_fd_pr__nfet_05v0_nvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X25 xf3_t xf3_s g3 vss sky130_fd_pr__nfet_05v0_nvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
X26 xf3_s nt vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X27 xf6_d1 n6 xf6_t vss sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X28 xf6_t n6 xf6_d1 vss sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X29 g6 xf6_s xf6_t vss sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X30 xf6_t xf6_s g6 vss sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X31 xf6_s nt vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X32 net_2581_41_28_145 net_2580_51_28_015 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
Cw0 n6 vss 1.2e-15
Cw1 xa_o n6 3.1e-16
Cw2 xf3_s g3 2.4e-16
Cw3 xsv_sf vss 9.8e-16
Cw4 xa_yn n4 5.5e-16
.ends gic

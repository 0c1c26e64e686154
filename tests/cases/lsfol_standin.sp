* Stand-ins for mosres and lsfol in tests of benches/dc_lsfol.sp and benches/dc_mosres.sp (with
* tests/cases/kit_standin.sp).
* mosres: a conductance KU times the mean of its two gate shifts, halved with en low, plus a square term
* K2 v(a, b)^2 (a lost even-order cancellation) and a cubic term K3 v(a, b)^3.
* lsfol: g = in + SH through RG, SH = A (v(nt) - VTN) + E1 (v(in) - vdd/2) + E2 (v(in) - vdd/2)^2
* + MC_MM_SWITCH DSH. Its sink units xmt..xmt4 (two legs of two in series, as the cell's)
* and tail units xmb, xmb2 carry the kit stand-in's current with their drains on vdd; xm1 and xm2 sit at
* Vds - Vdsat = M1 and M2; the other named devices (xr1, xm3, xm4) have volts of margin.
.param KU = 1m
.param K2 = 0
.param K3 = 0
.param A = 1
.param VTN = 0.4
.param E1 = 0
.param E2 = 0
.param RG = 1
.param DSH = 0
.param M1 = 0.3
.param M2 = 0.2
.subckt mosres a b ga gb en vdd vss
bu a b i = KU * 0.5 * (v(ga, a) + v(gb, b)) * v(a, b) * (v(en) > 0.9 ? 1 : 0.5) + K2 * v(a, b) * v(a, b) + K3 * v(a, b) * v(a, b) * v(a, b)
.ends mosres
.subckt lsfol in g vdd vss nb pb nt
bg gi vss v = v(in) + A * (v(nt) - VTN) + E1 * (v(in) - 0.5 * v(vdd)) + E2 * (v(in) - 0.5 * v(vdd)) * (v(in) - 0.5 * v(vdd))
+ + MC_MM_SWITCH * DSH
rg gi g {RG}
xmt vdd nt st1 vss sky130_fd_pr__nfet_01v8 w=2 l=2
xmt2 st1 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xmt3 vdd nt st2 vss sky130_fd_pr__nfet_01v8 w=2 l=2
xmt4 st2 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xmb vdd nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xmb2 vdd nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
* xm1, xm2: gate 0.5 V, Vdsat 0.4 V (stand-in native, threshold 0.1 V), drain 0.4 V + M1 or M2
vg5 g5 vss 0.5
vd1 d1 vss {0.4 + M1}
vd2 d2 vss {0.4 + M2}
xm1 d1 g5 vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1
xm2 d2 g5 vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1
xr1 vdd g5 vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1
xm3 vss vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xm4 vss vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends lsfol

* Stand-in for bias in tests of benches/dc_bias.sp and benches/dc_vccs.sp (with tests/cases/kit_standin.sp).
* Core nodes: nbc = VNB (1 - exp(-t/TAU)) after t = 0, VNB before (so VNB at an operating point), pbd = vdd - VSP,
* each through a noiseless 10 kOhm. Lines: nb = nbc through RF (noisy) onto CF to vss; pb = pbd through RFP
* onto CFP to vdd. nt = (VTN + S vctl + S2 vctl^2) (1 - exp(-t/TAUT)) + MC_MM_SWITCH DNT, ideal. vctl sees RV
* to vss.
* The bench's named devices: xm1 and xm2a sit at Vds - Vdsat = M1 and M2, the others (xm1c, xm3, xm4, xm7, xm8, xm9, xmf1,
* xm5a..d, xm6a, xml, xmlb, xmlp, xmlr, xmfp, xmfd, xmt1a, xms1) have volts of margin; xm5a..d each carry the stand-in
* pfet's current at Vsg = 0.6 V, xms1 that of a pfet at Vsg = 0.5 V. IDD draws a further current from
* vdd to vss, outside the named devices.
.param VNB = 0.7
.param VSP = 0.7
.param TAU = 5u
.param RF = 100k
.param CF = 20p
.param RFP = 100k
.param CFP = 20p
.param TAUT = 1n
.param VTN = 0.5
.param S = 0.2
.param S2 = 0
.param DNT = 0
.param RV = 500k
.param M1 = 0.3
.param M2 = 0.2
.param IDD = 0
.subckt bias vdd vss vctl nb pb nt
bnbc nbx vss v = VNB * (time > 0 ? 1 - exp(-time / TAU) : 1)
rsn nbx nbc 10k noisy=0
rfn nbc nb {RF}
cfn nb vss {CF}
bpbc pbx vss v = v(vdd, vss) - VSP
rsp pbx pbd 10k noisy=0
rfp pbd pb {RFP}
cfp pb vdd {CFP}
bnt nt vss v = (VTN + S * v(vctl, vss) + S2 * v(vctl, vss) * v(vctl, vss)) * (time > 0 ? 1 - exp(-time / TAUT) : 1) + MC_MM_SWITCH * DNT
rv vctl vss {RV}
vg6 g6 vss 0.6
vd1 d1 vss {0.2 + M1}
vd2 d2 vss {0.2 + M2}
xm1 d1 g6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xm2a d2 g6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xm3 vss vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xm4 vss vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xm7 vss vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xm1c vdd g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm8 vdd g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm9 vss vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmf1 vdd g6 vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1
vg5 vdd g5 0.6
xm5a vss g5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xm5b vss g5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xm5c vss g5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xm5d vss g5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
iextra vdd vss {IDD}
xm6a vss vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xml vdd g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmlb vdd g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmlp vss vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmlr vdd g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmfp vss vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmfd vdd g6 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xmt1a vdd g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
vs5 g13 vss 1.3
xms1 vss g13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends bias

* Stand-ins for vccs and cabuf in tests of benches/dc_vccs.sp (with tests/cases/kit_standin.sp and
* tests/cases/bias_standin.sp).
* vccs: x follows y exactly (an ideal source, its current ix read by a 0 V source); z sinks
* ix - K3 ix^3 + GTR (vdd - tr - 0.5 V), in parallel with RZ to vss, so the trim nulls z at vcm with tr =
* vdd - 0.5 V + vcm / (RZ GTR), z's output resistance is RZ and the z current's third harmonic has a closed
* form. dn and dp sit 0.3 V below vdd and 0.4 V above vss. The bench's named devices:
* xmtr, the PMOS fold units xmp1..24 and the NMOS fold units xmn1..25 each carry a stand-in's current at
* 0.2 V of overdrive (IFP each, from W/L = 2 IFP / (KP 0.04 V^2)), and xmcp, xmcn1..3 carry fixed
* currents as well; xbuf is the cabuf stand-in.
* cabuf: x follows in through 100 Ohm; its pull-up xmup (native, W/L = 1) has its gate at
* VUP + KUP (in - vdd/2) over dp, so its peak drain current over a tone of peak A at in is
* 50 uA/V^2 (VUP + KUP A - 0.1)^2 (1 + 0.01 Vds); the four pull-down units xmdn1..4 (W/L = 1 each) have
* Vsg = VDN - KDN (in - vdd/2), so their summed peak is 4 x 25 uA/V^2 (VDN + KDN A - 0.4)^2 (1 + 0.01 Vsd).
.param K3 = 0
.param GTR = 10u
.param RZ = 10meg
.param IFP = 10u
.param VUP = 0.6
.param KUP = 1
.param VDN = 0.7
.param KDN = 1
.subckt vccs y x z tr vdd vss nb pb
bf xi vss v = v(y)
vsx xi x 0
bz z vss i = i(vsx) - K3 * i(vsx) * i(vsx) * i(vsx) + GTR * (v(vdd) - v(tr) - 0.5)
rz z vss {RZ}
vdn vdd dn 0.3
vdp dp vss 0.4
xbuf y xd dn dp vdd vss nb pb cabuf
* fold and trim units: drains on vss (PMOS) and vdd (NMOS), gates 0.6 V from their sources
vgp vdd gp 0.6
vgn gn vss 0.6
xmtr vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp1 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp2 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp3 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp4 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp5 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp6 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp7 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp8 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp9 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp10 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp11 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp12 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp13 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp14 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp15 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp16 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp17 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp18 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp19 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp20 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp21 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp22 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp23 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmp24 vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={IFP / (25u * 0.04)} l=1
xmn1 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn2 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn3 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn4 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn5 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn6 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn7 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn8 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn9 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn10 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn11 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn12 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn13 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn14 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn15 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn16 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn17 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn18 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn19 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn20 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn21 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn22 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn23 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn24 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmn25 vdd gn vss vss sky130_fd_pr__nfet_01v8 w={IFP / (50u * 0.04)} l=1
xmcp vss gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmcn1 vdd gn vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1
xmcn2 vdd gn vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1
xmcn3 vdd gn vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1
.ends vccs
.subckt cabuf in x dn dp vdd vss nb pb
bx xi vss v = v(in)
rbo xi x 100
bgu gu vss v = v(dp) + VUP + KUP * (v(in) - 0.5 * v(vdd))
xmup dn gu dp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1
bgd gd vss v = v(dn) - VDN + KDN * (v(in) - 0.5 * v(vdd))
xmdn1 dp gd dn dn sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmdn2 dp gd dn dn sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmdn3 dp gd dn dn sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmdn4 dp gd dn dn sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends cabuf

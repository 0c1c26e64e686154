* Stand-in for kalma_gyrator in tests of the dc_table bench: an ideal resonator that tunes to 2 MHz at
* vctl = 0.9 V in the 2 MHz range (as ac_standin.sp), and MOS devices on the kit's names at fixed biases.
* The devices are BSIM4 with its default parameters, so a test can read their Vdsat and Vt from an
* operating point of its own. Drains of the saturated pair swing 0.1 V peak at 2 MHz about DA and DB.
.param GMK = 6.981317e-4
.param DA = 0.8
.param DB = 0.6
.param GROOM = 0.3
.param PROOM = 0.25
.model standin_n nmos level=54 version=4.5
.model standin_p pmos level=54 version=4.5
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
msky130_fd_pr__nfet_01v8 d g s b standin_n w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
msky130_fd_pr__pfet_01v8 d g s b standin_p w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__pfet_01v8

.subckt probe vdd vss
vga ga vss 0.9
vda da vss dc {DA} sin({DA} 0.1 2meg)
xsa da ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
vdb db vss dc {DB} sin({DB} 0.1 2meg)
xsb db ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
* in triode: 0.3 V across it, Vdsat near 0.5 V
vdl dl vss 0.3
xlow dl ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
* resistor segment: Vgs 1.2 V, Vds 0.1 V +- 0.05 V
vgr gr vss 1.2
vdr dr vss dc 0.1 sin(0.1 0.05 2meg)
xres dr gr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
* PMOS switch, source at vdd: Vsg 1.5 V, Vsd 0.2 V
vgw gw vss 0.3
vdw vdd dw 0.2
xsw dw gw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
* capacitor, left out
xcap vss ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends probe

* followers: output GROOM below vdd
.subckt lsfol in g vdd vss
vg vdd g {GROOM}
.ends lsfol

* buffer: pull-down gate PROOM above vss
.subckt cabuf in x vdd vss
vgp gp vss {PROOM}
rx in x 1k
.ends cabuf

.subckt kalma_gyrator vin vout vcm vctl rng qsel vdd vss
rqa vin vout 6366.2
ct vout vss 100p
cg y vss 100p
bgv vss vout i = GMK * v(vctl) * (v(rng) > 0.9 ? 2 : 1) * (-v(y, vcm))
bgy vss y i = GMK * v(vctl) * (v(rng) > 0.9 ? 2 : 1) * v(vout, vcm)
rl y vcm 1e12
rcmload vcm vss 1meg
xprobe vdd vss probe
xfq vin gq vdd vss lsfol
xbuf vin bx vdd vss cabuf
.ends kalma_gyrator

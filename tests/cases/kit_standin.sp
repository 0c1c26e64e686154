* Stand-ins for the kit devices that the block benches (dc_bias, dc_lsfol, dc_mosres) instantiate, for tests
* of their measurements. Each MOS subckt holds one level-1 device named as the kit's (msky130_fd_pr__...),
* so that the benches' @m.<path>.msky130_fd_pr__<type>[...] reads find it. The nfet_01v8's threshold moves
* by DVT_MM when MC_MM_SWITCH is 1, so that a bench can tell a mismatch run from a nominal one.
* Passives: MIM 2 fF/um^2 (no perimeter), poly 300 Ohm per square, noiseless junctions.
.param MC_MM_SWITCH = 0
.param DVT_MM = 1m
.model sn nmos level=1 vto=0.4 kp=100u lambda=0.01
.model sp pmos level=1 vto=-0.4 kp=50u lambda=0.01
.model snat nmos level=1 vto=0.1 kp=100u lambda=0.01 cgso=1n cgdo=1n
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
vmm g gi dc {MC_MM_SWITCH*DVT_MM}
msky130_fd_pr__nfet_01v8 d gi s b sn w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
msky130_fd_pr__nfet_01v8_lvt d g s b sn w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__nfet_03v3_nvt d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
msky130_fd_pr__nfet_03v3_nvt d g s b snat w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_03v3_nvt
.subckt sky130_fd_pr__nfet_05v0_nvt d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
msky130_fd_pr__nfet_05v0_nvt d g s b snat w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_05v0_nvt
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
msky130_fd_pr__pfet_01v8 d g s b sp w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
msky130_fd_pr__pfet_01v8_lvt d g s b sp w={w*1u} l={l*1u}
.ends sky130_fd_pr__pfet_01v8_lvt
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2f*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
.subckt sky130_fd_pr__cap_mim_m3_2 c0 c1 w=1 l=1
c1 c0 c1 {2f*w*l}
.ends sky130_fd_pr__cap_mim_m3_2
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r1 r0 r1 {300*l/w}
.ends sky130_fd_pr__res_high_po

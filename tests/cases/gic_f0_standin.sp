* Stand-in for the gic in tests of the gic_f0 bench: an ideal inductor L_GIC from p to vcm with a
* resistor R_GIC across it (negative for a core that over-compensates); an idle bias cell; the kit's
* MIM unit as an ideal 40.5 pF / 32.
.param L_GIC = 156.2u
.param R_GIC = 1e12
.subckt gic p vcm gp en vdd vss nb pb nt
lg p vcm {L_GIC}
rg p vcm {R_GIC}
rgp gp vss 1meg
.ends gic
.subckt bias vdd vss vctl nb pb nt
rnb nb vss 1meg
rpb pb vss 1meg
rnt nt vss 1meg
.ends bias
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c c0 c1 1.265625p
.ends sky130_fd_pr__cap_mim_m3_1

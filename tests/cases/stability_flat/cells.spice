* Stand-in schematic for the stability bench's flat-gic cuts: the cells that the flat gic in gic_flat.spice
* flattens, cut down to the cut devices and one device of another role beside each.
.subckt vccs_pair y x o vdd vss nb
xm1a d1 y s1 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2
xm1b d1 y s1 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2
xm2a o x s2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=2
xm2b o x s2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=2
xm2c o x s2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=2
xm2d o x s2 vss sky130_fd_pr__nfet_05v0_nvt w=50 l=2
xmt1 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends vccs_pair
.subckt vccs_gnd y x vdd vss nb pb
xpair y x o vdd vss nb vccs_pair
.ends vccs_gnd
.subckt vccs y x z tr vdd vss nb pb
xpair y x o vdd vss nb vccs_pair
xmcn1 z yn dp vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5
xmcn2 z yn dp vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5
xmcn3 z yn dp vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5
xmcp z yp dn dn sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5
xmpa yp dn tpa vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends vccs
.subckt zservo s r tr vdd vss nb
xrf s sf vss sky130_fd_pr__res_high_po w=0.35 l=1200
xm1 d1 sf t vss sky130_fd_pr__nfet_05v0_nvt w=2 l=8
xm2 tr r t vss sky130_fd_pr__nfet_05v0_nvt w=2 l=8
.ends zservo
.subckt lsfol in g vdd vss nb pb nt
xm1 d1 in t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4
xm1b d1 in t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4
xm2 g s t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4
xm2b g s t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4
xmt s nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends lsfol
.subckt gic p vcm gp en vdd vss nb pb nt
xa p n6 n4 tr vdd vss nb pb vccs
xsv n6 vcm tr vdd vss nb zservo
xb n5 n3 vdd vss nb pb vccs_gnd
xf3 n3 g3 vdd vss nb pb nt lsfol
xf6 n6 g6 vdd vss nb pb nt lsfol
.ends gic
.subckt kalma_gyrator vin vout vcm vctl rng qsel vdd vss
xgic vout vcm gout en vdd vss nb pb nt gic
xfin vin gin vdd vss nb pb nt lsfol
.ends kalma_gyrator

v {xschem version=3.4.7 file_version=1.2
* kalma_gyrator_tb: the top cell's symbol with its sources, as benches/ac.sp drives it (vin and vcm at vdd/2
* through 100 Ohm, vctl through 10 kOhm, rng and qsel through 1 kOhm, 0.5 pF on vout); 1 MHz range, Q 4.
}
G {}
K {}
V {}
S {}
E {}
N -140 -80 -200 -80 {lab=vin}
N -140 -40 -200 -40 {lab=vcm}
N -140 0 -200 0 {lab=vctl}
N -140 40 -200 40 {lab=rng}
N -140 80 -200 80 {lab=qsel}
N 140 -80 200 -80 {lab=vout}
N 0 -160 0 -200 {lab=vdd}
N 0 160 0 200 {lab=vss}
N -700 330 -700 390 {}
N -580 330 -580 390 {}
N -460 330 -460 390 {}
N -340 330 -340 390 {}
N -220 330 -220 390 {}
C {kalma_gyrator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -200 -80 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -200 -40 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -200 0 0 0 {name=l3 sig_type=std_logic lab=vctl}
C {lab_pin.sym} -200 40 0 0 {name=l4 sig_type=std_logic lab=rng}
C {lab_pin.sym} -200 80 0 0 {name=l5 sig_type=std_logic lab=qsel}
C {lab_pin.sym} 200 -80 0 1 {name=l6 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 -200 3 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 200 1 0 {name=l8 sig_type=std_logic lab=vss}
C {vsource.sym} -700 420 0 0 {name=vsin value="dc 0.9 ac 1" savecurrent=false}
C {gnd.sym} -700 450 0 0 {name=g0}
C {res.sym} -700 300 0 0 {name=rvin value=100 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -700 270 3 0 {name=l9 sig_type=std_logic lab=vin}
C {vsource.sym} -580 420 0 0 {name=vscm value=0.9 savecurrent=false}
C {gnd.sym} -580 450 0 0 {name=g1}
C {res.sym} -580 300 0 0 {name=rvcm value=100 footprint=1206 device=resistor m=1}
C {lab_pin.sym} -580 270 3 0 {name=l10 sig_type=std_logic lab=vcm}
C {vsource.sym} -460 420 0 0 {name=vsctl value=0.9 savecurrent=false}
C {gnd.sym} -460 450 0 0 {name=g2}
C {res.sym} -460 300 0 0 {name=rvctl value=10k footprint=1206 device=resistor m=1}
C {lab_pin.sym} -460 270 3 0 {name=l11 sig_type=std_logic lab=vctl}
C {vsource.sym} -340 420 0 0 {name=vrng value=0 savecurrent=false}
C {gnd.sym} -340 450 0 0 {name=g3}
C {res.sym} -340 300 0 0 {name=rrng value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} -340 270 3 0 {name=l12 sig_type=std_logic lab=rng}
C {vsource.sym} -220 420 0 0 {name=vqsel value=0 savecurrent=false}
C {gnd.sym} -220 450 0 0 {name=g4}
C {res.sym} -220 300 0 0 {name=rqsel value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} -220 270 3 0 {name=l13 sig_type=std_logic lab=qsel}
C {vsource.sym} -100 420 0 0 {name=vdd value=1.8 savecurrent=false}
C {gnd.sym} -100 450 0 0 {name=g5}
C {lab_pin.sym} -100 390 3 0 {name=l14 sig_type=std_logic lab=vdd}
C {vsource.sym} 20 420 0 0 {name=vss value=0 savecurrent=false}
C {gnd.sym} 20 450 0 0 {name=g6}
C {lab_pin.sym} 20 390 3 0 {name=l15 sig_type=std_logic lab=vss}
C {capa.sym} 140 420 0 0 {name=cload m=1 value=0.5p footprint=1206 device="ceramic capacitor"}
C {gnd.sym} 140 450 0 0 {name=g7}
C {lab_pin.sym} 140 390 3 0 {name=l16 sig_type=std_logic lab=vout}
C {code_shown.sym} -700 -260 0 0 {name=sim only_toplevel=false value="tcleval(* the kit's models at tt and the cells, from this schematic's folder
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [xschem get current_dirname]/../cells/mosres.spice
.include [xschem get current_dirname]/../cells/lsfol.spice
.include [xschem get current_dirname]/../cells/cabuf.spice
.include [xschem get current_dirname]/../cells/vccs.spice
.include [xschem get current_dirname]/../cells/zservo.spice
.include [xschem get current_dirname]/../cells/bias.spice
.include [xschem get current_dirname]/../cells/gic.spice
.include [xschem get current_dirname]/../cells/kalma_gyrator.spice
.control
op
print v(vout) v(vcm) i(vdd)
ac dec 50 250k 4meg
meas ac gpk max vdb(vout)
.endc
)"}

v {xschem version=3.4.7 file_version=1.2
* kalma_gyrator: symbol of the top cell, netlisted as an instance of the subcircuit of
* cells/kalma_gyrator.spice (pins in its port order). The cell is written in SPICE, not drawn in xschem, so
* the symbol is a primitive: xschem writes the instance line and no .subckt of its own.
}
G {}
K {type=primitive
format="@name @pinlist kalma_gyrator"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -140 -80 -100 -80 {}
L 4 100 -80 140 -80 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 0 -100 0 {}
L 4 -140 40 -100 40 {}
L 4 -140 80 -100 80 {}
L 4 0 -160 0 -120 {}
L 4 0 120 0 160 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vin dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=vout dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vcm dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=vctl dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=rng dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=qsel dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vin} -95 -90 0 0 0.2 0.2 {}
T {vout} 95 -90 0 1 0.2 0.2 {}
T {vcm} -95 -50 0 0 0.2 0.2 {}
T {vctl} -95 -10 0 0 0.2 0.2 {}
T {rng} -95 30 0 0 0.2 0.2 {}
T {qsel} -95 70 0 0 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 95 0 0 0.2 0.2 {}
T {kalma_gyrator} 0 0 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -140 0 0 0.25 0.25 {}

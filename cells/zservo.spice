* zservo: slow servo that nulls the DC current offset of the floating source's z output
* Senses n6 against vcm; drives the gate of the trim source in the floating vccs.
.subckt zservo s r tr vdd vss nb

* prefilter, 37 kHz at tt (35 to 40 kHz at ss_cold and ff_hot): 1.19 MOhm into 3.6 pF
* leaves 2% of the 2 MHz swing at the pair, 9% at 0.4 MHz, where vctl = 0.3 V puts the 1 MHz range
xrf s sf vss sky130_fd_pr__res_high_po w=0.35 l=1200
* gate on sf near vcm, channel on vss: inverted at every corner, 3.54 pF (ss_cold) to 3.62 pF (ff_hot)
xcf vss sf vss vss sky130_fd_pr__nfet_01v8 w=60 l=8 as=17.4 ad=17.4 ps=120.58 pd=120.58

* transconductor, 0.23 to 0.52 uS over the corners: pair in weak inversion at 8 to 26 nA a side
xm1 d1 sf t vss sky130_fd_pr__nfet_05v0_nvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm2 tr r t vss sky130_fd_pr__nfet_05v0_nvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm4 tr d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* tail, 26 nA: ten nb devices of W/L 0.42/8 in series (the L = 20 um bin gives NaN at ss, -20 C)
xmt1 t nb t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt2 t1 nb t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt3 t2 nb t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt4 t3 nb t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt5 t4 nb t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt6 t5 nb t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt7 t6 nb t7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt8 t7 nb t8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt9 t8 nb t9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt10 t9 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42

* start point: a diode of the trim source's kind on one nb unit, which tr follows through xci at power-up,
* so the trim starts on instead of off at vdd
* W = 5 um against the trim source's 8 um starts it near 1.6 units, above its nominal 3.3 to 4.8 uA,
* because n6 runs up to 380 mV above vcm while the bias comes up, which winds tr towards less trim
* (settle_us 19 to 39 us over the five corners, startup bench, schematic; 30 to 60 us with W = 8 um)
xmd tn tn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xms tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.1 MOhm into 3.9 pF to vdd, 37 kHz: keeps the diode's noise off tr near f0
xrr tn tnf vss sky130_fd_pr__res_high_po w=0.35 l=1100
xcr tnf vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* integrator: MIM, so it holds its value at any bias, 3.9 pF at tt (4.37 ss_cold, 3.45 ff_hot)
* from tr to tnf, in series with xcr above 37 kHz: a lead near the crossover, which runs from 1.5 kHz
* (2 MHz range, vctl 1.5 V, ss_hot) to 32 kHz (1 MHz range, vctl 0.3 V, ff_cold) with 69 deg or more
* (stability bench, schematic)
xci tr tnf sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends zservo

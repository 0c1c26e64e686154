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

* start point: a copy of the trim source (fold unit: lvt W/L 16/2 um on 17.3 um of high_po) as a diode on
* three nb units, which tr follows through xci at power-up, so the trim starts on at 1.5 units (15 uA at tt)
* instead of off at vdd, above its final 8 to 13.7 uA over the corners (scratch transients, schematic), because n6
* runs up to 0.37 V above vcm while the folds' filtered references come up, which winds tr towards less trim.
* It must stay a copy of the trim source: the earlier start diode, a bare W/L 5/1 um sized for the bare
* 8/1 um trim source of an earlier cut, started the degenerated fold unit at about 3 uA, and vout came within
* 2 mV of its final value 347 us after the supply ramp at tt; with this copy 272 us (startup bench, schematic)
xrd vdd sd vss sky130_fd_pr__res_high_po w=0.35 l=17.3
xmd tn tn sd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xms1 tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xms2 tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xms3 tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 1.1 MOhm into 3.9 pF to vdd, 37 kHz: keeps the diode's noise off tr near f0 (the copy's three units into
* about 24 kOhm move noise_1m and noise_2m by under 0.03 % at tt against the earlier diode, ac bench)
xrr tn tnf vss sky130_fd_pr__res_high_po w=0.35 l=1100
xcr tnf vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* integrator: MIM, so it holds its value at any bias, 3.9 pF at tt (4.37 ss_cold, 3.45 ff_hot)
* from tr to tnf, in series with xcr above 37 kHz: a lead near the crossover, which runs from 1.5 kHz
* (2 MHz range, vctl 1.5 V, ss_hot) to 32 kHz (1 MHz range, vctl 0.3 V, ff_cold) with 69 deg or more
* (stability bench, schematic); since the trim source became a degenerated fold unit (about 45 uS instead of
* 150 uS) it runs from 0.98 to 4.6 kHz at tt with 89.9 deg or more, 2.9 kHz in the startup bench's state
xci tr tnf sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends zservo

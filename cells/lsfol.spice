* lsfol: level-shift follower, g = in + Vgs of a native replica carrying Itune
.subckt lsfol in g vdd vss nb pb nt
* pb is not used; the port keeps the bias bus the same on every cell that sits on a node

* replica of one Tsividis device: the same segment (L = 0.9 um), half as wide and twice as many in series,
* so a quarter of the segments' W/L: the same overdrive from a quarter of the tuning current, over the
* same gate area (36 um^2) as one device of the unit
xr1 vdd g r1 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr2 r1 g r2 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr3 r2 g r3 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr4 r3 g r4 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr5 r4 g r5 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr6 r5 g r6 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr7 r6 g r7 vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr8 r7 g s vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 as=1.45 ad=1.45 ps=10.58 pd=10.58
* tuning sink: one nt unit's current, as two legs of two units in series (four units' area for matching)
xmt s nt st1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt2 st1 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt3 s nt st2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmt4 st2 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* OTA: in (non-inverting) against the replica source s (inverting), output g
* Symmetric: equal halves and a 1:1 mirror, so the gate-bus current (about 2 uA peak into 0.7 pF at
* 2 MHz, 140 mV) leaves no even-order error in the shift. The 1:2 split it replaces moved the shift's
* DC with the tone envelope.
* input pair: 5 V native, two W/L = 10/4 units a side: 6 mV um native Vt mismatch over 80 um^2;
* weak inversion, tail above Vdsat at ss_cold, in = vcm - 0.16; 34 fF at in
xm1 d1 in t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm1b d1 in t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2 g s t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2b g s t vss sky130_fd_pr__nfet_05v0_nvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
* mirror load 1:1, lvt (the only PMOS with room: xm4 sits 0.1 to 0.2 V below vdd at ss_cold)
* four W/L = 8/2 units a side: 11 mV um lvt Vt mismatch over 64 um^2; mirror pole near 80 MHz
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3b d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3c d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3d d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4 g d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4b g d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4c g d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm4d g d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 200 fF g to s: lead that offsets the replica-source pole at the lowest Itune
xcf g s sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* tail: two units of the nb line, 10 uA
xmb t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmb2 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends lsfol

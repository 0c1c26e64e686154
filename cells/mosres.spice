* mosres: matched Tsividis MOS resistor unit, two halves, half 2 switched by en
.subckt mosres a b ga gb en vdd vss
* Each device: 4 native segments in series, W = 10 um, L = 0.9 um (bins stop at 0.908 um);
* W*L = 36 um^2 per device for matching.
* W = 10 um with the doubled tuning current: the unit reaches X = 1.93 kOhm (2 MHz, both halves,
* Ct = 41.2 pF) at the overdrive W = 5 um had at 3.98 kOhm, which keeps the segments in triode at the
* swing's peak at ff_cold (at W = 7.1 um and half the level the overdrive fell until IM3 read -30.6 dBc).
* G = 2*sqrt(2*K*Itune) per half.
* Sum current of a pair = 2K(Vshift - Vt)(va - vb): even order cancels, body effect tracked by lsfol.

* half 1, device on ga
xha1 a ga ha1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xha2 ha1 ga ha2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xha3 ha2 ga ha3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xha4 ha3 ga b vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
* half 1, device on gb
xhb1 a gb hb1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhb2 hb1 gb hb2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhb3 hb2 gb hb3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhb4 hb3 gb b vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58

* half 2, device on ga2
xka1 a ga2 ka1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xka2 ka1 ga2 ka2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xka3 ka2 ga2 ka3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xka4 ka3 ga2 b vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
* half 2, device on gb2
xkb1 a gb2 kb1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xkb2 kb1 gb2 kb2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xkb3 kb2 gb2 kb3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58
xkb4 kb3 gb2 b vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 as=2.9 ad=2.9 ps=20.58 pd=20.58

* half 2 gate switches; they drive gate capacitance only
* pass: lvt, W/L = 11.4: below 10 kOhm at ga = 0.95 V, ss_cold (0.5 deg at 2 MHz on 160 fF)
xsa ga enb ga2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsb gb enb gb2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* pull-downs, L = 0.5: low leakage off
xpa ga2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb gb2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* en inverter, minimum
xip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends mosres

* cabuf: class-AB push-pull source follower, native NMOS up, lvt PMOS down
.subckt cabuf in x dn dp vdd vss nb pb

* output pair
* pull-up W = 80 um: Vdsat near 60 mV at its 130 uA peak, so dn can sit 0.25 V above x
xmup dn in x vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 as=23.2 ad=23.2 ps=160.58 pd=160.58
* pull-down 400 um in four: sinks 90 uA at Vsg 0.505 V at ss, -20 C, where 100 um sink 22 uA
xmdn1 dp gp x x sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 as=29 ad=29 ps=200.58 pd=200.58
xmdn2 dp gp x x sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 as=29 ad=29 ps=200.58 pd=200.58
xmdn3 dp gp x x sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 as=29 ad=29 ps=200.58 pd=200.58
xmdn4 dp gp x x sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 as=29 ad=29 ps=200.58 pd=200.58

* class-AB battery, replicas at one quarter, so the buffer's output conductance stays well above R2's
* (0.97 kOhm) and the loop keeps its gain. The output pair's drains do not sit at the replicas': at tt the
* quiescent current is 3.7 Ir (76 uA) in VCCS A and 5.9 Ir (123 uA) in VCCS B, and A's runs from 2.6 to
* 4.6 Ir over the corners and the passives' crossings
xmr1 vdd in s1 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmr2 gp gp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 as=29 ad=29 ps=200.58 pd=200.58
* Ir = 21 uA at tt, four pb units through a wide diode
xmlb1 vdd pb nlv vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmlb2 vdd pb nlv vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmlb3 vdd pb nlv vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmlb4 vdd pb nlv vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmld nlv nlv vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmls gp nlv vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* The battery's Ir cannot move the pull-down's 1.6 pF gate at signal speed: above a few MHz the gate
* follows in through this 2.2 pF (native, gate on in, channel on gp, inverted by the battery's 0.6 V)
xcf1 gp in gp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 as=29 ad=29 ps=200.58 pd=200.58
xcf2 gp in gp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 as=29 ad=29 ps=200.58 pd=200.58
xcf3 gp in gp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 as=29 ad=29 ps=200.58 pd=200.58
xcf4 gp in gp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 as=29 ad=29 ps=200.58 pd=200.58
xcf5 gp in gp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 as=29 ad=29 ps=200.58 pd=200.58
xcf6 gp in gp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 as=29 ad=29 ps=200.58 pd=200.58
xcf7 gp in gp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 as=29 ad=29 ps=200.58 pd=200.58
xcf8 gp in gp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 as=29 ad=29 ps=200.58 pd=200.58

.ends cabuf

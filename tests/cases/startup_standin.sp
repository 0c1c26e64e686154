* Stand-in for kalma_gyrator in tests of the startup bench, with a stand-in for the kit's nfet_01v8
* nb = NB_EARLY * vdd before 100 us and NB_LATE * vdd after: the 1 us ramp's window sees the first,
* the 100 us ramp's the second. Supply current vdd (G0 + G1 vctl + G2 [rng high]).
* The stand-in nfet carries K (Vgs - VT)^2 in saturation, nothing below VT.
* vout = vcm + OFS + A exp(-(t - T0)/TAU) after T0 (A before it), + BUMP for 1 us from TB, + SINE at 100 kHz.
.param NB_EARLY = 0.4
.param NB_LATE = 0.4
.param G0 = 300u
.param G1 = 100u
.param G2 = 50u
.param K = 50u
.param VT = 0.4
.param A = 0
.param T0 = 10u
.param TAU = 20u
.param OFS = 0
.param BUMP = 0
.param TB = 100u
.param SINE = 0
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
bd d s i = (v(g, s) > VT ? K * (v(g, s) - VT) ** 2 : 0) * (v(d, s) > 0 ? 1 : 0)
.ends sky130_fd_pr__nfet_01v8
.subckt kalma_gyrator vin vout vcm vctl rng qsel vdd vss
bnb nb vss v = v(vdd, vss) * (time < 100u ? NB_EARLY : NB_LATE)
bsup vdd vss i = v(vdd, vss) * (G0 + G1 * v(vctl) + G2 * (v(rng) > 0.9 ? 1 : 0))
bout vout vss v = v(vcm, vss) + OFS + A * exp(-max(time - T0, 0) / TAU)
+ + BUMP * (time > TB ? 1 : 0) * (time < TB + 1u ? 1 : 0) + SINE * sin(2 * pi * 1e5 * time)
.ends kalma_gyrator

# The filter's model

`model/` is the filter's Python model (numpy only): `model/gyrator.py` holds the equations, `model/netlist.py`
what the model reads from the netlist it is given. `benches/model.py` is the command bench `model`
(`signoff/kalma_gyrator.toml`), which gives the model its parameters at each corner from block benches and
the netlist, runs the transistor filter at the same control voltage, and prints the locked row's figure
`f0_err_pct` (one line a range, each judged) with unlocked comparisons of Q and noise.

## Equations

The section is a parallel resonator: Rq from the input to p, Ct from p to ground, and the gic's simulated
inductor at p.

    H(s) = (s / (Rq Ct)) / (s^2 + s / (Rq Ct) + 1 / (L Ct))
    L    = C5 R2 R4 (R6 + Rcm) / R3,   R2 = X / a,  R3 = R4 = R6 = a X,  X = Ru
    f0   = 1 / (2 pi sqrt(L Ct)),   Q = Rq sqrt(Ct / L)

R6 returns its signal current into vcm, so vcm's source resistance Rcm (the fixture's 100 Ohm) adds to R6:
L rises by Rcm / R6, 1.5 % in the 2 MHz range at tt, and f0 falls by half that.

The inductor's loss, to first order at w0 with C5 = Ct (the comments of `cells/gic.spice`):

    1/Q_L = a Re(dA) - Im(dA) + (a + 1/a) Re(dB) - a C3 / C5 + 4 Cp(n5) / C5 + 2 Cp(n6) / C5 + ...

dA and dB are the followers' errors (k = 1 - d); VCCS B's gain error enters as (a + 1/a) times it; C3 across
R3 cancels a C3 / C5. The prediction does not stop at first order: at every frequency it solves the gic's
nodal equations over p, n3, n4, n5 and n6 (`gyrator.solve`), with each VCCS a linear block of its input y and
the current Ix its x sources:

    x  = k(s) y - Zo(s) Ix       k(s) = k0 / (1 + s tau),  Zo = Ro + s Lo
    Iy = Yin(s) y + m(s) Ix      the input pair's drive for Ix draws on y
    Iz = kz(s) Ix + Yzy(s) y     A only: z copies Ix, and what x's inner nodes take from y

and z's own output admittance on n4. A gate line follows its node kf times (1.14: the replica's body effect,
with the follower's lag), so a capacitor C from a node to a line adds C (w_node - kf w_line's node) to the
node's row only; a unit end's shunt is complex, a capacitance and the negative conductance the line's lag
gives it. The output noise is the sum over the sources of density
times |transfer to vout|^2: each resistor's 4kT G across it, Rq and the source's 4kT Re(Yq) at p, VCCS A's
follower noise and z current noise, VCCS B's follower noise. Band noise is referred to the input as the ac
bench does: output noise over the -3 dB band over the centre gain. f0, Q and the band are measured on the
model's and on the transistors' response by the same routine (`gyrator.peak_and_band`, after
`benches/tune.inc`).

## Where each parameter comes from

| Parameter | Source |
|---|---|
| Ru(vctl), per range | block deck: one mosres unit between two lsfol, the bias cell at vctl driven through the fixture's 10 kOhm; AC at 1 or 2 MHz (series admittance of the unit as a pi); also DC over vctl 0.3 to 1.5 V |
| unit end's shunt (complex), follower input, gate line's gain kf | block deck: the same unit, its end's admittance Y11 + Y21 at the range's frequency less a lone follower's input; v(ga) over v(a) |
| Rs, Rcm | the fixture (`benches/spicerun.py`): rsrc in series with Rq, rcm in series with R6 |
| units of R2, R3, R4, R6, Rq | the netlist: every Tsividis segment (nvt W/L 10/0.9) an edge, half 1 (gate on a follower's output) or half 2 (off at 1 MHz), reduced onto vin, p, n3, n4, n5, n6, vcm |
| C5, C3 (with C3b at 1 MHz), Ct, node capacitances | the netlist's MIM devices (each geometry measured in the block deck at this corner) and C elements (the extraction's wiring, less the drawn VCCS's own), projected onto the nodes, a gate line as its node times kf; each resistor unit's end shunt and each follower's input at every net joining units; the fixture's 0.5 pF load |
| VCCS A, B: k0, tau, Ro, Lo, Yin, m; A: kz0, tauz, Yzy, z's admittance | block deck: each VCCS as the netlist has it (on an extracted core carved out of the extraction with its wiring, `netlist.drawn_vccs`; on the schematic the cell vccs, and B as vccs_pair and cabuf, as `benches/dc_vccs.sp` builds it) on the bias cell, x loaded by 4 kOhm, A's trim bisected for zero z current; AC at the range's frequency, y driven then x injected: the two runs separate each output's share of y and of Ix |
| noise densities eA, eB, izA | block deck `.noise` at the range's frequency; z's own part without x's (the follower's noise and the load's 4kT/RL, which x sources and z copies) |

Nothing is shared with other benches; every parameter is simulated at the corner of the run.

## The fault it must see

The model reads R2 from the netlist. With R2 built of one unit (xr2b dropped, a dummy unit drawn in its slot),
the netlist reading gives R2 = 1 unit instead of 2 and a = 1.41, L doubles, and at the same vctl f0 falls by
1/sqrt 2 and Q with it. Run at tt on the faulted core (extracted, commit 543ca8c with the fault applied): the
model's Q 2.68 and 2.58 (1 and 2 MHz ranges) against 3.90 and 3.67 as drawn, the transistors' 2.75 and 2.66;
f0_err -0.22 and +0.03 %. `tests/test_model.py` checks the reading on a small netlist.

## Sweep of the imbalance a

X = sqrt(R2 R3) held (so L is held), C3 as drawn, the same followers. Run: `signoff sim
signoff/kalma_gyrator.toml model --corner tt` on the extracted gic core, vctl = 0.9 V, commit 543ca8c; noise input-referred
over the -3 dB band; swing is the largest of n3..n6 over p's; A's x current over p / X.

| Range | a | f0, MHz | Q | noise, uV | 1/Q_L | swing | A's x current |
|---|---|---|---|---|---|---|---|
| 1 MHz | 1 | 1.0327 | 3.90 | 42.8 | -0.009 | 1.37 | 2.03 |
| 1 MHz | 1.5 | 1.0306 | 3.92 | 56.4 | -0.007 | 1.18 | 1.37 |
| 1 MHz | 2 | 1.0248 | 3.90 | 70.3 | -0.003 | 1.11 | 1.03 |
| 1 MHz | 3 | 1.0088 | 3.76 | 99.0 | +0.011 | 1.05 | 0.70 |
| 1 MHz | 4 | 0.9906 | 3.57 | 128.8 | +0.032 | 1.02 | 0.53 |
| 2 MHz | 1 | 1.9943 | 3.77 | 48.4 | -0.001 | 1.34 | 2.03 |
| 2 MHz | 1.5 | 1.9957 | 3.74 | 63.7 | +0.008 | 1.16 | 1.38 |
| 2 MHz | 2 | 1.9851 | 3.67 | 79.9 | +0.018 | 1.09 | 1.05 |
| 2 MHz | 3 | 1.9520 | 3.48 | 113.9 | +0.044 | 1.03 | 0.72 |
| 2 MHz | 4 | 1.9138 | 3.27 | 149.5 | +0.073 | 1.01 | 0.55 |

## Why a = 2

- Loss: B's gain error enters as (a + 1/a): 2 at a = 1, 2.5 at a = 2, 3.3 at a = 3, 4.25 at a = 4; the
  model's 1/Q_L rises with a on every term that scales so.
- C3's cancellation a C3 / C5: with C3 fixed it grows with a; at a = 2 a 3.5 pF C3 cancels the resistors'
  gate-channel, the wiring's and VCCS A's folds' loss; at higher a the same cancellation needs less C3 but the loss it
  cancels grows too.
- Current and swing: A's x current falls as 1/a (2.0 of p / X at a = 1, 1.05 at a = 2, 0.55 at a = 4), and
  with it the current the class-AB buffer and the folds must carry, which sets IM3 (`overload_ratio`); the
  largest internal swing falls from 1.37 to 1.1 of p's. This is the reason for the imbalance.
- Noise: in this model the band noise rises with a (43 to 129 uV, 1 MHz range), because R3, R4, R6 grow
  as a X and VCCS B's follower noise reaches p through R2 = X / a with a gain that grows with a. The choice
  of a = 2 is the trade: half the follower current of a = 1 for 1.7 times its noise, inside the 150 uV
  limit with the room the corners need; a = 3 would pass 100 uV at tt and leave no room at ff_hot.

## Agreement with the transistors

CI's run of `make test` on commit 1682aaa (the model bench of `signoff run signoff/kalma_gyrator.toml`, the
row model_f0) on the extracted gic core, vctl = 0.9 V, Q 4; noise input-referred over the -3 dB band.

| Corner | f0_err 1 MHz, % | f0_err 2 MHz, % | Q model / transistors, 1 MHz | 2 MHz | noise err 1 MHz / 2 MHz, % |
|---|---|---|---|---|---|
| tt | -0.09 | +0.44 | 3.89 / 3.97 | 3.71 / 3.96 | +2.6 / +3.2 |
| ss_cold | +0.25 | +0.44 | 4.03 / 4.09 | 3.89 / 4.08 | +0.8 / +2.7 |
| ss_hot | +0.00 | +0.28 | 3.77 / 3.90 | 3.63 / 3.86 | -0.0 / +2.7 |
| ff_cold | -0.14 | +0.57 | 3.92 / 3.88 | 3.74 / 3.93 | +5.2 / +3.0 |
| ff_hot | -0.28 | +0.42 | 3.65 / 3.70 | 3.52 / 3.78 | +3.9 / +3.2 |

The first cut (commit 6e83e76) read +0.53 and +2.02 % at tt, +0.37 and +1.71 % at ss_hot, +0.70 and +2.35 %
at ff_cold, Q 3.56 and 3.18 at tt. What it lacked (scratch runs of the transistor filter with parts made
ideal or their wiring dropped, each term then measured by a block bench, `doc/design-notes.md`):

- Rcm in series with R6: the model's inductance was 1.5 and 2.9 % low even at 10 kHz with ideal VCCS.
- The VCCS as drawn: their extracted wiring (240 fF on the pair's output, 260 fF on each fold node) moved the
  transistors' f0 by 0.45 and 0.77 %; the block bench measured the schematic cells.
- Gate lines taken as AC ground: a node's capacitance to its own and its neighbours' lines, which follow,
  weighed as loss at n5 and n4; with the lines following, Q rose by 0.2 to 0.4.
- z's and y's shares of y, folded into the x-current terms at the bench's 4 kOhm load.

Q is within 4 % in the 1 MHz range and 5 to 7 % low in the 2 MHz range over the corners. In the filter a gate line drives two to four unit ends and
150 to 550 fF of wiring, in the block bench one end, so the lines lag more in the filter and their ends take
more negative conductance. Interpolating each end's admittance to its line's load from a second unit with 1 pF
more on its lines raised Q to 3.94 and 3.81 at tt but put f0 at -0.55 and -1.9 %: inside a chain a line's ends
and its wires to its own node swing little against it, so the load it counts is too large. The lines as the
model's own nodes, each follower a block with its load, is what is left.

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
    L    = C5 R2 R4 R6 / R3,   R2 = X / a,  R3 = R4 = R6 = a X,  X = Ru
    f0   = 1 / (2 pi sqrt(L Ct)),   Q = Rq sqrt(Ct / L)

The inductor's loss, to first order at w0 with C5 = Ct (the comments of `cells/gic.spice`):

    1/Q_L = a Re(dA) - Im(dA) + (a + 1/a) Re(dB) - a C3 / C5 + 4 Cp(n5) / C5 + 2 Cp(n6) / C5 + ...

dA and dB are the followers' errors (k = 1 - d); VCCS B's gain error enters as (a + 1/a) times it; C3 across
R3 cancels a C3 / C5. The prediction does not stop at first order: at every frequency it solves the gic's
nodal equations over p, n3, n4, n5 and n6, with each VCCS a follower x = k(s) y - Zo(s) Ix, k(s) = k0 / (1 + s
tau), Zo = Ro + s Lo, an input admittance at y, and for VCCS A a z that draws kz(s) Ix from n4 and loads n4
with its own output admittance (`gyrator.solve`). The output noise is the sum over the sources of density
times |transfer to vout|^2: each resistor's 4kT G across it, Rq and the source's 4kT Re(Yq) at p, VCCS A's
follower noise and z current noise, VCCS B's follower noise. Band noise is referred to the input as the ac
bench does: output noise over the -3 dB band over the centre gain. f0, Q and the band are measured on the
model's and on the transistors' response by the same routine (`gyrator.peak_and_band`, after
`benches/tune.inc`).

## Where each parameter comes from

| Parameter | Source |
|---|---|
| Ru(vctl), per range | block deck: one mosres unit between two lsfol, the bias cell at vctl driven through the fixture's 10 kOhm; AC at 1 or 2 MHz (series admittance of the unit as a pi); also DC over vctl 0.3 to 1.5 V |
| units of R2, R3, R4, R6, Rq | the netlist: every Tsividis segment (nvt W/L 10/0.9) an edge, half 1 (gate on a follower's output) or half 2 (off at 1 MHz), reduced onto vin, p, n3, n4, n5, n6, vcm |
| C5, C3 (with C3b at 1 MHz), Ct, node capacitances | the netlist's MIM devices (each geometry measured in the block deck at this corner) and C elements (the extraction's wiring), projected onto the nodes; each resistor unit's end shunt and each follower's input, measured in the block deck, at every net joining units; the fixture's 0.5 pF load |
| VCCS A, B: k0, tau, Ro, Lo, input admittance; A: kz0, tauz, z's admittance | block deck: each VCCS (schematic) on the bias cell, x loaded by 4 kOhm, A's trim bisected for zero z current; AC at the range's frequency, y driven then x injected |
| noise densities eA, eB, izA | block deck `.noise` at the range's frequency; z's own part without x's (the follower's noise and the load's 4kT/RL, which x sources and z copies) |

Nothing is shared with other benches; every parameter is simulated at the corner of the run.

## The fault it must see

The model reads R2 from the netlist. With R2 built of one unit (xr2b dropped), the netlist reading gives R2 =
1 unit instead of 2, L doubles, and at the same vctl the ideal Q falls from 3.96 to 2.86 and the model's from
3.18 to 2.95 (2 MHz range; 3.56 to 3.11 in the 1 MHz range; tt block figures, the gic of the scratch copy on
the schematic), f0 by 1/sqrt 2. `tests/test_model.py` checks the reading on a small netlist.

## Sweep of the imbalance a

X = sqrt(R2 R3) held (so L is held), C3 as drawn, the same followers. Run: `signoff sim
signoff/kalma_gyrator.toml model --corner tt` on the extracted gic core, vctl = 0.9 V; noise input-referred
over the -3 dB band; swing is the largest of n3..n6 over p's; A's x current over p / X.

| Range | a | f0, MHz | Q | noise, uV | 1/Q_L | swing | A's x current |
|---|---|---|---|---|---|---|---|
| 1 MHz | 1 | 1.0432 | 3.70 | 43.6 | +0.007 | 1.37 | 2.06 |
| 1 MHz | 1.5 | 1.0379 | 3.64 | 58.0 | +0.014 | 1.17 | 1.38 |
| 1 MHz | 2 | 1.0316 | 3.56 | 72.8 | +0.022 | 1.10 | 1.04 |
| 1 MHz | 3 | 1.0174 | 3.37 | 103.5 | +0.044 | 1.04 | 0.70 |
| 1 MHz | 4 | 1.0020 | 3.16 | 135.1 | +0.071 | 1.02 | 0.53 |
| 2 MHz | 1 | 2.0466 | 3.45 | 50.3 | +0.030 | 1.34 | 2.08 |
| 2 MHz | 1.5 | 2.0345 | 3.32 | 67.1 | +0.047 | 1.15 | 1.40 |
| 2 MHz | 2 | 2.0201 | 3.18 | 85.0 | +0.065 | 1.08 | 1.06 |
| 2 MHz | 3 | 1.9894 | 2.92 | 122.7 | +0.103 | 1.02 | 0.72 |
| 2 MHz | 4 | 1.9586 | 2.71 | 162.3 | +0.143 | 1.00 | 0.55 |

## Why a = 2

- Loss: B's gain error enters as (a + 1/a): 2 at a = 1, 2.5 at a = 2, 3.3 at a = 3, 4.25 at a = 4; the
  model's 1/Q_L rises with a on every term that scales so.
- C3's cancellation a C3 / C5: with C3 fixed it grows with a; at a = 2 a 3.3 pF C3 cancels the resistors'
  gate-channel and the wiring's loss; at higher a the same cancellation needs less C3 but the loss it
  cancels grows too.
- Current and swing: A's x current falls as 1/a (2.1 of p / X at a = 1, 1.06 at a = 2, 0.55 at a = 4), and
  with it the current the class-AB buffer and the folds must carry, which sets IM3 (`overload_ratio`); the
  largest internal swing falls from 1.37 to 1.1 of p's. This is the reason for the imbalance.
- Noise: in this model the band noise rises with a (44 to 135 uV, 1 MHz range), because R3, R4, R6 grow
  as a X and VCCS B's follower noise reaches p through R2 = X / a with a gain that grows with a. The choice
  of a = 2 is the trade: half the follower current of a = 1 for 1.7 times its noise, inside the 150 uV
  limit with the room the corners need; a = 3 would pass 100 uV at tt and leave no room at ff_hot.

## Agreement with the transistors

`signoff sim signoff/kalma_gyrator.toml model --corner C` on the extracted gic core, vctl = 0.9 V, Q 4; the
run time is the whole bench (three decks, two at a time) on one core each.

| Corner | f0_err 1 MHz, % | f0_err 2 MHz, % | Q model / transistors, 1 MHz | 2 MHz | run time |
|---|---|---|---|---|---|
| tt | +0.53 | +2.02 | 3.56 / 3.99 | 3.18 / 3.93 | 86 s |
| ss_hot | +0.37 | +1.71 | 3.51 / 3.93 | 3.16 / 3.82 | 77 s |
| ff_cold | +0.70 | +2.35 | 3.63 / 3.95 | 3.13 / 3.91 | 80 s |

At vctl = 0.9 V the transistors' f0 is 1.03 and 1.98 MHz at tt, 0.78 and 1.50 MHz at ss_hot, 1.38 and
2.68 MHz at ff_cold: the model's excess grows with f0 (0.4 % at 0.78 MHz to 2.35 % at 2.68 MHz), so the
row misses at tt and ff_cold in the 2 MHz range by 0.02 and 0.35 points. Noise agrees within 3 to 6 %.

The model over-predicts the inductor's loss at n5 (Q 10 to 19 % low): n5's capacitance (wiring, unit ends,
VCCS B's input) weighs 4 Cp / C5 and the model's 1.26 pF there gives 0.12 of 1/Q, which the transistors do
not show; the unit-end shunt measured with the far end at AC ground may not hold for units in series.
The f0 error grows with frequency, as a lag or a capacitance the model lacks would: candidates not yet
checked are the VCCS followers' lag with C5 on x (the block bench loads x with 4 kOhm only; Zo = Ro + s Lo
is fitted at one frequency), the units' distributed gate-channel capacitance in series stages, and the
device capacitances of the followers' outputs on the gate lines.

# kalma-gyrator datasheet

Kalma-gyrator is a tunable second-order band-pass filter for the channel filter of a low-IF receiver, on
SkyWater SKY130 at transistor level. It centres at 1 MHz or 2 MHz with a pole Q of 4, tunes with one control
voltage, and draws about 1.3 mA from 1.8 V. A Q 8 mode in the 2 MHz range is a stretch goal.

The section is a parallel resonator. A series resistor Rq = 4 X drives the output node, which carries a MIM
capacitor Ct and a grounded simulated inductor, so the centre gain is unity and Q = Rq/X. The inductor is a
generalized immittance converter (GIC) built from two transistor-level voltage-controlled current sources with
deliberately imbalanced impedances (a = 2): R3, R4 and R6 are a X and R2 is X/a, which keeps the signal
current in the converter's current followers low. Every resistor is a matched native MOS unit in Tsividis's
connection, biased in triode by level-shift followers, so one control voltage tunes f0 and Q tracks it. The
technique follows the thesis on high-dynamic-range RC-active filters built from VCCS-based GICs (chapter 2,
sections 2.1 and 2.5).

## Block diagram

```
  vin ───── Rq = 4 Ru (four MOS units, each with its gate follower) ─────┬──── vout
                                                                         │
                                                  Ct 40.5 pF ────────────┤
                                                                         │
                             gic: L = C5 R2 R4 R6 / R3 = X² C5 ──────────┘ (port p)
                               p ── R2 ── n3 ── R3 ∥ C3 ── n4 ── R4 ── n5
                               VCCS A: follows p at n6, its current into n4 (floating)
                               VCCS B: follows n5 at n3 (grounded)
                               C5 from n5 to n6, R6 from n6 to vcm, offset servo on n6

  bias: beta multiplier with start-up → nb, pb; vctl → tuning current nt → every level-shift follower
  decode: en = rng (half of every unit), enq = rng · !qsel (half of Rq's units)
```

| Block | Cell | Function |
|---|---|---|
| MOS resistor unit | `cells/mosres.spice` | Tsividis pair of native devices, two halves, half 2 switched by en |
| Level-shift follower | `cells/lsfol.spice` | drives a unit's gate at its node plus the Vgs of a replica carrying the tuning current |
| VCCS | `cells/vccs.spice` | degenerated native pair, class-AB buffer, regulated-cascode current followers |
| Class-AB buffer | `cells/cabuf.spice` | push-pull source follower that drives a resistive port |
| Offset servo | `cells/zservo.spice` | slow loop that nulls VCCS A's output offset current |
| Bias | `cells/bias.spice` | beta multiplier with start-up, filtered bias lines, control voltage to tuning current |
| GIC core | `cells/gic.spice` | both VCCS, R2 R3 R4 R6, C3, C5, node followers (drawn: `layout/gic.tcl`) |
| Top | `cells/kalma_gyrator.spice` | bias, Rq, Ct, GIC, range and Q decode |

The IP's only logic is the range and Q decode, four static CMOS gates in the top cell that are simulated with
it, so there is no RTL, logic flow or logic fault.

## Pins

The order is that of the subcircuit and of the symbol `cells/kalma_gyrator.sym`.

| Pin | Direction | Type | Description | Min | Max |
|---|---|---|---|---|---|
| vin | input | analog | filter input, biased at vcm by the source | vcm - 0.15 V | vcm + 0.15 V |
| vout | output | analog | band-pass output (the resonator node), up to 0.5 pF of load | vcm - 0.15 V | vcm + 0.15 V |
| vcm | input | analog | mid-supply reference, driven through 100 Ohm as the figures were taken (see Integration) | vdd/2 | vdd/2 |
| vctl | input | analog | tuning control voltage, 500 kOhm to vss | 0.3 V | 1.5 V |
| rng | input | digital | 1: 2 MHz range, 0: 1 MHz range (static) | 0 | vdd |
| qsel | input | digital | 1: Q 8 in the 2 MHz range (static) | 0 | vdd |
| vdd | supply | power | supply | 1.62 V | 1.98 V |
| vss | supply | ground | ground | 0 | 0 |

## Operating conditions

Every figure below is taken at these conditions unless its line says otherwise.

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V (1.8 V typical) |
| Temperature | -20 to 85 C (27 C typical) |
| Corners | tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high); ss_hot (ss, 1.62 V, 85 C, high); ff_cold (ff, 1.98 V, -20 C, low); ff_hot (ff, 1.98 V, 85 C, low) |
| Input | vin at vcm through 100 Ohm; vcm = vdd/2 through 100 Ohm |
| Control | vctl through 10 kOhm; rng and qsel at CMOS levels through 1 kOhm |
| Load | 0.5 pF on vout |
| Measured on | f0, Q and gain are those of vout over the vin pin, v(vout)/v(vin), not over the source's EMF |
| Tuning | vctl is searched per corner so that f0 is 1.000 or 2.000 MHz (`benches/tune.inc`) |

## Figures

Every figure with its min, typical (tt) and max over the corners, its limit and its source, written by
`doc/datasheet_table.py` from two runs on the same cells: CI's run of `make test` on commit 1682aaa
(`signoff run` of the whole filter's configuration, with the gic core drawn and C-extracted, and of
`signoff/blocks.toml`) and `signoff sim signoff/kalma_gyrator.toml tuning` at the five corners, as `make
plots` runs it. A figure printed once a range at a corner counts both prints ("/" at typ). Limits marked "own" are the project's rows, which the specification does not set.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Control voltage for f0 = 1.000 MHz | 1 MHz range, Q 4; 5 corners | 0.6117 | 0.8742 | 1.33 | V | 0.3 to 1.5 | extracted core | CI's run of commit 1682aaa |
| Control voltage for f0 = 2.000 MHz | 2 MHz range, Q 4; 5 corners | 0.6348 | 0.92 | 1.454 | V | 0.3 to 1.5 | extracted core | CI's run of commit 1682aaa |
| f0 error at that control voltage | 1 MHz range; 5 corners | 0.002891 | 0.03986 | 0.1056 | % | -1 to 1 | extracted core | CI's run of commit 1682aaa |
| f0 error at that control voltage | 2 MHz range; 5 corners | 0.0654 | 0.08439 | 0.1257 | % | -1 to 1 | extracted core | CI's run of commit 1682aaa |
| Tuning slope at the tuned point | 1 MHz range; 5 corners | 0.4559 | 0.8849 | 1.197 | MHz/V |  | extracted core | signoff sim tuning (as make plots), cells of commit 1682aaa |
| Tuning slope at the tuned point | 2 MHz range; 5 corners | 0.755 | 1.576 | 2.365 | MHz/V |  | extracted core | signoff sim tuning (as make plots), cells of commit 1682aaa |
| Pole Q | 1 MHz range, tuned; 5 corners | 3.656 | 3.963 | 4.123 |  | 3.6 to 4.4 | extracted core | CI's run of commit 1682aaa |
| Pole Q | 2 MHz range, tuned; 5 corners | 3.678 | 3.972 | 4.27 |  | 3.6 to 4.4 | extracted core | CI's run of commit 1682aaa |
| Pole Q, Q 8 mode (stretch) | 2 MHz range, qsel = 1, tuned; 5 corners | 7.015 | 8.071 | 9.265 |  | 7.2 to 8.8 | extracted core | CI's run of commit 1682aaa |
| Gain at f0 | 2 MHz range, tuned; 5 corners | -0.392 | 0.1773 | 0.6974 | dB | -1 to 1 | extracted core | CI's run of commit 1682aaa |
| Selectivity, gain at f0 over gain at 3 f0 | 2 MHz range, from power-up, two tones; tt | 19.12 | 19.12 | 19.12 | dB | >= 18 (tt) | extracted core | CI's run of commit 1682aaa |
| Input-referred noise over the -3 dB band | 1 MHz range, tuned; 5 corners | 73.85 | 91.17 | 117 | uVrms | <= 150 | extracted core | CI's run of commit 1682aaa |
| Input-referred noise over the -3 dB band | 2 MHz range, tuned; 5 corners | 68.86 | 81.52 | 98.67 | uVrms | <= 150 | extracted core | CI's run of commit 1682aaa |
| IM3, two 70 mV-peak tones at 1.95 and 2.05 MHz | 2 MHz range, tuned; 5 corners | -64.95 | -61.5 | -41.55 | dBc | <= -40 | extracted core | CI's run of commit 1682aaa |
| Second-order products, same two tones | 2 MHz range, tuned; 5 corners | -40.74 | -36.61 | -35.28 | dBc | own row | extracted core | CI's run of commit 1682aaa |
| Supply rejection at f0 (gain from vin over gain from vdd) | 1 MHz range, tuned; 5 corners | 9.982 | 11.03 | 11.43 | dB | >= 8 (own) | extracted core | CI's run of commit 1682aaa |
| Supply rejection at f0 (gain from vin over gain from vdd) | 2 MHz range, tuned; 5 corners | 11.16 | 11.98 | 12.04 | dB | >= 5 (own) | extracted core | CI's run of commit 1682aaa |
| Supply current, largest over vctl 0.3, 0.9, 1.5 V | both ranges; 5 corners | 0.9352 | 1.282 | 1.848 | mA | <= 1.5 (tt) | extracted core | CI's run of commit 1682aaa |
| Supply current, largest over vctl | 1 MHz range; 5 corners | 0.9352 | 1.282 | 1.848 | mA |  | extracted core | CI's run of commit 1682aaa |
| Supply current, largest over vctl | 2 MHz range; 5 corners | 0.9273 | 1.273 | 1.838 | mA |  | extracted core | CI's run of commit 1682aaa |
| Bias core current after 1 us and 100 us supply ramps | lesser of the two; 5 corners | 3.683 | 5.05 | 7.306 | uA | >= 1 | extracted core | CI's run of commit 1682aaa |
| Output offset, vout - vcm | 1 MHz range, vctl 0.9 V, after power-up; 5 corners | -5.042 | -2.773 | -2.038 | mV |  | extracted core | CI's run of commit 1682aaa |
| Settling to within 2 mV of the final output after a 10 us supply ramp | 1 MHz range, vctl 0.9 V; 5 corners | 241.8 | 324.3 | 368.4 | us |  | extracted core | CI's run of commit 1682aaa |
| Decay of the resonator's ringing after a step | vctl 0.3 and 1.5 V, both ranges, Q 4 and Q 8; 5 corners | 58.52 | 67.27 | 78.42 | dB | >= 20 | extracted core | CI's run of commit 1682aaa |
| Phase margin, VCCS A's follower loop | both ranges, tuned and vctl 0.3, 1.5 V; 5 corners | 52.41 | 55.51 | 58.02 | deg | >= 45 | extracted core | CI's run of commit 1682aaa |
| Phase margin, VCCS B's follower loop | both ranges, tuned and vctl 0.3, 1.5 V; 5 corners | 56.14 | 60.05 | 62.82 | deg | >= 45 | extracted core | CI's run of commit 1682aaa |
| Phase margin, regulated-cascode current followers | both ranges, tuned and vctl 0.3, 1.5 V; 5 corners | 88.8 | 89.33 | 89.97 | deg | >= 45 | extracted core | CI's run of commit 1682aaa |
| Phase margin, level-shift followers | both ranges, tuned and vctl 0.3, 1.5 V; 5 corners | 57.53 | 60 | 62.44 | deg | >= 45 (own) | extracted core | CI's run of commit 1682aaa |
| Phase margin, offset servo | both ranges, tuned and vctl 0.3, 1.5 V; 5 corners | 87.34 | 89.27 | 109 | deg | >= 45 (own) | extracted core | CI's run of commit 1682aaa |
| Share of 30 mismatch samples within 3 % f0 and 10 % Q | ss_cold, control held; ss_cold, mean of 30 samples | 1 | 1 | 1 |  | >= 0.9333 | extracted core | CI's run of commit 1682aaa |
| f0 deviation, sigma of 30 mismatch samples | ss_cold, 1 MHz range; ss_cold, sigma of 30 samples | 0.8065 | 0.8065 | 0.8065 | % | <= 1.25 (own) | extracted core | CI's run of commit 1682aaa |
| f0 deviation, sigma of 30 mismatch samples | ss_cold, 2 MHz range; ss_cold, sigma of 30 samples | 0.8068 | 0.8068 | 0.8068 | % | <= 1.25 (own) | extracted core | CI's run of commit 1682aaa |
| Q deviation, sigma of 30 mismatch samples | ss_cold, 1 MHz range; ss_cold, sigma of 30 samples | 1.81 | 1.81 | 1.81 | % | <= 4 (own) | extracted core | CI's run of commit 1682aaa |
| Q deviation, sigma of 30 mismatch samples | ss_cold, 2 MHz range; ss_cold, sigma of 30 samples | 1.93 | 1.93 | 1.93 | % | <= 4 (own) | extracted core | CI's run of commit 1682aaa |
| Model's f0 against the transistors' at one vctl | both ranges; 5 corners | -0.2773 | -0.0871 / 0.4406 | 0.5654 | % | -2 to 2 | model against extracted core | CI's run of commit 1682aaa |
| VCCS A's overload ratio (1 % THD in z over the IM3 test's peak) | loaded as in the gic at 2 MHz; 5 corners | 1.129 | 1.989 | 2.774 | x | >= 1.5 (own) | schematic (block bench) | CI's run of commit 1682aaa |
| Resistor unit's second harmonic, driven balanced | 140 mV peak across one unit, 2 MHz, tuned to X; 5 corners | -72.92 | -67.5 | -63.27 | dBc | <= -50 (own) | schematic (block bench) | CI's run of commit 1682aaa |

Beyond the five corners, `signoff/crossings.toml` runs the tuning, Q and IM3 rows at seven crossings of
the specification's ranges (CI's run of `make test` on commit 1682aaa, the cells of the table above,
extracted core). Both ranges tune at all seven (vctl 0.682 to 1.446 V, f0 within 0.74 % of its target). Q
follows the passives' corner, which the five corners, pairing slow transistors with high passives and fast
ones with low, partly cancel: with high resistors and capacitors it reads 4.50 to 4.69 at ff, 1.98 V (-20
and 85 C), above the specification's 4.4, and 4.26 to 4.34 at ss, 1.98 V; at 1.62 V with low ones it reads
2.90 to 3.38 at ss (85 and -20 C) and 3.15 / 3.36 at ff, 85 C, below 3.6. IM3 meets -40 dBc at all seven:
-45.07 dBc at ff, 1.98 V, -20 C with high passives and at ss, 1.62 V, 85 C with low ones, -46.3 dBc at ff,
1.98 V, 85 C with high passives, and -49.9 dBc or less at the other four. Every miss is listed in
`signoff/pending`.

## Curves

All curves are from the extracted core and were written by `make plots` on the cells of commit 1682aaa,
which are those of the figures' table, by `doc/plots.py` on the outputs of the response, ac, im3 and tuning
benches.

![Tuned response](response.png)

The tuned response at tt: the 1 MHz and 2 MHz ranges at Q 4 and the Q 8 mode (qsel = 1). Each is tuned by
the same search as the rows (`benches/response.sp`). The skirts fall at 6 dB an octave, as a second-order
band-pass does, so a 3 f0 blocker is about 20 dB down at Q 4 and 26 dB down at Q 8.

![f0 and Q against vctl](tuning.png)

f0 and Q against vctl at the five corners (`benches/tuning.sp`). The 2 MHz range covers twice the 1 MHz
range's frequencies at the same vctl. The curves flatten below about 0.5 V, where the tuning current's floor
holds the resistors. The narrowest case is ss_hot in the 2 MHz range, which reaches 2.036 MHz at vctl = 1.5 V,
1.8 % above its target, and tunes at 1.454 V. Q stays within 3.5 to 4.7 over the whole control range at every corner, because Rq and
the converter's resistors are the same units.

![Output noise density](noise.png)

Output and input-referred noise density at tt, tuned, both ranges (`.noise` of the ac bench). The output
density peaks at f0, at 213 nV/rtHz in the 1 MHz range and 133 nV/rtHz in the 2 MHz range (208 and 131
nV/rtHz at the input), and falls with the response above it. Below f0 it falls only to about 86 and 33
nV/rtHz at a quarter of f0, which the response's fall does not reduce, so the input-referred density rises
there. The noise rows
integrate the output over the -3 dB band only.

![Two-tone spectrum](spectrum.png)

Output spectrum of the IM3 test at tt: two 70 mV-peak tones at 1.95 and 2.05 MHz, 2 MHz range, tuned
(`benches/im3.sp`, one DFT over a whole 20 us period). The third-order products at 1.85 and 2.15 MHz sit
near -61.5 dBc. The second-order products are larger: the sum at 4.0 MHz is the largest of them at every
corner, and the difference at 100 kHz the smallest, since the resonator shorts low frequencies to ground.

## Layout

The GIC core is drawn by `layout/gic.tcl` from the kit's device generators (`make gds`). It is
4.45 mm by 0.35 mm (1.555 mm² with its gaps), most of it the row of 28 MOS resistor units and the followers
beside it. The resistor row is common-centroid with a dummy unit at each end, C5 is a 4 x 4 array of stacked
MIM pairs inside a ring of dummies, and each VCCS pair is a cross-coupled quad in a guard ring. It passes
Magic's and KLayout's DRC and LVS against `cells/gic.spice` (`signoff run signoff/gic.toml`). Every figure
marked "extracted core" simulates its C-only extraction; the cells around it (Rq, Ct and their followers,
the bias cell, the decode) are the schematic and are not drawn yet, so the IP's whole area is not known. Ct
alone is 32 MIM units of 25 x 25 um.

![GIC core layout](gic_layout.png)

## Integration

The symbol `cells/kalma_gyrator.sym` places the IP in xschem, and `benches/kalma_gyrator_tb.sch` shows it
with the sources of the operating conditions. vout is the resonator node itself and has no buffer, so a
load beyond 0.5 pF or a resistive load changes f0 and Q. R6 returns its signal current into vcm, so vcm's
source resistance adds to R6 and moves f0 and Q: the figures hold for vcm driven through 100 Ohm, as they
were taken. A stiffer vcm source, a bypass capacitor on vcm included, raises Q above the specification's 4.4
at ss_cold, which fails the Q rows. vctl comes from the system's tuning loop (a master-slave loop is later
work); the tuned voltages of the table show the range it must cover.

## Open items

Figures that miss a limit, and parts not built, are listed with their reasons in `signoff/pending`.

# kalma-gyrator

Kalma-gyrator is a tunable band-pass biquad for the channel filter of a low-IF receiver, on SkyWater
SKY130 at transistor level. It centres at 1 MHz or 2 MHz with a pole Q of 4 (8 in the 2 MHz range as a
stretch mode) and runs from 1.62 to 1.98 V over -20 to 85 C.

The section is a parallel resonator. A series Q-setting resistor Rq drives the output node, which is
loaded by a MIM capacitor Ct and a grounded simulated inductor. The inductor is a generalized immittance
converter (GIC) built from two transistor-level voltage-controlled current sources, with no op-amps.
Its impedances are deliberately imbalanced (a = 2): R3, R4 and R6 are a·X and R2 is X/a, where X is
the reactance of Ct at f0. Less signal current then flows through the current followers, which buys
linearity and noise. The technique follows the thesis on
high-dynamic-range RC-active filters built from VCCS-based GICs (chapter 2, sections 2.1 and 2.5).

Every resistor of the filter, Rq included, is a unit of matched native MOS resistors in Tsividis's
nonlinearity-cancelling connection, biased in triode by level-shift followers. One control voltage
(vctl) sets their conductance, so Q tracks the tuning. A static pin selects the range by switching half
of every unit off.

```
                    Rq = 4 Ru
  vin ──100 Ω──┬───/\/\/\/\───┬────────────────── vout (0.5 pF load)
               │               │
            lsfol             Ct 20.6 pF ── vss
          (gate drive)         │
                               p ─── gic: grounded inductor L = X² C5
                                     p ── R2 ── n3 ── R3 ‖ C3 ── n4 ── R4 ── n5
                                     VCCS A: y = p, x = n6, z → n4 (floating)
                                     VCCS B: y = n5, x = n3 (grounded)
                                     C5 from n5 to n6, R6 from n6 to vcm
                                     offset servo: n6 against vcm, trims A's z

  bias: beta multiplier with start-up → nb, pb; vctl → tuning current nt → every lsfol
  decode: en = rng (every unit's half 2), enq = rng · !qsel (Rq's half 2)
```

## Blocks

| Cell | File | What it is |
|---|---|---|
| mosres | `cells/mosres.spice` | Tsividis MOS resistor unit, two halves, half 2 switched by en |
| lsfol | `cells/lsfol.spice` | level-shift follower: gate = node + Vgs of a native replica carrying the tuning current |
| cabuf | `cells/cabuf.spice` | class-AB push-pull source follower (native NMOS up, lvt PMOS down) |
| vccs | `cells/vccs.spice` | degenerated native pair, class-AB buffer, regulated-cascode current followers |
| zservo | `cells/zservo.spice` | slow servo that nulls VCCS A's output offset current |
| bias | `cells/bias.spice` | beta multiplier with start-up, filtered bias lines, vctl to tuning current |
| gic | `cells/gic.spice` | both VCCS, R2 R3 R4 R6, C3, C5, node followers |
| kalma_gyrator | `cells/kalma_gyrator.spice` | top: bias, Rq, Ct, gic, range and Q decode |

## Pins

| Pin | Direction | Type | Description | Range |
|---|---|---|---|---|
| vin | in | analog | filter input, at the vcm level | vcm ± 0.15 V |
| vout | out | analog | band-pass output, drives up to 0.5 pF | vcm ± 0.15 V |
| vcm | in | analog | mid-supply reference from the system | vdd/2 |
| vctl | in | analog | tuning control voltage | 0.3 to 1.5 V |
| rng | in | digital | 1: 2 MHz range, 0: 1 MHz range | CMOS |
| qsel | in | digital | 1: Q 8 in the 2 MHz range | CMOS |
| vdd, vss | supply | | 1.62 to 1.98 V | |

## Results

Every locked row of the specification, with its limit, the figure at tt and the worst figure over the
five corners (tt; ss_cold and ss_hot at 1.62 V; ff_cold and ff_hot at 1.98 V; -20 and 85 C). All figures
come from the schematic, with estimated wire loads, in the whole run `signoff run
signoff/kalma_gyrator.toml` on the cells as committed. Nothing is extracted yet.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| tune_vc_1m | 0.3 to 1.5 V | 0.938 V | 1.181 V (ss_hot) | met |
| tune_f0_1m | ±1 % | 0.17 % | 0.20 % (ff_hot) | met |
| tune_vc_2m | 0.3 to 1.5 V | 0.965 V | 1.247 V (ss_hot) | met |
| tune_f0_2m | ±1 % | 0.16 % | 0.20 % (ff_hot) | met |
| q_1m | 3.6 to 4.4 | 4.06 | 3.82 (ff_hot) | met |
| q_2m | 3.6 to 4.4 | 4.04 | 4.26 (ss_cold) | met |
| q8_2m (stretch) | 7.2 to 8.8 | 7.82 | 6.90 (ff_hot) | missed at ff_hot, gates nothing |
| centre_gain_2m | ±1 dB | -0.26 dB | -0.80 dB (ff_hot) | met |
| noise_1m | ≤ 150 uV | 314 uV | 405 uV (ff_hot) | not met, pending |
| noise_2m | ≤ 150 uV | 225 uV | 280 uV (ff_hot) | not met, pending |
| im3 | ≤ -40 dBc | -61.6 dBc | -40.4 dBc (ff_cold) | met |
| matching | ≥ 28 of 30 | | 29 of 30 (ss_cold) | met |
| pm_vccs_a | ≥ 45° | 66.2° | 61.5° (ff_hot) | met |
| pm_vccs_b | ≥ 45° | 74.9° | 69.8° (ff_hot) | met |
| pm_follower | ≥ 45° | 73.3° | 73.2° (ff_cold) | met |
| no_oscillation | ≥ 20 dB | 28.9 dB | 22.9 dB (ss_hot) | met |
| startup | ≥ 1 uA | 5.32 uA | 3.83 uA (ss_cold) | met |
| supply_current | ≤ 1.5 mA at tt | 0.83 mA | | met |
| function_tt | ≥ 18 dB at tt | 20.6 dB | | met |
| model_f0 | ±2 % | | | model not built, pending |

The project adds its own rows. The level-shift followers' loops have at least 45° (pm_lsfol: 50.7° at
tt, 48.5° at ff_hot). VCCS A, loaded as the gic loads it at 2 MHz, must reach 1 % THD in its output current only at
1.5 times the IM3 test's level (overload_ratio: 1.79 at tt, 1.01 at ss_hot, where the pull-up runs out of
drain room). The matching run's f0 and Q spreads in each range have sigma rows (f0 1.45 % and 1.27 %, Q
5.6 % and 3.1 % at ss_cold, one outlying sample of 30 setting the misses). The DC headroom tables (`signoff/headroom.toml`, described in `docs/headroom.md`)
check that every saturated device stays 50 mV beyond Vdsat and every level-shifted gate 150 mV inside the rails at
the tone peak of the IM3 test. They fail at two crossing corners outside the locked set and on one
gate at ss_cold, as `signoff/pending` lists.

![Tuned response at tt](docs/response_tt.png)

The plot is the tuned response in both ranges at tt (schematic). `make` writes it to
`build/response_tt.png` with `benches/response.sp` and `benches/plot_response.py`, and
`docs/response_tt.png` is a copy of that output.

At tt the filter draws 0.83 mA, tunes to 1 MHz at vctl = 0.94 V and to 2 MHz at 0.97 V, and passes its
centre at -0.26 dB. The largest noise sources are the VCCS fold current sources and input pairs.

## Use

Two commands do all the set-up. The machine needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with
its venv module, and `signoff`, the sign-off tool, on `PATH`. Both commands first build a venv under
`build/` with numpy and matplotlib, which the benches' scripts import.

```
make        # tunes the filter at tt, prints f0, Q, gain, noise and IM3, writes build/response_tt.png
make test   # what CI runs: the unit tests, then `signoff run` whole on each configuration in signoff/
```

`.ci/run` installs what it needs and runs `make test`. The last line of each `signoff run` is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints, with its reason.

## Documents

- `docs/design-notes.md`: each design failure met so far, its cause and its fix.
- `docs/headroom.md`: the DC headroom tables at the slow and fast corners.
- `doc/design_review.rst`: the findings of the plan's reviews and the run or test that covers each.
- `signoff/pending`: every row not met yet and every part not built yet.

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

Every resistor of the filter, Rq included, is built of matched native MOS resistor units in Tsividis's
nonlinearity-cancelling connection, biased in triode by level-shift followers. R3, R4 and R6 are four
stages of two units in parallel, with a follower at every stage node, so that each stage carries a quarter
of the swing at the overdrive that the tuning sets. One control voltage
(vctl) sets their conductance, so Q tracks the tuning. A static pin selects the range by switching half
of every unit off.

```
                    Rq = 4 Ru
  vin ──100 Ω──┬───/\/\/\/\───┬────────────────── vout (0.5 pF load)
               │               │
            lsfol             Ct 40.5 pF ── vss
          (gate drive)         │
                               p ─── gic: grounded inductor L = X² C5
                                     p ── R2 ── n3 ── R3 ‖ C3 ── n4 ── R4 ── n5
                                     (R2: one stage; R3, R4, R6: four stages)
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
come from the schematic, with the gic's estimated wire loads, in the whole run `signoff run
signoff/kalma_gyrator.toml`. The gic core is now drawn and extracted (see Layout); its wire loads are gone
from `cells/gic.spice`, and the whole filter's configuration does not use the extracted core yet.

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
| noise_1m | ≤ 150 uV | 72.5 uV | 88.4 uV (ff_hot) | met |
| noise_2m | ≤ 150 uV | 80.2 uV | 96.8 uV (ff_hot) | met |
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
tt, 48.5° at ff_hot). The supply rejection at f0 has no limit in the specification; its rows take the least
figure of the five corners less 3 dB (psrr_1m ≥ 8 dB: 13.4 dB at tt, 11.1 dB at ff_hot; psrr_2m ≥ 5 dB: 11.3 dB
at tt, 8.0 dB at ff_hot). The DC headroom tables (`signoff/headroom.toml`, described in `doc/headroom.md`)
tt, 48.5° at ff_hot). VCCS A, loaded as the gic loads it at 2 MHz, must reach 1 % THD in its output current only at
1.5 times the IM3 test's level (overload_ratio: 1.79 at tt, 1.01 at ss_hot, where the pull-up runs out of
drain room). The matching run's f0 and Q spreads in each range have sigma rows (f0 1.45 % and 1.27 %, Q
5.6 % and 3.1 % at ss_cold, one outlying sample of 30 setting the misses). The DC headroom tables (`signoff/headroom.toml`, described in `doc/headroom.md`)
check that every saturated device stays 50 mV beyond Vdsat and every level-shifted gate 150 mV inside the rails at
the tone peak of the IM3 test. They fail at two crossing corners outside the locked set and on one
gate at ss_cold, as `signoff/pending` lists.

![Tuned response at tt](doc/response_tt.png)

The plot is the tuned response in both ranges at tt (schematic). `make` writes it to
`build/response_tt.png` with `benches/response.sp` and `benches/plot_response.py`, and
`doc/response_tt.png` is a copy of that output.

At tt the filter draws 0.83 mA, tunes to 1 MHz at vctl = 0.94 V and to 2 MHz at 0.97 V, and passes its
centre at -0.26 dB. The largest noise sources are VCCS A's fold units and both VCCS input pairs (`doc/noise-budget.md`).

## Layout

`layout/gic.tcl` draws the gic core in Magic from the kit's device generators, one Magic cell a
schematic cell (mosres, lsfol, cabuf, vccs_pair, vccs, vccs_gnd, zservo), with straight tracks per net in
fixed channels: source and drain strips down on metal1 to metal2 tracks under each row, gates up to the
tracks over it, metal3 spines between channels and as port stubs, metal4 and metal5 for the capacitors.
`make gds` runs it and writes `build/layout/*.gds`. The matching:

- C5: 16 stacked m3_1/m3_2 pairs, 25 x 25 um, in a 4 x 4 array inside a ring of 20 dummy pairs on vss;
  n5 is the shared metal4 plate, n6 the metal3 and metal5 plates round it.
- R2 (two mosres units in parallel) and R3, R4, R6 (four stages of two parallel units each): 26 units in
  one common-centroid row with a dummy unit (shorted to vss) at each end. In slots of two units the
  resistors interleave 4 6 3 4 6 3 2 3 6 4 3 6 4, stage k of each mirrored about the centre with stage
  5-k, so every resistor and its centre tap share the row's centre; a stage's two units stand side by
  side. In each unit the ga and gb chains interleave A B B A.
- Each VCCS pair: 4 units a side as a cross-coupled quad (B A A B over A B B A) in one guard ring.
- C5 stands between VCCS B and n5's follower, with R4's far end next, so n5's tracks stay short.

`signoff run signoff/gic.toml` checks the core and its leaf cells: DRC (Magic's full rules and the kit's
KLayout deck on one thread), LVS against `cells/gic.spice` with its cells, C-only extraction, the block
row gic_inv_q and a planted layout fault. The core is 4.33 x 0.35 mm (1.51 mm² with its gaps), most of
its length the 28-unit resistor row (1.77 mm) and the 13 followers right of it. Extracted to vss: n5
107 fF (4 Cp/C5 = 0.011 of 1/Q), n6 423 fF (2 Cp/C5 = 0.021), p 144 fF, n3 185 fF, n4 151 fF; the
wiring also adds 1.9 pF from n5 to n6, 4.7 % of C5, which the tuning absorbs. The core's own 1/Q at its
resonance with Ct (block bench `benches/gic_f0.sp`, vctl 0.965 V, 2 MHz range) reads +0.0076 at tt,
+0.0024 at ss_cold and +0.0152 at ff_hot extracted, against -0.0285, -0.0342 and -0.0205 on the
schematic, which carries no wire loads.

![gic core layout](doc/gic_layout.png)

## Use

Two commands do all the set-up. The machine needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with
its venv module, and `signoff`, the sign-off tool, on `PATH`. Both commands first build a venv under
`build/` with numpy and matplotlib, which the benches' scripts import.

```
make        # tunes the filter at tt, prints f0, Q, gain, noise and IM3, writes build/response_tt.png
make gds    # draws the gic core: build/layout/*.gds (Magic, layout/gic.tcl)
make test   # what CI runs: the unit tests, then `signoff run` whole on each configuration in signoff/
```

`make noise CORNER=tt` runs the ac bench at one corner and writes `build/noise_tt.md`: in each range, every
noise source's share of the band noise by block, group and device (`benches/noise_shares.py`).
`doc/noise-budget.md` holds those tables at the corners run so far.

`.ci/run` installs what it needs and runs `make test`. The last line of each `signoff run` is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints, with its reason.

## Documents

- `doc/design-notes.md`: each design failure met so far, its cause and its fix.
- `doc/headroom.md`: the DC headroom tables at the slow and fast corners.
- `doc/design_review.rst`: the findings of the plan's reviews and the run or test that covers each.
- `signoff/pending`: every row not met yet and every part not built yet.

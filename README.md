# kalma-gyrator

Kalma-gyrator is a tunable band-pass biquad for the channel filter of a low-IF receiver, on SkyWater
SKY130 at transistor level. It centres at 1 MHz or 2 MHz with a pole Q of 4 (8 in the 2 MHz range as a
stretch mode) and runs from 1.62 to 1.98 V over -20 to 85 C.

The section is a parallel resonator. A series Q-setting resistor Rq drives the output node, which is
loaded by a MIM capacitor Ct and a grounded simulated inductor. The inductor is a generalized immittance
converter (GIC) built from two transistor-level voltage-controlled current sources, with no op-amps.
Its impedances are deliberately imbalanced (a = 2): R3, R4 and R6 are a·X and R2 is X/a, where X is
the reactance of Ct at f0. Less signal current then flows through the current followers, which buys
linearity and lowers the internal swing; the model (`doc/model.md`) shows the band noise rising with a,
so a = 2 is a trade between the two. The technique follows the thesis on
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
| vcm | in | analog | mid-supply reference, driven through 100 Ohm | vdd/2 |
| vctl | in | analog | tuning control voltage | 0.3 to 1.5 V |
| rng | in | digital | 1: 2 MHz range, 0: 1 MHz range | CMOS |
| qsel | in | digital | 1: Q 8 in the 2 MHz range | CMOS |
| vdd, vss | supply | | 1.62 to 1.98 V | |

## Results

The table holds every row of `signoff/kalma_gyrator.toml` (the locked rows, then the project's own),
`signoff/blocks.toml`, `signoff/headroom.toml`, `signoff/gic.toml` and `signoff/crossings.toml`, at every
corner that runs it. The figures come from one run of `make test` (`.ci/run` on a clean clone, empty HOME) on
commit 1682aaa, which runs `signoff run` whole on each configuration; it took 60 minutes on 8 cores (with
`make plots` beside it for most of that time), the whole filter's configuration signed off (SIGNOFF PASS),
and both planted faults of the whole filter's configuration and the layout fault of the core's were
caught. That run ended with exit 2 only because the crossings' IM3 row, met at every crossing, still stood
in `signoff/pending`, which signoff refuses; the row is gone from the list since.

- Netlist "extracted core": the gic core as drawn and C-extracted (`layout/gic.tcl`), with the cells
  around it (bias, Rq and its followers, the top cell) on the schematic. signoff prints these as
  "schematic", since not every cell is drawn. The block benches (dc_vccs, dc_mosres, dc_bias) and the
  headroom table run on the schematic, which has no wiring.
- tt is 1.8 V, 27 C; ss_cold and ss_hot are 1.62 V at -20 and 85 C; ff_cold and ff_hot 1.98 V. The
  headroom table adds three crossings (`doc/headroom.md`). `signoff/crossings.toml` runs the tuning, q and
  im3 rows at seven crossings: ff, 1.98 V with high resistors and capacitors at -20 and 85 C (ff_cold_highr,
  as the headroom table's, and ff_hot_highr), ss, 1.62 V with low ones at -20 and 85 C (ss_cold_lowrc,
  ss_hot_lowrc), ff, 1.62 V, 85 C with low ones (ff_hot_lowv, as the headroom table's) and ss, 1.98 V with
  high ones at -20 and 85 C (ss_cold_highv, ss_hot_highv); its rows follow the locked rows of the same
  names.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_lowr | ff_hot_lowv | ff_cold_highr | ff_hot_highr | ss_cold_highv | ss_hot_highv | ss_hot_lowrc | ss_cold_lowrc | ss_cold, mean of 30 samples | ss_cold, sigma of 30 samples | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tune_vc_1m | 0.3 to 1.5 V | 0.8742 | 1.035 | 1.33 | 0.6117 | 0.677 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| tune_f0_1m | -1 to 1 % | 0.03986 | 0.01448 | 0.1056 | 0.002891 | 0.08353 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| tune_vc_2m | 0.3 to 1.5 V | 0.92 | 1.097 | 1.454 | 0.6348 | 0.7137 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| tune_f0_2m | -1 to 1 % | 0.08439 | 0.07916 | 0.1062 | 0.0654 | 0.1257 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| q_1m | 3.6 to 4.4 | 3.963 | 4.123 | 3.992 | 3.822 | 3.656 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| q_2m | 3.6 to 4.4 | 3.972 | 4.27 | 4.166 | 3.73 | 3.678 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| q8_2m | 7.2 to 8.8 | 8.071 | 9.265 | 8.731 | 7.243 | 7.015 |  |  |  |  |  |  |  |  |  |  | extracted core | missed at ss_cold, ff_hot (stretch) |
| centre_gain_2m | -1 to 1 dB | 0.1773 | 0.6974 | 0.4433 | -0.2326 | -0.392 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| noise_1m | ≤ 150 uV | 91.17 | 73.85 | 88.07 | 100.4 | 117 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| noise_2m | ≤ 150 uV | 81.52 | 68.86 | 84.87 | 82.04 | 98.67 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| im3 | ≤ -40 dBc | -61.5 | -47.86 | -41.55 | -46.27 | -64.95 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| matching | ≥ 0.9333 |  |  |  |  |  |  |  |  |  |  |  |  |  | 1 |  | extracted core | met |
| pm_vccs_a | ≥ 45 deg | 55.51 | 58.02 | 57.96 | 53 | 52.41 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| pm_vccs_b | ≥ 45 deg | 60.05 | 62.82 | 62.18 | 57.57 | 56.14 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| pm_follower | ≥ 45 deg | 89.33 | 88.8 | 89.57 | 89.13 | 89.97 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| no_oscillation | ≥ 20 dB | 67.27 | 58.52 | 72.26 | 66.48 | 78.42 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| startup | ≥ 1 uA | 5.05 | 3.683 | 4.893 | 5.441 | 7.306 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| supply_current | ≤ 1.5 mA | 1.282 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| function_tt | ≥ 18 dB | 19.12 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| model_f0 | -2 to 2 % | 0.4406 | 0.4429 | 0.2848 | 0.5654 | 0.4153 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| pm_lsfol | ≥ 45 deg | 60 | 62.35 | 62.44 | 59.64 | 57.53 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| psrr_1m | ≥ 8 dB | 11.03 | 11.43 | 11.02 | 10.52 | 9.982 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| psrr_2m | ≥ 5 dB | 11.98 | 12.04 | 11.94 | 11.16 | 11.33 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| pm_servo | ≥ 45 deg | 89.27 | 98.42 | 109 | 87.34 | 87.88 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| f0_sigma_1m | ≤ 1.25 % |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.8065 | extracted core | met |
| f0_sigma_2m | ≤ 1.25 % |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.8068 | extracted core | met |
| q_sigma_1m | ≤ 4 % |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.81 | extracted core | met |
| q_sigma_2m | ≤ 4 % |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.93 | extracted core | met |
| im2 | ≤ -30 dBc | -36.61 | -35.73 | -40.74 | -35.28 | -38.68 |  |  |  |  |  |  |  |  |  |  | extracted core | met |
| hd2_unit | ≤ -50 dBc | -67.5 | -66.93 | -72.92 | -63.27 | -68.16 |  |  |  |  |  |  |  |  |  |  | schematic | met |
| overload_ratio | ≥ 1.5 x | 1.989 | 1.433 | 1.129 | 2.774 | 1.872 |  |  |  |  |  |  |  |  |  |  | schematic | missed at ss_cold, ss_hot |
| sat_margin | ≥ 50 mV |  | -3.501 | -66.43 | -1.841 | 25.32 | -48.08 | -119.3 | -22.29 |  |  |  |  |  |  |  | schematic | missed at ss_cold, ss_cold_lowr, ff_hot_lowv, ff_cold_highr, ff_hot, ss_hot, ff_cold |
| gate_room | ≥ 150 mV |  | 108.9 | 124.3 | 439.7 | 442.6 | 119.7 | 313.3 | 346 |  |  |  |  |  |  |  | schematic | missed at ss_cold, ss_cold_lowr, ss_hot |
| triode_mosres | ≥ 0 mV |  | 114.3 | 266.7 | 60.76 | 165.4 | 119.7 | 172.5 | 87.11 |  |  |  |  |  |  |  | schematic | met |
| triode_switch | ≥ 0 mV |  | 384.5 | 663 | 672.3 | 882.6 | 404.2 | 735.3 | 667.2 |  |  |  |  |  |  |  | schematic | met |
| bias_sat_margin | ≥ 50 mV |  | 127.1 | 180.1 | 286.7 | 127.6 | 98.5 | 178.7 | 287.9 |  |  |  |  |  |  |  | schematic | met |
| gic_inv_q | -0.022 to 0.027 | -0.0168 | -0.02792 |  |  | -0.003915 |  |  |  |  |  |  |  |  |  |  | extracted core | missed at ss_cold |
| tune_vc_1m | 0.3 to 1.5 V |  |  |  |  |  |  | 0.6817 | 0.9432 | 1.219 | 1.03 | 1.332 | 0.7697 | 0.6966 |  |  | extracted core | met |
| tune_f0_1m | -1 to 1 % |  |  |  |  |  |  | 0.4809 | -0.0335 | -0.01326 | 0.02262 | 0.04736 | 0.735 | 0.1248 |  |  | extracted core | met |
| tune_vc_2m | 0.3 to 1.5 V |  |  |  |  |  |  | 0.7179 | 0.9979 | 1.326 | 1.088 | 1.446 | 0.812 | 0.721 |  |  | extracted core | met |
| tune_f0_2m | -1 to 1 % |  |  |  |  |  |  | 0.3638 | -0.005647 | -0.007269 | 0.06347 | 0.06579 | 0.5531 | 0.2162 |  |  | extracted core | met |
| q_1m | 3.6 to 4.4 |  |  |  |  |  |  | 3.155 | 4.586 | 4.501 | 4.338 | 4.259 | 2.903 | 3.378 |  |  | extracted core | missed at ff_hot_highr, ff_cold_highr, ff_hot_lowv, ss_hot_lowrc, ss_cold_lowrc |
| q_2m | 3.6 to 4.4 |  |  |  |  |  |  | 3.361 | 4.678 | 4.694 | 4.339 | 4.344 | 3.025 | 3.298 |  |  | extracted core | missed at ff_hot_highr, ff_cold_highr, ff_hot_lowv, ss_hot_lowrc, ss_cold_lowrc |
| im3 | ≤ -40 dBc |  |  |  |  |  |  | -50.7 | -45.07 | -46.32 | -52.47 | -49.9 | -45.07 | -50.4 |  |  | extracted core | met |

The table is written by `doc/results_table.py` from that run's `spec/values.csv` files; overload_ratio comes from the dc_vccs block bench and hd2_unit from the dc_mosres block bench, both
on the schematic.

Rows the table shows as missed stand in `signoff/pending` with their best figures and attempts: at the
crossings Q follows the passives' corner (2.90 to 4.69 in the two ranges), which the locked corners, pairing
slow transistors with high passives and fast ones with low, partly cancel. IM3 meets -40 dBc at all twelve
corners: -41.55 dBc at ss_hot is the locked corners' worst, -45.07 dBc at ff, 1.98 V, -20 C with high
passives and at ss, 1.62 V, 85 C with low ones the crossings' worst. VCCS A's PMOS fold has 24 units so
that it carries the class-AB pull-up's peak where the constant-gm bias gives the least current and the high
capacitors ask the most signal current (`doc/design-notes.md`); VCCS A's output stage and both VCCS pairs'
drain room set IM3 at ss_hot (overload_ratio), and the bias cell's Rb sets Iref for it.

At tt the filter draws 1.28 mA (vctl 1.5 V, the most over the control range), tunes to 1 MHz at
vctl = 0.874 V and to 2 MHz at 0.920 V, and passes its centre at +0.18 dB (CI's run of commit 1682aaa). The offset
servo brings vout to -2.8 mV from vcm and within 2 mV of that 324 us after a 10 us supply ramp. Over the
corners the offset runs from -5.0 to -2.0 mV and the settling from 242 to 368 us (startup bench, extracted
core, the same run; vos_mv and settle_us, which no row bounds). The largest noise
sources are VCCS A's fold units and both VCCS input pairs (`doc/noise-budget.md`).

The IP's only logic is the range and Q decode, four static gates drawn as transistors in the top cell
and simulated with it; the specification asks for no logic block, so there is no RTL, logic flow or
logic fault.

![Tuned response at tt](doc/response.png)

The plot is the tuned response in both ranges and the Q 8 mode at tt (extracted core), written by
`make plots` (`benches/response.sp`, `doc/plots.py`). The datasheet, `doc/datasheet.md`, has every figure
with its source and the other curves.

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
row gic_inv_q and a planted layout fault (`tests/faults/fault_crossed_unit.patch`, one resistor unit with
its terminals crossed, which LVS must refuse). The core is 4.45 x 0.35 mm (1.555 mm² with its gaps), most
of its length the 28-unit resistor row (1.77 mm) and the 13 followers right of it. Extracted to vss (the core of commit 71783cc, not read again since): n5
107 fF (4 Cp/C5 = 0.011 of 1/Q), n6 423 fF (2 Cp/C5 = 0.021), p 145 fF, n3 188 fF, n4 157 fF; the wiring
also adds 1.9 pF from n5 to n6, 4.7 % of C5, which the tuning absorbs. C3 is trimmed for the extracted
core (`doc/design-notes.md`). The core's own 1/Q at its resonance with a 40.5 pF MIM (block bench
`benches/gic_f0.sp`, vctl 0.965 V, 2 MHz range, extracted) reads -0.0168 at tt, -0.0279 at ss_cold and
-0.0039 at ff_hot (CI's run of commit 1682aaa); the row's -0.022 bound at ss_cold is missed and listed, since the trim serves the
whole filter's q rows.

The whole filter's rows in `signoff/kalma_gyrator.toml` run on this extraction: the configuration names
the gic's layout, and the decks include the top cell, whose gic is the extracted one.

![gic core layout](doc/gic_layout.png)

## Use

Two commands do all the set-up. The machine needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with
its venv module, and `signoff`, the sign-off tool, on `PATH`. Both commands first build a venv under
`build/` with numpy and matplotlib, which the benches' scripts import.

```
make        # tunes the filter at tt, prints f0, Q, gain, noise and IM3, writes build/response_tt.png
make gds    # draws the gic core: build/layout/*.gds (Magic, layout/gic.tcl)
make test   # what CI runs: the unit tests, and beside them `signoff run` whole on each configuration in signoff/
```

`make noise CORNER=tt` runs the ac bench at one corner and writes `build/noise_tt.md`: in each range, every
noise source's share of the band noise by block, group and device (`benches/noise_shares.py`).
`doc/noise-budget.md` holds those tables at the corners run so far.

`make plots` runs the response, ac and im3 benches at tt and the tuning bench at the five corners (about
20 minutes on two cores) and writes the datasheet's curves into `doc/` with `doc/plots.py`.

The model (`model/`, `doc/model.md`) predicts f0, Q and output noise against the imbalance a and vctl from
block benches and the netlist at each corner. Its command bench `model` (`benches/model.py`) serves the locked
row model_f0 against the transistor filter at vctl 0.9 V, and prints the sweep of a.

`make stability-sweep CORNER=ss_cold` runs the stability bench with every level-shift follower's loop at
vctl 0.3 and 1.5 V too; in `make test` the bench takes, at those two points, the follower of least margin
in each range's tuned state, because all of them take about 40 minutes a corner on the extracted core.

`make test` runs the unit tests and, beside them, the five configurations (the whole filter with eight
jobs, the crossings with three, VCCS A's block bench with two, the core and the headroom table with one each). CI's last whole run
(`make test` on commit 005a5cc, the cells of commit 1682aaa, with the crossings' im3 bench at seven corners)
took 49 minutes on 8 cores with nothing beside it (60 minutes on commit 1682aaa with `make plots` beside
it), over the 30 minutes that CI aims for; the
extracted core (1,640 devices, one a finger, and 5,100 capacitors) takes two to three times the
schematic's time in every bench. `signoff/pending` lists it (ci_time) with what was tried.

Planted faults, each a patch that signoff applies to a copy of the project (`tests/faults/`, whose first
lines say it is a deliberate test bug): in `signoff/kalma_gyrator.toml`, fault_tsividis_gate (every
resistor unit's Tsividis pairs with both gates on one terminal, drawn so too) must fail hd2_unit, the
resistor unit's second harmonic driven balanced (-18.6 to -12.1 dBc over the corners against -72.9 to
-63.3 dBc), and fault_r2_one_unit (R2 built of one unit) must fail q_2m (2.78 at tt, 2.67 and 2.66 at the
fast corners, out of the tuning range at ss_cold and ss_hot); in `signoff/gic.toml`, layout_crossed_unit
must fail LVS. All three were caught in CI's run of commit 1682aaa.

`.ci/run` installs what it needs and runs `make test`. The last line of each `signoff run` is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints, with its reason.

## Documents

- `doc/datasheet.md`: what the IP is, its pins and conditions, every figure with min, typ and max over the
  corners and its source, and the main curves.
- `doc/model.md`: the model's equations, where each parameter comes from, its agreement with the
  transistors, and the sweep of a.
- `doc/design-notes.md`: each design failure met so far, its cause and its fix.
- `doc/headroom.md`: the DC headroom tables at the slow and fast corners.
- `doc/noise-budget.md`: each noise source's share of the band noise.
- `doc/results_table.py`: writes the results table above from a whole run's `spec/values.csv`.
- `doc/design_review.rst`: the findings of the plan's reviews and the run or test that covers each.
- `signoff/pending`: every row not met yet and every part not built yet.

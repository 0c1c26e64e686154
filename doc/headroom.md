# Headroom at 1.62 V: DC tables

The filter runs at 1.62 V with its nodes at vcm = 0.81 V and swinging about 160 mV at the IM3 test's peak,
so every device's margin was budgeted before its size. The budget is 50 mV beyond Vdsat for every
saturated device and 0.15 V of room to the rail for every level-shifted gate, at both swing extremes.

## How the table is made

`benches/dc_table.py` tunes the whole filter to 2.000 MHz (2 MHz range, Q 4), drives vin with a 2 MHz sine
of 140 mV peak (the two 70 mV tones of the IM3 test at their peak), lets it settle for 8 us and records
the following over two whole cycles, in steps of at most 1 ns.

- Each saturated device's least |Vds| - |Vdsat|, one entry for each set of parallel units.
- Each MOS resistor segment's and half-2 switch's triode margin, Vgs - |Vt| - |Vds|.
- The room of the level-shifted gates: follower outputs below vdd, class-AB pull-down gates above vss.
- Each core node's swing.

`signoff/headroom.toml` holds the rows (sat_margin >= 50 mV, gate_room >= 150 mV, triode_mosres >= 0,
triode_switch >= 0) and runs the bench at seven corners in `make test`. Four of them are locked corners (ss_cold and ff_hot, of
least and most headroom, and ss_hot and ff_cold). The other three are crossings that the specification's
ranges allow.

| Corner | Process | vdd | Temp | Res | Cap | Why |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -20 C | high | high | locked corner of least supply headroom |
| ss_cold_lowr | ss | 1.62 V | -20 C | low | high | the constant-gm bias sets Vov ~ 1/(beta R), so low resistors raise every overdrive and current |
| ff_hot | ff | 1.98 V | 85 C | low | low | locked corner of most current |
| ff_hot_lowv | ff | 1.62 V | 85 C | low | low | fast and hot at the low supply |
| ff_cold_highr | ff | 1.98 V | -20 C | high | high | fast devices against slow passives |
| ss_hot | ss | 1.62 V | 85 C | | | locked corner: slow and hot at the low supply, where the tuned vctl is highest |
| ff_cold | ff | 1.98 V | -20 C | | | locked corner: the resistors' least overdrive |

## Results

From CI's run of `make test` on commit 402a9de (`signoff run signoff/headroom.toml`, schematic). Margins are in
mV. Device names are below xgic, with A = xa and B = xb.

| Figure | ss_cold | ss_cold_lowr | ss_hot | ff_cold | ff_hot | ff_hot_lowv | ff_cold_highr |
|---|---|---|---|---|---|---|---|
| tuned vctl, Q, centre gain | 1.046 V, 4.92, +1.72 dB | 0.883 V, 4.41, +0.92 dB | 1.357 V, 4.79, +1.46 dB | 0.597 V, 4.52, +1.14 dB | 0.656 V, 4.43, +0.95 dB | 0.662 V, 4.02, +0.12 dB | 0.949 V, 5.50, +2.70 dB |
| vout swing, mV peak | 170 | 151 | 160 | 160 | 155 | 139 | 212 |
| least saturation margin | **-8.8, A xmpa** | **-55.4, A xmpa** | **-87.6, A xbuf.xmup** | **3.0, A xmtr** | **11.8, A xbuf.xmup** | **-130.7, A xbuf.xmup** | **-86.7, A xbuf.xmup** |
| VCCS A / B | -8.8 / 62.5 | -55.4 / 39.8 | -87.6 / 85.5 | 3.0 / 243.6 | 11.8 / 42.4 | -130.7 / 40.5 | -86.7 / 226.1 |
| level-shift followers / servo / bias | 63.8 / 31.7 / 234.7 | 77.6 / -3.3 / 250.6 | -8.9 / 26.1 / 246.3 | 311.0 / 256.6 / 300.3 | 242.9 / 139.0 / 154.0 | 145.2 / 94.3 / 219.9 | 238.3 / 324.6 / 353.3 |
| least gate room | **108.2, A gp** | **121.3, A gp** | **126.4, g5** | 441.6, g3 | 443.6, g3 | 311.1, g5 | 337.3, g3 |
| MOS resistor / switch triode margin | 114.8 / 385.0 | 120.2 / 406.2 | 266.8 / 663.9 | 61.4 / 673.9 | 165.5 / 883.3 | 171.3 / 731.9 | 84.7 / 634.3 |

Every corner misses the saturation budget, and the three slow ones the gate-room budget; all stand in
`signoff/pending`. The schematic no longer stands for the drawn filter here. It has no wiring, and C3 is
trimmed for the extracted core, so its Q runs 0.6 to 0.9 above the extracted filter's and its centre gain
up to +2.7 dB: the 140 mV input drives vout to 139 to 212 mV peak, against 140 mV on the extracted core.
The table reads device quantities by name, which the extraction renumbers, so it cannot run on the drawn
core as it stands.

- **VCCS A's native pull-up at ss_hot, ff_hot, ff_hot_lowv and ff_cold_highr.** At x's positive peak dn
  leaves the pull-up too little drain room: the overload_ratio row's cause (`doc/design-notes.md`, three
  attempts). At ff_cold_highr the schematic's swing is 212 mV peak.
- **VCCS A's PMOS cascode amplifier pair xmpa at ss_cold and ss_cold_lowr**, and the trim source xmtr at
  ff_cold (3.0 mV), at the larger swings of the schematic (three attempts, `doc/design-notes.md`).
- **The bias cell** meets its own row, bias_sat_margin (dc_bias over vctl 0.3, 0.9 and 1.5 V): 98.5 mV
  (ss_cold_lowr) or more at every corner of the table (CI's run of commit 402a9de).

## Changes the tables caused

The first tables, on the earlier cells, put the input device xm1 of both VCCS pairs 16 mV beyond Vdsat at
ss_cold and 21 mV into triode at ss_cold_lowr, where low resistors raise the pair current from 30 to
47 uA. The pair's PMOS mirror went from W/L = 32/2 um to 32/1 um, which lowers its Vsg. The MOS resistor
segments went from W = 7.1 um to 5 um, which raised their triode margin at ff_cold from 28 mV to above
100 mV and brought IM3 there from -30.6 to -40.4 dBc (see `doc/design-notes.md`).

## Block benches

`benches/dc_bias.sp` (the bias cell), `benches/dc_lsfol.sp` (a level-shift follower), `benches/dc_mosres.sp` (a
resistor unit with its followers) and `benches/dc_vccs.sp` (VCCS A loaded as the gic loads it at 2 MHz, with
probed copies of both followers' loops) are benches of `signoff/kalma_gyrator.toml` (dc_vccs of
`signoff/blocks.toml`), run with `signoff sim`.
The follower and resistor benches use ideal bias references, dc_vccs the bias cell itself. dc_vccs serves the
row overload_ratio at the five locked corners in `signoff/blocks.toml`, dc_mosres the row hd2_unit (the unit's
second harmonic driven balanced) in `signoff/kalma_gyrator.toml`, and dc_bias serves bias_sat_margin in `signoff/headroom.toml`,
which checks the bias cell's saturated devices over the whole control range (vctl 0.3, 0.9 and 1.5 V).

At the crossing corners (schematic, dc_mosres and dc_vccs through a scratch configuration):

| Figure | ss_cold_lowr | ff_hot_lowv | ff_cold_highr |
|---|---|---|---|
| bias: least saturation margin (CI's run of commit 402a9de) | 98.5 mV | 178.7 mV | 287.9 mV |
| bias: reference, Itune at vctl 0.3 / 0.9 / 1.5 V (CI's run of commit 402a9de) | 5.62 uA; 9.6 / 20.3 / 43.8 uA | 6.87 uA; 12.9 / 27.5 / 49.6 uA | 3.38 uA; 6.2 / 18.0 / 36.3 uA |
| bias: start-up copy after a 1 us ramp; settling (startup_1us_ua, settle_1us_us; the same run) | 5.41 uA; 29.8 us | 6.55 uA; 27.2 us | 2.89 uA; 38.1 us |
| resistor unit: Itune at X; half ratio | 15.8 uA; 2.000 | 14.5 uA; 2.000 | 15.1 uA; 2.000 |
| resistor unit: HD3 / IM3 at 140 mV (real followers) | -51.2 / -53.5 dBc | -55.2 / -56.2 dBc | -48.2 / -50.6 dBc |
| resistor unit: HD2 at 140 mV, one terminal at vcm | -32.8 dBc | -31.8 dBc | -32.9 dBc |
| VCCS A: overload_ratio | 1.11 | 0.84 | 1.41 |
| VCCS A: fold current over the pull-up's, pull-down's peak at 140 mV | 1.70, 2.09 | 1.95, 2.03 | 1.14, 1.35 |
| VCCS A: follower loop DC gain, margin (A; B) | 41.8 dB, 73.1 deg; 40.3 dB, 69.7 deg | 39.5 dB, 67.5 deg; 38.7 dB, 64.9 deg | 43.5 dB, 75.9 deg; 41.8 dB, 72.8 deg |

The bias margin is met at all three. VCCS A's overload margin misses at the slow corners and at these
three, as `signoff/pending` lists (overload_ratio). The bias lines come from CI's run of commit 402a9de
(dc_bias in `signoff/headroom.toml`); the resistor unit's and VCCS A's lines come from earlier runs of the
block benches and were not rerun on the present bias cell, whose Iref is 1 to 9 % lower at these corners.

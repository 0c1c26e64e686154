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

From CI's run of `make test` on commit 1682aaa (`signoff run signoff/headroom.toml`, schematic). Margins are in
mV. Device names are below xgic, with A = xa and B = xb.

| Figure | ss_cold | ss_cold_lowr | ss_hot | ff_cold | ff_hot | ff_hot_lowv | ff_cold_highr |
|---|---|---|---|---|---|---|---|
| tuned vctl, Q, centre gain | 1.047 V, 4.99, +1.85 dB | 0.884 V, 4.47, +1.03 dB | 1.359 V, 4.84, +1.55 dB | 0.597 V, 4.56, +1.23 dB | 0.657 V, 4.45, +1.00 dB | 0.662 V, 3.97, +0.01 dB | 0.949 V, 5.59, +2.82 dB |
| vout swing, mV peak | 171 | 152 | 161 | 161 | 156 | 137 | 198 |
| least saturation margin | **-3.5, A xmpa** | **-48.1, A xmpa** | **-66.4, A xbuf.xmup** | **-1.8, A xmtr** | **25.3, A xbuf.xmup** | **-119.3, A xbuf.xmup** | **-22.3, A xmtr** |
| VCCS A / B | -3.5 / 61.6 | -48.1 / 38.1 | -66.4 / 83.9 | -1.8 / 243.5 | 25.3 / 42.4 | -119.3 / 40.5 | -22.3 / 226.4 |
| level-shift followers / servo / bias | 61.8 / 27.1 / 234.4 | 75.2 / -3.7 / 250.4 | -11.1 / 27.4 / 245.7 | 310.0 / 236.7 / 300.4 | 242.9 / 139.0 / 154.1 | 147.5 / 107.2 / 220.0 | 247.0 / 302.8 / 353.2 |
| least gate room | **108.9, A gp** | **119.7, A gp** | **124.3, g5** | 439.7, g3 | 442.6, g3 | 313.3, g5 | 346.0, g3 |
| MOS resistor / switch triode margin | 114.3 / 384.5 | 119.7 / 404.2 | 266.7 / 663.0 | 60.8 / 672.3 | 165.4 / 882.6 | 172.5 / 735.3 | 87.1 / 667.2 |

Every corner misses the saturation budget, and the three slow ones the gate-room budget; all stand in
`signoff/pending`. The schematic no longer stands for the drawn filter here. It has no wiring, and C3 is
trimmed for the extracted core, so its Q runs 0.6 to 0.9 above the extracted filter's and its centre gain
up to +2.8 dB: the 140 mV input drives vout to 137 to 198 mV peak, against 140 mV on the extracted core.
The table reads device quantities by name, which the extraction renumbers, so it cannot run on the drawn
core as it stands.

- **VCCS A's native pull-up at ss_hot, ff_hot and ff_hot_lowv.** At x's positive peak dn leaves the
  pull-up too little drain room: the overload_ratio row's cause (`doc/design-notes.md`, three attempts).
  At ff_cold_highr it keeps 213.5 mV since VCCS A's PMOS fold has 24 units (-86.7 mV with 18, where the
  fold met the pull-up's peak and the PMOS cascode turned off: `doc/design-notes.md`, "IM3 of -27.0 dBc at
  ff, 1.98 V, -20 C with high passives").
- **VCCS A's PMOS cascode amplifier pair xmpa at ss_cold and ss_cold_lowr**, and the trim source xmtr at
  ff_cold (-1.8 mV; 3.0 mV on the 18-unit folds) and ff_cold_highr (-22.3 mV at the schematic's 198 mV
  peak), at the larger swings of the schematic (three attempts, `doc/design-notes.md`).
- **The bias cell** meets its own row, bias_sat_margin (dc_bias over vctl 0.3, 0.9 and 1.5 V): 98.5 mV
  (ss_cold_lowr) or more at every corner of the table (CI's run of commit 1682aaa).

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
| bias: least saturation margin (CI's run of commit 1682aaa) | 98.5 mV | 178.7 mV | 287.9 mV |
| bias: reference, Itune at vctl 0.3 / 0.9 / 1.5 V (CI's run of commit 1682aaa) | 5.62 uA; 9.6 / 20.3 / 43.8 uA | 6.87 uA; 12.9 / 27.5 / 49.6 uA | 3.38 uA; 6.2 / 18.0 / 36.3 uA |
| bias: start-up copy after a 1 us ramp; settling (startup_1us_ua, settle_1us_us; the same run) | 5.41 uA; 29.8 us | 6.55 uA; 27.2 us | 2.89 uA; 38.1 us |
| resistor unit: Itune at X; half ratio | 15.8 uA; 2.000 | 14.5 uA; 2.000 | 15.1 uA; 2.000 |
| resistor unit: HD3 / IM3 at 140 mV (real followers) | -51.2 / -53.5 dBc | -55.2 / -56.2 dBc | -48.2 / -50.6 dBc |
| resistor unit: HD2 at 140 mV, one terminal at vcm | -32.8 dBc | -31.8 dBc | -32.9 dBc |
| VCCS A: overload_ratio | 1.11 | 0.84 | 1.41 |
| VCCS A: fold current over the pull-up's, pull-down's peak at 140 mV | 1.70, 2.09 | 1.95, 2.03 | 1.14, 1.35 |
| VCCS A: follower loop DC gain, margin (A; B) | 41.8 dB, 73.1 deg; 40.3 dB, 69.7 deg | 39.5 dB, 67.5 deg; 38.7 dB, 64.9 deg | 43.5 dB, 75.9 deg; 41.8 dB, 72.8 deg |

The bias margin is met at all three. VCCS A's overload margin misses at the slow corners and at these
three, as `signoff/pending` lists (overload_ratio). The bias lines come from CI's run of commit 1682aaa
(dc_bias in `signoff/headroom.toml`); the resistor unit's and VCCS A's lines come from earlier runs of the
block benches and were not rerun on the present bias cell, whose Iref is 1 to 9 % lower at these corners, nor
on VCCS A's present 24- and 25-unit folds (18 and 19 then), which raise the fold's ratios by about a third.

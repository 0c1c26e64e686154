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

From CI's run of `make test` on commit 46806ff (`signoff run signoff/headroom.toml`, schematic). Margins are in
mV. Device names are below xgic, with A = xa and B = xb.

| Figure | ss_cold | ss_cold_lowr | ss_hot | ff_cold | ff_hot | ff_hot_lowv | ff_cold_highr |
|---|---|---|---|---|---|---|---|
| tuned vctl, Q, centre gain | 1.042 V, 4.89, +1.70 dB | 0.883 V, 4.33, +0.79 dB | 1.355 V, 4.75, +1.40 dB | 0.588 V, 4.48, +1.06 dB | 0.653 V, 4.38, +0.86 dB | 0.664 V, 3.90, -0.11 dB | 0.940 V, 5.46, +2.63 dB |
| vout swing, mV peak | 167 | 145 | 157 | 158 | 153 | 134 | 202 |
| least saturation margin | **-15.2, A xmpa** | **-61.5, A xmpa** | **-93.5, A xbuf.xmup** | **28.7, A xmtr** | **-12.5, A xbuf.xmup** | **-131.4, A xbuf.xmup** | **-21.9, A xmtr** |
| VCCS A / B | -15.2 / 38.9 | -61.5 / 9.8 | -93.5 / 45.9 | 28.7 / 244.9 | -12.5 / 42.5 | -131.4 / 40.3 | -21.9 / 227.5 |
| level-shift followers / servo / bias | 66.8 / 19.3 / 234.5 | 87.9 / -16.9 / 249.0 | -5.8 / 12.7 / 246.2 | 304.5 / 241.6 / 298.3 | 244.3 / 140.7 / 153.4 | 148.0 / 70.1 / 220.6 | 243.0 / 312.2 / 351.0 |
| least gate room | **109.3, A gp** | **121.8, A gp** | **130.6, g5** | 444.3, g3 | 446.1, g3 | 316.0, g5 | 345.4, g3 |
| MOS resistor / switch triode margin | 115.3 / 124.7 | 123.5 / 118.1 | 268.0 / 198.1 | 61.3 / 508.2 | 165.8 / 565.0 | 174.0 / 243.2 | 84.8 / 347.1 |

Every corner misses the saturation budget, and the three slow ones the gate-room budget; all stand in
`signoff/pending`. The schematic no longer stands for the drawn filter here. It has no wiring, and C3 is
trimmed for the extracted core, so its Q runs 0.4 to 0.9 above the extracted filter's and its centre gain
up to +2.6 dB: the 140 mV input drives vout to 135 to 202 mV peak, against 140 mV on the extracted core.
The table reads device quantities by name, which the extraction renumbers, so it cannot run on the drawn
core as it stands.

- **VCCS A's native pull-up at ss_hot and ff_hot_lowv.** At x's positive peak dn leaves the pull-up too
  little drain room: the overload_ratio row's cause (`doc/design-notes.md`, three attempts).
- **VCCS A's PMOS cascode amplifier pair xmpa at ss_cold and ss_cold_lowr**, and the trim source xmtr at
  ff_cold and ff_cold_highr, at the larger swings of the schematic.
- **The bias cell** meets its own row, bias_sat_margin (dc_bias over vctl 0.3, 0.9 and 1.5 V): 97.0 mV
  or more at every corner of the table, since its floor diode became an lvt device and the converter's
  level-shift sink got its own diode (`doc/design-notes.md`).

## Changes the tables caused

The first tables, on the earlier cells, put the input device xm1 of both VCCS pairs 16 mV beyond Vdsat at
ss_cold and 21 mV into triode at ss_cold_lowr, where low resistors raise the pair current from 30 to
47 uA. The pair's PMOS mirror went from W/L = 32/2 um to 32/1 um, which lowers its Vsg. The MOS resistor
segments went from W = 7.1 um to 5 um, which raised their triode margin at ff_cold from 28 mV to above
100 mV and brought IM3 there from -30.6 to -40.4 dBc (see `doc/design-notes.md`).

## Block benches

`benches/dc_bias.sp` (the bias cell), `benches/dc_lsfol.sp` (a level-shift follower), `benches/dc_mosres.sp` (a
resistor unit with its followers) and `benches/dc_vccs.sp` (VCCS A loaded as the gic loads it at 2 MHz, with
probed copies of both followers' loops) are benches of `signoff/kalma_gyrator.toml`, run with `signoff sim`.
The follower and resistor benches use ideal bias references, dc_vccs the bias cell itself. dc_vccs serves the
row overload_ratio at the five locked corners, and dc_bias serves bias_sat_margin in `signoff/headroom.toml`,
which checks the bias cell's saturated devices over the whole control range (vctl 0.3, 0.9 and 1.5 V).

At the crossing corners (schematic, dc_mosres and dc_vccs through a scratch configuration):

| Figure | ss_cold_lowr | ff_hot_lowv | ff_cold_highr |
|---|---|---|---|
| bias: least saturation margin (CI's run of commit 46806ff) | 97.0 mV (xmlb, vctl 1.5 V) | 178.3 mV | 288.0 mV |
| bias: reference, Itune at vctl 0.3 / 0.9 / 1.5 V | 5.85 uA; 9.8 / 20.2 / 43.8 uA | 6.96 uA; 12.9 / 27.5 / 49.6 uA | 3.70 uA; 6.2 / 18.0 / 36.3 uA |
| bias: start-up copy 20 us after a 1 us ramp; settling | 3.11 uA; 45.7 us | 5.68 uA; 39.4 us | 2.57 uA; 48.3 us |
| resistor unit: Itune at X; half ratio | 15.8 uA; 2.000 | 14.5 uA; 2.000 | 15.1 uA; 2.000 |
| resistor unit: HD3 / IM3 at 140 mV (real followers) | -51.2 / -53.5 dBc | -55.2 / -56.2 dBc | -48.2 / -50.6 dBc |
| resistor unit: HD2 at 140 mV, one terminal at vcm | -32.8 dBc | -31.8 dBc | -32.9 dBc |
| VCCS A: overload_ratio | 1.11 | 0.84 | 1.41 |
| VCCS A: fold current over the pull-up's, pull-down's peak at 140 mV | 1.70, 2.09 | 1.95, 2.03 | 1.14, 1.35 |
| VCCS A: follower loop DC gain, margin (A; B) | 41.8 dB, 73.1 deg; 40.3 dB, 69.7 deg | 39.5 dB, 67.5 deg; 38.7 dB, 64.9 deg | 43.5 dB, 75.9 deg; 41.8 dB, 72.8 deg |

The bias margin is met at all three. VCCS A's overload margin misses at the slow corners and at these
three, as `signoff/pending` lists (overload_ratio). The other lines of this table come from earlier runs
of the block benches and were not rerun on the present bias cell.

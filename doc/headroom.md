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
triode_switch >= 0) and runs the bench at five corners in `make test`. Two of them are the locked
corners of least and most headroom. The other three are crossings that the specification's ranges allow.

| Corner | Process | vdd | Temp | Res | Cap | Why |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -20 C | high | high | locked corner of least supply headroom |
| ss_cold_lowr | ss | 1.62 V | -20 C | low | high | the constant-gm bias sets Vov ~ 1/(beta R), so low resistors raise every overdrive and current |
| ff_hot | ff | 1.98 V | 85 C | low | low | locked corner of most current |
| ff_hot_lowv | ff | 1.62 V | 85 C | low | low | fast and hot at the low supply |
| ff_cold_highr | ff | 1.98 V | -20 C | high | high | fast devices against slow passives |

## Results

From `signoff run signoff/headroom.toml` on the cells as committed (schematic). Margins are in mV. Device
names are below xgic, with A = xa and B = xb.

| Figure | ss_cold | ss_cold_lowr | ff_hot | ff_hot_lowv | ff_cold_highr |
|---|---|---|---|---|---|
| tuned vctl, Q, centre gain | 1.140 V, 4.26, +0.12 dB | 1.053 V, 3.75, -0.86 dB | 0.763 V, 3.77, -0.80 dB | 0.786 V, 3.60, -1.18 dB | 1.006 V, 4.86, +1.26 dB |
| least saturation margin | 57.8, A xbuf.xmls | 66.1, A xbuf.xmls | 63.9, A xbuf.xmr2 | **-102.4**, A xmap | **-107.7**, A xmlp1 |
| VCCS A / B | 57.8 / 75.9 | 66.1 / 66.3 | 63.9 / 63.9 | -102.4 / 61.6 | -107.7 / 254.5 |
| level-shift followers / servo / bias | 101.5 / 259.4 / 472.8 | 117.3 / 237.7 / 510.6 | 227.8 / 142.4 / 245.8 | 187.5 / 140.2 / 246.4 | 325.3 / 345.4 / 460.6 |
| least gate room | **101.0**, A gp | **113.2**, A gp | 477.8, gin | 323.1, gin | 407.1, g3 |
| MOS resistor / switch triode margin | 123.7 / 451.7 | 131.2 / 469.7 | 175.3 / 944.9 | 177.0 / 783.5 | 106.4 / 751.8 |
| vout and n5 swing, mV peak | 145, 162 | 123, 137 | 127, 142 | 120, 133 | 156, 175 |

The locked corners meet the saturation budget. Three items fail and stand in `signoff/pending`.

- **VCCS A's class-AB pull-down gate at ss_cold.** gp sits 101 mV above vss at the negative peak of n6,
  because the lvt pull-down needs about 0.57 V of Vsg at its peak current. Its sink xmls keeps 58 mV
  beyond Vdsat, so the buffer still works, but the gate has less room than budgeted.
- **VCCS A's PMOS cascode amplifier at ff_hot_lowv.** xmap has 207 mV across it against a Vdsat of 310
  mV. The fast devices with low resistors carry the most current, and at 1.62 V the replica leaves too
  little room. The tuned Q there is 3.60 and the centre gain -1.18 dB.
- **VCCS A's amplifier load xmlp1 at ff_cold_highr.** With high resistors at 1.98 V the cascode gate yp
  sits high and the pb loads keep only 68 mV. The tuned Q is 4.86 and the centre gain +1.26 dB.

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
| bias: least saturation margin | 16.9 mV (xmfd) | -30.3 mV (xmlb, vctl 1.5 V) | 105.2 mV |
| bias: reference, Itune at vctl 0.3 / 0.9 / 1.5 V | 5.85 uA; 9.8 / 20.2 / 43.8 uA | 6.96 uA; 12.9 / 27.5 / 49.6 uA | 3.70 uA; 6.2 / 18.0 / 36.3 uA |
| bias: start-up copy 20 us after a 1 us ramp; settling | 3.11 uA; 45.7 us | 5.68 uA; 39.4 us | 2.57 uA; 48.3 us |
| resistor unit: Itune at X; half ratio | 15.8 uA; 2.000 | 14.5 uA; 2.000 | 15.1 uA; 2.000 |
| resistor unit: HD3 / IM3 at 140 mV (real followers) | -51.2 / -53.5 dBc | -55.2 / -56.2 dBc | -48.2 / -50.6 dBc |
| resistor unit: HD2 at 140 mV, one terminal at vcm | -32.8 dBc | -31.8 dBc | -32.9 dBc |
| VCCS A: overload_ratio | 1.11 | 0.84 | 1.41 |
| VCCS A: fold current over the pull-up's, pull-down's peak at 140 mV | 1.70, 2.09 | 1.95, 2.03 | 1.14, 1.35 |
| VCCS A: follower loop DC gain, margin (A; B) | 41.8 dB, 73.1 deg; 40.3 dB, 69.7 deg | 39.5 dB, 67.5 deg; 38.7 dB, 64.9 deg | 43.5 dB, 75.9 deg; 41.8 dB, 72.8 deg |

The bias margin misses at ff_hot (-31.6 mV) and ff_hot_lowv, where the converter's level-shift sink leaves
saturation at the top of the control range, and at ss_cold_lowr on the tuning floor's diode; both are listed
in `signoff/pending`, as is VCCS A's overload margin at the slow corners and at these three.

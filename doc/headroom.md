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

`benches/dc_mosres.sp` (a resistor unit with its followers), `benches/dc_vccs.sp` (VCCS A and B alone, with
x loaded by 8 kOhm and 0.5 pF) and `benches/dc_bias.sp` run by hand through a scratch configuration with
`signoff sim`. The first two use ideal bias references. On the cells as committed, dc_vccs gives a
follower DC loop gain of 31.9 to 35.1 dB and margins of 68 to 81 degrees over the five locked corners, a
z output resistance of 9.5 MOhm and THD of -63 dBc at 140 mV peak (tt). dc_mosres and dc_bias were rerun
at tt only (unit resistance 4.56 kOhm at 6 uA of tuning current, bias reference 5.14 uA, tuning current
3.1, 7.9 and 24.4 uA at vctl = 0.3, 0.9 and 1.5 V). The block benches have not been run at the crossing
corners.

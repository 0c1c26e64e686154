# Noise budget

Where the filter's band noise comes from, source by source, and what each lever would bring. The shares are
from the schematic (`make noise CORNER=tt` and `make noise CORNER=ff_hot`, which run
`signoff sim signoff/kalma_gyrator.toml ac --corner C --schematic` on the cells of commit 1682aaa, nominal
devices, no mismatch): the gic core's schematic, which has no wiring, because the shares are read by device
name and the extracted core renumbers its devices. The locked limit is 150 uV at the input.

On the extracted core the same bench reads more in the 1 MHz range and about the same in the 2 MHz range
(the README's results table gives the whole run), against 86.6 / 78.0 uV at tt and 111.7 / 94.7 uV at
ff_hot (1 MHz / 2 MHz range) on the schematic below. The core's wiring capacitance is retrimmed by C3 and
C3b for the extracted Q, so the schematic's Q runs above it and its band is narrower; the shares are taken
as those of the extracted filter.

VCCS A's folds have 24 and 25 units since commit 1682aaa (18 and 19 before), so that the PMOS fold carries
the class-AB pull-up's peak at fast transistors with high passives (`doc/design-notes.md`). On the cells
before (commit 402a9de) the same runs read 78.6 / 74.7 uV at tt and 100.0 / 89.3 uV at ff_hot: the folds'
third more current raised the band noise by 10 % (1 MHz range) and 4 to 6 % (2 MHz range) at these corners.

## Method

The ac bench (`benches/ac.sp`) tunes the filter with `benches/tune.inc`, measures the -3 dB band of the
tuned response, and runs `.noise v(vout) vin` on the whole filter in that state (ngspice's default Sparse
solver, one thread). Its figure `noise_1m_uv` / `noise_2m_uv` is the output noise integrated over the band
(trapezoids on 400 points a decade), divided by the centre gain. In the same state it then runs `.noise` over
the band alone (41 linear points, every source summarised) and writes ngspice's integrated plot to
`noise_band_q4_1mhz` and `noise_band_q4_2mhz` in its run folder: one rms output noise a source of every device.

`benches/noise_shares.py` reads that plot and groups the devices by block and by group (the table `GROUPS`
in the script; a device in no group stops it). Shares are of the output noise power over the band. Flicker
is each device's `1overf` source; thermal is the channel (`id`), parasitic and body resistances (`rd`, `rs`,
`rg`, `rb*`) and a resistor's `thermal` source; gate is the gate-current shot noise (`ig*`). The script checks
that every device's sources add up to its total, that the devices add up to ngspice's total within 1 %, and
that ngspice's band integral agrees with the bench's within 2 % (it does to 0.1 % in every run below).
"Without, uV" is the bench's figure with that row's power removed: what removing the source entirely would
bring, the upper bound of any lever on it.

Regenerate a corner's tables with

    make noise CORNER=tt        # writes build/noise_tt.md (both ranges)

which runs the ac bench at that corner and then `python3 benches/noise_shares.py RUN_FOLDER`. The tables
below are that output for the runs named, copied here (top ten groups and devices of each range; the full
group list is in the generated file).

## Runs

Every run is `benches/ac.sp` at the corner named, vctl as the bench's tuning found it, Q 4 (qsel = 0),
schematic.

| Range | Corner | vctl | f0 | Band (-3 dB) | Noise at the input | Output, over the band |
|---|---|---|---|---|---|---|
| 1 MHz | tt, 1.8 V, 27 C | 0.8326 V | 1.0003 MHz | 0.905 to 1.106 MHz | 86.6 uV | 108.8 uV rms |
| 1 MHz | ff_hot, 1.98 V, 85 C | 0.6246 V | 1.0005 MHz | 0.899 to 1.114 MHz | 111.7 uV | 132.1 uV rms |
| 2 MHz | tt, 1.8 V, 27 C | 0.8710 V | 2.0015 MHz | 1.801 to 2.224 MHz | 78.0 uV | 92.3 uV rms |
| 2 MHz | ff_hot, 1.98 V, 85 C | 0.6567 V | 2.0021 MHz | 1.790 to 2.239 MHz | 94.7 uV | 106.1 uV rms |

The whole run's worst figure on the extracted core is in the README's results table; the limit is 150 uV.

## Summary by block

Share of the output noise power over the band, %.

| Block | 1 MHz, tt | 1 MHz, ff_hot | 2 MHz, tt | 2 MHz, ff_hot |
|---|---|---|---|---|
| VCCS A fold | 64.3 | 70.5 | 37.5 | 46.5 |
| MOS resistors | 13.0 | 11.2 | 17.1 | 16.6 |
| VCCS A pair | 7.9 | 5.4 | 20.0 | 15.4 |
| VCCS B pair | 7.5 | 5.2 | 19.4 | 15.1 |
| VCCS A regulated cascodes | 6.1 | 6.4 | 1.4 | 1.5 |
| VCCS A buffer | 0.4 | 0.5 | 0.8 | 0.7 |
| level-shift followers | 0.4 | 0.4 | 3.3 | 3.8 |
| servo | 0.2 | 0.4 | 0.0 | 0.1 |
| bench | 0.1 | 0.0 | 0.1 | 0.1 |
| VCCS B buffer | 0.0 | 0.0 | 0.3 | 0.2 |
| bias lines | 0.0 | 0.0 | 0.0 | 0.0 |
| decode | 0.0 | 0.0 | 0.0 | 0.0 |

Flicker is 9.5 to 10.6 % of the power in the 1 MHz range and 3.8 to 4.4 % in the 2 MHz range, most of it in VCCS A's
NMOS fold units (xmn). VCCS A's folds carry the same current in both ranges, while the 1 MHz range's signal
current is half, so their share is the larger there. Gate-current noise is below 0.05 % everywhere.

## Levers

In the order of their shares; the figures are the bench's with that part of the power removed, from the
tables below (arithmetic on the shares, not a simulation of the changed circuit).

1. **VCCS A's folds** (64 % at tt and 71 % at ff_hot in the 1 MHz range, 38 to 47 % in the 2 MHz range). The
   units' own noise, not their gate lines: the NMOS units' degeneration resistors (xrn, 12 to 20 %) and
   devices (xmn, 11 to 21 %, a third of it flicker), the PMOS units' resistors (xrp, 9 to 14 %) and devices.
   A degenerated source's noise current falls as the drop across its resistor rises at the same current, so
   twice the drop about halves the folds' power: 86.6 to about 71 uV at tt, 111.7 to about 90 uV at ff_hot
   (1 MHz range). Fewer units would cut it in proportion, but the PMOS fold must carry the class-AB
   pull-up's peak at fast transistors with high passives (24 units; `doc/design-notes.md`, "IM3 of -27.0
   dBc at ff, 1.98 V, -20 C with high passives"). Half of each fold switched off in the 1 MHz range would halve it as well, but the folds
   feed the class-AB buffer's quiescent current first, and half of them starve the regulated cascodes at
   fast transistors with high passives (`doc/design-notes.md`). It takes 0.2 V from each fold node, which the headroom tables do not have
   (`signoff/pending`, sat_margin).
2. **The VCCS input pairs** (both pairs' input devices 10 % at tt, 1 MHz; 26 % at tt, 2 MHz, where the
   impedance level is half and the pairs' voltage noise weighs twice). Twice the pair current nearly halves
   that power: 78.0 to about 73 uV in the 2 MHz range, at 320 uA more supply current, which the 1.5 mA
   limit does not leave.
3. **The MOS resistors** (11 to 17 %): R2, R3, R4 and R6 carry 3 to 5 % each, Rq under 1 %. This is the floor
   of the impedance level: halving every impedance (Ct and C5 twice as large) halves it, at twice the MIM
   area and twice the followers' signal current.
4. **Everything else** together is 6 to 8 %: the level-shift followers (3 to 4 % in the 2 MHz range), the
   regulated cascodes (6 % in the 1 MHz range), both buffers, the servo, the bias lines, the decode and the bench's own resistors
   (100 Ohm source, 100 Ohm vcm feed). The tuning line nt carried 12 to 15 % of the 2 MHz band before its
   low-pass (`doc/design-notes.md`, supply rejection at 2 MHz); with it the bias lines carry 0.1 % or less.

The worst corner, ff_hot, has the lowest resistor values and the hottest devices; its folds' share is the
largest in both ranges, so the first lever is also the one for the worst case.

## Supply rejection

The ac bench prints `psrr_1m_db` and `psrr_2m_db` in the same tuned state as the noise: the gain from vin to
vout at f0 over the gain from vdd to vout at f0, with a ripple on vdd alone (vcm and vctl held clean by the
bench). The specification sets no limit; the project's rows `psrr_1m` and `psrr_2m` take the least figure of
the five corners less 3 dB (8 and 5 dB), so that a path that grows is caught.

Figures of CI's run of `make test` on commit 1682aaa (extracted core):

| Corner | psrr_1m_db | psrr_2m_db |
|---|---|---|
| tt | 11.03 | 11.98 |
| ss_cold | 11.43 | 12.04 |
| ss_hot | 11.02 | 11.94 |
| ff_cold | 10.52 | 11.16 |
| ff_hot | 9.98 | 11.33 |

On the cells of commit 402a9de (VCCS A's folds of 18 and 19 units) the same rows read 11.33 to 13.00 dB
(1 MHz range) and 12.01 to 12.77 dB (2 MHz range): the change cost 1.0 to 2.1 dB in the 1 MHz range and
0.4 to 1.1 dB in the 2 MHz range. Its path was not traced; the PMOS fold units, a third more of them, are
the second largest path of the superposition below.

The bars (8 and 5 dB) were set on an earlier cut of the cells, whose figures were 11.1 and 8.0 dB at
ff_hot. The cells of commit e632ea8 then read 4.40 dB at ff_hot and 4.60 dB at ff_cold in the 2 MHz range:
a trace (ff_hot, 2 MHz range) found the tuning mirror's ripple on nt, which moves every resistor gate
together, as the largest path, and nt now has a low-pass in the bias cell; the trace, its table and the
attempts are in `doc/design-notes.md` ("Supply rejection of 4.4 dB at 2 MHz"). A ripple at f0 now reaches
vout at 0.32 of the signal's gain or less (9.98 dB at ff_hot, 1 MHz range).

Where the ripple enters, at tt, on that earlier cut (not rerun on the present cells): a scratch copy of the cells gave every block its own supply net (same DC,
so the same operating point), and an AC run at f0 rippled one net at a time at the tuned vctl of the tt
run. The contributions add (as complex numbers) to the whole 0.214 V/V (1 MHz) and 0.269 V/V (2 MHz) of the
bench. Magnitude at vout for 1 V of ripple, and the part in phase with the total:

| Supply of | 1 MHz: V/V | in phase, % | 2 MHz: V/V | in phase, % |
|---|---|---|---|---|
| bias cell (nb, pb, nt lines) | 0.43 | 92 | 0.51 | 135 |
| VCCS A PMOS fold units with their pf reference | 0.35 | -115 | 0.43 | -93 |
| VCCS A buffer (battery and output pair) | 0.32 | -48 | 0.28 | -42 |
| VCCS A PMOS cascode amplifier and its r line | 0.28 | 49 | 0.36 | 52 |
| VCCS A NMOS cascode amplifier, nf reference (xmpc) | 0.22 | 104 | 0.16 | 60 |
| VCCS B | 0.08 | -4 | 0.13 | -33 |
| VCCS A pair | 0.06 | 26 | 0.06 | 21 |
| VCCS A trim source with the servo | 0.03 | -8 | 0.02 | -3 |
| level-shift followers, resistor switches, logic | < 0.01 | | < 0.01 | |

The PMOS fold units alone give 6.4 V/V and their pf reference 6.1 V/V in opposition: the pf line, filtered
against vdd, holds the units' Vsg and cancels 95 % of the ripple; the net 0.35 V/V is that line's tracking
error. The trim source and the servo's tr line cancel the same way (0.85 and 0.81 V/V to 0.03).

**Noise sources at n4 that also carry the ripple.** The noise injected at n4 (VCCS A's z) is the folds', the
references', the trim source's and the regulated cascodes' (70 % of the power at tt, 1 MHz). Those referred
to vdd carry the ripple too: the PMOS fold units (xrp, xmp: 20.7 % of the noise) and their pf line (2.6 %), the
trim source (0.9 %), the PMOS cascode amplifier with its r line (3.9 %), and the NMOS fold's nf line, fed from
vdd by xmpc (2.5 %). The NMOS units (xrn, xmn: 37.7 % of the noise) carry ripple only through the nf line.
These shares are the runs above (cells of commit 1682aaa); the ripple figures are the earlier cut's.

**Is the fix the same?** Only in part. The noise at n4 is the units' own (xrp, xmp, xrn, xmn), while the ripple
at n4 comes through the lines that bias them (pf, nf, r, and nb and pb from the bias cell) and the buffer's
quiescent current, which carry about 3 % of the noise. A deeper degeneration is the one shared lever: it lowers the
units' noise and, by the same factor, the current that an error on any gate line makes, ripple or noise. The
largest ripple paths, the bias cell's lines (0.43 V/V) and VCCS A's buffer (0.32 V/V), need their own fix:
lines and a class-AB battery that track their rail at f0, which would not move the noise budget.

## Not run

Mismatch (no sample), the Q 8 mode, shares on the extracted core (its devices are renumbered), and shares at
ss_cold, ss_hot and ff_cold (only their totals, in the README's results table). The supply superposition ran
at tt only, on an earlier cut of the cells, in a scratch deck, and was not split inside the bias cell.

## Tables

Generated: `benches/noise_shares.py` on the ac bench's run folders of the runs above (what
`make noise CORNER=tt` and `make noise CORNER=ff_hot` run on the cells of commit 1682aaa), copied here for the four
ranges named under Runs, with "Run:" added to each title.

### Run: q4_1mhz: tt, 1.8 V, 27 C, vctl 0.8326 V, f0 1.0003 MHz, band 0.9051 to 1.1055 MHz

Bench: 1.184e-08 V^2 at the output (trapezoids), 86.6 uV at the input.

Output noise 0.0001088 V rms over the band (ngspice's total; its devices add to 0.0001088).
Input-referred, as the ac bench prints it: 86.6 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 126 | 64.3 | 7.3 | 57.1 | 0.0 | 51.7 |
| MOS resistors | 660 | 13.0 | 0.0 | 13.0 | 0.0 | 80.7 |
| VCCS A pair | 49 | 7.9 | 0.2 | 7.7 | 0.0 | 83.0 |
| VCCS B pair | 49 | 7.5 | 0.2 | 7.3 | 0.0 | 83.2 |
| VCCS A regulated cascodes | 50 | 6.1 | 1.6 | 4.5 | 0.0 | 83.9 |
| VCCS A buffer | 21 | 0.4 | 0.2 | 0.3 | 0.0 | 86.4 |
| level-shift followers | 494 | 0.4 | 0.0 | 0.3 | 0.0 | 86.4 |
| servo | 22 | 0.2 | 0.0 | 0.2 | 0.0 | 86.5 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 86.5 |
| VCCS B buffer | 21 | 0.0 | 0.0 | 0.0 | 0.0 | 86.5 |
| bias lines | 92 | 0.0 | 0.0 | 0.0 | 0.0 | 86.5 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 86.6 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, MOS (xmn) | 25 | 19.0 | 6.6 | 12.4 | 0.0 | 77.9 |
| VCCS A fold: NMOS units, degeneration (xrn) | 25 | 18.7 | 0.0 | 18.7 | 0.0 | 78.1 |
| VCCS A fold: PMOS units, degeneration (xrp) | 24 | 13.6 | 0.0 | 13.6 | 0.0 | 80.5 |
| VCCS A fold: PMOS units, MOS (xmp) | 24 | 7.1 | 0.2 | 6.9 | 0.0 | 83.4 |
| VCCS A pair: input devices | 8 | 5.3 | 0.1 | 5.2 | 0.0 | 84.2 |
| VCCS B pair: input devices | 8 | 5.0 | 0.1 | 5.0 | 0.0 | 84.4 |
| VCCS A regulated cascodes: PMOS side amplifier and its reference | 23 | 3.9 | 0.9 | 3.0 | 0.0 | 84.8 |
| MOS resistors: R4 | 176 | 3.3 | 0.0 | 3.3 | 0.0 | 85.1 |
| MOS resistors: R2 | 44 | 3.2 | 0.0 | 3.2 | 0.0 | 85.1 |
| MOS resistors: R3 | 176 | 3.1 | 0.0 | 3.1 | 0.0 | 85.2 |
| the other 52 groups | 1068 | 17.7 | 1.7 | 16.0 | 0.0 | 78.5 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xrnf | VCCS A fold: NMOS reference, nf line | 2.3 | 0.0 | 2.3 |
| xdut.xgic.xa.xrpf | VCCS A fold: PMOS reference, pf line | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xmpb | VCCS A regulated cascodes: PMOS side amplifier and its reference | 1.4 | 0.4 | 0.9 |
| xdut.xgic.xa.xmpa | VCCS A regulated cascodes: PMOS side amplifier and its reference | 1.2 | 0.3 | 0.8 |
| xdut.xgic.xa.xmnl2 | VCCS A regulated cascodes: NMOS side amplifier and its reference | 0.8 | 0.3 | 0.5 |
| xdut.xgic.xa.xmnl1 | VCCS A regulated cascodes: NMOS side amplifier and its reference | 0.8 | 0.3 | 0.5 |
| xdut.xgic.xa.xmn1 | VCCS A fold: NMOS units, MOS (xmn) | 0.8 | 0.3 | 0.5 |
| xdut.xgic.xa.xmn10 | VCCS A fold: NMOS units, MOS (xmn) | 0.8 | 0.3 | 0.5 |
| xdut.xgic.xa.xmn11 | VCCS A fold: NMOS units, MOS (xmn) | 0.8 | 0.3 | 0.5 |
| xdut.xgic.xa.xmn12 | VCCS A fold: NMOS units, MOS (xmn) | 0.8 | 0.3 | 0.5 |

### Run: q4_1mhz: ff, 1.98 V, 85 C, res low, cap low, vctl 0.6246 V, f0 1.0005 MHz, band 0.8990 to 1.1136 MHz

Bench: 1.746e-08 V^2 at the output (trapezoids), 111.7 uV at the input.

Output noise 0.0001321 V rms over the band (ngspice's total; its devices add to 0.0001321).
Input-referred, as the ac bench prints it: 111.7 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 126 | 70.5 | 8.3 | 62.1 | 0.0 | 60.7 |
| MOS resistors | 660 | 11.2 | 0.0 | 11.2 | 0.0 | 105.3 |
| VCCS A regulated cascodes | 50 | 6.4 | 1.7 | 4.8 | 0.0 | 108.1 |
| VCCS A pair | 49 | 5.4 | 0.2 | 5.3 | 0.0 | 108.6 |
| VCCS B pair | 49 | 5.2 | 0.2 | 5.0 | 0.0 | 108.8 |
| VCCS A buffer | 21 | 0.5 | 0.2 | 0.3 | 0.0 | 111.5 |
| servo | 22 | 0.4 | 0.0 | 0.3 | 0.0 | 111.5 |
| level-shift followers | 494 | 0.4 | 0.0 | 0.3 | 0.0 | 111.5 |
| bias lines | 92 | 0.0 | 0.0 | 0.0 | 0.0 | 111.7 |
| bench | 5 | 0.0 | 0.0 | 0.0 | 0.0 | 111.7 |
| VCCS B buffer | 21 | 0.0 | 0.0 | 0.0 | 0.0 | 111.7 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 111.7 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, MOS (xmn) | 25 | 21.3 | 7.5 | 13.8 | 0.0 | 99.1 |
| VCCS A fold: NMOS units, degeneration (xrn) | 25 | 19.7 | 0.0 | 19.7 | 0.0 | 100.1 |
| VCCS A fold: PMOS units, degeneration (xrp) | 24 | 14.0 | 0.0 | 14.0 | 0.0 | 103.6 |
| VCCS A fold: PMOS units, MOS (xmp) | 24 | 8.1 | 0.3 | 7.9 | 0.0 | 107.1 |
| VCCS A regulated cascodes: PMOS side amplifier and its reference | 23 | 4.7 | 1.1 | 3.5 | 0.0 | 109.1 |
| VCCS A pair: input devices | 8 | 3.7 | 0.0 | 3.6 | 0.0 | 109.6 |
| VCCS B pair: input devices | 8 | 3.5 | 0.0 | 3.5 | 0.0 | 109.7 |
| VCCS A fold: PMOS reference, pf line | 13 | 3.2 | 0.5 | 2.7 | 0.0 | 109.9 |
| VCCS A fold: NMOS reference, nf line | 13 | 3.2 | 0.0 | 3.1 | 0.0 | 109.9 |
| MOS resistors: R4 | 176 | 2.9 | 0.0 | 2.9 | 0.0 | 110.1 |
| the other 52 groups | 1262 | 15.7 | 1.0 | 14.7 | 0.0 | 102.6 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xrnf | VCCS A fold: NMOS reference, nf line | 2.9 | 0.0 | 2.9 |
| xdut.xgic.xa.xrpf | VCCS A fold: PMOS reference, pf line | 2.1 | 0.0 | 2.1 |
| xdut.xgic.xa.xmpb | VCCS A regulated cascodes: PMOS side amplifier and its reference | 1.6 | 0.5 | 1.0 |
| xdut.xgic.xa.xmpa | VCCS A regulated cascodes: PMOS side amplifier and its reference | 1.4 | 0.4 | 1.0 |
| xdut.xgic.xa.xmn1 | VCCS A fold: NMOS units, MOS (xmn) | 0.9 | 0.3 | 0.6 |
| xdut.xgic.xa.xmn10 | VCCS A fold: NMOS units, MOS (xmn) | 0.9 | 0.3 | 0.6 |
| xdut.xgic.xa.xmn11 | VCCS A fold: NMOS units, MOS (xmn) | 0.9 | 0.3 | 0.6 |
| xdut.xgic.xa.xmn12 | VCCS A fold: NMOS units, MOS (xmn) | 0.9 | 0.3 | 0.6 |
| xdut.xgic.xa.xmn13 | VCCS A fold: NMOS units, MOS (xmn) | 0.9 | 0.3 | 0.6 |
| xdut.xgic.xa.xmn14 | VCCS A fold: NMOS units, MOS (xmn) | 0.9 | 0.3 | 0.6 |

### Run: q4_2mhz: tt, 1.8 V, 27 C, vctl 0.8710 V, f0 2.0015 MHz, band 1.8011 to 2.2243 MHz

Bench: 8.511e-09 V^2 at the output (trapezoids), 78.0 uV at the input.

Output noise 9.225e-05 V rms over the band (ngspice's total; its devices add to 9.225e-05).
Input-referred, as the ac bench prints it: 78.0 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 126 | 37.5 | 2.5 | 35.0 | 0.0 | 61.7 |
| VCCS A pair | 49 | 20.0 | 0.3 | 19.7 | 0.0 | 69.8 |
| VCCS B pair | 49 | 19.4 | 0.3 | 19.1 | 0.0 | 70.0 |
| MOS resistors | 660 | 17.1 | 0.0 | 17.1 | 0.0 | 71.0 |
| level-shift followers | 494 | 3.3 | 0.2 | 3.1 | 0.0 | 76.7 |
| VCCS A regulated cascodes | 50 | 1.4 | 0.2 | 1.1 | 0.0 | 77.5 |
| VCCS A buffer | 21 | 0.8 | 0.2 | 0.6 | 0.0 | 77.7 |
| VCCS B buffer | 21 | 0.3 | 0.1 | 0.2 | 0.0 | 77.9 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 77.9 |
| servo | 22 | 0.0 | 0.0 | 0.0 | 0.0 | 78.0 |
| bias lines | 92 | 0.0 | 0.0 | 0.0 | 0.0 | 78.0 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 78.0 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A pair: input devices | 8 | 13.4 | 0.1 | 13.3 | 0.0 | 72.6 |
| VCCS B pair: input devices | 8 | 13.0 | 0.1 | 12.9 | 0.0 | 72.7 |
| VCCS A fold: NMOS units, degeneration (xrn) | 25 | 12.2 | 0.0 | 12.2 | 0.0 | 73.1 |
| VCCS A fold: NMOS units, MOS (xmn) | 25 | 10.5 | 2.4 | 8.1 | 0.0 | 73.8 |
| VCCS A fold: PMOS units, degeneration (xrp) | 24 | 8.8 | 0.0 | 8.8 | 0.0 | 74.5 |
| VCCS A fold: PMOS units, MOS (xmp) | 24 | 4.6 | 0.1 | 4.5 | 0.0 | 76.2 |
| MOS resistors: R4 | 176 | 4.4 | 0.0 | 4.4 | 0.0 | 76.3 |
| MOS resistors: R3 | 176 | 4.2 | 0.0 | 4.2 | 0.0 | 76.3 |
| MOS resistors: R2 | 44 | 4.1 | 0.0 | 4.1 | 0.0 | 76.4 |
| VCCS A pair: mirror load | 6 | 3.9 | 0.2 | 3.7 | 0.0 | 76.5 |
| the other 52 groups | 1085 | 20.8 | 1.0 | 19.8 | 0.0 | 69.4 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xpair.xm1a | VCCS A pair: input devices | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xpair.xm1b | VCCS A pair: input devices | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xpair.xm1c | VCCS A pair: input devices | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xpair.xm1d | VCCS A pair: input devices | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xpair.xm2a | VCCS A pair: input devices | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xpair.xm2b | VCCS A pair: input devices | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xpair.xm2c | VCCS A pair: input devices | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xpair.xm2d | VCCS A pair: input devices | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xb.xpair.xm1a | VCCS B pair: input devices | 1.7 | 0.0 | 1.6 |
| xdut.xgic.xb.xpair.xm1b | VCCS B pair: input devices | 1.7 | 0.0 | 1.6 |

### Run: q4_2mhz: ff, 1.98 V, 85 C, res low, cap low, vctl 0.6567 V, f0 2.0021 MHz, band 1.7899 to 2.2394 MHz

Bench: 1.127e-08 V^2 at the output (trapezoids), 94.7 uV at the input.

Output noise 0.0001061 V rms over the band (ngspice's total; its devices add to 0.0001061).
Input-referred, as the ac bench prints it: 94.7 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 126 | 46.5 | 3.3 | 43.2 | 0.0 | 69.3 |
| MOS resistors | 660 | 16.6 | 0.0 | 16.6 | 0.0 | 86.4 |
| VCCS A pair | 49 | 15.4 | 0.2 | 15.1 | 0.0 | 87.1 |
| VCCS B pair | 49 | 15.1 | 0.2 | 14.8 | 0.0 | 87.2 |
| level-shift followers | 494 | 3.8 | 0.2 | 3.6 | 0.0 | 92.8 |
| VCCS A regulated cascodes | 50 | 1.5 | 0.3 | 1.3 | 0.0 | 93.9 |
| VCCS A buffer | 21 | 0.7 | 0.2 | 0.5 | 0.0 | 94.3 |
| VCCS B buffer | 21 | 0.2 | 0.0 | 0.1 | 0.0 | 94.6 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 94.6 |
| servo | 22 | 0.1 | 0.0 | 0.1 | 0.0 | 94.6 |
| bias lines | 92 | 0.0 | 0.0 | 0.0 | 0.0 | 94.6 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 94.7 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, degeneration (xrn) | 25 | 14.7 | 0.0 | 14.7 | 0.0 | 87.4 |
| VCCS A fold: NMOS units, MOS (xmn) | 25 | 13.5 | 3.1 | 10.3 | 0.0 | 88.1 |
| VCCS A pair: input devices | 8 | 10.5 | 0.1 | 10.4 | 0.0 | 89.5 |
| VCCS A fold: PMOS units, degeneration (xrp) | 24 | 10.4 | 0.0 | 10.4 | 0.0 | 89.6 |
| VCCS B pair: input devices | 8 | 10.3 | 0.1 | 10.3 | 0.0 | 89.6 |
| VCCS A fold: PMOS units, MOS (xmp) | 24 | 6.0 | 0.1 | 5.9 | 0.0 | 91.8 |
| MOS resistors: R4 | 176 | 4.3 | 0.0 | 4.3 | 0.0 | 92.6 |
| MOS resistors: R3 | 176 | 4.1 | 0.0 | 4.1 | 0.0 | 92.7 |
| MOS resistors: R2 | 44 | 4.0 | 0.0 | 4.0 | 0.0 | 92.7 |
| MOS resistors: R6 | 176 | 3.8 | 0.0 | 3.8 | 0.0 | 92.9 |
| the other 52 groups | 915 | 18.4 | 1.1 | 17.2 | 0.0 | 85.5 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xpair.xm1a | VCCS A pair: input devices | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xa.xpair.xm1b | VCCS A pair: input devices | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xa.xpair.xm1c | VCCS A pair: input devices | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xa.xpair.xm1d | VCCS A pair: input devices | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xb.xpair.xm1a | VCCS B pair: input devices | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xb.xpair.xm1b | VCCS B pair: input devices | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xb.xpair.xm1c | VCCS B pair: input devices | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xb.xpair.xm1d | VCCS B pair: input devices | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xa.xpair.xm2a | VCCS A pair: input devices | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xa.xpair.xm2b | VCCS A pair: input devices | 1.3 | 0.0 | 1.3 |

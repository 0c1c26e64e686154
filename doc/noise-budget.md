# Noise budget

Where the filter's band noise comes from, source by source, and what each lever would bring. The shares are
from the schematic (`make noise CORNER=tt` and `make noise CORNER=ff_hot`, which run
`signoff sim signoff/kalma_gyrator.toml ac --corner C --schematic` on the cells of commit 0b7bc21, nominal
devices, no mismatch): the gic core's schematic, which has no wiring, because the shares are read by device
name and the extracted core renumbers its devices. The locked limit is 150 uV at the input.

On the extracted core the same bench reads more (the README's results table gives the whole run), against
64.4 / 74.1 uV at tt and 79.0 / 89.0 uV at ff_hot (1 MHz / 2 MHz range) on the schematic below. The core's wiring capacitance is retrimmed by C3 for
the extracted Q, so the schematic's Q runs 0.4 to 0.9 above it (4.96 / 4.65 at tt here) and its band is
narrower; the shares are taken as those of the extracted filter.

The bias cell has changed since (commit 2670596: the beta-multiplier core on nine times the area, the lines
copied into diodes of the units' size, Iref 4.9 instead of 5.1 uA at tt); its lines carried 0.1 % of the
noise or less, and the shares below were not rerun. The totals of the README's table are of the present
cells.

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
| 1 MHz | tt, 1.8 V, 27 C | 0.8289 V | 0.9997 MHz | 0.904 to 1.106 MHz | 64.4 uV | 80.5 uV rms |
| 1 MHz | ff_hot, 1.98 V, 85 C | 0.6236 V | 0.9993 MHz | 0.901 to 1.108 MHz | 79.0 uV | 96.6 uV rms |
| 2 MHz | tt, 1.8 V, 27 C | 0.8667 V | 2.0013 MHz | 1.798 to 2.228 MHz | 74.1 uV | 86.2 uV rms |
| 2 MHz | ff_hot, 1.98 V, 85 C | 0.6528 V | 2.0018 MHz | 1.786 to 2.243 MHz | 89.0 uV | 98.3 uV rms |

The whole run's worst figure on the extracted core is in the README's results table; the limit is 150 uV.

## Summary by block

Share of the output noise power over the band, %.

| Block | 1 MHz, tt | 1 MHz, ff_hot | 2 MHz, tt | 2 MHz, ff_hot |
|---|---|---|---|---|
| VCCS A fold | 45.9 | 53.6 | 32.5 | 40.8 |
| MOS resistors | 24.1 | 22.3 | 19.4 | 19.3 |
| VCCS A pair | 13.5 | 9.9 | 21.2 | 16.7 |
| VCCS B pair | 12.9 | 9.5 | 20.6 | 16.4 |
| VCCS A regulated cascodes | 1.3 | 1.5 | 0.9 | 1.1 |
| VCCS A buffer | 1.1 | 1.5 | 0.9 | 0.8 |
| level-shift followers | 0.6 | 0.7 | 3.8 | 4.4 |
| servo | 0.4 | 0.8 | 0.0 | 0.1 |
| bench | 0.1 | 0.1 | 0.2 | 0.1 |
| VCCS B buffer | 0.1 | 0.0 | 0.3 | 0.2 |
| bias lines | 0.0 | 0.1 | 0.0 | 0.0 |
| decode | 0.0 | 0.0 | 0.0 | 0.0 |

Flicker is 4.9 to 5.9 % of the power in the 1 MHz range and 2.2 to 2.8 % in the 2 MHz range, most of it in VCCS A's
NMOS fold units (xmn). Gate-current noise is below 0.05 % everywhere.

## Levers

In the order of their shares; the figures are the bench's with that part of the power removed, from the
tables below (arithmetic on the shares, not a simulation of the changed circuit).

1. **VCCS A's folds** (46 % at tt and 54 % at ff_hot in the 1 MHz range, 33 to 41 % in the 2 MHz range). The
   units' own noise, not their gate lines: the NMOS units' degeneration resistors (xrn, 11 to 17 %) and
   devices (xmn, 9 to 16 %, a third of it flicker), the PMOS units' resistors (xrp, 8 to 12 %) and devices.
   A degenerated source's noise current falls as the drop across its resistor rises at the same current, so
   twice the drop about halves the folds' power: 64.4 to about 57 uV at tt, 79.0 to about 68 uV at ff_hot
   (1 MHz range). It takes 0.2 V from each fold node, which the headroom tables do not have
   (`signoff/pending`, sat_margin).
2. **The VCCS input pairs** (both pairs' input devices 18 % at tt, 1 MHz; 29 % at tt, 2 MHz, where the
   impedance level is half and the pairs' voltage noise weighs twice). Twice the pair current nearly halves
   that power: 74.1 to about 69 uV in the 2 MHz range, at 320 uA more supply current, which the 1.5 mA
   limit does not leave.
3. **The MOS resistors** (19 to 24 %): R2, R3, R4 and R6 carry 4 to 6 % each, Rq under 1 %. This is the floor
   of the impedance level: halving every impedance (Ct and C5 twice as large) halves it, at twice the MIM
   area and twice the followers' signal current.
4. **Everything else** together is 3 to 7 %: the level-shift followers (4 % in the 2 MHz range), the
   regulated cascodes, both buffers, the servo, the bias lines, the decode and the bench's own resistors
   (100 Ohm source, 100 Ohm vcm feed). The tuning line nt carried 12 to 15 % of the 2 MHz band before its
   low-pass (`doc/design-notes.md`, supply rejection at 2 MHz); with it the bias lines carry 0.1 % or less.

The worst corner, ff_hot, has the lowest resistor values and the hottest devices; its folds' share is the
largest in both ranges, so the first lever is also the one for the worst case.

## Supply rejection

The ac bench prints `psrr_1m_db` and `psrr_2m_db` in the same tuned state as the noise: the gain from vin to
vout at f0 over the gain from vdd to vout at f0, with a ripple on vdd alone (vcm and vctl held clean by the
bench). The specification sets no limit; the project's rows `psrr_1m` and `psrr_2m` take the least figure of
the five corners less 3 dB (8 and 5 dB), so that a path that grows is caught.

Figures of CI's run of `make test` on commit 2670596 (extracted core):

| Corner | psrr_1m_db | psrr_2m_db |
|---|---|---|
| tt | 14.91 | 13.50 |
| ss_cold | 15.26 | 13.76 |
| ss_hot | 13.80 | 13.06 |
| ff_cold | 15.09 | 13.02 |
| ff_hot | 13.40 | 12.65 |

The bars (8 and 5 dB) were set on an earlier cut of the cells, whose figures were 11.1 and 8.0 dB at
ff_hot. The cells of commit e632ea8 then read 4.40 dB at ff_hot and 4.60 dB at ff_cold in the 2 MHz range:
a trace (ff_hot, 2 MHz range) found the tuning mirror's ripple on nt, which moves every resistor gate
together, as the largest path, and nt now has a low-pass in the bias cell; the trace, its table and the
attempts are in `doc/design-notes.md` ("Supply rejection of 4.4 dB at 2 MHz"). A ripple at f0 now reaches
vout at 0.23 of the signal's gain or less (12.65 dB at ff_hot).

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
references', the trim source's and the regulated cascodes' (48 % of the power at tt, 1 MHz). Those referred
to vdd carry the ripple too: the PMOS fold units (xrp, xmp: 15.7 % of the noise) and their pf line (0.7 %), the
trim source (1.7 %), the PMOS cascode amplifier with its r line (0.8 %), and the NMOS fold's nf line, fed from
vdd by xmpc (0.7 %). The NMOS units (xrn, xmn: 28.5 % of the noise) carry ripple only through the nf line.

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
`make noise CORNER=tt` and `make noise CORNER=ff_hot` run on the cells of commit 0b7bc21), copied here for the four
ranges named under Runs, with "Run:" added to each title.

### Run: q4_1mhz: tt, 1.8 V, 27 C, vctl 0.8289 V, f0 0.9997 MHz, band 0.9042 to 1.1055 MHz

Bench: 6.479e-09 V^2 at the output (trapezoids), 64.4 uV at the input.

Output noise 8.049e-05 V rms over the band (ngspice's total; its devices add to 8.049e-05).
Input-referred, as the ac bench prints it: 64.4 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 106 | 45.9 | 4.9 | 41.1 | 0.0 | 47.4 |
| MOS resistors | 660 | 24.1 | 0.0 | 24.1 | 0.0 | 56.1 |
| VCCS A pair | 49 | 13.5 | 0.3 | 13.2 | 0.0 | 59.9 |
| VCCS B pair | 49 | 12.9 | 0.3 | 12.6 | 0.0 | 60.1 |
| VCCS A regulated cascodes | 49 | 1.3 | 0.3 | 0.9 | 0.0 | 64.0 |
| VCCS A buffer | 21 | 1.1 | 0.4 | 0.6 | 0.0 | 64.1 |
| level-shift followers | 494 | 0.6 | 0.1 | 0.6 | 0.0 | 64.2 |
| servo | 22 | 0.4 | 0.0 | 0.4 | 0.0 | 64.3 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 64.4 |
| VCCS B buffer | 21 | 0.1 | 0.0 | 0.0 | 0.0 | 64.4 |
| bias lines | 88 | 0.0 | 0.0 | 0.0 | 0.0 | 64.4 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 64.4 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 14.9 | 0.0 | 14.9 | 0.0 | 59.4 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 12.9 | 4.6 | 8.3 | 0.0 | 60.1 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 10.7 | 0.0 | 10.7 | 0.0 | 60.9 |
| VCCS A pair: input devices | 8 | 9.3 | 0.1 | 9.1 | 0.0 | 61.4 |
| VCCS B pair: input devices | 8 | 8.9 | 0.1 | 8.7 | 0.0 | 61.5 |
| MOS resistors: R4 | 176 | 6.1 | 0.0 | 6.1 | 0.0 | 62.4 |
| MOS resistors: R2 | 44 | 5.9 | 0.0 | 5.9 | 0.0 | 62.5 |
| MOS resistors: R3 | 176 | 5.8 | 0.0 | 5.8 | 0.0 | 62.5 |
| MOS resistors: R6 | 176 | 5.5 | 0.0 | 5.5 | 0.0 | 62.6 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 4.4 | 0.1 | 4.3 | 0.0 | 63.0 |
| the other 53 groups | 914 | 15.6 | 1.4 | 14.1 | 0.0 | 59.2 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xrn1 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xrn10 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xrn2 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xrn3 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xrn4 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xrn5 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xrn6 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xrn7 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xrn8 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xrn9 | VCCS A fold: NMOS units, degeneration (xrn) | 1.5 | 0.0 | 1.5 |

### Run: q4_1mhz: ff, 1.98 V, 85 C, res low, cap low, vctl 0.6236 V, f0 0.9993 MHz, band 0.9013 to 1.1083 MHz

Bench: 9.324e-09 V^2 at the output (trapezoids), 79.0 uV at the input.

Output noise 9.655e-05 V rms over the band (ngspice's total; its devices add to 9.655e-05).
Input-referred, as the ac bench prints it: 79.0 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 106 | 53.6 | 5.9 | 47.7 | 0.0 | 53.8 |
| MOS resistors | 660 | 22.3 | 0.0 | 22.3 | 0.0 | 69.6 |
| VCCS A pair | 49 | 9.9 | 0.2 | 9.7 | 0.0 | 74.9 |
| VCCS B pair | 49 | 9.5 | 0.2 | 9.3 | 0.0 | 75.1 |
| VCCS A buffer | 21 | 1.5 | 0.6 | 0.9 | 0.0 | 78.4 |
| VCCS A regulated cascodes | 49 | 1.5 | 0.4 | 1.1 | 0.0 | 78.4 |
| servo | 22 | 0.8 | 0.0 | 0.7 | 0.0 | 78.7 |
| level-shift followers | 494 | 0.7 | 0.1 | 0.6 | 0.0 | 78.7 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 78.9 |
| bias lines | 88 | 0.1 | 0.0 | 0.1 | 0.0 | 78.9 |
| VCCS B buffer | 21 | 0.0 | 0.0 | 0.0 | 0.0 | 78.9 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 79.0 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 17.0 | 0.0 | 17.0 | 0.0 | 71.9 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 15.6 | 5.6 | 10.0 | 0.0 | 72.5 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 12.0 | 0.0 | 12.0 | 0.0 | 74.1 |
| VCCS A pair: input devices | 8 | 6.9 | 0.1 | 6.8 | 0.0 | 76.2 |
| VCCS B pair: input devices | 8 | 6.7 | 0.1 | 6.6 | 0.0 | 76.3 |
| MOS resistors: R4 | 176 | 5.6 | 0.0 | 5.6 | 0.0 | 76.7 |
| MOS resistors: R2 | 44 | 5.5 | 0.0 | 5.5 | 0.0 | 76.8 |
| MOS resistors: R3 | 176 | 5.4 | 0.0 | 5.4 | 0.0 | 76.8 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 5.3 | 0.2 | 5.2 | 0.0 | 76.8 |
| MOS resistors: R6 | 176 | 5.1 | 0.0 | 5.1 | 0.0 | 76.9 |
| the other 53 groups | 914 | 14.9 | 1.6 | 13.3 | 0.0 | 72.8 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xrn1 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrn10 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrn2 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrn3 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrn4 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrn5 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrn6 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrn7 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrn8 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrn9 | VCCS A fold: NMOS units, degeneration (xrn) | 1.7 | 0.0 | 1.7 |

### Run: q4_2mhz: tt, 1.8 V, 27 C, vctl 0.8667 V, f0 2.0013 MHz, band 1.7975 to 2.2282 MHz

Bench: 7.423e-09 V^2 at the output (trapezoids), 74.1 uV at the input.

Output noise 8.615e-05 V rms over the band (ngspice's total; its devices add to 8.615e-05).
Input-referred, as the ac bench prints it: 74.1 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 106 | 32.5 | 2.2 | 30.4 | 0.0 | 60.8 |
| VCCS A pair | 49 | 21.2 | 0.3 | 20.9 | 0.0 | 65.7 |
| VCCS B pair | 49 | 20.6 | 0.3 | 20.4 | 0.0 | 66.0 |
| MOS resistors | 660 | 19.4 | 0.0 | 19.4 | 0.0 | 66.5 |
| level-shift followers | 494 | 3.8 | 0.2 | 3.5 | 0.0 | 72.6 |
| VCCS A buffer | 21 | 0.9 | 0.3 | 0.7 | 0.0 | 73.7 |
| VCCS A regulated cascodes | 49 | 0.9 | 0.2 | 0.8 | 0.0 | 73.7 |
| VCCS B buffer | 21 | 0.3 | 0.1 | 0.3 | 0.0 | 73.9 |
| bench | 5 | 0.2 | 0.0 | 0.2 | 0.0 | 74.0 |
| servo | 22 | 0.0 | 0.0 | 0.0 | 0.0 | 74.0 |
| bias lines | 88 | 0.0 | 0.0 | 0.0 | 0.0 | 74.0 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 74.1 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A pair: input devices | 8 | 14.6 | 0.1 | 14.5 | 0.0 | 68.4 |
| VCCS B pair: input devices | 8 | 14.3 | 0.1 | 14.2 | 0.0 | 68.6 |
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 10.9 | 0.0 | 10.9 | 0.0 | 69.9 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 8.7 | 2.1 | 6.7 | 0.0 | 70.7 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 7.9 | 0.0 | 7.9 | 0.0 | 71.1 |
| MOS resistors: R4 | 176 | 5.0 | 0.0 | 5.0 | 0.0 | 72.2 |
| MOS resistors: R3 | 176 | 4.8 | 0.0 | 4.8 | 0.0 | 72.2 |
| MOS resistors: R2 | 44 | 4.6 | 0.0 | 4.6 | 0.0 | 72.3 |
| MOS resistors: R6 | 176 | 4.4 | 0.0 | 4.4 | 0.0 | 72.4 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 3.7 | 0.1 | 3.7 | 0.0 | 72.7 |
| the other 53 groups | 914 | 21.0 | 1.2 | 19.8 | 0.0 | 65.8 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xpair.xm1a | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm1b | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm1c | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm1d | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm2a | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm2b | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm2c | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm2d | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm1a | VCCS B pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm1b | VCCS B pair: input devices | 1.8 | 0.0 | 1.8 |

### Run: q4_2mhz: ff, 1.98 V, 85 C, res low, cap low, vctl 0.6528 V, f0 2.0018 MHz, band 1.7864 to 2.2432 MHz

Bench: 9.662e-09 V^2 at the output (trapezoids), 89.0 uV at the input.

Output noise 9.829e-05 V rms over the band (ngspice's total; its devices add to 9.829e-05).
Input-referred, as the ac bench prints it: 89.0 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 106 | 40.8 | 2.8 | 38.0 | 0.0 | 68.5 |
| MOS resistors | 660 | 19.3 | 0.0 | 19.3 | 0.0 | 80.0 |
| VCCS A pair | 49 | 16.7 | 0.2 | 16.5 | 0.0 | 81.2 |
| VCCS B pair | 49 | 16.4 | 0.2 | 16.2 | 0.0 | 81.4 |
| level-shift followers | 494 | 4.4 | 0.2 | 4.2 | 0.0 | 87.0 |
| VCCS A regulated cascodes | 49 | 1.1 | 0.2 | 0.9 | 0.0 | 88.5 |
| VCCS A buffer | 21 | 0.8 | 0.2 | 0.6 | 0.0 | 88.6 |
| VCCS B buffer | 21 | 0.2 | 0.0 | 0.1 | 0.0 | 88.9 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 88.9 |
| servo | 22 | 0.1 | 0.0 | 0.1 | 0.0 | 89.0 |
| bias lines | 88 | 0.0 | 0.0 | 0.0 | 0.0 | 89.0 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 89.0 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 13.4 | 0.0 | 13.4 | 0.0 | 82.8 |
| VCCS A pair: input devices | 8 | 11.7 | 0.1 | 11.6 | 0.0 | 83.6 |
| VCCS B pair: input devices | 8 | 11.6 | 0.1 | 11.5 | 0.0 | 83.7 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 11.3 | 2.7 | 8.6 | 0.0 | 83.8 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 9.6 | 0.0 | 9.6 | 0.0 | 84.7 |
| MOS resistors: R4 | 176 | 5.0 | 0.0 | 5.0 | 0.0 | 86.8 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 4.9 | 0.1 | 4.8 | 0.0 | 86.8 |
| MOS resistors: R3 | 176 | 4.7 | 0.0 | 4.7 | 0.0 | 86.9 |
| MOS resistors: R2 | 44 | 4.7 | 0.0 | 4.7 | 0.0 | 86.9 |
| MOS resistors: R6 | 176 | 4.4 | 0.0 | 4.4 | 0.0 | 87.0 |
| the other 53 groups | 914 | 18.8 | 1.0 | 17.8 | 0.0 | 80.2 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xpair.xm1a | VCCS A pair: input devices | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xpair.xm1b | VCCS A pair: input devices | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xpair.xm1c | VCCS A pair: input devices | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xpair.xm1d | VCCS A pair: input devices | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xb.xpair.xm1a | VCCS B pair: input devices | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xb.xpair.xm1b | VCCS B pair: input devices | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xb.xpair.xm1c | VCCS B pair: input devices | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xb.xpair.xm1d | VCCS B pair: input devices | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xpair.xm2a | VCCS A pair: input devices | 1.4 | 0.0 | 1.4 |
| xdut.xgic.xa.xpair.xm2b | VCCS A pair: input devices | 1.4 | 0.0 | 1.4 |

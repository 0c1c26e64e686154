# Noise budget

Where the filter's band noise comes from, source by source, and what each lever would bring. The shares are
from the schematic (`make noise CORNER=tt` and `make noise CORNER=ff_hot`, which run
`signoff sim signoff/kalma_gyrator.toml ac --corner C --schematic` on the cells of commit 32b6ed4, nominal
devices, no mismatch): the gic core's schematic, which has no wiring, because the shares are read by device
name and the extracted core renumbers its devices. The locked limit is 150 uV at the input.

On the extracted core the same bench reads more in the 1 MHz range and about the same in the 2 MHz range
(the README's results table gives the whole run), against 76.6 / 74.2 uV at tt and 97.7 / 89.1 uV at ff_hot
(1 MHz / 2 MHz range) on the schematic below. The core's wiring capacitance is retrimmed by C3 and C3b for
the extracted Q, so the schematic's Q runs 0.7 to 1.1 above it (5.19 / 4.68 at tt here) and its band is
narrower; the shares are taken as those of the extracted filter.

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
| 1 MHz | tt, 1.8 V, 27 C | 0.8315 V | 1.0000 MHz | 0.908 to 1.101 MHz | 76.6 uV | 99.8 uV rms |
| 1 MHz | ff_hot, 1.98 V, 85 C | 0.6232 V | 1.0000 MHz | 0.903 to 1.108 MHz | 97.7 uV | 120.8 uV rms |
| 2 MHz | tt, 1.8 V, 27 C | 0.8687 V | 2.0012 MHz | 1.799 to 2.226 MHz | 74.2 uV | 86.9 uV rms |
| 2 MHz | ff_hot, 1.98 V, 85 C | 0.6545 V | 2.0015 MHz | 1.788 to 2.240 MHz | 89.1 uV | 99.2 uV rms |

The whole run's worst figure on the extracted core is in the README's results table; the limit is 150 uV.

## Summary by block

Share of the output noise power over the band, %.

| Block | 1 MHz, tt | 1 MHz, ff_hot | 2 MHz, tt | 2 MHz, ff_hot |
|---|---|---|---|---|
| VCCS A fold | 59.9 | 66.8 | 32.0 | 40.5 |
| MOS resistors | 16.2 | 14.2 | 19.2 | 19.1 |
| VCCS A pair | 9.5 | 6.6 | 21.6 | 17.0 |
| VCCS B pair | 9.0 | 6.3 | 21.0 | 16.7 |
| VCCS A regulated cascodes | 4.0 | 4.4 | 0.8 | 1.0 |
| VCCS A buffer | 0.6 | 0.7 | 1.0 | 0.9 |
| level-shift followers | 0.4 | 0.4 | 3.8 | 4.4 |
| servo | 0.2 | 0.5 | 0.0 | 0.1 |
| bench | 0.1 | 0.1 | 0.2 | 0.1 |
| VCCS B buffer | 0.1 | 0.0 | 0.4 | 0.2 |
| bias lines | 0.0 | 0.0 | 0.0 | 0.0 |
| decode | 0.0 | 0.0 | 0.0 | 0.0 |

Flicker is 8.3 to 9.5 % of the power in the 1 MHz range and 3.4 to 3.9 % in the 2 MHz range, most of it in VCCS A's
NMOS fold units (xmn). VCCS A's folds carry the same current in both ranges, while the 1 MHz range's signal
current is half, so their share is the larger there. Gate-current noise is below 0.05 % everywhere.

## Levers

In the order of their shares; the figures are the bench's with that part of the power removed, from the
tables below (arithmetic on the shares, not a simulation of the changed circuit).

1. **VCCS A's folds** (60 % at tt and 67 % at ff_hot in the 1 MHz range, 32 to 41 % in the 2 MHz range). The
   units' own noise, not their gate lines: the NMOS units' degeneration resistors (xrn, 11 to 20 %) and
   devices (xmn, 9 to 20 %, a third of it flicker), the PMOS units' resistors (xrp, 8 to 14 %) and devices.
   A degenerated source's noise current falls as the drop across its resistor rises at the same current, so
   twice the drop about halves the folds' power: 76.6 to about 64 uV at tt, 97.7 to about 80 uV at ff_hot
   (1 MHz range). Half of each fold switched off in the 1 MHz range would halve it as well, but the folds
   feed the class-AB buffer's quiescent current first, and half of them starve the regulated cascodes at
   fast transistors with high passives (`doc/design-notes.md`). It takes 0.2 V from each fold node, which the headroom tables do not have
   (`signoff/pending`, sat_margin).
2. **The VCCS input pairs** (both pairs' input devices 13 % at tt, 1 MHz; 30 % at tt, 2 MHz, where the
   impedance level is half and the pairs' voltage noise weighs twice). Twice the pair current nearly halves
   that power: 74.2 to about 69 uV in the 2 MHz range, at 320 uA more supply current, which the 1.5 mA
   limit does not leave.
3. **The MOS resistors** (14 to 19 %): R2, R3, R4 and R6 carry 3 to 5 % each, Rq under 1 %. This is the floor
   of the impedance level: halving every impedance (Ct and C5 twice as large) halves it, at twice the MIM
   area and twice the followers' signal current.
4. **Everything else** together is 5 to 7 %: the level-shift followers (4 % in the 2 MHz range), the
   regulated cascodes (4 % in the 1 MHz range), both buffers, the servo, the bias lines, the decode and the bench's own resistors
   (100 Ohm source, 100 Ohm vcm feed). The tuning line nt carried 12 to 15 % of the 2 MHz band before its
   low-pass (`doc/design-notes.md`, supply rejection at 2 MHz); with it the bias lines carry 0.1 % or less.

The worst corner, ff_hot, has the lowest resistor values and the hottest devices; its folds' share is the
largest in both ranges, so the first lever is also the one for the worst case.

## Supply rejection

The ac bench prints `psrr_1m_db` and `psrr_2m_db` in the same tuned state as the noise: the gain from vin to
vout at f0 over the gain from vdd to vout at f0, with a ripple on vdd alone (vcm and vctl held clean by the
bench). The specification sets no limit; the project's rows `psrr_1m` and `psrr_2m` take the least figure of
the five corners less 3 dB (8 and 5 dB), so that a path that grows is caught.

Figures of CI's run of `make test` on commit 32b6ed4 (extracted core):

| Corner | psrr_1m_db | psrr_2m_db |
|---|---|---|
| tt | 13.01 | 13.18 |
| ss_cold | 13.50 | 13.24 |
| ss_hot | 12.42 | 12.69 |
| ff_cold | 13.08 | 12.66 |
| ff_hot | 11.73 | 12.43 |

The bars (8 and 5 dB) were set on an earlier cut of the cells, whose figures were 11.1 and 8.0 dB at
ff_hot. The cells of commit e632ea8 then read 4.40 dB at ff_hot and 4.60 dB at ff_cold in the 2 MHz range:
a trace (ff_hot, 2 MHz range) found the tuning mirror's ripple on nt, which moves every resistor gate
together, as the largest path, and nt now has a low-pass in the bias cell; the trace, its table and the
attempts are in `doc/design-notes.md` ("Supply rejection of 4.4 dB at 2 MHz"). A ripple at f0 now reaches
vout at 0.26 of the signal's gain or less (11.73 dB at ff_hot, 1 MHz range).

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
references', the trim source's and the regulated cascodes' (64 % of the power at tt, 1 MHz). Those referred
to vdd carry the ripple too: the PMOS fold units (xrp, xmp: 19.5 % of the noise) and their pf line (1.9 %), the
trim source (1.1 %), the PMOS cascode amplifier with its r line (2.7 %), and the NMOS fold's nf line, fed from
vdd by xmpc (1.9 %). The NMOS units (xrn, xmn: 35.5 % of the noise) carry ripple only through the nf line.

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
`make noise CORNER=tt` and `make noise CORNER=ff_hot` run on the cells of commit 32b6ed4), copied here for the four
ranges named under Runs, with "Run:" added to each title.

### Run: q4_1mhz: tt, 1.8 V, 27 C, vctl 0.8315 V, f0 1.0000 MHz, band 0.9083 to 1.1010 MHz

Bench: 9.961e-09 V^2 at the output (trapezoids), 76.6 uV at the input.

Output noise 9.98e-05 V rms over the band (ngspice's total; its devices add to 9.98e-05).
Input-referred, as the ac bench prints it: 76.6 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 102 | 59.9 | 6.6 | 53.3 | 0.0 | 48.5 |
| MOS resistors | 660 | 16.2 | 0.0 | 16.2 | 0.0 | 70.1 |
| VCCS A pair | 49 | 9.5 | 0.2 | 9.3 | 0.0 | 72.8 |
| VCCS B pair | 49 | 9.0 | 0.2 | 8.8 | 0.0 | 73.0 |
| VCCS A regulated cascodes | 49 | 4.0 | 1.0 | 3.0 | 0.0 | 75.0 |
| VCCS A buffer | 21 | 0.6 | 0.3 | 0.4 | 0.0 | 76.3 |
| level-shift followers | 494 | 0.4 | 0.0 | 0.4 | 0.0 | 76.4 |
| servo | 22 | 0.2 | 0.0 | 0.2 | 0.0 | 76.5 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 76.5 |
| VCCS B buffer | 21 | 0.1 | 0.0 | 0.0 | 0.0 | 76.5 |
| bias lines | 92 | 0.0 | 0.0 | 0.0 | 0.0 | 76.5 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 76.6 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 18.0 | 0.0 | 18.0 | 0.0 | 69.3 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 17.5 | 6.1 | 11.4 | 0.0 | 69.6 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 13.1 | 0.0 | 13.1 | 0.0 | 71.4 |
| VCCS A pair: input devices | 8 | 6.5 | 0.1 | 6.4 | 0.0 | 74.0 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 6.4 | 0.2 | 6.2 | 0.0 | 74.1 |
| VCCS B pair: input devices | 8 | 6.2 | 0.1 | 6.1 | 0.0 | 74.1 |
| MOS resistors: R4 | 176 | 4.1 | 0.0 | 4.1 | 0.0 | 75.0 |
| MOS resistors: R2 | 44 | 4.0 | 0.0 | 4.0 | 0.0 | 75.0 |
| MOS resistors: R3 | 176 | 3.9 | 0.0 | 3.9 | 0.0 | 75.1 |
| MOS resistors: R6 | 176 | 3.7 | 0.0 | 3.7 | 0.0 | 75.1 |
| the other 52 groups | 914 | 16.6 | 2.0 | 14.6 | 0.0 | 69.9 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xrnf | VCCS A fold: NMOS reference, nf line | 1.7 | 0.0 | 1.7 |
| xdut.xgic.xa.xrpf | VCCS A fold: PMOS reference, pf line | 1.3 | 0.0 | 1.3 |
| xdut.xgic.xa.xrn1 | VCCS A fold: NMOS units, degeneration (xrn) | 0.9 | 0.0 | 0.9 |
| xdut.xgic.xa.xrn10 | VCCS A fold: NMOS units, degeneration (xrn) | 0.9 | 0.0 | 0.9 |
| xdut.xgic.xa.xrn11 | VCCS A fold: NMOS units, degeneration (xrn) | 0.9 | 0.0 | 0.9 |
| xdut.xgic.xa.xrn12 | VCCS A fold: NMOS units, degeneration (xrn) | 0.9 | 0.0 | 0.9 |
| xdut.xgic.xa.xrn13 | VCCS A fold: NMOS units, degeneration (xrn) | 0.9 | 0.0 | 0.9 |
| xdut.xgic.xa.xrn14 | VCCS A fold: NMOS units, degeneration (xrn) | 0.9 | 0.0 | 0.9 |
| xdut.xgic.xa.xrn15 | VCCS A fold: NMOS units, degeneration (xrn) | 0.9 | 0.0 | 0.9 |
| xdut.xgic.xa.xrn16 | VCCS A fold: NMOS units, degeneration (xrn) | 0.9 | 0.0 | 0.9 |

### Run: q4_1mhz: ff, 1.98 V, 85 C, res low, cap low, vctl 0.6232 V, f0 1.0000 MHz, band 0.9031 to 1.1076 MHz

Bench: 1.46e-08 V^2 at the output (trapezoids), 97.7 uV at the input.

Output noise 0.0001208 V rms over the band (ngspice's total; its devices add to 0.0001208).
Input-referred, as the ac bench prints it: 97.7 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 102 | 66.8 | 7.7 | 59.1 | 0.0 | 56.3 |
| MOS resistors | 660 | 14.2 | 0.0 | 14.2 | 0.0 | 90.5 |
| VCCS A pair | 49 | 6.6 | 0.2 | 6.4 | 0.0 | 94.4 |
| VCCS B pair | 49 | 6.3 | 0.2 | 6.2 | 0.0 | 94.6 |
| VCCS A regulated cascodes | 49 | 4.4 | 1.1 | 3.3 | 0.0 | 95.5 |
| VCCS A buffer | 21 | 0.7 | 0.3 | 0.4 | 0.0 | 97.4 |
| servo | 22 | 0.5 | 0.0 | 0.4 | 0.0 | 97.5 |
| level-shift followers | 494 | 0.4 | 0.0 | 0.4 | 0.0 | 97.5 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 97.7 |
| bias lines | 92 | 0.0 | 0.0 | 0.0 | 0.0 | 97.7 |
| VCCS B buffer | 21 | 0.0 | 0.0 | 0.0 | 0.0 | 97.7 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 97.7 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 20.0 | 7.0 | 12.9 | 0.0 | 87.4 |
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 19.5 | 0.0 | 19.5 | 0.0 | 87.7 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 13.8 | 0.0 | 13.8 | 0.0 | 90.7 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 7.4 | 0.2 | 7.2 | 0.0 | 94.0 |
| VCCS A pair: input devices | 8 | 4.6 | 0.1 | 4.6 | 0.0 | 95.4 |
| VCCS B pair: input devices | 8 | 4.4 | 0.1 | 4.4 | 0.0 | 95.5 |
| MOS resistors: R4 | 176 | 3.6 | 0.0 | 3.6 | 0.0 | 95.9 |
| MOS resistors: R2 | 44 | 3.5 | 0.0 | 3.5 | 0.0 | 96.0 |
| MOS resistors: R3 | 176 | 3.4 | 0.0 | 3.4 | 0.0 | 96.0 |
| MOS resistors: R6 | 176 | 3.2 | 0.0 | 3.2 | 0.0 | 96.1 |
| the other 52 groups | 914 | 16.5 | 2.1 | 14.4 | 0.0 | 89.3 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xrnf | VCCS A fold: NMOS reference, nf line | 2.2 | 0.0 | 2.2 |
| xdut.xgic.xa.xrpf | VCCS A fold: PMOS reference, pf line | 1.6 | 0.0 | 1.6 |
| xdut.xgic.xa.xmpb | VCCS A regulated cascodes: PMOS side amplifier and its reference | 1.1 | 0.4 | 0.7 |
| xdut.xgic.xa.xmn1 | VCCS A fold: NMOS units, MOS (xmn) | 1.1 | 0.4 | 0.7 |
| xdut.xgic.xa.xmn10 | VCCS A fold: NMOS units, MOS (xmn) | 1.1 | 0.4 | 0.7 |
| xdut.xgic.xa.xmn11 | VCCS A fold: NMOS units, MOS (xmn) | 1.1 | 0.4 | 0.7 |
| xdut.xgic.xa.xmn12 | VCCS A fold: NMOS units, MOS (xmn) | 1.1 | 0.4 | 0.7 |
| xdut.xgic.xa.xmn13 | VCCS A fold: NMOS units, MOS (xmn) | 1.1 | 0.4 | 0.7 |
| xdut.xgic.xa.xmn14 | VCCS A fold: NMOS units, MOS (xmn) | 1.1 | 0.4 | 0.7 |
| xdut.xgic.xa.xmn15 | VCCS A fold: NMOS units, MOS (xmn) | 1.1 | 0.4 | 0.7 |

### Run: q4_2mhz: tt, 1.8 V, 27 C, vctl 0.8687 V, f0 2.0012 MHz, band 1.7988 to 2.2264 MHz

Bench: 7.547e-09 V^2 at the output (trapezoids), 74.2 uV at the input.

Output noise 8.687e-05 V rms over the band (ngspice's total; its devices add to 8.687e-05).
Input-referred, as the ac bench prints it: 74.2 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 102 | 32.0 | 2.1 | 29.9 | 0.0 | 61.2 |
| VCCS A pair | 49 | 21.6 | 0.3 | 21.3 | 0.0 | 65.7 |
| VCCS B pair | 49 | 21.0 | 0.3 | 20.7 | 0.0 | 66.0 |
| MOS resistors | 660 | 19.2 | 0.0 | 19.2 | 0.0 | 66.7 |
| level-shift followers | 494 | 3.8 | 0.2 | 3.5 | 0.0 | 72.8 |
| VCCS A buffer | 21 | 1.0 | 0.3 | 0.7 | 0.0 | 73.9 |
| VCCS A regulated cascodes | 49 | 0.8 | 0.1 | 0.7 | 0.0 | 73.9 |
| VCCS B buffer | 21 | 0.4 | 0.1 | 0.3 | 0.0 | 74.1 |
| bench | 5 | 0.2 | 0.0 | 0.2 | 0.0 | 74.2 |
| servo | 22 | 0.0 | 0.0 | 0.0 | 0.0 | 74.2 |
| bias lines | 92 | 0.0 | 0.0 | 0.0 | 0.0 | 74.2 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 74.2 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A pair: input devices | 8 | 14.9 | 0.1 | 14.8 | 0.0 | 68.5 |
| VCCS B pair: input devices | 8 | 14.6 | 0.1 | 14.5 | 0.0 | 68.6 |
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 10.7 | 0.0 | 10.7 | 0.0 | 70.2 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 8.7 | 2.0 | 6.7 | 0.0 | 70.9 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 7.7 | 0.0 | 7.7 | 0.0 | 71.3 |
| MOS resistors: R4 | 176 | 4.9 | 0.0 | 4.9 | 0.0 | 72.4 |
| MOS resistors: R3 | 176 | 4.8 | 0.0 | 4.8 | 0.0 | 72.4 |
| MOS resistors: R2 | 44 | 4.6 | 0.0 | 4.6 | 0.0 | 72.5 |
| MOS resistors: R6 | 176 | 4.4 | 0.0 | 4.4 | 0.0 | 72.6 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 3.7 | 0.1 | 3.7 | 0.0 | 72.8 |
| the other 52 groups | 914 | 21.1 | 1.1 | 19.9 | 0.0 | 66.0 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xa.xpair.xm1a | VCCS A pair: input devices | 1.9 | 0.0 | 1.9 |
| xdut.xgic.xa.xpair.xm1b | VCCS A pair: input devices | 1.9 | 0.0 | 1.9 |
| xdut.xgic.xa.xpair.xm1c | VCCS A pair: input devices | 1.9 | 0.0 | 1.9 |
| xdut.xgic.xa.xpair.xm1d | VCCS A pair: input devices | 1.9 | 0.0 | 1.9 |
| xdut.xgic.xa.xpair.xm2a | VCCS A pair: input devices | 1.9 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm2b | VCCS A pair: input devices | 1.9 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm2c | VCCS A pair: input devices | 1.9 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm2d | VCCS A pair: input devices | 1.9 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm1a | VCCS B pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm1b | VCCS B pair: input devices | 1.8 | 0.0 | 1.8 |

### Run: q4_2mhz: ff, 1.98 V, 85 C, res low, cap low, vctl 0.6545 V, f0 2.0015 MHz, band 1.7881 to 2.2404 MHz

Bench: 9.843e-09 V^2 at the output (trapezoids), 89.1 uV at the input.

Output noise 9.921e-05 V rms over the band (ngspice's total; its devices add to 9.921e-05).
Input-referred, as the ac bench prints it: 89.1 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 102 | 40.5 | 2.8 | 37.7 | 0.0 | 68.7 |
| MOS resistors | 660 | 19.1 | 0.0 | 19.1 | 0.0 | 80.1 |
| VCCS A pair | 49 | 17.0 | 0.2 | 16.7 | 0.0 | 81.2 |
| VCCS B pair | 49 | 16.7 | 0.2 | 16.5 | 0.0 | 81.3 |
| level-shift followers | 494 | 4.4 | 0.2 | 4.2 | 0.0 | 87.1 |
| VCCS A regulated cascodes | 49 | 1.0 | 0.2 | 0.8 | 0.0 | 88.6 |
| VCCS A buffer | 21 | 0.9 | 0.2 | 0.6 | 0.0 | 88.7 |
| VCCS B buffer | 21 | 0.2 | 0.1 | 0.1 | 0.0 | 89.0 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 89.0 |
| servo | 22 | 0.1 | 0.0 | 0.1 | 0.0 | 89.0 |
| bias lines | 92 | 0.0 | 0.0 | 0.0 | 0.0 | 89.0 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 89.1 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 13.2 | 0.0 | 13.2 | 0.0 | 83.0 |
| VCCS A pair: input devices | 8 | 11.9 | 0.1 | 11.9 | 0.0 | 83.6 |
| VCCS B pair: input devices | 8 | 11.8 | 0.1 | 11.7 | 0.0 | 83.6 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 11.4 | 2.7 | 8.8 | 0.0 | 83.8 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 9.3 | 0.0 | 9.3 | 0.0 | 84.8 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 4.9 | 0.1 | 4.9 | 0.0 | 86.8 |
| MOS resistors: R4 | 176 | 4.9 | 0.0 | 4.9 | 0.0 | 86.8 |
| MOS resistors: R3 | 176 | 4.7 | 0.0 | 4.7 | 0.0 | 86.9 |
| MOS resistors: R2 | 44 | 4.6 | 0.0 | 4.6 | 0.0 | 87.0 |
| MOS resistors: R6 | 176 | 4.3 | 0.0 | 4.3 | 0.0 | 87.1 |
| the other 52 groups | 914 | 18.8 | 1.0 | 17.8 | 0.0 | 80.3 |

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
| xdut.xgic.xa.xpair.xm2a | VCCS A pair: input devices | 1.5 | 0.0 | 1.5 |
| xdut.xgic.xa.xpair.xm2b | VCCS A pair: input devices | 1.5 | 0.0 | 1.5 |

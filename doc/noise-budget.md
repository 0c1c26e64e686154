# Noise budget

Where the filter's band noise comes from, source by source, and what each lever would bring. All figures are
from the schematic with estimated wire loads (`signoff sim signoff/kalma_gyrator.toml ac --corner C`, nominal
devices, no mismatch); nothing is extracted yet. The locked limit is 150 uV at the input; the design aims at
112 uV or less on the schematic, to keep room for the extracted capacitances.

The tables below were made on the cells of commit 946e3c1, with R3, R4 and R6 as two units each. With four
stages each (commit c79d091) the ac bench reads 72.9 / 85.8 uV at tt, 61.0 / 71.7 uV at ss_cold, 74.3 /
88.5 uV at ss_hot, 75.3 / 86.1 uV at ff_cold and 89.8 / 104.9 uV at ff_hot (1 MHz / 2 MHz; schematic
with estimated wire loads, one `signoff sim ... ac` run a corner). The six more followers add their own
share; `make noise` regenerates the tables on the schematic cells as they stand (without wiring: the shares are read by device name, which the extracted core renumbers).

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

Every run is `benches/ac.sp` at the corner named, vctl as the bench's tuning found it, Q 4 (qsel = 0).

| Range | Corner | vctl | f0 | Band (-3 dB) | Noise at the input | Output, over the band |
|---|---|---|---|---|---|---|
| 1 MHz | tt, 1.8 V, 27 C | 0.8043 V | 0.9998 MHz | 0.882 to 1.134 MHz | 72.5 uV | 72.3 uV rms |
| 1 MHz | ff_hot, 1.98 V, 85 C | 0.5788 V | 0.9993 MHz | 0.879 to 1.137 MHz | 88.4 uV | 86.8 uV rms |
| 2 MHz | tt, 1.8 V, 27 C | 0.8342 V | 2.0021 MHz | 1.764 to 2.273 MHz | 80.2 uV | 78.9 uV rms |

The same bench at the other corners (noise only, no shares taken): ss_cold 60.8 and 68.0 uV, ss_hot 74.2 and
83.9 uV, ff_cold 74.5 and 80.2 uV, ff_hot 2 MHz 96.8 uV. The worst figure, 96.8 uV (ff_hot, 2 MHz range),
meets the 112 uV aim with 15 uV to spare: the extracted netlist may add 34 % of noise power before the aim is
missed, 140 % before the limit is.

## Summary by block

Share of the output noise power over the band, %.

| Block | 1 MHz, tt | 1 MHz, ff_hot | 2 MHz, tt |
|---|---|---|---|
| VCCS A fold | 47.3 | 54.6 | 34.3 |
| MOS resistors | 24.3 | 22.5 | 20.1 |
| VCCS B pair | 12.8 | 9.6 | 21.2 |
| VCCS A pair | 12.8 | 9.5 | 20.7 |
| VCCS A regulated cascodes | 1.2 | 1.6 | 0.9 |
| VCCS A buffer | 0.8 | 1.0 | 0.8 |
| servo | 0.4 | 0.7 | 0.0 |
| bias lines | 0.2 | 0.2 | 1.1 |
| bench | 0.1 | 0.1 | 0.2 |
| level-shift followers | 0.1 | 0.1 | 0.4 |
| VCCS B buffer | 0.1 | 0.0 | 0.4 |
| decode | 0.0 | 0.0 | 0.0 |

Flicker is 6.2 % of the power at tt and 7.2 % at ff_hot in the 1 MHz range, 3.3 % at tt in the 2 MHz range,
most of it in VCCS A's NMOS fold units (xmn). Gate-current noise is below 0.01 % everywhere.

## Levers

In the order of their shares; the figures are the bench's with that part of the power changed, from the tables
below (arithmetic on the shares, not a simulation of the changed circuit).

1. **VCCS A's folds** (47 % at tt and 55 % at ff_hot in the 1 MHz range, 34 % at tt in the 2 MHz range). The
   units' own noise, not their gate lines: the NMOS units' degeneration resistors (xrn, 15 to 17 %) and
   devices (xmn, 13 to 16 %, a third of it flicker), the PMOS units' resistors (xrp, 11 to 12 %) and devices
   (xmp, 5 %). The pf and nf reference lines and the trim source carry 3 to 4 % of the power.
   A degenerated source's noise current falls as the drop across its resistor rises at the same current, so
   twice the drop (0.4 V instead of 0.2 V) about halves the folds' power: 72.5 to 63 uV at tt, 88.4 to 75 uV
   at ff_hot (1 MHz range). It takes 0.2 V from each fold node, which the headroom tables do not have at the
   crossings (`signoff/pending`, sat_margin). Four times the NMOS units' gate area would remove most of their
   flicker, 72.5 to 71 uV.
2. **The VCCS input pairs** (both pairs' input devices 18 % at tt, 1 MHz; 29 % at tt, 2 MHz, where the
   impedance level is half and the pairs' voltage noise weighs twice). Twice the pair current (320 uA more for
   both VCCS) nearly halves that power (the pairs sit near gm/Id 16, where gm nearly follows the current): 80.2 to 74 uV in the 2 MHz range. The degeneration resistors and mirror
   loads add 4 % a VCCS.
3. **The MOS resistors** (20 to 24 %): R2, R3, R4 and R6 carry 5 to 6 % each, Rq 0.7 %. This is the floor
   of the impedance level: halving every impedance (Ct and C5 twice as large) halves it, at twice the MIM
   area and twice the followers' signal current. Not worth it while the aim is met.
4. **Everything else** together is 3 % (1 MHz, tt) to 4 % (2 MHz, tt): the regulated cascodes, both buffers,
   the servo, the bias lines and tuning converter, the level-shift followers, the decode and the bench's own
   resistors (100 Ohm source, 100 Ohm vcm feed). No lever there is worth its cost.

The worst corner, ff_hot, has the lowest resistor values and the hottest devices; its folds' share is the
largest (55 %), so the first lever is also the one for the worst case.

## Supply rejection

The ac bench prints `psrr_1m_db` and `psrr_2m_db` in the same tuned state as the noise: the gain from vin to
vout at f0 over the gain from vdd to vout at f0, with a ripple on vdd alone (vcm and vctl held clean by the
bench). The specification sets no limit; the project's rows `psrr_1m` and `psrr_2m` take the least figure of
the five corners less 3 dB (8 and 5 dB), so that a path that grows is caught.

| Corner | psrr_1m_db | psrr_2m_db |
|---|---|---|
| tt | 13.4 | 11.3 |
| ss_cold | 14.3 | 12.5 |
| ss_hot | 12.9 | 10.8 |
| ff_cold | 12.5 | 10.7 |
| ff_hot | 11.1 | 8.0 |

At ff_hot in the 2 MHz range a ripple at f0 reaches vout at 0.4 of the signal's gain: the rejection is weak,
and no row of the specification bounds it.

Where the ripple enters, at tt: a scratch copy of the cells gave every block its own supply net (same DC,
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

Mismatch (no sample), the Q 8 mode, the extracted netlist, and shares at ss_cold, ss_hot and ff_cold (only
their totals). The supply superposition ran at tt only, in a scratch deck, and was not split inside the bias
cell.

## Tables

Generated: `benches/noise_shares.py` on the ac bench's run folders of the runs above (what
`make noise CORNER=tt` and `make noise CORNER=ff_hot` run), copied here for the three ranges named under Runs,
with "Run:" added to each title.

### Run: q4_1mhz: tt, 1.8 V, 27 C, vctl 0.8043 V, f0 0.9998 MHz, band 0.8819 to 1.1337 MHz

Bench: 5.233e-09 V^2 at the output (trapezoids), 72.5 uV at the input.

Output noise 7.233e-05 V rms over the band (ngspice's total; its devices add to 7.233e-05).
Input-referred, as the ac bench prints it: 72.5 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 106 | 47.3 | 4.9 | 42.4 | 0.0 | 52.7 |
| MOS resistors | 264 | 24.3 | 0.0 | 24.3 | 0.0 | 63.1 |
| VCCS B pair | 49 | 12.8 | 0.3 | 12.5 | 0.0 | 67.7 |
| VCCS A pair | 49 | 12.8 | 0.3 | 12.5 | 0.0 | 67.7 |
| VCCS A regulated cascodes | 49 | 1.2 | 0.3 | 0.8 | 0.0 | 72.1 |
| VCCS A buffer | 21 | 0.8 | 0.3 | 0.5 | 0.0 | 72.2 |
| servo | 19 | 0.4 | 0.0 | 0.4 | 0.0 | 72.4 |
| bias lines | 81 | 0.2 | 0.0 | 0.2 | 0.0 | 72.4 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 72.5 |
| level-shift followers | 286 | 0.1 | 0.0 | 0.1 | 0.0 | 72.5 |
| VCCS B buffer | 21 | 0.1 | 0.0 | 0.0 | 0.0 | 72.5 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 72.5 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 15.4 | 0.0 | 15.4 | 0.0 | 66.7 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 13.1 | 4.6 | 8.5 | 0.0 | 67.6 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 11.1 | 0.0 | 11.1 | 0.0 | 68.4 |
| VCCS B pair: input devices | 8 | 8.8 | 0.1 | 8.7 | 0.0 | 69.2 |
| VCCS A pair: input devices | 8 | 8.8 | 0.1 | 8.7 | 0.0 | 69.3 |
| MOS resistors: R4 | 44 | 6.1 | 0.0 | 6.1 | 0.0 | 70.3 |
| MOS resistors: R3 | 44 | 6.0 | 0.0 | 6.0 | 0.0 | 70.3 |
| MOS resistors: R2 | 44 | 5.9 | 0.0 | 5.9 | 0.0 | 70.4 |
| MOS resistors: R6 | 44 | 5.7 | 0.0 | 5.7 | 0.0 | 70.4 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 4.6 | 0.1 | 4.5 | 0.0 | 70.8 |
| the other 47 groups | 696 | 14.6 | 1.2 | 13.4 | 0.0 | 67.0 |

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

### Run: q4_1mhz: ff, 1.98 V, 85 C, res low, cap low, vctl 0.5788 V, f0 0.9993 MHz, band 0.8790 to 1.1367 MHz

Bench: 7.531e-09 V^2 at the output (trapezoids), 88.4 uV at the input.

Output noise 8.677e-05 V rms over the band (ngspice's total; its devices add to 8.677e-05).
Input-referred, as the ac bench prints it: 88.4 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 106 | 54.6 | 5.8 | 48.8 | 0.0 | 59.5 |
| MOS resistors | 264 | 22.5 | 0.0 | 22.5 | 0.0 | 77.8 |
| VCCS B pair | 49 | 9.6 | 0.2 | 9.3 | 0.0 | 84.1 |
| VCCS A pair | 49 | 9.5 | 0.2 | 9.2 | 0.0 | 84.1 |
| VCCS A regulated cascodes | 49 | 1.6 | 0.4 | 1.1 | 0.0 | 87.7 |
| VCCS A buffer | 21 | 1.0 | 0.4 | 0.6 | 0.0 | 88.0 |
| servo | 19 | 0.7 | 0.0 | 0.7 | 0.0 | 88.1 |
| bias lines | 81 | 0.2 | 0.0 | 0.2 | 0.0 | 88.3 |
| bench | 5 | 0.1 | 0.0 | 0.1 | 0.0 | 88.4 |
| level-shift followers | 286 | 0.1 | 0.0 | 0.1 | 0.0 | 88.4 |
| VCCS B buffer | 21 | 0.0 | 0.0 | 0.0 | 0.0 | 88.4 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 88.4 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 17.4 | 0.0 | 17.4 | 0.0 | 80.4 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 15.5 | 5.5 | 10.1 | 0.0 | 81.3 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 12.4 | 0.0 | 12.4 | 0.0 | 82.8 |
| VCCS B pair: input devices | 8 | 6.7 | 0.1 | 6.6 | 0.0 | 85.4 |
| VCCS A pair: input devices | 8 | 6.6 | 0.1 | 6.5 | 0.0 | 85.4 |
| MOS resistors: R4 | 44 | 5.6 | 0.0 | 5.6 | 0.0 | 85.9 |
| MOS resistors: R3 | 44 | 5.5 | 0.0 | 5.5 | 0.0 | 85.9 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 5.5 | 0.2 | 5.3 | 0.0 | 85.9 |
| MOS resistors: R2 | 44 | 5.5 | 0.0 | 5.5 | 0.0 | 86.0 |
| MOS resistors: R6 | 44 | 5.2 | 0.0 | 5.2 | 0.0 | 86.1 |
| the other 47 groups | 696 | 14.0 | 1.4 | 12.6 | 0.0 | 82.0 |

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

### Run: q4_2mhz: tt, 1.8 V, 27 C, vctl 0.8342 V, f0 2.0021 MHz, band 1.7639 to 2.2725 MHz

Bench: 6.222e-09 V^2 at the output (trapezoids), 80.2 uV at the input.

Output noise 7.888e-05 V rms over the band (ngspice's total; its devices add to 7.888e-05).
Input-referred, as the ac bench prints it: 80.2 uV. 'Without' is that figure with the row's noise removed.

| Block | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS A fold | 106 | 34.3 | 2.2 | 32.1 | 0.0 | 65.0 |
| VCCS B pair | 49 | 21.2 | 0.3 | 20.9 | 0.0 | 71.2 |
| VCCS A pair | 49 | 20.7 | 0.3 | 20.5 | 0.0 | 71.4 |
| MOS resistors | 264 | 20.1 | 0.0 | 20.1 | 0.0 | 71.7 |
| bias lines | 81 | 1.1 | 0.0 | 1.1 | 0.0 | 79.7 |
| VCCS A regulated cascodes | 49 | 0.9 | 0.2 | 0.7 | 0.0 | 79.8 |
| VCCS A buffer | 21 | 0.8 | 0.2 | 0.6 | 0.0 | 79.8 |
| level-shift followers | 286 | 0.4 | 0.0 | 0.3 | 0.0 | 80.0 |
| VCCS B buffer | 21 | 0.4 | 0.1 | 0.3 | 0.0 | 80.0 |
| bench | 5 | 0.2 | 0.0 | 0.2 | 0.0 | 80.1 |
| servo | 19 | 0.0 | 0.0 | 0.0 | 0.0 | 80.1 |
| decode | 12 | 0.0 | 0.0 | 0.0 | 0.0 | 80.2 |

Largest 10 groups:

| Block: group | Devices | Share % | Flicker % | Thermal % | Gate % | Without, uV |
|---|---|---|---|---|---|---|
| VCCS B pair: input devices | 8 | 14.6 | 0.1 | 14.5 | 0.0 | 74.1 |
| VCCS A pair: input devices | 8 | 14.3 | 0.1 | 14.2 | 0.0 | 74.2 |
| VCCS A fold: NMOS units, degeneration (xrn) | 19 | 11.6 | 0.0 | 11.6 | 0.0 | 75.4 |
| VCCS A fold: NMOS units, MOS (xmn) | 19 | 9.0 | 2.1 | 7.0 | 0.0 | 76.4 |
| VCCS A fold: PMOS units, degeneration (xrp) | 18 | 8.4 | 0.0 | 8.4 | 0.0 | 76.7 |
| MOS resistors: R4 | 44 | 5.1 | 0.0 | 5.1 | 0.0 | 78.1 |
| MOS resistors: R3 | 44 | 5.0 | 0.0 | 5.0 | 0.0 | 78.1 |
| MOS resistors: R2 | 44 | 4.7 | 0.0 | 4.7 | 0.0 | 78.2 |
| MOS resistors: R6 | 44 | 4.6 | 0.0 | 4.6 | 0.0 | 78.3 |
| VCCS A fold: PMOS units, MOS (xmp) | 18 | 4.0 | 0.1 | 3.9 | 0.0 | 78.6 |
| the other 47 groups | 696 | 18.6 | 0.9 | 17.6 | 0.0 | 72.3 |

Largest 10 devices (matched units each count alone):

| Device | Group | Share % | Flicker % | Thermal % |
|---|---|---|---|---|
| xdut.xgic.xb.xpair.xm1a | VCCS B pair: input devices | 1.9 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm1b | VCCS B pair: input devices | 1.9 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm1c | VCCS B pair: input devices | 1.9 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm1d | VCCS B pair: input devices | 1.9 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm2a | VCCS B pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm2b | VCCS B pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm2c | VCCS B pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xb.xpair.xm2d | VCCS B pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm1a | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |
| xdut.xgic.xa.xpair.xm1b | VCCS A pair: input devices | 1.8 | 0.0 | 1.8 |

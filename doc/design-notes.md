# Design notes

Each note is one failure met while designing: the figure and the run that showed it, the mechanism, and what
was changed. All runs are schematic simulations with `signoff sim` unless a note says otherwise.

## PMOS pull-down of the class-AB buffer
At ss, -20 C, the lvt PMOS needs Vsg = 0.79 V to carry 45 uA at W/L = 20/0.5 um (a device bench in ngspice).
With the buffer output at its lowest, 0.655 V at 1.62 V supply, its gate would sit below ground, so the
pull-down could not sink the peak current of VCCS A. The pull-down is now W = 100 um, L = 0.35 um: 0.53 V at
45 uA, gate 0.12 V above ground at the worst swing. Its 300 fF gate is why the class-AB battery runs at 10 uA.

## VCCS A oscillated at 70 MHz
The first cut of the floating VCCS rang at 70 MHz with no input (transient of the block bench). The PMOS-side
regulated cascode had its mirror pole near 100 MHz and no dominant pole, so its loop had 14 degrees of margin,
and the oscillation reached the output through the pull-up's drain. The mirror is now small (its pole is
above 200 MHz) and 0.45 pF at the cascode gate sets a dominant pole; the loop has 85 degrees.

## Follower loop gain of 30 dB
The pair's output-side device sat at Vds = 0.25 V with Vdsat = 0.21 V: the native pull-up at L = 0.5 um has
Vgs = -0.13 V at 34 uA, so the buffer's input sat below its output. The pull-up is now L = 0.9 um
(Vgs +0.16 V at tt); the loop gain rose to 44 dB.

## 27 degrees of margin in the follower loop
The PMOS mirror load of the pair (pole 15..58 MHz depending on its size) and the slow pull-down gate (4 uA
battery into 200 fF) took 50 degrees at the 80 MHz crossover. The battery current is now 10 uA and a
compensation capacitor at the pair output sets the crossover; the margin is in the stability bench's report.

## 120 mV output offset
The output sat 120 mV below vcm at tt (whole-filter op). The z output of VCCS A is the difference of two
80 uA fold sources, one PMOS and one NMOS; a 14 uA difference between them flows through R6 and sets
p = vcm + 14 uA x 8 kOhm. Wide single devices also binned differently from the unit devices of the bias
lines. The fold sources are now built of unit devices, and a slow servo (zservo, crossover near 20 kHz)
trims a small PMOS source on node dn until n6 sits at vcm. The offset is now below 3 mV at every corner.

## Servo: no operating point at ss, -20 C
The whole filter had no operating point at ss_cold and ss_hot (NaN in every node). The servo's tail stack
used nfet_01v8 of L = 20 um, a bin that returns NaN there. The stack now uses L = 8 um. The same bin made the
bias start-up pull-up (pfet_01v8, L = 20 um) fail with mismatch on ("Pclm is not positive"); it is now
L = 8 um too.

## Servo in band: f0 error of 12 %
After the servo was added, the tuned 1 MHz filter read f0 12 % from its target, and the output phase was
180 degrees at the peak (ac bench). Both servo MOS capacitors had been wired drain-to-node instead of
gate-to-node, so the prefilter and the integrator did nothing and the servo acted at f0. With the gates on
the nodes the servo output is 62 dB down at 2 MHz and f0 lands within 0.3 %.

## Noise of 840 uV
The first whole filter read 840 uV (1 MHz range) and 480 uV (2 MHz range) at tt. The largest contributors
were the bias core's devices: the fold sources copy the nb and pb lines 16 times, so the core's noise
current reaches the z output 16 times larger. The lines now pass a 100 kOhm / 34 pF low-pass in the bias
cell (502 uV). The next contributors were the VCCS pairs (10 uA a side, 17 kOhm equivalent noise resistance)
and the PMOS regulated cascode's amplifier, whose noise reaches z through the output resistance of the
drains on node dn. The pairs now run at 40 uA a side with light degeneration, and the amplifier at 20 uA
with a filtered replica gate (257 uV). The figure still misses the specification; see signoff/pending.

## Q of 3.1 and -2.5 dB at the centre
With the faster, quieter VCCS the 2 MHz range read Q = 3.10 and -2.48 dB (ac, tt). In-circuit AC of the
followers gave only 0.018 of the 0.073 excess 1/Q_L (a Re(dA) - Im(dA) + (a + 1/a) Re(dB)); the rest is the
resistors' gate-channel capacitance, the servo and the regulated cascodes' phase. A capacitor across R3
adds -a C3/C5 to 1/Q_L; being a capacitance ratio it holds over tuning and range. C3 = 0.9 pF gives
Q = 4.09 and -0.11 dB at 2 MHz, Q = 3.66 at 1 MHz (tt).

## VCCS input device out of saturation with low resistors
The headroom table (`signoff sim signoff/headroom.toml dc_table --corner X --schematic`) gave the input-side
device xm1 of both VCCS pairs a least Vds - Vdsat of 16.4 mV at ss_cold and -21.1 mV at ss, 1.62 V, -20 C
with low resistors (|Vds| 173 mV, Vdsat 194 mV), at the positive peak of a 140 mV tone. The constant-gm
bias raises the pair current from 30 to 47 uA when the poly resistors are low: the mirror diode's Vsg rises
to 0.94 V and xm1's Vdsat with it, while its source follows the input up. The VCCS alone distorts at
-45 dBc there (dc_vccs), and the tuned Q falls to 3.58. The mirror xm3, xm4 is now W/L = 32/1 um
instead of 32/2 (a lower Vsg, and half the gate area, so its pole moves up as well): xm1 keeps 67.5 mV at
ss_cold and 71.7 mV at ss_cold_lowr (dc_table from a scratch copy of the cells, schematic).

## Pull-down gate of VCCS A 98 mV above ground
The same table gave the class-AB pull-down gate gp of VCCS A 98.4 mV above vss at ss_cold, at the
negative peak of n6, against the 0.15 V budget; its sink xmls keeps 55 mV beyond Vdsat. The pull-down's
Vsg at its peak current, about 0.57 V, leaves no more room. Not changed yet: the pull-down needs a lower
Vsg at that current, or the buffer a smaller peak current (doc/headroom.md).

## 30 degrees of margin in the VCCS follower loops
The stability bench, which cuts each loop at the pair's inverting gate inside the whole tuned filter, gave
VCCS A 30 degrees and VCCS B 38 degrees at tt, 2 MHz range, vctl 0.3 V, both crossing near 73 MHz. At the
pair output the only dominant pole was a bare 0.29 pF; the mirror pole (two 32/2 um lvt gates, near 100
MHz), the buffer's output pole and its slower pull-down path all sat within a factor of two of the
crossover. The mirror is now 32/1 um, and the compensation is 0.47 pF in series with 1.5 kOhm, whose zero
near 230 MHz offsets the buffer's poles: 65 and 74 degrees at tt, 69 and 79 degrees at ss_cold (scratch
runs of the same bench on two states).

## Q of 3.5 in the 1 MHz range
The better-damped follower loops moved Q at tt to 3.49 (1 MHz) and 3.86 (2 MHz), with -0.68 dB at the
centre. Across the corners the 1 MHz range always carried 0.025 to 0.036 more 1/Q than the 2 MHz range
(ac bench, all five corners of the earlier cut), so one C3 could not centre both ranges: ff_hot read 3.46
in the 1 MHz range. C3 is now 1.4 pF, and C3b (0.33 pF) is switched across R3 by a transmission gate while
en is low. Both are capacitance ratios against C5. tt now reads Q 4.07 and 4.05 with -0.29 dB; ff_hot
3.84 and 3.78; ss_cold 4.16 and 4.26 (scratch ac runs, schematic). The source of the range-dependent loss
has not been isolated; a shunt conductance at one of the GIC nodes would scale with X in this way.

## Ringing that did not decay at ss_cold, 1 MHz range, vctl = 0.3 V
The ring bench read 0 dB at ss_cold. At vctl = 0.3 V the 1 MHz range sat near 100 to 140 kHz, where the
tuned Q had risen to about 12, and a 124 kHz oscillation of 0.18 V held from 100 to 500 us after power-up.
With the servo's output held at its operating point the same state settled by 60 us, so the offset servo
closed the loop: above its 80 kHz prefilter pole the servo current lags n6 by nearly 180 degrees and acts
as a negative conductance that falls as 1/f^2. Two changes were made. A floor of 0.45 uA from the nb line
now adds to the vctl converter's current, so vctl = 0.3 V holds f0 at about 0.42 of the tuned point
(425 kHz at ss_cold in the 1 MHz range), and the prefilter pole is now 20 kHz. The ring bench then read
15.1 dB at ss_cold (scratch run), in the 2 MHz range in the Q 8 mode at vctl = 0.3 V, where the Q rises
to about 40: C3 cancels a loss that scales with f0, but its own share does not. After the resistor change
of the next note the whole run reads 22.9 dB at worst (ss_hot, the same state), and 28.9 dB at tt. The Q
still rises as vctl falls, so that state keeps the least margin on this row.

## IM3 of -30.6 dBc at ff_cold
The whole run gave -30.6 dBc at ff_cold against -40.5 dBc at tt. The headroom table there showed the MOS
resistor segments with only 28 mV of triode margin at the swing's peak: fast devices reach the tuned
conductance with the least overdrive. The earlier cells (before the follower and tuning changes) read
-29.1 dBc there, so it was not new. The Tsividis segments are now W = 5 um instead of 7.1 um (the
lsfol replica with them), which raises the overdrive by about 1.4 at every corner. ff_cold reads
-40.4 dBc and the triode margin at ss_cold is 124 mV (scratch runs, schematic).

## Layout: C5's stacked pairs shorted n5 to n6
The first C5 array stacked each m3_2 unit concentric on its m3_1 unit; LVS of the array found n5 and n6
shorted. The m3_1 generator brings its bottom plate (n6) up to a metal4 bar along one edge, and the m3_2
unit's metal4 bottom plate (n5) covered it. The m3_1 unit is now mirrored, its bar on the side of the
unit's n6 island, and the m3_2 unit sits 2.3 um the other way: its capacitor 1.34 um clear of the bar
(cap2m.11), its top contacts clear of the m3_1 unit's (cap2m.8 in Magic's full rules, met at 2.3 um,
not at 2.55 um).

## Layout: native segments 0.02 um short of the native-implant spacing
Tsividis segments in guard rings of their own, the rings sharing a side (2.53 um pitch), left the native
implant marks (hvntm) 0.68 um apart against 0.7 um. The segments now stand 0.3 um apart with no ring of
their own (1.78 um pitch), so the marks merge; a tap strip under each row holds every diffusion within
15 um of a tap (LU.2).

## Layout: two capacitor plates shorted by a track
LVS of the first lsfol merged s and g: the spines from the lead capacitor's two plates both started at
the plates' height, and the track pass drew one metal2 track through every via at one height. A spine
from a plate now takes no track there.

## Layout: 1.2 MOhm snake drawn 4 % long
The servo's prefilter resistor, 48 segments of l/48 + 0.94 um, extracted 1247 um against 1200 um (LVS
allows 1 %). Magic takes 4.16 um off a snake's ends and adds 0.131 um a bend (measured on 4 and 48
segments); the segment length now follows that, and the snakes extract within 0.4 %.

## Layout: n5 at 129 fF to vss
The first floor plan put n5's tracks under C5 and along the resistor row (R4's far end at the row's far
side): 129 fF to vss extracted, against the 30 fF estimate, and the core's own 1/Q at tt read +0.0070
(block bench, extracted) against -0.0045 on the schematic with the estimated loads. VCCS B is now
mirrored (its input on its right) next to C5, C5's n5 comes out on both sides, n5's follower and R4's far
end stand on the other side, and C5's n5 straps and overhangs have n6 metal3 under them: 105 fF, and
+0.0025 at tt. Most of what is left is C5's own plate edges (64 fF in the array alone).
With the extracted core in the whole filter (ac bench at tt, the filter's configuration pointed at the
core's layout in a scratch copy; not a sign-off), Q reads 3.73 in the 1 MHz range and 3.75 in the 2 MHz
range, against 3.97 and 3.94 with the estimated loads, and the Q 8 mode 7.19; vctl tunes 1 MHz at 0.836 V.
C3 was trimmed against the estimated loads: the extracted core's extra 1/Q of about 0.016 wants about
0.3 pF more C3 (a C3 / C5 = 0.016). Not changed yet: the trim needs the whole run over the corners on
the extracted core.

## Noise of 314 uV: the class-A fold at n4
The earlier cut read 314 uV (1 MHz range) and 225 uV (2 MHz range) at tt, 405 uV at ff_hot. About 80 % of
the output noise power was current injected at n4, VCCS A's z, by its fold sinks, its cascode amplifier's
mirror and its fold sources: a current at n4 reaches the port as a Q X, so at Ct = 20.6 pF every
pA/rtHz there cost 27.5 uV in the 1 MHz band. Trimming the fold did not close it (three attempts). The
impedance level was halved (Ct = C5 = 40.5 pF, every unit twice as wide with twice the tuning current), the
folds became resistor-degenerated unit arrays (0.18 V and 0.2 V across each unit's resistor) with local
filtered references, scaled with the range (half of each fold is switched off at 1 MHz), and the class-AB
buffer's pull-down gate is driven through a capacitor from the buffer's input. The ac bench at the same
vctl search now reads 72.5 / 80.2 uV at tt, 60.8 / 68.0 uV at ss_cold and 88.4 / 96.8 uV at ff_hot
(1 MHz / 2 MHz; schematic, `signoff sim ... ac` on commit 946e3c1). `doc/noise-budget.md` has the shares.

## The NMOS regulated cascode had no loop gain at ff, 85 C
The stability bench read pm_follower = 0 at ff_hot: in the 2 MHz range the loop of VCCS A's NMOS regulated
cascode had -2.5 dB at low frequency (4.3 dB in the 1 MHz range), where 25 dB or more was expected
(`signoff sim ... stability --corner ff_hot` on the cells of commit 946e3c1). An operating point there showed the
amplifier's input device xmna at Vds = 113 mV against Vdsat = 257 mV: the lvt cascode, with its source
0.45 V above ground, needed Vgs = 0.56 V (Vth 0.535 V with the body effect), and the PMOS pair's drain can
rise only to about dp + |Vtp| before it leaves saturation. The cascode is now a native device of the same
size: Vgs is -0.24 V at ff_hot and -0.06 V at ss_cold, the mirror keeps 0.2 V beyond Vdsat, and the loop
has 91 degrees and 29.4 dB at ff_hot (scratch stability run of the same netlist).

## IM3 of -39.9 dBc at ff, -20 C
With the new impedance level the im3 bench read -39.9 dBc at ff_cold against the -40 dBc limit (-63.8 at tt,
-48.3 at ss_cold, -42.2 at ss_hot, -55.7 at ff_hot; `signoff sim ... im3` on the cells of commit 946e3c1). Substitutions in
the ff_cold deck located it: ideal VCCS A, -38.1 dBc; every MOS resistor unit replaced by its small-signal
resistance (1976 Ohm at the tuned vctl, 0.5817 V), -60.4 dBc. The resistors' overdrive there is 144 mV
(fast devices, cold: the most mobility, so the least overdrive for the tuned conductance), and each of the two
series units of R3, R4 and R6 carried about 70 mV at the test's peak, leaving 69 mV of triode margin
(headroom table at ff_cold). Halving the amplitude gained only 7 dB, the mark of a device near the edge of
triode rather than of a weak cubic. A higher overdrive would lift the level-shifted gates, which keep only
158 mV from vdd at ss_hot, so the overdrive cannot rise. R3, R4 and R6 are now four stages of two
units in parallel each, with a follower at every stage node: each stage sees a quarter of the swing at
the same overdrive and tuning current. ff_cold reads -43.9 dBc. The resistors' gate-channel capacitance then
added about 0.034 to 1/Q in both ranges (Q 3.50 / 3.47 at tt), which 0.77 pF more across R3 (xc3c)
cancels (scratch runs of commit c79d091's netlist: ac at all five corners, im3 at ff_cold).

## Q 8 mode: 6.79 at ff_hot
q8_2m, the stretch row, reads 8.72 at ss_cold and 6.79 at ff_hot (commit 946e3c1). In 1/Q the 2 MHz range's
excess loss spans -0.012 (ss_cold) to +0.023 (ff_hot), while the Q 8 window allows a span of 0.025 at
most. Substitutions in scratch ac runs gave the parts: an ideal VCCS A moves 1/Q by +0.018 at ss_cold and
by 0 at ff_hot (its follower lags, 0.026 rad at ss_cold against 0.015 rad at ff_hot at 2 MHz, enhance Q);
an ideal VCCS B removes 0.049 at ss_cold and 0.062 at ff_hot, of which 4 Cp/C5 with B's 0.41 pF input
capacitance is 0.037 and 0.045, since C5, a MIM array, is 12 % high at ss and 12 % low at ff. The followers'
crossover is set by a constant-gm bias (gm ~ 1/R_poly) against a MIM compensation capacitor, so their lag at
a tuned f0 goes as R_poly C_MIM, which is largest at ss_cold: the spread is structural. Half of B's pair
width (two 100 um devices a side) cut the span from 0.033 to 0.029 (scratch runs, not kept); C3 alone only
moves the span. A follower biased from the tuning current, whose gm tracks the resistors' conductance,
would make the lag a capacitance ratio; it was not tried. The row gates nothing and stays listed.

## Supply current of 1.82 mA at tt
After the impedance level was halved (every unit twice as wide, twice the tuning current), the startup
bench read idd 1.82 mA at tt against the locked 1.5 mA (1.38 mA at ss_cold, 2.48 mA at ff_hot; commit
c79d091). Each of the fifteen level-shift followers sank one full tuning unit through a replica of one
Tsividis device, so the followers alone carried about 0.7 mA at vctl = 1.5 V. The replica now keeps the
segment's length and half its width with twice the segments in series: a quarter of the device's W/L,
so the same overdrive from a quarter of the current. The sink is one unit's current drawn as two legs
of two units in series, for the matching of four units' area. The startup bench now reads 1.22 mA at
most at tt (vctl 1.5 V; 1.11 mA at 0.9 V; schematic, scratch run of commit 4c70275), and dc_lsfol
reads the shift on the same replica. With the offset servo's start point added later, CI's run of commit
e632ea8 reads 1.239 mA at tt (extracted core).

## Layout: Q of 3.41 at ff_hot on the extracted core
With the drawn core in the whole filter (commit c79d091's layout) the ac bench read q_1m / q_2m 3.56 /
3.65 at tt and 3.42 / 3.41 at ff_hot, below the locked 3.6: the extracted core's 1/Q was 0.016 to 0.034
above the schematic's (n5 107 fF and n6 423 fF to vss, 4 Cp/C5 and 2 Cp/C5 of 0.011 and 0.021, and the
resistor row's wiring). C3 across R3 cancels the core's loss as a C3/C5 term: C3c went from 19.4 to
26.2 um square and the 1 MHz range's switched C3b from 8.4 to 12.2 um. On the extracted core the ac bench
now reads q_1m / q_2m 4.12 / 4.22 at ss_cold and 3.80 / 3.66 at ff_hot (`signoff sim
signoff/kalma_gyrator.toml ac --corner ss_cold` and `--corner ff_hot`, commit df5894a). The gic's own
row gic_inv_q (signoff/gic.toml) then reads -0.0248 at ss_cold against its -0.022 bound: that row takes
Rq exact and the rest of the filter lossless, while the rest of the filter adds between about +0.005
(ss_cold) and +0.028 (ff_hot) to 1/Q. A C3 that met the gic row would leave q_2m near 3.61 at ff_hot
(estimated from the slope of the two trims, not run); the locked rows keep this trim, and the gic row
stays listed in signoff/pending.

## VCCS A's overload ratio short of 1.5 at ss (three attempts, none kept)
overload_ratio (dc_vccs: the tone level of 1 % THD in VCCS A's z current, over the IM3 test's 140 mV) reads
0.995 at ss_hot and 1.318 at ss_cold on the cells of commit 332d3e4 (limit 1.5). At that commit the bench
still names the NMOS cascode as the lvt pair it was (`xmcn1`, `xmcn2`, `nfet_01v8_lvt`) in its save line and
its least-cascode-current line; ngspice stops on the names after printing its figures, so the row reads as
not measured. The figures below come from the bench with those two names set to `nfet_03v3_nvt`, which
touches nothing but that print. The bench now has those names (commit 916a3ec).

Cause. Operating points of the bench's copy Ao, in a copy of the deck: at ss_hot (1.62 V) dn sits 0.533 V
below vdd and swings 83 mV peak to peak at 140 mV, 123 mV at 1.5 x. At x's positive peak it falls by up to
73 mV, because the PMOS cascode's current falls from 122 uA by the pull-up's extra current. At 1.5 x (x from
0.605 to 1.003 V) the native pull-up is 237 mV into triode, the pull-down 107 mV and the PMOS cascode 40 mV.
The PMOS fold units keep 51 mV, with a Vdsat of 0.23 V at W = 16 um. At ss_cold dn sits 0.389 V below vdd,
and every device stays saturated at the 1 % level. There the PMOS fold gives 148 uA with the trim, against a
pull-up peak of 130 uA, so the PMOS cascode's current falls to about 12 uA and dn swings 148 mV peak to peak.
At both corners z's harmonics are those of x's current, not a z-path error. At ss_cold (attempt 3b, 1.34 x)
z carries 0.90 and 0.41 uA of second and third harmonic on 106.7 uA. Only 0.29 and 0.14 uA of that is not
in x's current. x's voltage distortion (-49.8 dB) is weighted up by C5, whose admittance is two and three
times higher at those harmonics. So the limit is the follower loop's linearity at 2 MHz. It breaks when the
pull-up loses drain room (ss_hot) or when dn collapses because the PMOS side runs out of current (ss_cold).

Attempts, each on scratch copies of the cells, `signoff sim signoff/kalma_gyrator.toml dc_vccs --corner C
--schematic` at ss_hot and ss_cold (thd_z: z's THD at 140 mV):

| Attempt | Change in `vccs` (VCCS A) | ss_hot | ss_cold | thd_z ss_hot / ss_cold |
|---|---|---|---|---|
| none | commit 332d3e4 | 0.995 | 1.318 | -39.8 / -45.3 dB |
| 1 | dn raised: xrr l = 85 um (dn 54 mV nearer vdd at ss_hot) | 1.145 | 1.290 | -44.3 / -44.1 dB |
| 2 | PMOS fold units, their reference, the NMOS fold's reference copy and the trim source W = 32 um; a second W = 80 um pull-up beside the buffer's (gate o, drain dn, source x) | 1.016 | 1.222 | -40.8 / -45.7 dB |
| 3a | attempt 2's W = 32 um PMOS fold and xrr l = 85 um; PMOS cascode three W = 100 um devices; NMOS fold units and reference W = 16 um, xrrn l = 80 um (dp 53 mV lower); NMOS cascode four W = 80 um devices; one more unit in each fold's switched half | 1.209 | 1.347 | -45.3 / -45.5 dB |
| 3b | 3a with xrr l = 80 um and a second unit in each switched half; in `cabuf`, pull-up and its replica both doubled (2 x 80 um, 2 x 20 um), so the quiescent current stays | 1.347 | 1.347 | -46.7 / -44.8 dB |

Attempt 1 gains room above x but takes it from the PMOS fold units (z transfer at 2 MHz 0.979 against
0.991). Attempt 2's second pull-up has no replica, so it raises the quiescent current: the PMOS cascode keeps
less current (47 against 70 uA at ss_hot at 140 mV, 16 against 32 uA at ss_cold), and that costs more than
the lower Vdsat brings. Attempt 3a's wider cascodes cut dn's swing only from 123 to 96 mV peak to peak at
1.5 x, because near weak inversion the cascode's Vsg follows the log of its current. At 3a's 1 % level at
ss_hot (1.19 x) the pull-up is 46 mV into triode and every other device is saturated; its triode depth grows
by about 27 mV per 0.1 of ratio. In scratch operating points at 1.41 x, doubling the pull-up at the same
quiescent current and raising dn by 28 mV each gave it about 35 mV; 3b takes both. With 3b, im3 at ss_hot
reads -38.7 dBc, tuned at vctl 1.371 V and Q 4.81. Commit 332d3e4 reads -37.6 dBc, tuned at 1.354 V and
Q 4.75 (`signoff sim ... im3 --corner ss_hot --schematic`; the schematic carries no wiring, and C3 is trimmed
for the drawn core). 3b also changes `cabuf`, which VCCS B shares.

Outcome: nothing kept; the cells are as at commit 332d3e4. To reach 1.5 at ss_hot, the pull-up needs about
40 mV more room above x than 3b gives. To reach it at ss_cold, the PMOS side needs more current at the peak,
or the follower loop needs more gain at 2 MHz. More fold current costs noise at f0, where the fold is a third
to a half of the power. A faster dn loop lets the cascode amplifier's noise through. Neither was tried.

## Servo settling: vout not within 10 mV of vcm in 240 us after power-up
The startup bench printed settle_us = 10000 at every corner, vout 14.7 mV below vcm at the run's end at tt
(`signoff sim ... startup --schematic`, commit 332d3e4). A 2 ms transient of the same state (tt, 1 MHz range,
vctl 0.9 V, schematic) settles to -2.23 mV, the operating point's value: n6 swings to +0.2 V above vcm 35 us
after the 10 us ramp while the folds' filtered references come up (+0.3 V even with the trim at its final
value), to -60 mV at 115 us, then decays with a time constant near 60 us, within 10 mV of vcm 268 us after
the ramp and within 2 mV of its final value 347 us after it. Neither tr nor the integrator rails (tr 0.87 to
1.42 V, trim 0 to 12 uA of its 0 to 20 uA). Two causes. The start diode, a bare lvt W/L 5/1 um on one nb
unit, had been sized for the bare 8/1 um trim source; since the folds became degenerated units the trim
source is one of them, which the diode's gate voltage opens to about 3 uA instead of 1.6 units, so the servo
first had to wind tr down by 0.28 V. And the degenerated trim source has about 45 uS against about 150 uS,
so the servo's loop gain, and its settling, are about 3.5 times slower than when the bench read 19 to 39 us.
The start diode is now a copy of the trim source (16/2 um on 17.3 um of high_po) on three nb units, which
starts the trim at 1.5 units; the loop is left as the stability bench's servo margins set it. The residual is
a static offset, mostly the servo's own (its pair's output tr sits 0.4 to 0.7 V from its mirror's diode), so
the bench now prints it as vos_mv and measures settle_us within 2 mV of it: -2.27 mV and 272 us at tt,
-1.46 mV and 300 us at ss_cold, -4.33 mV and 227 us at ff_hot (schematic).

## Model: f0 2 % high in the 2 MHz range, Q 10 to 19 % low
The model bench's first cut read f0_err +0.5 % and +2.0 % at tt (+2.35 % at ff_cold, 2 MHz range), always
high and growing with f0, and Q 3.56 and 3.18 against the transistors' 3.99 and 3.93 (extracted core, vctl
0.9 V). Scratch runs of the transistor filter with parts replaced found the causes, each then measured by a
block bench, none fitted to the filter. With both VCCS ideal (E and F sources) and no extracted capacitance
the model's inductance was still 1.5 % (1 MHz range) and 2.9 % (2 MHz) low even at 10 kHz, where no
capacitance counts: R6 returns its signal current into vcm, and the fixture drives vcm through 100 Ohm, so
L = C5 R2 R4 (R6 + Rcm) / R3; that alone moved f0 by -0.75 % and -1.5 %. Dropping the extracted wiring of the
two VCCS moved the transistors' f0 by +0.45 % and +0.77 %, while the block bench measured the schematic
VCCS: the bench now measures them as drawn, carved out of the extraction with their wiring. The model took
every gate line as AC ground, so a capacitor from a node to a line counted as capacitance to ground, while
the line follows its node 1.14 times (the replica's body effect), which drops a node's capacitance and adds
negative conductance: with the lines following, Q rose by 0.2 to 0.4. The bench's VCCS figures also folded
z's and y's shares of y into the x-current terms with the bench's 4 kOhm load: the two runs now separate them.
Result at tt: f0_err -0.14 % and +0.26 %, Q 3.90 and 3.67 against 3.99 and 3.93.
Tried and not kept: the unit end's admittance interpolated to each gate line's load in the filter (the bench
loads a line with one end; a second unit whose lines carry 1 pF more gave the slope). It raised Q to 3.94 and
3.81 but put f0 at -0.55 % and -1.9 %: the load counted every end and wire on a line at its full swing,
while inside a chain a line's ends and its wires to its own node are bootstrapped. Left: Q within 4 % (1 MHz range) and 5 to 8 % low (2 MHz) over the corners,
most in the 2 MHz range, from the lines' lag under their real load, which needs the lines as the model's own
nodes. A design point besides: a 100 Ohm source on vcm moves f0 by 1.5 % in the 2 MHz range, so the
datasheet's vcm source impedance matters.

## Bias cell below its 50 mV saturation budget: the floor diode and the level-shift sink
bias_sat_margin (dc_bias, least Vds - Vdsat of the bias cell's saturated devices at vctl 0.3, 0.9 and 1.5 V)
read -31.6 mV at ff_hot, -30.3 mV at ff_hot_lowv and 17.3 mV at ss_hot on the tuning floor's diode xmfd, and
16.9 mV at ss_cold_lowr on the converter's level-shift sink xmlb at vctl 1.5 V (`signoff sim
signoff/headroom.toml dc_bias --corner C`, schematic, commit bd30b02).

Cause. xmfd was a native diode (nfet_05v0_nvt 10/4 um) at Iref. A diode's Vds is its Vgs, and its Vdsat is
about Vgs - Vt, so its margin is about its Vt: -0.026 V at ff_hot, +0.014 V at ss_hot (Vgs 0.257 V, Vdsat
0.288 and 0.240 V; operating points of a copy of the deck). xmlb is an nb unit (Vdsat 0.17 to 0.25 V) under
pg, which the PMOS mirror's Vsg and its degeneration pull down to 0.19 V at vctl 1.5 V at ss_cold_lowr (pfet
Vt 1.17 V with body effect, 20 uA a side).

Attempts (dc_bias; margins in mV, Itune at vctl 0.3 V against the native floor's):

| Attempt | Change | ff_hot | ff_hot_lowv | ss_hot | ss_cold_lowr | Kept |
|---|---|---|---|---|---|---|
| none | commit bd30b02 | -31.6 (xmfd) | -30.3 (xmfd) | 17.3 (xmfd) | 16.9 (xmlb) | |
| 1 | xmfd longer (10/8 um) or shorter (2.5/1, 5/2 um), native | -68.6, -41.6, -33.3 | | -18.9 (10/8) | | no |
| 2 | floor unit xmf5 and diode xmfd lvt (nfet_01v8_lvt 10/4 um), diode's source on xrfl | 398 (xmfd), +9 % floor | 395 | 423 | 16.9 (xmlb), +12 % floor | no |
| 3 | 2 with xrfl 50 um; xmlb W/L 8/2 on a local 8/2 diode fed by a pb unit | 127.6 (xm5a) | 178.3 (xmf1) | 180.2 (xm5a) | 97.0 (xmlb) | yes |

Attempt 1 (operating points, ff_hot and ss_hot): a native's Vt falls both ways from L = 4 um (-0.041 V at
8 um, -0.068 V at 1 um), so no size of native diode reaches the budget; xrfl was not re-set, since it does
not enter the diode's own margin. Attempt 2: an lvt diode has 0.4 to 0.5 V of Vt in hand. The floor
Itune = 2 (Iref Rfl + Vgs(xmfd) - Vgs(xmf5))/Rc only needs the floor unit and its diode to match each
other, and the diode now sits on the resistor, its source near sf's floor level, so their body effect
cancels as well. Its lvt Vgs rises faster with current than the native's did, which raised the floor by
9 to 12 %; xrfl 60 to 50 um brings it back. Attempt 3 adds the sink: at an nb unit's gate voltage a wider
device only carries more current at the same Vdsat, so xmlb gets its own diode, four units' W/L at Iref,
for half the overdrive.

Kept: attempt 3, met at all seven headroom corners (least 97.0 mV, xmlb at ss_cold_lowr, vctl 1.5 V; 126.2
at ss_cold). Itune at vctl 0.3 V moves -0.9 to +3.8 % (ss_cold 6.29 against 6.13 uA, ff_cold_highr 6.41
against 6.17, ff_hot 13.54 against 13.60), at 0.9 V by 0.1 % or less and at 1.5 V not at all; the bias
cell draws one Iref more (idd +3.8 to +7.7 uA), and the pb line's pole moves from 25.1 to 24.0 kHz at
ff_hot. The level-shift sink and its diode are now in dc_bias's device list and dc_table's table.
The whole filter at ff_hot (`signoff sim signoff/kalma_gyrator.toml ac --corner ff_hot`, extracted core)
reads vc_1m 0.676 V, vc_2m 0.708 V, q_1m 3.796, q_2m 3.659, gain -0.42 dB, noise 84.6 and 99.7 uV, psrr_2m
4.35 dB, as CI's run of commit e632ea8 (0.676, 0.708, 3.796, 3.66, -0.42 dB, 84.6, 99.6 uV, 4.40 dB).

## Pull-down gate of VCCS A 109 mV above ground (three attempts, none kept)
gate_room (dc_table, schematic) reads 109.1 mV at ss_cold and 121.7 mV at ss_cold_lowr on VCCS A's class-AB
pull-down gate gp at n6's negative peak, and 130.4 mV at ss_hot on the follower output g5 below vdd
(commit 69be153; the buffer is unchanged since). gp = x - Vsg of the pull-down at its peak current, so the
room needs a lower Vsg at that current (a wider device; lvt is already the lowest-Vt PMOS, and 0.35 um its
shortest length) or a smaller peak.

Attempt 1, on a scratch copy of the cells (`signoff sim signoff/headroom.toml dc_table --corner ss_cold`):
pull-down 600 um (six W = 100 um devices) and its battery replica 150 um (xmr2 and a W = 50 um xmr2b), so
the quiescent current stays at four replica currents. gp of VCCS A rose from 109.1 to 129.6 mV (VCCS B's
143.0 mV), tuned at vctl 1.042 V, Q 4.94, sat_margin -14.6 mV (xmpa, unchanged in kind). 1.5 times the width
gave about 20 mV, near weak inversion's n Vt ln 1.5 at -20 C, so 150 mV wants about 2.3 times (900 um):
2.3 times the gate capacitance that the 10 uA battery and the 2.2 pF feed-forward must drive, and a
wider drawn buffer in layout/gic.tcl. Not kept. A smaller peak (less quiescent current or a lower fold
current at n6's negative peak) was not tried. g5 at ss_hot was not attempted.

Attempts 2 and 3, on scratch copies of the cells of commit ccc2e66 (`signoff sim signoff/headroom.toml
dc_table`, schematic), against that commit's 108.3 mV at ss_cold (VCCS A's gp; B's gp 123.2 mV) and 132.7 mV
at ss_hot (g5). At n6's negative peak the load current Vp/X is at its peak too, so the pull-down carries
nearly all of it; its Vsg falls about 49 mV for each factor e of current a width, and 41 mV wants 2.3 times
less current or 2.3 times the width.

- Attempt 2: the class-AB stage's quiescent current halved (xmls W = 20 um, battery 5 uA). gp fell to
  97.3 mV at ss_cold: the buffers' lower output conductance raised the schematic's Q from 4.88 to 5.26 and
  n6's swing from 165 to 174 mV, while at the peak the pull-up carries only Iq^2/Idn, so the pull-down's
  peak current hardly fell. Not kept.
- Attempt 3: a DC preload on each buffer's output x (VCCS A's NMOS fold units xmn8 to xmn10 drain x instead
  of dp, 30 uA; eight nb units sinking 40 uA on VCCS B's x), so the pull-up carries that part of the peak.
  gp rose by 6.5 mV to 114.8 mV at ss_cold (B's 129.9 mV), g5 by 1.7 mV to 134.4 mV at ss_hot; VCCS A's
  pull-up lost 77 mV of saturation margin at ss_cold (71.7 to -4.9 mV) and 31.5 mV at ss_hot (-105.7 to
  -137.2 mV), the device that overload_ratio already misses on. Not kept.

g5 at ss_hot is n5's peak plus a native replica's Vgs; n5 swings 1.118 times p at a = 2. Its levers are
not local to a cell: wider resistor segments (less overdrive, at the cost of the triode margin at ff_cold,
61 mV, where IM3 once failed), a lower vcm (a pin, and gp at ss_cold loses as much), or a smaller swing.
The table's swings are the schematic's (vout 167 mV peak at ss_cold, 156 mV at ss_hot, against 140 mV on
the extracted filter); at the extracted swing gp would read about 140 mV and g5 about 149 mV (an estimate
from the slopes, not run). What is left: the 2.3 times wider pull-down with its gate load, or another
output stage.

## VCCS A's cascode amplifier pair and trim source out of saturation (three attempts, none kept)
sat_margin's table also puts two devices of VCCS A below the budget that overload_ratio's attempts did not
touch: the PMOS cascode's amplifier pair xmpa (nfet_01v8 1/4) and the trim source xmtr (lvt 16/2). On the
cells of commit ccc2e66 (`signoff sim signoff/headroom.toml dc_table`, schematic) xmpa reads -62.6 mV at
ss_cold_lowr and xmtr -75.0 mV at ff_cold_highr, where the PMOS fold units read -35 to -45 mV too.

Causes. dn swings at f0 while yp stays quiet (the dn loop crosses near 0.5 MHz), so the pair's source
follows dn less a Vgs and yp sits at dn less the cascode's Vsg: xmpa's drain room is Vgs(xmpa) - Vsg(xmcp)
at the cascode's peak current, at vout's negative peak. A thin-oxide device's Vgs - Vdsat stays near its Vt
whatever its W/L (0.65 to 0.68 V at 5 uA for 1/4, 1/1 and 4/1, a one-device deck at 27 C), so the levers are
a higher-Vt pair or a lower cascode Vsg. xmtr's room is vdd - dn less its degeneration drop and Vdsat at dn's
upper peak; it carries more than a fold unit, so it is short by about 40 mV more than the units.

Attempts, on scratch copies (dc_table, schematic; ss_cold_lowr / ff_cold_highr):
1. xmpa and xmpb as thick-oxide nfet_g5v0d10v5 4/1: xmpa +170.4 mV, but its Vgs 60 mV higher at -20 C
   pushed the tail xmpt to -51.0 mV, and its larger gm raised the schematic's Q by 0.14 to 0.23. Not kept.
2. The trim source as two units in parallel, each 16/2 on its own 17.3 um resistor: xmtr +80.2 mV with
   attempt 1, +100.7 mV with attempt 3 at ff_cold_highr. It doubles the servo's trim gain (pm_servo) and the
   trim's supply path, and the servo's start copy would need a second unit; none of that was run.
3. The thick-oxide pair at 32/1 on a quarter tail (xmpt 1/4), near weak inversion, with attempt 2: xmpa
   +110.5 mV and the tail +47.8 mV at ss_cold_lowr; at ff_cold_highr the fold units -5.9 mV and the pull-up
   -51.2 mV (from -45 and -73, with 14 mV less swing). The least margin then sits in the fold units and
   VCCS A's pull-up, so the row still misses; the dn loop's margin, the noise of the thick pair and the
   servo were not run, and the change needs a redraw of the M row in `layout/gic.tcl` (thick-oxide spacing).
   Not kept in this cut: the row's worst device, the pull-up (overload_ratio's attempts), is unchanged by it.

## Supply rejection of 4.4 dB at 2 MHz: the tuning line nt
psrr_2m (ac: gain from vin over gain from a vdd ripple, both at f0, tuned, 2 MHz range, Q 4; vcm and vctl
held clean) read 4.40 dB at ff_hot and 4.60 dB at ff_cold on the extracted core (bar 5 dB; 5.33 at tt, 6.14
at ss_cold, 5.73 at ss_hot; commit e632ea8). The ripple at f0 reached vout at 0.574 V/V against 0.953 V/V
from vin.

Trace. A scratch copy of the cells gave every block its own supply net, all at vdd's DC (so the operating
point is the bench's), and an AC run rippled one net at a time: ff_hot, 2 MHz range, vctl 0.708 V and
2.0028 MHz, the tuned point of `signoff sim signoff/kalma_gyrator.toml ac --corner ff_hot`. The trace runs
the gic on its schematic, which reads 5.34 dB there (whole 0.562 V/V), against 4.40 dB extracted; without the
drawn wiring it peaks 4.5 % higher, at 2.09 MHz. The contributions add, as complex numbers, to the whole.
Magnitude at vout for 1 V of ripple, and the part in phase with the whole:

| Supply of | before: V/V | in phase, % | nt filtered: V/V | in phase, % |
|---|---|---|---|---|
| bias cell: tuning mirror (xm5, xm6, xrd5, xrd6) | 0.328 | 58 | 0.009 | 2 |
| bias cell: the pb line's MIM plate (xcp, xcq) | 0.542 | 37 | 0.418 | 72 |
| bias cell: tuning floor (xmfp) | 0.170 | 5 | 0.002 | -1 |
| bias cell: beta multiplier, start-up, level shift (xm3, xm4, xms1, xml) | 0.006 | 1 | 0.006 | 2 |
| VCCS A PMOS fold units | 8.927 | -912 | 8.878 | -1581 |
| VCCS A pf reference | 8.386 | 854 | 8.340 | 1477 |
| VCCS A trim source (xmtr) | 0.529 | -54 | 0.526 | -94 |
| offset servo | 0.507 | 52 | 0.504 | 90 |
| VCCS A PMOS cascode amplifier and its r line | 0.432 | 33 | 0.429 | 49 |
| VCCS A NMOS cascode amplifier and its rn line | 0.125 | 22 | 0.125 | 50 |
| VCCS A nf reference (xmpc) | 0.088 | 16 | 0.088 | 35 |
| VCCS A buffer | 0.299 | -20 | 0.302 | -25 |
| VCCS A pair | 0.066 | 10 | 0.066 | 22 |
| VCCS B buffer | 0.131 | -23 | 0.130 | -49 |
| VCCS B pair | 0.109 | 16 | 0.108 | 41 |
| level-shift followers (15 in the gic, 4 on Rq) | 0.017 | 3 | 0.017 | 6 |
| resistor units' switches, decode, C3's switch | 0.008 | 1 | 0.008 | 2 |
| folds with the pf reference | 0.541 | -58 | 0.538 | -104 |
| trim source with the servo | 0.022 | -2 | 0.022 | -3 |
| bias cell, all | 0.674 | 101 | 0.414 | 75 |
| whole | 0.562 at 45 deg | 100 | 0.243 at 36 deg | 100 |

The same runs read the bias lines. nt moved 148 mV per volt of ripple on the tuning mirror's supply, at 52
deg; the floor source (78 mV) and the pb plate (72 mV, through the floor) nearly cancel each other, so nt
carried 147 mV/V in all. The mirror's gate line pg follows vdd through the converter's local loop (xm5, the
follower xml, the 0.8 pF on pd), but lags it at 2 MHz: pg moves 0.97 - j0.21 V/V and the mirror's source s6
0.99 - j0.08, so xm6's Vsg carries 0.13 V/V in quadrature, which the nt diode turns into 148 mV/V. nt sets
every level-shift follower's sink, so every resistor gate moves together, and the units' gate-channel
capacitance puts that on every filter node: about 2.2 V at vout per volt on nt, which is 0.32 V/V of the
0.56 at vout, most of it in phase. pb, filtered against vdd by its MIM, follows vdd to within 1 % at
f0 (0.999 V/V at 0 deg in all); its plate's 0.42 V/V is cancelled by its loads' sources (both buffers'
batteries, the NMOS cascode's rn line) and is no error of the line. nb moves under 1 mV/V in all.
The largest pair inside the core, the PMOS folds against their pf reference, nets 0.54 V/V in near
quadrature to the whole.

Attempts, each judged by `signoff sim signoff/kalma_gyrator.toml ac --corner C` (extracted core):

| Attempt | Change in `bias` | psrr_2m ff_hot / ff_cold | psrr_1m ff_hot / ff_cold | q_2m ff_hot / ff_cold | noise_2m ff_hot / ff_cold, uV |
|---|---|---|---|---|---|
| none | commit 8c268a1 | 4.40 / 4.60 | 10.62 / 11.76 | 3.660 / 3.700 | 99.6 / 81.8 |
| 1 | nt low-pass: the diode on ntd, 100 kOhm to nt, 29 pF of NMOS capacitors on nt | 12.31 / 12.68 | 13.27 / 14.96 | 3.640 / 3.682 | 92.8 / 76.8 |
| 2 | as 1 with 50 kOhm and 58 pF (the same pole, half the impedance at f0) | 12.74 / 13.06 | 13.52 / 15.24 | 3.633 / 3.675 | 92.8 / 76.8 |
| 3 | no nt filter; pg tied to vdd by 10.3 pF of MIM, so that the mirror's gate follows its rail | 3.57 / 3.79 | 10.52 / 11.64 | 3.660 / 3.700 | 101.4 / 83.1 |

Attempt 1's other figures, against the run before it: ff_hot q_1m 3.803 (3.796), tune_vc 0.677 and 0.710 V
(0.676, 0.708), centre_gain_2m -0.47 dB (-0.42), noise_1m 83.3 uV (84.6); ff_cold q_1m 3.897 (3.890),
centre_gain_2m -0.35 dB (-0.30); ss_cold q_1m 4.126 (4.119), q_2m 4.208 (4.221), tune_vc 1.028 and 1.092 V
(1.027, 1.090), centre_gain_2m +0.59 dB (+0.62), noise_1m 57.4 and noise_2m 66.0 uV (58.0, 68.7), psrr_1m
15.20 and psrr_2m 13.82 dB (12.55, 6.14; the ss_cold figures before are CI's of commit e632ea8). q8_2m, the
stretch row, reads 6.89 at ff_hot (6.96), 7.06 at ff_cold (7.13) and 9.00 at ss_cold (9.07). The startup
bench at ss_cold reads ibias_ua = 3.83 (3.83 in CI), vos_mv -1.55 and settle_us 318. The core's own
bench (`signoff sim signoff/gic.toml gic_f0`, which takes its lines from the bias cell) reads gic_inv_q
-0.0238 at ss_cold (-0.0248, still short of -0.022) and -0.0002 at ff_hot (-0.0033). The trace with
attempt 1 (the table's right-hand columns, at its tuned point: vctl 0.710 V, 2.0021 MHz) reads 12.57 dB on
the schematic gic and leaves nt at 4.1 mV/V and the bias cell's own path at 0.01 V/V; what remains is the
core's, led by the folds' pair.

Q falls by 0.02 at the fast corners with the filter, and by 0.03 with attempt 2, whose impedance at f0 is
half: so it is not the filter's impedance that costs Q but the loss of what nt carried before. The followers'
sinks couple the node swing into nt, and that feedback had raised Q a little (inferred, not traced). Attempt 2
buys 0.4 dB for twice the capacitor area and more of that Q. Attempt 3 makes it worse: the MIM slows the local
loop more than it couples pg to vdd (pg 0.95 - j0.26 V/V), and nt's ripple grows to 178 mV/V (scratch trace).

The tuning response. vctl reached ntd with its first pole near 7.8 MHz (the bench's 10 kOhm source, ff_hot);
nt now has a pole at 50 kHz at ff_hot and 43 kHz at ss_cold (scratch AC of the whole filter, vctl to nt), a
time constant of 3.2 to 3.7 us. A tuning loop slow enough not to disturb the filter's band, with its crossover
at 2 to 5 kHz, loses 3 to 7 deg of margin to it.

Outcome: attempt 1 is kept (`cells/bias.spice`: xrnt, xcnt1 to xcnt4; the diode strings, xm6 and xct on
ntd). The noise on nt, 12 to 15 % of the 2 MHz range's band noise, is filtered with the ripple: noise_2m
falls by 6.8 uV at ff_hot and 2.8 uV at ss_cold.

## Matching: 27 of 30 samples at ss_cold, the bias core's mismatch
CI's run of commit 46806ff read the locked matching row at 27 of 30 (at least 28), f0 sigma 1.653 / 1.487 %
(1 MHz / 2 MHz range), extracted core; the bias cell's new devices had moved every sample's draw, and the
first sample read f0 -6.19 % and Q +13.7 % in the 1 MHz range.

Cause. A copy of the cells in which each block's subcircuit takes `mc_mm_switch=0` as a parameter (the
kit's devices read it by name, so a block's mismatch turns off inside it) ran the match bench on the
schematic at ss_cold, 12 samples, once with each block's mismatch alone. The rms of the samples' f0 and Q
deviations, against all blocks together (the sums of the parts agree with the whole within 0.4 % of f0):

| mismatch in | f0 1 MHz | Q 1 MHz | f0 2 MHz | Q 2 MHz |
|---|---|---|---|---|
| all cells | 2.01 % | 6.05 % | 1.69 % | 3.03 % |
| bias cell | 1.61 % | 5.03 % | 1.47 % | 3.11 % |
| level-shift followers | 0.30 % | 0.92 % | 0.27 % | 0.83 % |
| resistor units | 0.26 % | 0.74 % | 0.19 % | 0.57 % |
| VCCS A and B, buffers, servo | 0.21 % | 0.57 % | 0.21 % | 0.27 % |
| devices of the gic and top cells | 0.02 % | 0.12 % | 0.00 % | 0.01 % |

Within the bias cell the same switch on groups of devices put the first sample's -3.8 % of f0 on the
beta-multiplier core (xm1 to xm4): its Iref read 2.97 uA against 3.83 uA, -22 %, and nb 24 mV low. Nominal
runs with a source in series with each line, at the held vctl: 3 mV on nb moves f0 by 0.27 % and Q by
-0.8 %, 3 mV on pb by 0.04 %, 3 mV on nt by 1.7 % (nt is the tuning itself). The nb lever is VCCS A's own nb
units (its folds' local references and the cascode loops' bias: 3 mV there alone, +0.22 %), not the
followers' tails (+0.00 %). With 2/2 and 8/2 units and 0.1 V across Rb, an offset d between the core's
devices moved Iref by about 2 d / 0.1 V; the lvt mirror (10.9 mV um over 16 um^2, 2.7 mV) and M1 (1.7 mV)
set d. dc_bias over 20 samples at ss_cold: Iref sigma 12.5 %.

Fix. The core's devices keep their W/L on nine times the area (M1c and M2: 6/6; the PMOS mirror: 24/6), so
Iref keeps its inversion level and its spread over the corners (within 3.5 % of the old figure at the five
corners, Rb 16.5 um), and d falls by three. The nb line is now a copy: a third 24/6 PMOS into M1, the 2/2
nb unit, as a diode. Iref sigma 5.7 % over the same 20 samples, the rest being M1's and the copy's own
mismatch. The match bench on the schematic, 12 samples at ss_cold: f0 sigma 0.98 / 1.00 %, Q sigma
2.41 / 2.15 %, 12 of 12 inside the windows.

The first cut of the fix left the pb line on the core's 24/6 PMOS diode. Its units are 8/2, whose Vt is not
the diode's, and a pb unit carried 2 to 16 % more than Iref (dc_bias, iref_p_ua over iref_ua: 1.10 at tt,
1.02 at ss_cold, 1.09 at ss_hot, 1.11 at ff_cold, 1.16 at ff_hot; 0.98 to 0.99 before). CI's run of commit
ccc2e66 (extracted core) read matching 30 of 30, f0 sigma 0.84 / 0.74 % and Q sigma 1.83 / 1.61 %, but IM3
at ss_hot -38.47 dBc, against the locked -40 dBc. The pb line is now a copy as nb is: a 6/6 NMOS on the
core's gate (M8) into an 8/2 lvt PMOS diode (M9), the pb unit itself; a pb unit carries 0.999 to 1.021 of
Iref. With that, IM3 at ss_hot read -39.84 dBc (`signoff sim ... im3 --corner ss_hot`, extracted core),
where the cells of commit 05982ab, with the small core, read -40.16 dBc in the same run: the larger core's
Iref is 1.9 % higher at ss_hot (4.98 against 4.89 uA) and 3.5 % lower at ff_cold, a different temperature
and process drift at L = 6 um. At ss_hot VCCS A's pull-up sets IM3 (overload_ratio), and more fold current
takes its drain room. Rb went from 16.5 to 17.0 um: Iref 4.88, 3.57, 4.76, 5.23 and 7.04 uA at tt,
ss_cold, ss_hot, ff_cold and ff_hot; IM3 at ss_hot -40.25 dBc, and q_2m at ff_hot 3.669 (3.647 before).
CI's run of commit e7f9652 (these cells, extracted core; read from its 30 samples' logs, since the run's
values.csv was not yet written): matching 30 of 30 inside the windows, f0 sigma
0.88 / 0.76 % and Q sigma 2.39 / 2.01 % (1 MHz / 2 MHz range; the largest f0 deviation -2.19 %, the largest Q
+7.5 %), against 1.653 / 1.487 % and 27 of 30 on commit 46806ff.

## The 1 MHz range did not tune at fast transistors with high passives
At ff, 1.98 V, 85 C with high resistors and capacitors, a crossing of the specification's ranges that the
locked corners leave out, the 1 MHz range did not tune: the phase of vout/vin at 1.000 MHz was -1.434 rad
at vctl 0.3 V and -1.250 rad at 1.5 V. At ff, 1.98 V, -20 C with high passives it tuned at 1.055 V with
Q 7.86 (`signoff sim signoff/crossings.toml ac`, extracted core, cells of commit 9baea05).

Cause. In the 1 MHz range half of each of VCCS A's folds was switched off (9 of 18 PMOS units and 9 of 19
NMOS units), so that the folds' noise followed the range's signal current. The folds feed the class-AB
buffer's quiescent current first, and what is left runs the regulated cascodes. The quiescent current
follows the transistors: the translinear loop gives 2.6 to 4.6 times the battery's Ir over the corners
against its replicas' ratio of 4, while each fold unit copies Iref, which falls as the resistors rise. The
pull-up's quiescent current is worth 5.4 fold units at ss, 85 C with low passives and 10.0 units at ff,
85 C with high ones. Operating points on the schematic at vctl 0.9 V, 1 MHz range: at ff, 85 C with high
passives nine PMOS units gave 82.7 uA and the trim 9.3 uA against 91.7 uA in the pull-up, so the PMOS
cascode carried 0.32 uA and the NMOS cascode 0.55 uA (2.3 and 2.4 uA at -20 C). At the locked corners the
margin was thin too: 23.6 uA at tt and 13.9 uA at ff_cold. With its cascodes off, z no longer copies x's
current, and the simulated inductor is not the one designed.

Fix. Both folds keep every unit in both ranges; VCCS A has lost its range switches, their inverter and
its en pin. It then has one operating point in both ranges, the one that the 2 MHz range always had,
whose cascodes carry 65.6 uA (ff, -20 C, high passives) to 206 uA (ss, 85 C, low passives) on the same
schematic operating points. In the 1 MHz range the folds' noise power doubles: noise_1m reads 81.1 uV at
tt and 103.0 uV at ff_hot, against 67.9 and 82.6 uV before (limit 150 uV), and the supply current rises by
about 0.1 mA to the 2 MHz range's (1.217 mA at tt, largest over vctl). With the cascodes at four to
eight times their current, the 1 MHz range's Q fell by 0.2 to 0.35 at the locked corners (3.55 at ff_hot,
under 3.6; `signoff sim` ac runs of the extracted core with C3b as it was); which loss term moved was not
traced. C3b, switched across R3 in the 1 MHz range only, went from 12.2 to 19.5 um square (0.30 to 0.77 pF
at tt), which centres q_1m between 3.80 at ff_hot and 4.18 at ss_cold. At the two crossings the 1 MHz
range now tunes (vctl 1.220 and 0.943 V) and reads Q 4.68 and 4.75, beside q_2m 4.70 and 4.65 there: Q
follows the passives' corner in both ranges, and those rows stay listed in `signoff/pending`. The fix's
figures are from CI's run of commit 32b6ed4 (extracted core), its operating points from scratch operating
points of the schematic on the same cells.

What it cost at other crossings. At 1.62 V with low passives the 2 MHz range's PMOS cascode xmcp already
sat in triode at rest, and the 1 MHz range's now does too (13 mV into triode at ff, 85 C and 41 mV at ss,
85 C, against 86 and 39 mV beyond Vdsat with the half fold). The 1 MHz range's Q fell there from 3.52 to
3.33 (ff, 85 C) and from 3.14 to 2.99 (ss, 85 C); at ss, -20 C with low passives it rose from 3.40 to 3.43
(`signoff sim` of the ac bench at those corners, extracted core, cells of commits 26ba528 and 32b6ed4).
Those corners were below 3.6 before the change too and stay listed (`signoff/pending`,
the crossings rows, whose configuration now runs them). C3b's transmission gate was found weaker than sized: its channels sit near vcm,
and the operating point reads 3.9 kOhm on at tt but 67 kOhm at ss_cold, a pole near 3 MHz with 0.77 pF, so
C3b counts less at ss_cold. A gate five times wider read q_1m 0.16 higher at ss_cold and 0.01 to 0.02 lower
at tt and ff_hot (schematic, scratch cells), which would spread the 1 MHz range's Q further; it was not kept.

## Q of 3.33 at ff, 1.62 V, 85 C: VCCS A's PMOS cascode in triode (three attempts, none kept)

Failure. At ff, 1.62 V, 85 C with low resistors and capacitors (the locked ff_hot at the low supply,
ff_hot_lowv of `signoff/crossings.toml`) the whole filter reads q_1m 3.33 and q_2m 3.39 (`signoff run
signoff/crossings.toml` on commit 700f14f's cells, extracted core), below 3.6. The same run reads q_1m
4.47 at ss, 1.98 V, -20 C with high passives (ss_cold_highv), above 4.4: Q spreads over the supply and
the passives by more than the window, so a repair must raise Q at the hot, low-supply corners without
raising it at the cold, high-supply one.

Cause. The cascode references r and rn are an nb unit's current through poly, so vdd - dn grows with the
reference current (0.62 V at ff_hot_lowv against 0.49 V at tt) while z sits at vcm, 0.81 V at 1.62 V.
VCCS A's PMOS cascode xmcp (100 um) then has 0.21 V across it at 162 uA and sits 13 mV in triode at rest,
gm/gds 3.8 against 14 at ff_hot; at ss, 1.62 V, 85 C with low passives it sits 41 mV in triode, and the
PMOS cascode amplifier's tail xmpt 95 mV in triode at ff_hot_lowv (schematic operating points). Scratch
runs with one block at a time on a 1.98 V supply, its bias lines shifted with it (schematic, ff_hot_lowv,
with the 300 um cascode of attempt 1), split the low supply's loss: VCCS A on 1.98 V raised q_1m / q_2m by
0.35 / 0.18, of which its pair's mirror supply 0.12 / 0.11; VCCS B by 0.15 / 0.13, all of it its pair's
mirror supply; the level-shift followers by nothing. The cascode is one part; both pairs lose as much
again at the low supply.

Attempts (scratch copies of the cells). 1. xmcp 300 um as three 100 um devices (twelve fingers in the
core's layout, DRC clean): 68 mV beyond Vdsat at ff_hot_lowv and 31 mV at ss, 1.62 V, 85 C with low
passives, and the amplifier pair xmpa 80 mV beyond Vdsat at ss_cold against 10 (schematic operating
points). Extracted core (`signoff sim` of the ac bench): q_1m / q_2m 3.47 / 3.47 at ff_hot_lowv (+0.14 /
+0.08), 3.11 / 3.06 at ss, 1.62 V, 85 C, low passives, within 0.035 of before at the locked corners and at
ss_cold_highv (4.46 / 4.32); overload ratio 1.051 at ss_hot and 1.283 at ss_cold against 1.035 and 1.312
(dc_vccs, schematic). The headroom table (`signoff run signoff/headroom.toml`, schematic) read the
sat_margin row's xmpa cases met (35.4 mV at ss_cold against -8.8, 0.7 mV at ss_cold_lowr against -55.1),
but the pull-up xmup at x's peak at ff_cold_highr -109.3 mV against -90.2, a listed miss worse by a fifth:
the schematic's Q there rose from 5.51 to 5.56 and vout's peak from 214 to 223 mV. Not kept. 2. xmcp 400
um: q_1m / q_2m +0.03 / +0.02 over 300 um at ff_hot_lowv, and q_2m +0.02 at ss_cold_highv, the spread's
top (schematic ac). 3. The cascode references and fold moved (schematic ac, with attempt 1): r lower or
higher (xrr 80 or 105 um instead of 95) lowered Q at ff_hot_lowv by up to 0.12, since the PMOS fold
units and the cascode share the same 0.81 V; rn higher (xrrn 100 um) gained 0.01 / 0.02; the NMOS cascode
320 um wide lowered Q by 0.04 at every corner; the PMOS fold resistors 12 um instead of 17.3 with r raised
to match (the folds' margin kept, the cascode 140 mV beyond Vdsat) gained q_1m 0.09 and q_2m 0.02, at 3 %
more noise and with the trim source 22 mV nearer triode at ff_cold. A wider cascode amplifier pair (xmpa,
xmpb 2/4) raised Q by 0.05 to 0.1 at every corner alike. None brings ff_hot_lowv to 3.6; the rows stay
listed in `signoff/pending` (crossings rows), with the pairs' low-supply loss and the passives' spread.

## Q follows the passives' corner: 2.99 to 4.75 at the crossings (three attempts, none kept)

Failure. `signoff run signoff/crossings.toml` (extracted core, the cells of commit 32b6ed4) reads q_1m /
q_2m 4.68 / 4.70 and 4.75 / 4.65 at ff, 1.98 V with high resistors and capacitors (85 and -20 C), and
2.99 / 2.99 and 3.43 / 3.26 at ss, 1.62 V with low ones (85 and -20 C), against 3.6 to 4.4. The locked
corners pair slow transistors with high passives and fast ones with low; there the two corners' effects on
Q partly cancel (q_1m 3.80 to 4.18), and the crossings add them.

Cause, by scratch copies of the cells with one kind of element made ideal (schematic ac bench, tuned; the
passives' effect is Q at ss, 1.62 V, -20 C with high passives less Q with low ones, 0.87 / 1.08 on the
cells as they are). The capacitors alone (resistors high, capacitors low against both high) move Q by 0.61
/ 0.67, the resistors alone by 0.32 / 0.55. C3 and C3b as ideal capacitors at their tt values cut the
passives' effect to 0.12 / 0.52: C3 cancels losses that non-MIM capacitances set (VCCS B's input and the
wiring, against C5), but as a MIM plate it follows C5 rather than them. The bias cell's Rb as an ideal
resistor cuts it to 0.60 / 0.73, most of that through the VCCS pairs' tails (an ideal 160 uA: 0.68 /
0.79), whose current follows 1/Rb; the class-AB buffers' bias (0.87 / 0.97), the level-shift followers'
sinks (0.86 / 1.04), their compensation MIM (0.86 / 1.07) and the pairs' compensation (0.83 / 1.01) count
little. The kit's spread behind it: a 20 um MIM square reads 0.72 pF at ss, -20 C with low passives, 0.81
pF at tt and 0.91 pF at ss, -20 C with high ones, and Rb 14.5, 17.9 and 19.3 kOhm (scratch operating point
and ac runs).

Attempts (scratch copies, schematic ac bench at the locked corners and the six crossings; the schematic's
Q runs 0.4 to 0.9 above the drawn core's). 1. The VCCS pairs' tails on the tuning line nt (32 units, 169
uA at tt, tuned), so that their gm would follow the tuned MOS resistors: the span of Q over the eleven
corners fell from 2.47 / 2.07 to 2.16 / 1.61, but q_2m at ss_hot fell by 0.72, where the tuning current is
largest, which would cost the locked row there. 2. C3 and C3b as native MOS capacitors in series
(nfet_03v3_nvt 100/0.9 um, 24 and 6 pairs, the middle node to vdd through 1 MOhm; the pair's capacitance
moves 1.5 % over 0.66 to 0.96 V and 1.7 % over the transistors' corners): the passives' effect fell to
0.30 / 0.57 (ss, -20 C) and 0.21 / 0.46 (ff, 85 C), but the channels' junctions put about 1.3 pF on n4, and Q
at tt fell from 5.19 / 4.68 to 4.46 / 4.24. 3. The same with 33 and 9 pairs and C3b's transmission gate
five times wider, which brings tt back (5.28 / 4.84): over the eleven corners the span stays 2.37 / 2.00,
and over the five locked corners it grows from 0.30 / 0.51 to 1.47 / 0.69 (q_1m 6.09 at ff_cold, 4.62 at
ss_hot). With the passives' part gone the transistors' corner shows alone, and the locked rows would be
lost. None kept. What is left: a term that follows the transistors' corner as the MIM term does, or a C3
that follows both; neither was traced here. The rows stay listed in `signoff/pending`.

## IM3 of -40.0 dBc at ss, 1.62 V, 85 C with low passives, and q_1m above 4.4 at ss, 1.98 V

Failure. `signoff/crossings.toml` (the whole filter, extracted core, the cells of commit 32b6ed4; `signoff
sim` of its im3 and ac benches) read IM3 -39.97 dBc at ss, 1.62 V, 85 C with low resistors and capacitors
(ss_hot_lowrc: tones 52 mV peak at vout, Q 2.99), above the specification's -40 dBc, and q_1m 4.467 at ss,
1.98 V, -20 C and 4.3997 at ss, 1.98 V, 85 C with high passives (ss_cold_highv, ss_hot_highv), at or above
4.4. The locked ss_hot read IM3 -40.24 dBc. No configuration had run IM3 at a crossing or ss at 1.98 V
and 85 C; both now are rows of that configuration.

Cause of the IM3. On the schematic at ss_hot_lowrc the same test reads -36.51 dBc (Q 3.46; the schematic
has no wiring and a C3 trimmed for the drawn core). Scratch copies with one VCCS on a 1.98 V supply, its
pb line shifted with it, read -37.88 dBc with VCCS A (and its servo) raised and -38.66 dBc with VCCS B (Q
3.79 and 3.65), so both converters' room at the low supply counts. The headroom table's deck at that
crossing (140 mV-peak tone, schematic) put VCCS B's input pair 7.2 mV beyond Vdsat at the peak, and in VCCS
A the cascode amplifier's tail, the PMOS cascode, the pull-up and the amplifier pair 167, 106, 99 and 75 mV
into triode. Levers tried there (scratch cells, schematic im3): vdd - dn 5 % smaller (xrr 90 um), -36.68 dBc;
the cascode amplifier pair 2/4 um, -36.21; the pull-up and its replica doubled, -37.57; the pairs' mirror
degeneration from 1.8 to 0.47 kOhm, -40.75, and to 0.36 kOhm, -42.36 (Q +0.02 to +0.03). The mirror's
degeneration drop comes out of both pairs' drain room, and at this crossing, with the most pair current, it
is the term that costs the linearity.

Fix. The mirror resistors xrm3 and xrm4 are 2 um wide (0.36 kOhm) in both VCCS. The resistances here are
the kit model's at tt and 80 uA (an ngspice operating point); the cell's comment had given the 1 um
resistor as 1.8 kOhm, which the model does not bear out. On the extracted core, with
C3 as it was: IM3 -45.53 dBc at ss_hot_lowrc, -41.56 at ss_hot, -44.23 at ss_cold, -57.33 at tt, -47.81 at
ff_cold, -68.44 at ff_hot. The mirror's lower gain lowered Q by 0.07 to 0.11 at the locked corners (q_2m
3.600 at ff_hot), so C3c went from 26.2 to 27.5 um (28.4 um read q_2m 4.372 at ss_hot_highv and IM3 -40.49
dBc at ss_hot).

Cause of q_1m. In the 1 MHz range Q rises with the supply at slow transistors (+0.29 at -20 C and +0.28 at
85 C from 1.62 to 1.98 V, against +0.06 and +0.18 for q_2m), and C3b had been set to centre q_1m over the
five locked corners only. C3b's transmission gate accounts for little of it: an ideal 100 Ohm switch in its
place read q_1m 0.08 higher at ss_cold and 0.01 at ss_hot, and under 0.01 at both 1.98 V corners
(schematic ac, scratch cells). Fix: C3b from 19.5 to 16 um, which centres q_1m over the locked corners and
both slow corners at 1.98 V. At ff, 1.62 V, 85 C with low passives, a listed miss, q_1m moves from 3.330 to
3.246 with the whole change (2.5 % lower).

Result (CI's run of `make test` on commit 402a9de, extracted core): IM3 -44.98 dBc at ss_hot_lowrc and
-40.94 dBc at ss_hot, the locked corners' worst (-40.24 before); q_1m 3.674 (ff_hot) to 4.275
(ss_cold_highv) and q_2m 3.672 (ff_hot) to 4.301 (ss_hot_highv) over the locked corners and both slow
corners at 1.98 V; gic_inv_q -0.0245 at ss_cold (-0.0254 before); overload_ratio 1.050 and 1.334 at ss_hot
and ss_cold (1.035 and 1.312). The README's table has the rest.

Found by the same row and not mended here: IM3 at ff, 1.98 V with high passives, -26.76 dBc at -20 C and
-37.42 dBc at 85 C on the cells before (-27.00 and -37.53 on these cells, CI's run of this change). The
headroom table at ff, 1.98 V, -20 C with high passives (the same run, schematic, 212 mV-peak swing at Q
5.50) puts VCCS A's pull-up 87 mV into triode at x's positive peak and its trim source and PMOS fold units
79 and 45 mV into triode at the negative peak: the fold runs short of current where the constant-gm bias
gives the least reference current and the high capacitors the most signal current, at Q 4.5 to 4.7. No
attempt was made; the row is listed in `signoff/pending`.

## IM3 of -27.0 dBc at ff, 1.98 V, -20 C with high passives

Failure. `signoff/crossings.toml` (the whole filter, extracted core, the cells of commit 402a9de) read IM3
-27.00 dBc at ff, 1.98 V, -20 C with high resistors and capacitors (ff_cold_highr: tones 85.2 and 81.0 mV
peak at vout, Q 4.64) and -37.53 dBc at 85 C (ff_hot_highr), against the specification's -40 dBc; the row
stood in `signoff/pending` with no attempt.

Cause. A scratch copy of the im3 deck on the schematic at ff_cold_highr, vctl held at the schematic's tuned
0.949 V and the tones lowered to 59 mV so that vout carries 81 and 78 mV as the drawn filter does at 70 mV,
read -31.41 dBc. Its operating point: Iref 3.48 uA (4.9 uA at tt), a fold unit 7.0 uA, so the PMOS fold gave
134 uA with the trim source, while the pull-up's quiescent current was 68.5 uA, 4.9 times its battery's
reference (3.7 times at tt). Over the test the pull-up reached 134 uA: the PMOS cascode's current fell to
1.8 uA and dn fell 163 mV below its rest, so x's positive peaks were clipped (the NMOS cascode kept 18 uA).
The fold follows Iref, which the constant-gm bias makes least at fast transistors with high resistors; the
signal current follows the capacitors (X = 1/(w0 Ct) is least with high capacitors); the quiescent current
follows the transistors. This crossing takes all three at their worst, which the locked corners never pair.

Levers, in the same scratch deck (schematic, tones at 59 mV):

| Change in VCCS A | vout tones, mV peak | IM3 | PMOS cascode's least current |
|---|---|---|---|
| none (commit 402a9de) | 81.1 / 78.3 | -31.41 dBc | 1.8 uA |
| the class-AB battery from three pb units instead of four (quiescent 57 uA) | 79.0 / 78.9 | -40.40 dBc | 12.5 uA |
| three more units in each fold | 78.0 / 77.7 | -42.93 dBc | 20.7 uA |
| six more units in each fold | 76.9 / 77.1 | -49.41 dBc | 41.9 uA |

Six more units a fold (24 PMOS, 25 NMOS, the trim source still carrying the difference) read, on the
extracted core with C3 as it was, -45.51 dBc at ff_cold_highr and -46.45 dBc at ff_hot_highr, -42.35 dBc at
ss_hot and -48.91 dBc at ss_cold. The cascodes then carry half as much again at rest, since the buffer's
quiescent current takes a fixed part of the fold: in schematic operating points the PMOS cascode sat 57 mV
into triode at ff, 1.62 V, 85 C with low passives (12 mV before) and the cascode amplifier's pair xmpa 20 mV
into triode at ss_cold (10 mV beyond Vdsat before), both listed misses that this would have worsened. The
PMOS cascode is now 150 um wide and the native NMOS cascode three 80 um devices (the native's bins stop near
100 um), the same current density as before: yp, yn and both depths are back within 4 mV of the old cells'
at tt, ss_cold, ss_cold_lowr, ff_hot_lowv and ss_hot_lowrc (schematic operating points). A lower quiescent
current was not kept: it gains less, and the buffer cell is shared with VCCS B.

Q. The folds' current lowered Q by 0.004 (ss_cold) to 0.006 (ff_hot) in 1/Q (q_1m 3.551 and q_2m 3.587 at
ff_hot against 3.674 and 3.672, with C3 as it was and the old cascodes). Trims on the extracted core with
the final cascodes: C3c 28.8 um read q_1m 3.635 at ff_hot and q_2m 4.328 at ss, 1.98 V, 85 C; 29.2 um read
3.659 and 4.361. C3c is 29.0 um and C3b 16.3 um (16 um before): q_1m 3.657 at ff_hot and 4.338 at ss,
1.98 V, -20 C, q_2m 3.678 at ff_hot and 4.344 at ss, 1.98 V, 85 C (scratch runs of these cells).

Cost. The folds' noise grows with their current: the schematic's band noise at tt went from 78.6 to 86.6 uV
(1 MHz range) and at ff_hot from 100.0 to 111.7 uV (`doc/noise-budget.md`), and the supply current at tt
from 1.101 to 1.161 mA at vctl 0.9 V (schematic operating points).

Result (CI's run of `make test` on commit 1682aaa, extracted core): IM3 -45.07 dBc at ff_cold_highr and
-46.32 dBc at ff_hot_highr, -45.07 dBc at ss_hot_lowrc (-44.98 before) and -49.9 dBc or less at the other
crossings; at the locked corners -41.55 dBc at ss_hot (-40.94 before), -47.86 at ss_cold, -46.27 at ff_cold.
q_1m 3.656 (ff_hot) to 4.338 (ss_cold_highv), q_2m 3.678 (ff_hot) to 4.344 (ss_hot_highv) over the locked
corners and both slow corners at 1.98 V. The supply current at tt is 1.282 mA (1.217 before), the band noise
117.0 uV at ff_hot in the 1 MHz range (104.9 before), the supply rejection 9.98 dB at ff_hot in that range
(11.33 before). Listed rows: overload_ratio 1.129 and 1.433 at ss_hot and ss_cold (1.050 and 1.334 before);
the headroom table's least margins rise at six of its seven corners (the pull-up at ff_cold_highr from
-86.7 to +213.5 mV) and fall at ff_cold, from 3.0 to -1.8 mV in the trim source; gic_inv_q -0.0279 at
ss_cold (-0.0245 before), since C3 now also cancels the folds' loss at ff_hot; q_1m at ff, 1.62 V, 85 C
with low passives 3.155 (3.246 before). All stand in `signoff/pending`. The locked selectivity row
function_tt reads 19.12 dB (20.64 before, at least 18): its record, 40 to 50 us after power-up, is not yet
settled on these cells (the gain at f0 -0.64 dB, its two halves 2.07 dB apart, against +0.67 dB and 0.37 dB
on the cells of commit 402a9de, `signoff sim ... function --corner tt`); the same deck with its record at 80
to 90 us reads 20.53 dB, halves within 0.04 dB (scratch run). What settles more slowly was not traced.

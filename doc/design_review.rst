Design review
=============

The plan was reviewed twice before and during the first cut. Each finding below is a case that was worked
through the plan, with its severity, the fix, and the run or test that now covers it. Figures come from the
schematic (``signoff sim`` or the whole ``signoff run`` named in the row) unless a row says otherwise.
Rows that are still open stand in ``signoff/pending`` with their best figure.

Severity: *high* breaks a locked row at some corner, *medium* costs margin or hides a failure, *low* is a
budget item.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-1
     - Headroom at 1.62 V. At ss_cold with the nodes swinging 155 mV, PMOS Tsividis gates, the buffer's
       pull-up gate and the pair's tail run out of room, so tuning and IM3 fail.
     - high
     - Native NMOS resistors driven by level-shift followers, native pairs and pull-up, lvt PMOS pull-down,
       R3, R4, R6 and Rq as series units with mid-node followers. Headroom is the first budget.
     - ``benches/dc_table.py`` through ``signoff/headroom.toml`` at ss_cold, ss_cold_lowr and ff_hot;
       summary in ``doc/headroom.md``. Open. On the schematic, whose swings run 0 to 15 % above the
       extracted filter's, sat_margin misses at every corner of the table (VCCS A's pull-up at the hot and
       the high-resistor corners, its cascode amplifier pair at ss_cold and ss_cold_lowr; -8.8 to -128.2 mV)
       and gate_room at ss_cold (108.5 mV, A's pull-down gate), ss_cold_lowr (126.3 mV) and ss_hot (128.1 mV,
       g5) (CI's run of commit 32b6ed4). Both rows are listed in ``signoff/pending`` with three attempts each.
   * - DR-2
     - Shunt capacitance at n5 and the resistors' gate-channel capacitance lower Q to 3.2 to 3.6 and the
       centre gain by about 1 dB.
     - high
     - C5's bottom plate on n6. A capacitor across R3 adds -a C3/C5 to 1/Q_L and cancels the remaining
       loss as a capacitance ratio, so it holds over tuning and range.
     - ``q_1m``, ``q_2m``, ``centre_gain_2m`` at every corner. Met at every corner: q_1m 3.80 to 4.18, q_2m
       3.67 to 4.24, centre gain -0.42 to +0.64 dB (CI's run of commit 32b6ed4, extracted core). C3b,
       switched in for the 1 MHz range, trims the loss that differs between the ranges; n5's and n6's
       extracted capacitance are in FC-6. The model (``doc/model.md``) carries the loss terms (the
       followers' gain and lag, n5's shunt capacitance, C3's cancellation) and prints its Q beside the
       transistors'.
   * - DR-3
     - The noise budget left out VCCS A's input noise and undercounted the z devices, so 150 uV fails.
     - high
     - Budget re-derived per source. The ac bench logs the five largest ``.noise`` contributors at f0.
     - ``noise_1m``, ``noise_2m`` at every corner. Met: 81.1 and 77.6 uV at tt, 103.0 and 93.0 uV at ff_hot
       (CI's run of commit 32b6ed4, extracted core). Every source's share, by block and device, in
       ``doc/noise-budget.md`` (``benches/noise_shares.py``, ``tests/test_noise_shares.py``); the model
       sums each source's density times its transfer to the port and sweeps a from 1 to 4
       (``doc/model.md``).
   * - DR-4
     - VCCS A's current sets both Q (follower lag) and noise. A slow follower loop costs Q at ss_cold.
     - medium
     - More current in A's pair and buffer. The stability bench prints each loop's unity-gain frequency
       beside its margin.
     - ``pm_vccs_a``, ``pm_vccs_b``, ``pm_follower`` with ``fu_*`` printed. Met: A has 51.4 to 56.6 degrees
       at 54 to 96 MHz and B 55.5 to 61.5 degrees at 59 to 102 MHz, the current followers 88.9 degrees or
       more (CI's run of commit 32b6ed4, extracted core). The crossover is below the 300 MHz budget; the lag
       it adds is cancelled with the other loss terms by C3, and the q rows hold at every corner.
   * - DR-5
     - In the Q 8 mode at vctl = 1.5 V, ff_cold, follower output inductance can exceed the damping and the
       resonator oscillates, while a ring test at qsel = 0 passes.
     - high
     - The ring bench covers qsel 0 and 1, vctl 0.3 and 1.5 V, both ranges, from a supply ramp.
     - ``no_oscillation`` at every corner. Met: the least decay over the states is 58.8 dB at ss_cold and
       66.9 to 75.4 dB at the other corners (CI's run of commit 32b6ed4, extracted core). A floor on the
       tuning current keeps the state of lowest f0 (ss_hot, 2 MHz range, Q 8, vctl = 0.3 V) away from the
       offset servo's band.
   * - DR-6
     - A search whose target is out of reach ends at 1.5 V and passes the tuning row, and later benches
       measure an untuned filter. A failed ``meas`` keeps its old value.
     - high
     - ``benches/tune.inc`` checks that the target is bracketed by vctl 0.3 and 1.5 V, and every bench
       prints a failing figure if not. Vectors are reset before use. An unmeasurable mismatch sample
       prints ``in_window = 0``.
     - ``tests/test_tune.py`` (ngspice, targets inside and outside the range, both slopes),
       ``tests/test_ac.py`` (an unreachable range prints failing figures), ``tests/test_ring.py`` (a core
       away from vcm and a growing ringing read no decay), ``tests/test_match.py`` (an unmeasurable sample
       is outside), ``tests/test_im3.py`` and ``tests/test_function.py`` (untuned marker). Closed.
   * - DR-7
     - Planted fault 2 (C5 one unit short) is absorbed by tuning and moves no row.
     - medium
     - Plant R2 built with one unit too few (one of its two units, in the schematic and in the drawing, so
       LVS passes). The tuning restores f0 with every unit 1/sqrt(2) lower, so Q falls by that factor.
     - ``[[fault]]`` fault_r2_one_unit in ``signoff/kalma_gyrator.toml`` (``tests/faults/fault_r2_one_unit.patch``,
       fails ``spec:q_2m``): q_2m 2.79 at tt, 2.68 at ff_cold and 2.67 at ff_hot, and the tuning out of range
       at ss_cold and ss_hot (extracted core; caught in CI's run of commit 32b6ed4). The model reads R2 from the netlist: its Q falls from
       3.90 / 3.67 to 2.68 / 2.58 at tt (``doc/model.md``). Closed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - SR-1
     - The ss_cold table uses high resistors, which give the bias its smallest overdrive. Slow, cold, low
       supply with low resistors raises Vov by about 1.35 and the current by 1.8, and the current sources
       can leave saturation at the swing extremes.
     - medium
     - The DC table runs ss, 1.62 V, -20 C with low resistors as its own corner.
     - ``signoff/headroom.toml`` corner ss_cold_lowr. Fixed. The corner showed both VCCS input devices 21 mV into triode. The pair's mirror is now
       W/L = 32/1 um, and the least margin there is 66.1 mV. The same configuration runs ff, 1.62 V, 85 C
       and ff, 1.98 V, -20 C with high passives. Both fail in VCCS A's cascode amplifier and are listed.
   * - SR-2
     - A stability run in one range at one control voltage can miss the least margin. The buffer's load
       changes with the range and with vctl.
     - medium
     - Every loop is measured in both ranges, at the tuned point and at vctl 0.3 and 1.5 V, and the least
       margin of each loop group is printed with its state.
     - ``benches/stability.py``, six states at every corner. Fixed. The first run found VCCS A at 30 degrees in the 1 MHz range at vctl = 0.3 V, which a
       single 2 MHz run would have missed. A lead zero in the follower compensation brought it to 61.5
       degrees or more at every corner.
   * - SR-3
     - The Q budget left out the followers' finite loop gain. With gains 1 - dA and 1 - dB the added
       loss is a dA + (a + 1/a) dB, 4.5 d at a = 2, so 40 dB of loop gain costs 0.045 of 1/Q.
     - high
     - The term is in the Q budget. The C3 cancellation absorbs the part that is the same in both ranges.
     - ``q_1m``, ``q_2m`` and the stability bench's ``a0_*`` figures. Fixed another way. The followers' DC loop gain is 38 to 44 dB over the corners and
       crossings (``benches/dc_vccs.sp``, schematic, after the noise redesign), so the term is 0.03 to
       0.06 of 1/Q_L. It does not depend on f0 or the
       range, and neither does C3's -a C3/C5, which cancels it with the lag terms, so q_1m and q_2m are met
       at every corner. Its spread over the corners, about 0.03, is a large part of the Q spread. A
       regulated-cascode output on the pair is the way to shrink it and has not been tried.

Review of the first cut
-----------------------

The landed cells were read and simulated block by block (schematic; tt, and ss_cold where stated) by one
fresh reviewer. Each finding names the run that now covers it. Figures are from the schematic, from
``signoff sim`` runs of the benches named, on the cells of the commit named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - FC-1
     - Noise is current injected at n4 by VCCS A's class-A fold: 314 uV at tt (1 MHz range), 80 % of the
       output noise power from n4; a fold of 80 to 100 uA has about 4 pA/rtHz, 110 uV in the band.
     - high
     - Half the impedance level (Ct = C5 = 40.5 pF), resistor-degenerated fold units with local filtered
       references (every unit on in both ranges, CR-1), a class-AB buffer whose pull-down gate follows
       through a capacitor, bias-line capacitors that keep their value. The new plan went before one fresh
       reviewer first (PR-1 to PR-6 below).
     - ``noise_1m``, ``noise_2m`` (ac bench) at every corner. Met: 66.8 (ss_cold) to 103.0 uV (ff_hot) in the 1 MHz range and 66.1 to 93.0 uV in the 2 MHz range (CI's run of commit 32b6ed4, extracted core), under the 112 uV kept for extraction.
       Shares in ``doc/noise-budget.md``.
   * - FC-2
     - The tuning current has a 3.5 % sigma over 40 bias cells at ss_cold (the lvt vctl mirror 3.1 %);
       it moves every resistor together, 1.9 % of f0.
     - high
     - A degenerated PMOS mirror and native followers on vctl into a 34 kOhm converter resistor; the
       tuning current's sigma is near 1 %. A later run found the beta-multiplier core's own offset moving
       every fold together (Iref sigma 12.5 %); its devices now keep their W/L on nine times the area and
       the nb and pb lines are copies into diodes of the units' own size (``doc/design-notes.md``,
       "Matching: 27 of 30 samples at ss_cold").
     - ``benches/dc_bias.sp`` (own block bench, its tests in ``tests/test_dc_bias.py``), and the
       ``matching`` row with the own sigma rows ``f0_sigma_1m``, ``f0_sigma_2m`` at ss_cold. matching: 30 of
       30 at ss_cold, met; f0 sigma 0.64 / 0.69 % (own 1.25 %, met); Q sigma 1.93 / 1.57 % (own 4 %, met)
       (CI's run of commit 32b6ed4, extracted core). Closed.
   * - FC-3
     - A level-shift follower's shift has a 4.6 mV sigma against 168 mV of overdrive; the nine followers
       give 1.1 to 1.5 % of f0.
     - high
     - A symmetric follower: two native 10/4 units a side, a 1:1 lvt mirror of four 8/2 units a side.
     - ``benches/dc_lsfol.sp`` (own block bench, ``tests/test_dc_lsfol.py``) and the same matching rows.
       matching: 30 of 30 at ss_cold, f0 sigma 0.64 / 0.69 %, Q sigma 1.93 / 1.57 %, all met (CI's run of
       commit 32b6ed4, extracted core). Closed.
   * - FC-4
     - VCCS A's PMOS fold is nearly used up at the test level: 9.2 uA of 83 uA left at 140 mV peak, cut
       off at 196 mV; dc_vccs loaded x with half the real current.
     - high
     - Folds of 18 and 19 units of 10 uA (24 and 25 since CR-5) in both ranges, a class-AB output stage; dc_vccs loads A as the
       circuit does at 2 MHz.
     - Own row ``overload_ratio`` in ``signoff/blocks.toml`` (dc_vccs, VCCS A loaded as in the gic at 2 MHz, schematic): 1.816 at tt, 2.549 at ff_cold, 1.812 at ff_hot; 1.035 at ss_hot and 1.312 at ss_cold miss 1.5 (CI's run of commit 32b6ed4) and are listed with three attempts (``doc/design-notes.md``).
   * - FC-5
     - MOS capacitors biased below threshold: the servo's integrator was 0.88 pF instead of 4 pF, its loop
       had 37.6 to 39.6 degrees and no bench measured it; the pb line's pole sat near 200 kHz.
     - high
     - MIM integrator started from a replica of the trim source; every MOS capacitor now sits in
       inversion (its gate 0.5 V or more from its channel), stated beside it.
     - Own row ``pm_servo`` from the stability bench (servo group, both ranges, tuned and at vctl 0.3 and
       1.5 V). Met: 87.3 deg (ff_cold) or more (CI's run of commit 32b6ed4, extracted core). The startup bench prints ``settle_us``: vout within 2 mV of its final value 310 us after the supply ramp at tt, 333 us at ss_cold and 255 us at ff_hot, and ``vos_mv``, the output offset, -2.5, -1.8 and -4.5 mV (the same run, extracted core). The servo's start point was fixed to a copy of the trim source.
   * - FC-6
     - Q depends on n5's and n6's shunt capacitance once drawn: 4 Cp/C5 and 2 Cp/C5 in 1/Q.
     - medium
     - Placement at C5's top plate, C3 retrimmed from the extraction, n5 and n6 reported.
     - ``signoff/gic.toml``: DRC, LVS, extraction and the planted fault pass. Extracted n5 107 fF and n6 423 fF to vss; C3 retrimmed from them. The whole filter's q rows read 3.67 to 4.24 on the extracted core (met). The core's own row gic_inv_q reads -0.0254 at ss_cold against its -0.022 bound and is listed (CI's run of commit 32b6ed4).
   * - FC-7
     - Supply rejection at f0 about 12 dB (tt, 2 MHz range), printed nowhere.
     - medium
     - Printed by the ac bench in both ranges as own rows ``psrr_1m`` and ``psrr_2m``.
     - ``psrr_1m`` 11.7 (ff_hot) to 13.5 dB and ``psrr_2m`` 12.4 (ff_hot) to 13.2 dB, met (CI's run of
       commit 32b6ed4, extracted core). The 2 MHz range first read 4.4 dB at ff_hot; a trace found the
       tuning line nt as the largest path, and nt now has a low-pass (``doc/design-notes.md``,
       ``doc/noise-budget.md``).
   * - FC-8
     - IM3 margin 0.4 dB at ff_cold; extraction adds loss and swing.
     - high
     - -43 dBc at every corner on the schematic as the project's aim. The new impedance level first read
       -39.9 dBc at ff_cold: the MOS resistors near the edge of triode (``doc/design-notes.md``). R3, R4 and
       R6 are now four stages each.
     - ``im3`` at every corner. -56.4 at tt, -43.4 at ss_cold, -40.24 at ss_hot, -47.5 at ff_cold, -66.4 dBc
       at ff_hot (CI's run of commit 32b6ed4, extracted core): the locked -40 dBc is met, by 0.24 dB at
       ss_hot, where VCCS A's pull-up runs out of room (see FC-4); the -43 dBc aim is missed at ss_hot. The bias core's change first cost 1.7 dB there; Rb now sets Iref for it
       (``doc/design-notes.md``).

Review of the plan for the new current followers
------------------------------------------------

The change of impedance level and of VCCS A's output stage (FC-1) was put before one fresh reviewer, who
had only the specification and the plan. Findings and where they stand:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - PR-1
     - At ss_cold the class-AB pull-down needs its largest Vsg at its peak sink current while x is at its
       lowest: its gate would reach the floor and the buffer would clip.
     - high
     - Pull-down of four 100/0.35 um lvt devices (0.505 V at 90 uA, ss, -20 C); its gate follows the buffer's
       input through 2.2 pF, so the battery sets only its DC.
     - ``gate_room`` of the headroom table at every locked extreme corner and the crossings. 108.5 mV at
       ss_cold, 126.3 mV at ss_cold_lowr and 128.1 mV at ss_hot (CI's run of commit 32b6ed4): missed, listed
       with three attempts (``doc/headroom.md``, ``doc/design-notes.md``; the table runs on the schematic,
       whose swings are larger than the extracted filter's).
   * - PR-2
     - Fold headroom: vdd - dn near 0.45 V at 1.62 V must hold the degenerated PMOS fold and leave the
       pull-up and the cascode their Vdsat.
     - high
     - Degeneration drop 0.18 V, lvt units, dn's reference r made of the same resistor and line so that it
       tracks the drops.
     - ``sat_margin`` of the headroom table. Missed at every corner of the table (schematic, CI's run of
       commit 32b6ed4): VCCS A's pull-up and its cascode amplifier pair; listed with the attempts on each, and
       the table's caveat (``doc/headroom.md``). The bias cell meets its own row, bias_sat_margin.
   * - PR-3
     - The paper budget's noise factors are textbook ones; the kit's models give more thermal and flicker
       noise, so the 75 uV estimate is optimistic.
     - medium
     - The budget is read from ``.noise`` of the transistor circuit, not from the paper one.
     - ``noise_1m``, ``noise_2m`` at every corner, ``doc/noise-budget.md``. Met (see FC-1).
   * - PR-4
     - The constant-gm bias raises the fold current to about 135 uA at ss_cold with low resistors: noise and
       the fold's headroom are set there, not at tt.
     - medium
     - Headroom checked at ss_cold_lowr; noise at every corner.
     - ``sat_margin`` at ss_cold_lowr, noise rows. ``sat_margin`` -55.1 mV at ss_cold_lowr (A's cascode
       amplifier pair xmpa; CI's run of commit 32b6ed4), listed; noise met.
   * - PR-5
     - VCCS B carries 1.118 v(p)/X (``|1 + j/2|`` at a = 2), more than A's v(p)/X: its buffer must be sized for
       it, not for A's current.
     - medium
     - B's buffer is the same class-AB cell with its drains on the rails.
     - ``im3`` at every corner; B's devices in the headroom table (``margin_vccs_b_mv``). ``im3`` met at every corner (see FC-8); ``margin_vccs_b_mv`` 11.8 mV (ss_cold_lowr) to 243.6 mV, under 50 mV at five corners of the table (CI's run of commit 32b6ed4), listed under ``sat_margin``.
   * - PR-6
     - Smaller items: the pull-down's gate capacitance hangs on n6 through the coupling capacitor; the
       battery current must charge it; the 40.5 pF array's area; the f0 sigma budget of 1.3 % leaves little
       for the followers.
     - low
     - Coupling capacitor sized against the gate; battery 10 uA; C5 as stacked m3_1/m3_2 pairs (half the
       area); followers matched (FC-3).
     - ``pm_vccs_a`` (stability), the sigma rows of the matching run. ``pm_vccs_a`` 51.4 deg (ff_hot) or more (CI's run of commit 32b6ed4, extracted core); f0 sigma, see FC-2.

Corners beyond the locked ones
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - CR-1
     - At ff, 1.98 V, 85 C with high passives the 1 MHz range did not tune: its half folds starved VCCS A's
       cascodes.
     - high
     - Every fold unit on in both ranges; C3b 19.5 um.
     - ``signoff/crossings.toml``: both ranges tune; Q listed.
   * - CR-2
     - ff, 1.62 V, 85 C, low passives: Q 3.33 / 3.39; VCCS A's PMOS cascode in triode at rest, both pairs
       short of supply.
     - high
     - Open: a 300 um cascode (+0.14, +0.08) worsened sat_margin; not kept.
     - ``signoff/crossings.toml`` ff_hot_lowv; ``signoff/pending``.
   * - CR-3
     - Passives crossed against transistors: Q 2.99 to 4.75. A MIM C3 follows C5, not the fixed
       capacitances it cancels; tail currents follow 1/Rb.
     - high
     - Open: nt-biased tails, MOS C3 tried; the transistors' corner then spreads the locked rows.
     - ``signoff/crossings.toml``; ``signoff/pending``.
   * - CR-4
     - ss, 1.62 V, 85 C, low passives: IM3 -40.0 dBc, pairs' mirror drop; ss, 1.98 V, high passives: q_1m
       4.47 / 4.40.
     - medium
     - Mirror degeneration 0.36 kOhm; C3c 27.5, C3b 16 um (29.0 and 16.3 since CR-5).
     - ``signoff/crossings.toml`` im3 row, ss_hot_highv.
   * - CR-5
     - ff, 1.98 V, high passives: IM3 -27.0 / -37.5 dBc. The PMOS fold, at the least Iref, met the pull-up's
       peak at the most signal current; the cascode turned off.
     - high
     - Folds of 24 and 25 units, cascodes scaled with them; C3c 29.0, C3b 16.3 um.
     - ``signoff/crossings.toml`` im3 row at ff_cold_highr, ff_hot_highr.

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
       summary in ``docs/headroom.md``. Open. The locked corners keep 57.8 mV or more beyond Vdsat (ss_cold, ff_hot). At two crossings
       outside the locked set (ff_cold_highr, ff_hot_lowv) VCCS A's cascode amplifier leaves saturation,
       and A's pull-down gate has 101 mV of room at ss_cold. Listed in ``signoff/pending``.
   * - DR-2
     - Shunt capacitance at n5 and the resistors' gate-channel capacitance lower Q to 3.2 to 3.6 and the
       centre gain by about 1 dB.
     - high
     - C5's bottom plate on n6. A capacitor across R3 adds -a C3/C5 to 1/Q_L and cancels the remaining
       loss as a capacitance ratio, so it holds over tuning and range.
     - ``q_1m``, ``q_2m``, ``centre_gain_2m`` at every corner. Met at every corner. q_1m 3.82 to 4.15, q_2m 3.77 to 4.26, centre gain -0.80 to +0.12 dB.
       C3b, switched in for the 1 MHz range, trims the loss that differs between the ranges. n5's extracted
       capacitance waits for the layout.
   * - DR-3
     - The noise budget left out VCCS A's input noise and undercounted the z devices, so 150 uV fails.
     - high
     - Budget re-derived per source. The ac bench logs the five largest ``.noise`` contributors at f0.
     - ``noise_1m``, ``noise_2m`` at every corner. Open. 314 and 225 uV at tt, 405 uV at ff_hot. Listed with three attempts.
   * - DR-4
     - VCCS A's current sets both Q (follower lag) and noise. A slow follower loop costs Q at ss_cold.
     - medium
     - More current in A's pair and buffer. The stability bench prints each loop's unity-gain frequency
       beside its margin.
     - ``pm_vccs_a``, ``pm_vccs_b``, ``pm_follower`` with ``fu_*`` printed. Met. A has 61.5 to 69.4 degrees at 55 to 98 MHz and B 69.8 to 78.1 degrees. The crossover is
       below the 300 MHz budget; the lag it adds is cancelled with the other loss terms by C3, and the q rows
       hold at every corner.
   * - DR-5
     - In the Q 8 mode at vctl = 1.5 V, ff_cold, follower output inductance can exceed the damping and the
       resonator oscillates, while a ring test at qsel = 0 passes.
     - high
     - The ring bench covers qsel 0 and 1, vctl 0.3 and 1.5 V, both ranges, from a supply ramp.
     - ``no_oscillation`` at every corner. Met. The least decay is 22.9 dB (ss_hot, 2 MHz range, Q 8, vctl = 0.3 V), where f0 falls to
       0.78 MHz. A floor on the tuning current keeps that state away from the offset servo's band.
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
     - Plant R2 built from three units instead of four, which moves Q by 13 %.
     - The ``[[fault]]`` entry comes with the model. Not built yet, listed in ``signoff/pending``.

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
     - ``q_1m``, ``q_2m`` and the stability bench's ``a0_*`` figures. Fixed another way. The followers' DC loop gain is 32 to 35 dB over the corners
       (``benches/dc_vccs.sp``), so the term is 0.08 to 0.11 of 1/Q_L. It does not depend on f0 or the
       range, and neither does C3's -a C3/C5, which cancels it with the lag terms, so q_1m and q_2m are met
       at every corner. Its spread over the corners, about 0.03, is a large part of the Q spread. A
       regulated-cascode output on the pair is the way to shrink it and has not been tried.
   * - SR-4
     - VCCS A's output stage at the IM3 test's peak. In the gic at f0, n5 moves as p (1 + j/2), so R6 and C5
       each carry vp / (2 X) and x sources vp / X, about 80 uA at 140 mV and the slow corners' X; the block
       bench loaded x with 8 kOhm and 0.5 pF, a quarter of that at X = 1.97 kOhm. The class-AB buffer, the
       folds and the regulated cascodes must carry it with room.
     - medium
     - The block bench loads x and z as the gic does and bisects the tone level at which z's current reaches
       1 % THD; the project's row asks for 1.5 times the test level at every corner.
     - ``benches/dc_vccs.sp`` (``overload_ratio``, tests in ``tests/test_dc_vccs.py``), row ``overload_ratio``.
       Open: 1.79 at tt, 2.52 at ff_cold and 1.71 at ff_hot, 1.33 at ss_cold and 1.01 at ss_hot (0.84 at the
       crossing ff_hot_lowv). At the slow corners and the low supply the limit is the native pull-up's drain
       room: the PMOS regulated cascode holds dn 0.53 V below vdd at ss_hot, where the pull-up is 67 mV into
       triode at x's positive peak while both cascodes still carry 50 uA or more. With high resistors the
       PMOS fold's current runs out instead. Listed in ``signoff/pending``.

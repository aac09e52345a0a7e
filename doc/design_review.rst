Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second reading of the plan added three cases
(rows 11 to 13). The table keeps each failing case, its severity, the fix as
built, and the test or run that now covers it. Where a figure is quoted, it
comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - 1
     - The plan corrected AM-PM with the wrong sign. It assumed that low codes
       lead and gave segment 1 the earlier clock.
     - serious
     - Each segment's driver carries a designed delay, set by narrowing its
       first inverter (``slow`` in ``cells/drivers.sp``). On this circuit low
       codes lag, not lead, because the off cells' cascode channels add
       capacitance at low drain swing (row 11). Segment 1 takes the earliest
       clock and segment 4 the latest.
     - ``codes.pm_spread_deg`` at every corner
   * - 2
     - A 400 um cascode saturates at the class-E peak current, so the array
       acts as a current source.
     - serious
     - The cascode is 1836 um (612 fingers of 3 um) at L = 0.45 um. Its peak
       Vds in the on half is printed.
     - ``codes.cascode_vds_peak_v`` at every corner
   * - 3
     - Q = 20 passives cost more than the plan budgeted.
     - serious
     - The resonator is folded into the series arm at a loaded Q near 1. Each
       element, its value and its loss are given in ``benches/load.inc``. The
       network passed 74 % of the drain power to 50 ohm in a scratch AC run
       at 2.4 GHz with the planned 0.78 nH L_D. It was not run again with
       the 1.2 nH now used.
     - ``codes.pout_dbm`` and ``codes.de31_pct`` at ss_hot
   * - 4
     - The ballast made the switches wider and broke the driver power row.
     - serious
     - The lv switch width is set by driver power (734 um), and the ballast was
       cut to about a quarter of the finger's on-resistance (row 11 and the
       failure record).
     - ``codes.driver_mw`` at tt
   * - 5
     - Linearity over corners stays marginal, and a replica bias loop cannot
       help.
     - serious
     - No replica loop. Segment finger counts (11, 13, 21 and 36 fingers)
       were fitted to the transistor sweep at tt. The minimax fit over the four
       corners has not been done yet, so each corner's figure is recorded as an
       attempt.
     - ``codes.inl_pct_fs`` at every corner, attempts in ``doc/failures.rst``
   * - 6
     - Test mode had no "none" state and no current path for the forced 1 mA.
     - serious
     - ``seg[2:0]`` reads 0 for none. The testbench forces 1 mA only while
       ``seg`` is not 0, with 1 V of compliance. The post script checks
       ``seg`` in all five states and refuses a reading with ``seg`` at 0 or
       ``sense`` above 0.2 V.
     - ``testmode.ratio_error_pct``, 12 samples at every corner
   * - 7
     - Drain stress was not measured, and a test gate held at 0 V took the
       whole drain peak.
     - serious
     - Each test gate is two hv NMOS in series with the outer gate on
       ``vcas``. The drain and lv drain peaks are held by the project's own
       rows (3.3 V and 1.32 V).
     - rows ``drain_stress``, ``lv_stress``, ``step_stress`` and the stress
       run's two rows
   * - 8
     - With ``rfclk`` absent the receiver rests at its trip point and enabled
       cells conduct DC.
     - moderate
     - Usage rule in the README: ``code`` is 0, or test mode is held in reset,
       while ``rfclk`` is absent.
     - row ``idle_drain_current``: the receiver testbench's operating point
       at code 0 with the clock absent
   * - 9
     - The drawn array had no DRC or LVS.
     - moderate
     - Not built yet. The array layout and its configuration of kind analog
       stand in the pending list.
     - pending: ``array-layout``
   * - 10
     - CPU and CI time were undercounted.
     - moderate
     - The codes bench leaves ``ctrl`` out and drives ``en`` from kit
       standard-cell buffers. The step and test-mode testbenches keep ``ctrl``
       as transistors.
     - CI wall time in the README
   * - 11
     - Off cells' cascode channels load the drain. At low codes the channel
       of every off cascode joins the drain through the ballast.
     - serious
     - Confirmed by an AC run of the array alone (first sizing): with every
       cell off the drain sees 3.7 pF at 0.1 V and 0.84 pF at 2.5 V, and
       21 mS of loss through the 65 % ballast. The ballast was cut, the shunt
       capacitor reduced to 0.6 pF and L_D raised to 1.2 nH. Widths and delays
       are fitted on transistor sweeps, which include this admittance. The
       real-number model still has to carry it (pending: ``model``).
     - ``codes.inl_pct_fs`` and ``codes.pm_spread_deg`` at every corner
   * - 12
     - At ff and 85 C the lv switch drain may exceed 1.32 V, and no corner
       covers that die.
     - serious
     - A stress run at ff, 85 C, vdd 1.32 V and vpa 0.88 V, codes 31 and 24,
       is a testbench of its own. Its lv drain peak is held at 1.32 V by a row of
       the project's own and measures 1.16 V.
     - row ``lv_stress_fast_hot``
   * - 13
     - ``vcas`` carries RF current from the cascode channels and had no
       decoupling.
     - serious
     - The array decouples ``vcas`` to ``vss`` with 15 pF of cap_cmim and an
       hv MOS capacitor of 88 pF at 2.4 GHz. Every testbench feeds ``vcas`` through 5 ohm and 1 nH, the highest source
       impedance allowed. The README states it.
     - row ``vcas_ripple`` (at most 100 mV) at every corner

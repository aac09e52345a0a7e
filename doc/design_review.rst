Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second reading of the plan added three cases
(rows 11 to 13), and the review of the plan's second revision, which added the
switch-gate duty cycle and the overdrive regulator, added rows 14 to 18. The
review of the fourth revision (the drive chain, the joined macro and the
Doherty branch) and of the drawn leaves added rows 24 to 35, and a later
reading of the test mode and the usage rules added rows 36 and 37. Rows 19 to
23 belong to the review of the third revision and are not in this table yet.
The table keeps each failing case, its severity, the fix as built, and the
test or run that now covers it. Each quoted figure names whether it comes from
the schematic or the extracted array.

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
     - The cascode is 1833 um (611 fingers of 3 um) at L = 0.45 um. Its peak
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
     - The lv switch width is set by driver power (733 um), and the ballast was
       cut to 130 ohm a finger, under a tenth of the finger's on-resistance
       (row 11 and the failure records).
     - ``codes.driver_mw`` at tt
   * - 5
     - Linearity over corners stays marginal, and a replica bias loop cannot
       help.
     - serious
     - No replica loop on the cascode gates. The segment finger counts are
       fitted minimax over the four corners' transistor sweeps
       (``scripts/fit_fingers.py``). The fit cannot bring the slow corners'
       downward bow and ff_cold's upward bow both under 4 %, so the row stays
       pending with its attempts recorded.
     - ``codes.inl_pct_fs`` at every corner, attempts in ``doc/failures.rst``
   * - 6
     - Test mode had no "none" state and no current path for the forced 1 mA.
     - serious
     - ``seg[2:0]`` reads 0 for none. The testbench forces 1 mA with 1 V of
       compliance throughout test mode, and while ``seg`` is 0 the source
       sits at its compliance. The post script checks
       ``seg`` in all five states and refuses a reading with ``seg`` at 0,
       ``sense`` above 0.2 V, or ``force`` above 0.98 V, where the source no
       longer delivers 1 mA.
     - ``testmode.ratio_error_pct``, 12 samples at every corner; the logic
       testbench checks the five states, the wrap and the reset state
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
     - The array is drawn by ``scripts/array_layout.tcl`` from the kit's Magic
       generators and has its own configuration of kind analog with DRC, LVS,
       the extracted netlist and the segment-conductance row. Every testbench
       of ``signoff/bowdac.toml`` simulates the extracted array.
     - ``signoff run signoff/array.toml``, and its planted layout fault
   * - 10
     - CPU and CI time were undercounted.
     - moderate
     - The codes bench leaves ``ctrl`` out and drives ``en`` from kit
       standard-cell buffers. The step and test-mode testbenches keep ``ctrl``
       as transistors. The extracted array is simulated with each cell's
       parallel fingers merged (``scripts/merge_fingers.py``) and KLU, because
       finger by finger one code run took over 5 minutes.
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
       real-number model carries it as the off admittance of each cell,
       proportional to the cell's fingers.
     - ``codes.inl_pct_fs`` and ``codes.pm_spread_deg`` at every corner;
       ``codes.agreement_pct_fs``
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
     - The ``vcasdec`` block decouples ``vcas`` to ``vss`` with 15 pF of
       cap_cmim and an hv MOS capacitor of 88 pF at 2.4 GHz. Every testbench feeds ``vcas`` through 5 ohm and 1 nH, the highest source
       impedance allowed. The README states it.
     - row ``vcas_ripple`` (at most 100 mV) at every corner
   * - 14
     - A DC replica does not see the whole bow. At ss_cold the finger is only
       6.5 % weaker than at tt, yet the bow is 3.5 % of full scale deeper, and
       the first cut's switch gate was high for 57 to 60 % of the period at the
       slow corners.
     - serious
     - The switch-gate duty cycle is held to 50 +- 3 % at every corner by
       paired delay stages in ``drivers`` (row ``gate_duty``). The scratch run
       with ``vdrv`` fed from a bench supply at each corner's target level left
       9.6 to 15.3 % of full scale of bow and cost up to 4.5 dB of output, so
       ``odreg`` was not built. The widths are fitted minimax over the corners
       instead.
     - row ``gate_duty`` at every corner; the scratch run in the failure
       records; ``codes.inl_pct_fs`` at every corner
   * - 15
     - Regulating every corner down to ss_hot's strength costs output power
       that the budgets cannot buy back.
     - serious
     - No regulator is built, so no corner is regulated down. The finger was
       settled at ss_hot first: the ballast was cut and wider cascodes were
       tried and dropped (failure records). The array still reaches only about
       7 dBm at ss_hot, so the peak power row stays pending there.
     - ``codes.pout_dbm``, ``codes.de31_pct`` at ss_hot; ``codes.driver_mw``
       at tt
   * - 16
     - ``vdrv`` has no way down after a code step down, test-mode entry or a
       late ``vcas``.
     - serious
     - Not applicable as built. ``vdrv`` is tied to ``vdd`` in the core and
       carries no regulator or decoupling of its own, so it follows the
       supply. The net stays separate in the drawn array for a later
       regulator.
     - ``testmode.ratio_error_pct`` at every corner; ``step.settle_cycles``
   * - 17
     - A single-stage OTA cannot reach the pass device's off level.
     - moderate
     - Not applicable as built, because no regulator is built (row 14).
     - none, no OTA in the design
   * - 18
     - AC analysis cannot see the regulator loop at code 31.
     - moderate
     - Not applicable as built, because no regulator is built (row 14). The
       only feedback loop is the receiver's, shown by its AC loop gain and
       start-up.
     - ``receiver.phase_margin_deg``, ``receiver.startup_ns`` at every corner
   * - 24
     - A taper of 3 a stage back from the final inverter puts the NAND2 and
       the first inverter's pull-down under the kit's least width of 0.15 um,
       and the drawn wire on the driver nodes does not shrink with the
       devices.
     - serious
     - Every device is at least 0.15 um wide. The NAND2 and the first
       inverter keep their widths, because at the slow corners their nodes
       barely swing already and the trial taper stopped the chain there. The
       second inverter is tapered per segment (0.75, 0.75 and 0.7 of its
       width in segments 2 to 4), segment 2's clock offset was retuned, and
       the NAND2's enable pmos is drawn at 0.15 um. Driver and clock power
       misses the 10.5 mW target, with the three attempts and the power by
       net in the failure records.
     - ``codes.driver_mw`` at tt (11.41 mW) and ``drive.driver_mw``
       (5.24 mW); ``codes.pm_spread_deg`` and ``codes.duty_pct`` at every
       corner, CI run of commit 7c8e766
   * - 25
     - A decoupling capacitor lossy enough to damp the bond wire droops vdd
       during a switch-gate rise and moves the duty cycle.
     - serious
     - The decoupling is split. Each leaf holds 50 pF of short lv fingers
       that carry each cycle's charge and a damper of 150 pF behind 6.2 ohm
       of rppd, so the core has 100 pF and 300 pF behind 3.1 ohm. The codes
       testbench prints the ring on the vdd pin after the clock starts and
       the step testbench after each code step.
     - ``codes.duty_pct``, ``codes.vdd_start_mv`` and
       ``codes.vdd_ripple_mv`` at every corner and ``step.vdd_step_mv`` at
       tt with vdd through 1 nH and 0.2 ohm, CI run of commit 454b035;
       ``make ring`` (step at ss_cold)
   * - 26
     - The efficiency floor was computed on cells that no longer exist.
     - moderate
     - ``make losses`` runs on today's cells at tt and ss_hot, splits the
       width-scaled terms from the held ones and prints the floor
       (``scripts/loss_floor.py``). At ss_hot the optimum width is today's
       and allows 26.2 %, under the 30 % row.
     - ``make losses CORNER=tt`` and ``CORNER=ss_hot`` on commit 7c8e766's
       cells, recorded in the failure records
   * - 27
     - With a class-E main the Doherty crossover is not at one half of full
       amplitude, and the combiner's losses were not budgeted.
     - moderate
     - Not built yet. The Doherty branch is later work (``signoff/pending``,
       row ``doherty-peak-branch``).
     - none yet
   * - 28
     - The off peak branch's nonlinear drain capacitance adds
       corner-dependent phase to the main's codes.
     - moderate
     - Not built yet, with the Doherty branch.
     - none yet
   * - 29
     - Test mode with two branches needs a branch bit in ``seg``.
     - low
     - Not built yet, with the Doherty branch.
     - none yet
   * - 30
     - Joined as drawn, the drivers' vertical metal3 rail joins short vdd and
       vss to the array's vcas route.
     - serious
     - The drivers' rails now join on top-metal lanes beyond the array's
       ends, and the metal3 joins over the vcas route are gone. The leaves
       are still checked and extracted apart (``signoff/pending``, row
       ``core-layout``).
     - none yet
   * - 31
     - vdd and ``vdrv`` have no on-chip decoupling and are fed from one end,
       and the testbenches feed vdd ideally.
     - serious
     - Every testbench of the core and the drivers feeds vdd (``vdrv`` in the
       array's own) through 1 nH and 0.2 ohm. The decoupling of row 25 is
       drawn in both leaves, and ``vdrv`` and the drivers' rails are fed from
       both ends (0.58 ohm end to end, and at most 1.0 ohm from the pins to
       any driver). ``power.driver_mw`` waits for the joined core.
     - every codes row at every corner and ``drive.driver_mw``, CI run of
       commit 454b035
   * - 32
     - The links between the leaves are in no extraction.
     - serious
     - Not built yet (``signoff/pending``, row ``core-layout``).
     - none yet
   * - 33
     - The drain bus and the vss return are lossless in the
       capacitance-only extraction.
     - moderate
     - ``make rc-check`` runs code 31 with and without the wire resistance
       of the drain, vss and vcas. vss now also returns on a TopMetal2 band
       over the drain bus. The loss fell from 0.76 to 0.47 dB at tt over
       three attempts and misses the 0.1 dB aim (``signoff/pending``, row
       ``wire-resistance``).
     - ``make rc-check CORNER=tt`` and ``CORNER=ff_cold`` on commit 454b035,
       recorded in the failure records
   * - 34
     - The far cascode gates bounce more than the vcas ripple row reads at
       the pin, and the merged cascodes' gate resistance is not checked
       against the drawn gates.
     - moderate
     - vcas is strapped on Metal5 and both top metals and fed from both ends
       (8.5 to 0.37 ohm end to end). The merge wrote each cascode as one
       device with 37 ohm of gate resistance against 1.5 ohm for its drawn
       fingers, and now writes single fingers. ``make rc-check`` reads the
       ripple at the cascode gate farthest from the pin. In the capacitance
       extraction vcas is one node, so ``codes.vcas_ripple_mv`` reads every
       gate.
     - ``codes.vcas_ripple_mv`` at every corner, CI run of commit 454b035;
       the far gate in ``make rc-check``
   * - 35
     - The ck line is fed off-centre and reaches the upper strip only
       through the crossing, so the ck skew follows the code.
     - moderate
     - The clock tree sits under the lower strip's left end and feeds both
       strips as equal branches from the middle of the crossing. The Elmore
       estimate of the worst skew fell from 6.8 to 1.9 ps.
     - ``make skew`` on commit 7c8e766; ``codes.pm_spread_deg`` at every
       corner, CI run of commit 7c8e766
   * - 36
     - A tester's 0.5 pF on ``sense`` at 50 MHz left segment 1 up to 9.2 %
       off its ratio at ss_hot.
     - moderate
     - ``test_clk`` at most 20 MHz, ``sense`` read 40 ns after the edge.
     - ``testmode.ratio_error_pct``, every corner
   * - 37
     - The usage rules asked ``vss`` only to match ``vdd`` and gave the
       code-step settling no band.
     - moderate
     - ``vss`` must sit far below the ``vdd`` feed. Settling is read to 5 %
       of full scale.
     - ``step.settle_cycles`` at tt, none for ``vss``

Bowdac datasheet
================

Bowdac is a 5-bit digitally controlled class-E power-amplifier branch for a
2.4 GHz polar transmitter on IHP SG13G2. You feed it the 2.4 GHz carrier,
with the phase of the signal already on it, and a 5-bit amplitude code at up
to 600 MS/s. A bank of 31 switch cells then drives an off-chip load network
into 50 ohm, and the fundamental at the output follows the code on a straight
line without trim or predistortion. Peak output is about 10.6 dBm at the
typical corner.

Design
------

.. code-block:: text

                      drawn leaf clkrx    drawn leaf drivers                  drawn leaf array
    rfclk (50 ohm) -> clkrx ----------> clktree --ck--> drivers x31 -----> 31 cells -------------> drain -> off-chip load -> 50 ohm
                      self-biased       hold gate,      NAND2 and two      final inverter (vdrv),  |
                      inverter          ck driver       inverters a cell   lv switch, hv cascode,  +-- shunt (cap_cmim)
                                           ^               ^ en[30:0]      rppd ballast            +-- testgate -> force, sense
    code[4:0] ------------------------> ctrl (decoder, sequencer)                                  vcas -> vcasdec
    test_en, test_clk, test_rst_n --->   hold, tg_en, seg[2:0]

The code turns on a thermometer-coded set of the 31 cells, in segments of 8,
8, 8 and 7 cells. Each cell is an lv switch under an hv cascode on ``vcas``,
with an rppd ballast to the drain bus and its own final inverter. The cells of
segments 1 to 4 have 10, 15, 19 and 36 unit fingers. The steps between the
segments follow the class-E on-resistance equations, so that the falling
ratio of load to switch conductance at high codes is offset by larger cells
(segmented nonlinear sizing, after M. Hashemi et al., "A Highly Linear
Wideband Polar Class-E CMOS Digital Doherty Power Amplifier", IEEE Trans.
MTT, 2019, Section V-A). Each segment's driver also sets its clock offset,
which keeps the output phase within a few degrees over the codes.

The clock is received from 50 ohm by a self-biased inverter, gated by
``hold`` and fanned out to a NAND2 and a two-inverter taper per cell. The
switch gate is high for 48.1 to 52.4 % of the period at every corner.

The core is drawn as three leaves in Magic from the kit's device generators,
each checked for DRC and LVS and extracted on its own: the receiver, the
drivers with the clock tree, and the array with the shunt, the test gates and
the vcas decoupling. The array's cells of the four segments are interleaved
along a 10 um TopMetal1 drain bus, and each driver sits beside the cell it
feeds, in a strip above and a strip below the array. Every figure marked
"extracted" below comes from the whole core with all three leaves extracted.
The leaves are shown below in their planned places. They are not yet joined
into one layout, so the short wires between them are not extracted.

.. image:: plots/core_layout.png
   :width: 100 %

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - rfclk
     - input
     - 2.4 GHz carrier, 0 dBm from a 50 ohm source, AC-coupled on chip
   * - code[4:0]
     - input
     - amplitude code, binary, vdd levels
   * - test_en
     - input
     - test mode when high
   * - test_clk
     - input
     - tester clock of the segment sequencer
   * - test_rst_n
     - input
     - active-low reset of the sequencer
   * - seg[2:0]
     - output
     - segment that conducts in test mode, 0 when none does
   * - drain
     - inout
     - switch-bank output to the off-chip load network and its dc feed
   * - force, sense
     - inout
     - test pins, connected to ``drain`` through the test gates
   * - vdd
     - supply
     - driver, clock and logic supply
   * - vcas
     - bias
     - cascode and test-gate bias
   * - vss
     - ground
     - one ground for logic, drivers and the switch sources

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Drain supply vpa, through the dc-feed inductor
     - 0.72
     - 0.8
     - 0.88
     - V
   * - vcas
     -
     - 1.8
     -
     - V
   * - vcas source impedance
     -
     -
     - 5 ohm and 1 nH
     -
   * - vdd source impedance
     -
     -
     - 0.2 ohm and 1 nH
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - rfclk frequency
     -
     - 2.4
     -
     - GHz
   * - rfclk level into 50 ohm
     -
     - 0
     -
     - dBm
   * - Code rate
     -
     -
     - 600
     - MS/s
   * - test_clk
     -
     -
     - 20
     - MHz

The load network is off chip: a dc-feed inductor L_D of 1.2 nH from ``vpa``
to ``drain``, then a series arm of 2.61 nH and 4.14 pF and 1.93 pF across the
50 ohm port, each element at Q = 20. The drain sees about 16 ohm at 2.4 GHz.
The shunt capacitance of the class-E network is on chip (0.46 pF of
cap_cmim with the array's own drain capacitance).

Usage rules
-----------

- Keep ``code`` at 0, or hold test mode in reset, whenever ``rfclk`` is
  absent. Otherwise the receiver rests at its trip point and the enabled
  cells conduct DC from ``vpa`` through L_D.
- Change ``code`` once a code period. The code-to-``en`` path of the
  control logic closes within 1.0 ns at the slow corner, which leaves the
  rest of a 600 MS/s period to the drivers. The output settles to within
  5 % of full scale within 3 RF cycles of a code step. Within half an LSB, a
  full-scale fall takes longer than one 600 MS/s code period (4 RF cycles).
- Feed ``vcas`` through no more than 5 ohm and 1 nH. The cascodes exchange
  tens of mA with ``vcas`` every RF cycle, and about 100 pF of on-chip
  decoupling carries it.
- Feed ``vdd`` through no more than one bond wire (1 nH and 0.2 ohm). The
  on-chip decoupling carries each cycle's charge and damps the bond wire's
  ring. Every testbench takes ``vss`` as ideal. The switch current returns
  through ``vss``, so its impedance must be far below that of the ``vdd``
  feed. With ``vss`` on one bond wire like the ``vdd`` feed (1 nH and
  0.2 ohm), the output at code 31 falls below 9.5 dBm at tt and the curve
  bends beyond 4 % of full scale.

Supplies and decoupling
-----------------------

The drivers and the array each hold one decoupling cell
(``cells/supplydec.sp``), on ``vdd`` in the drivers and on ``vdrv`` in the
array, which the core ties to ``vdd``. Each cell has a low-loss part that
carries the charge of every RF cycle and a damper that takes the energy of
the bond wire's ring.

.. list-table::
   :header-rows: 1

   * - Part, one cell
     - Devices
     - Capacitance
     - Where it is drawn
   * - Low-loss
     - 390 lv nmos fingers of 10 um by 1 um (3900 um2 of gate)
     - 50 pF
     - drivers: along the outer edge of each strip; array: both ends of the
       cell rows
   * - Damper
     - 1170 such fingers behind 8 rppd in parallel (6.2 ohm)
     - 150 pF
     - drivers: beyond the upper strip; array: beside the vcas decoupling

The joined core therefore holds 100 pF of low-loss capacitance and 300 pF
behind 3.1 ohm, in 31200 um2 of gate oxide. With one bond wire the supply
impedance seen by the core peaks at 3.3 ohm near 417 MHz at tt (3.5 ohm at
ss_hot, 3.2 ohm at ff_cold) and is 0.68 ohm at 2.4 GHz, from an AC run of the
two cells' schematic with the bond wire (a scratch run). The gate oxide leaks
15 uA at tt and 54 uA at ff_cold.

``vdrv`` is strapped on Metal5 and both top metals along each row and fed at
both ends of the rows, 0.58 ohm end to end. The drivers' rails are fed from
top-metal lanes at both ends and every 4 to 15 um along each strip, at most
1.0 ohm from the pins to any driver. ``vcas`` is strapped the same way and
fed at both ends, 0.37 ohm end to end. ``vss`` returns on a TopMetal2 band
over the drain bus as well as on the rails (about 0.12 ohm from the switch
sources to the pin). These resistances are estimates from the kit's sheet
resistances or, for vss, from a resistance extraction. The testbenches
simulate the capacitance-only extraction, in which every supply net is
lossless.

``make rc-check`` extracts the array with wire resistance and runs code 31
with and without the resistance of the drain, vss and vcas. On commit 454b035
it lowers the output by 0.47 dB at tt (10.20 to 9.73 dBm, 36.9 to 32.7 %) and
by 0.44 dB at ff_cold (12.58 to 12.14 dBm). In that run vcas ripples by
149 mV at the pin and 377 mV at the cascode gate farthest from it at tt (211
and 544 mV at ff_cold), against the 100 mV of the vcas ripple row. The kit's
hv model already holds a gate-resistance offset for every finger, and the
extraction adds each finger's contact again, so these vcas figures read high.
The loss is over the 0.1 dB aimed at and is listed in ``signoff/pending``.

Test mode
~~~~~~~~~

Test mode reads each segment's conductance without an RF clock, so that you
can screen the array on a tester. Leave ``vpa`` open and raise ``test_en``.
``hold`` then forces the clock high, the decoder is bypassed, and no cell
conducts until the first rising edge of ``test_clk``. Each rising edge selects
the next segment (1, 2, 3, 4, then none). Force 1 mA into ``force`` and read
``sense`` under the tester conditions below, which the test-mode testbench
simulates at every corner. The segment's conductance is 1 mA over the sensed
voltage, and the four conductances stand in the ratio of the segments'
fingers (80, 120, 152 and 252). ``test_rst_n`` low, or any change of
``test_en``, returns the sequencer to none at once.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - ``test_clk``
     - at most 20 MHz
   * - Strobe on ``sense``
     - from 40 ns after the rising edge of ``test_clk`` to the next rising
       edge
   * - Load on ``sense``
     - at most 0.5 pF, at least 1 Mohm
   * - Force
     - 1 mA with at most 1 V of compliance, which may stay on while ``seg``
       is 0

While ``seg`` is 0 a force source that stays on sits at its compliance, and
``drain`` and ``sense`` rise until the test gates cut off. ``sense`` reaches
the drain through two 2 um hv devices in series, the inner one gated from
vdd, so segment 1 must pull the pin down from there. In the test-mode
testbench on commit eb524bd, ``sense`` stood at 0.30 to 0.63 V at the first
edge over the corners, and segment 1 came within 0.1 % of its reading 14 ns
after the edge at ff_cold and 22 to 28 ns after it at ss_hot. Read at 40 ns,
the worst segment of 12 mismatch samples was 0.84 % off its ratio (ss_hot),
against at most 5 %. An earlier strobe reads segment 1 high.

Electrical characteristics
--------------------------

Every figure below comes from the CI run of commit 454b035 (``signoff run``
on each configuration in ``.ci/run``), unless it names ``make ramp`` or
``make ring``, which ran on the same commit. The test-mode row comes from
``signoff sim signoff/bowdac.toml testmode`` at each corner on commit
eb524bd, and the CI run of commit 134a6b5 reproduced it. Min and max are
taken over the four corners of the table below, and typ is the
tt corner. The source column says what was simulated. "Extracted" means the
whole core with its three drawn leaves extracted, "extracted leaf" one leaf
alone in its own configuration, and "model" the real-number model fitted at
each corner. The test-mode and code-step testbenches also simulate ``ctrl``
as its synthesised netlist of standard cells, which is not extracted.

.. list-table::
   :header-rows: 1
   :widths: 20 10 14

   * - Corner
     - Process
     - vdd, vpa, temperature, passives
   * - tt
     - tt
     - 1.2 V, 0.8 V, 27 C, typical
   * - ss_hot
     - ss
     - 1.08 V, 0.72 V, 85 C, wcs
   * - ss_cold
     - ss
     - 1.08 V, 0.72 V, -40 C, wcs
   * - ff_cold
     - ff
     - 1.32 V, 0.88 V, -40 C, bcs

.. list-table::
   :header-rows: 1
   :widths: 26 16 8 8 8 8 12 14

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Output power
     - code 31, 50 ohm
     - 6.56
     - 10.58
     - 12.72
     - dBm
     - at least 9.5
     - extracted
   * - Drain efficiency
     - code 31
     - 28.5
     - 38.2
     - 44.3
     - %
     - at least 30
     - extracted
   * - Drain efficiency
     - code 16
     - 12.6
     - 20.3
     - 27.7
     - %
     - at least 20 (stretch)
     - extracted
   * - Amplitude deviation from the line through zero and full scale
     - codes 0, 4, 8 to 28, 31
     - 2.52
     - 2.52
     - 9.36
     - % of full scale
     - at most 4
     - extracted
   * - Amplitude deviation, every code
     - tt, ``make ramp``
     -
     - 2.52
     -
     - % of full scale
     -
     - extracted
   * - Output phase spread
     - codes 4 to 31
     - 6.2
     - 6.2
     - 12.5
     - degrees
     - at most 12
     - extracted
   * - Smallest code step over its ideal size
     - codes 0, 4, 8 to 28, 31
     - 0.61
     - 0.82
     - 0.82
     -
     - at least 0.5
     - extracted
   * - Smallest code step over its ideal size, every code
     - tt, ``make ramp``
     -
     - 0.75
     -
     -
     -
     - extracted
   * - Driver and clock power
     - code 31
     -
     - 11.59
     -
     - mW
     - at most 12
     - extracted
   * - Driver power, drivers and clock tree alone
     - code 31, ``drive``
     -
     - 5.38
     -
     - mW
     - at most 12
     - extracted leaf
   * - Switch-gate duty cycle
     - code 31
     - 48.1
     - 49.4
     - 52.4
     - %
     - 47 to 53
     - extracted
   * - Settling after a code step
     - through ``ctrl``, to within 5 % of full scale
     -
     - 3
     -
     - RF cycles
     - at most 8
     - extracted
   * - Test-mode segment conductance against its design ratio
     - worst of 12 mismatch samples, ``test_clk`` at 20 MHz, ``sense`` read
       40 ns after the edge into 0.5 pF and 1 Mohm
     - 0.35
     - 0.52
     - 0.84
     - %
     - at most 5
     - extracted
   * - Segment conductance of the array alone
     - worst of 12 mismatch samples
     - 0.38
     - 0.57
     - 0.87
     - %
     - at most 5
     - extracted leaf
   * - Receiver phase margin
     - in the core
     - 61.9
     - 67.9
     - 81.2
     - degrees
     - at least 45
     - extracted
   * - Receiver start-up
     - in the core, supply ramp to full swing
     - 89.2
     - 89.2
     - 95.8
     - ns
     - at most 1000
     - extracted
   * - Receiver phase margin
     - receiver alone, clock-tree input as load
     - 69.3
     - 70.8
     - 83.1
     - degrees
     - at least 45
     - extracted leaf
   * - Receiver start-up
     - receiver alone, supply ramp to full swing
     - 88.8
     - 89.6
     - 96.3
     - ns
     - at most 1000
     - extracted leaf
   * - Drain peak
     - every code
     - 1.26
     - 1.78
     - 2.24
     - V
     - at most 3.3
     - extracted
   * - lv switch drain peak
     - every code
     - 0.93
     - 1.00
     - 1.09
     - V
     - at most 1.32
     - extracted
   * - vcas ripple
     - peak to peak
     - 30
     - 37
     - 44
     - mV
     - at most 100
     - extracted
   * - vdd ripple at the pin
     - peak to peak, worst code
     - 5.5
     - 8.6
     - 12.7
     - mV
     -
     - extracted
   * - vdd ring after the clock starts
     - code 31, peak to peak over the first 8 cycles
     - 18.0
     - 24.0
     - 30.2
     - mV
     -
     - extracted
   * - vdd ring after a code step
     - peak to peak over 8 cycles, tt in CI, ss_cold by ``make ring``
     - 15.5
     - 22.5
     -
     - mV
     -
     - extracted
   * - Drain supply current
     - code 0, rfclk absent
     - 0.01
     - 15
     - 18
     - nA
     - at most 100000
     - extracted
   * - ACPR
     - 16 MHz OFDM-like, 8.1 dB PAPR
     - -36.8
     - -36.8
     - -32.8
     - dBc
     - at most -25
     - model
   * - Model against transistors
     - fundamental amplitude, every simulated code
     - 0.28
     - 0.47
     - 0.80
     - % of full scale
     - at most 3
     - model and extracted
   * - Model against transistors, every code
     - tt, ``make ramp``
     -
     - 0.50
     -
     - % of full scale
     -
     - model and extracted

Note that the output power and drain efficiency at code 31 miss their limits
at ss_hot (6.56 dBm, 28.5 %) and the output power at ss_cold (7.93 dBm), the
amplitude deviation misses at ss_hot (5.58 %), ss_cold (4.28 %) and ff_cold
(9.36 %), and the phase spread at ff_cold (12.5 degrees). The switch's
strength moves with process and temperature, and one fixed set of segment
widths cannot keep the curve straight at both ends of the range. A fast, hot
die at vdd 1.32 V and vpa 0.88 V keeps the lv switch drain at 1.07 V and the
drain at 2.02 V. The figures use the kit's multi-finger model for the lv
devices. Written as single fingers, as Magic extracts them, the core reads
about 0.4 dB less output and 2 mW more driver power at tt (see the failure
records).

Driver and clock power by block
-------------------------------

The table gives the power that each block draws from ``vdd`` at code 31 at
tt, on the extracted core. It comes from ``make power`` on commit 454b035, which
runs the codes testbench's deck with the three leaves on supplies of their
own, at codes 0, 8, 16, 24 and 31 (table in ``doc/power_tt.csv``). The clock
tree's figure is the drivers' supply at code 0, where every NAND holds its
output and only the ck line switches. Each segment's figure is the rise from
the code below it. Each leaf has an ideal supply of its own here, and the total,
11.62 mW, is within 0.3 % of the codes testbench's ``driver_mw`` (11.59 mW),
which feeds vdd through the bond wire. The clock tree's row rose from 0.80 to
0.88 mW with the decoupling, whose straps add 19 fF to the ck line and whose
gate oxide leaks about 9 uW in the drivers.

The crowbar rows give the part of each segment's final-inverter power that
flows straight from ``vdrv`` to ``vss`` while both devices of the final
inverter conduct. They are part of the final inverters' rows and are not
added to the total. ``make power`` measures them in a sixth run at code 31
with a 1 ps step, in a copy of the extracted array with a 0 V source on each
final inverter's pmos and nmos source. The nmos current is counted while the
switch gate rises and the pmos current while it falls. Note that the source
terminals also carry part of each device's own gate charge, so the figure
reads low. A scratch reading of the transistors' channel current (code 31 at
a 1 ps step, outside the project) gave 71 uW in all on the drive chain of
commit 7c8e766 against 41 uW from the source terminals, and 73 uW before the
drive chain was retuned. Either way the crowbar current is under 1.5 % of the final
inverters' power, and the slower input edge of the tapered second inverters
did not raise it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Block
     - Power, mW
     - Of it crowbar, mW
   * - clkrx
     - 0.25
     -
   * - Clock tree and ck line
     - 0.88
     -
   * - Segment 1 drivers
     - 1.03
     -
   * - Segment 2 drivers
     - 1.10
     -
   * - Segment 3 drivers
     - 1.25
     -
   * - Segment 4 drivers
     - 1.74
     -
   * - Segment 1 final inverters
     - 0.73
     - 0.008
   * - Segment 2 final inverters
     - 1.07
     - 0.006
   * - Segment 3 final inverters
     - 1.36
     - 0.009
   * - Segment 4 final inverters
     - 2.20
     - 0.016
   * - Total, at most 12
     - 11.62
     - 0.040

The drive chain's own stages (the NAND2 and two inverters of every cell) take
5.12 mW (5.04 mW before segment 1's first inverter was widened), against the 4.2 mW that the re-taper aimed at, and the total misses
its 10.5 mW target. About 2.5 mW of the drive chain goes into the ``dr``
nets, whose drawn wire (385 fF) and final-inverter gates (345 fF) no taper
can change (``doc/failures.rst``, "Drive chain power"). The drawn drivers
alone, with ck fed from standard cells and the array's final inverters as
their load, draw 5.38 mW at tt (``drive`` testbench of
``signoff/drivers.toml``, vdd through the bond wire, averaged over cycles 12
to 16).

The clock tree sits under the lower driver strip's left end. Its ck output
rises on metal5 beside the array's cells to the middle of the crossing
between the strips, and two equal branches of 29.5 um reach the two strips,
so the ck delay to a driver depends on its x alone. The line is 726 um long,
planned at about 145 fF at 0.2 fF/um, and extracts at 111.5 fF. The table
gives an Elmore estimate of the delay from the ck driver's output to the
NAND2 ck inputs, from the drivers of commit 7c8e766 extracted with wire
resistance (``make skew``, ``scripts/ck_skew.py``). It counts the NAND2
gates at 1.42 fF/um for the pmos and 1.69 fF/um for the nmos, and leaves out
the driver's own output resistance, which delays every input alike. The extraction places each
net's wire capacitance on four of its nodes, so the delay of a single driver
is coarse, while a scratch check on Magic's own distributed netlist gave the
same worst skew within 10 %. The earlier feed, at x = 21.5 um on the lower
strip with the upper strip fed through the crossing, is given for
comparison, from the same estimate on the layout of commit b9231f0. The last
row is ``make skew`` on commit 25a02e0, which drew the vdd decoupling and its
lanes. Metal5 straps that cross the ck line to the capacitor rows and the
lanes' fringe add 19 fF. Segment 1's wider first inverter, drawn later, does
not load ck.

.. list-table::
   :header-rows: 1
   :widths: 32 12 12 20 16

   * - ck feed
     - Planned, fF
     - Extracted, fF
     - Delay, ps
     - Worst skew, ps
   * - Lower strip at x = 21.5 um
     - 135
     - 92.1
     - 6.36 to 13.15
     - 6.79
   * - Both strips from the middle of the crossing
     - 145
     - 92.6
     - 5.58 to 7.52
     - 1.94
   * - The same, with the decoupling's top-metal lanes beside the strips
     - 145
     - 111.5
     - 6.14 to 8.31
     - 2.17

Real-number model
-----------------

``rtl/bowdac_model.sv`` is a SystemVerilog model of the whole branch with
real-valued outputs. It takes ``en[30:0]`` and ``hold`` and returns the
complex output at the 50 ohm port (``out_re``, ``out_im``, in volts of
amplitude) from the Norton equation of the cells:

.. math::

   v_{out} = V_0 e^{j\varphi_0}
   \frac{\sum_{on} g_k e^{j\theta_k}}
        {\sum_{on} g_k + \sum_{off} y_k + G_L + jB_L}

Each cell of segment k has the on conductance g_k, the drive phase theta_k
and the off admittance y_k, the channel and middle-node admittance that a
disabled cell leaves on the drain. With ``hold`` high the output is 0 and
``g_test`` returns the summed conductance of the enabled cells. The model
reads its parameters from a file (``bowdac_model.params``, one ``name value``
a line) and refuses a file with a name missing, repeated or unknown.

The codes testbench fits the parameters at each corner to its own sweep of
codes 0, 4, 8 to 28 and 31 on the extracted core, writes the file, and runs
the model in Icarus over the same codes. The fit has 9 free parameters
against 16 numbers in the table (amplitude and phase at the eight codes that
have an output). They are V_0, phi_0, one on conductance per finger, the
drive phases of segments 2 to 4 against segment 1, one off admittance per
finger (two numbers), and B_L. Every cell's g_k and y_k scale with its
fingers, and G_L is fixed at 1/16 S. The parameters are a fit, not measured
device values, and they differ strongly between corners.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Agreement (% of full scale)
     - ACPR (dBc)
     - Largest phase difference (degrees)
   * - tt
     - 0.47
     - -36.8
     - 1.7
   * - ss_hot
     - 0.28
     - -32.8
     - 2.2
   * - ss_cold
     - 0.49
     - -33.3
     - 3.1
   * - ff_cold
     - 0.80
     - -34.6
     - 3.6

Agreement and ACPR are the codes testbench's figures in the CI run above. The
phase differences were read from the same run's tables (``codes_table.csv``
in each corner's folder) and are not a figure of the testbench. The full ramp
at tt (``make ramp``, table in ``doc/ramp_tt.csv``) compares the model,
fitted to the nine CI codes alone, with all 32 codes of the extracted core,
and agrees within 0.50 % of full scale (``make ramp`` on commit 454b035).

The ACPR run quantises a 16 MHz OFDM-like signal with 8.1 dB PAPR (QPSK on
50 subcarriers at 312.5 kHz, clipped and filtered, seed 1) to codes at
600 MS/s, with the peak at code 31 and the phase taken as ideal. The codes go
through ``ctrl`` and the model in Icarus, with the AM and PM tables
uncorrected, and the worse adjacent channel (16 MHz wide at 20 MHz offset)
is given. The quantisation alone limits the ACPR to about -48 dBc.

Control logic
-------------

``ctrl`` is synthesisable SystemVerilog, mapped onto the kit's standard cells.
Its timing closes through the kit's stock OpenROAD flow at the slow and fast
Liberty corners with a 5 % on-chip-variation derate.

.. list-table::
   :header-rows: 1
   :widths: 50 15 20

   * - Figure
     - Value
     - Limit
   * - Logic testbench failures
     - 0
     - 0
   * - Checks made
     - 289
     - at least 100
   * - Unknown outputs after reset (RTL and gate-level netlist)
     - 0
     - 0
   * - Routing violations
     - 0
     - 0
   * - Worst setup slack, slow corner
     - 0.036 ns
     - at least 0
   * - Worst hold slack, fast corner
     - 0.079 ns
     - at least 0
   * - Derate
     - 5 %
     - at least 5 %

The constraints clock ``test_clk`` at 50 MHz and give the code-to-``en``
path 1.0 ns of the 1.667 ns code period, with the rest left to the drivers.
The worst setup path runs from ``code[4]`` to ``en[12]``. The logic testbench
drives every code, steps the sequencer through its five states and checks
``en``, ``seg``, ``hold``, ``tg_en`` and the model's output and test-mode
conductance, together with the wrap and the clears on ``test_rst_n`` and
``test_en``.

Plots
-----

Amplitude and phase against code at the four corners, the extracted core
(markers) beside the model fitted at each corner (lines), and the full ramp at
tt:

.. image:: plots/amplitude_phase.png

Drain efficiency against code:

.. image:: plots/efficiency.png

Spectrum of the 16 MHz OFDM-like signal through the model at each corner,
with the main and adjacent channels shaded:

.. image:: plots/acpr_spectrum.png

The vdd pin after the clock starts at code 31 (codes testbench) and through
the code steps (step testbench), at tt and ss_cold, with vdd through one bond
wire:

.. image:: plots/supply_ring.png

Every plot is drawn by ``scripts/plots.py`` (``make plots``) from the
folders of the CI run named in the tables above, from the ramp table, from
the step run of ``make ring`` and from the drawn leaves, and each says so in
its footer.

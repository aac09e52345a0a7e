Design failures
===============

Each entry gives what failed, its cause and its fix, with the run that showed
it. The first scratch runs drove the switch array and the load from ideal
clock edges (30 ps) in place of ``clkrx`` and ``clktree``. Later scratch runs
used the codes testbench's deck on copies of the cells with their sizes as
parameters. Scratch runs are not part of the project, so their figures cannot
be reproduced from it. Every other figure comes from ``signoff sim``,
``signoff run`` or a make target as named, from the schematic or from the
extracted array as stated.

Ballast at 65 % of the cell on-resistance
-----------------------------------------

With the planned sizing (500 um of lv switch, 1200 um of cascode and an rppd
ballast of 1.35 kohm a finger, about 8 ohm for the whole array), code 31 gave
5.5 dBm and 14 % drain efficiency at tt (scratch run, ideal clock). The drain
rested at 0.5 V through the on half, so the switch dropped most of the
supply. The cause is the on-resistance itself: at R_L/R_on near 2 the
conduction loss alone takes a third of the power, and the ballast also turns
the off cells' cascode channel capacitance into a lossy load (21 mS at a drain
of 0.1 V, from an AC run of the array alone).

The ballast was cut to about a quarter of a finger's on-resistance (rppd
1 um by 1.5 um, 460 ohm a finger) and the switch and cascode were widened.
Corner-flat on-resistance, which the ballast was meant to give, is therefore
mostly lost, and linearity over corners is left to the segment fit.

Drain capacitance above C_D
---------------------------

With every cell off, the array alone loads the drain with 3.7 pF at 0.1 V and
3.1 pF at 0.8 V, against a C_D of 2.84 pF for R_L = 16 ohm. The off cells'
cascodes conduct at low drain voltage and join their channels to the drain.
Above about 1.1 V they cut off and the array shows 0.84 pF. The shunt
capacitor was cut from the planned 1.4 pF to 0.6 pF and L_D raised from
0.78 nH to 1.2 nH, the best of a scratch sweep of L_D (0.78 to 1.8 nH) and
added shunt capacitance (0 to 1.8 pF) at code 31.

Driver power
------------

With 3.2 um lv fingers (about 980 um in all) the drivers drew 13.1 mW at code
31 without the clock path (scratch run, ideal clock), over the 12 mW of the
specification. The lv finger was narrowed to 1.2 um and the final inverter
taper set near 3.

Driver chain too slow at the slow corners
-----------------------------------------

A first driver chain had a fixed NAND2 (0.6 um PMOS) in every cell and the
segment delay capacitor on the NAND output. At ss_hot and ss_cold the NAND
output did not finish its edges within half a period, the following stages
never reached the rails and the switch gate stayed high for 70 to 100 % of the
period. The codes testbench then refused to measure (``code 31 has not
settled``) at ss_hot and ss_cold. The NAND was scaled with the cell and the
delay capacitor moved to the first inverter's output. With an ideal clock the
switch gate is on for 51 to 54 % of the period at every corner.

Delay capacitors cost driver power
----------------------------------

Segment offsets first came from cap_cmim delay capacitors on the first
inverter's output (2.2, 7.3, 13.5 and 26.5 fF for segments 1 to 4). They
brought the phase spread at tt from 11.8 to 3.5 degrees, but the drivers then
drew 12.42 mW at tt, over the 12 mW limit (``signoff sim signoff/bowdac.toml
codes --corner tt``, schematic). Narrowing each segment's first inverter
instead (``slow`` of 1, 1.37, 1.46 and 1.56, no capacitors) cost nothing
(10.94 mW) but left 9.6 degrees of spread, because the narrower inverter also
unloads the NAND before it. The drivers now combine the narrowing with smaller
capacitors (2.2, 4.1, 7.3 and 13 fF).

MOS decoupling capacitor
------------------------

The vcas node first had 15 pF of cap_cmim, and the codes testbench showed
298 mV peak to peak on vcas at code 31, tt. A 1200 um by 10 um hv NMOS added
as a decoupling capacitor changed nothing, because its channel resistance
(several ohms) cut it off at 2.4 GHz. One instance of 20000 um with 400 fingers
showed only 38 fF at 2.4 GHz in an AC run, against 93 pF at 1 MHz. The
capacitor is now 200 copies (``m``) of a 100 um by 1 um device in 10 um fingers,
88 pF at 2.4 GHz, and the ripple is 39 mV.

Settling at ss_cold
-------------------

With 12 cycles a code run, code 31 at ss_cold still drifted by 0.95 % of full
scale between the last two three-cycle windows, and the codes testbench
refused it. The receiver's bias network (0.22 pF and 20 kohm, 4.4 ns) is the
slowest element. The runs were set to 20 cycles, about 50 s of CPU a code.
The drawn drivers later needed 32 cycles (see "Wire load on the narrow
drivers").

Test-mode reading with no segment on
------------------------------------

The test-mode post script first refused a run whose ``sense`` read above
10 mV while ``seg`` was 0. Some mismatch samples read up to 10.8 mV there,
and others down to -14 mV. No current is forced in that state and ``vpa`` is
open, so the drain only holds the charge left from the state before: the
reading says nothing about whether a cell conducts. The check was removed.
That no cell is enabled while ``seg`` reads 0 is checked on ``en`` in the
Icarus testbench of ``ctrl`` (``tests/cases/ctrl_tb.sv``), and the sensed
conductance is still refused above 0.2 V in every segment state.

AM-PM sign
----------

The plan expected low codes to lead, so that segment 4 would take the earlier
clock. On this circuit low codes lag at tt, because the off cells' cascode
channel capacitance makes the load more capacitive at low drain swing.
Segment 1 takes the earliest clock instead, and segment 4 the latest.

Switch-gate duty cycle at the slow corners
------------------------------------------

The first-cut drivers held the switch gate high for 52.5 % of the period at
tt, 58.9 % at ss_hot and 60.3 % at ss_cold (``signoff sim signoff/bowdac.toml
codes`` at each corner, schematic, figure ``duty_pct``). A scratch run that
probed every stage at ss_cold showed the cause. Each slower segment took its
delay from one stage, a first inverter narrowed and loaded with a capacitor.
At ss_cold that stage no longer completed its swing (0.18 to 0.99 V in
segment 4), its slow falling edge stretched the high time, and the gate of
segment 4 was high for 59.5 % against 53.6 % in segment 1.

The delay now comes from two stages that slow down alike. The NAND2 is
narrowed by the segment's factor squared and the first inverter by the
factor, so the NAND's rise pairs with the inverter's fall and the errors
cancel. No delay capacitor is left. The ck driver and the first inverter's
NMOS set the centre. The duty cycle is a row of the project's own
(``gate_duty``, 47 to 53 %). The final inverters' edges were not made faster,
because the extracted array already draws 11.7 mW of driver power at tt
against the 12 mW limit.

Holding the duty cycle costs output power at the slow corners, where a long
on time had made up for the weak switch. In scratch runs at code 31, ss_hot
gave 7.87 dBm at a 58 % duty cycle, 7.61 dBm at about 52 % and 6.92 dBm at
about 49 %. This is most of the drop in peak power at ss_hot from attempt 1
to attempt 3 below.

Drain network retune
--------------------

The first cut turns the switch on with the drain at 0.87 V at tt (0.94 V at
ss_hot). Scratch runs at code 31 (the codes testbench deck on parameterised
copies of the cells, outside the project) moved the load toward zero-voltage
turn-on. A smaller L_D lowered the drain voltage at turn-on but raised the
drain's lowest level and lost efficiency, because the switch, about 4.5 ohm in
all at ss_hot against R_L = 16 ohm, cannot carry the larger circulating
current.

.. list-table::
   :header-rows: 1

   * - L_D
     - Drain at turn-on, tt
     - Drain efficiency, tt
     - Drain efficiency, ss_hot
   * - 1.2 nH
     - 0.87 V
     - 32.9 %
     - 26.4 %
   * - 0.9 nH
     - 0.75 V
     - 31.7 %
     - 25.4 %
   * - 0.75 nH
     - 0.67 V
     - 29.3 %
     - 23.5 %
   * - 0.6 nH
     - 0.61 V
     - 24.3 %
     - 19.4 %

Leaving out the 0.6 pF shunt lost 3 to 5 points more at each L_D. R_L of
14 and 12 ohm (the L-match recomputed) gave 35.6 % and 32.2 % at tt against
36.6 % at 16 ohm, and less power at ss_hot. The network stays at L_D = 1.2 nH
and R_L = 16 ohm.

Switch finger
-------------

The loss tables below put most of ss_hot's loss in the cascode and in the
middle nodes. Scratch runs at code 31 tried a stronger finger that costs no
driver power. Wider cascodes lost efficiency, because their extra source and
drain capacitance is charged and dumped every cycle. A smaller ballast helped.

.. list-table::
   :header-rows: 1

   * - Finger
     - tt
     - ss_hot
   * - first cut: 3 um cascode, 460 ohm ballast
     - 10.35 dBm, 32.9 %
     - 7.87 dBm, 26.4 %
   * - 5 um cascode, 460 ohm
     - 10.20 dBm, 27.7 %
     - 7.63 dBm, 21.4 %
   * - 8 um cascode, 230 ohm
     - 9.68 dBm, 19.3 %
     - 6.60 dBm, 13.6 %
   * - 3 um cascode, 230 ohm
     - 10.68 dBm, 34.9 %
     - 8.19 dBm, 28.1 %
   * - 3 um cascode, 87 ohm
     - 10.85 dBm, 36.1 %
     - 8.37 dBm, 29.0 %
   * - 2 um cascode, 87 ohm
     - 10.31 dBm, 35.7 %
     - 7.76 dBm, 28.5 %

The ballast is now 130 ohm a finger (rppd 1 um by 0.5 um). It costs about
half a point of efficiency against 32 ohm and keeps the drawn resistor short.

Holding the switch strength
---------------------------

Before a regulator was designed, a scratch run fed the final inverters from
an ideal bench supply on ``vdrv`` (a diagnostic, never a testbench) and ran the
code sweep at each corner. Each level makes one finger read 2531 ohm at a
0.3 V drain, which ss_hot reaches at 1.04 V (its 1.08 V supply less the 40 mV
allowed for a pass device). The run used a finger with a 32 ohm ballast
(rppd 4 um by 0.5 um), finger counts of 11, 13, 21 and 36, and the paired
delay stages.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdrv
     - Output, code 31
     - Drain efficiency
     - Switch-gate duty cycle
     - Amplitude deviation
   * - tt
     - 0.904 V
     - 5.89 dBm
     - 24.2 %
     - 43.6 to 44.2 %
     - 13.5 % of full scale
   * - ss_hot
     - 1.040 V
     - 6.87 dBm
     - 27.1 %
     - 49.7 to 51.5 %
     - 9.6 %
   * - ss_cold
     - 0.955 V
     - 4.38 dBm
     - 23.2 %
     - 45.6 to 47.6 %
     - 13.1 %
   * - ff_cold
     - 0.831 V
     - 6.30 dBm
     - 23.7 %
     - 41.8 to 42.2 %
     - 15.3 %

Equal DC on-resistance does not give equal switching strength. The lower
``vdrv`` slows the final inverter's rising edge, shortens the on time to 42 to
44 % and makes every corner but ss_hot weaker than ss_hot, so the bow spreads
by 5.7 % of full scale between corners at code 16, far above the 1.5 % that a
DC replica needs. Output power falls by 4.5 dB at tt. A DC-replica
regulator (``odreg``) was therefore not built. A switching replica would hold
the corners together only by bringing every corner down to ss_hot's
strength, which the array reaches at about 7 dBm, so it cannot meet the peak
power row either. The widths are fitted for the remaining bow instead, and
``vdrv`` stays a separate net tied to ``vdd``.

Extracted array too slow to simulate
------------------------------------

With the array drawn, signoff's extraction lists every finger as its own
device (3055 transistors and resistors). One code run at tt then took over
5 minutes with the default solver and 3.5 minutes with KLU, against 37 s on
the schematic. ``scripts/merge_fingers.py`` merges each cell's parallel fingers
into one device with the summed width, finger count and diffusion, and keeps
every extracted capacitor. With KLU a code run now takes about 42 s.

The stress run writes its own corner header, which first left out signoff's
simulator options. In CI its first code run on the extracted array had not
finished after 20 minutes. The header now copies signoff's ``.option`` lines,
and the run takes about 2 minutes.

Test-mode force path at the slow corners
----------------------------------------

The test-mode reading at the slow corners was about 3 % off its design ratio
in every mismatch sample, while the drawn array alone (``segments``) read
within 0.7 %. The crossed-corner run at ss with bcs passives showed why:
``force`` sat at 0.987 V, inside the last 20 mV of the tester's 1 V
compliance, so the source delivered about 0.68 mA instead of 1 mA, a little
more in the wider segments. The inner force gate, an hv NMOS 60 um wide with
about 0.1 V of overdrive from ``tg_en`` at ss_hot, saturated below 1 mA.
Widening it to 240 um was not enough: the CI run of ``signoff run
signoff/bowdac.toml`` still found ``force`` at 0.981 V at ss_hot. The inner
gate is now an lv NMOS (20 um, L = 0.13 um). Its drain ``fmid`` sits under the
outer hv gate on ``vcas`` like the array's middle nodes, whose peak the stress
run holds at 1.11 V. ``fmid`` itself is not probed. A scratch copy of that ss_hot test-mode run then held
``force`` at 0.28 to 0.31 V. The post script now refuses a reading with
``force`` above 0.98 V.

Crossed corners
---------------

Each block's shortest testbench ran once outside CI (``make crossed``) at three
crossings of the specification's ranges: ff at 85 C with vdd 1.08 V and vpa
0.72 V (ff_hot_low), ss MOS with bcs passives at 27 C, vdd 1.08 V and vpa
0.72 V (ss_bcs), and ff MOS with wcs passives at 27 C, vdd 1.32 V and vpa
0.88 V (ff_wcs). The codes testbench ran on the extracted array, and the
test-mode run still had the 60 um force gate.

.. list-table::
   :header-rows: 1

   * - Testbench
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - codes: output and drain efficiency, code 31
     - 8.41 dBm, 29.1 %
     - 7.34 dBm, 29.4 %
     - 11.94 dBm, 38.0 %
   * - codes: linearity and phase spread
     - 3.04 %, 6.1 deg
     - 6.86 %, 9.9 deg
     - 3.93 %, 7.7 deg
   * - codes: switch-gate duty cycle, driver power
     - 47.5 %, 9.7 mW
     - 48.3 %, 8.8 mW
     - 48.6 %, 14.7 mW
   * - receiver: phase margin, start-up
     - 71.7 deg, 88 ns
     - 81.4 deg, 93 ns
     - 67.7 deg, 88 ns
   * - segments: ratio error
     - 0.40 %
     - 0.53 %
     - 0.25 %
   * - testmode: ratio error
     - 0.19 %
     - 3.11 %
     - 0.25 %

Every block works at the three crossings. The rows missed there are the ones
already missed at the locked slow corners (peak power, drain efficiency and
linearity, for the same reason), and they stand in ``signoff/pending`` under
``crossed-corners``. The test-mode error at ss_bcs was the force-path fault
above.

Attempts at the corner rows
---------------------------

The tables below hold every recorded attempt at the rows that are missed at
some corner. Attempt 1 is the first cut, whose earlier driver variants are
listed as 1a and 1b. Attempt 2 holds the duty cycle, cuts the ballast to
130 ohm and refits the finger counts minimax over the four corners' sweeps
(``scripts/fit_fingers.py``). Attempt 3 follows the scratch run above: no
regulator, the widths refitted on the extracted array at the final drive.

.. list-table:: Linearity (% of full scale) and phase spread (degrees)
   :header-rows: 1

   * - Attempt
     - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1a
     - ``signoff sim signoff/bowdac.toml codes``, schematic, fixed-NAND
       drivers
     - 1.79, 8.4
     - not settled
     - not settled
     - 5.50, 2.9
   * - 1b
     - ``signoff sim signoff/bowdac.toml codes --corner CORNER``, schematic,
       scaled NAND, delay capacitors, 12 cycles a code
     - 2.43, 6.4
     - 7.97, 15.9
     - not settled
     - 5.68, 13.3
   * - 1
     - ``signoff run signoff/bowdac.toml`` in CI, schematic, fingers 11, 13,
       21 and 36
     - 2.86, 3.4
     - 9.38, 5.5
     - 6.72, 6.0
     - 5.62, 9.1
   * - 2
     - ``signoff sim signoff/bowdac.toml codes --corner CORNER --schematic``,
       fingers 10, 15, 19 and 37
     - 2.36, 5.7
     - 6.65, 7.6
     - 4.20, 9.4
     - 7.00, 12.4
   * - 3
     - ``signoff sim signoff/bowdac.toml codes --corner CORNER``, extracted
       array, fingers 10, 15, 19 and 36
     - 3.30, 5.0
     - 8.23, 8.9
     - 6.14, 10.7
     - 7.75, 10.5

.. list-table:: Peak output power (dBm) and drain efficiency (%), code 31
   :header-rows: 1

   * - Attempt
     - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1
     - ``signoff run signoff/bowdac.toml`` in CI, schematic
     - 10.35, 32.9
     - 7.87, 26.4
     - 9.04, 31.8
     - 12.35, 38.2
   * - 2
     - as attempt 2 above, schematic
     - 10.43, 34.6
     - 7.10, 27.1
     - 8.25, 32.3
     - 12.59, 40.2
   * - 3
     - ``signoff sim signoff/bowdac.toml codes --corner CORNER``, extracted
       array, fingers 10, 15, 19 and 36
     - 10.33, 35.4
     - 6.69, 26.5
     - 7.87, 32.1
     - 12.53, 41.6

.. list-table:: Drain efficiency at code 16 (%, stretch)
   :header-rows: 1

   * - Attempt
     - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1
     - ``signoff run signoff/bowdac.toml`` in CI, schematic
     - 16.1
     - 11.3
     - 14.4
     - 21.7
   * - 2
     - as attempt 2 above, schematic
     - 18.2
     - 12.7
     - 15.9
     - 24.2
   * - 3
     - ``signoff sim signoff/bowdac.toml codes --corner CORNER``, extracted
       array, fingers 10, 15, 19 and 36
     - 18.1
     - 11.5
     - 14.7
     - 25.1

What limits the rows
--------------------

After three attempts the peak power, drain efficiency and linearity rows are
still missed at the corners named below, and they stay in
``signoff/pending`` with their best figures.

Linearity follows the switch strength. Segmented sizing straightens the curve
for one ratio of load to switch conductance, and the slow corners' weaker
switch bows the curve down while ff_cold's stronger one bows it up. A minimax
fit over the corners only centres the two ends, near 7 % of full scale each.
Holding the strength with the final inverters' supply failed in the scratch
run above, because the switching strength follows the gate edges and the
duty cycle as well as the DC on-resistance.

Peak power and efficiency at the slow corners are limited by the switch. At
ss_hot the array's on-resistance is about 4.5 ohm against R_L = 16 ohm, the
drain supply is 0.72 V, and about 5 mW of the 23 mW drawn goes into the middle
nodes and hard turn-on. More lv width would break the 12 mW driver power row
at tt, a wider cascode loses more in capacitance than it saves, and a smaller
L_D for zero-voltage turn-on loses efficiency with this switch.

The efficiency floor of today's cells shows that no array width reaches 30 %
at ss_hot. When every switch, cascode, ballast and final-inverter finger is
scaled in width by k, the array's losses at code 31 fall into three groups.
Conduction and the switch in the off time scale as 1/k. The middle nodes and
the charge of the transistors' own capacitances scale as k. The drain
discharge at turn-on (the share of the switch's turn-on heat carried by the
cascode current, and the cascode and ballast in the turn-on window) is held,
because C_D is held: the shunt capacitor gives up what the array's own drain
capacitance gains. The drain supply power is held, and what the array saves
goes to the output and the load's loss resistors in the ratio of the run.

.. list-table:: Array losses at code 31 by how they follow the width (mW)
   :header-rows: 1

   * - Terms
     - Width rule
     - tt
     - ss_hot
   * - Conduction, switch in the off time
     - 1/k
     - 7.33
     - 3.96
   * - Middle nodes, terminal power less dissipation
     - k
     - 5.32
     - 3.95
   * - Drain discharge at turn-on
     - held
     - 3.01
     - 3.25
   * - Output and load loss resistors
     - held in sum
     - 15.77
     - 6.89
   * - Drain supply
     -
     - 31.61
     - 18.15

The first two groups sum to at least 2 sqrt(P_1 P_2), reached at
k = sqrt(P_1 / P_2). At ss_hot the floor is 7.91 mW at k = 1.00 (725 um of lv
switch, as drawn), so the drain efficiency stays at 26.2 % and the 30 % row
would need 1.0 mW (5.5 % of the supply) saved in the array. At tt the floor is
12.49 mW against 12.65 mW at k = 1.17 (851 um), which gives 34.5 % against
34.2 % and would take the driver power at tt to about 13.7 mW. The figures
come from ``make losses CORNER=tt`` and ``make losses CORNER=ss_hot``
(schematic, the drivers as retuned below), which print the floor from the
table they write (``scripts/loss_floor.py``). At ss_hot 39 % of the supply is
lost in switching (middle nodes, the transistors' own charge and the drain
discharge), and no width removes it. That floor was computed while the
cascodes carried a lumped gate resistance of 37 ohm a cell (see "Cascode gate
resistance in the merged array"). With the merge corrected, the extracted
core reaches 28.5 % at ss_hot (CI run of commit 454b035), above that floor,
and the floor has not been recomputed on today's cells.

Model with one conductance a segment
------------------------------------

The first model fit gave every segment its own conductance and phase, a
complex off-cell admittance and a load susceptance: 12 parameters against the
16 numbers of a corner's table (amplitude and phase at the eight codes that
have an output). It matched the extracted array within 0.05 to 0.35 % of full
scale, but with so few spare numbers the agreement figure could hardly fail.
The fit now ties every cell's on conductance and off admittance to its
fingers, read from the array schematic, which leaves 9 parameters. It matches
within 0.41 to 0.67 % of full scale at the four corners (fit to the CI run of
the previous revision's codes tables, array extracted).

The model's own equation shows how much of a wiring fault the fit can absorb.
With two single cells of segments 1 and 4 crossed, the refitted model still
came within 2.1 to 2.8 % at tt, under the 3 % limit. With the enables of two
whole segments crossed, it missed by 3.7 to 6.4 %. The planted fault therefore
crosses segments 1 and 2 at the array's instance in the core. On transistors
it moved the agreement to 5.11 % at tt, 5.75 % at ss_hot and 5.08 % at ff_cold
(``signoff sim signoff/bowdac.toml codes`` on a patched copy, array
extracted).

OFDM record built symbol by symbol
----------------------------------

The ACPR signal was first clipped and filtered one OFDM symbol at a time. The
steps between the joined symbols alone then held the ACPR near -30 dBc with an
ideal model. The record is now filtered as a whole, and the 5-bit quantisation
alone gives -48 dBc.

Power grid of the ctrl flow
---------------------------

At 30 % core utilisation the stock flow stopped in the power grid with
PDN-0185, because the core of ``ctrl`` was too narrow for the grid's
TopMetal1 straps. The flow runs at 20 % utilisation.

CI time with the model fault
----------------------------

The planted model fault reruns the codes testbench at all four corners, each
running its nine codes one after another. The faults then took 704 s, and
the whole of CI 1793 s on 8 cores, at the 30-minute aim (CI run of commit
889e735). The codes testbench now runs two ngspice simulations at a time,
each on one thread. The faults then took 414 s and the whole of CI 1626 s
(CI run of commit 8c362bf), with the same figures.

Losses at code 31
-----------------

The tables below show where the drain supply's power goes at code 31. They
come from the schematic, in the runs of ``make losses CORNER=tt`` and ``make
losses CORNER=ss_hot``, on cells of 11, 13, 21 and 36 fingers and the load of
``benches/load.inc`` (L_D 1.2 nH, series arm 2.61 nH and 4.14 pF, 1.93 pF
shunt, all at Q = 20). The script runs the deck of the codes testbench with
the array instrumented as a diagnostic: a copy of the array, written to
``build/losses`` and never to ``cells/``, has 0 V sources in series with the
switch drain, the cascode drain and gate, and the ballast. Ngspice gives no
terminal current for the kit's OSDI transistors (``@n...[id]`` is empty, and
``[ids]`` is the channel current alone), so the sources are needed.

Every figure is a current times a voltage (i^2 R for the loss resistors),
averaged over the last 3 of 20 cycles. The output row is the whole power in
50 ohm, harmonics included, and exceeds the fundamental of the codes
testbench by about 0.04 mW. The array rows sum, over the 31 cells, the power
dissipated in each phase of the cycle:

- A cell is on while its switch gate is above half its swing.
- The turn-on window starts at that crossing and, in the tables of this
  section, ended when the middle node had fallen below 10 % of the level it
  had there. By then the drain is within about 70 mV of its on-state level
  and the cascode gate current has died out. The window is 29 to 66 ps long
  at tt and 92 to 97 ps at ss_hot. The first peak of the switch current comes
  earlier (34 to 43 ps at tt), while the drain is still at 0.4 to 0.7 V, so
  it was not used. On today's cells the switch's own drop at ss_hot (0.088 V
  in segments 3 and 4) lies above 10 % of the starting level, so that window
  never closed and ``make losses CORNER=ss_hot`` stopped. The window now
  closes after 90 % of the node's fall, from its level at the gate crossing
  to its lowest level in that on time, and a node that falls by less than
  half its level is refused. The loss floor below uses the new window.
- Middle-node discharge is the switch's dissipation in the turn-on window.
  Turn-on above 0 V is that of the cascode and ballast there. Conduction is
  that of all three in the rest of the on time, and the cascode and ballast
  in the off time make the middle-node charge and off-state row.

The phases are split on the channel current times the drain-source voltage
(and on i^2 R for the ballast), not on the terminal power. The cascode's
gate-source capacitance takes charge from ``vcas`` at turn-on and returns it
in the off time, so its terminal power at tt is 9.33 mW in the turn-on window
and -4.21 mW in the off time. The terminal power less this dissipation, over
whole cycles, is its own row. It holds the charging currents of the
transistors' own capacitances, and for the switch it is negative, because its
channel also takes energy from its gate drive. The remainder holds the power
that the cascode gates return to ``vcas`` (0.11 mW at tt, 0.06 mW at ss_hot),
which the cascode rows count but ``vpa`` does not supply, the test gates on
the drain, which are not instrumented, and integration error.

.. list-table:: Code 31 at tt
   :header-rows: 1

   * - Item
     - mW
     - % of supply
   * - Drain supply (``vpa``)
     - 32.91
     - 100.0
   * - Output into 50 ohm
     - 10.87
     - 33.0
   * - L_D loss resistor
     - 2.27
     - 6.9
   * - Series arm, inductor loss resistor
     - 1.41
     - 4.3
   * - Series arm, capacitor loss resistor
     - 0.57
     - 1.7
   * - Shunt capacitor, parallel loss resistor
     - 0.79
     - 2.4
   * - On-chip shunt capacitor and drain bus estimate
     - 0.00
     - 0.0
   * - Array, conduction
     - 7.68
     - 23.3
   * - Array, middle-node discharge
     - 4.55
     - 13.8
   * - Array, turn-on above 0 V
     - 1.16
     - 3.5
   * - Array, middle-node charge and off state
     - 1.51
     - 4.6
   * - Array, switch in the off time
     - 0.19
     - 0.6
   * - Array, terminal power less dissipation
     - 1.74
     - 5.3
   * - Remainder
     - 0.17
     - 0.5

.. list-table:: Code 31 at ss_hot
   :header-rows: 1

   * - Item
     - mW
     - % of supply
   * - Drain supply (``vpa``)
     - 23.17
     - 100.0
   * - Output into 50 ohm
     - 6.13
     - 26.4
   * - L_D loss resistor
     - 1.35
     - 5.8
   * - Series arm, inductor loss resistor
     - 0.79
     - 3.4
   * - Series arm, capacitor loss resistor
     - 0.32
     - 1.4
   * - Shunt capacitor, parallel loss resistor
     - 0.45
     - 1.9
   * - On-chip shunt capacitor and drain bus estimate
     - 0.00
     - 0.0
   * - Array, conduction
     - 5.82
     - 25.1
   * - Array, middle-node discharge
     - 4.82
     - 20.8
   * - Array, turn-on above 0 V
     - 1.22
     - 5.3
   * - Array, middle-node charge and off state
     - 1.05
     - 4.5
   * - Array, switch in the off time
     - 0.08
     - 0.4
   * - Array, terminal power less dissipation
     - 1.04
     - 4.5
   * - Remainder
     - 0.11
     - 0.5

The same runs give the array by device, in mW. The last column is the
terminal power over whole cycles.

.. list-table:: Array by device at code 31
   :header-rows: 1

   * - Device
     - Corner
     - Turn-on
     - Conduction
     - Off
     - Dissipated
     - Terminal
   * - Switch
     - tt
     - 4.55
     - 2.47
     - 0.19
     - 7.21
     - 6.68
   * - Cascode
     - tt
     - 1.09
     - 3.48
     - 1.00
     - 5.57
     - 7.85
   * - Ballast
     - tt
     - 0.07
     - 1.72
     - 0.51
     - 2.30
     - 2.29
   * - Switch
     - ss_hot
     - 4.82
     - 2.01
     - 0.08
     - 6.92
     - 6.54
   * - Cascode
     - ss_hot
     - 1.15
     - 2.73
     - 0.76
     - 4.63
     - 6.05
   * - Ballast
     - ss_hot
     - 0.08
     - 1.09
     - 0.29
     - 1.45
     - 1.44

The switch's turn-on share is not all middle-node charge. The cascode's
channel current, which discharges the drain through the switch while the
drain is still near 0.9 V, carries 1.79 mW of it at tt and 2.03 mW at ss_hot.
The middle nodes themselves account for 2.76 and 2.79 mW, about 2.3 pF swung
by 1 V in every cycle. Note that the hard turn-on of the drain therefore costs
2.9 mW at tt and 3.3 mW at ss_hot in all, and that conduction at ss_hot is
lost mostly in the cascode (2.73 mW), ahead of the switch (2.01 mW).

Drawing the receiver, the drivers and the decoupling
----------------------------------------------------

These failures were met while the remaining leaves were drawn with their Magic
scripts. Each was found by ``signoff run`` on the leaf's own configuration.

- The n-well taps of ``clkrx`` and of the drivers' rails sat 0.2 um from the
  well edge (NW.e). Every tap is now inset 0.3 um from the well and from the
  block's ends.
- The rppd generator already places via1 and metal2 on the resistor's
  contacts, and a second, offset via1 merged with them into a cut that was not
  square (V1.a). The via stacks at the feedback resistor's ends start at
  metal2.
- Contacts of driver fingers under about 0.45 um left metal1 below its least
  area (M1.d). Every contact has a metal1 pad.
- Via1 cuts over the drivers' taps landed 5 nm from the contact's edge (V1.c),
  and via2 on the source straps came too close to the taps' vias (M2.b,
  V2.b). The vias are inset 0.1 um, and the straps join a continuous metal2
  under each rail.
- The generator rounds a finger's width to 10 nm, so a driver of 0.395 um
  fingers was drawn 1.05 % wide and LVS refused it. The drivers' fingers are
  now split on the 10 nm grid, which gives each stage the ng that
  ``cells/drivers.sp`` now carries.
- The MOS capacitor of the vcas decoupling and the test gates had no
  substrate tap within 20 um (LU.b, 11 errors). A p+ tap runs along every vss
  bar of the capacitor and under the test gates.
- A 100 um by 100 um cap_cmim cannot be drawn: the generator stops at 30 um
  and the kit allows 5625 um2 for one MIM (MIM.g). The 15 pF is now 16 units
  of 25 um by 25 um (15.06 pF in the kit's model against 15.02 pF).

MOS decoupling merged into one device
-------------------------------------

The first merged netlist wrote the 2000 drawn fingers of the vcas MOS
capacitor as one device with ng = 2000. The kit's PSP model raises the gate
resistance with ng at a fixed total width, so the extracted leaf showed 24 pF
at 2.4 GHz against 106 pF on the schematic. In an AC run of the capacitor
alone its series resistance was 35 ohm with ng = 2000, 0.18 ohm with ng = 10
and m = 200, and 0.026 ohm with ng = 1 and m = 2000. ``merge_fingers.py`` now
writes a device whose drain and source share a net as single fingers with
``m``. The same fix removed a doubled diffusion area on such devices.

Receiver fault on the schematic alone
-------------------------------------

The planted receiver fault first patched ``cells/clkrx.sp`` alone. Once the
core simulated the extracted receiver, that patch changed nothing that was
simulated, and the fault could no longer be caught on the start-up row. The
patch now moves the feedback resistor to vss in the schematic and in the
layout script alike, so the faulty receiver still passes LVS, and it is
caught by ``receiver_startup`` in ``signoff/clkrx.toml``.

Clock line across the array
---------------------------

The ck line was planned to cross between the two driver strips at the middle
of the array. It cannot: the array's vss rails run on every metal from metal2
to TopMetal2 across its whole width, and the only free column is at its left
end, between the cells and the vdrv strap. The clock tree therefore sits near
the middle of the lower strip, and ck runs both ways along both strips and
crosses on metal5 at x = -158 um. The drawn line is 676 um long, planned at
about 135 fF from 0.2 fF/um. The extracted line has 94.5 fF (35.7 fF to vdd,
33.4 fF to vss, the rest to the drivers' own nets), 34.5 fF more than the
schematic's 60 fF estimate, or about 0.12 mW at tt. Only capacitance is
extracted, so the line's resistance and the skew along it are not simulated.

Fed at x = 21.5 um on the lower strip, the upper strip took ck only through
the crossing, and each segment's first cells sit in the lower row, so the
skew followed the code. ``make skew`` extracts the drivers with wire
resistance and gives the Elmore delay from the ck driver to every NAND2 ck
input (``scripts/ck_skew.py``). On that layout the inputs saw 6.36 to
13.15 ps, a worst skew of 6.79 ps. The clock tree now sits under the lower
strip's left end, and a metal5 feed rises beside the array's cells to the
middle of the crossing, from where two equal branches of 29.5 um reach the
two strips. The delay then depends on x alone, and the inputs see 5.58 to
7.52 ps, a worst skew of 1.94 ps (with the drivers as retuned below). The ck via onto metal5 at the clock tree's
output has four cuts, because one cut added 9 ohm in series with the whole
ck load.

Wire load on the narrow drivers
-------------------------------

With the drivers drawn at their schematic sizes, the codes testbench on the
extracted core gave a phase spread of 19.4 degrees at tt, against 5.0 with the
schematic drivers, a switch-gate duty cycle of 47.4 % and 12.07 mW of driver
power (``signoff sim signoff/bowdac.toml codes --corner tt``, 20 cycles a
code). The cause is the drawn wiring. Each driver's NAND output, first
inverter output and ``dr`` net carry 3.3 to 4.9, 3.4 to 5.8 and 4.1 to 8.1 fF,
about the same in every segment, while the devices scale from 10 to 36
fingers. Segment 1 therefore slowed most. At code 31 its switch gate now rose
44 ps later than on the schematic and segment 4's only 12 ps later, so
segments 2, 3 and 4 followed segment 1 by 15, 10 and -14 ps instead of 21, 23
and 17 ps.

The segment offsets were restored by narrowing more. ``slow`` is now 1.45,
1.67 and 2.07 for segments 2 to 4 (from 1.425, 1.5 and 1.5), which also saves
driver power. The first inverter's pull-down (``pull``) became a parameter of
each segment, 0.053, 0.0544, 0.0535 and 0.0581 um a finger (from 0.0625 for
all), which centres each segment's duty cycle at the slow corners. Both were
set by code-31 scratch runs of the codes testbench's deck at the four
corners, with the drivers redrawn and extracted for each trial. The codes
testbench then gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Phase spread, degrees
     - 5.9
     - 9.2
     - 10.6
     - 11.1
   * - Switch-gate duty cycle, farthest from 50 %
     - 49.2
     - 47.9
     - 51.2
     - 48.7
   * - Driver and clock power, mW
     - 11.80
     - 8.39
     - 8.47
     - 14.77

A first set with segment 2 at 1.5 left the phase spread at 11.8 degrees at
ss_cold, and one with the old pull-down of 0.0625 put segments 2 and 3 at 40
and 38 % duty at ss_cold.

Code 31 then no longer settled at ss_cold. After the clock starts, the
receiver's bias and the clock tree's duty cycle drift for about 10 ns, and
the narrowed drivers, whose segment-4 NAND and first inverter no longer swing
rail to rail at ss_cold, amplify the drift. Code 31 changed by 2.25 % of full
scale between the last two windows of a 20-cycle run, and the codes
testbench refused it. The drift falls with a time constant of about 2.7 ns,
to 0.49 % after 30 cycles and 0.36 % after 32 in a 40-cycle scratch run. Two
scratch runs ruled out other causes: with ``vcas`` held by an ideal bench
source the drift was unchanged, and with the receiver's feedback resistor
halved it fell only to 1.84 %. A third run, in which an ideal pulse source
replaced the receiver inside the core, did not give a usable result (the
array's operating point needed gmin stepping and the output stayed near
0.13 V), so it shows nothing. The codes testbench now runs 32 cycles. An
8 ps step limit, against 4 ps before, moved code 31 at tt by 0.03 dB and
its phase by 2.1 degrees, and keeps a code run near its former CPU time (47
to 63 s).

CI time
-------

A later machine may have two cores, where CI must finish within 120 minutes,
so CI's CPU time must stay under about 150 minutes. ``.ci/run`` now prints
it. Before this revision's changes the test-mode testbench took 163 s of CPU
a sample (tt, ``signoff sim``) and the code-step testbench 370 s, against 48
test-mode samples in a CI run. Three changes came first:

- The test-mode testbench runs at reltol 1e-3 instead of 1e-4. Its readings
  at tt agree within 0.1 uV, and a sample takes 68 s (scratch run of the
  testbench's deck on one core).
- The code-step testbench limits its step to 4 ps instead of 2 ps. It gave
  the same 4 cycles and a drain peak of 1.910 V against 1.914 V, in 200 s.
  An 8 ps limit (136 s) lowered the drain peak to 1.897 V and was not kept.
- The codes testbench runs 32 cycles at an 8 ps step limit, about the CPU of
  its former 20 cycles at 4 ps (see "Wire load on the narrow drivers").

The CI run of commit eb2b41a still took 153 minutes of CPU time (1523 s of
wall time on 8 cores). Its codes testbench simulations took 3487 s of CPU,
1811 s of them in the rerun of the planted model fault at four corners. The
test-mode testbench's print step of 0.1 ns was also its largest time step,
because ngspice takes the smaller of the print step and a fiftieth of the run
when no step limit is given. With a 0.5 ns print step a sample takes 49 s
instead of 68 s and reads every segment within 0.1 uV of the shorter step,
which was expected to save about 15 minutes of CPU over the 48 samples.

The CI run of commit cf07d9f, with that change, still took 151.8 minutes of
CPU time (1608 s of wall time), so each sample saved less under a loaded
machine than on an idle one. Timing single runs of that CI run's decks on an
idle machine then showed where the rest goes:

- The whole-core receiver testbench took 319 s a corner, 290 s of it in the
  125 ns supply ramp with the clock running. At reltol 1e-3 instead of 1e-4 it
  took 171 s at tt and gave the same start-up time, phase margin and idle
  drain current, and a clock power within 0.02 %. In the next CI run the
  start-up moved by 0.42 ns at ss_hot and 1.25 ns at ff_cold, and the phase
  margin and idle current stayed the same.
- A test-mode sample took 46 s with a 0.5 ns step limit and 41 s with 2 ns,
  which read every segment alike.
- Code 0, whose switches are all off, ran the 32 cycles of the other codes.
  It now runs 12, which saves about 30 s a corner in the sweep and in the
  model fault's rerun.

These three changes save about 18 minutes of CPU by those runs. The CI run
of commit 88d8e9b took 131.9 minutes of CPU time and 1248 s of wall time on 8
cores, with every other figure as before. With the re-tapered drive chain and the tests
of the loss floor, the ck skew and the crowbar rows, the CI run of commit
7c8e766 took 120.4 minutes of CPU time and 1176 s of wall time. With the
decoupling drawn and the drive testbench run over 16 cycles instead of 8, the
CI run of commit 454b035 took 138.2 minutes of CPU time, 12 minutes under the
bound. Its 1649 s of wall time shared the 8 cores with two resistance checks
and a code-step run outside CI. The drive testbench now takes about 3.6
minutes of CPU at tt (``signoff sim`` of the drivers alone).
A second CI run, of commit 9f6b4dc (the same design, with the scripts
refactored and the records added), ran on an otherwise idle machine and took
146.1 minutes of CPU time and 1417 s of wall time, with the same figures.
That leaves 3.9 minutes under the bound, so the next additions to CI must
first save CPU elsewhere, for example in the planted model fault's rerun of
the codes testbench at four corners. With the test-mode testbench at 20 MHz
through a tester's pin, the CI run of commit 134a6b5 took 112.0 minutes of
CPU time and 1081 s of wall time on an otherwise idle machine, with every
other figure as before. The twelve test-mode runs at ss_hot take 486 s of
user time against 585 s for the testbench before it (``signoff sim`` alone
on the machine), which explains only part of the fall. The rest was not
traced, so the 146.1 minutes above still stand as the highest CPU time seen.
The CI run of commit 1ada36f, which changed documents only, took 129.1
minutes of CPU time and 1199 s of wall time with no other run of the project
on the machine. The same testbenches thus vary by at least 15 % in CPU time
from one CI run to the next.

Joining the drivers to the array
--------------------------------

Each driver's ``dr`` pin was drawn at the x of its array cell's ``dr`` pin,
so that a straight stub would join the two leaves. Such a stub cannot be
drawn on metal1: between the array's outer edge and each ``dr`` pin it
crosses the metal1 of the vdrv rail's tap and one or two contact pads of the
final inverter's pmos, and would short ``dr`` to ``vdrv`` and to the switch
gate. The array must first bring each ``dr`` input to its outer edge on a
free metal. Until then the leaves are checked and extracted apart, the core
is joined in its netlist, and the short wires between the leaves are not
extracted. The item stands in ``signoff/pending`` as ``core-layout``.

Drive chain power
-----------------

The drive chain before the final inverters drew 5.43 mW of the 11.80 mW of
driver and clock power at tt, and the target for this revision was at most
10.5 mW in all, with the NAND2 and both inverters at most 4.2 mW. Each trial
below was a scratch run of the codes testbench's deck at code 31 on the
extracted core, with the drivers redrawn and extracted for it, outside the
project. Each size is a share of the widths before the change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Driver power, tt
     - Output, ss_hot
     - What failed
   * - 1
     - NAND2 and first inverter at 0.3, second inverter at 0.39
     - 9.38 mW
     - no output
     - At ss_hot the first inverter's output swung only 0 to 0.57 V in
       segment 1, and no switch gate reached half swing. At tt the duty cycle
       spread from 38.3 to 56.5 %, and segments 3 and 4 led segment 1 by 18
       and 36 ps, because segment 1's nodes became mostly wire.
   * - 2
     - second inverter alone at 0.4, 0.6, 0.7 and 0.8
     - 10.72, 11.20, 11.30 and 11.47 mW
     - 4.47, 5.84, 5.81 and 6.01 dBm
     - The second inverter sets the final inverter's input edge. At 0.4 its
       output swung 0.06 to 0.97 V at ss_hot and the switch gate peaked at
       0.90 V. The same runs gave 6.22 dBm before the change.
   * - 3
     - NAND2 at 0.5 with the first inverter at 0.5 or 0.7 and the second at
       0.7 or 0.6; the second inverter's pmos at 0.67 or 0.76 with the first
       inverter's pmos at 0.75 or 0.83; segment 4 narrowed by 2.2 instead of
       2.07 with the second inverter at 0.85
     - 10.57 to 11.60 mW
     - -12.7 to 5.27 dBm
     - Halving the NAND2 and first inverter stopped segments 2 to 4 at ss_hot
       (their first inverters' output swung about 0.1 to 0.7 V). The pmos cuts
       put the duty cycle at 41.9 and 43.8 % at ss_hot, under the 47 % row.
       Segment 4 narrowed by 2.2 was high for 28 % of the period at ss_hot.

Drawing the NAND2's enable pmos at the least width (0.15 um), which only
holds a disabled cell, cost nothing and raised ss_hot by 0.1 dB. The design
keeps it, with the second inverter at 0.75, 0.75 and 0.7 of its width in
segments 2 to 4 and segment 2 narrowed by 1.42 instead of 1.45 to restore
its clock offset. In the same scratch runs that gave 11.41 mW at tt and
6.00 dBm at ss_hot, and the CI run of commit 7c8e766 gave the same
figures on the extracted core. The target of 10.5 mW is not met.

A diagnostic copy of the extracted drivers, with 0 V sources on each stage's
supply terminals, shows where the power goes (code 31, tt, before the
change). The NAND2s charge their outputs with 0.90 mW, the first inverters
theirs with 1.50 mW and the second inverters the ``dr`` nets with 2.92 mW.
About 0.46 mW of it flows through both devices of a stage at once. The
``dr`` nets carry 385 fF of drawn wire (159 fF in the drivers and 226 fF in
the array, where the final inverter's narrow fingers need a long gate strap)
and 345 fF of final-inverter gates (at 1.42 fF/um for the pmos and
1.69 fF/um for the nmos), together 2.5 mW at tt. With the receiver, the clock
tree and the final inverters, 8.9 mW is set by the final stage and the drawn
wire. The target then leaves 1.6 mW, of which the wire of the ``nd``,
``n1`` and ``stack`` nets takes 0.9 mW, so the three stages' own capacitance
and crowbar current (2.0 mW before the change) would have to fall by two
thirds. Attempt 1 shows that the chain stops switching at the slow corners
long before that. The rest of the saving has to come from
the drawn wire, first the final inverter's gate strap in the array.

Supply fed through a bond wire
------------------------------

Every testbench fed ``vdd`` from an ideal source at the pin, and the core had
no decoupling on ``vdd`` or ``vdrv``. A scratch run of the codes testbench's
deck at code 31 on the extracted core, with ``vdd`` through 1 nH and 0.2 ohm
and nothing else changed, gave 9.58 dBm, a 41.8 % switch-gate duty cycle and
12.22 mW of driver power at tt, three rows that were met with the ideal feed.
At ss_hot code 31 fell to -5.11 dBm and its last two windows still differed
by 1.6 % of full scale, so the codes testbench would have refused it as not
settled. The pin swung from 1.02 to 1.43 V at tt in every cycle.

The decoupling is split as planned (``cells/supplydec.sp``, one in the drivers
on ``vdd`` and one in the array on ``vdrv``). Each holds a low-loss part of
50 pF in 10 um by 1 um lv fingers and a damper of 150 pF behind 6.2 ohm of
rppd, so that the joined core has 100 pF against 300 pF behind 3.1 ohm. The
kit's lv model puts about 2.6 ohm of gate resistance on each 5 um by 1 um
finger and no channel resistance, so a long-gate MOS capacitor would not damp
in simulation, and the damper's loss is a resistor. Scratch runs of the same
deck with the decoupling added in schematic form sized it.

.. list-table::
   :header-rows: 1

   * - Decoupling of the joined core
     - tt
     - ss_hot
     - What it showed
   * - none
     - 9.58 dBm, duty 41.8 %
     - -5.11 dBm, not settled
     - the failing case above
   * - 10 pF low-loss, 30 pF damper behind 3.1 ohm
     - 10.34 dBm, duty 49.95 %, pin ripple 54 mV
     - 5.16 dBm, duty 45.3 %
     - missed the 47 % duty-cycle row at ss_hot and ss_cold. The kit's ``w``
       is the total width of all ``ng`` fingers, and the first cell gave each
       copy a tenth of the intended width.
   * - 50 pF low-loss, 150 pF behind 4.5 ohm
     - 10.31 dBm, duty 49.45 %
     - 5.92 dBm, duty 47.52 %
     - held every row at both corners, with 31 mV of droop after the clock
       starts at tt
   * - 100 pF low-loss, 300 pF behind 3.1 ohm
     - 10.29 dBm, duty 49.21 %, pin ripple 10 mV
     - 5.97 dBm, duty 47.59 %
     - held every row at all four corners (ss_cold 30.5 %, the closest), as
       with the ideal feed within 0.05 dB. This is the size drawn.

An AC run of the decoupling cells with the bond wire (scratch, schematic)
gives a peak of 3.3 ohm at 417 MHz at tt (3.5 ohm at ss_hot, 3.2 ohm at
ff_cold) and 0.68 ohm at 2.4 GHz. The gate oxide leaks 15 uA at tt and 54 uA
at ff_cold.

The drive testbench of the drivers alone first averaged its power over cycles
4 to 8, while the bond wire still rang on the drivers' 200 pF (near 350 MHz).
Its figure moved by up to 0.06 mW between layouts of the same circuit. It now
averages over cycles 12 to 16, and reads 5.323 mW at tt, as a 20 ns run does.

Drawing the supply decoupling and the rail feeds
------------------------------------------------

These failures were met while the decoupling, the both-end feeds and the vss
band were drawn. Each was found by ``signoff run`` on the leaf's own
configuration or by the build, and fixed before the leaf passed.

- In the array, via3 along the vcas rails overlapped the cells' own
  cascode-gate via stacks, and the two cut grids clashed (M4.c1, V3.a, V3.b).
  Only via4 joins the new straps, because the cells' stacks already join
  metal3 and metal4.
- TopMetal1 and TopMetal2 vss plates over the array's low-loss rows and its
  damper were over 30 um wide and needed slits (Slt.c). The TopMetal1 plate is
  drawn in two halves, and over the damper TopMetal2 is a spine with a stripe
  on each vss strap.
- A vcas TopMetal2 strip ended 1.0 um from the vss strap (TM2.b), and the
  drivers' two TopMetal2 vdd lanes ran 4.15 um apart over 360 um, where a line
  wider than 2.5 um on a parallel run over 50 um needs 5 um (TM2.bR). The
  strip ends 1 um sooner and the lanes lie 5.05 um apart.
- A helper procedure of the array script named ``paint`` replaced Magic's own
  command, which ``rect`` uses, and the script stopped. It is renamed.
- The drivers' first lanes lay over the ck line and 66 metal4 straps crossed
  it, which loaded ck with 127 fF against 92.6 fF. The lanes keep off the line
  and the straps cross on metal5, which leaves 111.5 fF.
- ``make skew`` stopped because ``scripts/drivers_rc.toml`` did not list
  ``cells/supplydec.sp``. The cell is listed, and the Makefile rebuilds the
  leaves' extractions when it changes.

Cascode gate resistance in the merged array
-------------------------------------------

``scripts/merge_fingers.py`` wrote each cell's cascode fingers as one device
with ``ng`` fingers. The kit's hv model adds its gate-resistance offset
(35 ohm) once a device, whatever its ``ng``, so in an AC run of the kit's
model a 36-finger cascode showed 37.3 ohm in series with its gate, against
1.46 ohm for the same 36 fingers as single devices, which is what the drawn
cell is (every finger has its own gate contact on the metal1 strap). With
37 ohm the cascode gate did not follow ``vcas`` at 2.4 GHz. The merge now
writes the hv transistors as single fingers with ``m``, and the schematic's
cascode is written the same way. Each finger then also carries the kit's
single-finger fringe term, 27 fF more on a 36-finger cascode (12 %).

In scratch runs of code 31 on the extracted core with the bond-wire feed and
the decoupling, the fix moved tt from 10.29 to 10.57 dBm and 35.3 to 38.5 %,
ss_hot from 5.97 to 6.48 dBm and 25.1 to 28.5 %, ss_cold from 7.22 to
7.67 dBm and 30.5 to 34.2 %, and ff_cold from 12.51 to 12.73 dBm and 41.5 to
44.6 %.

It also moved the phase over the codes, because the segments' clock offsets
had been set against the lumped gate resistance. On the drawn and decoupled
core, ``signoff sim`` of the codes testbench gave a phase spread of 12.95
degrees at ss_cold and 13.86 degrees at ff_cold, over the 12 degree row that
was met before, and a scratch run of the same core with the old merge gave
9.21 and 10.77 degrees. The lowest codes lag: at ff_cold code 4 sits at
-11.2 degrees from code 31 while codes 12 to 28 lie within +-3 degrees.

The lv devices keep the multi-finger form. The kit scales the outer fringe
capacitance of a multi-finger device by 1/``ng`` (``cfrw``), so a 36-finger
switch shows 16.7 fF less gate capacitance than 36 single fingers at every
bias. Written as single fingers, as Magic extracts them, the whole core read
10.14 dBm and 13.40 mW of driver power at tt (scratch, code 31), against
10.58 dBm and 11.41 mW in the multi-finger form. The multi-finger form is the
kit's model of a drawn multi-finger device and the schematic's, and it is what
every figure here uses. The driver-power row depends on that choice.

Segment 1's clock offset after the gate-resistance fix
------------------------------------------------------

Segment 1's NAND2 and first inverter set its clock offset and its
switch-gate duty cycle. Each trial below redrew and extracted the drivers
with new widths for segment 1 alone and ran the codes testbench's full
sweep on the decoupled core (scratch runs outside the project). Widths are
in um, phase spread in degrees and the duty cycle is segment 1's.

.. list-table::
   :header-rows: 1

   * - Trial
     - NAND2, first inverter p and n
     - Phase spread ss_hot, ss_cold, ff_cold
     - Segment 1 duty cycle, ss_hot and ss_cold
     - What failed
   * - as drawn
     - 0.8, 1.2, 0.53
     - 11.65, 12.95, 13.86
     - 48.0 % (worst segment) and 52.2 %
     - phase spread at ss_cold and ff_cold
   * - A
     - 1.0, 1.5, 0.66
     - not run, 14.72, 13.72
     -
     - the phase spread grew at ss_cold
   * - B
     - 1.2, 1.8, 0.8
     - 12.94, 9.86, 9.16
     - 46.7 % and 47.6 %
     - segment 1 led the others by 4 degrees at ss_hot, and its duty cycle
       fell under 47 %
   * - D
     - 1.04, 1.56, 0.61
     - 10.69, 11.52, 11.73
     - 48.9 % and 50.0 %
     - met every row, but a NAND2 over 0.8 um takes two fingers, and the
       enable pmos beside it was then split into two fingers of 0.08 um,
       under the kit's least width. With the enable pmos at 0.3 um the pair's
       contacts no longer match and LVS fails.
   * - E
     - 1.04, 1.56, 0.69
     - 10.24, 10.75, not run
     - 45.7 % and 46.7 %
     - duty cycle
   * - H, I
     - 0.8, 1.8 and 2.1, 0.66 and 0.72
     - 10.85 and 10.39, 11.73 and 11.03
     - 54.2 to 56.6 %
     - duty cycle over 53 %
   * - K, L
     - 0.8, 1.35 and 1.5, 0.75 and 0.8
     - 10.60 and 10.87, 10.70 and 10.13
     - 43.0 to 44.8 %
     - duty cycle under 47 %

   * - M
     - 0.8, 1.62, 0.7
     - 10.91, 11.82, 12.78
     - 50.2 % and 51.3 %
     - phase spread at ff_cold
   * - N
     - 0.8, 1.66, 0.72
     - 10.71, 11.54, 12.53
     - 50.0 % and 51.2 %
     - phase spread at ff_cold, the closest trial with a legal layout
   * - O
     - 0.8, 1.77, 0.75
     - 11.59, 13.01, 13.43
     - 50.1 % and 51.1 %
     - phase spread at all three corners

With the NAND2 held at 0.8 um the duty cycle at ss_hot follows about
57.6 + 14.2 w_p - 44.4 w_n percent and the phase of code 8 from code 31
about -23.0 - 5.6 w_p + 40.6 w_n degrees (a fit to H, I, K and L), so the
first inverter's pull-down moves the falling edge, and with it both the pulse
width and its centre, three times as strongly as its pull-up. Trial O shows
that the fit does not hold beyond N. The design takes N, which meets the row
at tt (6.16 degrees), ss_hot and ss_cold and misses it at ff_cold. There code 4
lags code 16 by about 12.5 degrees, while codes 8 to 31 lie within 5 degrees,
so the lowest codes' phase, which the off cells' admittance sets, and not
segment 1's offset alone, limits the row. Only D, with a wider NAND2, met the
row everywhere, and it needs the NAND2 and its enable pmos redrawn as a
two-finger pair. The row stays in ``signoff/pending``.

Wire resistance of the drain, vss and vcas
------------------------------------------

The capacitance-only extraction leaves the array's wide nets lossless.
``make rc-check`` extracts the array with wire resistance, keeps the
resistors of the drain, vss and vcas nets and shorts the rest
(``scripts/keep_resistance.py``), then runs code 31 of the codes testbench on
the core twice, with the array unmerged with and without those resistors
(``scripts/rc_check.py``). It also reads the ripple at the cascode gate with
the highest resistance to the vcas pin. The aim is under 0.1 dB of peak
power. The table gives the loss at tt. The first two rows come from scratch
runs of the same decks with the decoupling added in schematic form, one net
at a time as well as all three.

.. list-table::
   :header-rows: 1

   * - Layout
     - drain, vss, vcas alone
     - All three
     - vcas ripple at the pin, at the far gate
   * - as before, vcas decoupled at the left end, vss out at the right end
     - -0.07, -0.27, -0.35 dB
     - -0.76 dB (37.1 to 30.6 %)
     - 313 mV, 498 mV
   * - attempt 1: vdrv and vcas strapped on Metal5 and both top metals and
       fed from both ends (vcas 8.5 to 0.37 ohm end to end)
     - -0.07, -0.23, -0.20 dB
     - -0.56 dB (37.0 to 32.1 %)
     - 148 mV, 374 mV
   * - attempt 2: a TopMetal2 vss band over the drain bus with three fingers
       to both rails (vss 0.22 to 0.14 ohm, power-weighted from the
       extraction)
     - not run
     - not run
     -
   * - attempt 3: two fingers, TopMetal2 plates before the pin's strap
       (0.12 ohm), commit 4b34140, ``make rc-check CORNER=tt``
     - not run
     - -0.47 dB (37.0 to 32.7 %)
     - 150 mV, 378 mV

What is left is not in the rails. In the extraction every cascode finger's
gate lies 19 to 24 ohm from the vcas pin, and about 19 ohm of it is common to
all fingers and local to each one (its gate contact and poly). The kit's hv
model already carries a gate-resistance offset of 35 ohm for each finger, so
the resistance run counts the contacts twice and overstates what vcas costs.
Of the vss return's 0.12 ohm, 33 mohm lies inside the cells, which no strap
reaches. The drain bus on TopMetal1 costs 0.07 dB by itself. The band adds
33 fF from the drain to vss, worth about 0.006 dB of detuning in a side run.
On commit 454b035, the design of the CI run, ``make rc-check CORNER=tt`` gives
10.20 against 9.73 dBm (-0.47 dB, 36.9 to 32.7 %) with 149 mV of vcas ripple
at the pin and 377 mV at the far gate, and ``CORNER=ff_cold`` 12.58 against
12.14 dBm (-0.44 dB, 43.7 to 38.9 %) with 211 and 544 mV. The 0.1 dB aim is
not met, and the row ``wire-resistance`` in ``signoff/pending`` holds these
figures.

Test-mode reading into a tester's pin
-------------------------------------

The test-mode testbench first read ``sense`` 1 ns before each ``test_clk``
edge at 50 MHz, with 1 Gohm and no capacitance on it, and forced 1 mA only
while ``seg`` was not 0. A tester's pin adds about 0.5 pF, and a static
force source stays on through the states in which no segment conducts. With
0.5 pF and 1 Mohm on ``sense``, the force on from test-mode entry, and
``sense`` read 2.4 ns before each next edge at 50 MHz, the worst segment at
ss_hot read 7.95 to 9.19 % off its design ratio over the 12 mismatch samples
(``signoff sim signoff/bowdac.toml testmode --corner ss_hot`` on that
testbench, which was not committed), against at most 5 %. In sample 1
segment 1 read 28.96 mV where it settles at 26.06 mV.

While ``seg`` is 0 the force source sits at its compliance, and the drain and
``sense`` rise until the test gates cut off. When segment 1 conducts, the
drain falls to 26 mV at once, but the pin must discharge through the two
2 um hv sense devices in series, and the inner one is gated from ``tg_en`` at
vdd. Scratch runs with ``test_clk`` at 5 MHz and the same pin (the nominal
models and one mismatch seed a corner) found segment 1 within 0.1 % of its
settled reading 14 ns after the edge at ff_cold and 22 to 26 ns after it at
tt, ss_hot and ss_cold. With the force on only while ``seg`` was not 0,
``sense`` started near 0 V and every corner read within 0.6 % of its ratio
from 15 ns after the edge. The drawn array holds its ratio (``segments``), so
only the strobe was early.

No circuit change was made. ``test_clk`` is limited to 20 MHz and ``sense``
is read at least 40 ns after the edge that selects the segment, and the
testbench (commit eb524bd) runs exactly there, with the pin on ``sense`` and
the force on throughout. ``signoff sim signoff/bowdac.toml testmode`` at each
corner gave 0.52 % at tt, 0.84 % at ss_hot, 0.72 % at ss_cold and 0.35 % at
ff_cold (worst of 12 samples), with segment 1 within 0.1 % of its reading
22 to 28 ns after the edge at ss_hot.

The first runs at 20 MHz stopped 3 of the 12 ss_hot samples at the 150 ns
edge with a timestep too small under the 2 ns step limit, and 2 of the 12
ff_cold samples at the same edge under a 1 ns limit. The same edges written
as a PWL ran every one of those samples and both full corners, so the
failure follows ngspice's pulse source, whose period arithmetic was not
traced further. One ss_hot sample with the PWL read within 0.02 % of a run
at reltol 1e-4 with a 0.1 ns step limit.

# Bowdac

Bowdac is a 5-bit digitally controlled class-E power-amplifier branch for the
2.4 GHz polar transmitter of a radio chip on IHP SG13G2. A 2.4 GHz clock and a
5-bit amplitude code go in, and a bank of 31 switch cells drives an off-chip
load network into 50 ohm. The code turns on a thermometer-coded set of cells.
Cell width steps between four segments of 8, 8, 8 and 7 cells, so that the
fundamental output amplitude is a straight line of the code without trim or
predistortion (segmented nonlinear sizing, after M. Hashemi et al., "A Highly
Linear Wideband Polar Class-E CMOS Digital Doherty Power Amplifier", IEEE
Trans. MTT, 2019, Section V-A).

## Block diagram

```
                   drawn leaf clkrx    drawn leaf drivers                  drawn leaf array
 rfclk (50 ohm) -> clkrx ----------> clktree --ck--> drivers x31 -----> 31 cells -------------> drain -> off-chip load -> 50 ohm
                   self-biased       hold gate,      NAND2 and two      final inverter (vdrv),  |
                   inverter          ck driver       inverters a cell   lv switch, hv cascode,  +-- shunt (cap_cmim)
                                        ^               ^ en[30:0]      rppd ballast            +-- testgate -> force, sense
 code[4:0] ------------------------> ctrl (decoder, sequencer)                                  vcas -> vcasdec
 test_en, test_clk, test_rst_n --->   hold, tg_en, seg[2:0]          vdrv tied to vdd in the core
```

## Results

Every analog block is drawn and extracted, and every testbench of the core
simulates the three extracted leaves. signoff labels the test-mode and
code-step rows "on the schematic", because those testbenches also simulate
`ctrl` as its synthesised netlist of standard cells, which is not extracted.
The figures below come from the CI run of commit 454b035 (`.ci/run` on a clean
clone), with vdd fed through one bond wire in every testbench. ACPR and the model agreement come from the real-number model
(`rtl/bowdac_model.sv`), which the codes testbench fits to its own sweep at
each corner. These rows hold at the typical corner alone:

| Figure | Limit | tt |
|---|---|---|
| Driver and clock power, code 31, whole core | at most 12 mW | 11.59 mW |
| Driver power, drawn drivers alone (`drive`) | at most 12 mW | 5.38 mW |
| Code-step settling through the decoder, to within 5 % of full scale | at most 8 RF cycles | 3 cycles |
| Drain peak through the code steps | at most 3.3 V (own row) | 1.96 V |

The other rows hold at every corner. The test-mode and segment figures are the
worst of 12 mismatch samples. The test-mode testbench reads `sense` through a
tester's pin (0.5 pF and 1 Mohm) 40 ns after each `test_clk` edge at 20 MHz,
and its figures come from `signoff sim signoff/bowdac.toml testmode` at each
corner on commit eb524bd.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Peak output, code 31, dBm | at least 9.5 | 10.58 | 6.56 | 7.93 | 12.72 |
| Drain efficiency, code 31, % | at least 30 | 38.2 | 28.5 | 34.5 | 44.3 |
| Drain efficiency, code 16 (stretch), % | at least 20 | 20.3 | 12.6 | 16.6 | 27.7 |
| Amplitude deviation, % of full scale | at most 4 | 2.52 | 5.58 | 4.28 | 9.36 |
| Phase spread, degrees | at most 12 | 6.2 | 10.7 | 11.5 | 12.5 |
| Smallest step over its ideal size | at least 0.5 | 0.82 | 0.77 | 0.82 | 0.61 |
| ACPR, model, dBc | at most -25 (stretch -30) | -36.8 | -32.8 | -33.3 | -34.6 |
| Model against transistors, % of full scale | at most 3 | 0.47 | 0.28 | 0.49 | 0.80 |
| Switch-gate duty cycle, % | 47 to 53 (own row) | 49.4 | 48.1 | 52.4 | 48.9 |
| Test-mode segment conductance error, % | at most 5 | 0.52 | 0.84 | 0.72 | 0.35 |
| Drawn array alone, segment conductance error, % | at most 5 | 0.57 | 0.87 | 0.79 | 0.38 |
| Receiver phase margin, core, degrees | at least 45 | 67.9 | 74.0 | 81.2 | 61.9 |
| Receiver start-up, core, ns | at most 1000 | 89 | 95 | 96 | 90 |
| Receiver phase margin, drawn clkrx alone, degrees | at least 45 | 70.8 | 76.0 | 83.1 | 69.3 |
| Receiver start-up, drawn clkrx alone, ns | at most 1000 | 90 | 96 | 96 | 89 |
| Drain peak, V | at most 3.3 (own row) | 1.78 | 1.26 | 1.40 | 2.24 |
| lv switch drain peak, V | at most 1.32 (own row) | 1.00 | 0.94 | 0.93 | 1.09 |
| vcas ripple, mV | at most 100 (own row) | 37 | 30 | 31 | 44 |
| vdd ripple at the pin, mV | none | 8.6 | 5.5 | 5.5 | 12.7 |
| Drain supply current, code 0, rfclk absent, nA | at most 100000 (own row) | 15 | 18 | 0.01 | 3.3 |

The logic and its flow run once, with no corner:

| Figure | Limit | Result |
|---|---|---|
| Logic testbench failures | 0 | 0 of 289 checks |
| Unknown outputs after reset, RTL and gate-level netlist | 0 | 0 |
| Routing violations, stock OpenROAD flow | 0 | 0 |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0.036 ns |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.079 ns |

The stress run at ff, 85 C, vdd 1.32 V and vpa 0.88 V gives an lv switch
drain peak of 1.07 V and a drain peak of 2.02 V. Each drawn leaf has zero DRC errors
and matches its schematic in its own configuration (`signoff/array.toml`,
`signoff/clkrx.toml`, `signoff/drivers.toml`), and each of the five planted
faults was caught.

Peak power is missed at the slow corners, drain efficiency at ss_hot,
linearity at ss_hot, ss_cold and ff_cold, and the phase spread at ff_cold. These rows stand in
`signoff/pending` with their figures, and their three recorded attempts and
what limits them are in `doc/failures.rst`. Drawing the drivers cost the slow
corners 0.3 to 0.5 dB of output power against the schematic drivers, and the
segment offsets and duty cycle were retuned for the drawn wiring
(`doc/failures.rst`, "Wire load on the narrow drivers").

The drive chain was re-tapered to spend less of the driver power row. The
second inverters of segments 2 to 4 are narrower and the NAND2's enable pmos
is drawn at the least width, which took driver and clock power at tt from
11.80 to 11.41 mW and cost the slow corners 0.2 to 0.3 dB of output. A target
of 10.5 mW was not reached, because the `dr` nets' drawn wire and the final
inverters' gates alone take 2.5 mW, and narrower NAND2s and first inverters
stop the chain at the slow corners (`doc/failures.rst`, "Drive chain
power").

Every testbench now feeds vdd through one bond wire (1 nH and 0.2 ohm). With
that feed and no decoupling, a scratch run of code 31 gave 9.58 dBm and a
41.8 % duty cycle at tt and no settled output at ss_hot. Each of the drivers
and the array now holds half of a split decoupling, and `vdrv`, `vcas` and the
drivers' rails are fed from both ends. The finger merge first wrote each
cascode as one device, which the kit's hv model gives 37 ohm of gate
resistance against 1.5 ohm for the drawn fingers. Written as single fingers,
the cascodes gained the slow corners about 0.5 dB and 3 points of efficiency,
and segment 1's first inverter was widened to restore the phase over the
codes, which still misses at ff_cold. A resistance extraction of the drain,
vss and vcas (`make rc-check`, outside CI) costs 0.47 dB at tt, over the
0.1 dB aimed at, and stands in `signoff/pending` with its three layout
attempts.

## Blocks

`bowdac_core` (`cells/bowdac_core.sp`) holds the three analog leaves, and
`bowdac` (`cells/bowdac.sp`) is the core with `ctrl`. Each leaf is drawn by its
own Magic script from the kit's device generators, and is checked and
extracted in its own configuration. The extracted netlists have each device's
parallel fingers merged by `scripts/merge_fingers.py`, with every extracted
capacitance kept, and the core's testbenches simulate them.

| Leaf | Schematic | Layout | Contents |
|---|---|---|---|
| clkrx | `cells/clkrx.sp` | `scripts/clkrx_layout.tcl`, 42 by 16 um | cap_cmim coupling, self-biased lv inverter with rppd feedback, second inverter |
| drivers | `cells/drivers.sp`, `cells/clktree.sp`, `cells/supplydec.sp` | `scripts/drivers_layout.tcl`, two strips of 11 um along the array, with the vdd decoupling beyond them (361 by 171 um in all) | clktree (hold gate, ck = clk or hold, and the ck driver), then per cell a NAND2 and two inverters scaled with the cell; the NAND2 and first inverter, narrowed together, set the segment's clock offset, and the second inverter is tapered per segment; one supply decoupling cell on `vdd` |
| array | `cells/array.sp`, `cells/vcasdec.sp`, `cells/shunt.sp`, `cells/testgate.sp`, `cells/supplydec.sp` | `scripts/array_layout.tcl`, 933 by 119 um | 31 cells of 10, 15, 19 and 36 unit fingers (segments 1 to 4): final inverter on `vdrv`, 1.2 um lv switch finger, 3 um hv cascode finger, 130 ohm rppd ballast finger; the 0.46 pF shunt, the test gates, the vcas decoupling (15 pF of cap_cmim and an hv MOS capacitor) and one supply decoupling cell on `vdrv` |
| ctrl | `rtl/ctrl.sv` | stock OpenROAD flow | binary-to-thermometer decoder and test-mode sequencer, synthesised onto the kit's standard cells |
| model | `rtl/bowdac_model.sv` | | real-number model of the whole branch, the Norton equation of the enabled and disabled cells |

The array's 31 cells sit in two rows on either side of a 10 um TopMetal1
drain bus, with the cells of the four segments interleaved so that each
segment's centroid lies at the middle of the bus. The vcas decoupling and
the damper of the `vdrv` decoupling are placed at the bus's left end, the
low-loss part of the `vdrv` decoupling at both ends of the rows, and the shunt
and the test gates at the right end. `vdrv` and `vcas` are strapped on the
upper metals and fed from both ends of the rows, and vss also returns on a
TopMetal2 band over the drain bus. Each driver is drawn beside the cell it feeds, in a strip below and a
strip above the array. The array's vss rails fill every metal across its
width, so ck crosses between the strips at the array's left end. The clock
tree sits under the lower strip's left end and feeds both strips as equal
branches from the middle of that crossing, so a driver's ck delay depends on
its x alone. The three leaves are not yet joined into one core layout (see
`signoff/pending`).

The final inverters of the array run from their own net `vdrv`, which the core
ties to `vdd`. Holding the switch strength over the corners by regulating
`vdrv` was tried with an ideal supply and did not pay (see
`doc/failures.rst`), so no regulator is built.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfclk | input | 2.4 GHz clock, 0 dBm from a 50 ohm source, AC-coupled on chip |
| code[4:0] | input | amplitude code, binary, vdd levels |
| test_en | input | test mode when high |
| test_clk, test_rst_n | input | tester clock and active-low reset of the sequencer |
| seg[2:0] | output | segment that conducts in test mode, 0 when none does |
| drain | inout | switch-bank output to the off-chip load network and its dc feed |
| force, sense | inout | test pins, connected to drain through the test gates |
| vdd | supply | driver and logic supply, 1.08 to 1.32 V (typical 1.2 V) |
| vcas | bias | cascode and test-gate bias, 1.8 V |
| vss | ground | one ground for logic, drivers and the switch sources |

The cascode channels exchange charge with `vcas` every RF cycle, tens of mA
at 2.4 GHz at full code. The core decouples `vcas` locally with about 110 pF
at 2.4 GHz (an AC run of the extracted array leaf, recorded in
`doc/failures.rst`). The bias line that feeds it must have a source impedance
no higher than 5 ohm in series with 1 nH, and every testbench feeds `vcas`
through exactly that.

Every testbench feeds `vdd` through one bond wire, 1 nH and 0.2 ohm
(`supply_feed` in `benches/sources.inc`), and takes `vss` as ideal. The
drivers and the array each hold one decoupling cell (`cells/supplydec.sp`):
50 pF of short lv fingers that carry each cycle's charge, and a damper of
150 pF behind 6.2 ohm of rppd that damps the bond wire's ring.

The drain supply `vpa` (0.72 to 0.88 V) reaches the drain through the
off-chip dc-feed inductor L_D and is not a port of the core. The off-chip
network used by every testbench is `benches/load.inc`: L_D = 1.2 nH, a series
arm of 2.61 nH and 4.14 pF, and 1.93 pF across the 50 ohm port, each at Q = 20.

## Usage rules

- While `rfclk` is absent, `code` must be 0 or test mode must be held in
  reset. Otherwise the receiver rests at its trip point, the clock tree has no
  defined level, and enabled cells conduct DC from `vpa` through L_D.
- Allow about 13 ns after `rfclk` starts before you rely on the output
  amplitude at the slow corners, while the receiver's bias settles.
- In test mode the tester leaves `vpa` open and forces 1 mA into `force`
  with at most 1 V of compliance. Each rising edge of `test_clk` selects the
  next segment (1, 2, 3, 4, then none), at up to 20 MHz. Read `sense` at
  least 40 ns after the edge, with at most 0.5 pF and at least 1 Mohm on it.
  Segment conductance is 1 mA over the sensed voltage. After `test_rst_n`,
  and whenever `test_en` changes, no cell conducts and `seg` reads 0.

## Building and testing

Bowdac needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Yosys (with
`read_slang`), Icarus Verilog, Magic, OpenROAD with the OpenROAD flow scripts
under `FLOW_HOME`, Python 3 with numpy, scipy and pytest, a Python with the
klayout module (`PYTHON_EXE`), and the sign-off command `signoff`, which the
project needs and does not contain. The plots also need matplotlib, which CI
does not use. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds `ctrl` and the three leaves, and runs the code sweep at the typical corner, printing its figures |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/` side by side, and prints `signoff/pending` |
| `make layout` | draws the three leaves into `build/array`, `build/clkrx` and `build/drivers` |
| `make power` | prints the driver and clock power by block at tt on the extracted core and writes `doc/power_tt.csv`, outside CI |
| `make ramp` | runs all 32 codes at tt on the extracted core, compares them with the model, and writes `doc/ramp_tt.csv`, outside CI |
| `make plots RUN=build/signoff/bowdac` | draws the datasheet plots into `doc/plots` from a run's folders and the drawn leaves |
| `make losses CORNER=tt` | prints where the drain supply's power goes at code 31, on the schematic, and the floor of the width-scaled losses, outside CI |
| `make skew` | extracts the drivers with wire resistance and prints the Elmore delay of ck to every driver, outside CI |
| `make crossed` | runs each block's shortest testbench at the crossed corners, outside CI |
| `make rc-check CORNER=tt` | extracts the array with wire resistance, keeps it on the drain, vss and vcas, and runs code 31 with and without it, outside CI |
| `make ring` | runs the code-step testbench at ss_cold for the datasheet's vdd ring plot, outside CI |

`make test` is the test command of CI (`.ci/run`), which prints its wall time
and its CPU time (user and system of every process) at the end. One code run
takes about 55 to 66 s of CPU (`code_cpu_s`, printed by the codes testbench).
The CI run of commit 454b035 took 1649 s of wall time on 8 cores, shared with
three runs outside CI, and 138.2 minutes of CPU time. A second run, of commit
9f6b4dc, on an otherwise idle machine took 1417 s and 146.1 minutes, with the
same figures. Both are under the 150 minutes that a 2-core machine allows
within CI's 120-minute limit, the second by only 3.9 minutes
(`doc/failures.rst`, "CI time"). The CI run of commit 134a6b5, with the
test-mode testbench at 20 MHz, took 1081 s and 112.0 minutes on an otherwise
idle machine, and reproduced the test-mode figures above. The CI run of
commit 1ada36f, which changed documents only, took 1199 s and 129.1 minutes.

## Documents

- `doc/datasheet.rst` is the user guide for integrating Bowdac, with the
  electrical characteristics over the corners and the main curves.
- `doc/design_review.rst` keeps the review of the plan, with the fix and the
  covering run for each case.
- `doc/failures.rst` keeps each design failure, its cause and fix, and the
  recorded attempts at the rows that are not met.

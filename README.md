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

Every circuit is hand-written SPICE on the kit's devices, one block to a file
in `cells/`. The control logic is SystemVerilog in `rtl/`, synthesised onto
the kit's standard cells by the build.

## Block diagram

```
 rfclk (50 ohm) -> clkrx -> clktree ----------> drivers x31 -> array (31 cells) --> drain -> off-chip load -> 50 ohm
                   self-biased  hold gate         AND + taper   final inverter (vdrv), |
                   inverter       ^                  ^           lv switch, hv cascode, +-- shunt (cap_cmim)
                                  |                  | en[30:0]  rppd ballast           +-- testgate -> force, sense
 code[4:0] -------------------> ctrl (decoder, sequencer)          ^
 test_en, test_clk, test_rst_n ->  hold, tg_en, seg[2:0]            vdrv tied to vdd    vcas -> vcasdec
```

`bowdac_core` (`cells/bowdac_core.sp`) holds every analog block. `bowdac`
(`cells/bowdac.sp`) is the core with `ctrl`. The final inverters of the array
run from their own net `vdrv`, which the core ties to `vdd`. Holding the
switch strength over the corners by regulating `vdrv` was tried with an ideal
supply and did not pay (see `doc/failures.rst`), so no regulator is built.

The array is drawn by `scripts/array_layout.tcl` from the kit's Magic device
generators. Its 31 cells sit in two rows on either side of a 10 um TopMetal1
drain bus, with the cells of the four segments interleaved so that each
segment's centroid lies at the middle of the bus. Every testbench simulates
the extracted array, with each cell's parallel fingers merged into one device
by `scripts/merge_fingers.py` and every extracted capacitance kept.

| Block | File | Contents |
|---|---|---|
| clkrx | `cells/clkrx.sp` | cap_cmim coupling, self-biased lv inverter with rppd feedback, second inverter |
| clktree | `cells/clktree.sp` | hold gate (ck = clk or hold) and the buffer into the 31 AND inputs |
| drivers | `cells/drivers.sp` | per cell a NAND2 and two inverters, scaled with the cell; the NAND2 and first inverter, narrowed together, set the segment's clock offset |
| array | `cells/array.sp`, drawn by `scripts/array_layout.tcl` | 31 cells of 10, 15, 19 and 36 unit fingers (segments 1 to 4): final inverter on `vdrv`, 1.2 um lv switch finger, 3 um hv cascode finger, 130 ohm rppd ballast finger |
| vcasdec | `cells/vcasdec.sp` | vcas decoupling, 15 pF of cap_cmim and an hv MOS capacitor |
| shunt | `cells/shunt.sp` | 0.46 pF cap_cmim from drain to ground |
| testgate | `cells/testgate.sp` | force and sense gates, each two NMOS in series, the outer one hv with its gate on vcas; the inner force gate is lv |
| ctrl | `rtl/ctrl.sv` | binary-to-thermometer decoder and test-mode sequencer |
| model | `rtl/bowdac_model.sv` | real-number model of the whole branch, the Norton equation of the enabled and disabled cells |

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
at 2.4 GHz at full code. The core decouples `vcas` locally with about 100 pF:
15 pF of cap_cmim and an hv MOS capacitor of 88 pF at 2.4 GHz (an AC run of
the capacitor alone, recorded in `doc/failures.rst`). The bias line that
feeds it must have a source impedance no higher than 5 ohm in series with
1 nH, and every testbench feeds `vcas` through exactly that.

The drain supply `vpa` (0.72 to 0.88 V) reaches the drain through the
off-chip dc-feed inductor L_D and is not a port of the core. The off-chip
network used by every testbench is `benches/load.inc`: L_D = 1.2 nH, a series
arm of 2.61 nH and 4.14 pF, and 1.93 pF across the 50 ohm port, each at Q = 20.

## Usage rules

- While `rfclk` is absent, `code` must be 0 or test mode must be held in
  reset. Otherwise the receiver rests at its trip point, the clock tree has no
  defined level, and enabled cells conduct DC from `vpa` through L_D.
- In test mode the tester leaves `vpa` open, forces 1 mA into `force` only
  while `seg` is not 0 (with at most 1 V of compliance) and reads `sense`.
  Segment conductance is 1 mA over the sensed voltage. Each rising edge of
  `test_clk` selects the next segment (1, 2, 3, 4, then none). After
  `test_rst_n`, and whenever `test_en` changes, no cell conducts and `seg`
  reads 0.

## Results

Every figure below comes from the CI run of commit 8c362bf (`.ci/run` on a
clean clone, 1626 s on 8 cores), and the CI run of 889e735 gave the same
figures. The array is
simulated from its extracted layout and every other block from its
schematic. signoff labels these rows "on the schematic", because not every
block is drawn. ACPR and the model agreement come from the real-number model
(`rtl/bowdac_model.sv`), which the codes testbench fits to its own sweep at
each corner. These rows hold at the typical corner alone:

| Figure | Limit | tt |
|---|---|---|
| Driver and clock power, code 31 | at most 12 mW | 11.69 mW |
| Code-step settling through the decoder | at most 8 RF cycles | 4 cycles |
| Drain peak through the code steps | at most 3.3 V (own row) | 1.92 V |

The other rows hold at every corner. The test-mode figure is the worst of 12
mismatch samples.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Peak output, code 31, dBm | at least 9.5 | 10.33 | 6.70 | 7.88 | 12.53 |
| Drain efficiency, code 31, % | at least 30 | 35.5 | 26.5 | 32.1 | 41.6 |
| Drain efficiency, code 16 (stretch), % | at least 20 | 18.1 | 11.6 | 14.7 | 25.2 |
| Amplitude deviation, % of full scale | at most 4 | 3.27 | 8.19 | 6.11 | 7.77 |
| Phase spread, degrees | at most 12 | 5.0 | 8.9 | 10.7 | 10.5 |
| Smallest step over its ideal size | at least 0.5 | 0.85 | 0.70 | 0.75 | 0.65 |
| ACPR, model, dBc | at most -25 (stretch -30) | -37.0 | -31.6 | -32.2 | -35.5 |
| Model against transistors, % of full scale | at most 3 | 0.41 | 0.66 | 0.59 | 0.67 |
| Switch-gate duty cycle, % | 47 to 53 (own row) | 48.7 | 47.8 | 48.4 | 48.6 |
| Segment conductance error, % | at most 5 | 0.69 | 1.01 | 0.76 | 0.50 |
| Receiver phase margin, degrees | at least 45 | 70.2 | 75.7 | 83.1 | 67.6 |
| Receiver start-up, ns | at most 1000 | 88 | 93 | 93 | 88 |
| Drain peak, V | at most 3.3 (own row) | 1.75 | 1.25 | 1.39 | 2.21 |
| lv switch drain peak, V | at most 1.32 (own row) | 1.03 | 0.94 | 0.93 | 1.14 |
| vcas ripple, mV | at most 100 (own row) | 39 | 31 | 33 | 49 |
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
drain peak of 1.11 V and a drain peak of 1.99 V. The drawn array alone
(`signoff run signoff/array.toml`, same CI run) has zero DRC errors, matches
its schematic, and reads its segment conductances within 0.92 % of the design
ratio over 12 mismatch samples at each corner. The three planted faults of
`signoff/bowdac.toml` and the one of `signoff/array.toml` were each caught.

The full 32-code ramp at tt (`make ramp`, extracted array, table in
`doc/ramp_tt.csv`) gives an amplitude deviation of 3.27 % of full scale, a
smallest step of 0.78 of its ideal size and a phase spread of 5.4 degrees.
The model, fitted to the nine CI codes alone, agrees with all 32 codes within
0.45 % of full scale.

Peak power and drain efficiency are missed at the slow corners, and linearity
at ss_hot, ss_cold and ff_cold. These rows stand in `signoff/pending` with
their figures, and their three recorded attempts and what limits them are in
`doc/failures.rst`.

## Building and testing

Bowdac needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Yosys (with
`read_slang`), Icarus Verilog, Magic, OpenROAD with the OpenROAD flow scripts
under `FLOW_HOME`, Python 3 with numpy, scipy and pytest, a Python with the
klayout module (`PYTHON_EXE`), and the sign-off command `signoff`. The plots
also need matplotlib, which CI does not use. `signoff` is the project's sign-off: only a last
line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds `ctrl` and runs the code sweep at the typical corner, printing its figures |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws the array into `build/array/array.gds` |
| `make ramp` | runs all 32 codes at tt on the extracted array, compares them with the model, and writes `doc/ramp_tt.csv`, outside CI |
| `make plots RUN=build/signoff/bowdac` | draws the datasheet plots into `doc/plots` from a run's folders |
| `make losses CORNER=tt` | prints where the drain supply's power goes at code 31, outside CI |
| `make crossed` | runs each block's shortest testbench at the crossed corners, outside CI |

`make test` is the test command of CI (`.ci/run`). One code run takes about 47 s of CPU (`code_cpu_s`, printed by the codes testbench). The whole of CI took 1626 s on 8 cores, in the CI run whose figures are given above.

## Documents

- `doc/datasheet.rst` is the user guide for integrating Bowdac, with the
  electrical characteristics over the corners and the main curves.
- `doc/design_review.rst` keeps the review of the plan, with the fix and the
  covering run for each case.
- `doc/failures.rst` keeps each design failure, its cause and fix, and the
  recorded attempts at the rows that are not met.

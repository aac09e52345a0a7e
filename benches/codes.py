#!/usr/bin/env python3
"""Codes testbench"""

import functools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bowdac_measure import MeasureError, acpr, linearity, model, rf, testmode, waveform
from bowdac_measure.power import edge_charges

F0 = 2.4e9
CODES = [31, 0, 4, 8, 12, 16, 20, 24, 28]
# Run 32 cycles, because at ss_cold the receiver's bias and the narrow drivers take about 13 ns to
# settle after the clock starts. An 8 ps step limit moves code 31 by 0.03 dB against 4 ps, at 60 % of the CPU.
CYCLES = 32
MAX_STEP = "8p"

# Code 0 leaves every switch off and the output near zero, so it has nothing to settle and runs 12 cycles
OFF_CYCLES = 12
WINDOW = 3

# cycles after the clock starts over which the ring on the vdd pin is read
START_CYCLES = 8
SETTLE_PCT_FS = 0.5
R_OUT = 50.0
STRESS = {"vdd": 1.32, "vpa": 0.88, "vcas": 1.8}
STRESS_CODES = [31, 24]
CPU_SECONDS = {}

# ngspice runs at a time: two in CI, where four corners share eight cores, and eight for the full ramp
SWEEP_WORKERS = 2
RAMP_CODES = list(range(32))
RAMP_WORKERS = 8

# codes at which each segment's last cell is on, for the power table by block
POWER_CODES = [0, 8, 16, 24, 31]
POWER_SUPPLIES = {"clkrx": "vrx", "drivers": "vdrivers", "final": "vfinal"}

# final-inverter devices of a switch cell, by model and the supply on their source
FINAL_DEVICES = {"pmos": ("sg13_lv_pmos", "vdrv"), "nmos": ("sg13_lv_nmos", "vss")}

# The run with the final inverters sensed must draw what the plain run at code 31 does, within this share.
SENSED_AGREEMENT_PCT = 1.0

# Step the sensed run at 1 ps at most. At 8 ps each switch-gate edge holds only a few points, and the
# crowbar, a small part of the edge currents, read 2 uW in all against 51 uW at 1 ps and 52 uW at 0.5 ps.
SENSED_MAX_STEP = "1p"

# ACPR stimulus
OFDM_SEED = 1
CODE_RATE = 600e6

# cells whose inner nodes are probed, one per segment
PROBED = [0, 8, 16, 30]

# inner net of a probed cell, in the schematic's hierarchy or the extracted array's flat names
PROBE = "v(xcore.xarray.xcell{cell}.{net})"
EXTRACTED_PROBE = "v(xcore.xarray.xcell{cell}_{net})"

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def log(message):
    print(message, file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VPA", "SIGNOFF_VCAS"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"codes: missing {', '.join(missing)}; run this bench through signoff")
    if not STDCELLS.is_file():
        raise SystemExit(f"codes: no standard-cell netlist at {STDCELLS}")
    return {name: os.environ[name] for name in names}


@functools.cache
def netlist_text():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def probe(cell, net):
    form = EXTRACTED_PROBE if f"xcell{PROBED[0]}_mid" in netlist_text() else PROBE
    return form.format(cell=cell, net=net)


def subckt_span(lines, name):
    """First and last line of a subcircuit's body."""
    start = next((n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    end = next((n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return start + 1, end


def rewire_finals(body, cells, suffix):
    """Put a 0 V source between each final inverter's source terminal and its supply.

    cells maps a cell to its (input, output) nets, and suffix names that cell's sources and nets."""
    wanted = {nets: cell for cell, nets in cells.items()}
    counts = {cell: {kind: 0 for kind in FINAL_DEVICES} for cell in cells}
    result = []
    for line in body:
        tokens = line.split()
        kind = next((kind for kind, (model, _) in FINAL_DEVICES.items()
                     if tokens[:1] and tokens[0][:1].lower() == "x" and tokens[5:6] == [model]), None)
        if kind is None:
            result.append(line)
            continue
        supply = FINAL_DEVICES[kind][1]
        drain, gate, source = tokens[1:4]
        ends = {drain, source}
        cell = next((cell for (feed, output), cell in wanted.items()
                     if gate == feed and ends == {output, supply}), None)
        if cell is None:
            result.append(line)
            continue
        counts[cell][kind] += 1
        side = 1 if drain == supply else 3
        tokens[side] = f"diag_{kind[0]}f{suffix(cell)}"
        result.append(" ".join(tokens))

    # sources last, each once a cell, positive toward vss
    for cell in cells:
        missing = [kind for kind, count in counts[cell].items() if count == 0]
        if missing:
            raise MeasureError(f"cell {cell} has no final-inverter {' or '.join(missing)} on {cells[cell][0]}")
        result += [f"vdiag_pf{suffix(cell)} vdrv diag_pf{suffix(cell)} 0",
                   f"vdiag_nf{suffix(cell)} diag_nf{suffix(cell)} vss 0"]
    return result


def instrument_finals(text, instance="xarray"):
    """The cells with a 0 V source on each final inverter's pmos and nmos source, and the vectors to write.

    These sources are ideal and belong to the power run's diagnostic copy of the netlist alone.
    Returns the copy and, for each cell, its switch gate and its pmos and nmos source currents."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    first, last = subckt_span(lines, "array")
    ports = lines[first - 1].split()[2:]
    if "vdrv" not in ports or "vss" not in ports:
        raise MeasureError("the array has no vdrv or vss port")
    body = lines[first:last]
    instances = {int(match.group(1)): line for line in body
                 if (match := re.match(r"xcell(\d+)\s.*\spacell(\s|$)", line, re.I))}

    # The schematic array holds pacell instances, the extracted one flat devices on xcellN_ nets.
    if instances:
        start, end = subckt_span(lines, "pacell")
        if not {"dr", "vdrv", "vss"} <= set(lines[start - 1].split()[2:]):
            raise MeasureError("pacell has no dr, vdrv or vss port")
        lines[start:end] = rewire_finals(lines[start:end], {"pacell": ("dr", "gate")}, lambda cell: "")
        finals = {cell: (f"v({instance}.xcell{cell}.gate)", f"i(v.{instance}.xcell{cell}.vdiag_pf)",
                         f"i(v.{instance}.xcell{cell}.vdiag_nf)") for cell in sorted(instances)}
    else:
        cells = sorted(int(port[2:]) for port in ports if re.fullmatch(r"dr\d+", port))
        if not cells:
            raise MeasureError("the array has neither pacell instances nor dr ports")
        lines[first:last] = rewire_finals(body, {cell: (f"dr{cell}", f"xcell{cell}_gate") for cell in cells}, str)
        finals = {cell: (f"v({instance}.xcell{cell}_gate)", f"i(v.{instance}.vdiag_pf{cell})",
                         f"i(v.{instance}.vdiag_nf{cell})") for cell in cells}
    header = "* diagnostic copy of the cells, 0 V sources on the final inverters' sources for the power run"
    return "\n".join([header] + lines) + "\n", finals


def stress_header(folder):
    """Fast process at 85 C with the highest supplies, which no locked corner holds."""
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")

    # keep signoff's simulator options, KLU among them, which the extracted array needs
    options = [line for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
               if line.lower().startswith(".option")]
    if not options:
        raise SystemExit(f"codes: no .option line in {os.environ['SIGNOFF_HEADER']}")
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_ff", f".lib {models / 'cornerMOShv.lib'} mos_ff",
             f".lib {models / 'cornerRES.lib'} res_bcs", f".lib {models / 'cornerCAP.lib'} cap_bcs",
             *options, ".temp 85", f".param vdd={STRESS['vdd']} vpa={STRESS['vpa']} vcas={STRESS['vcas']}"]
    path = folder / "stress_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def core_lines(split):
    """The core, whole or as its three leaves on supplies of their own."""
    enables = " ".join(f"en{k}" for k in range(31))
    if not split:
        return ["xcore rfclk hold tg_en " + enables + " drain force sense vdd vcas 0 bowdac_core"]
    drives = " ".join(f"dr{k}" for k in range(31))
    return [
        "* leaves of bowdac_core, each on its own copy of vdd",
        "vrx rx_supply 0 {vdd}",
        "vdrivers drivers_supply 0 {vdd}",
        "vfinal final_supply 0 {vdd}",
        "xclkrx rfclk clk rx_supply 0 clkrx",
        f"xdrivers clk hold {enables} {drives} drivers_supply 0 drivers",
        f"xarray {drives} drain force sense tg_en vcas final_supply 0 array",
    ]


def deck(code, env, split=False, sensed=()):
    lines = [
        f"* codes testbench, code {code}" + (", final inverters sensed" if sensed else ""),
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells/bowdac_core.sp'}",
        f".include {ROOT / 'benches/load.inc'}",
        f".include {ROOT / 'benches/sources.inc'}",
        f".include {STDCELLS}",
        ".option method=gear reltol=1e-3",
    ]

    # The sensing sources carry picoamperes while a final device is off, which keeps KLU's first
    # time step from converging at the default abstol, so currents converge to 0.1 nA instead.
    if sensed:
        lines += [".option abstol=1e-10"]
    lines += [
        "",
        "* supplies, clock and load",
        "vdd quiet_vdd 0 {vdd}",
        "xvdd quiet_vdd vdd supply_feed",
        "vctl vctl 0 {vdd}",
        "vvpa vpa 0 {vpa}",
        "vvcas quiet 0 {vcas}",
        "xfeed quiet vcas bias_feed",
        "xclock rfclk 0 clock_source",
        "xload drain vpa out 0 offchip_load",
        "rforce force 0 10meg",
        "rsense sense 0 10meg",
        "",
        "* enables from standard-cell outputs",
    ]
    for k in range(31):
        level = "vctl" if k < code else "0"
        lines.append(f"xen{k} en{k} {level} vctl 0 sg13g2_buf_1")
    lines += [
        "xhold hold 0 vctl 0 sg13g2_buf_1",
        "xtg tg_en 0 vctl 0 sg13g2_buf_1",
        "",
        *core_lines(split),
        "",
        f".tran {SENSED_MAX_STEP if sensed else '2p'} {(OFF_CYCLES if code == 0 else CYCLES) / F0:.6e} 0 "
        f"{SENSED_MAX_STEP if sensed else MAX_STEP}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    probes = ["v(out)", "v(drain)", "i(vdd)", "v(vcas)", "i(vvpa)", "v(vdd)"]
    if split:
        probes += [f"i({source})" for source in POWER_SUPPLIES.values()] + list(sensed)
    else:
        for k in PROBED:
            probes += [probe(k, "mid"), probe(k, "tail"), probe(k, "gate")]
    lines += [f"wrdata {stem(code, sensed)}.txt " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def stem(code, sensed=()):
    return f"code{code}_sensed" if sensed else f"code{code}"


def simulate(code, env, folder, split=False, sensed=()):
    path = folder / f"{stem(code, sensed)}.sp"
    path.write_text(deck(code, env, split, sensed))
    log_path = folder / f"{stem(code, sensed)}.log"

    # reap ngspice here, so that its own CPU time is known when runs go in parallel
    with open(log_path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[code if not sensed else stem(code, sensed)] = usage.ru_utime + usage.ru_stime
    text = log_path.read_text()
    if process.returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
        raise SystemExit(f"codes: ngspice failed at code {code}; see {log_path}")
    return waveform.read_table(folder / f"{stem(code, sensed)}.txt")


def measure(table, vdd, vpa):
    t = waveform.column(table, "time")
    out = waveform.column(table, "v(out)")
    phasor = rf.fundamental(t, out, F0, WINDOW)

    # previous window for the settling check
    earlier = t < t[-1] - WINDOW / F0 + 1e-15
    before = rf.fundamental(t[earlier], out[earlier], F0, WINDOW)

    vpa_amps = -rf.mean_over(t, waveform.column(table, "i(vvpa)"), F0, WINDOW)
    vdd_amps = -rf.mean_over(t, waveform.column(table, "i(vdd)"), F0, WINDOW)
    figures = {
        "phasor": phasor,
        "drift": abs(abs(phasor) - abs(before)),
        "supply_w": vpa * vpa_amps,
        "driver_w": vdd * vdd_amps,
        "drain_peak": rf.peak_over(t, waveform.column(table, "v(drain)"), F0, WINDOW),
        "vcas_ripple": rf.peak_over(t, waveform.column(table, "v(vcas)"), F0, WINDOW)
        - rf.trough_over(t, waveform.column(table, "v(vcas)"), F0, WINDOW),
        "vdd_ripple": rf.peak_over(t, waveform.column(table, "v(vdd)"), F0, WINDOW)
        - rf.trough_over(t, waveform.column(table, "v(vdd)"), F0, WINDOW),
        "vdd_start": rf.span_between(t, waveform.column(table, "v(vdd)"), t[0], t[0] + START_CYCLES / F0),
    }

    # lv drain and cascode stress over the probed cells
    lv_peak = 0.0
    cascode_vds = 0.0
    recent = t >= t[-1] - WINDOW / F0
    for k in PROBED:
        mid = waveform.column(table, probe(k, "mid"))
        tail = waveform.column(table, probe(k, "tail"))
        gate = waveform.column(table, probe(k, "gate"))
        lv_peak = max(lv_peak, rf.peak_over(t, mid, F0, WINDOW))
        on = recent & (gate > 0.5 * vdd)
        if on.any():
            cascode_vds = max(cascode_vds, float(np.max(tail[on] - mid[on])))
    figures["lv_peak"] = lv_peak
    figures["cascode_vds"] = cascode_vds
    return figures


def gate_duty(table):
    """Switch-gate duty cycle of each probed cell, at half its swing."""
    t = waveform.column(table, "time")
    duties = []
    for k in PROBED:
        gate = waveform.column(table, probe(k, "gate"))
        middle = 0.5 * (rf.peak_over(t, gate, F0, WINDOW) + rf.trough_over(t, gate, F0, WINDOW))
        duties.append(rf.duty_cycle_pct(t, gate, F0, WINDOW, middle))
    return duties


def stress(env, folder):
    env = dict(env, SIGNOFF_HEADER=str(stress_header(folder)))
    results = []
    for code in STRESS_CODES:
        log(f"codes: stress run at ff, 85 C, code {code}")
        results.append(measure(simulate(code, env, folder), STRESS["vdd"], STRESS["vpa"]))
    print(f"drain_peak_v = {max(item['drain_peak'] for item in results):.6g}")
    print(f"lv_peak_v = {max(item['lv_peak'] for item in results):.6g}")
    print(f"cascode_vds_peak_v = {max(item['cascode_vds'] for item in results):.6g}")


def write_table(path, results, modelled, title):
    """Amplitude, phase and supply power by code, the model beside the transistors."""
    lines = [f"# {title}", "code,amplitude_v,phase_deg,model_amplitude_v,model_phase_deg,supply_mw"]
    for code in sorted(results):
        phasor = results[code]["phasor"]
        lines.append(f"{code},{abs(phasor):.6g},{np.degrees(np.angle(phasor)):.4f},{abs(modelled[code]):.6g},"
                     f"{np.degrees(np.angle(modelled[code])):.4f},{1e3 * results[code]['supply_w']:.5g}")
    path.write_text("\n".join(lines) + "\n")


def model_figures(results, folder, corner):
    """Fit the model to the sweep, compare it with the transistors and run the ACPR signal through it."""
    codes = sorted(code for code in results if code in CODES)
    phasors = [results[code]["phasor"] for code in codes]
    params = model.fit(codes, phasors, testmode.cell_fingers(ROOT / "cells/array.sp"))
    params_path = folder / "bowdac_model.params"
    model.write_params(params_path, params)
    log(f"codes: model fitted with {model.FREE_PARAMETERS} parameters to {len(codes)} codes, written to {params_path}")

    # compare at every simulated code
    simulated = sorted(results)
    at_codes = model.run(params_path, simulated, folder, "model_codes")
    agreement = model.agreement_pct_fs(simulated, at_codes, [results[code]["phasor"] for code in simulated])
    table = dict(zip(simulated, at_codes))
    ramp = dict(zip(RAMP_CODES, model.run(params_path, RAMP_CODES, folder, "model_ramp")))
    write_table(folder / "codes_table.csv", results, table,
                f"codes testbench at {corner}: transistors (core extracted) and the fitted model")
    model_lines = ["# model output by code at " + corner, "code,amplitude_v,phase_deg"]
    model_lines += [f"{code},{abs(value):.6g},{np.degrees(np.angle(value)):.4f}" for code, value in ramp.items()]
    (folder / "model_table.csv").write_text("\n".join(model_lines) + "\n")

    # quantise the OFDM signal to codes and run it through the model, phase ideal
    signal, papr_db = acpr.ofdm_signal(OFDM_SEED)
    stream, phase = acpr.quantise(signal)
    log(f"codes: ACPR signal of {len(stream)} samples at {CODE_RATE / 1e6:.0f} MS/s, PAPR {papr_db:.2f} dB")
    envelope = model.run(params_path, stream, folder, "model_acpr") * np.exp(1j * phase)
    frequencies, density = acpr.spectrum(envelope, CODE_RATE)
    keep = np.abs(frequencies) <= 60e6
    spectrum_lines = ["# ACPR spectrum of the model at " + corner, "frequency_hz,psd_db"]
    spectrum_lines += [f"{f:.6g},{10 * np.log10(max(p, 1e-300)):.4f}" for f, p in zip(frequencies[keep], density[keep])]
    (folder / "acpr_spectrum.csv").write_text("\n".join(spectrum_lines) + "\n")
    return {"agreement_pct_fs": agreement, "acpr_dbc": acpr.acpr_dbc(envelope, CODE_RATE)}


def sweep(codes, env, folder, vdd, vpa, workers=1):
    def one(code):
        log(f"codes: simulating code {code}")
        table = simulate(code, env, folder)
        item = measure(table, vdd, vpa)
        if code == 31:
            item["duties"] = gate_duty(table)
        log(f"codes: code {code:2d} took {CPU_SECONDS[code]:.1f} s of CPU")
        log(f"codes: code {code:2d} amplitude {abs(item['phasor']):.4f} V phase {np.degrees(np.angle(item['phasor'])):7.2f} deg "
            f"supply {1e3 * item['supply_w']:.2f} mW drain peak {item['drain_peak']:.2f} V")
        return code, item

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(one, codes))
    full_scale = abs(results[31]["phasor"])
    if full_scale <= 0:
        raise SystemExit("codes: no output at code 31")
    for code, item in results.items():
        if item["drift"] > SETTLE_PCT_FS / 100 * full_scale:
            raise SystemExit(f"codes: code {code} has not settled, its last two windows differ by "
                             f"{100 * item['drift'] / full_scale:.2f} % of full scale")
    return results


def ramp(env, folder, vdd, vpa):
    """Every code at one corner, the model fitted to the CI codes alone."""
    results = sweep(RAMP_CODES, env, folder, vdd, vpa, RAMP_WORKERS)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        figures = model_figures(results, folder, corner)
        amplitudes = [abs(results[code]["phasor"]) for code in RAMP_CODES]
        figures = {
            "agreement_pct_fs": figures["agreement_pct_fs"],
            "inl_pct_fs": linearity.inl_pct_fs(RAMP_CODES, amplitudes),
            "min_step_ratio": linearity.min_step_ratio(RAMP_CODES, amplitudes),
            "pm_spread_deg": linearity.phase_spread_deg(RAMP_CODES, [np.angle(results[code]["phasor"]) for code in RAMP_CODES]),
        }
    except MeasureError as error:
        raise SystemExit(f"codes: {error}")
    (folder / "ramp_table.csv").write_text((folder / "codes_table.csv").read_text()
                                           .replace("codes testbench at", "full ramp of the codes testbench (make ramp) at", 1)
                                           .replace("the fitted model", "the model fitted to codes 0, 4 to 28 and 31", 1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def block_power(supplies):
    """Power of each block from the leaves' supplies at the codes that close each segment, in W.

    supplies maps each code of POWER_CODES to the power drawn from each leaf's supply. The clock tree is
    the drivers' supply at code 0, where every NAND holds its output and only ck switches, and each
    segment's drivers and final inverters are the rise from the previous code."""
    missing = [code for code in POWER_CODES if code not in supplies]
    if missing:
        raise MeasureError(f"no supply powers at codes {missing}")
    rows = [("clkrx", supplies[31]["clkrx"]), ("clktree and ck line", supplies[0]["drivers"])]
    for segment, (low, high) in enumerate(zip(POWER_CODES, POWER_CODES[1:]), start=1):
        rows.append((f"segment {segment} drivers", supplies[high]["drivers"] - supplies[low]["drivers"]))
    for segment, (low, high) in enumerate(zip(POWER_CODES, POWER_CODES[1:]), start=1):
        rows.append((f"segment {segment} final inverters", supplies[high]["final"] - supplies[low]["final"]))
    rows.append(("total", sum(supplies[31].values())))
    return rows


def crowbar_rows(crowbar):
    """Crowbar power of the final inverters by segment and in all, in W, from each cell's figure."""
    cells = list(range(POWER_CODES[-1]))
    if sorted(crowbar) != cells:
        raise MeasureError(f"crowbar figures for cells {sorted(crowbar)}, expected 0 to {cells[-1]}")
    rows = []
    for segment, (low, high) in enumerate(zip(POWER_CODES, POWER_CODES[1:]), start=1):
        rows.append((f"segment {segment} final inverters crowbar", sum(crowbar[cell] for cell in range(low, high))))
    rows.append(("final inverters crowbar", sum(crowbar.values())))
    return rows


def final_crowbar(table, vectors, vdd):
    """Crowbar power of one final inverter in W: its nmos current while the switch gate rises and its pmos
    current while the gate falls, each from the source terminal, as vdd times the charge a period.

    The source terminals also carry part of each device's own gate charge, which flows against the
    crowbar while dr swings, so the figure reads below the crowbar in the channel alone."""
    t = waveform.column(table, "time")
    gate, pmos, nmos = (waveform.column(table, name) for name in vectors)

    # Both sources carry the switch gate's charge toward vss over a period, so a mean of either
    # that is not positive means the cell did not switch or a source is wired backwards.
    for name, current in (("pmos", pmos), ("nmos", nmos)):
        mean = rf.mean_over(t, current, F0, WINDOW)
        if mean <= 0:
            raise MeasureError(f"the {name} source current {vectors[1 if name == 'pmos' else 2]} "
                               f"has a mean of {mean:.3g} A toward vss")
    rising, falling = edge_charges(t, gate, nmos, pmos, F0, WINDOW)
    return vdd * F0 * (rising + falling)


def check_sensed(plain, sensed):
    """Refuse a sensed run that draws from any supply more than SENSED_AGREEMENT_PCT away from the plain one."""
    for block, watts in plain.items():
        if block not in sensed:
            raise MeasureError(f"the sensed run has no {block} supply")
        shift = 100 * (sensed[block] - watts) / watts
        log(f"codes: {block} supply {1e3 * watts:.4f} mW, {1e3 * sensed[block]:.4f} mW with the finals sensed ({shift:+.3f} %)")
        if abs(shift) > SENSED_AGREEMENT_PCT:
            raise MeasureError(f"the {block} supply moves {shift:+.2f} % with the final inverters sensed, "
                               f"more than {SENSED_AGREEMENT_PCT} %")


def power(env, folder, vdd):
    """Driver and clock power by block at code 31, from the leaves on supplies of their own."""
    text, finals = instrument_finals(netlist_text())
    diagnostic = folder / "cells_diagnostic.spice"
    diagnostic.write_text(text)
    sensed = [name for vectors in finals.values() for name in vectors]
    full = POWER_CODES[-1]

    def supplies_of(table):
        t = waveform.column(table, "time")
        return {block: -vdd * rf.mean_over(t, waveform.column(table, f"i({source})"), F0, WINDOW)
                for block, source in POWER_SUPPLIES.items()}

    def one(code):
        log(f"codes: power run at code {code}")
        return supplies_of(simulate(code, env, folder, split=True))

    def crowbar_run():
        log(f"codes: power run at code {full} with {len(finals)} final inverters sensed in {diagnostic}")
        table = simulate(full, dict(env, SIGNOFF_NETLIST=str(diagnostic)), folder, split=True, sensed=sensed)
        t = waveform.column(table, "time")
        through_pmos = sum(vdd * rf.mean_over(t, waveform.column(table, vectors[1]), F0, WINDOW) for vectors in finals.values())
        log(f"codes: the final pmos sources carry {1e3 * through_pmos:.4f} mW")
        return supplies_of(table), {cell: final_crowbar(table, vectors, vdd) for cell, vectors in finals.items()}

    # Five workers, so that the sensed run starts once code 0, the shortest, is done.
    with ThreadPoolExecutor(max_workers=len(POWER_CODES)) as pool:
        plain = {code: pool.submit(one, code) for code in POWER_CODES}
        extra = pool.submit(crowbar_run)
        supplies = {code: future.result() for code, future in plain.items()}
        sensed_supplies, crowbar = extra.result()
    check_sensed(supplies[full], sensed_supplies)
    rows = block_power(supplies)
    extra_rows = crowbar_rows(crowbar)

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    lines = [f"# driver and clock power by block at code 31, {corner}, written by benches/codes.py --power (make power); "
             "the crowbar rows are part of the final inverters' rows and not of the total",
             "block,power_mw"]
    for block, watts in rows + extra_rows:
        lines.append(f"{block},{1e3 * watts:.4g}")
        print(f"{block.replace(' ', '_')}_mw = {1e3 * watts:.6g}")

    # crowbar as a share of the final inverters' power
    finals_watts = dict(rows)
    finals_watts["final inverters"] = sum(watts for block, watts in rows if block.endswith(" final inverters"))
    for block, watts in extra_rows:
        whole = finals_watts[block.removesuffix(" crowbar")]
        if whole <= 0:
            raise MeasureError(f"{block.removesuffix(' crowbar')} draw {1e3 * whole:.3g} mW")
        print(f"{block.replace(' ', '_')}_pct = {100 * watts / whole:.4g}")
    (folder / "power_table.csv").write_text("\n".join(lines) + "\n")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    if sys.argv[1:] == ["--stress"]:
        stress(env, folder)
        return
    vdd = float(env["SIGNOFF_VDD"])
    vpa = float(env["SIGNOFF_VPA"])
    if sys.argv[1:] == ["--ramp"]:
        ramp(env, folder, vdd, vpa)
        return
    if sys.argv[1:] == ["--power"]:
        try:
            power(env, folder, vdd)
        except MeasureError as error:
            raise SystemExit(f"codes: {error}")
        return
    if sys.argv[1:]:
        raise SystemExit(f"codes: unknown arguments {sys.argv[1:]}")
    results = sweep(CODES, env, folder, vdd, vpa, SWEEP_WORKERS)
    duties = results[31]["duties"]
    log("codes: switch-gate duty cycle by segment " + ", ".join(f"{value:.1f} %" for value in duties))
    full_scale = abs(results[31]["phasor"])

    codes = sorted(results)
    amplitudes = [abs(results[code]["phasor"]) for code in codes]
    phases = [np.angle(results[code]["phasor"]) for code in codes]
    pout_w = full_scale ** 2 / (2 * R_OUT)
    pout16_w = abs(results[16]["phasor"]) ** 2 / (2 * R_OUT)
    try:
        figures = {
            "pout_dbm": rf.dbm(full_scale, R_OUT),
            "de31_pct": rf.drain_efficiency_pct(pout_w, vpa, results[31]["supply_w"] / vpa),
            "de16_pct": rf.drain_efficiency_pct(pout16_w, vpa, results[16]["supply_w"] / vpa),
            "inl_pct_fs": linearity.inl_pct_fs(codes, amplitudes),
            "pm_spread_deg": linearity.phase_spread_deg(codes, phases),
            "min_step_ratio": linearity.min_step_ratio(codes, amplitudes),
            "driver_mw": 1e3 * results[31]["driver_w"],
            "drain_peak_v": max(item["drain_peak"] for item in results.values()),
            "lv_peak_v": max(item["lv_peak"] for item in results.values()),
            "cascode_vds_peak_v": max(item["cascode_vds"] for item in results.values()),
            "vcas_ripple_mv": 1e3 * max(item["vcas_ripple"] for item in results.values()),
            "vdd_ripple_mv": 1e3 * max(item["vdd_ripple"] for item in results.values()),
            "vdd_start_mv": 1e3 * results[31]["vdd_start"],
            "duty_pct": rf.farthest_from(duties, 50.0),
            "code_cpu_s": max(CPU_SECONDS.values()),
        }
        figures.update(model_figures(results, folder, os.environ.get("SIGNOFF_CORNER", "unnamed corner")))
    except MeasureError as error:
        raise SystemExit(f"codes: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Code 31 with and without the wire resistance of the array's drain, vss and vcas"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]

import codes  # noqa: E402
import keep_resistance  # noqa: E402
from bowdac_measure import MeasureError, rf, waveform  # noqa: E402

# Both runs take the array unmerged, so that the wire resistance is the only difference.
CAPACITANCE = ROOT / "build/extracted/array.spice"
RESISTANCE = ROOT / "build/rc/array_kept.spice"
CASCODE = "sg13_hv_nmos"


def log(message):
    print(message, file=sys.stderr, flush=True)


def with_array(netlist, array):
    """The core's netlist with its array subcircuit swapped for another."""
    lines = netlist.splitlines()
    start = next((n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "array"]), None)
    if start is None:
        raise MeasureError("the core's netlist has no array subcircuit")
    end = next((n for n in range(start, len(lines)) if lines[n].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise MeasureError("the array subcircuit has no .ends")
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n" + array


def far_gate(text):
    """The cascode gate node of the highest effective resistance to the vcas pin, and that resistance."""
    kept, gates = [], set()
    for line_number, line in keep_resistance.statements(text):
        tokens = line.split()
        if tokens[:1] and tokens[0][:1].upper() == "R" and keep_resistance.net_of(tokens[1]) == "vcas":
            kept.append((tokens[1], tokens[2], keep_resistance.value(tokens[3], line_number)))
        elif CASCODE in tokens and tokens[0][:1].upper() == "X":
            drain, gate, source = tokens[1:4]
            if keep_resistance.net_of(gate) == "vcas" and all(keep_resistance.net_of(net).startswith("xcell") for net in (drain, source)):
                gates.add(gate)
    if not kept or not gates:
        raise MeasureError("the kept netlist has no vcas wire or no cascode gate on it")
    return keep_resistance.farthest(kept, "vcas", sorted(gates))


def run(name, array, env):
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(with_array(Path(env["SIGNOFF_NETLIST"]).read_text(), array))
    log(f"rc_check: {name} run of code 31 in {folder}")
    return codes.simulate(31, dict(env, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder)), folder)


def main():
    env = codes.environment()
    vdd, vpa = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VPA"])
    for path in (CAPACITANCE, RESISTANCE):
        if not path.is_file():
            raise SystemExit(f"rc_check: no {path}; run make rc-check")
    resistance = RESISTANCE.read_text()
    node, ohms = far_gate(resistance)
    log(f"rc_check: farthest cascode gate {node}, {ohms:.2f} ohm of vcas wire from the pin")

    # add the far gate to the table of the resistance run
    probe = f"v(xcore.xarray.{node})"
    plain = codes.deck

    def deck(code, run_env, split=False, sensed=()):
        text = plain(code, run_env, split, sensed)
        if Path(run_env["SIGNOFF_DIR"]).name == "resistance":
            text = text.replace(f"wrdata code{code}.txt ", f"wrdata code{code}.txt {probe} ", 1)
        return text

    codes.deck = deck
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, "capacitance", CAPACITANCE.read_text(), env),
                pool.submit(run, "resistance", resistance, env)]
        tables = [job.result() for job in jobs]
    try:
        items = [codes.measure(table, vdd, vpa) for table in tables]
        t = waveform.column(tables[1], "time")
        gate = waveform.column(tables[1], probe)
        far_ripple = rf.peak_over(t, gate, codes.F0, codes.WINDOW) - rf.trough_over(t, gate, codes.F0, codes.WINDOW)
        figures = {}
        for name, item in zip(["capacitance", "resistance"], items):
            amplitude = abs(item["phasor"])
            pout_w = amplitude ** 2 / (2 * codes.R_OUT)
            figures[f"pout_dbm_{name}"] = rf.dbm(amplitude, codes.R_OUT)
            figures[f"de31_pct_{name}"] = rf.drain_efficiency_pct(pout_w, vpa, item["supply_w"] / vpa)
            figures[f"vcas_ripple_mv_{name}"] = 1e3 * item["vcas_ripple"]
        figures["pout_difference_db"] = figures["pout_dbm_resistance"] - figures["pout_dbm_capacitance"]
        figures["vcas_far_ripple_mv"] = 1e3 * far_ripple
        figures["vcas_far_ohm"] = ohms
    except MeasureError as error:
        raise SystemExit(f"rc_check: {error}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()

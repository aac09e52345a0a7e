#!/usr/bin/env python3
"""Logic testbench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from bowdac_measure import MeasureError, model, testmode

ROOT = Path(__file__).resolve().parent.parent
CTRL = ROOT / "rtl/ctrl.sv"
MODEL = ROOT / "rtl/bowdac_model.sv"
TESTBENCH = ROOT / "benches/logic_tb.sv"
ARRAY = ROOT / "cells/array.sp"
NETLIST = ROOT / "build/ctrl/ctrl_synth.v"
SYNTHESIS = ROOT / "scripts/synth_ctrl.tcl"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
CELL_MODELS = [STDCELLS / "sg13g2_stdcell.v", STDCELLS / "sg13g2_udp.v"]
CODES = 32
FIGURES = ("failures", "checks", "reset_unknowns")

# design values of the model, per finger where the array scales them
V0 = 2.0
PHASE0 = 0.3
LOAD_B = 0.02
FINGER_G = 2e-3
OFF_G = 5e-5
OFF_B = 4e-4

# Give every segment its own phase, with both signs, so that a swapped segment or a sign error moves the output
THETAS = (0.05, -0.03, 0.08, -0.12)

# Drop the messages that the kit's cell models always raise in Icarus.
# Icarus cannot time their ifnone edge paths, whose delays are all zero, and
# sg13g2_sighold declares a wire implicitly. Any other message fails the compile.
CELL_MODEL_NOISE = ("sorry: ifnone with an edge-sensitive path is not supported.",
                    "warning: implicit definition of wire 'n1'.")

# each run: netlist, reset case and whether it stops after the reset test
RUNS = [("rtl", "driven", False), ("rtl", "floating", True), ("gates", "driven", True), ("gates", "floating", True)]


def log(message):
    print(message, file=sys.stderr, flush=True)


def design_params():
    params = {"v0": V0, "phase0": PHASE0, "load_g": 1.0 / model.LOAD_OHMS, "load_b": LOAD_B}
    for segment, (fingers, theta) in enumerate(zip(testmode.cell_fingers(ARRAY), THETAS), start=1):
        params[f"g{segment}"] = fingers * FINGER_G
        params[f"theta{segment}"] = theta
        params[f"off_g{segment}"] = fingers * OFF_G
        params[f"off_b{segment}"] = fingers * OFF_B
    return params


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        params[name] = float(value)
    if sorted(params) != sorted(model.NAMES):
        raise MeasureError(f"{path} does not hold the model's {len(model.NAMES)} parameters")
    return params


def write_inputs(folder):
    """Parameter file and the expected tables, from the values as written."""
    params_path = folder / "logic.params"
    model.write_params(params_path, design_params())

    # compute from the rounded file, which is what the model reads
    params = read_params(params_path)
    outputs = model.norton(params, range(CODES))
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("the Norton equation gives a non-number at the design values")
    rf_path = folder / "logic_rf.txt"
    rf_path.write_text("".join(f"{code} {value.real:.17g} {value.imag:.17g}\n"
                               for code, value in enumerate(outputs)))

    segments_path = folder / "logic_segments.txt"
    conductances = [0.0] + [cells * params[f"g{segment}"] for segment, cells in enumerate(model.SEGMENT_CELLS, start=1)]
    segments_path.write_text("".join(f"{state} {value:.17g}\n" for state, value in enumerate(conductances)))
    log(f"logic: full scale {abs(outputs[-1]):.6g} V, segment conductance "
        + ", ".join(f"{1e3 * value:.4g}" for value in conductances[1:]) + " mS")
    return params_path, rf_path, segments_path


def require(paths):
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")


def compile_image(name, sources, params_path, folder):
    image = folder / f"logic_{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", f'-DMODEL_PARAMS="{params_path.resolve()}"',
               "-o", str(image), *map(str, sources)]
    (folder / f"logic_{name}.cmd").write_text(" ".join(command) + "\n")
    log(f"logic: compiling the {name} image")
    compiled = subprocess.run(command, capture_output=True, text=True)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines()
                if line.strip() and not (line.startswith(str(STDCELLS)) and line.endswith(CELL_MODEL_NOISE))]
    (folder / f"logic_{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or messages or not image.is_file():
        log("\n".join(messages))
        raise MeasureError(f"iverilog failed on the {name} image (exit {compiled.returncode})")
    return image


def read_figures(output):
    """The three figure lines of one run, each given exactly once."""
    figures = {}
    for line in output.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", line)
        if match is None:
            raise MeasureError(f"garbled line {line.strip()!r}")
        if name in figures:
            raise MeasureError(f"{name} given twice")
        figures[name] = int(match.group(1))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} line")
    if figures["checks"] == 0:
        raise MeasureError("no checks were made")
    return figures


def simulate(image, reset_case, reset_only, tables, folder):
    rf_path, segments_path = tables
    command = ["vvp", "-n", str(image), f"+rf={rf_path}", f"+segments={segments_path}", f"+reset={reset_case}"]
    if reset_only:
        command.append("+reset_only")
    ran = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = ran.stdout + ran.stderr
    (folder / f"{image.stem}_{reset_case}.log").write_text(output)
    for line in output.splitlines():
        if line.startswith(("logic_tb:", "FAIL", "     expected")):
            log(line)
    if ran.returncode != 0 or "FATAL" in output:
        log(output[-2000:])
        raise MeasureError(f"vvp failed on {image.name} with +reset={reset_case} (exit {ran.returncode})")
    try:
        return read_figures(ran.stdout)
    except MeasureError as error:
        raise MeasureError(f"{image.name} with +reset={reset_case}: {error}") from None


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    require([CTRL, MODEL, TESTBENCH, ARRAY, NETLIST, *CELL_MODELS])

    # Refuse a netlist older than the RTL, whose reset test would pass for a design that is gone
    newest = max(CTRL.stat().st_mtime, SYNTHESIS.stat().st_mtime)
    if NETLIST.stat().st_mtime < newest:
        raise MeasureError(f"{NETLIST} is older than {CTRL.name} or {SYNTHESIS.name}; run make build")

    params_path, *tables = write_inputs(folder)
    images = {
        "rtl": compile_image("rtl", [CTRL, MODEL, TESTBENCH], params_path, folder),
        "gates": compile_image("gates", [NETLIST, *CELL_MODELS, MODEL, TESTBENCH], params_path, folder),
    }

    # Sum the figures of every run
    totals = dict.fromkeys(FIGURES, 0)
    for netlist, reset_case, reset_only in RUNS:
        log(f"logic: running the {netlist} image, code {reset_case}" + (", reset test only" if reset_only else ""))
        figures = simulate(images[netlist], reset_case, reset_only, tables, folder)
        log(f"logic: {netlist}, code {reset_case}: " + ", ".join(f"{name} {figures[name]}" for name in FIGURES))
        for name in FIGURES:
            totals[name] += figures[name]
    for name in FIGURES:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"logic: {error}")

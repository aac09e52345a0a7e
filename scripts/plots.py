#!/usr/bin/env python3
"""Datasheet plots"""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
R_OUT = 50.0
ROOT = Path(__file__).resolve().parent.parent
RUN_NAME = None

# layout view of the drawn leaves, run under the Python that carries the klayout module
# The drivers are drawn in the array's coordinates. The receiver is shown under the clock tree.
LAYOUT_SCRIPT = """
import sys
import klayout.db as db
import klayout.lay as lay
core = db.Layout()
top = core.create_cell("core")
for item in sys.argv[3:]:
    path, dx, dy = item.split(",")
    leaf = db.Layout()
    leaf.read(path)
    cell = core.create_cell(leaf.top_cell().name)
    cell.copy_tree(leaf.top_cell())
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(float(dx), float(dy))))
merged = sys.argv[2] + ".gds"
core.write(merged)
view = lay.LayoutView()
view.load_layout(merged, True)
view.load_layer_props(sys.argv[1])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1600, 700)
"""

# leaves in the drawn core, and where each one's origin lies in um
LEAVES = [("array", 0.0, 0.0), ("drivers", 0.0, 0.0), ("clkrx", -140.0, -43.0)]


def log(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def read_csv(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    return {name: rows[:, index] for index, name in enumerate(names)}


def unwrap_deg(values):
    return np.degrees(np.unwrap(np.radians(values)))


def stamp(figure, source):
    # name the run folder from the project's build tree, wherever the clone is
    source = source[source.find("build/"):] if "build/" in source else source
    if RUN_NAME:
        source = f"{source}, {RUN_NAME}"
    figure.text(0.01, 0.005, f"Made by scripts/plots.py from {source}", fontsize=6, color="grey")


def finish(figure, axes, xlabel, ylabel, source, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    stamp(figure, source)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def amplitude_phase(run, ramp, folder):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNERS:
        table = read_csv(run / "spec/codes" / corner / "codes_table.csv")
        modelled = read_csv(run / "spec/codes" / corner / "model_table.csv")
        full = table["amplitude_v"][table["code"] == 31][0]
        colour = COLOURS[corner]
        top.plot(table["code"], table["amplitude_v"] / full, "o", color=colour, label=f"{corner} transistors")
        top.plot(modelled["code"], modelled["amplitude_v"] / full, "-", color=colour, lw=1, label=f"{corner} model")

        # phase relative to code 31, codes 4 and up
        shown = table["code"] >= 4
        reference = table["phase_deg"][table["code"] == 31][0]
        bottom.plot(table["code"][shown], unwrap_deg(table["phase_deg"][shown] - reference), "o", color=colour)
        shown = modelled["code"] >= 1
        bottom.plot(modelled["code"][shown], unwrap_deg(modelled["phase_deg"][shown] - reference), "-", color=colour, lw=1)
    if ramp is not None:
        table = read_csv(ramp)
        full = table["amplitude_v"][table["code"] == 31][0]
        top.plot(table["code"], table["amplitude_v"] / full, "x", color="grey", label="tt full ramp")
    top.plot([0, 31], [0, 1], ":", color="grey", lw=0.8)
    top.set_ylabel("Amplitude / full scale")
    top.legend(fontsize=6, ncol=2)
    top.grid(alpha=0.3)
    bottom.set_ylabel("Phase from code 31 (deg)")
    bottom.set_xlabel("Code")
    bottom.grid(alpha=0.3)
    stamp(figure, f"{run} (codes testbench, core extracted; lines are the fitted model)")
    figure.tight_layout()
    figure.savefig(folder / "amplitude_phase.png", dpi=110)


def efficiency(run, folder):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        table = read_csv(run / "spec/codes" / corner / "codes_table.csv")
        shown = table["code"] > 0
        pout_mw = 1e3 * table["amplitude_v"][shown] ** 2 / (2 * R_OUT)
        axes.plot(table["code"][shown], 100 * pout_mw / table["supply_mw"][shown], "o-", color=COLOURS[corner], label=corner)
    finish(figure, axes, "Code", "Drain efficiency (%)", f"{run} (codes testbench, core extracted)",
           folder / "efficiency.png")


def spectrum(run, folder):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        table = read_csv(run / "spec/codes" / corner / "acpr_spectrum.csv")
        peak = np.max(table["psd_db"])
        axes.plot(table["frequency_hz"] / 1e6, table["psd_db"] - peak, color=COLOURS[corner], lw=0.8, label=corner)
    for centre in (-20, 0, 20):
        axes.axvspan(centre - 8, centre + 8, color="grey", alpha=0.08)
    axes.set_xlim(-60, 60)
    axes.set_ylim(-90, 5)
    finish(figure, axes, "Offset from carrier (MHz)", "PSD (dB from peak)",
           f"{run} (real-number model fitted at each corner)", folder / "acpr_spectrum.png")


def supply_ring(run, step_ss_cold, folder):
    sys.path.insert(0, str(ROOT))
    from bowdac_measure import waveform

    figure, (start, step) = plt.subplots(1, 2, figsize=(7.6, 3.4), sharey=False)
    for corner in ("tt", "ss_cold"):
        table = waveform.read_table(run / "spec/codes" / corner / "code31.txt")
        t = waveform.column(table, "time")
        start.plot(1e9 * t, waveform.column(table, "v(vdd)"), color=COLOURS[corner], lw=0.7, label=f"{corner}, code 31")
    steps = {"tt": run / "spec/step/tt/step.txt", "ss_cold": step_ss_cold}
    for corner, path in steps.items():
        if not path.is_file():
            log(f"no step record at {corner} in {path}, left out")
            continue
        table = waveform.read_table(path)
        t = waveform.column(table, "time")
        step.plot(1e9 * t, waveform.column(table, "v(vdd)"), color=COLOURS[corner], lw=0.7, label=f"{corner}, 31 to 4 to 28")
    start.set_title("Clock start", fontsize=9)
    step.set_title("Code steps at 5 ns and 10 ns", fontsize=9)
    step.set_xlabel("Time (ns)")
    step.legend(fontsize=7)
    step.grid(alpha=0.3)
    finish(figure, start, "Time (ns)", "vdd at the pin (V)",
           f"{run}, ss_cold step by make ring (core extracted, vdd through 1 nH)",
           folder / "supply_ring.png")


def layout(build, folder):
    python = os.environ.get("PYTHON_EXE", "python3")
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    raw = folder / "core_layout_raw.png"
    leaves = [f"{build / name / name}.gds,{dx},{dy}" for name, dx, dy in LEAVES]
    subprocess.run([python, "-c", LAYOUT_SCRIPT, str(properties), str(raw), *leaves], check=True)

    # add the source line under the view
    picture = plt.imread(raw)
    figure, axes = plt.subplots(figsize=(7.0, 3.2))
    axes.imshow(picture)
    axes.set_axis_off()
    stamp(figure, f"{build}/{{array,drivers,clkrx}} (drawn by scripts/*_layout.tcl, leaves not joined)")
    figure.tight_layout()
    figure.savefig(folder / "core_layout.png", dpi=120)
    raw.unlink()
    Path(str(raw) + ".gds").unlink()


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: plots.py RUN_FOLDER BUILD_FOLDER OUTPUT_FOLDER [RUN_NAME]")
    run, build, folder = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    global RUN_NAME
    RUN_NAME = sys.argv[4] if len(sys.argv) == 5 else None
    folder.mkdir(parents=True, exist_ok=True)
    ramp = ROOT / "doc/ramp_tt.csv"
    ramp = ramp if ramp.is_file() else None

    log("amplitude and phase")
    amplitude_phase(run, ramp, folder)
    log("drain efficiency")
    efficiency(run, folder)
    log("ACPR spectrum")
    spectrum(run, folder)
    log("vdd ring after the clock start and the code steps")
    supply_ring(run, build / "ring/spec/step/ss_cold/step.txt", folder)
    log(f"layout of the drawn leaves in {build}")
    layout(build, folder)


if __name__ == "__main__":
    main()

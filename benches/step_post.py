#!/usr/bin/env python3
"""Code-step figures"""

import os
import sys
from pathlib import Path

import numpy as np

from bowdac_measure import MeasureError, linearity, rf, waveform

F0 = 2.4e9
FULL_SCALE_CYCLES = slice(8, 12)
STEPS = [(12, 24), (24, 36)]

# cycles after each step over which the ring on the vdd pin is read
RING_CYCLES = 8


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = waveform.read_table(folder / "step.txt")
    t = waveform.column(table, "time")
    amplitudes = np.abs(rf.cycle_phasors(t, waveform.column(table, "v(out)"), F0, 0.0))
    if len(amplitudes) < STEPS[-1][1]:
        raise MeasureError(f"only {len(amplitudes)} whole cycles in the record")

    # full scale from the settled code 31
    full_scale = float(np.mean(amplitudes[FULL_SCALE_CYCLES]))
    print(f"step: full scale {full_scale:.4f} V", file=sys.stderr)
    worst = 0
    for start, end in STEPS:
        cycles = linearity.settle_cycles(amplitudes[:end], start, full_scale)
        print(f"step: step at cycle {start} settles in {cycles} cycles", file=sys.stderr)
        worst = max(worst, cycles)
    print(f"settle_cycles = {worst}")

    # ring on the vdd pin after each step
    supply = waveform.column(table, "v(vdd)")
    rings = [rf.span_between(t, supply, start / F0, (start + RING_CYCLES) / F0) for start, _ in STEPS]
    print("step: vdd swings by " + ", ".join(f"{1e3 * ring:.1f} mV" for ring in rings) + " after the steps", file=sys.stderr)
    print(f"vdd_step_mv = {1e3 * max(rings):.6g}")
    print(f"drain_peak_v = {rf.peak_over(t, waveform.column(table, 'v(drain)'), F0, 30):.6g}")
    print(f"lv_peak_v = {rf.peak_over(t, waveform.column(table, 'v(xdut.xcore.xarray.xcell30_mid)'), F0, 30):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"step: {error}")

#!/usr/bin/env python3
"""Test-mode figures"""

import os
import sys
from pathlib import Path

import numpy as np

from bowdac_measure import MeasureError, testmode, waveform

FORCE_AMPS = 1e-3

# The tester's source delivers less than FORCE_AMPS once force is within 20 mV of its 1 V compliance
FORCE_FULL_VOLTS = 0.98
FINGERS = testmode.segment_fingers(Path(__file__).resolve().parent.parent / "cells" / "array.sp")

# readings just before each test_clk edge, with the state each must show
READINGS = [(19e-9, 0), (39e-9, 1), (59e-9, 2), (79e-9, 3), (99e-9, 4), (119e-9, 0)]


def sample(table, name, when):
    t = waveform.column(table, "time")
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"no sample of {name} at {when * 1e9:.0f} ns")
    return float(np.interp(when, t, waveform.column(table, name)))


def state(table, when, vdd):
    bits = [sample(table, f"v(seg{k})", when) for k in range(3)]
    for bit in bits:
        if 0.2 * vdd < bit < 0.8 * vdd:
            raise MeasureError(f"seg is undecided at {when * 1e9:.0f} ns ({bit:.2f} V)")
    return sum((bit > 0.5 * vdd) << k for k, bit in enumerate(bits))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = waveform.read_table(folder / "testmode.txt")
    conductances = []
    for when, expected in READINGS:
        seen = state(table, when, vdd)
        if seen != expected:
            raise MeasureError(f"seg reads {seen} at {when * 1e9:.0f} ns, expected {expected}")
        sense = sample(table, "v(sense)", when)
        print(f"testmode: seg {seen} sense {1e3 * sense:.2f} mV", file=sys.stderr)
        if expected:
            force = sample(table, "v(force)", when)
            if force > FORCE_FULL_VOLTS:
                raise MeasureError(f"force sits at {force:.3f} V in segment {seen}, at the source's compliance, "
                                   f"so less than {1e3 * FORCE_AMPS:g} mA flows")
            conductances.append(testmode.conductance(FORCE_AMPS, sense))
    for segment, value in enumerate(conductances, start=1):
        print(f"segment{segment}_ms = {1e3 * value:.6g}")
    print(f"ratio_error_pct = {testmode.ratio_error_pct(conductances, FINGERS):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"testmode: {error}")

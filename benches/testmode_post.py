#!/usr/bin/env python3
"""Test-mode figures"""

import os
import sys
from pathlib import Path

import numpy as np

from bowdac_measure import MeasureError, power, testmode, waveform

FORCE_AMPS = 1e-3

# The tester's source delivers less than FORCE_AMPS once force is within 20 mV of its 1 V compliance
FORCE_FULL_VOLTS = 0.98
FINGERS = testmode.segment_fingers(Path(__file__).resolve().parent.parent / "cells" / "array.sp")

# Read sense this long after the test_clk edge that selects the state, the earliest strobe the datasheet allows
STROBE_SECONDS = 40e-9

# states after each rising edge of test_clk, none before the first
STATES = [1, 2, 3, 4, 0]


def sample(table, name, when):
    t = waveform.column(table, "time")
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"no sample of {name} at {when * 1e9:.1f} ns")
    return float(np.interp(when, t, waveform.column(table, name)))


def state(table, when, vdd):
    bits = [sample(table, f"v(seg{k})", when) for k in range(3)]
    for bit in bits:
        if 0.2 * vdd < bit < 0.8 * vdd:
            raise MeasureError(f"seg is undecided at {when * 1e9:.1f} ns ({bit:.2f} V)")
    return sum((bit > 0.5 * vdd) << k for k, bit in enumerate(bits))


def readings(table, vdd):
    """Strobe times and the state each must show, from the rising edges of test_clk."""
    edges = power.crossings(waveform.column(table, "time"), waveform.column(table, "v(test_clk)"), 0.5 * vdd)
    if len(edges) != len(STATES):
        raise MeasureError(f"test_clk rises {len(edges)} times, expected {len(STATES)}")
    for edge, following in zip(edges, edges[1:]):
        if edge + STROBE_SECONDS >= following:
            raise MeasureError(f"test_clk rises again {1e9 * (following - edge):.1f} ns after {1e9 * edge:.1f} ns, "
                               f"before the strobe at {1e9 * STROBE_SECONDS:.1f} ns")
    return [(edges[0] - 1e-9, 0)] + [(edge + STROBE_SECONDS, expected) for edge, expected in zip(edges, STATES)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = waveform.read_table(folder / "testmode.txt")
    conductances = []
    for when, expected in readings(table, vdd):
        seen = state(table, when, vdd)
        if seen != expected:
            raise MeasureError(f"seg reads {seen} at {when * 1e9:.1f} ns, expected {expected}")
        sense = sample(table, "v(sense)", when)
        print(f"testmode: seg {seen} sense {1e3 * sense:.2f} mV at {1e9 * when:.1f} ns", file=sys.stderr)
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

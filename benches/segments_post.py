#!/usr/bin/env python3
"""Segment conductance figures"""

import os
import sys
from pathlib import Path

import numpy as np

from bowdac_measure import MeasureError, testmode, waveform

FORCE_AMPS = 1e-3
FINGERS = testmode.segment_fingers(Path(__file__).resolve().parent.parent / "cells" / "array.sp")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = waveform.read_table(folder / "segments.txt")
    scale = next(iter(table))
    select = waveform.column(table, scale)
    if select.shape != (len(FINGERS),) or not np.allclose(select, np.arange(1, len(FINGERS) + 1)):
        raise MeasureError(f"segments.txt selects segments {list(select)}, expected 1 to {len(FINGERS)}")
    senses = waveform.column(table, "v(sense)")
    conductances = []
    for segment, sense in enumerate(senses, start=1):
        print(f"segments: segment {segment} sense {1e3 * sense:.3f} mV", file=sys.stderr)
        conductances.append(testmode.conductance(FORCE_AMPS, sense))
        print(f"segment{segment}_ms = {1e3 * conductances[-1]:.6g}")
    print(f"ratio_error_pct = {testmode.ratio_error_pct(conductances, FINGERS):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"segments: {error}")

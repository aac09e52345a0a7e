#!/usr/bin/env python3
"""Receiver figures: loop phase margin and start-up from the supply ramp"""

import os
import sys
from pathlib import Path

from bowdac_measure import MeasureError, loop, waveform

F0 = 2.4e9
FULL_SWING_CYCLES = 3


def phase_margin(folder):
    table = waveform.read_table(folder / "receiver_loop.txt")
    return loop.phase_margin_deg(waveform.column(table, "frequency"), waveform.column(table, "loopgain"))


def startup(folder):
    # full swing is below 10 % and above 90 % of the settled supply in every cycle
    table = waveform.read_table(folder / "receiver_ck.txt")
    t = waveform.column(table, "time")
    supply = float(waveform.column(table, "v(vdd)")[-1])
    if supply <= 0:
        raise MeasureError(f"the supply ends at {supply!r} V")
    return loop.startup_time(t, waveform.column(table, "v(xcore.ck)"), 0.1 * supply, 0.9 * supply,
                             t_start=0.0, cycles_required=FULL_SWING_CYCLES, f0=F0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    failed = []
    # each figure is taken on its own, so one that cannot be measured leaves the other printed
    for name, measure, scale in (("phase_margin_deg", phase_margin, 1.0), ("startup_ns", startup, 1e9)):
        try:
            print(f"{name} = {scale * measure(folder):.6g}")
        except MeasureError as error:
            print(f"receiver: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        sys.exit(f"receiver: no value for {', '.join(failed)}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Receiver figures: loop phase margin and start-up from the supply ramp"""

import os
import sys
from pathlib import Path

from bowdac_measure import MeasureError, loop, waveform

F0 = 2.4e9
FULL_SWING_CYCLES = 3


def phase_margin(table):
    return loop.phase_margin_deg(waveform.column(table, "frequency"), waveform.column(table, "loopgain"))


def startup_ns(table):
    # full swing is below 10 % and above 90 % of the settled supply in every cycle
    t = waveform.column(table, "time")
    supply = float(waveform.column(table, "v(vdd)")[-1])
    if supply <= 0:
        raise MeasureError(f"the supply ends at {supply!r} V")
    return 1e9 * loop.startup_time(t, waveform.column(table, "v(xcore.ck)"), 0.1 * supply, 0.9 * supply,
                                   t_start=0.0, cycles_required=FULL_SWING_CYCLES, f0=F0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # a table that is missing or garbled means the run failed, and the script exits non-zero
    loop_table = waveform.read_table(folder / "receiver_loop.txt")
    ck_table = waveform.read_table(folder / "receiver_ck.txt")
    # a receiver with no loop gain or no full-swing clock leaves its figure unprinted, so its row fails
    for name, measure, table in (("phase_margin_deg", phase_margin, loop_table), ("startup_ns", startup_ns, ck_table)):
        try:
            print(f"{name} = {measure(table):.6g}")
        except MeasureError as error:
            print(f"receiver: no {name}: {error}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"receiver: {error}")

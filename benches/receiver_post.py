#!/usr/bin/env python3
"""Receiver figures: loop phase margin and start-up from the supply ramp"""

import argparse
import os
import sys
from pathlib import Path

from bowdac_measure import MeasureError, loop, waveform

F0 = 2.4e9
FULL_SWING_CYCLES = 3


def phase_margin(table):
    return loop.phase_margin_deg(waveform.column(table, "frequency"), waveform.column(table, "loopgain"))


def startup_ns(table, clock="xcore.xdrivers.ck"):
    # full swing is below 10 % and above 90 % of the settled supply in every cycle
    t = waveform.column(table, "time")
    supply = float(waveform.column(table, "v(vdd)")[-1])
    if supply <= 0:
        raise MeasureError(f"the supply ends at {supply!r} V")
    return 1e9 * loop.startup_time(t, waveform.column(table, f"v({clock})"), 0.1 * supply, 0.9 * supply,
                                   t_start=0.0, cycles_required=FULL_SWING_CYCLES, f0=F0)


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="receiver",
                        help="prefix of the tables PREFIX_loop.txt and PREFIX_ck.txt (default receiver)")
    parser.add_argument("--clock", default="xcore.xdrivers.ck", help="clock net in the clock table (default xcore.xdrivers.ck)")
    return parser.parse_args(argv)


def main(argv=()):
    options = arguments(list(argv))
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # a table that is missing or garbled, or lacks the named clock, means the run failed
    loop_table = waveform.read_table(folder / f"{options.tables}_loop.txt")
    ck_table = waveform.read_table(folder / f"{options.tables}_ck.txt")
    for name in ("time", "v(vdd)", f"v({options.clock})"):
        waveform.column(ck_table, name)

    # a receiver with no loop gain or no full-swing clock leaves its figure unprinted, so its row fails
    measures = (("phase_margin_deg", phase_margin, loop_table),
                ("startup_ns", lambda table: startup_ns(table, options.clock), ck_table))
    for name, measure, table in measures:
        try:
            print(f"{name} = {measure(table):.6g}")
        except MeasureError as error:
            print(f"receiver: no {name}: {error}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"receiver: {error}")

#!/usr/bin/env python3
"""Segment finger fit over the corners"""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import codes  # noqa: E402
from bowdac_measure import MeasureError, rf, waveform  # noqa: E402

CELLS = [8, 8, 8, 7]


def log(message):
    print(message, file=sys.stderr, flush=True)


def fingers_on(code, fingers):
    """Fingers enabled at a code, the thermometer filling segment 1 first."""
    total = 0
    for cell in range(code):
        segment = 0 if cell < 8 else 1 if cell < 16 else 2 if cell < 24 else 3
        total += fingers[segment]
    return total


def amplitude_curve(folder, fingers):
    """Output amplitude against the share of enabled fingers, from one corner's code runs."""
    shares, amplitudes = [], []
    for code in sorted(codes.CODES):
        table = waveform.read_table(Path(folder) / f"code{code}.txt")
        phasor = rf.fundamental(waveform.column(table, "time"), waveform.column(table, "v(out)"), codes.F0, codes.WINDOW)
        shares.append(fingers_on(code, fingers) / fingers_on(31, fingers))
        amplitudes.append(abs(phasor))
    return np.array(shares), np.array(amplitudes)


def deviation_pct(fingers, curve):
    """Largest deviation from the straight line, in % of full scale, for other finger counts."""
    shares, amplitudes = curve
    steps = sorted(codes.CODES)
    new_shares = np.array([fingers_on(code, fingers) for code in steps], dtype=float) / fingers_on(31, fingers)
    predicted = np.interp(new_shares, shares, amplitudes)
    return float(np.max(np.abs(100.0 * (predicted / predicted[-1] - np.array(steps) / 31.0))))


def main():
    parser = argparse.ArgumentParser(description="Minimax fit of the segment finger counts over corners")
    parser.add_argument("--fingers", required=True, help="finger counts of the swept circuit, e.g. 11,13,21,36")
    parser.add_argument("--spread", type=int, default=12, help="total fingers allowed away from the swept total")
    parser.add_argument("folders", nargs="+", help="codes testbench run folders, one a corner")
    args = parser.parse_args()
    fingers = [int(value) for value in args.fingers.split(",")]
    if len(fingers) != 4:
        sys.exit("fit_fingers: give four finger counts")

    # read each corner's amplitude against enabled fingers
    curves = []
    for folder in args.folders:
        log(f"fit_fingers: reading {folder}")
        try:
            curves.append(amplitude_curve(folder, fingers))
        except MeasureError as error:
            sys.exit(f"fit_fingers: {error}")
    now = [deviation_pct(fingers, curve) for curve in curves]
    log("fit_fingers: swept counts give " + ", ".join(f"{value:.2f}" for value in now) + " % of full scale")

    # search counts that rise from segment to segment, total near the swept one
    total = fingers_on(31, fingers)
    best = None
    for candidate in itertools.product(range(6, 20), range(8, 26), range(12, 36), range(18, 60)):
        if list(candidate) != sorted(candidate) or abs(fingers_on(31, candidate) - total) > args.spread:
            continue
        worst = max(deviation_pct(candidate, curve) for curve in curves)
        if best is None or worst < best[0]:
            best = (worst, candidate)
    worst, candidate = best
    per_corner = [deviation_pct(candidate, curve) for curve in curves]
    print("fingers = " + ",".join(str(value) for value in candidate))
    print(f"predicted_worst_pct_fs = {worst:.3f}")
    for folder, value in zip(args.folders, per_corner):
        print(f"predicted {folder}: {value:.3f} % of full scale")


if __name__ == "__main__":
    main()

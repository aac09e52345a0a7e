"""Segment conductance in test mode."""

import re
from pathlib import Path

import numpy as np

from bowdac_measure import MeasureError
from bowdac_measure import _checks


def ratio_error_pct(conductances, fingers):
    """Worst segment ratio error in percent, as a positive number.

    Each segment's share of the total conductance is divided by its share of
    the total finger count.
    """
    conductances = _checks.real_array("conductances", conductances, min_length=2)
    fingers = _checks.real_array("fingers", fingers, min_length=2)
    if conductances.size != fingers.size:
        raise MeasureError(
            f"{conductances.size} conductances but {fingers.size} finger counts"
        )
    if np.any(conductances <= 0):
        raise MeasureError(f"conductances must be positive: {conductances}")
    if np.any(fingers <= 0):
        raise MeasureError(f"finger counts must be positive: {fingers}")

    shares = (conductances / conductances.sum()) / (fingers / fingers.sum())
    return float(np.max(np.abs(100.0 * (shares - 1.0))))


def conductance(force_amps, sense_volts, max_sense_volts=0.2):
    """Segment conductance in siemens from the forced current and the sensed drain voltage.

    A sense voltage above max_sense_volts means no segment was conducting and
    the force source sat at its compliance, so the reading is refused.
    """
    force_amps = _checks.positive("force_amps", force_amps)
    sense_volts = _checks.number("sense_volts", sense_volts)
    max_sense_volts = _checks.positive("max_sense_volts", max_sense_volts)
    if sense_volts <= 0:
        raise MeasureError(f"sense voltage {sense_volts!r} V is not positive")
    if sense_volts > max_sense_volts:
        raise MeasureError(
            f"sense voltage {sense_volts!r} V is above {max_sense_volts!r} V, "
            "so no segment was conducting"
        )
    return force_amps / sense_volts


SEGMENT_CELLS = (8, 8, 8, 7)


def segment_fingers(array_path):
    """Fingers of each segment, from the cell instances of the array schematic."""
    return [cells * fingers for cells, fingers in zip(SEGMENT_CELLS, cell_fingers(array_path))]


def cell_fingers(array_path):
    """Fingers of one cell of each segment, from the cell instances of the array schematic."""
    try:
        text = Path(array_path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {array_path}: {error.strerror or error}") from None
    counts = {}
    for line in text.splitlines():
        if not re.match(r"xcell\d+\s", line):
            continue
        match = re.fullmatch(r"xcell(\d+)\s.*\spacell\s+n=(\d+)\s*", line)
        if not match:
            raise MeasureError(f"cannot read the cell line {line!r} in {array_path}")
        counts[int(match.group(1))] = int(match.group(2))
    if sorted(counts) != list(range(sum(SEGMENT_CELLS))):
        raise MeasureError(f"{array_path} holds cells {sorted(counts)}, expected 0 to {sum(SEGMENT_CELLS) - 1}")

    # every cell of a segment has the same fingers
    fingers, first = [], 0
    for cells in SEGMENT_CELLS:
        sizes = {counts[cell] for cell in range(first, first + cells)}
        if len(sizes) != 1:
            raise MeasureError(f"cells {first} to {first + cells - 1} differ in fingers: {sorted(sizes)}")
        fingers.append(sizes.pop())
        first += cells
    return fingers

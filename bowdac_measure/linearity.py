"""Code-to-amplitude linearity and settling."""

import math

import numpy as np

from bowdac_measure import MeasureError
from bowdac_measure import _checks

LARGEST_CODE = 31


def inl_pct_fs(codes, amplitudes, full_code=LARGEST_CODE):
    """Largest deviation from the line through zero and full scale, in % of A(full_code)."""
    codes, amplitudes = _code_table(codes, amplitudes, "amplitudes")
    full = _full_scale(codes, amplitudes, full_code)
    line = codes * full / full_code
    return float(100.0 * np.max(np.abs(amplitudes - line)) / full)


def phase_spread_deg(codes, phases_rad, first_code=4):
    """Max minus min phase in degrees over codes >= first_code, across the +-180 degree cut.

    The spread is the shortest arc of the circle that holds every phase.
    """
    codes, phases = _code_table(codes, phases_rad, "phases_rad")
    first_code = _checks.whole("first_code", first_code, minimum=0)
    chosen = np.sort(np.mod(phases[codes >= first_code], 2.0 * math.pi))
    if chosen.size < 2:
        raise MeasureError(
            f"{chosen.size} code(s) at or above {first_code}, at least 2 needed"
        )

    # leave out the widest gap between neighbouring phases
    gaps = np.diff(np.concatenate((chosen, [chosen[0] + 2.0 * math.pi])))
    return float(np.degrees(2.0 * math.pi - np.max(gaps)))


def min_step_ratio(codes, amplitudes, full_code=LARGEST_CODE):
    """Smallest step between neighbouring codes over the ideal step A(full_code)/full_code."""
    codes, amplitudes = _code_table(codes, amplitudes, "amplitudes")
    full = _full_scale(codes, amplitudes, full_code)
    if codes.size < 2:
        raise MeasureError("at least 2 codes needed for a step")
    order = np.argsort(codes)
    codes, amplitudes = codes[order], amplitudes[order]
    ideal = np.diff(codes) * full / full_code
    return float(np.min(np.diff(amplitudes) / ideal))


def settle_cycles(amplitudes_per_cycle, step_index, full_scale, band=0.05, tail=3):
    """Cycles from step_index until the amplitude enters and stays within band x full_scale.

    The final value is the mean of the last `tail` cycles. A result of 0 means
    the cycle at step_index is already in the band.
    """
    amplitudes = _checks.real_array("amplitudes_per_cycle", amplitudes_per_cycle, min_length=1)
    step_index = _checks.whole("step_index", step_index, minimum=0)
    full_scale = _checks.positive("full_scale", full_scale)
    band = _checks.positive("band", band)
    tail = _checks.whole("tail", tail, minimum=1)
    after = amplitudes.size - step_index
    if after < tail:
        raise MeasureError(
            f"{max(after, 0)} cycle(s) after step index {step_index}, at least {tail} needed"
        )

    # find the last cycle outside the band
    final = np.mean(amplitudes[-tail:])
    outside = np.abs(amplitudes[step_index:] - final) > band * full_scale
    if not np.any(outside):
        return 0
    settled = int(np.flatnonzero(outside)[-1]) + 1
    if settled > after - tail:
        raise MeasureError(
            f"amplitude does not settle within {band * full_scale!r} of {final!r} "
            "before the end of the record"
        )
    return settled


def _code_table(codes, values, values_name):
    codes = _checks.real_array("codes", codes, min_length=1)
    values = _checks.real_array(values_name, values, min_length=1)
    if codes.size != values.size:
        raise MeasureError(f"{codes.size} codes but {values.size} {values_name}")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > LARGEST_CODE):
        raise MeasureError(f"codes must be whole numbers from 0 to {LARGEST_CODE}: {codes}")
    if np.unique(codes).size != codes.size:
        raise MeasureError(f"codes repeat: {codes}")
    return codes.astype(int), values


def _full_scale(codes, amplitudes, full_code):
    full_code = _checks.whole("full_code", full_code, minimum=1)
    matches = np.flatnonzero(codes == full_code)
    if matches.size == 0:
        raise MeasureError(f"full-scale code {full_code} is not among the codes {codes}")
    full = float(amplitudes[matches[0]])
    if full <= 0:
        raise MeasureError(f"amplitude at code {full_code} is {full!r}, must be positive")
    return full

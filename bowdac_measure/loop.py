"""Loop stability and start-up."""

import math

import numpy as np

from bowdac_measure import MeasureError
from bowdac_measure import _checks


def phase_margin_deg(freq, return_ratio):
    """Phase margin in degrees of a negative-feedback loop with return ratio T.

    The closed loop is 1/(1 + T). Each downward unity-gain crossing is found by
    interpolation in log frequency, with the angle of T unwrapped from the
    lowest frequency, and the smallest margin over the crossings is returned.
    """
    freq = _checks.increasing("freq", freq)
    ratio = _checks.complex_array("return_ratio", return_ratio, min_length=2)
    if ratio.size != freq.size:
        raise MeasureError(f"return_ratio has {ratio.size} points but freq has {freq.size}")
    if freq[0] <= 0:
        raise MeasureError(f"frequencies must be positive, the first is {freq[0]!r}")
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise MeasureError("return_ratio is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(
            f"|T| is {magnitude[0]:.3g} at the lowest frequency {freq[0]:.3g} Hz, "
            "so there is no loop gain to cross unity"
        )

    # A negative real part at low frequency means positive feedback or an
    # inverted sign convention, and the margin would be off by 180 degrees.
    if ratio[0].real <= 0:
        raise MeasureError(
            f"T at {freq[0]:.3g} Hz has angle {math.degrees(np.angle(ratio[0])):.1f} degrees, "
            "not near 0 as a negative-feedback return ratio must"
        )

    # Take log|T| and the phase as linear in log frequency across each step
    # where |T| falls through 1.
    gain = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    crossings = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if crossings.size == 0:
        raise MeasureError(
            f"|T| stays above 1 up to {freq[-1]:.3g} Hz, no unity-gain crossing"
        )
    fraction = gain[crossings] / (gain[crossings] - gain[crossings + 1])
    margins = 180.0 + phase[crossings] + fraction * (phase[crossings + 1] - phase[crossings])
    return float(np.min(margins))


def startup_time(t, v, low, high, t_start=0.0, cycles_required=3, f0=None):
    """Time from t_start until v swings below `low` and above `high` in each of
    `cycles_required` consecutive periods and keeps doing so to the end.

    The result is the end of the last of those first consecutive periods,
    measured from t_start. Periods are whole windows of 1/f0 from t_start;
    without f0 the period is the spacing of the last full-swing rising edges.
    """
    t, v = _checks.trace(t, v)
    low = _checks.number("low", low)
    high = _checks.number("high", high)
    if low >= high:
        raise MeasureError(f"low {low!r} must be below high {high!r}")
    t_start = _checks.number("t_start", t_start)
    if t_start < t[0] or t_start >= t[-1]:
        raise MeasureError(f"t_start {t_start!r} is outside the record ({t[0]!r} to {t[-1]!r})")
    cycles_required = _checks.whole("cycles_required", cycles_required, minimum=1)
    if f0 is None:
        period = _swing_period(t, v, low, high, t_start, cycles_required)
    else:
        period = 1.0 / _checks.positive("f0", f0)

    # split the record into whole periods from t_start
    count = math.floor((t[-1] - t_start) / period + 1e-9)
    if count < cycles_required:
        raise MeasureError(
            f"the record holds {count} whole period(s) after t_start, "
            f"{cycles_required} required"
        )
    edges = t_start + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], t[-1])
    lowest, highest = _window_extremes(t, v, edges)

    # find the run of full swings that lasts to the end
    full = (lowest < low) & (highest > high)
    missed = np.flatnonzero(~full)
    first = int(missed[-1]) + 1 if missed.size else 0
    if count - first < cycles_required:
        raise MeasureError(
            f"v does not swing below {low!r} and above {high!r} in the last "
            f"{cycles_required} periods of the record"
        )
    return float(edges[first + cycles_required] - t_start)


def _swing_period(t, v, low, high, t_start, cycles_required):
    # find rising edges through `high` that follow a visit below `low`
    keep = t >= t_start
    times, values = t[keep], v[keep]
    state = np.where(values > high, 1, np.where(values < low, -1, 0))
    visited = np.flatnonzero(state != 0)
    rising = visited[1:][(state[visited[:-1]] == -1) & (state[visited[1:]] == 1)]
    if rising.size < cycles_required + 1:
        raise MeasureError(
            f"{rising.size} full-swing rising edge(s) after t_start, "
            f"at least {cycles_required + 1} needed to measure the period"
        )
    before = rising - 1
    edges = times[before] + (high - values[before]) / (values[rising] - values[before]) * (
        times[rising] - times[before]
    )
    return float(np.median(np.diff(edges[-(cycles_required + 1):])))


def _window_extremes(t, v, edges):
    times = np.union1d(t, edges)
    values = np.interp(times, t, v)
    index = np.searchsorted(times, edges)
    lowest = np.array([values[a:b + 1].min() for a, b in zip(index[:-1], index[1:])])
    highest = np.array([values[a:b + 1].max() for a, b in zip(index[:-1], index[1:])])
    return lowest, highest

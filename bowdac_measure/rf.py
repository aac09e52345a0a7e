"""RF figures from transient waveforms."""

import math

import numpy as np

from bowdac_measure import MeasureError
from bowdac_measure import _checks

# Refuse windows sampled more coarsely than this, because the piecewise-linear
# waveform then misstates the fundamental by more than about 1% and an f0
# given 1000 times too high goes unnoticed.
MIN_SAMPLES_PER_PERIOD = 10

# Treat a window edge this close to the record's start (in periods) as on it.
EDGE_TOLERANCE = 1e-9


def fundamental(t, v, f0, cycles):
    """Phasor P of the f0 component over the last `cycles` whole periods.

    v(t) is approximately Re(P exp(j 2 pi f0 t)), so abs(P) is the peak
    amplitude and angle(P) the phase against a cosine at t = 0. The integral
    is exact over the piecewise-linear waveform, so non-uniform time steps
    need no resampling.
    """
    t, v = _checks.trace(t, v)
    f0 = _checks.positive("f0", f0)
    start, end = _last_cycles(t, f0, cycles)
    return complex(_phasors(t, v, f0, np.array([start, end]))[0])


def cycle_phasors(t, v, f0, t_start):
    """Fundamental phasor of each whole period from t_start to the end of the record."""
    t, v = _checks.trace(t, v)
    f0 = _checks.positive("f0", f0)
    t_start = _checks.number("t_start", t_start)
    period = 1.0 / f0
    if t_start < t[0] - EDGE_TOLERANCE * period or t_start >= t[-1]:
        raise MeasureError(
            f"t_start {t_start!r} is outside the record ({t[0]!r} to {t[-1]!r})"
        )
    t_start = max(t_start, t[0])
    count = math.floor((t[-1] - t_start) / period + EDGE_TOLERANCE)
    if count < 1:
        raise MeasureError(
            f"the record holds no whole period of {f0!r} Hz after t_start {t_start!r}"
        )
    edges = t_start + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], t[-1])
    return _phasors(t, v, f0, edges)


def mean_over(t, x, f0, cycles):
    """Time average of x over the last `cycles` whole periods (trapezoid rule)."""
    times, values = _window(t, x, f0, cycles)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (times[-1] - times[0]))


def peak_over(t, x, f0, cycles):
    """Largest value of x over the last `cycles` whole periods."""
    _, values = _window(t, x, f0, cycles)
    return float(np.max(values))


def trough_over(t, x, f0, cycles):
    """Smallest value of x over the last `cycles` whole periods."""
    _, values = _window(t, x, f0, cycles)
    return float(np.min(values))


def duty_cycle_pct(t, v, f0, cycles, threshold):
    """Share of the last `cycles` whole periods in which v lies above threshold, in percent.

    Crossings are taken on the piecewise-linear waveform, so the figure does
    not step with the time grid.
    """
    times, values = _window(t, v, f0, cycles)
    threshold = _checks.number("threshold", threshold)
    if not values.min() < threshold < values.max():
        raise MeasureError(
            f"threshold {threshold!r} is outside the swing ({values.min()!r} to {values.max()!r})"
        )

    # time above the threshold in each linear segment
    above = values - threshold
    first, second = above[:-1], above[1:]
    steps = np.diff(times)
    share = np.where((first > 0) & (second > 0), 1.0, 0.0)
    crossing = (first > 0) != (second > 0)
    rising = first[crossing] <= 0
    part = np.abs(np.where(rising, second[crossing], first[crossing])) / np.abs(second[crossing] - first[crossing])
    share[crossing] = part
    return float(100.0 * np.sum(share * steps) / (times[-1] - times[0]))


def farthest_from(values, centre):
    """The value that lies farthest from centre, the first of equals."""
    values = _checks.real_array("values", values)
    centre = _checks.number("centre", centre)
    return float(values[int(np.argmax(np.abs(values - centre)))])


def span_between(t, x, start, stop):
    """Largest minus smallest value of x from time start to time stop, on the piecewise-linear waveform."""
    t, x = _checks.trace(t, x, value_name="x")
    start = _checks.number("start", start)
    stop = _checks.number("stop", stop)
    if not start < stop:
        raise MeasureError(f"the window from {start!r} to {stop!r} s is empty or reversed")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the window from {start!r} to {stop!r} s is outside the record ({t[0]!r} to {t[-1]!r})")
    times, values = _with_points(t, x, np.array([start, stop]))
    inside = values[(times >= start) & (times <= stop)]
    return float(np.max(inside) - np.min(inside))


def dbm(peak_volts, resistance):
    """Power in dBm of a sine of the given peak voltage into the resistance."""
    peak_volts = _checks.positive("peak_volts", peak_volts)
    resistance = _checks.positive("resistance", resistance)
    watts = peak_volts**2 / (2.0 * resistance)
    return 10.0 * math.log10(watts / 1e-3)


def drain_efficiency_pct(p_out_watts, supply_volts, supply_amps_mean):
    """Output power over the DC power drawn from the drain supply, in percent.

    supply_amps_mean is the current delivered by the supply, positive. Note
    that ngspice reports the current of a voltage source flowing into its
    positive node, so the mean of i(vpa) must be negated before it is passed.
    """
    p_out_watts = _checks.positive("p_out_watts", p_out_watts)
    supply_volts = _checks.positive("supply_volts", supply_volts)
    supply_amps_mean = _checks.number("supply_amps_mean", supply_amps_mean)
    if supply_amps_mean <= 0:
        raise MeasureError(
            f"supply current {supply_amps_mean!r} A is not delivered by the supply "
            "(negate the mean of the ngspice source current)"
        )
    efficiency = 100.0 * p_out_watts / (supply_volts * supply_amps_mean)
    if efficiency > 100.0:
        raise MeasureError(
            f"drain efficiency of {efficiency:.1f}% exceeds 100%. "
            "Check the units of the output power and supply current."
        )
    return efficiency


def _last_cycles(t, f0, cycles):
    cycles = _checks.whole("cycles", cycles, minimum=1)
    period = 1.0 / f0
    start = t[-1] - cycles * period
    if start < t[0] - EDGE_TOLERANCE * period:
        held = (t[-1] - t[0]) / period
        raise MeasureError(
            f"the record holds {held:.3g} periods of {f0!r} Hz, {cycles} requested"
        )
    return max(start, t[0]), t[-1]


def _window(t, x, f0, cycles):
    t, x = _checks.trace(t, x, value_name="x")
    f0 = _checks.positive("f0", f0)
    start, end = _last_cycles(t, f0, cycles)
    _check_density(t, f0, start, end)
    times, values = _with_points(t, x, np.array([start]))
    first = int(np.searchsorted(times, start))
    return times[first:], values[first:]


def _with_points(t, v, points):
    times = np.union1d(t, points)
    return times, np.interp(times, t, v)


def _check_density(t, f0, start, end):
    inside = np.count_nonzero((t >= start) & (t <= end))
    periods = (end - start) * f0
    if inside < MIN_SAMPLES_PER_PERIOD * periods * (1 - 1e-6):
        raise MeasureError(
            f"{inside} samples over {periods:.3g} periods of {f0!r} Hz, "
            f"at least {MIN_SAMPLES_PER_PERIOD} a period needed"
        )


def _phasors(t, v, f0, edges):
    _check_density(t, f0, edges[0], edges[-1])

    # integrate each linear segment against exp(-j w t)
    times, values = _with_points(t, v, edges)
    omega = 2.0 * math.pi * f0
    steps = np.diff(times)
    level, slope_term = _segment_weights(omega * steps)
    segment = steps * np.exp(-1j * omega * times[:-1]) * (
        values[:-1] * level + np.diff(values) * slope_term
    )
    running = np.concatenate(([0.0], np.cumsum(segment)))

    # difference the running integral at the window edges
    index = np.searchsorted(times, edges)
    spans = np.diff(times[index])
    return 2.0 * np.diff(running[index]) / spans


def _segment_weights(x):
    # Integrals over u in [0, 1] of exp(-j x u) and u exp(-j x u). Use the
    # series for short steps to avoid cancellation in the closed forms.
    x = np.asarray(x, dtype=float)
    level = np.empty(x.shape, dtype=complex)
    slope_term = np.empty(x.shape, dtype=complex)
    small = np.abs(x) < 0.25
    rest = ~small

    xs = x[small]
    term = np.ones(xs.shape, dtype=complex)
    level_sum = np.zeros(xs.shape, dtype=complex)
    slope_sum = np.zeros(xs.shape, dtype=complex)
    for n in range(12):
        level_sum += term / (n + 1)
        slope_sum += term / (n + 2)
        term = term * (-1j * xs) / (n + 1)
    level[small] = level_sum
    slope_term[small] = slope_sum

    xr = x[rest]
    turn = np.exp(-1j * xr)
    level[rest] = (1.0 - turn) / (1j * xr)
    slope_term[rest] = (level[rest] - turn) / (1j * xr)
    return level, slope_term

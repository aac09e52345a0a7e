"""Power and energy from transient waveforms."""

import numpy as np

from bowdac_measure import MeasureError
from bowdac_measure import _checks

# Treat a window edge this close to the record's ends (in periods) as on it.
EDGE_TOLERANCE = 1e-9


def mean_product(t, v, i, f0, cycles):
    """Mean of v times i over the last `cycles` whole periods of f0.

    v and i are taken as piecewise linear between the time points, and the
    product is integrated exactly on that assumption.
    """
    t, v, i = _pair(t, v, i)
    f0 = _checks.positive("f0", f0)
    cycles = _checks.whole("cycles", cycles, minimum=1)
    start = _window_start(t, f0, cycles)
    energy = _energies(t, v, i, np.array([[start, t[-1]]]))[0]
    return float(energy / (t[-1] - start))


def window_energy(t, v, i, windows):
    """Integral of v times i over each window, given as rows of (start, end).

    v and i are piecewise linear as in mean_product. Returns one energy a
    window, in the units of v times i times t.
    """
    t, v, i = _pair(t, v, i)
    windows = _windows(t, windows)
    return _energies(t, v, i, windows)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upward (or downward), by linear interpolation."""
    t, v = _checks.trace(t, v)
    level = _checks.number("level", level)
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_phases(t, v, f0, cycles):
    """Rising and falling phases of v over the last `cycles` whole periods of f0.

    A rising phase runs from a trough of v to the next peak, and a falling
    phase from a peak to the next trough. The extremes are taken between the
    crossings of the level halfway between the highest and lowest values in
    the window, which v must cross exactly once each way a period. Returns
    (rising, falling), each rows of (start, end), which together tile the
    window.
    """
    t, v = _checks.trace(t, v)
    f0 = _checks.positive("f0", f0)
    cycles = _checks.whole("cycles", cycles, minimum=1)
    period = 1.0 / f0
    start = _window_start(t, f0, cycles)
    end = t[-1]
    inside = t >= start
    high, low = float(v[inside].max()), float(v[inside].min())
    if not high > low:
        raise MeasureError(f"v holds {high!r} over the whole window, so it has no edges")
    level = 0.5 * (high + low)

    # one crossing each way a period, so a wrong f0 or a glitch is refused
    rises = crossings(t, v, level)
    falls = crossings(t, v, level, rising=False)
    for name, times in (("rises", rises), ("falls", falls)):
        count = int(np.count_nonzero((times >= start) & (times < end)))
        if count != cycles:
            raise MeasureError(f"v {name} through {level:.4g} {count} times in {cycles} periods of {f0!r} Hz")

    # one extreme between each pair of crossings, from a period before the window
    first = max(t[0], start - period)
    marks = sorted([(x, True) for x in rises if x >= first] + [(x, False) for x in falls if x >= first])
    bounds = [first] + [x for x, _ in marks] + [end]
    peaks = [not marks[0][1]] + [upward for _, upward in marks]
    extremes = []
    for (left, right), peak in zip(zip(bounds, bounds[1:]), peaks):
        times = np.concatenate(([left], t[(t > left) & (t < right)], [right]))
        values = np.interp(times, t, v)
        extremes.append(times[np.argmax(values) if peak else np.argmin(values)])

    # each stretch rises toward a peak and falls toward a trough
    edges = [first] + extremes + [end]
    toward_peak = peaks + [not peaks[-1]]
    rising, falling = [], []
    for left, right, peak in zip(edges, edges[1:], toward_peak):
        left, right = max(left, start), min(right, end)
        if right > left:
            (rising if peak else falling).append((left, right))
    return np.array(rising).reshape(-1, 2), np.array(falling).reshape(-1, 2)


def edge_charges(t, v, i_rising, i_falling, f0, cycles):
    """Charge per period of i_rising while v rises and of i_falling while v falls.

    The phases are those of edge_phases over the last `cycles` whole periods
    of f0, and the currents are integrated exactly as piecewise linear.
    Returns (rising charge, falling charge), in the units of i times t.
    """
    t, i_rising = _checks.trace(t, i_rising, value_name="i_rising")
    _, i_falling = _checks.trace(t, i_falling, value_name="i_falling")
    rising, falling = edge_phases(t, v, f0, cycles)
    ones = np.ones(t.size)
    cycles = int(cycles)
    return (float(_energies(t, ones, i_rising, rising).sum() / cycles),
            float(_energies(t, ones, i_falling, falling).sum() / cycles))


def _window_start(t, f0, cycles):
    period = 1.0 / f0
    start = t[-1] - cycles * period
    if start < t[0] - EDGE_TOLERANCE * period:
        raise MeasureError(
            f"the record holds {(t[-1] - t[0]) / period:.3g} periods of {f0!r} Hz, {cycles} requested"
        )
    return max(start, t[0])


def _pair(t, v, i):
    t, v = _checks.trace(t, v, value_name="v")
    _, i = _checks.trace(t, i, value_name="i")
    return t, v, i


def _windows(t, windows):
    if windows is None:
        raise MeasureError("windows are missing")
    try:
        array = np.asarray(windows, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"windows are not numeric: {error}") from None
    if array.ndim != 2 or array.shape[1] != 2:
        raise MeasureError(f"windows must be rows of (start, end), got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError("windows contain NaN or infinite values")
    if np.any(array[:, 1] < array[:, 0]):
        row = int(np.flatnonzero(array[:, 1] < array[:, 0])[0])
        raise MeasureError(f"window {row} ends before it starts: {array[row].tolist()}")
    slack = EDGE_TOLERANCE * (t[-1] - t[0])
    if array.size and (array.min() < t[0] - slack or array.max() > t[-1] + slack):
        raise MeasureError(
            f"windows reach outside the record ({t[0]!r} to {t[-1]!r}): "
            f"{array.min()!r} to {array.max()!r}"
        )
    return np.clip(array, t[0], t[-1])


def _energies(t, v, i, windows):
    # add the window edges to the grid, then integrate each linear segment
    edges = windows.ravel()
    times = np.union1d(t, edges)
    volts = np.interp(times, t, v)
    amps = np.interp(times, t, i)
    steps = np.diff(times)
    dv = np.diff(volts)
    di = np.diff(amps)
    segment = steps * (
        volts[:-1] * amps[:-1] + 0.5 * (volts[:-1] * di + amps[:-1] * dv) + dv * di / 3.0
    )
    running = np.concatenate(([0.0], np.cumsum(segment)))

    # difference the running integral at the window edges
    index = np.searchsorted(times, windows)
    return running[index[:, 1]] - running[index[:, 0]]


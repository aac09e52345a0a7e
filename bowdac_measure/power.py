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
    period = 1.0 / f0
    start = t[-1] - cycles * period
    if start < t[0] - EDGE_TOLERANCE * period:
        raise MeasureError(
            f"the record holds {(t[-1] - t[0]) / period:.3g} periods of {f0!r} Hz, {cycles} requested"
        )
    start = max(start, t[0])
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


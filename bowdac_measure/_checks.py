"""Input checks for the measurements."""

import math
import numbers

import numpy as np

from bowdac_measure import MeasureError


def real_array(name, values, min_length=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} must be real, got complex values")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} has {array.size} values, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def complex_array(name, values, min_length=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasureError(f"{name} has {array.size} values, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def increasing(name, values):
    array = real_array(name, values, min_length=2)
    steps = np.diff(array)
    if np.any(steps <= 0):
        where = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(
            f"{name} is not strictly increasing at index {where + 1} "
            f"({array[where]!r} then {array[where + 1]!r})"
        )
    return array


def trace(t, v, time_name="t", value_name="v"):
    times = increasing(time_name, t)
    values = real_array(value_name, v, min_length=2)
    if values.size != times.size:
        raise MeasureError(
            f"{value_name} has {values.size} points but {time_name} has {times.size}"
        )
    return times, values


def number(name, value):
    if value is None or isinstance(value, bool):
        raise MeasureError(f"{name} is missing or not a number: {value!r}")
    if np.iscomplexobj(value):
        raise MeasureError(f"{name} must be real, got {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return result


def positive(name, value):
    result = number(name, value)
    if result <= 0:
        raise MeasureError(f"{name} must be positive, got {result!r}")
    return result


def whole(name, value, minimum=None):
    if isinstance(value, bool) or not isinstance(value, (numbers.Integral, float, np.floating)):
        raise MeasureError(f"{name} must be a whole number, got {value!r}")
    if not math.isfinite(value) or value != int(value):
        raise MeasureError(f"{name} must be a whole number, got {value!r}")
    result = int(value)
    if minimum is not None and result < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {result}")
    return result

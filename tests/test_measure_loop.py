"""Tests for the loop stability and start-up measurements."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from bowdac_measure import MeasureError
from bowdac_measure.loop import phase_margin_deg, startup_time

FREQ = np.logspace(3, 11, 8 * 100 + 1)
F0 = 2.4e9
PERIOD = 1.0 / F0


def poles_ratio(gain, poles, freq=FREQ):
    ratio = np.full(freq.shape, gain, dtype=complex)
    for pole in poles:
        ratio /= 1 + 1j * freq / pole
    return ratio


def analytic_margin(gain, poles):
    def excess(log_freq):
        return abs(poles_ratio(gain, poles, np.array([10**log_freq]))[0]) - 1
    crossing = 10 ** brentq(excess, 0, 12)
    return 180.0 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles)


def test_two_pole_margin():
    poles = [1e6, 100e6]
    expected = analytic_margin(100, poles)
    assert expected == pytest.approx(52.56, abs=0.01)
    assert phase_margin_deg(FREQ, poles_ratio(100, poles)) == pytest.approx(expected, abs=0.05)


def test_margin_beyond_minus_180_is_negative():
    # unwrap the phase past -180 degrees before the crossing
    poles = [1e6, 10e6, 20e6]
    expected = analytic_margin(1000, poles)
    assert expected < -30
    assert phase_margin_deg(FREQ, poles_ratio(1000, poles)) == pytest.approx(expected, abs=0.1)


def test_margin_picks_the_worst_crossing_in_either_order():
    freq = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
    gain = np.exp([2.0, 1.0, -1.0, 1.0, -1.0, -2.0])
    for phases, expected in [
        ([0.0, -100.0, -120.0, -130.0, -150.0, -170.0], 40.0),
        ([0.0, -130.0, -150.0, -100.0, -120.0, -170.0], 40.0),
    ]:
        ratio = gain * np.exp(1j * np.radians(phases))
        assert phase_margin_deg(freq, ratio) == pytest.approx(expected)


@pytest.mark.parametrize(
    "freq, ratio",
    [
        (FREQ, poles_ratio(1e6, [1e6])),
        (FREQ, poles_ratio(0.5, [1e6])),
        (FREQ, -poles_ratio(100, [1e6, 100e6])),
        (FREQ[::-1], poles_ratio(100, [1e6, 100e6])),
        (FREQ[:-1], poles_ratio(100, [1e6, 100e6])),
        (FREQ - FREQ[0], poles_ratio(100, [1e6, 100e6])),
        (FREQ, np.where(FREQ > 1e8, np.nan, poles_ratio(100, [1e6, 100e6]))),
        (FREQ[:1], poles_ratio(100, [1e6], FREQ[:1])),
        (None, poles_ratio(100, [1e6])),
    ],
)
def test_margin_refuses(freq, ratio):
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, ratio)


def clock(t, t_on, weak=0.3, stop=None):
    # build a 1.2 V clock whose swing grows from `weak` to full at t_on
    swing = np.where(t < t_on, weak, 1.0)
    if stop is not None:
        swing = np.where(t > stop, 0.0, swing)
    return 0.6 + 0.6 * swing * np.sin(2 * math.pi * F0 * t)


def uneven_grid(periods, seed=2):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(periods * 100))
    return np.concatenate(([0.0], np.cumsum(steps * periods * PERIOD / steps.sum())))


def test_startup_with_a_given_period():
    t = uneven_grid(40)
    v = clock(t, 20.5 * PERIOD)
    assert startup_time(t, v, 0.1, 1.1, f0=F0) == pytest.approx(24 * PERIOD, rel=1e-9)
    assert startup_time(t, v, 0.1, 1.1, f0=F0, cycles_required=5) == pytest.approx(26 * PERIOD, rel=1e-9)
    assert startup_time(t, v, 0.1, 1.1, t_start=5 * PERIOD, f0=F0) == pytest.approx(19 * PERIOD, rel=1e-9)


def test_startup_with_a_measured_period():
    t = uneven_grid(40)
    v = clock(t, 20.5 * PERIOD)
    assert startup_time(t, v, 0.1, 1.1) == pytest.approx(24 * PERIOD, rel=1e-3)


def test_startup_needs_both_edges():
    t = uneven_grid(40)

    # Clip one side until 20.5 periods. Period 20 has its crest before the
    # clip ends and its trough after it.
    full = clock(t, 0.0)
    early = t < 20.5 * PERIOD
    crest_only = np.where(early, np.maximum(full, 0.3), full)
    trough_only = np.where(early, np.minimum(full, 0.9), full)
    assert startup_time(t, crest_only, 0.1, 1.1, f0=F0) == pytest.approx(23 * PERIOD, rel=1e-9)
    assert startup_time(t, trough_only, 0.1, 1.1, f0=F0) == pytest.approx(24 * PERIOD, rel=1e-9)


def test_startup_counts_from_the_last_dropout():
    t = uneven_grid(40)
    v = clock(t, 3.5 * PERIOD)
    v[(t > 12.2 * PERIOD) & (t < 13.0 * PERIOD)] = 0.6
    assert startup_time(t, v, 0.1, 1.1, f0=F0) == pytest.approx(16 * PERIOD, rel=1e-9)


def refused_cases():
    t = uneven_grid(40)
    running = clock(t, 0.0)
    return {
        "weak": {"v": clock(t, 1.0)},
        "stops": {"v": clock(t, 5 * PERIOD, stop=35 * PERIOD)},
        "late": {"v": clock(t, 38.5 * PERIOD)},
        "nan": {"v": np.where(t > 30 * PERIOD, np.nan, running)},
        "short": {"t": t[:-1]},
        "swapped": {"low": 1.1, "high": 0.1},
        "no_cycles": {"cycles_required": 0},
        "too_many_cycles": {"cycles_required": 60},
        "early_start": {"t_start": -1e-9},
        "late_start": {"t_start": 1.0},
    }


@pytest.mark.parametrize("case", sorted(refused_cases()))
@pytest.mark.parametrize("f0", [F0, None])
def test_startup_refuses(case, f0):
    t = uneven_grid(40)
    arguments = {"t": t, "v": clock(t, 0.0), "low": 0.1, "high": 1.1, "f0": f0}
    arguments.update(refused_cases()[case])
    with pytest.raises(MeasureError):
        startup_time(**arguments)


@pytest.mark.parametrize("f0", [-F0, 0.0, np.nan, "fast"])
def test_startup_refuses_bad_frequency(f0):
    t = uneven_grid(40)
    with pytest.raises(MeasureError):
        startup_time(t, clock(t, 0.0), 0.1, 1.1, f0=f0)

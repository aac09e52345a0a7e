"""Tests for the RF measurements."""

import math

import numpy as np
import pytest

from bowdac_measure import MeasureError
from bowdac_measure import rf

F0 = 2.4e9
PERIOD = 1.0 / F0
OMEGA = 2.0 * math.pi * F0


def uneven_grid(start, periods, points_per_period=200, seed=1):
    # draw steps of 0.2 to 1.8 times the mean, as a transient takes them
    rng = np.random.default_rng(seed)
    count = int(periods * points_per_period)
    steps = rng.uniform(0.2, 1.8, count)
    steps *= periods * PERIOD / steps.sum()
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def carrier(t, amplitude=0.7, phase_deg=30.0, offset=0.3):
    # add a DC offset and a third harmonic to the fundamental
    return (
        offset
        + amplitude * np.cos(OMEGA * t + math.radians(phase_deg))
        + 0.2 * np.cos(3 * OMEGA * t - 1.0)
    )


def test_fundamental_amplitude_and_phase():
    t = uneven_grid(1.013e-9, 12.37)
    phasor = rf.fundamental(t, carrier(t), F0, 10)
    assert abs(phasor) == pytest.approx(0.7, rel=5e-4)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=0.05)


def test_fundamental_phase_sign():
    t = uneven_grid(0.0, 6.0)
    phasor = rf.fundamental(t, 0.5 * np.sin(OMEGA * t), F0, 5)
    assert abs(phasor) == pytest.approx(0.5, rel=5e-4)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-90.0, abs=0.05)


def test_fundamental_takes_the_last_cycles():
    t = uneven_grid(0.0, 20.0)
    amplitude = np.where(t < 14 * PERIOD, 0.2, 0.9)
    phasor = rf.fundamental(t, carrier(t, amplitude=amplitude), F0, 5)
    assert abs(phasor) == pytest.approx(0.9, rel=5e-4)


def test_fundamental_exact_on_piecewise_linear_waveform():
    # compare a coarse, uneven record with a dense resampling of the same lines
    rng = np.random.default_rng(7)
    t = uneven_grid(0.0, 4.0, points_per_period=12, seed=3)
    v = rng.normal(size=t.size)
    dense = np.linspace(t[-1] - 3 * PERIOD, t[-1], 600001)
    values = np.interp(dense, t, v) * np.exp(-1j * OMEGA * dense)
    reference = 2.0 * np.trapezoid(values, dense) / (3 * PERIOD)
    assert rf.fundamental(t, v, F0, 3) == pytest.approx(reference, abs=1e-7)


def test_cycle_phasors_follow_the_envelope():
    t = uneven_grid(0.0, 16.0)
    amplitude = np.where(t < 9 * PERIOD, 0.2, 0.6)
    phasors = rf.cycle_phasors(t, carrier(t, amplitude=amplitude), F0, 1.0 * PERIOD)
    assert phasors.size == 15
    expected = np.where(np.arange(1, 16) < 9, 0.2, 0.6)

    # skip the cycle whose last line segment straddles the step
    steady = np.arange(15) != 7
    np.testing.assert_allclose(np.abs(phasors[steady]), expected[steady], rtol=1e-3)
    assert 0.2 < abs(phasors[7]) < 0.21
    np.testing.assert_allclose(np.degrees(np.angle(phasors[steady])), 30.0, atol=0.05)


def test_mean_over_whole_periods():
    t = uneven_grid(0.0, 8.0)
    x = np.where(t < 3 * PERIOD, 5.0, carrier(t))
    assert rf.mean_over(t, x, F0, 5) == pytest.approx(0.3, abs=2e-4)

    # average a half-wave rectified sine, which gives its peak over pi
    rectified = np.maximum(np.cos(OMEGA * t), 0.0) * 0.04
    assert rf.mean_over(t, rectified, F0, 4) == pytest.approx(0.04 / math.pi, rel=1e-3)


def test_peak_and_trough_over_last_cycles():
    t = uneven_grid(0.0, 8.0)
    x = 0.3 + 0.7 * np.cos(OMEGA * t)
    x[t < 2 * PERIOD] += 3.0
    assert rf.peak_over(t, x, F0, 5) == pytest.approx(1.0, abs=1e-3)
    assert rf.trough_over(t, x, F0, 5) == pytest.approx(-0.4, abs=1e-3)

    # add a spike and a dip inside the window
    x[np.argmin(np.abs(t - 6.2 * PERIOD))] = 1.8
    x[np.argmin(np.abs(t - 4.7 * PERIOD))] = -1.1
    assert rf.peak_over(t, x, F0, 5) == pytest.approx(1.8)
    assert rf.trough_over(t, x, F0, 5) == pytest.approx(-1.1)


def test_dbm():
    assert rf.dbm(1.0, 50.0) == pytest.approx(10.0)
    assert rf.dbm(0.7, 50.0) == pytest.approx(6.9020, abs=1e-4)
    assert rf.dbm(1.0, 25.0) == pytest.approx(13.0103, abs=1e-4)


def test_drain_efficiency():
    assert rf.drain_efficiency_pct(10e-3, 0.8, 30e-3) == pytest.approx(41.6667, abs=1e-3)
    assert rf.drain_efficiency_pct(6e-3, 0.72, 25e-3) == pytest.approx(33.3333, abs=1e-3)


@pytest.mark.parametrize("cycles", [0, -1, 2.5, 13, None, "3", True])
def test_fundamental_refuses_bad_cycles(cycles):
    t = uneven_grid(0.0, 12.37)
    with pytest.raises(MeasureError):
        rf.fundamental(t, carrier(t), F0, cycles)


def test_refuses_garbled_records():
    t = uneven_grid(0.0, 6.0)
    v = carrier(t)
    bad = v.copy()
    bad[100] = np.nan
    reversed_steps = t.copy()
    reversed_steps[[50, 51]] = reversed_steps[[51, 50]]
    cases = [
        (t, bad, F0), (reversed_steps, v, F0), (t, v[:-1], F0), (t[:1], v[:1], F0),
        (None, v, F0), (t, ["a"] * t.size, F0), (t, v + 0j, F0), (t, v, -F0),
        (t, v, 0.0), (t, v, np.nan), (t, v, F0 * 1000),
    ]
    for times, values, frequency in cases:
        with pytest.raises(MeasureError):
            rf.fundamental(times, values, frequency, 3)
        with pytest.raises(MeasureError):
            rf.mean_over(times, values, frequency, 3)
        with pytest.raises(MeasureError):
            rf.peak_over(times, values, frequency, 3)
    with pytest.raises(MeasureError):
        rf.trough_over(t, v, F0, 7)


def test_cycle_phasors_refuses_bad_start():
    t = uneven_grid(0.0, 6.0)
    for start in [-PERIOD, t[-1], t[-1] - 0.5 * PERIOD, np.nan]:
        with pytest.raises(MeasureError):
            rf.cycle_phasors(t, carrier(t), F0, start)


@pytest.mark.parametrize("peak, resistance", [(0.0, 50.0), (-0.7, 50.0), (0.7, 0.0), (np.nan, 50.0)])
def test_dbm_refuses_bad_values(peak, resistance):
    with pytest.raises(MeasureError):
        rf.dbm(peak, resistance)


@pytest.mark.parametrize(
    "power, volts, amps",
    [(10e-3, 0.8, -30e-3), (10e-3, 0.8, 0.0), (10e-3, 0.0, 30e-3), (0.0, 0.8, 30e-3),
     (30e-3, 0.8, 30e-3), (np.nan, 0.8, 30e-3), (None, 0.8, 30e-3)],
)
def test_drain_efficiency_refuses_bad_values(power, volts, amps):
    with pytest.raises(MeasureError):
        rf.drain_efficiency_pct(power, volts, amps)


def trapezoid(t, high_share, edge_share=0.1):
    # rise and fall of edge_share of the period each, high_share measured at half swing
    phase = (t / PERIOD) % 1.0
    fall_start = high_share
    return np.interp(phase, [0.0, edge_share, fall_start, fall_start + edge_share, 1.0], [0.0, 1.0, 1.0, 0.0, 0.0])


def test_duty_cycle_of_a_trapezoid():
    t = uneven_grid(0.0, 6.0)
    assert rf.duty_cycle_pct(t, trapezoid(t, 0.4), F0, 4, 0.5) == pytest.approx(40.0, abs=0.05)
    assert rf.duty_cycle_pct(t, trapezoid(t, 0.57), F0, 4, 0.5) == pytest.approx(57.0, abs=0.05)


def test_duty_cycle_of_an_inverted_wave_is_the_complement():
    t = uneven_grid(0.0, 6.0)
    assert rf.duty_cycle_pct(t, 1.0 - trapezoid(t, 0.3), F0, 4, 0.5) == pytest.approx(70.0, abs=0.05)


def test_duty_cycle_follows_the_threshold():
    t = uneven_grid(0.0, 6.0)
    v = np.sin(OMEGA * t) + 0.5
    assert rf.duty_cycle_pct(t, v, F0, 4, 0.5) == pytest.approx(50.0, abs=0.05)
    assert rf.duty_cycle_pct(t, v, F0, 4, 0.0) == pytest.approx(200.0 / 3.0, abs=0.05)


def test_duty_cycle_refuses_a_threshold_outside_the_swing():
    t = uneven_grid(0.0, 6.0)
    with pytest.raises(MeasureError, match="outside the swing"):
        rf.duty_cycle_pct(t, trapezoid(t, 0.5), F0, 4, 1.5)
    with pytest.raises(MeasureError):
        rf.duty_cycle_pct(t, None, F0, 4, 0.5)


def test_farthest_from_in_both_orders():
    assert rf.farthest_from([49.0, 56.0, 52.0], 50.0) == 56.0
    assert rf.farthest_from([52.0, 56.0, 49.0], 50.0) == 56.0
    assert rf.farthest_from([51.0, 45.0, 53.0], 50.0) == 45.0
    assert rf.farthest_from([53.0, 45.0, 51.0], 50.0) == 45.0
    with pytest.raises(MeasureError):
        rf.farthest_from([], 50.0)
    with pytest.raises(MeasureError):
        rf.farthest_from([50.0, float("nan")], 50.0)


def test_span_between_reads_a_ring():
    print("rf: span of a decaying 500 MHz ring of 40 mV peak in two windows")
    t = np.linspace(0.0, 20e-9, 20001)
    ring = 1.2 - 0.04 * np.exp(-t / 2e-9) * np.sin(2 * np.pi * 500e6 * t)
    early = rf.span_between(t, ring, 0.0, 2e-9)
    late = rf.span_between(t, ring, 16e-9, 18e-9)
    # the decay pulls each extreme earlier than the sine's own, to atan(w tau) / w
    omega = 2 * np.pi * 500e6
    first = np.arctan(omega * 2e-9) / omega
    extremes = [0.04 * np.exp(-time / 2e-9) * abs(np.sin(omega * time)) for time in (first, first + np.pi / omega)]
    assert early == pytest.approx(sum(extremes), rel=1e-3)
    assert late == pytest.approx(early * np.exp(-16e-9 / 2e-9), rel=0.02)
    assert late < early / 1000


def test_span_between_interpolates_the_window_edges():
    print("rf: a ramp from 0 to 1 V read from 0.25 to 0.5 of its length, and in the other order")
    t = np.array([0.0, 1.0])
    assert rf.span_between(t, np.array([0.0, 1.0]), 0.25, 0.5) == pytest.approx(0.25)
    assert rf.span_between(t, np.array([1.0, 0.0]), 0.25, 0.5) == pytest.approx(0.25)


@pytest.mark.parametrize("start, stop", [(0.5, 0.25), (0.5, 0.5), (-0.1, 0.5), (0.5, 1.5), (None, 0.5)])
def test_span_between_refuses_bad_windows(start, stop):
    print(f"rf: a window from {start} to {stop} must fail")
    with pytest.raises(MeasureError):
        rf.span_between(np.array([0.0, 1.0]), np.array([0.0, 1.0]), start, stop)


def test_span_between_refuses_a_garbled_record():
    print("rf: a record with a NaN and one with unequal lengths must fail")
    with pytest.raises(MeasureError):
        rf.span_between(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0]), 0.0, 2.0)
    with pytest.raises(MeasureError):
        rf.span_between(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), 0.0, 2.0)

"""Tests for the power and energy measurements."""

import math

import numpy as np
import pytest

from bowdac_measure import MeasureError
from bowdac_measure import power

F0 = 2.4e9
PERIOD = 1.0 / F0
OMEGA = 2.0 * math.pi * F0


def uneven_grid(periods, points_per_period=200, seed=1):
    # draw steps of 0.2 to 1.8 times the mean, as a transient takes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(periods * points_per_period))
    steps *= periods * PERIOD / steps.sum()
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_mean_product_of_shifted_sines():
    # 2 V and 3 A peak, 60 degrees apart: 1.5 W
    t = uneven_grid(7.3)
    v = 2.0 * np.cos(OMEGA * t)
    i = 3.0 * np.cos(OMEGA * t - math.radians(60.0))
    assert power.mean_product(t, v, i, F0, 3) == pytest.approx(1.5, rel=1e-3)
    assert power.mean_product(t, v, -i, F0, 3) == pytest.approx(-1.5, rel=1e-3)


def test_mean_product_of_supply():
    # 0.8 V and 40 mA drawn, ngspice sign
    t = uneven_grid(4.0)
    v = np.full(t.size, 0.8)
    i = np.full(t.size, -0.04) + 0.01 * np.sin(OMEGA * t)
    assert power.mean_product(t, v, i, F0, 3) == pytest.approx(-0.032, rel=1e-6)


def test_mean_product_takes_the_last_cycles():
    t = uneven_grid(10.0)
    v = np.where(t < 6.5 * PERIOD, 5.0, 1.0)
    assert power.mean_product(t, v, v, F0, 3) == pytest.approx(1.0, rel=1e-9)


def test_window_energy_exact_on_lines():
    # v = i = t on a coarse grid: the integral of t squared
    t = np.array([0.0, 1.0, 2.0])
    energies = power.window_energy(t, t, t, [[0.0, 2.0], [0.5, 1.5], [1.0, 1.0]])
    np.testing.assert_allclose(energies, [8.0 / 3.0, (1.5**3 - 0.5**3) / 3.0, 0.0], rtol=1e-12)


def test_window_energy_sign_and_scale():
    t = np.linspace(0.0, 1.0, 11)
    energies = power.window_energy(t, np.full(t.size, 2.0), -t, [[0.25, 0.75]])
    assert energies[0] == pytest.approx(-0.5, rel=1e-12)


def test_windows_add_up_to_the_whole():
    rng = np.random.default_rng(4)
    t = uneven_grid(3.0, points_per_period=30)
    v = rng.normal(size=t.size)
    i = rng.normal(size=t.size)
    cuts = np.sort(rng.uniform(t[0], t[-1], 9))
    edges = np.concatenate(([t[0]], cuts, [t[-1]]))
    parts = power.window_energy(t, v, i, np.column_stack((edges[:-1], edges[1:])))
    whole = power.window_energy(t, v, i, [[t[0], t[-1]]])
    assert parts.sum() == pytest.approx(whole[0], rel=1e-9)


def test_crossings_of_a_sine():
    t = uneven_grid(3.0)
    v = np.sin(OMEGA * t)
    rising = power.crossings(t, v, 0.5)
    falling = power.crossings(t, v, 0.5, rising=False)
    np.testing.assert_allclose(rising * F0, np.arange(3) + 1.0 / 12.0, atol=1e-3)
    np.testing.assert_allclose(falling * F0, np.arange(3) + 5.0 / 12.0, atol=1e-3)


def test_refuses_missing_or_garbled_input():
    t = uneven_grid(4.0)
    v = np.cos(OMEGA * t)
    with pytest.raises(MeasureError):
        power.mean_product(t, v, None, F0, 3)
    with pytest.raises(MeasureError):
        power.mean_product(t, v, v[:-1], F0, 3)
    broken = v.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        power.mean_product(t, v, broken, F0, 3)
    with pytest.raises(MeasureError):
        power.mean_product(t, v, v, F0, 5)
    with pytest.raises(MeasureError):
        power.mean_product(t[::-1], v, v, F0, 3)
    with pytest.raises(MeasureError):
        power.window_energy(t, v, v, None)
    with pytest.raises(MeasureError, match="ends before"):
        power.window_energy(t, v, v, [[2 * PERIOD, PERIOD]])
    with pytest.raises(MeasureError, match="outside the record"):
        power.window_energy(t, v, v, [[0.0, 5 * PERIOD]])
    with pytest.raises(MeasureError):
        power.window_energy(t, v, v, [0.0, PERIOD])
    with pytest.raises(MeasureError):
        power.crossings(t, v, "half")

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


def trapezoid(t, rise=(0.10, 0.25), fall=(0.55, 0.70), low=0.0, high=1.2):
    # a switch gate: low, a rise, high, a fall and low again in each period
    phase = np.mod(t * F0, 1.0)
    up = np.clip((phase - rise[0]) / (rise[1] - rise[0]), 0.0, 1.0)
    down = np.clip((phase - fall[0]) / (fall[1] - fall[0]), 0.0, 1.0)
    return low + (high - low) * (up - down)


def pulse(t, span, peak):
    # a triangle of the given peak across a span of each period
    phase = np.mod(t * F0, 1.0)
    middle = 0.5 * (span[0] + span[1])
    half = 0.5 * (span[1] - span[0])
    return peak * np.clip(1.0 - np.abs(phase - middle) / half, 0.0, None)


def gate_currents(t):
    # the nmos carries 3 mA across the rise and 10 mA across the fall, the pmos 8 mA and 1 mA
    nmos = pulse(t, (0.10, 0.25), 3e-3) + pulse(t, (0.55, 0.70), 10e-3)
    pmos = pulse(t, (0.10, 0.25), 8e-3) + pulse(t, (0.55, 0.70), 1e-3)
    return nmos, pmos


def test_edge_phases_of_a_sine():
    # troughs at 3/4 and peaks at 1/4 of each period
    t = uneven_grid(6.0, points_per_period=400)
    v = np.sin(OMEGA * t)
    rising, falling = power.edge_phases(t, v, F0, 3)
    start = t[-1] - 3 * PERIOD
    np.testing.assert_allclose(rising * F0, [[start * F0, 3.25], [3.75, 4.25], [4.75, 5.25], [5.75, 6.0]], atol=5e-3)
    np.testing.assert_allclose(falling * F0, [[3.25, 3.75], [4.25, 4.75], [5.25, 5.75]], atol=5e-3)
    assert np.sum(np.diff(rising)) + np.sum(np.diff(falling)) == pytest.approx(3 * PERIOD, rel=1e-12)


def test_edge_phases_swap_with_the_sign():
    t = uneven_grid(6.0, points_per_period=400)
    v = np.sin(OMEGA * t)
    rising, falling = power.edge_phases(t, v, F0, 3)
    inverted_rising, inverted_falling = power.edge_phases(t, -v, F0, 3)
    np.testing.assert_allclose(inverted_rising, falling, atol=5e-3 * PERIOD)
    np.testing.assert_allclose(inverted_falling, rising, atol=5e-3 * PERIOD)


def test_edge_charges_of_a_gate():
    # 3 mA over 0.15 periods while the gate rises, 1 mA over 0.15 periods while it falls
    t = uneven_grid(8.0, points_per_period=500)
    v = trapezoid(t)
    nmos, pmos = gate_currents(t)
    rising, falling = power.edge_charges(t, v, nmos, pmos, F0, 3)
    print(f"power: edge charges {rising:.4g} C rising, {falling:.4g} C falling")
    assert rising == pytest.approx(0.5 * 3e-3 * 0.15 * PERIOD, rel=1e-3)
    assert falling == pytest.approx(0.5 * 1e-3 * 0.15 * PERIOD, rel=1e-3)


def test_edge_charges_in_both_orders():
    # swapped currents or an inverted gate give the charging currents instead
    t = uneven_grid(8.0, points_per_period=500)
    v = trapezoid(t)
    nmos, pmos = gate_currents(t)
    rising, falling = power.edge_charges(t, v, pmos, nmos, F0, 3)
    assert rising == pytest.approx(0.5 * 8e-3 * 0.15 * PERIOD, rel=1e-3)
    assert falling == pytest.approx(0.5 * 10e-3 * 0.15 * PERIOD, rel=1e-3)
    rising, falling = power.edge_charges(t, -v, nmos, pmos, F0, 3)
    assert rising == pytest.approx(0.5 * 10e-3 * 0.15 * PERIOD, rel=1e-3)
    assert falling == pytest.approx(0.5 * 8e-3 * 0.15 * PERIOD, rel=1e-3)


def test_edge_charges_keep_the_sign_of_the_current():
    t = uneven_grid(8.0, points_per_period=500)
    v = trapezoid(t)
    nmos, pmos = gate_currents(t)
    rising, falling = power.edge_charges(t, v, -nmos, -pmos, F0, 3)
    assert rising == pytest.approx(-0.5 * 3e-3 * 0.15 * PERIOD, rel=1e-3)
    assert falling == pytest.approx(-0.5 * 1e-3 * 0.15 * PERIOD, rel=1e-3)


def test_edge_charges_refuse_missing_or_garbled_input():
    t = uneven_grid(8.0, points_per_period=500)
    v = trapezoid(t)
    nmos, pmos = gate_currents(t)
    with pytest.raises(MeasureError):
        power.edge_charges(t, v, None, pmos, F0, 3)
    with pytest.raises(MeasureError):
        power.edge_charges(t, None, nmos, pmos, F0, 3)
    with pytest.raises(MeasureError):
        power.edge_charges(t, v, nmos, pmos[:-1], F0, 3)
    broken = nmos.copy()
    broken[100] = np.inf
    with pytest.raises(MeasureError):
        power.edge_charges(t, v, broken, pmos, F0, 3)
    with pytest.raises(MeasureError, match="no edges"):
        power.edge_charges(t, np.full(t.size, 1.2), nmos, pmos, F0, 3)
    with pytest.raises(MeasureError, match="6 times in 3 periods"):
        power.edge_charges(t, v, nmos, pmos, F0 / 2, 3)
    with pytest.raises(MeasureError, match="times in 3 periods"):
        power.edge_charges(t, v, nmos, pmos, 2 * F0, 3)
    with pytest.raises(MeasureError):
        power.edge_charges(t, v, nmos, pmos, F0, 9)
    with pytest.raises(MeasureError):
        power.edge_charges(t, v, nmos, pmos, F0, 0)

    # a glitch through the middle level in the window
    glitched = v.copy()
    inside = np.flatnonzero(np.mod(t * F0, 1.0) > 0.85)
    glitched[inside[-3]] = 1.0
    with pytest.raises(MeasureError, match="4 times in 3 periods"):
        power.edge_charges(t, glitched, nmos, pmos, F0, 3)

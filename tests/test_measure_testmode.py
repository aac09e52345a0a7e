"""Tests for the test-mode conductance measurements."""

import numpy as np
import pytest

from bowdac_measure import MeasureError
from bowdac_measure.testmode import conductance, ratio_error_pct

FINGERS = [1, 2, 4, 8]


def test_ratio_error_of_matched_segments():
    assert ratio_error_pct([1e-3, 2e-3, 4e-3, 8e-3], FINGERS) == pytest.approx(0.0, abs=1e-12)


def test_ratio_error_of_one_strong_segment():
    # give segment 0 1.1 of 15.1 units for its 1 of 15 fingers
    expected = 100 * (1.1 / 15.1 * 15 - 1)
    assert ratio_error_pct([1.1e-3, 2e-3, 4e-3, 8e-3], FINGERS) == pytest.approx(expected)
    assert expected == pytest.approx(9.272, abs=1e-3)


def test_ratio_error_worst_sign_in_either_order():
    # put the larger error on the low side, then on the high side
    assert ratio_error_pct([1.03, 0.95, 1.0, 1.02], [1, 1, 1, 1]) == pytest.approx(5.0)
    assert ratio_error_pct([0.95, 1.07, 1.0, 0.98], [1, 1, 1, 1]) == pytest.approx(7.0)
    assert ratio_error_pct([1.0, 1.02, 0.95, 1.03], [1, 1, 1, 1]) == pytest.approx(5.0)


def test_ratio_error_is_relative_to_fingers():
    assert ratio_error_pct([2.0, 1.0], [1, 2]) > 50.0
    assert ratio_error_pct([1.0, 2.0], [1, 2]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize(
    "conductances, fingers",
    [
        ([1e-3, 0.0, 4e-3, 8e-3], FINGERS),
        ([1e-3, -2e-3, 4e-3, 8e-3], FINGERS),
        ([1e-3, 2e-3, 4e-3], FINGERS),
        ([1e-3], [1]),
        ([1e-3, np.nan, 4e-3, 8e-3], FINGERS),
        ([1e-3, 2e-3, 4e-3, 8e-3], [1, 0, 4, 8]),
        (["a", 2e-3, 4e-3, 8e-3], FINGERS),
        (None, FINGERS),
    ],
)
def test_ratio_error_refuses(conductances, fingers):
    with pytest.raises(MeasureError):
        ratio_error_pct(conductances, fingers)


def test_conductance_is_force_over_sense():
    assert conductance(1e-3, 0.05) == pytest.approx(0.02)
    assert conductance(1e-3, 0.2) == pytest.approx(5e-3)
    assert conductance(2e-3, 0.3, max_sense_volts=0.5) == pytest.approx(2e-3 / 0.3)


@pytest.mark.parametrize(
    "force, sense",
    [(1e-3, 0.25), (1e-3, 1.0), (1e-3, 0.0), (1e-3, -0.05), (0.0, 0.05), (-1e-3, 0.05),
     (1e-3, np.nan), (None, 0.05), (1e-3, "0.05x")],
)
def test_conductance_refuses(force, sense):
    with pytest.raises(MeasureError):
        conductance(force, sense)

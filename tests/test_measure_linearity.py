"""Tests for the code linearity and settling measurements."""

import numpy as np
import pytest

from bowdac_measure import MeasureError
from bowdac_measure.linearity import inl_pct_fs, min_step_ratio, phase_spread_deg, settle_cycles

CORNER_CODES = np.array([0, 4, 8, 12, 16, 20, 24, 28, 31])
FULL = 0.88


def bent_curve(codes, bend):
    # bow the line through zero and full scale by bend x (c/31)(1 - c/31)
    share = codes / 31
    return FULL * (share + bend * share * (1 - share))


def test_inl_of_a_known_bend():
    amplitudes = bent_curve(CORNER_CODES, 0.12)
    expected = 100 * 0.12 * (16 / 31) * (15 / 31)
    assert inl_pct_fs(CORNER_CODES, amplitudes) == pytest.approx(expected, rel=1e-9)

    # shuffle the codes with their amplitudes
    order = np.array([5, 8, 0, 3, 7, 1, 6, 2, 4])
    assert inl_pct_fs(CORNER_CODES[order], amplitudes[order]) == pytest.approx(expected, rel=1e-9)


def test_inl_picks_the_worst_in_either_order():
    line = FULL * CORNER_CODES / 31
    for high, low in [(0.02, -0.03), (0.03, -0.02)]:
        amplitudes = line.copy()
        amplitudes[2] += high * FULL
        amplitudes[6] += low * FULL
        assert inl_pct_fs(CORNER_CODES, amplitudes) == pytest.approx(3.0, rel=1e-9)


def test_inl_uses_code_31_as_full_scale():
    # keep code 31 as the reference when code 28 overshoots it
    amplitudes = FULL * CORNER_CODES / 31
    amplitudes[7] = 1.1 * FULL
    expected = 100 * (1.1 - 28 / 31)
    assert inl_pct_fs(CORNER_CODES, amplitudes) == pytest.approx(expected, rel=1e-9)
    assert inl_pct_fs([0, 10, 20], [0.0, 0.55, 1.0], full_code=20) == pytest.approx(5.0)


def test_phase_spread_in_degrees():
    phases = np.radians([90.0, 10.0, 12.0, 15.0, 18.0, 14.0, 11.0, 20.0, 13.0])
    assert phase_spread_deg(CORNER_CODES, phases) == pytest.approx(10.0)
    assert phase_spread_deg(CORNER_CODES[::-1], phases[::-1]) == pytest.approx(10.0)
    assert phase_spread_deg(CORNER_CODES, phases, first_code=0) == pytest.approx(80.0)
    assert phase_spread_deg(CORNER_CODES, phases, first_code=20) == pytest.approx(9.0)


@pytest.mark.parametrize(
    "phases, spread",
    [
        ([179.0, -179.0, 180.0], 2.0),
        ([-179.0, 179.0, -180.0], 2.0),
        ([-178.5, 179.5, 179.0], 2.5),
        ([179.5, -178.5, 179.0], 2.5),
        ([-170.0, 170.0, 175.0], 20.0),
        ([-60.0, 70.0, 0.0], 130.0),
        ([70.0, -60.0, 0.0], 130.0),
    ],
)
def test_phase_spread_across_the_cut(phases, spread):
    assert phase_spread_deg([4, 16, 31], np.radians(phases)) == pytest.approx(spread)


def test_min_step_ratio_of_a_straight_line():
    amplitudes = FULL * CORNER_CODES / 31
    assert min_step_ratio(CORNER_CODES, amplitudes) == pytest.approx(1.0)


def test_min_step_ratio_finds_a_fold_back():
    amplitudes = FULL * CORNER_CODES / 31
    amplitudes[6] = amplitudes[5] - 0.5 * 4 * FULL / 31
    order = np.array([8, 6, 0, 2, 7, 4, 1, 5, 3])
    assert min_step_ratio(CORNER_CODES[order], amplitudes[order]) == pytest.approx(-0.5)


def test_min_step_ratio_picks_the_shallower_step_in_either_order():
    unit = 4 * FULL / 31
    for drop_at_8, drop_at_24 in [(0.6, 0.4), (0.4, 0.6)]:
        amplitudes = FULL * CORNER_CODES / 31
        amplitudes[2] -= drop_at_8 * unit
        amplitudes[6] -= drop_at_24 * unit
        assert min_step_ratio(CORNER_CODES, amplitudes) == pytest.approx(0.4)


def test_min_step_ratio_scales_the_last_step_by_its_span():
    # scale the step from 28 to 31 by its 3 codes
    amplitudes = [0.0, 28 * FULL / 31 + 0.5 * FULL / 31, FULL]
    assert min_step_ratio([0, 28, 31], amplitudes) == pytest.approx(2.5 / 3)


def test_settle_cycles_counts_from_the_step():
    before = [0.1] * 10
    after = [0.3, 0.6, 0.75, 0.86, 0.88, 0.9, 0.9, 0.9, 0.9, 0.9]
    assert settle_cycles(before + after, 10, 0.9) == 3
    assert settle_cycles(before + after, 10, 0.9, band=0.2) == 2
    assert settle_cycles(before + after, 12, 0.9) == 1
    assert settle_cycles(before + after, 15, 0.9) == 0


def test_settle_cycles_waits_for_the_last_exit():
    after = [0.5, 0.88, 0.96, 0.91, 0.9, 0.9, 0.9]
    assert settle_cycles([0.1, 0.1] + after, 2, 0.9) == 3
    undershoot = [0.5, 0.88, 0.91, 0.84, 0.9, 0.9, 0.9]
    assert settle_cycles([0.1, 0.1] + undershoot, 2, 0.9) == 4


def test_settle_cycles_falling_step():
    after = [0.7, 0.4, 0.2, 0.12, 0.1, 0.1, 0.1]
    assert settle_cycles([0.9] * 4 + after, 4, 0.9) == 3


@pytest.mark.parametrize(
    "amplitudes, step, kwargs",
    [
        ([0.1, 0.5, 0.9, 0.5, 0.9, 0.5], 1, {}),
        ([0.1, 0.5, 0.9, 0.9], 2, {}),
        ([0.1, 0.5, 0.9, 0.9, 0.9], 5, {}),
        ([0.1, 0.5, 0.9, 0.9, np.nan], 1, {}),
        ([0.1, 0.5, 0.9, 0.9, 0.9], -1, {}),
        ([0.1, 0.5, 0.9, 0.9, 0.9], 1.5, {}),
        ([0.1, 0.5, 0.9, 0.9, 0.9], 1, {"tail": 0}),
        ([0.1, 0.5, 0.9, 0.9, 0.9], 1, {"band": 0.0}),
        ([], 0, {}),
        ([0.1, 0.5 + 0.1j, 0.9, 0.9, 0.9], 1, {}),
        ("0.1 0.5", 0, {}),
    ],
)
def test_settle_cycles_refuses(amplitudes, step, kwargs):
    with pytest.raises(MeasureError):
        settle_cycles(amplitudes, step, 0.9, **kwargs)


@pytest.mark.parametrize("full_scale", [0.0, -0.9, np.nan, None])
def test_settle_cycles_refuses_bad_full_scale(full_scale):
    with pytest.raises(MeasureError):
        settle_cycles([0.1, 0.9, 0.9, 0.9], 1, full_scale)


@pytest.mark.parametrize(
    "codes, values",
    [
        ([0, 4, 8], [0.0, 0.1, 0.2]),
        ([0, 4, 31], [0.0, 0.1]),
        ([0, 4, 32], [0.0, 0.1, 0.9]),
        ([-4, 4, 31], [0.0, 0.1, 0.9]),
        ([0, 4.5, 31], [0.0, 0.1, 0.9]),
        ([0, 4, 4, 31], [0.0, 0.1, 0.1, 0.9]),
        ([0, 4, 31], [0.0, np.nan, 0.9]),
        ([0, 4, 31], [0.0, 0.1, 0.0]),
        ([0, 4, 31], [0.0, 0.1, -0.9]),
        ([0, 4, 31], ["0", "a", "0.9"]),
        (None, [0.0, 0.1, 0.9]),
    ],
)
def test_amplitude_measures_refuse(codes, values):
    with pytest.raises(MeasureError):
        inl_pct_fs(codes, values)
    with pytest.raises(MeasureError):
        min_step_ratio(codes, values)


def test_min_step_ratio_needs_two_codes():
    with pytest.raises(MeasureError):
        min_step_ratio([31], [0.9])


@pytest.mark.parametrize(
    "codes, phases",
    [
        ([0, 4], [0.1, 0.2]),
        ([4, 8], [0.1]),
        ([4, 8, 8], [0.1, 0.2, 0.3]),
        ([4, 8], [0.1, np.nan]),
        ([4, 40], [0.1, 0.2]),
        ([4, 8], [0.1, 0.2 + 0.1j]),
    ],
)
def test_phase_spread_refuses(codes, phases):
    with pytest.raises(MeasureError):
        phase_spread_deg(codes, phases)

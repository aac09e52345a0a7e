"""Tests for the test-mode conductance measurements."""

from pathlib import Path

import numpy as np
import pytest

from bowdac_measure import MeasureError, testmode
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


def array_text(counts):
    # 31 cell lines in the array schematic's form
    lines = [".subckt array dr0 drain vcas vdrv vss"]
    cell = 0
    for cells, fingers in zip([8, 8, 8, 7], counts):
        for _ in range(cells):
            lines.append(f"xcell{cell} dr{cell} drain vcas vdrv vss pacell n={fingers}")
            cell += 1
    return "\n".join(lines + [".ends array"]) + "\n"


def test_segment_fingers_of_the_project_array():
    print("segment_fingers: the project's array schematic")
    root = Path(__file__).resolve().parent.parent
    fingers = testmode.segment_fingers(root / "cells" / "array.sp")
    assert len(fingers) == 4
    assert fingers[3] % 7 == 0 and all(value % 8 == 0 for value in fingers[:3])


@pytest.mark.parametrize("counts", [[10, 15, 19, 36], [36, 19, 15, 10]])
def test_segment_fingers_known_counts(tmp_path, counts):
    print(f"segment_fingers: cells of {counts} fingers")
    path = tmp_path / "array.sp"
    path.write_text(array_text(counts))
    assert testmode.segment_fingers(path) == [8 * counts[0], 8 * counts[1], 8 * counts[2], 7 * counts[3]]
    assert testmode.cell_fingers(path) == counts


def test_segment_fingers_refuses_bad_arrays(tmp_path):
    print("segment_fingers: a missing file, a garbled line, a mixed segment and a missing cell must fail")
    with pytest.raises(MeasureError):
        testmode.segment_fingers(tmp_path / "none.sp")
    path = tmp_path / "array.sp"
    path.write_text(array_text([10, 15, 19, 36]).replace("xcell3 dr3 drain vcas vdrv vss pacell n=10", "xcell3 dr3 drain pacell n=ten"))
    with pytest.raises(MeasureError, match="cannot read"):
        testmode.segment_fingers(path)
    path.write_text(array_text([10, 15, 19, 36]).replace("xcell12 dr12 drain vcas vdrv vss pacell n=15", "xcell12 dr12 drain vcas vdrv vss pacell n=14"))
    with pytest.raises(MeasureError, match="differ"):
        testmode.segment_fingers(path)
    path.write_text(array_text([10, 15, 19, 36]).replace("xcell30 dr30 drain vcas vdrv vss pacell n=36\n", ""))
    with pytest.raises(MeasureError, match="expected 0 to 30"):
        testmode.segment_fingers(path)

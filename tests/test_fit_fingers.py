"""Segment finger fit over the corners"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("fit_fingers", ROOT / "scripts" / "fit_fingers.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fingers_on_fills_segment_one_first():
    print("fit_fingers: enabled fingers at codes 4, 8, 9 and 31")
    fit = load()
    fingers = [10, 15, 19, 36]
    assert fit.fingers_on(4, fingers) == 40
    assert fit.fingers_on(8, fingers) == 80
    assert fit.fingers_on(9, fingers) == 95
    assert fit.fingers_on(31, fingers) == 8 * 10 + 8 * 15 + 8 * 19 + 7 * 36


def test_straight_curve_has_no_deviation():
    print("fit_fingers: amplitude in proportion to the enabled fingers gives a straight line only for equal fingers")
    fit = load()
    shares = np.linspace(0.0, 1.0, 50)
    curve = (shares, 2.0 * shares)
    assert fit.deviation_pct([12, 12, 12, 12], curve) == pytest.approx(0.0, abs=1e-9)
    assert fit.deviation_pct([10, 15, 19, 36], curve) > 5.0


def test_compressed_curve_known_deviation():
    print("fit_fingers: equal fingers on a compressing curve bow up by a known amount")
    fit = load()
    shares = np.linspace(0.0, 1.0, 2001)
    curve = (shares, shares / (shares + 1.0))
    codes = np.array(sorted(fit.codes.CODES), dtype=float)
    share = codes / 31.0
    expected = np.max(np.abs(100.0 * (2.0 * share / (share + 1.0) - share)))
    assert fit.deviation_pct([12, 12, 12, 12], curve) == pytest.approx(expected, rel=1e-3)


def test_missing_run_folder_fails(tmp_path):
    print("fit_fingers: a folder without code runs must fail")
    fit = load()
    with pytest.raises(fit.MeasureError):
        fit.amplitude_curve(tmp_path, [10, 15, 19, 36])

"""Per-code measurement of the codes testbench"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bowdac_measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
F0 = 2.4e9


@pytest.fixture(autouse=True)
def schematic_netlist(tmp_path, monkeypatch):
    # a schematic array, whose inner nets are reached through the cell hierarchy
    path = tmp_path / "cells.spice"
    path.write_text(".subckt array dr0 drain vcas vdrv vss\nxcell0 dr0 drain vcas vdrv vss pacell n=11\n.ends array\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return path


def load_codes():
    spec = importlib.util.spec_from_file_location("codes", ROOT / "benches" / "codes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table(codes, mid_peaks=None, drop=None, probe="v(xcore.xarray.xcell{}.{})", duties=None):
    # 20 cycles on an uneven time grid
    t = np.sort(np.concatenate([np.linspace(0, 20 / F0, 8001), np.linspace(1e-12, 20 / F0 - 1e-12, 777)]))
    phase = 2 * np.pi * F0 * t
    gate_on = np.cos(phase) > 0
    columns = {
        "time": t,
        "v(out)": 0.9 * np.cos(phase + np.radians(30)),
        "v(drain)": 0.8 + 1.0 * np.sin(phase),
        "i(vdd)": np.full_like(t, -9e-3),
        "v(vcas)": 1.8 + 0.02 * np.cos(phase),
        "i(vvpa)": np.full_like(t, -40e-3),
    }
    peaks = mid_peaks or {k: 1.0 for k in codes.PROBED}
    for k in codes.PROBED:
        mid = np.where(gate_on, 0.05, peaks[k])
        columns[probe.format(k, "mid")] = mid
        columns[probe.format(k, "tail")] = mid + np.where(gate_on, 0.3, 2.0)
        columns[probe.format(k, "gate")] = np.where(gate_on, 1.2, 0.0)
        if duties:
            # a trapezoid gate with 20 ps edges, high for the given share of the period
            share = (t * F0) % 1.0
            edge = 20e-12 * F0
            columns[probe.format(k, "gate")] = 1.2 * np.interp(share, [0, edge, duties[k] / 100, duties[k] / 100 + edge, 1], [0, 1, 1, 0, 0])
    if drop:
        del columns[drop]
    return columns


def test_known_signal():
    print("codes measure: a 0.9 V cosine at 30 degrees with known supplies and stress")
    codes = load_codes()
    figures = codes.measure(table(codes), vdd=1.2, vpa=0.8)
    assert abs(figures["phasor"]) == pytest.approx(0.9, rel=2e-3)
    assert np.degrees(np.angle(figures["phasor"])) == pytest.approx(30, abs=0.3)
    assert figures["drift"] < 1e-3
    assert figures["supply_w"] == pytest.approx(0.8 * 40e-3, rel=1e-6)
    assert figures["driver_w"] == pytest.approx(1.2 * 9e-3, rel=1e-6)
    assert figures["drain_peak"] == pytest.approx(1.8, rel=1e-3)
    assert figures["vcas_ripple"] == pytest.approx(0.04, rel=1e-2)
    assert figures["lv_peak"] == pytest.approx(1.0, rel=1e-6)
    # only the on half counts for the cascode
    assert figures["cascode_vds"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("high", [0, 30])
def test_lv_peak_worst_cell_either_order(high):
    print(f"codes measure: the highest lv drain is in cell {high}")
    codes = load_codes()
    peaks = {k: 1.0 for k in codes.PROBED}
    peaks[high] = 1.25
    figures = codes.measure(table(codes, mid_peaks=peaks), vdd=1.2, vpa=0.8)
    assert figures["lv_peak"] == pytest.approx(1.25, rel=1e-6)


def test_missing_probe_fails():
    print("codes measure: a missing supply current must fail")
    codes = load_codes()
    with pytest.raises(MeasureError):
        codes.measure(table(codes, drop="i(vvpa)"), vdd=1.2, vpa=0.8)


def test_extracted_array_names(schematic_netlist):
    print("codes measure: the extracted array's flat inner net names")
    schematic_netlist.write_text(".subckt array dr0 drain vcas vdrv vss\nm1 xcell0_mid xcell0_gate vss vss sg13_lv_nmos\n.ends array\n")
    codes = load_codes()
    figures = codes.measure(table(codes, probe="v(xcore.xarray.xcell{}_{})"), vdd=1.2, vpa=0.8)
    assert figures["lv_peak"] == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(MeasureError):
        codes.measure(table(codes), vdd=1.2, vpa=0.8)


@pytest.mark.parametrize("order", [[50.0, 51.0, 52.0, 56.0], [56.0, 52.0, 51.0, 50.0]])
def test_gate_duty_by_cell(order):
    print(f"codes measure: switch-gate duty cycles {order}")
    codes = load_codes()
    duties = dict(zip(codes.PROBED, order))
    measured = codes.gate_duty(table(codes, duties=duties))
    assert measured == pytest.approx(order, abs=0.05)


def test_block_power_splits_segments_from_their_codes():
    codes = load_codes()
    supplies = {
        0: {"clkrx": 0.8e-3, "drivers": 1.0e-3, "final": 0.0},
        8: {"clkrx": 0.8e-3, "drivers": 1.5e-3, "final": 0.7e-3},
        16: {"clkrx": 0.8e-3, "drivers": 2.3e-3, "final": 1.9e-3},
        24: {"clkrx": 0.8e-3, "drivers": 3.2e-3, "final": 3.4e-3},
        31: {"clkrx": 0.8e-3, "drivers": 5.0e-3, "final": 6.0e-3},
    }
    rows = dict(codes.block_power(supplies))
    assert rows["clkrx"] == pytest.approx(0.8e-3)
    assert rows["clktree and ck line"] == pytest.approx(1.0e-3)
    assert [rows[f"segment {k} drivers"] for k in range(1, 5)] == pytest.approx([0.5e-3, 0.8e-3, 0.9e-3, 1.8e-3])
    assert [rows[f"segment {k} final inverters"] for k in range(1, 5)] == pytest.approx([0.7e-3, 1.2e-3, 1.5e-3, 2.6e-3])
    assert rows["total"] == pytest.approx(11.8e-3)


def test_block_power_refuses_a_missing_code():
    codes = load_codes()
    supplies = {code: {"clkrx": 1e-3, "drivers": 1e-3, "final": 1e-3} for code in (0, 8, 16, 31)}
    with pytest.raises(MeasureError, match="24"):
        codes.block_power(supplies)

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


def supply(t):
    # a 30 mV ring at 500 MHz that decays in 1 ns, on 5 mV of ripple at the carrier
    return 1.2 - 0.03 * np.exp(-t / 1e-9) * np.sin(2 * np.pi * 500e6 * t) + 0.005 * np.cos(2 * np.pi * F0 * t)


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
        "v(vdd)": supply(t),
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
    assert figures["vdd_ripple"] == pytest.approx(0.01, rel=1e-2)
    dense = np.linspace(0, codes.START_CYCLES / F0, 200001)
    assert figures["vdd_start"] == pytest.approx(np.ptp(supply(dense)), rel=2e-3)
    assert figures["vdd_start"] > 3 * figures["vdd_ripple"]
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


@pytest.mark.parametrize("missing", ["i(vvpa)", "v(vdd)"])
def test_missing_probe_fails(missing):
    print(f"codes measure: a missing {missing} must fail")
    codes = load_codes()
    with pytest.raises(MeasureError):
        codes.measure(table(codes, drop=missing), vdd=1.2, vpa=0.8)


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


FLAT_ARRAY = """* extracted
.subckt array dr0 dr1 drain vcas vdrv vss
XM1 vss dr0 xcell0_gate vss sg13_lv_nmos w=1.7e-06 l=0.13u ng=10
XM2 vdrv dr0 xcell0_gate vdrv sg13_lv_pmos w=2e-06 l=0.13u ng=10
XM3 xcell1_gate dr1 vss vss sg13_lv_nmos w=1.7e-06 l=0.13u
+ ng=10
XM4 xcell1_gate dr1 vdrv vdrv sg13_lv_pmos w=2e-06 l=0.13u ng=10

XM5 vss xcell0_gate xcell0_mid vss sg13_lv_nmos w=1.2e-05 l=0.13u ng=10
Cw1 dr0 xcell0_gate 1.2e-15
.ends array
"""

SCHEMATIC_ARRAY = """.subckt pacell dr drain vcas vdrv vss n=4
xpf gate dr vdrv vdrv sg13_lv_pmos w={0.2u*n} l=0.13u ng={n}
xnf gate dr vss vss sg13_lv_nmos w={0.17u*n} l=0.13u ng={n}
xsw mid gate vss vss sg13_lv_nmos w={1.2u*n} l=0.13u ng={n}
.ends pacell
.subckt array dr0 dr1 drain vcas vdrv vss
xcell0 dr0 drain vcas vdrv vss pacell n=10
xcell1 dr1 drain vcas vdrv vss pacell n=15
.ends array
"""


def test_finals_sensed_in_the_extracted_array():
    print("codes measure: 0 V sources on the extracted final inverters' sources, either terminal order")
    codes = load_codes()
    text, finals = codes.instrument_finals("* drivers\n" + FLAT_ARRAY)
    lines = text.splitlines()
    assert lines[0].startswith("* diagnostic copy")
    assert "XM1 diag_nf0 dr0 xcell0_gate vss sg13_lv_nmos w=1.7e-06 l=0.13u ng=10" in lines
    assert "XM2 diag_pf0 dr0 xcell0_gate vdrv sg13_lv_pmos w=2e-06 l=0.13u ng=10" in lines
    assert "XM3 xcell1_gate dr1 diag_nf1 vss sg13_lv_nmos w=1.7e-06 l=0.13u ng=10" in lines
    assert "XM4 xcell1_gate dr1 diag_pf1 vdrv sg13_lv_pmos w=2e-06 l=0.13u ng=10" in lines
    assert "XM5 vss xcell0_gate xcell0_mid vss sg13_lv_nmos w=1.2e-05 l=0.13u ng=10" in lines
    for cell in (0, 1):
        assert f"vdiag_pf{cell} vdrv diag_pf{cell} 0" in lines
        assert f"vdiag_nf{cell} diag_nf{cell} vss 0" in lines
    assert lines.index(f"vdiag_nf1 diag_nf1 vss 0") < lines.index(".ends array")
    assert finals == {
        0: ("v(xarray.xcell0_gate)", "i(v.xarray.vdiag_pf0)", "i(v.xarray.vdiag_nf0)"),
        1: ("v(xarray.xcell1_gate)", "i(v.xarray.vdiag_pf1)", "i(v.xarray.vdiag_nf1)"),
    }


def test_finals_sensed_in_the_schematic_array():
    print("codes measure: 0 V sources on the final inverters' sources inside pacell")
    codes = load_codes()
    text, finals = codes.instrument_finals(SCHEMATIC_ARRAY)
    lines = text.splitlines()
    assert "xpf gate dr diag_pf vdrv sg13_lv_pmos w={0.2u*n} l=0.13u ng={n}" in lines
    assert "xnf gate dr diag_nf vss sg13_lv_nmos w={0.17u*n} l=0.13u ng={n}" in lines
    assert "xsw mid gate vss vss sg13_lv_nmos w={1.2u*n} l=0.13u ng={n}" in lines
    assert lines.index("vdiag_pf vdrv diag_pf 0") < lines.index(".ends pacell")
    assert finals[1] == ("v(xarray.xcell1.gate)", "i(v.xarray.xcell1.vdiag_pf)", "i(v.xarray.xcell1.vdiag_nf)")
    assert sorted(finals) == [0, 1]


@pytest.mark.parametrize("device", ["XM1", "XM4"])
def test_finals_refuse_a_missing_device(device):
    print(f"codes measure: an array without {device} must fail")
    codes = load_codes()
    text = "\n".join(line for line in FLAT_ARRAY.splitlines() if not line.startswith(device))
    with pytest.raises(MeasureError, match="no final-inverter"):
        codes.instrument_finals(text)
    with pytest.raises(MeasureError, match="no final-inverter"):
        codes.instrument_finals(SCHEMATIC_ARRAY.replace("xnf gate dr vss", "xnf gate dr vdd"))
    with pytest.raises(MeasureError, match="no subcircuit array"):
        codes.instrument_finals(FLAT_ARRAY.replace("subckt array", "subckt other"))
    with pytest.raises(MeasureError, match="no subcircuit pacell"):
        codes.instrument_finals(SCHEMATIC_ARRAY.replace("subckt pacell", "subckt other"))


def final_table(nmos_rise, pmos_fall, sign=1.0):
    # 12 cycles of a gate with 50 ps edges, the nmos and pmos carrying the charging current of the other's edge
    t = np.sort(np.concatenate([np.linspace(0, 12 / F0, 6001), np.linspace(1e-13, 12 / F0 - 1e-13, 555)]))
    share = (t * F0) % 1.0
    rise, fall = (0.1, 0.1 + 50e-12 * F0), (0.6, 0.6 + 50e-12 * F0)

    def triangle(span, peak):
        middle, half = 0.5 * (span[0] + span[1]), 0.5 * (span[1] - span[0])
        return peak * np.clip(1 - np.abs(share - middle) / half, 0, None)

    return {
        "time": t,
        "v(xarray.xcell3_gate)": 1.2 * np.interp(share, [0, rise[0], rise[1], fall[0], fall[1], 1], [0, 0, 1, 1, 0, 0]),
        "i(v.xarray.vdiag_pf3)": sign * (triangle(rise, 6e-3) + triangle(fall, pmos_fall)),
        "i(v.xarray.vdiag_nf3)": sign * (triangle(rise, nmos_rise) + triangle(fall, 6e-3)),
    }


@pytest.mark.parametrize("nmos_rise, pmos_fall", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_final_crowbar_known_answer(nmos_rise, pmos_fall):
    print(f"codes measure: crowbar of {nmos_rise * 1e3} mA while the gate rises and {pmos_fall * 1e3} mA while it falls")
    codes = load_codes()
    vectors = ("v(xarray.xcell3_gate)", "i(v.xarray.vdiag_pf3)", "i(v.xarray.vdiag_nf3)")
    watts = codes.final_crowbar(final_table(nmos_rise, pmos_fall), vectors, vdd=1.2)
    charge = 0.5 * (nmos_rise + pmos_fall) * 50e-12
    assert watts == pytest.approx(1.2 * F0 * charge, rel=2e-3)


def test_final_crowbar_refuses_reversed_or_missing_currents():
    print("codes measure: reversed or missing final-inverter currents must fail")
    codes = load_codes()
    vectors = ("v(xarray.xcell3_gate)", "i(v.xarray.vdiag_pf3)", "i(v.xarray.vdiag_nf3)")
    with pytest.raises(MeasureError, match="toward vss"):
        codes.final_crowbar(final_table(2e-3, 0.5e-3, sign=-1.0), vectors, vdd=1.2)
    broken = final_table(2e-3, 0.5e-3)
    del broken["i(v.xarray.vdiag_nf3)"]
    with pytest.raises(MeasureError):
        codes.final_crowbar(broken, vectors, vdd=1.2)
    flat = final_table(2e-3, 0.5e-3)
    flat["v(xarray.xcell3_gate)"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasureError, match="no edges"):
        codes.final_crowbar(flat, vectors, vdd=1.2)


def test_crowbar_rows_by_segment():
    print("codes measure: crowbar rows summed over each segment's cells")
    codes = load_codes()
    crowbar = {cell: (1 + cell) * 1e-6 for cell in range(31)}
    rows = dict(codes.crowbar_rows(crowbar))
    assert [rows[f"segment {k} final inverters crowbar"] for k in range(1, 5)] == pytest.approx(
        [36e-6, 100e-6, 164e-6, 196e-6])
    assert rows["final inverters crowbar"] == pytest.approx(496e-6)
    del crowbar[24]
    with pytest.raises(MeasureError, match="cells"):
        codes.crowbar_rows(crowbar)
    with pytest.raises(MeasureError, match="cells"):
        codes.crowbar_rows({cell: 1e-6 for cell in range(32)})


@pytest.mark.parametrize("shift", [1.02, 0.98])
def test_sensed_run_must_agree_with_the_plain_one(shift):
    print(f"codes measure: a sensed run drawing {shift} times the plain final supply must fail")
    codes = load_codes()
    plain = {"clkrx": 0.25e-3, "drivers": 5.4e-3, "final": 5.3e-3}
    codes.check_sensed(plain, {block: watts * 1.005 for block, watts in plain.items()})
    with pytest.raises(MeasureError, match="final supply moves"):
        codes.check_sensed(plain, dict(plain, final=plain["final"] * shift))
    with pytest.raises(MeasureError, match="no drivers"):
        codes.check_sensed(plain, {"clkrx": 0.25e-3, "final": 5.3e-3})


def test_sensed_deck_leaves_the_plain_one_alone():
    print("codes measure: only the sensed deck loosens abstol and writes the sensed vectors")
    codes = load_codes()
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells_diagnostic.spice"}
    plain = codes.deck(31, env, split=True).splitlines()
    sensed = codes.deck(31, env, split=True, sensed=["v(xarray.xcell0_gate)", "i(v.xarray.vdiag_pf0)"]).splitlines()
    assert not any("abstol" in line for line in plain)
    assert ".option abstol=1e-10" in sensed
    assert plain[-3] == "wrdata code31.txt v(out) v(drain) i(vdd) v(vcas) i(vvpa) v(vdd) i(vrx) i(vdrivers) i(vfinal)"
    assert sensed[-3] == plain[-3].replace("code31.txt", "code31_sensed.txt") + " v(xarray.xcell0_gate) i(v.xarray.vdiag_pf0)"
    stop = f"{codes.CYCLES / codes.F0:.6e}"
    assert f".tran 1p {stop} 0 1p" in sensed
    assert f".tran 2p {stop} 0 {codes.MAX_STEP}" in plain
    differ = [(one, other) for one, other in zip([line for line in sensed if "abstol" not in line], plain) if one != other]
    assert [one for one, _ in differ] == [sensed[0], f".tran 1p {stop} 0 1p", sensed[-3]]

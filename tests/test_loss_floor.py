"""Loss floor over the array width"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# groups: 1/k 4 mW, k 2 mW, drain 3 mW, tank 7 mW (output 5), held 4 mW
TABLE = [
    ("supply", "20", "mW"),
    ("output", "5", "mW"),
    ("rld", "1", "mW"),
    ("rls", "0.5", "mW"),
    ("rcs", "0.25", "mW"),
    ("rcp", "0.25", "mW"),
    ("cap_shunt", "0.1", "mW"),
    ("conduction", "3.5", "mW"),
    ("switch_turn_on", "3", "mW"),
    ("turn_on_above_0v", "1", "mW"),
    ("middle_charge_off", "0.5", "mW"),
    ("switch_off", "0.5", "mW"),
    ("terminal_less_dissipation", "0.5", "mW"),
    ("remainder", "3.9", "mW"),
    ("switch_turn_on_from_cascode", "2", "mW"),
    ("fundamental", "4.9", "mW"),
    ("lv_switch_width", "700", "um"),
]

POWER = ["block,power_mw", "clkrx,0.25", "clktree and ck line,0.8", "segment 1 drivers,2",
         "segment 1 final inverters,3", "total,6.05"]


def load():
    spec = importlib.util.spec_from_file_location("loss_floor", ROOT / "scripts" / "loss_floor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(path, rows, header="name,value,unit"):
    lines = ["# loss terms at code 31, corner tt, schematic", header] + [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def replaced(name, value):
    return [(key, value if key == name else text, unit) for key, text, unit in TABLE]


def test_split_by_width_scaling(tmp_path):
    print("loss_floor: the terms of a hand-made table fall into their groups")
    floor = load()
    groups = floor.split(floor.read_losses(write(tmp_path / "losses.csv", TABLE)))
    assert groups == pytest.approx({"inverse": 4.0, "width": 2.0, "drain": 3.0, "tank": 7.0, "fixed": 4.0})


@pytest.mark.parametrize("inverse, width, k", [(4.0, 2.0, math.sqrt(2.0)), (2.0, 4.0, 1.0 / math.sqrt(2.0))])
def test_floor_in_both_orders(inverse, width, k):
    print(f"loss_floor: {inverse} mW / k + {width} mW * k is least, 2 sqrt(8) mW, at k = {k:.4f}")
    floor = load()
    best_k, least = floor.width_floor(inverse, width)
    assert best_k == pytest.approx(k, rel=1e-12)
    assert least == pytest.approx(2.0 * math.sqrt(8.0), rel=1e-12)
    for other in (0.5 * best_k, 0.9 * best_k, 1.1 * best_k, 2.0 * best_k):
        assert inverse / other + width * other > least


def test_figures_at_the_optimum(tmp_path):
    print("loss_floor: 0.343 mW saved goes to the tank, 25.70 % drain efficiency, 989.9 um of switch")
    floor = load()
    table = floor.read_losses(write(tmp_path / "losses.csv", TABLE))
    groups = floor.split(table)
    best = floor.at_width(table, groups, math.sqrt(2.0))
    saved = 6.0 - 2.0 * math.sqrt(8.0)
    assert best["saved_mw"] == pytest.approx(saved, rel=1e-9)
    assert best["fundamental_mw"] == pytest.approx(4.9 * (7.0 + saved) / 7.0, rel=1e-9)
    assert best["load_loss_mw"] == pytest.approx(2.0 * (7.0 + saved) / 7.0, rel=1e-9)
    assert best["efficiency_pct"] == pytest.approx(25.7010, abs=1e-3)
    assert best["lv_width_um"] == pytest.approx(989.949, abs=1e-3)

    # at k = 1 nothing changes
    today = floor.at_width(table, groups, 1.0)
    assert today["saved_mw"] == pytest.approx(0.0, abs=1e-12)
    assert today["efficiency_pct"] == pytest.approx(24.5, rel=1e-12)


def test_saving_needed_for_the_row(tmp_path):
    print("loss_floor: 30 % of 20 mW needs 1.1 mW more fundamental, 1.571 mW saved with the tank's losses")
    floor = load()
    table = floor.read_losses(write(tmp_path / "losses.csv", TABLE))
    groups = floor.split(table)
    assert floor.saving_needed(table, groups, 30.0) == pytest.approx(1.1 * 7.0 / 4.9, rel=1e-9)
    assert floor.saving_needed(table, groups, 20.0) < 0.0


def test_driver_power_scales_the_drivers_alone(tmp_path):
    print("loss_floor: 5 mW of drivers scaled by 1.5 and 1.05 mW of clock path held give 8.55 mW")
    floor = load()
    path = tmp_path / "power.csv"
    path.write_text("\n".join(["# power at tt"] + POWER) + "\n")
    assert floor.driver_power(path, 1.5) == pytest.approx(8.55, rel=1e-12)
    assert floor.driver_power(path, 1.0) == pytest.approx(6.05, rel=1e-12)


def test_report_prints_the_floor(tmp_path, capsys):
    print("loss_floor: the report of the hand-made table names k, the floor and the efficiency")
    floor = load()
    table_path = write(tmp_path / "losses.csv", TABLE)
    power_path = tmp_path / "power.csv"
    power_path.write_text("\n".join(POWER) + "\n")
    table = floor.read_losses(table_path)
    floor.report(table_path, power_path, table, floor.split(table))
    text = capsys.readouterr().out
    assert "optimum width k = 1.414" in text
    assert "floor of the width-scaled terms 5.657 mW" in text
    assert "drain efficiency 25.7 % against 24.5 %" in text
    assert "stays under the 30 % efficiency row, which needs 1.571 mW" in text
    assert "8.12 mW against 6.05 mW" in text


def test_report_of_a_run_that_meets_the_row(tmp_path, capsys):
    print("loss_floor: a run at 30.5 % is reported as meeting the row at k = 1")
    floor = load()
    rows = [(name, {"fundamental": "6.1", "output": "6.2", "remainder": "2.7"}.get(name, text), unit)
            for name, text, unit in TABLE]
    table_path = write(tmp_path / "losses.csv", rows)
    power_path = tmp_path / "power.csv"
    power_path.write_text("\n".join(POWER) + "\n")
    table = floor.read_losses(table_path)
    floor.report(table_path, power_path, table, floor.split(table))
    text = capsys.readouterr().out
    assert "meets the 30 % efficiency row at k = 1" in text
    assert "needs" not in text


@pytest.mark.parametrize("rows, message", [
    ([row for row in TABLE if row[0] != "conduction"], "no conduction"),
    (replaced("conduction", "3.5.1"), "not a number"),
    (replaced("conduction", "nan"), "not finite"),
    (replaced("conduction", "4.5"), "sum to"),
    (replaced("switch_turn_on_from_cascode", "3.5"), "outside 0 to"),
    (TABLE + [("conduction", "3.5", "mW")], "given twice"),
    (TABLE + [("gate_drive", "0", "mW")], "no group takes"),
    ([(name, text, "W" if name == "supply" else unit) for name, text, unit in TABLE], "'W'"),
    ([row[:2] for row in TABLE], "fields"),
])
def test_garbled_table_fails(tmp_path, rows, message):
    print(f"loss_floor: a garbled table must fail ({message})")
    floor = load()
    path = write(tmp_path / "losses.csv", rows)
    with pytest.raises(floor.FloorError, match=message):
        floor.split(floor.read_losses(path))


def test_missing_or_headless_table_fails(tmp_path):
    print("loss_floor: a missing table or one without its header must fail")
    floor = load()
    with pytest.raises(floor.FloorError, match="no table"):
        floor.read_losses(tmp_path / "losses.csv")
    with pytest.raises(floor.FloorError, match="columns"):
        floor.read_losses(write(tmp_path / "losses.csv", TABLE, header="term,mw,unit"))
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(floor.FloorError, match="columns"):
        floor.read_losses(tmp_path / "empty.csv")


def test_command_line_fails_on_a_missing_table(tmp_path):
    print("loss_floor: the command exits with a message when the table is missing")
    floor = load()
    import sys
    argv = sys.argv
    sys.argv = ["loss_floor.py", str(tmp_path / "losses.csv")]
    try:
        with pytest.raises(SystemExit, match="no table"):
            floor.main()
    finally:
        sys.argv = argv


@pytest.mark.parametrize("lines, message", [
    (POWER[:-1], "no total"),
    (POWER[:-1] + ["total,9"], "sum to"),
    (POWER + ["bias,0.1"], "neither"),
    (["block,power_mw", "total,1"], "no driver"),
])
def test_garbled_power_table_fails(tmp_path, lines, message):
    print(f"loss_floor: a garbled power table must fail ({message})")
    floor = load()
    path = tmp_path / "power.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(floor.FloorError, match=message):
        floor.driver_power(path, 1.0)

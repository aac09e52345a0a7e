"""Loss run phases"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.0 / 2.4e9
EDGE = 20e-12
FALL_TIME = 100e-12


def load():
    spec = importlib.util.spec_from_file_location("losses", ROOT / "scripts" / "losses.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell_waves(low, level=1.0, periods=5):
    # gate crosses half swing at 0.1 of each period and falls half a period later
    t = np.arange(0.0, periods * PERIOD + 0.25e-12, 0.5e-12)
    phase = np.mod(t, PERIOD)
    rise = 0.1 * PERIOD
    fall = rise + 0.5 * PERIOD
    gate = np.interp(phase, [0.0, rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2, PERIOD],
                     [0.0, 0.0, 1.2, 1.2, 0.0, 0.0])

    # middle node falls in a straight line from the gate crossing, then rests at low until the gate falls
    mid = np.interp(phase, [0.0, rise, rise + FALL_TIME, fall, fall + 50e-12, PERIOD],
                    [level, level, low, low, level, level])
    return t, gate, mid


def phases(losses, low, level=1.0):
    t, gate, mid = cell_waves(low, level)
    end = t[-1]
    return losses.cell_phases(t, gate, mid, end - losses.WINDOW * PERIOD, end)


@pytest.mark.parametrize("low", [0.0, 0.2])
def test_turn_on_closes_at_ninety_percent_of_the_fall(low):
    print(f"losses: middle node falling from 1 V to {low} V closes the turn-on window after 90 ps")
    losses = load()
    turn_on, conduction, widths = phases(losses, low)
    assert len(widths) == losses.WINDOW
    assert widths == pytest.approx([90e-12] * losses.WINDOW, abs=0.5e-12)
    assert np.allclose(turn_on[-losses.WINDOW:, 1], conduction[-losses.WINDOW:, 0])
    assert np.all(conduction[:, 1] - conduction[:, 0] > 0.4 * PERIOD - 90e-12)


def test_turn_on_follows_the_level_at_the_crossing():
    print("losses: a middle node from 0.6 V to 0.1 V closes the window at 0.15 V, 90 ps after the crossing")
    losses = load()
    _, _, widths = phases(losses, 0.1, level=0.6)
    assert widths == pytest.approx([90e-12] * losses.WINDOW, abs=0.5e-12)


def test_middle_node_that_hardly_falls_fails():
    print("losses: a middle node that falls from 1 V to 0.7 V only must fail")
    losses = load()
    with pytest.raises(SystemExit, match="falls only"):
        phases(losses, 0.7)


PACELL = """.subckt pacell dr drain vcas vdrv vss n=4
xpf gate dr vdrv vdrv sg13_lv_pmos w={0.2u*n} l=0.13u ng={n}
xnf gate dr vss vss sg13_lv_nmos w={0.17u*n} l=0.13u ng={n}
xsw mid gate vss vss sg13_lv_nmos w=SWITCH l=0.13u ng={n}
xcas tail vcas mid vss sg13_hv_nmos w={3u*n} l=0.45u ng={n}
xrb tail drain vss rppd w=1u l=0.5u b=0 m={n}
.ends pacell
"""


def test_switch_finger_width_is_read():
    print("losses: a pacell switch of w={1.2u*n} gives 1.2 um a finger")
    losses = load()
    text, nodes = losses.instrument_array(PACELL.replace("SWITCH", "{1.2u*n}"))
    assert nodes["finger_um"] == pytest.approx(1.2)
    assert "vpsw mid mid_sw 0" in text


@pytest.mark.parametrize("width", ["1.2u", "{1.2u*n*2}", "{w_switch*n}"])
def test_switch_width_of_another_form_fails(width):
    print(f"losses: a pacell switch of w={width} must fail")
    losses = load()
    with pytest.raises(SystemExit, match="switch width"):
        losses.instrument_array(PACELL.replace("SWITCH", width))


def test_table_holds_the_rows_and_figures(tmp_path):
    print("losses: the written table gives every row, the remainder, the fundamental and 12 um of switch")
    losses = load()
    results = {"supply": 20.0, "rows": [("output", "output into 50 ohm", 5.0), ("conduction", "array", 4.0)],
               "remainder": 11.0, "through_mw": 1.5, "fundamental": 4.9}
    design = {"nodes": {"finger_um": 1.2}, "fingers": [4, 6]}
    path = tmp_path / "losses.csv"
    losses.write_table(path, "tt", design, results)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# loss terms at code 31, corner tt")
    assert lines[1:] == ["name,value,unit", "supply,20,mW", "output,5,mW", "conduction,4,mW", "remainder,11,mW",
                         "switch_turn_on_from_cascode,1.5,mW", "fundamental,4.9,mW", "lv_switch_width,12,um"]

"""Merging the extracted array's parallel fingers"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers_extracted.spice"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM") or line.startswith("XR"):
            tokens = line.split()
            values = dict(token.split("=", 1) for token in tokens if "=" in token)
            found[tuple(token for token in tokens[1:] if "=" not in token)] = values
    return found


def test_parallel_fingers_become_one_device(tmp_path):
    print("merge_fingers: three switch fingers of cell 0, one with drain and source swapped")
    target = tmp_path / "merged.spice"
    result = run(CASE, target)
    assert result.returncode == 0, result.stderr
    merged = devices(target.read_text())
    switch = merged[("vss", "xcell0_gate", "xcell0_mid", "vss", "sg13_lv_nmos")]
    assert float(switch["w"]) == pytest.approx(3.6e-6, rel=1e-6, abs=0)
    assert switch["ng"] == "3"
    # diffusion follows its net, not the finger's drain or source label
    assert float(switch["as"]) == pytest.approx(0.8e-12, rel=1e-6, abs=0)
    assert float(switch["ad"]) == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    assert float(switch["ps"]) == pytest.approx(5.5e-6, rel=1e-6, abs=0)
    assert switch["pre_layout"] == "0"
    assert merged[("vss", "xcell1_gate", "xcell1_mid", "vss", "sg13_lv_nmos")]["ng"] == "1"


def test_resistors_and_capacitors(tmp_path):
    print("merge_fingers: two ballast fingers in either orientation, and the wire capacitors kept")
    target = tmp_path / "merged.spice"
    assert run(CASE, target).returncode == 0
    text = target.read_text()
    merged = devices(text)
    assert merged[("drain", "xcell0_tail", "vss", "rppd")]["m"] == "2"
    assert merged[("vdrv", "dr0", "xcell0_gate", "vdrv", "sg13_lv_pmos")]["ng"] == "1"
    assert re.search(r"^Cw1 drain vss 2.4e-13$", text, re.M)
    assert len(merged) == 4


def test_missing_and_garbled_input(tmp_path):
    print("merge_fingers: a missing netlist and a garbled device line must fail")
    assert run(tmp_path / "none.spice", tmp_path / "out.spice").returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt array a b\nX0 a b vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.2q\n.ends array\n")
    result = run(garbled, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read the number" in result.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt array a b\nCw0 a b 1f\n.ends array\n")
    assert run(empty, tmp_path / "out.spice").returncode != 0

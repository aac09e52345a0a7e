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
        if line[:2] in {"XM", "XR", "XC"}:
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


def test_mos_capacitor_and_mim_units(tmp_path):
    print("merge_fingers: four MOS capacitor fingers on vss, and MIM units of two sizes and both plate orders")
    source = tmp_path / "decoupling.spice"
    source.write_text(
        ".subckt array drain vcas vss\n"
        "X0 vss vcas vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=7.6p ps=41.52u w=10u l=1u pre_layout=0\n"
        "X1 vss vcas vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u pre_layout=0\n"
        "X2 vss vcas vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u pre_layout=0\n"
        "X3 vss vcas vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=1u pre_layout=0\n"
        "X4 vcas vss cap_cmim l=25u w=25u\n"
        "X5 vcas vss cap_cmim l=25u w=25u\n"
        "X6 drain vss cap_cmim l=17.5u w=17.5u\n"
        "X7 vss drain cap_cmim l=17.5u w=17.5u\n"
        "Cw0 vcas vss 1.2e-12\n"
        ".ends array\n")
    target = tmp_path / "merged.spice"
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    merged = devices(target.read_text())

    # one finger a device with m, and the lumped diffusion shared out evenly
    capacitor = merged[("vss", "vcas", "vss", "vss", "sg13_hv_nmos")]
    assert float(capacitor["w"]) * int(capacitor["m"]) == pytest.approx(40e-6, rel=1e-6, abs=0)
    assert capacitor["ng"] == "1"
    assert capacitor["m"] == "4"
    assert float(capacitor["ad"]) == pytest.approx(1.9e-12, rel=1e-6, abs=0)
    assert float(capacitor["as"]) == pytest.approx(1.9e-12, rel=1e-6, abs=0)
    assert float(capacitor["ps"]) == pytest.approx(10.38e-6, rel=1e-6, abs=0)

    # MIM units merge by size, and a unit drawn the other way up stays apart
    assert merged[("vcas", "vss", "cap_cmim")] == {"l": "25u", "w": "25u", "m": "2"}
    assert merged[("drain", "vss", "cap_cmim")]["m"] == "1"
    assert merged[("vss", "drain", "cap_cmim")]["m"] == "1"
    assert len(merged) == 4


def test_cascode_fingers_stay_single(tmp_path):
    print("merge_fingers: three hv cascode fingers, one swapped, and one of another width")
    source = tmp_path / "cascode.spice"
    source.write_text(
        ".subckt array drain vcas vss\n"
        "X0 xcell0_mid vcas xcell0_tail vss sg13_hv_nmos ad=0.6p pd=3.4u as=0.9p ps=6.6u w=3u l=0.45u pre_layout=0\n"
        "X1 xcell0_tail vcas xcell0_mid vss sg13_hv_nmos ad=0.3p pd=0.2u as=0.6p ps=3.4u w=3u l=0.45u pre_layout=0\n"
        "X2 xcell0_mid vcas xcell0_tail vss sg13_hv_nmos ad=0.6p pd=3.4u as=0.3p ps=0.2u w=3u l=0.45u pre_layout=0\n"
        "X3 xcell0_mid vcas xcell0_tail vss sg13_hv_nmos ad=0.6p pd=3.4u as=0.3p ps=0.2u w=5u l=0.45u pre_layout=0\n"
        ".ends array\n")
    target = tmp_path / "merged.spice"
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in target.read_text().splitlines() if line.startswith("XM")]
    assert len(lines) == 2
    by_width = {}
    for tokens in lines:
        values = dict(token.split("=", 1) for token in tokens if "=" in token)
        by_width[float(values["w"])] = (tokens[1:5], values)

    # one finger a copy, the summed diffusion of each net shared out among the copies
    nets, cascode = by_width[3e-6]
    assert cascode["ng"] == "1"
    assert cascode["m"] == "3"
    mid = 1.8e-12 / 3
    tail = 1.5e-12 / 3
    areas = {nets[0]: float(cascode["ad"]), nets[2]: float(cascode["as"])}
    assert areas["xcell0_mid"] == pytest.approx(mid, rel=1e-5, abs=0)
    assert areas["xcell0_tail"] == pytest.approx(tail, rel=1e-5, abs=0)
    assert by_width[5e-6][1]["m"] == "1"


def test_missing_and_garbled_input(tmp_path):
    print("merge_fingers: a missing netlist and a garbled device line must fail")
    assert run(tmp_path / "none.spice", tmp_path / "out.spice").returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt array a b\nX0 a b vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.2q\n.ends array\n")
    result = run(garbled, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read the number" in result.stderr
    plates = tmp_path / "plates.spice"
    plates.write_text(".subckt array a b\nX0 a b vss cap_cmim l=25u w=25u\n.ends array\n")
    result = run(plates, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "a capacitor with 3 nets" in result.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt array a b\nCw0 a b 1f\n.ends array\n")
    assert run(empty, tmp_path / "out.spice").returncode != 0

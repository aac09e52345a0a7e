"""Keeping the wire resistance of chosen nets"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "keep_resistance.py"
sys.path.insert(0, str(ROOT / "scripts"))

import keep_resistance  # noqa: E402

CASE = """* two nets of a resistance extraction, written here for the tests
.subckt array vcas gate vss
R0 vcas vcas__label1xn2 2.5
R1 vcas__label1xn2 vcas__label1xt3 1.5
R2 gate gate__a_10_20t1 40
R3 gate__a_10_20t1 gate__a_10_20t2 60
Rfloat0 net_1_2 0 1e15
X0 mid vcas__label1xt3 tail vss sg13_hv_nmos w=3u l=0.45u
X1 out gate__a_10_20t2 vss vss sg13_lv_nmos w=1.2u l=0.13u
C0 gate__a_10_20t1 vss 1f
.ends array
"""


def run(source, target, *nets):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target), *nets], capture_output=True, text=True)


def test_kept_and_shorted_nets(tmp_path):
    print("keep_resistance: vcas kept, the gate net shorted and its nodes renamed")
    source = tmp_path / "rc.spice"
    source.write_text(CASE)
    target = tmp_path / "kept.spice"
    result = run(source, target, "vcas")
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert "R0 vcas vcas__label1xn2 2.5" in lines
    assert "R1 vcas__label1xn2 vcas__label1xt3 1.5" in lines
    assert not any(line.startswith(("R2", "R3")) for line in lines)
    assert "X0 mid vcas__label1xt3 tail vss sg13_hv_nmos w=3u l=0.45u" in lines
    assert "X1 out gate vss vss sg13_lv_nmos w=1.2u l=0.13u" in lines
    assert "C0 gate vss 1f" in lines
    assert "Rfloat0 net_1_2 0 1e15" in lines


def test_farthest_takes_parallel_paths():
    print("keep_resistance: two 2 ohm paths in parallel read 1 ohm, and the farther node wins in either order")
    kept = [("vcas", "a", 2.0), ("vcas", "a", 2.0), ("a", "b", 1.0), ("a", "c", 3.0)]
    assert keep_resistance.farthest(kept, "vcas", ["b", "c"]) == ("c", pytest.approx(4.0))
    assert keep_resistance.farthest(kept, "vcas", ["c", "b"]) == ("c", pytest.approx(4.0))
    assert keep_resistance.farthest(kept, "vcas", ["b"]) == ("b", pytest.approx(2.0))


def test_missing_and_garbled_input(tmp_path):
    print("keep_resistance: a missing file, a net with no resistor, a garbled value and a resistor across nets must fail")
    source = tmp_path / "rc.spice"
    source.write_text(CASE)
    assert run(tmp_path / "none.spice", tmp_path / "out.spice", "vcas").returncode != 0
    result = run(source, tmp_path / "out.spice", "drain")
    assert result.returncode != 0 and "no wire resistor on drain" in result.stderr
    source.write_text(CASE.replace("R1 vcas__label1xn2 vcas__label1xt3 1.5", "R1 vcas__label1xn2 vcas__label1xt3 1.5q"))
    assert "cannot read the resistance" in run(source, tmp_path / "out.spice", "vcas").stderr
    source.write_text(CASE.replace("R1 vcas__label1xn2 vcas__label1xt3 1.5", "R1 vcas__label1xn2 gate 1.5"))
    assert "joins vcas and gate" in run(source, tmp_path / "out.spice", "vcas").stderr
    with pytest.raises(SystemExit):
        keep_resistance.farthest([("vcas", "a", 1.0)], "vdd", ["a"])
    with pytest.raises(SystemExit):
        keep_resistance.farthest([("vcas", "a", 1.0), ("b", "c", 1.0)], "vcas", ["c"])


def test_rc_check_swaps_the_array():
    print("rc_check: the core's array subcircuit is swapped, the other leaves kept, and a netlist without one fails")
    sys.path.insert(0, str(ROOT / "benches"))
    import rc_check
    from bowdac_measure import MeasureError

    core = ".subckt clkrx a b\nX0 a b\n.ends clkrx\n.subckt array dr0 vss\nXM0 old\n.ends array\n.subckt drivers c\n.ends drivers\n"
    swapped = rc_check.with_array(core, ".subckt array dr0 vss\nX1 new\n.ends array\n")
    assert "XM0 old" not in swapped and "X1 new" in swapped
    assert ".subckt clkrx a b" in swapped and ".subckt drivers c" in swapped
    with pytest.raises(MeasureError):
        rc_check.with_array(".subckt clkrx a b\n.ends clkrx\n", "")

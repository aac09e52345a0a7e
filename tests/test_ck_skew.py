"""Elmore skew of the ck line"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ck_skew.py"
NMOS_FF_PER_UM = 1.69
PMOS_FF_PER_UM = 1.42

# ck driver and one NAND's ck pair, as the extraction writes them
DRIVER = ("X90 ck__t0 xclktree_ckb vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0\n"
          "X91 ck__t0 xclktree_ckb vdd vdd sg13_lv_pmos w=2.35u l=0.13u pre_layout=0\n")


def nand(index, node_n, node_p, width="1u"):
    return (f"X{index}0 xdrv{index}_nd {node_n} xdrv{index}_stack vss sg13_lv_nmos w={width} l=0.13u pre_layout=0\n"
            f"X{index}1 xdrv{index}_nd {node_p} vdd vdd sg13_lv_pmos w={width} l=0.13u pre_layout=0\n")


def netlist(body):
    return "* drivers, extracted by Magic\n.subckt drivers clk vdd vss\n" + body + ".ends drivers\n"


def run(tmp_path, text, name="drivers.spice"):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def delays(output):
    return {name: float(value) for name, value in re.findall(r"^ck_skew: (xdrv\d+) ([-0-9.]+) ps$", output, re.M)}


def worst(output):
    match = re.search(r"worst skew ([-0-9.]+) ps, (\w+) at ([-0-9.]+) ps after (\w+) at ([-0-9.]+) ps", output)
    assert match, output
    return float(match.group(1)), match.group(2), match.group(4)


def test_ladder(tmp_path):
    print("ck_skew: two-section ladder, 1 and 2 kohm, 10 and 20 fF of wiring, a NAND at each tap")
    # a capacitor between two pieces of ck adds nothing to the first moment
    body = (DRIVER + nand(0, "ck__a", "ck__a") + nand(1, "ck__b", "ck__b")
            + "Rw0 ck__t0 ck__a 1000\nRw1 ck__a ck__b 2k\n"
            + "Cw0 ck__a vss 10f\nCw1 vdd ck__b 2e-14\nCw2 ck__t0 vss 50f\nCw3 ck__a ck__b 5f\n")
    result = run(tmp_path, netlist(body))
    assert result.returncode == 0, result.stderr

    # each tap carries 1 um of nmos and 1 um of pmos gate
    gate = (NMOS_FF_PER_UM + PMOS_FF_PER_UM) * 1e-15
    first = 1000 * (10e-15 + 20e-15 + 2 * gate)
    second = first + 2000 * (20e-15 + gate)
    found = delays(result.stdout)
    assert found["xdrv0"] == pytest.approx(first * 1e12, abs=0.01)
    assert found["xdrv1"] == pytest.approx(second * 1e12, abs=0.01)
    assert worst(result.stdout) == (pytest.approx((second - first) * 1e12, abs=0.01), "xdrv1", "xdrv0")

    # the driver's own node adds to the wiring but not to any delay
    wiring = float(re.search(r"carries ([0-9.]+) fF of wiring", result.stdout).group(1))
    gates = float(re.search(r"and ([0-9.]+) fF of gates", result.stdout).group(1))
    assert wiring == pytest.approx(80.0, abs=0.05)
    assert gates == pytest.approx(2 * gate * 1e15, abs=0.05)


def branch(left, right):
    # a common wire to a junction, then 300 ohm and 12 fF to the left, 100 ohm and 4 fF to the right
    return netlist(DRIVER + nand(left, "ck__l", "ck__l", "0.5u") + nand(right, "ck__r", "ck__r", "0.5u")
                   + "Rw0 ck__t0 ck__j 50\nRw1 ck__j ck__l 300\nRw2 ck__j ck__r 100\n"
                   + "Cw0 ck__l vss 12f\nCw1 ck__r vss 4f\nCw2 ck__j vdd 8f\n")


@pytest.mark.parametrize("left, right", [(0, 1), (1, 0)])
def test_branch(tmp_path, left, right):
    print(f"ck_skew: unequal branches, xdrv{left} on the slow side and xdrv{right} on the fast one")
    result = run(tmp_path, branch(left, right))
    assert result.returncode == 0, result.stderr
    gate = 0.5 * (NMOS_FF_PER_UM + PMOS_FF_PER_UM) * 1e-15
    junction = 50 * (8e-15 + 12e-15 + 4e-15 + 2 * gate)
    slow = junction + 300 * (12e-15 + gate)
    fast = junction + 100 * (4e-15 + gate)
    found = delays(result.stdout)
    assert found[f"xdrv{left}"] == pytest.approx(slow * 1e12, abs=0.005)
    assert found[f"xdrv{right}"] == pytest.approx(fast * 1e12, abs=0.005)
    assert worst(result.stdout) == (pytest.approx((slow - fast) * 1e12, abs=0.005), f"xdrv{left}", f"xdrv{right}")


@pytest.mark.parametrize("late", ["nmos", "pmos"])
def test_later_input_counts(tmp_path, late):
    print(f"ck_skew: one NAND with its ck gates at two taps, the {late} gate on the slower one")
    nmos_node, pmos_node = ("ck__b", "ck__a") if late == "nmos" else ("ck__a", "ck__b")
    body = (DRIVER + nand(0, nmos_node, pmos_node) + nand(1, "ck__a", "ck__a")
            + "Rw0 ck__t0 ck__a 1k\nRw1 ck__t0 ck__b 3k\nCw0 ck__a vss 10f\nCw1 ck__b vss 10f\n")
    result = run(tmp_path, netlist(body))
    assert result.returncode == 0, result.stderr
    gate = (NMOS_FF_PER_UM if late == "nmos" else PMOS_FF_PER_UM) * 1e-15
    assert delays(result.stdout)["xdrv0"] == pytest.approx(3000 * (10e-15 + gate) * 1e12, abs=0.01)
    assert worst(result.stdout)[1:] == ("xdrv0", "xdrv1")


def test_missing_netlist_fails(tmp_path):
    print("ck_skew: no netlist at the path given")
    result = run(tmp_path, None, "absent.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("case, body, message", [
    ("a value that is no number", DRIVER + nand(0, "ck__a", "ck__a") + "Rw0 ck__t0 ck__a ohms\nCw0 ck__a vss 1f\n",
     "cannot read the number"),
    ("a resistor without its value", DRIVER + nand(0, "ck__a", "ck__a") + "Rw0 ck__t0 ck__a\nCw0 ck__a vss 1f\n",
     "needs two nodes and a value"),
    ("capacitance alone", DRIVER.replace("ck__t0", "ck") + nand(0, "ck", "ck") + "Cw0 ck vss 90f\n",
     "no wire resistance"),
    ("a tap with no wire to the driver", DRIVER + nand(0, "ck__a", "ck__a") + nand(1, "ck__b", "ck__b")
     + "Rw0 ck__t0 ck__a 100\nCw0 ck__b vss 1f\n", "no wire to its driver"),
    ("no ck driver", nand(0, "ck__a", "ck__a") + "Rw0 ck__t0 ck__a 100\n", "no transistor drives ck"),
    ("no ck gate", DRIVER + "Rw0 ck__t0 ck__a 100\nCw0 ck__a vss 1f\n", "no transistor gate is on ck"),
])
def test_garbled_netlist_fails(tmp_path, case, body, message):
    print(f"ck_skew: {case}")
    result = run(tmp_path, netlist(body))
    assert result.returncode != 0
    assert message in result.stderr


def test_truncated_netlist_fails(tmp_path):
    print("ck_skew: a netlist cut off before .ends")
    text = netlist(DRIVER + nand(0, "ck__a", "ck__a") + "Rw0 ck__t0 ck__a 100\n")
    result = run(tmp_path, text[:text.index(".ends")])
    assert result.returncode != 0
    assert "ends inside its subcircuit" in result.stderr

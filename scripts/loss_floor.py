#!/usr/bin/env python3
"""Loss floor over the array width"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowdac_measure import MeasureError, _checks  # noqa: E402

# The array's width is scaled by k: every switch, cascode, ballast and final
# inverter finger together. The drain supply power is held, because vpa and
# the load do not change. What the array no longer dissipates goes into the
# tank, shared between the output and the load's loss resistors as in the
# run, because one tank current flows through both.
GROUPS = {
    "inverse": "conduction and the switch's turn-off, as 1/k",
    "width": "middle nodes and the transistors' own charge, as k",
    "drain": "drain discharge at turn-on, held",
    "tank": "output and load loss resistors",
    "fixed": "on-chip shunt and remainder, held",
}

# The drain discharge stays with the total drain capacitance C_D, which is
# held by giving the shunt capacitor what the array's own drain capacitance
# gains or loses. The switch's turn-on heat splits into the part that the
# cascode's current carries down from the drain and the middle node's own.
TERMS = {
    "output": "tank",
    "rld": "tank",
    "rls": "tank",
    "rcs": "tank",
    "rcp": "tank",
    "conduction": "inverse",
    "switch_off": "inverse",  # load current through a channel that closes on the same gate edge
    "switch_turn_on": None,
    "turn_on_above_0v": "drain",
    "middle_charge_off": "width",
    "terminal_less_dissipation": "width",  # charge of the transistors' own capacitances
    "remainder": "fixed",
}
CAPACITOR = re.compile(r"cap_\w+")
FIGURES = {"supply": "mW", "switch_turn_on_from_cascode": "mW", "fundamental": "mW", "lv_switch_width": "um"}

# a loss table that misses its supply by more than this is refused
BALANCE_MW = 0.01

DRIVER_SCALED = re.compile(r"segment \d+ (drivers|final inverters)")
DRIVER_FIXED = {"clkrx", "clktree and ck line"}


class FloorError(ValueError):
    """A table that the floor cannot be computed from."""


def number(text, what):
    try:
        return _checks.number(what, text)
    except MeasureError as error:
        raise FloorError(str(error)) from None


def read_rows(path, columns):
    """Rows of a CSV file whose comment lines start with #, as lists of strings."""
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"no table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != columns:
        raise FloorError(f"{path} does not start with the columns {','.join(columns)}")
    for index, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise FloorError(f"{path}: row {index} has {len(row)} fields, {len(columns)} expected")
    return rows[1:]


def read_losses(path):
    """Loss table of make losses, as name to value."""
    table = {}
    for name, text, unit in read_rows(path, ["name", "value", "unit"]):
        if name in table:
            raise FloorError(f"{path}: {name} is given twice")
        expected = FIGURES.get(name, "mW")
        if unit != expected:
            raise FloorError(f"{path}: {name} is in {unit!r}, {expected} expected")
        table[name] = number(text, f"{path}: {name}")
    return table


def split(table):
    """Sum the loss terms by how they follow the array's width, in mW."""
    missing = [name for name in list(FIGURES) + list(TERMS) if name not in table]
    if missing:
        raise FloorError(f"the loss table has no {', '.join(missing)}")
    groups = dict.fromkeys(GROUPS, 0.0)
    terms = 0.0
    for name, value in table.items():
        if name in FIGURES:
            continue
        if name in TERMS:
            group = TERMS[name]
        elif CAPACITOR.fullmatch(name):
            group = "fixed"
        else:
            raise FloorError(f"the loss table has a term {name} that no group takes")
        terms += value
        if group:
            groups[group] += value

    # switch turn-on heat, drain part and middle-node part
    turn_on = table["switch_turn_on"]
    drain_part = table["switch_turn_on_from_cascode"]
    if not 0.0 <= drain_part <= turn_on:
        raise FloorError(f"the cascode's share of the switch turn-on heat ({drain_part} mW) "
                         f"is outside 0 to {turn_on} mW")
    groups["drain"] += drain_part
    groups["width"] += turn_on - drain_part

    supply = table["supply"]
    if supply <= 0.0 or table["fundamental"] <= 0.0 or table["lv_switch_width"] <= 0.0:
        raise FloorError("the supply, the fundamental and the lv switch width must be positive")
    if abs(terms - supply) > BALANCE_MW:
        raise FloorError(f"the loss terms sum to {terms:.4f} mW, the supply is {supply:.4f} mW")
    if groups["inverse"] <= 0.0 or groups["width"] <= 0.0 or groups["tank"] <= 0.0:
        raise FloorError("the width-scaled and tank groups must be positive")
    return groups


def width_floor(inverse, width):
    """Width k at which inverse / k + width * k is least, and that least sum."""
    if inverse <= 0.0 or width <= 0.0:
        raise FloorError("both width-scaled terms must be positive")
    return math.sqrt(inverse / width), 2.0 * math.sqrt(inverse * width)


def at_width(table, groups, k):
    """Figures of the run with the array's width scaled by k, supply held."""
    if k <= 0.0:
        raise FloorError(f"the width scale must be positive, got {k}")
    saved = groups["inverse"] + groups["width"] - (groups["inverse"] / k + groups["width"] * k)
    tank = groups["tank"] + saved
    if tank <= 0.0:
        raise FloorError(f"at k = {k} the array would take more than the supply")
    scale = tank / groups["tank"]
    load_loss = groups["tank"] - table["output"]
    fundamental = table["fundamental"] * scale
    return {
        "k": k,
        "saved_mw": saved,
        "fundamental_mw": fundamental,
        "load_loss_mw": load_loss * scale,
        "efficiency_pct": 100.0 * fundamental / table["supply"],
        "lv_width_um": table["lv_switch_width"] * k,
    }


def saving_needed(table, groups, efficiency_pct):
    """Power the array must save, supply held, for a drain efficiency in %."""
    fundamental = efficiency_pct / 100.0 * table["supply"]
    return (fundamental - table["fundamental"]) * groups["tank"] / table["fundamental"]


def driver_power(path, k):
    """Driver and clock power at tt with the drivers and final inverters scaled by k, in mW."""
    scaled = fixed = 0.0
    total = None
    for block, text in read_rows(path, ["block", "power_mw"]):
        value = number(text, f"{path}: {block}")
        if block == "total":
            total = value
        elif DRIVER_SCALED.fullmatch(block):
            scaled += value
        elif block in DRIVER_FIXED:
            fixed += value
        else:
            raise FloorError(f"{path}: block {block!r} is neither a driver nor the clock path")
    if total is None or scaled <= 0.0:
        raise FloorError(f"{path} has no total or no driver blocks")
    if abs(scaled + fixed - total) > 0.01 * total:
        raise FloorError(f"{path}: the blocks sum to {scaled + fixed:.3f} mW, the total is {total:.3f} mW")
    return fixed + scaled * k


def limit(name, bound):
    specs = tomllib.loads((ROOT / "signoff/bowdac.limits.toml").read_text()).get("spec", [])
    found = [spec for spec in specs if spec.get("name") == name and bound in spec]
    if len(found) != 1:
        raise FloorError(f"signoff/bowdac.limits.toml has no {bound} for {name}")
    return float(found[0][bound])


def report(path, power_path, table, groups):
    supply = table["supply"]
    k, floor = width_floor(groups["inverse"], groups["width"])
    best = at_width(table, groups, k)
    target = limit("peak_efficiency", "min")
    needed = saving_needed(table, groups, target)
    drivers_today = driver_power(power_path, 1.0)
    drivers = driver_power(power_path, k)
    driver_limit = limit("driver_power", "max")

    print(f"Loss floor over the array width, from {path}")
    print(f"{'':52s}{'mW':>8s}{'%':>8s}")
    print(f"{'drain supply (vpa)':52s}{supply:8.3f}{100.0:8.1f}")
    for group, label in GROUPS.items():
        print(f"{label:52s}{groups[group]:8.3f}{100 * groups[group] / supply:8.1f}")
    print()
    print(f"optimum width k = {k:.3f} of today's array, {best['lv_width_um']:.1f} um of lv switch "
          f"against {table['lv_switch_width']:.1f} um")
    print(f"floor of the width-scaled terms {floor:.3f} mW ({100 * floor / supply:.1f} % of supply), "
          f"{groups['inverse'] + groups['width']:.3f} mW at k = 1, {best['saved_mw']:.3f} mW saved")
    print(f"at the optimum, supply held: fundamental {best['fundamental_mw']:.3f} mW "
          f"({10 * math.log10(best['fundamental_mw']):.2f} dBm), load loss resistors {best['load_loss_mw']:.3f} mW, "
          f"drain efficiency {best['efficiency_pct']:.1f} % against {100 * table['fundamental'] / supply:.1f} % at k = 1")
    if needed <= 0.0:
        print(f"the run meets the {target:g} % efficiency row at k = 1")
    else:
        verdict = "meets" if best["efficiency_pct"] >= target else "stays under"
        print(f"the floor {verdict} the {target:g} % efficiency row, which needs {needed:.3f} mW "
              f"({100 * needed / supply:.1f} % of supply) saved in the array")
    print(f"driver power at tt with the drivers and final inverters scaled by k: {drivers:.2f} mW "
          f"against {drivers_today:.2f} mW at k = 1 and the {driver_limit:g} mW row ({power_path})")


def main():
    parser = argparse.ArgumentParser(description="Floor of the width-scaled array losses from a make losses table")
    parser.add_argument("table", help="losses.csv written by make losses")
    parser.add_argument("--power", default=str(ROOT / "doc/power_tt.csv"),
                        help="driver and clock power by block at tt (make power)")
    arguments = parser.parse_args()
    try:
        table = read_losses(arguments.table)
        report(arguments.table, arguments.power, table, split(table))
    except FloorError as error:
        raise SystemExit(f"loss_floor: {error}") from None


if __name__ == "__main__":
    main()

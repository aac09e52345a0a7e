#!/usr/bin/env python3
"""Wire resistance of chosen nets kept in a resistance extraction"""

import re
import sys
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from merge_fingers import statements


def fail(message):
    sys.exit(f"keep_resistance: {message}")


def net_of(node):
    # Magic names a net's inner nodes NET__LABEL or NET__a_X_Y
    return node.split("__", 1)[0]


def value(text, line_number):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk])?", text.lower())
    if not match:
        fail(f"line {line_number}: cannot read the resistance {text!r}")
    scale = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def keep(text, nets):
    """Short every wire resistor that is not on one of nets, and return the netlist and the kept resistors.

    A shorted net's nodes all take the net's own name."""
    lines = statements(text)
    kept = []
    seen = set()
    for line_number, line in lines:
        tokens = line.split()
        if not tokens or not tokens[0][:1].upper() == "R":
            continue
        if len(tokens) != 4:
            fail(f"line {line_number}: a resistor with {len(tokens) - 2} nets or no value")
        first, second = tokens[1:3]
        ohms = value(tokens[3], line_number)
        if "0" in (first, second):
            continue
        net = net_of(first)
        if net_of(second) != net:
            fail(f"line {line_number}: a wire resistor joins {net} and {net_of(second)}")
        seen.add(net)
        if net in nets:
            kept.append((first, second, ohms))
    missing = sorted(set(nets) - seen)
    if missing:
        fail(f"no wire resistor on {', '.join(missing)}")

    # rename every node of a shorted net to the net, and drop its resistors
    output = []
    for line_number, line in lines:
        tokens = line.split()
        if tokens and tokens[0][:1].upper() == "R" and "0" not in tokens[1:3] and net_of(tokens[1]) not in nets:
            continue
        if tokens and tokens[0][:1].upper() in {"X", "C", "R"}:
            names = [token if "=" in token or net_of(token) in nets else net_of(token) for token in tokens[1:]]
            line = " ".join([tokens[0]] + names)
        output.append(line)
    return "\n".join(output) + "\n", kept


def farthest(kept, start, candidates):
    """The candidate node with the highest effective resistance to start through the kept resistors, and that resistance."""
    index = {}
    for first, second, _ in kept:
        for node in (first, second):
            index.setdefault(node, len(index))
    if start not in index:
        fail(f"{start} has no kept resistor")
    reached = [node for node in candidates if node in index]
    if not reached:
        fail(f"none of the {len(candidates)} candidate nodes is on the kept resistors")

    # conductance matrix with start grounded, so that the inverse's diagonal gives each node's resistance to it
    rows, columns, values = [], [], []
    for first, second, ohms in kept:
        if ohms <= 0:
            fail(f"a resistor of {ohms} ohm between {first} and {second}")
        a, b = index[first], index[second]
        conductance = 1.0 / ohms
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    size = len(index)
    matrix = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
    keep_rows = [k for k in range(size) if k != index[start]]
    position = {node: keep_rows.index(index[node]) for node in reached}
    reduced = matrix[keep_rows][:, keep_rows].tocsc()
    try:
        solver = scipy.sparse.linalg.splu(reduced)
    except RuntimeError:
        fail(f"some kept resistors are not joined to {start}")
    resistances = {}
    for node in reached:
        unit = np.zeros(size - 1)
        unit[position[node]] = 1.0
        resistances[node] = float(solver.solve(unit)[position[node]])
    node = max(reached, key=lambda name: resistances[name])
    return node, resistances[node]


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: keep_resistance.py EXTRACTED.spice KEPT.spice NET...")
    source, target, nets = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:]
    try:
        text = source.read_text()
    except OSError as error:
        fail(f"cannot read {source}: {error.strerror}")
    result, kept = keep(text, set(nets))
    target.write_text(f"* Written by scripts/keep_resistance.py from {source.name}, wire resistance kept on "
                      f"{', '.join(nets)} alone\n" + result)
    print(f"keep_resistance: {len(kept)} resistors kept on {', '.join(nets)} in {target}")


if __name__ == "__main__":
    main()

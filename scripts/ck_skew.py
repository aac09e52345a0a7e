#!/usr/bin/env python3
"""Elmore skew of the drivers' ck line"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy

# Average gate capacitance over a 0 to 1.2 V gate ramp at l = 0.13 um, tt and 27 C,
# with drain, source and bulk on their rail, from the kit's PSP models in ngspice.
# It includes the overlap and fringe capacitance that the models carry.
GATE_FF_PER_UM = {"sg13_lv_nmos": 1.69, "sg13_lv_pmos": 1.42}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# A resistor above this joins ck to another net only for ngspice's sake
OPEN_OHMS = 1e9


class NetlistError(Exception):
    pass


def number(text, line_number):
    # read a SPICE number with an engineering suffix
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", text.lower())
    if not match:
        raise NetlistError(f"line {line_number}: cannot read the number {text!r}")
    scale = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def net_of(node):
    # signoff names a net's pieces NET__PIECE
    return node.split("__")[0]


def read_netlist(text):
    """Resistors, capacitors and transistors of one flat subcircuit"""
    lines = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))

    resistors, capacitors, transistors = [], [], []
    inside, closed = False, False
    for line_number, line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            if inside or closed:
                raise NetlistError(f"line {line_number}: a second .subckt, but the netlist must be flat")
            inside = True
            continue
        if word.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {line_number}: .ends without .subckt")
            inside, closed = False, True
            continue
        if word.startswith(".") or not inside:
            continue

        # read each element of the subcircuit
        if word[0] in "rc":
            if len(tokens) < 4:
                raise NetlistError(f"line {line_number}: {tokens[0]} needs two nodes and a value")
            value = number(tokens[3], line_number)
            if value < 0 or (word[0] == "r" and value == 0):
                raise NetlistError(f"line {line_number}: {tokens[0]} has the value {tokens[3]}")
            (resistors if word[0] == "r" else capacitors).append((tokens[1], tokens[2], value))
        elif word[0] == "x":
            model = next((token for token in tokens[1:] if "=" not in token and token in MOS), None)
            if model is None:
                continue
            position = tokens.index(model)
            if position != 5:
                raise NetlistError(f"line {line_number}: a transistor with {position - 1} nets")
            values = {}
            for token in tokens[position + 1:]:
                if "=" not in token:
                    raise NetlistError(f"line {line_number}: cannot read {token!r}")
                key, value = token.split("=", 1)
                values[key.lower()] = value
            if "w" not in values:
                raise NetlistError(f"line {line_number}: {tokens[0]} has no width")
            width = number(values["w"], line_number) * number(values.get("m", "1"), line_number)
            transistors.append({"name": tokens[0], "nodes": tokens[1:5], "model": model, "width": width,
                                "line": line_number})
    if inside:
        raise NetlistError("the netlist ends inside its subcircuit")
    if not closed:
        raise NetlistError("the netlist holds no .subckt")
    return resistors, capacitors, transistors


def driver_of(transistor):
    # a flattened instance's own nets begin with its name (xdrv7_nd)
    for node in (transistor["nodes"][0], transistor["nodes"][2]):
        match = re.match(r"(x[^_]+)_", net_of(node), re.I)
        if match:
            return match.group(1)
    raise NetlistError(f"line {transistor['line']}: cannot tell which driver {transistor['name']} belongs to")


def elmore(text, net="ck"):
    """Each node's Elmore delay on the net, seen from the transistors that drive it"""
    resistors, capacitors, transistors = read_netlist(text)
    on_net = lambda node: net_of(node) == net

    # find the driving outputs and the gate loads
    sources = {node for transistor in transistors for node in (transistor["nodes"][0], transistor["nodes"][2])
               if on_net(node) and not on_net(transistor["nodes"][1])}
    if not sources:
        raise NetlistError(f"no transistor drives {net}")
    loads = []
    for transistor in transistors:
        gate = transistor["nodes"][1]
        if not on_net(gate):
            continue
        if transistor["model"] not in GATE_FF_PER_UM:
            raise NetlistError(f"line {transistor['line']}: no gate capacitance is known for {transistor['model']}")
        farads = transistor["width"] * 1e6 * GATE_FF_PER_UM[transistor["model"]] * 1e-15
        loads.append((driver_of(transistor), gate, farads))
    if not loads:
        raise NetlistError(f"no transistor gate is on {net}")

    # keep the net's own resistors, with every driving output as one node
    reference = "<driver>"
    merge = lambda node: reference if node in sources else node
    wires = []
    for a, b, ohms in resistors:
        if on_net(a) and on_net(b):
            if merge(a) != merge(b):
                wires.append((merge(a), merge(b), ohms))
        elif (on_net(a) or on_net(b)) and ohms < OPEN_OHMS:
            raise NetlistError(f"{a} and {b} join {net} to another net through {ohms:g} ohm")
    if not wires:
        raise NetlistError(f"{net} has no wire resistance: extract it with parasitics = \"rc\"")

    # put each node's capacitance to the other nets and its gate loads on it
    # A capacitor between two pieces of the net adds nothing to the first moment, so it is left out.
    node_farads = defaultdict(float)
    wiring = 0.0
    for a, b, farads in capacitors:
        if on_net(a) != on_net(b):
            node = merge(a if on_net(a) else b)
            node_farads[node] += farads
            wiring += farads
    gates = 0.0
    for _, gate, farads in loads:
        node_farads[merge(gate)] += farads
        gates += farads

    # build the conductance matrix G over the nodes other than the driver's
    nodes = sorted(({node for a, b, _ in wires for node in (a, b)} | set(node_farads)) - {reference})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        for node, other in ((a, b), (b, a)):
            if node != reference:
                conductance[index[node], index[node]] += 1 / ohms
                if other != reference:
                    conductance[index[node], index[other]] -= 1 / ohms

    # refuse a piece that no wire joins to the driver, which would make G singular
    reached, frontier = {reference}, [reference]
    links = defaultdict(set)
    for a, b, _ in wires:
        links[a].add(b)
        links[b].add(a)
    while frontier:
        node = frontier.pop()
        for other in links[node] - reached:
            reached.add(other)
            frontier.append(other)
    cut_off = [node for node in nodes if node not in reached]
    if cut_off:
        raise NetlistError(f"{len(cut_off)} nodes of {net} have no wire to its driver, among them {cut_off[0]}")

    # solve G t = C, which gives t = R C with R the inverse of G
    delays = numpy.linalg.solve(conductance, numpy.array([node_farads[node] for node in nodes]))
    delay_of = dict(zip(nodes, delays)) | {reference: 0.0}

    # take each driver's later ck input
    drivers = defaultdict(float)
    for driver, gate, _ in loads:
        drivers[driver] = max(drivers[driver], delay_of[merge(gate)])
    return {"drivers": dict(drivers), "wiring": wiring, "gates": gates, "nodes": len(nodes),
            "resistors": len(wires), "sources": len(sources)}


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def main():
    parser = argparse.ArgumentParser(description="Elmore delay of the ck line to each driver's NAND")
    parser.add_argument("netlist", help="flat extraction with wire resistance")
    parser.add_argument("--net", default="ck")
    arguments = parser.parse_args()
    try:
        text = Path(arguments.netlist).read_text()
    except OSError as error:
        sys.exit(f"ck_skew: cannot read {arguments.netlist}: {error.strerror}")
    try:
        result = elmore(text, arguments.net)
    except NetlistError as error:
        sys.exit(f"ck_skew: {arguments.netlist}: {error}")

    # print each driver, the worst pair and the net's capacitance
    drivers = result["drivers"]
    print(f"ck_skew: {result['nodes']} nodes and {result['resistors']} resistors on {arguments.net}, "
          f"driven at {result['sources']} nodes")
    for name in sorted(drivers, key=natural):
        print(f"ck_skew: {name} {drivers[name] * 1e12:.2f} ps")
    late = max(drivers, key=drivers.get)
    early = min(drivers, key=drivers.get)
    print(f"ck_skew: worst skew {(drivers[late] - drivers[early]) * 1e12:.2f} ps, "
          f"{late} at {drivers[late] * 1e12:.2f} ps after {early} at {drivers[early] * 1e12:.2f} ps")
    print(f"ck_skew: {arguments.net} carries {result['wiring'] * 1e15:.1f} fF of wiring and "
          f"{result['gates'] * 1e15:.1f} fF of gates, {(result['wiring'] + result['gates']) * 1e15:.1f} fF in all")


if __name__ == "__main__":
    main()

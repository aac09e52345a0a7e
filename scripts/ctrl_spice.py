#!/usr/bin/env python3
"""SPICE netlist of the synthesised ctrl."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "scripts/ctrl_spice.py"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+|\d+|\S")


class MappingError(Exception):
    pass


def report(message):
    print(f"ctrl_spice: {message}", flush=True)


def read_subckt_ports(path):
    ports = {}
    header = None
    for line in path.read_text().splitlines() + [""]:
        if header is not None and line.startswith("+"):
            header.extend(line[1:].split())
            continue
        if header is not None:
            names = []
            for word in header[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                names.append(word)
            ports[header[1].lower()] = names
            header = None
        if line.lower().startswith(".subckt"):
            header = line.split()
    return ports


def read_pin_directions(path):
    directions = {}
    cell = pin = None
    for line in path.read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if match:
            cell, pin = match.group(1).lower(), None
            directions[cell] = {}
            continue
        match = re.match(r'\s*pin\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if match and cell:
            pin = match.group(1)
            continue
        match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if match and cell and pin:
            directions[cell][pin] = match.group(1)
    return directions


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def statements(text):
    statement = []
    for token in TOKEN.findall(strip_comments(text)):
        if token not in (";", "endmodule"):
            statement.append(token)
            continue
        if statement:
            yield statement
        statement = []
    if statement:
        yield statement


def parse_net(tokens, position):
    """Read one bit reference (name or name[index]) and return it with the next position."""
    name = tokens[position]
    if name.startswith("\\"):
        name = name[1:]
    elif not re.match(r"[A-Za-z_]", name):
        raise MappingError(f"cannot map the connection '{name}' (constants must come from tie cells)")
    position += 1
    if position < len(tokens) and tokens[position] == "[":
        if tokens[position + 2] != "]" or not tokens[position + 1].isdigit():
            raise MappingError(f"cannot map the part select on '{name}'")
        name = f"{name}[{tokens[position + 1]}]"
        position += 3
    return name, position


def parse_netlist(path, top):
    module = None
    ports = []
    widths = {}
    directions = {}
    instances = []
    aliases = []
    for statement in statements(path.read_text()):
        keyword = statement[0]
        if keyword == "module":
            module = statement[1]
            ports = [token for token in statement[2:] if token not in {"(", ")", ","}]
            continue
        if module != top:
            continue
        if keyword in ("input", "output", "inout", "wire"):
            width = 1
            names = statement[1:]
            if names and names[0] == "[":
                msb, lsb = int(names[1]), int(names[3])
                if lsb != 0 or msb < 0:
                    raise MappingError(f"cannot map the range [{msb}:{lsb}]")
                width = msb + 1
                names = names[5:]
            for name in (token for token in names if token != ","):
                widths[name] = width
                if keyword != "wire":
                    directions[name] = keyword
            continue
        if keyword == "assign":
            target, position = parse_net(statement, 1)
            if statement[position] != "=":
                raise MappingError(f"cannot map the assignment to '{target}'")
            source, position = parse_net(statement, position + 1)
            if position != len(statement):
                raise MappingError(f"cannot map the expression assigned to '{target}'")
            aliases.append((target, source))
            continue
        instances.append(parse_instance(statement))
    if module is None or not ports:
        raise MappingError(f"module '{top}' not found in {path}")
    for port in ports:
        if port not in directions:
            raise MappingError(f"port '{port}' has no direction")
        if directions[port] == "inout":
            raise MappingError(f"cannot map the inout port '{port}'")
    return ports, widths, directions, instances, aliases


def parse_instance(statement):
    cell, name = statement[0], statement[1]
    if name.startswith("\\"):
        name = name[1:]
    if statement[2] != "(" or statement[-1] != ")":
        raise MappingError(f"cannot read the instance '{name}' of '{cell}'")
    pins = {}
    position = 3
    while position < len(statement) - 1:
        token = statement[position]
        if token == ",":
            position += 1
            continue
        if token != "." or statement[position + 2] != "(":
            raise MappingError(f"instance '{name}' must connect its pins by name")
        pin = statement[position + 1]
        position += 3
        if statement[position] == ")":
            pins[pin] = None
        else:
            pins[pin], position = parse_net(statement, position)
            if statement[position] != ")":
                raise MappingError(f"cannot map the connection of pin {pin} of '{name}'")
        position += 1
    return cell, name, pins


def spice_name(net):
    match = re.fullmatch(r"(.+)\[(\d+)\]", net)
    if match:
        net = match.group(1) + match.group(2)
    return re.sub(r"[^\w]", "_", net)


def build_nets(ports, widths, aliases):
    """Return the SPICE port list and a map from every Verilog bit to its SPICE node."""
    port_bits = []
    for port in ports:
        if widths[port] == 1:
            port_bits.append(port)
        else:
            port_bits.extend(f"{port}[{bit}]" for bit in range(widths[port]))

    # Merge assigned nets, keeping the port name
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for target, source in aliases:
        target, source = find(target), find(source)
        if target == source:
            continue
        if target in port_bits and source in port_bits:
            raise MappingError(f"ports '{target}' and '{source}' are shorted (buffer the feedthrough)")
        if target in port_bits:
            parent[source] = target
        else:
            parent[target] = source

    # Refuse two nets that meet under one SPICE name
    names = {}

    def node(net):
        root = find(net)
        name = spice_name(root)
        if names.setdefault(name, root) != root:
            raise MappingError(f"nets '{names[name]}' and '{root}' both map to '{name}'")
        return name


    return [node(bit) for bit in port_bits] + ["vdd", "vss"], node


def map_instances(instances, node, subckts, pin_directions):
    lines = []
    drivers = {}
    loads = set()
    for cell, name, pins in instances:
        key = cell.lower()
        if key not in subckts:
            raise MappingError(f"cell '{cell}' of instance '{name}' has no subcircuit in the kit")
        if key not in pin_directions:
            raise MappingError(f"cell '{cell}' of instance '{name}' is not in the Liberty")
        cell_ports = subckts[key]
        for pin in pins:
            if pin not in cell_ports:
                raise MappingError(f"pin {pin} of instance '{name}' is not a port of {cell}")
        nodes = []
        for port in cell_ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
                continue
            direction = pin_directions[key].get(port)
            if direction is None:
                raise MappingError(f"port {port} of {cell} is neither a supply nor a Liberty pin")
            net = pins.get(port)
            if net is None:
                if direction != "output":
                    raise MappingError(f"input {port} of instance '{name}' is not connected")
                nodes.append(spice_name(f"nc_{name}_{port}"))
                continue
            mapped = node(net)
            if direction == "output":
                if mapped in drivers:
                    raise MappingError(f"net '{net}' is driven by '{drivers[mapped]}' and '{name}'")
                drivers[mapped] = name
            else:
                loads.add(mapped)
            nodes.append(mapped)
        lines.append(f"X{spice_name(name)} {' '.join(nodes)} {cell}")
    return lines, drivers, loads


def check_connectivity(port_nodes, port_directions, drivers, loads):
    for spice_port, direction in port_directions.items():
        if direction == "input" and spice_port in drivers:
            raise MappingError(f"input port '{spice_port}' is driven by '{drivers[spice_port]}'")
        if direction == "output" and spice_port not in drivers:
            raise MappingError(f"output port '{spice_port}' has no driver")
    inputs = {port for port, direction in port_directions.items() if direction == "input"}
    for net in sorted(loads - set(drivers) - inputs):
        raise MappingError(f"net '{net}' has loads but no driver")
    if len(set(port_nodes)) != len(port_nodes):
        raise MappingError("two ports map to the same SPICE name")


def wrap(words, first, width=78):
    lines = [first]
    for word in words:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=ROOT / "build/ctrl/ctrl_synth.v", type=Path)
    parser.add_argument("output", nargs="?", default=ROOT / "build/ctrl/ctrl.sp", type=Path)
    parser.add_argument("--top", default="ctrl")
    arguments = parser.parse_args()

    # Locate the kit's cell views
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MappingError("PDK_ROOT is not set")
    stdcell = Path(pdk_root).absolute() / STDCELL
    spice_library = stdcell / "spice/sg13g2_stdcell.spice"
    liberty = stdcell / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    for path in (spice_library, liberty, arguments.netlist):
        if not path.is_file():
            raise MappingError(f"missing file {path}")

    # Read cell ports and pin directions
    subckts = read_subckt_ports(spice_library)
    pin_directions = read_pin_directions(liberty)
    report(f"read {len(subckts)} subcircuits from {spice_library}")

    # Map the netlist
    ports, widths, directions, instances, aliases = parse_netlist(arguments.netlist, arguments.top)
    port_nodes, node = build_nets(ports, widths, aliases)
    port_directions = {}
    for port in ports:
        bits = [port] if widths[port] == 1 else [f"{port}[{bit}]" for bit in range(widths[port])]
        for bit in bits:
            port_directions[spice_name(bit)] = directions[port]
    lines, drivers, loads = map_instances(instances, node, subckts, pin_directions)
    check_connectivity(port_nodes, port_directions, drivers, loads)
    cell_types = sorted({cell for cell, _, _ in instances})
    report(f"mapped {len(instances)} instances of {len(cell_types)} cell types from {arguments.netlist}")

    # Write the subcircuit
    text = [
        f"* {arguments.top} as sg13g2 standard cells",
        f"* Generated by {SCRIPT} from {arguments.netlist.name}, do not edit",
        f".include {spice_library}",
        "",
        *wrap(port_nodes, f".subckt {arguments.top}"),
        *lines,
        f".ends {arguments.top}",
        "",
    ]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(text))
    report(f"wrote {arguments.output} with {len(port_nodes)} ports")


if __name__ == "__main__":
    try:
        main()
    except MappingError as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Parallel fingers of the extracted array merged"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# The hv model adds its gate-resistance offset once a device, whatever its ng, while each drawn
# finger has its own gate contact. These devices are written as single fingers with m.
SINGLE_FINGER = {"sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rppd"}
CAPACITORS = {"cap_cmim", "cap_rfcmim"}


def fail(message):
    sys.exit(f"merge_fingers: {message}")


def parameters(tokens, line_number):
    values = OrderedDict()
    for token in tokens:
        if "=" not in token:
            fail(f"line {line_number}: cannot read {token!r}")
        key, value = token.split("=", 1)
        values[key] = value
    return values


def number(text, line_number):
    # read a SPICE number with an engineering suffix
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumkgt])?", text.lower())
    if not match:
        fail(f"line {line_number}: cannot read the number {text!r}")
    scale = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def statements(text):
    """Each statement with continuation lines joined, with the number of its first line."""
    joined = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((line_number, line))
    return joined


def merge(lines):
    groups = OrderedDict()
    others = []
    for line_number, line in lines:
        tokens = line.split()
        model = next((token for token in tokens[1:] if token in MOS | RESISTORS | CAPACITORS), None)
        if not tokens[0].upper().startswith("X") or model is None:
            others.append(line)
            continue
        position = tokens.index(model)
        nets, values = tokens[1:position], parameters(tokens[position + 1:], line_number)

        # take drain and source in a fixed order, with their diffusion
        if model in MOS:
            if len(nets) != 4:
                fail(f"line {line_number}: a transistor with {len(nets)} nets")
            drain, gate, source, bulk = nets
            diffusion = {drain: [0.0, 0.0], source: [0.0, 0.0]}
            diffusion[drain][0] += number(values.get("ad", "0"), line_number)
            diffusion[drain][1] += number(values.get("pd", "0"), line_number)
            diffusion[source][0] += number(values.get("as", "0"), line_number)
            diffusion[source][1] += number(values.get("ps", "0"), line_number)
            first, second = sorted([drain, source])
            key = (model, first, gate, second, bulk, values["l"])
            if drain == source or model in SINGLE_FINGER:
                key += (values.get("w", "0"),)
        elif model in CAPACITORS:
            # a MIM is polarised, so its plates keep their order
            if len(nets) != 2:
                fail(f"line {line_number}: a capacitor with {len(nets)} nets")
            key = (model, nets[0], nets[1], values["l"], values["w"])
            diffusion = {}
        else:
            if len(nets) != 3:
                fail(f"line {line_number}: a resistor with {len(nets)} nets")
            first, second = sorted(nets[:2])
            key = (model, first, second, nets[2], values["l"], values["w"])
            diffusion = {}

        group = groups.setdefault(key, {"count": 0, "width": 0.0, "diffusion": {}, "values": values})
        group["count"] += int(values.get("m", "1"))
        group["width"] += number(values.get("w", "0"), line_number)
        for net, (area, perimeter) in diffusion.items():
            total = group["diffusion"].setdefault(net, [0.0, 0.0])
            total[0] += area
            total[1] += perimeter

    # write one device for each group of parallel fingers
    merged = []
    for index, (key, group) in enumerate(groups.items()):
        model = key[0]
        if model in MOS:
            _, drain, gate, source, bulk, length = key[:6]
            ad, pd = group["diffusion"][drain]
            area_s, ps = group["diffusion"][source]
            extra = " ".join(f"{name}={value}" for name, value in group["values"].items()
                             if name not in {"ad", "pd", "as", "ps", "w", "l", "ng", "m"})
            if drain == source:
                # PSP's gate resistance grows with ng at a fixed total width, so a MOS capacitor is
                # written as single fingers with m, and its one diffusion net is shared out among them
                count = group["count"]
                ad, pd = ad / (2 * count), pd / (2 * count)
                merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={group['width'] / count:.6g} "
                              f"l={length} ng=1 m={count} ad={ad:.6g} pd={pd:.6g} as={ad:.6g} ps={pd:.6g} "
                              f"{extra}".rstrip())
                continue
            if model in SINGLE_FINGER:
                count = group["count"]
                merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={group['width'] / count:.6g} "
                              f"l={length} ng=1 m={count} ad={ad / count:.6g} pd={pd / count:.6g} "
                              f"as={area_s / count:.6g} ps={ps / count:.6g} {extra}".rstrip())
                continue
            merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={group['width']:.6g} l={length} "
                          f"ng={group['count']} ad={ad:.6g} pd={pd:.6g} as={area_s:.6g} ps={ps:.6g} {extra}".rstrip())
        elif model in CAPACITORS:
            _, top, bottom, length, width = key
            merged.append(f"XC{index} {top} {bottom} {model} l={length} w={width} m={group['count']}")
        else:
            _, first, second, bulk, length, width = key
            merged.append(f"XR{index} {first} {second} {bulk} {model} l={length} w={width} m={group['count']}")
    return merged + others


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = source.read_text()
    except OSError as error:
        fail(f"cannot read {source}: {error.strerror}")

    # join continuation lines, then merge inside each subcircuit
    output, body, devices = [], None, 0
    for line_number, line in statements(text):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            output.append(line)
            body = []
        elif lowered.startswith(".ends"):
            if body is None:
                fail(f"line {line_number}: .ends without .subckt")
            merged = merge(body)
            devices += sum(1 for item in merged if item[:2] in {"XM", "XR", "XC"})
            output += merged + [line]
            body = None
        elif body is not None and line.strip():
            body.append((line_number, line))
        else:
            output.append(line)
    if body is not None:
        fail("the netlist ends inside a subcircuit")
    if devices == 0:
        fail(f"no transistor or resistor found in {source}")
    target.write_text("* Written by scripts/merge_fingers.py from " + source.name + "\n" + "\n".join(output) + "\n")
    print(f"merge_fingers: {devices} devices in {target}")


if __name__ == "__main__":
    main()

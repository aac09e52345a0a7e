#!/usr/bin/env python3
"""Loss breakdown at code 31"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import codes  # noqa: E402
from bowdac_measure import MeasureError, power, rf, waveform  # noqa: E402

CODE = 31
F0 = codes.F0
WINDOW = codes.WINDOW
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2")
MODELS = KIT / "libs.tech/ngspice/models"

# The turn-on window of a cell closes once its middle node has covered all
# but this share of its fall, from the level it held when the gate crossed
# half swing to its lowest level in that on time. The lowest level is taken
# rather than 0 V because the switch's own drop is 10 % of that level in
# segments 3 and 4 at ss_hot.
MID_FALL = 0.1

# A middle node that falls by less than this share of its level was never
# switched on, and the split refuses the cell.
MID_LEAST_FALL = 0.5

LOAD_PARTS = {
    "rld": ("L_D loss resistor", "v(xload.feed)", "v(drain)"),
    "rls": ("series arm, inductor loss resistor", "v(xload.sa)", "v(xload.sb)"),
    "rcs": ("series arm, capacitor loss resistor", "v(xload.sc)", "v(out)"),
    "rcp": ("shunt capacitor, parallel loss resistor", "v(out)", None),
}
CAP_LABELS = {"shunt": "on-chip shunt capacitor"}
LOAD_VALUES = ["@l.xload.ld[inductance]", "@l.xload.ls[inductance]", "@c.xload.cs[capacitance]",
               "@c.xload.cp[capacitance]", "@r.xload.rld[resistance]", "@r.xload.rls[resistance]",
               "@r.xload.rcs[resistance]", "@r.xload.rcp[resistance]", "@r.xload.rant[resistance]"]


def log(message):
    print(f"losses: {message}", file=sys.stderr, flush=True)


def fail(message):
    raise SystemExit(f"losses: {message}")


# Run set-up

def corner_header(name):
    limits = tomllib.loads((ROOT / "signoff/bowdac.limits.toml").read_text())
    corners = {item.get("name"): item for item in limits.get("corner", [])}
    if name not in corners:
        fail(f"no corner {name!r} in signoff/bowdac.limits.toml (corners: {', '.join(corners)})")
    corner = corners[name]
    config = tomllib.loads((ROOT / "signoff/bowdac.toml").read_text())
    options = config.get("spice", {}).get("options", "")
    try:
        process = corner["process"]
        lines = [
            f"* {name}",
            f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
            f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
            f".lib {MODELS / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
            f".lib {MODELS / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
            f".lib {MODELS / 'cornerHBT.lib'} hbt_{corner.get('hbt', 'typ')}",
            f".lib {MODELS / 'cornerDIO.lib'} dio_{process}",
            f".include {MODELS / 'sg13g2_bondpad.lib'}",
            f".option seed=1 {options}".rstrip(),
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
        ]
    except KeyError as error:
        fail(f"corner {name!r} has no {error.args[0]!r}")
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    source = KIT / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        fail(f"no kit start-up file at {source}")
    lines = [line.strip() for line in source.read_text().splitlines() if line.strip().startswith("osdi")]
    if not lines:
        fail(f"no osdi lines in {source}")

    # The kit's lines name $PDK, which this machine does not set.
    root = os.environ["PDK_ROOT"]
    lines = [line.replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2") for line in lines]
    (folder / ".spiceinit").write_text("\n".join(lines + ["set num_threads=1"]) + "\n")


def statements(text):
    # join continuation lines and drop comments
    result = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line.strip())
    return result


def subckt_body(lines, name):
    start = next((n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        fail(f"no subcircuit {name}")
    end = next(n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends"))
    return start, end


# The array is run with 0 V sources in series with its device terminals, so
# that every terminal current can be saved. Those sources are ideal and belong
# to this diagnostic alone. The instrumented copy is written to the run folder,
# never to cells/, and this script is no testbench.
def instrument_array(text):
    lines = statements(text)
    start, end = subckt_body(lines, "pacell")
    ports = lines[start].split()[2:]
    devices = {line.split()[0]: line.split() for line in lines[start + 1:end]}
    missing = [name for name in ("xsw", "xcas", "xrb") if name not in devices]
    if missing:
        fail(f"pacell has no {', '.join(missing)}; the instrumented copy needs the switch, cascode and ballast")
    switch, cascode, ballast = devices["xsw"], devices["xcas"], devices["xrb"]
    mid, tail = switch[1], cascode[1]
    width = [re.fullmatch(r"w=\{([0-9.]+)u\*n\}", token) for token in switch if token.startswith("w=")]
    if len(width) != 1 or width[0] is None:
        fail("the switch width in pacell is not of the form w={<um>u*n}")

    # The cascode source and the ballast tail terminal are taken by KCL, so
    # mid and tail must join nothing else.
    if cascode[3] != mid or ballast[1] != tail or ballast[2] != "drain" or "drain" not in ports:
        fail("pacell is no longer switch, cascode and ballast in series to drain")
    for node in (mid, tail):
        users = [line.split()[0] for line in lines[start + 1:end] if node in line.split()[1:-1]]
        if sorted(users) != sorted({mid: ["xsw", "xcas"], tail: ["xcas", "xrb"]}[node]):
            fail(f"pacell node {node} joins {', '.join(users)}, the power split expects two devices")

    # put a 0 V source in series with each terminal that is measured
    body = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens[0] == "xsw":
            body += [f"vpsw {mid} {mid}_sw 0", " ".join([tokens[0], f"{mid}_sw"] + tokens[2:])]
        elif tokens[0] == "xcas":
            body += [f"vpcd {tail} {tail}_cas 0", f"vpcg {tokens[2]} {tokens[2]}_cas 0",
                     " ".join([tokens[0], f"{tail}_cas", f"{tokens[2]}_cas"] + tokens[3:])]
        elif tokens[0] == "xrb":
            body += ["vpb drain drain_rb 0", " ".join(tokens[:2] + ["drain_rb"] + tokens[3:])]
        else:
            body.append(line)
    nodes = {"mid": mid, "tail": tail, "gate": switch[2], "vcas": cascode[2],
             "switch": f"xsw.n{switch[5]}", "cascode": f"xcas.n{cascode[5]}",
             "finger_um": float(width[0].group(1))}
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n", nodes


def instrument_caps(text, name):
    lines = statements(text)
    start, end = subckt_body(lines, name)
    ports = lines[start].split()[2:]
    probes = []
    body = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if "cap_cmim" in tokens and tokens[1] in ports and tokens[2] == "vss":
            probe = f"vp{tokens[0]}"
            body += [f"{probe} {tokens[1]} {tokens[0]}_in 0", " ".join([tokens[0], f"{tokens[0]}_in"] + tokens[2:])]
            probes.append((probe, tokens[1]))
        else:
            body.append(line)
    if not probes:
        fail(f"no cap_cmim from a port to vss in {name}")
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n", probes


def instances(lines, name):
    """Instance lines of a subcircuit, by instance name, parameters left out."""
    start, end = subckt_body(lines, name)
    result = {}
    for line in lines[start + 1:end]:
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[0].lower().startswith("x"):
            result[tokens[0]] = tokens[1:]
    return lines[start].split()[2:], result


def find_instance(lines, parent, child):
    _, found = instances(lines, parent)
    names = [name for name, tokens in found.items() if tokens[-1] == child]
    if len(names) != 1:
        fail(f"{parent} holds {len(names)} instances of {child}, one expected")
    return names[0], found[names[0]][:-1]


def outer_net(net, ports, nets, path):
    # a port takes the net it is wired to, an inner net its hierarchical name
    return nets[ports.index(net)] if net in ports else f"{path}.{net}"


def core_instances():
    # instance of each subcircuit in bowdac_core
    lines = statements((ROOT / "cells/bowdac_core.sp").read_text())
    ports, found = instances(lines, "bowdac_core")
    return ports, {tokens[-1]: (name, tokens[:-1]) for name, tokens in found.items()}


def schematic_paths(cell):
    files = cell.get("schematic", [])
    return [ROOT / item for item in ([files] if isinstance(files, str) else files)]


def netlist(folder):
    config = tomllib.loads((ROOT / "signoff/bowdac.toml").read_text())
    schematics = {cell["name"]: schematic_paths(cell) for cell in config.get("cell", [])}
    bench = next((item for item in config.get("bench", []) if item.get("name") == "codes"), None)
    if bench is None:
        fail("no codes bench in signoff/bowdac.toml")
    core_ports, core = core_instances()
    if "array" not in bench.get("cell", []) or "array" not in core:
        fail("cell array is not in the codes bench or in bowdac_core")
    array_path = f"xcore.{core['array'][0]}"

    # the top deck's nets on the core's ports
    top_nets = codes.core_lines(False)[0].split()[1:-1]
    if len(top_nets) != len(core_ports):
        fail(f"the codes deck wires {len(top_nets)} nets to the {len(core_ports)} ports of bowdac_core")

    parts = []
    design = {"caps": [], "cell": array_path + ".xcell{}"}
    for name in bench["cell"]:
        paths = schematics.get(name)
        missing = [str(path) for path in paths or [] if not path.is_file()]
        if not paths or missing:
            fail(f"no schematic for cell {name}" + (f" ({', '.join(missing)})" if missing else ""))
        text = "\n".join("\n".join(statements(path.read_text())) for path in paths) + "\n"
        if name == "array":
            text, design["nodes"] = instrument_array(text)
            design["fingers"] = [int(match) for match in re.findall(r"^xcell\d+ .* pacell n=(\d+)", text, re.M)]
            lines = statements(text)
            array_ports, _ = instances(lines, "array")
            for cap in CAP_LABELS:
                instance, nets = find_instance(lines, "array", cap)
                text, probes = instrument_caps(text, cap)
                lines = statements(text)
                cap_ports, _ = instances(lines, cap)
                prefix = f"{array_path}.{instance}"
                for probe, node in probes:
                    net = outer_net(node, cap_ports, nets, prefix)
                    net = outer_net(net, array_ports, core["array"][1], array_path)
                    net = outer_net(net, core_ports, top_nets, "xcore")
                    suffix = f" ({probe[2:]})" if len(probes) > 1 else ""
                    row = f"cap_{cap}" + (f"_{probe[2:]}" if len(probes) > 1 else "")
                    design["caps"].append((row, CAP_LABELS[cap] + suffix, f"i(v.{prefix}.{probe})", f"v({net})"))
        parts.append(f"* {name}\n{text}")
    if len(design.get("fingers", [])) != CODE:
        fail(f"the array holds {len(design.get('fingers', []))} cells, {CODE} expected")
    path = folder / "cells.spice"
    path.write_text("* Cells of the loss run, array and drain capacitors instrumented\n" + "\n".join(parts))
    return path, design


def save_list(design):
    nodes = design["nodes"]
    top = ["v(vpa)", "i(vvpa)", "v(drain)", "v(out)", "v(vcas)", "v(xload.feed)", "v(xload.sa)",
           "v(xload.sb)", "v(xload.sc)"] + [current for _, _, current, _ in design["caps"]]
    cells = []
    for k in range(CODE):
        cell = design["cell"].format(k)
        cells.append([f"v({cell}.{nodes['tail']})", f"v({cell}.{nodes['mid']})", f"v({cell}.{nodes['gate']})",
                      f"i(v.{cell}.vpb)", f"i(v.{cell}.vpcd)", f"i(v.{cell}.vpcg)", f"i(v.{cell}.vpsw)",
                      f"@n.{cell}.{nodes['switch']}[ids]", f"@n.{cell}.{nodes['cascode']}[ids]"])
    return top, cells


def build_deck(env, top, cells):
    lines = codes.deck(CODE, env).splitlines()
    lines[0] = f"* loss diagnostic at code {CODE}, array instrumented"
    writes = [n for n, line in enumerate(lines) if line.startswith("wrdata ")]
    controls = [n for n, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(writes) != 1 or len(controls) != 1:
        fail("the codes deck no longer has one .control block with one wrdata line")

    # save and write only what the split reads, a file a cell
    saves = [".save " + " ".join(top)] + [".save " + " ".join(vectors) for vectors in cells]
    writes_new = ["wrdata top.txt " + " ".join(top)]
    writes_new += [f"wrdata cell{k}.txt " + " ".join(vectors) for k, vectors in enumerate(cells)]
    writes_new += [f'echo "{value} = $&{value}"' for value in LOAD_VALUES]
    lines[writes[0]:writes[0] + 1] = writes_new
    lines[controls[0]:controls[0]] = saves
    return "\n".join(lines) + "\n"


def simulate(folder, deck):
    path = folder / "losses.sp"
    path.write_text(deck)
    for old in folder.glob("*.txt"):
        old.unlink()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "losses.log").write_text(text)
    if result.returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
        fail(f"ngspice failed; see {folder / 'losses.log'}")
    values = {}
    for name in LOAD_VALUES:
        match = re.search(rf"^{re.escape(name)} = (\S+)$", text, re.M)
        if match is None:
            fail(f"ngspice printed no {name}; see {folder / 'losses.log'}")
        values[name] = float(match.group(1))
    return values


# Measurement

DEVICES = ("switch", "cascode", "ballast")
PHASES = ("turn-on", "conduction", "off")


def same_scale(time, table, path):
    scale = waveform.column(table, "time")
    if scale.size != time.size or np.any(scale != time):
        fail(f"{path} has another time scale than top.txt")


def resistor_mw(t, high, low, resistance):
    drop = high if low is None else high - low
    return 1e3 * power.mean_product(t, drop, drop / resistance, F0, WINDOW)


def clip(windows, start, end):
    windows = np.clip(np.asarray(windows, dtype=float).reshape(-1, 2), start, end)
    return windows[windows[:, 1] > windows[:, 0]]


def cell_phases(t, gate, mid, start, end):
    """Turn-on and conduction windows of one cell over the measured cycles."""
    period = 1.0 / F0
    half = 0.5 * (rf.peak_over(t, gate, F0, WINDOW) + rf.trough_over(t, gate, F0, WINDOW))
    rises = power.crossings(t, gate, half)
    falls = power.crossings(t, gate, half, rising=False)
    rises = rises[(rises >= start - period) & (rises < end)]
    if rises.size < WINDOW:
        fail(f"the switch gate rises {rises.size} times in the last {WINDOW + 1} cycles")
    turn_on, conduction, widths = [], [], []
    for rise in rises:
        later = falls[falls > rise]
        fall = later[0] if later.size else end
        level = np.interp(rise, t, mid)
        inside = (t > rise) & (t < fall)
        low = mid[inside].min() if inside.any() else level

        # an on time cut off by the end of the record may still be falling
        if level - low < MID_LEAST_FALL * level:
            if fall < end:
                fail(f"the middle node falls only from {level:.3f} to {low:.3f} V in the on time "
                     f"that starts at {1e9 * rise:.4f} ns")
            closed = fall
        else:
            below = power.crossings(t, mid, low + MID_FALL * (level - low), rising=False)
            below = below[(below > rise) & (below < fall)]
            if below.size == 0:
                fail(f"the middle node has no falling edge after the gate rise at {1e9 * rise:.4f} ns")
            closed = below[0]
        turn_on.append((rise, closed))
        conduction.append((closed, fall))
        if rise >= start:
            widths.append(closed - rise)
    return clip(turn_on, start, end), clip(conduction, start, end), widths


def device_energy(t, parts, windows):
    return sum(sign * power.window_energy(t, v, i, windows).sum() for v, i, sign in parts)


def split(t, cells, top):
    """Array power by device and phase, dissipated and at the terminals, in mW."""
    end = t[-1]
    start = end - WINDOW / F0
    span = 1e-3 * (end - start)
    drain = waveform.column(top, "v(drain)")
    vcas = waveform.column(top, "v(vcas)")
    whole = np.array([[start, end]])
    heat = {(device, phase): 0.0 for device in DEVICES for phase in PHASES}
    terminal = {(device, phase): 0.0 for device in DEVICES for phase in PHASES}
    gate_mw = 0.0
    through_mw = 0.0
    widths = []
    for k, cell in enumerate(cells):
        tail, mid, gate, i_ballast, i_drain, i_gate, i_switch, channel_switch, channel_cascode = cell
        turn_on, conduction, width = cell_phases(t, gate, mid, start, end)
        widths += width

        # The terminal sums also carry the charge that the device's own
        # capacitances store in one phase and return in another, so the
        # phases are split on the channel current and the ballast drop.
        dissipated = {
            "switch": [(mid, channel_switch, 1.0)],
            "cascode": [(tail, channel_cascode, 1.0), (mid, channel_cascode, -1.0)],
            "ballast": [(drain, i_ballast, 1.0), (tail, i_ballast, -1.0)],
        }
        terminals = {
            "switch": [(mid, i_switch, 1.0)],
            "cascode": [(tail, i_drain, 1.0), (vcas, i_gate, 1.0), (mid, i_switch, -1.0)],
            "ballast": [(drain, i_ballast, 1.0), (tail, i_drain, -1.0)],
        }
        for result, terms in ((heat, dissipated), (terminal, terminals)):
            for device, parts in terms.items():
                total = device_energy(t, parts, whole)
                first = device_energy(t, parts, turn_on)
                second = device_energy(t, parts, conduction)
                result[(device, "turn-on")] += first / span
                result[(device, "conduction")] += second / span
                result[(device, "off")] += (total - first - second) / span
        gate_mw += 1e3 * power.mean_product(t, vcas, i_gate, F0, WINDOW)

        # share of the switch's turn-on heat carried by the cascode current
        through_mw += power.window_energy(t, mid, channel_cascode, turn_on).sum() / span
        if k % 8 == 7 or k == len(cells) - 1:
            log(f"split {k + 1} of {len(cells)} cells")
    return heat, terminal, gate_mw, through_mw, widths


def measure(folder, vectors, values, caps):
    top = waveform.read_table(folder / "top.txt")
    t = waveform.column(top, "time")
    cells = []
    for k, names in enumerate(vectors):
        path = folder / f"cell{k}.txt"
        table = waveform.read_table(path)
        same_scale(t, table, path)
        cells.append([waveform.column(table, name) for name in names])

    # drain supply and load
    rows = []
    supply = -1e3 * power.mean_product(t, waveform.column(top, "v(vpa)"), waveform.column(top, "i(vvpa)"), F0, WINDOW)
    out = waveform.column(top, "v(out)")
    rant = values["@r.xload.rant[resistance]"]
    rows.append(("output", "output into 50 ohm", resistor_mw(t, out, None, rant)))
    for name, (label, high, low) in LOAD_PARTS.items():
        rows.append((name, label, resistor_mw(t, waveform.column(top, high), None if low is None else waveform.column(top, low),
                                        values[f"@r.xload.{name}[resistance]"])))
    for name, label, current, node in caps:
        rows.append((name, label,
                     1e3 * power.mean_product(t, waveform.column(top, node), waveform.column(top, current), F0, WINDOW)))

    # array by phase
    log("splitting the array losses by phase")
    heat, terminal, gate_mw, through_mw, widths = split(t, cells, top)
    terminal_total = sum(terminal.values())
    rows += [
        ("conduction", "array, conduction (switch, cascode, ballast)",
         sum(heat[(device, "conduction")] for device in DEVICES)),
        ("switch_turn_on", "array, middle-node discharge (switch at turn-on)", heat[("switch", "turn-on")]),
        ("turn_on_above_0v", "array, turn-on above 0 V (cascode, ballast)",
         heat[("cascode", "turn-on")] + heat[("ballast", "turn-on")]),
        ("middle_charge_off", "array, middle-node charge and off state (cascode, ballast)",
         heat[("cascode", "off")] + heat[("ballast", "off")]),
        ("switch_off", "array, switch in the off time", heat[("switch", "off")]),
        ("terminal_less_dissipation", "array, terminal power less dissipation", terminal_total - sum(heat.values())),
    ]
    remainder = supply - sum(value for _, _, value in rows)

    # fundamental as the codes testbench takes it, and its drift
    fundamental = 1e3 * abs(rf.fundamental(t, out, F0, WINDOW)) ** 2 / (2 * rant)
    earlier = t < t[-1] - WINDOW / F0 + 1e-15
    before = 1e3 * abs(rf.fundamental(t[earlier], out[earlier], F0, WINDOW)) ** 2 / (2 * rant)
    return {"supply": supply, "rows": rows, "remainder": remainder, "heat": heat, "terminal": terminal,
            "gate_mw": gate_mw, "through_mw": through_mw, "widths": widths, "fundamental": fundamental, "drift": fundamental - before}


# Report

def device_table(title, table):
    print(f"{title:30s}" + "".join(f"{phase:>12s}" for phase in PHASES + ("total",)))
    for device in DEVICES:
        values_mw = [table[(device, phase)] for phase in PHASES]
        print(f"{device:30s}" + "".join(f"{value:12.3f}" for value in values_mw + [sum(values_mw)]))
    print()


def report(corner, fingers, values, results):
    supply = results["supply"]
    segments = []
    for count in fingers:
        if not segments or segments[-1][0] != count:
            segments.append([count, 0])
        segments[-1][1] += 1
    print(f"Losses at code {CODE}, corner {corner}, schematic with an instrumented array")
    print("cells of " + ", ".join(f"{cells} x {count}" for count, cells in segments) + " fingers; load "
          f"L_D {values['@l.xload.ld[inductance]'] * 1e9:.3g} nH, series {values['@l.xload.ls[inductance]'] * 1e9:.3g} nH "
          f"and {values['@c.xload.cs[capacitance]'] * 1e12:.3g} pF, shunt {values['@c.xload.cp[capacitance]'] * 1e12:.3g} pF")
    print()
    print(f"{'':62s}{'mW':>8s}{'%':>8s}")
    print(f"{'drain supply (vpa)':62s}{supply:8.3f}{100.0:8.1f}")
    for _, label, value in results["rows"]:
        print(f"{label:62s}{value:8.3f}{100 * value / supply:8.1f}")
    print(f"{'remainder':62s}{results['remainder']:8.3f}{100 * results['remainder'] / supply:8.1f}")
    print()
    device_table("dissipated by device, mW", results["heat"])
    device_table("terminal power by device, mW", results["terminal"])
    widths = results["widths"]
    print(f"switch turn-on heat from the cascode current {results['through_mw']:.3f} mW, "
          f"from the middle-node charge {results['heat'][('switch', 'turn-on')] - results['through_mw']:.3f} mW")
    print(f"cascode gate power from vcas, inside the terminal power: {results['gate_mw']:.3f} mW")
    print(f"turn-on window: {1e12 * np.median(widths):.1f} ps median, {1e12 * min(widths):.1f} to "
          f"{1e12 * max(widths):.1f} ps over the cells and cycles")
    print(f"fundamental output power {results['fundamental']:.3f} mW ({10 * np.log10(results['fundamental']):.2f} dBm), "
          f"drain efficiency {100 * results['fundamental'] / supply:.1f} %, "
          f"{results['drift']:+.3f} mW from the previous {WINDOW} cycles")


def write_table(path, corner, design, results):
    # one row a loss term, then the figures the floor calculation reads beside them
    rows = [("supply", results["supply"], "mW")]
    rows += [(name, value, "mW") for name, _, value in results["rows"]]
    rows += [("remainder", results["remainder"], "mW"),
             ("switch_turn_on_from_cascode", results["through_mw"], "mW"),
             ("fundamental", results["fundamental"], "mW"),
             ("lv_switch_width", design["nodes"]["finger_um"] * sum(design["fingers"]), "um")]
    lines = [f"# loss terms at code {CODE}, corner {corner}, schematic, written by scripts/losses.py "
             f"(make losses CORNER={corner})", "name,value,unit"]
    lines += [f"{name},{value:.6g},{unit}" for name, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    log(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Loss breakdown at code 31 from one instrumented run")
    parser.add_argument("corner", help="a corner of signoff/bowdac.limits.toml, e.g. tt or ss_hot")
    corner = parser.parse_args().corner
    if not codes.STDCELLS.is_file():
        fail(f"no standard-cell netlist at {codes.STDCELLS}")

    # write the run folder
    header_text = corner_header(corner)
    folder = ROOT / "build/losses" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text)
    spiceinit(folder)
    cells, design = netlist(folder)
    top, cell_vectors = save_list(design)

    # name the netlist as signoff does, because the codes testbench picks its probe names from it
    os.environ["SIGNOFF_NETLIST"] = str(cells)
    deck = build_deck({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells)}, top, cell_vectors)

    # simulate and split
    log(f"simulating code {CODE} at {corner} in {folder}")
    values = simulate(folder, deck)
    log("reading the waveforms")
    try:
        results = measure(folder, cell_vectors, values, design["caps"])
    except MeasureError as error:
        fail(str(error))
    report(corner, design["fingers"], values, results)
    write_table(folder / "losses.csv", corner, design, results)


if __name__ == "__main__":
    main()

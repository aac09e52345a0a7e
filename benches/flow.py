#!/usr/bin/env python3
"""OpenROAD flow bench of ctrl"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
NUM_CORES = 2
KIT_LIBERTY = ("sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib")

# metrics and the final report agree to this, in ns
METRIC_TOLERANCE = 1e-3

# a slack this large means that no path was constrained
UNCONSTRAINED_SLACK = 1e6


class ReportError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def parse_corner_slack(text):
    slacks = {}
    corner = None
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"corner slack line {line_number}"
        if not line:
            continue

        heading = re.fullmatch(r"Corner:\s*(\S+)", line)
        if heading:
            corner = heading.group(1)
            if corner in slacks:
                raise ReportError(f"{where}: corner {corner} given twice")
            slacks[corner] = {}
            continue

        row = re.fullmatch(r"worst slack (max|min)\s+(\S+)", line)
        if not row:
            raise ReportError(f"{where}: cannot read '{line}'")
        if corner is None:
            raise ReportError(f"{where}: slack before any corner")
        min_max = row.group(1)
        if min_max in slacks[corner]:
            raise ReportError(f"{where}: {min_max} slack of {corner} given twice")
        value = number(row.group(2), where)
        if abs(value) >= UNCONSTRAINED_SLACK:
            raise ReportError(f"{where}: no constrained path at {corner} ({min_max})")
        slacks[corner][min_max] = value

    for corner, values in slacks.items():
        for min_max in ("max", "min"):
            if min_max not in values:
                raise ReportError(f"corner slack: no {min_max} slack for {corner}")
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise ReportError(f"corner slack: no figures for {', '.join(missing)}")
    setup = min(slacks[corner]["max"] for corner in corners)
    hold = min(slacks[corner]["min"] for corner in corners)
    return setup, hold


def parse_metrics(text, where):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{where}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{where}: not a table of metrics")
    return metrics


def metric(metrics, key, where):
    if key not in metrics:
        raise ReportError(f"{where}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: {key} is '{value}', not a number")
    return value


def route_violations(metrics, where="detailed route metrics"):
    count = metric(metrics, "detailedroute__route__drc_errors", where)
    if count != int(count) or count < 0:
        raise ReportError(f"{where}: DRC count {count} is not a count")
    return int(count)


def check_against_metrics(setup, hold, metrics, where="final metrics"):
    for name, value in (("setup", setup), ("hold", hold)):
        flow_value = metric(metrics, f"finish__timing__{name}__ws", where)
        if abs(flow_value - value) > METRIC_TOLERANCE:
            raise ReportError(
                f"{where}: worst {name} slack {flow_value:.4f} ns disagrees "
                f"with the corner report's {value:.4f} ns"
            )


DERATE_TYPES = {"-cell_delay", "-cell_check", "-net_delay"}
DERATE_CONDITIONS = {"-rise", "-fall", "-clock", "-data"}


def parse_derate(text):
    factors = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        where = f"SDC line {line_number}"

        types = set()
        when = None
        values = []
        for word in words[1:]:
            if word in DERATE_TYPES:
                types.add(word[1:])
            elif word in ("-early", "-late"):
                when = word[1:]
            elif word in DERATE_CONDITIONS:
                continue
            else:
                values.append(word)
        if when is None:
            raise ReportError(f"{where}: derate is neither early nor late")
        if len(values) != 1:
            raise ReportError(f"{where}: only design-wide derates are read, not '{line.strip()}'")
        factor = number(values[0], where)

        # A derate without a type covers cell and net delays
        for kind in types or {"cell_delay", "net_delay"}:
            factors.setdefault((kind, when), []).append(factor)

    # Take the thinnest margin, early or late
    margins = []
    for kind in ("cell_delay", "net_delay"):
        for when in ("early", "late"):
            if (kind, when) not in factors:
                raise ReportError(f"SDC: no {when} derate on {kind.replace('_', ' ')}s")
            for factor in factors[(kind, when)]:
                margins.append(1.0 - factor if when == "early" else factor - 1.0)
    return 100.0 * min(margins)


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"flow: {', '.join(missing)} not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise SystemExit(f"flow: no ORFS Makefile in {flow_home}")
    liberty = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
    for name in KIT_LIBERTY:
        if not (liberty / name).is_file():
            raise SystemExit(f"flow: no kit Liberty {liberty / name}")
    return flow_home


def run_flow(flow_home, work):
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}",
        "finish",
    ]
    environ = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    flow_log = work / "flow.log"
    stage = "start"
    log(f"flow: {' '.join(command)}")
    log(f"flow: log in {flow_log}")

    # Stream the flow, naming each stage as it starts
    with open(flow_log, "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environ)
        for line in process.stdout:
            handle.write(line)
            started = re.search(r"/scripts/flow\.sh (\S+)", line) or re.search(r"/scripts/synth\.sh \S+/(\w+)\.tcl", line)
            if started:
                stage = started.group(1)
                log(f"flow: {stage}")
        status = process.wait()

    if status != 0:
        tail = flow_log.read_text().splitlines()[-15:]
        for line in tail:
            log(f"  {line}")
        raise SystemExit(f"flow: ORFS stopped in stage {stage} with exit {status}, see {flow_log}")


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    violations = route_violations(parse_metrics(read(logs / "5_2_route.json"), "5_2_route.json"))

    slacks = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
    setup, hold = worst_slacks(slacks)
    check_against_metrics(setup, hold, parse_metrics(read(logs / "6_report.json"), "6_report.json"))

    # The final report read this SDC
    derate = parse_derate(read(results / "6_1_fill.sdc"))

    for corner in CORNERS:
        log(f"flow: {corner} setup {slacks[corner]['max']:.4f} ns, hold {slacks[corner]['min']:.4f} ns")
    return {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": derate,
    }


def main():
    flow_home = environment()
    out = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = out.resolve() / "orfs"

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run_flow(flow_home, work)

    try:
        results = figures(work)
    except ReportError as error:
        raise SystemExit(f"flow: {error}") from None

    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

"""Logic testbench and its runner"""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bowdac_measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches/logic.py"
FAULT = ROOT / "tests/faults/ctrl_skip_segment.patch"
OUTPUT = """logic_tb: reset test, code driven
logic_tb: 37 unknown outputs at power-up, before reset
failures = 2
checks = 262
reset_unknowns = 1
"""


def load_runner():
    spec = importlib.util.spec_from_file_location("logic", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load_runner()


def run_bench(project, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    print(f"running the logic bench in {project}")
    environment = dict(os.environ, PYTHONPATH=str(project), SIGNOFF_DIR=str(folder))
    ran = subprocess.run([sys.executable, "benches/logic.py"], cwd=project, env=environment,
                         capture_output=True, text=True)
    print(ran.stderr[-3000:])
    if ran.returncode != 0:
        pytest.fail(f"the logic bench exited with {ran.returncode}:\n{ran.stderr[-3000:]}")
    lines = ran.stdout.splitlines()
    assert [line.split("=")[0].strip() for line in lines] == list(logic.FIGURES), ran.stdout
    return logic.read_figures(ran.stdout)


# Figure lines

def test_known_output_is_read():
    assert logic.read_figures(OUTPUT) == {"failures": 2, "checks": 262, "reset_unknowns": 1}


@pytest.mark.parametrize("name", ["failures", "checks", "reset_unknowns"])
def test_missing_line_fails(name):
    output = "".join(line + "\n" for line in OUTPUT.splitlines() if not line.startswith(name))
    with pytest.raises(MeasureError, match=name):
        logic.read_figures(output)


@pytest.mark.parametrize("line", ["failures = none", "checks = -4", "reset_unknowns = 0.5",
                                  "failures =", "checks = 262 of 300"])
def test_garbled_line_fails(line):
    name = line.split("=")[0].strip()
    output = "".join((line if existing.startswith(name) else existing) + "\n" for existing in OUTPUT.splitlines())
    with pytest.raises(MeasureError, match="garbled"):
        logic.read_figures(output)


def test_repeated_line_fails():
    with pytest.raises(MeasureError, match="twice"):
        logic.read_figures(OUTPUT + "failures = 0\n")


def test_run_without_checks_fails():
    with pytest.raises(MeasureError, match="no checks"):
        logic.read_figures(OUTPUT.replace("checks = 262", "checks = 0"))


# Whole bench

def test_clean_design_passes(tmp_path):
    figures = run_bench(ROOT, tmp_path)
    assert figures["failures"] == 0
    assert figures["checks"] >= 100
    assert figures["reset_unknowns"] == 0


def test_skipped_segment_is_caught(tmp_path):
    for tool in ("patch", "make", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    # Copy the parts of the project that the bench reads, then plant the fault
    project = tmp_path / "project"
    for folder in ("rtl", "benches", "bowdac_measure", "cells", "scripts"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy2(ROOT / "Makefile", project)
    print(f"applying {FAULT.name} in {project}")
    with FAULT.open() as patch:
        applied = subprocess.run(["patch", "-p1"], stdin=patch, cwd=project, capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"the fault does not apply:\n{applied.stdout}{applied.stderr}")

    # Synthesise the faulty RTL, because the bench refuses a netlist older than the RTL
    print("synthesising the faulty ctrl")
    built = subprocess.run(["make", "build/ctrl/ctrl_synth.v"], cwd=project, capture_output=True, text=True)
    if built.returncode != 0:
        pytest.fail(f"synthesis failed:\n{built.stdout}{built.stderr}")

    figures = run_bench(project, tmp_path / "run")
    assert figures["failures"] > 0

"""Icarus testbench of the ctrl RTL."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/ctrl.sv", ROOT / "tests/cases/ctrl_tb.sv"]
SECTIONS = [
    "reset state",
    "sequencer states",
    "reset from segment 1",
    "test_en falls in segment 3",
    "all codes in RF mode",
    "test_en rises",
    "test_en pulse in segment 2",
    "test_en falls in segment 4",
]
SUMMARY = re.compile(r"ctrl_tb: (\d+) checks, (\d+) failures, (\d+) unknown")


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    # Compile into a scratch folder
    image = tmp_path_factory.mktemp("ctrl_tb") / "ctrl_tb.vvp"
    print(f"compiling {', '.join(path.name for path in SOURCES)}")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # Run the bench
    print("running ctrl_tb")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    print(ran.stdout)
    if ran.returncode != 0:
        pytest.fail(f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def summary(output):
    lines = output.strip().splitlines()
    match = SUMMARY.fullmatch(lines[-1].strip()) if lines else None
    if match is None:
        pytest.fail(f"the bench ended without its summary line:\n{output}")
    return tuple(int(value) for value in match.groups())


def test_bench_runs_every_section(bench_output):
    missing = [section for section in SECTIONS if f"ctrl_tb: {section}" not in bench_output]
    assert not missing, f"sections not reached: {missing}"
    checks, _, _ = summary(bench_output)
    assert checks >= 2 * 32 + 6, f"only {checks} checks ran"


def test_no_unknown_output(bench_output):
    _, _, unknowns = summary(bench_output)
    assert unknowns == 0, bench_output


def test_every_check_passes(bench_output):
    _, failures, _ = summary(bench_output)
    assert failures == 0, bench_output
    assert "FAIL" not in bench_output, bench_output

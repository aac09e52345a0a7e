"""Norton model fit and its Icarus runs."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bowdac_measure import MeasureError
from bowdac_measure import _checks
from bowdac_measure.testmode import SEGMENT_CELLS

CELLS = sum(SEGMENT_CELLS)
LOAD_OHMS = 16.0
ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/ctrl.sv", ROOT / "rtl/bowdac_model.sv", ROOT / "benches/model_run.sv"]

# free parameters of the fit: v0, phase0, finger conductance, three segment phases, off admittance (2), load_b
FREE_PARAMETERS = 9
NAMES = (["v0", "phase0", "load_g", "load_b"] + [f"g{s}" for s in range(1, 5)] + [f"theta{s}" for s in range(1, 5)]
         + [f"off_g{s}" for s in range(1, 5)] + [f"off_b{s}" for s in range(1, 5)])


def cell_segments():
    return np.repeat(np.arange(len(SEGMENT_CELLS)), SEGMENT_CELLS)


def norton(params, codes):
    """Complex output at each code, the cells below the code enabled."""
    segment = cell_segments()
    g = np.array([params[f"g{s + 1}"] for s in segment])
    theta = np.array([params[f"theta{s + 1}"] for s in segment])
    off = np.array([params[f"off_g{s + 1}"] + 1j * params[f"off_b{s + 1}"] for s in segment])
    outputs = []
    for code in codes:
        on = np.arange(CELLS) < code
        source = np.sum(g[on] * np.exp(1j * theta[on]))
        total = np.sum(g[on]) + np.sum(off[~on]) + params["load_g"] + 1j * params["load_b"]
        outputs.append(params["v0"] * np.exp(1j * params["phase0"]) * source / total)
    return np.array(outputs)


def expand(vector, cell_fingers):
    """Parameter set from the free parameters, each segment scaled by its fingers."""
    v0, phase0, finger_g, theta2, theta3, theta4, off_g, off_b, load_b = vector
    params = {"v0": v0, "phase0": phase0, "load_g": 1.0 / LOAD_OHMS, "load_b": load_b}
    for s, (fingers, theta) in enumerate(zip(cell_fingers, (0.0, theta2, theta3, theta4)), start=1):
        params[f"g{s}"] = fingers * finger_g
        params[f"theta{s}"] = theta
        params[f"off_g{s}"] = fingers * off_g
        params[f"off_b{s}"] = fingers * off_b
    return params


def fit(codes, phasors, cell_fingers):
    """Fit the Norton parameters to a simulated table of complex outputs."""
    codes = [int(code) for code in _checks.real_array("codes", codes, 5)]
    phasors = _checks.complex_array("phasors", phasors, len(codes))
    if len(phasors) != len(codes):
        raise MeasureError(f"{len(codes)} codes but {len(phasors)} outputs")
    if CELLS not in codes:
        raise MeasureError("the table needs code 31 for its full scale")
    if len(cell_fingers) != len(SEGMENT_CELLS) or min(cell_fingers) <= 0:
        raise MeasureError(f"fingers must be four positive counts, got {cell_fingers}")
    if 2 * sum(1 for code in codes if code > 0) <= FREE_PARAMETERS:
        raise MeasureError(f"{len(codes)} codes cannot pin {FREE_PARAMETERS} parameters")
    full = phasors[codes.index(CELLS)]
    if abs(full) <= 0:
        raise MeasureError("no output at code 31")

    def residuals(vector):
        error = (norton(expand(vector, cell_fingers), codes) - phasors) / abs(full)
        return np.concatenate((error.real, error.imag))

    # start from several finger strengths and keep the best fit
    load_g = 1.0 / LOAD_OHMS
    total_fingers = float(np.dot(cell_fingers, SEGMENT_CELLS))
    lower = [0.0, -10 * math.pi, 0.0, -math.pi, -math.pi, -math.pi, 0.0, -np.inf, -np.inf]
    upper = [np.inf, 10 * math.pi, np.inf, math.pi, math.pi, math.pi, np.inf, np.inf, np.inf]
    best = None
    for ratio in (0.3, 1.0, 3.0, 10.0):
        finger_g = ratio * load_g / total_fingers
        v0 = abs(full) * (1 + 1 / ratio)
        start = [v0, np.angle(full), finger_g, 0.0, 0.0, 0.0, 0.01 * finger_g, 0.01 * finger_g, 0.0]
        result = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise MeasureError(f"the model fit did not converge: {best.message}")
    return expand(best.x, cell_fingers)


def write_params(path, params, header=()):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"{name} {params[name]:.12e}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
    if header:
        Path(path).with_suffix(".txt").write_text("\n".join(header) + "\n")


def run(params_path, codes, folder, name="model"):
    """Complex model output at each code, run through ctrl and the model in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    folder = Path(folder)
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or np.any(codes < 0) or np.any(codes > CELLS):
        raise MeasureError("codes must be a non-empty list of 0 to 31")
    stimulus = folder / f"{name}_codes.txt"
    stimulus.write_text("\n".join(str(int(code)) for code in codes) + "\n")
    response = folder / f"{name}_out.txt"
    response.unlink(missing_ok=True)

    # compile the run with the parameter file's path
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", f'-DMODEL_PARAMS="{Path(params_path).resolve()}"',
               "-o", str(image), *map(str, SOURCES)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise MeasureError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image), f"+codes={stimulus}", f"+out={response}"],
                         capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise MeasureError(f"the model run failed:\n{ran.stdout}{ran.stderr}")

    # read one line per code
    try:
        rows = [line.split() for line in response.read_text().splitlines()]
        table = np.array([[float(value) for value in row] for row in rows])
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the model output {response}: {error}") from None
    if table.shape != (codes.size, 3) or np.any(table[:, 0] != codes):
        raise MeasureError(f"the model output {response} does not match its {codes.size} codes")
    outputs = table[:, 1] + 1j * table[:, 2]
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("the model returned a non-number")
    return outputs


def agreement_pct_fs(codes, model, measured):
    """Largest difference in fundamental amplitude, in % of the transistors' full scale."""
    codes = [int(code) for code in _checks.real_array("codes", codes)]
    model = _checks.complex_array("model", model, len(codes))
    measured = _checks.complex_array("measured", measured, len(codes))
    if not len(codes) == len(model) == len(measured):
        raise MeasureError("codes, model and measured differ in length")
    if CELLS not in codes:
        raise MeasureError("agreement needs code 31 for its full scale")
    full = abs(measured[codes.index(CELLS)])
    if full <= 0:
        raise MeasureError("no output at code 31")
    return float(100 * np.max(np.abs(np.abs(model) - np.abs(measured))) / full)

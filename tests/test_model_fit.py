"""Tests for the model fit and its Icarus runs."""

import shutil

import numpy as np
import pytest

from bowdac_measure import MeasureError
from bowdac_measure import model

CODES = [0, 4, 8, 12, 16, 20, 24, 28, 31]
FINGERS = [10, 15, 19, 36]


def known_params():
    # a bowed, turning table with every parameter away from zero
    params = {"v0": 1.4, "phase0": 1.1, "load_g": 1 / 16, "load_b": -0.02}
    for s, (fingers, theta) in enumerate(zip(FINGERS, (0.0, -0.2, -0.35, -0.6)), start=1):
        params[f"g{s}"] = fingers * 2e-4
        params[f"theta{s}"] = theta
        params[f"off_g{s}"] = fingers * 1e-5
        params[f"off_b{s}"] = fingers * 8e-5
    return params


@pytest.fixture(scope="module")
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def test_fit_recovers_a_norton_table():
    print("fitting a table made by the model's own equation")
    table = model.norton(known_params(), CODES)
    fitted = model.fit(CODES, table, FINGERS)
    assert model.agreement_pct_fs(CODES, model.norton(fitted, CODES), table) < 0.01
    assert np.allclose(model.norton(fitted, range(32)), model.norton(known_params(), range(32)), atol=1e-4)


def output_of(params, on):
    segments = model.cell_segments()
    g = np.array([params[f"g{s + 1}"] for s in segments])
    theta = np.array([params[f"theta{s + 1}"] for s in segments])
    off = np.array([params[f"off_g{s + 1}"] + 1j * params[f"off_b{s + 1}"] for s in segments])
    source = np.sum(g[on] * np.exp(1j * theta[on]))
    total = np.sum(g[on]) + np.sum(off[~on]) + params["load_g"] + 1j * params["load_b"]
    return params["v0"] * np.exp(1j * params["phase0"]) * source / total


def test_fit_cannot_follow_crossed_segments():
    print("fitting a table whose first two segments' enables are crossed")
    params = known_params()
    crossed = np.r_[8:16, 0:8, 16:31]
    table = [output_of(params, (np.arange(31) < code)[crossed]) for code in CODES]
    fitted = model.fit(CODES, table, FINGERS)
    assert model.agreement_pct_fs(CODES, model.norton(fitted, CODES), table) > 3


def test_icarus_model_matches_the_equation(tmp_path, icarus):
    print("running the SystemVerilog model over every code")
    path = tmp_path / "known.params"
    model.write_params(path, known_params())
    codes = list(range(32))
    outputs = model.run(path, codes, tmp_path)
    expected = model.norton(known_params(), codes)
    assert outputs[0] == 0
    assert np.max(np.abs(outputs - expected)) < 1e-9 * np.max(np.abs(expected))


def test_icarus_model_sees_each_parameter(tmp_path, icarus):
    print("moving one phase at a time")
    reference = model.norton(known_params(), [12])[0]
    for name in ("theta2", "off_b3", "load_b"):
        params = dict(known_params())
        params[name] += 0.05
        path = tmp_path / f"{name}.params"
        model.write_params(path, params)
        moved = model.run(path, [12], tmp_path, name)[0]
        assert abs(moved - reference) > 1e-4
        assert abs(moved - model.norton(params, [12])[0]) < 1e-9


def test_agreement_known_answer():
    print("agreement of a model 2 % of full scale off at code 12")
    measured = np.array([0, 0.1, 0.2, 0.3, 1.0], dtype=complex)
    modelled = measured.copy()
    modelled[3] = 0.32 * np.exp(0.4j)
    assert model.agreement_pct_fs([0, 4, 8, 12, 31], modelled, measured) == pytest.approx(2.0)


def test_agreement_picks_the_worst_in_both_orders():
    print("agreement with unequal misses in both orders")
    measured = np.array([0.2, 0.5, 1.0], dtype=complex)
    first = measured + np.array([0.01, 0.03, 0.0])
    second = measured + np.array([0.03, 0.01, 0.0])
    assert model.agreement_pct_fs([8, 16, 31], first, measured) == pytest.approx(3.0)
    assert model.agreement_pct_fs([8, 16, 31], second, measured) == pytest.approx(3.0)


@pytest.mark.parametrize("codes, table", [
    (None, [1, 2]),
    ([4, 8, 31], [0.1, 0.2, 1.0]),
    (CODES[:-1], [0.1] * 8),
    (CODES, [0.1] * 8),
    (CODES, [np.nan] * 9),
    (CODES, ["a"] * 9),
])
def test_fit_refuses_bad_tables(codes, table):
    with pytest.raises(MeasureError):
        model.fit(codes, table, FINGERS)


def test_fit_refuses_bad_fingers():
    table = model.norton(known_params(), CODES)
    with pytest.raises(MeasureError):
        model.fit(CODES, table, [10, 15, 19])
    with pytest.raises(MeasureError):
        model.fit(CODES, table, [10, 0, 19, 36])


@pytest.mark.parametrize("edit", ["drop", "unknown", "twice", "garble"])
def test_model_refuses_a_bad_parameter_file(tmp_path, icarus, edit):
    print(f"parameter file with a {edit} line")
    path = tmp_path / "bad.params"
    model.write_params(path, known_params())
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines = lines[:-1]
    elif edit == "unknown":
        lines.append("g5 1e-3")
    elif edit == "twice":
        lines.append(lines[4])
    else:
        lines[5] = "g2 fast"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.run(path, [31], tmp_path)


def test_model_refuses_a_missing_file(tmp_path, icarus):
    with pytest.raises(MeasureError):
        model.run(tmp_path / "absent.params", [31], tmp_path)


def test_write_refuses_missing_parameters(tmp_path):
    params = known_params()
    del params["off_b2"]
    with pytest.raises(MeasureError):
        model.write_params(tmp_path / "short.params", params)


def test_agreement_refuses_bad_input():
    with pytest.raises(MeasureError):
        model.agreement_pct_fs([4, 8], [0.1, 0.2], [0.1, 0.2])
    with pytest.raises(MeasureError):
        model.agreement_pct_fs([4, 31], [0.1], [0.1, 1.0])
    with pytest.raises(MeasureError):
        model.agreement_pct_fs([4, 31], [0.1, 1.0], [0.1, 0.0])

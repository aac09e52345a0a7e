"""Post script of the segments testbench"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bowdac_measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("segments_post", ROOT / "benches" / "segments_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_senses(path, senses, select=None):
    select = np.arange(1, len(senses) + 1) if select is None else select
    with open(path, "w") as handle:
        handle.write("v-sweep v(sense)\n")
        for value, sense in zip(select, senses):
            handle.write(f"{value:.12e} {sense:.12e}\n")


def run(tmp_path, monkeypatch, capsys, senses, select=None):
    write_senses(tmp_path / "segments.txt", senses, select)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    load().main()
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def exact_senses(fingers, per_finger_siemens):
    return [1e-3 / (count * per_finger_siemens) for count in fingers]


def test_exact_ratio(tmp_path, monkeypatch, capsys):
    print("segments post: every segment at its finger ratio")
    module = load()
    figures = run(tmp_path, monkeypatch, capsys, exact_senses(module.FINGERS, 0.5e-3))
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["segment1_ms"] == pytest.approx(module.FINGERS[0] * 0.5, rel=1e-6)
    assert figures["segment4_ms"] == pytest.approx(module.FINGERS[3] * 0.5, rel=1e-6)


@pytest.mark.parametrize("segment", [0, 3])
def test_one_segment_strong(tmp_path, monkeypatch, capsys, segment):
    print(f"segments post: segment {segment + 1} 10 % too strong")
    module = load()
    senses = exact_senses(module.FINGERS, 0.5e-3)
    senses[segment] /= 1.10
    figures = run(tmp_path, monkeypatch, capsys, senses)
    shares = np.array(module.FINGERS, dtype=float)
    shares /= shares.sum()
    expected = 100 * (1.10 / (1 + 0.10 * shares[segment]) - 1)
    assert figures["ratio_error_pct"] == pytest.approx(expected, rel=1e-4)


def test_refuses_missing_table(tmp_path, monkeypatch):
    print("segments post: no table written")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        load().main()


def test_refuses_garbled_table(tmp_path, monkeypatch):
    print("segments post: a non-number in the table")
    (tmp_path / "segments.txt").write_text("v-sweep v(sense)\n1 0.02\n2 nan-ish\n3 0.01\n4 0.005\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        load().main()


def test_refuses_missing_segment(tmp_path, monkeypatch, capsys):
    print("segments post: only three segments swept")
    module = load()
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys, exact_senses(module.FINGERS, 0.5e-3)[:3])


def test_refuses_segment_off(tmp_path, monkeypatch, capsys):
    print("segments post: a segment that did not conduct, force at compliance")
    module = load()
    senses = exact_senses(module.FINGERS, 0.5e-3)
    senses[2] = 1.0
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys, senses)

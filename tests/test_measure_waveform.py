"""Tests for the ngspice table reader."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bowdac_measure import MeasureError
from bowdac_measure.waveform import column, read_table

CASES = Path(__file__).parent / "cases"
TAU = 1e-9
RAMP = 10e-12
RESISTANCE = 1e3


@pytest.fixture(scope="module")
def rc_tables(tmp_path_factory):
    # run the RC deck in a scratch folder
    folder = tmp_path_factory.mktemp("rc_tables")
    shutil.copy(CASES / "rc_tables.cir", folder)
    result = subprocess.run(
        ["ngspice", "-b", "rc_tables.cir"],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return read_table(folder / "rc_tran.txt"), read_table(folder / "rc_ac.txt")


def ramp_response(t):
    # compute the RC response to a linear ramp of RAMP seconds
    def integral(s):
        s = np.maximum(s, 0.0)
        return s - TAU * (1.0 - np.exp(-s / TAU))
    return (integral(t) - integral(t - RAMP)) / RAMP


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_transient_table_from_ngspice(rc_tables):
    tran, _ = rc_tables
    assert list(tran) == ["time", "v(out)", "i(vin)"]
    time = tran["time"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(3e-9)
    assert np.all(np.diff(time) > 0)
    np.testing.assert_allclose(tran["v(out)"], ramp_response(time), atol=2e-4)

    # check the source current flows into its positive node
    late = time > RAMP
    expected = -(1.0 - tran["v(out)"][late]) / RESISTANCE
    np.testing.assert_allclose(tran["i(vin)"][late], expected, rtol=1e-6, atol=1e-12)


def test_ac_table_pairs_real_and_imaginary(rc_tables):
    _, ac = rc_tables
    assert list(ac) == ["frequency", "v(out)", "i(vin)", "vdb(out)"]
    frequency = ac["frequency"]
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    assert np.isrealobj(frequency) and np.isrealobj(ac["vdb(out)"])

    expected = 1.0 / (1.0 + 2j * np.pi * frequency * TAU)
    np.testing.assert_allclose(ac["v(out)"], expected, rtol=1e-6)
    np.testing.assert_allclose(ac["vdb(out)"], 20 * np.log10(np.abs(expected)), atol=1e-6)
    assert np.all(ac["v(out)"].imag < 0)


def test_column_lookup(tmp_path):
    table = read_table(write(tmp_path, " time v(drain) i(vpa)\n 0 1 2\n 1e-12 3 4\n"))
    np.testing.assert_array_equal(column(table, "v(drain)"), [1.0, 3.0])
    np.testing.assert_array_equal(column(table, "I(VPA)"), [2.0, 4.0])
    with pytest.raises(MeasureError, match=r"v\(gate\)"):
        column(table, "v(gate)")


def test_whitespace_and_blank_lines_accepted(tmp_path):
    table = read_table(write(tmp_path, "time\tv(a)  \n\n0.0\t-1.5e-3\r\n2e-12   2.5\n\n"))
    np.testing.assert_array_equal(table["v(a)"], [-1.5e-3, 2.5])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" 0 1 2\n 1 3 4\n 2 5 6\n", "no vector names"),
        (" time v(a)\n 0 1\n", "1 data rows"),
        (" time v(a)\n", "0 data rows"),
        (" time v(a)\n 0 1\n 1 2 3\n", "line 3 has 3 fields"),
        (" time v(a)\n 0 1\n 1\n", "line 3 has 1 fields"),
        (" time v(a)\n 0 1\n 1 2.0.1\n", "non-number: '2.0.1'"),
        (" time v(a)\n 0 1\n 1 abc\n", "non-number: 'abc'"),
        (" time v(a)\n 0 1\n 1 nan\n", "NaN"),
        (" time v(a)\n 0 1\n 1 -inf\n", "NaN or an infinite"),
        (" time v(a)\n 0 1\n 1 2\n 1 3\n", "not strictly increasing"),
        (" time v(a)\n 0 1\n 2 2\n 1 3\n", "line 4: scale 'time' is not strictly"),
        (" time v(a) time v(b)\n 0 1 0 2\n 1 2 1 3\n", "repeats vector 'time'"),
        (" frequency v(a) v(a) v(a)\n 1 1 2 3\n 2 1 2 3\n", "repeats vector 'v\\(a\\)'"),
        (" time time v(a)\n 0 0 1\n 1 1 2\n", "complex scale"),
        (" time v(a)\n 0 1\n 1 2\n time v(a)\n 2 3\n", "non-number: 'time'"),
    ],
)
def test_garbled_tables_fail(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_table(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path)

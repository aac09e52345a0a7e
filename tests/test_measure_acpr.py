"""Tests for the ACPR measurement."""

import math

import numpy as np
import pytest

from bowdac_measure import MeasureError
from bowdac_measure import acpr

RATE = 600e6
LENGTH = 2**17
CODES = np.arange(32)


def tones(*pairs):
    # sum complex tones given as (frequency in Hz, level in dB)
    t = np.arange(LENGTH) / RATE
    total = np.zeros(LENGTH, dtype=complex)
    for frequency, level_db in pairs:
        total += 10 ** (level_db / 20) * np.exp(2j * math.pi * frequency * t + 0.3j * frequency / 1e6)
    return total


@pytest.fixture(scope="module")
def ofdm():
    return acpr.ofdm_signal(5)


@pytest.mark.parametrize("lower_db, upper_db", [(-30, -40), (-40, -30)])
def test_tones_give_the_worse_side(lower_db, upper_db):
    samples = tones((3.1e6, 0), (-22.3e6, lower_db), (17.2e6, upper_db))
    assert acpr.acpr_dbc(samples, RATE) == pytest.approx(-30, abs=0.1)


def test_carrier_at_dc_counts():
    samples = tones((0.0, 0), (20e6, -30), (-20e6, -35))
    assert acpr.acpr_dbc(samples, RATE) == pytest.approx(-30, abs=0.1)


def test_adjacent_power_adds_over_the_channel():
    # split -30 dBc over two tones in the upper channel
    samples = tones((-5e6, 0), (14e6, -33.0103), (26e6, -33.0103), (-20e6, -45))
    assert acpr.acpr_dbc(samples, RATE) == pytest.approx(-30, abs=0.1)


def test_channel_edges():
    # put a tone just inside every channel edge and a strong one just outside
    inside = [(-7.6e6, -3), (7.6e6, -3), (-12.4e6, -33), (-27.6e6, -40), (12.4e6, -45), (27.6e6, -36)]
    outside = [(-8.4e6, 0), (8.4e6, 0), (-11.6e6, 0), (11.6e6, 0), (-28.4e6, 0), (28.4e6, 0)]
    samples = tones(*inside, *outside)
    expected = 10 * math.log10(10**-3.3 + 10**-4.0)
    assert acpr.acpr_dbc(samples, RATE) == pytest.approx(expected, abs=0.1)


def test_factor_of_two_in_the_channel_plan_is_caught():
    # place decoys where a halved or doubled width or offset would look
    wanted = [(5e6, 0), (-21e6, -30), (22e6, -36)]
    decoys = [(10e6, -3), (-14e6 - 20e6, -3), (40e6, -3), (-40e6, -3)]
    samples = tones(*wanted, *decoys)
    assert acpr.acpr_dbc(samples, RATE) == pytest.approx(-30, abs=0.1)
    assert acpr.acpr_dbc(samples, RATE, channel_hz=32e6, offset_hz=40e6) > -10
    assert acpr.acpr_dbc(samples, RATE, channel_hz=8e6, offset_hz=40e6) > -10


def test_spectrum_scale_and_sign():
    samples = tones((7e6, 0), (-13e6, -20))
    frequencies, density = acpr.spectrum(samples, RATE)
    assert np.all(np.diff(frequencies) > 0)
    assert frequencies[np.argmax(density)] == pytest.approx(7e6, abs=50e3)
    step = frequencies[1] - frequencies[0]
    assert step < 100e3
    near = np.abs(frequencies - 7e6) < 1e6
    assert np.sum(density[near]) * step == pytest.approx(1.0, rel=0.01)
    assert np.sum(density) * step == pytest.approx(1.01, rel=0.01)


def test_ofdm_papr_and_bandwidth(ofdm):
    signal, papr_db = ofdm
    power = np.abs(signal) ** 2
    assert 10 * math.log10(power.max() / power.mean()) == pytest.approx(papr_db, abs=1e-9)
    assert papr_db == pytest.approx(8.1, abs=0.1)

    # find the 99 % occupied bandwidth
    frequencies, density = acpr.spectrum(signal, RATE)
    share = np.cumsum(density) / np.sum(density)
    occupied = frequencies[np.searchsorted(share, 0.995)] - frequencies[np.searchsorted(share, 0.005)]
    assert 15e6 < occupied < 16.5e6
    outside = np.abs(frequencies) > 8.5e6
    assert np.max(density[outside]) < 1e-7 * np.max(density)


def test_ofdm_through_an_ideal_model(ofdm):
    signal, _ = ofdm
    envelope = np.abs(signal) * np.exp(1j * np.angle(signal))
    assert acpr.acpr_dbc(envelope, RATE) < -50


def test_ofdm_is_deterministic(ofdm):
    signal, papr_db = ofdm
    again, papr_again = acpr.ofdm_signal(5)
    np.testing.assert_array_equal(signal, again)
    assert papr_again == papr_db
    other, _ = acpr.ofdm_signal(6)
    assert not np.allclose(signal, other)


def test_quantise_known_samples():
    codes, phase = acpr.quantise([0, 0.4, 2j, -0.52, 1.99 + 0.2j])
    np.testing.assert_array_equal(codes, [0, 6, 31, 8, 31])
    assert codes.dtype.kind == "i"
    np.testing.assert_allclose(phase[1:4], [0, math.pi / 2, math.pi])


def test_quantise_ofdm(ofdm):
    signal, _ = ofdm
    codes, phase = acpr.quantise(signal)
    assert codes.dtype.kind == "i"
    assert codes.min() >= 0 and codes.max() == 31
    assert codes[np.argmax(np.abs(signal))] == 31
    scaled = 31 * np.abs(signal) / np.max(np.abs(signal))
    assert np.max(np.abs(codes - scaled)) <= 0.5
    np.testing.assert_allclose(phase, np.angle(signal))


def test_polar_output_looks_up_the_table():
    table = (CODES / 31) * np.exp(1j * np.radians(10) * CODES / 31)
    output = acpr.polar_output([0, 31, 16, 16.0], [0.5, -1.0, 0.0, math.pi], table)
    expected = [0, np.exp(1j * (np.radians(10) - 1.0)), table[16], -table[16]]
    np.testing.assert_allclose(output, expected, atol=1e-12)


def test_quantised_linear_and_bowed_tables(ofdm):
    signal, _ = ofdm
    codes, phase = acpr.quantise(signal)
    share = CODES / 31
    linear = acpr.acpr_dbc(acpr.polar_output(codes, phase, share), RATE)
    assert -52 < linear < -44

    # bow by 8 % of full scale and turn by 10 degrees over the codes
    bowed = (share - 0.32 * share * (1 - share)) * np.exp(1j * np.radians(10) * share)
    assert -38 < acpr.acpr_dbc(acpr.polar_output(codes, phase, bowed), RATE) < -28


@pytest.mark.parametrize(
    "samples, rate_hz",
    [
        (None, RATE),
        ([], RATE),
        (np.full(LENGTH, np.nan), RATE),
        (tones((1e6, 0)).reshape(2, -1), RATE),
        (["a"] * LENGTH, RATE),
        (tones((1e6, 0))[:10000], RATE),
        (tones((1e6, 0)), 50e6),
        (tones((1e6, 0)), 0.0),
        (tones((1e6, 0)), None),
        (np.zeros(LENGTH), RATE),
    ],
)
def test_acpr_refuses_bad_samples(samples, rate_hz):
    with pytest.raises(MeasureError):
        acpr.acpr_dbc(samples, rate_hz)


def test_acpr_and_spectrum_refuse_bad_plans():
    samples = tones((1e6, 0), (20e6, -30))
    with pytest.raises(MeasureError):
        acpr.acpr_dbc(samples, RATE, channel_hz=16e6, offset_hz=10e6)
    with pytest.raises(MeasureError):
        acpr.acpr_dbc(samples, RATE, channel_hz=-16e6)
    with pytest.raises(MeasureError):
        acpr.acpr_dbc(samples, RATE, offset_hz=np.nan)
    with pytest.raises(MeasureError):
        acpr.spectrum(samples[:1000], RATE)
    with pytest.raises(MeasureError):
        acpr.spectrum(samples, -RATE)


@pytest.mark.parametrize("signal", [None, [], [0, 0, 0], [1, np.nan], [[1, 2], [3, 4]], ["x"]])
def test_quantise_refuses_bad_signals(signal):
    with pytest.raises(MeasureError):
        acpr.quantise(signal)


@pytest.mark.parametrize(
    "codes, phase, table",
    [
        ([0, 32], [0, 0], CODES / 31),
        ([-1, 3], [0, 0], CODES / 31),
        ([2.5, 3], [0, 0], CODES / 31),
        ([np.nan, 3], [0, 0], CODES / 31),
        (None, [0, 0], CODES / 31),
        ([1, 3], [0], CODES / 31),
        ([1, 3], [0, np.nan], CODES / 31),
        ([1, 3], [0, 0], CODES[:31] / 31),
        ([1, 3], [0, 0], np.arange(33) / 31),
        ([1, 3], [0, 0], None),
        ([[1, 3]], [[0, 0]], CODES / 31),
    ],
)
def test_polar_output_refuses_bad_inputs(codes, phase, table):
    with pytest.raises(MeasureError):
        acpr.polar_output(codes, phase, table)


@pytest.mark.parametrize(
    "arguments",
    [
        dict(seed=-1),
        dict(seed=1.5),
        dict(seed=None),
        dict(seed=1, papr_db=15.0),
        dict(seed=1, papr_db=2.0),
        dict(seed=1, papr_db=np.nan),
        dict(seed=1, bandwidth_hz=700e6),
        dict(seed=1, bandwidth_hz=0.2e6),
        dict(seed=1, rate_hz=601e6),
        dict(seed=1, symbols=0),
    ],
)
def test_ofdm_refuses_impossible_arguments(arguments):
    with pytest.raises(MeasureError):
        acpr.ofdm_signal(**arguments)

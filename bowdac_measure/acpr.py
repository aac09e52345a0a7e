"""Adjacent-channel power of the polar signal."""

import math

import numpy as np
from scipy import signal as scipy_signal

from bowdac_measure import MeasureError
from bowdac_measure import _checks

LARGEST_CODE = 31
SUBCARRIER_SPACING_HZ = 312.5e3

# Stop the PAPR search within this distance of the target, or give up after
# the given number of halvings of the clip level.
PAPR_TOLERANCE_DB = 0.01
PAPR_HALVINGS = 40

# Clip and filter this many times at each trial clip level.
CLIP_PASSES = 3

# Use the shortest power-of-two Welch segment with bins no wider than this.
MAX_BIN_HZ = 50e3


def ofdm_signal(seed, papr_db=8.1, bandwidth_hz=16e6, rate_hz=600e6, symbols=64):
    """Band-limited QPSK OFDM record at rate_hz, clipped and filtered to papr_db.

    Returns the complex baseband record and its PAPR in dB (peak power over
    mean power of the whole record). Every bin of the record's own FFT beyond
    bandwidth_hz / 2 is zero.
    """
    seed = _checks.whole("seed", seed, minimum=0)
    papr_db = _checks.positive("papr_db", papr_db)
    bandwidth_hz = _checks.positive("bandwidth_hz", bandwidth_hz)
    rate_hz = _checks.positive("rate_hz", rate_hz)
    symbols = _checks.whole("symbols", symbols, minimum=1)
    if bandwidth_hz >= rate_hz:
        raise MeasureError(
            f"bandwidth_hz {bandwidth_hz!r} does not fit below rate_hz {rate_hz!r}"
        )
    symbol_length = rate_hz / SUBCARRIER_SPACING_HZ
    if abs(symbol_length - round(symbol_length)) > 1e-9 * symbol_length:
        raise MeasureError(
            f"rate_hz {rate_hz!r} is not a whole multiple of the "
            f"{SUBCARRIER_SPACING_HZ!r} Hz subcarrier spacing"
        )
    symbol_length = int(round(symbol_length))

    # pick the subcarriers inside the band, leaving out DC
    index = np.fft.fftfreq(symbol_length, 1.0 / symbol_length)
    used = (np.abs(index) * SUBCARRIER_SPACING_HZ <= bandwidth_hz / 2) & (index != 0)
    if np.count_nonzero(used) < 2:
        raise MeasureError(
            f"bandwidth_hz {bandwidth_hz!r} holds fewer than 2 subcarriers"
        )

    # load QPSK symbols and join the frames
    rng = np.random.default_rng(seed)
    shape = (symbols, np.count_nonzero(used))
    frames = np.zeros((symbols, symbol_length), dtype=complex)
    points = rng.choice([-1.0, 1.0], shape) + 1j * rng.choice([-1.0, 1.0], shape)
    frames[:, used] = points / math.sqrt(2)
    record = np.fft.ifft(frames, axis=1).ravel()

    # Filter the joined record as a whole. This removes the splatter of the
    # steps between frames, which would otherwise hold the ACPR near -30 dBc.
    in_band = np.abs(np.fft.fftfreq(record.size, 1.0 / rate_hz)) <= bandwidth_hz / 2
    record = _band_limit(record, in_band)

    # bracket the clip level
    natural = _papr_db(record)
    if natural <= papr_db:
        raise MeasureError(
            f"the unclipped record peaks at {natural:.2f} dB over its mean, "
            f"below the {papr_db!r} dB asked for (use more symbols)"
        )
    floor = _papr_db(_clip_and_filter(record, in_band, 0.0))
    if floor >= papr_db:
        raise MeasureError(
            f"clipping cannot bring the PAPR below {floor:.2f} dB, "
            f"{papr_db!r} dB was asked for"
        )

    # Search on the clip level from a fresh copy each time. Clipping cannot be
    # undone, so a loop that reclips one record stalls once it undershoots.
    low, high = 0.0, natural
    for _ in range(PAPR_HALVINGS):
        level = 0.5 * (low + high)
        clipped = _clip_and_filter(record, in_band, level)
        achieved = _papr_db(clipped)
        if abs(achieved - papr_db) <= PAPR_TOLERANCE_DB:
            return clipped, achieved
        if achieved > papr_db:
            high = level
        else:
            low = level
    raise MeasureError(
        f"PAPR search ended at {achieved:.3f} dB after {PAPR_HALVINGS} halvings, "
        f"{papr_db!r} dB was asked for"
    )


def quantise(signal, levels=LARGEST_CODE):
    """Amplitude codes 0..levels (record peak at levels, nearest code) and phase in radians."""
    values = _checks.complex_array("signal", signal)
    levels = _checks.whole("levels", levels, minimum=1)
    magnitude = np.abs(values)
    peak = np.max(magnitude)
    if peak <= 0:
        raise MeasureError("signal is zero throughout, so it has no peak to scale to")
    codes = np.rint(magnitude * (levels / peak)).astype(int)
    return codes, np.angle(values)


def polar_output(codes, phase, table):
    """Output envelope table[code] * exp(j phase) for each sample."""
    codes = _codes(codes)
    phase = _checks.real_array("phase", phase)
    if phase.size != codes.size:
        raise MeasureError(f"phase has {phase.size} samples but codes has {codes.size}")
    table = _checks.complex_array("table", table)
    if table.size != LARGEST_CODE + 1:
        raise MeasureError(
            f"table has {table.size} entries, one per code 0..{LARGEST_CODE} needed"
        )
    return table[codes] * np.exp(1j * phase)


def spectrum(samples, rate_hz):
    """Two-sided Welch PSD (power per Hz) with its frequencies, both in ascending order."""
    values = _checks.complex_array("samples", samples)
    rate_hz = _checks.positive("rate_hz", rate_hz)
    return _welch(values, rate_hz)


def acpr_dbc(samples, rate_hz, channel_hz=16e6, offset_hz=20e6):
    """Worse adjacent channel at +-offset_hz over the main channel at DC, in dB.

    Every channel is channel_hz wide. Bins that straddle a channel edge count
    in proportion to their overlap.
    """
    values = _checks.complex_array("samples", samples)
    rate_hz = _checks.positive("rate_hz", rate_hz)
    channel_hz = _checks.positive("channel_hz", channel_hz)
    offset_hz = _checks.positive("offset_hz", offset_hz)
    if offset_hz < channel_hz:
        raise MeasureError(
            f"offset_hz {offset_hz!r} is below channel_hz {channel_hz!r}, "
            "so the adjacent channels overlap the main one"
        )
    if offset_hz + channel_hz / 2 >= rate_hz / 2:
        raise MeasureError(
            f"rate_hz {rate_hz!r} is too low, the adjacent channel reaches "
            f"{offset_hz + channel_hz / 2!r} Hz against a Nyquist limit of {rate_hz / 2!r} Hz"
        )
    frequencies, density = _welch(values, rate_hz)

    # integrate each channel
    main = _channel_power(frequencies, density, 0.0, channel_hz)
    lower = _channel_power(frequencies, density, -offset_hz, channel_hz)
    upper = _channel_power(frequencies, density, offset_hz, channel_hz)
    if main <= 0:
        raise MeasureError("the main channel holds no power")
    worse = max(lower, upper)
    if worse <= 0:
        raise MeasureError("the adjacent channels hold no power, so the ratio is undefined")
    return float(10.0 * math.log10(worse / main))


def _papr_db(values):
    power = np.abs(values) ** 2
    return float(10.0 * math.log10(np.max(power) / np.mean(power)))


def _band_limit(values, in_band):
    bins = np.fft.fft(values)
    bins[~in_band] = 0.0
    return np.fft.ifft(bins)


def _clip_and_filter(values, in_band, level_db):
    for _ in range(CLIP_PASSES):
        magnitude = np.abs(values)
        limit = math.sqrt(np.mean(magnitude**2) * 10.0 ** (level_db / 10.0))
        scale = np.minimum(1.0, limit / np.maximum(magnitude, np.finfo(float).tiny))
        values = _band_limit(values * scale, in_band)
    return values


def _codes(codes):
    values = _checks.real_array("codes", codes)
    if np.any(values != np.round(values)):
        where = int(np.flatnonzero(values != np.round(values))[0])
        raise MeasureError(f"codes holds a non-integer value {values[where]!r} at index {where}")
    if np.any((values < 0) | (values > LARGEST_CODE)):
        where = int(np.flatnonzero((values < 0) | (values > LARGEST_CODE))[0])
        raise MeasureError(
            f"code {values[where]!r} at index {where} is outside 0..{LARGEST_CODE}"
        )
    return values.astype(int)


def _welch(values, rate_hz):
    length = 2 ** math.ceil(math.log2(rate_hz / MAX_BIN_HZ))
    if values.size < length:
        raise MeasureError(
            f"samples has {values.size} values, at least {length} needed "
            f"for bins no wider than {MAX_BIN_HZ!r} Hz at {rate_hz!r} Hz"
        )

    # Turn detrending off because it would take out a real carrier at DC.
    frequencies, density = scipy_signal.welch(
        values,
        fs=rate_hz,
        window="blackmanharris",
        nperseg=length,
        noverlap=length // 2,
        detrend=False,
        return_onesided=False,
        scaling="density",
    )
    return np.fft.fftshift(frequencies), np.fft.fftshift(density)


def _channel_power(frequencies, density, centre_hz, width_hz):
    step = frequencies[1] - frequencies[0]
    low = np.maximum(frequencies - step / 2, centre_hz - width_hz / 2)
    high = np.minimum(frequencies + step / 2, centre_hz + width_hz / 2)
    overlap = np.clip(high - low, 0.0, None)
    return float(np.sum(density * overlap))

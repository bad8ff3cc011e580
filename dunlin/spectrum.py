# ----------------------------------------------------------------------------
# spectrum.py  SNDR and harmonics of the difference stream
# ----------------------------------------------------------------------------

import numpy as np

from .measure import MeasureError


def difference(positive, negative):
    """Difference stream d[n] = c_p[n] - c_n[n] of the two halves' counts."""
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != negative.shape or positive.ndim != 1:
        raise MeasureError("the halves' streams must be equal 1-D arrays")
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise MeasureError("non-finite count")
    return positive - negative


def analyse(stream, length, cycles, band_bins):
    """SNDR and harmonics of a coherently sampled tone.

    The record must hold exactly `length` samples with exactly `cycles` tone
    periods, so that a rectangular window leaks nothing. Noise and distortion
    are summed over bins 1..band_bins, the tone bin aside. Returns a dict with
    sndr_db, the complex tone amplitude and hd2_dbc, hd3_dbc (None where the
    harmonic falls out of band).
    """
    stream = np.asarray(stream, dtype=float)
    if stream.ndim != 1 or len(stream) != length:
        raise MeasureError(f"stream holds {stream.size} samples, {length} expected")
    if not np.all(np.isfinite(stream)):
        raise MeasureError("non-finite sample")
    if not 0 < cycles < band_bins < length // 2:
        raise MeasureError("tone bin must lie inside the band, and the band below Nyquist")
    if np.gcd(cycles, length) != 1:
        raise MeasureError("tone cycles and record length share a factor")

    spectrum = np.fft.rfft(stream - stream.mean()) / length * 2
    power = np.abs(spectrum) ** 2 / 2
    signal = power[cycles]
    if signal == 0:
        raise MeasureError("no tone")

    band = np.arange(1, band_bins + 1)
    band = band[band != cycles]
    noise = power[band].sum()
    if noise == 0:
        raise MeasureError("no noise in band: the record is not a converter output")

    result = {
        "sndr_db": 10 * np.log10(signal / noise),
        "tone": spectrum[cycles],
    }
    for order in (2, 3):
        harmonic = order * cycles
        key = f"hd{order}_dbc"
        result[key] = 10 * np.log10(power[harmonic] / signal) if harmonic <= band_bins else None
    return result

# ----------------------------------------------------------------------------
# test_spectrum.py  SNDR of the difference stream
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dunlin.measure import MeasureError
from dunlin.spectrum import analyse, difference

LENGTH = 16384
CYCLES = 23
BAND = 81


def tone(cycles=CYCLES, amplitude=1.0, phase=0.0):
    n = np.arange(LENGTH)
    return amplitude * np.cos(2 * np.pi * cycles * n / LENGTH + phase)


def test_tone_with_known_sndr():
    # one in-band spur at -60 dBc is the whole of the noise and distortion
    stream = tone() + tone(cycles=50, amplitude=1e-3)
    result = analyse(stream, LENGTH, CYCLES, BAND)
    assert result["sndr_db"] == pytest.approx(60.0, abs=1e-6)


def test_sndr_catches_a_factor_of_two():
    stream = tone() + tone(cycles=50, amplitude=2e-3)
    result = analyse(stream, LENGTH, CYCLES, BAND)
    assert result["sndr_db"] == pytest.approx(60.0 - 20 * np.log10(2), abs=1e-6)


def test_out_of_band_noise_is_not_counted():
    stream = tone() + tone(cycles=50, amplitude=1e-3) + tone(cycles=4001, amplitude=0.1)
    result = analyse(stream, LENGTH, CYCLES, BAND)
    assert result["sndr_db"] == pytest.approx(60.0, abs=1e-6)


def test_swapped_halves_negate_the_tone_only():
    common = 4 + 0.3 * tone(cycles=7)
    positive = common + 2 * tone() + tone(cycles=50, amplitude=1e-3)
    negative = common - 2 * tone()
    right = analyse(difference(positive, negative), LENGTH, CYCLES, BAND)
    swapped = analyse(difference(negative, positive), LENGTH, CYCLES, BAND)
    assert right["sndr_db"] == pytest.approx(swapped["sndr_db"], abs=1e-9)
    assert right["tone"] == pytest.approx(-swapped["tone"])
    assert right["tone"].real == pytest.approx(4.0)


def test_even_harmonic_of_mismatched_halves():
    x = tone()
    positive = 4 + x + 0.01 * x ** 2
    negative = 4 - x + 0.02 * x ** 2
    result = analyse(difference(positive, negative), LENGTH, CYCLES, BAND)
    # d = 2x - 0.01 x^2, and x^2 holds cos(2t) / 2
    assert result["hd2_dbc"] == pytest.approx(20 * np.log10(0.005 / 2), abs=1e-6)


def test_common_mode_cancels_in_the_difference():
    x = tone()
    positive = 4 + x + 0.01 * x ** 2 + tone(cycles=60, amplitude=1e-3)
    negative = 4 - x + 0.01 * x ** 2
    result = analyse(difference(positive, negative), LENGTH, CYCLES, BAND)
    assert result["hd2_dbc"] < -200
    assert result["sndr_db"] == pytest.approx(20 * np.log10(2 / 1e-3), abs=1e-6)


def test_truncated_stream_fails():
    stream = tone() + tone(cycles=50, amplitude=1e-3)
    with pytest.raises(MeasureError):
        analyse(stream[:-1], LENGTH, CYCLES, BAND)


def test_halves_of_unequal_length_fail():
    with pytest.raises(MeasureError):
        difference(tone(), tone()[:-5])


def test_garbled_stream_fails():
    stream = tone()
    stream[100] = np.nan
    with pytest.raises(MeasureError):
        analyse(stream, LENGTH, CYCLES, BAND)


def test_incoherent_record_is_refused():
    with pytest.raises(MeasureError):
        analyse(tone(cycles=64), LENGTH, 64, BAND)

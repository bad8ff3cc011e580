# ----------------------------------------------------------------------------
# test_measure.py  frequency, FDC counts and static harmonics
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dunlin.measure import (MeasureError, cosine_levels, counts, crossings, duty_cycle,
                            farthest, frequency, harmonic_dbc, harmonics, sample_marks,
                            stage_frequency)


def ring_wave(frequency_hz, stop, seed=3):
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(2e-12, 30e-12, int(stop / 10e-12)))
    time = time[time < stop]
    phase = 2 * np.pi * frequency_hz * time + 0.3
    return time, np.tanh(4 * np.sin(phase))


# ----------------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------------

def test_frequency_of_known_wave():
    time, wave = ring_wave(23.4e6, 1.2e-6)
    assert frequency(time, wave, start=100e-9) == pytest.approx(23.4e6, rel=2e-5)


def test_frequency_counts_whole_periods_not_edges():
    # both edges would read twice the frequency
    time, wave = ring_wave(5.0e6, 2e-6)
    assert frequency(time, wave, start=0) == pytest.approx(5.0e6, rel=1e-4)


def test_rising_and_falling_edges_are_told_apart():
    time = np.linspace(0, 1e-6, 100001)
    wave = np.sin(2 * np.pi * 4e6 * time)
    rising = crossings(time, wave, edge="rise")
    falling = crossings(time, wave, edge="fall")
    assert rising[0] == pytest.approx(250e-9, abs=1e-12)
    assert falling[0] == pytest.approx(125e-9, abs=1e-12)


def test_frequency_settling_window():
    # a slow start followed by the settled frequency
    time = np.linspace(0, 2e-6, 400001)
    phase = np.where(time < 0.5e-6, 2 * np.pi * 2e6 * time,
                     2 * np.pi * (2e6 * 0.5e-6 + 10e6 * (time - 0.5e-6)))
    wave = np.sin(phase + 0.1)
    assert frequency(time, wave, start=0.6e-6) == pytest.approx(10e6, rel=1e-5)


def test_frequency_fails_without_enough_periods():
    time, wave = ring_wave(1e6, 2.5e-6)
    with pytest.raises(MeasureError):
        frequency(time, wave, start=0, min_periods=3)


def test_frequency_fails_on_a_stopped_ring():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        frequency(time, np.full_like(time, 0.4), start=0)


# ----------------------------------------------------------------------------
# Frequency from every ring stage
# ----------------------------------------------------------------------------

def ring_stages(frequency_hz, stop, phase=0.3, points=400001):
    """Eight stages 1/16 period apart, each with its own duty cycle."""
    time = np.linspace(0, stop, points)
    stages = []
    for k in range(8):
        angle = 2 * np.pi * frequency_hz * time + phase - k * np.pi / 8
        difference = (-1) ** k * np.tanh(4 * np.sin(angle) + 0.3 * (k - 3.5) / 3.5)
        stages.append((0.5 + difference / 2, 0.5 - difference / 2))
    return time, stages


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 7, endpoint=False))
def test_stage_frequency_from_a_short_window(phase):
    # 1.1 periods hold one whole period of some stage at any phase
    time, stages = ring_stages(1.37e6, 2e-6, phase)
    start = 0.2e-6
    stop = start + 1.1 / 1.37e6
    assert stage_frequency(time, stages, start, stop) == pytest.approx(1.37e6, rel=1e-4)


def test_stage_frequency_over_many_periods():
    time, stages = ring_stages(23.4e6, 1e-6)
    assert stage_frequency(time, stages, 0.1e-6, 0.9e-6) == pytest.approx(23.4e6, rel=1e-5)


def test_stage_frequency_ignores_swapped_nodes():
    time, stages = ring_stages(5e6, 1e-6)
    swapped = [(ob, o) for o, ob in stages]
    assert stage_frequency(time, swapped, 0.1e-6, 0.4e-6) == pytest.approx(5e6, rel=1e-4)


def test_stage_frequency_fails_under_one_period():
    time, stages = ring_stages(1.37e6, 2e-6)
    with pytest.raises(MeasureError):
        stage_frequency(time, stages, 0.2e-6, 0.2e-6 + 0.9 / 1.37e6)


def test_stage_frequency_fails_on_a_stopped_ring():
    time = np.linspace(0, 1e-6, 1001)
    high, low = np.full_like(time, 1.0), np.zeros_like(time)
    with pytest.raises(MeasureError):
        stage_frequency(time, [(high, low)] * 8, 0, 1e-6)


def test_stage_frequency_fails_on_missing_or_garbled_stages():
    time, stages = ring_stages(5e6, 1e-6)
    with pytest.raises(MeasureError):
        stage_frequency(time, [], 0.1e-6, 0.9e-6)
    with pytest.raises(MeasureError):
        stage_frequency(time, [(stages[0][0], stages[0][1][:-1])], 0.1e-6, 0.9e-6)
    garbled = stages[0][0].copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasureError):
        stage_frequency(time, [(garbled, stages[0][1])] + stages[1:], 0.1e-6, 0.9e-6)


@pytest.mark.parametrize("values, worst", [
    ({0: 1.97, 1: 2.02}, 0),
    ({0: 2.02, 1: 1.97}, 1),
    ({0: 1.95, 1: 2.03, 2: 2.0}, 0),
    ({0: 2.0, 1: 2.03, 2: 1.95}, 2),
])
def test_farthest_picks_the_worst_in_either_order(values, worst):
    assert farthest(values, 2.0) == worst


def test_farthest_fails_on_missing_or_garbled_values():
    with pytest.raises(MeasureError):
        farthest({}, 2.0)
    with pytest.raises(MeasureError):
        farthest({0: 1.99, 1: float("nan")}, 2.0)


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.5, 0.3, 0.7])
def test_duty_cycle_of_known_wave(duty):
    # a sine shifted so that it is positive for the given share of a period
    time = np.linspace(0, 1e-6, 200001)
    offset = np.sin(np.pi * (duty - 0.5))
    wave = np.sin(2 * np.pi * 5e6 * time + 0.4) + offset
    assert duty_cycle(time, wave, 0.1e-6, 0.9e-6) == pytest.approx(duty, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_duty_cycle_over_whole_periods_from_a_crossing(sign):
    # the window starts and ends on rising crossings, as the V-to-f bench takes it
    time = np.linspace(0, 1e-6, 100001)
    wave = sign * (np.sin(2 * np.pi * 5e6 * time) + np.sin(np.pi * 0.1))
    edges = crossings(time, wave, edge="rise")
    expected = 0.6 if sign > 0 else 0.4
    assert duty_cycle(time, wave, edges[0], edges[-1]) == pytest.approx(expected, abs=1e-4)


def test_duty_cycle_of_inverted_wave_is_the_complement():
    time, wave = ring_wave(7e6, 1e-6)
    start, stop = 0.05e-6, 0.05e-6 + 5 / 7e6
    assert duty_cycle(time, wave, start, stop) + duty_cycle(time, -wave, start, stop) == \
        pytest.approx(1, abs=1e-6)


def test_duty_cycle_outside_the_waveform_fails():
    time, wave = ring_wave(7e6, 1e-6)
    with pytest.raises(MeasureError):
        duty_cycle(time, wave, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        duty_cycle(time, wave, 0.5e-6, 0.5e-6)


def test_duty_cycle_rejects_nan():
    time, wave = ring_wave(7e6, 1e-6)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        duty_cycle(time, wave, 0.1e-6, 0.9e-6)


def test_crossings_reject_nan():
    time = np.linspace(0, 1, 11)
    wave = np.sin(time)
    wave[4] = np.nan
    with pytest.raises(MeasureError):
        crossings(time, wave)


# ----------------------------------------------------------------------------
# FDC marks
# ----------------------------------------------------------------------------

def mark_waves(pattern, period, high=1.8, delay=0.4e-9):
    """Marks that change delay after each rising clock edge."""
    time = np.arange(0, (len(pattern) + 1) * period, period / 200)
    waves = []
    for cell in range(pattern.shape[1]):
        index = np.clip(np.floor((time - delay) / period).astype(int), -1, len(pattern) - 1)
        wave = np.where(index >= 0, pattern[np.maximum(index, 0), cell] * high, 0.0)
        waves.append(wave)
    return time, waves


def test_counts_from_marks():
    pattern = np.array([[1, 0, 1, 0, 0, 0, 0, 0],
                        [1, 1, 1, 1, 1, 1, 1, 0],
                        [0, 0, 0, 0, 0, 0, 0, 0],
                        [0, 1, 0, 0, 0, 0, 1, 1]])
    period = 10e-9
    time, waves = mark_waves(pattern, period)
    edges = np.arange(len(pattern)) * period
    levels = sample_marks(time, waves, edges, high=1.8, delay=0.8 * period)
    assert counts(levels).tolist() == [2, 7, 0, 3]


def test_marks_sampled_before_the_edge_are_the_previous_clock():
    # sampling just after the edge, before clock-to-output, reads the clock before
    pattern = np.array([[1] * 8, [0] * 8, [1] * 8])
    period = 10e-9
    time, waves = mark_waves(pattern, period)
    edges = np.arange(1, len(pattern)) * period
    early = sample_marks(time, waves, edges, high=1.8, delay=0.1e-9)
    late = sample_marks(time, waves, edges, high=1.8, delay=8e-9)
    assert counts(early).tolist() == [8, 0]
    assert counts(late).tolist() == [0, 8]


def test_undecided_mark_fails():
    time = np.linspace(0, 40e-9, 4001)
    waves = [np.full_like(time, 0.9)] + [np.zeros_like(time)] * 7
    with pytest.raises(MeasureError):
        sample_marks(time, waves, [0, 10e-9, 20e-9], high=1.8, delay=5e-9)


def test_marks_outside_the_waveform_fail():
    time = np.linspace(0, 20e-9, 201)
    waves = [np.zeros_like(time)] * 8
    with pytest.raises(MeasureError):
        sample_marks(time, waves, [0, 10e-9, 20e-9], high=1.8, delay=5e-9)


# ----------------------------------------------------------------------------
# Static harmonics
# ----------------------------------------------------------------------------

def curve(inputs, low, high, linear, cubic):
    """f = linear x + cubic x^3 with x the input scaled to [-1, 1]."""
    x = (2 * np.asarray(inputs) - high - low) / (high - low)
    return 20e6 + linear * x + cubic * x ** 3


def expected_hd3(linear, cubic):
    # x^3 = (3 cos t + cos 3t) / 4 for a full-scale cosine
    return 20 * np.log10(abs(cubic / 4) / abs(linear + 3 * cubic / 4))


def test_cosine_levels_span_the_range():
    levels = cosine_levels(0, 1.8, 9)
    assert levels[0] == pytest.approx(0, abs=1e-12)
    assert levels[-1] == pytest.approx(1.8)
    assert levels[4] == pytest.approx(0.9)
    assert levels[1] == pytest.approx(0.9 - 0.9 * np.cos(np.pi / 8))


def test_hd3_of_known_curve():
    levels = cosine_levels(0, 1.8, 9)
    values = curve(levels, 0, 1.8, 13e6, 26e3)
    assert harmonic_dbc(levels, values, 0, 1.8, 3) == pytest.approx(expected_hd3(13e6, 26e3), abs=1e-6)


def test_hd3_catches_a_factor_of_two():
    levels = cosine_levels(0, 1.8, 9)
    single = harmonic_dbc(levels, curve(levels, 0, 1.8, 13e6, 26e3), 0, 1.8, 3)
    double = harmonic_dbc(levels, curve(levels, 0, 1.8, 13e6, 52e3), 0, 1.8, 3)
    assert double - single == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_hd3_does_not_depend_on_level_order(order):
    levels = cosine_levels(0, 1.8, 9)
    values = curve(levels, 0, 1.8, 13e6, -40e3)
    if order == "descending":
        levels, values = levels[::-1], values[::-1]
    elif order == "shuffled":
        permutation = np.random.default_rng(11).permutation(9)
        levels, values = levels[permutation], values[permutation]
    assert harmonic_dbc(levels, values, 0, 1.8, 3) == pytest.approx(expected_hd3(13e6, -40e3), abs=1e-6)


def test_sign_of_the_cubic_term_is_kept():
    levels = cosine_levels(0, 1.8, 9)
    positive = harmonics(levels, curve(levels, 0, 1.8, 13e6, 40e3), 0, 1.8)
    negative = harmonics(levels, curve(levels, 0, 1.8, 13e6, -40e3), 0, 1.8)
    assert positive[3] == pytest.approx(10e3)
    assert negative[3] == pytest.approx(-10e3)


def test_missing_level_fails():
    levels = cosine_levels(0, 1.8, 9)
    values = curve(levels, 0, 1.8, 13e6, 26e3)
    with pytest.raises(MeasureError):
        harmonic_dbc(np.delete(levels, 3), np.delete(values, 3), 0, 1.8, 3)


def test_garbled_level_fails():
    levels = cosine_levels(0, 1.8, 9)
    values = curve(levels, 0, 1.8, 13e6, 26e3)
    values[5] = np.nan
    with pytest.raises(MeasureError):
        harmonic_dbc(levels, values, 0, 1.8, 3)


def test_wrong_level_fails():
    levels = cosine_levels(0, 1.8, 9)
    values = curve(levels, 0, 1.8, 13e6, 26e3)
    levels[2] += 0.01
    with pytest.raises(MeasureError):
        harmonic_dbc(levels, values, 0, 1.8, 3)


def test_duplicated_level_fails():
    levels = cosine_levels(0, 1.8, 9)
    values = curve(levels, 0, 1.8, 13e6, 26e3)
    levels[4] = levels[3]
    with pytest.raises(MeasureError):
        harmonic_dbc(levels, values, 0, 1.8, 3)

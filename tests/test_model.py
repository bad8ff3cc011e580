# ----------------------------------------------------------------------------
# test_model.py  polynomial fit and Icarus runs of the model
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dunlin import jitter, model

LINEAR = [4.0e6, 18.0e6, 0.0, 0.0, 0.0]


def test_fit_recovers_a_quartic():
    levels = np.linspace(0, 1.8, 9)
    truth = [11.3e6, 16.6e6, -1.0e6, 0.28e6, -0.07e6]
    coefficients, residual = model.fit(levels, model.frequency(truth, levels))
    assert coefficients == pytest.approx(truth, rel=1e-6)
    assert residual < 1e-3


def test_fit_needs_a_spare_level():
    with pytest.raises(model.ModelError):
        model.fit(np.linspace(0, 1.8, 5), np.linspace(4e6, 36e6, 5))


def test_mean_count_is_sixteen_f_over_f_clock(tmp_path):
    # at 1.8 V against 0 V the halves run at 36.4 and 4 MHz
    count_p, count_n = model.run(tmp_path, LINEAR, LINEAR, [(1.8, 0.0)] * 1010)
    assert count_p[10:].mean() == pytest.approx(16 * 36.4e6 / 100e6, abs=0.01)
    assert count_n[10:].mean() == pytest.approx(16 * 4.0e6 / 100e6, abs=0.01)


def test_full_scale_of_a_linear_model(tmp_path):
    assert model.full_scale(tmp_path, LINEAR, LINEAR) == pytest.approx(
        32 * 18e6 * 1.8 / 100e6, abs=0.02)


def test_a_stage_that_toggles_twice_is_not_counted(tmp_path):
    # 56.25 MHz gives 9 transitions a clock, so one stage toggles twice and
    # eight marks remain: seven stages once, one twice, and the count is 7.
    fast = [56.25e6, 0.0, 0.0, 0.0, 0.0]
    count_p, _ = model.run(tmp_path, fast, LINEAR, [(0.9, 0.9)] * 200)
    assert set(count_p[10:]) == {7}


def test_jitter_moves_the_counts_but_not_their_mean(tmp_path):
    rows = [(1.2, 0.6)] * 4010
    quiet, _ = model.run(tmp_path / "quiet", LINEAR, LINEAR, rows)
    noisy, _ = model.run(tmp_path / "noisy", LINEAR, LINEAR, rows, jitter=50e-12, seed=3)
    assert not np.array_equal(quiet, noisy)
    assert noisy[10:].mean() == pytest.approx(quiet[10:].mean(), abs=0.02)


def test_model_rejects_bad_inputs(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(tmp_path, LINEAR, LINEAR, [(0.9, np.nan)])
    with pytest.raises(model.ModelError):
        model.run(tmp_path, LINEAR[:3], LINEAR, [(0.9, 0.9)])


def test_band_density_of_white_noise():
    frequency = np.logspace(3, 10, 141)
    density = np.full_like(frequency, 2e-12)
    assert jitter.band_density(frequency, density) == pytest.approx(2e-12, rel=1e-9)


def test_band_density_carries_flicker_power():
    frequency = np.logspace(3, 10, 1401)
    density = np.sqrt(1e-20 / frequency)
    low, high = jitter.BAND
    expected = np.sqrt(1e-20 * np.log(high / low) / (high - low))
    assert jitter.band_density(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_band_density_needs_points_in_band():
    with pytest.raises(jitter.JitterError):
        jitter.band_density(np.array([1e7, 1e8]), np.array([1e-12, 1e-12]))


# ----------------------------------------------------------------------------
# Worse half
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"xp": 43.1, "xn": 41.7}, {"xp": 41.7, "xn": 43.1}])
def test_worse_half_in_both_orders(values):
    assert model.worse_half(values, ("xp", "xn"), max) == 43.1
    assert model.worse_half(values, ("xn", "xp"), min) == 41.7


def test_one_half_judges_itself():
    assert model.worse_half({"xp": -57.2}, ("xp",), max) == -57.2


@pytest.mark.parametrize("values", [
    {"xp": 43.1},
    {"xp": 43.1, "xn": float("nan")},
    {"xp": 43.1, "xn": "41.7"},
    {"xp": 43.1, "xn": None},
    {"xp": True, "xn": 41.7},
])
def test_missing_or_garbled_half_fails(values):
    with pytest.raises(model.ModelError):
        model.worse_half(values, ("xp", "xn"), max)


def test_worse_half_needs_a_direction():
    with pytest.raises(model.ModelError):
        model.worse_half({"xp": 1.0}, ("xp",), sum)
    with pytest.raises(model.ModelError):
        model.worse_half({}, (), max)

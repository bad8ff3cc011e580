# ----------------------------------------------------------------------------
# test_overrange.py  fold point and levels of the overrange bench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dunlin.measure import MeasureError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "overrange.py"
SPEC = importlib.util.spec_from_file_location("overrange", BENCH)
overrange = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(overrange)

LIMIT = 50e6


def line(levels, slope=40e6, offset=4e6):
    return offset + slope * np.asarray(levels, dtype=float)


# ----------------------------------------------------------------------------
# Fold point
# ----------------------------------------------------------------------------

def test_straight_line_gives_its_crossing():
    levels = [0.0, 0.9, 1.08, 1.26, 1.44]
    value, low, high = overrange.fold_point(levels, line(levels), LIMIT)
    assert value == pytest.approx(46e6 / 40e6)
    assert (low, high) == (1.08, 1.26)


def test_levels_in_either_order_give_one_answer():
    levels = [0.0, 0.9, 1.08, 1.26, 1.44, 1.14, 1.2]
    frequencies = line(levels)
    forward = overrange.fold_point(levels, frequencies, LIMIT)
    backward = overrange.fold_point(levels[::-1], frequencies[::-1], LIMIT)
    assert forward == backward
    assert forward[1:] == (1.14, 1.2)


def test_unequal_steps_interpolate_between_the_bracket():
    levels = [0.0, 1.8, 1.98]
    frequencies = [5e6, 40e6, 58e6]
    value, low, high = overrange.fold_point(levels, frequencies, LIMIT)
    assert value == pytest.approx(1.8 + 0.18 * 10 / 18)
    assert (low, high) == (1.8, 1.98)


def test_curve_is_read_at_its_first_crossing():
    levels = [0.0, 0.5, 1.0, 1.5, 2.0]
    frequencies = [10e6, 55e6, 45e6, 60e6, 70e6]
    assert overrange.fold_point(levels, frequencies, LIMIT)[1:] == (0.0, 0.5)


def test_level_exactly_at_the_limit_is_the_fold():
    levels = [0.0, 1.0, 1.2]
    frequencies = [5e6, 50e6, 60e6]
    assert overrange.fold_point(levels, frequencies, LIMIT) == (1.0, 0.0, 1.0)


def test_curve_under_the_limit_has_no_fold():
    levels = [0.0, 1.8, 1.98]
    assert overrange.fold_point(levels, [5e6, 40e6, 44e6], LIMIT) is None


@pytest.mark.parametrize("levels, frequencies", [
    ([0.0, 1.0], [5e6]),
    ([0.0], [5e6]),
    ([], []),
    ([0.0, 1.0, 1.0], [5e6, 40e6, 55e6]),
    ([0.0, 1.0, 1.5], [5e6, np.nan, 55e6]),
    ([0.0, 1.0, 1.5], [5e6, 40e6, np.inf]),
    ([0.0, 1.0, 1.5], [5e6, "40 MHz", 55e6]),
    ([0.0, None, 1.5], [5e6, 40e6, 55e6]),
    ([[0.0, 1.0]], [[5e6, 55e6]]),
])
def test_garbled_input_fails(levels, frequencies):
    with pytest.raises(MeasureError):
        overrange.fold_point(levels, frequencies, LIMIT)


def test_fold_below_the_lowest_level_fails():
    with pytest.raises(MeasureError, match="lowest level"):
        overrange.fold_point([0.0, 0.9], [52e6, 60e6], LIMIT)


def test_limit_must_be_a_frequency():
    with pytest.raises(MeasureError):
        overrange.fold_point([0.0, 0.9], [5e6, 60e6], float("nan"))


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def test_coarse_levels_reach_the_top_from_full_scale():
    assert overrange.coarse_levels(1.8) == [0.0, 1.8, 1.98]
    assert overrange.coarse_levels(0.9) == pytest.approx(
        [0.0, 0.9, 1.08, 1.26, 1.44, 1.62, 1.8, 1.98])


def test_fine_levels_split_the_bracket_into_equal_steps():
    assert overrange.fine_levels(1.26, 1.44) == pytest.approx([1.32, 1.38])
    levels = overrange.fine_levels(0.0, 0.9)
    steps = np.diff([0.0] + levels + [0.9])
    assert np.all(steps <= overrange.FINE + 1e-9)
    assert np.allclose(steps, steps[0])

# ----------------------------------------------------------------------------
# test_trim.py  trim code choice from per-code V-to-f curves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dunlin.measure import cosine_levels, harmonic_dbc
from dunlin.trim import TrimError, choose

LEVELS = cosine_levels(0, 1.8, 5)
FMAX   = 40e6
SPAN   = 22e6


def curve(f0, span, cubic):
    """V-to-f curve with a known third-order bow, in Hz."""
    x = LEVELS / 0.9 - 1
    return f0 + span * (x + 1) / 2 + cubic * (x ** 3 - x)


# ----------------------------------------------------------------------------
# Window and HD3
# ----------------------------------------------------------------------------

def test_lowest_hd3_inside_the_window_wins():
    curves = {
        0: curve(6e6, 33e6, 2e3),      # f(1.8 V) 39 MHz, quiet
        1: curve(6e6, 30e6, 40e3),     # inside, louder
        2: curve(6e6, 38e6, 0),        # f(1.8 V) 44 MHz, outside
        3: curve(6e6, 18e6, 0),        # span too small
    }
    assert choose(LEVELS, curves, fmax=FMAX, span=SPAN) == 0


@pytest.mark.parametrize("quiet, loud", [(1, 2), (2, 1)])
def test_choice_follows_the_curves_not_the_code_order(quiet, loud):
    curves = {0: curve(6e6, 45e6, 0), 3: curve(6e6, 10e6, 0),
              quiet: curve(6e6, 30e6, 1e3), loud: curve(6e6, 30e6, 30e3)}
    assert harmonic_dbc(LEVELS, curves[quiet], 0, 1.8, 3) < harmonic_dbc(LEVELS, curves[loud], 0, 1.8, 3)
    assert choose(LEVELS, curves, fmax=FMAX, span=SPAN) == quiet


def test_fmax_edge_is_inclusive_and_tight():
    inside = curve(8e6, 25e6, 1e3)
    assert choose(LEVELS, {2: inside}, fmax=inside[-1], span=SPAN) == 2
    with pytest.raises(TrimError):
        choose(LEVELS, {2: inside}, fmax=inside[-1] * 0.999, span=SPAN)


def test_falling_curve_is_never_chosen():
    rising = curve(6e6, 30e6, 20e3)
    folded = rising.copy()
    folded[-1], folded[-2] = folded[-2], folded[-1]
    assert choose(LEVELS, {0: folded, 1: rising}, fmax=FMAX, span=SPAN) == 1


def test_no_code_in_the_window_fails():
    curves = {code: curve(6e6, 10e6 + code * 1e6, 0) for code in range(4)}
    with pytest.raises(TrimError, match="no trim code"):
        choose(LEVELS, curves, fmax=FMAX, span=SPAN)

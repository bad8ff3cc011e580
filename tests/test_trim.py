# ----------------------------------------------------------------------------
# test_trim.py  trim code choice from f(0) and f(1.8 V) of each code
# ----------------------------------------------------------------------------

import pytest

from dunlin.trim import (SAMPLE_HALVES, TrimError, choose, code_steps, schedule, search_halves,
                         sweep_deck)

FMAX = 40e6
SPAN = 22e6


class Bottoms:
    """f(0) of each code, recording which codes were asked for."""

    def __init__(self, values):
        self.values = values
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return self.values[code]


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def test_lowest_code_inside_the_window_wins():
    tops = {0: 44e6, 1: 39e6, 2: 35e6, 3: 31e6}
    bottoms = Bottoms({0: 9e6, 1: 8e6, 2: 7e6, 3: 6e6})
    assert choose(tops, bottoms, fmax=FMAX, span=SPAN) == (1, (8e6, 39e6))
    assert bottoms.asked == [1]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_choice_follows_the_codes_not_the_dict_order(order):
    values = {0: 44e6, 1: 39e6, 2: 35e6, 3: 31e6}
    tops = {code: values[code] for code in order}
    bottoms = Bottoms({0: 9e6, 1: 8e6, 2: 7e6, 3: 6e6})
    assert choose(tops, bottoms, fmax=FMAX, span=SPAN)[0] == 1


def test_narrow_span_passes_to_the_next_code():
    tops = {0: 39e6, 1: 37e6, 2: 33e6}
    bottoms = Bottoms({0: 18e6, 1: 10e6, 2: 9e6})
    assert choose(tops, bottoms, fmax=FMAX, span=SPAN)[0] == 1
    assert bottoms.asked == [0, 1]


def test_edges_are_inclusive_and_tight():
    bottoms = Bottoms({2: 8e6})
    assert choose({2: 30e6}, bottoms, fmax=30e6, span=22e6)[0] == 2
    with pytest.raises(TrimError):
        choose({2: 30e6}, bottoms, fmax=30e6 * 0.999, span=SPAN)
    with pytest.raises(TrimError):
        choose({2: 30e6}, bottoms, fmax=FMAX, span=22e6 * 1.001)


def test_falling_curve_is_never_chosen():
    tops = {0: 20e6, 1: 38e6}
    bottoms = Bottoms({0: 45e6, 1: 8e6})
    assert choose(tops, bottoms, fmax=FMAX, span=10e6)[0] == 1


def test_no_code_in_the_window_fails():
    tops = {code: 20e6 + code * 1e6 for code in range(4)}
    bottoms = Bottoms({code: 6e6 for code in range(4)})
    with pytest.raises(TrimError, match="no trim code"):
        choose(tops, bottoms, fmax=FMAX, span=SPAN)


# ----------------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------------

def test_code_steps_set_both_bits_of_each_code():
    codes = [0, 1, 2, 3]
    rows = schedule([1.8] * 4)
    trim1, trim0 = code_steps(codes, 1.8, rows)
    for wave, bit in ((trim1, 1), (trim0, 0)):
        numbers = [float(value) for value in wave[4:-1].split()]
        times, values = numbers[0::2], numbers[1::2]
        for (start, measure_start, stop), code in zip(rows, codes):
            middle = (measure_start + stop) / 2
            index = max(i for i, time in enumerate(times) if time <= middle)
            assert values[index] == ((code >> bit) & 1) * 1.8


# ----------------------------------------------------------------------------
# Worse half
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_higher_half_at_full_scale_rejects_a_code(swap):
    pair = [38e6, 41e6][::-1] if swap else [38e6, 41e6]
    tops = {0: pair, 1: [36e6, 37e6]}
    bottoms = Bottoms({0: [8e6, 8e6], 1: [8e6, 8e6]})
    assert choose(tops, bottoms, fmax=FMAX, span=SPAN) == (1, (8e6, 37e6))
    assert bottoms.asked == [1]


@pytest.mark.parametrize("swap", [False, True])
def test_smaller_span_rejects_a_code(swap):
    pair = [19e6, 8e6][::-1] if swap else [19e6, 8e6]
    tops = {0: [39e6, 39e6], 1: [36e6, 37e6]}
    bottoms = Bottoms({0: pair, 1: [8e6, 9e6]})
    assert choose(tops, bottoms, fmax=FMAX, span=SPAN) == (1, (8e6, 37e6))
    assert bottoms.asked == [0, 1]


def test_worse_half_is_reported_when_no_code_fits():
    tops = {0: [39e6, 42e6]}
    with pytest.raises(TrimError, match="f\\(1.8 V\\) 42.00 MHz"):
        choose(tops, Bottoms({0: [8e6, 8e6]}), fmax=FMAX, span=SPAN)


@pytest.mark.parametrize("low", [[8e6], [8e6, float("nan")], ["8 MHz", 8e6], None])
def test_missing_or_garbled_half_fails(low):
    with pytest.raises(TrimError):
        choose({0: [39e6, 38e6]}, Bottoms({0: low}), fmax=FMAX, span=SPAN)


def test_halves_follow_the_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert search_halves() == ("xh",)
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    assert search_halves() == ("xp", "xn")
    assert search_halves("") == ("xh",)


def test_sample_search_draws_the_model_benchs_devices():
    rows = schedule([1.8])
    search = sweep_deck("header", "netlist", 1.8, [1.8], rows, [0], 27, "search", clocked=False,
                        trim_pwl=code_steps([0], 1.8, rows), halves=SAMPLE_HALVES)
    model = sweep_deck("header", "netlist", 1.8, [1.8], rows, [0], None, "halves", probes=True,
                       halves=SAMPLE_HALVES)

    def instances(deck):
        return [line.split()[0] for line in deck.splitlines() if line.startswith("x")]

    assert instances(search) == instances(model) == ["xref", "xp", "xn"]

# ----------------------------------------------------------------------------
# measure.py  ring frequency, FDC counts and static harmonics
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------------

def crossings(time, value, level=0.0, edge="rise"):
    """Linearly interpolated times at which value crosses level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite sample")

    below = value[:-1] < 0
    above = value[1:] >= 0
    if edge == "rise":
        index = np.nonzero(below & above)[0]
    elif edge == "fall":
        index = np.nonzero(~below & ~above)[0]
    else:
        raise MeasureError(f"unknown edge {edge}")

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def frequency(time, value, start, stop=None, min_periods=3):
    """Frequency over whole periods between the first and last rising crossing.

    Raises when fewer than min_periods whole periods lie in the window.
    """
    stop = np.inf if stop is None else stop
    edges = crossings(time, value)
    edges = edges[(edges >= start) & (edges <= stop)]
    periods = len(edges) - 1
    if periods < min_periods:
        raise MeasureError(
            f"{periods} whole periods between {start:.4g} s and {stop:.4g} s, "
            f"{min_periods} needed")
    return periods / (edges[-1] - edges[0])


def stage_frequency(time, stages, start, stop, min_periods=1):
    """Mean frequency over whole periods of every ring stage that has one.

    stages is a list of (o, ob) waveform pairs. Each stage's o - ob gives one
    frequency from its rising crossings and one from its falling crossings,
    each over whole periods between the first and last crossing in the
    window, and the mean is taken over those that hold min_periods. A
    period from one edge to the same edge of one stage is not biased by that
    stage's duty cycle. Raises when no stage and edge holds min_periods.
    """
    if len(stages) == 0:
        raise MeasureError("no ring stages")
    found = []
    for o, ob in stages:
        o = np.asarray(o, dtype=float)
        ob = np.asarray(ob, dtype=float)
        if o.shape != ob.shape:
            raise MeasureError("a stage's two nodes differ in length")
        difference = o - ob
        for edge in ("rise", "fall"):
            edges = crossings(time, difference, edge=edge)
            edges = edges[(edges >= start) & (edges <= stop)]
            if len(edges) - 1 >= min_periods:
                found.append((len(edges) - 1) / (edges[-1] - edges[0]))
    if not found:
        raise MeasureError(
            f"no stage holds {min_periods} whole periods between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(found))


def farthest(values, target):
    """Key of the value farthest from target, the first of equals."""
    if len(values) == 0:
        raise MeasureError("no values")
    for key, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"non-finite value {value!r} at {key!r}")
    return max(values, key=lambda key: abs(values[key] - target))


def duty_cycle(time, value, start, stop):
    """Fraction of [start, stop] during which value is positive.

    The high time is summed between interpolated crossings, so a window of
    whole periods gives the duty cycle exactly for a sampled waveform.
    """
    if not stop > start:
        raise MeasureError(f"empty window {start:.4g} s to {stop:.4g} s")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasureError("window outside the waveform")
    events = [(edge, True) for edge in crossings(time, value, edge="rise")] + \
             [(edge, False) for edge in crossings(time, value, edge="fall")]
    events = sorted(event for event in events if start < event[0] < stop)

    # The level before the first crossing is read from its direction, since a
    # window of whole periods starts on a crossing, where the sample is zero.
    if events:
        high = not events[0][1]
    else:
        high = np.interp((start + stop) / 2, time, value) >= 0
    last, total = start, 0.0
    for edge, rising in events:
        if high:
            total += edge - last
        high, last = rising, edge
    if high:
        total += stop - last
    return total / (stop - start)


# ----------------------------------------------------------------------------
# FDC marks
# ----------------------------------------------------------------------------

def sample_marks(time, marks, clock_edges, high, delay):
    """Logic level of each mark a fixed delay after each clock edge.

    marks is a list of waveforms, one per FDC cell. Returns an integer array
    of shape (clocks, cells). A sample between 20% and 80% of high is an
    undecided level and raises.
    """
    time = np.asarray(time, dtype=float)
    instants = np.asarray(clock_edges, dtype=float) + delay
    if len(instants) == 0:
        raise MeasureError("no clock edges")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("sampling instant outside the waveform")

    levels = np.empty((len(instants), len(marks)), dtype=int)
    for column, mark in enumerate(marks):
        sampled = np.interp(instants, time, np.asarray(mark, dtype=float))
        undecided = (sampled > 0.2 * high) & (sampled < 0.8 * high)
        if np.any(undecided):
            first = instants[np.argmax(undecided)]
            raise MeasureError(f"mark {column} undecided at {first:.4g} s")
        levels[:, column] = sampled >= 0.5 * high
    return levels


def counts(levels):
    """Marks set in each clock, summed over the cells of one half."""
    return np.asarray(levels).sum(axis=1)


# ----------------------------------------------------------------------------
# Static harmonics from cosine-spaced levels
# ----------------------------------------------------------------------------

def cosine_levels(low, high, number):
    """Chebyshev-Lobatto levels over [low, high], ascending, both ends included."""
    if number < 4:
        raise MeasureError("at least four levels are needed for a third harmonic")
    angle = np.pi * np.arange(number) / (number - 1)
    return np.sort((high + low) / 2 + (high - low) / 2 * np.cos(angle))


def harmonics(inputs, outputs, low, high, tolerance=1e-6):
    """Harmonic amplitudes of the output for a full-scale cosine input.

    inputs and outputs are the levels and the measured values, in any order.
    The levels must be the cosine-spaced set over [low, high]. With
    x = cos(theta), the curve's Chebyshev coefficient c_k is the amplitude of
    the k-th harmonic, and a DCT-I over the Lobatto nodes gives it exactly for
    a polynomial of degree below the number of levels.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1:
        raise MeasureError("levels and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError("non-finite level or value")

    number = len(inputs)
    expected = cosine_levels(low, high, number)
    order = np.argsort(inputs)
    if np.max(np.abs(inputs[order] - expected)) > tolerance * (high - low):
        raise MeasureError("levels are not the cosine-spaced set")

    # node k sits at theta = pi k / (n - 1), which is the descending order
    values = outputs[order][::-1]
    last = number - 1
    weights = np.ones(number)
    weights[0] = weights[-1] = 0.5
    k = np.arange(number)
    basis = np.cos(np.pi * np.outer(k, k) / last)
    coefficients = 2.0 / last * basis @ (weights * values)
    coefficients[0] /= 2
    coefficients[-1] /= 2
    return coefficients


def harmonic_dbc(inputs, outputs, low, high, order):
    """Level of one harmonic against the fundamental, in dBc."""
    coefficients = harmonics(inputs, outputs, low, high)
    if order >= len(coefficients) - 1:
        raise MeasureError(f"harmonic {order} needs more than {len(coefficients)} levels")
    if coefficients[1] == 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(abs(coefficients[order]) / abs(coefficients[1]))

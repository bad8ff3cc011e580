#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# finesweep.py  fine input sweep near clock ratios, model against transistors
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from dunlin import bench, measure, model, spice, trim

MODEL_LEVELS = 7           # cosine-spaced set of the model bench
FLOOR_SHARE  = 0.5         # of the search's f(0), to size the model's windows

# Ratios 16 f / f_clk, lowest first. A ratio below f(0) is skipped, and the
# lowest MAX_TARGETS of the others are swept.
RATIOS      = (1.0, 1.5, 2.0)
MAX_TARGETS = 2

# vt still drifts by tens of ppm of f for about a microsecond after a jump
# of 0.2 V, so a target's first level waits longer than a fine step.
FIRST_SETTLE   = 1.5e-6
SETTLE         = 120e-9
LOCATE_SETTLE  = 1.5e-6
LOCATE_WINDOW  = 1.5e-6
WINDOW         = 1.8e-6
MIN_PERIODS    = 10

# A lock of the width of the measured kickback shift (about 370 Hz) holds
# two or more levels at steps of STEP_HZ. Single ring periods vary by about
# 6 ps even with the clock held, which sets the window. SPAN_HZ either side
# of the located input covers a lock of a few kilohertz.
STEP_HZ = 150.0
SPAN_HZ = 1350.0

STAGES = 8


class FineSweepError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def schedule(settles, window):
    rows = []
    time = 0.0
    for settle in settles:
        rows.append((time, time + settle, time + settle + window))
        time += settle + window
    return rows


def exact(level):
    """Level as the deck's PWL writes it, which must keep whole microvolts."""
    written = float(f"{level:.6g}")
    if abs(written - level) > 1e-9:
        raise FineSweepError(f"level {level:.7f} V loses its microvolts in the deck")
    return written


def label(ratio):
    return f"r{ratio:.1f}".replace(".", "v")


def model_input(coefficients, target):
    """Input at which the polynomial gives target, on its rising part from 0 V."""
    grid = np.linspace(0.0, trim.FULL_SCALE, 18001)
    curve = model.frequency(coefficients, grid)
    if np.any(np.diff(curve) <= 0):
        raise FineSweepError("fitted curve does not rise over the input range")
    return float(np.interp(target, curve, grid))


def longest_run(mask):
    best = count = 0
    for value in mask:
        count = count + 1 if value else 0
        best = max(best, count)
    return best


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def stage_vectors():
    return [f"v(xh.{side}{stage})" for stage in range(STAGES) for side in ("o", "ob")]


def fitted_frequency(time, difference, start, stop):
    """Frequency from a straight line through the rising crossings' times."""
    edges = measure.crossings(time, difference)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < MIN_PERIODS + 1:
        raise FineSweepError(f"{len(edges) - 1} whole periods between {start:.4g} s and "
                             f"{stop:.4g} s, {MIN_PERIODS} needed")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return 1 / period


def ring_frequencies(folder, name, header, netlist, vdd, levels, rows, code, clocked=True):
    """Ring frequency at each level, the mean over the eight stages' fits.

    Every stage is kicked by its own latch, and a fit through all of a
    window's crossings leans less on its two ends than a count does.
    """
    vectors = stage_vectors()
    deck = trim.sweep_deck(header, netlist, vdd, levels, rows, [code], raw=name, clocked=clocked,
                           extra=vectors)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    spice.run_ngspice(path)
    table = spice.read_raw(folder / f"{name}_{code}.raw", names=vectors)
    time = table["time"]
    frequencies = []
    for level, (_, start, stop) in zip(levels, rows):
        stages = [fitted_frequency(time, table[f"v(xh.o{stage})"] - table[f"v(xh.ob{stage})"],
                                   start, stop) for stage in range(STAGES)]
        frequencies.append(np.mean(stages))
    return np.array(frequencies)


def run(folder, header, netlist, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    # trim code, at 27 C and 1.80 V
    code, (bottom, _) = trim.search(folder / "trim", header, netlist)
    figures["trim_code"] = code

    # model polynomial from the cosine levels, clock running
    levels = list(measure.cosine_levels(0, trim.FULL_SCALE, MODEL_LEVELS))
    results, _ = trim.half_sweep(folder / "model", header, netlist, vdd, levels, code,
                                 halves=("xh",), name="levels", floor=FLOOR_SHARE * bottom)
    measured = results["xh"][0]
    coefficients, residual = model.fit(levels, measured)
    figures["fit_error_pct"] = residual / (measured[-1] - measured[0]) * 100
    figures["f0_mhz"] = measured[0] / 1e6
    for power, value in enumerate(coefficients):
        figures[f"c{power}"] = value

    # targets inside the curve, lowest first
    targets = [ratio for ratio in RATIOS
               if measured[0] < ratio * model.CLOCK / model.COUNTS < measured[-1]][:MAX_TARGETS]
    if not targets:
        raise FineSweepError("no clock ratio lies inside the ring's range")
    frequencies = [ratio * model.CLOCK / model.COUNTS for ratio in targets]

    # Locate each target with the clock held. A running clock can pull the
    # ring onto the very ratio being located, which hides the input error.
    guesses = [exact(round(model_input(coefficients, target), 6)) for target in frequencies]
    rows = schedule([LOCATE_SETTLE] * len(guesses), LOCATE_WINDOW)
    located = ring_frequencies(folder, "locate", header, netlist, vdd, guesses, rows, code,
                               clocked=False)

    # fine steps around each located input, one transient
    groups = []
    for ratio, target, guess, found in zip(targets, frequencies, guesses, located):
        slope = model.slope(coefficients, guess)
        centre = round(guess + (target - found) / slope, 6)
        step_uv = max(1, round(STEP_HZ / slope * 1e6))
        half = int(np.ceil(SPAN_HZ / (step_uv * 1e-6 * slope)))
        fine = [exact(round(centre + k * step_uv * 1e-6, 6)) for k in range(-half, half + 1)]
        groups.append((ratio, target, guess, found, step_uv, fine))
        name = label(ratio)
        figures[f"target_mhz_{name}"] = target / 1e6
        figures[f"guess_v_{name}"] = guess
        figures[f"guess_hz_{name}"] = found
        figures[f"centre_v_{name}"] = centre
        figures[f"step_uv_{name}"] = step_uv
    levels = [level for group in groups for level in group[5]]
    settles = []
    for group in groups:
        settles += [FIRST_SETTLE] + [SETTLE] * (len(group[5]) - 1)
    rows = schedule(settles, WINDOW)
    swept = ring_frequencies(folder, "fine", header, netlist, vdd, levels, rows, code)
    figures["dwell_ns"] = (SETTLE + WINDOW) * 1e9

    # transistors against the model, per target
    start = 0
    worst = 0.0
    for ratio, target, _, _, step_uv, fine in groups:
        name = label(ratio)
        transistor = swept[start:start + len(fine)]
        start += len(fine)
        predicted = model.frequency(coefficients, np.array(fine))
        difference = transistor - predicted
        for index, (level, value, expected) in enumerate(zip(fine, transistor, predicted)):
            figures[f"input_v_{name}_{index:02d}"] = level
            figures[f"f_hz_{name}_{index:02d}"] = value
            figures[f"model_hz_{name}_{index:02d}"] = expected
            figures[f"diff_hz_{name}_{index:02d}"] = value - expected

        # slope change against the model's step, which a lock can take to zero
        steps = np.diff(transistor)
        model_step = (predicted[-1] - predicted[0]) / (len(fine) - 1)
        ppm = difference / predicted * 1e6
        figures[f"levels_{name}"] = len(fine)
        figures[f"step_hz_{name}"] = (transistor[-1] - transistor[0]) / (len(fine) - 1)
        figures[f"model_step_hz_{name}"] = model_step
        figures[f"min_step_hz_{name}"] = float(np.min(steps))
        figures[f"max_step_hz_{name}"] = float(np.max(steps))
        figures[f"slope_change_pct_{name}"] = float(np.max(np.abs(np.diff(steps)))) / model_step * 100
        figures[f"flat_steps_{name}"] = longest_run(steps <= 0)
        figures[f"worst_diff_ppm_{name}"] = float(ppm[np.argmax(np.abs(ppm))])
        figures[f"span_hz_{name}"] = transistor[-1] - transistor[0]
        if abs(figures[f"worst_diff_ppm_{name}"]) > abs(worst):
            worst = figures[f"worst_diff_ppm_{name}"]
    figures["worst_diff_ppm"] = worst
    figures["flat_steps"] = max(figures[f"flat_steps_{label(group[0])}"] for group in groups)
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("finesweep", lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd),
                        (FineSweepError, model.ModelError), digits=10))

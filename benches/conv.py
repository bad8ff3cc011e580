#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conv.py  whole-converter conversion of five DC levels
# ----------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

from dunlin import bench, measure, model, spice, stimulus, trim

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

PERIOD          = stimulus.PERIOD
FULL_SCALE      = stimulus.FULL_SCALE
COMMON_MODE     = stimulus.COMMON_MODE
INPUT_EDGE      = 1e-9
PREROLL         = 300e-9
LEVELS          = [-0.8, -0.4, 0.0, 0.4, 0.8]
CLOCKS          = 50         # per level
SETTLE          = 10         # first clocks of a level, dropped from its mean
MID_LEVEL       = 2
SAMPLE_AHEAD    = 0.25e-9    # marks are read this long before the next rising edge
STEP            = 0.2e-9     # largest time step
RELTOL          = 2e-3
FIT_LEVELS      = 7          # reduced-deck levels for the model's polynomial
FLOOR_SHARE     = 0.5        # of the search's f(0) at 27 C, to size the level windows

HALVES = ("p", "n")

# supply groups of the top cell, and the figure of each power part
PART_FIGURES = {
    "vdd_ref":    "power_reference_uw",
    "vdd_core_p": "power_tune_ring_p_uw",
    "vdd_fdc_p":  "power_fdc_p_uw",
    "vdd_core_n": "power_tune_ring_n_uw",
    "vdd_fdc_n":  "power_fdc_n_uw",
    "vdd_clk":    "power_clktree_uw",
    "inp":        "power_inp_uw",
    "inn":        "power_inn_uw",
}
SUPPLIES = [part for part in PART_FIGURES if part.startswith("vdd_")]
PINS = (SUPPLIES + ["0", "inp", "inn", "clk", "range_l", "trim1", "trim0"] +
        [f"q{half}{k}" for half in HALVES for k in range(8)])


class ConversionError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def mark_names():
    return [f"q{half}{k}" for half in HALVES for k in range(8)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def level_inputs():
    """Input waveforms of the five levels, the first held through the pre-roll."""
    inputs = {}
    for half, sign in (("p", 1), ("n", -1)):
        points = [(0, COMMON_MODE + sign * LEVELS[0] * FULL_SCALE / 2)]
        for index in range(1, len(LEVELS)):
            start = PREROLL + index * CLOCKS * PERIOD
            points.append((start, points[-1][1]))
            points.append((start + INPUT_EDGE, COMMON_MODE + sign * LEVELS[index] * FULL_SCALE / 2))
        inputs[half] = pwl(points)
    return inputs


def conversion_deck(header, netlist, vdd, code):
    stop = PREROLL + len(LEVELS) * CLOCKS * PERIOD + stimulus.CLOCK_DELAY + 1e-9
    trim1, trim0 = stimulus.code_levels(code, vdd)
    inputs = level_inputs()

    lines = [
        "conv whole converter, five DC levels",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{CELLS / "dunlin_core.spice"}"',
        f'.include "{CELLS / "dunlin_fdc.spice"}"',
        f'.include "{CELLS / "dunlin_half.spice"}"',
        f'.include "{CELLS / "dunlin_adc.spice"}"',
        "",
        *stimulus.sources(vdd, inputs["p"], inputs["n"], trim1=trim1, trim0=trim0),
        "",
        "* one ammeter a supply group",
    ] + [f"v{supply} vdd {supply} 0" for supply in SUPPLIES] + [
        "",
        "x_adc " + " ".join(PINS) + " dunlin_adc",
        "",
        "* back-end inputs on the marks, on the supply ahead of the ammeters",
    ]
    for mark in mark_names():
        lines.append(f"x_load_{mark} {mark} 0 0 vdd vdd load_{mark} sky130_fd_sc_hd__inv_1")

    lines += ["", "* rings started running, away from the latched o_k = ob_k states"]
    for half in HALVES:
        lines += trim.running_state(f"x_adc.x_{half}.")

    saves = ["v(clk)", "v(inp)", "v(inn)", "vinp#branch", "vinn#branch", "vclk#branch"] + \
            [f"v{supply}#branch" for supply in SUPPLIES] + \
            [f"v({mark})" for mark in mark_names()] + \
            [f"v(x_adc.clk{half})" for half in HALVES] + \
            [f"v(x_adc.x_{half}.{node}0)" for half in HALVES for node in ("o", "ob")]
    # A relative tolerance of 2e-3 saves a tenth of the Newton iterations and
    # moves the ring periods by under 0.05% against the default.
    lines += [
        "",
        f".option reltol={RELTOL:g}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"tran {STEP:.6g} {stop:.6g}",
        "write conv.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def average(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ConversionError(f"averaging window {start:.4g} s to {stop:.4g} s outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start)


def rising_edges(table, vdd, expected):
    edges = measure.crossings(table["time"], table["v(clk)"], level=vdd / 2, edge="rise")
    if len(edges) != expected:
        raise ConversionError(f"{len(edges)} rising clock edges, {expected} expected")
    return edges


def convert(table, vdd):
    """Mean difference count and ring frequencies of each level.

    Fails when a stage did not toggle in a level's first clocks.
    """
    time = table["time"]
    edges = rising_edges(table, vdd, round(PREROLL / PERIOD) + len(LEVELS) * CLOCKS + 1)
    marks = [table[f"v({mark})"] for mark in mark_names()]
    levels = measure.sample_marks(time, marks, edges[1:], vdd, -SAMPLE_AHEAD)
    opens = edges[:-1]

    results = []
    for index in range(len(LEVELS)):
        start = PREROLL + index * CLOCKS * PERIOD
        clocks = np.nonzero((opens >= start) & (opens < start + CLOCKS * PERIOD))[0]
        if len(clocks) != CLOCKS:
            raise ConversionError(f"level {index + 1} holds {len(clocks)} clocks, {CLOCKS} expected")

        first = levels[clocks[:SETTLE]]
        silent = [mark_names()[column] for column in np.nonzero(first.sum(axis=0) == 0)[0]]
        if silent:
            raise ConversionError(
                f"level {index + 1}: no mark on {' '.join(silent)} in its first {SETTLE} clocks")

        kept = clocks[SETTLE:]
        window = (edges[kept[0]], edges[kept[-1] + 1])
        positive = measure.counts(levels[kept, :8])
        negative = measure.counts(levels[kept, 8:])
        rings = {}
        for half in HALVES:
            wave = table[f"v(x_adc.x_{half}.o0)"] - table[f"v(x_adc.x_{half}.ob0)"]
            try:
                rings[half] = measure.frequency(time, wave, *window, min_periods=1)
            except measure.MeasureError:
                rings[half] = None
        results.append({"mean": float(np.mean(positive - negative)), "window": window,
                        "rings": rings})
    return results


def pulse_shape(time, wave, vdd, start):
    """Duty cycle in percent, and mean 10-90% rise and fall times, after start."""
    # The run stops 1 ns after the last rising edge at the clock pin, which
    # reaches the FDC pins through the tree too late to be whole at slow_cold.
    def after(values):
        return values[(values > start) & (values < time[-1] - PERIOD / 2)]

    rises = after(measure.crossings(time, wave, vdd / 2, "rise"))
    falls = after(measure.crossings(time, wave, vdd / 2, "fall"))
    if len(rises) < 3 or len(falls) < 3:
        raise ConversionError("clock pin has fewer than three edges")
    falls = falls[falls > rises[0]]
    cycles = min(len(rises) - 1, len(falls))
    duty = 100 * np.mean((falls[:cycles] - rises[:cycles]) / np.diff(rises)[:cycles])

    def transition(edge, first, last):
        starts = measure.crossings(time, wave, first * vdd, edge)
        ends = measure.crossings(time, wave, last * vdd, edge)
        middles = rises if edge == "rise" else falls
        spans = []
        for middle in middles:
            before = starts[starts < middle]
            beyond = ends[ends > middle]
            if len(before) == 0 or len(beyond) == 0:
                raise ConversionError(f"clock pin edge at {middle:.4g} s is not whole")
            spans.append(beyond[0] - before[-1])
        return float(np.mean(spans))

    return duty, transition("rise", 0.1, 0.9), transition("fall", 0.9, 0.1)


def pin_power(table, half, start, stop):
    """Power into an input pin, at its magnitude."""
    time = table["time"]
    power = table[f"v(in{half})"] * -table[f"i(vin{half})"]
    return abs(average(time, power, start, stop))


def power_parts(table, vdd, supplies, window):
    start, stop = window
    # each ammeter carries its group's supply current from + to -
    parts = {supply: vdd * average(table["time"], table[f"i(v{supply})"], start, stop)
             for supply in supplies}
    for half in HALVES:
        parts[f"in{half}"] = pin_power(table, half, start, stop)
    return parts


def input_resistance(table, results):
    """Least input resistance of inp and inn, from the lowest to the highest level."""
    time = table["time"]
    least = np.inf
    for half in HALVES:
        points = []
        for index in (0, len(LEVELS) - 1):
            start, stop = results[index]["window"]
            points.append((average(time, table[f"v(in{half})"], start, stop),
                           average(time, -table[f"i(vin{half})"], start, stop)))
        (low_volts, low_amps), (high_volts, high_amps) = points
        least = min(least, (high_volts - low_volts) / (high_amps - low_amps))
    return least


def clock_load(table, vdd, window):
    """Charge that the clock pin draws a cycle, as a capacitance at vdd."""
    start, stop = window
    time = table["time"]
    inside = (time > start) & (time < stop)
    t = time[inside]
    current = np.clip(-table["i(vclk)"][inside], 0, None)
    cycles = round((stop - start) / PERIOD)
    return np.sum((current[1:] + current[:-1]) / 2 * np.diff(t)) / cycles / vdd


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def run(folder, header, netlist, vdd, search=None):
    folder = Path(folder)
    search = search or trim.search
    figures = {}

    # trim code
    code, (bottom, _) = search(folder / "trim", header, netlist)
    if code not in range(4):
        raise ConversionError(f"trim search returned code {code}")
    figures["trim_code"] = code
    searched = cpu_minutes()
    print(f"conv: trim code {code}, search {searched:.1f} CPU minutes", file=sys.stderr)

    # five levels
    deck = folder / "conv.sp"
    deck.write_text(conversion_deck(header, netlist, vdd, code))
    spice.run_ngspice(deck)
    vectors = ["v(clk)", "i(vinp)", "i(vinn)", "i(vclk)", "v(inp)", "v(inn)"] + \
              [f"i(v{supply})" for supply in SUPPLIES] + \
              [f"v({mark})" for mark in mark_names()] + \
              [f"v(x_adc.clk{half})" for half in HALVES] + \
              [f"v(x_adc.x_{half}.{node}0)" for half in HALVES for node in ("o", "ob")]
    table = spice.read_raw(folder / "conv.raw", names=vectors)
    print(f"conv: conversion {cpu_minutes() - searched:.1f} CPU minutes", file=sys.stderr)

    results = convert(table, vdd)
    means = [result["mean"] for result in results]
    for index, result in enumerate(results):
        figures[f"mean_level{index + 1}"] = result["mean"]
        rings = result["rings"]
        if None in rings.values():
            print(f"conv: level {index + 1} mean {result['mean']:+.3f}, "
                  "a ring is too slow for a whole period in the window", file=sys.stderr)
            continue
        expected = 16 * (rings["p"] - rings["n"]) * PERIOD
        print(f"conv: level {index + 1} mean {result['mean']:+.3f}, rings "
              f"{rings['p'] / 1e6:.3f} and {rings['n'] / 1e6:.3f} MHz, "
              f"16 df/f_clk {expected:+.3f}", file=sys.stderr)
    figures["min_step"] = float(np.min(np.diff(means)))

    # model against the transistors, with a polynomial fitted at this corner
    converted = cpu_minutes()
    levels = list(measure.cosine_levels(0, FULL_SCALE, FIT_LEVELS))
    fitted, _ = trim.half_sweep(folder / "vtof", header, netlist, vdd, levels, code,
                                floor=FLOOR_SHARE * bottom)
    coefficients, residual = model.fit(levels, fitted["xh"][0])
    print(f"conv: polynomial fit {cpu_minutes() - converted:.1f} CPU minutes, "
          f"worst residual {residual / 1e3:.1f} kHz", file=sys.stderr)
    modelled = model.level_means(folder / "model", coefficients, coefficients, LEVELS, CLOCKS, SETTLE,
                                 code=code, vdd=vdd)
    full = model.full_scale(folder / "full_scale", coefficients, coefficients, code=code, vdd=vdd)
    errors = np.abs(modelled - np.array(means)) / full * 100
    for index, value in enumerate(modelled):
        figures[f"model_level{index + 1}"] = value
    figures["model_full_scale"] = full
    figures["model_error_pct"] = float(np.max(errors))

    # power at mid-scale, by supply group and input pin
    parts = power_parts(table, vdd, SUPPLIES, results[MID_LEVEL]["window"])
    figures["power_uw"] = sum(parts.values()) * 1e6
    for part, value in parts.items():
        figures[PART_FIGURES[part]] = value * 1e6

    # Clock at the FDC pins, the branch farther from 50% duty and the slower
    # edges. These are read on the conversion run's own time points, so they
    # are coarser than a run of the tree alone.
    shapes = [pulse_shape(table["time"], table[f"v(x_adc.clk{half})"], vdd, PREROLL)
              for half in HALVES]
    figures["clock_duty_pct"] = max((shape[0] for shape in shapes), key=lambda duty: abs(duty - 50))
    figures["clock_rise_ps"] = max(shape[1] for shape in shapes) * 1e12
    figures["clock_fall_ps"] = max(shape[2] for shape in shapes) * 1e12

    # pin loads, for the pin table
    figures["rin_kohm"] = input_resistance(table, results) / 1e3
    figures["clk_load_ff"] = clock_load(table, vdd, results[MID_LEVEL]["window"]) * 1e15
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("conv", lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd),
                        (ConversionError, model.ModelError)))

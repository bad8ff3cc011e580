#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conv.py  whole-converter conversion of five DC levels
# ----------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

from dunlin import bench, measure, model, spice, trim

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

PERIOD          = 10e-9
CLOCK_DELAY     = 2e-9       # first rising edge, so that levels start between edges
CLOCK_EDGE      = 150e-12
CLOCK_OHM       = 50
INPUT_OHM       = 200
INPUT_EDGE      = 1e-9
STATIC_OHM      = 1e3
PREROLL         = 300e-9
LEVELS          = [-0.8, -0.4, 0.0, 0.4, 0.8]
FULL_SCALE      = 1.8
COMMON_MODE     = 0.9
CLOCKS          = 50         # per level
SETTLE          = 10         # first clocks of a level, dropped from its mean
MID_LEVEL       = 2
SAMPLE_AHEAD    = 0.25e-9    # marks are read this long before the next rising edge
RING_HIGH       = 1.0        # .ic level of a high ring node, near the ring's supply
STEP            = 0.2e-9     # largest time step
RELTOL          = 2e-3
FIT_LEVELS      = 7          # reduced-deck levels for the model's polynomial
FLOOR_SHARE     = 0.5        # of the search's f(0) at 27 C, to size the level windows

HALVES = ("p", "n")

# supply groups of the split top cell, and the figure of each power part
PART_FIGURES = {
    "vdd_tune_p": "power_tune_ring_p_uw",
    "vdd_fdc_p":  "power_fdc_p_uw",
    "vdd_tune_n": "power_tune_ring_n_uw",
    "vdd_fdc_n":  "power_fdc_n_uw",
    "vdd_clk":    "power_clktree_uw",
    "inp":        "power_inp_uw",
    "inn":        "power_inn_uw",
}


class ConversionError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ConversionError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_supply(text, cell, name, route):
    """Copy of subcircuit cell whose vdd is split into one port per group.

    route(instance, subcircuit, nodes) gives the subcircuit to instantiate
    and the nets that replace vdd on that line. Devices are routed with
    subcircuit None. Returns the new subcircuit's text and its ports, with
    the group supplies in place of vdd in the order they first appear.
    """
    body = None
    ports = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1].lower() == cell:
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            body = []
        elif body is not None and keyword.startswith(".ends"):
            break
        elif body is not None:
            body.append(tokens)
    if body is None:
        raise ConversionError(f"no subcircuit {cell}")
    if "vdd" not in ports:
        raise ConversionError(f"{cell} has no vdd port")

    supplies = []
    lines = []
    for tokens in body:
        if tokens[0].startswith("."):
            raise ConversionError(f"{cell}: unexpected '{tokens[0]}' inside the subcircuit")
        nodes = [token for token in tokens[1:] if "=" not in token]
        params = [token for token in tokens[1:] if "=" in token]
        if tokens[0][0].lower() == "x":
            connected, subcircuit = nodes[:-1], nodes[-1]
            used, nets = route(tokens[0].lower(), subcircuit.lower(), [n.lower() for n in connected])
        else:
            connected, subcircuit = nodes, None
            used, nets = route(tokens[0].lower(), None, [n.lower() for n in connected])

        hits = [node.lower() for node in connected].count("vdd")
        if hits and len(nets) > 1 and hits != 1:
            raise ConversionError(f"{cell}: {tokens[0]} has vdd on {hits} pins, cannot split it")
        rewired = []
        for node in connected:
            rewired += nets if node.lower() == "vdd" else [node]
        if hits:
            supplies += [net for net in nets if net not in supplies]
        tail = [used or subcircuit] if subcircuit else []
        lines.append(" ".join([tokens[0]] + rewired + tail + params))

    index = ports.index("vdd")
    ports = ports[:index] + supplies + ports[index + 1:]
    text = "\n".join([f".subckt {name} " + " ".join(ports)] + lines + [f".ends {name}"])
    return text, ports


def split_top():
    """dunlin_adc and dunlin_half with one supply per block group."""
    half_text, half_ports = split_supply(
        (CELLS / "dunlin_half.spice").read_text(), "dunlin_half", "dunlin_half_split",
        lambda instance, cell, nodes: (None, ["vdd_fdc" if cell == "dunlin_fdc" else "vdd_tune"]))
    groups = [port for port in half_ports if port.startswith("vdd_")]

    def route(instance, cell, nodes):
        if cell == "dunlin_half":
            halves = [half for half in HALVES if f"in{half}" in nodes]
            if len(halves) != 1:
                raise ConversionError(f"dunlin_adc: {instance} is on neither input alone")
            return "dunlin_half_split", [f"{group}_{halves[0]}" for group in groups]
        if cell == "dunlin_clktree":
            return None, ["vdd_clk"]
        raise ConversionError(f"dunlin_adc: {instance} ({cell or 'device'}) belongs to no supply group")

    top_text, top_ports = split_supply(
        (CELLS / "dunlin_adc.spice").read_text(), "dunlin_adc", "dunlin_adc_split", route)
    supplies = [port for port in top_ports if port.startswith("vdd_")]
    if sorted(supplies) != sorted(part for part in PART_FIGURES if part.startswith("vdd_")):
        raise ConversionError(f"split top cell has supplies {' '.join(supplies)}")
    return half_text + "\n\n" + top_text, top_ports, supplies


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
    top, ports, supplies = split_top()
    stop = PREROLL + len(LEVELS) * CLOCKS * PERIOD + CLOCK_DELAY + 1e-9
    high = PERIOD / 2 - CLOCK_EDGE
    trim1, trim0 = (code >> 1) & 1, code & 1
    inputs = level_inputs()
    nets = {port: port for port in ports}
    nets["vss"] = "0"

    lines = [
        "conv whole converter, five DC levels",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{CELLS / "dunlin_fdc.spice"}"',
        "",
        "* top cell with one supply per block group",
        top,
        "",
        "* supplies, the back-end's apart",
    ] + [f"v{supply} {supply} 0 {vdd}" for supply in supplies + ["vdd_load"]] + [
        "",
        "* inputs",
        f"vinp inp_source 0 {inputs['p']}",
        f"rinp inp_source inp {INPUT_OHM}",
        f"vinn inn_source 0 {inputs['n']}",
        f"rinn inn_source inn {INPUT_OHM}",
        "",
        "* clock",
        f"vclk clk_source 0 pulse(0 {vdd} {CLOCK_DELAY:.6g} {CLOCK_EDGE:.6g} "
        f"{CLOCK_EDGE:.6g} {high:.6g} {PERIOD:.6g})",
        f"rclk clk_source clk {CLOCK_OHM}",
        "",
        "* static pins, range H",
        "vrange range_source 0 0",
        f"rrange range_source range_l {STATIC_OHM}",
        f"vtrim1 trim1_source 0 {trim1 * vdd}",
        f"rtrim1 trim1_source trim1 {STATIC_OHM}",
        f"vtrim0 trim0_source 0 {trim0 * vdd}",
        f"rtrim0 trim0_source trim0 {STATIC_OHM}",
        "",
        "x_adc " + " ".join(nets[port] for port in ports) + " dunlin_adc_split",
        "",
        "* back-end inputs on the marks",
    ]
    for mark in mark_names():
        lines.append(f"x_load_{mark} {mark} 0 0 vdd_load vdd_load load_{mark} sky130_fd_sc_hd__inv_1")

    lines += ["", "* rings started running, away from the latched o_k = ob_k states"]
    for half in HALVES:
        for k in range(8):
            level = RING_HIGH if k % 2 == 0 else 0.0
            lines.append(f".ic v(x_adc.x_{half}.o{k})={level} v(x_adc.x_{half}.ob{k})={RING_HIGH - level}")

    saves = ["v(clk)", "v(inp)", "v(inn)", "vinp#branch", "vinn#branch"] + \
            [f"v{supply}#branch" for supply in supplies] + \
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
    return "\n".join(lines) + "\n", supplies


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
    def after(values):
        return values[values > start]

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
    parts = {supply: vdd * -average(table["time"], table[f"i(v{supply})"], start, stop)
             for supply in supplies}
    for half in HALVES:
        parts[f"in{half}"] = pin_power(table, half, start, stop)
    return parts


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
    text, supplies = conversion_deck(header, netlist, vdd, code)
    deck = folder / "conv.sp"
    deck.write_text(text)
    spice.run_ngspice(deck)
    vectors = ["v(clk)", "i(vinp)", "i(vinn)", "v(inp)", "v(inn)"] + \
              [f"i(v{supply})" for supply in supplies] + \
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
    modelled = model.level_means(folder / "model", coefficients, coefficients, LEVELS, CLOCKS, SETTLE)
    full = model.full_scale(folder / "full_scale", coefficients, coefficients)
    errors = np.abs(modelled - np.array(means)) / full * 100
    for index, value in enumerate(modelled):
        figures[f"model_level{index + 1}"] = value
    figures["model_full_scale"] = full
    figures["model_error_pct"] = float(np.max(errors))

    # power at mid-scale, by supply group and input pin
    parts = power_parts(table, vdd, supplies, results[MID_LEVEL]["window"])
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
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("conv", lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd),
                        (ConversionError, model.ModelError)))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conv.py  whole-converter conversion of five DC levels
# ----------------------------------------------------------------------------

import os
import resource
import sys
from pathlib import Path

import numpy as np

from dunlin import measure, spice, trim

ROOT = Path(__file__).resolve().parents[1]
CELL_FILES = [ROOT / "cells" / name for name in
              ("dunlin_fdc.spice", "dunlin_half.spice", "dunlin_adc.spice")]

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

# power parts run at mid-scale
PARTS_SETTLE    = 15
PARTS_CLOCKS    = 20
PARTS_TOLERANCE = 0.03

HALVES = ("p", "n")

PART_FIGURES = {
    "vdd_tune_p": "power_tune_ring_p_uw",
    "vdd_tune_n": "power_tune_ring_n_uw",
    "vdd_fdc_p":  "power_fdc_p_uw",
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


def split_supply(text, cell, name, supply_of):
    """Copy of subcircuit cell whose vdd is split into one port per group.

    supply_of(subcircuit) names the supply net of an instance of that
    subcircuit. Returns the new subcircuit's text and its ports.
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
            supply = supply_of(nodes[-1].lower())
            connected = nodes[:-1]
        else:
            supply = supply_of(None)
            connected = nodes
        if "vdd" in (node.lower() for node in connected):
            nodes = [supply if node.lower() == "vdd" else node for node in connected] + nodes[len(connected):]
            if supply not in supplies:
                supplies.append(supply)
        lines.append(" ".join([tokens[0]] + nodes + params))

    index = ports.index("vdd")
    ports = ports[:index] + supplies + ports[index + 1:]
    text = "\n".join([f".subckt {name} " + " ".join(ports)] + lines + [f".ends {name}"])
    return text, ports


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def source_lines(vdd, code, inputs):
    """Supply-independent stimulus: inputs, clock and static pins."""
    high = PERIOD / 2 - CLOCK_EDGE
    trim1, trim0 = (code >> 1) & 1, code & 1
    lines = [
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
    ]
    return lines


def mark_names():
    return [f"q{half}{k}" for half in HALVES for k in range(8)]


def load_lines(supply):
    lines = ["* back-end inputs on the marks"]
    for mark in mark_names():
        lines.append(f"x_load_{mark} {mark} 0 0 {supply} {supply} load_{mark} sky130_fd_sc_hd__inv_1")
    return lines


def running_start(prefix):
    """.ic of a running ring in each half, away from the latched o_k = ob_k states."""
    lines = ["* rings started running"]
    for half in HALVES:
        for k in range(8):
            high = RING_HIGH if k % 2 == 0 else 0.0
            lines.append(f".ic v({prefix}x_{half}.o{k})={high} v({prefix}x_{half}.ob{k})={RING_HIGH - high}")
    return lines


def control_lines(saves, stop, raw):
    return [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"tran {STEP:.6g} {stop:.6g}",
        f"write {raw}",
        ".endc",
        ".end",
    ]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def level_inputs(vdd):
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


def includes(header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"'] + \
           [f'.include "{path}"' for path in CELL_FILES]


def conversion_deck(header, netlist, vdd, code):
    stop = PREROLL + len(LEVELS) * CLOCKS * PERIOD + CLOCK_DELAY + 1e-9
    ports = "vdd 0 inp inn clk range_l trim1 trim0 " + " ".join(mark_names())
    saves = ["v(clk)", "v(inp)", "v(inn)", "vdd#branch", "vinp#branch", "vinn#branch"] + \
            [f"v({mark})" for mark in mark_names()]
    lines = ["conv whole converter, five DC levels"] + includes(header, netlist) + [
        "",
        "* supplies, the back-end's apart",
        f"vdd vdd 0 {vdd}",
        f"vvdd_load vdd_load 0 {vdd}",
        "",
    ] + source_lines(vdd, code, level_inputs(vdd)) + [
        "",
        f"x_adc {ports} dunlin_adc",
        "",
    ] + load_lines("vdd_load") + [""] + running_start("x_adc.") + [""] + \
        control_lines(saves, stop, "conv.raw")
    return "\n".join(lines) + "\n"


def parts_deck(header, netlist, vdd, code):
    """Mid-scale run of the same blocks, each group on a supply of its own."""
    half_text = (ROOT / "cells" / "dunlin_half.spice").read_text()
    parts, ports = split_supply(
        half_text, "dunlin_half", "dunlin_half_parts",
        lambda cell: "vdd_fdc" if cell == "dunlin_fdc" else "vdd_tune")

    supplies = []
    instances = []
    for half in HALVES:
        nets = {"vin": f"in{half}", "clk": f"clk{half}", "vss": "0",
                "range_l": "range_l", "trim1": "trim1", "trim0": "trim0",
                "vdd_tune": f"vdd_tune_{half}", "vdd_fdc": f"vdd_fdc_{half}"}
        nets.update({f"q{k}": f"q{half}{k}" for k in range(8)})
        unknown = [port for port in ports if port not in nets]
        if unknown:
            raise ConversionError(f"dunlin_half has unexpected ports {' '.join(unknown)}")
        instances.append(f"x_{half} " + " ".join(nets[port] for port in ports) + " dunlin_half_parts")
        supplies += [f"vdd_tune_{half}", f"vdd_fdc_{half}"]
    instances.append("x_clk clk clkp clkn vdd_clk 0 dunlin_clktree")
    supplies += ["vdd_clk", "vdd_load"]

    stop = CLOCK_DELAY + (PARTS_SETTLE + PARTS_CLOCKS) * PERIOD + 1e-9
    mid = {half: f"dc {COMMON_MODE}" for half in HALVES}
    saves = ["v(clk)", "v(inp)", "v(inn)", "vinp#branch", "vinn#branch"] + \
            [f"v{supply}#branch" for supply in supplies]
    lines = ["conv power parts at mid-scale"] + includes(header, netlist) + [
        "",
        parts,
        "",
        "* supplies",
    ] + [f"v{supply} {supply} 0 {vdd}" for supply in supplies] + [""] + \
        source_lines(vdd, code, mid) + [""] + instances + [""] + \
        load_lines("vdd_load") + [""] + running_start("") + [""] + \
        control_lines(saves, stop, "parts.raw")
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
    """Mean difference count of each level, with the toggle check of every stage."""
    time = table["time"]
    edges = rising_edges(table, vdd, round(PREROLL / PERIOD) + len(LEVELS) * CLOCKS + 1)
    marks = [table[f"v({mark})"] for mark in mark_names()]
    levels = measure.sample_marks(time, marks, edges[1:], vdd, -SAMPLE_AHEAD)
    opens = edges[:-1]

    means = []
    windows = []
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
        positive = measure.counts(levels[kept, :8])
        negative = measure.counts(levels[kept, 8:])
        means.append(float(np.mean(positive - negative)))
        windows.append((edges[kept[0]], edges[kept[-1] + 1]))
    return means, windows


def pin_power(table, half, start, stop):
    """Power into an input pin, at its magnitude."""
    time = table["time"]
    power = table[f"v(in{half})"] * -table[f"i(vin{half})"]
    return abs(average(time, power, start, stop))


def main_power(table, vdd, window):
    start, stop = window
    supply = vdd * -average(table["time"], table["i(vdd)"], start, stop)
    return supply + sum(pin_power(table, half, start, stop) for half in HALVES)


def parts_power(table, vdd, supplies):
    edges = rising_edges(table, vdd, PARTS_SETTLE + PARTS_CLOCKS + 1)
    start, stop = edges[PARTS_SETTLE], edges[PARTS_SETTLE + PARTS_CLOCKS]
    parts = {}
    for supply in supplies:
        if supply == "vdd_load":
            continue
        parts[supply] = vdd * -average(table["time"], table[f"i(v{supply})"], start, stop)
    for half in HALVES:
        parts[f"in{half}"] = pin_power(table, half, start, stop)
    return parts


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def simulate(folder, name, text, vectors):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spice.run_ngspice(deck)
    return spice.read_raw(folder / f"{name}.raw", names=vectors)


def run(folder, header, netlist, vdd, search=None):
    folder = Path(folder)
    search = search or trim.search
    figures = {}

    # trim code
    code, _ = search(folder / "trim", header, netlist)
    if code not in range(4):
        raise ConversionError(f"trim search returned code {code}")
    print(f"conv: trim code {code}", file=sys.stderr)
    figures["trim_code"] = code

    # five levels
    table = simulate(folder, "conv", conversion_deck(header, netlist, vdd, code),
                     ["v(clk)", "i(vdd)"] + [f"v({mark})" for mark in mark_names()])
    means, windows = convert(table, vdd)
    for index, mean in enumerate(means):
        figures[f"mean_level{index + 1}"] = mean
    figures["min_step"] = float(np.min(np.diff(means)))

    # power at mid-scale, and its parts
    total = main_power(table, vdd, windows[MID_LEVEL])
    text, supplies = parts_deck(header, netlist, vdd, code)
    parts = parts_power(simulate(folder, "parts", text, ["v(clk)"]), vdd, supplies)
    if abs(sum(parts.values()) - total) > PARTS_TOLERANCE * total:
        raise ConversionError(
            f"power parts add to {sum(parts.values()) * 1e6:.1f} uW, "
            f"the whole converter draws {total * 1e6:.1f} uW")
    figures["power_uw"] = total * 1e6
    for part, value in parts.items():
        figures[PART_FIGURES[part]] = value * 1e6
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = run(folder, header, netlist, vdd)
    except (ConversionError, trim.TrimError, measure.MeasureError, spice.SpiceError) as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"conv: {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

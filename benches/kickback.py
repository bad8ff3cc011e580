#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kickback.py  ring frequency shift from latch kickback
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from dunlin import bench, measure, spice, trim

LEVELS      = 9           # cosine-spaced set of the V-to-f bench
LOWEST      = 3
PERIODS     = 14          # ring periods in each measurement window
MIN_PERIODS = 10
FIRST_SETTLE = 400e-9
SETTLE       = 250e-9

# Windows are sized from the search's 27 C frequencies. The slow process at
# -40 C and 1.62 V runs about 0.7 times as fast, so 0.55 leaves margin and
# MIN_PERIODS is still checked on the measured edges.
SLOW_FACTOR = 0.55


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def expected_frequencies(levels, search_frequencies):
    return SLOW_FACTOR * np.interp(levels, [0, trim.FULL_SCALE], search_frequencies)


def schedule(levels, expected):
    rows = []
    time = 0.0
    for index, frequency in enumerate(expected):
        settle = FIRST_SETTLE if index == 0 else SETTLE
        window = round(PERIODS / frequency * 1e9) * 1e-9
        rows.append((time, time + settle, time + settle + window))
        time += settle + window
    return rows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_case(folder, name, header, netlist, vdd, levels, rows, code, clocked):
    deck = trim.sweep_deck(header, netlist, vdd, levels, rows, [code], raw=name, probes=True,
                           clocked=clocked)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    spice.run_ngspice(path)

    table = spice.read_raw(folder / f"{name}_{code}.raw", names=trim.saved_vectors(True, ()))
    frequencies = trim.level_frequencies(table, levels, rows, MIN_PERIODS)
    current, _ = trim.level_operating_points(table, levels, rows)
    return frequencies, current


def run(folder, header, netlist, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # trim code, at 27 C and 1.80 V
    code, search_frequencies = trim.search(folder / "trim", header, netlist)

    # lowest levels, clock running and clock held high
    levels = [float(level) for level in measure.cosine_levels(0, trim.FULL_SCALE, LEVELS)[:LOWEST]]
    rows = schedule(levels, expected_frequencies(levels, search_frequencies))
    clocked, current = run_case(folder, "clocked", header, netlist, vdd, levels, rows, code, True)
    held, _ = run_case(folder, "held", header, netlist, vdd, levels, rows, code, False)

    figures = {}
    shifts = (clocked - held) / held
    for index, level in enumerate(levels):
        label = f"{level:.3f}".replace(".", "v")
        figures[f"f_clocked_mhz_{label}"] = clocked[index] / 1e6
        figures[f"f_unclocked_mhz_{label}"] = held[index] / 1e6
        figures[f"shift_ppm_{label}"] = shifts[index] * 1e6
        figures[f"shift_khz_{label}"] = (clocked[index] - held[index]) / 1e3
        figures[f"node_charge_fc_{label}"] = current[index] / clocked[index] / 16 * 1e15
    worst = int(np.argmax(np.abs(shifts)))
    figures["worst_shift_ppm"] = shifts[worst] * 1e6
    figures["worst_shift_khz"] = (clocked[worst] - held[worst]) / 1e3
    figures["trim_code"] = code
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("kickback", lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd)))

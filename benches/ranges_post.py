#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ranges_post.py  full-scale ratio from the ranges testbench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from dunlin import measure, spice, stimulus, trim

FULL_SCALE   = {0: stimulus.FULL_SCALE, 1: stimulus.FULL_SCALE / 2}     # by range_l
ZERO_SETTLE  = {0: 500e-9, 1: 300e-9}                                   # by range_l, as in ranges.sp
FULL_SETTLE  = trim.SETTLE
SHORTEST     = 50e-9                # runs shorter than this are pin edges
MIN_PERIODS  = 1
TARGET       = 2.0

STAGES  = [(f"v(xh.o{k})", f"v(xh.ob{k})") for k in range(8)]
SOURCES = ["v(inp_source)", "v(range_source)", "v(trim1_source)", "v(trim0_source)"]
PINS    = ["v(inp)", "v(range_l)", "v(trim1)", "v(trim0)"]
RANGES  = {0: "H", 1: "L"}

# pin sources, as in stimulus.spice
INPUT_OHM   = 200
STATIC_OHM  = 1e3
EDGE_WINDOW = 30e-9                 # a static pin's charge, after its rising edge


class RangesError(RuntimeError):
    pass


def segments(table, vdd):
    """(code, range_l, level, start, stop) of each constant stretch of the pins."""
    time = table["time"]
    level = np.round(table["v(inp_source)"], 3)
    range_l = (table["v(range_source)"] > vdd / 2).astype(int)
    code = 2 * (table["v(trim1_source)"] > vdd / 2) + (table["v(trim0_source)"] > vdd / 2)
    key = np.stack([level, range_l, code], axis=1)
    change = np.nonzero(np.any(np.diff(key, axis=0) != 0, axis=1))[0] + 1
    bounds = np.concatenate(([0], change, [len(time) - 1]))

    rows = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        start, stop = time[first], time[last]
        if stop - start < SHORTEST:
            continue
        rows.append((int(code[first]), int(range_l[first]), float(level[first]), start, stop))
    return rows


def frequencies(table, vdd):
    """Ring frequency of each (code, range_l, level), from every stage."""
    stages = [(table[o], table[ob]) for o, ob in STAGES]
    found = {}
    for code, range_l, level, start, stop in segments(table, vdd):
        settle = ZERO_SETTLE[range_l] if level == 0 else FULL_SETTLE
        key = (code, range_l, level)
        if key in found:
            raise RangesError(f"code {code}, range_l {range_l}, {level} V runs twice")
        found[key] = measure.stage_frequency(table["time"], stages, start + settle, stop,
                                             MIN_PERIODS)
    return found


def input_resistance(table, vdd):
    """Least input resistance of each range over the codes, from 0 V to full scale."""
    current = (table["v(inp_source)"] - table["v(inp)"]) / INPUT_OHM
    means = {}
    for code, range_l, level, start, stop in segments(table, vdd):
        settle = ZERO_SETTLE[range_l] if level == 0 else FULL_SETTLE
        inside = (table["time"] > start + settle) & (table["time"] < stop)
        means[(code, range_l, level)] = (np.mean(table["v(inp)"][inside]), np.mean(current[inside]))
    least = {}
    for (code, range_l, level), (volts, amps) in means.items():
        if level == 0:
            continue
        low_volts, low_amps = means[(code, range_l, 0.0)]
        ohms = (volts - low_volts) / (amps - low_amps)
        least[range_l] = min(least.get(range_l, np.inf), ohms)
    return least


def pin_charge(table, vdd, source, pin):
    """Largest charge a rising step of a static pin draws, as a capacitance."""
    time = table["time"]
    current = (table[source] - table[pin]) / STATIC_OHM
    edges = measure.crossings(time, table[source], vdd / 2, "rise")
    if len(edges) == 0:
        raise RangesError(f"{source} has no rising step")
    loads = []
    for edge in edges:
        inside = (time > edge - 2e-9) & (time < edge + EDGE_WINDOW)
        t, i = time[inside], current[inside]
        loads.append(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)) / vdd)
    return max(loads)


def ratios(found):
    """fs_ratio of each trim code."""
    results = {}
    for code in range(4):
        slopes = []
        for range_l, scale in FULL_SCALE.items():
            low, high = (code, range_l, 0.0), (code, range_l, scale)
            if low not in found or high not in found:
                raise RangesError(f"code {code}, range_l {range_l}: a level is missing from the run")
            slopes.append((found[high] - found[low]) / scale)
        results[code] = slopes[1] / slopes[0]
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = [name for pair in STAGES for name in pair] + SOURCES + PINS
    try:
        table = spice.read_raw(folder / "ranges.raw", names=names)
        found = frequencies(table, vdd)
        results = ratios(found)
        worst = measure.farthest(results, TARGET)
        resistance = input_resistance(table, vdd)
        loads = {pin: pin_charge(table, vdd, f"v({source}_source)", f"v({pin})")
                 for pin, source in (("range_l", "range"), ("trim1", "trim1"), ("trim0", "trim0"))}
    except (RangesError, measure.MeasureError, spice.SpiceError) as error:
        print(f"ranges: {error}", file=sys.stderr)
        return 1

    for (code, range_l, level), value in sorted(found.items()):
        print(f"ranges: code {code} range {RANGES[range_l]} {level:.1f} V {value / 1e6:.5f} MHz",
              file=sys.stderr)
    for code, ratio in results.items():
        print(f"ranges: code {code} ratio {ratio:.5f}", file=sys.stderr)
    print(f"fs_ratio = {results[worst]:.6g}")
    print(f"rin_h_kohm = {resistance[0] / 1e3:.6g}")
    print(f"rin_l_kohm = {resistance[1] / 1e3:.6g}")
    for pin, load in loads.items():
        print(f"{pin}_half_ff = {load * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
RANGES  = {0: "H", 1: "L"}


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
    names = [name for pair in STAGES for name in pair] + SOURCES
    try:
        table = spice.read_raw(folder / "ranges.raw", names=names)
        found = frequencies(table, vdd)
        results = ratios(found)
        worst = measure.farthest(results, TARGET)
    except (RangesError, measure.MeasureError, spice.SpiceError) as error:
        print(f"ranges: {error}", file=sys.stderr)
        return 1

    for (code, range_l, level), value in sorted(found.items()):
        print(f"ranges: code {code} range {RANGES[range_l]} {level:.1f} V {value / 1e6:.5f} MHz",
              file=sys.stderr)
    for code, ratio in results.items():
        print(f"ranges: code {code} ratio {ratio:.5f}", file=sys.stderr)
    print(f"fs_ratio = {results[worst]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ranges_post.py  full-scale ratio from the ranges testbench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from dunlin import measure, spice

FULL_SCALE   = {0: 1.8, 1: 0.9}     # by range_l
FIRST_SETTLE = 250e-9
SETTLE       = 120e-9
SHORTEST     = 50e-9                # runs shorter than this are pin edges
MIN_PERIODS  = 1

SOURCES = ["v(in_source)", "v(range_source)", "v(trim1_source)", "v(trim0_source)"]


class RangesError(RuntimeError):
    pass


def segments(table, vdd):
    """(code, range_l, level, start, stop) of each constant stretch of the pins."""
    time = table["time"]
    level = np.round(table["v(in_source)"], 3)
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


def ratios(table, vdd):
    """fs_ratio of each trim code."""
    difference = table["v(xh.o0)"] - table["v(xh.ob0)"]
    found = {}
    for index, (code, range_l, level, start, stop) in enumerate(segments(table, vdd)):
        settle = FIRST_SETTLE if index == 0 else SETTLE
        found[(code, range_l, level)] = measure.frequency(
            table["time"], difference, start + settle, stop, MIN_PERIODS)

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
    try:
        table = spice.read_raw(folder / "ranges.raw", names=["v(xh.o0)", "v(xh.ob0)"] + SOURCES)
        results = ratios(table, vdd)
    except (RangesError, measure.MeasureError, spice.SpiceError) as error:
        print(f"ranges: {error}", file=sys.stderr)
        return 1
    for code, ratio in results.items():
        print(f"ranges: code {code} ratio {ratio:.4f}", file=sys.stderr)
    worst = max(results, key=lambda code: abs(results[code] - 2))
    print(f"fs_ratio = {results[worst]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

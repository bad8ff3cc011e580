#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# overrange.py  fold input of both ranges up to 1.98 V
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

from dunlin import bench, measure, stimulus, trim

TOP    = 1.98         # highest input, the supply's maximum
COARSE = 0.18         # steps from full scale up to TOP
FINE   = 0.06         # largest spacing between the levels around the fold
FLOOR  = 3.0e6        # lowest f(0) that a window must serve, as in vtof
FOLD   = 1 / (2 * stimulus.PERIOD)

# range name, full scale and range_l
RANGES = [
    ("h", stimulus.FULL_SCALE,     False),
    ("l", stimulus.FULL_SCALE / 2, True),
]


class OverrangeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Levels and fold point
# ----------------------------------------------------------------------------

def coarse_levels(full_scale, top=TOP, step=COARSE):
    """0 V, full scale, then steps of step up to top, which is always included."""
    count = math.ceil((top - full_scale) / step - 1e-9)
    above = [full_scale + (top - full_scale) * index / count for index in range(1, count + 1)]
    return [0.0, full_scale] + [round(level, 6) for level in above]


def fine_levels(low, high, spacing=FINE):
    """Equally spaced levels strictly between low and high, at most spacing apart."""
    count = math.ceil((high - low) / spacing - 1e-9)
    return [round(low + (high - low) * index / count, 6) for index in range(1, count)]


def fold_point(levels, frequencies, limit=FOLD):
    """First input at which the frequency reaches limit, and its bracketing levels.

    Levels may come in any order and at any spacing. The input is
    interpolated linearly between the highest level under limit and the next
    one up. Returns None when no level reaches limit.
    """
    try:
        levels = np.asarray(levels, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError("levels and frequencies must be numbers") from None
    if levels.ndim != 1 or levels.shape != frequencies.shape or len(levels) < 2:
        raise measure.MeasureError("levels and frequencies must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies))):
        raise measure.MeasureError("non-finite level or frequency")
    if not (np.isfinite(limit) and limit > 0):
        raise measure.MeasureError(f"limit {limit!r} is not a frequency")

    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("levels must be distinct")
    if frequencies[0] >= limit:
        raise measure.MeasureError(
            f"{frequencies[0] / 1e6:.3f} MHz at the lowest level, {levels[0]:.4g} V, "
            f"already reaches {limit / 1e6:.3f} MHz")

    reached = np.nonzero(frequencies >= limit)[0]
    if len(reached) == 0:
        return None
    upper = reached[0]
    lower = upper - 1
    share = (limit - frequencies[lower]) / (frequencies[upper] - frequencies[lower])
    value = levels[lower] + share * (levels[upper] - levels[lower])
    return float(value), float(levels[lower]), float(levels[upper])


def label(level):
    return f"{level:.3f}".replace(".", "v")


# ----------------------------------------------------------------------------
# Sweep of one range
# ----------------------------------------------------------------------------

def sweep_range(folder, header, netlist, vdd, code, name, full_scale, range_l):
    def measured(levels, run):
        return trim.sweep(folder, header, netlist, vdd, levels, codes=[code], name=run,
                          floor=FLOOR, range_l=range_l)[code]

    # coarse levels, then fine levels inside the bracket
    levels = coarse_levels(full_scale)
    frequencies = measured(levels, "coarse")
    fold = fold_point(levels, frequencies)
    if fold is not None:
        fine = fine_levels(fold[1], fold[2])
        if fine:
            levels = levels + fine
            frequencies = np.concatenate([frequencies, measured(fine, "fine")])
            fold = fold_point(levels, frequencies)

    order = np.argsort(levels)
    levels = [levels[index] for index in order]
    frequencies = frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise OverrangeError(
            f"range {name.upper()}: frequency does not rise with the input: " +
            ", ".join(f"{level:.3f} V {value / 1e6:.3f} MHz"
                      for level, value in zip(levels, frequencies)))

    figures = {
        f"f0_mhz_{name}":           frequencies[0] / 1e6,
        f"f_full_scale_mhz_{name}": frequencies[levels.index(full_scale)] / 1e6,
        f"f_top_mhz_{name}":        frequencies[-1] / 1e6,
        f"folds_{name}":            0 if fold is None else 1,
    }
    if fold is not None:
        figures[f"fold_v_{name}"] = fold[0]
        figures[f"fold_low_v_{name}"] = fold[1]
        figures[f"fold_high_v_{name}"] = fold[2]
    for level, value in zip(levels, frequencies):
        figures[f"f_mhz_{name}_{label(level)}"] = value / 1e6
    return figures


def run(folder, header, netlist, vdd):
    folder = Path(folder)

    # trim code, at 27 C and 1.80 V
    code, _ = trim.search(folder / "trim", header, netlist)

    figures = {"trim_code": code, "fold_mhz": FOLD / 1e6}
    for name, full_scale, range_l in RANGES:
        figures.update(sweep_range(folder / f"range_{name}", header, netlist, vdd, code,
                                   name, full_scale, range_l))
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("overrange",
                        lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd),
                        (OverrangeError,)))

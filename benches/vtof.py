#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vtof.py  static V-to-f of one half, range H
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from dunlin import bench, measure, stimulus, trim

FULL_SCALE = stimulus.FULL_SCALE
LEVELS     = 9
OVERRANGE  = [1.9, 1.98]
FLOOR      = 3.0e6        # lowest f(0) that a window must serve, at slow_cold
STAGES     = [(f"v(xh.o{k})", f"v(xh.ob{k})") for k in range(8)]
LEAK       = "i(v.xh.vleak)"


class VtofError(RuntimeError):
    pass


def run(folder, header, netlist, vdd):
    folder = Path(folder)

    # trim code, at 27 C and 1.80 V
    code, _ = trim.search(folder / "trim", header, netlist)

    # levels at the corner's own supply and temperature
    inside = list(measure.cosine_levels(0, FULL_SCALE, LEVELS))
    levels = inside + OVERRANGE
    points, tables = {}, {}
    extra = [node for stage in STAGES for node in stage] + [LEAK]
    frequencies = trim.sweep(folder / "vtof", header, netlist, vdd, levels,
                             codes=[code], name="vtof", floor=FLOOR, points=points,
                             extra=extra, tables=tables)[code]
    current, vt = points[code]
    table, rows = tables[code]
    curve = frequencies[:LEVELS]
    top = frequencies[LEVELS - 1:]
    if np.any(np.diff(top) <= 0):
        raise VtofError(
            "frequency is not rising from 1.8 V to 1.98 V: " +
            ", ".join(f"{value / 1e6:.3f} MHz" for value in top))

    # ring current per MHz over the span
    rise = curve[-1] - curve[0]
    if rise <= 0:
        raise VtofError(f"frequency does not rise over the input range: {rise / 1e6:.3f} MHz")
    k = (current[LEVELS - 1] - current[0]) / rise * 1e12
    if not 0 < k < 10:
        raise VtofError(f"ring current per MHz of {k:.3g} uA is not plausible")

    # stage duty cycles and start leak at both ends of the range
    spreads, leaks = [], []
    crossings = measure.crossings(table["time"], table["v(xh.o0)"] - table["v(xh.ob0)"])
    for index in (0, LEVELS - 1):
        edges = crossings[(crossings >= rows[index][1]) & (crossings <= rows[index][2])]
        duties = [measure.duty_cycle(table["time"], table[o] - table[ob], edges[0], edges[-1])
                  for o, ob in STAGES]
        spreads.append((max(duties) - min(duties)) * 100)
        leak = trim.window_mean(table["time"], table[LEAK], edges[0], edges[-1])
        leaks.append(leak / current[index] * 100)

    figures = {
        "hd3_dbc":         measure.harmonic_dbc(inside, curve, 0, FULL_SCALE, 3),
        "fmax_mhz":        np.max(curve) / 1e6,
        "span_mhz":        rise / 1e6,
        "f0_mhz":          curve[0] / 1e6,
        "f_overrange_mhz": frequencies[-1] / 1e6,
        "k_ua_per_mhz":    k,
        "duty_spread_pct": max(spreads),
        "leak_pct":        max(leaks),
        "trim_code":       code,
    }
    for index, level in enumerate(levels):
        label = f"{level:.3f}".replace(".", "v")
        figures[f"f_mhz_{label}"] = frequencies[index] / 1e6
        figures[f"ring_ua_{label}"] = current[index] * 1e6
        figures[f"vt_v_{label}"] = vt[index]
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("vtof", lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd),
                        (VtofError,)))

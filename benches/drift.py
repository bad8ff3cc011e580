#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift.py  V-to-f of every trim code at one supply and temperature
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from dunlin import bench, measure, stimulus, trim

FULL_SCALE = stimulus.FULL_SCALE
LEVELS     = 5
FLOOR_COLD = 1.2e6        # lowest f(0) of any code, ss at -40 C and 1.62 V
FLOOR      = 2.5e6        # lowest f(0) of any code from 27 C up


def run(folder, header, netlist, vdd, temp):
    levels = measure.cosine_levels(0, FULL_SCALE, LEVELS)
    floor = FLOOR_COLD if temp < 0 else FLOOR
    results = trim.sweep(Path(folder) / "drift", header, netlist, vdd, levels,
                         name="drift", floor=floor, clocked=False)
    figures = {}
    for code, frequencies in results.items():
        figures[f"f0_code{code}_mhz"] = frequencies[0] / 1e6
        figures[f"f18_code{code}_mhz"] = frequencies[-1] / 1e6
        figures[f"span_code{code}_mhz"] = (frequencies[-1] - frequencies[0]) / 1e6
        figures[f"hd3_code{code}_dbc"] = measure.harmonic_dbc(levels, frequencies, 0, FULL_SCALE, 3)
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("drift", lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd,
                                                    corner.temp)))

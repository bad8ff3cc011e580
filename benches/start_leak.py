#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# start_leak.py  start leak current against the ring current
# ----------------------------------------------------------------------------

import os
import sys

from dunlin import bench, measure, trim

LEVELS = [0.0, trim.FULL_SCALE]
FLOOR  = 3.0e6            # lowest f(0) that a window must serve, at slow_cold
LEAK   = "i(v.xh.vleak)"

# The trim codes that the search of the vtof bench picks on the drawn ring
# and network, per process. The bench runs one code to stay short, which is
# safe because the code moves the ring current only at 1.8 V, where the
# share is the smaller one.
CODES = {"tt": 0, "ss": 0, "ff": 1}


class LeakError(RuntimeError):
    pass


def run(corner):
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in CODES:
        raise LeakError(f"no trim code for process {process!r}")
    code = CODES[process]

    # both ends of the input range, ring running and clocked
    points, tables = {}, {}
    frequencies = trim.sweep(corner.folder / "leak", corner.header, corner.netlist, corner.vdd,
                             LEVELS, codes=[code], name="leak", floor=FLOOR, points=points,
                             extra=[LEAK], tables=tables)[code]
    current, _ = points[code]
    table, rows = tables[code]

    # leak averaged over whole ring periods
    crossings = measure.crossings(table["time"], table["v(xh.o0)"] - table["v(xh.ob0)"])
    figures = {}
    shares = []
    for index, level in enumerate(LEVELS):
        edges = crossings[(crossings >= rows[index][1]) & (crossings <= rows[index][2])]
        if len(edges) < 2:
            raise LeakError(f"no whole ring period at {level:g} V")
        leak = trim.window_mean(table["time"], table[LEAK], edges[0], edges[-1])
        if current[index] <= 0:
            raise LeakError(f"ring current of {current[index]:.3g} A at {level:g} V")
        shares.append(leak / current[index] * 100)
        label = f"{level:.3f}".replace(".", "v")
        figures[f"leak_na_{label}"] = leak * 1e9
        figures[f"ring_ua_{label}"] = current[index] * 1e6
        figures[f"f_mhz_{label}"] = frequencies[index] / 1e6

    figures["leak_pct"] = max(shares)
    figures["trim_code"] = code
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("leak", run, (LeakError,)))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py  ring and bias start-up of one half
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from dunlin import bench, measure, spice, stimulus, trim


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

STEP        = 0.2e-9

INPUTS = {"0v": 0.0, "1v8": 1.8}
STARTS = ("rest", "op", "latched_even", "latched_odd")

# Run after the supply is up. From rest the shared reference takes up to
# about 650 ns to charge the gate line of both halves' output devices.
RUN = {("rest", "0v"): 1.4e-6, ("rest", "1v8"): 1.1e-6, "0v": 1.0e-6, "1v8": 0.5e-6}

# A start is the first rising crossing of o0 - ob0 from which every whole
# period is within TOLERANCE of the settled period, the mean of the last
# SETTLED_PERIODS. A case with fewer than STEADY_PERIODS such periods at the
# end of its run has not started.
TOLERANCE       = 0.05
SETTLED_PERIODS = 2
STEADY_PERIODS  = 3


class StartupError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def case_deck(header, netlist, vdd, code, start, vin, stop, raw):
    rest = start == "rest"
    up = stimulus.SUPPLY_RAMP if rest else 0.0
    bits = [(code >> 1) & 1, code & 1]
    pins = [f"pwl(0 0 {up:.6g} {vdd})" if bit and rest else f"{bit * vdd:g}" for bit in bits]
    lines = [f"startup of one half, {start}, {vin} V"]
    lines += trim.half_lines(header, netlist, vdd)
    lines += [
        "",
        "* Clock held high with the supply, latches tracking, so no clock",
        "* kickback disturbs the ring and a start rests on the ring and its leak.",
        *stimulus.sources(vdd, f"{vin}", trim1=pins[0], trim0=pins[1], clocked=False, from_rest=rest),
    ]

    if start.startswith("latched"):
        offset = 0 if start == "latched_even" else 1
        lines += ["", "* latched state, o_k = ob_k"]
        for k in range(8):
            level = trim.RING_HIGH if (k + offset) % 2 == 0 else 0.0
            lines.append(f".ic v(xh.o{k})={level} v(xh.ob{k})={level}")

    tran = f"tran {STEP:.6g} {stop:.6g}" + (" uic" if start == "rest" else "")
    lines += ["", ".control", "set num_threads=1", "set filetype=binary",
              "save v(xh.o0) v(xh.ob0)", tran, f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n", up


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def start_time(time, difference, up):
    """Time from the supply being up to the start of steady oscillation."""
    edges = measure.crossings(time, difference)
    edges = edges[edges >= up]
    periods = np.diff(edges)
    if len(periods) < STEADY_PERIODS:
        raise StartupError(f"{len(periods)} whole periods in the run, the ring has not started")
    settled = np.mean(periods[-SETTLED_PERIODS:])
    good = np.abs(periods / settled - 1) <= TOLERANCE
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(periods) - first < STEADY_PERIODS:
        raise StartupError("periods are not steady by the end of the run, the ring has not started")
    return edges[first] - up


def run(folder, header, netlist, vdd):
    folder = Path(folder)
    code, _ = trim.search(folder / "trim", header, netlist)

    times = {}
    for start in STARTS:
        for name, vin in INPUTS.items():
            case = f"{start}_{name}"
            raw = f"{case}.raw"
            stop = stimulus.SUPPLY_RAMP + RUN.get((start, name), RUN[name])
            text, up = case_deck(header, netlist, vdd, code, start, vin, stop, raw)
            deck = folder / f"{case}.sp"
            deck.write_text(text)
            spice.run_ngspice(deck)
            table = spice.read_raw(folder / raw, names=["v(xh.o0)", "v(xh.ob0)"])
            try:
                times[case] = start_time(table["time"], table["v(xh.o0)"] - table["v(xh.ob0)"], up)
            except StartupError as error:
                raise StartupError(f"{case}: {error}") from None
            print(f"startup: {case} {times[case] * 1e9:.1f} ns", file=sys.stderr)

    worst = max(times, key=times.get)
    print(f"startup: worst case {worst}", file=sys.stderr)
    return {"time_ns": times[worst] * 1e9, "trim_code": code}


if __name__ == "__main__":
    sys.exit(bench.main("startup", lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd),
                        (StartupError,)))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py  bias feedback at vt and the reference loop
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

from dunlin import bench, measure, spice, trim

FULL_SCALE = {"H": 1.8, "L": 0.9}
CODES      = (0, 1, 2, 3)

# The ring holds vt between 0.75 V and 1.3 V over the corners. The window
# reaches past both ends, and leaves the ring out, whose own conductance only
# adds to the margin.
VT_LOW  = 0.5
VT_HIGH = 1.4
VT_STEP = 0.01
VT_LOOP = 0.9

# staircase ramp, up then down
RAMP_LEVELS = (0.1, 0.3, 0.5, 0.7, 0.9)
RAMP_EDGE   = 100e-9
RAMP_SETTLE = 150e-9
RAMP_WINDOW = 400e-9
RAMP_START  = 250e-9
STEP        = 0.2e-9

# loop breaks, closed at DC and open from 1 Hz up
BREAK_HENRY  = 1e9
BREAK_FARAD  = 1.0


class BiasError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def static_pins(vdd, range_name, code):
    return [
        f"vrange range_l 0 {vdd if range_name == 'L' else 0}",
        f"vtrim1 trim1 0 {((code >> 1) & 1) * vdd}",
        f"vtrim0 trim0 0 {(code & 1) * vdd}",
    ]


def conductance_deck(header, netlist, vdd):
    """Tune with bias and tune alone, both at a forced vt, every range and code."""
    lines = [
        "net conductance at vt",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"vdd vdd 0 {vdd}",
        "vin in 0 0",
        *static_pins(vdd, "H", 0),
        "",
        "* forced vt, metered into each side",
        f"vforce vt 0 {VT_LOOP}",
        "vnet vt vt_net 0",
        "vnetwork vt vt_tune 0",
        "x_tune  in vt_net range_l trim1 trim0 vdd 0 dunlin_tune",
        "x_bias  vt_net vdd 0 dunlin_bias",
        "x_alone in vt_tune range_l trim1 trim0 vdd 0 dunlin_tune",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for range_name in FULL_SCALE:
        for code in CODES:
            lines += [
                f"alter vrange dc={vdd if range_name == 'L' else 0}",
                f"alter vtrim1 dc={((code >> 1) & 1) * vdd}",
                f"alter vtrim0 dc={(code & 1) * vdd}",
                f"alter vin dc={FULL_SCALE[range_name] / 2}",
                f"dc vforce {VT_LOW} {VT_HIGH} {VT_STEP}",
                f"wrdata conductance_{range_name}{code}.txt i(vnet) i(vnetwork)",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def broken_bias(netlist):
    """dunlin_bias with xmn2's gate and xmn6's gate each on a port of its own."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+dunlin_bias\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise BiasError(f"no dunlin_bias in {netlist}")
    body = match.group(0).splitlines()
    body[0] = ".subckt bias_broken vt vdd vss y y_break vt_break"
    body[-1] = ".ends bias_broken"
    moved = 0
    for index, line in enumerate(body):
        fields = line.split()
        if fields and fields[0].lower() == "xmn2" and fields[2] == "y":
            fields[2] = "y_break"
            moved += 1
        elif fields and fields[0].lower() == "xmn6" and fields[2] == "vt":
            fields[2] = "vt_break"
            moved += 1
        body[index] = " ".join(fields)
    if moved != 2:
        raise BiasError("xmn2 gate on y or xmn6 gate on vt not found in dunlin_bias")
    return "\n".join(body)


def loop_deck(header, netlist, vdd, range_name, code, folder):
    """Return ratio of each loop, broken at a gate with an L-C fixture."""
    cell = Path(folder) / "bias_broken.spice"
    cell.write_text(broken_bias(netlist) + "\n")
    lines = [
        "bias loops broken at a gate",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{cell}"',
        "",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 {FULL_SCALE[range_name] / 2}",
        *static_pins(vdd, range_name, code),
        "",
        "* vt held at its DC level through lforce, free at AC",
        f"vforce force 0 {VT_LOOP}",
        f"lforce force vt {BREAK_HENRY}",
        "x_tune in vt range_l trim1 trim0 vdd 0 dunlin_tune",
        "x_bias vt vdd 0 y y_break vt_break bias_broken",
        "",
        "* reference loop, at xmn2's gate",
        f"ly y_break y {BREAK_HENRY}",
        f"cy y_break y_drive {BREAK_FARAD}",
        "vy y_drive 0 dc 0 ac 0",
        "",
        "* follower loop, at xmn6's gate",
        f"lvt vt_break vt {BREAK_HENRY}",
        f"cvt vt_break vt_drive {BREAK_FARAD}",
        "vvt vt_drive 0 dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "alter vy ac=1",
        "ac dec 20 1k 10g",
        "let gain = mag(-v(y) / v(y_break))",
        "let phase = cph(-v(y) / v(y_break)) * 180 / pi",
        "wrdata reference_loop.txt gain phase",
        "alter vy ac=0",
        "alter vvt ac=1",
        "ac dec 20 1k 10g",
        "let gain = mag(v(vt) / v(vt_break))",
        "wrdata follower_loop.txt gain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_schedule(full_scale):
    """Level, measurement start and end of every hold, up then down."""
    levels = [fraction * full_scale for fraction in RAMP_LEVELS]
    sequence = levels + [full_scale] + levels[::-1]
    points = [(0.0, 0.0), (RAMP_START, 0.0)]
    holds = []
    time = RAMP_START
    for index, level in enumerate(sequence):
        time += RAMP_EDGE
        points.append((time, level))
        start = time + RAMP_SETTLE
        time = start + RAMP_WINDOW
        points.append((time, level))
        if index != len(levels):
            holds.append((level, start, time))
    return points, holds


def ramp_deck(header, netlist, vdd, range_name, code, points):
    """Tune, bias, ring and start leak over the staircase, without latches."""
    stop = points[-1][0]
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    lines = [
        "staircase ramp of vin, up and down",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"vdd vdd 0 {vdd}",
        f"vin in_source 0 pwl({pwl})",
        "rin in_source in 200",
        *static_pins(vdd, range_name, code),
        "",
        "x_tune  in vt range_l trim1 trim0 vdd 0 dunlin_tune",
        "x_bias  vt vdd 0 dunlin_bias",
        "x_ring  vt 0 o0 o1 o2 o3 o4 o5 o6 o7 ob0 ob1 ob2 ob3 ob4 ob5 ob6 ob7 dunlin_ring",
        "x_start o0 vt 0 dunlin_start",
        "",
        "* ring started running",
        *trim.running_state(prefix=""),
    ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(vt) v(o0) v(ob0)",
        f"tran {STEP:.6g} {stop:.6g}",
        "write ramp.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def conductance(folder):
    """Least (G_tune + G_bias) / G_tune over the window, and where it falls."""
    worst = None
    for range_name in FULL_SCALE:
        for code in CODES:
            table = spice.read_wrdata(Path(folder) / f"conductance_{range_name}{code}.txt",
                                      names=["v-sweep", "i(vnet)", "i(vnetwork)"])
            vt = table["v-sweep"]
            net = np.gradient(table["i(vnet)"], vt)
            network = np.gradient(table["i(vnetwork)"], vt)
            if np.any(network <= 0):
                raise BiasError(f"tuning network conductance not positive, range {range_name} code {code}")
            ratio = net / network
            index = int(np.argmin(ratio))
            if worst is None or ratio[index] < worst[0]:
                worst = (ratio[index], range_name, code, vt[index], network[index])
    return worst


def loops(folder):
    reference = spice.read_wrdata(Path(folder) / "reference_loop.txt",
                                  names=["frequency", "gain", "phase"])
    frequency = reference["frequency"]
    gain, phase = reference["gain"], reference["phase"]
    if gain[0] <= 1:
        raise BiasError(f"reference loop gain {gain[0]:.3g} at {frequency[0]:.3g} Hz, not above 1")
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0:
        raise BiasError("reference loop gain does not fall below 1 by 10 GHz")
    high = below[0]
    low = high - 1
    fraction = np.log(gain[low]) / (np.log(gain[low]) - np.log(gain[high]))
    crossing = np.exp(np.log(frequency[low]) + fraction * np.log(frequency[high] / frequency[low]))
    phase_at = phase[low] + fraction * (phase[high] - phase[low])
    margin = 180 + phase_at - 360 * np.round(phase[0] / 360)

    follower = spice.read_wrdata(Path(folder) / "follower_loop.txt", names=["frequency", "gain"])
    return {
        "reference_dc_gain_db":  20 * np.log10(gain[0]),
        "reference_unity_mhz":   crossing / 1e6,
        "reference_pm_deg":      margin,
        "follower_peak_gain":    float(np.max(follower["gain"])),
        "follower_dc_gain":      float(follower["gain"][0]),
    }


def hysteresis(folder, holds):
    table = spice.read_raw(Path(folder) / "ramp.raw", names=["v(vt)", "v(o0)", "v(ob0)"])
    time = table["time"]
    difference = table["v(o0)"] - table["v(ob0)"]
    rows = []
    for level, start, stop in holds:
        edges = measure.crossings(time, difference)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < 2:
            raise BiasError(f"no whole ring period at {level:.3g} V")
        inside = (time >= edges[0]) & (time <= edges[-1])
        vt = np.trapezoid(table["v(vt)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
        rows.append((level, (len(edges) - 1) / (edges[-1] - edges[0]), vt))
    count = len(RAMP_LEVELS)
    up, down = rows[:count], rows[count:][::-1]
    span = up[-1][1] - up[0][1]
    if span <= 0:
        raise BiasError("ring frequency does not rise over the ramp")
    return {
        "hysteresis_vt_uv":  max(abs(u[2] - d[2]) for u, d in zip(up, down)) * 1e6,
        "hysteresis_f_pct":  max(abs(u[1] - d[1]) for u, d in zip(up, down)) / span * 100,
        "ramp_span_mhz":     span / 1e6,
    }


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(folder, header, netlist, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # net conductance at vt, every range and code
    deck = folder / "conductance.sp"
    deck.write_text(conductance_deck(header, netlist, vdd))
    spice.run_ngspice(deck)
    ratio, range_name, code, vt, network = conductance(folder)
    figures = {
        "conductance_ratio":  ratio,
        "worst_range_l":      1 if range_name == "L" else 0,
        "worst_code":         code,
        "worst_vt_v":         vt,
        "network_per_unit":   network * 62e3,
    }

    # both loops at the worst range and code
    deck = folder / "loops.sp"
    deck.write_text(loop_deck(header, netlist, vdd, range_name, code, folder))
    spice.run_ngspice(deck)
    figures.update(loops(folder))

    # staircase ramp at the worst range and code
    points, holds = ramp_schedule(FULL_SCALE[range_name])
    deck = folder / "ramp.sp"
    deck.write_text(ramp_deck(header, netlist, vdd, range_name, code, points))
    spice.run_ngspice(deck)
    figures.update(hysteresis(folder, holds))
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("bias", lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd),
                        (BiasError,)))

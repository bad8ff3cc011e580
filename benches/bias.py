#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py  bias feedback at vt, reference loop and matching
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from dunlin import bench, measure, spice, stimulus, trim

FULL_SCALE = {"H": stimulus.FULL_SCALE, "L": stimulus.FULL_SCALE / 2}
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

# vt at 0 V in, averaged over the end of the first 0 V hold
ZERO_WINDOW = 100e-9

# loop breaks, closed at DC and open from 1 Hz up
BREAK_HENRY = 1e9
BREAK_FARAD = 1.0

# reference start-up from a supply ramp, settled within SETTLED of its end
START_STOP  = 2e-6
START_STEP  = 1e-9
SETTLED     = 0.01

PINS = " ".join([f"o{k}" for k in range(8)] + [f"ob{k}" for k in range(8)])


class BiasError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def cells(header, netlist):
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stimulus.CORE}"',
        f'.include "{trim.HALF_DECK}"',
    ]


def pins(vdd, range_name, code, inp="0", from_rest=False):
    trim1, trim0 = stimulus.code_levels(code, vdd)
    range_l = str(vdd if range_name == "L" else 0)
    return stimulus.sources(vdd, inp, range_l=range_l, trim1=trim1, trim0=trim0,
                            clocked=False, from_rest=from_rest)


def conductance_deck(header, netlist, vdd):
    """Tune with bias and tune alone, both at a forced vt, every range and code."""
    lines = ["net conductance at vt", *cells(header, netlist), ""]
    lines += pins(vdd, "H", 0)
    lines += [
        "",
        "* one half on the shared reference, which the other half's outputs load",
        "x_ref   p ref_y ref_y vdd 0 dunlin_bias_ref",
        "x_other p vdd 0 vtof_other",
        "",
        "* forced vt, metered into each side",
        f"vforce vt 0 {VT_LOOP}",
        "vnet vt vt_net 0",
        "vnetwork vt vt_tune 0",
        "x_tune  inp vt_net range_l trim1 trim0 vdd 0 dunlin_tune",
        "x_bias  vt_net vt_net p vdd 0 dunlin_bias",
        "x_alone inp vt_tune range_l trim1 trim0 vdd 0 dunlin_tune",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for range_name in FULL_SCALE:
        for code in CODES:
            trim1, trim0 = stimulus.code_levels(code, vdd)
            lines += [
                f"alter vrange dc={vdd if range_name == 'L' else 0}",
                f"alter vtrim1 dc={trim1}",
                f"alter vtrim0 dc={trim0}",
                f"alter vinp dc={FULL_SCALE[range_name] / 2}",
                f"dc vforce {VT_LOW} {VT_HIGH} {VT_STEP}",
                f"wrdata conductance_{range_name}{code}.txt i(vnet) i(vnetwork)",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, vdd, range_name, code):
    """Return ratio of each loop, broken at a port with an L-C fixture."""
    lines = ["bias loops broken at their ports", *cells(header, netlist), ""]
    lines += pins(vdd, range_name, code, inp=str(FULL_SCALE[range_name] / 2))
    lines += [
        "",
        "* vt held at its DC level through lforce, free at AC",
        f"vforce force 0 {VT_LOOP}",
        f"lforce force vt {BREAK_HENRY}",
        "x_tune  inp vt range_l trim1 trim0 vdd 0 dunlin_tune",
        "x_bias  vt vs p vdd 0 dunlin_bias",
        "x_other p vdd 0 vtof_other",
        "",
        "* reference loop, at the follower's gate",
        "x_ref   p ref_y ref_gate vdd 0 dunlin_bias_ref",
        f"lgate   ref_gate ref_y {BREAK_HENRY}",
        f"cgate   ref_gate gate_drive {BREAK_FARAD}",
        "vgate   gate_drive 0 dc 0 ac 0",
        "",
        "* follower loop, at vs",
        f"lvs     vs vt {BREAK_HENRY}",
        f"cvs     vs vs_drive {BREAK_FARAD}",
        "vvs     vs_drive 0 dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "alter vgate ac=1",
        "ac dec 20 1k 10g",
        "let gain = mag(-v(ref_y) / v(ref_gate))",
        "let phase = cph(-v(ref_y) / v(ref_gate)) * 180 / pi",
        "wrdata reference_loop.txt gain phase",
        "alter vgate ac=0",
        "alter vvs ac=1",
        "ac dec 20 1k 10g",
        "let gain = mag(v(vt) / v(vs))",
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
    """The analog core over the staircase, without latches."""
    stop = points[-1][0]
    lines = ["staircase ramp of the input, up and down", *cells(header, netlist), ""]
    lines += pins(vdd, range_name, code, inp=stimulus.pwl(points))
    lines += [
        "",
        "* one half on the shared reference, which the other half's outputs load",
        "x_ref   p ref_y ref_y vdd 0 dunlin_bias_ref",
        "x_other p vdd 0 vtof_other",
        f"x_core  inp vt vt o0 {PINS} range_l trim1 trim0 p vdd 0 dunlin_core",
        "",
        "* ring started running",
        *trim.running_state(prefix=""),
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


def halves_lines(vt, from_rest):
    """Both halves' bias on one reference, each into its own forced vt."""
    level = stimulus.pwl([(0, 0), (stimulus.SUPPLY_RAMP, vt)]) if from_rest else f"{vt:.6g}"
    return [
        "* both halves on one reference",
        "x_ref   p ref_y ref_y vdd 0 dunlin_bias_ref",
        "x_p     vt_p vt_p p vdd 0 dunlin_bias",
        "x_n     vt_n vt_n p vdd 0 dunlin_bias",
        "",
        "* vt of each half held at its 0 V level, following the supply from rest",
        f"vforce_p vt_p 0 {level}",
        f"vforce_n vt_n 0 {level}",
    ]


def matching_deck(header, netlist, vdd, vt):
    lines = ["bias current of both halves at one vt", *cells(header, netlist), ""]
    lines += pins(vdd, "H", 0)
    lines += [""] + halves_lines(vt, False)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let bias_p = i(vforce_p)",
        "let bias_n = i(vforce_n)",
        "print bias_p bias_n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_deck(header, netlist, vdd, vt):
    lines = ["bias start-up from a supply ramp", *cells(header, netlist), ""]
    lines += pins(vdd, "H", 0, from_rest=True)
    lines += [""] + halves_lines(vt, True)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vforce_p#branch vforce_n#branch",
        f"tran {START_STEP:.6g} {START_STOP:.6g}",
        "let bias = i(vforce_p) + i(vforce_n)",
        "wrdata start.txt bias",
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
    edges = measure.crossings(time, difference)
    rows = []
    for level, start, stop in holds:
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 2:
            raise BiasError(f"no whole ring period at {level:.3g} V")
        rows.append((level, (len(inside) - 1) / (inside[-1] - inside[0]),
                     trim.window_mean(time, table["v(vt)"], inside[0], inside[-1])))
    count = len(RAMP_LEVELS)
    up, down = rows[:count], rows[count:][::-1]
    span = up[-1][1] - up[0][1]
    if span <= 0:
        raise BiasError("ring frequency does not rise over the ramp")
    return {
        "hysteresis_vt_uv":  max(abs(u[2] - d[2]) for u, d in zip(up, down)) * 1e6,
        "hysteresis_f_pct":  max(abs(u[1] - d[1]) for u, d in zip(up, down)) / span * 100,
        "ramp_span_mhz":     span / 1e6,
        "vt_zero_v":         trim.window_mean(time, table["v(vt)"], RAMP_START - ZERO_WINDOW, RAMP_START),
    }


def matching(log):
    values = spice.read_figures(log)
    for name in ("bias_p", "bias_n"):
        if name not in values:
            raise BiasError(f"no {name} in the matching run")
    bias_p, bias_n = values["bias_p"], values["bias_n"]
    mean = (bias_p + bias_n) / 2
    if mean <= 0:
        raise BiasError(f"bias current {mean:.3g} A, not positive")
    return {
        "bias_ua":       mean * 1e6,
        "mismatch_pct":  100 * (bias_p - bias_n) / mean,
    }


def start(folder, final):
    """Time after which the bias current of both halves stays within SETTLED of final."""
    table = spice.read_wrdata(Path(folder) / "start.txt", names=["time", "bias"])
    time, bias = table["time"], table["bias"]
    if time[-1] < START_STOP * 0.999:
        raise BiasError(f"start-up run ended at {time[-1]:.3g} s")
    outside = np.nonzero(np.abs(bias - final) > SETTLED * final)[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise BiasError(f"bias current {bias[-1] * 1e6:.3g} uA after {START_STOP * 1e9:.0f} ns, "
                        f"{final * 1e6:.3g} uA at the operating point")
    settled = time[outside[-1] + 1] if len(outside) else time[0]
    return {"reference_start_ns": settled * 1e9}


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
    deck.write_text(loop_deck(header, netlist, vdd, range_name, code))
    spice.run_ngspice(deck)
    figures.update(loops(folder))

    # staircase ramp at the worst range and code
    points, holds = ramp_schedule(FULL_SCALE[range_name])
    deck = folder / "ramp.sp"
    deck.write_text(ramp_deck(header, netlist, vdd, range_name, code, points))
    spice.run_ngspice(deck)
    figures.update(hysteresis(folder, holds))

    # both halves on one reference at the 0 V level of vt
    vt_zero = figures["vt_zero_v"]
    deck = folder / "matching.sp"
    deck.write_text(matching_deck(header, netlist, vdd, vt_zero))
    figures.update(matching(spice.run_ngspice(deck)))

    # start-up of the reference with every gate on p
    deck = folder / "start.sp"
    deck.write_text(start_deck(header, netlist, vdd, vt_zero))
    spice.run_ngspice(deck)
    figures.update(start(folder, 2 * figures["bias_ua"] * 1e-6))
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("bias", lambda corner: run(corner.folder, corner.header, corner.netlist, corner.vdd),
                        (BiasError,)))

# ----------------------------------------------------------------------------
# trim.py  reduced-deck V-to-f sweeps and the trim code search
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from dunlin import measure, spice

ROOT = Path(__file__).resolve().parents[1]
HALF_DECK = ROOT / "benches" / "vtof_half.spice"

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

PERIOD       = 10e-9
CLOCK_DELAY  = 2e-9
CLOCK_EDGE   = 150e-12
CLOCK_OHM    = 50
INPUT_OHM    = 200
INPUT_EDGE   = 1e-9
STATIC_OHM   = 1e3
RING_HIGH    = 1.0        # .ic level of a high ring node, near vt
STEP         = 0.2e-9     # largest time step

# Each level is held for its settling time and a window of WINDOW_PERIODS
# periods of the slowest ring that the window must serve, F_FLOOR + F_SLOPE v,
# which always holds one whole period. Clock kickback moves single periods by
# under 0.05%, so one period is enough at the low levels.
FIRST_SETTLE   = 250e-9     # ring start from .ic and vt from the operating point
SETTLE         = 120e-9     # vt settles in about 5 ns, the bias follower in 20 ns
WINDOW_PERIODS = 2.2
MIN_PERIODS    = 1
F_FLOOR        = 3.0e6      # lowest f(0) of any code at 27 C
F_SLOPE        = 11.0e6

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

SEARCH_TEMP   = 27
SEARCH_VDD    = 1.80
FULL_SCALE    = 1.8
CODES         = (0, 1, 2, 3)

# Window on the 27 C, 1.80 V frequencies of a code. The vtof runs at fast_hot
# and slow_cold of this network measured f(1.8 V) 10.3% above its ff, 27 C
# value (41.7 against 37.8 MHz) and a span 5.5% under its ss, 27 C value, so
# FMAX_27 keeps fast_hot under the fmax row with 1.98 V below 48 MHz. The
# drawn ring's wiring lowers every frequency by about 16%, which leaves code 0
# of the slow process near 24.7 MHz of span at 27 C, so SPAN_27 holds the
# slow_cold span over the 20 MHz row with 4% to spare and no more.
FMAX_27 = 40.5e6
SPAN_27 = 22.0e6


class TrimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Level sweep
# ----------------------------------------------------------------------------

def schedule(levels, floor=F_FLOOR):
    """Start, measurement start and end of each level, in order."""
    rows = []
    time = 0.0
    for index, level in enumerate(levels):
        settle = FIRST_SETTLE if index == 0 else SETTLE
        window = WINDOW_PERIODS / (floor + F_SLOPE * max(level, 0.0))
        window = round(window * 1e9) * 1e-9
        rows.append((time, time + settle, time + settle + window))
        time += settle + window
    return rows


def input_pwl(levels, rows):
    points = [(0.0, levels[0])]
    for (start, _, _), level in zip(rows[1:], levels[1:]):
        points.append((start, points[-1][1]))
        points.append((start + INPUT_EDGE, level))
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def ring_nodes(half="xh"):
    return [f"v({half}.o0)", f"v({half}.ob0)"]


def ring_probes(half="xh"):
    return [f"v({half}.vt)", f"i(v.{half}.vring)"]


RING_NODES  = ring_nodes()
RING_PROBES = ring_probes()


def saved_vectors(probes, extra, halves=("xh",)):
    """Raw-file names of what a sweep saves, the rings' first stages first."""
    names = [node for half in halves for node in ring_nodes(half)]
    if probes:
        names += [probe for half in halves for probe in ring_probes(half)]
    return names + [name for name in extra if name not in names]


def save_name(vector):
    """ngspice save syntax of a raw-file name, i(vsource) as vsource#branch."""
    if vector.startswith("i(") and vector.endswith(")"):
        return vector[2:-1] + "#branch"
    return vector


def running_state(prefix="xh."):
    """.ic lines that start the ring running, away from its latched states."""
    lines = []
    for k in range(8):
        high = RING_HIGH if k % 2 == 0 else 0.0
        lines.append(f".ic v({prefix}o{k})={high} v({prefix}ob{k})={RING_HIGH - high}")
    return lines


def clock_source(vdd, clocked):
    if not clocked:
        return f"vclk clk_source 0 {vdd}"
    high = PERIOD / 2 - CLOCK_EDGE
    return (f"vclk clk_source 0 pulse(0 {vdd} {CLOCK_DELAY:.6g} {CLOCK_EDGE:.6g} "
            f"{CLOCK_EDGE:.6g} {high:.6g} {PERIOD:.6g})")


def sweep_deck(header, netlist, vdd, levels, rows, codes, temp=None, raw="sweep", probes=False,
               clocked=True, trim_pwl=None, extra=(), halves=("xh",)):
    """One deck that runs one transient per trim code over the levels.

    With clocked false the clock is held high, so the latches track and load
    the ring exactly as they do between clock edges. A trim_pwl pair of
    waveforms (trim1, trim0) steps the code inside one transient in place of
    one transient per code. Each name in halves is one instance of the
    half on the same pins, which in a mismatch run draws its own devices.
    """
    stop = rows[-1][2]
    lines = [
        "reduced V-to-f deck, levels per trim code",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{HALF_DECK}"',
        "",
        "* supply",
        f"vdd vdd 0 {vdd}",
        "",
        "* input",
        f"vin in_source 0 {input_pwl(levels, rows)}",
        f"rin in_source in {INPUT_OHM}",
        "",
        "* clock",
        clock_source(vdd, clocked),
        f"rclk clk_source clk {CLOCK_OHM}",
        "",
        "* static pins, range H",
        "vrange range_source 0 0",
        f"rrange range_source range_l {STATIC_OHM}",
        f"vtrim1 trim1_source 0 {trim_pwl[0] if trim_pwl else 0}",
        f"rtrim1 trim1_source trim1 {STATIC_OHM}",
        f"vtrim0 trim0_source 0 {trim_pwl[1] if trim_pwl else 0}",
        f"rtrim0 trim0_source trim0 {STATIC_OHM}",
        "",
    ]
    lines += [f"{half} in clk range_l trim1 trim0 vdd 0 vtof_half" for half in halves]
    lines += ["", "* ring started running, away from its latched states"]
    lines += [line for half in halves for line in running_state(f"{half}.")]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary"]
    if temp is not None:
        lines.append(f"option temp={temp}")
    saved = saved_vectors(probes, extra, halves)
    lines.append("save " + " ".join(save_name(vector) for vector in saved))
    if trim_pwl:
        lines += [f"tran {STEP:.6g} {stop:.6g}", f"write {raw}.raw"]
    else:
        for code in codes:
            lines += [
                f"alter vtrim1 dc={((code >> 1) & 1) * vdd}",
                f"alter vtrim0 dc={(code & 1) * vdd}",
                f"tran {STEP:.6g} {stop:.6g}",
                f"write {raw}_{code}.raw",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_frequencies(table, levels, rows, min_periods=MIN_PERIODS, half="xh"):
    """Ring frequency at each level, from o0 - ob0 over whole periods."""
    time = table["time"]
    difference = table[f"v({half}.o0)"] - table[f"v({half}.ob0)"]
    frequencies = []
    for level, (_, start, stop) in zip(levels, rows):
        try:
            frequencies.append(measure.frequency(time, difference, start, stop, min_periods))
        except measure.MeasureError as error:
            raise TrimError(f"no ring frequency at {level:.4g} V: {error}") from None
    return np.array(frequencies)


def window_mean(time, value, start, stop):
    """Time average of value between the first and last rising crossing of o0 - ob0."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise TrimError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def level_operating_points(table, levels, rows, half="xh"):
    """Ring supply current and vt at each level, averaged over whole periods."""
    time = table["time"]
    crossings = measure.crossings(time, table[f"v({half}.o0)"] - table[f"v({half}.ob0)"])
    current, vt = [], []
    for level, (_, start, stop) in zip(levels, rows):
        edges = crossings[(crossings >= start) & (crossings <= stop)]
        if len(edges) < 2:
            raise TrimError(f"no whole ring period at {level:.4g} V")
        current.append(window_mean(time, table[f"i(v.{half}.vring)"], edges[0], edges[-1]))
        vt.append(window_mean(time, table[f"v({half}.vt)"], edges[0], edges[-1]))
    return np.array(current), np.array(vt)


def sweep(workdir, header, netlist, vdd, levels, codes=CODES, temp=None, name="sweep",
          floor=F_FLOOR, points=None, clocked=True, extra=(), tables=None):
    """Frequencies at each level for each code, as {code: array}.

    floor is the lowest ring frequency expected at 0 V, which sizes the
    measurement windows. A dict given as points receives, for each code, the
    ring's supply current and vt at each level. The vectors named in extra
    are saved too, and a dict given as tables receives each code's waveforms
    with the level schedule.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    levels = [float(level) for level in levels]
    rows = schedule(levels, floor)
    deck = workdir / f"{name}.sp"
    probes = points is not None
    deck.write_text(sweep_deck(header, netlist, vdd, levels, rows, codes, temp, name, probes,
                               clocked, extra=extra))
    spice.run_ngspice(deck)
    results = {}
    for code in codes:
        table = spice.read_raw(workdir / f"{name}_{code}.raw", names=saved_vectors(probes, extra))
        results[code] = level_frequencies(table, levels, rows)
        if probes:
            points[code] = level_operating_points(table, levels, rows)
        if tables is not None:
            tables[code] = (table, rows)
    return results


def half_sweep(workdir, header, netlist, vdd, levels, code, halves=("xh",), temp=None,
               name="halves", floor=F_FLOOR):
    """Frequencies, ring current and vt at each level for each half, at one code.

    Returns {half: (frequencies, current, vt)} and the waveforms with the
    level schedule.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    levels = [float(level) for level in levels]
    rows = schedule(levels, floor)
    deck = workdir / f"{name}.sp"
    deck.write_text(sweep_deck(header, netlist, vdd, levels, rows, [code], temp, name, True,
                               halves=halves))
    spice.run_ngspice(deck)
    table = spice.read_raw(workdir / f"{name}_{code}.raw",
                           names=saved_vectors(True, (), halves))
    results = {}
    for half in halves:
        frequencies = level_frequencies(table, levels, rows, half=half)
        current, vt = level_operating_points(table, levels, rows, half=half)
        results[half] = (frequencies, current, vt)
    return results, (table, rows)


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------

def choose(tops, bottom, fmax=FMAX_27, span=SPAN_27):
    """Lowest code inside the window, and its f(0) and f(1.8 V).

    tops maps each code to its f(1.8 V). bottom(code) gives f(0) and is
    called only for codes under fmax, in ascending order, so the search runs
    the long 0 V window for as few codes as it can. The lowest code has the
    widest span and the least trim conductance at vt, which bends the curve
    least. Raises when no code lies in the window.
    """
    seen = {}
    for code in sorted(tops):
        top = tops[code]
        if top > fmax:
            continue
        seen[code] = bottom(code)
        if top <= seen[code]:
            continue
        if top - seen[code] >= span:
            return code, (seen[code], top)
    summary = ", ".join(
        f"code {code}: f(1.8 V) {tops[code] / 1e6:.2f} MHz" +
        (f", span {(tops[code] - seen[code]) / 1e6:.2f} MHz" if code in seen else "")
        for code in sorted(tops))
    raise TrimError(
        f"no trim code inside the window (f(1.8 V) at most {fmax / 1e6:.1f} MHz, "
        f"span at least {span / 1e6:.1f} MHz): {summary}")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def code_steps(codes, vdd, rows):
    """Trim pin waveforms that step through the codes at the rows' starts."""
    waves = []
    for bit in (1, 0):
        points = [(0.0, ((codes[0] >> bit) & 1) * vdd)]
        for (start, _, _), code in zip(rows[1:], codes[1:]):
            points.append((start, points[-1][1]))
            points.append((start + INPUT_EDGE, ((code >> bit) & 1) * vdd))
        waves.append("pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
    return waves


def search(workdir, header, netlist):
    """Trim code of this process corner, chosen at 27 C and 1.80 V.

    f(1.8 V) of every code comes from one transient that steps the code, and
    f(0) from one transient per code tried. The clock is held high, which
    moved the ring frequency by under 0.01% against a running clock.
    Returns the code and its frequencies at 0 V and 1.8 V.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # f(1.8 V), every code in one run
    codes = list(CODES)
    tops = [FULL_SCALE] * len(codes)
    rows = schedule(tops)
    deck = workdir / "search_top.sp"
    deck.write_text(sweep_deck(header, netlist, SEARCH_VDD, tops, rows, codes, SEARCH_TEMP,
                               "search_top", clocked=False,
                               trim_pwl=code_steps(codes, SEARCH_VDD, rows)))
    spice.run_ngspice(deck)
    table = spice.read_raw(workdir / "search_top.raw", names=RING_NODES)
    try:
        measured = level_frequencies(table, tops, rows)
    except TrimError as error:
        raise TrimError(f"search at 1.8 V: {error}") from None
    tops = dict(zip(codes, measured))

    # f(0), one run a code
    def bottom(code):
        return sweep(workdir, header, netlist, SEARCH_VDD, [0.0], codes=[code],
                     temp=SEARCH_TEMP, name=f"search_bottom{code}", clocked=False)[code][0]

    return choose(tops, bottom)

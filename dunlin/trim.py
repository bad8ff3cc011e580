# ----------------------------------------------------------------------------
# trim.py  reduced-deck V-to-f sweeps and the trim code search
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from dunlin import measure, spice, stimulus

ROOT = Path(__file__).resolve().parents[1]
HALF_DECK = stimulus.HALF

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

PERIOD       = stimulus.PERIOD
FULL_SCALE   = stimulus.FULL_SCALE
INPUT_EDGE   = 1e-9
RING_HIGH    = 1.0        # .ic level of a high ring node, near vt
STEP         = 0.2e-9     # largest time step
REFERENCE    = "xref"     # shared bias reference of the deck's halves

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


def half_lines(header, netlist, vdd, halves=("xh",)):
    """Models, cells and the halves of a reduced deck on one shared reference.

    Each name in halves is one instance of the half on the same pins, which in
    a mismatch run draws its own devices. A deck of one half loads the
    reference with the other half's output devices, as on the chip.
    """
    lines = [
        f'.include "{header}"',
        f".param vdd={vdd:g}",
        f'.include "{netlist}"',
        f'.include "{stimulus.CORE}"',
        f'.include "{HALF_DECK}"',
        "",
        "* halves on one bias reference",
        f"{REFERENCE} p ref_y ref_y vdd 0 dunlin_bias_ref",
    ]
    lines += [f"{half} inp clk range_l trim1 trim0 p vdd 0 vtof_half" for half in halves]
    if len(halves) == 1:
        lines.append("xother p vdd 0 vtof_other")
    return lines


def sweep_deck(header, netlist, vdd, levels, rows, codes, temp=None, raw="sweep", probes=False,
               clocked=True, trim_pwl=None, extra=(), halves=("xh",), range_l=False):
    """One deck that runs one transient per trim code over the levels.

    With clocked false the clock is held high, so the latches track and load
    the ring exactly as they do between clock edges. A trim_pwl pair of
    waveforms (trim1, trim0) steps the code inside one transient in place of
    one transient per code. Each name in halves is one instance of the
    half on the same pins, which in a mismatch run draws its own devices.
    range_l true selects range L.
    """
    stop = rows[-1][2]
    trim1, trim0 = trim_pwl if trim_pwl else ("0", "0")
    lines = ["reduced V-to-f deck, levels per trim code"]
    lines += half_lines(header, netlist, vdd, halves)
    lines += [""] + stimulus.sources(vdd, input_pwl(levels, rows), range_l=f"{vdd if range_l else 0:g}",
                                     trim1=trim1, trim0=trim0, clocked=clocked)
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
          floor=F_FLOOR, points=None, clocked=True, extra=(), tables=None, range_l=False):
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
                               clocked, extra=extra, range_l=range_l))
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

def per_half(value, code, what):
    """One code's frequencies as a 1-D array with one entry for each half."""
    try:
        values = np.atleast_1d(np.asarray(value, dtype=float))
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: {what} {value!r} is not a frequency") from None
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise TrimError(f"code {code}: {what} {value!r} is not a frequency for each half")
    return values


def choose(tops, bottom, fmax=FMAX_27, span=SPAN_27):
    """Lowest code whose worse half lies inside the window, and its frequencies.

    tops maps each code to its f(1.8 V), one number or one for each half.
    bottom(code) gives f(0) in the same form and is called only for codes
    whose highest f(1.8 V) is under fmax, in ascending order, so the search
    runs the long 0 V window for as few codes as it can. A code is kept when
    the higher f(1.8 V) meets fmax and the smaller span meets span. The
    lowest code has the widest span and the least trim conductance at vt,
    which bends the curve least. Returns the code with the lowest f(0) and
    the highest f(1.8 V) of its halves, and raises when no code lies in the
    window.
    """
    seen = {}
    for code in sorted(tops):
        top = per_half(tops[code], code, "f(1.8 V)")
        if np.max(top) > fmax:
            continue
        low = per_half(bottom(code), code, "f(0)")
        if len(low) != len(top):
            raise TrimError(f"code {code}: f(0) of {len(low)} halves against f(1.8 V) of {len(top)}")
        seen[code] = low
        if np.any(top <= low):
            continue
        if np.min(top - low) >= span:
            return code, (float(np.min(low)), float(np.max(top)))

    def describe(code):
        top = per_half(tops[code], code, "f(1.8 V)")
        text = f"code {code}: f(1.8 V) {np.max(top) / 1e6:.2f} MHz"
        if code in seen:
            text += f", span {np.min(top - seen[code]) / 1e6:.2f} MHz"
        return text

    raise TrimError(
        f"no trim code inside the window (f(1.8 V) at most {fmax / 1e6:.1f} MHz, "
        f"span at least {span / 1e6:.1f} MHz, worse half): "
        + ", ".join(describe(code) for code in sorted(tops)))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# The search's halves in a mismatch sample carry the model bench's instance
# names in the same order, so that both decks draw the same devices.
NOMINAL_HALVES = ("xh",)
SAMPLE_HALVES  = ("xp", "xn")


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


def search_halves(seed=None):
    """Halves that the search simulates: both in a mismatch sample, else one."""
    if seed is None:
        seed = os.environ.get("SIGNOFF_SEED", "")
    return SAMPLE_HALVES if str(seed).strip() else NOMINAL_HALVES


def search_run(workdir, header, netlist, name, levels, codes, halves, trim_pwl=None):
    """Frequency of each half at each level of one search deck, as {half: array}."""
    rows = schedule(levels)
    deck = workdir / f"{name}.sp"
    deck.write_text(sweep_deck(header, netlist, SEARCH_VDD, levels, rows, codes, SEARCH_TEMP,
                               name, clocked=False, trim_pwl=trim_pwl, halves=halves))
    spice.run_ngspice(deck)
    raw = workdir / (f"{name}.raw" if trim_pwl else f"{name}_{codes[0]}.raw")
    table = spice.read_raw(raw, names=saved_vectors(False, (), halves))
    return {half: level_frequencies(table, levels, rows, half=half) for half in halves}


def search(workdir, header, netlist, seed=None, record=None):
    """Trim code of this process corner, chosen at 27 C and 1.80 V.

    In a mismatch sample (seed, by default SIGNOFF_SEED, not empty) both
    halves are simulated on the shared reference and the worse half must
    meet the window; otherwise the halves are equal and one is simulated.
    f(1.8 V) of every code comes from one transient that steps the code, and
    f(0) from one transient per code tried, every half in the same run. The
    clock is held high, which moved the ring frequency by under 0.01%
    against a running clock. Returns the code with the lowest f(0) and the
    highest f(1.8 V) of its halves. A dict given as record receives each
    half's f(0) and f(1.8 V) at the chosen code.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    halves = search_halves(seed)

    # f(1.8 V), every code in one run
    codes = list(CODES)
    levels = [FULL_SCALE] * len(codes)
    rows = schedule(levels)
    try:
        measured = search_run(workdir, header, netlist, "search_top", levels, codes, halves,
                              trim_pwl=code_steps(codes, SEARCH_VDD, rows))
    except TrimError as error:
        raise TrimError(f"search at 1.8 V: {error}") from None
    tops = {code: [measured[half][index] for half in halves] for index, code in enumerate(codes)}

    # f(0), one run a code
    def bottom(code):
        try:
            measured = search_run(workdir, header, netlist, f"search_bottom{code}", [0.0], [code],
                                  halves)
        except TrimError as error:
            raise TrimError(f"search at 0 V, code {code}: {error}") from None
        return [measured[half][0] for half in halves]

    bottoms = {}
    code, frequencies = choose(tops, lambda code: bottoms.setdefault(code, bottom(code)))
    if record is not None:
        for index, half in enumerate(halves):
            record[half] = (bottoms[code][index], tops[code][index])
    return code, frequencies

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  V-to-f fit, jitter estimate and the model's spectrum
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from dunlin import bench, jitter, measure, model, spectrum, trim

FULL_SCALE  = 1.8
COMMON_MODE = 0.9
LEVELS      = 9
OVERRANGE   = [1.9, 1.98]
FLOOR_SHARE = 0.5          # of the search's f(0), to size the level windows

# Coherent tone: 49 cycles in 32768 clocks is 149.5 kHz, and 163 bins hold
# the 500 kHz band.
RECORD      = 32768
CYCLES      = 49
BAND_BINS   = int(500e3 / (model.CLOCK / RECORD))
AMPLITUDE   = 10 ** (-1 / 20)  # of full scale
SETTLE      = 256              # clocks dropped ahead of the record
MODEL_SEED  = 7

# Full scale is twice the span, so the model's 1.5% of full scale against
# conv is 3% of the span. The fit may take a tenth of that.
FIT_LIMIT   = 0.3e-2


class ModelBenchError(RuntimeError):
    pass


def tone():
    clock = np.arange(SETTLE + RECORD)
    swing = AMPLITUDE * FULL_SCALE / 2 * np.sin(2 * np.pi * CYCLES * (clock - SETTLE) / RECORD)
    return np.column_stack((COMMON_MODE + swing, COMMON_MODE - swing))


def label(level):
    return f"{level:.3f}".replace(".", "v")


def run(folder, header, netlist, vdd, temp, seed):
    folder = Path(folder)
    figures = {}

    # trim code, at 27 C and 1.80 V, on both halves in a mismatch sample
    searched = {}
    code, (bottom, _) = trim.search(folder / "trim", header, netlist, seed=seed, record=searched)
    figures["trim_code"] = code
    for half, (low, high) in searched.items():
        figures[f"trim_f_mhz_0v000_{half[1]}"] = low / 1e6
        figures[f"trim_f_mhz_1v800_{half[1]}"] = high / 1e6

    # V-to-f of each half at the corner. Outside a mismatch run the halves
    # are equal, so one is simulated for both. A sample keeps the search's
    # instance names and order, so both decks draw the same devices. The
    # windows are sized from the code's lowest f(0) at 27 C, which the
    # corners move by under 30%.
    halves = trim.SAMPLE_HALVES if seed else trim.SAMPLE_HALVES[:1]
    inside = list(measure.cosine_levels(0, FULL_SCALE, LEVELS))
    levels = inside + OVERRANGE
    results, (table, rows) = trim.half_sweep(folder / "vtof", header, netlist, vdd, levels, code,
                                             halves=halves, name="halves",
                                             floor=FLOOR_SHARE * bottom)

    # polynomial of each half, on the levels inside the input range
    coefficients = {}
    for half in halves:
        curve = results[half][0][:LEVELS]
        coefficients[half], residual = model.fit(inside, curve)
        span = curve[-1] - curve[0]
        figures[f"fit_error_pct_{half[1]}"] = residual / span * 100
        if residual > FIT_LIMIT * span:
            raise ModelBenchError(
                f"half {half[1]}: polynomial misses a level by {residual / 1e3:.1f} kHz "
                f"of a {span / 1e6:.2f} MHz span")
        for power, value in enumerate(coefficients[half]):
            figures[f"c{power}_{half[1]}"] = value
    positive = coefficients["xp"]
    negative = coefficients.get("xn", positive)

    # static figures of the worse half
    fmax, span, hd3, overrange = {}, {}, {}, {}
    for half in halves:
        frequencies = results[half][0]
        curve = frequencies[:LEVELS]
        fmax[half] = np.max(curve) / 1e6
        span[half] = (curve[-1] - curve[0]) / 1e6
        hd3[half] = measure.harmonic_dbc(inside, curve, 0, FULL_SCALE, 3)
        overrange[half] = np.max(frequencies[LEVELS:]) / 1e6
        for level, value in zip(levels, frequencies):
            figures[f"f_mhz_{label(level)}_{half[1]}"] = value / 1e6
    figures["fmax_worst_mhz"] = model.worse_half(fmax, halves, max)
    figures["span_worst_mhz"] = model.worse_half(span, halves, min)
    figures["hd3_worst_dbc"] = model.worse_half(hd3, halves, max)
    figures["f_overrange_worst_mhz"] = model.worse_half(overrange, halves, max)

    # jitter of one stage transition at mid-scale, from .noise
    index = LEVELS // 2
    middle = levels[index]
    frequencies, _, vt = results["xp"]
    slope = jitter.stage_slope(table, rows[index][1], rows[index][2], half="xp")
    noise = jitter.estimate(folder / "noise", header, netlist, vdd, temp, middle, code, vt[index],
                            frequencies[index], model.slope(positive, middle), slope)
    figures.update(noise)

    # coherent tone through the model, spectrum of the difference stream
    count_p, count_n = model.run(folder / "model", positive, negative, tone(),
                                 jitter=noise["jitter_ps_rms"] * 1e-12, seed=MODEL_SEED, code=code, vdd=vdd)
    stream = spectrum.difference(count_p[SETTLE:], count_n[SETTLE:])
    result = spectrum.analyse(stream, RECORD, CYCLES, BAND_BINS)
    full = model.full_scale(folder / "full_scale", positive, negative, code=code, vdd=vdd)
    figures["sndr_db"] = result["sndr_db"]
    figures["hd2_dbc"] = result["hd2_dbc"]
    figures["hd3_dbc"] = result["hd3_dbc"]
    figures["tone_dbfs"] = 20 * np.log10(abs(result["tone"]) * 2 / full)
    figures["full_scale_counts"] = full

    # untrimmed offset, the halves' difference at zero differential input
    offset = model.COUNTS * (model.frequency(positive, COMMON_MODE) -
                             model.frequency(negative, COMMON_MODE)) / model.CLOCK
    figures["offset_pct"] = offset / full * 100
    np.savetxt(folder / "stream.txt", stream, fmt="%d")
    return figures


if __name__ == "__main__":
    sys.exit(bench.main("model", lambda corner: run(corner.folder, corner.header, corner.netlist,
                                                    corner.vdd, corner.temp, corner.seed),
                        (ModelBenchError, model.ModelError, jitter.JitterError)))

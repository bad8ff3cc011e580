# ----------------------------------------------------------------------------
# model.py  runs of the real-number model in Icarus
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT     = Path(__file__).resolve().parents[1]
SOURCES  = [ROOT / "cells" / "dunlin_model.sv", ROOT / "benches" / "model_tb.sv"]
ORDER    = 4            # V-to-f polynomial
CLOCK    = 100e6
COUNTS   = 16           # marks per ring period, so c = 16 f / f_clk
TIMEOUT  = 600          # s, for one compile or run


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Polynomial
# ----------------------------------------------------------------------------

def fit(levels, frequencies, order=ORDER):
    """Coefficients c0..c4 of f(v) in Hz, lowest power first, and the worst residual in Hz."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(levels) < order + 2:
        raise ModelError(f"{len(levels)} levels cannot fit and check an order-{order} polynomial")
    coefficients = np.polynomial.polynomial.polyfit(levels, frequencies, order)
    residual = frequencies - np.polynomial.polynomial.polyval(levels, coefficients)
    return list(coefficients), float(np.max(np.abs(residual)))


def frequency(coefficients, voltage):
    return np.polynomial.polynomial.polyval(voltage, coefficients)


def slope(coefficients, voltage):
    return np.polynomial.polynomial.polyval(voltage, np.polynomial.polynomial.polyder(coefficients))


# ----------------------------------------------------------------------------
# Worse half
# ----------------------------------------------------------------------------

def worse_half(values, halves, worse):
    """The worse of the halves' figures, worse being max or min.

    values maps each half to its figure, and every name in halves must give
    a finite number.
    """
    if worse not in (max, min):
        raise ModelError("the worse half is the higher or the lower figure")
    if not halves:
        raise ModelError("no half to judge")
    figures = []
    for half in halves:
        if half not in values:
            raise ModelError(f"half {half} has no figure")
        value = values[half]
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.number)):
            raise ModelError(f"half {half}: {value!r} is not a number")
        if not np.isfinite(value):
            raise ModelError(f"half {half}: figure is {value}")
        figures.append(float(value))
    return worse(figures)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def parameters(positive, negative, jitter, seed, clocks, code=0, range_l=0, vdd=1.8):
    lines = [f"localparam real P{k} = {value:.12e};" for k, value in enumerate(positive)]
    lines += [f"localparam real N{k} = {value:.12e};" for k, value in enumerate(negative)]
    lines += [
        f"localparam real JITTER = {jitter:.6e};",
        f"localparam integer SEED = {int(seed)};",
        f"localparam integer CLOCKS = {int(clocks)};",
        f"localparam logic RANGE_L = 1'b{int(range_l)};",
        f"localparam logic [1:0] TRIM = 2'd{int(code)};",
        f"localparam real VDD = {float(vdd):.4f};",
    ]
    return "\n".join(lines) + "\n"


def run(folder, positive, negative, inputs, jitter=0.0, seed=1, code=0, range_l=0, vdd=1.8):
    """Counts of both halves for each clock of inputs, an array of (inp, inn) rows.

    positive and negative are the halves' coefficients c0..c4, fitted in
    range range_l for trim code code at supply vdd, which the model's pins
    are driven with.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 2 or inputs.shape[1] != 2 or not np.all(np.isfinite(inputs)):
        raise ModelError("inputs must be finite (inp, inn) rows")
    if len(positive) != ORDER + 1 or len(negative) != ORDER + 1:
        raise ModelError(f"each half needs {ORDER + 1} coefficients")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")

    clocks = len(inputs)
    (folder / "model_parameters.svh").write_text(parameters(positive, negative, jitter, seed, clocks,
                                                                       code, range_l, vdd))
    np.savetxt(folder / "stimulus.txt", inputs, fmt="%.9f")
    counts = folder / "counts.txt"
    counts.unlink(missing_ok=True)

    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp")] +
        [str(source) for source in SOURCES],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    (folder / "compile.log").write_text(compile_log.stdout)
    if compile_log.returncode != 0:
        raise ModelError(f"iverilog failed, see {folder / 'compile.log'}")

    run_log = subprocess.run(
        ["vvp", "-n", "model.vvp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        text=True, timeout=TIMEOUT)
    (folder / "model.log").write_text(run_log.stdout)
    if run_log.returncode != 0 or f"model_tb: {clocks} clocks done" not in run_log.stdout:
        raise ModelError(f"model run did not finish, see {folder / 'model.log'}")

    try:
        data = np.loadtxt(counts, dtype=int, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{counts}: {error}") from None
    if data.shape != (clocks, 2):
        raise ModelError(f"{counts}: {data.shape[0]} rows of {data.shape[1]}, {clocks} of 2 expected")
    if np.any(data < 0) or np.any(data > 8):
        raise ModelError(f"{counts}: a count outside 0 to 8")
    return data[:, 0], data[:, 1]


def levels_stimulus(levels, clocks, full_scale=1.8, common_mode=0.9):
    """Differential DC levels, each a fraction of full scale, held for clocks each."""
    rows = []
    for level in levels:
        half = level * full_scale / 2
        rows += [(common_mode + half, common_mode - half)] * clocks
    return np.array(rows)


def level_means(folder, positive, negative, levels, clocks, settle, **options):
    """Mean difference count of each level over its clocks after the first settle."""
    count_p, count_n = run(folder, positive, negative, levels_stimulus(levels, clocks), **options)
    difference = (count_p - count_n).reshape(len(levels), clocks)
    return difference[:, settle:].mean(axis=1)


def full_scale(folder, positive, negative, clocks=2000, settle=10, **options):
    """Mean difference count at +1.8 V minus that at -1.8 V."""
    means = level_means(folder, positive, negative, [1.0, -1.0], clocks, settle, **options)
    return float(means[0] - means[1])

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# finesweep.py  fine sweep record, written to doc/finesweep.rst
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import spice  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
OUTPUT  = ROOT / "doc" / "finesweep.rst"
LOG     = ROOT / "build" / "signoff" / "dunlin.sim.finesweep" / "spec" / "finesweep" / "slow_cold" / "command.log"
COMMAND = "signoff sim signoff/dunlin.toml finesweep --corner slow_cold"
CLOCK   = 100e6
SETTLE_NS = 120
LOCK_HZ   = 25       # scatter of a locked level over one window
COUNTS  = 16

CPU_LINE = re.compile(r"finesweep: ngspice CPU time (\d+) s")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def targets(figures):
    names = [name[len("target_mhz_"):] for name in figures if name.startswith("target_mhz_")]
    return sorted(names, key=lambda name: figures[f"target_mhz_{name}"])


def ratio_text(figures, name):
    ratio = figures[f"target_mhz_{name}"] * 1e6 * COUNTS / CLOCK
    for denominator in (1, 2, 3, 4):
        numerator = ratio * denominator
        if abs(numerator - round(numerator)) < 1e-6:
            return str(round(numerator)) if denominator == 1 else f"{round(numerator)}/{denominator}"
    return f"{ratio:.4f}"


def check(figures):
    wanted = ["trim_code", "fit_error_pct", "f0_mhz", "dwell_ns", "worst_diff_ppm", "flat_steps"]
    names = targets(figures)
    if not names:
        return ["target_mhz_*"]
    for name in names:
        wanted += [f"{kind}_{name}" for kind in
                   ("guess_v", "guess_hz", "centre_v", "step_uv", "levels", "step_hz",
                    "model_step_hz", "min_step_hz", "max_step_hz", "slope_change_pct", "flat_steps",
                    "worst_diff_ppm", "span_hz")]
        count = int(figures.get(f"levels_{name}", 0))
        wanted += [f"{kind}_{name}_{index:02d}" for index in range(count)
                   for kind in ("input_v", "f_hz", "model_hz", "diff_hz")]
    return [name for name in wanted if name not in figures]


def level_steps(frequencies):
    return [high - low for low, high in zip(frequencies, frequencies[1:])]


def locked_run(frequencies, target):
    """First index and length of the longest run of levels on the target."""
    best = (0, 0)
    start = None
    for index, value in enumerate(list(frequencies) + [None]):
        if value is not None and abs(value - target) <= LOCK_HZ:
            start = index if start is None else start
            continue
        if start is not None and index - start > best[1]:
            best = (start, index - start)
        start = None
    return best


def capture_hz(step_hz, dwell_ns):
    """Narrowest lock the sweep rate lets the phase settle into.

    With a sinusoidal pull of total width W on the phase of 16 f against
    f_clk, the phase settles with a time constant of 1/(16 pi W), and the
    sweep moves the free frequency by one step a dwell. The two meet where
    W equals the frequency moved in one time constant.
    """
    rate = step_hz / (dwell_ns * 1e-9)
    return math.sqrt(rate / (16 * math.pi))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def table(headings, rows):
    widths = [max(len(heading), *(len(row[column]) for row in rows))
              for column, heading in enumerate(headings)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(heading.ljust(width) for heading, width in zip(headings, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def write(figures, command, cpu):
    names = targets(figures)
    code = int(figures["trim_code"])
    dwell = figures["dwell_ns"]
    ratios = {name: ratio_text(figures, name) for name in names}
    below = [ratio for ratio in (1,) if ratio * CLOCK / COUNTS < figures["f0_mhz"] * 1e6]

    summary = []
    for name in names:
        summary.append([
            ratios[name],
            f"{figures[f'target_mhz_{name}']:.4f}",
            f"{figures[f'centre_v_{name}']:.6f}",
            f"{figures[f'step_uv_{name}']:.0f}",
            f"{figures[f'step_hz_{name}']:.1f}",
            f"{figures[f'levels_{name}']:.0f}",
            f"{figures[f'min_step_hz_{name}']:.1f}",
            f"{figures[f'max_step_hz_{name}']:.1f}",
            f"{figures[f'slope_change_pct_{name}']:.1f}",
            f"{figures[f'flat_steps_{name}']:.0f}",
            f"{figures[f'worst_diff_ppm_{name}']:+.1f}",
        ])
    summary_table = table(
        ["16 f/f_clk", "f, MHz", "Centre, V", "Step, uV", "Mean step, Hz", "Levels", "Least step, Hz",
         "Largest step, Hz", "Slope change, %", "Flat steps", "Worst diff, ppm"], summary)

    levels = []
    for name in names:
        for index in range(int(figures[f"levels_{name}"])):
            key = f"{name}_{index:02d}"
            step = "" if index == 0 else \
                f"{figures[f'f_hz_{key}'] - figures[f'f_hz_{name}_{index - 1:02d}']:.1f}"
            levels.append([
                ratios[name],
                f"{figures[f'input_v_{key}']:.6f}",
                f"{figures[f'f_hz_{key}']:.1f}",
                step,
                f"{figures[f'model_hz_{key}']:.1f}",
                f"{figures[f'diff_hz_{key}']:+.1f}",
                f"{figures[f'diff_hz_{key}'] / figures[f'model_hz_{key}'] * 1e6:+.1f}",
            ])
    level_table = table(["16 f/f_clk", "Input, V", "f, Hz", "Step, Hz", "Model, Hz", "Diff, Hz",
                         "Diff, ppm"], levels)

    def level_values(kind, name):
        return [figures[f"{kind}_{name}_{index:02d}"] for index in range(int(figures[f"levels_{name}"]))]

    model_steps = {name: figures[f"model_step_hz_{name}"] for name in names}
    step_hz = min(model_steps.values())
    step_uv = min(figures[f"step_uv_{name}"] for name in names)
    half = max((figures[f"levels_{name}"] - 1) / 2 for name in names)
    window_us = (dwell - SETTLE_NS) / 1e3
    capture = max(capture_hz(model_steps[name], dwell) for name in names)
    resolved = 2 * step_hz
    settle_us = 1e6 / (16 * math.pi * resolved)
    wobble = max(max(level_values("diff_hz", name)) - min(level_values("diff_hz", name))
                 for name in names)
    offset = max(abs(sum(level_values("diff_hz", name))) / figures[f"levels_{name}"] for name in names)

    found = []
    for name in names:
        frequencies = level_values("f_hz", name)
        steps = [high - low for low, high in zip(frequencies, frequencies[1:])]
        falls = [step for step in steps if step <= 0]
        target = figures[f"target_mhz_{name}"] * 1e6
        nearest = min(abs(value - target) for value in frequencies)
        if min(frequencies) < target < max(frequencies):
            reach = "The levels cross the ratio's frequency"
        else:
            side = "below" if max(frequencies) < target else "above"
            reach = f"Every level lies {side} the ratio's frequency, so the sweep does not cross it"
        if falls:
            found.append(
                f"Near 16 f/f_clk = {ratios[name]} the frequency fails to rise at {len(falls)} of "
                f"{len(steps)} steps, at most {figures[f'flat_steps_{name}']:.0f} in a row and by "
                f"as much as {-min(falls):.1f} Hz, which is a flat spot by the definition above. "
                f"A ring locked to the ratio would sit on {target / 1e6:.4f} MHz. {reach}, and "
                f"the nearest level lies {nearest:.1f} Hz from it.")
        else:
            found.append(
                f"Near 16 f/f_clk = {ratios[name]} every step raises the frequency, by at least "
                f"{figures[f'min_step_hz_{name}']:.1f} Hz, so there is no flat spot. {reach}, and "
                f"the nearest level lies {nearest:.1f} Hz from {target / 1e6:.4f} MHz.")
    for name in names:
        inputs = level_values("input_v", name)
        frequencies = level_values("f_hz", name)
        target = figures[f"target_mhz_{name}"] * 1e6
        first, length = locked_run(frequencies, target)
        if length < 2:
            continue
        last = first + length - 1
        rise = model_steps[name] * (length - 1)
        width = (inputs[last] - inputs[first]) * 1e6
        edge = " and reaches the end of the sweep" if first == 0 or last == len(inputs) - 1 else ""
        found.append(
            f"{length} consecutive levels near 16 f/f_clk = {ratios[name]}, from "
            f"{inputs[first]:.6f} V to {inputs[last]:.6f} V, sit within {LOCK_HZ:.0f} Hz of "
            f"{target / 1e6:.4f} MHz while the model rises by {rise:.0f} Hz across them. The "
            f"ring is locked to the ratio there, which is a flat spot at least {width:.0f} uV "
            f"wide{edge}.")
    found = "\n\n".join(textwrap.fill(paragraph, 76) for paragraph in found)
    deviations = sorted(abs(step - model_steps[name]) for name in names
                        for step in level_steps(level_values("f_hz", name)))
    scatter = deviations[len(deviations) // 2]
    largest = max(-min(level_steps(level_values("f_hz", name))) for name in names)
    if largest > 0:
        cause = ("several times larger, so they come from the ring and not from the measurement"
                 if largest > 3 * scatter else "no larger, so they cannot be told from it")
        found += "\n\n" + textwrap.fill(
            f"Half of all steps lie within {scatter:.0f} Hz of the model's step, which bounds "
            f"the scatter of the measurement itself. The falls are {cause}. No two neighbouring "
            f"levels sit on a ratio's frequency, so the sweep shows no lock onto a ratio.", 76) \
            if not any(locked_run(level_values("f_hz", name),
                                  figures[f"target_mhz_{name}"] * 1e6)[1] >= 2 for name in names) \
            else "\n\n" + textwrap.fill(
                f"Half of all steps lie within {scatter:.0f} Hz of the model's step, which "
                f"bounds the scatter of the measurement itself. The falls are {cause}.", 76)
    model_text = textwrap.fill(
        f"The worst difference from the model is {figures['worst_diff_ppm']:+.1f} ppm. It has a "
        f"mean of up to {offset:.0f} Hz on a target and moves by at most {wobble:.0f} Hz across "
        f"that target's levels, so most of it is the polynomial's error at that input, which "
        f"the seven levels leave between them.", 76)
    if capture > resolved:
        verdict = ("so a lock as wide as the measured kickback shift of a few hundred hertz "
                   "would not have time to show here as a flat spot, and would need a dwell of "
                   "tens of microseconds a level.")
    else:
        verdict = "which covers the locks that the steps resolve."
    steps_text = textwrap.fill(
        f"As far as the steps go, a lock at least two steps wide (about {resolved:.0f} Hz) "
        f"holds two or more levels, so it shows as a step that does not rise. A narrower lock "
        f"can fall between levels, and one narrower than a step ({step_hz:.0f} Hz) can hide "
        f"entirely.", 76)
    limit_text = textwrap.fill(
        f"The sweep cannot show a lock whose phase settles more slowly than the input moves. In "
        f"a sinusoidal phase model a lock of width W settles with a time constant of "
        f"1/(16 pi W), about {settle_us:.0f} us for {resolved:.0f} Hz, while the sweep moves "
        f"the ring by one step every {dwell / 1e3:.2f} us. Only locks wider than about "
        f"{capture:.0f} Hz have time to form, {verdict}", 76)
    skipped = ""
    if below:
        skipped = "\n\n" + textwrap.fill(
            f"The ratio 16 f = f_clk (6.25 MHz) lies below the ring's f(0) of "
            f"{figures['f0_mhz']:.3f} MHz at this corner, so it is not swept.", 76)
    ratio_list = " and ".join(f"{ratios[name]} ({figures[f'target_mhz_{name}']:.4f} MHz)"
                              for name in names)
    if command == COMMAND:
        source = f"The figures come from ``{command}``"
        maker = "``make finesweep``"
    else:
        source = (f"The figures come from ``{command}``, run by hand with the slow_cold header "
                  f"and netlist that ``signoff sim`` writes for the kickback bench")
        maker = "``scripts/finesweep.py``"
    source = textwrap.fill(f"{source}. The run took {cpu} s of ngspice CPU time on one "
                           f"thread, and the record was written by {maker}.", 76)

    text = f"""\
.. ----------------------------------------------------------------------------
.. finesweep.rst  fine input sweep, written by scripts/finesweep.py
.. ----------------------------------------------------------------------------

=================
Fine input sweep
=================

1. Design
=========

The latches kick a ring node in step with the clock, with a sign set by
the decision. Where 16 f/f_clk is close to a ratio of small integers the
kicks meet the ring at nearly the same phase clock after clock, so they can
pull the ring onto that ratio. The frequency then stays put while the input
moves, which gives a flat spot in the count against input that the
cosine-spaced levels never land on.

The sweep runs the reduced V-to-f deck at slow_cold, where the ring is
slowest and so reaches the lowest ratios, with the searched code ({code})
and the 100 MHz clock through its source resistance.
It steps the input finely around the levels where 16 f/f_clk is
{ratio_list}.{skipped}

Each target is found in three steps:

1. The model's order-4 polynomial is fitted to the seven cosine-spaced
   levels of the model bench, measured in the same run with the clock
   running and windows of about two periods, as in that bench. It misses a
   level by at most {figures['fit_error_pct']:.4f}% of the span.
2. The input at which the polynomial gives the target is simulated once
   with the clock held high, so that no pull can bias it, and the input is
   corrected by the measured error over the model's slope.
3. The input is stepped by {step_uv:.0f} uV, about {step_hz:.0f} Hz of ring
   frequency, over {half:.0f} steps either side of the corrected input. A
   target's first level settles for 1.5 us and every other level for 120 ns,
   and each is measured over the next {window_us:.2f} us. Every level of both
   targets lies in one transient, so the ring's phase against the clock
   carries from one level to the next.

The frequency of a level is the mean over the eight stages of a straight
line fitted through the rising crossings of each stage's outputs. Single
periods vary by several picoseconds even with the clock held, and the fit
leans less on the window's ends than a count of periods does.

A flat spot is a run of steps in which the frequency does not rise. The
slope change is the largest difference between neighbouring steps, as a
share of the model's step.

2. Results
==========

The first table gives each target's sweep and what it found.

{summary_table}

The second table gives every fine level, with the transistor frequency,
its rise from the level before, the model's frequency and the difference.

{level_table}

3. Result
=========

{found}

{model_text}

{steps_text}

{limit_text}

4. Source
=========

{source}
"""
    OUTPUT.write_text(text)


def main():
    parser = argparse.ArgumentParser(description="write doc/finesweep.rst from the bench's log")
    parser.add_argument("--log", type=Path, default=LOG)
    parser.add_argument("--command", default=COMMAND)
    arguments = parser.parse_args()

    if not arguments.log.is_file():
        print(f"finesweep: no log {arguments.log}", file=sys.stderr)
        return 1
    text = arguments.log.read_text()
    figures = spice.read_figures(text)
    missing = check(figures)
    if missing:
        print(f"finesweep: {arguments.log} lacks {', '.join(missing[:8])}", file=sys.stderr)
        return 1
    cpu = CPU_LINE.search(text)
    write(figures, arguments.command, cpu.group(1) if cpu else "an unrecorded")
    print(f"finesweep: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

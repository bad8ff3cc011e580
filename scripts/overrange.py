#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# overrange.py  fold input of both ranges, written to doc/overrange.rst
# ----------------------------------------------------------------------------

import datetime
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import spice, stimulus  # noqa: E402
from rst_table import table  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "signoff/dunlin.toml"
BENCH   = "overrange"
OUTPUT  = ROOT / "doc" / "overrange.rst"
CORNERS = ["typical", "slow_cold", "fast_hot"]
JOBS    = 2
TOP     = 1.98

# name, heading and full scale of each range
RANGES = [("h", "H", 1.8), ("l", "L", 0.9)]

# range L fold input of the earlier scratch sweep, in V
SCRATCH = {"typical": 1.34, "slow_cold": 1.71, "fast_hot": 1.18}

CPU_LINE = re.compile(r"ngspice CPU time (\d+) s")

# decks that the bench includes from the tree, beside sign-off's cell netlist
INCLUDED = [stimulus.CORE, stimulus.HALF, stimulus.DECK]


class OverrangeError(RuntimeError):
    pass


def output(corner):
    return Path("build") / "signoff" / f"dunlin.{BENCH}.{corner}"


def command(corner):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(output(corner)),
            "-j", "1"]


def simulate(corner):
    return subprocess.run(command(corner), cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)


def run_folder(corner):
    return ROOT / output(corner) / "spec" / BENCH / corner


def included():
    return [path.read_bytes() for path in INCLUDED]


def circuit_changes(before, after):
    """Files of the circuit that differ between corners or during the runs.

    The cells are edited while the sweep runs, so a record whose corners
    simulated different circuits is refused rather than written.
    """
    changes = [path.relative_to(ROOT) for path, old, new in zip(INCLUDED, before, after) if old != new]
    netlists = {(run_folder(corner) / "cells.spice").read_bytes() for corner in CORNERS}
    if len(netlists) > 1:
        changes.append("the cell netlist of the corners")
    return changes


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    name = result.stdout.strip()
    if result.returncode != 0 or not name:
        raise OverrangeError("git rev-parse gave no commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return name + (" with uncommitted changes" if changed else "")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def collect(corner, returncode):
    """Figures of one corner, checked for a whole and consistent set."""
    log = run_folder(corner) / "command.log"
    if not log.is_file():
        raise OverrangeError(f"{corner}: no {log.relative_to(ROOT)}")
    text = log.read_text()
    figures = spice.read_figures(text)
    if returncode != 0:
        raise OverrangeError(f"{corner}: signoff sim exited with {returncode}")

    wanted = ["trim_code", "fold_mhz"]
    for name, _, _ in RANGES:
        wanted += [f"f_full_scale_mhz_{name}", f"f_top_mhz_{name}", f"folds_{name}"]
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise OverrangeError(f"{corner}: no figure " + ", ".join(missing))

    fold = figures["fold_mhz"]
    for name, heading, _ in RANGES:
        bracket = [f"fold_v_{name}", f"fold_low_v_{name}", f"fold_high_v_{name}"]
        folds = figures[f"folds_{name}"]
        if folds == 1:
            if any(figure not in figures for figure in bracket):
                raise OverrangeError(f"{corner}, range {heading}: a fold without its bracket")
            value, low, high = (figures[figure] for figure in bracket)
            if not low <= value <= high:
                raise OverrangeError(f"{corner}, range {heading}: fold {value} V outside {low} V to {high} V")
        elif folds == 0:
            if any(figure in figures for figure in bracket):
                raise OverrangeError(f"{corner}, range {heading}: a bracket without a fold")
            if figures[f"f_top_mhz_{name}"] >= fold:
                raise OverrangeError(f"{corner}, range {heading}: {fold} MHz reached with no fold")
        else:
            raise OverrangeError(f"{corner}, range {heading}: folds_{name} = {folds}")

    cpu = CPU_LINE.findall(text)
    figures["cpu_s"] = float(cpu[-1]) if cpu else None
    return figures


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def fold_text(figures, name):
    if figures[f"folds_{name}"] == 0:
        return f"above {TOP:.2f} V", ""
    low, high = figures[f"fold_low_v_{name}"], figures[f"fold_high_v_{name}"]
    return f"{figures[f'fold_v_{name}']:.3f} V", f"{low:.2f} V to {high:.2f} V"


def findings(data):
    lines = []
    for name, heading, full_scale in RANGES:
        folded = [corner for corner in CORNERS if data[corner][f"folds_{name}"] == 1]
        if not folded:
            highest = max(data[corner][f"f_top_mhz_{name}"] for corner in CORNERS)
            lines.append(f"Range {heading} stays under 50 MHz up to {TOP:.2f} V at every corner, with "
                         f"at most {highest:.2f} MHz, so its count never folds.")
            continue
        lowest = min(folded, key=lambda corner: data[corner][f"fold_v_{name}"])
        value = data[lowest][f"fold_v_{name}"]
        where = "above" if value > full_scale else "inside"
        count = "every corner" if len(folded) == len(CORNERS) else \
            f"{len(folded)} of the {len(CORNERS)} corners"
        lines.append(f"Range {heading} folds at {count}, first at "
                     f"{value:.3f} V at {lowest}, {where} its {full_scale:.1f} V full scale. Between "
                     f"full scale and the fold the count still rises with the input, and above the "
                     f"fold an input reads as a valid lower value.")
    return lines


def series(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def comparison(data):
    folded = [corner for corner in CORNERS if data[corner]["folds_l"] == 1]
    if not folded:
        return []
    earlier = series([f"{SCRATCH[corner]:.2f} V at {corner}" for corner in CORNERS])
    now = series([f"{data[corner]['fold_v_l'] - SCRATCH[corner]:+.3f} V at {corner}"
                  for corner in folded])
    return [f"An earlier scratch sweep of the reduced deck in range L, with its own searched "
            f"codes, gave fold inputs of {earlier}. The fold inputs above differ from it by {now}."]


def document(data, revision, date):
    lines = [
        ".. " + "-" * 76,
        ".. overrange.rst  fold input of both ranges, written by scripts/overrange.py",
        ".. " + "-" * 76,
        "",
        "=========",
        "Overrange",
        "=========",
        "",
        "1. Fold of the count",
        "====================",
        "",
        "Each half counts the stages that toggled since the last clock, so its count",
        "per clock is 16 f / f_clk. It reaches 8 when the ring runs at f_clk / 2, 50 MHz",
        "with the 100 MHz clock, and 16 f / f_clk = 8 is the fold. A phase that",
        "toggles twice in one clock is not counted, so above 50 MHz the count folds",
        "back into the range and the converter stops being monotonic. The input at",
        "which the ring reaches 50 MHz is therefore the fold input of a range. Range H",
        "has a full scale of 1.8 V and range L of 0.9 V, and either range can see an",
        "input up to the 1.98 V supply.",
        "",
        "2. Measurement",
        "==============",
        "",
        "Each range is swept from 0 V to 1.98 V on the reduced V-to-f deck of one half",
        "(tuning network, ring and eight clocked latches with their SR holds) at each",
        "corner's own supply and temperature. Both ranges use the trim code that the",
        "corner's own search picks at 27 C and 1.80 V. The levels are 0 V, full scale",
        "and steps of 0.18 V up to 1.98 V. Where two steps bracket 50 MHz, levels",
        "every 0.06 V are added between them, and the fold input is interpolated",
        "linearly between the two levels that bracket 50 MHz. The frequency is taken",
        "from interpolated zero crossings of o0 - ob0 over whole ring periods after",
        "vt settles, never from the FDC marks.",
        "",
        "3. Results",
        "==========",
        "",
        "The following table gives the trim code, the ring frequency at full scale and",
        "at 1.98 V, and the fold input with the levels that bracket it, for each",
        "corner and range.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        figures = data[corner]
        for name, heading, _ in RANGES:
            fold, bracket = fold_text(figures, name)
            rows.append([corner, heading, f"{figures['trim_code']:.0f}",
                         f"{figures[f'f_full_scale_mhz_{name}']:.2f}",
                         f"{figures[f'f_top_mhz_{name}']:.2f}", fold, bracket])
    lines += table(["Corner", "Range", "Trim code", "f at full scale, MHz", "f at 1.98 V, MHz",
                    "Fold input", "Bracket"], rows)
    for paragraph in findings(data) + comparison(data):
        lines += [""] + (textwrap.wrap(paragraph, 79) if paragraph else [])
    lines += [
        "",
        "4. Future work",
        "==============",
        "",
        "The architecture (section 7, Beyond the specification) names an overrange",
        "flag as later work, a divided count of o0 in each half compared with the",
        "marks in the back-end. It is not part of the present design.",
        "",
        "5. Source",
        "=========",
        "",
    ]
    lines += textwrap.wrap(
        f"The record comes from ``make overrange`` at commit {revision}, run on {date}. "
        "It was simulated from the reduced deck with the drawn tuning network and ring "
        "extracted and every other block as schematic. The script ran, for each corner:", 79)
    lines += [
        "",
        f"* ``{' '.join(command('CORNER'))}``",
    ]
    return "\n".join(lines) + "\n"


def main():
    # two corners at a time
    before = included()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(CORNERS, pool.map(simulate, CORNERS)))
    after = included()

    data, failures = {}, []
    for corner in CORNERS:
        sys.stdout.write(results[corner].stdout)
        try:
            data[corner] = collect(corner, results[corner].returncode)
        except OverrangeError as error:
            failures.append(str(error))
    if not failures:
        changes = circuit_changes(before, after)
        if changes:
            failures.append("the circuit changed during the run: " + ", ".join(map(str, changes)))
    if failures:
        for failure in failures:
            print(f"overrange: {failure}", file=sys.stderr)
        return 1

    try:
        revision = commit()
    except OverrangeError as error:
        print(f"overrange: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(document(data, revision, datetime.date.today().isoformat()))
    for corner in CORNERS:
        cpu = data[corner]["cpu_s"]
        print(f"overrange: {corner} ngspice CPU time " + (f"{cpu:.0f} s" if cpu is not None else "not printed"))
    print(f"overrange: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

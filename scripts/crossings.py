#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  shortest benches at the crossings, into doc/crossings.rst
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "sweeps/crossings.toml"
RUNS    = ROOT / "build" / "crossings"
OUTPUT  = ROOT / "doc" / "crossings.rst"
BENCHES = {"vtof": "command.log", "ranges": "post.log", "startup": "command.log"}
CORES   = 6

# name, process and conditions, as in sweeps/crossings.toml
CORNERS = [
    ("ss_hot_high",      "ss, res and cap high", "1.98 V, 125 C"),
    ("ff_cold_low",      "ff, res and cap low",  "1.62 V, -40 C"),
    ("ff_hot_low",       "ff, res and cap low",  "1.62 V, 125 C"),
    ("tt_passives_high", "tt, res and cap high", "1.80 V, 27 C"),
    ("tt_passives_low",  "tt, res and cap low",  "1.80 V, 27 C"),
]

# figure, heading, format, and the specification's bound (low, high)
FIGURES = [
    ("vtof.trim_code",        "Code",          "{:.0f}", None),
    ("vtof.hd3_dbc",          "HD3, dBc",      "{:.1f}", (None, -52)),
    ("vtof.fmax_mhz",         "fmax, MHz",     "{:.2f}", (None, 45)),
    ("vtof.span_mhz",         "Span, MHz",     "{:.2f}", None),
    ("vtof.f_overrange_mhz",  "f(1.98 V), MHz", "{:.2f}", (None, 48)),
    ("ranges.fs_ratio",       "H/L ratio",     "{:.3f}", (1.94, 2.06)),
    ("startup.time_ns",       "Start, ns",     "{:.0f}", (None, 1000)),
    ("startup.trim_code",     "Start code",    "{:.0f}", None),
]

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class CrossingError(RuntimeError):
    pass


def read_figures(bench, corner):
    log = RUNS / "spec" / bench / corner / BENCHES[bench]
    if not log.is_file():
        return {}
    return {f"{bench}.{name}": float(value) for name, value in FIGURE_LINE.findall(log.read_text())}


def missed(value, bound):
    if bound is None:
        return False
    low, high = bound
    return (low is not None and value < low) or (high is not None and value > high)


def table(results):
    headings = ["Crossing", "Process", "Supply, temp"] + [heading for _, heading, _, _ in FIGURES]
    rows = []
    for corner, process, conditions in CORNERS:
        row = [corner.replace("_", " "), process, conditions]
        for figure, _, form, bound in FIGURES:
            value = results[corner].get(figure)
            if value is None:
                row.append("no value")
            else:
                row.append(form.format(value) + (" (miss)" if missed(value, bound) else ""))
        rows.append(row)
    widths = [max(len(headings[i]), *(len(row[i]) for row in rows)) for i in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def write(results, command, commit):
    misses = [(corner, figure) for corner, _, _ in CORNERS for figure, _, _, bound in FIGURES
              if figure in results[corner] and missed(results[corner][figure], bound)]
    absent = [(corner, figure) for corner, _, _ in CORNERS for figure, _, _, _ in FIGURES
              if figure not in results[corner]]
    codes = {}
    for corner, process, _ in CORNERS:
        for figure in ("vtof.trim_code", "startup.trim_code"):
            if figure in results[corner]:
                codes.setdefault(process, set()).add(int(results[corner][figure]))
    split = [process for process, found in codes.items() if len(found) > 1]

    lines = [
        ".. " + "-" * 76,
        ".. crossings.rst  benches at the crossings, written by scripts/crossings.py",
        ".. " + "-" * 76,
        "",
        "=========",
        "Crossings",
        "=========",
        "",
        "1. Runs",
        "=======",
        "",
        "The vtof, ranges and startup benches were run once at each crossing of",
        "process, supply, temperature and passives below, outside sign-off, with the",
        "drawn tuning network and ring extracted as in sign-off. Every",
        "search ran at 27 C and 1.80 V with the crossing's process, resistor and",
        "capacitor models, so a crossing takes the code of its process. The span",
        "row of the specification binds at ss, 1.62 V and -40 C alone, so the span",
        "is printed here without a bound.",
        "",
        "2. Figures",
        "==========",
        "",
        "The table gives every figure, schematic, with (miss) beside each that",
        "falls outside the specification's limit.",
        "",
    ] + table(results) + [""]
    lines += ["3. Result", "=========", ""]
    if misses:
        lines.append("The following figures miss the specification's limits:")
        lines.append("")
        lines += [f"* {corner}, {figure}: {results[corner][figure]:.4g}" for corner, figure in misses]
    else:
        lines.append("Every figure with a limit meets it.")
    if absent:
        lines += ["", "The following figures were not produced, because the bench failed:", ""]
        lines += [f"* {corner}, {figure}" for corner, figure in absent]
    lines.append("")
    if split:
        lines.append("Runs of one process printed different codes: " + ", ".join(split) + ".")
    else:
        lines.append("Every run of one process printed one code.")
    lines += ["", "4. Source", "=========", "",
              f"The figures come from ``{' '.join(command)}`` at commit {commit}."]
    OUTPUT.write_text("\n".join(lines) + "\n")
    return misses, absent, split


def main():
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(c for c, _, _ in CORNERS),
               "-j", str(CORES), "--out", str(RUNS.relative_to(ROOT))]
    status = subprocess.run(command, cwd=ROOT).returncode
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    results = {corner: {} for corner, _, _ in CORNERS}
    for corner in results:
        for bench in BENCHES:
            results[corner].update(read_figures(bench, corner))
    misses, absent, split = write(results, command, commit)
    print(f"crossings: {len(misses)} misses, {len(absent)} figures absent, written to {OUTPUT}")
    return 1 if status or absent or split else 0


if __name__ == "__main__":
    sys.exit(main())

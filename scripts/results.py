#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results.py  results table of README.md from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
BEGIN = "<!-- results: written by scripts/results.py -->"
END = "<!-- end of results -->"
DATASHEET = ROOT / "doc" / "datasheet.rst"
SHEET_BEGIN = ".. characteristics: written by scripts/results.py"
SHEET_END = ".. end of characteristics"

# figures of the model bench come from the model, the logic's from RTL and
# the flow's from the routed netlist, the rest from SPICE
# A bench whose every listed cell is drawn runs on "configured" netlists.
SOURCE = {"schematic": "schematic", "extracted": "extracted", "layout": "extracted", "c": "extracted",
          "rc": "extracted", "configured": "extracted"}
BENCH_SOURCE = {"model": "model", "logic": "RTL in Icarus", "flow": "routed netlist"}
# figures of the model bench read from its SPICE V-to-f levels, not the model
SPICE_FIGURES = {"model.fmax_worst_mhz", "model.span_worst_mhz", "model.hd3_worst_dbc"}


class ResultsError(RuntimeError):
    pass


def rows_of(files):
    """Locked rows and the project's own, by name."""
    return {row["name"]: row for path in files for row in tomllib.loads(path.read_text()).get("spec", [])}


def bound(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def within(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def source(row, netlist, drawn=()):
    """Model, schematic or extracted, as the figure's bench simulated it.

    drawn lists the cells with a layout key that the bench simulates, which
    sign-off takes extracted while it calls the netlist schematic for the rest.
    """
    bench = row["figure"].split(".")[0]
    if bench in BENCH_SOURCE and row["figure"] not in SPICE_FIGURES:
        return BENCH_SOURCE[bench]
    if netlist not in SOURCE:
        raise ResultsError(f"row {row['name']}: unknown netlist '{netlist}'")
    if SOURCE[netlist] == "schematic" and drawn:
        return f"schematic, {' and '.join(drawn)} extracted"
    return SOURCE[netlist]


def drawn_cells(files):
    """For each bench, the drawn cells among those that it simulates."""
    config = {}
    for path in files:
        for key, value in tomllib.loads(path.read_text()).items():
            if isinstance(value, list):
                config.setdefault(key, []).extend(value)
            else:
                config.setdefault(key, value)
    layouts = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    drawn = {}
    for bench in config.get("bench", []):
        if "deck" in bench:
            text = deck_text(ROOT / bench["deck"])
            cells = [cell for cell in layouts if re.search(rf"\b{cell}\b", text)]
        else:
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
        drawn[bench["name"]] = sorted(cell.removeprefix("dunlin_") for cell in cells if cell in layouts)
    return drawn


def deck_text(path):
    """A deck's text with the text of the files that it includes, comments dropped."""
    text = ""
    for line in path.read_text().splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)", line, re.IGNORECASE)
        if match and (path.parent / match.group(1)).is_file():
            text += deck_text(path.parent / match.group(1))
        text += line.split("$")[0] + "\n"
    return text


def limits_of(values):
    """Limits and configuration files of the run whose values.csv is given.

    A run of signoff/NAME.toml leaves build/signoff/NAME/spec/values.csv.
    """
    name = Path(values).resolve().parent.parent.name
    files = [ROOT / "signoff" / f"{name}.limits.toml", ROOT / "signoff" / f"{name}.toml"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ResultsError(f"{values}: no configuration {', '.join(missing)}")
    return name, files


def records_of(values):
    name, files = limits_of(values)
    rows = rows_of(files)
    with open(values, newline="") as stream:
        records = list(csv.DictReader(stream))
    if not records:
        raise ResultsError(f"{values} holds no figure")
    for record in records:
        if record["row"] not in rows:
            raise ResultsError(f"{values}: row '{record['row']}' is in no configuration")
        yield name, rows[record["row"]], record


def table(runs, run):
    lines = [
        BEGIN,
        f"The figures below come from {run}. A row that is absent was not measured "
        "in that run and stands in signoff/pending.",
        "",
        "| Row | Corner | Figure | Unit | Limit | Source | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    drawn = {values: drawn_cells(limits_of(values)[1]) for values in runs}
    for values, (config, row, record) in ((values, item) for values in runs
                                          for item in records_of(values)):
        cells = drawn[values].get(row["figure"].split(".")[0], [])
        name = row["name"] if config == "dunlin" else f"{config}: {row['name']}"
        try:
            value = float(record["value"])
        except ValueError:
            raise ResultsError(f"row '{name}' has no number") from None
        status = "met" if within(row, value) else "unmet"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {record['where']} | {value:.4g} | {record['unit']} | "
                     f"{bound(row)} | {source(row, record['netlist'], cells)} | {status} |")
    lines.append(END)
    return "\n".join(lines)


def worst_of(row, records):
    """The record farthest toward or past the row's bound."""
    def margin(record):
        value = float(record["value"])
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins)
    return min(records, key=margin)


def typical_cell(typical, records):
    """The typical figure, or the mean of a row that only mismatch samples judge."""
    if typical:
        return f"     - {float(typical[0]['value']):.4g}"
    samples = [float(record["value"]) for record in records if "sample" in record["where"]]
    if samples:
        return f"     - mean {sum(samples) / len(samples):.4g}"
    return "     - not run"


def characteristics(runs, run):
    """The datasheet's table: one line per row, typical and worst figures."""
    grouped = {}
    for values in runs:
        name, files = limits_of(values)
        drawn = drawn_cells(files)
        for config, row, record in records_of(values):
            key = row["name"] if config == "dunlin" else f"{config}: {row['name']}"
            entry = grouped.setdefault(key, {"row": row, "records": []})
            entry["records"].append(record)
            entry["source"] = source(row, record["netlist"], drawn.get(row["figure"].split(".")[0], []))

    lines = [
        SHEET_BEGIN,
        "",
        f"The figures below come from {run}, one line per row of the specification",
        "and of the design's own bounds. The worst figure is the one nearest its limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 30 12 12 10 16 18 10",
        "",
        "   * - Row",
        "     - Parameter",
        "     - Limit",
        "     - Typical",
        "     - Worst",
        "     - Worst at",
        "     - Source",
        "     - Status",
    ]
    for key, entry in grouped.items():
        row, records = entry["row"], entry["records"]
        unit = f" {records[0]['unit']}" if records[0]["unit"] else ""
        typical = [record for record in records if record["where"] == "typical"]
        worst = worst_of(row, records)
        met = all(within(row, float(record["value"])) for record in records)
        status = "met" if met else "unmet"
        if row.get("stretch"):
            status += " (stretch)"
        lines += [
            f"   * - {key}",
            f"     - {row.get('about', '')}",
            f"     - {bound(row)}{unit}",
            typical_cell(typical, records),
            f"     - {float(worst['value']):.4g}",
            f"     - {worst['where']}",
            f"     - {entry['source']}",
            f"     - {status}",
        ]
    lines += ["", SHEET_END]
    return "\n".join(lines)


MODEL_CORNERS = ("typical", "slow_cold", "fast_hot")
CORNER_COLUMNS = [("trim_code", "{:.0f}"), ("sndr_db", "{:.1f}"), ("hd2_dbc", "{:.1f}"),
                  ("hd3_dbc", "{:.1f}"), ("jitter_ps_rms", "{:.1f}"), ("network_pa_rthz", "{:.2f}"),
                  ("full_scale_counts", "{:.3f}")]
SAMPLE_COLUMNS = [("trim_code", "{:.0f}"), ("sndr_db", "{:.1f}"), ("hd2_dbc", "{:.1f}"),
                  ("hd3_worst_dbc", "{:.1f}"), ("fmax_worst_mhz", "{:.2f}"), ("span_worst_mhz", "{:.2f}"),
                  ("offset_pct", "{:+.1f}")]


def model_figures(spec, run):
    """Figures that the model bench printed in one run folder."""
    log = spec / "model" / run / "command.log"
    if not log.is_file():
        raise ResultsError(f"no model log {log}")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def model_rows(spec, runs, columns, extra=None):
    """List-table rows of the model bench's figures, one a run folder."""
    lines = []
    for run in runs:
        figures = model_figures(spec, run)
        missing = [name for name, _ in columns if name not in figures]
        if missing:
            raise ResultsError(f"model run {run} lacks {', '.join(missing)}")
        lines.append(f"   * - {run.replace('_sample_', ' sample ')}")
        lines += [f"     - {form.format(figures[name])}" for name, form in columns]
        if extra:
            lines.append(f"     - {extra(figures)}")
    return lines


def model_tables(values):
    """The datasheet's tables of the model bench at the corners and samples."""
    spec = Path(values).resolve().parent
    def order(name):
        corner, number = name.split("_sample_")
        return MODEL_CORNERS.index(corner), int(number)

    samples = sorted((folder.name for folder in (spec / "model").glob("*_sample_*")), key=order)
    if not samples:
        raise ResultsError(f"no model samples under {spec / 'model'}")
    corners = "\n".join(
        [".. model corners: written by scripts/results.py", "", ".. list-table::",
         "   :header-rows: 1", "   :widths: 16 10 12 12 12 14 14 10", "",
         *header(["Corner", "Code", "SNDR (dB)", "HD2 (dBc)", "HD3 (dBc)", "Jitter (ps rms)",
                  "Noise at vt (pA/rtHz)", "Full scale (counts)"])] +
        model_rows(spec, MODEL_CORNERS, CORNER_COLUMNS) +
        ["", ".. end of model corners"])
    halves = "\n".join(
        [".. model samples: written by scripts/results.py", "", ".. list-table::",
         "   :header-rows: 1", "   :widths: 18 7 9 9 11 10 10 10 16", "",
         *header(["Sample", "Code", "SNDR (dB)", "HD2 (dBc)", "Worse HD3 (dBc)", "Worse fmax (MHz)",
                  "Worse span (MHz)", "Offset (% FS)", "f(0), P and N half (MHz)"])] +
        model_rows(spec, samples, SAMPLE_COLUMNS,
                   lambda figures: f"{figures['c0_p'] / 1e6:.1f} and {figures['c0_n'] / 1e6:.1f}") +
        ["", ".. end of model samples"])
    return corners, halves


def header(names):
    return [f"   * - {names[0]}"] + [f"     - {name}" for name in names[1:]]


def replace_between(path, begin, end, text):
    content = path.read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(content):
        raise ResultsError(f"{path.name} has no results markers")
    path.write_text(pattern.sub(lambda _: text, content))


def main():
    parser = argparse.ArgumentParser(description="write the results tables of README.md and the datasheet")
    parser.add_argument("values", type=Path, nargs="+", help="values.csv of each sign-off run")
    parser.add_argument("--run", required=True, help="words naming the run, for the tables' sentence")
    arguments = parser.parse_args()
    try:
        replace_between(README, BEGIN, END, table(arguments.values, arguments.run))
        replace_between(DATASHEET, SHEET_BEGIN, SHEET_END,
                        characteristics(arguments.values, arguments.run))
        models = [values for values in arguments.values if limits_of(values)[0] == "dunlin"]
        if len(models) != 1:
            raise ResultsError("the model tables need the values.csv of signoff/dunlin.toml once")
        corners, samples = model_tables(models[0])
        replace_between(DATASHEET, ".. model corners: written by scripts/results.py",
                        ".. end of model corners", corners)
        replace_between(DATASHEET, ".. model samples: written by scripts/results.py",
                        ".. end of model samples", samples)
    except (OSError, ResultsError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

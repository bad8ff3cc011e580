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

# figures of the model bench come from the model, the rest from SPICE
SOURCE = {"schematic": "schematic", "extracted": "extracted", "layout": "extracted", "c": "extracted",
          "rc": "extracted"}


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


def source(row, netlist):
    if row["figure"].startswith("model."):
        return "model"
    if netlist not in SOURCE:
        raise ResultsError(f"row {row['name']}: unknown netlist '{netlist}'")
    return SOURCE[netlist]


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
    for config, row, record in (item for values in runs for item in records_of(values)):
        name = row["name"] if config == "dunlin" else f"{config}: {row['name']}"
        try:
            value = float(record["value"])
        except ValueError:
            raise ResultsError(f"row '{name}' has no number") from None
        status = "met" if within(row, value) else "unmet"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {record['where']} | {value:.4g} | {record['unit']} | "
                     f"{bound(row)} | {source(row, record['netlist'])} | {status} |")
    lines.append(END)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="write the results table of README.md")
    parser.add_argument("values", type=Path, nargs="+", help="values.csv of each sign-off run")
    parser.add_argument("--run", required=True, help="words naming the run, for the table's sentence")
    arguments = parser.parse_args()
    try:
        text = table(arguments.values, arguments.run)
        readme = README.read_text()
        pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
        if not pattern.search(readme):
            raise ResultsError("README.md has no results markers")
        README.write_text(pattern.sub(lambda _: text, readme))
    except (OSError, ResultsError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

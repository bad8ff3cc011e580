# ----------------------------------------------------------------------------
# spice.py  ngspice batch runs and wrdata tables
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


# ngspice keeps going after many of these, so the log is searched for them
FATAL_PATTERNS = [
    r"^\s*Error[: ]",
    r"^\s*ERROR",
    r"Simulation interrupted",
    r"Timestep too small",
    r"singular matrix",
    r"could not find a valid modelname",
    r"Unknown subckt",
    r"unknown subckt",
    r"no such vector",
    r"is not available or has zero length",
    r"^\s*meas .* failed",
    r"doAnalyses: .* aborted",
    r"run simulation\(s\) aborted",
]


def run_ngspice(deck, log=None):
    """Run one deck in batch mode and return the log text."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=deck.parent,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    for pattern in FATAL_PATTERNS:
        match = re.search(pattern, result.stdout, re.MULTILINE)
        if match:
            line = result.stdout[match.start():].splitlines()[0].strip()
            raise SpiceError(f"{deck.name}: {line} (see {log})")
    return result.stdout


def read_wrdata(path, names=None):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to array. Every requested name must be
    present, and every value finite.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"{path}: table has fewer than two rows")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpiceError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: non-finite value")
    table = {name: data[:, column] for column, name in enumerate(header)}

    for name in names or []:
        if name not in table:
            raise SpiceError(f"{path}: no column {name}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpiceError(f"{path}: scale column is not monotonic")
    return table


def read_raw(path, names=None):
    """Read a real, binary ngspice raw file (set filetype=binary, write).

    Returns a dict of vector name to array. Every requested name must be
    present, and every value finite.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    variables = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            variables = [entry.split()[1] for entry in header[number + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: flags '{fields.get('Flags')}', real data expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: unreadable header") from None
    if len(variables) != count:
        raise SpiceError(f"{path}: {len(variables)} variables listed, {count} declared")

    payload = blob[marker + len("Binary:\n"):]
    if len(payload) != 8 * count * points:
        raise SpiceError(f"{path}: {len(payload)} bytes of data, {8 * count * points} declared")
    data = np.frombuffer(payload, dtype="<f8")
    if points < 2:
        raise SpiceError(f"{path}: fewer than two points")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: non-finite value")

    table = {name: data[:, column].copy() for column, name in enumerate(variables)}
    for name in names or []:
        if name not in table:
            raise SpiceError(f"{path}: no vector {name}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpiceError(f"{path}: scale vector is not monotonic")
    return table


def read_figures(text):
    """Collect 'name = number' lines, as ngspice's print and echo write them."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures

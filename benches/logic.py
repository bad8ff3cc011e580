#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  Icarus run of the decimator's self-checking bench
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = [
    "cells/dunlin_model.sv",
    "cells/dunlin_count.sv",
    "cells/dunlin_sinc3.sv",
    "cells/dunlin_backend.sv",
    "benches/logic_tb.sv",
]
TOP     = "logic_tb"
FIGURES = ("failures", "unknown_outputs")

# The bench stops itself after a fixed count of clocks. These only catch a
# simulator that hangs without advancing time.
COMPILE_TIMEOUT = 60
RUN_TIMEOUT     = 180

RESULT = re.compile(r"^(\w+) = (\d+)$")
NOTE   = re.compile(r"^(logic_tb|dunlin_model): ")


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def call(command, folder, log, timeout):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} did not finish in {timeout} s")
    (folder / log).write_text(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return done


def parse(text):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        if NOTE.match(line):
            print(line, file=sys.stderr)
            continue
        match = RESULT.match(line)
        if match is None or match.group(1) not in FIGURES:
            raise LogicError(f"unparsed line from the simulation: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name in figures:
            raise LogicError(f"{name} printed twice")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError(f"no result line for {', '.join(missing)}")
    return figures


def run(folder):
    iverilog = tool("iverilog")
    vvp      = tool("vvp")

    sources = [ROOT / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{source} is missing")

    image = folder / "logic_tb.vvp"
    if image.exists():
        image.unlink()
    call([iverilog, "-g2012", "-s", TOP, "-o", str(image)] + [str(s) for s in sources],
         folder, "compile.log", COMPILE_TIMEOUT)

    done = call([vvp, "-n", str(image)], folder, "simulation.log", RUN_TIMEOUT)
    return parse(done.stdout + "\n" + done.stderr)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        if not folder.is_dir():
            raise LogicError(f"{folder} is not a folder")
        figures = run(folder)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"logic: Icarus CPU time {cpu:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# bench.py  entry point of the command benches
# ----------------------------------------------------------------------------

import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from dunlin import measure, spice, trim

# every bench fails on these with its message and no figure
ERRORS = (trim.TrimError, measure.MeasureError, spice.SpiceError)


@dataclass(frozen=True)
class Corner:
    folder:  Path
    header:  str
    netlist: str
    vdd:     float
    temp:    float
    seed:    str


def corner():
    """The run that sign-off started, from its environment."""
    return Corner(
        folder=Path(os.environ["SIGNOFF_DIR"]),
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        seed=os.environ.get("SIGNOFF_SEED", ""),
    )


def main(name, run, errors=(), digits=6):
    """Run a bench on sign-off's corner and print its figures.

    run takes the Corner and returns a dict of figures, printed as
    'name = value' to the given significant digits. An exception of errors
    or ERRORS fails the bench with its message on stderr and no figure.
    """
    try:
        figures = run(corner())
    except (*ERRORS, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.{digits}g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{name}: ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    return 0

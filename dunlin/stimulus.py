# ----------------------------------------------------------------------------
# stimulus.py  constants and sources of the shared stimulus deck
# ----------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stimulus.spice"
CORE = ROOT / "cells" / "dunlin_core.spice"
HALF = ROOT / "benches" / "vtof_half.spice"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class StimulusError(RuntimeError):
    pass


def number(text):
    """A SPICE number with its scale suffix, such as 150p or 1k."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?", text.strip().lower())
    if not match:
        raise StimulusError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def constants(path=DECK):
    """The .param constants of the stimulus deck, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if match:
            values[match.group(1).lower()] = number(match.group(2))
    return values


_VALUES = constants()


def _value(name):
    if name not in _VALUES:
        raise StimulusError(f"{DECK.name} has no constant {name}")
    return _VALUES[name]


FULL_SCALE   = _value("full_scale")
COMMON_MODE  = _value("common_mode")
INPUT_OHM    = _value("input_ohm")
CLOCK_OHM    = _value("clock_ohm")
STATIC_OHM   = _value("static_ohm")
PERIOD       = _value("clock_period")
CLOCK_EDGE   = _value("clock_edge")
CLOCK_DELAY  = _value("clock_delay")
SUPPLY_RAMP  = _value("supply_ramp")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def bit_level(bit, vdd):
    return vdd if bit else 0


def sources(vdd, inp, inn="0", range_l="0", trim1="0", trim0="0", clocked=True, from_rest=False):
    """Deck lines that include the stimulus and drive its source nodes.

    Each of inp, inn, range_l, trim1 and trim0 is the value of an ngspice
    voltage source (a level or a pwl), clocked false holds the clock high and
    from_rest ramps the supply up from 0 V.
    """
    return [
        f'.include "{DECK}"',
        f".param clock_held={0 if clocked else 1}",
        f".param supply_from_rest={1 if from_rest else 0}",
        "",
        "* inputs",
        f"vinp inp_source 0 {inp}",
        f"vinn inn_source 0 {inn}",
        "",
        "* range and trim",
        f"vrange range_source 0 {range_l}",
        f"vtrim1 trim1_source 0 {trim1}",
        f"vtrim0 trim0_source 0 {trim0}",
    ]


def code_levels(code, vdd):
    """trim1 and trim0 source levels of a trim code."""
    return str(bit_level((code >> 1) & 1, vdd)), str(bit_level(code & 1, vdd))

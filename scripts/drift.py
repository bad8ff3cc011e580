#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift.py  drift table of the V-to-f curve, written to doc/drift.rst
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import spice, trim  # noqa: E402
from rst_table import table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "drift.rst"
RUNS = ROOT / "build" / "signoff" / "dunlin.sim.drift" / "spec" / "drift"
CORES = 6

CORNERS = {"typical": "tt", "slow_cold": "ss, res and cap high", "fast_hot": "ff, res and cap low"}
TEMPS   = [-40, 27, 125]
VDDS    = [1.62, 1.8, 1.98]
CODES   = range(4)
SEARCH  = (27, 1.8)

# rows that the chosen code must hold, from the specification
HD3_MAX   = -52.0
FMAX_MAX  = 45.0
SPAN_MIN  = 20.0
SPAN_AT   = ("slow_cold", -40, 1.62)

TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE)


class DriftError(RuntimeError):
    pass


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def command(corner):
    return ["signoff", "sim", "signoff/dunlin.toml", "drift", "--corner", corner, "-j", str(CORES),
            "--at", "temp=" + ",".join(str(t) for t in TEMPS),
            "--at", "vdd=" + ",".join(str(v) for v in VDDS)]


def collect(corner, returncode):
    """Figures of every temperature and supply at one corner.

    The summary line of signoff sim is cut short, so each point's own log and
    header are read instead.
    """
    runs = {}
    for folder in sorted(RUNS.glob(f"{corner}*")):
        header = folder / "header.spice"
        log = folder / "command.log"
        if not header.is_file() or not log.is_file():
            continue
        text = header.read_text()
        temps, vdds = TEMP_LINE.findall(text), VDD_LINE.findall(text)
        if not temps or not vdds:
            raise DriftError(f"{header} names no temperature or supply")
        key = (round(float(temps[-1])), round(float(vdds[-1]), 2))
        runs[key] = spice.read_figures(log.read_text())
    for temp in TEMPS:
        for vdd in VDDS:
            figures = runs.get((temp, vdd))
            wanted = [f"{kind}_code{code}_{unit}" for code in CODES
                      for kind, unit in (("f0", "mhz"), ("f18", "mhz"), ("span", "mhz"), ("hd3", "dbc"))]
            if figures is None or any(name not in figures for name in wanted):
                raise DriftError(f"{corner} at {temp} C and {vdd} V gave no full set of figures")
    if returncode != 0:
        raise DriftError(f"signoff sim exited with {returncode} at {corner}")
    return runs


def chosen(run):
    """Code that the search picks from the 27 C, 1.80 V figures."""
    tops = {code: run[f"f18_code{code}_mhz"] * 1e6 for code in CODES}
    try:
        code, _ = trim.choose(tops, lambda code: run[f"f0_code{code}_mhz"] * 1e6)
    except trim.TrimError:
        return None
    return code


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def document(data):
    lines = [
        "Drift of the V-to-f curve",
        "=========================",
        "",
        "1. Design",
        "---------",
        "",
        "The trim code is chosen once per process corner at 27 C and 1.80 V, then held",
        "over supply and temperature. The search keeps the codes whose f(1.8 V) is at",
        f"most {trim.FMAX_27 / 1e6:.1f} MHz and whose span is at least "
        f"{trim.SPAN_27 / 1e6:.1f} MHz at 27 C and 1.80 V, and",
        "picks the lowest code inside it, which has the widest span and the least trim",
        "conductance at vt. This sheet gives the measured drift that sets that window",
        "and shows that the chosen code holds the rows. The tuning network and ring",
        "are the drawn cells, extracted, and the clock is held high as in the search.",
        "",
        "2. Drift and window",
        "-------------------",
        "",
    ]

    # drift of the window quantities from the search point
    rise = max(data["fast_hot"][(t, v)][f"f18_code{c}_mhz"] - data["fast_hot"][SEARCH][f"f18_code{c}_mhz"]
               for t in TEMPS for v in VDDS for c in CODES)
    fall = max(data["slow_cold"][SEARCH][f"span_code{c}_mhz"] - data["slow_cold"][(t, v)][f"span_code{c}_mhz"]
               for t in TEMPS for v in VDDS for c in CODES)
    lines += [
        f"On the fast process, f(1.8 V) rises by at most {rise:.2f} MHz from 27 C and",
        f"1.80 V to any temperature and supply. A 27 C limit of {trim.FMAX_27 / 1e6:.1f} MHz therefore",
        f"keeps f(1.8 V) at or below {trim.FMAX_27 / 1e6 + rise:.2f} MHz, under the {FMAX_MAX:.0f} MHz row,",
        "and leaves room for the levels up to 1.98 V that the vtof bench adds.",
        f"On the slow process the span falls by at most {fall:.2f} MHz, so a 27 C",
        f"span of at least {trim.SPAN_27 / 1e6:.1f} MHz keeps the span at or above "
        f"{trim.SPAN_27 / 1e6 - fall:.2f} MHz, over the",
        f"{SPAN_MIN:.0f} MHz row.",
        "",
        "3. Chosen codes",
        "---------------",
        "",
        "The following table gives, for the code that the search picks on each process,",
        "the worst figure over the nine temperature and supply points.",
        "",
    ]
    rows = []
    verdicts = []
    for corner in CORNERS:
        code = chosen(data[corner][SEARCH])
        if code is None:
            rows.append([corner, "none", "", "", ""])
            verdicts.append(f"No code of {corner} lies in the window.")
            continue
        runs = data[corner]
        fmax = max(runs[key][f"f18_code{code}_mhz"] for key in runs)
        hd3 = max(runs[key][f"hd3_code{code}_dbc"] for key in runs)
        span = min(runs[key][f"span_code{code}_mhz"] for key in runs)
        rows.append([corner, code, f"{fmax:.2f}", f"{hd3:.1f}", f"{span:.2f}"])
        if fmax > FMAX_MAX:
            verdicts.append(f"On {corner}, f(1.8 V) reaches {fmax:.2f} MHz, over the {FMAX_MAX:.0f} MHz row.")
        if hd3 > HD3_MAX:
            verdicts.append(f"On {corner}, HD3 reaches {hd3:.1f} dBc, over the {HD3_MAX:.0f} dBc row.")
    at = data[SPAN_AT[0]][SPAN_AT[1:]]
    code = chosen(data[SPAN_AT[0]][SEARCH])
    if code is not None and at[f"span_code{code}_mhz"] < SPAN_MIN:
        verdicts.append(f"The span at slow_cold is {at[f'span_code{code}_mhz']:.2f} MHz, "
                        f"under the {SPAN_MIN:.0f} MHz row.")
    lines += table(["Corner", "Code", "Highest f(1.8 V), MHz", "Worst HD3, dBc", "Least span, MHz"], rows)
    lines += [""]
    lines += verdicts or ["Every chosen code holds the HD3 and fmax rows at every point, and the span",
                          "row at slow_cold."]
    lines += [
        "",
        "4. Table",
        "--------",
        "",
        "The table lists every code at every point, from the reduced deck at five",
        "cosine-spaced levels over 0 V to 1.8 V, range H. Frequencies are in MHz and",
        "HD3 in dBc. Process is that of the corner, with its resistor and capacitor",
        "corner.",
        "",
    ]
    rows = []
    for corner, process in CORNERS.items():
        for code in CODES:
            for temp in TEMPS:
                for vdd in VDDS:
                    run = data[corner][(temp, vdd)]
                    rows.append([process, code, temp, f"{vdd:.2f}",
                                 f"{run[f'f0_code{code}_mhz']:.2f}",
                                 f"{run[f'f18_code{code}_mhz']:.2f}",
                                 f"{run[f'span_code{code}_mhz']:.2f}",
                                 f"{run[f'hd3_code{code}_dbc']:.1f}"])
    lines += table(["Process", "Code", "Temp, C", "Vdd, V", "f(0)", "f(1.8 V)", "Span", "HD3"], rows)
    lines += [
        "",
        "5. Source",
        "---------",
        "",
        f"The table was made by ``scripts/drift.py`` at commit {commit()}, which ran:",
        "",
    ]
    lines += [f"* ``{' '.join(command(corner))}``" for corner in CORNERS]
    return "\n".join(lines) + "\n"


def main():
    # one corner at a time
    data = {}
    try:
        for corner in CORNERS:
            result = subprocess.run(command(corner), cwd=ROOT, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True)
            sys.stdout.write(result.stdout)
            data[corner] = collect(corner, result.returncode)
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(document(data))
    print(f"drift: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

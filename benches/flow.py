#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  routed slack and violations of the decimator back-end
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC    = ROOT / "flow" / "constraint.sdc"
WORK   = ROOT / "build" / "flow"

TOOLS         = ["make", "yosys", "openroad", "klayout"]
MAKE_MINUTES  = 10        # under the bench's own limit of 12 minutes
STA_MINUTES   = 2
DERATE_LATE   = 1.05
DERATE_EARLY  = 0.95

# ----------------------------------------------------------------------------
# Timing session, one corner
# ----------------------------------------------------------------------------

# The SPEF is read before the constraints, so that the port budgets' reference
# register is chosen on routed delays, and again after them, because a load
# set after it is not timed until the parasitics are read once more.
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}

set_timing_derate -late  {late}  -cell_delay
set_timing_derate -late  {late}  -net_delay
set_timing_derate -early {early} -cell_delay
set_timing_derate -early {early} -net_delay

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "slack setup [format %.4f [worst_slack -max]]"
puts "slack hold [format %.4f [worst_slack -min]]"
"""


class BenchError(Exception):
    pass


def run(command, log, minutes):
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{command[0]} ran past {minutes} minutes, see {log}")
    if code != 0:
        raise BenchError(f"{command[0]} exited with {code}, see {log}")


def make_command(*targets):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", *targets]


def flow_variables(names, log):
    run(make_command("-s", *[f"print-{name}" for name in names]), log, 1)
    found = {}
    for line in Path(log).read_text().splitlines():
        key, colon, value = line.partition(": ")
        if colon and key in names:
            found[key] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise BenchError(f"the flow does not set {', '.join(missing)}")
    return found


def read_figure(pattern, text, source):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise BenchError(f"no line matching '{pattern}' in {source}")
    return found[-1]


# ----------------------------------------------------------------------------
# Violations as the flow reports them
# ----------------------------------------------------------------------------

def violations(reports, logs):
    drc_report = reports / "5_route_drc.rpt"
    route_log  = logs / "5_2_route.log"
    metrics    = logs / "5_2_route.json"
    for path in (drc_report, route_log, metrics):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    drc = sum(1 for line in drc_report.read_text().splitlines()
              if line.startswith("violation type"))
    antenna = int(read_figure(r"ANT-0002\] Found (\d+) net violations", route_log.read_text(),
                              route_log))

    # The metrics must agree with the report and the log, so that a change in
    # either format shows as a failure rather than as zero.
    try:
        figures = json.loads(metrics.read_text())
        drc_metric = int(figures["detailedroute__route__drc_errors"])
        antenna_metric = int(figures["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{metrics} unreadable: {error}")
    if drc != drc_metric or antenna != antenna_metric:
        raise BenchError(f"routing DRC {drc} and antenna {antenna} from the report and log, "
                         f"{drc_metric} and {antenna_metric} in {metrics}")
    return drc + antenna


# ----------------------------------------------------------------------------
# Routed timing
# ----------------------------------------------------------------------------

def corner_slack(corner, liberty, results, out):
    script = out / f"sta_{corner}.tcl"
    log = out / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=results / "6_final.odb",
                                        spef=results / "6_final.spef", sdc=SDC,
                                        late=DERATE_LATE, early=DERATE_EARLY))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
        log, STA_MINUTES)

    text = log.read_text()
    complaint = re.search(r"^Warning: There (?:is|are) .*$", text, re.M)
    if complaint:
        raise BenchError(f"{corner}: check_setup says '{complaint.group(0)}', see {log}")
    slack = {}
    for kind in ("setup", "hold"):
        value = float(read_figure(rf"^slack {kind} (\S+)$", text, log))
        if not math.isfinite(value) or abs(value) > 1e3:
            raise BenchError(f"{corner}: {kind} slack {value} means no path was timed")
        slack[kind] = value
    return slack


def main():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")

    out = Path(os.environ.get("SIGNOFF_DIR") or WORK / "bench")
    out.mkdir(parents=True, exist_ok=True)

    # fresh build
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OBJECTS_DIR", "CORNERS"]
    paths = flow_variables(names, out / "variables.log")
    for name in names[:4]:
        shutil.rmtree(paths[name], ignore_errors=True)
    run(make_command(), out / "make.log", MAKE_MINUTES)

    results = Path(paths["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow wrote no {name}")
    count = violations(Path(paths["REPORTS_DIR"]), Path(paths["LOG_DIR"]))

    # slow and fast corners
    corners = paths["CORNERS"].split()
    libraries = flow_variables([f"{corner.upper()}_LIB_FILES" for corner in corners],
                               out / "libraries.log")
    setup, hold = [], []
    for corner in corners:
        liberty = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise BenchError(f"{corner}: expected one Liberty file, got {liberty}")
        slack = corner_slack(corner, liberty[0], results, out)
        setup.append(slack["setup"])
        hold.append(slack["hold"])

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {count}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""The kit's stock OpenROAD-flow-scripts flow on the sequencer, routed, with its slack and route violations."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
from waves import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SLACK_SCRIPT = os.path.join(ROOT, "flow", "slack.tcl")
CONSTRAINTS = os.path.join(ROOT, "flow", "constraint.sdc")
DESIGN = "incaster_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
LIBERTY = tuple(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)
THREADS = 2


def variables(text, names):
    """Values of the flow's variables as its print- targets give them."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise MeasurementError(f"the flow gives no {', '.join(missing)}")
    return found


def slacks(text):
    """Worst setup and hold slack over the corners, from the slack script's lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 4 or words[0] != "slack":
            continue
        check, corner, number = words[1:]
        if check not in ("setup", "hold") or corner not in CORNERS:
            raise MeasurementError(f"unexpected slack line '{line}'")
        if (check, corner) in found:
            raise MeasurementError(f"{check} slack at {corner} is printed twice")
        try:
            value = float(number)
        except ValueError as error:
            raise MeasurementError(f"no {check} path timed at {corner}: '{line}'") from error
        if value != value or abs(value) == float("inf"):
            raise MeasurementError(f"{check} slack at {corner} is {number}")
        found[check, corner] = value
    result = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in CORNERS if (check, corner) not in found]
        if missing:
            raise MeasurementError(f"no {check} slack at {', '.join(missing)}")
        result[f"{check}_slack_ns"] = min(found[check, corner] for corner in CORNERS)
    return result


def route_violations(log_text, report_text):
    """Violations left by the detailed router: its last count, which its report must agree with."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise MeasurementError("the detailed-route log gives no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"(?m)^\s*violation type:", report_text))
    if listed != count:
        raise MeasurementError(f"the router counts {count} violations but its report lists {listed}")
    return count


def read(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    flow_home = environment("FLOW_HOME")
    work = os.path.join(folder, "orfs")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")

    # corner libraries as the flow read them
    done = subprocess.run([*make, "-s", *(f"print-{name}" for name in LIBERTY)], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"the flow cannot print its libraries: {done.stderr.strip()}")
    libraries = variables(done.stdout, LIBERTY)
    for path in " ".join(libraries.values()).split():
        if not os.path.isfile(path):
            raise MeasurementError(f"{path} is missing")

    flow_log = os.path.join(folder, "flow.log")
    with open(flow_log, "w") as handle:
        done = subprocess.run([*make, f"NUM_CORES={THREADS}", "finish"], stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasurementError(f"the flow exited with {done.returncode}, see {flow_log}")

    violations = route_violations(read(os.path.join(logs, "5_2_route.log")),
                                  read(os.path.join(reports, "5_route_drc.rpt")))

    timing_log = os.path.join(folder, "slack.log")
    timing_environment = dict(os.environ, FLOW_RESULTS=results, INCASTER_SDC=CONSTRAINTS, **libraries)
    with open(timing_log, "w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", SLACK_SCRIPT],
                              cwd=folder, env=timing_environment, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasurementError(f"openroad exited with {done.returncode}, see {timing_log}")
    text = read(timing_log)
    if re.search(r"(?m)^\[ERROR|^Error", text):
        raise MeasurementError(f"openroad reported an error, see {timing_log}")
    result = slacks(text)

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(2)

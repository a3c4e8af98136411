#!/usr/bin/env python3
"""Wake-up time and output power of the whole-circuit run, and the output's level when READY rises."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import report, run_folder  # noqa: E402
from waves import (CARRIER_HZ, MeasurementError, column, cycle_amplitudes, dbm, first_crossing,  # noqa: E402
                   fundamental, operating_point_fell_back, read_table)

POWER_CYCLES = 91
FINAL_CYCLES = 46
SETTLED_DB = 1.0
READY_CYCLES = 2


def figures(table):
    time = column(table, "time")
    enable = column(table, "v(en)")
    ready = column(table, "v(ready)")
    output = column(table, "v(ant)")
    high = max(enable)
    if high <= 0:
        raise MeasurementError("the enable never rises")
    edge = first_crossing(time, enable, high / 2)
    if edge is None:
        raise MeasurementError("the enable never crosses half the supply")
    problems = []
    ready_at = first_crossing(time, ready, high / 2, after=edge)
    stop = time[-1]
    power_start = stop - POWER_CYCLES / 915e6
    result = {}
    if ready_at is None:
        problems.append("READY never rises")
    elif ready_at > power_start:
        problems.append(f"READY rises at {ready_at * 1e9:.1f} ns, inside the power window")
    else:
        result["ready_ns"] = (ready_at - edge) * 1e9
        result["pout_dbm"] = dbm(fundamental(time, output, stop, POWER_CYCLES))
    amplitudes = cycle_amplitudes(time, output, edge, stop)
    final = sum(amplitude for _, amplitude in amplitudes[-FINAL_CYCLES:]) / FINAL_CYCLES
    if final <= 0:
        problems.append("no output at the end of the run")
    else:
        low, high_band = final * 10 ** (-SETTLED_DB / 20), final * 10 ** (SETTLED_DB / 20)
        outside = [end for end, amplitude in amplitudes if not low <= amplitude <= high_band]
        settled = outside[-1] if outside else edge
        if settled >= amplitudes[-FINAL_CYCLES][0]:
            problems.append("the output is still moving at the end of the run")
        else:
            result["wake_ns"] = (settled - edge) * 1e9
            if ready_at is not None:
                # positive where the output is within 1 dB and stays there before READY rises
                result["ready_margin_ns"] = (ready_at - settled) * 1e9
        if ready_at is not None and ready_at - READY_CYCLES / CARRIER_HZ >= edge:
            level = fundamental(time, output, ready_at, READY_CYCLES) / final
            if level > 0:
                result["ready_level_db"] = 20 * math.log10(level)
            else:
                problems.append("no output when READY rises")
    if ready_at is None:
        result = {}
    return result, problems


def check_log(log_path):
    """Fail where the sequencer's simulation did not start: its outputs then stay low."""
    try:
        with open(log_path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {log_path}: {error.strerror}") from error
    if "Unable to open input file" in text:
        raise MeasurementError("Icarus could not open the sequencer's compiled netlist")


def main():
    folder = run_folder()
    check_log(os.path.join(folder, "run.log"))
    result, problems = figures(read_table(os.path.join(folder, "system.txt")))
    if operating_point_fell_back(os.path.join(folder, "run.log")):
        problems.append("the operating point converged only by the transient fallback")
        result = {}
    for problem in problems:
        print(f"withheld: {problem}")
    return report(result, [])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"system post: {error}", file=sys.stderr)
        sys.exit(2)

#!/usr/bin/env python3
"""Power-down supply current, chip and coil, over whole clock cycles."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import report, run_folder  # noqa: E402
from waves import MeasurementError, column, mean, operating_point_fell_back, read_table  # noqa: E402

SKIPPED_CYCLES = 1
CYCLES = 4


def rising_edges(time, values, level):
    edges = []
    for index in range(len(time) - 1):
        if values[index] < level <= values[index + 1]:
            fraction = (level - values[index]) / (values[index + 1] - values[index])
            edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def figures(table):
    time = column(table, "time")
    clock = column(table, "v(clk)")
    low, high = min(clock), max(clock)
    if high - low <= 0:
        raise MeasurementError("the clock does not run")
    edges = rising_edges(time, clock, (low + high) / 2)
    if len(edges) < SKIPPED_CYCLES + CYCLES + 1:
        raise MeasurementError(f"the clock rises {len(edges)} times, and {SKIPPED_CYCLES + CYCLES + 1} are needed")
    start, stop = edges[SKIPPED_CYCLES], edges[SKIPPED_CYCLES + CYCLES]
    chip = -1e6 * mean(time, column(table, "i(vdd)"), start, stop)
    coil = -1e6 * mean(time, column(table, "i(vcoil)"), start, stop)
    return {"idd_ua": chip + coil, "chip_ua": chip, "coil_ua": coil}


def main():
    folder = run_folder()
    result = figures(read_table(os.path.join(folder, "pdn.txt")))
    problems = []
    if operating_point_fell_back(os.path.join(folder, "run.log")):
        problems.append("the operating point converged only by the transient fallback")
    return report(result, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"pdn post: {error}", file=sys.stderr)
        sys.exit(2)

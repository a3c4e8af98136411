#!/usr/bin/env python3
"""Largest device voltage of the output stage into the four VSWR 2 antennas."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import check_bias, report, run_folder  # noqa: E402
from tx import CYCLES, STRESS, in_span, window  # noqa: E402
from waves import MeasurementError, column, mean, read_table  # noqa: E402

LOADS = ("25", "100", "40_plus_j30", "40_minus_j30")


def load_figures(table):
    time = column(table, "time")
    start, stop = window(time, CYCLES)
    peaks = {name: max(in_span(time, column(table, name), start, stop)) for name in STRESS}
    output_ma = -1e3 * mean(time, column(table, "i(vcoil)"), start, stop)
    chip_ma = -1e3 * mean(time, column(table, "i(vdd)"), start, stop)
    return peaks, output_ma, chip_ma


def figures(tables, log):
    result, problems, worst = {}, [], None
    for load in LOADS:
        peaks, output_ma, chip_ma = load_figures(tables[load])

        # the driven mean currents stand in for the operating point, within the same windows
        problems += [f"{problem} into {load} ohm" for problem in check_bias(log, output_ma, chip_ma)]

        device = max(STRESS, key=lambda name: peaks[name])
        result[f"stress_{load}_v"] = peaks[device]
        if worst is None or peaks[device] > worst[0]:
            worst = (peaks[device], device, load)
    result["stress_max_v"] = worst[0]
    return result, problems, worst


def main():
    folder = run_folder()
    tables = {load: read_table(os.path.join(folder, f"vswr_{load}.txt")) for load in LOADS}
    result, problems, worst = figures(tables, os.path.join(folder, "run.log"))
    if not problems:
        print(f"worst: {worst[1]} into {worst[2].replace('_', ' ')} ohm")
    return report(result, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"vswr post: {error}", file=sys.stderr)
        sys.exit(2)

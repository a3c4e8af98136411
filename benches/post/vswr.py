#!/usr/bin/env python3
"""Largest device voltage of the output stage into the VSWR 2 and VSWR 3 antennas."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import check_driven_bias, report, run_folder  # noqa: E402
from tx import STRESS, in_span  # noqa: E402
from waves import CARRIER_HZ, MeasurementError, column, mean, read_table  # noqa: E402

# antennas in the order of the deck's load index
VSWR2_LOADS = ("25", "100", "40_plus_j30", "40_minus_j30")
VSWR3_LOADS = tuple(f"vswr3_{angle}" for angle in range(0, 360, 45))
LOADS = VSWR2_LOADS + VSWR3_LOADS

# whole cycles at the end of each antenna's span
CYCLES = 11


def spans(table):
    """(start, stop) of the time that each antenna was in place, by the load index column."""
    time = column(table, "time")
    index = column(table, "v(load_index)")
    found = {}
    for moment, value in zip(time, index):
        number = round(value)
        if abs(value - number) > 0.01 or not 0 <= number < len(LOADS):
            raise MeasurementError(f"load index {value:g} at {moment:g} s names no antenna")
        start, _ = found.get(number, (moment, moment))
        found[number] = (start, moment)
    missing = [LOADS[number] for number in range(len(LOADS)) if number not in found]
    if missing:
        raise MeasurementError(f"the run holds no span for {', '.join(missing)}")
    order = sorted(found, key=lambda number: found[number][0])
    if order != list(range(len(LOADS))):
        raise MeasurementError("the antennas were not applied in the order of the deck")
    return {LOADS[number]: found[number] for number in order}


def load_figures(table, start, stop):
    time = column(table, "time")
    begin = stop - CYCLES / CARRIER_HZ
    if begin < start:
        raise MeasurementError(f"a span of {stop - start:g} s holds no {CYCLES} cycles")
    peaks = {name: max(in_span(time, column(table, name), begin, stop)) for name in STRESS}
    output_ma = -1e3 * mean(time, column(table, "i(vcoil)"), begin, stop)
    chip_ma = -1e3 * mean(time, column(table, "i(vdd)"), begin, stop)
    return peaks, output_ma, chip_ma


def worst_of(result, loads, peaks_by_load):
    load = max(loads, key=lambda name: result[f"stress_{name}_v"])
    device = max(STRESS, key=lambda name: peaks_by_load[load][name])
    return result[f"stress_{load}_v"], device, load


def figures(table, log):
    result, problems, peaks_by_load = {}, [], {}
    for load, (start, stop) in spans(table).items():
        peaks, output_ma, chip_ma = load_figures(table, start, stop)

        # driven mean currents, against their own window
        problems += [f"{problem} into {load}" for problem in check_driven_bias(log, output_ma, chip_ma)]

        peaks_by_load[load] = peaks
        result[f"stress_{load}_v"] = max(peaks.values())
    worst = {"vswr2": worst_of(result, VSWR2_LOADS, peaks_by_load),
             "vswr3": worst_of(result, VSWR3_LOADS, peaks_by_load)}
    result["stress_max_v"] = worst["vswr2"][0]
    result["stress_vswr3_max_v"] = worst["vswr3"][0]
    return result, problems, worst


def describe(load):
    if load.startswith("vswr3_"):
        return f"the VSWR 3 antenna at {load.split('_')[1]} degrees"
    return f"{load.replace('_', ' ')} ohm"


def main():
    folder = run_folder()
    table = read_table(os.path.join(folder, "vswr.txt"))
    result, problems, worst = figures(table, os.path.join(folder, "run.log"))
    if not problems:
        for volts, device, load in worst.values():
            print(f"worst: {device} into {describe(load)}, {volts:.4f} V")
    return report(result, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"vswr post: {error}", file=sys.stderr)
        sys.exit(2)

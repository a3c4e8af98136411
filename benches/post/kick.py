#!/usr/bin/env python3
"""Antenna ringing after the current kick, printed only with the output stage biased."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import check_bias, report, run_folder  # noqa: E402
from waves import MeasurementError, column, mean, read_table  # noqa: E402

CHARGE_C = 2e-12
FIRST = (0.0, 10e-9)
LATE = (50e-9, 100e-9)
QUIET = (-5e-9, -0.5e-9)
QUIET_FLOOR = 1e-4
DECAY_FRACTION = 0.01


def kick_start(time, kick):
    """Time at which the kick current first rises through half its peak."""
    half = 0.5 * max(kick)
    if half <= 0:
        raise MeasurementError("no kick current")
    for index in range(len(time) - 1):
        if kick[index] < half <= kick[index + 1]:
            fraction = (half - kick[index]) / (kick[index + 1] - kick[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise MeasurementError("the kick current never rises through half its peak")


def largest(time, values, start, stop):
    picked = [abs(value) for moment, value in zip(time, values) if start <= moment <= stop]
    if not picked or time[-1] < stop:
        raise MeasurementError(f"the run does not cover {start:g} to {stop:g}")
    return max(picked)


def figures(table, problems):
    time = column(table, "time")
    kick = column(table, "kick")
    start = kick_start(time, kick)
    charge = mean(time, kick, time[0], time[-1]) * (time[-1] - time[0])
    if abs(charge - CHARGE_C) > 0.05 * CHARGE_C:
        raise MeasurementError(f"the kick carries {charge * 1e12:.3g} pC, not {CHARGE_C * 1e12:g} pC")

    quiet_start, quiet_stop = start + QUIET[0], start + QUIET[1]
    if quiet_start < time[0]:
        raise MeasurementError("the run starts too close to the kick")
    antenna = column(table, "v(ant)")
    base = mean(time, antenna, quiet_start, quiet_stop)
    deviation = [value - base for value in antenna]
    first = largest(time, deviation, start + FIRST[0], start + FIRST[1])
    late = largest(time, deviation, start + LATE[0], start + LATE[1])
    residual = largest(time, deviation, quiet_start, quiet_stop)
    if first <= 0:
        raise MeasurementError("the antenna does not move after the kick")
    if residual > QUIET_FLOOR * first:
        problems.append(f"the antenna still moves by {residual:.3g} V before the kick")

    ringing = [index for index, (moment, value) in enumerate(zip(time, deviation))
               if start <= moment <= start + LATE[1] and abs(value) > DECAY_FRACTION * first]
    result = {
        "ring_db": 20 * math.log10(late / first) if late > 0 else -math.inf,
        "first_mv": 1e3 * first,
        "decay_ns": 1e9 * (time[ringing[-1]] - start),
        "iout_ma": -1e3 * mean(time, column(table, "i(vcoil)"), quiet_start, quiet_stop),
        "ichip_ma": -1e3 * mean(time, column(table, "i(vdd)"), quiet_start, quiet_stop),
    }
    if not math.isfinite(result["ring_db"]):
        raise MeasurementError("the antenna is exactly still after the kick, which no solver gives")
    return result


def main():
    folder = run_folder()
    log = os.path.join(folder, "run.log")
    problems = []
    result = figures(read_table(os.path.join(folder, "kick.txt")), problems)
    problems += check_bias(log, result["iout_ma"], result["ichip_ma"])
    return report(result, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"kick post: {error}", file=sys.stderr)
        sys.exit(2)

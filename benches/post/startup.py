#!/usr/bin/env python3
"""Settling of the reference outputs after the BIAS_EN edge."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import reference_window, report, run_conditions, run_folder  # noqa: E402
from waves import MeasurementError, column, in_window, operating_point_fell_back, read_table  # noqa: E402

OUTPUTS = ("ib_vga", "ib_bal", "ib_out")
BAND = 0.05
OFF_FRACTION = 0.05
STEADY_FRACTION = 0.01
STEADY_SPAN = 100e-9


def enable_edge(time, enable, supply):
    """Time at which BIAS_EN first rises through half the die supply."""
    ratio = [level / rail for level, rail in zip(enable, supply)]
    if ratio[0] >= 0.5:
        raise MeasurementError("BIAS_EN is already high at the start of the run")
    for index in range(len(time) - 1):
        if ratio[index] < 0.5 <= ratio[index + 1]:
            fraction = (0.5 - ratio[index]) / (ratio[index + 1] - ratio[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise MeasurementError("BIAS_EN never rises through half the supply")


def settling(time, current, edge, name, conditions, problems):
    """Time after which the current stays within BAND of its final value, or None."""
    final = current[-1]
    in_window(f"final {name} (uA)", 1e6 * final, *reference_window(name, conditions), problems)
    if problems:
        return None
    before = max(value for moment, value in zip(time, current) if moment <= edge)
    if before > OFF_FRACTION * final:
        problems.append(f"{name} already carries {1e6 * before:.3g} uA before the BIAS_EN edge")
        return None
    if time[-1] - STEADY_SPAN <= edge:
        raise MeasurementError("the run ends too soon after the BIAS_EN edge")
    drift = max(abs(value - final) for moment, value in zip(time, current) if moment >= time[-1] - STEADY_SPAN)
    if drift > STEADY_FRACTION * final:
        problems.append(f"{name} still moves by {1e6 * drift:.3g} uA over the last {STEADY_SPAN * 1e9:g} ns")
        return None
    band = BAND * final
    last_outside = max(index for index, value in enumerate(current) if abs(value - final) > band)
    if time[last_outside] < edge:
        raise MeasurementError(f"{name} settled before the BIAS_EN edge")
    early, late = abs(current[last_outside] - final), abs(current[last_outside + 1] - final)
    fraction = (early - band) / (early - late)
    return time[last_outside] + fraction * (time[last_outside + 1] - time[last_outside])


def figures(table, conditions, problems):
    time = column(table, "time")
    edge = enable_edge(time, column(table, "enable"), column(table, "supply"))
    result = {}
    settled = []
    for name in OUTPUTS:
        current = column(table, name)
        own = []
        moment = settling(time, current, edge, name, conditions, own)
        problems.extend(own)
        if moment is not None:
            settled.append(moment)
            result[f"{name}_ua"] = 1e6 * current[-1]
            result[f"{name}_settle_ns"] = 1e9 * (moment - edge)
    if not problems:
        result["settle_ns"] = 1e9 * (max(settled) - edge)
    return result


def main():
    folder = run_folder()
    log = os.path.join(folder, "run.log")
    conditions = run_conditions()
    problems = []
    if operating_point_fell_back(log):
        problems.append("the operating point converged only by the transient fallback")
    result = figures(read_table(os.path.join(folder, "startup.txt")), conditions, problems)
    if problems:
        result = {}
    return report(result, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"startup post: {error}", file=sys.stderr)
        sys.exit(2)

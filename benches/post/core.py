#!/usr/bin/env python3
"""Gain of the core alone, printed only with the output stage biased."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import LOW, HIGH, OUTPUT_CURRENT_MA, need, printed_values, report, run_folder  # noqa: E402
from waves import MeasurementError, in_window, operating_point_fell_back  # noqa: E402

# reference, balun and output bias without the VGA
CORE_CURRENT_MA = 1.4


def main():
    log = os.path.join(run_folder(), "run.log")
    values = printed_values(log)
    problems = []
    if operating_point_fell_back(log):
        problems.append("the operating point converged only by the transient fallback")
    in_window("output device current (mA)", need(values, "op_icoil_ma"), LOW * OUTPUT_CURRENT_MA,
              HIGH * OUTPUT_CURRENT_MA, problems)
    in_window("core current (mA)", need(values, "op_idd_ma"), LOW * CORE_CURRENT_MA, HIGH * CORE_CURRENT_MA, problems)
    return report({"gain_db": need(values, "gain_db")}, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"core post: {error}", file=sys.stderr)
        sys.exit(2)

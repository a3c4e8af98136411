#!/usr/bin/env python3
"""Transconductance of the core alone, printed only with the output stage biased."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import (CORE_CURRENT, CORE_OUTPUT_CURRENT, check_window, need, printed_values, report,  # noqa: E402
                       run_conditions, run_folder)
from waves import MeasurementError, operating_point_fell_back  # noqa: E402


def main():
    log = os.path.join(run_folder(), "run.log")
    conditions = run_conditions()
    values = printed_values(log)
    problems = []
    if operating_point_fell_back(log):
        problems.append("the operating point converged only by the transient fallback")
    check_window("output device current (mA)", need(values, "op_iout_ma"), CORE_OUTPUT_CURRENT, conditions, problems)
    check_window("core current (mA)", need(values, "op_idd_ma"), CORE_CURRENT, conditions, problems)
    return report({"gm_ms": need(values, "gm_ms")}, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"core post: {error}", file=sys.stderr)
        sys.exit(2)

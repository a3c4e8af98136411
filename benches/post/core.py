#!/usr/bin/env python3
"""Transconductance of the core alone, printed only with the output stage biased."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import LOW, HIGH, OUTPUT_CURRENT_MA, need, printed_values, report, run_folder  # noqa: E402
from waves import MeasurementError, in_window, operating_point_fell_back  # noqa: E402

# balun and output bias, without the reference and the VGA
CORE_CURRENT_MA = 1.4


def main():
    log = os.path.join(run_folder(), "run.log")
    values = printed_values(log)
    problems = []
    if operating_point_fell_back(log):
        problems.append("the operating point converged only by the transient fallback")
    in_window("output device current (mA)", need(values, "op_iout_ma"), LOW * OUTPUT_CURRENT_MA,
              HIGH * OUTPUT_CURRENT_MA, problems)
    in_window("core current (mA)", need(values, "op_idd_ma"), LOW * CORE_CURRENT_MA, HIGH * CORE_CURRENT_MA, problems)
    return report({"gm_ms": need(values, "gm_ms")}, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"core post: {error}", file=sys.stderr)
        sys.exit(2)

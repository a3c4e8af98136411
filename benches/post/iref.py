#!/usr/bin/env python3
"""Output currents of the reference, and IB_OUT against its compensated value at the run's corner."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import OUTPUT_REFERENCE_CURRENT, expected, need, printed_values, report, run_conditions, run_folder  # noqa: E402
from waves import MeasurementError, operating_point_fell_back  # noqa: E402


def figures(values, conditions):
    result = {name: need(values, f"op_{name}") for name in ("ib_vga_ua", "ib_bal_ua", "ib_out_ua")}
    result["ib_out_expected_ua"] = expected(OUTPUT_REFERENCE_CURRENT, conditions)
    result["ib_out_ratio"] = result["ib_out_ua"] / result["ib_out_expected_ua"]
    return result


def main():
    log = os.path.join(run_folder(), "run.log")
    conditions = run_conditions()
    problems = []
    if operating_point_fell_back(log):
        problems.append("the operating point converged only by the transient fallback")
    return report(figures(printed_values(log), conditions), problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"iref post: {error}", file=sys.stderr)
        sys.exit(2)

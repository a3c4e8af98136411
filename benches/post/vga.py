#!/usr/bin/env python3
"""Gain range of the vga alone, printed only with the vga and its load biased."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import (CORE_OUTPUT_CURRENT, Expected, PASSIVES, PROCESSES, check_window,  # noqa: E402
                       need, printed_values, report, run_conditions, run_folder)
from waves import MeasurementError, operating_point_fell_back  # noqa: E402

NOMINAL_STEP_DB = 2.0

# fed from an ideal 20 uA, the vga's current is set by its mirror ratios alone
VGA_CURRENT = Expected(typical=1.48, process={name: 1.0 for name in PROCESSES},
                       passives={name: 1.0 for name in PASSIVES}, temperature=0.0, supply=0.0)


def figures(values):
    gains = [need(values, f"gain_code{code}_db") for code in range(9)]
    steps = [later - earlier for earlier, later in zip(gains, gains[1:])]
    return {
        "range_db": gains[8] - gains[0],
        "step_error_db": max(abs(step - NOMINAL_STEP_DB) for step in steps),
        "gain_code8_db": gains[8],
    }


def main():
    log = os.path.join(run_folder(), "run.log")
    conditions = run_conditions()
    values = printed_values(log)
    result = figures(values)
    problems = []
    if operating_point_fell_back(log):
        problems.append("the operating point converged only by the transient fallback")
    for name in ("op_vga_ma", "op_vga8_ma"):
        check_window(f"vga current (mA), {name}", need(values, name), VGA_CURRENT, conditions, problems)
    check_window("output device current (mA)", need(values, "op_iout_ma"), CORE_OUTPUT_CURRENT, conditions, problems)
    return report(result, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"vga post: {error}", file=sys.stderr)
        sys.exit(2)

"""Operating-point windows: a bench prints no figure outside them."""
import os
import re

from waves import MeasurementError, in_window, operating_point_fell_back

# design values at tt, and the spread allowed over corners
OUTPUT_CURRENT_MA = 5.5
CHIP_CURRENT_MA = 3.0
LOW, HIGH = 0.6, 1.5

# each reference output, and its spread over corners and mismatch
REFERENCE_CURRENT_UA = 20.0
REFERENCE_LOW, REFERENCE_HIGH = 0.7, 1.4


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def printed_values(log_path):
    """Every 'name = number' line that ngspice printed."""
    try:
        with open(log_path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {log_path}: {error.strerror}") from error
    values = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            raise MeasurementError(f"{log_path}: '{name} = {number}' is no number") from None
    return values


def need(values, name):
    if name not in values:
        raise MeasurementError(f"the run printed no {name}")
    return values[name]


def check_bias(log_path, output_ma, chip_ma):
    """Reasons to withhold the figures, empty when the bias is in its window."""
    problems = []
    if operating_point_fell_back(log_path):
        problems.append("the operating point converged only by the transient fallback")
    in_window("output device current (mA)", output_ma, LOW * OUTPUT_CURRENT_MA, HIGH * OUTPUT_CURRENT_MA, problems)
    in_window("chip current without the output device (mA)", chip_ma, LOW * CHIP_CURRENT_MA, HIGH * CHIP_CURRENT_MA, problems)
    return problems


def report(figures, problems):
    """Print the figures, or only the reasons why they are withheld."""
    if problems:
        for problem in problems:
            print(f"withheld: {problem}")
        return 0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

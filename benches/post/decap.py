#!/usr/bin/env python3
"""Decap's series resistance at the supply loop's resonance, with the gate poly that the extraction misses."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import need, printed_values, report, run_conditions, run_folder  # noqa: E402
from waves import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GEOMETRY = os.path.join(ROOT, "build", "layout", "incaster_decap.gate")

# n+ poly sheet resistance in ohm a square (rp1), from the kit's ngspice models, resistor and capacitor
# parameters at each resistance and capacitance corner
POLY_SHEET = {("typ", "typ"): 48.2, ("high", "high"): 53.52, ("high", "low"): 55.80,
              ("low", "high"): 42.2, ("low", "low"): 44.0}

# a finger's poly is a distributed RC line, fed from one end (1/3 of its resistance) or both (1/12)
END_FACTOR = {1: 1.0 / 3.0, 2: 1.0 / 12.0}
KEYS = ("finger_width_um", "finger_length_um", "fingers", "contacted_ends")


def read_geometry(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}: '{line}' is not a name and a value")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}: '{line}' has no number") from None
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{path} gives no {', '.join(missing)}")
    if min(values[key] for key in KEYS[:3]) <= 0:
        raise MeasurementError(f"{path}: a finger size or count is not positive")
    if values["contacted_ends"] not in END_FACTOR:
        raise MeasurementError(f"{path}: contacted_ends is {values['contacted_ends']:g}, not 1 or 2")
    return values


def gate_resistance(geometry, sheet):
    squares = geometry["finger_width_um"] / geometry["finger_length_um"]
    return sheet * squares * END_FACTOR[int(geometry["contacted_ends"])] / geometry["fingers"]


def main():
    geometry = read_geometry(sys.argv[1] if len(sys.argv) > 1 else GEOMETRY)
    conditions = run_conditions()
    cap = os.environ.get("SIGNOFF_CAP", "")
    if (conditions.passives, cap) not in POLY_SHEET:
        raise MeasurementError(f"no poly sheet resistance for resistors {conditions.passives} and capacitors '{cap}'")
    gate = gate_resistance(geometry, POLY_SHEET[conditions.passives, cap])

    values = printed_values(os.path.join(run_folder(), "run.log"))
    extracted = need(values, "extracted_r_ohm")
    capacitance = need(values, "decap_c_pf")
    inductance = need(values, "loop_l_nh")
    problems = []
    if capacitance <= 0 or inductance <= 0:
        problems.append(f"the decap ({capacitance:g} pF) or the loop ({inductance:g} nH) is not positive")
        return report({}, problems)
    series = extracted + gate
    figures = {"series_r_ohm": series, "gate_r_ohm": gate,
               "loop_q": (inductance * 1e-9 / (capacitance * 1e-12)) ** 0.5 / series}
    return report(figures, problems)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"decap post: {error}", file=sys.stderr)
        sys.exit(2)

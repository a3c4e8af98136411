"""Operating-point windows: a bench prints no figure outside them."""
import math
import os
import re
from collections import namedtuple

from waves import MeasurementError, in_window, operating_point_fell_back

# An expected value is its value at tt, typical passives, 1.8 V and 27 C, times a factor for the
# process and one for the passives' corner, times exp(temperature slope * (T - 27 C) + supply slope
# * (VDD - 1.8 V) + cross slope * (T - 27 C) * (VDD - 1.8 V)). The constants come from tx's quiescent
# currents and startup's reference outputs at the five corners, their supply and temperature ends, tt
# with high and low passives, and ss, ff, sf and fs with typical passives.
Expected = namedtuple("Expected", "typical process passives temperature supply cross", defaults=(0.0,))

NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "high", "low")


def per_reference(model, reference, typical):
    """Expected value of a block fed from ideal reference currents: the model's variation less the reference's."""
    return Expected(typical=typical,
                    process={name: model.process[name] / reference.process[name] for name in PROCESSES},
                    passives={name: model.passives[name] / reference.passives[name] for name in PASSIVES},
                    temperature=model.temperature - reference.temperature,
                    supply=model.supply - reference.supply,
                    cross=model.cross - reference.cross)


# the compensated output bias rises with temperature and falls with the supply, more steeply
# with temperature at the high supply

# output device
OUTPUT_CURRENT = Expected(
    typical=5.51,
    process={"tt": 1.0, "ss": 1.025, "ff": 0.981, "sf": 1.012, "fs": 1.002},
    passives={"typ": 1.0, "high": 0.891, "low": 1.127},
    temperature=0.0040,
    supply=-0.55,
    cross=0.0037)

# chip without the output device
CHIP_CURRENT = Expected(
    typical=3.30,
    process={"tt": 1.0, "ss": 1.076, "ff": 0.922, "sf": 0.985, "fs": 1.033},
    passives={"typ": 1.0, "high": 0.883, "low": 1.141},
    temperature=0.00127,
    supply=0.226)

# ib_vga and ib_bal, in uA
REFERENCE_CURRENT = Expected(
    typical=19.8,
    process={"tt": 1.0, "ss": 1.074, "ff": 0.926, "sf": 0.990, "fs": 1.023},
    passives={"typ": 1.0, "high": 0.884, "low": 1.145},
    temperature=0.00102,
    supply=0.140)

# ib_out carries the compensated output bias
OUTPUT_REFERENCE_CURRENT = REFERENCE_CURRENT._replace(typical=19.2, temperature=0.00441, supply=-0.832, cross=0.00622)

# the core bench feeds the balun and the output bias from ideal 20 uA sources
# the core's own mirrors keep the uncompensated slopes, because ib_out's slope is the reference's
CORE_OUTPUT_CURRENT = per_reference(OUTPUT_CURRENT, OUTPUT_REFERENCE_CURRENT, 5.80)._replace(
    temperature=0.00016, supply=0.326, cross=0.0)
CORE_CURRENT = per_reference(CHIP_CURRENT, REFERENCE_CURRENT, 1.68)

# every window, as fractions of the expected value
LOW, HIGH = 0.75, 1.25

# the carrier raises the output device's mean current, by 2 to 15% into the VSWR 2 loads
DRIVEN_RISE = 1.1
DRIVEN_OUTPUT_CURRENT = OUTPUT_CURRENT._replace(typical=DRIVEN_RISE * OUTPUT_CURRENT.typical)

Conditions = namedtuple("Conditions", "process passives vdd temp")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def _number(environment, name, low, high):
    text = environment.get(name)
    if text is None or not text.strip():
        raise MeasurementError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} = '{text}' is no number") from None
    if not low <= value <= high:
        raise MeasurementError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
    return value


def _word(environment, name, known):
    text = environment.get(name)
    if text is None or not text.strip():
        raise MeasurementError(f"{name} is not set")
    if text not in known:
        raise MeasurementError(f"{name} = '{text}' is none of {', '.join(known)}")
    return text


def run_conditions(environment=None):
    """Process, passives' corner, supply and temperature of this run, from signoff's environment."""
    environment = os.environ if environment is None else environment
    return Conditions(process=_word(environment, "SIGNOFF_PROCESS", PROCESSES),
                      passives=_word(environment, "SIGNOFF_RES", PASSIVES),
                      vdd=_number(environment, "SIGNOFF_VDD", 1.0, 2.5),
                      temp=_number(environment, "SIGNOFF_TEMP", -60.0, 175.0))


def expected(model, conditions):
    heat, supply = conditions.temp - NOMINAL_TEMP, conditions.vdd - NOMINAL_VDD
    exponent = model.temperature * heat + model.supply * supply + model.cross * heat * supply
    return (model.typical * model.process[conditions.process] * model.passives[conditions.passives]
            * math.exp(exponent))


def window(model, conditions):
    value = expected(model, conditions)
    return LOW * value, HIGH * value


def check_window(name, value, model, conditions, problems):
    in_window(name, value, *window(model, conditions), problems)


def reference_model(name):
    """Expected value of a reference output (ib_vga, ib_bal or ib_out, with or without a unit suffix)."""
    if re.match(r"ib_out(_ua)?$", name):
        return OUTPUT_REFERENCE_CURRENT
    if re.match(r"ib_(vga|bal)(_ua)?$", name):
        return REFERENCE_CURRENT
    raise MeasurementError(f"{name} is no reference output")


def reference_window(name, conditions):
    return window(reference_model(name), conditions)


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


def check_bias(log_path, output_ma, chip_ma, environment=None):
    """Reasons to withhold the figures, empty when the quiescent bias is in its window."""
    conditions = run_conditions(environment)
    problems = []
    if operating_point_fell_back(log_path):
        problems.append("the operating point converged only by the transient fallback")
    check_window("output device current (mA)", output_ma, OUTPUT_CURRENT, conditions, problems)
    check_window("chip current without the output device (mA)", chip_ma, CHIP_CURRENT, conditions, problems)
    return problems


def check_driven_bias(log_path, output_ma, chip_ma, environment=None):
    """As check_bias, for the mean currents under the carrier."""
    conditions = run_conditions(environment)
    problems = []
    if operating_point_fell_back(log_path):
        problems.append("the operating point converged only by the transient fallback")
    check_window("driven mean output device current (mA)", output_ma, DRIVEN_OUTPUT_CURRENT, conditions, problems)
    check_window("driven mean chip current without the output device (mA)", chip_ma, CHIP_CURRENT, conditions,
                 problems)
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

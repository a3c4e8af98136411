import math
import os

import pytest

from conftest import CASES, TYPICAL_RUN
import operating
from operating import (CHIP_CURRENT, CORE_CURRENT, CORE_OUTPUT_CURRENT, DRIVEN_OUTPUT_CURRENT, OUTPUT_CURRENT,
                       OUTPUT_REFERENCE_CURRENT, REFERENCE_CURRENT, Conditions, check_bias, check_driven_bias,
                       expected, reference_window, run_conditions)
from waves import MeasurementError

TYPICAL = Conditions("tt", "typ", 1.8, 27.0)
SS_COLD = Conditions("ss", "high", 1.62, -40.0)
FF_HOT = Conditions("ff", "low", 1.98, 85.0)
SF_HOT = Conditions("sf", "typ", 1.98, 85.0)

SS_COLD_RUN = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_RES": "high", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40"}
FF_HOT_RUN = {"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "low", "SIGNOFF_VDD": "1.98", "SIGNOFF_TEMP": "85.0"}


def by_hand(model, process, passives, vdd, temp):
    return (model.typical * model.process[process] * model.passives[passives]
            * math.exp(model.temperature * (temp - 27) + model.supply * (vdd - 1.8)
                       + model.cross * (temp - 27) * (vdd - 1.8)))


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        rows = [line.split() for line in handle if line.strip()]
    names = rows[0]
    cases = []
    for row in rows[1:]:
        case = dict(zip(names, row))
        conditions = Conditions(case["process"], case["passives"], float(case["vdd"]), float(case["temp"]))
        cases.append((conditions, {name: case[name] if name == "load" else float(case[name]) for name in names[4:]}))
    return cases


# expected values

@pytest.mark.parametrize("model", [OUTPUT_CURRENT, CHIP_CURRENT, REFERENCE_CURRENT, OUTPUT_REFERENCE_CURRENT])
@pytest.mark.parametrize("conditions", [TYPICAL, SS_COLD, FF_HOT, SF_HOT])
def test_expected_value_by_hand(model, conditions):
    assert expected(model, conditions) == pytest.approx(by_hand(model, *conditions), rel=1e-12)


def test_typical_values():
    assert expected(OUTPUT_CURRENT, TYPICAL) == pytest.approx(5.51)
    assert expected(CHIP_CURRENT, TYPICAL) == pytest.approx(3.30)
    assert expected(REFERENCE_CURRENT, TYPICAL) == pytest.approx(19.8)


@pytest.mark.parametrize("model", [OUTPUT_CURRENT, CHIP_CURRENT, REFERENCE_CURRENT, OUTPUT_REFERENCE_CURRENT])
def test_currents_rise_with_temperature(model):
    assert expected(model, TYPICAL._replace(temp=85.0)) > expected(model, TYPICAL) > \
        expected(model, TYPICAL._replace(temp=-40.0))


@pytest.mark.parametrize("model", [CHIP_CURRENT, REFERENCE_CURRENT])
def test_currents_rise_with_supply(model):
    assert expected(model, TYPICAL._replace(vdd=1.98)) > expected(model, TYPICAL) > \
        expected(model, TYPICAL._replace(vdd=1.62))


@pytest.mark.parametrize("model", [OUTPUT_CURRENT, OUTPUT_REFERENCE_CURRENT])
def test_output_bias_falls_with_supply(model):
    assert expected(model, TYPICAL._replace(vdd=1.98)) < expected(model, TYPICAL) < \
        expected(model, TYPICAL._replace(vdd=1.62))


def test_output_bias_rises_faster_with_temperature_at_the_high_supply():
    def rise(vdd):
        return (expected(OUTPUT_CURRENT, TYPICAL._replace(vdd=vdd, temp=85.0))
                / expected(OUTPUT_CURRENT, TYPICAL._replace(vdd=vdd, temp=-40.0)))
    assert rise(1.98) > rise(1.62) > 1


def test_high_resistors_lower_the_currents():
    for model in (OUTPUT_CURRENT, CHIP_CURRENT, REFERENCE_CURRENT):
        assert model.passives["high"] < 1 < model.passives["low"]


def test_core_bench_takes_the_process_of_the_output_per_reference_current():
    for conditions in (SS_COLD, FF_HOT):
        ratio = (OUTPUT_CURRENT.process[conditions.process] / OUTPUT_REFERENCE_CURRENT.process[conditions.process]
                 * OUTPUT_CURRENT.passives[conditions.passives]
                 / OUTPUT_REFERENCE_CURRENT.passives[conditions.passives])
        nominal = conditions._replace(vdd=1.8, temp=27.0)
        assert expected(CORE_OUTPUT_CURRENT, nominal) == pytest.approx(5.80 * ratio, rel=1e-12)


# today's design, from tx, startup and core at the corners and their supply and temperature ends
# the compensated output bias is curved in temperature, which the model's exponential follows within 10%

@pytest.mark.parametrize("conditions, values", read_case("operating_tx.txt"))
def test_tx_runs_lie_near_their_expected_values(conditions, values):
    assert values["output_ma"] == pytest.approx(expected(OUTPUT_CURRENT, conditions), rel=0.1)
    assert values["chip_ma"] == pytest.approx(expected(CHIP_CURRENT, conditions), rel=0.05)


@pytest.mark.parametrize("conditions, values", read_case("operating_startup.txt"))
def test_startup_runs_lie_near_their_expected_values(conditions, values):
    for name, tolerance in (("ib_vga_ua", 0.05), ("ib_bal_ua", 0.05), ("ib_out_ua", 0.1)):
        low, high = reference_window(name, conditions)
        assert values[name] == pytest.approx((low + high) / 2, rel=tolerance)


@pytest.mark.parametrize("conditions, values", read_case("operating_core.txt"))
def test_core_runs_lie_near_their_expected_values(conditions, values):
    assert values["output_ma"] == pytest.approx(expected(CORE_OUTPUT_CURRENT, conditions), rel=0.1)
    assert values["core_ma"] == pytest.approx(expected(CORE_CURRENT, conditions), rel=0.05)


@pytest.mark.parametrize("conditions, values", read_case("operating_vswr.txt"))
def test_vswr_driven_means_lie_near_their_expected_values(conditions, values):
    # the carrier lifts a cold, low quiescent current by more than a hot one
    assert values["output_ma"] == pytest.approx(expected(DRIVEN_OUTPUT_CURRENT, conditions), rel=0.16)
    assert values["chip_ma"] == pytest.approx(expected(CHIP_CURRENT, conditions), rel=0.05)


# windows, just inside and just outside at both ends

def bias_problems(output_ma, chip_ma, environment, check=check_bias):
    return check(os.devnull, output_ma, chip_ma, dict(TYPICAL_RUN, **environment))


@pytest.mark.parametrize("run, conditions", [(SS_COLD_RUN, SS_COLD), (FF_HOT_RUN, FF_HOT)])
@pytest.mark.parametrize("fraction, inside", [(0.76, True), (0.74, False), (1.24, True), (1.26, False)])
def test_output_window_edges(run, conditions, fraction, inside):
    output = fraction * by_hand(OUTPUT_CURRENT, *conditions)
    chip = by_hand(CHIP_CURRENT, *conditions)
    problems = bias_problems(output, chip, run)
    assert (problems == []) == inside
    if not inside:
        assert "output device current" in problems[0]


@pytest.mark.parametrize("run, conditions", [(SS_COLD_RUN, SS_COLD), (FF_HOT_RUN, FF_HOT)])
@pytest.mark.parametrize("fraction, inside", [(0.76, True), (0.74, False), (1.24, True), (1.26, False)])
def test_chip_window_edges(run, conditions, fraction, inside):
    output = by_hand(OUTPUT_CURRENT, *conditions)
    chip = fraction * by_hand(CHIP_CURRENT, *conditions)
    problems = bias_problems(output, chip, run)
    assert (problems == []) == inside
    if not inside:
        assert "chip current" in problems[0]


@pytest.mark.parametrize("name", ["ib_vga", "ib_bal_ua", "ib_out_ua"])
@pytest.mark.parametrize("conditions", [SS_COLD, FF_HOT])
def test_reference_window_edges(name, conditions):
    model = OUTPUT_REFERENCE_CURRENT if name.startswith("ib_out") else REFERENCE_CURRENT
    value = by_hand(model, *conditions)
    low, high = reference_window(name, conditions)
    assert low < 0.76 * value and 1.24 * value < high
    assert 0.74 * value < low and high < 1.26 * value


def test_compensated_output_current_at_ff_hot():
    # 7.5 mA with the compensated output bias, outside a window about the typical 5.51 mA
    chip = by_hand(CHIP_CURRENT, *FF_HOT)
    assert bias_problems(7.5, chip, FF_HOT_RUN) == []
    assert bias_problems(7.5, 3.0, {}) != []


def test_cold_slow_and_hot_fast_windows_do_not_overlap():
    cold_low, cold_high = operating.window(OUTPUT_CURRENT, SS_COLD)
    hot_low, hot_high = operating.window(OUTPUT_CURRENT, FF_HOT)
    assert cold_high < hot_high and cold_low < hot_low
    assert hot_low / cold_low == pytest.approx(by_hand(OUTPUT_CURRENT, *FF_HOT) / by_hand(OUTPUT_CURRENT, *SS_COLD))


def test_unknown_reference_output_fails():
    with pytest.raises(MeasurementError):
        reference_window("ib_core", TYPICAL)


def test_fallback_is_outside(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient op finished successfully\n")
    output, chip = by_hand(OUTPUT_CURRENT, *TYPICAL), by_hand(CHIP_CURRENT, *TYPICAL)
    assert check_bias(str(log), output, chip, TYPICAL_RUN)
    assert check_driven_bias(str(log), output, chip, TYPICAL_RUN)


# driven mean, for the vswr bench

@pytest.mark.parametrize("run, conditions", [(SS_COLD_RUN, SS_COLD), (FF_HOT_RUN, FF_HOT)])
@pytest.mark.parametrize("fraction, inside", [(0.76, True), (0.74, False), (1.24, True), (1.26, False)])
def test_driven_output_window_edges(run, conditions, fraction, inside):
    output = fraction * 1.1 * by_hand(OUTPUT_CURRENT, *conditions)
    chip = by_hand(CHIP_CURRENT, *conditions)
    problems = bias_problems(output, chip, run, check_driven_bias)
    assert (problems == []) == inside
    if not inside:
        assert "driven mean output device current" in problems[0]


def test_driven_mean_above_the_quiescent_window():
    output = 1.3 * by_hand(OUTPUT_CURRENT, *FF_HOT)
    chip = by_hand(CHIP_CURRENT, *FF_HOT)
    assert bias_problems(output, chip, FF_HOT_RUN, check_driven_bias) == []
    assert bias_problems(output, chip, FF_HOT_RUN) != []


@pytest.mark.parametrize("fraction", [0.74, 1.26])
def test_driven_chip_current_keeps_the_quiescent_window(fraction):
    output = by_hand(OUTPUT_CURRENT, *SS_COLD)
    chip = fraction * by_hand(CHIP_CURRENT, *SS_COLD)
    problems = bias_problems(output, chip, SS_COLD_RUN, check_driven_bias)
    assert len(problems) == 1 and "chip current" in problems[0]


# the run's environment

def test_conditions_from_the_environment():
    assert run_conditions(dict(TYPICAL_RUN, **FF_HOT_RUN)) == FF_HOT
    assert run_conditions(dict(TYPICAL_RUN, **SS_COLD_RUN)) == SS_COLD


@pytest.mark.parametrize("name", ["SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_variable_fails(name):
    environment = dict(TYPICAL_RUN)
    del environment[name]
    with pytest.raises(MeasurementError, match=name):
        run_conditions(environment)


@pytest.mark.parametrize("name, value", [("SIGNOFF_PROCESS", "TT"), ("SIGNOFF_PROCESS", "nokit"),
                                         ("SIGNOFF_PROCESS", ""), ("SIGNOFF_RES", "nominal"),
                                         ("SIGNOFF_VDD", "1,8"), ("SIGNOFF_VDD", "1800"), ("SIGNOFF_VDD", "nan"),
                                         ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_TEMP", "300"), ("SIGNOFF_TEMP", " ")])
def test_garbled_variable_fails(name, value):
    with pytest.raises(MeasurementError, match=name):
        run_conditions(dict(TYPICAL_RUN, **{name: value}))

import cmath
import math
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, TYPICAL_RUN, write_table

sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
from operating import Conditions  # noqa: E402
from waves import MeasurementError, read_table  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "model.py")
OMEGA = 2 * math.pi * 915e6
STEP = 25e-12


def sine_table(folder, name, columns, stop, step=STEP):
    """A wave table whose columns are functions of time."""
    rows = []
    for index in range(int(round(stop / step)) + 1):
        moment = index * step
        rows.append([moment] + [function(moment) for function in columns.values()])
    write_table(folder / name, ["time"] + list(columns), rows)
    return read_table(folder / name)


# fundamentals and the drive staircase

@pytest.mark.parametrize("amplitude, phase", [(0.3, 0.0), (0.6, 0.5), (1.2, -2.9)])
def test_complex_fundamental_known_answer(tmp_path, amplitude, phase):
    table = sine_table(tmp_path, "wave.txt", {"v": lambda t: amplitude * math.sin(OMEGA * t + phase)}, 10e-9)
    value = model.complex_fundamental(table["time"], table["v"], 10e-9, 4)
    assert value == pytest.approx(-1j * cmath.rect(amplitude, phase), abs=1e-4)


def test_delayed_sine_has_negative_phase(tmp_path):
    delay = 50e-12
    table = sine_table(tmp_path, "wave.txt", {"in": lambda t: math.sin(OMEGA * t),
                                               "out": lambda t: 2 * math.sin(OMEGA * (t - delay))}, 10e-9)
    ratio = (model.complex_fundamental(table["time"], table["out"], 10e-9, 4)
             / model.complex_fundamental(table["time"], table["in"], 10e-9, 4))
    assert abs(ratio) == pytest.approx(2.0, rel=1e-4)
    assert cmath.phase(ratio) == pytest.approx(-OMEGA * delay, abs=1e-3)


def test_staircase_ends_and_levels():
    points, ends = model.staircase((0.1, 0.5, 1.0), 0.2)
    period = 1 / 915e6
    assert ends == pytest.approx([8 * period, 13 * period, 18 * period])
    assert points[0] == (0.0, pytest.approx(0.02))
    assert points[-1] == (pytest.approx(13 * period + 0.5e-9), pytest.approx(0.2))


def staircase_table(folder, gains, phases, drive=0.2):
    """A core run whose output is gain * drive, turned by phase, at each level of the staircase."""
    points, ends = model.staircase(model.LEVELS, drive)
    starts = [0.0] + [end + model.LEVEL_EDGE_S / 2 for end in ends[:-1]]

    def level(moment):
        return max(index for index, start in enumerate(starts) if start <= moment)

    def into(moment):
        return model.LEVELS[level(moment)] * drive * math.sin(OMEGA * moment)

    def out(moment):
        index = level(moment)
        return gains[index] * model.LEVELS[index] * drive * math.sin(OMEGA * moment + phases[index])

    return sine_table(folder, "core.txt", {"drive": into, "v(ant)": out}, ends[-1] + 50e-12), ends


def test_level_points_recover_gain_and_phase(tmp_path):
    gains = [1.8 - 0.1 * index for index in range(len(model.LEVELS))]
    phases = [2.6 + 0.05 * index for index in range(len(model.LEVELS))]
    table, ends = staircase_table(tmp_path, gains, phases)
    points = model.level_points(table, ends)
    for (drive, amplitude, phase), fraction, gain, turn in zip(points, model.LEVELS, gains, phases):
        assert drive == pytest.approx(0.2 * fraction, rel=1e-4)
        assert amplitude == pytest.approx(gain * 0.2 * fraction, rel=1e-4)
        assert phase == pytest.approx(turn, abs=1e-4)


def test_level_points_unwrap_across_pi(tmp_path):
    phases = [3.0 + 0.05 * index for index in range(len(model.LEVELS))]
    table, ends = staircase_table(tmp_path, [1.0] * len(model.LEVELS), phases)
    assert [point[2] for point in model.level_points(table, ends)] == pytest.approx(phases, abs=1e-4)


def test_level_points_without_output_fail(tmp_path):
    table, ends = staircase_table(tmp_path, [0.0] * len(model.LEVELS), [0.0] * len(model.LEVELS))
    with pytest.raises(MeasurementError):
        model.level_points(table, ends)


# fits

def test_odd_fit_known_answer():
    drives = [0.02 * index for index in range(1, 18)]
    values = [1.85 * drive - 3.3 * drive ** 3 + 1.1 * drive ** 5 for drive in drives]
    assert model.fit_powers(drives, values, (1, 3, 5)) == pytest.approx([1.85, -3.3, 1.1], rel=1e-6)


def test_even_fit_known_answer():
    drives = [0.05 * index for index in range(1, 10)]
    values = [2.64 - 0.06 * drive ** 2 + 0.5 * drive ** 4 for drive in drives]
    assert model.fit_powers(drives, values, (0, 2, 4)) == pytest.approx([2.64, -0.06, 0.5], rel=1e-6, abs=1e-9)


def test_fit_with_too_few_points_fails():
    with pytest.raises(MeasurementError):
        model.fit_powers([0.1, 0.2], [0.2, 0.4], (1, 3, 5))


def test_fit_of_one_repeated_drive_fails():
    with pytest.raises(MeasurementError):
        model.fit_powers([0.1] * 5, [0.2] * 5, (1, 3, 5))


def test_polynomial():
    assert model.polynomial([2.0, -1.0], (1, 3), 0.5) == pytest.approx(0.875)


# vga source

@pytest.mark.parametrize("resistance, capacitance", [(518.0, 77e-15), (300.0, 150e-15)])
def test_thevenin_known_answer(resistance, capacitance):
    side = 1 / complex(1 / resistance, 2 * math.pi * 915e6 * capacitance)
    found = model.thevenin((2 * side).real, (2 * side).imag)
    assert found == pytest.approx((resistance, capacitance), rel=1e-9)


@pytest.mark.parametrize("impedance", [(-500.0, -100.0), (500.0, 100.0), (0.0, 0.0)])
def test_thevenin_of_no_resistor_and_capacitor_fails(impedance):
    with pytest.raises(MeasurementError):
        model.thevenin(*impedance)


# settling after PA_EN

def settling_table(folder, tau, stop=240e-9, edge=2e-9, final=0.36):
    def envelope(moment):
        return 0.0 if moment < edge else final * (1 - math.exp(-(moment - edge) / tau))
    return sine_table(folder, "settle.txt", {"v(ant)": lambda t: envelope(t) * math.sin(OMEGA * t)}, stop, 50e-12)


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_settle_time_of_one_pole(tmp_path, tau):
    table = settling_table(tmp_path, tau)
    settled = model.settle_time(table["time"], table["v(ant)"], 2e-9, 0.36)
    assert settled == pytest.approx(tau * model.CORE_TAU_PER_SETTLE, abs=1.5 / 915e6)


def test_settle_time_against_a_higher_expectation_is_later(tmp_path):
    table = settling_table(tmp_path, 20e-9)
    early = model.settle_time(table["time"], table["v(ant)"], 2e-9, 0.36)
    late = model.settle_time(table["time"], table["v(ant)"], 2e-9, 0.36 * 10 ** (0.5 / 20))
    assert late > early + 5e-9


def test_unsettled_run_gives_none(tmp_path):
    table = settling_table(tmp_path, 150e-9)
    assert model.settle_time(table["time"], table["v(ant)"], 2e-9, 0.36) is None


@pytest.mark.parametrize("expected", [0.0, -0.3])
def test_settle_time_without_expectation_fails(tmp_path, expected):
    table = settling_table(tmp_path, 20e-9)
    with pytest.raises(MeasurementError):
        model.settle_time(table["time"], table["v(ant)"], 2e-9, expected)


def test_tau_per_settle():
    assert 1 - math.exp(-model.CORE_TAU_PER_SETTLE) == pytest.approx(10 ** (-1 / 20))
    assert math.exp(-model.BIAS_TAU_PER_SETTLE) == pytest.approx(0.05)


# the model's output envelope

def envelope_table(folder, components, count=2000, step=1e-9, start=4e-6, name="two_tone.txt"):
    """A model record whose envelope is a sum of (frequency, complex amplitude) components."""
    rows = []
    for index in range(count):
        moment = start + index * step
        value = sum(amplitude * cmath.exp(2j * math.pi * frequency * moment) for frequency, amplitude in components)
        rows.append([moment, value.real, value.imag])
    write_table(folder / name, ["time", "out_i", "out_q"], rows)
    return read_table(folder / name)


def tone_amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


@pytest.mark.parametrize("lower_product, upper_product, worst", [(-40.0, -45.0, -40.0), (-45.0, -40.0, -40.0)])
def test_two_tone_worse_product_either_order(tmp_path, lower_product, upper_product, worst):
    tone = tone_amplitude(-9)
    table = envelope_table(tmp_path, [(-0.5e6, tone), (0.5e6, tone * 1j),
                                      (-1.5e6, tone * 10 ** (lower_product / 20)),
                                      (1.5e6, -tone * 10 ** (upper_product / 20))])
    result = model.two_tone(table)
    assert result["tone_dbm"] == pytest.approx(-9.0, abs=1e-6)
    assert result["im3_lower_dbc"] == pytest.approx(lower_product, abs=1e-6)
    assert result["im3_upper_dbc"] == pytest.approx(upper_product, abs=1e-6)
    assert result["im3_dbc"] == pytest.approx(worst, abs=1e-6)


def test_two_tone_power_doubles_with_amplitude(tmp_path):
    table = envelope_table(tmp_path, [(-0.5e6, 2 * tone_amplitude(-9)), (0.5e6, 2 * tone_amplitude(-9))])
    assert model.two_tone(table)["tone_dbm"] == pytest.approx(-9.0 + 6.0206, abs=1e-4)


def test_two_tone_of_a_partial_period_fails(tmp_path):
    table = envelope_table(tmp_path, [(-0.5e6, 0.1), (0.5e6, 0.1)], count=1500)
    with pytest.raises(MeasurementError):
        model.two_tone(table)


def test_two_tone_of_uneven_samples_fails(tmp_path):
    table = envelope_table(tmp_path, [(-0.5e6, 0.1), (0.5e6, 0.1)])
    table["time"][10] += 0.3e-9
    with pytest.raises(MeasurementError):
        model.two_tone(table)


def test_two_tone_without_tones_fails(tmp_path):
    table = envelope_table(tmp_path, [(0.0, 0.1)])
    with pytest.raises(MeasurementError):
        model.two_tone(table)


def test_carrier_amplitude(tmp_path):
    table = envelope_table(tmp_path, [(0.0, 0.3 * cmath.rect(1, 2.6))], name="carrier.txt")
    assert model.carrier_amplitude(table) == pytest.approx(0.3, rel=1e-9)


def test_moving_carrier_fails(tmp_path):
    table = envelope_table(tmp_path, [(0.0, 0.3), (0.5e6, 0.01)], name="carrier.txt")
    with pytest.raises(MeasurementError):
        model.carrier_amplitude(table)


@pytest.mark.parametrize("model_dbm, chain_dbm", [(1.16, 1.24), (1.24, 1.16)])
def test_pout_error_either_order(model_dbm, chain_dbm):
    assert model.pout_error(model_dbm, chain_dbm) == pytest.approx(0.08)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "two_tone.txt").write_text("time out_i out_q\n0 1 2\n1e-9 x 2\n2e-9 1 2\n")
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "two_tone.txt")


# parameter file and the model in Icarus

def parameters(c1=1.0, c3=0.0, gain_db=0.0, vga_k2=0.0, vga_max=1.0):
    gains = [gain_db - 2 * (8 - code) for code in model.CODES]
    return model.model_parameters(gains, gains, (vga_k2, 0.0, vga_max), (c1, c3, 0.0), (2.6, 0.0, 0.0), 1.0,
                                  13e-9, 60e-9)


def test_parameter_file_holds_every_name():
    lines = model.parameter_lines("tt", parameters()).splitlines()
    assert lines[0].startswith("# ")
    names = [line.split()[0] for line in lines[1:]]
    assert len(names) == 32 == len(set(names))
    assert "core_tau" in names and "gain_high_db_8" in names


def compiled(folder, values):
    path = folder / "incaster_tt.params"
    path.write_text(model.parameter_lines("tt", values))
    return model.Model(str(folder), str(path), 1.8)


def test_model_carrier_known_answer(tmp_path):
    runs = compiled(tmp_path, parameters(c1=2.0, gain_db=-6.0206))
    assert model.carrier_amplitude(runs.run("carrier", carrier=0.3)) == pytest.approx(0.3, rel=1e-4)


def test_model_vga_compression_known_answer(tmp_path):
    # a relative cubic term of -1 per volt squared takes 0.3 V down by 9%
    runs = compiled(tmp_path, parameters(vga_k2=-1.0))
    assert model.carrier_amplitude(runs.run("carrier", carrier=0.3)) == pytest.approx(0.3 * 0.91, rel=1e-4)


def test_model_vga_compression_holds_beyond_its_sweep(tmp_path):
    runs = compiled(tmp_path, parameters(vga_k2=-1.0, vga_max=0.2))
    assert model.carrier_amplitude(runs.run("carrier", carrier=0.3)) == pytest.approx(0.3 * 0.96, rel=1e-4)


def test_model_vga_two_tone_known_answer(tmp_path):
    # a cubic vga into a linear core gives the same products as a cubic core
    k2, tone = -2.0, 0.1
    result = model.two_tone(compiled(tmp_path, parameters(vga_k2=k2)).run("two_tone", tone=tone))
    fundamental = tone + 3 * k2 * tone ** 3
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(abs(k2) * tone ** 3 / fundamental), abs=0.05)


def test_compression_of_a_known_curve():
    drives = [0.03, 0.09, 0.15, 0.21, 0.3, 0.45, 0.6]
    points = [(drive, 0.7 * drive * (1 - 0.4 * drive ** 2 + 0.1 * drive ** 4), 0.0) for drive in drives]
    cubic, quintic = model.compression(points)
    assert cubic == pytest.approx(-0.4, rel=1e-6)
    assert quintic == pytest.approx(0.1, rel=1e-6)
    expanding = [(drive, 0.7 * drive * (1 + 0.4 * drive ** 2), 0.0) for drive in drives]
    assert model.compression(expanding)[0] == pytest.approx(0.4, rel=1e-6)


def test_compression_with_too_few_levels_fails():
    with pytest.raises(MeasurementError):
        model.compression([(0.1, 0.07, 0.0), (0.2, 0.14, 0.0)])


def test_model_cubic_two_tone_known_answer(tmp_path):
    c1, c3, tone = 1.0, -2.0, 0.1
    result = model.two_tone(compiled(tmp_path, parameters(c1=c1, c3=c3)).run("two_tone", tone=tone))
    # the coefficients act on the envelope's magnitude, so c3 * |x| ** 2 * x gives these two terms
    fundamental = c1 * tone + 3 * c3 * tone ** 3
    product = abs(c3) * tone ** 3
    assert result["tone_dbm"] == pytest.approx(model.dbm(fundamental), abs=0.01)
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(product / fundamental), abs=0.05)


def test_tone_search_reaches_the_tone_power(tmp_path):
    result = model.tone_search(compiled(tmp_path, parameters(c1=1.0, c3=-2.0)), 0.05)
    assert result["tone_dbm"] == pytest.approx(model.TONE_DBM, abs=model.TONE_TOLERANCE_DB)


def test_model_with_a_missing_parameter_fails(tmp_path):
    values = parameters()
    del values["core_tau"]
    with pytest.raises(MeasurementError):
        compiled(tmp_path, values).run("carrier", carrier=0.3)


def test_model_with_a_garbled_parameter_fails(tmp_path):
    runs = compiled(tmp_path, parameters())
    with open(CASES + "/model_garbled.params") as handle:
        (tmp_path / "incaster_tt.params").write_text(handle.read())
    with pytest.raises(MeasurementError):
        runs.run("carrier", carrier=0.3)


# decks and the command

def test_deck_without_a_value_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.write_deck(str(tmp_path), "vga.sp", "vga", "header.spice", "cells.spice", {})


def test_deck_takes_its_values(tmp_path):
    deck = model.write_deck(str(tmp_path), "vga.sp", "vga", "header.spice", "cells.spice", {"supply": "1.62"})
    text = open(deck).read()
    assert text.splitlines()[1] == ".include header.spice"
    assert "vdd vdd 0 1.62" in text and "$" not in text


def test_missing_environment_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), **TYPICAL_RUN)
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


# operating-point windows

TYPICAL = Conditions("tt", "typ", 1.8, 27.0)


def test_reference_inside_its_window(tmp_path):
    log = tmp_path / "vga.log"
    log.write_text("ib_vga_ua = 19.9\n")
    inside = {"ib_vga_ua": 19.9, "ib_bal_ua": 19.8, "ib_out_ua": 19.8}
    assert model.reference_problems(inside, str(log), "vga", TYPICAL) == []
    assert len(model.reference_problems(dict(inside, ib_out_ua=0.02), str(log), "vga", TYPICAL)) == 1
    with pytest.raises(MeasurementError):
        model.reference_problems({"ib_vga_ua": 19.9}, str(log), "vga", TYPICAL)


def test_reference_window_follows_the_corner(tmp_path):
    # ff with low passives at 85 C and 1.98 V expects about 22.6 uA, past the typical window's 24.75 uA at 1.25
    log = tmp_path / "vga.log"
    log.write_text("ib_vga_ua = 27\n")
    hot = Conditions("ff", "low", 1.98, 85.0)
    assert model.reference_problems({"ib_vga_ua": 27.0, "ib_bal_ua": 22.6, "ib_out_ua": 22.6}, str(log), "vga",
                                    hot) == []
    assert len(model.reference_problems({"ib_vga_ua": 27.0, "ib_bal_ua": 22.6, "ib_out_ua": 22.6}, str(log), "vga",
                                        TYPICAL)) == 1


def test_fallback_operating_point_is_outside(tmp_path):
    log = tmp_path / "core.log"
    log.write_text("Transient op finished successfully\n")
    assert model.reference_problems({"ib_vga_ua": 20, "ib_bal_ua": 20, "ib_out_ua": 20}, str(log), "core", TYPICAL)


def test_tone_search_beyond_the_swept_drive_fails(tmp_path):
    values = parameters(c1=1.0)
    values["amam_drive_max"] = 0.05
    with pytest.raises(model.OutOfReach, match="the most was"):
        model.tone_search(compiled(tmp_path, values), 0.05)


# the core's bias window, with the design's model-bench runs at tt and ff_hot

@pytest.mark.parametrize("conditions, value", [(Conditions("tt", "typ", 1.8, 27.0), 2.03),
                                               (Conditions("ff", "low", 1.98, 85.0), 2.83)])
def test_core_bias_window_holds_the_design_and_rejects_half_and_double(conditions, value):
    from operating import window
    low, high = window(model.CORE_BIAS_CURRENT, conditions)
    assert low <= value <= high
    assert not low <= value / 2 <= high
    assert not low <= value * 2 <= high

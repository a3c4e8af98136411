import math

import pytest

from conftest import sine_rows, write_table
from waves import (MeasurementError, cycle_amplitudes, dbm, first_crossing, fundamental, harmonic, mean,
                   operating_point_fell_back, read_table)


def columns(rows):
    return [row[0] for row in rows], [row[1] for row in rows]


def test_zero_dbm_sine():
    time, values = columns(sine_rows(lambda moment: 0.316228, 40e-9))
    assert dbm(fundamental(time, values, time[-1], 27)) == pytest.approx(0.0, abs=0.02)


def test_double_amplitude_is_six_db_more():
    time, values = columns(sine_rows(lambda moment: 0.632456, 40e-9))
    assert dbm(fundamental(time, values, time[-1], 27)) == pytest.approx(6.02, abs=0.02)


def test_harmonic_and_offset_are_not_fundamental():
    rows = sine_rows(lambda moment: 0.1, 40e-9)
    time = [row[0] for row in rows]
    values = [row[1] + 0.5 + 0.05 * math.sin(2 * math.pi * 1830e6 * row[0]) for row in rows]
    assert fundamental(time, values, time[-1], 27) == pytest.approx(0.1, rel=2e-3)


def test_mean_of_offset_sine_over_whole_cycles():
    rows = sine_rows(lambda moment: 1.0, 40e-9)
    time = [row[0] for row in rows]
    values = [row[1] - 0.003 for row in rows]
    stop = time[-1]
    assert mean(time, values, stop - 20 / 915e6, stop) == pytest.approx(-0.003, abs=2e-5)


def test_cycle_amplitudes_follow_a_step():
    time, values = columns(sine_rows(lambda moment: 0.2 if moment > 20e-9 else 0.1, 40e-9))
    amplitudes = cycle_amplitudes(time, values, 0.0, 40e-9)
    assert amplitudes[3][1] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[-1][1] == pytest.approx(0.2, rel=1e-3)


def test_window_outside_run_fails():
    time, values = columns(sine_rows(lambda moment: 0.1, 10e-9))
    with pytest.raises(MeasurementError):
        fundamental(time, values, 10e-9, 27)


def test_zero_amplitude_has_no_dbm():
    with pytest.raises(MeasurementError):
        dbm(0.0)


def test_rising_crossing_only():
    time = [0, 1, 2, 3, 4, 5]
    values = [1.8, 0.0, 0.0, 1.8, 1.8, 0.0]
    assert first_crossing(time, values, 0.9) == pytest.approx(2.5)
    assert first_crossing(time, [0, 0, 0, 0, 0, 0], 0.9) is None


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, ["time", "v(ant)"], [[0, 0.0], [1e-9, 1.0], [2e-9, 0.5]])
    table = read_table(path)
    assert table["v(ant)"] == [0.0, 1.0, 0.5]


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "time v(ant)\n0 0\n1e-9 1 7\n2e-9 0\n",
    "time v(ant)\n0 0\n1e-9 nan\n2e-9 0\n",
    "time v(ant)\n0 0\n1e-9 x\n2e-9 0\n",
    "time v(ant)\n0 0\n0 1\n2e-9 0\n",
    "time v(ant)\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path)


def test_fallback_is_seen(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: singular matrix\nTransient op finished successfully\n")
    assert operating_point_fell_back(log)
    log.write_text("No. of Data Rows : 1\n")
    assert not operating_point_fell_back(log)
    with pytest.raises(MeasurementError):
        operating_point_fell_back(tmp_path / "absent.log")


def with_harmonics(second, third):
    rows = sine_rows(lambda moment: 0.3, 40e-9)
    time = [row[0] for row in rows]
    omega = 2 * math.pi * 915e6
    values = [row[1] + 0.02 + second * math.cos(2 * omega * row[0] + 0.7) + third * math.sin(3 * omega * row[0] - 0.5)
              for row in rows]
    return time, values


@pytest.mark.parametrize("second, third", [(0.01, 0.002), (0.002, 0.01)])
def test_known_second_and_third_either_order(second, third):
    time, values = with_harmonics(second, third)
    assert harmonic(time, values, time[-1], 27, 2) == pytest.approx(second, rel=2e-3)
    assert harmonic(time, values, time[-1], 27, 3) == pytest.approx(third, rel=2e-3)
    assert harmonic(time, values, time[-1], 27, 1) == pytest.approx(0.3, rel=1e-4)
    assert fundamental(time, values, time[-1], 27) == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("order", [0, -2, 2.5, "3", True])
def test_garbled_order_fails(order):
    time, values = with_harmonics(0.01, 0.002)
    with pytest.raises(MeasurementError):
        harmonic(time, values, time[-1], 27, order)

import math
import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
import im3_transistors  # noqa: E402
from waves import MeasurementError  # noqa: E402

STEP = 25e-12


def two_tones(low, high, below, above, start=0.0, stop=1e-6):
    """Samples of two tones at 915 and 916 MHz with products at 914 and 917 MHz, amplitudes in volts."""
    parts = [(914e6, below), (915e6, low), (916e6, high), (917e6, above)]
    time, values = [], []
    for index in range(int(round((stop - start) / STEP)) + 1):
        moment = start + index * STEP
        time.append(moment)
        values.append(sum(amplitude * math.sin(2 * math.pi * frequency * moment + 0.3 * number)
                          for number, (frequency, amplitude) in enumerate(parts)))
    return time, values


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


@pytest.mark.parametrize("below, above, worse", [(-40.0, -46.0, "im3_low_dbc"), (-46.0, -40.0, "im3_high_dbc")])
def test_tones_known_answer_either_order(below, above, worse):
    tone = amplitude(-9)
    time, values = two_tones(tone, 2 * tone, tone * 10 ** (below / 20), 2 * tone * 10 ** (above / 20))
    result = im3_transistors.tones(time, values, 0.0, 1e-6)
    assert result["tone_low_dbm"] == pytest.approx(-9.0, abs=0.01)
    assert result["tone_high_dbm"] == pytest.approx(-9.0 + 6.0206, abs=0.01)
    assert result["im3_low_dbc"] == pytest.approx(below, abs=0.05)
    assert result["im3_high_dbc"] == pytest.approx(above, abs=0.05)
    assert max(result["im3_low_dbc"], result["im3_high_dbc"]) == pytest.approx(result[worse])


def test_partial_period_fails():
    time, values = two_tones(0.1, 0.1, 0.001, 0.001)
    with pytest.raises(MeasurementError):
        im3_transistors.tones(time, values, 0.0, 0.75e-6)


def test_window_outside_the_run_fails():
    time, values = two_tones(0.1, 0.1, 0.001, 0.001, stop=0.5e-6)
    with pytest.raises(MeasurementError):
        im3_transistors.tones(time, values, 0.0, 1e-6)


def test_no_tone_fails():
    time, values = two_tones(0.0, 0.0, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        im3_transistors.tones(time, values, 0.0, 1e-6)

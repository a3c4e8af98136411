import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, TYPICAL_RUN
from gain import figures
from operating import printed_values

SCRIPT = os.path.join(ROOT, "benches", "post", "gain.py")


def case_values():
    return printed_values(os.path.join(CASES, "gain_run.log"))


def run(folder):
    return subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(folder), **TYPICAL_RUN),
                          capture_output=True, text=True)


def test_ideal_steps():
    result = figures(case_values())
    assert result["range_db"] == pytest.approx(16.0)
    assert result["step_error_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("code, shift", [(3, 0.3), (6, -0.4)])
def test_worst_step_in_either_direction(code, shift):
    values = case_values()
    values[f"gain_code{code}_db"] += shift
    assert figures(values)["step_error_db"] == pytest.approx(abs(shift))


def test_worst_of_two_unequal_steps_both_orders():
    values = case_values()
    values["gain_code2_db"] += 0.2
    values["gain_code6_db"] += 0.45
    first = figures(values)["step_error_db"]
    values = case_values()
    values["gain_code2_db"] += 0.45
    values["gain_code6_db"] += 0.2
    assert first == pytest.approx(0.45)
    assert figures(values)["step_error_db"] == pytest.approx(0.45)


def test_range_sign():
    values = case_values()
    values["gain_code0_db"], values["gain_code8_db"] = values["gain_code8_db"], values["gain_code0_db"]
    values["gain_code8_again_db"] = values["gain_code8_db"]
    assert figures(values)["range_db"] == pytest.approx(-16.0)


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(open(os.path.join(CASES, "gain_run.log")).read())
    done = run(tmp_path)
    assert done.returncode == 0
    assert "range_db = 16" in done.stdout
    assert "step_error_db = 0" in done.stdout


def test_repeat_mismatch_withholds(tmp_path):
    text = open(os.path.join(CASES, "gain_run.log")).read()
    (tmp_path / "run.log").write_text(text.replace("gain_code8_again_db = -4.000000e+00", "gain_code8_again_db = -4.002000e+00"))
    done = run(tmp_path)
    assert "range_db" not in done.stdout
    assert "withheld" in done.stdout


def test_dead_bias_withholds(tmp_path):
    text = open(os.path.join(CASES, "gain_run.log")).read()
    (tmp_path / "run.log").write_text(text.replace("op_icoil_ma = 5.500000e+00", "op_icoil_ma = 1.000000e-06"))
    done = run(tmp_path)
    assert "range_db" not in done.stdout


def test_missing_code_fails(tmp_path):
    text = open(os.path.join(CASES, "gain_run.log")).read()
    (tmp_path / "run.log").write_text(text.replace("gain_code4_db = -1.200000e+01\n", ""))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "range_db" not in done.stdout


def test_missing_log_fails(tmp_path):
    assert run(tmp_path).returncode != 0

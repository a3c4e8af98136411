import os

import pytest

from conftest import CASES, ROOT, run_post
from operating import printed_values
from vga import figures

SCRIPT = os.path.join(ROOT, "benches", "post", "vga.py")


def case_text():
    return open(os.path.join(CASES, "vga_run.log")).read()


def case_values():
    return printed_values(os.path.join(CASES, "vga_run.log"))


def run(folder, text, environment=None):
    (folder / "run.log").write_text(text)
    return run_post(SCRIPT, folder, environment)


def test_ideal_steps():
    result = figures(case_values())
    assert result["range_db"] == pytest.approx(16.0)
    assert result["step_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["gain_code8_db"] == pytest.approx(-9.0)


def test_range_halved_steps():
    values = case_values()
    for code in range(9):
        values[f"gain_code{code}_db"] = -25.0 + code
    result = figures(values)
    assert result["range_db"] == pytest.approx(8.0)
    assert result["step_error_db"] == pytest.approx(1.0)


def test_range_sign():
    values = case_values()
    values["gain_code0_db"], values["gain_code8_db"] = values["gain_code8_db"], values["gain_code0_db"]
    assert figures(values)["range_db"] == pytest.approx(-16.0)


@pytest.mark.parametrize("first, second", [(0.2, 0.45), (0.45, 0.2)])
def test_worst_of_two_unequal_steps_both_orders(first, second):
    values = case_values()
    values["gain_code2_db"] += first
    values["gain_code6_db"] -= second
    assert figures(values)["step_error_db"] == pytest.approx(0.45)


def test_script_prints_figures(tmp_path):
    done, values = run(tmp_path, case_text())
    assert done.returncode == 0, done.stderr
    assert values["range_db"] == pytest.approx(16.0)


def test_unbiased_vga_withholds(tmp_path):
    done, values = run(tmp_path, case_text().replace("op_vga_ma = 1.480000e+00", "op_vga_ma = 0.700000e+00"))
    assert done.returncode == 0
    assert values == {}
    assert "vga current" in done.stdout


def test_vga_current_at_code_8_is_checked(tmp_path):
    done, values = run(tmp_path, case_text().replace("op_vga8_ma = 1.480000e+00", "op_vga8_ma = 2.960000e+00"))
    assert values == {}


def test_unbiased_load_withholds(tmp_path):
    done, values = run(tmp_path, case_text().replace("op_iout_ma = 5.800000e+00", "op_iout_ma = 0.100000e+00"))
    assert values == {}
    assert "output device current" in done.stdout


def test_transient_fallback_withholds(tmp_path):
    done, values = run(tmp_path, "Transient op finished successfully\n" + case_text())
    assert values == {}


def test_missing_code_fails(tmp_path):
    done, _ = run(tmp_path, case_text().replace("gain_code4_db = -1.700000e+01\n", ""))
    assert done.returncode == 2
    assert "gain_code4_db" in done.stderr


def test_garbled_number_fails(tmp_path):
    done, _ = run(tmp_path, case_text().replace("-1.700000e+01", "-1.7.0e+01"))
    assert done.returncode == 2


def test_missing_corner_fails(tmp_path):
    done, _ = run(tmp_path, case_text(), {"SIGNOFF_PROCESS": None})
    assert done.returncode == 2

import os

import pytest

from conftest import ROOT, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "core.py")


def run(folder, log):
    (folder / "run.log").write_text(log)
    return run_post(SCRIPT, folder)


def test_known_transconductance(tmp_path):
    done, values = run(tmp_path, "op_iout_ma = 5.467\nop_idd_ma = 1.595\ngm_ms = 33.61\n")
    assert done.returncode == 0, done.stderr
    assert values == {"gm_ms": pytest.approx(33.61)}


def test_negative_value_keeps_its_sign(tmp_path):
    done, values = run(tmp_path, "op_iout_ma = 5.467\nop_idd_ma = 1.595\ngm_ms = -2.5\n")
    assert values["gm_ms"] == pytest.approx(-2.5)


def test_half_output_current_withholds(tmp_path):
    done, values = run(tmp_path, "op_iout_ma = 2.7\nop_idd_ma = 1.595\ngm_ms = 33.61\n")
    assert done.returncode == 0
    assert values == {}
    assert "output device current" in done.stdout


def test_double_core_current_withholds(tmp_path):
    done, values = run(tmp_path, "op_iout_ma = 5.467\nop_idd_ma = 3.2\ngm_ms = 33.61\n")
    assert values == {}
    assert "core current" in done.stdout


def test_transient_fallback_withholds(tmp_path):
    done, values = run(tmp_path, "Transient op finished successfully\nop_iout_ma = 5.467\nop_idd_ma = 1.595\n"
                                 "gm_ms = 33.61\n")
    assert values == {}


def test_missing_transconductance_fails(tmp_path):
    done, _ = run(tmp_path, "op_iout_ma = 5.467\nop_idd_ma = 1.595\n")
    assert done.returncode == 2


def test_garbled_number_fails(tmp_path):
    done, _ = run(tmp_path, "op_iout_ma = 5.467\nop_idd_ma = 1.595\ngm_ms = 5.3.7\n")
    assert done.returncode == 2

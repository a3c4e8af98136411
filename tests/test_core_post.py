import os

import pytest

from conftest import ROOT, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "core.py")


def run(folder, log):
    (folder / "run.log").write_text(log)
    return run_post(SCRIPT, folder)


def test_known_gain(tmp_path):
    done, values = run(tmp_path, "op_icoil_ma = 5.467\nop_idd_ma = 1.595\ngain_db = 5.377\n")
    assert done.returncode == 0, done.stderr
    assert values == {"gain_db": pytest.approx(5.377)}


def test_negative_gain_keeps_its_sign(tmp_path):
    done, values = run(tmp_path, "op_icoil_ma = 5.467\nop_idd_ma = 1.595\ngain_db = -2.5\n")
    assert values["gain_db"] == pytest.approx(-2.5)


def test_half_output_current_withholds(tmp_path):
    done, values = run(tmp_path, "op_icoil_ma = 2.7\nop_idd_ma = 1.595\ngain_db = 5.377\n")
    assert done.returncode == 0
    assert values == {}
    assert "output device current" in done.stdout


def test_double_core_current_withholds(tmp_path):
    done, values = run(tmp_path, "op_icoil_ma = 5.467\nop_idd_ma = 3.2\ngain_db = 5.377\n")
    assert values == {}
    assert "core current" in done.stdout


def test_transient_fallback_withholds(tmp_path):
    done, values = run(tmp_path, "Transient op finished successfully\nop_icoil_ma = 5.467\nop_idd_ma = 1.595\n"
                                 "gain_db = 5.377\n")
    assert values == {}


def test_missing_gain_fails(tmp_path):
    done, _ = run(tmp_path, "op_icoil_ma = 5.467\nop_idd_ma = 1.595\n")
    assert done.returncode == 2


def test_garbled_number_fails(tmp_path):
    done, _ = run(tmp_path, "op_icoil_ma = 5.467\nop_idd_ma = 1.595\ngain_db = 5.3.7\n")
    assert done.returncode == 2

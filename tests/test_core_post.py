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


@pytest.mark.parametrize("corner, printed", [
    ({}, False),
    ({"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "low", "SIGNOFF_VDD": "1.98", "SIGNOFF_TEMP": "85"}, True)])
def test_output_current_window_follows_the_corner(tmp_path, corner, printed):
    # 7.5 mA lies above tt's window (5.64 mA expected) and inside ff_hot's (6.29 mA expected)
    (tmp_path / "run.log").write_text("op_iout_ma = 7.5\nop_idd_ma = 1.6\ngm_ms = 33.61\n")
    done, values = run_post(SCRIPT, tmp_path, corner)
    assert done.returncode == 0
    assert ("gm_ms" in values) == printed


def test_missing_passives_corner_fails(tmp_path):
    (tmp_path / "run.log").write_text("op_iout_ma = 5.467\nop_idd_ma = 1.595\ngm_ms = 33.61\n")
    done, values = run_post(SCRIPT, tmp_path, {"SIGNOFF_RES": None})
    assert done.returncode == 2
    assert "SIGNOFF_RES" in done.stderr

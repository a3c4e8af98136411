import os

import pytest

from conftest import ROOT, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "iref.py")
TYPICAL_LOG = "op_ib_vga_ua = 19.865\nop_ib_bal_ua = 19.816\nop_ib_out_ua = 18.83\n"
FF_COLD = {"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "low", "SIGNOFF_VDD": "1.98", "SIGNOFF_TEMP": "-40"}


def run(folder, log, environment=None):
    (folder / "run.log").write_text(log)
    return run_post(SCRIPT, folder, environment)


def test_known_currents_and_ratio_at_tt(tmp_path):
    done, values = run(tmp_path, TYPICAL_LOG)
    assert done.returncode == 0, done.stderr
    assert values["ib_vga_ua"] == pytest.approx(19.865)
    assert values["ib_bal_ua"] == pytest.approx(19.816)
    assert values["ib_out_ua"] == pytest.approx(18.83)
    assert values["ib_out_expected_ua"] == pytest.approx(19.2)
    assert values["ib_out_ratio"] == pytest.approx(18.83 / 19.2)


def test_expected_output_current_follows_the_corner(tmp_path):
    # the compensated output falls to about 12.1 uA at ff, low passives, 1.98 V, -40 C
    done, values = run(tmp_path, "op_ib_vga_ua = 20.3\nop_ib_bal_ua = 20.3\nop_ib_out_ua = 11.862\n", FF_COLD)
    assert done.returncode == 0, done.stderr
    assert values["ib_out_expected_ua"] == pytest.approx(12.10, abs=0.01)
    assert values["ib_out_ratio"] == pytest.approx(0.980, abs=0.002)


@pytest.mark.parametrize("first, second", [(9.4, 18.8), (18.8, 9.4)])
def test_halved_output_halves_its_ratio(tmp_path, first, second):
    _, low = run(tmp_path, f"op_ib_vga_ua = 20\nop_ib_bal_ua = 20\nop_ib_out_ua = {first}\n")
    _, high = run(tmp_path, f"op_ib_vga_ua = 20\nop_ib_bal_ua = 20\nop_ib_out_ua = {second}\n")
    assert low["ib_out_ratio"] / high["ib_out_ratio"] == pytest.approx(first / second, rel=1e-4)


def test_transient_fallback_withholds(tmp_path):
    done, values = run(tmp_path, "Transient op finished successfully\n" + TYPICAL_LOG)
    assert done.returncode == 0
    assert values == {}
    assert "transient fallback" in done.stdout


def test_missing_current_fails(tmp_path):
    done, _ = run(tmp_path, "op_ib_vga_ua = 19.865\nop_ib_bal_ua = 19.816\n")
    assert done.returncode == 2
    assert "op_ib_out_ua" in done.stderr


def test_garbled_number_fails(tmp_path):
    done, _ = run(tmp_path, TYPICAL_LOG.replace("18.83", "18.8.3"))
    assert done.returncode == 2


def test_missing_corner_fails(tmp_path):
    done, _ = run(tmp_path, TYPICAL_LOG, {"SIGNOFF_PROCESS": None})
    assert done.returncode == 2
    assert "SIGNOFF_PROCESS" in done.stderr

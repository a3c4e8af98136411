import os

import pytest

from conftest import ROOT, sine_rows, write_table, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "system.py")
EDGE = 50e-9


def ramp(moment):
    # output grows from 100 ns to 500 ns, then holds 0.3 V peak
    if moment < 100e-9:
        return 0.0
    return 0.3 * min((moment - 100e-9) / 400e-9, 1.0)


def make_run(folder, ready_at=700e-9, amplitude=ramp, log="No. of Data Rows : 1\n"):
    def extra(moment):
        return [1.8 if ready_at is not None and moment > ready_at else 0.0, 1.8 if moment > EDGE else 0.0]
    rows = sine_rows(amplitude, 1.2e-6, extra=extra)
    write_table(folder / "system.txt", ["time", "v(ant)", "v(ready)", "v(en)"], rows)
    (folder / "run.log").write_text(log)


def run(folder):
    return run_post(SCRIPT, folder)


def test_wake_and_power_of_a_ramp(tmp_path):
    make_run(tmp_path)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    # within 1 dB once the ramp passes 0.891 of its end, at 456.5 ns
    assert values["wake_ns"] == pytest.approx(406.5, abs=1.5)
    assert values["pout_dbm"] == pytest.approx(-0.46, abs=0.02)
    assert values["ready_ns"] == pytest.approx(650.0, abs=0.1)


def test_ready_after_the_output_has_settled(tmp_path):
    make_run(tmp_path)
    values = run(tmp_path)[1]
    # READY at 700 ns, the output within 1 dB from 456.5 ns and held from 500 ns
    assert values["ready_margin_ns"] == pytest.approx(243.5, abs=1.5)
    assert values["ready_level_db"] == pytest.approx(0.0, abs=0.01)


def test_ready_before_the_output_has_settled(tmp_path):
    make_run(tmp_path, ready_at=400e-9)
    values = run(tmp_path)[1]
    assert values["ready_margin_ns"] == pytest.approx(-56.5, abs=1.5)
    # two cycles ending at 400 ns centre on 398.9 ns of the ramp, 0.747 of its end
    assert values["ready_level_db"] == pytest.approx(-2.53, abs=0.05)


def test_no_output_at_ready_withholds_its_level(tmp_path):
    make_run(tmp_path, amplitude=lambda moment: 0.3 if moment > 720e-9 else 0.0)
    done, values = run(tmp_path)
    assert "no output when READY rises" in done.stdout
    assert "ready_level_db" not in values
    assert values["ready_margin_ns"] < 0


def test_overshoot_counts_as_unsettled(tmp_path):
    def overshoot(moment):
        return 0.45 if 200e-9 < moment < 600e-9 else (0.3 if moment >= 600e-9 else 0.0)
    make_run(tmp_path, amplitude=overshoot)
    assert run(tmp_path)[1]["wake_ns"] == pytest.approx(550.0, abs=1.5)


def test_no_ready_withholds_everything(tmp_path):
    make_run(tmp_path, ready_at=None)
    done, values = run(tmp_path)
    assert values == {}
    assert "READY never rises" in done.stdout


def test_sequencer_not_loaded_fails(tmp_path):
    make_run(tmp_path, log="Unable to open input file ./cosim123\nNo. of Data Rows : 1\n")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_missing_log_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "run.log").unlink()
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_late_ready_withholds_power(tmp_path):
    make_run(tmp_path, ready_at=1.15e-6)
    assert "pout_dbm" not in run(tmp_path)[1]


def test_dead_output_gives_no_figures(tmp_path):
    make_run(tmp_path, amplitude=lambda moment: 0.0)
    done, values = run(tmp_path)
    assert "wake_ns" not in values
    assert "pout_dbm" not in values


def test_fallback_withholds_everything(tmp_path):
    make_run(tmp_path, log="Transient op finished successfully\n")
    assert run(tmp_path)[1] == {}


def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}

import os

import pytest

from conftest import ROOT, write_table, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "pdn.py")
PERIOD = 41.667e-9
FIRST_EDGE = 10.1e-9
STEP = 50e-12


def clock(moment):
    if moment < FIRST_EDGE:
        return 0.0
    return 1.98 if (moment - FIRST_EDGE) % PERIOD < PERIOD / 2 else 0.0


def make_run(folder, chip_ua=0.2, coil_ua=0.1, burst_ua=0.0, stop=225e-9, clock=clock,
             log="No. of Data Rows : 1\n"):
    rows = []
    for index in range(int(round(stop / STEP)) + 1):
        moment = index * STEP
        # a burst of chip current in the first fifth of each clock cycle
        burst = burst_ua if moment >= FIRST_EDGE and (moment - FIRST_EDGE) % PERIOD < PERIOD / 5 else 0.0
        rows.append([moment, -(chip_ua + burst) * 1e-6, -coil_ua * 1e-6, clock(moment)])
    write_table(folder / "pdn.txt", ["time", "i(vdd)", "i(vcoil)", "v(clk)"], rows)
    (folder / "run.log").write_text(log)


def run(folder):
    return run_post(SCRIPT, folder)


def test_steady_currents_add(tmp_path):
    make_run(tmp_path, chip_ua=0.25, coil_ua=0.07)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["idd_ua"] == pytest.approx(0.32, rel=1e-3)
    assert values["chip_ua"] == pytest.approx(0.25, rel=1e-3)
    assert values["coil_ua"] == pytest.approx(0.07, rel=1e-3)


def test_chip_and_coil_kept_apart(tmp_path):
    make_run(tmp_path, chip_ua=0.07, coil_ua=0.25)
    values = run(tmp_path)[1]
    assert values["chip_ua"] == pytest.approx(0.07, rel=1e-3)
    assert values["coil_ua"] == pytest.approx(0.25, rel=1e-3)


def test_clock_burst_averaged_over_whole_cycles(tmp_path):
    # a fifth of each cycle at 10 uA more gives 2 uA more on average
    make_run(tmp_path, chip_ua=0.3, coil_ua=0.0, burst_ua=10.0)
    assert run(tmp_path)[1]["idd_ua"] == pytest.approx(2.3, rel=5e-3)


def test_stopped_clock_fails(tmp_path):
    make_run(tmp_path, clock=lambda moment: 0.0)
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_short_run_fails(tmp_path):
    make_run(tmp_path, stop=150e-9)
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_fallback_withholds_the_current(tmp_path):
    make_run(tmp_path, log="Transient op finished successfully\n")
    done, values = run(tmp_path)
    assert values == {}
    assert "withheld" in done.stdout


def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_garbled_table_fails(tmp_path):
    make_run(tmp_path)
    with open(tmp_path / "pdn.txt", "a") as handle:
        handle.write("2.3e-07 -1e-07 x 0\n")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}

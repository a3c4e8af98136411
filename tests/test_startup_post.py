import math
import os

import pytest

from conftest import ROOT, write_table, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "startup.py")
NAMES = ["time", "enable", "supply", "ib_vga", "ib_bal", "ib_out"]
EDGE = 20e-9


def rise(final, tau, delay=0.0):
    def current(moment):
        if moment <= EDGE + delay:
            return 1e-12
        return final * (1 - math.exp(-(moment - EDGE - delay) / tau))
    return current


def make_run(folder, currents, edge_rises=True, stop=500e-9, log="No. of Data Rows : 1\n"):
    rows = []
    for index in range(int(round(stop / 0.1e-9)) + 1):
        moment = index * 0.1e-9
        high = moment >= EDGE if edge_rises else moment < EDGE
        rows.append([moment, 1.8 if high else 0.0, 1.8] + [current(moment) for current in currents])
    write_table(folder / "startup.txt", NAMES, rows)
    (folder / "run.log").write_text(log)


def run(folder):
    return run_post(SCRIPT, folder)


def test_known_time_constant(tmp_path):
    make_run(tmp_path, [rise(20e-6, 10e-9)] * 3)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["settle_ns"] == pytest.approx(10 * math.log(20), abs=0.2)
    assert values["ib_out_ua"] == pytest.approx(20.0, abs=0.01)


def test_double_time_constant(tmp_path):
    make_run(tmp_path, [rise(20e-6, 20e-9)] * 3)
    assert run(tmp_path)[1]["settle_ns"] == pytest.approx(20 * math.log(20), abs=0.2)


def test_overshoot_counts_until_it_returns(tmp_path):
    def overshoot(moment):
        if moment <= EDGE:
            return 0.0
        return 20e-6 * (1 + 2 * math.exp(-(moment - EDGE) / 10e-9))
    make_run(tmp_path, [overshoot] * 3)
    assert run(tmp_path)[1]["settle_ns"] == pytest.approx(10 * math.log(40), abs=0.2)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_slowest_output_sets_the_figure(tmp_path, order):
    currents = [rise(20e-6, 10e-9), rise(20e-6, 10e-9, delay=30e-9), rise(21e-6, 5e-9)]
    make_run(tmp_path, [currents[index] for index in order])
    assert run(tmp_path)[1]["settle_ns"] == pytest.approx(30 + 10 * math.log(20), abs=0.2)


def test_stuck_at_zero_prints_nothing(tmp_path):
    make_run(tmp_path, [rise(20e-6, 10e-9), lambda moment: 2e-9, rise(20e-6, 10e-9)])
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values == {}
    assert "withheld" in done.stdout


def test_final_current_outside_window_prints_nothing(tmp_path):
    make_run(tmp_path, [rise(40e-6, 10e-9)] * 3)
    assert run(tmp_path)[1] == {}


def test_still_moving_at_the_end_prints_nothing(tmp_path):
    make_run(tmp_path, [rise(20e-6, 150e-9)] * 3)
    done, values = run(tmp_path)
    assert values == {}
    assert "still moves" in done.stdout


def test_current_before_the_edge_prints_nothing(tmp_path):
    make_run(tmp_path, [lambda moment: 20e-6] * 3)
    assert run(tmp_path)[1] == {}


def test_transient_fallback_prints_nothing(tmp_path):
    make_run(tmp_path, [rise(20e-6, 10e-9)] * 3, log="Transient op finished successfully\n")
    assert run(tmp_path)[1] == {}


def test_falling_edge_fails(tmp_path):
    make_run(tmp_path, [rise(20e-6, 10e-9)] * 3, edge_rises=False)
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_garbled_table_fails(tmp_path):
    make_run(tmp_path, [rise(20e-6, 10e-9)] * 3)
    with open(tmp_path / "startup.txt", "a") as handle:
        handle.write("5.1e-07 1.8 1.8 2e-05 oops 2e-05\n")
    assert run(tmp_path)[0].returncode != 0


def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    assert run(tmp_path)[0].returncode != 0


SS_COLD = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_RES": "high", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40"}
FF_HOT = {"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "low", "SIGNOFF_VDD": "1.98", "SIGNOFF_TEMP": "85"}


@pytest.mark.parametrize("final, corner, printed", [(25.5e-6, {}, False), (25.5e-6, FF_HOT, True),
                                                    (14e-6, {}, False), (14e-6, SS_COLD, True),
                                                    (14e-6, FF_HOT, False)])
def test_reference_window_follows_the_corner(tmp_path, final, corner, printed):
    # tt expects about 19.8 uA, ss_cold 17.1 uA and ff_hot 22.8 uA
    make_run(tmp_path, [rise(final, 10e-9)] * 3)
    done, values = run_post(SCRIPT, tmp_path, corner)
    assert done.returncode == 0
    assert ("settle_ns" in values) == printed


def test_garbled_supply_fails(tmp_path):
    make_run(tmp_path, [rise(20e-6, 10e-9)] * 3)
    done, values = run_post(SCRIPT, tmp_path, {"SIGNOFF_VDD": "one"})
    assert done.returncode == 2
    assert "SIGNOFF_VDD" in done.stderr
    assert values == {}

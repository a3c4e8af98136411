import math
import os

import pytest

from conftest import ROOT, write_table, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "vswr.py")
STRESS = ["vgd_out", "vds_out", "vgd_cas", "vds_cas", "vgs_cas", "vgd_term", "vgs_term"]
LOADS = ["25", "100", "40_plus_j30", "40_minus_j30"] + [f"vswr3_{angle}" for angle in range(0, 360, 45)]
OMEGA = 2 * math.pi * 915e6
BASE = (0.4, 1.2, 0.8, 1.5, 1.0, 1.7, 1.7)
STEP = 25e-12
FIRST_NS, LATER_NS = 62, 22


def make_run(folder, worst=(), log="No. of Data Rows : 1\n", coil=-6.0e-3, order=None, later_ns=LATER_NS,
             settling=None):
    """Every load at BASE; each (load, device, volts) in worst raised above it for the last 20 ns of its span."""
    order = list(range(len(LOADS))) if order is None else order
    ends, stop = [], 0.0
    for position in range(len(order)):
        stop += (FIRST_NS if position == 0 else later_ns) * 1e-9
        ends.append(stop)
    rows, span = [], 0
    for index in range(int(round(stop / STEP)) + 1):
        moment = index * STEP
        while span < len(ends) - 1 and moment > ends[span] + 1e-15:
            span += 1
        load = LOADS[order[span]]
        peaks = list(BASE)
        for name, device, volts in worst:
            if name == load and moment > ends[span] - 20e-9:
                peaks[STRESS.index(device)] = volts
        if settling and settling[0] == load and moment < ends[span] - 20e-9:
            peaks[STRESS.index("vds_cas")] = settling[1]
        swing = 0.5 + 0.5 * math.sin(OMEGA * moment)
        rows.append([moment, order[span], -3.0e-3, coil] + [peak * swing for peak in peaks])
    write_table(folder / "vswr.txt", ["time", "v(load_index)", "i(vdd)", "i(vcoil)"] + STRESS, rows)
    (folder / "run.log").write_text(log)


def run(folder):
    return run_post(SCRIPT, folder)


def test_known_worst_load_and_device(tmp_path):
    make_run(tmp_path, worst=[("100", "vds_cas", 1.93), ("vswr3_315", "vds_cas", 2.01)])
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["stress_max_v"] == pytest.approx(1.93, abs=1e-3)
    assert values["stress_vswr3_max_v"] == pytest.approx(2.01, abs=1e-3)
    assert values["stress_100_v"] == pytest.approx(1.93, abs=1e-3)
    assert values["stress_vswr3_315_v"] == pytest.approx(2.01, abs=1e-3)
    assert values["stress_25_v"] == pytest.approx(1.7, abs=1e-3)
    assert values["stress_vswr3_0_v"] == pytest.approx(1.7, abs=1e-3)
    assert "vds_cas into 100 ohm" in done.stdout
    assert "vds_cas into the VSWR 3 antenna at 315 degrees" in done.stdout


@pytest.mark.parametrize("worst", [("25", "vgd_out", 1.85), ("40_minus_j30", "vgs_term", 1.85)])
def test_vswr2_worst_in_first_or_last_load(tmp_path, worst):
    make_run(tmp_path, worst=[worst])
    done, values = run(tmp_path)
    assert values["stress_max_v"] == pytest.approx(1.85, abs=1e-3)
    assert values["stress_vswr3_max_v"] == pytest.approx(1.7, abs=1e-3)
    assert f"{worst[1]} into {worst[0].replace('_', ' ')} ohm" in done.stdout


@pytest.mark.parametrize("angle", [0, 315])
def test_vswr3_worst_in_first_or_last_load(tmp_path, angle):
    make_run(tmp_path, worst=[(f"vswr3_{angle}", "vgd_cas", 1.9)])
    done, values = run(tmp_path)
    assert values["stress_vswr3_max_v"] == pytest.approx(1.9, abs=1e-3)
    assert values["stress_max_v"] == pytest.approx(1.7, abs=1e-3)
    assert f"at {angle} degrees" in done.stdout


def test_settling_before_the_window_is_ignored(tmp_path):
    make_run(tmp_path, settling=("vswr3_90", 2.5))
    done, values = run(tmp_path)
    assert values["stress_vswr3_90_v"] == pytest.approx(1.7, abs=1e-3)


def test_dead_output_stage_withholds(tmp_path):
    make_run(tmp_path, coil=0.0)
    done, values = run(tmp_path)
    assert values == {}
    assert "withheld" in done.stdout


def test_fallback_withholds(tmp_path):
    make_run(tmp_path, log="Transient op finished successfully\n")
    done, values = run(tmp_path)
    assert values == {}
    assert "withheld" in done.stdout


def test_missing_load_fails(tmp_path):
    make_run(tmp_path, order=[index for index in range(len(LOADS)) if index != 6])
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}
    assert "vswr3_90" in done.stderr


def test_loads_out_of_order_fail(tmp_path):
    order = list(range(len(LOADS)))
    order[4], order[5] = order[5], order[4]
    make_run(tmp_path, order=order)
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_span_shorter_than_the_window_fails(tmp_path):
    make_run(tmp_path, later_ns=10)
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_missing_table_fails(tmp_path):
    make_run(tmp_path)
    os.remove(tmp_path / "vswr.txt")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_garbled_table_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "vswr.txt"
    text = path.read_text().splitlines()
    text[50] = text[50][:40]
    path.write_text("\n".join(text) + "\n")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}

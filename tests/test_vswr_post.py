import math
import os

import pytest

from conftest import ROOT, write_table, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "vswr.py")
STRESS = ["vgd_out", "vds_out", "vgd_cas", "vds_cas", "vgs_cas", "vgd_term", "vgs_term"]
LOADS = ["25", "100", "40_plus_j30", "40_minus_j30"]
OMEGA = 2 * math.pi * 915e6
BASE = (0.4, 1.2, 0.8, 1.5, 1.0, 1.7, 1.7)


def write_load(folder, load, peaks, coil=-6.0e-3):
    rows = []
    for index in range(3201):
        moment = index * 25e-12
        swing = 0.5 + 0.5 * math.sin(OMEGA * moment)
        rows.append([moment, -3.0e-3, coil] + [peak * swing for peak in peaks])
    write_table(folder / f"vswr_{load}.txt", ["time", "i(vdd)", "i(vcoil)"] + STRESS, rows)


def make_run(folder, worst=None, log="No. of Data Rows : 1\n", coil=-6.0e-3):
    """Every load at BASE, and worst = (load, device, volts) raised above it."""
    for load in LOADS:
        peaks = list(BASE)
        if worst and worst[0] == load:
            peaks[STRESS.index(worst[1])] = worst[2]
        write_load(folder, load, peaks, coil)
    (folder / "run.log").write_text(log)


def run(folder):
    return run_post(SCRIPT, folder)


def test_known_worst_load_and_device(tmp_path):
    make_run(tmp_path, worst=("100", "vds_cas", 1.93))
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["stress_max_v"] == pytest.approx(1.93, abs=1e-3)
    assert values["stress_100_v"] == pytest.approx(1.93, abs=1e-3)
    assert values["stress_25_v"] == pytest.approx(1.7, abs=1e-3)
    assert "vds_cas into 100 ohm" in done.stdout


@pytest.mark.parametrize("worst", [("25", "vgd_out", 1.85), ("40_minus_j30", "vgs_term", 1.85)])
def test_worst_in_first_or_last_load(tmp_path, worst):
    make_run(tmp_path, worst=worst)
    done, values = run(tmp_path)
    assert values["stress_max_v"] == pytest.approx(1.85, abs=1e-3)
    assert f"{worst[1]} into {worst[0].replace('_', ' ')} ohm" in done.stdout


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
    make_run(tmp_path)
    os.remove(tmp_path / "vswr_40_plus_j30.txt")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_garbled_load_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "vswr_100.txt"
    text = path.read_text().splitlines()
    text[50] = text[50][:40]
    path.write_text("\n".join(text) + "\n")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}

import os
import shutil

import pytest

from conftest import CASES, ROOT, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "decap.py")
GATE = os.path.join(CASES, "decap_gate.txt")


def make_run(folder, log=None, geometry=None):
    shutil.copy(os.path.join(CASES, "decap_run.log"), folder / "run.log")
    if log:
        (folder / "run.log").write_text(log(open(folder / "run.log").read()))
    gate = folder / "decap_gate.txt"
    shutil.copy(GATE, gate)
    if geometry:
        gate.write_text(geometry(gate.read_text()))
    return str(gate)


def run(folder, gate, environment=None):
    return run_post(SCRIPT, folder, environment, (gate,))


def test_gate_of_two_hundred_fingers_fed_at_both_ends(tmp_path):
    done, values = run(tmp_path, make_run(tmp_path))
    assert done.returncode == 0, done.stderr
    # 48.2 ohm a square, 7/8 of a square a finger, a twelfth for both ends, 200 in parallel
    assert values["gate_r_ohm"] == pytest.approx(48.2 * 7 / 8 / 12 / 200, rel=1e-4)
    assert values["series_r_ohm"] == pytest.approx(2.0 + 48.2 * 7 / 8 / 12 / 200, rel=1e-4)
    # sqrt(0.75 nH / 90 pF) over the series resistance
    assert values["loop_q"] == pytest.approx(2.88675 / values["series_r_ohm"], rel=1e-4)


def test_one_end_is_four_times_both(tmp_path):
    gate = make_run(tmp_path, geometry=lambda text: text.replace("contacted_ends 2", "contacted_ends 1"))
    assert run(tmp_path, gate)[1]["gate_r_ohm"] == pytest.approx(48.2 * 7 / 8 / 3 / 200, rel=1e-4)


def test_four_wide_devices_put_tens_of_ohm_in_series(tmp_path):
    # four 350 um devices of L = 8 contacted at one end
    gate = make_run(tmp_path, geometry=lambda text: text.replace("finger_width_um 7", "finger_width_um 350")
                    .replace("fingers 200", "fingers 4").replace("contacted_ends 2", "contacted_ends 1"))
    values = run(tmp_path, gate)[1]
    assert values["gate_r_ohm"] == pytest.approx(175.73, rel=1e-3)
    assert values["series_r_ohm"] == pytest.approx(177.73, rel=1e-3)


def test_sheet_resistance_follows_the_passives_corner(tmp_path):
    gate = make_run(tmp_path)
    high = run(tmp_path, gate, {"SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"})[1]["gate_r_ohm"]
    low = run(tmp_path, gate, {"SIGNOFF_RES": "low", "SIGNOFF_CAP": "low"})[1]["gate_r_ohm"]
    assert high == pytest.approx(53.52 * 7 / 8 / 12 / 200, rel=1e-4)
    assert low == pytest.approx(44.0 * 7 / 8 / 12 / 200, rel=1e-4)


@pytest.mark.parametrize("geometry", [
    lambda text: text.replace("fingers 200\n", ""),
    lambda text: text.replace("fingers 200", "fingers two hundred"),
    lambda text: text.replace("finger_length_um 8", "finger_length_um 0"),
    lambda text: text.replace("contacted_ends 2", "contacted_ends 3"),
])
def test_garbled_geometry_fails(tmp_path, geometry):
    done, values = run(tmp_path, make_run(tmp_path, geometry=geometry))
    assert done.returncode != 0
    assert not values


def test_missing_geometry_fails(tmp_path):
    make_run(tmp_path)
    done, values = run(tmp_path, str(tmp_path / "none.txt"))
    assert done.returncode != 0
    assert not values


def test_missing_resistance_fails(tmp_path):
    gate = make_run(tmp_path, log=lambda text: text.replace("extracted_r_ohm", "other"))
    done, values = run(tmp_path, gate)
    assert done.returncode != 0
    assert not values


def test_unknown_passives_corner_fails(tmp_path):
    done, values = run(tmp_path, make_run(tmp_path), {"SIGNOFF_RES": "high", "SIGNOFF_CAP": None})
    assert done.returncode != 0
    assert not values

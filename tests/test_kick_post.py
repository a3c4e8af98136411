import math
import os

import pytest

from conftest import ROOT, write_table, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "kick.py")
NAMES = ["time", "v(ant)", "i(vdd)", "i(vcoil)", "kick"]
KICK = 10e-9


def pulse(moment, amplitude=2e-3):
    if moment < KICK or moment > KICK + 1.1e-9:
        return 0.0
    if moment < KICK + 0.1e-9:
        return amplitude * (moment - KICK) / 0.1e-9
    if moment > KICK + 1e-9:
        return amplitude * (KICK + 1.1e-9 - moment) / 0.1e-9
    return amplitude


def ring(late_level, tau=0.5e-9, offset=0.0, before=0.0):
    """0.1 V while the kick lasts, a ring from 0.05 V at 915 MHz, and a tone of late_level from 40 ns."""
    def antenna(moment):
        if moment < KICK:
            return offset + before * math.sin(2 * math.pi * 915e6 * moment)
        since = moment - KICK
        if since < 1e-9:
            return offset + 0.1
        tone = 0.05 * math.exp(-(since - 1e-9) / tau) + (late_level if since > 40e-9 else 0.0)
        return offset + tone * math.sin(2 * math.pi * 915e6 * since + 1.2)
    return antenna


def make_run(folder, antenna, kick=pulse, chip=-3.0e-3, coil=-5.5e-3, stop=112e-9, log="No. of Data Rows : 1\n"):
    rows = [[index * 10e-12, antenna(index * 10e-12), chip, coil, kick(index * 10e-12)]
            for index in range(int(round(stop / 10e-12)) + 1)]
    write_table(folder / "kick.txt", NAMES, rows)
    (folder / "run.log").write_text(log)


def run(folder):
    return run_post(SCRIPT, folder)


@pytest.mark.parametrize("late, expected", [(1e-3, -40.0), (2e-3, -33.98)])
def test_known_ringing(tmp_path, late, expected):
    make_run(tmp_path, ring(late))
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["ring_db"] == pytest.approx(expected, abs=0.05)
    assert values["first_mv"] == pytest.approx(100.0, abs=0.5)
    assert values["iout_ma"] == pytest.approx(5.5, abs=0.01)
    assert values["ichip_ma"] == pytest.approx(3.0, abs=0.01)


def test_offset_is_not_ringing(tmp_path):
    make_run(tmp_path, ring(1e-4, offset=0.3))
    assert run(tmp_path)[1]["ring_db"] == pytest.approx(-60.0, abs=0.05)


def test_decay_time(tmp_path):
    make_run(tmp_path, ring(1e-6, tau=1e-9))
    assert run(tmp_path)[1]["decay_ns"] == pytest.approx(1 + math.log(50), abs=0.6)


def test_unsettled_antenna_prints_nothing(tmp_path):
    make_run(tmp_path, ring(1e-6, before=1e-3))
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values == {}
    assert "before the kick" in done.stdout


@pytest.mark.parametrize("chip, coil", [(-3.0e-3, -0.01e-3), (-0.05e-3, -5.5e-3)])
def test_unbiased_stage_prints_nothing(tmp_path, chip, coil):
    make_run(tmp_path, ring(1e-6), chip=chip, coil=coil)
    done, values = run(tmp_path)
    assert values == {}
    assert "withheld" in done.stdout


def test_transient_fallback_prints_nothing(tmp_path):
    make_run(tmp_path, ring(1e-6), log="Transient op finished successfully\n")
    assert run(tmp_path)[1] == {}


def test_half_charge_fails(tmp_path):
    make_run(tmp_path, ring(1e-6), kick=lambda moment: pulse(moment, 1e-3))
    assert run(tmp_path)[0].returncode != 0


def test_short_run_fails(tmp_path):
    make_run(tmp_path, ring(1e-6), stop=80e-9)
    assert run(tmp_path)[0].returncode != 0


def test_garbled_table_fails(tmp_path):
    make_run(tmp_path, ring(1e-6))
    with open(tmp_path / "kick.txt", "a") as handle:
        handle.write("1.13e-07 0.0 -3e-3\n")
    assert run(tmp_path)[0].returncode != 0


def test_missing_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    assert run(tmp_path)[0].returncode != 0

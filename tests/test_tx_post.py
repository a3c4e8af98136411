import math
import os

import pytest

from conftest import ROOT, sine_rows, write_table, run_post

SCRIPT = os.path.join(ROOT, "benches", "post", "tx.py")
CARRIER = ["time", "v(ant)", "i(vdd)", "i(vcoil)", "vgd_out", "vds_out", "vgd_cas", "vds_cas", "vgs_cas", "vgd_term",
           "vgs_term", "margin_pair", "margin_mirror", "vds_offset", "vsd_mirror", "vsupply"]
PEAKS = (1.0, 1.2, 1.3, 1.6, 1.1, 1.5, 1.4)
BALUN = (1.25, 0.9)
OMEGA = 2 * math.pi * 915e6


def stress(peaks, margins, balun, supply):
    def extra(moment):
        swing = math.sin(OMEGA * moment)
        return [-3.0e-3, -6.1e-3 - 1e-3 * swing] + [peak * (0.5 + 0.5 * swing) for peak in peaks] + \
               [margin + 0.1 * (1 - swing) for margin in margins] + [peak * (0.7 + 0.3 * swing) for peak in balun] + \
               [supply + 0.02 * math.sin(OMEGA * moment + 0.7)]
    return extra


def make_run(folder, amplitude=0.316228, peaks=PEAKS, margins=(0.1, 0.2), log="No. of Data Rows : 1\n",
             disabled_coil=0.0, harmonics=(0.0, 0.0), carrier=CARRIER, quiet_coil=-5.5e-3, balun=BALUN,
             supply=1.8):
    rows = sine_rows(lambda moment: amplitude, 80e-9, extra=stress(peaks, margins, balun, supply))
    for row in rows:
        row[1] += sum(level * math.sin(order * OMEGA * row[0] + phase)
                      for order, level, phase in zip((2, 3), harmonics, (0.4, 1.1)))
    rows = [[value for name, value in zip(CARRIER, row) if name in carrier] for row in rows]
    write_table(folder / "tx_carrier.txt", [name for name in CARRIER if name in carrier], rows)
    quiet = [[index * 25e-12, -3.0e-3, quiet_coil] for index in range(1601)]
    write_table(folder / "tx_quiet.txt", ["time", "i(vdd)", "i(vcoil)"], quiet)
    disabled = [[index * 25e-12, -2.5e-3, disabled_coil] for index in range(1201)]
    write_table(folder / "tx_disabled.txt", ["time", "i(vdd)", "i(vcoil)"], disabled)
    (folder / "run.log").write_text(log)


def run(folder, environment=None):
    return run_post(SCRIPT, folder, environment)


def test_known_power_and_current(tmp_path):
    make_run(tmp_path)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["pout_dbm"] == pytest.approx(0.0, abs=0.02)
    assert values["idd_ma"] == pytest.approx(9.1, abs=0.01)
    assert values["idd_quiet_ma"] == pytest.approx(8.5, abs=0.01)
    assert values["iout_quiet_ma"] == pytest.approx(5.5, abs=0.01)
    assert values["iout_ma"] == pytest.approx(6.1, abs=0.01)
    assert values["idd_disabled_ma"] == pytest.approx(2.5, abs=0.01)
    assert values["idd_drop_ma"] == pytest.approx(6.6, abs=0.01)


def test_double_amplitude(tmp_path):
    make_run(tmp_path, amplitude=0.632456)
    assert run(tmp_path)[1]["pout_dbm"] == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("peaks, worst", [(PEAKS, 1.6), ((1.7, 1.2, 1.3, 1.1, 1.0, 1.5, 1.4), 1.7),
                                          ((1.0, 1.2, 1.3, 1.1, 1.0, 1.5, 1.75), 1.75)])
def test_largest_stress_either_order(tmp_path, peaks, worst):
    make_run(tmp_path, peaks=peaks)
    assert run(tmp_path)[1]["stress_max_v"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("margins, least", [((0.1, 0.2), 0.1), ((0.25, 0.05), 0.05)])
def test_least_balun_margin_either_order(tmp_path, margins, least):
    make_run(tmp_path, margins=margins)
    assert run(tmp_path)[1]["balun_margin_v"] == pytest.approx(least, abs=1e-3)


@pytest.mark.parametrize("balun, worst", [((1.7, 0.9), 1.7), ((0.9, 1.65), 1.65), ((1.25, 0.9), 1.6)])
def test_balun_output_stress_either_order(tmp_path, balun, worst):
    make_run(tmp_path, balun=balun)
    done, values = run(tmp_path)
    assert values["stress_max_v"] == pytest.approx(worst, abs=1e-3)
    assert values["vds_offset_max_v"] == pytest.approx(balun[0], abs=1e-3)
    assert values["vsd_mirror_max_v"] == pytest.approx(balun[1], abs=1e-3)


def test_balun_output_overstress_withholds_power(tmp_path):
    make_run(tmp_path, balun=(1.25, 2.0))
    done, values = run(tmp_path)
    assert "pout_dbm" not in values
    assert "vsd_mirror" in done.stdout


@pytest.mark.parametrize("supply", [1.8, 1.98])
def test_die_supply_crest(tmp_path, supply):
    make_run(tmp_path, supply=supply)
    done, values = run(tmp_path)
    assert values["vsupply_max_v"] == pytest.approx(supply + 0.02, abs=1e-3)


def test_die_supply_above_the_limit_withholds_nothing(tmp_path):
    make_run(tmp_path, supply=1.98)
    done, values = run(tmp_path)
    assert values["vsupply_max_v"] > 1.98
    assert "pout_dbm" in values
    assert values["stress_max_v"] == pytest.approx(1.6, abs=1e-3)


def test_missing_supply_column_fails(tmp_path):
    make_run(tmp_path, carrier=[name for name in CARRIER if name != "vsupply"])
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_missing_balun_column_fails(tmp_path):
    make_run(tmp_path, carrier=[name for name in CARRIER if name != "vds_offset"])
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_overstress_withholds_power(tmp_path):
    make_run(tmp_path, peaks=(1.0, 1.2, 2.05, 1.6, 1.1, 1.5, 1.4))
    done, values = run(tmp_path)
    assert "pout_dbm" not in values
    assert "vgd_cas" in done.stdout
    assert values["stress_max_v"] == pytest.approx(2.05, abs=1e-3)


def test_gate_source_overstress_withholds_power(tmp_path):
    make_run(tmp_path, peaks=(1.0, 1.2, 1.3, 1.6, 1.1, 1.5, 2.01))
    done, values = run(tmp_path)
    assert "pout_dbm" not in values
    assert "vgs_term" in done.stdout


def test_supply_current_that_misses_the_coil_is_withheld(tmp_path):
    make_run(tmp_path, disabled_coil=-5.5e-3)
    done, values = run(tmp_path)
    assert "idd_ma" not in values
    assert values["idd_drop_ma"] == pytest.approx(1.1, abs=0.01)
    assert "pout_dbm" in values


def test_fallback_withholds_everything(tmp_path):
    make_run(tmp_path, log="Transient op finished successfully\n")
    done, values = run(tmp_path)
    assert values == {}
    assert "withheld" in done.stdout


def test_missing_quiet_run_fails(tmp_path):
    make_run(tmp_path)
    os.remove(tmp_path / "tx_quiet.txt")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_missing_disabled_run_fails(tmp_path):
    make_run(tmp_path)
    os.remove(tmp_path / "tx_disabled.txt")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def test_garbled_carrier_run_fails(tmp_path):
    make_run(tmp_path)
    text = (tmp_path / "tx_carrier.txt").read_text().splitlines()
    text[100] = text[100][:30]
    (tmp_path / "tx_carrier.txt").write_text("\n".join(text) + "\n")
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert values == {}


def dbc(level):
    return 10 ** (level / 20) * 0.316228


@pytest.mark.parametrize("second, third", [(-30.0, -42.0), (-42.0, -30.0)])
def test_known_harmonics_either_order(tmp_path, second, third):
    make_run(tmp_path, harmonics=(dbc(second), dbc(third)))
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["pout_dbm"] == pytest.approx(0.0, abs=0.02)
    assert values["h2_dbc"] == pytest.approx(second, abs=0.05)
    assert values["h3_dbc"] == pytest.approx(third, abs=0.05)
    assert values["h2_dbm"] == pytest.approx(second, abs=0.05)
    assert values["h3_dbm"] == pytest.approx(third, abs=0.05)


def test_harmonics_are_relative_to_the_carrier(tmp_path):
    make_run(tmp_path, amplitude=0.632456, harmonics=(dbc(-34.0), dbc(-40.0)))
    values = run(tmp_path)[1]
    assert values["h2_dbm"] == pytest.approx(-34.0, abs=0.05)
    assert values["h2_dbc"] == pytest.approx(-40.02, abs=0.05)
    assert values["h3_dbc"] == pytest.approx(-46.02, abs=0.05)


def test_harmonics_kept_when_the_power_is_withheld(tmp_path):
    make_run(tmp_path, peaks=(1.0, 1.2, 2.05, 1.6, 1.1, 1.5, 1.4), harmonics=(dbc(-30.0), dbc(-42.0)))
    values = run(tmp_path)[1]
    assert "pout_dbm" not in values
    assert values["h3_dbc"] == pytest.approx(-42.0, abs=0.05)


def test_missing_antenna_column_fails(tmp_path):
    make_run(tmp_path, carrier=[name for name in CARRIER if name != "v(ant)"])
    done, values = run(tmp_path)
    assert done.returncode != 0
    assert "v(ant)" in done.stderr
    assert values == {}


# windows at the run's own corner

@pytest.mark.parametrize("quiet_coil, corner, printed", [
    (-4.4e-3, {}, True),
    (-4.4e-3, {"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "low", "SIGNOFF_VDD": "1.98", "SIGNOFF_TEMP": "85"}, False),
    (-8.7e-3, {}, False),
    (-8.7e-3, {"SIGNOFF_PROCESS": "ff", "SIGNOFF_RES": "low", "SIGNOFF_VDD": "1.98", "SIGNOFF_TEMP": "85"}, True)])
def test_output_current_window_follows_the_corner(tmp_path, quiet_coil, corner, printed):
    # tt expects about 5.6 mA and ff_hot about 7.2 mA
    make_run(tmp_path, quiet_coil=quiet_coil)
    done, values = run(tmp_path, corner)
    assert done.returncode == 0
    assert ("pout_dbm" in values) == printed
    assert ("output device current" in done.stdout) != printed


@pytest.mark.parametrize("name, value", [("SIGNOFF_TEMP", None), ("SIGNOFF_PROCESS", None), ("SIGNOFF_RES", "hot"),
                                         ("SIGNOFF_VDD", "1.8V")])
def test_missing_or_garbled_corner_fails(tmp_path, name, value):
    make_run(tmp_path)
    done, values = run(tmp_path, {name: value})
    assert done.returncode != 0
    assert name in done.stderr
    assert values == {}

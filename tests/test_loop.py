import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT, TYPICAL_RUN, write_table

sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
from operating import Conditions  # noqa: E402
from waves import MeasurementError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "loop.py")
CELL = """* incaster_iref
.subckt incaster_iref VDD VSS EN IB_VGA IB_BAL IB_OUT
XMP1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=10
XMN2 pbias nbias res_top VSS sky130_fd_pr__nfet_01v8 l=1 w=32 nf=8
+ ad=1 as=1
XMDONE kick nbias VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1
.ends incaster_iref
"""


def injections(gain, drive_impedance, load_impedance):
    """Probe readings of a one-way loop with port impedances, whose return ratio is known."""
    load_voltage = 1 / (1 + gain + drive_impedance / load_impedance)
    drive_voltage = load_voltage - 1
    shared = drive_impedance / (1 + gain + drive_impedance / load_impedance)
    probe_current = -shared / load_impedance
    return drive_voltage, load_voltage, probe_current


@pytest.mark.parametrize("gain, drive_impedance, load_impedance", [
    (-0.9, 1e3, 2e3), (2.0, 500, 1500), (-0.45, 1e3, complex(0, -3e3)), (0.3 - 0.4j, 200, complex(100, -50))])
def test_return_ratio_known_answer(gain, drive_impedance, load_impedance):
    expected = gain * load_impedance / (load_impedance + drive_impedance)
    assert loop.return_ratio(*injections(gain, drive_impedance, load_impedance)) == pytest.approx(expected, abs=1e-9)


def test_voltage_injection_alone_is_not_the_answer():
    drive, load, _ = injections(-0.9, 1e3, 2e3)
    assert -drive / load != pytest.approx(-0.6, abs=0.05)


def test_open_gate_gives_the_voltage_ratio():
    assert loop.return_ratio(*injections(-0.45, 1e3, 1e15)) == pytest.approx(-0.45, abs=1e-9)


def test_broken_copy_moves_only_the_gate_of_mn2():
    copy = loop.broken_copy(CELL)
    lines = copy.splitlines()
    assert lines[0] == ".subckt incaster_iref_loop VDD VSS EN IB_VGA IB_BAL IB_OUT nbias mn2_gate"
    assert lines[-1] == ".ends incaster_iref_loop"
    assert "XMN2 pbias mn2_gate res_top VSS sky130_fd_pr__nfet_01v8 l=1 w=32 nf=8 ad=1 as=1" in lines
    assert "XMDONE kick nbias VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1" in lines
    assert "XMP1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=10" in lines


@pytest.mark.parametrize("netlist", [
    CELL.replace("XMN2 pbias nbias", "XMN2 pbias pbias"),
    CELL.replace("XMN2", "XMN3"),
    CELL.replace(".ends incaster_iref\n", ""),
    CELL.replace("incaster_iref", "incaster_vga"),
    CELL.replace("XMDONE kick", "XMDONE mn2_gate"),
    CELL.replace("XMDONE", "XMN2"),
])
def test_garbled_cell_fails(netlist):
    with pytest.raises(MeasurementError):
        loop.broken_copy(netlist)


def tables(folder, peaks):
    """Voltage and current runs whose return ratio is peaks[k] at the k-th frequency."""
    frequencies = [1e3 * 10 ** index for index in range(len(peaks))]
    voltage, current = [], []
    for frequency, peak in zip(frequencies, peaks):
        drive, load, probe = injections(peak * 1.5, 1e3, 2e3)
        voltage.append([frequency, drive.real, drive.imag, load.real, load.imag])
        current.append([frequency, probe.real, probe.imag])
    write_table(folder / "loop_voltage.txt", ["frequency", "drive_re", "drive_im", "load_re", "load_im"], voltage)
    write_table(folder / "loop_current.txt", ["frequency", "probe_re", "probe_im"], current)
    return loop.figures(loop.read_table(folder / "loop_voltage.txt"), loop.read_table(folder / "loop_current.txt"))


@pytest.mark.parametrize("peaks, where", [((-0.45, -0.9, 0.1), 1e4), ((0.1, 0.2j, -0.7), 1e5)])
def test_largest_magnitude_either_order(tmp_path, peaks, where):
    result = tables(tmp_path, peaks)
    assert result["peak_db"] == pytest.approx(20 * math.log10(max(abs(peak) for peak in peaks)), abs=1e-6)
    assert result["peak_hz"] == pytest.approx(where)
    assert result["low_db"] == pytest.approx(20 * math.log10(abs(peaks[0])), abs=1e-6)


TYPICAL = Conditions("tt", "typ", 1.8, 27.0)


def test_bias_window():
    inside = {"ib_vga_ua": 19.9, "ib_bal_ua": 19.8, "ib_out_ua": 19.8}
    assert loop.bias_problems(inside, os.devnull, TYPICAL) == []
    assert len(loop.bias_problems(dict(inside, ib_bal_ua=0.01), os.devnull, TYPICAL)) == 1
    with pytest.raises(MeasurementError):
        loop.bias_problems({"ib_vga_ua": 19.9}, os.devnull, TYPICAL)


def test_bias_window_follows_the_corner():
    # ss with high passives at -40 C and 1.62 V expects about 17.1 uA, and 17.0 uA on ib_out
    cold = Conditions("ss", "high", 1.62, -40.0)
    assert loop.bias_problems({"ib_vga_ua": 16.8, "ib_bal_ua": 16.8, "ib_out_ua": 13.0}, os.devnull, cold) == []
    assert len(loop.bias_problems({"ib_vga_ua": 16.8, "ib_bal_ua": 16.8, "ib_out_ua": 12.5}, os.devnull, cold)) == 1


def test_fallback_operating_point_is_outside(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("Transient op finished successfully\n")
    assert loop.bias_problems({"ib_vga_ua": 20, "ib_bal_ua": 20, "ib_out_ua": 20}, str(log), TYPICAL)


def test_missing_environment_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), **TYPICAL_RUN)
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0

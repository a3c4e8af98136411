import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

SOURCES = [os.path.join(ROOT, "rtl", "incaster_ctrl.sv"), os.path.join(ROOT, "model", "incaster_model.sv"),
           os.path.join(CASES, "model_range_tb.sv")]
PARAMS = os.path.join(CASES, "model_range.params")


def simulate(folder, params):
    """Exit code, and the model's warnings under each step the testbench announces."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on the PATH"
    program = os.path.join(folder, "model_range.vvp")
    subprocess.run(["iverilog", "-g2012", f'-DMODEL_PARAMS="{params}"', "-s", "model_range_tb", "-o", program]
                   + SOURCES, check=True)
    done = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
    step = "start"
    steps = {step: []}
    for line in (done.stdout + done.stderr).splitlines():
        if line.startswith("FATAL"):
            return 1, steps
        if line.startswith("step "):
            step = line[len("step "):]
            steps.setdefault(step, [])
        elif line.startswith("WARNING"):
            steps[step].append(line.split(": ", 2)[2])
    return done.returncode, steps


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    code, steps = simulate(str(tmp_path_factory.mktemp("range")), PARAMS)
    assert code == 0
    assert "done" in steps
    return steps


def test_no_warning_while_ramping_and_waking(run):
    assert run["start"] == []
    assert run["ramp with EN low"] == []
    assert run["wake-up"] == []


def test_high_supply_warns_once_with_its_range(run):
    assert run["supply high"] == ["VDD = 2.5 V is outside vdd_low to vdd_high (1.62 to 1.98 V), "
                                  "so the gain is held at the nearer end"]


def test_low_supply_warns_again_after_return(run):
    assert run["supply back"] == []
    assert len(run["supply low"]) == 1
    assert re.match(r"VDD = 1\.5 V is outside vdd_low to vdd_high \(1\.62 to 1\.98 V\)", run["supply low"][0])


def test_input_within_the_margin_of_its_end_is_inside(run):
    assert run["input at the end of its range"] == []


def test_input_and_drive_warn_once_each(run):
    assert len(run["input high"]) == 1
    assert run["input high"][0].startswith("input = 0.75 V is above vga_input_max (0.6 V)")
    assert len(run["drive high"]) == 1
    assert run["drive high"][0].startswith("drive = 0.55 V is above amam_drive_max (0.5 V)")


def test_nothing_checked_with_en_low_and_rearmed_by_en(run):
    assert run["out of range with EN low"] == []
    assert len(run["EN raised at the high supply"]) == 1
    assert run["EN raised at the high supply"][0].startswith("VDD = 2.5 V")


def test_garbled_parameters_fail(tmp_path):
    code, steps = simulate(str(tmp_path), os.path.join(CASES, "model_garbled.params"))
    assert code != 0
    assert "done" not in steps


def test_missing_parameters_fail(tmp_path):
    code, steps = simulate(str(tmp_path), str(tmp_path / "none.params"))
    assert code != 0
    assert "done" not in steps

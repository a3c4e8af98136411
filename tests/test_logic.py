import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402
from waves import MeasurementError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "logic.py")
PARAMS = os.path.join(CASES, "logic_model.params")
CLEAN = """checks = 3913
failures = 0
reset_unknowns = 0
ready_level_db = -0.0070
logic_tb.sv:326: $finish called at 58621042 (1ps)
"""
FAILING = """failed: settling, cycle 15: READY at 1197.538 ns
failed: gain 3, edge 2: T holds the old code at 4405.974 ns
checks = 3913
failures = 2
reset_unknowns = 3
ready_level_db = -1.2500
"""


def test_clean_run():
    values, failed = logic.results(CLEAN)
    assert values == {"checks": 3913, "failures": 0, "reset_unknowns": 0, "ready_level_db": pytest.approx(-0.007)}
    assert failed == []


def test_failing_run_keeps_its_messages():
    values, failed = logic.results(FAILING)
    assert values["failures"] == 2
    assert values["reset_unknowns"] == 3
    assert failed == ["settling, cycle 15: READY at 1197.538 ns", "gain 3, edge 2: T holds the old code at 4405.974 ns"]


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("failures = 0\n", ""),
    CLEAN.replace("reset_unknowns = 0", "reset_unknowns = x"),
    CLEAN.replace("checks = 3913", "checks = 0"),
    CLEAN + "failures = 0\n",
    FAILING.replace("failures = 2", "failures = 1"),
    CLEAN.replace("failures = 0", "failures = 1"),
])
def test_garbled_run_fails(text):
    with pytest.raises(MeasurementError):
        logic.results(text)


def run(failures, unknowns, level):
    return {"checks": 100, "failures": failures, "reset_unknowns": unknowns, "ready_level_db": level}


@pytest.mark.parametrize("first, second", [(run(0, 1, -0.2), run(3, 0, -1.4)), (run(3, 0, -1.4), run(0, 1, -0.2))])
def test_counts_add_and_worst_level_wins(first, second):
    total = logic.combined([first, second])
    assert total["failures"] == 3
    assert total["reset_unknowns"] == 1
    assert total["checks"] == 200
    assert total["ready_level_db"] == pytest.approx(-1.4)


def test_level_above_final_counts_too():
    assert logic.combined([run(0, 0, 1.3), run(0, 0, -0.5)])["ready_level_db"] == pytest.approx(1.3)


def test_no_runs_fail():
    with pytest.raises(MeasurementError):
        logic.combined([])


def test_missing_parameters_fail(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--params", str(tmp_path / "none.params")],
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def parameters(folder, core_tau):
    with open(PARAMS) as handle:
        text = handle.read().replace("core_tau 35e-9", f"core_tau {core_tau}")
    path = folder / "model.params"
    path.write_text(text)
    return str(path)


def test_level_at_ready_of_a_slow_output_stage(tmp_path):
    # PA_EN leads READY by 250 ns, so a 100 ns output pole is 1 - exp(-2.5) of its final level
    values = logic.simulate("rtl", str(tmp_path), parameters(tmp_path, "100e-9"))
    assert -0.76 < values["ready_level_db"] < -0.73
    assert values["failures"] == 0
    assert values["reset_unknowns"] == 0


def test_output_not_settled_at_ready_fails(tmp_path):
    values = logic.simulate("rtl", str(tmp_path), parameters(tmp_path, "150e-9"))
    assert -1.85 < values["ready_level_db"] < -1.80
    assert values["failures"] == 1


def test_outputs_without_asynchronous_clear_stay_unknown(tmp_path):
    with open(logic.RTL) as handle:
        text = handle.read()
    clear = "always_ff @(posedge gclk or negedge EN) begin\n    if (!EN) begin\n      T <= '0;"
    assert clear in text
    design = tmp_path / "ctrl_synchronous_clear.sv"
    design.write_text(text.replace(clear, clear.replace(" or negedge EN", "")))
    values = logic.simulate("rtl", str(tmp_path), os.path.join(CASES, "logic_model.params"), str(design))
    assert values["reset_unknowns"] == 8
    assert values["failures"] > 0

import os
import re
import subprocess

import pytest

from conftest import ROOT
from waves import first_crossing, read_table

COMPILED = os.path.join(ROOT, "build", "ctrl", "incaster_ctrl.vvp")
TOP = os.path.join(ROOT, "spice", "incaster_cosim.spice")
EDGE = 20e-9
HIGH = 1.8


def cosim_lines():
    with open(TOP) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    instance = re.search(r"(?m)^actrl\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+(\S+)", text)
    assert instance, "no d_cosim instance actrl in the co-simulated top"
    return instance[1].split(), instance[2].split(), instance[3]


def run_code(folder, code):
    """The compiled sequencer alone in ngspice, driven and read through the node lists of the top level."""
    assert os.path.exists(COMPILED), "build/ctrl/incaster_ctrl.vvp is missing: run make all"
    inputs, outputs, model = cosim_lines()
    # ngspice lowers the case of sim_args, so the file is linked under a lower-case name
    os.symlink(COMPILED, folder / "ctrl.vvp")
    sources = {"clk_d": f"pulse(0 {HIGH} 10n 100p 100p 20.7n 41.667n)",
               "en_d": f"pwl(0 0 {EDGE} 0 {EDGE + 0.1e-9} {HIGH})"}
    for bit in range(4):
        sources[f"gain{bit}_d"] = str(HIGH if code >> bit & 1 else 0)
    lines = ["sequencer co-simulation"]
    for node in inputs:
        lines.append(f"v{node} {node}_a 0 {sources[node]}")
    lines.append(f"abridge_in [{' '.join(node + '_a' for node in inputs)}] [{' '.join(inputs)}] reader")
    lines.append(f".model reader adc_bridge in_low={HIGH / 2} in_high={HIGH / 2}")
    lines.append(f"actrl [{' '.join(inputs)}] [{' '.join(outputs)}] {model}")
    lines.append(f'.model {model} d_cosim simulation="ivlng" sim_args=["./ctrl.vvp"]')
    lines.append(f"abridge_out [{' '.join(outputs)}] [{' '.join(node + '_a' for node in outputs)}] writer")
    lines.append(f".model writer dac_bridge out_low=0 out_high={HIGH}")
    lines += [f"r{node} {node}_a 0 1k" for node in outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 1n 900n",
              "wrdata outputs.txt " + " ".join(f"v({node}_a)" for node in outputs), ".endc", ".end"]
    (folder / "cosim.cir").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "cosim.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Unable to open" not in done.stdout + done.stderr
    table = read_table(folder / "outputs.txt")
    time = table["time"]
    return {node: (table[f"v({node}_a)"][-1], first_crossing(time, table[f"v({node}_a)"], HIGH / 2))
            for node in outputs}


def test_sequence_and_ready_time(tmp_path):
    state = run_code(tmp_path, 8)
    rises = [state[node][1] for node in ("bias_en_d", "vga_en_d", "pa_en_d", "ready_d")]
    assert None not in rises
    assert rises == sorted(rises)
    # READY 15 counts after the two-stage synchroniser, so 17 clock cycles after the edge
    assert rises[-1] - EDGE == pytest.approx(17 * 41.667e-9, abs=42e-9)
    # PA_EN two counts after VGA_EN
    assert rises[2] - rises[1] == pytest.approx(2 * 41.667e-9, abs=1e-9)


@pytest.mark.parametrize("code", [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 15])
def test_gain_lines_follow_the_code(tmp_path, code):
    state = run_code(tmp_path, code)
    lines = [state[f"t{line}_d"][0] > HIGH / 2 for line in range(1, 9)]
    assert lines == [line <= min(code, 8) for line in range(1, 9)]

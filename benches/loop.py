#!/usr/bin/env python3
"""Return ratio of the reference's beta multiplier, broken at the gate of MN2."""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
from operating import need, printed_values, reference_window, run_conditions  # noqa: E402
from waves import MeasurementError, column, in_window, operating_point_fell_back, read_table  # noqa: E402

CELL = "incaster_iref"
COPY = "incaster_iref_loop"
DEVICE = "xmn2"
DRIVE, LOAD = "nbias", "mn2_gate"
BENCHES = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(BENCHES, "loop.sp")
BOARD = os.path.join(BENCHES, "board.sp")
OUTPUTS = ("ib_vga_ua", "ib_bal_ua", "ib_out_ua")


def joined_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def broken_copy(netlist):
    """The reference cell renamed, with the gate of MN2 moved to a port of its own.

    The driving side (nbias) becomes a port as well, so the deck can place the probe between them.
    """
    body = None
    for line in joined_lines(netlist):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            body = [" ".join([".subckt", COPY] + words[2:] + [DRIVE, LOAD])]
            moved = 0
        elif body is not None and keyword == ".ends":
            if moved != 1:
                raise MeasurementError(f"{CELL} has {moved} instances of {DEVICE}, not one")
            body.append(f".ends {COPY}")
            return "\n".join(body) + "\n"
        elif body is not None:
            if keyword == DEVICE:
                if len(words) < 5 or words[2].lower() != DRIVE:
                    raise MeasurementError(f"{DEVICE} in {CELL} has no gate on {DRIVE}: {line}")
                words[2] = LOAD
                moved += 1
                line = " ".join(words)
            elif LOAD in (word.lower() for word in words[1:]):
                raise MeasurementError(f"{CELL} already has a net {LOAD}")
            body.append(line)
    if body is None:
        raise MeasurementError(f"no subcircuit {CELL} in the netlist")
    raise MeasurementError(f"the subcircuit {CELL} has no .ends")


def return_ratio(drive, load, probe_current):
    """Return ratio from the two injections at one break (Middlebrook's combination).

    drive and load are the voltages on either side of the series source with the voltage injected,
    probe_current is the current through that source (ngspice's sign, load side to drive side) with a
    unit current injected into the drive side.
    """
    if load == 0:
        raise MeasurementError("the voltage injection left the load side at zero")
    voltage_ratio = -drive / load
    into_load = -probe_current
    denominator = voltage_ratio * into_load + 1 + into_load
    if denominator == 0:
        raise MeasurementError("the two injections give no return ratio")
    return (voltage_ratio * (1 - into_load) - into_load) / denominator


def complex_column(table, name):
    return [complex(real, imaginary) for real, imaginary in zip(column(table, f"{name}_re"), column(table, f"{name}_im"))]


def figures(voltage_table, current_table):
    frequency = column(voltage_table, "frequency")
    if column(current_table, "frequency") != frequency:
        raise MeasurementError("the two injection runs have different frequencies")
    ratios = [return_ratio(drive, load, current) for drive, load, current in
              zip(complex_column(voltage_table, "drive"), complex_column(voltage_table, "load"),
                  complex_column(current_table, "probe"))]
    magnitudes = [20 * math.log10(abs(ratio)) if ratio else -math.inf for ratio in ratios]
    peak = max(range(len(magnitudes)), key=lambda index: magnitudes[index])
    if not math.isfinite(magnitudes[peak]):
        raise MeasurementError("the return ratio is zero over the whole sweep")
    return {
        "peak_db": magnitudes[peak],
        "peak_hz": frequency[peak],
        "low_db": magnitudes[0],
    }


def bias_problems(values, log, conditions):
    problems = []
    if operating_point_fell_back(log):
        problems.append("the operating point converged only by the transient fallback")
    for name in OUTPUTS:
        in_window(name, need(values, name), *reference_window(name, conditions), problems)
    return problems


def write_deck(folder, header, netlist):
    try:
        with open(netlist) as handle:
            copy = broken_copy(handle.read())
    except OSError as error:
        raise MeasurementError(f"cannot read {netlist}: {error.strerror}") from error
    with open(os.path.join(folder, "loop_cell.spice"), "w") as handle:
        handle.write(copy)
    with open(DECK) as handle:
        title, rest = handle.read().split("\n", 1)
    with open(os.path.join(folder, "loop.sp"), "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n.include {BOARD}\n.include loop_cell.spice\n{rest}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    conditions = run_conditions()
    write_deck(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    log = os.path.join(folder, "loop.log")
    done = subprocess.run(["ngspice", "-b", "-o", log, "loop.sp"], cwd=folder)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}, see {log}")
    with open(log, errors="replace") as handle:
        text = handle.read()
    if re.search(r"(?im)^\s*error\b", text):
        raise MeasurementError(f"ngspice reported an error, see {log}")
    problems = bias_problems(printed_values(log), log, conditions)
    if problems:
        for problem in problems:
            print(f"withheld: {problem}")
        return 0
    result = figures(read_table(os.path.join(folder, "loop_voltage.txt")),
                     read_table(os.path.join(folder, "loop_current.txt")))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(2)

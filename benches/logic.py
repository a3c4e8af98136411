#!/usr/bin/env python3
"""Self-checking sequencer bench around the model, on the RTL and on the synthesised netlist, in Icarus."""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
from waves import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "benches", "logic_tb.sv")
MODEL = os.path.join(ROOT, "model", "incaster_model.sv")
PARAMS = os.path.join(ROOT, "model", "params", "incaster_tt.params")
RTL = os.path.join(ROOT, "rtl", "incaster_ctrl.sv")
NETLIST = os.path.join(ROOT, "build", "ctrl", "incaster_ctrl.v")
FIGURES = ("checks", "failures", "reset_unknowns", "ready_level_db")
COUNTS = ("checks", "failures", "reset_unknowns")


def cell_models():
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = os.path.join(kit, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    return [os.path.join(folder, "primitives.v"), os.path.join(folder, "sky130_fd_sc_hd.v")]


def sources(view, rtl=RTL):
    """Compiler options and files of one view of the sequencer."""
    if view == "rtl":
        return [], [rtl]
    if view == "gate":
        return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], cell_models() + [NETLIST]
    raise MeasurementError(f"no view {view}")


def results(text):
    """Figures and failed checks printed by one run of the testbench."""
    values = {}
    failed = []
    for line in text.splitlines():
        if line.startswith("failed: "):
            failed.append(line[len("failed: "):])
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, number = match.groups()
        if name in values:
            raise MeasurementError(f"{name} is printed twice")
        try:
            values[name] = int(number) if name in COUNTS else float(number)
        except ValueError as error:
            raise MeasurementError(f"cannot read {name} from '{number}'") from error
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasurementError(f"the testbench printed no {', '.join(missing)}")
    if values["checks"] <= 0:
        raise MeasurementError("the testbench made no checks")
    if values["failures"] != len(failed):
        raise MeasurementError(f"{values['failures']} failures counted but {len(failed)} reported")
    return values, failed


def combined(runs):
    """Counts summed over the runs, and the level at READY farthest from the final one."""
    if not runs:
        raise MeasurementError("no runs to combine")
    total = {name: sum(run[name] for run in runs) for name in COUNTS}
    total["ready_level_db"] = max((run["ready_level_db"] for run in runs), key=abs)
    return total


def run(command, log, folder):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {done.returncode}, see {log}")
    return text


def simulate(view, folder, params, rtl=RTL):
    for path in (MODEL, TESTBENCH, params):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path} is missing")
    options, files = sources(view, rtl)
    for path in files:
        if not os.path.isfile(path):
            hint = ", run make ctrl" if path == NETLIST else ""
            raise MeasurementError(f"{path} is missing{hint}")
    program = os.path.join(folder, f"logic_{view}.vvp")
    run(["iverilog", "-g2012", *options, f'-DMODEL_PARAMS="{params}"', "-s", "logic_tb", "-o", program,
         *files, MODEL, TESTBENCH], os.path.join(folder, f"logic_{view}_compile.log"), folder)
    text = run(["vvp", "-n", program], os.path.join(folder, f"logic_{view}.log"), folder)
    values, failed = results(text)
    for message in failed:
        print(f"logic {view}: {message}", file=sys.stderr)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=PARAMS, help="the model's parameter file")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    runs = {view: simulate(view, folder, os.path.abspath(arguments.params)) for view in ("rtl", "gate")}
    total = combined(list(runs.values()))
    for view, values in runs.items():
        print(f"{view}_failures = {values['failures']}")
    print(f"checks = {total['checks']}")
    print(f"failures = {total['failures']}")
    print(f"reset_unknowns = {total['reset_unknowns']}")
    print(f"ready_level_db = {total['ready_level_db']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(2)

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

CASES = os.path.join(ROOT, "tests", "cases")


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def sine_rows(amplitude, stop, step=25e-12, frequency=915e6, extra=None):
    rows = []
    count = int(round(stop / step))
    for index in range(count + 1):
        moment = index * step
        row = [moment, amplitude(moment) * math.sin(2 * math.pi * frequency * moment)]
        if extra:
            row += extra(moment)
        rows.append(row)
    return rows


# a run at tt with typical passives, 1.8 V and 27 C, as signoff starts a post script
TYPICAL_RUN = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}


def run_post(script, folder, environment=None, arguments=()):
    """Run a post script on a run folder; its figures, without the withheld lines.

    environment changes the typical run's variables, and a value of None removes one."""
    variables = dict(os.environ, SIGNOFF_DIR=str(folder), **TYPICAL_RUN)
    for name, value in (environment or {}).items():
        if value is None:
            variables.pop(name, None)
        else:
            variables[name] = value
    done = subprocess.run([sys.executable, script, *arguments], env=variables, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("withheld"):
            name, number = line.split(" = ")
            values[name] = float(number)
    return done, values

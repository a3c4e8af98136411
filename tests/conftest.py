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


def run_post(script, folder):
    """Run a post script on a run folder; its figures, without the withheld lines."""
    done = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("withheld"):
            name, number = line.split(" = ")
            values[name] = float(number)
    return done, values

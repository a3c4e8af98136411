#!/usr/bin/env python3
"""Generates the datasheet's curves in doc/plots/ from the run folders of a sign-off run (make datasheet-plots)."""
import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
from operating import need, printed_values  # noqa: E402
from waves import MeasurementError, column, cycle_amplitudes, dbm, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
STYLES = {"tt": "k-", "ss_cold": "b--", "ss_hot": "r--", "ff_hot": "r:", "ff_cold": "b:"}
CODES = range(9)
STATED_INPUT_V = 0.3


def figure(width=5.0, height=3.2):
    plot, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    plt.close(plot)
    print(f"wrote {path}")


def run_log(runs, bench, corner):
    path = os.path.join(runs, bench, corner, "run.log")
    if not os.path.exists(path):
        raise MeasurementError(f"no run of {bench} at {corner} in {runs}")
    return path


# gain of every code
def gain_plot(runs, path):
    plot, axes = figure()
    for corner in CORNERS:
        values = printed_values(run_log(runs, "gain", corner))
        gains = [need(values, f"gain_code{code}_db") for code in CODES]
        axes.plot(list(CODES), gains, STYLES[corner], marker="o", markersize=3, label=corner)
    axes.set_xlabel("gain code")
    axes.set_ylabel("gain, source EMF to antenna (dB)")
    axes.legend(fontsize=7)
    save(plot, path)


# return loss over the band
def return_loss_plot(runs, path):
    plot, axes = figure()
    for corner in CORNERS:
        table = read_table(os.path.join(runs, "s22", corner, "s22_band.txt"))
        frequency = [value / 1e6 for value in column(table, "frequency")]
        axes.plot(frequency, column(table, "rl"), STYLES[corner], label=corner)
    axes.axhline(10, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output return loss (dB)")
    axes.legend(fontsize=7, loc="lower left", ncol=3)
    save(plot, path)


# output power against the input, transistors and the model
def transfer_plot(runs, path):
    plot, axes = figure()
    for corner in CORNERS:
        folder = os.path.join(runs, "model", corner)
        table = read_table(os.path.join(folder, "sweep.txt"))
        level = [20 * math.log10(value / STATED_INPUT_V) for value in column(table, "input_v")]
        axes.plot(level, [dbm(value) for value in column(table, "core_v")], STYLES[corner][0] + "o", markersize=3,
                  fillstyle="none")
        axes.plot(level, [dbm(value) for value in column(table, "model_v")], STYLES[corner], linewidth=0.9,
                  label=corner)
        chain = need(printed_values(os.path.join(folder, "command.log")), "pout_chain_dbm")
        axes.plot([0], [chain], STYLES[corner][0] + "*", markersize=7)
    axes.set_xlabel("input relative to 300 mV peak differential (dB)")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=7, title="lines: model; circles: core on transistors;\nstars: whole chain on transistors",
                title_fontsize=6)
    save(plot, path)


# wake-up from the enable edge
def wakeup_plot(runs, path, corner="tt"):
    table = read_table(os.path.join(runs, "system", corner, "system.txt"))
    time = column(table, "time")
    enable = column(table, "v(en)")
    high = max(enable)
    edge = next(moment for moment, value in zip(time, enable) if value > high / 2)
    envelope = cycle_amplitudes(time, column(table, "v(ant)"), time[0], time[-1])
    plot, (logic_axes, output_axes) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True,
                                                   gridspec_kw={"height_ratios": [1, 1.4]})
    signals = [("v(en)", "EN"), ("v(xdut.bias_en)", "BIAS_EN"), ("v(xdut.vga_en)", "VGA_EN"),
               ("v(xdut.pa_en)", "PA_EN"), ("v(ready)", "READY")]
    for offset, (name, _) in enumerate(reversed(signals)):
        levels = [offset * 1.5 + value / high for value in column(table, name)]
        logic_axes.plot([(moment - edge) * 1e9 for moment in time], levels, "k-", linewidth=0.8)
    logic_axes.set_yticks([offset * 1.5 + 0.5 for offset in range(len(signals))])
    logic_axes.set_yticklabels([label for _, label in reversed(signals)], fontsize=7)
    logic_axes.grid(True, axis="x", linewidth=0.4, alpha=0.6)
    output_axes.plot([(moment - edge) * 1e9 for moment, _ in envelope], [amplitude for _, amplitude in envelope], "k-")
    output_axes.grid(True, linewidth=0.4, alpha=0.6)
    output_axes.set_xlabel(f"time after the EN edge (ns), {corner}")
    output_axes.set_ylabel("antenna amplitude (V peak)")
    save(plot, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the spec folder of a sign-off run, such as build/signoff/incaster/spec")
    parser.add_argument("out", help="folder for the pictures")
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    gain_plot(arguments.runs, os.path.join(arguments.out, "gain_code.png"))
    return_loss_plot(arguments.runs, os.path.join(arguments.out, "return_loss.png"))
    transfer_plot(arguments.runs, os.path.join(arguments.out, "output_power.png"))
    wakeup_plot(arguments.runs, os.path.join(arguments.out, "wakeup.png"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, StopIteration) as error:
        print(f"datasheet plots: {error or 'the enable never rises'}", file=sys.stderr)
        sys.exit(2)

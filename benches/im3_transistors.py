#!/usr/bin/env python3
"""Two tones through the whole transmit path on transistors, set from the model for -9 dBm a tone."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from model import MeasurementError, column, dbm, environment, read_table, simulate, write_deck  # noqa: E402

LOW_HZ = 915e6
SPACING_HZ = 1e6
SETTLE_S = 100e-9
RECORD_S = 1e-6


def rf_component(time, values, start, stop, frequency):
    """Complex amplitude of one frequency over [start, stop], which must hold whole periods of it."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"{stop - start:g} s holds {periods:.4f} periods of {frequency:g} Hz")
    omega = 2 * math.pi * frequency
    first, last = model._span(time, start, stop)
    time, values = time[first:last], values[first:last]
    cosine = [value * math.cos(omega * moment) for moment, value in zip(time, values)]
    sine = [value * math.sin(omega * moment) for moment, value in zip(time, values)]
    span = stop - start
    return complex(2 * model._integral(time, cosine, start, stop) / span,
                   -2 * model._integral(time, sine, start, stop) / span)


def tones(time, values, start, stop):
    """Tone powers and the worse third-order product in dBc of its neighbouring tone."""
    model._window(time, start, stop)
    low, high = (abs(rf_component(time, values, start, stop, LOW_HZ + shift * SPACING_HZ)) for shift in (0, 1))
    below, above = (abs(rf_component(time, values, start, stop, LOW_HZ + shift * SPACING_HZ)) for shift in (-1, 2))
    if min(low, high) <= 0:
        raise MeasurementError("no tone at the output")
    low_dbm, high_dbm = dbm(low), dbm(high)
    return {
        "tone_low_dbm": low_dbm,
        "tone_high_dbm": high_dbm,
        "tone_dbm": 10 * math.log10((10 ** (low_dbm / 10) + 10 ** (high_dbm / 10)) / 2),
        "im3_low_dbc": 20 * math.log10(max(below, 1e-12 * low) / low),
        "im3_high_dbc": 20 * math.log10(max(above, 1e-12 * high) / high),
    }


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    supply = float(environment("SIGNOFF_VDD"))

    # input for -9 dBm a tone, from the model's committed parameters at this corner
    parameters = os.path.join(model.ROOT, "model", "params", f"incaster_{corner}.params")
    if not os.path.isfile(parameters):
        raise MeasurementError(f"no model parameters at {parameters}")
    values = {}
    with open(parameters) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                values[words[0]] = float(words[1])
    gain = 10 ** ((model.need(values, "gain_low_db_8") + model.need(values, "gain_high_db_8")) / 40)
    target = math.sqrt(2 * 50 * 1e-3 * 10 ** (model.TONE_DBM / 10))
    expected = model.tone_search(model.Model(folder, parameters, supply),
                                 target / (model.need(values, "amam_c1") * gain))
    tone = expected["tone_input_v"]

    stop = SETTLE_S + RECORD_S
    deck = write_deck(folder, "two_tone.sp", "two_tone", header, netlist,
                      {"tone": f"{tone:.6g}", "half": f"{tone / 2:.6g}", "stop": f"{stop:.6g}"}, path=True)
    simulate(folder, deck)
    table = read_table(os.path.join(folder, "two_tone.txt"))
    result = tones(column(table, "time"), column(table, "v(ant)"), SETTLE_S, stop)
    result["im3_dbc"] = max(result["im3_low_dbc"], result["im3_high_dbc"])
    result["tone_input_v"] = tone
    result["model_tone_dbm"] = expected["tone_dbm"]
    result["model_im3_dbc"] = expected["im3_dbc"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"im3_transistors: {error}", file=sys.stderr)
        sys.exit(2)

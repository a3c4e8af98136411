#!/usr/bin/env python3
"""Output power, harmonics, supply current, device stress and balun margin of the tx bench."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from operating import check_bias, report, run_folder  # noqa: E402
from waves import MeasurementError, column, dbm, fundamental, harmonic, mean, read_table  # noqa: E402

CYCLES = 27
QUIET_CYCLES = 18
STRESS_LIMIT_V = 1.98
STRESS = ("vgd_out", "vds_out", "vgd_cas", "vds_cas", "vgs_cas", "vgd_term", "vgs_term")
# devices on the balun output, which the antenna does not reach, so vswr leaves them out
BALUN_STRESS = ("vds_offset", "vsd_mirror")
MARGINS = ("margin_pair", "margin_mirror")
DROP_FRACTION = 0.95
HARMONICS = (2, 3)


def window(time, cycles, frequency=915e6):
    stop = time[-1]
    return stop - cycles / frequency, stop


def in_span(time, values, start, stop):
    picked = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not picked:
        raise MeasurementError(f"no samples between {start:g} and {stop:g}")
    return picked


def supply_ma(table, start, stop):
    time = column(table, "time")
    total = [-(chip + coil) for chip, coil in zip(column(table, "i(vdd)"), column(table, "i(vcoil)"))]
    return 1e3 * mean(time, total, start, stop)


def figures(carrier, quiet, disabled):
    time = column(carrier, "time")
    start, stop = window(time, CYCLES)
    antenna = column(carrier, "v(ant)")
    amplitude = fundamental(time, antenna, stop, CYCLES)
    result = {
        "pout_dbm": dbm(amplitude),
        "idd_ma": supply_ma(carrier, start, stop),
    }
    for order in HARMONICS:
        result[f"h{order}_dbm"] = dbm(harmonic(time, antenna, stop, CYCLES, order))
        result[f"h{order}_dbc"] = result[f"h{order}_dbm"] - result["pout_dbm"]
    quiet_time = column(quiet, "time")
    quiet_start, quiet_stop = window(quiet_time, QUIET_CYCLES)
    result["idd_quiet_ma"] = supply_ma(quiet, quiet_start, quiet_stop)
    result["iout_quiet_ma"] = -1e3 * mean(quiet_time, column(quiet, "i(vcoil)"), quiet_start, quiet_stop)
    result["ichip_quiet_ma"] = -1e3 * mean(quiet_time, column(quiet, "i(vdd)"), quiet_start, quiet_stop)
    result["iout_ma"] = -1e3 * mean(time, column(carrier, "i(vcoil)"), start, stop)
    disabled_start, disabled_stop = window(column(disabled, "time"), QUIET_CYCLES)
    result["idd_disabled_ma"] = supply_ma(disabled, disabled_start, disabled_stop)
    result["idd_drop_ma"] = result["idd_ma"] - result["idd_disabled_ma"]
    for name in STRESS + BALUN_STRESS:
        result[f"{name}_max_v"] = max(in_span(time, column(carrier, name), start, stop))
    result["stress_max_v"] = max(result[f"{name}_max_v"] for name in STRESS + BALUN_STRESS)
    # the die supply has a row of its own and withholds nothing, because at 1.98 V any ripple passes 1.98 V
    result["vsupply_max_v"] = max(in_span(time, column(carrier, "vsupply"), start, stop))
    for name in MARGINS:
        result[f"{name}_min_v"] = min(in_span(time, column(carrier, name), start, stop))
    result["balun_margin_v"] = min(result[f"{name}_min_v"] for name in MARGINS)
    return result


def withheld(result, log):
    problems = check_bias(log, result["iout_quiet_ma"], result["ichip_quiet_ma"])

    # a supply current that misses the coil's share would barely fall with the output disabled
    if not problems and result["idd_drop_ma"] < DROP_FRACTION * result["iout_ma"]:
        print(f"withheld: idd_ma, because disabling the output lowers it by {result['idd_drop_ma']:.3f} mA, "
              f"less than the output current of {result['iout_ma']:.3f} mA")
        del result["idd_ma"]
    if not problems and result["stress_max_v"] > STRESS_LIMIT_V:
        worst = max(STRESS + BALUN_STRESS, key=lambda name: result[f"{name}_max_v"])
        print(f"withheld: pout_dbm, because {worst} reaches {result['stress_max_v']:.3f} V (limit {STRESS_LIMIT_V} V)")
        del result["pout_dbm"]
    return problems


def main():
    folder = run_folder()
    carrier = read_table(os.path.join(folder, "tx_carrier.txt"))
    quiet = read_table(os.path.join(folder, "tx_quiet.txt"))
    disabled = read_table(os.path.join(folder, "tx_disabled.txt"))
    result = figures(carrier, quiet, disabled)
    return report(result, withheld(result, os.path.join(folder, "run.log")))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"tx post: {error}", file=sys.stderr)
        sys.exit(2)
